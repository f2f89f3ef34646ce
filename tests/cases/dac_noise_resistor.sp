* a 1 kOhm resistor as the only noise source, in place of the cell in the noise bench
.param vdd=3.3
vlas vlas 0 0
rnoise vlas 0 1k
iref 0 ref dc 0 ac 1
rref ref 0 1
hsense sense 0 vlas 1
