Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who
were given only the requirements and the plan. Each finding below was worked as
a concrete failing case. The second table holds the cases of a later review of
the same plan. The last column names the bench, test or run that covers the
case now, or says that it is still open, and the pending list in
``signoff/pending`` carries every open item with its reason.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Test frame at slow, 0 C and 70 C with every pixel forced to 0.40 V: all
       four cross at code 81 and fixed priority latches them at 85 to 94, so a
       pixel with a small offset reads 8 to 11 LSB from its mismatch-free
       code.
     - blocks the test-mode row
     - The ramp counter holds while any request is pending in a test frame, so
       every pixel latches its own crossing code.
     - Logic bench test frames on the model's pixels, with TBUS levels that
       put all four at 81 (four requests in one cycle) and that put three at
       81 and one at 80; the ``testmode`` bench.
   * - R2
     - A locked pixel shorts PD to VSS while its test switch still ties PD to
       TBUS, pulling the forced level of the other pixels down.
     - blocks the test-mode row
     - The test switch opens when its pixel locks (``ts`` is TESTEN and not
       locked in ``cells/pixel.sp``).
     - The ``testmode`` bench prints TBUS at each latch.
   * - R3
     - Fast, 1.32 V, 70 C, 100 pA: a plain test switch leaks 0.1 to 10 nA and
       drags PD below the ramp's start.
     - risks the model row at fast
     - Both diode-node switches are T-switches whose middle node is held at
       VLIFT while off. TBUS is held at VSS outside test frames.
     - The ``leak`` bench at every corner (row ``pd_leakage``, the plan's
       0.72 LSB at 100 pA).
   * - R4
     - A comparator gate bias made on VDD scales the pixel current by
       exp((VDDPIX - VDD) / n Vt) when the supplies differ.
     - blocks frame and delay rows at a supply crossing
     - The bias block sinks IBPIX from a PMOS diode on VDDPIX inside the
       cluster.
     - The delay bench at (VDD, VDDPIX) of (1.32, 1.08) and (1.08, 1.32) V,
       at slow and at fast, on the extracted cluster (``doc/crossings.rst``):
       275 and 280 ns at slow, 240 and 287 ns at fast. The frames at slow
       with unequal supplies both ways read every pixel once (57, 82, 108,
       121 and 57, 83, 108, 121), in the same page.
   * - R5
     - Slow, 0 C, 10 uA crosses at code 119. With the ramp top 2.5% low and a
       latency of 4, it is lost when CMPEN falls.
     - risks frame rows at slow
     - One flip-flop per request, latency at most 3, the crossing code is
       stored; ramp top within 1% low.
     - Logic bench cases with photocurrents placed at every code up to 127,
       alone and four equal, on the model's pixels. The frame bench at
       slow on the extracted cluster reads 10 uA at code 121, in CI. The frame
       at slow with IREF scaled by 0.99, outside CI, stopped in ngspice at
       468.4 us, before the 10 uA pixel's code (``doc/crossings.rst``, pending).
   * - R6
     - 1% of IREF error moves every pixel 0.92 LSB. A small bias core and
       copy mirrors give about 2% sigma, so half of all 40-run sets fail the
       test-mode row.
     - risks the test-mode row
     - Core pair of at least 30 um2 and strong-inversion mirrors of at least
       20 um2 in the bias and ramp blocks.
     - The ``testmode`` bench's 40 samples carry bias and ramp mismatch.
       ``make ramp-sigma`` runs 40 slow samples of bias and DAC together and
       prints the ramp's sigma at code 81 (``doc/ramp-sigma.rst``): 3.10 mV
       against the 4 mV budget, worst sample 1.46 LSB.
   * - R7
     - 740 transistors with a full transmission-gate tree and full frames in
       every bench need about 400 CPU-minutes.
     - breaks the CI budget
     - Switch tree with transmission gates only where needed, model and test
       frames from settled diodes, short test frames, faults on short benches.
     - CPU time of each bench, recorded in the README.
   * - R8
     - CMPEN's kick and the ramp's drag through the pair move the 100 pA code
       by 4 LSB at typical and 13 at fast.
     - risks the model row at 100 pA
     - Pair n-well on VDDPIX, output from the ramp-side drain, a few nA of
       trickle in the tail before CMPEN.
     - The ``kick`` bench at every corner (row ``pd_kick_drag``). At fast the
       100 pA pixel still reads 2 codes past a pixel forced to its ideal node,
       so the row is pending (``doc/notes/cmpen-kick.rst``).
   * - R9
     - Two pixels in one row eight codes apart: a stale synchronised request
       is served again after the row is acknowledged, so one pixel is latched
       twice.
     - blocks frame reads with two pixels in a row
     - After every ACK edge the controller ignores the synchronised request
       lines for one cycle.
     - Logic bench case with two pixels of one row placed at codes 40 and 48
       through their photocurrents, on the model's pixels.
   * - R10
     - CMPEN rising makes 128 comparators inject up to 1.7 pC into RAMP, and a
       weak output stage lets RAMP jump to 0.2 V, firing every dim pixel.
     - blocks frame reads at fast
     - The ramp buffer sources and sinks at least 5 uA and is stable with the
       comparators disabled, enabled and fired. Benches load RAMP with real
       comparator inputs that switch with CMPEN.
     - The ``dac`` bench's RAMP excursion at CMPEN (row ``ramp_cmpen_kick``);
       every pixel bench loads RAMP with 124 more comparators
       (``tb/array_load.sp``).
   * - R11
     - An NMOS-only tree can't pass the top taps at slow, and a short top
       current mirror moves the ramp top 0.8 LSB for 10% of supply.
     - risks ramp settling and accuracy at slow
     - Transmission gates where one device can't pass the tap, a long-channel
       or cascoded top source, the reference amplifier's stability shown.
     - The ``dac`` bench's staircase and supply step at every corner (rows
       ``ramp_settling`` and ``ramp_supply_step``); the ``bias`` bench's
       amplifier phase margin and IREF supply step (rows ``bias_amp_stability``
       and ``bias_supply``).
   * - R12
     - A change of row costs about 10 cycles, so a 128-wide array reads only
       13 to 40 pixels per ramp.
     - product limit
     - The datasheet states the readout rate; the IP is the 2x2 cluster.
     - Logic bench throughput case, four model pixels at code 66 (cycles per
       read, row change and read latency in the README).
   * - R13
     - A minimum inverter at fast, 70 C leaks 0.3 to 1 nA, against 200 pA for
       a whole locked pixel.
     - stretch row
     - Stacked logic in the lock path; the row stays printed with its best
       figure if three attempts miss.
     - The ``locked`` bench at fast.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Four pixels at equal photocurrent wait behind each other, so they read
       late by their wait (10 nA at 27 C reads 66, 69, 73, 76), and at 10 uA
       and 0 C two of the four are lost after code 127.
     - wrong codes on a uniform scene
     - The controller stores, for every pixel served from a row, the code at
       which that row's request rose, so equal crossings read equal codes.
       Pixels still waiting when CMPEN falls are lost.
     - Logic bench cases at four equal crossings on the model's pixels, at
       code 66 and at every code from 100 to 127. Four at 119 are all read
       since the burst read (R21).
   * - 2
     - The test-mode bench starting a few codes below the forced level clips an
       early trip to the start code, so it can pass with any early shift.
     - test-mode row can pass falsely
     - The bench first runs the mismatch-free frame, starts the measured frame
       four codes below its lowest code (eight in release one), and fails if any pixel reads at the
       start code.
     - ``taplog/testmode.py`` and its tests.
   * - 3
     - A test frame's PXRST shorts the settled diodes that the model bench sets
       with ``.ic``, and TESTEN was tied to the short-frame input.
     - model bench can't read its currents
     - The controller has separate inputs for the short frame and for TESTEN.
       The model bench must charge each PD after PXRST.
     - Controller ports; the model bench is not built yet (pending).

