Periphery at the sign-off corners
=================================

The bias reference, the ramp DAC and the request pull-ups are judged by three
benches of ``signoff/taplog.toml``: ``bias`` (start-up from 1 us and 1 ms
supply ramps, the reference amplifier's loop gain, IREF times R over
temperature and supply), ``dac`` (the buffer's loop gain on the 128-pixel load
in three comparator states, a full staircase with CMPEN at code 0, a supply
step) and ``aer`` (one pixel's request through a 128-pixel line to the
receiver, and a burst on the extracted cluster released by ACK_COL). You can
run them at one corner while you work:

.. code-block:: sh

   signoff sim signoff/taplog.toml bias aer dac --corner tt -j 2

Results
-------

The bias and ramp figures below come from one run of
``signoff sim signoff/taplog.toml bias aer dac --corner tt,slow,fast -j 2`` on
commit 9127abc, and the request-line figures from a run of the aer bench alone
on commit 1b71bd0, whose one-pixel lines also carry the cluster's own wire.
The bias block, ramp DAC and request pull-ups are schematics, and the burst's
cluster is the C-only extraction of the layout. The request lines and the ramp
net carry the wire of 128 drawn pixels (``doc/notes/request-line-load.rst``).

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
   * - VLIFT (V)
     - 
     - 0.1020
     - 0.1018
     - 0.1031
   * - ramp settling (LSB)
     - 0.5
     - 0.277
     - 0.291
     - 0.346
   * - ramp buffer phase margin (deg)
     - 60
     - 70.2
     - 73.9
     - 66.7
   * - ramp top (V)
     - 0.594 to 0.600
     - 0.598362
     - 0.597977
     - 0.599100
   * - ramp bottom (V)
     - 0.040 to 0.060
     - 0.05008
     - 0.05026
     - 0.05051
   * - ramp top, 10% supply step (LSB)
     - 0.5
     - 0.068
     - 0.029
     - 0.219
   * - ramp excursion at CMPEN (mV)
     - 40
     - 13.11
     - 12.69
     - 7.08
   * - request fall at the receiver (ns)
     - 100
     - 33.6
     - 60.1
     - 24.6
   * - request rise at the receiver (ns)
     - 300
     - 116.9
     - 156.4
     - 98.6
   * - burst lines high after ACK_COL (ns)
     - 490
     - 118.5
     - 159.5
     - 99.5
   * - request line low level under one pixel (V)
     - 
     - 0.061
     - 0.059
     - 0.070
   * - request line idle level (V)
     - 
     - 1.200
     - 1.080
     - 1.319

The same run also holds the request lines at ss, 1.08 V, 70 C, where the
pull-ups carry the least current: one pixel's request rises in 177.9 ns and
the burst's lines are high 181.0 ns after ACK_COL.

The start-up on the 1 ms ramp reads 0 because the current has settled before
the supply reaches 90%.

CPU time
--------

Elapsed seconds of each run, as ngspice prints them at the end of the log,
with two runs side by side:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
   * - bias
     - 10.5
     - 9.5
     - 11.2
   * - dac
     - 187
     - 164
     - 173
   * - aer
     - 60
     - 60
     - 53
