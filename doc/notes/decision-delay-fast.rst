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
boost's 200 nA flowed only from a pixel's fire to its lock, one or two 1 us
code cycles of a 514 us frame. That is under 1 nW averaged at 1.2 V. The
frame bench of the CI run of commit ee6b572 (final comparator, boost below)
measured 135.1 nW at tt, against 139 nW before and 250 nW allowed.

The offset deck at fast starts its ramp at 0.388 V, 1.1 mV above the fast
forced node (0.3869 V). Any fast offset below that therefore reads as the
start level, and with the new sizes the nominal deck read 0.95 mV. The fast
figure above comes from a copy of the deck with the ramp started at 0.380 V.

Boosting transistor on the second stage
---------------------------------------

The fix above left the comparator without a boosting transistor. A boost was
then put back in a form that helps the decision: positive feedback from the
output inverter onto o2.

The old boost switched a second tail copy in as ``outb`` fell. That raised the
mirror current, and with it n1 and XM5's current, so it pulled o2 back down
just under the switching point (item 2 under Cause). The new boost adds
current to o2 itself. XMBC is a copy of XM6 (0.8u/2u, about 40 nA on ``vbl``)
and XMB is a switch gated by ``outb`` in series with it:

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - Size
   * - XMB
     - bst, outb, VDDPIX
     - 0.8u/0.13u
   * - XMBC
     - o2, vbl, bst
     - 0.8u/2u

Before the fire ``outb`` is high and XMB is off, so the balance point does not
move. Once o2 nears the output inverter's switching point, ``outb`` falls and
XMB opens (50 nA/um at L 0.13u needs 0.29 V at tt, 0.40 V at slow and 0.17 V
at fast). XMBC then adds its 40 nA to XM6's, and o2 snaps through. When CMPEN
falls, ``vbl`` goes to VDDPIX, XM7 pulls o2 low and ``outb`` rises, so the
boost draws nothing while the comparator is disabled or locked.

With the boost on, o2 carries 80 nA of load, 1.3 times the 60 nA that XM5
sinks at balance, so XM5 can still pull o2 down. On the comparator schematic
alone, with the ramp moved at 0.5 mV/us up past PD and back down, the output
fell again 1.52 mV (tt), 1.39 mV (slow) and 1.73 mV (fast) under the level at
which it rose. Without the boost the same deck gives 0.89, 0.86 and 0.83 mV,
the delay taken in each direction. The boost therefore adds 0.5 to 0.9 mV of
hysteresis. The ramp only rises during a frame, so this costs no code.

The switch sits on the supply side. The first trial put it on the o2 side,
and its own drain stub added more capacitance to o2 than the boost saved.

Trials
~~~~~~

Each trial was drawn, extracted and run with the delay bench at fast
(``signoff sim signoff/taplog.toml delay --corner fast``). Wiring figures are
for pixel (0,0) of the extraction. Without the boost, o2 carries 4.32 fF of
wiring and PD takes 0.14 fF from ``cmp_vbl``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Trial
     - fast (ns)
     - o2 wiring (fF)
     - PD to cmp_vbl (fF)
   * - no boost (the fix above)
     - 289
     - 4.32
     - 0.14
   * - XMBC 0.8u/2u into ``bst``, XMB 0.15u/0.13u from ``bst`` to o2, each
       on its own strip, ``bst`` on its own track
     - 305.5
     - 6.18
     - 0.44
   * - the same extraction with XMB's gate tied to VDDPIX
     - 354.7
     - 6.18
     - 0.44
   * - switch on the supply side, XMB 0.15u/0.13u on its own strip with
       ``bst`` on its own track, XMBC sharing XM6's strip, XMTKP moved to
       the row's end
     - 306.9
     - 5.15
     - 0.16
   * - switch on the supply side, XMB, XMBC and XM6 in one strip, XMGP
       turned so that the row ends on VBP (taken)
     - 287.8
     - 4.89
     - 0.25

What the trials showed:

- The boost works, but acts only at the end. In the first trial at fast, o2
  rose from 0.04 V to 0.43 V in 283 ns, the same with the boost on and off.
  With the boost, it then went through the switching point in about 20 ns.
  Without it, o2 crawled from 0.43 V to 0.49 V for another 70 ns. The rise
  up to the switching point is set by the first stage and by o2's
  capacitance, and no feedback from ``outb`` can shorten it.
- The first trial's wiring alone, with the boost tied off, made the fast delay
  355 ns against 289 ns. XMB's drain stub ran 0.5 um from its own ``outb``
  gate stub for 5 um, and o2's coupling to ``outb`` rose from 1.04 fF to
  1.91 fF. That coupling pulls o2 down while ``outb`` falls, right at the
  switching point. On the supply side, XMBC's drain shares XM6's o2 column
  and o2 gets no stub of its own.
