Offset samples without an operating point
=========================================

On the extracted cluster, 2 of the 40 slow offset samples (seeds 10 and 39)
stopped before the transient: dynamic and true gmin stepping and source
stepping all failed, the transient operating point failed with "timestep too
small", and the last node voltages read NaN. The stop was named at the bench
photodiode, which is only where Newton gave up.

Cause
-----

No device of the bias block is biased wrongly and the circuit has no second
state. The stop is a failure of ngspice's search for the operating point. Two
things take part, both present in every sample, and together they stop about
1 draw in 40:

1. ngspice first tries a plain Newton solve from all nodes at 0 V. The kit's
   OSDI models (PSP 103 and r3_cmc) have no voltage limiting, so from that
   start the first steps throw the bias core to 1e8 to 1e10 V, and the PSP
   evaluation goes to NaN. It did so at every seed looked at (1 and 10, and
   10 with every bias-block draw nominal) and in the bias block alone on the
   nominal slow models, where gmin stepping then solves. With a
   floating-point trap (``feenableexcept(FE_INVALID)`` preloaded into ngspice
   under gdb) the first invalid operation is in the PSP evaluation of
   ``xcore_shield``, with node voltages of -6.8e8 to 1.1e10 V. In the bias
   block alone, only taking out ``xcore_diode``, ``xcore_shield``,
   ``xmirror_cascode`` or ``xshield_diode`` keeps that solve finite. ngspice
   names ``xbias.xloop.core_gate`` because it is the first node, in netlist
   order, that no source holds.
2. After that NaN, gmin stepping runs down to 1e-12 S. For seed 10 its last
   step, where the node shunts are removed, fails; true gmin stepping then
   fails at its first step and source stepping at 0.07% of the supplies, and
   the transient operating point of the tran analysis stops with every node
   at NaN. A UIC power-up of the same deck from 0 V runs through. Seed 10
   with the plain Newton solve skipped (``.option noopiter``) runs the
   identical sequence of gmin steps and passes the last one as well, so the
   failed solve leaves state behind that the last step inherits.
3. That last step is hard because 32 nodes of the cluster have no DC path at
   slow, 0 C, in the bench's reset state (PXRST high, CMPEN and TESTEN low):
   the middle nodes of stacks with both devices off, ``fq1``, ``lq1``,
   ``rq1``, ``sh1``, ``lk2``, ``lk3``, ``rc1`` and the comparator's ``bst``
   in each pixel. A 1e-12 S shunt on every node moves them by 10 mV to
   1.03 V (``fq1`` from 1.07 to 0.04 V, ``bst`` from 1.07 to 0.35 V), so their
   own conductance is 1e-14 to 1e-13 S and their DC value is set by leakage
   alone. The bias block's stacked start-up nodes are firmer:
   ``kick_stack`` moves 21 mV (about 3e-13 S of its own) and ``shield_stack``
   4 mV, and every other node of the bias block less than 0.1 mV.

Removing either ingredient is enough: the plain Newton solve (1), or the
cluster's nodes without a DC path (3). Whether a seed fails depends on every
draw in the deck, not on one device.

Trials
------

The sample with seed N is the run with ``.option seed=N``; its deck is
``run.sp`` with ``cells.spice`` in its run folder. ngspice draws the mismatch
values in netlist order, so taking a device or a mismatch section out moves
the draws of every device after it, the cluster's included. To keep all other
draws, the trials on a failing seed used scratch copies of the kit's
``sg13_lv_nmos``, ``sg13_lv_pmos`` and ``rppd`` subcircuits that still make
every random call but take their values from the instance; the draws were read
from ``listing e`` of the failing deck, and a listing of each copy matched the
original on all 2282 instances. "Op" below is the operating point and 200 ns
of the bench's transient.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Trial (seed 10 unless named)
     - Result
   * - the deck as run, ``set ngdebug``
     - plain Newton goes to NaN; gmin stepping reaches 1e-12 S and fails its
       last step; true gmin fails; source stepping fails at 0.07%; stop
   * - bias-block draws all nominal, every other draw kept
     - solves by gmin stepping
   * - bias MOS nominal, bias resistors drawn
     - solves by gmin stepping
   * - bias resistors nominal, bias MOS drawn
     - gmin and source stepping fail, the transient op rescues it
   * - bias MOS draws of the start-up and output copies only, resistors
       nominal; the same with the amplifier's draws added
     - rescued by the transient op; stops
   * - bias MOS draws of the core, start-up and output copies, resistors
       nominal
     - stops
   * - the bias block alone on the nominal slow models
     - plain Newton goes to NaN; gmin stepping solves
   * - nodesets on 15 bias-block nodes, at either set of values in the
       paragraph on the second operating point below
     - stops as before
   * - nodesets on all 25 bias-block nodes
     - solves by gmin stepping
   * - nodesets on the cluster's nodes at the solution, all of them or any
       quarter of them (one pixel, the latches, the switches, the
       comparators)
     - solves by gmin stepping; like the row above, a nodeset moves the
       solver's path more than it informs
   * - 1 Tohm from ``kick_stack`` and ``shield_stack`` to VSS, seeds 1 to 40
     - seed 10 stops, seed 39 rescued by the transient op
   * - 1 Tohm from the cluster's 48 stack nodes and the array load's ``bst``
       to VSS, seeds 1 to 120
     - 120 of 120 solve by gmin stepping
   * - ``.option rshunt=1e12``, seeds 1 to 120
     - 120 of 120 solve by gmin stepping
   * - ``.option noopiter``, seeds 1 to 120
     - 120 of 120 solve by gmin stepping
   * - the deck as run, seeds 1 to 120
     - seeds 10, 39 and 90 stop, 117 solve by gmin stepping

