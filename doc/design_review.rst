Design review
=============

Each finding of the plan's review is listed with its failing case, its severity, the fix and the
test or run that covers it. Where the test is not written yet, the planned one is named and the
item stands on signoff/pending. Findings R1 to R4 come from the second review of the plan, and LA1
from a report on the channel's connections.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - At ss, -40 C, 3.0 V the output-pair Vgs at the real source-body voltage leaves the PMOS loads out of saturation.
     - high
     - R_E2 near 150 Ohm, input common mode 1.8 V, isolated p-well as fallback.
     - The sizer solves the transconductor at the real VDS and VSB of every device at the CI corners and the crossings, and design/<kit>/lld_gm.sizing.txt prints every margin (SKY130 m1_v +47 mV at slow_hot, code 31). make compare sets tail, M1 and load margins beside ngspice within 1 mV. Planned: operating-point bench of the extracted channel
   * - DR2
     - The output tails swing over a Vds range where their output resistance changes 15 times, costing up to 1.4 % INL.
     - high
     - Own INL budget line for the tails, taken from the tables at the real Vds.
     - The tail term is printed per corner in the sizing report (0.125 % to 0.206 % on SKY130). tests/test_sizer.py, test_output_tail_against_a_single_device_sweep, holds the tail's current curve over 0.45 V to 1.2 V to 0.5 % in shape. Planned: INL row of the extracted channel
   * - DR3
     - Removing the tail-line filter capacitor adds only about 2 uA rms, so a noise fault there cannot fail.
     - high
     - The noise fault removes the DAC reference filter capacitor, the only filter of the gain-310 chain.
     - planned: [[fault]] no_filter_cap, fails = spec:noise, on both kits. The filter sits in lld_biasdac (RF0..RF52, CF0..CF6 as sized). The noise model predicts 1.80 uA to 2.72 uA at code 31 with it and 5.80 uA to 7.02 uA without it on SKY130, 1.34 uA to 1.56 uA and 5.01 uA to 5.26 uA on SG13G2 (design/<kit>/lld_biasdac.sizing.txt)
   * - DR4
     - A fault planted in the sizing rule is compensated by the sizer.
     - high
     - Design faults are patches of the values the writers emit after sizing.
     - dac_msb is a patch of the cell description after sizing; planned: halved_degeneration with fails = spec:inl
   * - DR5
     - Two kits on two cores ran about 96 min.
     - high
     - Tables committed and spot-checked, budget per kit on one core, faults rebuild only their cell.
     - measured in the closing note of the bias DAC landing (primary run and fault run on one core)
   * - DR6
     - DAC units carry 1.55 mA at code 31, so a VSS-referenced filter or switch level passes VDDA to OUT times ten.
     - medium
     - Unit filter capacitor and switch levels referenced to VDDA. Replaced by the VSS-referenced DAC of DR12, whose current path has no VDDA at all.
     - superseded by DR12; the psrr row of the channel runs at codes 0 and 31
   * - DR7
     - Short SG13G2 output devices pass 65 uS from VDDO to OUT.
     - medium
     - M2 cascoded under R_DUMMY.
     - planned: psrr row on SG13G2 at slow_hot (SG13G2 not built)
   * - DR8
     - A two-point 1/f fit reads 28 % low on SKY130.
     - medium
     - Noise stored at every decade and integrated from the table.
     - tests/test_tables.py, test_integrated_noise_matches_an_ngspice_noise_run: the table reads +2.6 % in rms against .noise from 1 kHz to 100 MHz (limit 5 %), and the two-point fit reads 28 % low in power. A table whose spectrum lacks a decade or holds a value that is not a number is refused (test_a_damaged_table_fails). The noise model integrates the tabulated spectra through the network and agrees with ngspice within 10 % at three points (doc/noise.rst)
   * - DR9
     - A swapped length index crashes the sizer instead of failing a check.
     - medium
     - The fault exchanges the data of two used lengths silently.
     - tests/test_sizer.py, test_swapped_lengths_change_the_sizing_and_the_prediction: the two used lengths exchanged in a copy of the tables move the first sizing step and the predicted gain by more than 3 %. Planned: [[fault]] swapped_length held by the prediction check; the named-axis guard stands (tests/test_tables.py, test_a_bad_lookup_raises)
   * - DR10
     - A 30 % spread bound cannot be resolved with 10 or 20 samples.
     - medium
     - 99.7 % chi-square interval for 20 samples (see R4 for its sense).
     - planned: unit test of the bound (prediction check not built)
   * - DR11
     - An overdrive steps the shared filtered tail line by 15 mV to 35 mV.
     - medium
     - Separate filtered lines, at least 35 pF on the output line.
     - planned: overdrive bench at slow_hot
   * - DR12
     - The PMOS DAC with its filter capacitor returned to VDDA passed 257 uS to 374 uS from VDDA to OUT at 1 MHz after extraction, because 71 fF of gate-line wiring to the substrate sat against 14.6 pF of filter.
     - high
     - Binary NMOS mirror at OUT with the gate line and filter capacitor referenced to VSS, cascode switches.
     - biasdac_supply (10 samples) and biasdac_supply_corners on the extracted cell: 6.8 uS to 7.1 uS over the samples and 6.5 uS to 8.7 uS over the corners, against 15 uS
   * - DR13
     - With moderate units the filter capacitor can be removed without failing the noise row, because the summed unit gate capacitance keeps filtering.
     - high
     - 1/0.5 um units, 5.5 MOhm and 21.8 pF (corner 1.3 kHz), 0.47 pF of summed unit gate capacitance.
     - The sizer now chooses the filter: least area with its corner within 1 kHz to 2 kHz at every corner and the summed unit gate capacitance at most 5 % of the capacitor (0.48 pF against 12.7 pF on SKY130). biasdac_noise at every corner on the sized, extracted cell, 1.74 uA to 2.61 uA, with the model within 1.5 % of it (python3 -m nemta.checks.noise); the hand-sized cell gave 5.1 uA to 6.8 uA without its capacitors (doc/biasdac.rst); tests/test_dac_noise_hand.py against a hand calculation. The fault no_filter_cap waits for the channel
   * - DR14
     - A plain reference diode runs at Vds = Vgs against about 0.6 V for the units, so every code is 5 % to 19 % low.
     - high
     - The reference is cascoded with a finger of the units' cascode, always on, and the gate line is taken from its top.
     - biasdac_lsb (20 samples) and biasdac_lsb_corners: 483 uA to 540 uA over the samples and 501 uA to 505 uA over the corners, against 450 uA to 550 uA
   * - DR15
     - One reference diode feeding the output-tail line and the DAC line reaches OUT along both paths with the same sign, and a quadrature sum reads up to 23 % low.
     - medium
     - One linear budget line of 3.5 uA for the bias chain after the filters, shared terms added as amplitudes.
     - The noise model gives each source one transfer, the sum of its paths, so shared terms add as amplitudes without a rule (doc/noise.rst). The sized DAC, link, MR and output tails at code 31 against ngspice .noise: the reference reads 2.47 uA against 2.54 uA as amplitudes and 2.11 uA (-17 %) in power on SKY130, 1.91 uA against 2.06 uA and 1.41 uA (-32 %) on SG13G2 (python3 -m nemta.checks.noise). tests/test_noise_model.py, test_shared_terms_add_as_amplitudes. The sizer holds the bias chain's line at 3.5 uA with it
   * - DR16
     - The cascode level sets the unit Vds, so the level must follow VDDA by less than 0.3 % at 1 MHz for the 15 uS line.
     - low
     - The level has a filter of its own to VSS (0.48 MOhm, 7.3 pF), and the drivers' PMOS sit in a VCAS well.
     - biasdac_supply on the extracted cell. On the schematic VCAS follows VDDA by 0.10 % to 0.17 % at 1 MHz (doc/biasdac.rst)
   * - DR17
     - The sizer closed gain, INL and headroom only. Its transconductors settled to 1 % in 17.6 ns (SKY130) and 17.5 ns (SG13G2) at tt on the schematic, against 10 ns after extraction, with an input-stage time constant of about 3.7 ns.
     - high
     - The sizer predicts settling from the tables' capacitances, junctions included, and tries input stages of 1 to 6 times the current with R_E1 and R_D scaled down and shorter loads, for at most 6 ns on the schematic at every corner.
     - The sized transconductor settles to 1 % in 4.8 ns to 6.0 ns on SKY130 (input stage at 2 mA, loads at L = 1 um) and 7.9 ns to 9.6 ns on SG13G2 (3 mA) over five corners and both codes in ngspice (make dynamic, benches/settle.sp on design/<kit>/lld_gm.spice), against 4.8 ns to 5.6 ns and 5.0 ns to 5.9 ns predicted; the SG13G2 disagreement is listed (miss:dynamic_agreement). tests/test_dynamic.py holds the hand calculation of the DA time constant and the sizer's stop. The settling row on the channel is pending
   * - DR18
     - The DAC's LSB follows one 1/0.5 um reference device: sigma 2.6 % over 20 extracted samples at tt (482.8 uA to 540.3 uA) and 3.3 % at a cold corner (up to 547.6 uA), against 450 uA to 550 uA.
     - medium
     - The sizer takes the smallest unit, which is also the reference, whose model error plus four sigma of the LSB stays within 10 % at every corner, beside the DNL line. SKY130 moves to 1/0.75 um (9.2 % at fast_cold, sigma 2.13 %), SG13G2 to 1/1 um (7.9 %, sigma 1.83 %). The filter keeps its corner of 1 kHz to 2 kHz with the summed unit gate capacitance at most 5 % of the capacitor.
     - biasdac_lsb with 20 extracted samples at tt: 485.3 uA to 515.9 uA, sigma 1.53 % against 1.81 % predicted (make prediction prints both, nemta/checks/dnl.py); biasdac_lsb_corners 499.7 uA to 503.1 uA. tests/test_noise_check.py holds the sizer's choice just inside and just past the tolerance. The larger unit lowers the DAC's noise without its filter capacitor to 3.2 uA to 3.7 uA in the model (from 5.8 uA to 7.0 uA), which bears on the no_filter_cap fault of the noise row
   * - DR19
     - The level VLV was 50 uA from a PMOS mirror on VDDA into RLV and followed VDDA by 9.5 %, and the replica and the common-mode loop carried it to the output-stage sources and the tails: 82.5 uS from VDDA to OUT at tt on SKY130, 144 uS on SG13G2.
     - high
     - The level is a tenth of the current into ten times the resistance with CLV to VSS, sized so that VCM_REF follows VDDA by at most 1 % at 1 MHz; the replica MRI sits under a cascode MRC on VCO, since its drain on VDDA alone moved VCM_REF by about 3 %. The level's current still follows VDDA at DC (miss:level_current).
     - VDDA to OUT at 1 MHz is 8.8 uS to 18.8 uS on SKY130 and 3.0 uS to 9.5 uS on SG13G2 in ngspice over five corners and both codes (make dynamic, benches/psrr.sp), PSRR 48.7 dB to 61.1 dB, and VCM_REF follows VDDA by 0.22 % to 0.67 % in the model. tests/test_dynamic.py holds the hand calculation of the tail path. The psrr row on the channel is pending
   * - DR20
     - Above its corner the output-tail line is held by its capacitor only, so the tails' gate-drain capacitance divides the movement of S1 and S2 onto it: with 35 pF the filter added 14 uS to 16 uS.
     - high
     - A 10 uS line for the filtered lines with 3 fF of wiring from each line to each supply in the model; the sizer adds plates to the output-tail line until the line holds at every corner.
     - The model's line path is 7.7 uS to 9.9 uS on SKY130 with 36 plates (65 pF) and 3.4 uS to 4.8 uS on SG13G2 with 29 plates (lld_gm.sizing.txt); the extracted line capacitances come with the channel's layout
   * - DR22
     - One IREF pin cannot feed two reference diodes of different density: wired together, MR took 48 uA and the DAC's reference 2 uA, so the DAC gave 23.6 uA a code.
     - high
     - IREF enters the DAC's cascoded reference. A unit copy in the reference's twin slot of the array, under the units' cascode, draws from a cascoded PMOS mirror (lld_bias, its cascode gates a resistor drop below the mirror gates), which feeds MR. The noise model takes the copy, the mirror and MR as one chain with the DAC's reference shared by both paths.
     - channel_bias_step and dnl on the channel's schematic (signoff/lld_sky130.toml and lld_sg13g2.toml): 499.5 uA to 503.5 uA a code on SKY130 and 491.9 uA to 496.3 uA on SG13G2 over the five corners, DNL at most 0.002 LSB (doc/channel.rst); tests/test_link.py sets the mirror's model beside an ngspice operating point within 25 mV on both kits; make prediction sets the channel's noise model beside ngspice .noise of the channel at tt, code 31 (nemta/checks/noise.py)
   * - DR24
     - Every point of a SKY130 DC sweep of the channel, and of lld_gm alone, fell back to gmin stepping, about 850 Newton iterations a point and 130 s a transfer run; a fifth of the samples landed single points on false solutions (4 of 40 INL runs up to 669 % FS, 4 of 20 DNL runs up to 109 LSB, and slow_cold code 0, fast_hot_low code 31 and the DNL at slow_hot among the corners).
     - high
     - Cause: in HSPICE compatibility mode, which the SKY130 models need, ngspice solves every point of a DC sweep as an operating point from the initial guess, and from there only gmin stepping brings the transconductor's two loops into regulation. The false points hold the tail lines VT1 and VT2 near 1e12 V, where the res_xhigh_po model's resistance is negative. The transfer and the DAC's codes are read at the ends of settled plateaus of a transient that starts with a power-up from 0 V. The operating points that hold the plateaus to the DC solution use node damping. The circuit is unchanged, and a power-up bench holds the laser current after power-up to the DC operating point within 1 %.
     - powerup and powerup_corners at every corner, both codes and 20 samples (the samples 6, 16, 18 and 19 that fell at code 31 among them); inl, inl_corners, dnl, dnl_corners, channel_settled and transfer_settled on the SKY130 schematic; halved_degeneration fails inl_corners at every corner. tests/test_powerup.py, test_transfer.py and test_dac_channel.py hold the bench scripts by hand. Before and after figures are in doc/channel.rst, DC solutions and power-up
   * - R1
     - A channel 20 % low in gain, or of the wrong sign, or a bias mirror with a gain of 8, passes every ratio-based row.
     - high
     - Project rows on the extracted circuit: channel_span (5 mA within 5 %, signed) and channel_bias_step (0.5 mA within 10 %) for the channel, biasdac_lsb (450 to 550 uA) for the cell.
     - biasdac_lsb on lld_biasdac now. On the earlier PMOS cell a copy with a mirror ratio of 8 gave DNL 0.025 LSB (passes) and 411 uA per code (fails biasdac_lsb). channel_span and channel_bias_step are pending until the channel is built
   * - R2
     - The worst headroom crossing (ss, 3.0 V, -40 C) was only reported, so a failure there could ship.
     - high
     - signoff/lld_sky130.toml adds the corners slow_cold (ss, 3.0 V, -40 C) and fast_hot_low (ff, 3.0 V, 85 C).
     - every binding row of lld_sky130 runs there. The extracted bias DAC gave DNL 0.057 LSB and LSB 513 uA at slow_cold
   * - R3
     - A replica of two current sources in series does not define the VCM_REF tail voltage, and a 2 % error moves it by 0.27 V.
     - high
     - The replica tail voltage must be set by a small loop against a VSS-referenced level, its error in the headroom budget.
     - planned with the channel. The VSS-referenced bias DAC sets its cascode level VCAS by a diode and a resistor fed from a mirror, so no two current sources meet there
   * - R4
     - The plan applies the chi-square interval to predicted over sample sigma, the inverse ratio, so a prediction half the true sigma passes 32 % of draws.
     - medium
     - The bound is sample sigma within 0.55 to 1.50 times the predicted sigma.
     - planned: unit test of the prediction check with cases just past each end and unequal values in both orders. A draw of 200,000 sets of 20 samples gave 32.4 % and 6.6 % for the two senses
   * - LA1
     - With the laser anode on VDDO, ripple reaches the laser current through OUT's output conductance and fails psrr.
     - low
     - The anode goes to a rail of its own (doc/channel.rst, README).
     - None: no row holds the laser rail.

