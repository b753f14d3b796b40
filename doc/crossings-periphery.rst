Periphery at the crossings
==========================

The sign-off corners tie process, supply, temperature and passives together
(slow is ss, 1.08 V, 0 C with worst-case passives, fast is ff, 1.32 V, 70 C
with best-case passives). The bias reference, the ramp DAC and the request
pull-ups are also run at the crossings that those corners never reach: every
other combination of tt, ss and ff devices, 1.08 V and 1.32 V, and 0 C and
70 C, and the two sign-off extremes with their passives swapped.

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
   * - ``ss_low_supply_hot``
     - ss
     - 1.08 V
     - 70 C
     - wcs
   * - ``ss_high_supply_hot``
     - ss
     - 1.32 V
     - 70 C
     - wcs
   * - ``ff_low_supply_cold``
     - ff
     - 1.08 V
     - 0 C
     - bcs
   * - ``ff_high_supply_cold``
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - ``tt_low_supply_cold``
     - tt
     - 1.08 V
     - 0 C
     - typical
   * - ``tt_low_supply_hot``
     - tt
     - 1.08 V
     - 70 C
     - typical
   * - ``tt_high_supply_cold``
     - tt
     - 1.32 V
     - 0 C
     - typical
   * - ``tt_high_supply_hot``
     - tt
     - 1.32 V
     - 70 C
     - typical

Running them
------------

The crossings are corners of ``tests/cases/periphery-crossings.toml``, which
includes the sign-off configuration. Run the ``bias``, ``dac`` and ``aer``
benches at all of them with:

.. code-block:: sh

   make crossings-periphery

signoff prints each figure and judges it against the rows of
``signoff/taplog.toml``. The target is not part of CI and takes about
35 minutes on two cores. The rows held at ss, 1.08 V, 70 C
(``request_release_hot`` and ``request_rise_hot``) also rerun the aer bench at
70 C at every crossing.

Results
-------

The bias and ramp figures below come from one run of ``make
crossings-periphery`` on commit 9127abc. The request-line figures come from a
run of the aer bench alone at the same crossings on commit 1b71bd0, whose
one-pixel lines also carry the cluster's own wire:

.. code-block:: sh

   signoff sim tests/cases/periphery-crossings.toml aer -j 4 --out build/crossings_periphery_aer \
     --corner ss_high_supply,ff_low_supply,ss_best_passives,ff_worst_passives,ss_low_supply_hot,\
   ss_high_supply_hot,ff_low_supply_cold,ff_high_supply_cold,tt_low_supply_cold,tt_low_supply_hot,\
   tt_high_supply_cold,tt_high_supply_hot

