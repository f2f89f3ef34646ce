Channel (lld_channel)
=====================

The channel is three blocks on one sheet: the transconductor lld_gm, the bias DAC lld_biasdac at
OUT, and lld_bias, the cascoded PMOS mirror that carries the DAC's unit copy into the
transconductor's reference MR. Each block is a subcircuit of its own and has its own xschem sheet
and symbol (doc/schematics.rst). The channel's netlist, which LVS will compare, is the one xschem
writes from build/design/<kit>/lld_channel.sch, and signoff checks it against the committed copy.
The channel has no layout yet, so its rows are held on that netlist.

======== ============ ==========================================================================
instance block        nets
======== ============ ==========================================================================
GM       lld_gm       INP INN OUT IGM VDDA VDDO VSS
DAC      lld_biasdac  IREF B4 B3 B2 B1 B0 OUT ICOPY VDDA VSS
BIAS     lld_bias     ICOPY IGM VDDA VSS
======== ============ ==========================================================================

The laser anode goes to a board rail of its own (VLAS in the benches), never to VDDO or VDDA. The
psrr row covers VDDA and VDDO only. Ripple on the laser rail reaches the laser current through the
output conductance at OUT, which no row holds, and with the anode on VDDO the channel fails the psrr
row.

Bias chain
----------

IREF enters the DAC's cascoded reference, because the ratio of the DAC to IREF is a row. The unit
copy MNCP sits in the reference's twin slot at the centre of the unit array, on the filtered gate
line VG, under a cascode MNCPC on the units' cascode level VCAS, so it runs at the units' VDS. Its
drain is the port ICOPY. In lld_bias the copy's 50 uA flows through a PMOS mirror MPA and its cascode
MPAC, and the mirror's output MPB with its cascode MPBC feeds IGM, MR's drain and gate. The cascode
gates sit one resistor drop (RPB) below the mirror gates, so the mirror devices keep about that drop
across them while the input branch leaves room for the copy's cascode. The sizer picks the drop that
leaves the most VDS to the worst of MPA, MPAC and MNCPC at the worst corner, and the mirror's length
as the shortest whose noise stays below a tenth of the bias chain's line and whose mismatch stays
below half the copy's.

One IREF pin cannot feed two reference diodes of different density (DR22): wired together, MR took
48 uA and the DAC's reference 2 uA. Through the copy the DAC's reference noise reaches OUT along the
units (gain 310 at code 31) and along the copy, MR and the output tails (gain 90) with the same sign,
so the noise model adds those paths as amplitudes (doc/noise.rst).

================== ============================= =============================
quantity           SKY130                        SG13G2
================== ============================= =============================
DAC unit           1/0.75 um                     1/1 um
PMOS mirror        100/2 um, 10 fingers          50/0.75 um, 5 fingers
resistor drop      0.55 V, 0.69 x 22.24 um       0.55 V, 1 x 42.54 um
least VDS          0.363 V (MPA), 0.392 V (MNCPC) 0.349 V (MPAC), 0.351 V (MPA)
current into MR    50.3 uA to 50.7 uA            50.3 uA to 50.6 uA
================== ============================= =============================

The figures come from design/<kit>/lld_channel.noise.txt (python3 -m nemta.size), and
tests/test_link.py holds the mirror's model to an ngspice operating point within 25 mV at tt and
slow_cold on both kits.

The tails' current follows the copy. At tt one sigma of the current into MR is 2.74 % on SKY130 (the
copy against the DAC's reference 2.55 %, the PMOS mirror 0.99 %) and 2.28 % on SG13G2. The span
moves by 0.19 to 0.34 (SKY130) and 0.45 to 0.50 (SG13G2) of a relative change of that current, so
three sigma of the span from it is 1.5 % to 2.8 % and 3.1 % to 3.4 % of the span over the corners.

Unit and LSB
------------

The DAC's LSB follows the reference device alone, and one 1/0.5 um unit gave an extracted sigma of
2.6 % at tt and 3.3 % at a cold corner against 450 uA to 550 uA (DR18). The sizer now takes the
smallest unit whose model error plus four sigma of the LSB stays within 10 % at every corner, and
prints the sigma it predicts at every corner in design/<kit>/lld_biasdac.sizing.txt.

====== ========= ======================= =================================================
kit    unit      predicted sigma          reach at the widest corner
====== ========= ======================= =================================================
SKY130 1/0.75 um 1.81 % tt, 2.13 % cold  9.2 % of 500 uA at fast_cold
SG13G2 1/1 um    1.49 % tt, 1.83 % cold  7.9 % of 500 uA at fast_cold
====== ========= ======================= =================================================

