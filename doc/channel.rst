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
samples at tt with 20 mismatch samples. The figures below are from the CI run of commit 4f89b33
(build/signoff/lld_<kit>/), the prediction from design/<kit>/lld_gm.sizing.json and
lld_biasdac.sizing.json.

SKY130, transfer bench (INL in % of full scale, span in mA, gain in mS; model beside ngspice). The
slow_cold code 0 and fast_hot_low code 31 runs of that CI run settled on a false solution (see
Simulation cost); their figures here are from a rerun with a shunt of 1e12 Ohm
(signoff sim ... --schematic --samples 0).

============= ==== ============= ============= ===============
corner        code INL           span          gain
============= ==== ============= ============= ===============
tt            0    0.502 / 0.451 4.829 / 4.834 6.085 / 6.087
tt            31   0.505 / 0.453 4.830 / 4.827 6.085 / 6.078
slow_hot      0    0.385 / 0.365 4.049 / 4.028 5.091 / 5.065
slow_hot      31   0.396 / 0.381 4.048 / 4.019 5.090 / 5.054
fast_cold     0    0.722 / 0.645 5.862 / 5.897 7.415 / 7.454
fast_cold     31   0.713 / 0.636 5.862 / 5.888 7.414 / 7.443
slow_cold     0    0.570 / 0.498 5.219 / 5.214 6.577 / 6.569
slow_cold     31   0.572 / 0.502 5.218 / 5.209 6.576 / 6.562
fast_hot_low  0    0.486 / 0.440 4.373 / 4.363 5.509 / 5.494
fast_hot_low  31   0.493 / 0.451 4.373 / 4.350 5.509 / 5.478
============= ==== ============= ============= ===============

SKY130, dac bench (the slow_hot figure from the rerun):

============= =============== ========= ================
corner        LSB             DNL       settled (LSB)
============= =============== ========= ================
tt            502.1 / 501.8   0.0010    0.00045
slow_hot      500.6 / 499.5   0.0012    0.0017
fast_cold     503.3 / 503.5   0.0010    0.00007
slow_cold     500.4 / 499.9   0.0007    0.0007
fast_hot_low  501.4 / 501.1   0.0020    0.0003
============= =============== ========= ================

Over the SKY130 samples at tt that settled on the real solution (36 of 40 INL runs, 16 of 20 DAC
runs), the INL reads 0.367 % to 0.523 % and the DNL 0.011 LSB to 0.072 LSB; the LSB of all 20 reads
480.9 uA to 513.4 uA, a sigma of 1.59 % against 1.81 % predicted. The extracted bias DAC cell gives
485.3 uA to 515.9 uA, a sigma of 1.53 %. The span misses 4.75 mA at slow_hot and fast_hot_low.
The halved R_E2 of the fault halved_degeneration raises the SKY130 INL to 2.17 % and 2.12 % at tt,
1.15 % and 1.12 % at slow_hot, 5.28 % and 5.41 % at fast_cold, 3.03 % and 2.88 % at slow_cold and
1.55 % at fast_hot_low, code 0 (codes 0 and 31; the fast_hot_low code 31 run fell on the false
solution), and the span to 6.70 mA to 8.67 mA.

SG13G2, transfer bench (INL in % of full scale, span in mA, gain in mS; model beside ngspice):

============= ==== ============= ============= =============== =================
corner        code INL           span          gain            INL, R_E2 halved
============= ==== ============= ============= =============== =================
tt            0    0.445 / 0.453 4.900 / 4.903 6.168 / 6.172   1.638
tt            31   0.448 / 0.454 4.904 / 4.898 6.172 / 6.166   1.705
slow_hot      0    0.329 / 0.339 4.325 / 4.316 5.434 / 5.424   1.167
slow_hot      31   0.329 / 0.338 4.327 / 4.312 5.436 / 5.419   1.209
fast_cold     0    0.619 / 0.594 5.602 / 5.627 7.070 / 7.098   2.392
fast_cold     31   0.624 / 0.599 5.605 / 5.619 7.073 / 7.089   2.504
slow_cold     0    0.477 / 0.488 5.099 / 5.092 6.421 / 6.414   2.051
slow_cold     31   0.481 / 0.490 5.101 / 5.085 6.423 / 6.405   2.144
fast_hot_low  0    0.537 / 0.542 4.610 / 4.610 5.814 / 5.815   1.516
fast_hot_low  31   0.538 / 0.543 4.612 / 4.605 5.818 / 5.809   1.569
============= ==== ============= ============= =============== =================

SG13G2, dac bench (LSB in uA, DNL in LSB; the model's DNL holds no systematic part and reads 0):

============= =============== ========= ================
corner        LSB             DNL       settled (LSB)
============= =============== ========= ================
tt            501.8 / 496.3   0.0011    0.00015
slow_hot      500.6 / 495.5   0.0011    0.0013
fast_cold     502.8 / 496.3   0.0016    0.0005
slow_cold     500.6 / 491.9   0.0014    0.0009
fast_hot_low  501.2 / 496.3   0.0012    0.0008
============= =============== ========= ================

Over the samples at tt the SG13G2 INL reads 0.325 % to 0.817 %, the DNL 0.010 LSB to 0.039 LSB, and
the LSB 485.4 uA to 508.1 uA with a sigma of 1.05 % against 1.49 % predicted. The span misses
4.75 mA at slow_hot and fast_hot_low and passes 5.25 mA at fast_cold (miss:span_corners). The
halved R_E2 of the fault halved_degeneration raises the INL to 1.17 % to 2.50 % at every corner,
so signoff's fault check catches it on inl_corners.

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
the shunt of 1e15 Ohm about 1 mA. In slow_cold code 0 the DAC's gate line sat at 2.4e10 V in the same
way. No transient from a power-up can reach such a state.

The benches now read the transfer and the codes at the ends of plateaus of a transient, in which
every timestep starts from the one before. The operating points that the dac and powerup benches
take for comparison run with node damping (.option nodedamping), which scales down a Newton step that
moves a node by more than 10 V. With it the operating points of sample 6 at the inputs where gmin
stepping had failed matched the transient within 0.014 uA, where plain gmin stepping gave 3 of 7
points at 52 mA. Source stepping alone (gminsteps=0) reached a state 23 uA below the power-up's in
sample 6, with IREF's node 0.16 mV off, and is not used. The circuit is unchanged, and neither kit
needs the shunt for the channel's benches: sample 6 and 9 without it give the same DNL and power-up
figures to 1e-7. SKY130 keeps 1e15 Ohm for the extracted DAC cell's operating points (doc/biasdac.rst).

COST_AND_FIGURES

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