The cluster in the aer bench's burst is the C-only extraction of the layout,
and the bias block, ramp DAC and request pull-ups are schematics. The request
lines and the ramp net are loaded with the wire of 128 drawn pixels
(``doc/notes/request-line-load.rst``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ``ss_high_supply``
     - ``ff_low_supply``
     - ``ss_best_passives``
     - ``ff_worst_passives``
     - ``ss_low_supply_hot``
     - ``ss_high_supply_hot``
   * - bias start-up, 1 us ramp (us)
     - 20
     - 7.22
     - 8.41
     - 7.56
     - 8.80
     - 9.58
     - 9.22
   * - bias amplifier phase margin (deg)
     - 60
     - 73.7
     - 68.6
     - 72.2
     - 69.4
     - 73.3
     - 73.1
   * - bias amplifier loop gain (dB)
     - 
     - 52.8
     - 48.0
     - 48.8
     - 50.7
     - 48.9
     - 51.1
   * - IREF times 300 kOhm, 0 C to 70 C and 1.08 V to 1.32 V (V)
     - 0.594 to 0.600
     - 0.5962 to 0.5970
     - 0.5965 to 0.5987
     - 0.5985 to 0.5993
     - 0.5947 to 0.5961
     - 0.5959 to 0.5970
     - 0.5963 to 0.5970
   * - IREF times R, 10% supply step (%)
     - 0.36
     - 0.044
     - 0.033
     - 0.038
     - 0.038
     - 0.039
     - 0.039
   * - IBPIX (nA)
     - 
     - 101.3
     - 93.4
     - 123.4
     - 76.2
     - 80.3
     - 80.3
   * - ramp settling (LSB)
     - 0.5
     - 0.302
     - 0.289
     - 0.309
     - 0.342
     - 0.205
     - 0.226
   * - ramp buffer phase margin (deg)
     - 60
     - 74.0
     - 67.4
     - 68.7
     - 71.7
     - 72.8
     - 72.8
   * - ramp top (V)
     - 0.594 to 0.600
     - 0.598042
     - 0.598006
     - 0.599752
     - 0.597587
     - 0.597129
     - 0.597296
   * - ramp bottom (V)
     - 0.040 to 0.060
     - 0.05008
     - 0.05002
     - 0.05016
     - 0.05083
     - 0.05038
     - 0.05011
   * - ramp top, 10% supply step (LSB)
     - 0.5
     - 0.028
     - 0.148
     - 0.040
     - 0.249
     - 0.053
     - 0.049
   * - ramp excursion at CMPEN (mV)
     - 40
     - 12.62
     - 7.04
     - 12.05
     - 7.51
     - 13.71
     - 13.62
   * - request fall at the receiver (ns)
     - 100
     - 33.2
     - 35.2
     - 60.1
     - 24.6
     - 57.4
     - 34.9
   * - request rise at the receiver (ns)
     - 300
     - 104.3
     - 129.2
     - 156.4
     - 98.6
     - 177.9
     - 123.0
   * - burst lines high after ACK_COL (ns)
     - 490
     - 106.1
     - 130.4
     - 159.5
     - 99.5
     - 180.9
     - 124.8
   * - request line low level under one pixel (V)
     - 
     - 0.067
     - 0.058
     - 0.059
     - 0.070
     - 0.055
     - 0.065
   * - request line idle level (V)
     - 
     - 1.320
     - 1.079
     - 1.080
     - 1.319
     - 1.080
     - 1.320


.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ``ff_low_supply_cold``
     - ``ff_high_supply_cold``
     - ``tt_low_supply_cold``
     - ``tt_low_supply_hot``
     - ``tt_high_supply_cold``
     - ``tt_high_supply_hot``
   * - bias start-up, 1 us ramp (us)
     - 20
     - 6.29
     - 6.09
     - 7.02
     - 8.84
     - 6.48
     - 8.70
   * - bias amplifier phase margin (deg)
     - 60
     - 67.5
     - 67.2
     - 70.7
     - 70.9
     - 70.5
     - 70.7
   * - bias amplifier loop gain (dB)
     - 
     - 49.5
     - 52.0
     - 49.9
     - 48.6
     - 52.5
     - 50.8
   * - IREF times 300 kOhm, 0 C to 70 C and 1.08 V to 1.32 V (V)
     - 0.594 to 0.600
     - 0.5965 to 0.5987
     - 0.5968 to 0.5987
     - 0.5975 to 0.5984
     - 0.5975 to 0.5983
     - 0.5977 to 0.5984
     - 0.5977 to 0.5984
   * - IREF times R, 10% supply step (%)
     - 0.36
     - 0.017
     - 0.017
     - 0.019
     - 0.028
     - 0.019
     - 0.028
   * - IBPIX (nA)
     - 
     - 117.5
     - 117.3
     - 108.5
     - 86.1
     - 108.4
     - 86.1
   * - ramp settling (LSB)
     - 0.5
     - 0.340
     - 0.379
     - 0.287
     - 0.241
     - 0.310
     - 0.268
   * - ramp buffer phase margin (deg)
     - 60
     - 68.2
     - 67.8
     - 70.8
     - 69.6
     - 70.6
     - 69.4
   * - ramp top (V)
     - 0.594 to 0.600
     - 0.599362
     - 0.600002
     - 0.598584
     - 0.597555
     - 0.598823
     - 0.597991
   * - ramp bottom (V)
     - 0.040 to 0.060
     - 0.05009
     - 0.05035
     - 0.05012
     - 0.05014
     - 0.05008
     - 0.05008
   * - ramp top, 10% supply step (LSB)
     - 0.5
     - 0.089
     - 0.132
     - 0.045
     - 0.078
     - 0.055
     - 0.092
   * - ramp excursion at CMPEN (mV)
     - 40
     - 12.60
     - 12.59
     - 12.68
     - 13.09
     - 12.77
     - 13.02
   * - request fall at the receiver (ns)
     - 100
     - 34.4
     - 22.9
     - 44.2
     - 43.9
     - 27.1
     - 28.8
   * - request rise at the receiver (ns)
     - 300
     - 113.3
     - 85.1
     - 132.3
     - 150.9
     - 94.4
     - 110.1
   * - burst lines high after ACK_COL (ns)
     - 490
     - 114.7
     - 86.0
     - 134.3
     - 152.8
     - 95.7
     - 111.3
   * - request line low level under one pixel (V)
     - 
     - 0.059
     - 0.071
     - 0.058
     - 0.055
     - 0.068
     - 0.066
   * - request line idle level (V)
     - 
     - 1.080
     - 1.320
     - 1.080
     - 1.080
     - 1.320
     - 1.320


Every row is met at every crossing except the ramp top at
``ff_high_supply_cold``, 0.600002 V against 0.600 V. On the earlier ramp net
estimate (0.4 pF of wire) the same crossing gave 0.600000 V, so the ramp top
sits at its upper limit there with either load. It stands in the pending list.

The burst's lines are back high through their receivers at most 181 ns after
ACK_COL, at ss, 1.08 V, 70 C, against the 490 ns of row ``request_release``
(the controller samples them again 500 ns after the clock edge that raises
ACK_COL).

Before this run the request pull-ups were widened for the drawn line load
(``doc/notes/request-line-load.rst``). An earlier run missed the bias supply
row at ``ss_best_passives`` (0.380%), because the bias amplifier's input pair
ran out of drain headroom at 1.08 V. The forcing PMOS was widened, and
``doc/notes/bias-amplifier-headroom.rst`` has the figures before and after.
That change then stalled the bias bench's supply sweep at ``ss_high_supply``,
which ``doc/notes/bias-bench-sweep-stall.rst`` describes.

CPU time
--------

Elapsed seconds of each run, as ngspice prints them at the end of the log,
with two runs side by side:

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias
     - dac
     - aer
   * - ``ss_high_supply``
     - 20.0
     - 239
     - 70
   * - ``ff_low_supply``
     - 14.9
     - 222
     - 74
   * - ``ss_best_passives``
     - 11.3
     - 217
     - 65
   * - ``ff_worst_passives``
     - 12.9
     - 236
     - 71
   * - ``ss_low_supply_hot``
     - 13.5
     - 185
     - 68
   * - ``ss_high_supply_hot``
     - 20.1
     - 220
     - 67
   * - ``ff_low_supply_cold``
     - 13.4
     - 233
     - 64
   * - ``ff_high_supply_cold``
     - 19.2
     - 273
     - 73
   * - ``tt_low_supply_cold``
     - 13.1
     - 243
     - 71
   * - ``tt_low_supply_hot``
     - 11.5
     - 246
     - 73
   * - ``tt_high_supply_cold``
     - 17.7
     - 270
     - 63
   * - ``tt_high_supply_hot``
     - 17.3
     - 251
     - 54
