Comparator output parked at mid-supply
======================================

With the slow offset-bench ramp (0.5 mV a microsecond) the second-stage output
sat at the output inverter's threshold for microseconds, and with it every gate
after it. Some slow samples then ended with the lock latch set and the diode
shorted at the moment of the fire, and the run stopped on "timestep too small"
at a photodiode.

A keeper on the second-stage output (a second 40 nA copy of the load switched
in by the output inverter) made one failing sample fire cleanly, but over the
40 slow samples the failures rose from 4 to 9. Each stop came at the keeper's
snap in a pixel other than the one measured. The keeper was taken out again.

The offset bench now stops at the fire of the pixel that it measures, so later
fires of the other three pixels can't void the sample.
