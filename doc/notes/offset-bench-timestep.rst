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

The bench read the ramp at the fire by printing the fire's time with ``$&`` and
measuring at that time. Printed to seven digits, the time could land past the
last time point when the run stopped at the fire, and the sample gave no
figure. The ramp is now read with a ``when`` measure at the fire itself.

With every net of the cluster carrying its estimated load, all 40 slow samples
ran on the schematic (1.82 mV sigma, ``signoff sim signoff/taplog.toml offset
--corner slow``), where one had stopped before.
