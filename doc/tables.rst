Device tables
=============

Every prediction of NEMTA is read from tables of the four 3.3 V devices, swept in ngspice with the
models loaded as ``signoff`` loads them: the SKY130 combined library (``sky130.lib.spice``, section
of the process corner) and the SG13G2 corner libraries with the PSP 103 OSDI models.

======== ======== ============================= ==================
kit      device   model                         lengths (um)
======== ======== ============================= ==================
sky130   nfet     sky130_fd_pr__nfet_g5v0d10v5  0.5 0.75 1 2 4
sky130   pfet     sky130_fd_pr__pfet_g5v0d10v5  0.5 0.75 1 2 4
sg13g2   nfet     sg13_hv_nmos                  0.45 0.75 1 2 4
sg13g2   pfet     sg13_hv_pmos                  0.4 0.75 1 2 4
======== ======== ============================= ==================

There is one table per device and corner. The corners are the three CI corners of the locked
limits (tt, slow_hot, fast_cold) and the two crossings of the plan (slow_cold: ss at -40 C;
fast_hot_low: ff at 85 C and 3.0 V). The supply of a corner does not enter a device sweep, whose
VDS axis covers it.

Building
--------

``make tables`` (``python -m nemta.tables build``) writes ``tables/<kit>/<device>_<corner>.npz``
and ``tables/build.txt``. One worker builds one table, running its sweep and then its pair Monte
Carlo as ngspice processes of one thread each. ``WORKERS=n`` (``--workers n``) sets how many
workers run at once, by default half the cores. A progress
line is printed as each table is written. A table is a compressed NumPy file of about 1.3 MB. Its
``header`` entry is JSON and names the command, kit, device, model, corner and ngspice version.

The deck holds one device of W = 10 um (one finger) for every combination of length, VDS and VSB
(140 devices), all on one gate source. Each drain and gate has its own 0 V source to read its
current. A control loop steps VGS and runs, at each step, an operating point, three AC runs at
1 MHz (gate, drain and bulk driven in turn) and a noise run. The noise run sums all drain currents
through current-controlled voltage sources into one output. ngspice reports the contribution of
every device to that output, and this is the drain noise of each device with its drain and source
held at AC ground.

============== ======================= ============================================
array          unit                    source
============== ======================= ============================================
id             A                       operating point
gm             S                       real part of the drain current, gate driven
cgg            F                       gate current over omega, gate driven
gds            S                       real part of the drain current, drain driven
cgd            F                       minus the gate current over omega, drain driven
gmb            S                       real part of the drain current, bulk driven
noise          A^2/Hz                  drain noise density at each F
============== ======================= ============================================

====== ===========================================================
axis   values
====== ===========================================================
L      five lengths of the device (um)
VDS    0.1, 0.3, 0.5, 0.75, 1.0, 1.65, 3.3 V
VSB    0, 0.4, 0.8, 1.2, 2.0, 2.8 V
VGS    0 to 3.3 V in 25 mV steps (133 values)
F      1 Hz, then every decade from 1 kHz to 100 MHz
====== ===========================================================

For the pfet every voltage and the current are magnitudes, so both devices read alike. The
small-signal values include the series resistances of the model, which is what a circuit sees. They
differ from the intrinsic operating-point values of BSIM4 (``@m...[gm]``) by 0.26 % at the point of
the unit test below.

The build of ``python3 -m nemta.tables build --workers 5`` on the 8-core design machine took
about 7 min wall and 32.5 CPU-minutes for all 20 tables. ``tables/build.txt`` gives each table's
time. The ngspice CPU time of one table is 102 s to 109 s for either SKY130 device and 83 s to 96 s
for either SG13G2 device, each including its pair Monte Carlo. The VSB axis reaches 2.8 V because
the cascode of the output stage (MC2) sits with its source near VDDO less its gate-source voltage.

Resistors
---------

``make resistors`` (``python -m nemta.tables resistors``) fits the load and filter resistors of
each kit at every corner and writes ``tables/<kit>/resistors.json``. One ngspice run per corner
holds segments of the kit's drawn width at five lengths from 2 um to 40 um with 0.1 V across each,
the passive corner of the limits file swapped into the process section, and a straight line
R = end + per_um L is fitted (every length within 0.2 % of it). The sizer draws a resistor as
parallel segments of that width and reads its value at a corner from the fit.

======== ================================ ======= ======== ======================================
kit      model                            W (um)  end      sheet (ohm/sq): tt, slow_hot, fast_cold,
                                                  (ohm)    slow_cold, fast_hot_low
