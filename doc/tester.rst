Tester procedure
================

Every pixel has a test T-switch between its diode node and the tester bus
TBUS. In a test frame the switch ties the node to the level that you force on
TBUS, and the ramp climbs from a start code that you set. Each pixel fires
when the ramp passes its node and is read with the code held at that moment.
You then compare each pixel's code with the window for that level. No light
source is needed.

Test frame
----------

A test frame is 512 cycles of the 1 MHz clock, like a normal frame. The
controller samples TEST_FRAME and the start code at the end of every frame,
and the next frame runs as a test frame while TEST_FRAME is high.

1. PXRST is asserted for one cycle. It clears every pixel's fire and lock
   latches and shorts every diode. TESTEN takes the value of TEST_ENABLE on
   the falling clock edge inside this cycle, so it changes only while the
   pixels are held cleared.
2. The next cycle is open. The diode short is released and the comparators
   are still off, so the test switch settles each node to TBUS before CMPEN
   kicks it.
3. CMPEN is asserted with the ramp at the start code. Each code is held for
   two cycles and for as long as any request is pending, and then the ramp
   steps up by one code.
4. A pixel whose comparator fires pulls its row and column request lines. The
   controller acknowledges it and puts out a read. The acknowledge locks the
   pixel, which opens its test switch and shorts its diode until the next
   frame.
5. After code 127 CMPEN falls, and no request is served after that.

Because the code does not move while a request waits, each pixel is read with
the first code at which the ramp was above its node.

Controls
--------

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Signal
     - Direction
     - Use in a test frame
   * - CLK
     - in
     - 1 MHz clock
   * - RST_N
     - in
     - Low resets the controller. Release it before the first frame.
   * - TEST_FRAME
     - in
     - Hold high. It must be high at the end of the frame before the test
       frame.
   * - TEST_ENABLE
     - in
     - Hold high to tie every diode node to TBUS through its test switch
       (TESTEN).
   * - SC[6:0]
     - in
     - Start code, held stable from the end of the frame before the test frame
   * - TBUS
     - analog
     - Forced level. The windows were simulated with a 100 ohm source, so
       your source impedance must not exceed 100 ohm.
   * - LSTB, LROW, LCOL, LC[6:0]
     - out
     - Read port. LSTB is high for each read, one read a cycle, with the
       pixel's row, column and code.

Levels and start codes
----------------------

