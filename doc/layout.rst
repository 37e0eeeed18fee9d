Layout
======

The comparator layout is drawn by ``layout/comparator.tcl`` in Magic from the same
sizes file and device list as the netlist, so a new size needs no change to the
generator. Every transistor is a cell made by the kit's own generator
(``sky130::sky130_fd_pr__nfet_01v8_lvt`` and ``pfet_01v8_lvt``) with no guard ring and
its gate contact on top. We read the contact positions back from each generated cell
and wire to them, so the wiring follows the kit generator exactly.

Floorplan
---------

The transistors sit in rows that are mirror images about the vertical centre
line, with the p half (driven by ``inp``) on the left and the n half on the
right, so that every net of one half has the same neighbours as its mirror.
The n rows lie below the p rows, under one n-well. From the bottom the rows
are:

#. the reset switches and the buffers, with the nMOS of the clock inverter on
   the centre line,
#. the precharge switches, the first inverters' nMOS and the latch nMOS,
#. the buffers' and first inverters' pMOS and the latch pMOS,
#. the load capacitors, at most two per side in a row,
#. the input pair, the two devices of each side together, with the tail on
   the centre line,
#. the pMOS of the clock inverter, on the centre line.

The two latch rows meet at the edge of the well with the latch devices
innermost and their drains facing the middle. The cross-coupled latch nodes
cannot be an exact mirror, so they cross twice, once over each latch row, and
in each crossing one node steps over the other on a short metal3 jog while the
other passes under on metal1, with the roles swapped between the two rows.
The generator fails if a pair of mirrored nets crosses an odd number of times
or if a row is not its own mirror image. The inverters and buffers sit at
the outer ends, away from the mid nodes.

Each side's two input devices sit together on their own side of the tail
(``A A T B B``), so the pair is a mirror image and not a common centroid.
With two devices a side it cannot be both, and a common-centroid pair
interleaves the two halves' drains and puts the mid nodes on unequal tracks.
A linear gradient across the 8 um of the row is not cancelled. A single
device on the centre line is drawn with twice the fingers at half the width,
its drain in the middle, so that it is symmetric too.

Every row has a tap strip along its bottom edge. The nMOS rows have substrate taps on
``vss`` and the pMOS rows have n-well taps on ``vdd``, so every device is within a
few microns of a tap of its own well. A metal1 bar at each edge joins the strips of
each supply. The p rows share one n-well, which reaches over the gate channel of the
n latch row, so that both crossings of the latch nodes sit over the same well.

Wiring
------

Gates are wired up into a channel above their row and sources and drains down into a
channel below it. Supply terminals run straight down to the tap strip. The channel
tracks are metal2, and a net that appears in more than one channel, or is a port,
climbs a metal3 spine in its own half, placed over the rows where its tracks are
shortest, and its mirror climbs the mirrored spine. The spines of the mid, latch and
input nodes are placed first and keep two pitches from every other spine. Common nets
such as ``clk`` run to each half on their own where they have no terminal in the
middle.

The tracks of a mirrored pair share a level, and the tracks of the mid and latch
nodes run nearest the transistors. With the sizes of ``sizes/sar10.tcl`` every
coupling of a net agrees with its mirror's within 1 % or 0.01 fF, and the
``comparator_noise`` bench reads an offset of -0.01 to -0.08 mV at mid supply (comparator note, Predicted and
measured).

Ports
-----

=========  ======  =========================================
Port       Layer   Place
=========  ======  =========================================
clk        met3    left spine (the right spine is joined)
inp        met3    left spine
inn        met3    right spine
outp       met3    right spine, at the end of side n's inverters
outn       met3    left spine
vdd        met1    left edge bar over the pMOS rows
vss        met1    left edge bar over the nMOS rows
=========  ======  =========================================

Building and checking
---------------------

``make layouts`` writes ``build/gds/comparator.gds`` from ``$(SIZES)``, which is
``sizes/sar10.tcl`` by default. ``layout/build.tcl`` picks the generator from
``CELL``, and ``layout/devices.tcl`` holds the shared drawing helpers and the wiring
rules. The cell is checked with::

    signoff run signoff/sar10.toml --only drc,lvs,pex -v

``signoff extract signoff/sar10.toml comparator`` writes the extracted netlist in a
few seconds while working. Note that the committed ``cells/comparator.spice`` must be
rebuilt (``make views``) after a change of the sizes, because LVS compares the layout
with it.

Bootstrapped switch
-------------------

``layout/bootstrap_switch.tcl`` draws the switch from the same sizes with the
same device helper, in rows with gate channels between them and the MIM bank
on the right; its floorplan and the extracted wiring of its critical nodes are
in ``doc/bootstrap_switch.rst``. Where two gate stubs would land on one track
closer than a via pad and the metal1 gap, they share one metal1 pad, so a
longer device in either row cannot bring two vias into conflict. The
generator was checked with 315 other sizings (each device's length, width and
fingers on its own, MIM shapes and counts, and random mixes), all clean in
drc and lvs, outside the project's tests.

Capacitor array
---------------

``layout/cdac.tcl`` draws both unit arrays from repeated instances of one MIM
unit cell, with the top-plate straps, the frame and the shielded bottom-plate
tracks painted in the top cell. Its placement, ports and the wiring of its top
plates are in ``doc/cdac.rst``.
