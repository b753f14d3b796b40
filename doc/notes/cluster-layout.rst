Cluster layout
==============

The 2x2 cluster is drawn by ``layout/cluster.py``, a gdstk script that writes
``build/layout/cluster.gds`` with the top cell ``cluster``. You build it with
``make layout`` and redraw ``doc/layout.png`` with ``make plot``. The drawn
cluster is signed off by ``signoff run signoff/cluster.toml`` (DRC, LVS,
C-only extraction and the decision delay at slow), and
``signoff/taplog.toml`` simulates its extracted netlist in place of the
cluster, pixel and comparator schematics.

Floorplan
---------

One pixel is drawn and placed four times. Pixel (0, 0) sits at the bottom
left, and the other three are its mirror images about the cluster's centre
lines, so the four PD areas (3 um square, left empty for the photodiode) meet
at the centre. Each pixel has two tiers, each a channel of horizontal tracks
between a PMOS row and an NMOS row:

========================  ==========================================================
from the outer edge in    contents
========================  ==========================================================
logic NMOS row            VSS rail with substrate taps on the cluster's outer edge
logic channel             fire and lock latches, request logic, T-switches, AER pull-downs
logic PMOS row            faces the channel below it
shared rail               VDDPIX with n-well taps, one n-well over both PMOS rows
comparator PMOS row       tail, trickle, input pair with dummies, boost, second-stage load
comparator channel        comparator nets, RAMP, IBPIX and the pixel's PD
comparator NMOS row       mirror with dummies, second stage, inverters, VSS rail on the
                          centre line shared with the mirrored pixel
========================  ==========================================================

The n-wells of mirrored neighbours meet on the vertical centre line, and the
comparator NMOS rails of the two rows of pixels coincide on the horizontal
one. The PD area takes the pixel's corner at the centre, above the comparator
channel, and the comparator NMOS row and its rail stop short of it.

The pixel measures 46.32 um by 32.91 um. Vertical second-metal lines left of
the pixels join the two rows of pixels for every global net, column 0's
request and acknowledge and VDDPIX. Column 1's lines lie on the right. The
bias diode XMD sits beside the outermost lines, on the VDDPIX rail's height.

Devices and matching
--------------------

Every transistor keeps its W, L and finger count in ``SIZES`` beside its
netlist name, and the row lists give each strip of active as diffusion nets
alternating with ``DEVICE:GATE`` fingers. A resize is a one-line change in
``SIZES``. Devices that share a strip must share one finger width, and the
script stops with the device names when they don't.

The input pair XM1/XM2 is drawn as eight fingers of 2 um by 1 um in the order
A B B A A B B A, with the drains n1, n2, n1, n2, n1 and the tail between them,
so both devices share one centroid. The mirror XM3/XM4 is four fingers of
1 um by 4 um in the order A B B A around its n2 drain. Each array has a dummy
finger of the same size at both ends, on its own active, whose gate, source
and drain are one piece of metal on the rail. LVS drops these dummies.

Series stacks of the logic (for example XMF1P and XMF2P) share their
diffusion, so their inner nodes need no wiring. A 0.15 um device gets 0.30 um
of active under its contacts.

Routing
-------

Every terminal that needs wiring gets a vertical second-metal stub at its own
x, down or up to its net's track on the first metal in the tier's channel. A
net that appears in both tiers has a track in each channel and one stub
between them. The script checks every new stub against the ones already
placed and moves a device to the right until its stubs are clear, so the
drawn wiring can't short by construction.

Track order matters for speed. The comparator's channel order is fixed in
``COMPARATOR_TRACKS``. The high-impedance nodes n1 and o2 have an empty slot
on each side, and PD runs between the IBPIX line and an empty slot. In the
logic channel PD runs between VLIFT and TBUS, which are quiet in a normal
frame, because a kick on PD moves that pixel's code.

Ports
-----

Every port of ``.subckt cluster`` is labelled in the top cell, with a pin
shape and a text on the same metal.

=================================================================  ====================  ========================================
port                                                               metal (pin, text)     place
=================================================================  ====================  ========================================
RAMP, IBPIX, TBUS, VLIFT, TESTEN, PXRST, CMPEN, VDDPIX             Metal2 (10/2, 10/25)  left side lines, bottom end
REQ_COL_N0, ACK_COL0                                               Metal2 (10/2, 10/25)  left side lines, bottom end
REQ_COL_N1, ACK_COL1                                               Metal2 (10/2, 10/25)  right side lines, bottom end
REQ_ROW_N0, ACK_ROW0, REQ_ROW_N1, ACK_ROW1                         Metal1 (8/2, 8/25)    left end of the row's track
VSS                                                                Metal1 (8/2, 8/25)    left end of the bottom rail
PD_0_0, PD_1_0, PD_0_1, PD_1_1                                     Metal2 (10/2, 10/25)  end of the PD wire at the PD area's edge
=================================================================  ====================  ========================================