Over the 20 extracted samples of biasdac_lsb at tt the SKY130 cell reads 485.3 uA to 515.9 uA, a
sigma of 1.53 % against 1.81 % predicted (make prediction prints both). The larger unit also lowers
the DAC's noise, with its filter capacitor (1.0 uA to 1.4 uA at code 31 in the model) and without it
(3.2 uA to 3.7 uA, from 5.8 uA to 7.0 uA with 1/0.5 um units), so the no_filter_cap fault of the
noise row has less to find.

Benches
-------

The channel's benches instantiate lld_channel by name under the plan's test conditions and are the
same for both kits. The static figures are read from transients that start with a power-up from
0 V, because ngspice solves every point of a SKY130 DC sweep from the initial guess (see DC solutions
and power-up).

============ ======================= ==========================================================
bench        figures                 method
============ ======================= ==========================================================
transfer     inl_pct, span_ma,       power-up at -400 mV, then 33 steps of 25 mV to +400 mV,
             gain_ms, settled_pct    each held 500 us; the current at the end of every plateau,
                                     least-squares line; at bias_code 0 and 31
dac          dnl_lsb, lsb_ua,        power-up at code 0 and 0 V input, then codes 1 to 31, each
             settled_lsb             held 600 us; operating points at codes 15, 16 and 17 in the
                                     same run
powerup      error_pct, i_powerup_ma, VDDA, VDDO, the laser rail and IREF ramped from 0 V in 1 us
             i_dc_ma, node_mv        and held for 2 ms at 0 V input, then an operating point; at
                                     bias_code 0 and 31
============ ======================= ==========================================================

The INL and DNL rows carry samples and are judged at tt only, so each has a twin without samples at
every corner (inl_corners, dnl_corners). Four project rows hold the static figures to the DC
solution:

================ ======================== ==================================================
row              figure                   limit
================ ======================== ==================================================
transfer_settled transfer.settled_pct     0.01 % FS, the largest departure of the current
                                          from a plateau's end over its second half
channel_settled  dac.settled_lsb          0.01 LSB between the plateaus of codes 15 to 17 and
                                          the operating points there
powerup          powerup.error_pct        1 % between the laser current after power-up and at
                                          the operating point, 20 samples at tt
powerup_corners  powerup.error_pct        the same at every corner
================ ======================== ==================================================

Results on the schematic
------------------------

signoff runs the benches on the channel's xschem netlist at the five corners, and the rows with
samples at tt with 20 mismatch samples. The figures below are from `signoff run` of both kits at
commit 4f1a963 (build/signoff/lld_<kit>/), the prediction from design/<kit>/lld_gm.sizing.json and
lld_biasdac.sizing.json, set beside them by make prediction.

SKY130, transfer bench (INL in % of full scale, span in mA, gain in mS; model beside ngspice; settled
is transfer.settled_pct in % of full scale):

============= ==== ============= ============= =============== =========
corner        code INL           span          gain            settled
============= ==== ============= ============= =============== =========
tt            0    0.501 / 0.451 4.829 / 4.834 6.085 / 6.087   2.4e-07
tt            31   0.505 / 0.453 4.830 / 4.827 6.085 / 6.078   5.8e-06
slow_hot      0    0.385 / 0.365 4.049 / 4.028 5.091 / 5.065   7.3e-06
slow_hot      31   0.396 / 0.381 4.048 / 4.019 5.090 / 5.054   1.5e-05
fast_cold     0    0.722 / 0.645 5.862 / 5.897 7.415 / 7.454   1.4e-07
fast_cold     31   0.713 / 0.636 5.862 / 5.888 7.414 / 7.443   4.5e-06
slow_cold     0    0.570 / 0.497 5.219 / 5.216 6.577 / 6.570   4.1e-06
slow_cold     31   0.572 / 0.502 5.218 / 5.209 6.576 / 6.562   1.3e-05
fast_hot_low  0    0.486 / 0.440 4.373 / 4.363 5.509 / 5.494   1.1e-07
fast_hot_low  31   0.493 / 0.450 4.372 / 4.351 5.509 / 5.479   1.0e-05
============= ==== ============= ============= =============== =========

SKY130, dac bench (LSB in uA, model beside ngspice, DNL and settled in LSB):

