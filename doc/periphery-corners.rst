Periphery at the sign-off corners
=================================

The bias reference, the ramp DAC and the request pull-ups are judged by three
benches of ``signoff/taplog.toml``: ``bias`` (start-up from 1 us and 1 ms
supply ramps, the reference amplifier's loop gain, IREF times R over
temperature and supply), ``dac`` (the buffer's loop gain on the 128-pixel load
in three comparator states, a full staircase with CMPEN at code 0, a supply
step) and ``aer`` (one pixel's request through a 128-pixel line to the
receiver). You can run them at one corner while you work:

.. code-block:: sh

   signoff sim signoff/taplog.toml bias aer dac --corner tt -j 2

Results
-------

Every figure below is from the schematic, in one run of
``signoff sim signoff/taplog.toml bias aer dac --corner tt,slow,fast -j 2``
with the cells as committed.

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - bias start-up, 1 us ramp (us)
     - 20
     - 7.58
     - 8.36
     - 8.35
   * - bias start-up, 1 ms ramp (us)
     - 20
     - 0
     - 0
     - 0
   * - bias amplifier phase margin (deg)
     - 60
     - 70.5
     - 73.9
     - 68.4
   * - bias amplifier loop gain (dB)
     -
     - 50.8
     - 50.2
     - 49.9
   * - IREF times 300 kOhm, 0 C to 70 C and 1.08 V to 1.32 V (V)
     - 0.594 to 0.600
     - 0.5976 to 0.5983
     - 0.5959 to 0.5967
     - 0.5968 to 0.5987
   * - IREF times R, 10% supply step (%)
     - 0.36
     - 0.019
     - 0.044
     - 0.033
   * - IREF (uA)
     -
     - 1.993
     - 1.815
     - 2.194
   * - IBPIX (nA)
     -
     - 99.7
     - 101.2
     - 93.3
   * - ramp settling (LSB)
     - 0.5
     - 0.055
     - 0.042
     - 0.214
   * - ramp buffer phase margin (deg)
     - 60
     - 66.7
     - 71.2
     - 63.4
   * - ramp top (V)
     - 0.594 to 0.600
     - 0.59837
     - 0.59799
     - 0.59910
   * - ramp bottom (V)
     - 0.040 to 0.060
     - 0.04988
     - 0.05002
     - 0.05036
   * - ramp top, 10% supply step (LSB)
     - 0.5
     - 0.068
     - 0.029
     - 0.219
   * - ramp excursion at CMPEN (mV)
     - 40
     - 1.35
     - 1.45
     - 0.74
   * - VLIFT (V)
     -
     - 0.1020
     - 0.1018
     - 0.1031
   * - request fall at the receiver (ns)
     - 100
     - 5.8
     - 10.4
     - 4.2
   * - request rise at the receiver (ns)
     - 300
     - 75.2
     - 103.9
     - 63.4

The start-up on the 1 ms ramp reads 0 because the current has settled before
the supply reaches 90%.

CPU time
--------

CPU seconds of each run, as ngspice reports it at the end of the log, with
two runs side by side on a shared machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
   * - bias
     - 18.1
     - 16.8
     - 17.7
   * - dac
     - 314
     - 288
     - 283
   * - aer
     - 3.0
     - 3.3
     - 2.9

The ``dac`` bench takes about five times the minute of the plan, because its
staircase now runs at reltol 1e-4 (``doc/notes/dac-bench-timestep.rst``).
