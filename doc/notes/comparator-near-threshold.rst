Comparator decisions near threshold
===================================

Within about 0.1 mV of its threshold the comparator used to be a slow linear
amplifier. Its boost acted only once the output inverter had begun to switch,
so over a band about 0.03 mV wide the second-stage output o2 rested just under
the output inverter's threshold (about 0.5 V) and ``outb`` sat in mid-supply
for microseconds. A test frame holds the ramp code while requests are pending,
so such a pixel stays there while its row-mates are read, and the test-mode
stops came at such pixels (``doc/notes/testmode-stops.rst``).

Design
------

The boost switch XMB is now driven by a trigger stage of its own on o2, so the
regeneration starts well under the output inverter's threshold:

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - Size
     - Role
   * - XMDN
     - det, o2, VSS
     - 0.15u/0.13u
     - trigger input
   * - XMDP
     - det, VBP, VDDPIX
     - 0.6u/0.13u
     - trigger load
   * - XMBC
     - bst, vbl, VDDPIX
     - 0.8u/1u
     - boost source, 73 to 85 nA (was o2, vbl, bst and 0.8u/2u, 40 nA)
   * - XMB
     - o2, det, bst
     - 0.8u/0.13u
     - boost switch (was bst, outb, VDDPIX)
   * - XMOP
     - outb, o2, VDDPIX
     - 0.3u/0.25u
     - output inverter PMOS (was 0.15u/0.5u)

While o2 rests low, XMDN is off and XMDP holds ``det`` at VDDPIX, so the
trigger draws only XMDN's leakage. As o2 climbs through the trigger's
threshold, ``det`` falls, XMB opens, and XMBC adds its current to XM6's 40 nA.
The loop o2, ``det``, XMB, o2 has a gain far above one there, so o2 can either
rest below the point where the loop engages or run through to the supply.
No input leaves it in the output inverter's switching region.

The trigger's load takes its gate from VBP, not from the switched ``vbl``, so
``det`` is held high while the comparator is off. At CMPEN the boost
therefore starts off. A load on ``vbl`` would leave ``det`` to leak low while
the comparator is off, and the boost would come on together with XM6 at every
enable.

The boost source XMBC sits on the supply side, with the switch XMB between it
and o2. While the comparator is on and the switch is off, XMBC holds ``bst``
at VDDPIX, and no current flows. With the switch on the supply side as
before, ``bst`` floated down to about 0.25 V between two devices that were
off, and XMB pulled it back up within nanoseconds at the trigger's snap
(attempt 5).

The switching levels come from DC sweeps of each stage alone at each corner,
the trigger with its load driven by a 2u/2u diode at 100 nA:

.. list-table::
   :header-rows: 1

   * - Level
     - slow
     - tt
     - fast
   * - trigger, ``det`` at half supply
     - 0.458 V
     - 0.388 V
     - 0.305 V
   * - output inverter, ``outb`` at 80% (0.3u/0.25u PMOS)
     - 0.543 V
     - 0.548 V
     - 0.536 V
   * - output inverter, ``outb`` at 80% (0.15u/0.5u PMOS, before)
     - 0.519 V
     - 0.500 V
     - 0.447 V

The trigger's threshold has to lie in a window at every corner:

- At fast it must stay above o2's glitch at CMPEN, above the level that o2
  reaches with equal inputs, and above the 0.22 V that o2 reaches in the delay
  bench while the ramp line settles (below). A trigger with a 0.25u or longer
  NMOS trips at 0.13 V or lower at fast (attempts 1 and 2), and one at
  0.249 V let the delay bench fire before its step (attempt 6).
- At slow it must stay above the 0.44 V that o2 reaches in the delay bench
  while the ramp waits 0.3 mV under the node. The ramp line itself settles for
  about 10 us after CMPEN, as the array's comparators on it settle, and rises
  to 0.46 mV above the node about 9 us after CMPEN. The comparator before this
  change reached 0.42 V there without firing, because its output inverter
  switched at 0.52 V. A trigger at 0.39 V fired the delay bench before its
  step (attempt 3).
- It must stay at least 100 mV under the level at which the output inverter
  starts to switch, less the few tens of millivolts by which o2 can rest under
  the point where the loop engages.