============= =============== ========= ================
corner        LSB             DNL       settled
============= =============== ========= ================
tt            502.1 / 501.8   0.0010    0.00010
slow_hot      500.6 / 500.1   0.0013    0.00033
fast_cold     503.3 / 503.5   0.0010    0.00002
slow_cold     500.4 / 499.9   0.0007    0.00011
fast_hot_low  501.4 / 501.1   0.0020    0.00007
============= =============== ========= ================

All 40 SKY130 INL samples at tt read 0.367 % to 0.523 % and all 20 DNL samples 0.0060 LSB to
0.072 LSB. The LSB of the 20 samples reads 480.9 uA to 513.4 uA, a sigma of 1.59 % against 1.81 %
predicted, and the extracted bias DAC cell gives 485.3 uA to 515.9 uA. The span misses 4.75 mA at
slow_hot and fast_hot_low (miss:span_corners). The halved R_E2 of the fault halved_degeneration
raises the SKY130 INL to 2.17 % and 2.12 % at tt, 1.15 % and 1.12 % at slow_hot, 5.28 % and 5.41 %
at fast_cold, 3.03 % and 2.88 % at slow_cold and 1.55 % and 1.60 % at fast_hot_low (codes 0 and 31),
so the fault fails inl_corners at every corner, and the span rises to 6.70 mA to 8.67 mA.

SG13G2, transfer bench (as above):

============= ==== ============= ============= =============== =========
corner        code INL           span          gain            settled
============= ==== ============= ============= =============== =========
tt            0    0.445 / 0.450 4.901 / 4.910 6.168 / 6.181   0.0005
tt            31   0.448 / 0.447 4.904 / 4.907 6.172 / 6.176   0.0031
slow_hot      0    0.330 / 0.338 4.325 / 4.322 5.434 / 5.432   0.0009
slow_hot      31   0.329 / 0.342 4.327 / 4.317 5.436 / 5.426   0.0061
fast_cold     0    0.619 / 0.590 5.601 / 5.634 7.070 / 7.107   0.0025
fast_cold     31   0.624 / 0.584 5.605 / 5.628 7.073 / 7.098   0.0022
slow_cold     0    0.477 / 0.484 5.099 / 5.102 6.421 / 6.425   0.0006
slow_cold     31   0.481 / 0.475 5.101 / 5.094 6.423 / 6.417   0.0047
fast_hot_low  0    0.537 / 0.538 4.610 / 4.616 5.814 / 5.822   0.0006
fast_hot_low  31   0.538 / 0.534 4.612 / 4.611 5.817 / 5.815   0.0042
============= ==== ============= ============= =============== =========

