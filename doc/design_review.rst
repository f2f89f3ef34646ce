Design review
=============

Each finding of the plan's review is listed with its failing case, its severity, the fix and the
test or run that covers it. Where the test is not written yet, the planned one is named and the
item stands on signoff/pending. Findings R1 to R4 come from the second review of the plan.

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
     - planned: operating-point bench of the channel printing every margin at the CI corners and the crossings (channel not built)
   * - DR2
     - The output tails swing over a Vds range where their output resistance changes 15 times, costing up to 1.4 % INL.
     - high
     - Own INL budget line for the tails, taken from the tables at the real Vds.
     - planned: INL row at slow_hot and at the crossings, sizer test against a single-device sweep (channel not built)
   * - DR3
     - Removing the tail-line filter capacitor adds only about 2 uA rms, so a noise fault there cannot fail.
     - high
     - The noise fault removes the DAC reference filter capacitor, the only filter of the gain-310 chain.
     - planned: [[fault]] no_filter_cap, fails = spec:noise, on both kits. The filter sits in lld_biasdac (RF0..RF3, CF0..CF7).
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
     - Unit filter capacitor and switch levels referenced to VDDA. The bias DAC also needs unit cascodes and bypassed levels (below).
     - dac_supply bench, row biasdac_supply (15 uS at 1 MHz, code 31, 10 samples) in signoff/lld_sky130.toml; psrr row of the channel
   * - DR7
     - Short SG13G2 output devices pass 65 uS from VDDO to OUT.
     - medium
     - M2 cascoded under R_DUMMY.
     - planned: psrr row on SG13G2 at slow_hot (SG13G2 not built)
   * - DR8
     - A two-point 1/f fit reads 28 % low on SKY130.
     - medium
     - Noise stored at every decade and integrated from the table.
     - tests/test_tables.py, test_integrated_noise_matches_an_ngspice_noise_run: the table reads +2.6 % in rms against .noise from 1 kHz to 100 MHz (limit 5 %), and the two-point fit reads 28 % low in power
   * - DR9
     - A swapped length index crashes the sizer instead of failing a check.
     - medium
     - The fault exchanges the data of two used lengths silently.
     - planned: [[fault]] swapped_length held by the prediction check; the named-axis guard of the lookup stands (tests/test_tables.py, test_a_bad_lookup_raises)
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
   * - R1
     - A channel 20 % low in gain, or of the wrong sign, or a bias mirror with a gain of 8, passes every ratio-based row.
     - high
     - Project rows on the extracted circuit: channel_span (5 mA within 5 %, signed) and channel_bias_step (0.5 mA within 10 %) for the channel, biasdac_lsb (450 to 550 uA) for the cell.
     - biasdac_lsb on lld_biasdac now. A copy with a ratio of 8 gave DNL 0.025 LSB (passes) and 411 uA per code (fails biasdac_lsb). channel_span and channel_bias_step are pending until the channel is built
   * - R2
     - The worst headroom crossing (ss, 3.0 V, -40 C) was only reported, so a failure there could ship.
     - high
     - signoff/lld_sky130.toml adds the corners slow_cold (ss, 3.0 V, -40 C) and fast_hot_low (ff, 3.0 V, 85 C).
     - every binding row of lld_sky130 runs there. The extracted bias DAC gave DNL 0.057 LSB and LSB 513 uA at slow_cold
   * - R3
     - A replica of two current sources in series does not define the  h VCM_REF tail voltage, and a 2 % error moves it by 0.27 V.
     - igh     T
     - he replica tail voltage must be set by a small loop against a    p VSS-referenced level, its error in the headroom budget.
     - lanned with the channel. The bias DAC met the same trap in its own cascode level and hangs VCP from a diode on a cascoded sink instead
   * - R4
     - The plan applies the chi-square interval to predicted over sample sigma, the inverse ratio, so a prediction half the true sigma passes 32 % of draws.
     - medium
     - The bound is sample sigma within 0.55 to 1.50 times the predicted sigma.
     - planned: unit test of the prediction check with cases just past each end and unequal values in both orders. A draw of 200,000 sets of 20 samples gave 32.4 % and 6.6 % for the two senses

Further findings of the bias DAC
--------------------------------

The plan expected the steering switch to act as the cascode of the unit. The pfet_g5v0d10v5 switch
at L = 0.5 um has an intrinsic gain of about 29, so its source moved 3.5 % less than VDDA, and
through the unit output conductance and the gate-drain capacitance of the units into the filtered
gate line this gave 178 uS from VDDA to OUT at 1 MHz against a budget of 15 uS. A substrate-
referenced filter resistor body added a second path through its own capacitance. The cell now has
a cascode under every unit, a resistor body in the VDDA well, and VDDA-bypassed levels for the
cascode gate and the switch on-level, which brought the figure to 6.8 uS at tt and 10.9 uS at
slow_hot on the schematic.

After extraction the figure is about 300 uS at tt, and the rows biasdac_supply and
biasdac_supply_corners stand on signoff/pending. The filtered gate line VPG carries 71 fF of wiring
capacitance to VSS against 14.6 pF of filter capacitance to VDDA, so at 1 MHz VPG lags VDDA by
about 0.5 %, and 31 units of 0.26 mS each, mirrored ten times, turn that into output current. The
budget needs under 2 fF to VSS on VPG. A VDDA n-well under the quiet nets with VDDA guard tracks
beside them brought VPG to 9 fF and the figure to 59 uS, but the extracted netlist of that layout
made the stepped transient of the DNL bench stall (over 400 s for two codes against 12 s), so the
shield was taken out again. The next attempt is a shorter VPG path, kept wholly over the unit
array's own well, with fewer devices between the filter capacitors and the units.
