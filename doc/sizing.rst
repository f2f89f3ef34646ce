Sizing of the transconductor (lld_gm)
=====================================

The transconductor is the channel's signal path: the degenerated NMOS input pair with its PMOS
loads and common-mode loop, the VCM_REF replica with its loop, and the output pair with split
tails, R_E2 and the cascoded M2 under R_DUMMY. NEMTA sizes it for each kit from
``spec/lld_channel.toml`` and the committed tables, predicts its DC transfer at every corner and
crossing, and writes it as a SPICE subcircuit of kit devices. The second part of the sizer sizes
the bias chain from the noise and DNL budgets: MR's two filtered tail lines, which the subcircuit
carries, the bias DAC and the link between them (doc/noise.rst).

Ports
-----

====== ============================================================================
pin    function
====== ============================================================================
INP    positive input, common mode 1.8 V
INN    negative input
OUT    drain of M1, the laser cathode
IREF   50 uA into the reference diode MR
VDDA   input stage, loops, levels and bias
VDDO   R_DUMMY and the gate filter of the cascode MC2
VSS    ground and substrate
====== ============================================================================

Circuit
-------

Every device and net is listed in ``nemta/cells/gm.py``. The gate of M1 is the drain of MB (the
INN device), so a positive input raises the laser current.

========================= ==================================================================
block                     devices
========================= ==================================================================
reference and mirrors     MR (diode), MT2A/B (output tails), MT1A/B (input tails), MRT
                          (replica tail), MCT (CMFB tail), MNB (PMOS bias), all at one
                          length; MT2A/B and MRT on the filtered line VT2 (RT2, CT2), MT1A/B,
                          MCT and MNB on VT1 (RT1, CT1)
input stage               MA/MB, R_E1 between the sources, MP1A/B loads, R_D as RDA and
                          RDB with the sensed midpoint CM between them
common-mode loop          NMOS pair MCA (VCM_REF) and MCB (CM) on MCT, PMOS diodes MPCA and
                          MPCB; the gate of MPCA drives the loads, which carry four times its
                          current
replica and its loop      MRI (output device / 20) on MRT (output tail / 20) under its
                          cascode MRC (MC2 / 20, gate on VCO) sets VCM_REF. The PMOS pair
                          MQA/MQB compares the replica source RS with the level VLV (a tenth
                          of the PMOS bias current, from MPLV into RLV, with CLV to VSS),
                          NMOS mirror MQLA/MQLB, second stage MQ2 on MPQ2, Miller capacitor
                          CQ (5 pF) in series with RQ (1/gm of MQ2)
output stage              M1, M2, R_E2 between the sources, MT2A/B tails, cascode MC2 under
                          R_DUMMY (RDUM) to VDDO
cascode gate              RCO (400 kOhm res_xhigh_po or rhigh) from VDDO with CCO to VSS
========================= ==================================================================

The cascode gate carries no DC current, so M2's drain sits one gate-source voltage below VDDO and
follows the supply as OUT follows the laser rail. Its filter keeps VDDO ripple off the gate at
1 MHz, and CCO is sized for the VDDO line of the supply budget. The replica's cascode MRC sits on
the same gate, so MRI sees the drain voltage of M2 and its drain no longer follows VDDA: with MRI's
drain on VDDA, its output conductance alone moved VCM_REF by about 3 % of VDDA at 1 MHz.

With a bare 1 pF Miller capacitor the replica loop settled into a 10 MHz limit cycle at fast_cold
(review SZ1). With 5 pF and RQ, 20 uA pushed into the replica source for 2 us moves VCM_REF with at
most 1 % overshoot and no ripple at any of the five corners on either kit (transient of
``lld_gm.spice``, the ``kick`` helper of ``tests/test_sizer.py``). The common-mode loop has no
stability test of its own yet.

Resistors are parallel segments of the kit's drawn width (0.69 um res_high_po on SKY130, 1 um rppd
on SG13G2), as many as a current of 0.5 mA per um of width needs. Transistors wider than 10 um are
whole fingers of 10 um, the width of the tables. Narrower fingers carry a few per cent more current
per um and upset the mirrors: a 10.9 um reference of two 5.5 um fingers read its tails 10 % low on
SG13G2 before this rule.