SG13G2, dac bench (the model's DNL holds no systematic part and reads 0):

============= =============== ========= ================
corner        LSB             DNL       settled
============= =============== ========= ================
tt            501.8 / 497.8   0.0047    0.00065
slow_hot      500.6 / 497.1   0.0042    0.00075
fast_cold     502.8 / 497.8   0.0042    0.00027
slow_cold     500.6 / 493.9   0.0061    0.0014
fast_hot_low  501.2 / 497.5   0.0039    0.00093
============= =============== ========= ================

Over the samples at tt the SG13G2 INL reads 0.323 % to 0.814 %, the DNL 0.0096 LSB to 0.039 LSB, and
the LSB 486.9 uA to 509.8 uA with a sigma of 1.05 % against 1.49 % predicted. The span misses
4.75 mA at slow_hot and fast_hot_low and passes 5.25 mA at fast_cold (miss:span_corners). The
halved R_E2 of the fault halved_degeneration raises the INL to 1.16 % to 2.49 % at every corner,
so signoff's fault check catches it on inl_corners. With the shunt of 1e12 Ohm that SG13G2 had
until these benches, the LSB read 491.9 uA to 496.3 uA over the corners and the span at tt, code
31, 4.898 mA against 4.907 mA now.

On SG13G2 a transient's steady state is not quite the DC operating point. After 5 ms at code 31 the
bias DAC cell alone, with OUT held at 2 V, delivers 0.56 uA less than at its operating point
(0.0011 LSB), and its filtered gate line VG stands 17.6 uV below it. A chain of 42 rhigh segments
from a reference diode to 23 cap_cmim plates and 310 unit gates shows 37 uV between the two, unchanged
with a reltol of 1e-6 or 1e-8, with trapezoidal integration, with tighter abstol and vntol and with
a smaller chgtol. Without the plates it shows 1 uV and without the unit gates 2.8 uV, and the cause
in the kit's models is not found. The transfer plateaus therefore scatter by up to about 1.2 uA
about a DC sweep of the same netlist, which gives 0.451 % FS of INL at tt, code 31, against 0.433 %
to 0.477 % from staircases with longest steps of 10 us to 30 us. That is 2.5 % of the INL limit and
stands as miss:sg13g2_steady_state.

DC solutions and power-up
-------------------------

signoff runs the SKY130 models in ngspice's HSPICE compatibility mode (ngbehavior=hsa), and in that
mode ngspice solves every point of a DC sweep as a full operating point from the initial guess, with
the junction start values, and never by Newton iteration from the point before. A single
nfet_g5v0d10v5 with a load resistor shows it: the operating point takes 4 iterations and every point
of a sweep of an unrelated source 4 more. A plain BSIM4 transistor takes 7 iterations a point in
that mode, as many as its operating point, and 2.8 in ngspice's standard mode. The sweep of a source
that changes nothing therefore costs an operating point at every point, while a transient from the
same state needs about two iterations a step.

From the initial guess, Newton iteration alone does not bring the transconductor's loops into
regulation, and every SKY130 operating point of lld_gm falls back to dynamic gmin stepping (1,032
iterations for lld_gm alone with an ideal IREF at tt). A source holding one node of either loop at
its operating value (QX, VCMR, RS, CA or QY) leaves the gmin stepping in place. Holding VCMR and CA
together, which opens both loops, lets Newton iteration converge in 63 iterations. With each loop
opened by a 1e9 H inductor at the gate of MRI or MCB, ngspice AC gives a DC loop gain of 76.1 dB for
the replica loop and 37.9 dB for the common-mode loop at tt. No device of the replica amplifier sits
at a region boundary. All of them are saturated, with a VDS of at least 0.98 V against a VDSAT of at
most 0.22 V, and the replica's MRI and MRC run 24 mV and 19 mV above threshold, where BSIM4 is
continuous.

Gmin stepping from the initial guess landed single points on false solutions. In a rerun of the old
benches at 749c27e these were samples 6, 16, 18 and 19 of the INL at code 31, samples 9, 12, 13 and 14
of the DNL, slow_cold code 0 at +100 mV, fast_hot_low code 31 at +225 mV and +275 mV, and code 25 of
the DAC at slow_hot. In sample 6 the false points carry 52 mA with the tail lines VT1 and VT2 near
1e12 V. The res_xhigh_po model's voltage coefficient makes a 50 um segment's resistance negative
above about 340 V across it, so at 1e12 V the filter resistors RT1 and RT2 pass a finite current and
the shunt of 1e15 Ohm about 1 mA. The false point of slow_cold code 0 carries 0.09 nA, as in the CI
run of 4f89b33, where the DAC's gate line VG stood at 2.4e10 V. No transient from a power-up can
reach such a state.

The benches now read the transfer and the codes at the ends of plateaus of a transient, in which
every timestep starts from the one before. The operating points that the dac and powerup benches
take for comparison run with node damping (.option nodedamping), which scales down a Newton step that
moves a node by more than 10 V. With it the operating points of sample 6 at seven inputs, among them
those where gmin stepping had failed, matched the transient's plateaus to the 0.1 uA that their
printed digits resolve, where plain gmin stepping gave 3 of the 7 at 52 mA. Source stepping alone (gminsteps=0) reached a state 23 uA below the power-up's in
sample 6, with IREF's node 0.16 mV off, and is not used. The circuit is unchanged. The SKY130
channel's benches do not need the shunt: samples 6 and 9 without it give the same currents after
power-up to the six printed digits and the same DNL to 1e-7 LSB. SKY130 keeps 1e15 Ohm for the
extracted DAC cell's operating points (doc/biasdac.rst), and SG13G2 now takes the same value.

One SKY130 transfer run at tt, code 31, alone on one core of this machine:

===================================== ============================ ==============================
figure                                DC sweep (749c27e)           transient (4f1a963)
===================================== ============================ ==============================
gmin steppings                        33, one a point              0
Newton iterations                     about 1,000 a point          5,753 with the 2 ms power-up
wall and CPU time                     129 s and 129 s              12.3 s and 11.9 s
time a point                          3.9 s                        0.37 s, 0.25 s past power-up
===================================== ============================ ==============================

A dac run takes 30 s to 42 s alone (its three operating points about 6 s of it) and a powerup run
10 s, and an SG13G2 dac run 65 s. The laser current in mA at -400 mV, 0 V and +400 mV, and at the
points where the DC sweep fell on a false solution:

============================== ============================= =============================
run                            DC sweep (749c27e)            transient (4f1a963)
============================== ============================= =============================
tt, code 31                    17.6402, 20.0603, 22.4673     17.6403, 20.0603, 22.4674
tt, code 31, sample 6          17.2392, 19.6334, 22.0128;    17.2392, 19.6334, 22.0128;
                               52.494 at -250 mV             18.1175 at -250 mV
fast_hot_low, code 31          17.8811, 20.0618, 22.2319;    17.8811, 20.0619, 22.2319;
                               46.802 at +225 mV             21.3007 at +225 mV
slow_cold, code 0              1.8529, 4.4697, 7.0686;       1.8529, 4.4697, 7.0686;
                               0.09 nA at +100 mV            5.1334 at +100 mV
============================== ============================= =============================

At tt, code 31, operating points at -400 mV, 0 V and +400 mV give 17.640245, 20.060261 and
22.467346 mA, and the plateaus of a staircase of 100 us steps 17.640259, 20.060275 and 22.467360 mA,
0.014 uA off where the INL row allows 48 uA.

The powerup bench reaches the DC operating point in every run. On SKY130 the laser current after
power-up lies within 0.00013 % of it over 40 sample runs and 10 corner runs, and no node differs by
more than 36 uV (the common mode CM of sample 8 at code 0, inside the operating point's reltol of
1e-4). On SG13G2 it lies within 0.0058 %, with 46 uV at most, which is the steady-state difference
above. No run ends in another state, so the bias block has no start-up
circuit.

============= ==== ========================= =========================
corner        code SKY130 power-up / DC (mA) SG13G2 power-up / DC (mA)
============= ==== ========================= =========================
tt            0    4.5047 / 4.5047           4.4704 / 4.4702
tt            31   20.0603 / 20.0603         19.9037 / 19.9029
slow_hot      0    4.6001 / 4.6001           4.4178 / 4.4176
slow_hot      31   20.1022 / 20.1021         19.8272 / 19.8271
fast_cold     0    4.4253 / 4.4253           4.5667 / 4.5665
fast_cold     31   20.0347 / 20.0347         19.9974 / 19.9979
slow_cold     0    4.4697 / 4.4697           4.2756 / 4.2754
slow_cold     31   19.9661 / 19.9661         19.5891 / 19.5881
fast_hot_low  0    4.5290 / 4.5290           4.5222 / 4.5221
fast_hot_low  31   20.0619 / 20.0618         19.9446 / 19.9448
============= ==== ========================= =========================

The SKY130 samples 6, 16, 18 and 19 at code 31, which had false points in the DC sweep, reach
19.6334 mA, 19.8660 mA, 20.4258 mA and 19.4328 mA after power-up, each within 0.0001 % of its
operating point.

Transfer and bias step
----------------------

The ratio-based rows (INL, noise, supply rejection, settling, crosstalk, DNL) all divide by the
channel's own span or LSB, so they pass a channel that is low in gain, inverted, or biased with
the wrong mirror ratio. Two project rows hold the absolute figures at every corner:

================== ======================== =========================================================
row                figure                   limit
================== ======================== =========================================================
channel_span       transfer.span_ma         4.75 mA to 5.25 mA, current at +400 mV minus current at
                                            -400 mV, so an inverted channel fails
channel_bias_step  dac.lsb_ua               450 uA to 550 uA per bias code
================== ======================== =========================================================

VCM_REF replica
---------------

A replica made of a tail device and a diode-connected input device, fed by a mirrored current, is
two current sources in series, and its tail voltage is set only by their current error. The replica
input device's gate is therefore driven by a small loop until its source equals a VSS-referenced
level near 0.69 V, and the loop's error enters the headroom budget.

Prediction check
----------------

python3 -m nemta.checks.channel sets the sizer's gain, span and INL of lld_gm.sizing.json and the
DAC's LSB and systematic DNL of lld_biasdac.sizing.json beside the figures of signoff's runs of the
channel at every corner and code, with the differences, and the mismatch term of INL beside the
spread of the 20 samples at tt. Gain must agree within 3 %, INL within 0.2 % of full scale and DNL
within 0.1 LSB, and a disagreement is listed.

For the spread of INL and DNL the sample sigma of 20 mismatch samples must lie within 0.55 to 1.50
times the predicted sigma, the 99.7 % chi-square interval of the sample sigma about the true one.
The inverse ratio lets a prediction of half the true sigma pass in about a third of the draws. The
unit test of the bound has a case just past each end and unequal values in both orders.