Review of release one
---------------------

The landed release one was read and run on a clean checkout. The cases below
are that review's, with the fix made in release two and the run that covers
each. Figures come from ``signoff sim`` runs of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The comparator had no estimated wire load and the pixel none on 13
       nodes. A typical frame at 316 pA, 1 nA, 31.6 nA and 3.16 uA stopped at
       458.7 us, slow offset sample 11 at 34.3 us, and 33 of 80 test-mode
       samples stopped.
     - blocks every corner and mismatch row
     - Every net of the comparator, pixel, cluster and top level carries an
       estimated load (0.5 fF a series-stack node, 1 fF a logic net, 2 fF a
       latch node, 4 to 15 fF a shared or inter-block wire), until the
       extraction replaces them.
     - Project rows ``frame_between_reads`` and ``frame_between_line``: the
       frame bench's second frame at those four currents, each read once and
       within 2 LSB of the line through its first frame's codes (0.67 LSB
       in the clean-clone run). The 40 slow offset samples all run on the
       extracted cluster (C2 below). 6 of 80 test-mode samples stop
       (C1 below, pending).
   * - R15
     - The slow frame stopped at the 100 pA pixel's lock at reltol 1e-3, and a
       looser bench diode read a wrong code with no warning.
     - blocks the slow frame rows
     - The frame and test-mode decks no longer loosen reltol. They run at
       sign-off's 1e-4 and gain their time from the step cap and the clock
       edges instead (``doc/notes/frame-cpu.rst``). KLU was tried and dropped,
       because it stalled the test frames. The test frames kept 1e-3 until two
       samples stopped at a fire (C1 below).
     - The frame bench at slow in CI; the reference comparison in
       ``doc/notes/frame-cpu.rst`` and ``doc/notes/testmode-stops.rst``.
   * - R16
     - The offset bench read the ramp at a time printed to seven digits,
       which landed past the last time point when the run stopped at the fire.
     - voids a mismatch sample
     - The ramp is read with a ``when`` measure at the fire.
     - The 40 offset samples at slow.
   * - R17
     - The pixel benches fed IBPIX from an ideal 100 nA source.
     - misstates the delay and power margins
     - Every pixel bench feeds the cluster from the bias block, with IREF
       into the ramp reference diode. This showed the comparator's
       systematic offset at fast (4.3 mV), which a 4 mV overdrive could not
       beat (1100 ns). XM6 went from 20 to 40 nA, which brings the offset to
       2.3 mV and the delay to 364 ns on the schematic. On the extracted
       cluster the delay at fast was 535 ns, mended in C3 below.
     - ``decision_delay_corners`` at every corner; the ``locked`` bench prints
       IBPIX (93 nA at fast).
   * - R18
     - The delay bench stepped the ramp about 0.40 V while the forced node sat
       at 386.9 mV at fast.
     - decision_delay_corners unmeasured at fast
     - The bench runs twice: once with the ramp parked 50 mV low to find the
       node, then stepping from 0.3 mV below to 4 mV above it. It refuses a
       figure if the node moved by more than 0.1 mV between the runs.
     - ``decision_delay_corners`` at fast.
   * - R19
     - A typical frame took 16 CPU-minutes (41,552 time points) and CI about
       60 minutes on 8 cores.
     - breaks CI on a smaller machine
     - The 20 ns step cap and the frame's reltol of 1e-3 are gone and the
       clock has 100 ns edges. The mismatch-free test frame is simulated once
       for each corner and temperature and shared by its samples, the second
       frame runs at typical only and beside the first, and the two sign-off
       configurations run side by side (C5 below). Each change was measured
       (``doc/notes/frame-cpu.rst``).
     - The CPU of each bench in the README, from the CI run's logs. CI still
       takes more than 30 minutes (pending).
   * - R20
     - Wire-load capacitors in the drawn cells would fail LVS.
     - blocks the drawn cluster's LVS
     - The drawn cells lose their loads when the extracted netlist replaces
       them.
     - LVS in ``signoff/cluster.toml``.
   * - R21
     - Four equal crossings at 10 uA and 0 C (code 119) lost two reads.
     - wrong image on a uniform bright scene
     - Burst read: the controller reads every requesting column of the
       acknowledged row at once, samples the request lines on the falling
       edge, and needs no idle cycle after an acknowledge
       (``doc/notes/burst-read.rst``).
     - Logic bench on the model's pixels: four equal crossings at every code
       from 100 to 127 (all read up to 124, or 123 at a 450 or 500 ns decision
       delay), two pixels of one row one code apart in a test frame. The
       whole-circuit frame at slow with four 10 uA pixels on the extracted
       cluster, run outside CI, reads all four once at code 121, latched in
       cycles 507 to 510 (``doc/crossings.rst``).

