* The code steps up once a microsecond with 50 ns edges, and level() moves each bit linearly
* between its two codes during an edge. The laser current is sampled 0.95 us into every code and
* written with its code to dac_codes.txt. A transient rather than a DC sweep, because the
* extracted cell needs gmin stepping at every DC point, and the kit's res_xhigh_po model can stop
* ngspice with an overflow on the way.
vcode code 0 pwl(0 0 1u 0 1.05u 1 2u 1 2.05u 2 3u 2 3.05u 3 4u 3 4.05u 4 5u 4 5.05u 5 6u 5
+ 6.05u 6 7u 6 7.05u 7 8u 7 8.05u 8 9u 8 9.05u 9 10u 9 10.05u 10 11u 10 11.05u 11 12u 11
+ 12.05u 12 13u 12 13.05u 13 14u 13 14.05u 14 15u 14 15.05u 15 16u 15 16.05u 16 17u 16 17.05u 17
+ 18u 17 18.05u 18 19u 18 19.05u 19 20u 19 20.05u 20 21u 20 21.05u 21 22u 21 22.05u 22 23u 22
+ 23.05u 23 24u 23 24.05u 24 25u 24 25.05u 25 26u 25 26.05u 26 27u 26 27.05u 27 28u 27 28.05u 28
+ 29u 28 29.05u 29 30u 29 30.05u 30 31u 30 31.05u 31)
.func bit(c, w) {floor(c/w + 1e-3) - 2*floor(c/(2*w) + 1e-3)}
.func level(c, w) {bit(floor(c + 1e-3), w) + (bit(floor(c + 1e-3) + 1, w) - bit(floor(c + 1e-3), w))*(c - floor(c + 1e-3))}
.control
tran 20n 32u 0 50n
set sampled = $curplot
let k = 0
let samples = vector(32)
while k < 32
  let at = (k + 0.95)*1e-6
  meas tran current find i(vlas) at=$&at
  let samples[k] = -current
  let k = k + 1
end
setplot new
let code = vector(32)
let iout = {$sampled}.samples
setscale code
wrdata dac_codes.txt iout
.endc