Further findings of the bias DAC
--------------------------------

The first SKY130 bias DAC had PMOS units with their filter capacitor and levels returned to VDDA.
Its figures and the shields tried on it are in the history of doc/biasdac.rst. After extraction it
passed about 300 uS from VDDA to OUT, and the plan changed to the VSS-referenced DAC of DR12.

Building the new cell brought these findings, each with its fix in the cell:

* A level sink whose gate is the unfiltered IREF node passes the reference's noise to VCAS, and
  through the units' output conductance to OUT, unfiltered up to the level filter's corner. An AC
  current injected at the reference's drain reached OUT with 64 A/A at 32 kHz on the schematic,
  where the 1.3 kHz filter alone allows 12. The sink now takes the filtered line, behind a cascode.
* The first VSS-referenced layout passed 17.5 uS to 17.9 uS over the samples and 15.0 uS to
  23.3 uS over the corners after extraction, against 4.2 uS to 6.7 uS on the schematic. VCAS had 15.7 fF to VDDA, from the drivers' PMOS beside the VDDA devices,
  and VG picked up the level's nodes where the two resistor chains shared channels. The drivers'
  PMOS moved into a VCAS well in the drivers' row and the filter chain ends beside the trunks,
  which gave 6.5 uS to 8.7 uS.