Short devices on both sides spread the threshold least over the corners,
because the threshold of a 0.13u NMOS and the current of a 0.13u PMOS load
from VBP both move the same way from slow to fast. The spread is 0.15 V, where
a 0.25u NMOS with a 2 um load spreads by 0.24 V. The wider output
inverter PMOS raises its switching level by 24 mV at slow and 89 mV at fast
with the same gate area as before, which adds to the margin at slow.

XMBC now gives twice XM6's current. When o2 runs up, it pulls n1 up about
13 mV through XM5's gate capacitance and the wiring, and XM5's current rises
with it. At fast a boost of one XM6 copy then only matched XM5, and o2 stopped
at the output inverter's threshold with ``outb`` in mid-supply for more than
100 ns (attempt 1).

Layout
------

In ``layout/cluster.py`` XMDP has its own strip in the comparator's PMOS row,
just before XMGP, and XMDN shares a strip with XMON2 on VSS. The boost strip
reads VDDPIX, XMBC, ``bst``, XMB, o2, XM6, VDDPIX, so XMB's drain shares XM6's
o2 column as XMBC's did. XM7 now shares its
strip with XMON. ``cmp_det`` takes the empty slot between ``en`` and
``cmp_tail`` in the comparator channel. The pixel stays 46.32 by 32.91 um and
the cluster 104.92 by 66.18 um. In pixel (0, 0) of the extraction of commit
b00c384, ``det`` carries 6.3 fF of wiring and o2 6.0 fF (4.9 fF before).

Because ``det`` runs beside ``en``, it is lifted to about 1.27 V at CMPEN at
slow and settles back within about 1 us. That moves it away from the
trigger's threshold, so it does no harm.

Power
-----

The estimate below comes from DC operating points of the trigger and boost devices alone at each corner, with
VBP from a 2u/2u diode at 100 nA.

.. list-table::
   :header-rows: 1

   * - Current
     - slow
     - tt
     - fast
   * - trigger load XMDP, ``det`` at 0.3 V
     - 39 nA
     - 145 nA
     - 366 nA
   * - boost source XMBC
     - 73 nA
     - 78 nA
     - 85 nA
   * - trigger input XMDN off (o2 at 0 V)
     - 0.04 pA
     - 3.5 pA
     - 0.29 nA

- While o2 rests low, the trigger draws only XMDN's leakage, 3.5 pA at tt.
- From a pixel's fire to its lock, one or two 1 us code cycles in a 514 us
  frame, the trigger load and XMBC draw about 220 nA at tt where the old boost
  drew 40 nA. That adds 0.4 to 0.9 nW averaged at 1.2 V.
- A pixel that crawls through the trigger's threshold draws up to the load's
  current while it crawls. In a normal frame the ramp moves 4.33 mV a
  microsecond and o2 crosses the threshold within a fraction of a code, so its
  share is under 0.1 nW.

The frame's 135.1 nW (limit 250 nW) should therefore rise by about 1 nW.
The frame bench on this comparator (``signoff sim signoff/taplog.toml frame
--corner tt,slow,fast`` on commit a18a4d7, whose circuit is that of b00c384)
read 136.1 nW at tt, and the same codes as before at every corner: 39, 67, 94
and 108 at tt, 57, 83, 108 and 121 at slow, 11, 41, 73 and 89 at fast, with
the second frame at tt 0.44 LSB from the first frame's line.

Attempts
--------