Force three levels: 0.20 V low on the ramp, 0.40 V in its middle (the level
of the specification's test-mode row) and 0.55 V near its top. Set the start
code four codes below the mismatch-free code of the level and temperature.
The simulated runs start there as well.

.. list-table::
   :header-rows: 1

   * - TBUS (V)
     - Ideal code
     - Mismatch-free code, 0 C / 70 C
     - Start code, 0 C / 70 C
   * - 0.20
     - 35
     - 36 / 36
     - 32 / 32
   * - 0.40
     - 81
     - 82 / 79
     - 78 / 75
   * - 0.55
     - 115
     - 105 / 88
     - 101 / 84

Note that the code at 0.55 V lies far below the ideal code and moves with
temperature. Near the top of the ramp the dark diode conducts forward, and
its current flows through the test switch, whose gate overdrive is small at
that level. The node then sits near 0.50 V at 0 C and near 0.43 V at 70 C.
The code at 0.55 V therefore tests the switch and its drop as well as the
comparator. At 0.40 V and 70 C the same current drops about 15 mV across the
switch, which accounts for most of the fall from 82 to 79.

Windows
-------

A pixel passes when its code lies within its window. The window of each pixel
at each level is the lowest to the highest code over 40 mismatch runs of the
extracted cluster at slow (1.08 V) at 0 C and 70 C, from ``make tester``.

These 40-run spreads have not been run yet at any of the three levels. The
table below comes from 2 runs at each level and temperature, made with
``make tester`` on commit a67971b, whose circuits, controller and test-mode
bench are this release's. It checks the procedure and gives the mismatch-free
codes, but it gives no window. At 0.40 V, the specification's row holds every
pixel within 5 LSB of its mismatch-free code over 40 runs at slow at 0 C and
70 C. The clean-clone CI run of commit 5ae4355 read at most 3 LSB in the 72 of
80 runs that completed, and 8 runs stopped in ngspice. No window is given for 0.20 V or 0.55 V until the 40-run spreads
exist. Both runs at 0.55 V and 0 C stopped in ngspice at a pixel's fire
(``doc/notes/tester-level-stops.rst``).

.. include:: tester-table.rst

Failing pixels
--------------

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Failure
     - What you see
   * - Not read
     - No read with the pixel's address before CMPEN falls.
   * - Read twice
     - Two reads with the pixel's address in one frame. The acknowledge did
       not lock it.
   * - Read at the start code
     - Its code equals the start code. The comparator fired as CMPEN rose, so
       the crossing lies at or below the start code and is unknown.
   * - Outside the window
     - A code below the lowest or above the highest code of its window.

Simulating the procedure
------------------------

``make tester`` runs the test-mode bench of ``signoff/taplog.toml`` once for
each level, at slow with 40 samples at 0 C and 70 C and two simulations at a
time, and then writes ``doc/tester-table.rst`` with
``python3 -m taplog.tester``. The level reaches the bench through the
environment variable ``TAPLOG_TEST_LEVEL``. ``TESTER_LEVELS`` and
``TESTER_SAMPLES`` choose the levels and the sample count.

.. code-block:: sh

   make tester
   make tester TESTER_SAMPLES=2

Each sample simulates two test frames of the whole circuit in its own run
folder and reads nothing that another run wrote. The mismatch-free frame comes
first, with the header's mismatch sections swapped for the plain ones. It
starts one code below the mismatch-free code that the bench lists for the
level and temperature (the table of levels above), or four codes below the
ideal code where none is listed. While any pixel fires at its start code, it
is run again 4, 16 and 32 codes lower, so a listed code that no longer holds
costs time and can't hide a crossing at or below the start code. The sample's
own frame then starts four codes below the lowest mismatch-free code, and a
pixel that fires at that start code fails the sample. Each frame stops 2.5 us
after the last pixel locks, once the read port has put out the last burst. A
frame that stops in ngspice fails the sample, and its log stays in the frame's
folder (``nominal`` or ``sample``).

At 0.40 V the mismatch-free frame adds about 1.7 minutes of ngspice analysis
to each sample (``doc/notes/frame-cpu.rst``). In the 2-sample run a sample's
own frame took 2.7 to 4.0 minutes where it ran to the end, so the 240 samples
of a full run take about 20 CPU-hours, or about 10 hours at two simulations at
a time. The target exits non-zero when any run failed, after it has written
the table.

Reference runs
--------------

The bench takes the maximum time step of both frames from the environment
variable ``TAPLOG_TEST_MAX_STEP_NS``, in nanoseconds. Unset, it is 20, the
setting of every sign-off run, and a value above 20 fails the
sample. A reference run keeps the header's reltol of 1e-4 and caps the step
at 10 ns, and its log says so:

.. code-block:: sh

   TAPLOG_TEST_MAX_STEP_NS=10 signoff sim signoff/taplog.toml testmode \
     --corner slow --samples 40 --at temp=0 --out build/testmode-reference-0

Compare each sample's codes with those of the same seed in a run without the
variable. A reference sample takes about 1.4 times the time points of a
sign-off sample.

``signoff sim --samples N`` runs seeds 1 to N and refuses N = 1, and
``--seed S`` draws another set of seeds (S times 10000 plus 1 to N). To run
one seed k alone, run the bench by hand from the project's root on the header
and netlist of any sample of a ``signoff sim`` run at that corner and
temperature, with the seed set to k. The frames need the kit's OSDI models
from a ``.spiceinit``:

.. code-block:: sh

   from=build/signoff/taplog/spec/testmode/slow_temp_0.0_sample_1
   run=$PWD/build/testmode-seed-5
   mkdir -p $run
   sed 's/seed=[0-9]*/seed=5/' $from/header.spice > $run/header.spice
   cp $from/cells.spice $run/
   python3 -c "from taplog.corners import write_spiceinit; write_spiceinit('$run')"
   HOME=$run SIGNOFF_DIR=$run SIGNOFF_HEADER=$run/header.spice \
     SIGNOFF_NETLIST=$run/cells.spice SIGNOFF_CORNER=slow SIGNOFF_VDD=1.08 \
     SIGNOFF_TEMP=0 SIGNOFF_SEED=5 python3 -m taplog.testmode

Set ``TAPLOG_TEST_MAX_STEP_NS=10`` as well for the seed's reference run.