Checks
------

The first DRC run found ten violations, and LVS matched at the first
extraction.

==================================  ==================================================  ==========================================
finding                             cause                                               fix
==================================  ==================================================  ==========================================
Gat.d, 8 places                     the contact pad of a narrow device's drain sat      the pad keeps 0.22 um from any gate
                                    0.04 um from the 6 um gate of XMTK
pSD.c, 2 places                     the bias diode's pSD enclosed its active by only    pSD widened to 0.30 um past the active
                                    0.15 um
delay row "has no layout yet"       the aer_pullup, comparator and bias schematics      the three files come in through
                                    were listed as cells of the drawn configuration     ``[spice] include`` and are judged in
                                                                                        ``signoff/taplog.toml``
decision delay 747.56 ns            one device order put the n1 and o2 tracks side by   fixed track order with empty slots beside
                                    side (5.2 fF from n1 to o2, Miller capacitance      n1, o2 and PD
                                    across the second stage)
==================================  ==================================================  ==========================================

Both delay findings come from ``signoff run signoff/cluster.toml`` on
intermediate layouts. The first cut, before the track order was fixed, read
440.48 ns.

Sizes and parasitics
--------------------

The figures come from three runs:

- A: ``signoff run signoff/cluster.toml`` on the final layout (SIGNOFF PASS).
- B: ``signoff extract signoff/cluster.toml cluster`` on the same layout. Its
  netlist ``build/extracted/cluster.spice`` gives each node's wiring as the sum
  of every capacitor on it, in pixel (0, 0).
- C: ``signoff sim signoff/taplog.toml delay --corner slow`` on the schematic
  configuration as it stood before the layout, with the pixel's estimated
  wire loads.
- D: plain ngspice on a copy of the delay deck that signoff wrote for
  ``signoff sim signoff/taplog.toml delay --corner slow``, with n1 and o2 of
  pixel (0, 0) saved.

``signoff sim signoff/taplog.toml delay --corner slow`` with the extracted
cluster repeats run A's decision delay exactly.

==================================================  ======================  ===
figure                                              value                   run
==================================================  ======================  ===
cluster area                                        7552.8 um2              A
devices and ports matched by LVS                    301 and 21              A
DRC violations                                      0                       A
wiring capacitance of the whole cluster             1199.9 fF               A
decision delay at slow, extracted                   453.06 ns               A
decision delay at slow, schematic                   178.29 ns               C
PD node wiring                                      39.32 fF                B
n1, n2 and o2 wiring                                8.70, 12.05, 5.48 fF    B
tail, outb and vbl wiring                           15.10, 12.06, 21.19 fF  B
==================================================  ======================  ===

Extraction more than doubles the decision delay at slow, to 453 ns against
the specification's 500 ns. Nearly all of the time passes before o2 rises,
which crosses half the supply 436 ns after the step (run D). In the first
200 ns n1 falls at 0.31 mV/ns against the gate of XM5 (1 um by 4 um) and its
wiring, and o2 is then charged by the 20 nA of XM6. Wiring on n1 and o2 is the part that the
layout sets, and a longer or more tightly coupled n1 or o2 track is the first
thing to check if the figure moves. The comparator's schematic still carries
no wire load on these nodes, so its schematic delay is optimistic.

The PD node carries 39 fF of wiring, mostly from its tracks in both channels
and the wire to the PD area. That is a large part of the 100 fF that the
architecture's settling budget allows with the bench diode, so the frame's
settling at 100 pA and 0 C must be checked on the extracted cluster.

The pixel's schematic lost its estimated wire loads when the cluster was
drawn, because LVS refuses ideal capacitors. Simulated as a schematic without
them (``signoff sim signoff/cluster.toml delay --corner slow --schematic``),
the delay bench's row request never fell, so you should always simulate the
extracted cluster.

Planted fault
-------------

``tests/faults/layout_missing_via.patch`` starts the wire from each pixel's PD
track to its PD area above the track instead of below it, so the wire gets no
via and the four PD ports are left open. ``signoff run signoff/cluster.toml
--only faults`` shows that LVS catches it (each PD port lacks its two
T-switch drains and the pair's gate).
