# NEMTA

NEMTA sizes, draws and checks one linear laser-driver channel for optical read-out links on two
open PDKs, SKY130 and SG13G2, from a single 3.3 V topology: a fully differential transconductor
that turns +-400 mV into a 5 mA unipolar modulation current, and a DC laser bias from a 5-bit
binary-weighted current DAC with a mirror gain of ten. The tool builds gm/ID, noise and mismatch
tables from batch ngspice sweeps, sizes the channel, predicts gain, INL, noise and DNL, writes
xschem schematics and ngspice benches, and generates the layout (Magic device generators on
SKY130, SG13_dev PCells on SG13G2, placed and wired with klayout.db). The laser anode goes to a
board rail of its own, never to VDDO or VDDA, and no row holds that rail (see
[doc/channel.rst](doc/channel.rst)).

What stands today is the channel `lld_channel` of both kits as readable xschem schematics, its
transfer and bias-DAC rows held by `signoff` on the schematic, read from transients that start with
a power-up from 0 V and held to the DC operating point by a power-up row (see [doc/channel.rst](doc/channel.rst)
and [doc/schematics.rst](doc/schematics.rst)), the laid-out bias DAC on SKY130 (`lld_biasdac`, see
[doc/biasdac.rst](doc/biasdac.rst)), the gm/ID, noise and mismatch tables of the four 3.3 V
devices and the fitted resistors and capacitors at five corners (see [doc/tables.rst](doc/tables.rst)),
and two parts of the sizer: the transconductor `lld_gm` of both kits sized from
`spec/lld_channel.toml`, with its predicted gain, INL and margins set beside an ngspice sweep (see
[doc/sizing.rst](doc/sizing.rst)), and the bias chain sized from the noise and DNL budgets, with the
channel's noise predicted source by source and set beside ngspice `.noise` (see
[doc/noise.rst](doc/noise.rst)). Everything not built yet is listed in `signoff/pending`.

## Commands

    make              # sizing, netlists, xschem schematics and layouts
    make sizing       # transconductor, bias chain and DAC of both kits into build/design/<kit>/
    make compare      # the sized transconductor swept in ngspice beside its prediction
    make dynamic      # its settling, supply rejection and overdrive in ngspice beside the prediction
    make junctions    # drain and source junction capacitance of the four devices
    make tables       # device and resistor tables of both kits (WORKERS=n ngspice processes at once)
    make netlists     # xschem schematics, symbols and netlists of every block of both kits
    make channel-KIT  # the channel's schematic and netlist of one kit from the committed sizing
    make prediction   # noise model, DNL and LSB sigma, and the channel's gain, INL and DNL against the last signoff runs
    make check        # unit tests, the table check, the comparison, `signoff run`, the prediction, the open items

`make design` copies the freshly written schematic, netlists and sizing reports into `design/`
after a change of a cell or of the sizer. The sign-off compares the committed netlists, schematics
and symbols of both kits with the built ones, and `make stale` (part of `make check`) compares
every committed sizing file. The netlists and text reports must match exactly. The numbers in the
JSON files must agree within a relative 1e-7 (a zero only with a zero), because a different
machine's floating-point path moves their last digits, and a mismatch term by 5e-9 of itself. The DAC's systematic DNL
(`dnl_lsb`), which is zero apart from rounding, is held to an absolute 1e-9 LSB instead.

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs. `make check` runs
`signoff run signoff/lld_sky130.toml` and `signoff run signoff/lld_sg13g2.toml` at once, each of which checks the lock, DRC, LVS, extraction, every row of
the specification over corners and mismatch on the extracted netlist, the rebuilt views and the
planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is a row of `signoff/pending`.

The locked limits in `signoff/*.limits.toml` are copies of the shared lock and are never edited.

## Tools

| tool | used for | where it comes from |
|---|---|---|
| signoff | sign-off: DRC, LVS, extraction, specification, faults | installed on the design machines, on PATH |
| ngspice 45 | benches, device tables and characterisation | installed on the design machines, on PATH |
| xschem | schematics and the netlist that LVS compares | installed on the design machines |
| Magic 8.3 | SKY130 device generators, extraction inside signoff | installed on the design machines |
| netgen, KLayout | LVS and DRC inside signoff | installed on the design machines |
| SKY130 and SG13G2 PDKs | models, symbols, generators, rules | installed on the design machines, found through `PDK_ROOT` |
| Python 3.11 with numpy, klayout and pytest | the tool, layout assembly, tests | PyPI, installed by `.ci/run` |
| matplotlib | the figures of doc/tables.rst and doc/noise.rst, not used in CI | PyPI |

Every package named in the plan is served on the design machines, so none is replaced.
