* lld_channel: laser current after a full-scale input step, -400 mV to +400 mV and back, 1 ns edges
.param vdd=3.3 bias_code=31

vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
vlas vlas 0 {vdd}
iref vdda iref 50u

* laser: diode with series resistance, anode on the board rail, current sensed by vlaser
vlaser vlas anode 0
dlaser anode lk laser
rlaser lk out 8
cpad out 0 1p
.model laser d is=1e-10 n=2

* The source drives twice v(step) open circuit, split about the common mode. Its 50 Ohm per side
* and the 100 Ohm across the pins halve that, so v(inp)-v(inn) follows v(step).
.param edge=1n plateau=60n t_rise=5n
.param t_fall={t_rise + edge + plateau}
.param t_stop={t_fall + edge + plateau}
vstep step 0 pwl(0 -0.4 {t_rise} -0.4 {t_rise + edge} 0.4 {t_fall} 0.4 {t_fall + edge} -0.4 {t_stop} -0.4)
vcm cm 0 1.8
esp sp cm step 0 1
esn sn cm step 0 -1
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

* The edge times go to settle_edges.txt as "edge NAME START END", END being the end of the
* plateau after the edge, so settle.py reads them from the run and not from a copy of its own.
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_stop={t_stop}
.option klu
.control
set wr_singlescale
tran 20p $&t_stop 0 20p
wrdata settle.txt i(vlaser)
echo edge rise $&t_rise $&t_fall > settle_edges.txt
echo edge fall $&t_fall $&t_stop >> settle_edges.txt
.endc
.end