* The kit's res_xhigh_po model lets an operating point settle on node voltages of hundreds of
  volts, so the level filter, which carries no DC current, is res_high_po (doc/biasdac.rst).

Review of the VSS-referenced cell
---------------------------------

One reviewer with no part in the design read the requirements, the plan and the cell, and probed
the schematic and an extracted netlist of an earlier layout of the same circuit with ngspice. The
findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - finding
     - failing case
     - severity
     - fix proposed
     - what was done
   * - RV1
     - The filter capacitors deleted from the extracted netlist of the full layout left 4.36 uA to 5.68 uA at code 31 (tt, ss 85 C, ff -40 C), because the VG wiring over the capacitor rows keeps 1.3 pF to VSS. A channel at its budget might then stay under 6.25 uA with the fault planted.
     - high
     - Hold a cell fault on biasdac_noise now, and give the figures without the capacitor from the extraction.
     - The figures without the capacitor in doc/biasdac.rst are from a layout built without them (5.1 uA to 6.8 uA), and the 60 kHz corner claim is replaced by the extracted 20 kHz. No cell fault was added: the plan holds the fault on the channel's noise row, and its margin stays open with nemta:fault:no_filter_cap
   * - RV2
     - The LSB follows one 1/0.5 um reference device. 60 schematic samples gave sigma 3.2 %, so a healthy 20-sample LSB run fails about one time in 20.
     - medium
     - Enlarge the units and the reference together, or state the failure rate.
     - The rate is stated in doc/biasdac.rst. A larger unit works against the filter-capacitor margin of RV1 and DR13, and was not tried
   * - RV3
     - The reference drain sits 19 mV to 35 mV below the unit drains (DIBL of the 0.5 um cascodes at different Vds), so full scale is high by 0.09 to 0.34 LSB against the plan's 0.1 LSB for systematic errors.
     - low
     - Cascodes at L = 1 um (6 mV to 7 mV gap).
     - Stated in doc/biasdac.rst as a gain error of 0.04 to 0.32 LSB at full scale, which does not enter the DNL. A probe with 1 um cascodes and a quarter of the level current narrowed the gap to 12 mV to 20 mV but raised VDDA to OUT at 1 MHz to 6.1 uS to 8.6 uS on the schematic, and was not kept
   * - RV4
     - VCAS follows VDDA by about 4 % up to 30 kHz, and VDDA to OUT reached 148 uS at 5 kHz to 10 kHz (extracted, ss 85 C), where only 1 MHz is tested.
     - medium
     - Cascode the level mirror, sweep dac_supply from 1 kHz to 10 MHz.
     - Listed as a weakness in doc/biasdac.rst with the schematic peak of 92 uS to 132 uS. The locked psrr row is at 1 MHz
   * - RV5
     - At the 15 to 16 step the MSB cascode gates draw charge from VCAS, which dips 0.15 V, and OUT dips 0.57 LSB for a few microseconds. A step from 0 to 31 leaves +0.17 LSB that decays with the 120 us filter, 0.04 LSB after 200 us. The row biasdac_settled checks the solver's way, not settling.
     - low
     - Rename the row, write the settling time into the doc, add capacitance on VCAS if the tile writes codes while running.
     - The row's text and doc/biasdac.rst say what it checks. The code-change transient is a figure of this review and was not repeated here
   * - RV6
     - The filter chain and the level filter carry no DC current, and only rshunt and the start values keep the operating point on the physical one.
     - low
     - Fail a DC bench where V(IREF) - V(VG) or V(VLV) - V(VCAS) exceeds 2 mV.
     - not done. A run-away operating point so far voided the run or moved every current far outside the LSB row
   * - RV7
     - The hand noise model leaves out the level path (about 0.35 uA), and its test allows the hand figure 15 % low where the plan's noise agreement allows 10 %.
     - low
     - Add the level term and tighten the low side.
     - not done. The test catches a factor of 2 and a decade in the corner, which is what this cell's issue asks; the model of the sizer will carry the level path
   * - RV8
     - Figures in doc/biasdac.rst differed from the runs (IREF voltage, unit drain voltage, area, the noise at tt).
     - low
     - Correct them.
     - corrected from the final signoff run and schematic operating points


