Test-mode samples stopping at a fire
====================================

In the clean-clone CI run, 2 of the 80 slow test-mode samples stopped in the
sample's own frame. Each stopped with "timestep too small ... trouble with
xd00:dpv-instance d.xd00.dpd": 0 C seed 38 at 13.8591 us and 70 C seed 33 at
9.6322 us. The frames ran at reltol 1e-3. Both stops were reproduced by hand at
the same instants. Neither has anything to do with the bench photodiode.

Reproducing
-----------

``signoff sim signoff/taplog.toml testmode --corner slow --samples 2 --at
temp=0`` writes one folder per sample, with ``header.spice``,
``nominal/frame.sp`` and ``sample/frame.sp``. The two samples' headers differ
only in their title comment and in ``.option seed=N``. Their frame decks
differ only in the header path, and both read the same start code. On
this commit the mismatch-free frame at slow, 0 C reads 82 on all four pixels,
not the 83 that earlier notes give, so the measured frame starts at 78. Samples 1 and
2 read 83 on all four pixels. At 70 C the mismatch-free frame reads 79, and the
measured frame starts at 75.

A copy of sample 1's folder with the seed set to 38 stops at 13.8591 us. With
the seed set to 33 and ``.temp 70``, it stops at 9.6322 us. Both stops have the
same message as in CI. Since the stop instants match CI, CI also started seed 38
at 78.

What the circuit is doing
-------------------------

Both stops come during the fire of a comparator whose output is crawling
through mid-supply. No pixel has been acknowledged or locked yet in either
frame.

- 0 C, seed 38, 13.859 us: the frame is at code 84, which began at 13.51 us.
  PXRST is 0, and TESTEN and CMPEN are 1. No ACK_ROW or ACK_COL line has risen.
  Pixels (1,0) and (1,1) fired 40 ns and 140 ns after the code step, and both
  row request lines are low. Pixel (0,1) is firing 350 ns after the code step:
  second-stage output 0.576 V, output inverter 0.404 V, ``out`` 0.310 V, fire
  latch ``fqb`` still high, boost node ``bst`` 0.956 V. The ramp is at
  0.40424 V and the forced nodes are at 0.39991 V. TBUS is at 0.399998 V, so
  86 uV lies across each test T-switch. Each bench diode carries about 10 nA
  forward, 100 times its 100 pA photocurrent. The firing pixel's tail kicked
  its own node 0.35 mV up through the pair.
- 70 C, seed 33, 9.632 us: code 78 has been held since 7.52 us, because pixel
  (0,0) fired at 8.18 us and is still pending. ACK_ROW0 rose at 9.543 us, and
  the column request has been seen. ACK_COL has not risen, and no pixel is
  locked. Pixel (1,0) sat 0.33 mV under the ramp (0.38421 V against
  0.38454 V) for the 2.1 us since the code step. Its second-stage output has been parked at 0.499 V,
  the output inverter's threshold, since about 9.55 us. At the stop, the
  output inverter is at 0.510 V, ``out`` at 0.564 V, and the fire latch's
  ``fqb`` is falling through 0.566 V. TBUS is at 0.39913 V and the nodes at
  0.3842 to 0.3845 V, so 15 mV lies across each T-switch at about 2.2 uA of
  diode current.

Why these draws: in both, one pixel's net overdrive at its crossing code
(the ramp step less its comparator and ramp offsets) is close to zero. This
explains the two stops; 80 samples are too few to show that every such draw
stops. The second stage then takes hundreds of nanoseconds to cross the output
inverter's threshold, and ``out`` drives the fire latch from mid-supply. A
test frame holds the code while any request is pending, so such a pixel can
crawl for microseconds. Pixels that cross with more overdrive snap within
about 50 ns.

Which node and device force the step down
-----------------------------------------

A Verilog-A probe (``$display`` of ten node voltages at every evaluation,
compiled with openvaf, with no contribution) printed each Newton iterate
around the stop. With the probe, each stop happened at the same instant as
without it.

- 0 C: the point at 13.85905 us was accepted after a 3.1 ns step. The next
  attempt was a 5.4 ns step. Within five iterations Newton flipped pixel
  (0,1)'s fire latch (``fqb`` from 1.09 V to 0.03 V). Then it wandered: ``req``
  swung between -0.16 V and 1.67 V, and at iteration 11 the lock latch's
  ``lqb`` fell to 0.24 V with no acknowledge. At iteration 12 the comparator
  tail reached 1.32 V. By iteration 14, ``bst`` was at -507 V, ``fqn`` at
  -846 V and PD_0_0 at 10.1 V, and the next iterates were NaN.
