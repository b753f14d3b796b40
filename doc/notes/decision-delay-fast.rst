Decision delay at fast and hot
==============================

The row ``decision_delay_corners`` holds the delay bench (``tb/delay.sp``: a
ramp step to 4 mV above the forced node, timed to the row request at half
supply) to 500 ns at every corner. On the extracted cluster it read 283 ns at
tt, 264 ns at slow and 535 ns at fast (ff, 1.32 V, 70 C, best-case passives).
The crossings read 502 ns at fast devices with 1.08 V, 705 ns with worst-case
passives, and 503 and 535 ns with unequal supplies. Every slow-device crossing
read 230 to 275 ns.

All figures below come from the extracted cluster. The traces come from a copy
of the deck that signoff wrote, with 0 V sources in series with the
comparator's branches in pixel (0,0) and one in the IBPIX line from the bias
block.

Cause
-----

The request path is not the slow part. At fast the row line fell 0.6 ns after
the pixel's ``req`` rose. The delay table gives 0.04 to 0.1 ns for a
minimum inverter on 5 to 20 fF. Nearly the whole delay is spent in the
comparator's two high-impedance nodes.

Branch currents at fast before the step (at tt in brackets): IBPIX 93 nA (100),
tail 188 nA (200), trickle 53 nA (54), XM6 45 nA (46). With worst-case
passives IBPIX falls to 76 nA (the rppd of the bias block is high), and every
comparator current falls with it by 18%.

1. **The first stage has little room at fast.** At 60 nA/um and L 4u, the fast
   table puts the mirror's Vgs at 0.12 V. On the extraction n2 rested at
   0.134 V, 4.5 Vt at 70 C, so XM4 and n1 sat at the edge of saturation. After
   the step n1 fell from 0.141 V to 0.086 V in 300 ns, where XM4 enters
   triode, and stopped there. XM5 (gate n1) fell only from 45 nA to 26 nA
   against the 42 nA of XM6. That left about 16 nA to charge o2 (about
   7 fF: 5 fF of wiring, 1.2 fF of it to ``outb``). At tt and slow n1 rests at
   0.22 V and 0.28 V and falls further before o2 switches. The same low
   first-stage gain set the fast systematic offset: 2.44 mV on the extraction
   (offset deck, no mismatch, ramp started at 0.380 V), against 1.45 mV at tt
   and 1.18 mV at slow. More than half of the 4 mV overdrive was used up at
   fast.
2. **The boosting transistor worked against the decision.** o2 reached 0.50 V
   at 300 ns. ``outb`` then began to fall, and XMB switched in the second tail
   copy XMBC, together with the charge that XMBC's drain held at VDDPIX. The
   mirror current rose from 124 nA to 180 to 240 nA. n2 went from 0.134 V to
   0.17 V and n1 from 0.086 V back up to 0.11 V, and XM5 went from 26 nA up to
   40 to 50 nA, level with XM6. o2 stood at 0.57 to 0.60 V for 200 ns, just under
   the output inverter's switching point (0.61 V at fast, 1.32 V), and
   ``outb`` hung near 1.0 V. The boost does not grow the first stage's
   imbalance as its comment said it would: n1 sits at the level where XM4's
   triode current matches XM1's, and a larger tail raises that level once the
   mirror leaves weak inversion. At tt and slow the same push-back comes after
   o2 has passed the switching point (0.57 V and 0.52 V), so it costs almost
   nothing there. The boost also buys nothing there: with its gate tied off,
   tt read 282 ns (283) and slow 265 ns (264).

Trials
------

Sizes were changed in the extracted netlist of the old layout (every pixel
edited alike), so wiring stayed as drawn. The boost was taken out by tying
XMB's gate to VDDPIX. fast_wcs is fast devices with worst-case passives.

