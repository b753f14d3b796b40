Whole-circuit CPU
=================

The frame and testmode benches simulate the whole circuit,
about 750 transistors with the controller in d_cosim. Release one ran its
frame at reltol 1e-3 with a 20 ns step cap and a clock with 2 ns edges. Both
shortcuts had a price: the cap forced 25,700 time points, and reltol 1e-3
stopped the slow frame at a lock and, in one variant, read a code wrong with no
warning.

Where the time points go
------------------------

A dump of the time points during the settle phase, where no analog node moves,
shows that the clock sets the step. Every clock edge is a pair of breakpoints,
and after each breakpoint ngspice cuts the step to a tenth of the distance to
the next one and lets it double from there. With 2 ns edges a quiet cycle costs
about 40 points, with 100 ns edges 20 (10 ns, 20, 40 and 30 across the edge,
then 8, 16, 32, 64, 128 and 152 ns to the next).

Each change was measured on the first 40 us of the typical frame (the reset
and 40 settle cycles) at reltol 1e-4, on a machine with other runs beside it.

.. list-table::
   :header-rows: 1

   * - Clock and solver
     - Step cap
     - Time points
     - CPU
   * - 2 ns edges
     - 20 ns
     - 3186
     - 122 s
   * - 2 ns edges
     - 1 us
     - 1679
     - 80 s
   * - 10 ns edges
     - 1 us
     - 1522
     - 75 s
   * - 100 ns edges
     - 1 us
     - 1257
     - 69 s
   * - 100 ns edges, KLU (dropped, see below)
     - 1 us
     - 1233
     - 44 s

The clock is centred on the same instants as before (rising edges at 0.5 us
plus whole microseconds), and 100 ns is still a tenth of its period.

What was tried and dropped
--------------------------

- A digital clock from a ``d_osc`` into the controller removes the clock's
  breakpoints and cut the settle phase to 222 points. It is not safe: when
  ngspice rejects a time step after the controller has already taken a clock
  edge, Icarus can't go back ("time reversal in Icarus Shim VPI"), the
  controller's output events for that edge are lost, and the typical frame
  stopped with "timestep too small" 1 us in.
- KLU cut the CPU of the frame's first 40 us by about a quarter, but in a test
  frame it held the step near 0.4 ns from the first clock edge on, while no node
  moved faster than in the plain solver's run, which covered the same 3 us in
  34 s. It was taken out of every deck.
- ``bypass`` made no difference.

Codes against the reference
---------------------------

The reference is the same frame at reltol 1e-4 with a 10 ns step cap. At
typical, on the circuit before the burst read, it read 39, 67, 94 and 108 in
74,228 time points and 2497 s of CPU. The candidate with a 1 us cap read the
same four codes in 33,085 points, about 25 CPU-minutes on the loaded machine.

The circuit as released
-----------------------

With the burst read, the extracted cluster and the final sizes, the frame ran
through at every corner at reltol 1e-4 with the 1 us cap and 100 ns clock
edges, with no stop: 40, 67, 95 and 109 at typical, 58, 83, 108 and 121 at
slow, and 15, 42, 74 and 90 at fast. The slow codes equal those of the
reference run of the release-one review (reltol 1e-4, 10 ns cap). Each frame
took 26,900 to 27,700 time points and 1700 to 1830 s of analysis time on a
machine running other simulations beside it (``signoff sim``, one corner a run).

Test frames
-----------