Reading review of the burst read
--------------------------------

The burst read changes the readout's architecture, so it was given, before it
was built, to a reviewer who had no part in it, with the specification and the
plan, to break by reading. Each case is covered by the logic bench
(``tb/logic``), and ``doc/notes/burst-read.rst`` gives the bench cases in full.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At a row change, lowering ACK_COL and raising the next ACK_ROW on one
       edge lets a pixel of the next row lock through its series lock stack
       during the skew between the two, with nothing latched. Two reads are
       lost, in every test frame at 0.40 V too.
     - blocks
     - ACK_COL rises at a rising edge and falls at the next falling edge.
       ACK_ROW moves only at a later rising edge, once the lines are seen
       high.
     - Timing set ``skew`` (ACK_COL falls 1 ns late, the pixel locks on
       0.1 ns of overlap) with four at 119, four at 66, two of one column at
       119 and the test frame at 81; an assertion after every edge.
   * - B2
     - With the specification's 500 ns decision delay at slow, a request that
       falls after the middle of cycle c misses the falling-edge sample and is
       stored as c + 1.
     - risks codes at slow
     - A rising-edge flip-flop on each row line sets the code.
     - Timing sets ``slow`` (450 ns) and ``limit`` (500 ns) with crossings at
       38, 66, 93 and 107; a test frame with one pixel deciding 1.6 us after
       its step.
   * - B3
     - The last burst can be read on the frame's last edge, its queued read
       strobed in the next frame, and a following test frame can clear the
       readback on that edge.
     - risks reads near the top
     - Both readbacks are written at the burst edge; the read port finishes
       its queue in cycle 0 or 1 of the next frame.
     - Lone pixels at 125 to 127, four at 123 and at 124 followed directly by
       a test frame.
   * - B4
     - The bench expected no read of lone pixels at 125 and 126.
     - bench only
     - Expected results follow the bound of the burst read.
     - Crossings at 124, 125, 126 and 127.

