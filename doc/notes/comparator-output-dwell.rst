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

The stops did not end there. Test-mode frames at slow, 0 C stopped the same way
in four of the first eight samples, each at a pixel's fire. The same frame ran
through with the boosting transistor taken out, and failed again with the boost
switch moved to the supply side of its current source or with trapezoidal
integration. The boost was a second tail copy switched in by the output
inverter, and its floating node dumped into the tail at the switch.

A small NMOS boost on the first-stage node, with the second-stage output as its
gate, ran that frame through and kept the 40 slow offset samples clean
(2.9 mV sigma), but every comparator then fired as CMPEN rose: the second-stage
output rises before the first-stage node does, and the boost latches that
state. It was taken out again, and the switched tail copy stays. The test-mode
samples that stop on the boost's switch are listed in the pending list until a
boost is found that neither stalls the simulator nor fires at enable.

The stops were not the boost's fault alone. The comparator had no estimated
wire load on any node and the pixel none on 13 of its nodes, so the switched
tail copy's floating node and the latch's series nodes held well under a
femtofarad, and Newton could not follow their snap within the minimum step.
With every net loaded (0.5 fF a series-stack node, 1 fF a logic net, 2 fF a
latch node), and then with the extracted cluster's own wiring, the stops at
fires went: all 40 slow offset samples on the schematic and the frames at
typical, slow and fast on the extracted cluster ran through. Two of the 80
slow test-mode samples in the clean-clone CI run still stopped with "timestep
too small" at a bench photodiode during the measured test frame (0 C seed 38
at 13.9 us, 70 C seed 33 at 9.6 us). Both were Newton running off to NaN
on a nanosecond step across a crawling pixel's fire-latch flip at the test
frames' reltol of 1e-3 (``doc/notes/testmode-stops.rst``). The test frames
now run at 1e-4.

The switched tail copy was later taken out, because it held the decision at
fast under the output inverter's switching point. The boost now acts on the
second-stage output: a switched copy of XM6 that ``outb`` turns on once it
starts to fall (``doc/notes/decision-delay-fast.rst``). It draws from VDDPIX
into o2 and leaves no floating node on the tail.
