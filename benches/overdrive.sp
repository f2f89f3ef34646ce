* lld_channel: recovery of the laser current after 100 ns at +800 mV and at -800 mV at the pins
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

* The source drives twice v(drive) open circuit, split about the common mode. Its 50 Ohm per side
* and the 100 Ohm across the pins halve that, so v(inp)-v(inn) follows v(drive).
.param edge=1n hold=100n rest=100n t_up=5n
.param t_back_pos={t_up + edge + hold}
.param t_down={t_back_pos + edge + rest}
.param t_back_neg={t_down + edge + hold}
.param t_stop={t_back_neg + edge + rest}
vdrive drive 0 pwl(0 0 {t_up} 0 {t_up + edge} 0.8 {t_back_pos} 0.8 {t_back_pos + edge} 0
+ {t_down} 0 {t_down + edge} -0.8 {t_back_neg} -0.8 {t_back_neg + edge} 0 {t_stop} 0)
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

* The return edges go to overdrive_edges.txt as "edge NAME START END", END being the end of the
* plateau after the return, so overdrive.py reads them from the run and not from a copy of its own.
.csparam t_back_pos={t_back_pos}
.csparam t_down={t_down}
.csparam t_back_neg={t_back_neg}
.csparam t_stop={t_stop}
.option klu
.control
set wr_singlescale
tran 20p $&t_stop 0 20p
wrdata overdrive.txt i(vlaser)
echo edge positive $&t_back_pos $&t_down > overdrive_edges.txt
echo edge negative $&t_back_neg $&t_stop >> overdrive_edges.txt
.endc
.end