A test frame spends about 130 time points on every code step at reltol 1e-4,
because its four comparators sit near balance through the approach, and a
whole sample (the mismatch-free frame and the sample's own) took about 6 CPU
minutes. At reltol 1e-3, release one's setting for test frames, the
mismatch-free frame at slow, 0 C read the same four codes (83) in 1818 time
points against 3326, and both mismatch samples that were run both ways read
the same codes (83, 83, 83, 84 and 82, 83, 83, 83). The test frames kept
reltol 1e-3 until two of the 80 CI samples stopped at a fire. They now run at
1e-4, at about 1.9 times the time points (``doc/notes/testmode-stops.rst``).
They start three codes closer to the crossing than in release one, and the
measured frame four codes below the mismatch-free code instead of eight. In
the CI runs on 8 cores a sample took 380 s of analysis time before that and
297 s after (the mismatch-free frame 125 s, the sample's own 173 s), both at
reltol 1e-3.

Where the CPU of a time point goes
----------------------------------

``rusage all`` on the first 40 us of the typical frame (1292 time points, 4589
Newton iterations, 53.6 s) gives 41.2 s to loading the matrix, 8.2 s to
factoring it and 1.7 s to solving it. Loading is the evaluation of every
device, about 9 ms an iteration for the 722 PSP transistors of the whole
circuit and its kit resistors, 268 of them in the ramp DAC's switch tree. A
test frame at reltol 1e-3 (the mismatch-free frame at slow, 0 C, 20.5 us)
took 2181 time points, 444 of them rejected, 7346 iterations and 107 s, 80 s
of it loading. Counted on its time points, a quiet clock cycle costs about 14
points, and a code change about 55, because the kit buffers' edges on the
code lines reach the switch tree and the string taps in tens of picoseconds.
The crossings of four comparators cost another 700 points.

Sign-off time
-------------

The CI run of release two took 79 minutes on 8 cores (582 CPU-minutes). Three
changes since then cut the work without touching a tolerance:

- The mismatch-free test frame is the same for every sample of a corner and
  temperature, so the first sample to need it simulates it and the others read
  its codes (``build/testmode``, keyed on every input of the deck but the
  sample's title and seed). That removes 78 of the 160 test frames, about 2 CPU
  minutes each.
- The frame bench ran both frames in one transient of 1027 us at every corner,
  62 minutes a run, although the second frame's rows are typical only. Each
  frame is now a run of its own, and the second runs at typical alone, beside
  the first (``doc/notes/cosim-reset.rst``). The longest run is one frame,
  about 29 minutes with the machine loaded.
- ``make signoff`` runs the two configurations side by side, because the
  cluster's checks are mostly single-threaded.

The clean-clone CI run of commit ee6b572 took 65 minutes on 8 cores (3882 s),
with 484 CPU-minutes of ngspice analysis: 333 in the test-mode bench, 109 in
the four frames and 35 in the offset samples. The test frames cost more than
before because they now run at reltol 1e-4 (``doc/notes/testmode-stops.rst``),
which gave back about half of what sharing the mismatch-free frame saved. The
longest run is one test-mode sample (7.7 minutes) or one frame (29.6 minutes),
so the run is bound by the total CPU, not by its longest simulation.

Why 30 minutes is out of reach here
-----------------------------------

At about 10 ms of device evaluation for each Newton iteration of the whole
circuit, the specification's rows need more work than 8 cores can do in 30
minutes (240 CPU-minutes). The four frames need about 27,000 time points
each, which is the floor set by 514 clock cycles (about 14 points each) and
128 code changes (about 55 points each) before any comparator moves, so about
100 CPU-minutes with the machine loaded. The 80 test-mode samples need one
test frame each of about 3,300 time points at reltol 1e-4, so about 250 to
330 CPU-minutes. Those two alone exceed 240 CPU-minutes, before the 40 offset
samples, the periphery benches and the flow. Three changes were made and
measured (above). A looser tolerance has already read a wrong code in this
project and stopped test frames, a digital clock stopped the frame, and a
smaller circuit in the frames would no longer be the whole circuit that the
specification asks for, so none of them is taken. The time stays in the
pending list as ``ci_time`` with its figure.

A mismatch-free frame in every sample
-------------------------------------

The shared mismatch-free frame (``build/testmode``, above) is gone. Benches
share no results, so every test-mode sample now simulates the mismatch-free
frame in its own run folder before its own frame, and reads nothing that
another run wrote. That makes 160 test frames in CI instead of 82, so the
mismatch-free frame was shortened and both frames lost an idle tail. Neither
change touches the circuit, reltol 1e-4 or the 1 us step cap.

Where the time points of a test frame go, counted on the frames below:

.. list-table::
   :header-rows: 1

   * - Part of the frame
     - Accepted time points
   * - reset, PXRST, the open cycle and CMPEN (first 3 us)
     - about 720
   * - each code below the first crossing (its code step and a quiet cycle)
     - about 145
   * - the fire, two bursts and two locks of the mismatch-free frame
     - about 1200
   * - each further clock edge that moves a controller output
     - 70 to 210

The start-up and the reads follow the controller's test-frame sequence, so
they stay. Two parts did not change a code and were cut:

- The mismatch-free frame starts one code below the mismatch-free code that
  the bench lists for its level and temperature, instead of four codes below
  the ideal code (77 at 0.40 V). At 0.40 V, slow, it now starts at 81 at 0 C
  (crossing at 82) and at 78 at 70 C (crossing at 79). A frame that fires at
  its start code runs again 4, 16 and 32 codes lower, so a listed code that no
  longer holds shows as a longer run and can't hide a crossing at or below
  the start code.
- Both frames stop 2.5 us after the last pixel locks instead of 3 us. The
  read port's last strobe falls two cycles after the last lock, and the old
  stop ran into the next code step. Up to the new stop the frame is the same
  simulation as before: the first 3725 of the 3730 time points of the 0 C
  sample below are those of the old frame.

The sample's own frame still starts four codes below the lowest mismatch-free
code, because those codes are its margin for mismatch. Its start, and with it
each sample's step history, is therefore unchanged.

Measured on the extracted cluster at slow, 1.08 V, one sample at each
temperature, with ``signoff sim signoff/taplog.toml testmode --corner slow
--samples 2 --at temp=0`` (and ``temp=70``). ``signoff sim`` refuses
``--samples 1``. Before is commit f619207, whose first sample of a
temperature simulated the shared frame (seed 1 at 0 C, seed 2 at 70 C). The
other sample of those two runs started after the bench had been edited, so it
is left out. After is commit e85bc52, with ``--at temp=0,70``. The analysis
times come from a machine that ran other simulations beside these, so compare
the time points.

.. list-table::
   :header-rows: 1

   * - Frame
     - Before: points, analysis time
     - After: points, analysis time
     - Codes, before and after
   * - 0 C, mismatch-free
     - 2842, 120 s (shared)
     - 2121, 93 s
     - 82 82 82 82
   * - 0 C, seed 1
     - 3839, 165 s
     - 3730, 149 s
     - 82 82 83 82
   * - 70 C, mismatch-free
     - 2347, 94 s (shared)
     - 2075, 94 s
     - 79 79 79 79
   * - 70 C, seed 2
     - 4351, 194 s
     - 4261, 185 s
     - 78 79 80 79

Codes are those of pixels (0,0), (1,0), (0,1) and (1,1), and both samples
read a code error of 1 LSB before and after. A sample now costs about 5900
points at 0 C and 6300 at 70 C, about 1.5 times what its own frame cost
while the mismatch-free frame was shared. Over the 80 CI samples that adds
about 1.7 CPU-minutes a sample, so the test-mode bench's 291 CPU-minutes of
the run of 5ae4355 become about 420, an estimate that no CI run has checked.

The same two seeds were also run by hand on commit e85bc52, one seed alone
as ``doc/tester.rst`` describes, and gave the same time points and codes as
``signoff sim``. With ``TAPLOG_TEST_MAX_STEP_NS=10`` (reltol 1e-4 and a
10 ns cap, the reference) they read the same codes as at 1 us:

.. list-table::
   :header-rows: 1

   * - Sample, 10 ns cap
     - Mismatch-free: points, analysis time, codes
     - Own frame: points, analysis time, codes
   * - 0 C, seed 1
     - 2948, 117 s, 82 82 82 82
     - 5386, 209 s, 82 82 83 82
   * - 70 C, seed 2
     - 2907, 118 s, 79 79 79 79
     - 6315, 250 s, 78 79 80 79

A reference sample therefore costs about 1.4 to 1.5 times the time points of
a sign-off sample. Of the samples that stopped in the CI run of 5ae4355 (0 C
seeds 5, 12, 14, 21, 27 and 39, 70 C seeds 28 and 40), only 0 C seed 5 was
run on this commit, by hand at 1 us. Its mismatch-free frame read 82 on every
pixel, and its own frame stopped at 17.14 us with "timestep too small" at a
bench diode, so the sample failed with both logs in its run folder. A
sample's own frame is the same simulation as before up to its last lock, so
the other stops are expected to stay. None of the eight has been run with the
10 ns cap.
