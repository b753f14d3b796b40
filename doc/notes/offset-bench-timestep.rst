Offset bench stopping on the diode
==================================

Eight of the first 40 slow offset samples stopped with "timestep too small" on
a bench photodiode at the moment a pixel fired, with gear integration at
reltol 1e-4.

A first fix, abstol 1e-13 and vntol 1e-5, ran that sample through but made the
operating point fail in two other samples. The stop was the lock latch flipping
under a long step (see the note on the lock latch), so the runs keep the kit's
default tolerances with gear at reltol 1e-4 and a 20 ns maximum step. The bench
photodiode was also given 100 ohm of series resistance.
