* lld_biasdac: bias current at OUT over all 32 codes
.param vdd=3.3

vdda vdda 0 {vdd}
vlas vlas 0 {vdd}
iref vdda iref 50u

* laser: diode with series resistance, anode on the board rail
dlaser vlas lk laser
rlaser lk out 8
cpad out 0 1p
.model laser d is=1e-10 n=2

* the code is swept as a voltage and decoded into the five bit levels
vcode code 0 0
bb4 b4 0 v={vdd*(floor(v(code)/16+0.01) - 2*floor(v(code)/32+0.01))}
bb3 b3 0 v={vdd*(floor(v(code)/8+0.01) - 2*floor(v(code)/16+0.01))}
bb2 b2 0 v={vdd*(floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.01))}
bb1 b1 0 v={vdd*(floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.01))}
bb0 b0 0 v={vdd*(floor(v(code)+0.01) - 2*floor(v(code)/2+0.01))}

xdut iref b4 b3 b2 b1 b0 out vdda 0 lld_biasdac

.control
dc vcode 0 31 1
let iout = -i(vlas)
wrdata dac_codes.txt iout
.endc
.end
