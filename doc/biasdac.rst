Bias DAC (lld_biasdac, SKY130)
==============================

The bias DAC sets the DC laser current of the channel in 32 steps of 0.5 mA. A 50 uA reference
current is mirrored into a filtered PMOS gate line, 31 PMOS unit current sources of 50 uA each are
steered in binary-weighted groups either into a summing node or to VSS, and the summed current is
mirrored to OUT with a gain of ten by a cascoded NMOS sink. Full scale is 15.5 mA at code 31.

The cell is described once in ``nemta/cells/biasdac.py``. ``make`` writes its xschem schematic and
the netlist that xschem makes from it (``build/design/sky130``, committed copies in
``design/sky130``) and its layout (``build/layout/sky130/lld_biasdac.gds``). The sizes below are a
hand calculation; the sizer will replace them.

Ports
-----

======== ========= ===========================================================
pin      kind      function
======== ========= ===========================================================
IREF     input     50 uA reference, sourced into the pin (NMOS diode to VSS)
B4..B0   input     bias code, 3.3 V CMOS levels, B4 is the MSB
OUT      output    sinks the bias current, 0.5 mA per code
VDDA     supply    3.3 V
VSS      ground    common ground and substrate
======== ========= ===========================================================

The cell needs no bias pin of its own. The cascode and switch levels are generated inside from IREF.

Circuit
-------

Reference and filter.
   IREF enters an NMOS diode (MNREF). MNMIR mirrors it into a cascoded PMOS reference (MPREF with
   MPREFC), whose gate line VPD runs through four res_xhigh_po_0p69 segments (4 x 100 um, about
   1.26 MOhm) to the unit gate line VPG. Eight cap_mim_m3_1 capacitors of 30 x 30 um (about
   14.6 pF) hold VPG to VDDA, so the corner of the filter lies near 9 kHz and a VDDA step leaves
   the unit gate-source voltage unchanged. The resistor bodies sit in the VDDA n-well, because a
   substrate-referenced body couples VSS into VPG through the resistor's own capacitance.

Units and cascodes.
   Each unit is a pfet_g5v0d10v5 of W/L = 40/2 um (two fingers), followed by a PMOS cascode of
   20/0.5 um whose gate VCP is one PMOS diode drop (MPCP, 10/2 um) below VDDA. The cascode holds
   the unit drain at a fixed distance below VDDA whatever the switches do. The reference MPREF has
   the same cascode, so the unit and the reference see the same source-drain voltage.

Switches.
   Every group steers its current with a PMOS differential pair (10/0.5 um per unit) whose n-well
   is tied to the group's own source node D<bit>, which removes the body effect from the switch
   drop. The on-level VSWL of the switch gates is a PMOS diode drop and a 13 kOhm res_high_po
   drop below VDDA, and the off-level is VDDA, so both levels follow VDDA. Two inverters per bit,
   running between VDDA and VSWL, drive the pair from the 3.3 V code inputs.

Sink.
   The summed current enters a cascoded NMOS diode (MNSUM with MNSUMC), whose gate drives the
   output pair MNOUT and MNOUTC. Both sides are built from the same 160/0.5 um instance (16
   fingers), two on the summing side and twenty at OUT, so the ratio of ten is set by repetition.
   The cascode gate VCASN comes from a long NMOS diode fed by a PMOS mirror (MPCASD, MPCAS) of its
   own IREF copy.

VCP and VSWL each carry four 30 x 30 um MIM capacitors to VDDA, and their sinks are cascoded from
a second bias line VCASL, built like VCASN. With one line for both, every point of a DC sweep
failed Newton and fell back to gmin stepping.
Without them the gate capacitance of the cascodes and switches, which is referenced to the
summing node and VSS, pulls both levels away from VDDA at 1 MHz, and the supply rejection of the
DAC reached 16 uS to 22 uS at slow_hot instead of the 15 uS budget line.

Unit size from the DNL budget
-----------------------------

With current steering the DNL at the 15 to 16 transition is the difference of 16 units and 15
units, so its standard deviation is the square root of 31 (about 5.6) unit deviations. Three sigma
must stay below 0.3 LSB, so one unit must match within

.. math:: \sigma_u \le 0.3 / (3 \sqrt{31}) = 1.8\ \%

The model of pfet_g5v0d10v5 carries threshold mismatch only, 12 mV um divided by the square root
of the gate area of each device. At the unit's operating point (50 uA, gm/ID = 5.2 per volt from
an ngspice operating point at tt) the current mismatch is

.. math:: \sigma_u = \frac{g_m}{I_D} \frac{12\ \mathrm{mV\,um}}{\sqrt{W L}}

