* ideal 5-bit current DAC with tabulated code currents, for the linearity arithmetic
.param vdd=3.3

vlas vlas 0 {vdd}
rload vlas out 8
vcode code 0 0
bdac out 0 i=pwl(v(code), CODE_TABLE)

.control
dc vcode 0 31 1
let iout = -i(vlas)
wrdata dac_codes.txt iout
.endc
.end