Before these trials, TESTEN was made to rise 1 us into PXRST, so that the
operating point no longer solves the tester bus against the diode short. The
samples still stopped, and the change stays because the controller sequences
TESTEN so. The earlier trials on this note also swapped a whole mismatch
section for the plain one. That changes the draws of every device after the
first one it touches, so "solves with either section left out" showed only
that other draws solve; the frozen-draw rows above show no device or pair of
draws that the failure needs.

No second operating point. The transient operating point of the ``op``
analysis had given cascode_gate 0.578 V and ptat_gate 0.459 V for seed 10,
against 0.596 and 0.466 V from gmin stepping. That was the bias 10 us into the
transient op's power-up, not a second state: gmin stepping from nodesets at
either set, the supply sweep from 0 V and a 20 us power-up from 0 V all end at
0.596 and 0.466 V. The start-up at slow released on every path (start 28 to
30 mV).

Fix
---

The offset bench (``tb/offset.sp``) gives every node a 1 Tohm path to ground
(``.option rshunt=1e12``). The operating point then has one well-conditioned
solution: the stack nodes sit where 1 pA/V against their leakage puts them
instead of wherever the solver's path left them, and gmin stepping finds it at
every seed. The shunt carries at most 1% of the 100 pA dark current, and the
diode nodes are held by the tester bus in this bench. With it, 34 of the 38
samples that ran before read within 6 uV of their earlier figure, and samples
3, 6, 31 and 35 move by 20 to 64 uV. Two runs whose operating points agree to
six digits already differ by that much at the fire (samples 6, 29, 31, 32 and
36 moved by 48 to 57 uV under the ``noopiter`` trial below), so the shift is
inside the bench's own scatter.

The first fix tried was ``.option noopiter``, which skips the plain Newton
solve and leaves the circuit as it is. It passed 120 of 120 operating points,
and in the 40-sample run seeds 10 and 39 read 2.6706 and 1.3910 mV, but
sample 37, which had read 0.0247 mV, stopped at 32.28 us with "timestep too
small" on the diode of pixel (0,1): that pixel fires first, and its fire latch
was flipping while its comparator output crossed 0.55 V. Its operating point
was the same as before to six digits, so this is the fragile latch flip of the
earlier timestep notes, reached on a different path of time steps, not the
operating point. The same sample with the shunt runs through (0.0209 mV). The
stack nodes without a DC path stay in the circuit: they are the normal state
of static logic in reset, and the shunt only gives the simulator a defined
value for them.

Result
------

``signoff sim signoff/taplog.toml offset --corner slow --samples 40`` on the
extracted cluster: 40 of 40 samples ran, every operating point by dynamic gmin
stepping, and row ``offset_sigma`` reads 1.37 mV (1.3715, mean 1.02 mV, -2.23
to 2.95 mV) against 5 mV. Seeds 10 and 39 read 2.6705 and 1.3911 mV. The 38
that ran before gave 1.38 mV.

Seeds 41 to 80 with the shunt, run by hand from the same deck: 40 of 40 ran.
Their sigma is 2.18 mV (mean 1.51 mV), 1.82 mV over all 80 seeds; the two
sets of 40 differ by far more than a 40-sample sigma's usual spread of about
11%. Seeds 50, 62 and 71 read 5.18 to 5.19 mV, the same without the shunt,
and all three fire at 44.1 us. In seed 50 the first stage's output ``n1`` of
pixel (0,0) has come down to 0.25 V by 43.5 us and the second stage then
trips slowly, so offsets beyond about 5.2 mV may read as about 5.2 mV on this
bench.

A second look at seed 50 on the same comparator (node voltages saved from
a copy of its deck) shows no ceiling of the bench. At the ramp's crossing of
the forced node (35 us) ``n1`` still sat at 0.46 V against ``n2`` at 0.27 V,
so this draw's mirror and second stage need 5 mV more ramp before XM5 drops
below XM6. ``n1`` then fell with the ramp, o2 rose from 8 mV at 40 us to
0.50 V at 43.8 us, and the pixel fired at a ramp of 0.4051 V. That is the
comparator's own trip point under a 0.5 mV/us ramp, which the bench reads
correctly. A draw whose second stage needs more would read higher, or never
fire, and then the bench gives no figure and the sample fails.

On the final comparator (``doc/notes/decision-delay-fast.rst``) the CI run's
40 slow samples read 2.58 mV sigma, from -3.00 to 6.22 mV.
