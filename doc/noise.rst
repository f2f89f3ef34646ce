Noise of the channel and the bias chain
=======================================

The channel's noise row holds the output current noise at OUT from 1 kHz to 100 MHz, divided by the
low-frequency transconductance, to 1 mV rms (6.25 uA at OUT). Most of it comes from the bias chain:
the DAC reference reaches OUT multiplied by 310 at code 31, and the reference of the output tails
by 90, each through its own RC filter. NEMTA predicts this noise from the device tables and sizes
the filters, the DAC unit and the mirrors of the bias chain from it.

Model
-----

``nemta/models/network.py`` is a linear small-signal network: conductances, capacitors,
transconductances and noise currents between named nodes. The transfer from every noise source to
the sensed current comes from one solve of the adjoint network per frequency, on a grid of 20
points a decade from 1 kHz to 100 MHz, and each source's spectrum times its squared transfer is
integrated by the trapezoid in log frequency.

``nemta/models/noise.py`` fills the network from the cell descriptions, so the model holds exactly
the devices and nets of the netlists:

* every transistor as gm, gds, gmb, cgg and cgd from the tables at its operating point, with the
  tabulated drain noise between its drain and source, as a power law between the table's decades,
  and its drain and source junctions from the junction table;
* every resistor segment from the resistor table, with 4kT/R of thermal noise;
* every MIM plate from the capacitor fit of the passives table;
* the bench's laser as its diode conductance with shot noise and its 8 Ohm series resistor, whose
  current is the sensed output, and 1 pF at OUT;
* the input source as 50 Ohm per side and 100 Ohm across, noiseless, since the row is the channel's
  own noise.

The operating points come from the tables too: the transconductor's from the DC chain of the sizer
at zero input and the given code, the DAC's from a Newton solve of its reference, cascode and level
(``dac_voltages``), the unit drains by bisection against their cascodes, and the link's by
bisection. A transistor whose drain and source are one node (the units of an off bit) keeps only its
gate capacitance. The switch drivers and the dummies are left out: at a static code the drivers only
hold the cascode gates at VCAS or VSS, and the kit gives a fully-on nfet_g5v0d10v5 negative thermal
noise, so the cascode gates are merged into VCAS or VSS instead.

A source that reaches OUT along several paths has one transfer, the sum of its paths, so shared
terms add as amplitudes and independent sources in power without a rule to that effect. The DAC
reference reaches OUT through the units and, through the link, MR and the output tails, with the
same sign; adding the two paths in power reads the reference 17 % low on SKY130 and 32 % low on
SG13G2 (see below).

The channel of the model is the sized ``lld_gm`` with MR's two filtered tail lines, the sized
``lld_biasdac``, and the link of the plan between them: a unit copy on the DAC's filtered line
under the units' cascode, drawing its current from a PMOS mirror whose output feeds MR
(``nemta/cells/bias.py``). The link has no schematic of its own yet. Its PMOS mirror is drawn
without the cascode that the plan gives it, which changes its noise little against MR's 9.5 kOhm.

Sources and budget lines
------------------------

Every device stands for one source of the breakdown, and every source for one line of the plan's
noise budget (``spec/lld_channel.toml``, section ``[noise]``):

===================== ================================================================== ========
line                  sources                                                            uA rms
===================== ================================================================== ========
input stage and loads input pair, loads, R_E1 and R_D, input tails with their line        1.9
output pair and R_E2  output pair, R_E2, the output cascode with R_DUMMY and its gate     1.5
bias chain            output tails, MR, the output-tail line, the link, every part of     3.5
                      the DAC
common-mode loop      CMFB pair, tail and diodes, the replica, its loop and the level     0.5
===================== ================================================================== ========

Sizing of the bias chain
------------------------

``nemta/size_noise.py`` runs after the transconductor closes, one step a function:

1. DAC unit (also the reference). The smallest unit of 1, 2 or 4 um width at a tabulated length
   whose random DNL at three sigma stays within 0.3 LSB at every corner. The DNL sigma at each
   transition follows from the unit sigma by linear propagation through the endpoint DNL, and the
   unit sigma from the tables' Pelgrom coefficients at the unit's gm/ID and drain voltage.
