Co-simulated controller after a reset
=====================================

The between-currents frame first ran the main frame, changed the photocurrents
with ``alterparam`` and ran a second transient after ``reset``. The second run
gave no reads: ngspice warned "mismatched XSPICE/co-simulator input counts:
15/0", because the reset builds the d_cosim instance again and Icarus does not
start a second time in the same process, so the controller had no inputs.

The first fix ran both frames in one transient of 1027 us, because the
controller runs frames back to back, with the photocurrents stepped during the
second frame's PXRST. That run took 62 minutes at each corner in CI, although
the second frame's rows are judged at typical alone.

Fix: each frame is a run of its own from reset (``tb/frame.sp`` and
``tb/frame_between.sp``), so Icarus starts once in each ngspice process. The
``frame`` bench is a command (``python3 -m taplog.frame --run``) that writes
both decks around the corner's models and netlist and runs them side by side
as two single-threaded ngspice processes, the second frame at typical only. A
bench of its own for the second frame had been scheduled after every locked
row's bench, so its run came last in CI. At typical the two runs read 40, 67,
95 and 109, and 46, 53, 74 and 102 (0.67 LSB from the first frame's line), the
same codes as the single transient, in 1725 and 1739 s of analysis time
(``signoff sim signoff/taplog.toml frame --corner tt``, extracted cluster).
The delay bench still uses ``alterparam`` and ``reset``, which is safe there
because it has no co-simulated controller.
