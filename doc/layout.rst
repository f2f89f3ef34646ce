Layout generator
================

The layout of a cell is generated from its description in ``nemta/cells``. Every device is drawn by
the kit's own generators, and the devices are then placed in rows and wired with ``klayout.db``.
On SKY130 the generators are Magic's ``sky130::*_draw`` procedures, which a Tcl script written
under ``build/`` calls in one batch run of Magic. Each distinct device (kind, size and finger
count) is drawn once and written as its own GDS cell.

::

    python3 -m nemta.layout sky130 lld_biasdac build/layout/sky130

The command writes ``build/layout/sky130/lld_biasdac.gds`` with the top cell ``lld_biasdac``, and
the generator script, its log and the device cells under ``build/layout/sky130/devices``. It takes
about two seconds. It exits with status 1 and a one-line reason when Magic fails or changes a
requested size, when a device cell is missing or its terminals cannot be found, when a kind has no
rules, or when a pin cannot be wired.

Code
----

=================== =================================================================================
module              contents
=================== =================================================================================
``rules.py``        the rule table of a kit, ``nemta/kits/<kit>_layout.toml``; a missing key is an error
``magic.py``        one generator call per distinct device, the batch script and its checks
``devices.py``      terminals of a generated device, found from its shapes, and the straps added to it
``geometry.py``     boxes, cut arrays and via stacks between any two routing metals
``place.py``        rows, gaps between neighbours, thick-oxide markers and merged wells
``route.py``        channels, risers, tracks, trunks and port labels
``biasdac.py``      floorplan and currents of ``lld_biasdac``
``__main__.py``     the build, with one retry per pin that cannot reach its channel
=================== =================================================================================

All numbers that belong to the kit (layers, widths, spacings, via sizes and enclosures, generator
options, gaps between device types) are in the rule table, so the placement and wiring code can
serve SG13G2 with a table of its own.

Devices and terminals
---------------------

MOS devices are drawn with a guard ring whose bottom side carries first metal, a gate contact on
top of every finger and no contact below. The drain and source stripes alternate from the left.
Four second-metal straps cross the whole device: the drain over the top of the stripes, the source
over their foot, the gate over a first-metal bar that joins the gate contacts, and the body over
the guard ring. A single finger too short for two straps gets its drain and source straps side by
side. A device narrower than four risers is given a wider outline.

Resistors are drawn without a guard ring, upright, with one end at the top and one at the foot,
and are placed 0.9 um apart, which their rpm and urpm implants need. Their body terminal is the
substrate, and a resistor drawn with a guard ring is refused, since nothing wires its ring. A MIM capacitor gets a fourth-metal stub above its top plate, and the top plate's riser
starts on that stub 1.4 um clear of the bottom plate.

Placement and wiring
--------------------

Rows are filled left to right and centred on the widest. Neighbours with the same well net abut,
so that their wells merge. Wells of different nets are 2.1 um apart and NMOS devices 0.4 um.
One thick-oxide marker covers all marked devices of a row, and one n-well covers each run of
abutting devices with the same well net.

A horizontal channel lies below and above every row. Each strap is joined by a vertical third-metal
riser to a fourth-metal track of its net in the nearer channel. Tracks whose pins lie apart in x
share a level of the channel, and a level is as tall as its widest track. A net that appears in
more than one channel gets a vertical third-metal trunk on the left of the rows, and its tracks
reach left to it, so they share a level with no other net to their left. Trunks whose spans do not
overlap in height share a column. A riser keeps its spacing to the
metal of other nets and either overlaps its own net's metal or keeps the spacing to it too. Cuts keep
their spacing to every cut of any net. Risers are placed heaviest first, then from the narrowest
pin. A pin that finds no room is turned to its other channel, and the wiring is repeated.

Wire widths follow the current at full scale, 1 um per mA on every metal, and a via array holds a
cut for every 0.2 mA it carries (the project's margin, not the kit's limit). The floorplan gives each
device's drain current and its direction. Straps and risers carry the current of their device. A
track is as wide as the largest running sum of the currents along it, with the trunk at its left
end, and a trunk as wide as the largest current between two of its channels. A switch's current
comes and goes with the code, so the nets of the switches (D0 to D4, SUM and VSS) take the sum of
their pins instead, up to the net's total. Each port is labelled on the text and pin layers where
its current leaves the cell: on its trunk at the channel with the most current, or on its only
track at the point that halves the current along it.

Floorplan of lld_biasdac
------------------------

From the bottom:

======================= ===========================================================================
rows                    contents
======================= ===========================================================================
VDDA                    every device with VDDA on a terminal (MPL, MPLO, MIP), so that VDDA stays
                        in the bottom channel
drivers                 MNL, MNLS, MNLC, the driver NMOS and MDP in their VCAS well, then MNREFC,
                        turned so that their drains face the VDDA row
cascodes                the 31 cascodes, bits dealt out in turn, turned so that OUT and GC<b> face
                        the drivers
unit array              the slots of ``biasdac.array_slots()`` in a ring of dummies, rows turned in
                        pairs so that two rows share a drain channel, the first real row facing the
                        cascodes' sources
capacitors              the filter capacitors, then the level capacitors, as many to a row as the
                        array width takes
resistors               the filter chain right to left from IREF to VG, so that the VG track below
                        ends beside the trunks, then the level filter and RL, with a last short row
                        of capacitors where it fits
======================= ===========================================================================

Series chains are upright, every other segment mirrored, so that each joint lies in one channel.
The row width is that of the unit array. Sizes and device counts come from the cell description
alone.