======== ================================ ======= ======== ======================================
sky130   sky130_fd_pr__res_high_po_0p69      0.69    525.7 325, 376, 273, 311, 341
sky130   sky130_fd_pr__res_xhigh_po_0p69     0.69     -3.3 2177, 2503, 1850, 2177, 2177
sg13g2   rppd                                1.00     70.0 257, 286, 229, 254, 260
sg13g2   rhigh                               0.50    320.0 1619, 1768, 1413, 1884, 1415
======== ================================ ======= ======== ======================================

The SKY130 res_high_po moves from 273 to 376 ohm/sq over the corners, so any transconductance set
by it moves by about 16 % each way (doc/sizing.rst).

The same run places four filter capacitor plates (10 x 10, 20 x 20, 30 x 30 and 10 x 40 um) with a
1 V AC source across each. Their capacitance at 1 kHz is fitted as C = area W L + edge 2 (W + L),
and the build refuses a fit that misses any plate by more than 0.5 %. ``make resistors`` stores
the two terms per corner under ``cap_filter`` and ``Capacitor`` in nemta/models/devices.py reads
them.

======== ========================== ============= =========== ============================
kit      model                      area (fF/um2) edge        area over the corners
                                    at tt         (fF/um) tt  (fast_cold to slow_hot)
======== ========================== ============= =========== ============================
sky130   sky130_fd_pr__cap_mim_m3_1 2.000         0.151       1.780 to 2.230
sg13g2   cap_cmim                   1.500         0.040       1.350 to 1.650
======== ========================== ============= =========== ============================

The SKY130 edge term follows the corner's growth of the drawn plate (sw_cap_mim_dw, 0.055 um to
0.245 um), from 0.049 fF/um at fast_cold to 0.276 fF/um at slow_hot. The SG13G2 edge term stays at
0.040 fF/um because its model scales only the area term with the corner. A 30 x 30 um plate
therefore spans 1.61 pF to 2.04 pF in SKY130 and 1.22 pF to 1.49 pF in SG13G2. The two crossings
(slow_cold, fast_hot_low) keep the typical capacitor.

Junctions
---------

``make junctions`` (``python3 -m nemta.tables junctions``) measures the drain-body and
source-body junction capacitance of the four devices at every corner and writes
``tables/<kit>/junctions.json``. ``make tables`` runs it first. The build of both kits took 27 s
wall on the design machine (20 ngspice runs, three at once, 70 s CPU in all). The SKY130 runs at
tt and at the two crossings take about 10 s each, most of it in loading the model library, and every
other run takes under 1 s.

One ngspice run per kit, device and corner holds devices of the shortest table length with the
gate, the source and the body at 0 V (VGS = 0) and the drain driven, each body on a 0 V source of
its own. The drain is stepped from 0 V to 3.6 V of reverse bias in 0.1 V steps (below ground for the
pfet). At every step an AC run at 1 MHz drives the drain, and the capacitance is the imaginary part
of the body current over omega. The gate current goes to ground, so the gate overlap does not
enter. The instance lines are those that ``nemta.netlist.device_line`` writes, so the table holds
the diffusion as the netlists draw it.

A finger of 10 um sits between two diffusion stripes. A stripe at the end of the device is outer,
and a stripe shared by two fingers is inner. The run measures the drain of one finger (one outer
stripe) and of two fingers (one inner stripe), each at finger widths of 10 um and 2.5 um. A stripe
of another finger width is read from the straight line through the two, because the perimeter of a
finger has a part that does not grow with its width. Scaling the 10 um stripe by W/10 instead would
put a single finger of 1 um 6 % to 17 % low.

============ ======================================= =======================================
fingers      drain                                   source
============ ======================================= =======================================
nf odd       1 outer + (nf-1)/2 inner                1 outer + (nf-1)/2 inner
nf even      nf/2 inner                              2 outer + (nf-2)/2 inner
============ ======================================= =======================================

The rule is exact in both kits. The SKY130 xschem symbol gives every stripe an area of 0.29 um by
W/nf and a perimeter of 2 (W/nf + 0.29), and ``nemta.netlist.device_line`` writes the same ad, as,
pd and ps (the 0.29 um is ``diffusion`` in ``nemta/kits/sky130.toml``). BSIM4 (permod = 1) takes
the gate edges out of the perimeter, so an outer stripe has one gate edge and an inner stripe two.
The SG13G2 subcircuit (``sg13_hv_nmos`` and ``sg13_hv_pmos`` in ``sg13g2_moshv_mod.lib``) works out
ad, as, pd and ps as sums of outer stripes of length z1 and inner stripes of length z2 when as = 0,
which is the case for every netlist line. The same run drives the source of a two-finger device
with its drain at 0 V. The build fails if its two outer stripes differ from twice the one-finger
drain by more than 2 % at any voltage. They agreed to within 0.07 % (1e-8 at tt). The unit test
measures an nfet of 7 fingers and a pfet of 8 fingers at tt, drain and source at 0.5 V and 2.0 V,
and allows 3 %. The table agreed to 1e-5 with these and with devices of 97, 138 and 240 fingers at
every voltage, and with fingers of 8 um, 12 um and 1 um from 0.1 V on (0.5 % at 0 V).

