* lld_channel: laser current at 0 V input after a power-up from 0 V, against the DC operating point
.param vdd=3.3 bias_code=31

* VDDA, VDDO, the laser rail and the reference ramp up from 0 V in 1 us and are then held. The bias
* code's pins follow VDDA, as the tile's register drives them from it. The input source is on
* before the supplies, at its common mode. The sources take their full values as DC values only for
* the operating point after the transient, since ngspice starts a transient from the DC values
* where they are given.
.param ramp=1u settle=2m window=20u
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

.func bit(c, w) {floor(c/w + 1e-3) - 2*floor(c/(2*w) + 1e-3)}
bb4 b4 0 v={v(vdda)*bit(bias_code, 16)}
bb3 b3 0 v={v(vdda)*bit(bias_code, 8)}
bb2 b2 0 v={v(vdda)*bit(bias_code, 4)}
bb1 b1 0 v={v(vdda)*bit(bias_code, 2)}
bb0 b0 0 v={v(vdda)*bit(bias_code, 1)}

xdut inp inn out iref b4 b3 b2 b1 b0 vdda vddo 0 lld_channel

* Start values for the transconductor's bias and replica loop. Without them single SG13G2 operating
* points failed every method ngspice has, with a singular matrix at the DAC drivers' internal nodes.
.nodeset v(xdut.xbias.pg)=2.3 v(xdut.igm)=0.9 v(xdut.xgm.vt1)=0.9 v(xdut.xgm.vt2)=0.9 v(xdut.xgm.vcmr)=1.8
+ v(xdut.xgm.vlv)=0.8 v(xdut.xgm.vco)=3.3

* The transient keeps its last 20 us, which powerup.py holds to the operating point node by node. Its
* longest step is given, since the default is a fiftieth of the kept window.
* Node damping keeps the operating point's Newton steps from running a filtered line off to the
* SKY130 res_xhigh_po model's negative resistance near 1e12 V, where gmin stepping found false
* solutions (doc/channel.rst).
.csparam supply={vdd}
.csparam settle={settle}
.csparam keep={settle - window}
.option klu reltol=1e-4 method=gear nodedamping
.control
set filetype=ascii
tran 10u $&settle $&keep 10u
write powerup_tran.raw
alter vdda dc=$&supply
alter vddo dc=$&supply
alter vlas dc=$&supply
alter iref dc=50u
op
write powerup_op.raw
.endc
.end