2. DAC filter. Segments of 50 um res_filter in series and 30 x 30 um plates. Of the filters whose
   corner 1 / (2 pi R C) stays within 1 kHz to 2 kHz at every corner and whose capacitor holds the
   summed unit gate capacitance to 5 % or less, the one of least area is taken, provided the DAC
   alone stays within the bias chain's line at every corner.
3. Link mirror. The shortest PMOS mirror, at gm/ID 8, whose noise stays below a tenth of the bias
   chain's line at tt and code 31 with the lightest tail-line filter.
4. Tail lines. The output line's capacitor is 35 pF at the lowest-capacitance corner (the kickback
   rule of the plan). Its resistor is the fewest segments, found by bisection, that keep the bias
   chain's line at code 31 within 3.5 uA at every corner. The input line takes the same resistor
   and the fewest plates that bring the input stage's line within 2 % of its value with 40 plates,
   since the line's noise is common to both input tails and the stage rejects most of it.
5. Prediction. The breakdown at every corner and codes 0 and 31, and the input-referred noise
   against the row, which stops the sizer when it is missed.

Results
-------

From ``make sizing`` (``design/<kit>/lld_channel.noise.txt`` and ``lld_biasdac.sizing.txt``):

============================ ======================== ========================
part                         SKY130                   SG13G2
============================ ======================== ========================
DAC unit                     1/0.5 um, sigma 3.46 %   1/0.45 um, sigma 3.99 %
random DNL, three sigma      0.183 LSB (fast_cold)    0.210 LSB (fast_cold)
DAC filter                   53 segments (8.36 MOhm), 39 segments (6.33 MOhm),
                             7 plates (12.7 pF)       12 plates (16.3 pF)
DAC filter corner            1.16 kHz to 1.99 kHz     1.29 kHz to 1.97 kHz
DAC noise, code 31           1.80 uA to 2.72 uA       1.34 uA to 1.56 uA
DAC noise without its plates 5.80 uA to 7.02 uA       5.01 uA to 5.26 uA
link PMOS mirror             40/1 um                  50/0.75 um
output-tail line             15 segments, 22 plates   1 segment, 29 plates
input-tail line              15 segments, 7 plates    1 segment, 1 plate
============================ ======================== ========================

The resistances and capacitances are at tt. The DAC noise is that of the cell alone in its bench.

The channel's predicted noise over the five corners:

========= ==== ================ ================ ================ ================
kit       code bias chain (uA)  total (uA)       input (mV)       largest source
========= ==== ================ ================ ================ ================
SKY130    0    0.88 to 1.37     1.54 to 2.15     0.282 to 0.307   input tails (1)
SKY130    31   2.18 to 3.45     2.52 to 3.82     0.484 to 0.528   DAC reference
SG13G2    0    1.35 to 1.49     2.60 to 2.78     0.392 to 0.481   input tails
SG13G2    31   2.11 to 2.48     3.06 to 3.40     0.476 to 0.571   DAC reference (2)
========= ==== ================ ================ ================ ================

(1) The replica and its level at fast_cold. (2) The input tails at slow_cold.

At tt and code 31 the DAC reference gives 2.34 uA on SKY130 (58 % of the power) and 1.62 uA on
SG13G2 (25 %). The common-mode loop's line is 0.72 uA to 1.10 uA against 0.5 uA on both kits, most
of it the replica and its level, whose PMOS current source follows VDDA and carries its own noise
to VCM_REF and on to the tails (DR19). On SG13G2 the input stage's line is 2.04 uA to 2.16 uA against
1.9 uA. The total stays within the row on both kits. ``doc/figures/noise.py`` draws the breakdown
at tt with the worst corner marked:

.. image:: figures/noise_sky130.png
.. image:: figures/noise_sg13g2.png

Second simulation
-----------------