Specification
-------------

``spec/lld_channel.toml`` holds what the user asks of the channel, the same for both kits: the
transconductance and signed span, the input range and common mode, the supply and temperature
ranges, the reference and the DAC step, the laser, and two budgets. The corners and the INL limit
come from ``signoff/lld_<kit>.limits.toml``, and the two crossings (slow_cold, fast_hot_low) from
the plan. A missing or garbled file, a field that is not a number, a span that does not follow
from the transconductance, an unknown kit and a table without a needed point each stop the sizer
with a message naming the fault.

The headroom budget gives the smallest VDS (VSD for the pfet) of each device group over the input
range at both bias codes:

==================== ======= ==========================================
line                 V       devices
==================== ======= ==========================================
output_tail_v        0.50    MT2A, MT2B
input_tail_v         0.40    MT1A, MT1B
m1_v                 0.70    M1
m2_v                 0.50    M2
output_cascode_v     0.30    MC2
input_pair_v         0.40    MA, MB
load_v               0.60    MP1A, MP1B
cmfb_v               0.30    MCA, MCB, MCT
replica_v            0.30    MRT, MRI, MRC, MQA, MQB, MQLA, MQ2
level_source_v       0.30    MPLV, MPQT, MPQ2
==================== ======= ==========================================

The INL budget has the plan's terms: input stage 0.2 %, output pair 0.3 %, output tails 0.25 %,
output conductance 0.1 %, mismatch at three sigma 0.15 %, and a target of 0.5 % at tt.

Sizing steps
------------

``make sizing`` (``python3 -m nemta.size sky130 sg13g2 --out build/design``) works from the output
backwards and tries output widths of 800, 1200, 1600, 2400 and 3200 um in turn:

1. The output tails carry 4.5 mA, the lowest M1 current plus half the span. R_E2 is the smallest
   of 100 to 270 Ohm whose output-pair term meets its line at every corner.
2. The mirror length is the shortest tabulated one whose tail term meets its line. The reference
   MR is a whole number of 10 um fingers near gm/ID 10, and every mirror is a whole multiple of it.
3. RLV is set so that the lowest output-tail VDS stays 30 mV above its line at the worst corner.
4. The input pair is the shortest length at the weakest inversion (gm/ID 8, 6 or 5) with R_E1 from
   1 to 12 kOhm that meets the input-stage term and keeps the pair above its VDS line.
5. R_D is trimmed for the transconductance. It follows the sheet resistance, so the tt value is
   placed in the middle of the corner spread (97.4 % of 6.25 mS on SKY130, 98.6 % on SG13G2).
6. Every corner and both codes (0 and 31, the DAC current taken as an ideal 15.5 mA sink at OUT)
   are solved over the input range. A headroom line or the INL limit that breaks moves the search
   to the next width. When no width closes, the error lists each width with the line and corner
   that broke.

The report ``design/<kit>/lld_gm.sizing.txt`` lists the widths that did not close, the transfer
with its INL terms, the budget lines exceeded, the headroom margins, the levels, every device
(W, L, fingers, current and gm/ID) and every resistor (segments, length, value) at each corner.
``lld_gm.sizing.json`` holds the sizing and the predictions, and ``lld_gm.spice`` the subcircuit.
All three are generated and committed; ``make stale`` compares them with a fresh sizing.

Prediction
----------

The DC chain is solved from the device tables at the real VDS and VSB of every device, with no
saturation approximation. The evaluator of ``nemta/models/devices.py`` steps along VGS, VDS and VSB
by cubic Hermite interpolation in log current, with the tabulated gm, gds and -gmb as slopes. The
straight blend of ``Table.lookup`` left ripples of about 0.1 % in the current between the 25 mV gate
steps, which read as INL, and was 1 % to 3 % off between VDS and VSB nodes. The replica loop and
the level are taken at balance, and the common-mode loop is solved with its own devices.