- 70 C: a 12 ns step converged in 28 iterations with pixel (1,0)'s fire
  latch flipped, and was then rejected on truncation error. The 1.8 ns retry
  started from that flipped solution. Newton cycled (``fqb`` between -2.2 V
  and +0.1 V, about ten iterations a cycle) until it reached NaN.

After the first NaN, each retry starts from the NaN iterate. ngspice cuts the
step by eight each time, from nanoseconds to 1.25e-18 s, and every retry runs
out of iterations. That is the "timestep too small". Raising ``itl4`` to 100
stops at the same instant.

The diode is named only because of how ngspice reports a failed step. Few
devices in the deck have a device convergence test. The OSDI transistors and
resistors have none, and neither do capacitors or sources. The bench diodes
have one, and so does the bias block's built-in pnp, which sits far from the
fire and passes. ``DIOconvTest``, and ``DIOload``'s junction limiting, mark
the first diode that fails and check no further, and ``xd00`` is first in the
list. Its node went to 10.1 V in the diverging iterate, which its limiting
flags. The diode's bias plays no part in the divergence, which starts in the
fire and lock latches of another pixel.

Trials
------

Each trial ran the measured frame of the sample by hand. The deck was the
bench's own, with one change. "Runs" means the frame reached its end, and the
codes are those of pixels (0,0), (1,0), (0,1) and (1,1). Time points are
counted in the frame's data file.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Change
     - 0 C, seed 38 (from 78)
     - 70 C, seed 33 (from 75)
   * - none (reltol 1e-3, 1 us maximum step)
     - stops at 13.8591 us
     - stops at 9.6322 us
   * - ``itl4=100``
     - stops at 13.8591 us
     -
   * - reference: reltol 1e-4, 10 ns maximum step
     - 84 84 84 84, 4873 points
     - 78 78 79 79, 5101 points
   * - reltol 1e-4, 1 us maximum step (the fix)
     - 84 84 84 84, 3442 points
     - 78 78 79 79, 3879 points
   * - reltol 1e-3, 10 ns maximum step
     - 84 84 84 84, 3415 points
     - 78 78 79 79, 3368 points
   * - reltol 1e-3, 20 ns maximum step
     - 84 84 84 84, 2468 points
     - 78 78 79 79, 2407 points
   * - bench diode without its 100 ohm ``rs``
     - 84 84 84 84, 1807 points
     - 78 78 79 79, 1787 points
   * - ``rs`` 10 ohm; ``rs`` 1 kohm
     - each 84 84 84 84
     -
   * - diode as a behavioural source with 38 fF (no convergence test)
     - 84 84 84 84
     - 78 78 79 79
   * - ``abstol=1e-9`` (a looser tolerance, diagnostic only)
     - 84 84 84 84
     -

Every change that ran reads the same codes as the reference. The 100 ohm
``rs`` stops while 0, 10 ohm and 1 kohm run. That pattern is not monotonic,
so a change to the diode shifts the sequence of time steps without removing
the cause. This is the same pattern the DAC bench showed
(``doc/notes/dac-bench-timestep.rst``). The failing steps of 5.4 ns and 12 ns
are both under a 20 ns or 10 ns cap. So a cap also runs these two seeds only
because it changes the steps that come before the fire.

Cost, for the mismatch-free frame at slow, 0 C. The four runs were started
together on a loaded machine, so their analysis times can be compared with
each other but not with CI's:

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points
     - Analysis time
   * - reltol 1e-3, 1 us (as before)
     - 1719
     - 361 s
   * - reltol 1e-3, 20 ns
     - 2397
     - 392 s
   * - reltol 1e-3, 10 ns
     - 3346
     - 414 s
   * - reltol 1e-4, 1 us (the fix)
     - 3238
     - 472 s

All four read 82 on every pixel.

Fix
---

The test frame no longer sets its own reltol. It runs at the header's 1e-4,
the tolerance of every other bench and of the reference. In
``taplog/testmode.py`` (``deck_text``), the three comment lines and
``.option reltol=1e-3`` were replaced by a three-line comment pointing to this
note. Nothing else in the file changed.

The test-mode deck was the only whole-circuit deck that loosened reltol, and
it is the only one that stops at a fire. Release one's frame also stopped at
a lock at 1e-3 (``doc/notes/frame-cpu.rst``). At 1e-4 both seeds run and read
the reference's codes, and the samples below read the codes they read before.
A single deck can't show that no other draw stops at 1e-4. The 80-sample CI
run is that test.

The cost is about 1.9 times the time points of a test frame, and about
1.3 times the analysis time in the comparison above. Sharing the nominal
frame between the samples of a corner and temperature gave back part of it
for a while. Each sample now runs its own nominal frame, because runs share no
results (``doc/notes/frame-cpu.rst``).

