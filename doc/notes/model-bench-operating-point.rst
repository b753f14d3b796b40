Model bench operating point at slow
===================================

The first slow run of the ``model`` bench stopped in its ``kick`` deck before
the transient: the plain Newton solve, dynamic and true gmin stepping, source
stepping and the transient operating point all failed ("timestep too small",
named at the bench diode ``xd00``), and every node read NaN. The same deck ran
at typical.

Cause
-----

The deck held PXRST low from time 0 to 0.5 us, as the controller does before
its first clock edge, so the operating point had to be solved with every fire
and lock latch of the four pixels free to take either state. Op-only copies of
the failing deck at slow showed which part takes part:

.. list-table::
   :header-rows: 1

   * - Change to the deck
     - Operating point
   * - none
     - every method fails, 307 s
   * - without the bench charge sources
     - every method fails
   * - ramp DAC at code 0 in place of code 53
     - every method fails
   * - without the array load
     - only the transient operating point solves, 44 s
   * - PXRST high from time 0
     - solves at once, 11 s

With PXRST high, each latch is held in its cleared state and the solution is
unique. This is the reset state in which every other block bench of the
project starts (``tb/offset.sp``, ``tb/delay.sp``, ``tb/kick.sp``,
``tb/leak.sp``, ``tb/locked.sp``). The 32 nodes without a DC path that
``doc/notes/offset-operating-point.rst`` describes are the same in both
states. What fails here is the choice between latch states.

Fix
---

The ``cap``, ``kick`` and ``lock`` decks of ``taplog/model_benches.py`` hold
PXRST high from time 0 to the short frame's release at 1.5 us
(``reset_source``). The diode node is shorted through the whole reset either
way, so the release, the charge window and CMPEN keep their instants, and
the measurement is unchanged. The ``voc`` decks already started in reset.
