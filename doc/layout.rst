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

The transistors sit in rows that are mirror images about the vertical centre line,
with the p half (driven by ``inp``) on the left. From the bottom the rows are:

#. the load capacitors, at most two per side in a row,
#. the input pair with the tail transistors in the middle,
#. the inverter and latch nMOS,
#. the precharge and reset switches,
#. the inverter and latch pMOS.

The precharge row sits directly above the latch nMOS, because the mid nodes
(``mid_p``, ``mid_n``) reach the loads, the input drains, the latch nMOS sources and
the precharge drains. Their spine then ends one row lower than it would with the
precharge row on top, which took the extracted wiring of each mid node from 8.2 fF
to 7.3 fF with the sizes of the first sized comparator.

The input pair is placed in alternating AB and BA pairs with the tail in the middle,
for example ``A B T B A`` for two devices a side. With an even or odd count this puts
the centroids of both sides on the centre line. With one device a side the pair is
only mirrored.

Every row has a tap strip along its bottom edge. The nMOS rows have substrate taps on
``vss`` and the pMOS rows have n-well taps on ``vdd``, so every device is within a
few microns of a tap of its own well. A metal1 bar at each edge joins the strips of
each supply. The two pMOS rows share one n-well.

Wiring
------

Gates are wired up into a channel above their row and sources and drains down into a
channel below it. Supply terminals run straight down to the tap strip. The channel
tracks are metal2, and a net that appears in more than one channel, or is a port,
climbs a metal3 spine at the edge of its own half. Common nets such as ``clk`` get a
spine at both edges.

When the tracks of a mirrored pair (for example ``inp`` and ``inn``) would overlap,
both are given the same mirrored length and are placed above the common tracks, so
the stubs of both halves cross the common nets alike. Where that channel also carries
a common net with spines on both sides, a second track of that net is laid above the
pair, so each half of the pair has the same neighbours. With the sizes of
``sizes/sar10.tcl`` the extracted wiring capacitance of each mirrored pair of nets
agrees within 4%.

Ports
-----

=========  ======  =========================================
Port       Layer   Place
=========  ======  =========================================
clk        met3    left spine (the right spine is joined)
inp        met3    left spine
inn        met3    right spine
outp       met3    left spine
outn       met3    right spine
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