The INL is split into the budget's terms by making one part of the chain real at a time: the
output pair driven by a straight line with ideal tails and a fixed OUT, then real tails, then the
laser at OUT, then the input stage's real outputs. Each term is the change of the deviation from
the least-squares line, so the signed terms add up to the whole chain's deviation ("chain" in the
report). The sum of their magnitudes is the INL the budget is held to. The mismatch term applies
the Pelgrom coefficients of the tables at one sigma to each of the five matched pairs (input pair,
input tails, loads, output pair, output tails), adds the changes in power at every input, and
takes three times the largest.

Results
-------

From ``make sizing`` at the commit of this page (the widths are the first to close):

=============================== ================ ================
figure                          SKY130           SG13G2
=============================== ================ ================
output devices M1, M2, MC2      2400/0.5 um      800/0.45 um
mirror length                   0.75 um          0.45 um
R_E2                            180 Ohm          120 Ohm
input pair MA, MB               230/0.5 um       380/0.75 um
R_E1, R_D                       375, 887 Ohm     667, 908 Ohm
gain at tt                      6.09 mS          6.17 mS
span over the corners           4.05 to 5.86 mA  4.33 to 5.60 mA
INL sum, worst corner           0.74 % fast_cold 0.67 % fast_cold
INL sum at tt                   0.57 %           0.59 %
tightest headroom               output_tail_v    output_tail_v
                                +25 mV fast_cold +34 mV slow_cold
=============================== ================ ================

Run time
--------

The sizer loads each kit once as an object (``nemta/models/kit.py``) that holds its description,
its device tables with every length slice, its passives and its junction fits, and it is passed
down in place of the kit's name. Devices are evaluated over whole arrays. Newton's Jacobian moves go
through one call, and a device whose terminals a move leaves alone is evaluated once. Bisection
takes six halvings a call as the tree of the midpoints they can reach, so it finds the same root as
halving one step at a time, and the DAC's five bits are solved together. The small-signal values of
a device come from one blend at the two gate steps around its point. The linear transient takes
the steps past the end of its drive in blocks from the powers of its step matrix.

Solved operating points are kept in the kit's memo: the bias chain, the input stage, the transfer
curves, the DAC's and the link's operating points, and each device's small-signal point. A trial
that changes only a filter or a capacitor reuses the operating points of the trials before it. The
end of ``lld_gm.sizing.txt`` lists every search with its calls and its trials. The results each
search solved and reused are written to ``lld_gm.search.txt`` in the build folder and are not
committed: a point is reused only where its key is the same float to the bit, and the split of the
SKY130 sizing moves with the host's processor: 650 solved and 1070 reused in the output-width
search on an AMD EPYC host, on which NumPy finds X86_V3 (AVX2) and not AVX512_ICL, and 636 and
1084 on a host on which NumPy finds AVX512_ICL, on the same code (the device small-signal points 916
and 37,243 against 904 and 37,255). The split committed before 493b822, 650 and 1070, came from a run like
the first, and ``make stale`` failed on the split in the CI run of 064593c. Calls and trials follow from the
searches alone.

On the host that made it, every figure of both sizings came out unchanged to the bit except 20
kickback and lowest-share figures of each kit, which the blocked transient moves by at most 4e-12
of themselves. The settling times are unchanged. The committed sizing of 493b822, made on the AMD
EPYC host, differs from that of 6f9f2a3 in the same 20 figures a kit, by at most 5.8e-12 (SKY130)
and 1.3e-12 (SG13G2) of themselves. The last bits also move with the host and its NumPy: ``make
design`` on the AMD EPYC host with NumPy 2.4.6 after a restart moved about 950 numbers of each
kit's ``lld_gm.sizing.json`` by at most 4.9e-9 of themselves, and DNL figures of about 2e-15 LSB
by as much as themselves; ``make stale`` compares JSON numbers within 1e-7 and passed on them, and
those JSON files were not committed again.

Each kit sized alone on one core (``taskset -c 6 python3 -m nemta.size <kit>``, one NumPy thread),
on the 8-core development machine:

======================== ================== ==================
run                      SKY130             SG13G2
======================== ================== ==================
before, at 6f9f2a3       288.8 s / 284.8 s  354.3 s / 351.0 s
after, at 6dba85a        43.3 s / 42.3 s    56.3 s / 55.5 s
======================== ================== ==================

