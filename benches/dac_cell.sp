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

* the code source of dac_codes.inc, decoded into the five bit levels
bb4 b4 0 v={vdd*level(v(code), 16)}
bb3 b3 0 v={vdd*level(v(code), 8)}
bb2 b2 0 v={vdd*level(v(code), 4)}
bb1 b1 0 v={vdd*level(v(code), 2)}
bb0 b0 0 v={vdd*level(v(code), 1)}

xdut iref b4 b3 b2 b1 b0 out vdda 0 lld_biasdac

.include dac_codes.inc
.end