so the budget needs at least (5.2 x 12 mV um / 1.8 %)^2 = 12 um^2 of gate. The unit is drawn at
80 um^2, which gives 0.69 % and a three-sigma DNL of 0.12 LSB at the MSB transition. The larger
area is set by headroom rather than matching. At 40/2 um the unit needs about 1.38 V of gate drive
and 0.32 V of saturation voltage, and a narrower unit would leave too little room for the cascode
and switch at VDDA = 3.0 V and -40 C. The margin above the matching need also covers the current
factor mismatch, which the kit does not model.

Systematic errors stay well below 0.1 LSB because every unit sees the same source-drain voltage
(set by VCP, not by the code) and the reference has the same cascode. The remaining systematic
gain error comes from MNMIR, whose drain sits at about 1.9 V against 1.0 V for MNREF, and makes
the LSB about 3 % large. It moves the LSB, not the DNL.

Results
-------

Extracted figures are from ``signoff run signoff/lld_sky130.toml`` on the Magic R/C extraction of
the layout (214.7 x 490.8 um), with the stepped transient bench.

============ ========= ========= ========= ========= ================
corner       DNL (LSB) INL (LSB) LSB (uA)  FS (mA)   VDDA to OUT (uS)
============ ========= ========= ========= ========= ================
tt           0.034     0.064     518.2     16.06     297
slow_hot     0.026     0.053     514.5     15.95     257
fast_cold    0.096     0.082     522.3     16.19     374
slow_cold    0.057     0.051     512.7     15.89     334
fast_hot_low 0.089     0.094     518.5     16.07     281
============ ========= ========= ========= ========= ================

Over 20 mismatch samples at tt the DNL stayed between 0.030 and 0.119 LSB, the INL between 0.047
and 0.137 LSB and the LSB between 507 and 535 uA. Over 10 samples the VDDA to OUT transconductance
was 294 to 300 uS, against 15 uS, for the reason given in doc/design_review.rst, and the two supply
rows stand on signoff/pending.

With RLVL in res_xhigh_po, one of the 20 samples lost its output at the step from code 23 to code
24 and stayed near 1 uA: VSWL ran away to 329 V in the transient, through the voltage coefficient of
the res_xhigh_po model, and turned every switch off. RLVL is now a res_high_po resistor, whose model
is linear. The filter resistors stay in res_xhigh_po, as the plan asks, and carry no DC current.

On the schematic (``signoff sim ... --schematic``, DC sweep before the bench became a transient)
the same cell gave a DNL of 0.025 LSB, an LSB of 513.9 uA and 6.8 uS at tt, and 10.9 uS at slow_hot.

Benches
-------

``benches/dac_cell.sp`` drives OUT into the laser model of the test conditions (diode with
IS = 1e-10 A and N = 2, 8 Ohm, anode on VLAS = vdd, 1 pF at OUT) and steps the code from 0 to 31,
one code a microsecond with 50 ns edges (``benches/dac_codes.inc``). The laser current is sampled
0.95 us into every code and written with its code. ``benches/dac_linearity.py`` turns it into
dnl_lsb (largest absolute DNL against the endpoint LSB), inl_lsb (largest absolute deviation from
the endpoint line), lsb_ua and fs_ma, and fails on a missing, short or garbled file.
``benches/dac_supply.sp`` prints the VDDA to OUT transconductance at 1 MHz and 1 kHz at code 31.

The stepped transient replaced a DC sweep (see Simulation). Against the DC sweep on the schematic
at tt the sampled currents differ by up to 6.2 uA, at the carry into the MSB, because the switching
kicks the filtered gate line, which recovers with the 19 us time constant of the filter. The DNL
reads 0.031 LSB instead of 0.025 LSB there.

The bench name dac is kept free for the channel, where the locked dnl row reads it.

Simulation
----------

Even with the separate cascode line, ngspice needs gmin stepping at every code of the sweep. The
smallest circuit that shows it is three devices from the cell at fast_hot_low: the PMOS diode
MPCP, the NMOS cascode MNCPC (20/0.5 um) and the sink MNCP, with every other node held by a
source. Newton does not converge there even at a relaxed tolerance of 1e-2, and it does with the
cascode at L = 0.6 um or W = 10 um. On the schematic netlist this costs nothing noticeable, but the
extracted netlist of signoff (about 37,000 resistors) spends about 6.5 s per code in gmin stepping.
The configuration therefore runs ngspice with KLU and without the direct Newton attempt that fails
anyway (``options = "klu noopiter"``), which gave the same currents to 1e-8 relative as the default
solver on four codes of the extracted netlist and cut the time per code by about five. Even so a
DC sweep took about 280 s per run, and in one of 20 mismatch samples the gmin stepping drove the
kit's res_xhigh_po model (RF0) into an overflow that ngspice reports as an error, which voids the
run. The bench therefore steps the code in a transient, which needs one operating point per run.