The figures are wall and user CPU time. ``make sizing`` with both kits on two cores
(``taskset -c 5,6 make sizing``) took 52.6 s of wall time and 93.7 s of CPU time, and the netlists
and schematics of both kits a further 2.4 s.

Second simulation
-----------------

``make compare`` (``python3 -m nemta.compare``) sweeps ``lld_gm.spice`` in ngspice from -400 mV to
+400 mV with the bench's laser, 1 pF at OUT and an ideal DAC current, at tt, slow_hot and slow_cold
on SKY130 and at tt on SG13G2, at codes 0 and 31, and sets every figure beside its prediction. It
also runs 20 mismatch samples at tt (seeds 1 to 20) and sets the spread of their deviation beside
the mismatch term. Its listed misses are printed and do not fail the run. The run of this page:

======= ========== ===== ============== ================ ===================== ===========
kit     corner     code  gain model /   INL model /      margins model -       span
                         ngspice (mS)   ngspice (% FS)   ngspice (tail, M1,    ngspice
                                                         load)                 (mA)
======= ========== ===== ============== ================ ===================== ===========
sky130  tt         0     6.085 / 6.100  0.517 / 0.450    -99, +104, +123 mV    4.844
sky130  tt         31    6.085 / 6.100  0.509 / 0.452    -99, +103, +123 mV    4.844
sky130  slow_hot   0     5.091 / 5.070  0.404 / 0.367    -86, +87, +103 mV     4.032
sky130  slow_hot   31    5.090 / 5.067  0.405 / 0.383    -86, +86, +103 mV     4.030
sky130  slow_cold  0     6.577 / 6.572  0.580 / 0.506    -101, +105, +123 mV   5.217
sky130  slow_cold  31    6.576 / 6.570  0.575 / 0.511    -101, +104, +123 mV   5.215
sg13g2  tt         0     6.168 / 6.173  0.496 / 0.466    -5, +5, +6 mV         4.903
sg13g2  tt         31    6.172 / 6.176  0.476 / 0.468    -5, +5, +6 mV         4.906
======= ========== ===== ============== ================ ===================== ===========

Gain agrees within 0.5 % and INL within 0.08 % of full scale, against 3 % and 0.2 %. The SKY130
margins read about 0.1 V apart because the level's 4 um source MPLV is narrower than the tables'
10 um finger (``miss:level_current``). The mismatch
samples gave a spread of 0.145 % (SKY130) and 0.370 % (SG13G2) at three sigma against predicted
0.092 % and 0.192 %, and sample INL of 0.39 % to 0.59 % and 0.33 % to 0.72 %. In both kits' models
a device of ten 10 um fingers shows 0.41 (SKY130) and 0.51 (SG13G2) of the current sigma of one
finger, where a Pelgrom law gives 0.32 (60 pairs each), so the term reads low for the wide output
devices.

Settling and supply rejection
-----------------------------

The third part of the sizer (``nemta/size_dynamic.py``, ``nemta/models/dynamic.py``) builds the
small-signal network of the transconductor in its bench from the tables: gm, gds, gmb, cgg and
cgd of every device at its operating point, the drain and source junctions of the junction table
(doc/tables.rst), the resistors, the plates, the laser and the source resistors. The common-mode
loop and the replica loop are part of the network.

Settling is the 1 % settling time of the full-scale step from the start of the 1 ns edge. Each
edge is solved on the network linearised at its final input (+400 mV for the rising edge, -400 mV
for the falling one), by backward Euler at 2 ps over 60 ns. The last per cent of a step is
small-signal about the final point, so this reads the tail that decides the figure. Slewing is
checked by following the drain current of the input pair, loads, tails, output pair and
common-mode pair over the step: a device whose current would cross zero stops the sizer. The
kickback is the peak movement of the output-tail line times the output tail's gm, as a share of
the step.

The input-stage time constant decides the step. R_D and R_E1 scale inversely with the input-stage
current, which keeps the gain and the voltage swings, and the loads' drains become the larger part
of the capacitance at DA once the current is raised, so the sizer tries these input stages at the
first output width that closes and takes the first whose worst edge meets the plan's 6 ns on the
schematic at every corner:

