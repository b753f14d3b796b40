Co-simulated controller after a reset
=====================================

The between-currents frame first ran the main frame, changed the photocurrents
with ``alterparam`` and ran a second transient after ``reset``. The second run
gave no reads: ngspice warned "mismatched XSPICE/co-simulator input counts:
15/0", because the reset builds the d_cosim instance again and Icarus does not
start a second time in the same process, so the controller had no inputs.

Fix: both frames run in one transient of 1027 us, because the controller runs
frames back to back. They now form the ``frame`` bench itself, whose first
frame carries the specification's frame rows and whose second frame the
between-currents rows at typical. A bench of its own for the second pair of
frames was scheduled after every locked row's bench, so its 48 CPU-minutes
came last in CI. The photocurrents step in the middle of the second frame's
PXRST, while every diode is shorted, and the post script takes the reads of
each frame from its own time window. The delay bench still uses ``alterparam``
and ``reset``, which is safe there because it has no co-simulated controller.
