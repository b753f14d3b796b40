DAC bench stopping at node iref
===============================

The ``dac`` bench has stopped twice with "timestep too small", trouble with
node ``iref``: at typical at 61.16 us with a loosened tolerance, and at the
crossing of ss devices with 1.32 V and 0 C at 75.00 us with the deck's own.
Node ``iref`` was involved in neither. ngspice names the first node, in netlist
order, that fails its convergence test, and ``iref`` is the first node of this
deck that no voltage source holds. When the whole solution has gone to NaN, that
is the node you will see.

Typical, reltol 5e-3
--------------------

The staircase ran at reltol 5e-3 with a 200 ns maximum step, looser than the
deck's own 1e-4, to save CPU time. The slow and fast corners ran through.

``iref`` moved by less than 10 uV around the stop, and the stop stayed where it
was when the 1 pF on it was taken out. A scratch copy with a 1 fF probe node
ahead of it named the probe node instead in its NaN warnings under ``set
ngdebug``. The 1 pF and the comment that it kept the slow transient from
stalling were aimed at that label.

The stop fell 1.16 us after code 58 gave the 64 lit comparator loads (one
instance with ``mult=64``) 0.5 mV of overdrive, as their second stage swept
through its decision. At reltol 5e-3 the step had grown to 80 ns into that
edge, and no cut from there converged again.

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

The staircase now runs at the deck's reltol of 1e-4, which is the project's
tolerance for every bench. The 1 pF on ``iref`` was replaced by 10 fF, the bias
block's half of the IREF route. The settings were judged against a reference
run of the same deck at reltol 1e-4 with a 10 ns maximum step (typical,
schematic):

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
figure by more than 0.001 LSB. Reltol 1e-3 was not kept, because it moves the
CMPEN excursion by 4% and because the whole circuit stopped at that tolerance
in earlier runs.

Ss devices, 1.32 V, 0 C
-----------------------

At the ``ss_high_supply`` crossing of ``tests/cases/periphery-crossings.toml``
the staircase stopped at 74.9995 us, where the rising edge of bit 0 into
code 73 begins. The stop came from the bench's code sources.

Each code bit was a periodic ``pulse`` source with 1 ns edges. At every
accepted time point ngspice folds the time into the pulse's period to find the
next corner. A rising edge starts on a period boundary, and when roundoff puts
the folded time just under the end of the previous period, the corner that is
asked for is the present time, so the end of the edge gets no breakpoint. A
deck with only the seven code sources and the bench's transient settings loses
that breakpoint at the rising edges of bit 0 at 65, 71, 75, 81, 85, 91, 95,
105, 109, 115 and 119 us, and takes each of them in one step. Every other edge
of every bit is taken in steps of 0.4 ns or less.

In the bench the step after the breakpoint at 74.9995 us is a tenth of the one
before, 20 ns, so C0 rose by 1.32 V inside one step. A scratch run that logged
every device evaluation with a terminal beyond 3 V shows what followed, all
within the first attempt at 75.0195 us:

.. list-table::
   :header-rows: 1

   * - Newton iterate
     - Nodes beyond 3 V
   * - 2
     - ``bar0`` at -8.7 V, the output of the bit-0 inverter that drives 64
       tree gates
   * - 4 and 5
     - the buffer's ``loada``, ``loadb``, ``tail``, ``folda``, ``d2`` and
       ``zero``, ``ramp``, and ``o2`` of the lit comparators, at -6 to 51 V
   * - 6 to 11
     - the switch tree's inner nodes and the string taps, at tens to hundreds
       of volts
   * - 12 to 14
     - the switch tree's inner nodes, at up to 1.6e5 V
   * - 15
     - NaN

With C0 high, the inverter's NMOS is fully on at the old output voltage and
draws far more current than the output capacitance takes over a 20 ns step, so
the linear step overshoots far below ground. The OSDI transistors are evaluated at that iterate with no voltage limiting,
so every retry at a shorter step started from it and the step fell to
2.5e-19 s. Whether Newton survives a whole edge in one step depends on the
state of the whole circuit, so the comparator that replaced the one before it
could bring the stop back, and each earlier trial at this crossing moved or
removed it without touching its cause:

.. list-table::
   :header-rows: 1
   :widths: 65 35

   * - Change at ss, 1.32 V, 0 C, reltol 1e-4
     - Result
   * - none
     - stops at 75.00 us
   * - 1 pF on ``iref``; boost taken out; comparator loads; loop-gain copy
       taken out; loop break shorted before the transient; 10 ns maximum
       step
     - each runs to 76 us
   * - loop break shorted before the transient
     - stops at 85.00 us, another edge of the list

With a 10 ns maximum step the step after the breakpoint is 1 ns, and that run
went through.

The clock of the whole-circuit benches (1 us period, 100 ns edges), checked
the same way over 514 us, keeps a time point at the end of every edge.

Fix
~~~

Each code bit is now a PWL of one period, from the middle of its low phase,
repeated with ``r=0`` and placed with ``td``. A PWL finds its next corner
without folding the time at a corner, and the fold of the repeat falls on a
flat stretch 0.5 us or more from the nearest edge, which no 200 ns step can
cross. In the code-source deck every edge of every bit is then taken in steps
of 0.4 ns or less, and each waveform matches its intended one within
0.33 mV. The circuit was not changed.

The bench then ran through at ``ss_high_supply``. Logged the same way, no
iterate of its whole transient took a terminal beyond 3.26 V (``true0``, on
falling edges of bit 0), and each of those steps converged.

The figures below are schematic. The reference is the earlier plain run of
the old deck with a 10 ns maximum step. The bench column is ``signoff sim
tests/cases/periphery-crossings.toml dac --corner ss_high_supply`` on commit
97379dd, with the bench's own 200 ns maximum step and reltol 1e-4.

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference, 10 ns step
     - Bench, 200 ns step
   * - ``settle_lsb``
     - 0.038
     - 0.0407
   * - ``phase_margin_deg``
     - 70.2
     - 70.2
   * - ``top_v``
     - 0.59805
     - 0.598044
   * - ``bottom_v``
     - 0.05009
     - 0.050083
   * - ``supply_step_lsb``
     - 0.028
     - 0.0284
   * - ``cmpen_kick_mv``
     - 9.67
     - 9.667
   * - CPU
     - 410 s
     - 192 s

At tt, slow and fast (``signoff sim signoff/taplog.toml dac --corner X`` on
97379dd, schematic) every ramp figure is within 0.002 LSB, 0.1 deg and 0.1 mV
of the last sign-off run.