Findings of the sizer
---------------------

Sizing the transconductor (doc/sizing.rst) brought these findings:

* The transconductance is set by R_D over R_E1 and by R_E2, and so follows the sheet resistance of
  res_high_po (273 to 376 ohm/sq over the SKY130 corners) and rppd (229 to 286 ohm/sq). Placed in
  the middle of the spread, the sized channel spans 4.10 mA to 5.81 mA on SKY130 and 4.32 mA to
  5.62 mA on SG13G2, against the project's row of 5 mA within 5 % (R1). The plan has no trim and no
  resistor-free reference, so the row stays open (miss:span_corners).
* The cascode MC2 sits with its source near VDDO less its gate-source voltage, 2.4 V at 3.6 V, above
  the tables' VSB of 1.2 V. The VSB axis now reaches 2.8 V (0, 0.4, 0.8, 1.2, 2.0, 2.8 V).
* A mirror whose reference is drawn in narrower fingers than its outputs is off by the fingers'
  current density: a 10.9 um SG13G2 reference of two fingers read its 10 um-finger tails 10 % low.
  Every device wider than 10 um is now drawn in fingers of exactly 10 um, the width of the tables.
* The straight blend of the table lookup left 0.1 % ripples in the current between gate steps,
  which read as INL. The chain uses Hermite steps with the tabulated slopes.