================ ======= =========================== ===========================
kit              device  outer stripe (fF), tt,      inner stripe (fF), tt,
                         at 0, 1, 3.3 V              at 0, 1, 3.3 V
================ ======= =========================== ===========================
sky130           nfet    4.06, 2.97, 2.40            3.94, 2.40, 1.73
sky130           pfet    4.78, 3.63, 2.72            5.37, 3.96, 2.83
sg13g2           nfet    3.37, 2.78, 2.25            3.61, 3.04, 2.46
sg13g2           pfet    3.59, 2.73, 2.08            3.80, 2.89, 2.18
================ ======= =========================== ===========================

The SKY130 inner stripe of the nfet holds less than the outer one because the gate edge of that
junction has a smaller capacitance per um than its STI edge. Over the corners the stripes move by
up to 18 % each way (SKY130 nfet at 1 V: 2.44 fF at fast_cold, 2.97 fF at tt and 3.46 fF at
slow_hot).

At exactly 0 V, BSIM4 switches source and drain, and the SKY130 drain and source readings of the
same stripes then differ by up to 14 %. The 0 V row is therefore measured 1 mV into reverse. Near
0 V the SKY130 devices also couple the drain to the body through the channel. This grows with L and
fades within 0.1 V. At 1 mV a SKY130 nfet of L = 4 um reads 65 % above the table and a pfet 8 %
above it. At 0.1 V both are within 1 % of it, and from 0.2 V on within 0.2 %. The SG13G2 devices
read 0.5 % (at 0 V) to 2 % lower at L = 4 um than at their shortest length.

``Junction`` in ``nemta/tables/junctions.py`` reads the table::

    from nemta.tables.junctions import Junction
    junction = Junction("sky130", "nfet", "tt")
    junction.drain(2400.0, 240, 1.0)     # 2.875e-13 F
    junction.source(2400.0, 240, 1.0)

The width is the total W (um), so a finger is W/nf wide. The voltage is the reverse bias magnitude
(V(drain) - V(body) for the nfet, V(body) - V(drain) for the pfet, and the same for the source). It
is interpolated linearly. A forward bias down to 0.1 V reads as 0 V. A voltage outside -0.1 V to
3.6 V, a missing or garbled file, and a missing corner or device raise ``TableError``.

Mismatch
--------

A Monte Carlo of 100 pairs at each of three areas (W x L of 1 x 1, 4 x 2 and 16 x 4 um) runs with
the mismatch sections of the models at a fixed seed (1). The threshold of each device is the VGS at
which the drain current reaches 100 nA x W/L at VDS = 0.1 V. The current factor difference is the
relative current difference at VGS = 3.0 V corrected by gm/ID times the threshold difference. The
pair sigmas are fitted through the origin against 1/sqrt(WL).

======== ======== ============== ============== =================== =====================
kit      device   A_VT (mV um)   model card     A_beta (% um)       model card
======== ======== ============== ============== =================== =====================
sky130   nfet     13.29          11.6           0.159               not modelled
sky130   pfet     17.50          17.0           0.332               not modelled
sg13g2   nfet     10.26          9.9            0.877               0.71
sg13g2   pfet     6.63           6.4            0.744               0.57
======== ======== ============== ============== =================== =====================

The coefficients are those of a pair, at tt, from the build above. The model-card column is
sqrt(2) times the single-device parameter (``sw_mm_vth0`` of the SKY130 devices,
``delvto_mm`` and ``factuo_mm`` of the SG13G2 devices). The SKY130 nfet reads 13.6 mV at the
1 x 1 um pair and 11.1 mV um to 11.9 mV um at the larger pairs, so its excess sits at the smallest
area. The SKY130 A_beta is what the linear gm/ID correction leaves of a threshold-only mismatch.
The SG13G2 A_beta lies above the card because the cards also vary W and L by 3 nm.

Lookup
------

``nemta.tables`` loads a table and interpolates it by named axes::

    from nemta import tables
    tables.lookup("sky130", "nfet", "tt", "gm_id", L=0.8, VDS=1.2, VSB=0.2, ID_W=5e-6)
    table = tables.load("sg13g2", "pfet", "slow_hot")
    table.lookup("vgs", L=1.0, VDS=0.5, VSB=0.0, GM_ID=12.0)
    table.drain_noise(20.0, 1e3, 1e8, L=1.0, VDS=1.65, VSB=0.0, VGS=1.2)