Closing release two
-------------------

These cases were met while the corners and mismatch runs were closed on the
extracted cluster. Figures come from the clean-clone CI run of commit ee6b572
unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Test-mode samples stopped with "timestep too small", named at a bench
       diode: 2 of 80 at reltol 1e-3 on the earlier comparator. Newton ran
       to NaN on a nanosecond step across a slowly firing pixel's fire-latch
       flip, and every shorter retry started from that NaN.
     - voids mismatch samples of a binding row
     - The test frames run at sign-off's reltol of 1e-4, where both samples
       ran and read the codes of a 10 ns reference
       (``doc/notes/testmode-stops.rst``). On the final comparator 6 of 80
       still stop, and 8 of 80 once test frames gained their open cycle. A
       1 Tohm shunt on every node ran one of four and was not kept.
     - The 80 test-mode samples in CI (72 ran, worst 3 LSB). The frame at
       slow with IREF scaled by 0.99, outside CI, stopped the same way at
       468.4 us (``doc/crossings.rst``). Open, in the pending list.
   * - C2
     - 2 of 40 slow offset samples (seeds 10 and 39) lost their operating
       point. The first Newton solve from 0 V goes to NaN with the kit's OSDI
       models, and 32 stack nodes of the pixels' logic have no DC path in
       reset, so gmin stepping failed at its last step for about 1 draw in 40.
     - voids mismatch samples of a binding row
     - The offset bench gives every node a 1 Tohm path to ground, which moves
       no figure by more than the bench's own scatter
       (``doc/notes/offset-operating-point.rst``).
     - The 40 offset samples in CI (40 ran, 2.58 mV sigma); 120 seeds'
       operating points by hand.
   * - C3
     - The decision delay read 535 ns at fast and 705 ns at fast devices with
       worst-case passives. The mirror at 2u/4u left n1 no room to fall at
       70 C, and the boost, a tail copy switched in by ``outb``, lifted n1
       again and held o2 under the output inverter's switching point.
     - a fast comparator could slip a code
     - Mirror 1u/4u, XM5 0.5u/4u, output-inverter PMOS 0.15u/0.5u, and a
       boost that switches a copy of XM6 onto o2 once ``outb`` falls
       (``doc/notes/decision-delay-fast.rst``). The offset sigma rose from
       1.37 to 2.58 mV with the narrower mirror.
     - ``decision_delay_corners`` in CI (272, 274 and 288 ns); the delay
       bench at the eight crossings, 240 to 337 ns (``doc/crossings.rst``).
   * - C4
     - The CMPEN kick moved the 100 pA pixel 2 LSB at fast, through 1.1 fF
       from PD to the comparator's bias line at the old boost's stubs.
     - misreads the darkest decade at fast
     - The new boost shares XM6's strip and the row ends on VBP, so PD sees
       0.25 fF of the bias line.
     - ``pd_kick_drag`` in CI (0, 1 and 0 LSB).
   * - C5
     - CI took 79 minutes on 8 cores.
     - breaks CI on a smaller machine
     - The mismatch-free test frame was shared by the samples of a corner
       and temperature (withdrawn under R24, because runs share no results),
       the second frame runs at typical only and beside the first, and the
       two configurations run side by side. The test frames'
       return to reltol 1e-4 (C1) gave back about half of it
       (``doc/notes/frame-cpu.rst``).
     - CI took 65 minutes. Open, in the pending list as ``ci_time``.