The bench photodiode keeps its 100 ohm. It was added against the offset-bench
stops, whose cause turned out to be the lock latch
(``doc/notes/offset-bench-timestep.rst``). It has no part in these stops, and
a change to it would move every bench that uses the diode.

Fix runs
--------

``signoff sim signoff/taplog.toml testmode --corner slow --samples 2 --at
temp=0,70`` with the fix, against the same samples on the old deck. Points are
those of the sample's own frame.

.. list-table::
   :header-rows: 1

   * - Sample
     - Mismatch-free
     - Before (reltol 1e-3)
     - After (reltol 1e-4)
   * - 0 C, seed 1
     - 82
     - 83 83 83 83, 1688 points
     - 83 83 83 83, 3214 points
   * - 0 C, seed 2
     - 82
     - 83 83 83 83, 1666 points
     - 83 83 83 83, 3191 points
   * - 70 C, seed 1
     - 79
     - 80 80 80 80, 1674 points
     - 80 80 80 80, 3249 points
   * - 70 C, seed 2
     - 79
     - 80 80 80 80, 1659 points
     - 80 80 80 80, 3305 points
   * - 0 C, seed 38
     - 82
     - stops at 13.8591 us
     - 84 84 84 84, 3442 points
   * - 70 C, seed 33
     - 79
     - stops at 9.6322 us
     - 78 78 79 79, 3879 points

The mismatch-free frames take 3238 points at 0 C (1719 before) and 2390 at
70 C (1275 before), and read the same codes as before.

On the final comparator
-----------------------

The comparator then changed: half-width mirror, a longer output-inverter PMOS
and a boost that feeds o2 from a switched copy of XM6
(``doc/notes/decision-delay-fast.rst``). In the first clean-clone CI run of it,
at reltol 1e-4, six of the 80 samples stopped in the sample's own frame with
"timestep too small": seeds 14, 17, 20, 27 and 39 at 0 C, at 8.7 to 19.9 us,
and seed 35 at 70 C, at 13.2 us, named at a bench diode or at the bias block's
pnp. Every sample that ran (74) read within 3 LSB of the mismatch-free code. The
boost closes a loop from o2 through ``outb`` back to o2, so the fire snaps
through a state that Newton must cross in one step, which fits the mechanism
above, but the stops on this comparator were not traced node by node.

One more trial gave every node a 1 Tohm path to ground (``.option
rshunt=1e12``), which had cured the offset bench's operating points
(``doc/notes/offset-operating-point.rst``). Seed 14 then ran and read 81, 82,
83 and 83, the same codes as a reference run of the same deck without the
shunt and with a 10 ns maximum step. Seeds 17, 20 and 27 still stopped, at
10.3, 15.9 and 16.2 us. The shunt only moved the step history, so it was not
kept. The row ``test_mode`` stays in the pending list with these stops.

With the open cycle
-------------------

The controller then gained one open cycle between PXRST and CMPEN in test
frames, so that each forced node sits on TBUS for a whole cycle before its
comparator is enabled. In the clean-clone CI run of commit 5ae4355, eight of
the 80 samples stopped the same way: seeds 5, 12, 14, 21, 27 and 39 at 0 C,
and seeds 28 and 40 at 70 C, at 9.7 to 20.9 us, each named at a bench diode.
Seeds 14, 27 and 39 stopped before and after the change, while seeds 17, 20
and 35 ran through and read their codes. The set of stops moves with the frame's
timing, as a step-history effect would, and the 72 samples that ran lie within
3 LSB of the mismatch-free code. No trial of this run was made beyond the CI
run itself.

On the comparator with the boost trigger
----------------------------------------

The comparator then gained a trigger stage of its own on o2, which opens the
boost at 0.46 V at slow, under the output inverter
(``doc/notes/comparator-near-threshold.rst``). ``signoff sim
signoff/taplog.toml testmode --corner slow --samples 2 --at temp=0,70`` on
that comparator (commit a18a4d7, 1 us cap) ran every mismatch-free frame, but
2 of the 4 measured frames stopped: 0 C sample 2 at 11.2333 us and 70 C
sample 1 at 10.9639 us, each with "timestep too small" named at ``xd00``.

The 0 C frame was run again with every comparator node saved. At the stop,
pixel (0,0)'s o2 was rising through 0.37 V (0.15, 0.25 and 0.37 V at the last
three points, 46 to 48 ns apart) toward the trigger, with ``det`` still at
VDDPIX. The next step of about 50 ns would have carried the trigger's snap,
the output inverter, the fire latch and the request in one Newton solve, and
Newton ran off as in the stops above. The steps there were not set by the
truncation error: with ``trtol`` at 1 or 3 both frames stopped at the same
instants. A 100 ns cap stopped there too, and a 20 ns cap ran both frames
through.