Review of the sizer
-------------------

One reviewer with no part in the sizer read the requirements, the plan and the code, and probed
the generated netlists with ngspice. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - finding
     - failing case
     - severity
     - fix proposed
     - what was done
   * - SZ1
     - The VCM_REF loop had a bare 1 pF Miller capacitor. After 20 uA into the replica source it settled into a 10 MHz limit cycle at fast_cold (530 mV p-p on VCM_REF and 2.75 mA p-p at OUT on SKY130, 81 mV p-p on SG13G2) and rang with little damping at tt and slow_cold.
     - high
     - Compensate the replica loop and test both loops for stability.
     - The Miller capacitor is 5 pF with a series resistor of 1/gm of the second stage. tests/test_sizer.py kicks the replica source at fast_cold on both kits and requires under 35 % overshoot and no ripple. The common-mode loop has no own stability test yet (miss:cmfb_loop)
   * - SZ2
     - The span misses 5 mA within 5 % at slow_hot, fast_cold and fast_hot_low on both kits, and the comparison listed only SKY130 slow_hot, the one corner of the three simulated.
     - high
     - Decide on a trim, a resistor-tracking bias or the row.
     - The sizing report lists the span at every corner and miss:span_corners holds the row with the spread
   * - SZ3
     - The SG13G2 mismatch term is half of the 20 samples' spread (ratio 1.93). Short SG13G2 devices have a mismatch floor from a length spread that does not shrink with area, and the Pelgrom fit of the tables uses lengths of 1 um and more: 100/0.45 um tails mismatch by 3.2 % against 1.5 % from the tables.
     - high
     - Tabulate mismatch at the design's lengths.
     - not done; nemta:prediction:inl_spread names it
   * - SZ4
     - The SKY130 mismatch term leaves out the resistors, whose short segments carry a large share of contact resistance (29 % of R_E2). With ideal resistors the sample ratio falls from 1.58 to 1.28.
     - medium
     - Model resistor mismatch or lengthen the segments.
     - not done; named in nemta:prediction:inl_spread
   * - SZ5
     - R_E2 is chosen on the output stage alone at code 0 and exactly 5 mA, while the final design spans 5.8 mA at fast_cold, where the pair term reaches 0.339 % against 0.3 %. A 0.002 % miss at 1600 um moved the output devices to 2400 um.
     - medium
     - Size R_E2 at each corner's own span.
     - not done; the report lists every term above its line and miss:inl_target holds them
   * - SZ6
     - The level VLV is a current into RLV and follows the resistor corner (0.746 V to 0.939 V on SKY130), highest at slow_hot where M1 keeps the least room.
     - medium
     - A level that does not follow the sheet resistance.
     - not done. Every corner is solved with its own level and the headroom lines hold (M1 +47 mV at slow_hot, code 31)
   * - SZ7
     - The level_error_mv line was read and never checked.
     - low
     - Check it.
     - The sizer predicts the replica loop's offset from its mirror's VDS difference and holds it to 20 mV. The comparison prints the simulated offset beside it (0.01 mV against 0.10 mV at SKY130 tt)
   * - SZ8
     - The tail gates have no RC filters, and the report exceeds the 0.5 % typical INL target without saying why.
     - low
     - Say so.
     - doc/sizing.rst says both. The filters come with the sizer's second part