Release three
-------------

The controller change for the model's short frames, the real-number model and
the logic bench around it were read, before the model bench's runs, by a
reviewer who had no part in them, with small Icarus runs on a copy. The cases
below are that reading's, with the fix and the run that covers each. The
model bench's figures come from its ``signoff sim`` runs at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A test frame raised CMPEN on the edge that ended PXRST, so no bench
       could set a diode node after the reset and release it before CMPEN
       (second review, case 3).
     - model bench can't read its currents
     - In a test frame the controller leaves one cycle between PXRST and
       CMPEN. With TESTEN low the nodes float in it, and the model bench
       charges them there.
     - The logic bench checks CMPEN and the code in cycles 0 and 1 of every
       test frame; the model bench's short frames (0 LSB at every corner).
   * - M2
     - The model's frame bench kept TEST_FRAME high, so a run past the first
       frame started a second test frame from shorted nodes and read the dim
       pixels again at the start code.
     - a long model run reads pixels twice
     - Only the first frame of a model run is a test frame. The model bench's
       own short frames end before the frame does, so its codes did not move.
     - ``taplog/rnm.py`` fails on a pixel read twice; the model bench.
   * - M3
     - One open cycle leaves the 100 pA node far from settled (its time
       constant is 24 us at 0 C and 30 us at 70 C), so at 100 pA the short
       frame compares mostly the charge level that the bench sets, and it
       can't see the node capacitance.
     - weak model check at the dimmest current
     - The charge level is the transistors' own open-circuit voltage, and the
       node capacitance is measured by a block run of its own. The model's
       normal frame at the frame bench's four currents is recorded beside the
       frame bench's codes (``make model-curves``, ``doc/datasheet.rst``).
     - Not closed by a row. The model row still holds at 100 pA on short
       frames only.
   * - M4
     - The model's transfer sweep put neighbouring photocurrents on one row,
       so a pixel that crossed a code after its row-mate read the row's code
       and the sweep showed codes that the pixel does not skip.
     - wrong transfer record
     - Each model frame takes four points a quarter of the sweep apart.
     - ``make model-curves``.
   * - M5
     - DELAY_NS is the decision delay to the row line, and the model's line
       adds FALL_NS again.
     - small; a few ns with the measured 2 to 10 ns fall
     - Kept and stated in ``doc/model.rst``.
     - The model bench.
   * - M6
     - A planted comparator fault with the second stage's device at a tenth
       of its width could not be judged: the comparator never decided, so
       the delay bench gave no figure, and the width was below the kit's
       minimum.
     - a fault that can't be caught
     - The planted fault makes that device ten times longer
       (``tests/faults/second_stage_starved.patch``): 1333 ns at slow on the
       extraction against 274 ns.
     - ``decision_delay`` in the sign-off run's faults.

Review of releases two and three
--------------------------------