Whole-circuit test frames (this bench and the model bench's short frames)
therefore run at a 20 ns maximum step, the cap of the delay, offset, kick and
near-threshold benches. A 1 us cap also moves a crawling pixel's decision by
30 to 50% (review R23), so it was not a sound setting for a code that a
near-threshold decision sets. With the 20 ns cap all four samples ran, and
read a code error of 0 LSB. The measured frame took 3466 and 3786 time points
at 0 C, against 2969 for the one that ran at 1 us, and the mismatch-free frame
2417 against 2113.

Operating points that fail on the trigger comparator
----------------------------------------------------

In the clean-clone CI run of commit 8e58ba2 some measured frames stopped
before their first time point, with "Transient op failed, timestep too small;
initial timepoint", named at ``xd00``: 0 C samples 15, 17 and 18 among the
first twenty. Their mismatch-free frames ran.

The cause is the boost's middle node ``bst``. XMBC takes its gate from
``vbl``, which XMGU holds at VDDPIX while the comparator is off, and XMB takes
its gate from ``det``, which the trigger's load holds at VDDPIX while o2 is
low. At the operating point, with every comparator off, both devices are off
and ``bst`` is held only by their leakage, so Newton from the kit's OSDI
models has almost nothing to fix it by. Sample 15's deck, cut to 0.5 us, was
run three ways by hand:

.. list-table::
   :header-rows: 1

   * - Deck
     - Operating point
   * - as in CI
     - gmin and source stepping fail, the run stops
   * - ``.option rshunt=1e12``
     - found by dynamic gmin stepping
   * - 1 Tohm from each pixel's ``bst`` to VDDPIX, nothing else
     - found by dynamic gmin stepping

So a DC path on ``bst`` alone cures it. The circuit must hold ``bst`` while
the comparator is off. Attempt 6 of ``doc/notes/comparator-near-threshold.rst``
held it with XMBC's gate on VBP, and was dropped because the boost then acted
at once at fast and a locked pixel leaked through it. A hold that acts only
while the comparator is off (a minimum PMOS from ``bst`` to VDDPIX with its
gate on ``en``, for example) keeps attempt 7's behaviour while it is on. It
has not been drawn or run, so ``test_mode`` stays on the pending list.

In the clean-clone CI run of commit 8e58ba2 (20 ns cap, trigger comparator),
76 of the 80 samples ran and lie within 2 LSB of their own mismatch-free code
(10 at 0 LSB, 47 at 1 LSB, 19 at 2 LSB). Three 0 C samples (15, 17 and 18)
lost their operating point as above, and 70 C sample 9 stopped with "timestep
too small" at 12.34 us in its measured frame, a transient stop that was not
traced in this run.

In the clean-clone CI runs of commits 17bdae9 and 12072a6, whose array load
carries the wire of 128 drawn pixels on the request lines and the ramp
(``doc/notes/request-line-load.rst``), 74 of the 80 samples ran and lie within
2 LSB (10 at 0 LSB, 45 at 1 LSB, 19 at 2 LSB). Five 0 C samples (12, 15, 16,
17 and 18) stopped at the initial time point, named at ``xd00`` as above, and
70 C sample 19 stopped with "timestep too small" at 12.77 us in its measured
frame, not traced. Sample 9 at 70 C ran.

The samples that stopped in the earlier CI runs were run again by hand on the
trigger comparator with a 10 ns cap (``TAPLOG_TEST_MAX_STEP_NS=10``, the
recipe of ``doc/tester.rst``). Each read exactly the codes that the same seed
read in that CI run:

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes (0,0), (1,0), (0,1), (1,1), CI and 10 ns alike
     - Mismatch-free
   * - 0 C, seed 5
     - 82, 82, 82, 83
     - 82
   * - 0 C, seed 12
     - 83, 82, 83, 82
     - 82
   * - 0 C, seed 14
     - 83, 81, 82, 82
     - 82
   * - 0 C, seed 21
     - 82, 81, 82, 82
     - 82
   * - 0 C, seed 27
     - 81, 81, 82, 81
     - 82
   * - 0 C, seed 39
     - 82, 82, 82, 82
     - 82
   * - 70 C, seed 28
     - 80, 80, 79, 80
     - 79
   * - 70 C, seed 40
     - 80, 80, 80, 79
     - 79

At the forced 0.40 V the crossing code's ramp level lies only about 0.2 mV
above the forced node at slow, 0 C, so every pixel of every test frame at
that level decides within a fraction of a millivolt of its threshold.
