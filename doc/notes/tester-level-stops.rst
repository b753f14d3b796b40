Test frames at 0.55 V stopping at a fire
========================================

``make tester TESTER_SAMPLES=2`` ran two samples at each level and
temperature at slow. Both samples at 0.55 V and 0 C stopped in their own frame
with "timestep too small", named at the bench diode ``xd00``. Seed 1 stopped
at 9.109 us and seed 2 at 15.247 us. The mismatch-free frame at 0.55 V and
0 C ran (105 on all four pixels, from code 95), and so did every sample at
0.20 V, at 0.40 V and at 0.55 V and 70 C.

Reproducing
-----------

Each sample's ``sample/frame.sp``, run by hand with the comparator, latch and
switch nodes of all four pixels saved, stopped at the same instant as in the
run.

What the circuit is doing
-------------------------

At 0.55 V and 0 C the test switches hold the nodes at 0.495 V to 0.501 V, not
at TBUS, because each dark diode draws about 0.7 uA forward through a switch
whose gate overdrive is small at that level.

- Seed 1: after the step to code 104 at 8.6 us the ramp stood at 0.49328 V.
  Pixel (0,0)'s node was at 0.49466 V, 1.4 mV above the ramp, and its
  comparator's own offset put that close to its threshold. Its first-stage node fell from
  0.50 V at 7.4 us to 0.26 V, and the second-stage output crawled from 0.09 V
  at 9.0 us to 0.36 V at the stop, with ``outb`` still high. No pixel had
  fired yet.
- Seed 2: pixel (0,0) had been read and locked. After the step to code 105 at
  14.6 us the ramp stood at 0.49838 V, 0.76 mV above pixel (1,1)'s node at
  0.49762 V. That pixel's
  second-stage output had reached 0.457 V and ``outb`` had started to fall
  when the run stopped.

Both are the stop that ``doc/notes/testmode-stops.rst`` describes at 0.40 V.
A pixel whose net overdrive at its crossing code is close to zero crawls up to
the output inverter's threshold, and the step across the boost's snap fails.
Two samples are too few to show whether this happens more often at 0.55 V
than the 6 of 80 at 0.40 V.

Fix
---

None is made here. The stop belongs to the comparator's fire, which stands on
the pending list under ``taplog:spec:test_mode`` with the attempts that did
not cure it. A tighter tolerance or a step limit only moved the step history
there, so neither was tried again. ``make tester`` counts these samples as
failed runs ("stopped in ngspice") in ``doc/tester-table.rst``.