The landed releases two and three were read and run on a clean clone by a
reviewer who had no part in them, with ``signoff sim`` and a full CI run. The
near-threshold cases come from a copy of the delay bench whose ramp steps to a
chosen overdrive over the forced node and runs for 10 us.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - Slow, 1.08 V, 0 C, extracted cluster: at overdrives of 0.20 to
       0.32 mV the second stage sits at 0.17 to 0.48 V after 10 us without a
       request, and at 0.34 to 1.0 mV the request comes after 5.6 to
       0.66 us. Over about 0.03 mV the second stage parks just under the
       output inverter's threshold, because the boost engages only once that
       inverter has begun to switch. A test frame holds the code while such a
       pixel waits, and the 8 test-mode samples that stopped each stopped
       at such a pixel.
     - blocks the test-mode row
     - A trigger stage of its own on o2 (XMDN 0.15u/0.13u, load XMDP
       0.6u/0.13u from VBP) opens the boost at 0.46 V at slow, 0.39 V at tt
       and 0.31 V at fast, under the output inverter, whose PMOS went to
       0.3u/0.25u. The boost gives twice XM6's current, with its switch on
       o2 (``doc/notes/comparator-near-threshold.rst``).
     - ``near_threshold_dwell`` and ``near_threshold_rest`` at every corner
       (``doc/notes/near-threshold-bench.rst``); ``test_mode`` with all 80
       samples.
   * - R23
     - The crawl's timing depends on the step cap: at slow, 0.34 to 0.40 mV,
       the request comes 30 to 50% earlier with the test frames' 1 us cap
       than with a 20 ns cap.
     - near-threshold codes in test frames not resolved
     - The near-threshold bench runs at a 20 ns cap, compared with a 10 ns
       reference. Whole-circuit test frames moved from a 1 us to a 20 ns cap,
       because a 1 us cap also let one step carry a pixel's snap and fire
       (``doc/notes/testmode-stops.rst``).
     - The near-threshold bench's comparison with a 10 ns cap, and the
       samples that stopped before, rerun at a 10 ns cap
       (``doc/notes/near-threshold-bench.rst``, ``doc/notes/testmode-stops.rst``).
   * - R24
     - The test-mode bench shared its mismatch-free frame between samples
       through a result file in ``build/testmode`` behind a file lock, so 79
       of 80 samples took their reference from another run.
     - breaks the rule that runs share no results
     - Each sample simulates its own mismatch-free frame in its own run
       folder, started one code below its crossing, and the result file and
       lock are gone (``doc/notes/frame-cpu.rst``).
     - ``test_mode`` in CI; ``tests/test_testmode.py``.
   * - R25
     - CI took 47 minutes and 278 CPU-minutes of user time in a clean clone,
       and 70 minutes with 482 CPU-minutes of ngspice analysis in the
       project's own run, so a 2-core machine could not finish within CI's
       120 minutes.
     - breaks CI on a smaller machine
     - Not yet fixed. Fewer devices in the switch tree, shorter test frames
       and fewer clock breakpoints, each measured with codes unchanged.
     - Open, in the pending list as ``ci_time``.
   * - R26
     - ``tb/array_load.sp`` said that dark pixels sit above the ramp's top.
     - misleading comment
     - The comment now says that its nodes at 0.65 V stand for pixels
       brighter than the top, which never fire.
     - Reading.
   * - R27
     - A locked pixel draws 8.4 nA at fast, 70 C on the extracted cluster,
       42 times the stretch row's 200 pA, with no attempt recorded.
     - stretch row
     - Not yet attempted.
     - Open, in the pending list as ``locked_current_stretch``.
   * - R28
     - The tester windows come from two samples a level and temperature, the
       datasheet's plots from runs of earlier commits, and on a fresh machine
       ``make frame`` stopped at the layout step because only CI installed
       gdstk.
     - a newcomer's first command fails; the datasheet rests on other runs
     - ``make deps`` installs the Python packages that the scripts import.
       ``make frame``, ``make test`` and ``make logic`` run it, and so does
       CI. The tester windows and plots are not yet remade.
     - The README's commands; ``tester_procedure`` and ``datasheet`` stay in
       the pending list.

Request lines at the drawn pitch
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - ss, 1.08 V, 70 C, request lines with the wire of 128 drawn pixels:
       lines read high 671 ns after ACK_COL, so every pixel is read twice.
     - blocks frame reads
     - Pull-ups 1.6u/4u, array load from the extraction.
     - ``request_release``, ``request_release_hot``, ``frame_slow_hot_reads``.
