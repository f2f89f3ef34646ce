* ideal 5-bit current DAC with tabulated code currents, in place of the cell in the DAC benches
bdac out 0 i=pwl(v(code), CODE_TABLE)
* the reference current, which no cell takes here
rref iref 0 10k