===== ========= ======================================
step  current   loads
===== ========= ======================================
x1    500 uA    L = 2 um, gm/ID 8
x2    1 mA      L = 2 um
x3    1.5 mA    L = 1 um
x4    2 mA      L = 1 um
x6    3 mA      L = 1 um
===== ========= ======================================

Where none meets 6 ns the fastest that closes is taken and the trade is printed in the report. A
worst edge above the settle row's 10 ns, a slewing device or a supply total above 62.5 uS stops the
sizer with the corner named.

Supply rejection at 1 MHz is solved with VDDA and VDDO as driven nodes. Their terminals are split
by path (the replica level and VCM_REF, the input-stage loads and common-mode diodes, the output
branch on VDDO), each path is driven alone with the filtered lines held ideal, and the lines' own
path is the change from ideal to real lines with 3 fF of wiring from each line to each supply. The
supply step sizes three capacitors, each the smallest that holds its line at every corner:

* CLV on the level, for VCM_REF following VDDA by at most 1 % (5, 10, 20 or 40 pF),
* CCO on the gate of MC2, for VDDO to OUT within 8 uS (10, 20, 40 or 80 pF),
* the output-tail line's plates, for the lines' path within 10 uS (kickback rule first, 35 pF).

The bias chain's noise search then starts from that line capacitor. The bias DAC's own VDDA line
is solved on its network at code 31 in its bench, as ``biasdac_supply`` runs it.

The level is a tenth of the PMOS bias current (MPLV at a tenth of MPB's width) into ten times the
resistance, so that CLV filters it at 1 MHz. Its current still follows VDDA at DC through MPLV's
output conductance. A current that does not follow VDDA (MPLV under a PMOS cascode) made the
level follow the res_high_po sheet alone, 0.84 to 1.16 of typical, and SKY130 no longer closed
(``miss:level_current``).

Results of ``make sizing`` at the commit of this page:

================================= ========================= =========================
figure                            SKY130                    SG13G2
================================= ========================= =========================
input stage                       x4, 2 mA a side           x6, 3 mA a side
loads MP1A, MP1B                  L = 1 um                  L = 1 um
R_E1, R_D                         375 Ohm, 887 Ohm          667 Ohm, 908 Ohm
level RLV, CLV                    138 kOhm, 20 pF           101 kOhm, 40 pF
CCO                               80 pF                     20 pF
output-tail line                  36 plates, 65 pF at tt    29 plates, 39 pF at tt
settling, worst edge, predicted   5.64 ns slow_hot          5.93 ns slow_hot
supply current at tt, code 0      VDDA 5.09, VDDO 4.38 mA   VDDA 7.69, VDDO 4.39 mA
power at tt, code 0               31.3 mW                   39.9 mW
VDDA to OUT, predicted            13.0 to 18.7 uS           4.6 to 11.5 uS
VDDO to OUT, predicted            4.2 to 7.1 uS             3.4 to 4.9 uS
VCM_REF share of VDDA             0.24 % to 0.60 %          0.22 % to 0.67 %
================================= ========================= =========================

The supply current is the transconductor's at zero input, and its power leaves out the laser rail
and the DAC, whose current comes from the laser. ``lld_gm.sizing.txt`` gives every corner and code,
the trade and the paths.

``make dynamic`` (``python3 -m nemta.dynamic``) runs ``benches/settle.sp`` and
``benches/psrr.sp``, the channel's settle and supply benches, at the five corners and both codes
of each kit on ``lld_gm.spice``, wrapped as lld_channel with an ideal DAC current at OUT, and
``benches/overdrive.sp`` at tt. ``benches/settle.py`` reads the waveform and prints t_settle_ns, the
worse edge. Agreement is 15 % (settling: or 0.5 ns, whichever is larger); a disagreement beyond it
is printed and listed. The run of this page:

======= ============ ==== =============== =============== =============== =======
kit     corner       code settle ns       VDDA uS         VDDO uS         PSRR
                          model / ngspice model / ngspice model / ngspice dB
======= ============ ==== =============== =============== =============== =======
sky130  tt           0    5.21 / 5.48     11.3 / 10.6     5.2 / 5.4       55.3
sky130  slow_hot     0    5.64 / 6.01     17.3 / 18.9     5.2 / 5.4       48.7
sky130  fast_cold    0    4.83 / 4.87     10.6 / 8.9      5.0 / 5.2       58.6
sky130  slow_cold    0    5.02 / 5.23     14.3 / 13.3     4.2 / 4.4       54.0
sky130  fast_hot_low 0    5.43 / 5.74     16.5 / 16.2     7.1 / 7.4       50.8
sg13g2  tt           0    5.41 / 8.65     5.5 / 4.7       5.1 / 4.8       62.3
sg13g2  slow_hot     0    5.93 / 9.61     11.2 / 9.5      4.4 / 4.2       55.2
sg13g2  fast_cold    0    4.99 / 7.89     4.3 / 3.0       6.1 / 5.8       61.9
sg13g2  slow_cold    0    5.41 / 9.12     4.0 / 3.5       4.9 / 4.6       63.0
sg13g2  fast_hot_low 0    5.47 / 8.59     8.5 / 7.1       5.1 / 4.8       58.4
======= ============ ==== =============== =============== =============== =======

Code 31 reads within 0.1 ns and 1 % of code 0 everywhere (``build/dynamic/report.txt``). SKY130
agrees in settling (0.05 ns to 0.57 ns fast in the model, inside 15 %) and in VDDO, and the model
reads VDDA up to 19 % high at fast_cold. SG13G2 settles 2.9 ns to 4.0 ns slower in ngspice than
predicted: its PSP devices of many fingers carry a larger drain capacitance when on than the
tables' single finger and the junction table give (MP1A, 3920/1 um in 392 fingers: 1.95 pF at 1 MHz
in ngspice, 1.16 pF in the model), which the loads put on DA (``miss:dynamic_agreement``). The
SG13G2 schematic settles in 7.9 ns to 9.6 ns against the 6 ns target. Overdrive recovery at tt is
4.1 ns to 5.7 ns on SKY130 and 5.3 ns to 9.0 ns on SG13G2 against the 50 ns stretch row.

