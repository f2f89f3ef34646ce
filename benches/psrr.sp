* lld_channel: differential and supply transconductance to the laser current at 1 MHz
.param vdd=3.3 bias_code=31

vdda vdda 0 dc {vdd} ac 0
vddo vddo 0 dc {vdd} ac 0
vlas vlas 0 {vdd}
iref vdda iref 50u

* laser: diode with series resistance, anode on the board rail, current sensed by vlaser
vlaser vlas anode 0
dlaser anode lk laser
rlaser lk out 8
cpad out 0 1p
.model laser d is=1e-10 n=2

* The source drives twice v(drive) open circuit, split about the common mode. Its 50 Ohm per side
* and the 100 Ohm across the pins halve that, so gm_ms is taken against v(inp)-v(inn) itself.
vdrive drive 0 dc 0 ac 1
vcm cm 0 1.8
esp sp cm drive 0 1
esn sn cm drive 0 -1
rsp sp inp 50
rsn sn inn 50
rin inp inn 100

* bias code bits
.func bit(c, w) {floor(c/w + 1e-3) - 2*floor(c/(2*w) + 1e-3)}
vb4 b4 0 {vdd*bit(bias_code, 16)}
vb3 b3 0 {vdd*bit(bias_code, 8)}
vb2 b2 0 {vdd*bit(bias_code, 4)}
vb1 b1 0 {vdd*bit(bias_code, 2)}
vb0 b0 0 {vdd*bit(bias_code, 1)}

xdut inp inn out iref b4 b3 b2 b1 b0 vdda vddo 0 lld_channel

* Each run leaves its figure in a variable, because the next run starts a plot of its own.
.option klu
.control
ac lin 1 1meg 1meg
let gm_ms = 1e3*mag(i(vlaser))/mag(v(inp) - v(inn))
print gm_ms
set gm = "$&gm_ms"

alter @vdrive[acmag] = 0
alter @vdda[acmag] = 1
ac lin 1 1meg 1meg
let g_vdda_us = 1e6*mag(i(vlaser))
print g_vdda_us
set vdda_us = "$&g_vdda_us"

alter @vdda[acmag] = 0
alter @vddo[acmag] = 1
ac lin 1 1meg 1meg
let g_vddo_us = 1e6*mag(i(vlaser))
print g_vddo_us

let worse = g_vddo_us
if $vdda_us > g_vddo_us
  let worse = $vdda_us
end
let psrr_db = 20*log10(1e3*$gm/worse)
print psrr_db
.endc
.end