.. list-table::
   :header-rows: 1
   :widths: 55 15 15

   * - Change
     - fast (ns)
     - fast_wcs (ns)
   * - none
     - 535
     - 705
   * - XM5 2u/4u and XM6 1.6u/2u (second stage at twice the current)
     - 694
     -
   * - mirror 1u/8u, XM5 0.5u/8u
     - 552
     -
   * - boost off
     - 363
     - 474
   * - boost off, XM5 2u/4u and XM6 1.6u/2u
     -
     - 562
   * - boost off, tail 6u/2u and trickle 1.5u/2u
     -
     - 532
   * - boost off, XMON 0.3u/0.13u
     -
     - 490
   * - boost off, XMOP 0.15u/0.5u
     -
     - 432
   * - boost off, XMOP 0.15u/1u
     -
     - 435
   * - boost off, XM6 1.0u/2u (50 nA)
     -
     - 358
   * - boost off, XM6 1.2u/2u (60 nA)
     -
     - 310
   * - boost off, XMOP 0.15u/0.5u, XM6 0.9u/2u
     -
     - 366
   * - boost off, mirror 1u/4u, XM5 0.5u/4u
     - 325
     - 390
   * - boost off, mirror 1u/4u, XM5 0.5u/4u, XMOP 0.15u/0.5u
     - 284
     - 346

What the trials showed:

- A stronger second stage at the same balance ratio was slower. Its larger
  XM5 gate loads n1, which already carries about 30 fF and moves on only the
  10 nA imbalance.
- A larger tail was slower too, because XM5's current at balance grows with the
  mirror current and XM6's does not. That raises the systematic offset.
- More XM6 current is fast but spends the systematic offset. XM6 at 60 nA would
  leave XM5 at balance with almost no margin over it, so the output might not
  rest low with equal inputs at some corner. It was not taken.
- The half-width mirror shifts no current ratio, so the output still rests
  low, and it cuts the fast offset. Its price is mismatch. In the run of
  40 slow samples the offset sigma was 2.56 mV, where it had been 1.38 mV.
  All 40 samples ran, with a mean of 0.88 mV and a spread of -3.7 to
  +8.1 mV.

Two fixes that keep the mirror at 2u/4u were drawn and extracted. Neither
kept the output low before the step at every corner, so neither was taken:

- **Boost out, XMOP 0.15u/0.5u, XM6 0.9u/2u.** The trial read 305 ns at fast
  and 366 ns at fast_wcs, with no-mismatch offsets of 0.84, 0.77 and 1.20 mV.
  On its own extraction the cluster's delay bench at slow printed no figure:
  the row request fell while the ramp stood 0.3 mV under the node.
- **Boost out, XMOP 0.15u/0.5u, nothing else.** It read 289 ns at tt,
  284 ns at slow and 341 ns at fast. The crossings read 292 ns (slow_high_supply),
  336 (fast_low_supply), 421 (fast_worst_passives), 284 (slow_vdd_high),
  291 (slow_vddpix_high), 336 (fast_vdd_high) and 341 ns (fast_vddpix_high). Kick was 0 LSB at tt and slow and 1 LSB at fast, leak
  0.643 LSB, locked 8367 pA. At slow_best_passives the request fell before
  the step, so that crossing gave no figure. At tt and slow it is 6 and
  20 ns slower than before.

With the half-width mirror, the delay bench held the row line high through
its 25 us at 0.3 mV under the node at all three corners and all eight
crossings. These trials could not do that.

Fix
---

In ``cells/comparator.sp`` and the sizes table of ``layout/cluster.py``:

- XMB (0.3u/0.13u) and XMBC (4u/2u, two fingers) are taken out, with their rows
  in the comparator's PMOS row and the ``cmp_bst`` track. The track is left
  empty, so the other tracks keep their places.
- The mirror XM3 and XM4 go from 2u/4u to 1u/4u, still two fingers each.
  XM5 goes from 1u/4u to 0.5u/4u, so it keeps half the mirror's width at the
  same length and the same balance current. The mirror now runs at 120 nA/um,
  where the tables put Vgs at 0.155 V fast, 0.22 V tt and 0.28 V slow.