Tests
-----

``tests/test_sizer.py`` holds a hand calculation of the degenerated input pair (table gm, gmb and
gds, the tails' conductance across R_E1 and the loads beside R_D) within 5 % of the chain; second
simulations of R_E2's segments, the laser drop at -40 C and 85 C, device currents between grid
nodes and the output tail's curve; the headroom chain at 3.0 V and 10 mV past its closing point at
slow_hot; worst-corner picks in both orders; a copy of the tables with the two used lengths
exchanged, which changes the first sizing step and the predicted gain by more than 3 %; and the
failures of a bad specification, an unknown kit, a missing table and a garbled resistor table.

Open items
----------

* The span follows the resistor sheet: 4.10 mA at slow_hot on SKY130 against 4.75 mA, and 5.81 mA
  at fast_cold. No trim or resistor-free reference is in the plan (``miss:span_corners``).
* The INL sum at tt is above the 0.5 % target on both kits, and single terms exceed their lines at
  some corners (``miss:inl_target``).
* The mismatch term reads 1.6 to 1.9 times low against the samples (``nemta:prediction:inl_spread``).
* Noise, filters and the DAC are sized in the second part (doc/noise.rst). Settling and supply
  rejection are not sized yet (``nemta:sizing``).
* The common-mode loop has no stability test (``miss:cmfb_loop``).
* SG13G2 sizing prints a NumPy overflow warning from the Hermite step in log current, before this
  change as after it. It comes from the scan for the DAC copy's drain (``copy_node`` in
  nemta/models/noise.py), which reads the copy's cascode along the body axis where it barely
  conducts: the two table points carry 2.2e-18 A and 1.5e-17 A, their body transconductance over
  the current is about 1e4 per volt, and over the 0.8 V body step the exponent overflows. The
  cascode's current is then infinite, the scan's value minus infinity, and the scan takes that
  point as below zero; whether the point's true value is below zero has not been checked. The step
  does not guard against it.