- The comparator's PMOS row grew by about 4 um, and its last device came to
  lie 1 um from PD's stub to the PD area. With XMGU's ``cmp_vbl`` column
  there, PD took 0.43 fF from ``cmp_vbl``. Moving XMTKP to the end of the row
  brought that to 0.16 fF, but the pixel grew by 1.4 um, PD took 1.92 fF
  from ``lqb``, and the kick bench at fast read 14.4 mV of kick and 5.6 mV
  of drag (1 LSB). Turning XMGP so that its VBP column ends the row leaves
  0.25 fF from ``cmp_vbl`` and 0.74 fF from ``cmp_enb`` (0.54 fF before).
- The 0.8u switch shares its strip with XMBC, so ``bst`` is one diffusion and
  needs no track. Off, it leaks about 1 nA into o2 at fast, 70 C (table
  figure at Vgs 0), 3% of XM6.

Results
~~~~~~~

All figures come from the extracted cluster. Delay, kick, leak and locked
figures come from ``signoff sim signoff/taplog.toml BENCH --corner X --out
build/boost_BENCH_X`` and the crossings from ``python3 -m taplog.crossings
delay --out build/boost_cross --cores 2``. The no-mismatch offsets come from
a copy of the offset deck with the ramp started at 0.380 V instead of 0.388 V
(end point unchanged, so 0.67 mV/us). The extraction without the boost was
run with the same copy, since the figures given above for it came from a
different deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Old comparator
     - No boost
     - Boost on o2
   * - delay tt / slow / fast
     - 283 / 264 / 535 ns
     - 262 / 260 / 289 ns
     - 271.6 / 274.3 / 287.8 ns
   * - delay crossings, fast devices (1.08 V; worst passives; VDD high;
       VDDPIX high)
     - 502 / 705 / 503 / 535 ns
     - 287 / 346 / 287 / 288 ns
     - 278.8 / 336.9 / 240.0 / 287.4 ns
   * - delay crossings, slow devices (1.32 V; best passives; VDD high;
       VDDPIX high)
     - 230 to 275 ns
     - 227 to 267 ns
     - 280.6 / 239.2 / 275.1 / 279.8 ns
   * - systematic offset tt / slow / fast (no mismatch, ramp from 0.380 V)
     - 1.45 / 1.18 / 2.44 mV
     - 1.00 / 0.93 / 1.21 mV
     - 1.02 / 0.96 / 1.10 mV
   * - kick bench tt: code shift, kick, drag
     - 0 LSB
     - 0 LSB, 8.9 mV, 0.70 mV
     - 0 LSB, -8.5 mV, 0.15 mV
   * - kick bench slow: code shift (forced pixel), kick, drag
     - 0 LSB (forced 1), 20.5 mV, 0.72 mV
     - 1 LSB (forced 0), 12.7 mV, 0.68 mV
     - 1 LSB (forced 0), 12.2 mV, 0.49 mV
   * - kick bench fast: code shift, kick, drag
     - 2 LSB, 14.1 mV, 6.5 mV
     - 1 LSB, 5.2 mV, 1.7 mV
     - 0 LSB, -7.4 mV, -0.26 mV
   * - leak bench fast
     - 0.641 LSB
     - 0.653 LSB
     - 0.653 LSB
   * - locked pixel current fast
     - 8472 pA
     - 8367 pA
     - 8413 pA
   * - offset sigma, slow, 40 samples
     - 1.38 mV (38 of 40 ran)
     - 2.56 mV (40 of 40 ran)
     - 2.58 mV (40 of 40 ran, CI run of ee6b572)

The worst delay is 336.9 ns, at fast devices with worst-case passives, 163 ns
(33%) inside the 500 ns row. The boost gains 1 to 47 ns at fast and at the
fast-device crossings. It loses 9 to 14 ns at tt and slow and up to 14 ns at
the slow-device crossings, where o2 already went through the switching point
quickly. There the 0.57 fF of added o2 wiring and XMBC's drain outweigh it. The no-mismatch offset moved by less than 0.03 mV at tt and
slow and fell by 0.11 mV at fast. A negative kick means that PD fell at CMPEN,
through its 0.74 fF to ``cmp_enb``. The locked current rose by 45 pA, the off
current of XMB and XMBC in series.

``signoff run signoff/cluster.toml`` passes: DRC clean, LVS matched with 301
devices and 21 ports, and the cluster's own delay row reads 274.25 ns at slow.
The cluster is 104.92 x 66.18 um (6944 um2, was 6976), the pixel
46.32 x 32.91 um. The boost's 40 nA flows from a pixel's fire to its lock, one
or two 1 us code cycles in a 514 us frame, which is about 0.2 nW averaged at
1.2 V.

The offset sigma at slow over the CI run's 40 samples is 2.58 mV (-3.00 to
6.22 mV). The boost adds no device to the pair or the mirror, whose mismatch
sets the sigma.

The same CI run simulated the frames and the test-mode samples on this
comparator. The frames read every pixel once at every corner (39, 67, 94, 108
at tt). The boost did not cure the test-mode stops: 6 of 80 samples stopped in
ngspice, where 2 of 80 had stopped on the old tail boost at reltol 1e-3
(``doc/notes/testmode-stops.rst``), so the snap through ``outb`` is itself a
likely place for Newton to fail. That stays open in the pending list.
