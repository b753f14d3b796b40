Near-threshold bench
====================

A test frame holds the ramp code while any request is pending, so a pixel
whose net overdrive at its crossing code is a fraction of a millivolt sits at
that overdrive for as long as its row-mates take to be read. A comparator that
crawls there, or parks its second stage at the output inverter's switching
level, drives the fire latch from mid-supply for microseconds. That was the
state of every test-mode sample that stopped in ngspice
(``doc/notes/testmode-stops.rst``). The bench ``nearthreshold``
(``taplog/nearthreshold.py``) measures that state on the extracted cluster at
every corner.

What it runs
------------

Each run repeats a short test frame on the cluster, with its bias block, the
ramp reference, the request pull-ups and the rest of the array on RAMP, every
node forced to 0.40 V through the tester bus and a 1 kOhm source. A period is
13 us long:

.. list-table::
   :header-rows: 1

   * - Time in the period
     - What happens
   * - 0 to 0.5 us
     - PXRST clears the fire and lock latches, the ramp is parked 50 mV low
   * - 0.5 us
     - the ramp moves to 0.3 mV under the forced node
   * - 1 us
     - CMPEN rises
   * - 3 us
     - the ramp steps to the period's level over the node
   * - 3 to 12.98 us
     - the window in which the pixel's decision is watched

The first run holds the ramp parked for one period and finds the forced node
under each pixel. The second steps through 0 to 1 mV in 0.1 mV steps and then
4 mV. The bench then halves the gap between the highest level at which no
pixel requested and the lowest at which every pixel did, five times, each a run
of one period. Every period checks that the node before the step lies within
20 uV of the one found, and the overdrive of each pixel is taken from its own
node and the ramp as simulated.

The rest of the array stays enabled through the run. When it was enabled with
CMPEN in each period, its 124 tails settled for tens of microseconds after each
enable, and their pull through the input pairs' gates walked the ramp 0.3 mV
up within one window behind the 2 kOhm buffer impedance. Every level then fired
every pixel.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``outb_dwell_ns``
     - longest time the output inverter's output spends between 20% and 80%
       of VDDPIX, from CMPEN to the end of the window, over every level and
       pixel
   * - ``rest_margin_mv``
     - second-stage level at which the output inverter starts to switch
       (``outb`` through 80% of VDDPIX) in the fire with the least overdrive,
       less the highest second-stage level at the end of a window without a
       request
   * - ``threshold_mv``
     - least overdrive that gave a request
   * - ``slowest_request_us``
     - longest time from the step to a request

The bench also prints each pixel's request time or resting level at each
level.

Limits
------

The fire latch takes its set from ``outb`` through the output buffer, and the
request line must fall within 100 ns (row ``request_fall``). The output
inverter's output must therefore pass from 80% to 20% of VDDPIX within half of
that, 50 ns (row ``near_threshold_dwell``). A slower edge makes the fire
latch's set time, and with it the read, depend on how long the input sits at
a fraction of a millivolt.

The second stage must rest clear of the output inverter's switching level by
more than that level's spread, because the bench has no mismatch. The output
inverter's NMOS is 0.15 um by 0.13 um, whose threshold sigma is 28 mV from the
kit's 3.9 mV um, and its PMOS 0.15 um by 0.5 um, 8 mV. The switching level
then has a sigma of about 15 mV, and the regeneration that sets the highest
resting level has one of its own. 100 mV is about five sigma of the two
together (row ``near_threshold_rest``).

A pixel that rests without a request is read at a later code, which the
test-mode and frame rows judge. A pixel that decides after microseconds is
read at its own code in a test frame, because the code is held.

Step cap
--------

The bench runs at the sign-off reltol of 1e-4 with a 20 ns maximum step.
Setting ``TAPLOG_NEAR_MAX_STEP`` (in seconds) runs the same bench with
another cap, for the comparison below. CI never sets it.

The comparator before the near-threshold fix
--------------------------------------------

``signoff sim signoff/taplog.toml nearthreshold --corner C`` on commit
c038f2c, extracted cluster, with the comparator whose boost engaged once the
output inverter had begun to switch:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``outb_dwell_ns``
     - ``rest_margin_mv``
     - Highest rest, switching level (V)
     - ``threshold_mv``
     - ``slowest_request_us``
   * - tt
     - 53.6
     - 19.0
     - 0.481, 0.500
     - 0.385
     - 7.55
   * - slow
     - 617
     - -0.5
     - 0.520, 0.520
     - 0.340
     - 6.80
   * - fast
     - 43.8
     - 113.7
     - 0.335, 0.449
     - 0.475
     - 9.36

At slow the bisection landed in the band where the second stage parks: at
0.3366 mV over the node it rested at 0.520 V with ``outb`` in mid-supply for
the last 617 ns of the window, and at 0.3398 mV the request came after
6.8 us. At fast the crawl near the threshold is slower than the window, so
the highest level reached within 10 us stays low. An earlier form of the
bench, which stepped 0.05 mV a period with no bisection, stopped in ngspice
with a 100 ns maximum step ("timestep too small") at 109.3 us,
2.3 us after the step to 0.4 mV, in the crawl: the mechanism of the test-mode
stops. The analysis time was 244 s at slow, 246 s at tt and 293 s at fast.

The comparator with the boost trigger
-------------------------------------

``signoff sim signoff/taplog.toml nearthreshold --corner C`` on commit
b00c384, extracted cluster, with the trigger stage that opens the boost under
the output inverter (``doc/notes/comparator-near-threshold.rst``):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``outb_dwell_ns``
     - ``rest_margin_mv``
     - Highest rest, switching level (V)
     - ``threshold_mv``
     - ``slowest_request_us``
   * - tt
     - 21.3
     - 200.5
     - 0.350, 0.550
     - 0.335
     - 7.34
   * - slow
     - 16.8
     - 118.0
     - 0.436, 0.554
     - 0.312
     - 8.20
   * - fast
     - 46.8
     - 315.5
     - 0.220, 0.535
     - 0.359
     - 7.78

Both rows are met at every corner. The thin margins are the rest at slow,
where the trigger must stay above the level that o2 reaches while the ramp
line settles after CMPEN, and the dwell at fast, where the output inverter
is driven only by the boost's current. The analysis time was 262 s at tt,
223 s at slow and 242 s at fast.

Step cap against a 10 ns reference
----------------------------------

The same bench at slow with ``TAPLOG_NEAR_MAX_STEP`` unset (20 ns) and with
``TAPLOG_NEAR_MAX_STEP=10e-9`` (commit a18a4d7, whose circuit is that of
b00c384):

.. list-table::
   :header-rows: 1

   * - Figure
     - 20 ns
     - 10 ns
   * - ``outb_dwell_ns``
     - 16.78
     - 16.95
   * - ``rest_margin_mv``
     - 118.03
     - 118.02
   * - ``threshold_mv``
     - 0.3116
     - 0.3116
   * - ``slowest_request_us``
     - 8.20
     - 8.22

The 20 ns cap moves no figure by more than 1%, so the bench keeps it. The
two runs took 223 s and 530 s of analysis, both on a shared machine, so that
ratio is only rough.