- The output inverter's PMOS XMOP goes from 0.15u/0.13u to 0.15u/0.5u. That
  moves the switching point from 0.61 V to 0.48 V at fast and from 0.57 V to
  0.51 V at tt, and leaves it at 0.52 V at slow (DC sweep of the inverter
  alone).

No current changes, and cells/bias.sp is untouched. The offset sigma is
the cost: 2.56 mV at slow over 40 samples, up from 1.38 mV, against the
5 mV row. The cluster layout is 105.41 x 66.18 um (6976 um2, was 6994). ``signoff run signoff/cluster.toml``
passes: DRC clean, LVS matches uniquely with 314 devices (322 before) and
161 nets, and the cluster's own delay row reads 260 ns at slow.

Results on the new extraction:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - delay tt / slow / fast
     - 283 / 264 / 535 ns
     - 262 / 260 / 289 ns
   * - delay crossings, fast devices (1.08 V; worst passives; VDD high;
       VDDPIX high)
     - 502 / 705 / 503 / 535 ns
     - 287 / 346 / 287 / 288 ns
   * - delay crossings, slow devices
     - 230 to 275 ns
     - 227 to 267 ns
   * - systematic offset tt / slow / fast (no mismatch)
     - 1.45 / 1.18 / 2.44 mV
     - 0.85 / 0.81 / 1.10 mV
   * - kick bench fast: code shift, kick, drag
     - 2 LSB, 14.1 mV, 6.5 mV
     - 1 LSB, 5.2 mV, 1.7 mV
   * - kick bench slow: code shift (forced pixel), kick, drag
     - 0 LSB (forced 1), 20.5 mV, 0.72 mV
     - 1 LSB (forced 0), 12.7 mV, 0.68 mV
   * - kick bench tt: code shift, kick, drag
     - 0 LSB
     - 0 LSB, 8.9 mV, 0.70 mV
   * - offset sigma, slow, 40 samples
     - 1.38 mV (38 of 40 ran)
     - 2.56 mV (40 of 40 ran)
   * - leak bench fast
     - 0.641 LSB
     - 0.653 LSB
   * - locked pixel current fast
     - 8472 pA
     - 8367 pA

The worst delay is 346 ns, at fast devices with worst-case passives. That is
154 ns (31%) inside the 500 ns row. At the fast sign-off corner it is 289 ns.

The smaller kick comes from the layout, not from the circuit. Without XMBC's
stubs, PD's coupling to ``cmp_vbl`` fell from 1.10 fF to 0.14 fF and to ``en``
from 0.51 fF to 0.08 fF. Both nets step at CMPEN.

At slow the 100 pA pixel reads the same code as before, one above the ideal.
The forced pixel now reads the ideal code, where it used to read one above.
The row's difference is therefore 1 LSB, still within its limit. At fast the
pending row ``pd_kick_drag`` now reads 1 LSB and is met.

The comparator still rests low with equal inputs at every corner: the delay
bench parks the ramp 0.3 mV under the node for 25 us after CMPEN, and the row
line stayed high through it at all three corners and eight crossings.

Power was not measured, because the frame bench is too long to run; this is an
estimate from the branch currents. While enabled, the comparator draws what it
drew before (tail, trickle and XM6 are 200, 54 and 46 nA at tt, as before). The
boost's 200 nA flowed only from a pixel's fire to its lock, one or two 4 us
code cycles of a 514 us frame. That is about 3 nW averaged at 1.2 V. Pixel
power should be about 136 nW at tt, against 139 nW before and 250 nW allowed.

The offset deck at fast starts its ramp at 0.388 V, 1.1 mV above the fast
forced node (0.3869 V). Any fast offset below that therefore reads as the
start level, and with the new sizes the nominal deck read 0.95 mV. The fast
figure above comes from a copy of the deck with the ramp started at 0.380 V.

Not run: the frame benches, and the test-mode samples, in which the boost's
switch was once tied to stops at a fire (doc/notes/comparator-output-dwell.rst).