``python3 -m nemta.checks.noise`` (``make prediction``, after ``signoff run`` in ``make check``)
sets the model beside ngspice ``.noise`` from 1 kHz to 100 MHz at 20 points a decade, source by
source, and judges the total: within 15 % and never more than 10 % below.

* A filtered tail mirror alone: MR fed by an ideal 50 uA, the sized output-tail line and one tail
  with its drain held at its operating voltage, at tt.
* One source along two paths: the sized DAC at code 31, the link, MR, the output-tail line and both
  tails, the DAC's OUT and the tail drains held and their currents summed, at tt.
* The extracted ``lld_biasdac`` at code 31: the dac_noise runs of ``signoff run`` at all five
  corners, each extracted device given its place in the breakdown by its nets.

The kit's res_xhigh_po model gives its body no thermal noise, only its contact heads, so on SKY130
the judged total leaves the filter segments' thermal noise out and the total with it is printed
beside it. The SG13G2 models print a device's total noise that can be larger than the whole
circuit's, so each device is summed from its parts.

=========================================== ========== ========= ==========
point                                       model (uA) ngspice   difference
=========================================== ========== ========= ==========
SKY130 filtered tail mirror                 0.545      0.552     -1.3 %
SKY130 reference along two paths (total)    2.933      3.019     -2.8 %
SKY130 reference, as amplitudes             2.473      2.540     -2.6 %
SKY130 reference, in power                  2.111      2.540     -16.9 %
SKY130 extracted DAC, tt                    2.135      2.136     -0.1 %
SKY130 extracted DAC, slow_hot              1.740      1.743     -0.1 %
SKY130 extracted DAC, fast_cold             2.650      2.610     +1.5 %
SKY130 extracted DAC, slow_cold             2.205      2.220     -0.7 %
SKY130 extracted DAC, fast_hot_low          2.059      2.056     +0.1 %
SG13G2 filtered tail mirror                 0.878      0.969     -9.3 %
SG13G2 reference along two paths (total)    3.190      3.388     -5.8 %
SG13G2 reference, as amplitudes             1.912      2.064     -7.4 %
SG13G2 reference, in power                  1.407      2.064     -31.8 %
=========================================== ========== ========= ==========

With every resistor noisy the model reads the SKY130 mirror 18.7 % and the extracted DAC 2 % to
4 % above ngspice. Source by source the model follows ngspice within 8 % for the references, the
units, the link and the SKY130 tails. What it leaves out: the extracted wiring's resistance
(0.25 uA to 0.27 uA at OUT), the switch drivers (0.13 uA to 0.23 uA), and on SG13G2 the gate,
bulk and well resistance noise of the wide multi-finger tails (0.29 uA in the model against
0.50 uA for one output tail), which the tables, swept on one 10 um finger, do not scale to 90
fingers. That last gap puts the SG13G2 mirror 9.3 % low, close to the 10 % bound.

The DNL prediction is ``python3 -m nemta.checks.dnl``: the predicted sigma at each of the 31
transitions against the 20 extracted samples of ``signoff run``, with the spread bound of the plan.
On the sized SKY130 cell every transition lies inside 0.55 to 1.50 (ratios 0.74 to 1.22), and the
predicted three-sigma DNL at the 15 to 16 transition is 0.155 LSB against a largest sample of
0.134 LSB.

Tests
-----

``tests/test_noise_model.py`` holds the hand calculation of one RC-filtered mirror: MR's noise
times the squared current gain through a single pole at 1 / (2 pi (R + 1/gm) (C + cgg)), the
resistor's noise through the same pole, and the tail's own noise, integrated by the trapezoid. At
tt on SKY130 (gain 88.5, corner 1.54 kHz) the hand value is 0.658 uA and the model 0.655 uA; a gain
off by two or a corner off by a decade moves the hand value by more than 15 %.
``tests/test_network.py`` checks the network against closed forms, ``tests/test_noise_check.py``
the agreement bound, the reading of ngspice's output and the sizer's steps, and
``tests/test_tables.py`` refuses a table whose spectrum lacks a decade or holds a value that is not
a number.
