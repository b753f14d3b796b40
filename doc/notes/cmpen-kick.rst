CMPEN kick on the diode node
============================

When CMPEN rises, the comparator tail goes from its trickle to its full
current and its common source rises by n Vt ln(ratio). That step couples
through the PD-side input device and lifts the open diode node. During the
ramp the common source follows RAMP while the ramp-side device carries the
tail, and drags the node up further through the same capacitance. The node
recovers with its own time constant, 11 to 16 us at 100 pA. At typical and
slow the 100 pA pixel fires 38 to 56 us after CMPEN and reads the same code as
a pixel forced to its ideal node. At fast it fires about 13 us after CMPEN,
before the node has recovered.

The ``kick`` bench at fast measures it on a bench-diode node at 100 pA against
a pixel forced to the ideal node (row ``pd_kick_drag``, at most 1 LSB). Every
figure below is from that bench on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Kick
     - Drag at the fire
     - Code shift
   * - Release one: 8u/1u pair, trickle 1/80 of the tail, 100 nA ideal IBPIX
     - 20 mV
     - not measured
     - 3 LSB
   * - 1. Pair 3u/1u
     - 11.8 mV
     - not measured
     - about 2 LSB
   * - 2. Trickle raised to a quarter of the tail (XMTK 1u/2u, 50 nA), IBPIX
       from the bias block
     - 10.6 mV
     - 12.5 mV
     - 3 LSB
   * - 2, after XM6 went to 40 nA (systematic offset at fast 4.3 to 2.3 mV)
     - 10.6 mV
     - 7.1 mV
     - 2 LSB
   * - 3. Pair 4u/1u on top of 2
     - 7.9 mV
     - 6.6 mV
     - 2 LSB

On the first extraction of the drawn cluster the kick at fast was 40.9 mV and
the row read 4 LSB. The diode node had 2.0 fF to the pixel's enable line,
which steps from rail to rail at CMPEN and ran two tracks from PD in the
comparator's channel. With the enable line moved up the channel and the static
lock lines beside PD, the extracted kick is 14.6 mV, the drag 6.4 mV, and the
row reads 2 LSB again (``signoff sim signoff/taplog.toml kick --corner fast``).

The trickle halves the kick and stays, at a cost of about 45 nW a pixel at
typical, because the model carries what is left. Halving the pair moves
neither figure much, because the node's own capacitance and the diode set most
of the coupling, and it raises the offset sigma by 1.4, so the 8u/1u pair
stays. The row stays unmet at 2 LSB and is listed in the pending list with
these three attempts.

Taking out the comparator's boost (doc/notes/decision-delay-fast.rst) removed
XMBC's stubs beside PD. PD's coupling to ``cmp_vbl`` fell from 1.10 fF to
0.14 fF and to ``en`` from 0.51 fF to 0.08 fF. At fast the extracted kick is
now 5.2 mV, the drag 1.7 mV, and the row reads 1 LSB, within its limit. At
slow the kick fell from 20.5 mV to 12.7 mV. There the row reads 1 LSB where
it read 0: the 100 pA pixel reads the same code as before, and the forced
pixel moved down one code to the ideal.

The boost came back on the second stage, with its three devices in one strip
beside XM6 (doc/notes/decision-delay-fast.rst). The longer row put its last
device next to PD's stub to the PD area, so the row now ends on XMGP's VBP
column. PD takes 0.25 fF from ``cmp_vbl`` and 0.74 fF from ``cmp_enb``. On the
extraction the kick is -8.5 mV at tt, 12.2 mV at slow and -7.4 mV at fast
(PD falls at fast, through ``cmp_enb``), with drags of 0.15, 0.49 and
-0.26 mV. The row reads 0, 1 and 0 LSB.
