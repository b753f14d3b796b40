CMPEN kick on the diode node
============================

When CMPEN rises, the comparator tail goes from its trickle to its full
current and its common source rises by n Vt ln(40), 130 to 160 mV. That step
couples through the PD-side input device and lifts the open diode node by about
20 mV (4.6 LSB) at every corner. The node recovers with its own time constant,
11 to 16 us at 100 pA. At typical and slow the 100 pA pixel fires 38 to 56 us
later and reads the same code as a pixel forced to its ideal node. At fast it
fires about 6 us after CMPEN, still 14.5 mV high, and read 3 codes later than
the forced pixel.

First attempt: the input pair went from 8u/1u to 3u/1u, which cut the kick to
11.8 mV. The 100 pA pixel at fast still reads about 2 codes past the forced
pixel, because the kick has not decayed and the node also sits 2.6 mV high from
the T-switch leakage at 70 C. The row stays pending with that figure.
