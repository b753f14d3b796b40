Lock latch flipping under a long time step
==========================================

In four of 40 slow offset samples a pixel's lock latch set itself at the moment
its comparator began to fire, with no acknowledge, and the pixel shorted its
own diode. The same sample run with a 20 ns maximum step fired cleanly and read
0.07 mV. With a 100 ns maximum step, gear integration lets Newton land on the
latch's other state during the comparator's edge, because the minimum-size
latch nodes hold well under a femtofarad.

Fix: every bench that simulates the pixel logic caps the time step at 20 ns.
