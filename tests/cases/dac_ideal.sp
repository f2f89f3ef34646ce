* ideal 5-bit current DAC with tabulated code currents, for the linearity arithmetic
.param vdd=3.3

vlas vlas 0 {vdd}
rload vlas out 8
bdac out 0 i=pwl(v(code), CODE_TABLE)

.include CODES_INCLUDE
.end
