* lld_channel: settled laser current at every bias code with the input at 0 V, after a power-up from 0 V
.param vdd=3.3

* The supplies, the laser rail and the reference ramp up from 0 V in 1 us, as in powerup.sp, and take
* their full values as DC values only for the operating points at the end.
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

* the source at 0 V differential, 50 Ohm per side and 100 Ohm across the pins
vdrive drive 0 0
vcm cm 0 1.8
esp sp cm drive 0 1
esn sn cm drive 0 -1
rsp sp inp 50
rsn sn inn 50
rin inp inn 100

* The code holds 0 through the power-up and then climbs to 31, each code held for 600 us. A code
* change kicks the bias DAC's filtered gate line, which recovers with about 120 us (doc/biasdac.rst).
.param start=2m edge=10n hold=600u period={edge + hold} t_stop={start + 31*period + hold/10}
vcode code 0 pwl(0 0
+ {start + 0*period} 0 {start + 0*period + edge} 1
+ {start + 1*period} 1 {start + 1*period + edge} 2
+ {start + 2*period} 2 {start + 2*period + edge} 3
+ {start + 3*period} 3 {start + 3*period + edge} 4
+ {start + 4*period} 4 {start + 4*period + edge} 5
+ {start + 5*period} 5 {start + 5*period + edge} 6
+ {start + 6*period} 6 {start + 6*period + edge} 7
+ {start + 7*period} 7 {start + 7*period + edge} 8
+ {start + 8*period} 8 {start + 8*period + edge} 9
+ {start + 9*period} 9 {start + 9*period + edge} 10
+ {start + 10*period} 10 {start + 10*period + edge} 11
+ {start + 11*period} 11 {start + 11*period + edge} 12
+ {start + 12*period} 12 {start + 12*period + edge} 13
+ {start + 13*period} 13 {start + 13*period + edge} 14
+ {start + 14*period} 14 {start + 14*period + edge} 15
+ {start + 15*period} 15 {start + 15*period + edge} 16
+ {start + 16*period} 16 {start + 16*period + edge} 17
+ {start + 17*period} 17 {start + 17*period + edge} 18
+ {start + 18*period} 18 {start + 18*period + edge} 19
+ {start + 19*period} 19 {start + 19*period + edge} 20
+ {start + 20*period} 20 {start + 20*period + edge} 21
+ {start + 21*period} 21 {start + 21*period + edge} 22
+ {start + 22*period} 22 {start + 22*period + edge} 23
+ {start + 23*period} 23 {start + 23*period + edge} 24
+ {start + 24*period} 24 {start + 24*period + edge} 25
+ {start + 25*period} 25 {start + 25*period + edge} 26
+ {start + 26*period} 26 {start + 26*period + edge} 27
+ {start + 27*period} 27 {start + 27*period + edge} 28
+ {start + 28*period} 28 {start + 28*period + edge} 29
+ {start + 29*period} 29 {start + 29*period + edge} 30
+ {start + 30*period} 30 {start + 30*period + edge} 31)
.func bit(c, w) {floor(c/w + 1e-3) - 2*floor(c/(2*w) + 1e-3)}
bb4 s4 0 v={v(vdda)*bit(v(code), 16)}
bb3 s3 0 v={v(vdda)*bit(v(code), 8)}
bb2 s2 0 v={v(vdda)*bit(v(code), 4)}
bb1 s1 0 v={v(vdda)*bit(v(code), 2)}
bb0 s0 0 v={v(vdda)*bit(v(code), 1)}

* Each bit reaches its pin through 10 kOhm against 1 pF, so a code change arrives as 10 ns edges and
* not as a step into the drivers' gates, which left the transient no timestep on SG13G2.
rb4 s4 b4 10k
rb3 s3 b3 10k
rb2 s2 b2 10k
rb1 s1 b1 10k
rb0 s0 b0 10k
cb4 b4 0 1p
cb3 b3 0 1p
cb2 b2 0 1p
cb1 b1 0 1p
cb0 b0 0 1p

xdut inp inn out iref b4 b3 b2 b1 b0 vdda vddo 0 lld_channel

* Start values for the transconductor's bias and replica loop. Without them single SG13G2 operating
* points failed every method ngspice has, with a singular matrix at the DAC drivers' internal nodes.
.nodeset v(xdut.xbias.pg)=2.3 v(xdut.igm)=0.9 v(xdut.xgm.vt1)=0.9 v(xdut.xgm.vt2)=0.9 v(xdut.xgm.vcmr)=1.8
+ v(xdut.xgm.vlv)=0.8 v(xdut.xgm.vco)=3.3

* The transient's current goes to dac_tran.txt, and dac_channel.py takes the end of every plateau
* from it. Operating points at codes 15, 16 and 17 follow in dac_ops.txt, to hold the plateaus to
* the DC solution. Node damping keeps their Newton steps from running a filtered line off to the
* SKY130 res_xhigh_po model's negative resistance near 1e12 V, where gmin stepping found false
* solutions (doc/channel.rst).
.csparam supply={vdd}
.csparam plateaus=32
.csparam start={start}
.csparam period={period}
.csparam hold={hold}
.csparam t_stop={t_stop}
* Gear integration, since the trapezoidal rule rings at every step of the laser current
.option klu reltol=1e-4 method=gear nodedamping
.control
set wr_singlescale
tran 20u $&t_stop
let ilaser = i(vlaser)
wrdata dac_tran.txt ilaser
print plateaus start period hold > dac_steps.txt
echo > dac_ops.txt
alter vdda dc=$&supply
alter vddo dc=$&supply
alter vlas dc=$&supply
alter iref dc=50u
foreach code 15 16 17
  alter vcode dc=$code
  op
  let op_$code = i(vlaser)
  print op_$code >> dac_ops.txt
end
.endc
.end
