* lld_channel: settled laser current against the differential input, -400 mV to +400 mV in 25 mV steps, after a power-up from 0 V
.param vdd=3.3 bias_code=31

* The supplies, the laser rail, the reference and the bias code ramp up from 0 V in 1 us, as in
* powerup.sp, and the input holds -400 mV until the filtered lines have settled.
.param ramp=1u
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddo vddo 0 pwl(0 0 {ramp} {vdd})
vlas vlas 0 pwl(0 0 {ramp} {vdd})
iref vdda iref pwl(0 0 {ramp} 50u)

* laser: diode with series resistance, anode on the board rail, current sensed by vlaser
vlaser vlas anode 0
dlaser anode lk laser
rlaser lk out 8
cpad out 0 1p
.model laser d is=1e-10 n=2

* The source drives twice v(drive) open circuit, split about the common mode. Its 50 Ohm per side
* and the 100 Ohm across the pins halve that, so v(inp)-v(inn) follows v(drive).
* The drive climbs in 33 steps of 25 mV, each held for 500 us. At code 31 a step of OUT kicks the bias
* DAC's cascode level through the units' cascodes, and on SG13G2 the laser current recovers from it
* with about 70 us at tt and more slowly at slow_hot.
.param start=2m edge=100n hold=500u period={edge + hold} t_stop={start + 32*period + hold/10}
vdrive drive 0 pwl(0 -0.400
+ {start + 0*period} -0.400 {start + 0*period + edge} -0.375
+ {start + 1*period} -0.375 {start + 1*period + edge} -0.350
+ {start + 2*period} -0.350 {start + 2*period + edge} -0.325
+ {start + 3*period} -0.325 {start + 3*period + edge} -0.300
+ {start + 4*period} -0.300 {start + 4*period + edge} -0.275
+ {start + 5*period} -0.275 {start + 5*period + edge} -0.250
+ {start + 6*period} -0.250 {start + 6*period + edge} -0.225
+ {start + 7*period} -0.225 {start + 7*period + edge} -0.200
+ {start + 8*period} -0.200 {start + 8*period + edge} -0.175
+ {start + 9*period} -0.175 {start + 9*period + edge} -0.150
+ {start + 10*period} -0.150 {start + 10*period + edge} -0.125
+ {start + 11*period} -0.125 {start + 11*period + edge} -0.100
+ {start + 12*period} -0.100 {start + 12*period + edge} -0.075
+ {start + 13*period} -0.075 {start + 13*period + edge} -0.050
+ {start + 14*period} -0.050 {start + 14*period + edge} -0.025
+ {start + 15*period} -0.025 {start + 15*period + edge} 0.000
+ {start + 16*period} 0.000 {start + 16*period + edge} 0.025
+ {start + 17*period} 0.025 {start + 17*period + edge} 0.050
+ {start + 18*period} 0.050 {start + 18*period + edge} 0.075
+ {start + 19*period} 0.075 {start + 19*period + edge} 0.100
+ {start + 20*period} 0.100 {start + 20*period + edge} 0.125
+ {start + 21*period} 0.125 {start + 21*period + edge} 0.150
+ {start + 22*period} 0.150 {start + 22*period + edge} 0.175
+ {start + 23*period} 0.175 {start + 23*period + edge} 0.200
+ {start + 24*period} 0.200 {start + 24*period + edge} 0.225
+ {start + 25*period} 0.225 {start + 25*period + edge} 0.250
+ {start + 26*period} 0.250 {start + 26*period + edge} 0.275
+ {start + 27*period} 0.275 {start + 27*period + edge} 0.300
+ {start + 28*period} 0.300 {start + 28*period + edge} 0.325
+ {start + 29*period} 0.325 {start + 29*period + edge} 0.350
+ {start + 30*period} 0.350 {start + 30*period + edge} 0.375
+ {start + 31*period} 0.375 {start + 31*period + edge} 0.400)
vcm cm 0 1.8
esp sp cm drive 0 1
esn sn cm drive 0 -1
rsp sp inp 50
rsn sn inn 50
rin inp inn 100

* bias code bits, at the logic level of VDDA
.func bit(c, w) {floor(c/w + 1e-3) - 2*floor(c/(2*w) + 1e-3)}
vb4 b4 0 pwl(0 0 {ramp} {vdd*bit(bias_code, 16)})
vb3 b3 0 pwl(0 0 {ramp} {vdd*bit(bias_code, 8)})
vb2 b2 0 pwl(0 0 {ramp} {vdd*bit(bias_code, 4)})
vb1 b1 0 pwl(0 0 {ramp} {vdd*bit(bias_code, 2)})
vb0 b0 0 pwl(0 0 {ramp} {vdd*bit(bias_code, 1)})

xdut inp inn out iref b4 b3 b2 b1 b0 vdda vddo 0 lld_channel

* Every point is a timestep that starts from the one before. A DC sweep of the SKY130 channel does
* not: in HSPICE compatibility mode ngspice solves each point from the initial guess, and gmin
* stepping landed some on false solutions (doc/channel.rst). transfer.py takes the end of every
* plateau from transfer_tran.txt (time, laser current) and transfer_vin.txt (time, v(inp)-v(inn)).
.csparam plateaus=33
.csparam start={start}
.csparam period={period}
.csparam hold={hold}
.csparam t_stop={t_stop}
.option klu reltol=1e-4 method=gear
.control
set wr_singlescale
tran 20u $&t_stop
let ilaser = i(vlaser)
let vin = v(inp) - v(inn)
wrdata transfer_tran.txt ilaser
wrdata transfer_vin.txt vin
print plateaus start period hold > transfer_steps.txt
.endc
.end