=========== =================================================
quantity    meaning
=========== =================================================
id_w        drain current per width (A/um)
gm_w        transconductance per width (S/um)
gds_w       output conductance per width (S/um)
gmb_w       body transconductance per width (S/um)
cgg_w       gate capacitance per width (F/um)
cgd_w       gate-drain capacitance per width (F/um)
gm_id       gm/ID (1/V)
gm_gds      intrinsic gain
ft          gm / (2 pi cgg) (Hz)
vgs         gate-source voltage (V)
sid_w       drain noise density per width (A^2/Hz/um), with F
=========== =================================================

Every call gives L, VDS and VSB and exactly one of VGS, ID_W and GM_ID. A misspelt or missing
axis, a second choice of the gate axis, a value outside the table, an unknown kit, device,
corner or quantity, and a missing, truncated or damaged file all raise ``TableError`` with the
reason. Derived quantities are formed at the grid nodes first. Between nodes, L is interpolated on
a log scale and values are interpolated geometrically where both neighbours are positive, which
is exact for an exponential subthreshold current, and linearly otherwise. An ID_W or GM_ID point is
found on the rising (ID) or falling (gm/ID) upper part of the interpolated curve, so a lookup
round trip returns the same VGS. Per-width values scale the 10 um device and carry no
narrow-width effect.

The integrated drain noise treats the spectrum between tabulated frequencies as a power law. A
density at or below zero is refused, because the SKY130 nfet model gives negative thermal noise
when it is fully on in triode at short lengths (VGS above 2.35 V, L up to 1 um, VDS up to
0.5 V at tt). Where the device is off, gm and gmb hold a few negative values below 1e-11 S.

Check
-----

``make tablecheck`` (``python -m nemta.tables check``), which ``make check`` runs in CI,
re-simulates three fixed grid points per device and corner (listed in the kit files under
``tables.check``) and the tt pair Monte Carlo of each device, and compares every stored quantity.
A value fails when it differs from ngspice by more than 1 % plus a floor (1 pA, 0.1 nS for gm and
gmb, 0.01 nS for gds, 0.01 fF for cgg, 1 aF for cgd, 1e-30 A^2/Hz). It prints the worst quantity
of each point and fails on any disagreement and on any point that could not be run. On the design
machine all 64 rows agreed to the float32 rounding of the tables (worst 0.000 of the tolerance) in
14 s with six workers.

Comparison with ngspice
-----------------------

The unit tests in ``tests/test_tables.py`` compare the tables with separate ngspice decks on the
SKY130 nfet of 10 um at tt.

====================================== ================= ======================================
case                                   disagreement      limit of the test
====================================== ================= ======================================
lookup on a node (L 1, VDS 1.65,       id 0.00 %, gm,    0.5 %
VSB 0.4, VGS 1.2) against the          gds, gmb -0.26 %,
operating point and an AC run          cgg 0.00 %
lookup between nodes (L 0.8, VDS 1.2,  id -2.7 %, gm     5 %, gds 15 %
VSB 0.2, VGS 1.13)                     -2.8 %, gmb
                                       -2.9 %, gds
                                       -7.5 %, cgg 0.0 %
integrated drain noise, 1 kHz to       +2.6 % rms        5 % rms
100 MHz (L 1, VDS 1.65, VSB 0,         (+5.3 % in power)
VGS 1.2) against ``.noise`` at 50
points a decade
====================================== ================= ======================================

The other three devices are compared at one node (L 1 um, VDS 1.65 V, VSB 0.4 V, VGS 1.4 V, all
magnitudes) with DC slopes from central differences of 5 mV instead of the 1 MHz AC runs of the
sweep. The test allows 0.1 % on the current and 2 % on the slopes.

============ =========== ======== ======== ========
device       id          gm       gds      gmb
============ =========== ======== ======== ========
sky130 pfet  0.00 %      0.00 %   0.00 %   0.00 %
sg13g2 nfet  0.00 %      +0.78 %  -0.21 %  +0.36 %
sg13g2 pfet  0.00 %      -0.82 %  +0.28 %  -0.53 %
============ =========== ======== ======== ========

The integrated noise is 43.7 nA rms from the table and 42.6 nA rms from ngspice. A 1/f line
through the 1 Hz point plus the 100 MHz floor, which is all that two stored points allow, gives
36.1 nA rms, 15 % low in rms and 28 % low in power, so the test resolves that error.

Figures
-------

``doc/figures/tables.py`` draws, for each device at tt with VDS = 1.65 V and VSB = 0, gm/ID
against ID/W, the intrinsic gain and fT against gm/ID, and the drain noise density against
frequency at gm/ID = 10 1/V. It needs matplotlib, which CI does not install, and the PNG files are
committed with it.

.. image:: figures/tables_sky130_nfet.png
.. image:: figures/tables_sky130_pfet.png
.. image:: figures/tables_sg13g2_nfet.png
.. image:: figures/tables_sg13g2_pfet.png
