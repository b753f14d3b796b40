Periphery at the crossings
==========================

The sign-off corners tie process, supply, temperature and passives together
(slow is ss, 1.08 V, 0 C with worst-case passives, fast is ff, 1.32 V, 70 C
with best-case passives). The bias reference, the ramp DAC and the request
pull-ups are also run at four crossings that those corners never reach:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDD and VDDPIX
     - Temperature
     - res, cap, hbt
   * - ``ss_high_supply``
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ``ff_low_supply``
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ``ss_best_passives``
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ``ff_worst_passives``
     - ff
     - 1.32 V
     - 70 C
     - wcs

Running them
------------

The crossings are corners of ``tests/cases/periphery-crossings.toml``, which
includes the sign-off configuration and adds nothing else. Run the ``bias``,
``dac`` and ``aer`` benches at all four with:

.. code-block:: sh

   make crossings-periphery

signoff prints each figure and judges it against the rows of
``signoff/taplog.toml``. The target is not part of CI and takes about
10 minutes on two cores.

Results
-------

Every figure below is from the schematic. The bias and request rows come from
the run of ``make crossings-periphery`` with the cells as committed (the
comparator with the boost on its second stage,
``doc/notes/decision-delay-fast.rst``). The ramp rows come from a later run of
the ``dac`` bench alone on commit 97379dd:

.. code-block:: sh

   signoff sim tests/cases/periphery-crossings.toml dac -j 1 --out build/crossings_periphery \
     --corner ss_high_supply,ff_low_supply,ss_best_passives,ff_worst_passives

Before that commit the bench stopped in ngspice at ``ss_high_supply``, at
75.00 us on a code edge, because its periodic code sources lost the
breakpoint at the end of some edges (``doc/notes/dac-bench-timestep.rst``).
The code bits are now PWL sources, and the bench runs through at every
crossing.

.. list-table::
   :header-rows: 1
   :widths: 28 12 15 15 15 15

   * - Figure
     - Limit
     - ss_high_supply
     - ff_low_supply
     - ss_best_passives
     - ff_worst_passives
   * - bias start-up, 1 us ramp (us)
     - 20
     - 7.22
     - 8.41
     - 7.56
     - 8.80
   * - bias amplifier phase margin (deg)
     - 60
     - 73.7
     - 68.6
     - 72.2
     - 69.4
   * - bias amplifier loop gain (dB)
     -
     - 52.8
     - 48.0
     - 48.8
     - 50.7
   * - IREF times 300 kOhm, 0 C to 70 C and 1.08 V to 1.32 V (V)
     - 0.594 to 0.600
     - 0.5962 to 0.5970
     - 0.5965 to 0.5987
     - 0.5985 to 0.5993
     - 0.5947 to 0.5961
   * - IREF times R, 10% supply step (%)
     - 0.36
     - 0.044
     - 0.033
     - 0.038
     - 0.038
   * - IBPIX (nA)
     -
     - 101.3
     - 93.4
     - 123.4
     - 76.2
   * - ramp settling (LSB)
     - 0.5
     - 0.041
     - 0.041
     - 0.131
     - 0.248
   * - ramp buffer phase margin (deg)
     - 60
     - 70.2
     - 63.2
     - 63.2
     - 69.0
   * - ramp top (V)
     - 0.594 to 0.600
     - 0.59804
     - 0.59801
     - 0.59976
     - 0.59759
   * - ramp bottom (V)
     - 0.040 to 0.060
     - 0.05008
     - 0.05001
     - 0.05016
     - 0.05083
   * - ramp top, 10% supply step (LSB)
     - 0.5
     - 0.028
     - 0.148
     - 0.040
     - 0.249
   * - ramp excursion at CMPEN (mV)
     - 40
     - 9.67
     - 4.87
     - 9.03
     - 5.41
   * - request fall at the receiver (ns)
     - 100
     - 5.7
     - 5.9
     - 10.4
     - 4.2
   * - request rise at the receiver (ns)
     - 300
     - 68.2
     - 82.9
     - 103.9
     - 63.4
   * - request line idle level (V)
     -
     - 1.320
     - 1.076
     - 1.080
     - 1.316

Every row is met at every crossing. The first run at ``ss_best_passives``
missed the bias supply row (0.380%), because the bias amplifier's input pair
ran out of drain headroom at 1.08 V. The forcing PMOS was widened, and
``doc/notes/bias-amplifier-headroom.rst`` has the figures before and after.
That change then stalled the bias bench's supply sweep at ``ss_high_supply``,
which ``doc/notes/bias-bench-sweep-stall.rst`` describes.

The ramp top at ``ss_best_passives`` (0.59976 V) lies 0.24 mV under its upper
limit. The bias block's own figure there is 0.5993 V at most, so the two
blocks' errors can add to within 1 mV of 0.600 V.

CPU time
--------

CPU seconds of each run, as ngspice reports it at the end of the log:

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_high_supply
     - ff_low_supply
     - ss_best_passives
     - ff_worst_passives
   * - bias
     - 25.8
     - 19.1
     - 17.4
     - 23.8
   * - dac
     - 192
     - 199
     - 173
     - 200
   * - aer
     - 3.8
     - 5.0
     - 4.8
     - 5.0
