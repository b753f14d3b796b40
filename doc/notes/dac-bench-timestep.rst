DAC bench stopping at node iref
===============================

The ``dac`` bench at typical stopped at 61.16 us with "timestep too small",
trouble with node ``iref``. The slow and fast corners ran through. The
staircase ran at reltol 5e-3 with a 200 ns maximum step, looser than the
deck's own 1e-4, to save CPU time.

Cause
-----

Node ``iref`` is not involved. It moved by less than 10 uV around the stop,
and the stop stayed where it was when the 1 pF on it was taken out. ngspice
names the first node, in netlist order, that fails its convergence test, and
``iref`` is the first node of this deck that no voltage source holds. A scratch
copy with a 1 fF probe node ahead of it named the probe node instead in its
NaN warnings under ``set ngdebug``. When a quiet node is named, the failed
iteration was not local to it. The 1 pF and the comment that it kept the slow
transient from stalling were aimed at that label.

The stop fell 1.16 us after code 58 gave the 64 lit comparator loads (one
instance with ``mult=64``) 0.5 mV of overdrive, as their second stage swept
through its decision. At reltol 5e-3 the step had grown to 80 ns into that
edge, and no cut from there converged again.

The same stop, named at ``iref`` again, appeared at the crossing of ss devices
with 1.32 V and 0 C at reltol 1e-4, on the first step after the code edge at
75 us, long after any comparator had fired. It is recorded in
``doc/crossings-periphery.rst``.

Trials
------

Each trial below ran on a scratch copy of the deck that signoff wrote. A trial
that "runs" reached the time shown without a stop. The stop moved or
vanished with nearly every change, so a single pass proves little.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Change (typical unless named)
     - Reltol
     - Result
   * - none
     - 5e-3
     - stops at 61.16 us
   * - 1 pF on ``iref`` taken out
     - 5e-3
     - stops at 61.16 us
   * - estimated wire loads on every net of the DAC
     - 5e-3
     - stops at 61.17 us
   * - 2 fF on each comparator output, from the bench
     - 5e-3
     - stops at 61.24 us
   * - comparators' boosting transistor taken out
     - 5e-3
     - runs to 63 us
   * - 1 fF a comparator on its internal nodes (``bst`` alone, ``o2`` and
       ``outb``, or ``tail``, ``n1`` and ``n2``)
     - 5e-3
     - runs to 63 us in each case
   * - none
     - 1e-3
     - runs through, 2.9 CPU minutes
   * - none
     - 1e-4
     - runs through, 5.1 CPU minutes
   * - ss, 1.32 V, 0 C, none
     - 1e-4
     - stops at 75.00 us
   * - ss, 1.32 V, 0 C: 1 pF on ``iref``; boost taken out; comparator
       loads; loop-gain copy taken out; loop break shorted before the
       transient; 10 ns maximum step
     - 1e-4
     - each runs to 76 us
   * - ss, 1.32 V, 0 C: loop break shorted before the transient
     - 1e-4
     - stops at 85.00 us

Fix
---

The staircase now runs at the deck's reltol of 1e-4, which is the project's
tolerance for every bench. At the three sign-off corners it runs through. The
1 pF on ``iref`` was replaced by 10 fF, the bias block's half of the IREF route,
because the node it was meant to steady was never the one in trouble. The
comparator's own missing wire loads are review R14 and belong to the
comparator cell.

The settings were judged against a reference run of the same deck at
reltol 1e-4 with a 10 ns maximum step (typical, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference, 10 ns step
     - Bench, 200 ns step
     - Reltol 1e-3, 200 ns step
   * - ``settle_lsb``
     - 0.0557
     - 0.0550
     - 0.0551
   * - ``tracking_lsb``
     - 0.0779
     - 0.0786
     - 0.0785
   * - ``top_v``
     - 0.598371
     - 0.598366
     - 0.598363
   * - ``bottom_v``
     - 0.049875
     - 0.049880
     - 0.049886
   * - ``cmpen_kick_mv``
     - 1.351
     - 1.350
     - 1.302
   * - ``supply_step_lsb``
     - 0.0684
     - 0.0684
     - 0.0684
   * - CPU
     - 8.2 min
     - 5.1 min
     - 2.9 min

The reltol 1e-3 run still had 1 pF on ``iref``. The bench's own step moves no
figure by more than 0.001 LSB. Reltol 1e-3 was
not kept, because it moves the CMPEN excursion by 4% and because the whole
circuit stopped at that tolerance in earlier runs.