Attempts 1 to 4 were run on a copy of an extracted netlist with the devices
changed by hand, before they were drawn: attempts 1 and 2 on the extraction of
commit f619207 with the trigger added to every pixel (1.5 fF on ``det``,
0.5 fF more on o2), attempt 4 on the extraction of the drawn attempt 3. Two
decks were used. The first is the near-threshold bench as it stood while it
was being written (``taplog/nearthreshold.py``: one short test frame per
level, CMPEN 2 us before the step, 10 us after it). The second is a copy of
the deck that ``signoff sim signoff/taplog.toml delay`` writes, with the ramp
stepped from 0.3 mV under the node to each overdrive and run for 10 us after
the step. Both ran at the bench's 20 ns maximum step. Overdrives are
nominal, and the "rest" is o2 at the end of a run without a request.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Slow
     - Outcome
   * - 1: trigger XMDN 0.15u/0.5u with a 0.3u/2u load (15 nA), XMBC
       unchanged (0.8u/2u)
     - Bench draft, 22 levels: ngspice stopped with "timestep too small" at
       73.39 us as all four triggers snapped together (o2 at 0.33 V). Alone
       at 0.25 mV it fired, ``outb`` 20% to 80% in about 25 ns.
     - Dropped. At fast the same deck stopped at 69.10 us. Alone at 0.25 mV,
       o2 stopped at 0.48 V with ``outb`` in mid-supply for more than 100 ns,
       and the trigger fell at CMPEN (o2 glitch 0.16 V, trigger 0.10 V).
   * - 2: XMDN 0.15u/0.25u, load 0.6u/2u (30 nA), XMBC 0.8u/1u
     - Bench draft, 22 levels: ran through, ``outb`` at most 17.2 ns in
       mid-supply (27.2 ns at fast). Every level fired, because the ramp line
       was still settling from CMPEN.
     - Dropped: in the delay deck at fast it fired 7.4 us after CMPEN with
       the ramp 0.3 mV under the node (trigger 0.13 V at fast).
   * - 3: XMDN 0.15u/0.13u, load 0.15u/0.13u (trigger 0.39, 0.33 and
       0.27 V), drawn
     - ``signoff sim signoff/taplog.toml delay --corner slow`` gave no
       figure: the row request fell before the step, as o2 followed the ramp
       line's settling after CMPEN past 0.39 V.
     - Dropped. The delay deck at fast held the line (o2 at most 0.11 V
       before the step) and fired from 0.4 mV with at most 20 ns in
       mid-supply.
   * - 4a: as 3 with a 0.3u/0.25u load (0.46, 0.36, 0.25 V)
     - Delay deck: held the line (o2 at most 0.440 V before the step, ``det``
       at least 1.024 V). 0.30 mV rests at 0.418 V, 0.35 mV fires with o2 at
       0.541 V at ``outb``'s 80%, so the margin on that grid is 123 mV.
     - Taken, with the output inverter of 5.
   * - 4b: as 3 with a 0.6u/0.5u load (0.49, 0.38, 0.26 V)
     - Delay deck: as 4a (o2 at most 0.443 V before the step, 0.30 mV rests at
       0.418 V).
     - Dropped: the trigger lies within 30 mV of the output inverter at slow.
   * - 5: 4a with XMOP 0.3u/0.25u, drawn (commit a852985)
     - Near-threshold bench: 14.4 ns in mid-supply, rest margin 108 mV. Delay
       273 ns, kick bench 1 LSB.
     - Dropped: 3 of 40 slow offset samples stopped in ngspice (below).
   * - 6: 5 with XMBC from VBP on the supply side and XMB on o2, drawn
       (commit 22120bd)
     - Near-threshold bench: 16.9 ns in mid-supply, rest margin 108.8 mV.
       Delay 288 ns, kick bench 1 LSB.
     - Dropped: the delay bench at fast fired 7.7 us after CMPEN, before its
       step, and the locked bench at fast read 10761 pA.
   * - 7: 6 with the trigger load 0.6u/0.13u (0.46, 0.39, 0.31 V) and XMBC's
       gate back on ``vbl``, drawn (commit b00c384)
     - See Results.
     - Taken.

Attempt 5 on its own extraction met every row that was run on it, at tt, slow
and fast (near-threshold, delay, kick, leak), except the offset sigma: samples
24 and 33 stopped with "timestep too small" at 32.21 us and 36.37 us, and
sample 39 at 2.003 us, just after the reset's release. Sample 24 rerun with
every comparator node saved stopped at the same instant, in the trigger's
snap of pixel (0, 0): o2 at 0.48 V, ``det`` falling through 0.75 V, and
``bst`` at 0.26 V, the level to which it had floated while both XMB and XMBC
were off. The same extraction edited by hand to the connections of attempt 6
(same devices in the same order, so the same draws) ran all three samples
through: -0.74 mV, 1.47 mV and 1.80 mV for samples 24, 33 and 39. The stops
of attempt 1 also came at the trigger's snap and had the same floating
``bst``.

Attempt 6 held ``bst`` at VDDPIX, and with it XMB's switch acted at once as
``det`` fell. At fast the ramp line's settling after CMPEN (0.44 mV over the
node 7 us after CMPEN) took o2 to 0.22 V, 30 mV under the trigger's 0.249 V,
and the loop ran away. With XMBC on VBP, a locked pixel also leaked from
VDDPIX through XMBC and the closed XMB into o2 and XM7. Attempt 7 raises the
trigger at fast by 56 mV with a shorter, wider load, which leaves it at slow
where it was, and puts XMBC's gate back on ``vbl``, which is at VDDPIX while
the comparator is off. While the comparator is on, XMBC still holds ``bst``
at VDDPIX. While it is off, ``bst`` floats between two devices that are off,
as it did before this change, and XMBC charges it back to VDDPIX at CMPEN,
well before o2 can reach the trigger.