Findings of the noise model
---------------------------

Building the noise model and sizing the bias chain from it brought these findings:

* The cascode level carries the filtered reference noise into VCAS with a gain of about 2.7 at
  low frequency, because MNL's gate sits on VG and its cascode's gate on IREF. The units' output
  conductance (15 uS each at L = 0.5 um) passes VCAS to OUT. Below the filter corner the reference
  drain follows VCAS through MNREFC and cancels most of it; above, the level adds about a tenth to
  the reference's transfer. A hand calculation without the level reads 8 % to 10 % below ngspice
  (tests/test_dac_noise_hand.py); the network model follows the extracted cell within 1.5 %.
* The kit's res_xhigh_po model gives the resistor body no thermal noise. With every resistor noisy
  the model reads a filtered SKY130 tail mirror 18.7 % above ngspice, all of it the filter
  resistor's 4kT/R. The comparison judges the total as the kit models the devices and prints the
  other beside it; the sizer keeps the resistor's noise.
* The SG13G2 models print a device's noise total above the whole circuit's in ngspice's per-source
  list, so the comparison sums each device from its parts. Their gate, bulk and well resistance
  noise grows with the finger count, which the tables, swept on one 10 um finger, do not follow:
  one 90-finger output tail reads 0.29 uA in the model against 0.50 uA in ngspice, and a filtered
  SG13G2 tail mirror reads 9.3 % low, close to the 10 % bound (miss:noise_fingers).
* A filter chain of rhigh segments with no DC current leaves an SG13G2 operating point at
  1e12 V unless a shunt and start values are given, as for res_xhigh_po in the DAC. The comparison
  benches carry the signoff configuration's rshunt and .nodeset values.
* The common-mode loop's line reads 0.72 uA to 1.10 uA against 0.5 uA on both kits, mostly the
  replica and its VDDA-referenced level (DR19), and the SG13G2 input stage 2.04 uA to 2.16 uA against
  1.9 uA. The channel's total stays within the row at every corner (0.53 mV and 0.57 mV at worst).
  With the level's own capacitor of the third part of the sizer the line reads 0.52 uA at worst
  (SKY130, fast_cold) and SG13G2 meets every line (0.50 mV and 0.44 mV at worst).