Results
-------

Every figure below comes from the extracted cluster of commit b00c384 (the
layout and netlist of the later commits are the same), through ``signoff sim
signoff/taplog.toml BENCH --corner C`` with the bench named in the first
column, and offsets from ``--samples 40``. The figures before come from the
README's table (clean-clone CI run of commit 5ae4355) and, for the
near-threshold rows, from ``doc/notes/near-threshold-bench.rst`` (commit
c038f2c).

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - tt before, after
     - slow before, after
     - fast before, after
   * - nearthreshold, ``outb_dwell_ns``
     - at most 50
     - 53.6, 21.3
     - 617, 16.8
     - 43.8, 46.8
   * - nearthreshold, ``rest_margin_mv``
     - at least 100
     - 19.0, 200.5
     - -0.5, 118.0
     - 113.7, 315.6
   * - nearthreshold, ``threshold_mv``
     -
     - 0.385, 0.335
     - 0.340, 0.312
     - 0.475, 0.359
   * - delay, ``decision_ns``
     - at most 500
     - 272, 267.4
     - 274, 286.6
     - 288, 258.3
   * - kick, ``kick_shift_lsb``
     - at most 1
     - 0, 0
     - 1, 1
     - 0, 0
   * - leak, ``pd_shift_lsb``
     - at most 0.72
     - 0.01, 0.010
     - 0.01, 0.010
     - 0.65, 0.653
   * - locked, ``pixel_current_pa`` (stretch)
     - at most 200
     -
     -
     - 8413, 8752
   * - offset, sigma of 40 samples
     - at most 5 mV
     -
     - 2.58, 2.18 (40 of 40 ran)
     -

At slow the highest rest is 0.436 V, at 0.3085 mV over the node, and the
output inverter starts to switch at 0.554 V. The resting margin at slow is
set by the two levels that bound the trigger there: the 0.44 V that the delay
bench needs it to clear, and the output inverter's switching level, which a
wider PMOS raises by little at slow (0.556 V at 0.45u). Two series NMOS in
the output inverter would raise that level by 27 mV at slow (DC sweep), at the
cost of a device and a slower fall of ``outb``. At fast ``outb`` now takes
up to 46.8 ns from 80% to 20%, against 32.6 ns for attempt 5, whose switch sat
on the supply side. The slow offset mean is 0.57 mV over a spread of -5.36 to
5.20 mV. The locked pixel draws 339 pA more at fast, XMDN's leakage into the
trigger load, which stays on from VBP while o2 is held low. The kick bench
reads -8.3, 11.4 and -7.3 mV of kick and 0.16, 0.63 and -0.27 mV of drag at
tt, slow and fast.

``signoff run signoff/cluster.toml`` ended with SIGNOFF PASS on attempt 5
(commit a852985): zero DRC violations, LVS match of 309 devices and 21 ports,
6943.9 um2, a cluster decision delay of 273.0 ns at slow, and its planted
fault caught. On the final layout ``signoff run signoff/cluster.toml --only
drc,lvs,pex`` passed with the same counts and area. The pixel is still
46.32 by 32.91 um.

With ``tests/faults/second_stage_starved.patch`` applied to a copy of commit
b00c384, the delay bench at slow reads 1384 ns (row limit 500 ns), so the
fault is still caught.

Two test-mode samples at slow, 0 C were run by hand on the same extraction
(``python3 -m taplog.testmode`` with the seed set in the header, as
``doc/tester.rst`` describes): seeds 5 and 14, both of which stopped in the CI
run of 5ae4355. Both ran through, with every pixel's mismatch-free code 82 and
a code error of 1 LSB, in 3709 and 4552 time points of their own frames.
Because the cluster now has eight more devices, every seed draws its mismatch
in another order than before, so these are not the circuits that stopped.

Not run on this change: the frame bench (pixel power is estimated above), the
80 test-mode samples, the crossings, and the near-threshold bench's comparison
of its step cap with a 10 ns reference.
