Comparator decisions near threshold
===================================

Within about 0.1 mV of its threshold the comparator used to be a slow linear
amplifier. Its boost acted only once the output inverter had begun to switch,
so over a band about 0.03 mV wide the second-stage output o2 rested just under
the output inverter's threshold (about 0.5 V) and ``outb`` sat in mid-supply
for microseconds. A test frame holds the ramp code while requests are pending,
so such a pixel stays there while its row-mates are read, and the test-mode
stops came at such pixels (``doc/notes/testmode-stops.rst``).

Design
------

The boost switch XMB is now driven by a trigger stage of its own on o2, so the
regeneration starts well under the output inverter's threshold:

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - Size
     - Role
   * - XMDN
     - det, o2, VSS
     - 0.15u/0.13u
     - trigger input
   * - XMDP
     - det, VBP, VDDPIX
     - 0.3u/0.25u
     - trigger load, 30 nA (slow) to 83 nA (fast)
   * - XMB
     - bst, det, VDDPIX
     - 0.8u/0.13u
     - boost switch, gate on ``det`` instead of ``outb``
   * - XMBC
     - o2, vbl, bst
     - 0.8u/1u
     - boost source, 73 to 85 nA (was 0.8u/2u, 40 nA)
   * - XMOP
     - outb, o2, VDDPIX
     - 0.3u/0.25u
     - output inverter PMOS (was 0.15u/0.5u)

While o2 rests low, XMDN is off and XMDP holds ``det`` at VDDPIX, so the
trigger draws only XMDN's leakage. As o2 climbs through the trigger's
threshold, ``det`` falls, XMB opens, and XMBC adds its current to XM6's 40 nA.
The loop o2, ``det``, XMB, o2 has a gain far above one there, so o2 can either
rest below the point where the loop engages or run through to the supply.
No input leaves it in the output inverter's switching region.

The trigger's load takes its gate from VBP, not from the switched ``vbl``, so
``det`` is held high while the comparator is off. At CMPEN the boost
therefore starts off. A load on ``vbl`` would leave ``det`` to leak low while
the comparator is off, and the boost would come on together with XM6 at every
enable.

The switching levels come from DC sweeps of each stage alone at each corner,
the trigger with its load driven by a 2u/2u diode at 100 nA:

.. list-table::
   :header-rows: 1

   * - Level
     - slow
     - tt
     - fast
   * - trigger, ``det`` at half supply
     - 0.456 V
     - 0.355 V
     - 0.249 V
   * - output inverter, ``outb`` at 80% (0.3u/0.25u PMOS)
     - 0.543 V
     - 0.548 V
     - 0.536 V
   * - output inverter, ``outb`` at 80% (0.15u/0.5u PMOS, before)
     - 0.519 V
     - 0.500 V
     - 0.447 V

The trigger's threshold has to lie in a window at every corner:

- At fast it must stay above o2's glitch at CMPEN and above the level that o2
  reaches with equal inputs. Both are under 0.2 V. A trigger with a 0.25u or
  longer NMOS trips at 0.13 V or lower at fast (attempts 1 and 2).
- At slow it must stay above the 0.44 V that o2 reaches in the delay bench
  while the ramp waits 0.3 mV under the node. The ramp line itself settles for
  about 10 us after CMPEN, as the array's comparators on it settle, and rises
  to 0.46 mV above the node about 9 us after CMPEN. The comparator before this
  change reached 0.42 V there without firing, because its output inverter
  switched at 0.52 V. A trigger at 0.39 V fired the delay bench before its
  step (attempt 3).
- It must stay at least 100 mV under the level at which the output inverter
  starts to switch, less the few tens of millivolts by which o2 can rest under
  the point where the loop engages.

Short devices on both sides spread the threshold least over the corners,
because a 0.13u NMOS and a 0.25u PMOS load shift together. The wider output
inverter PMOS raises its switching level by 24 mV at slow and 89 mV at fast
with the same gate area as before, which adds to the margin at slow.

XMBC now gives twice XM6's current. When o2 runs up, it pulls n1 up about
13 mV through XM5's gate capacitance and the wiring, and XM5's current rises
with it. At fast a boost of one XM6 copy then only matched XM5, and o2 stopped
at the output inverter's threshold with ``outb`` in mid-supply for more than
100 ns (attempt 1).

Layout
------

In ``layout/cluster.py`` XMDP has its own strip in the comparator's PMOS row,
just before XMGP, and XMDN shares a strip with XMON2 on VSS. XM7 now shares its
strip with XMON. ``cmp_det`` takes the empty slot between ``en`` and
``cmp_tail`` in the comparator channel. The pixel stays 46.32 by 32.91 um and
the cluster 104.92 by 66.18 um. In pixel (0, 0) ``det`` carries 5.8 fF of
wiring, and o2 carries 5.6 fF (4.9 fF before).

Because ``det`` runs beside ``en``, it is lifted to about 1.27 V at CMPEN at
slow and settles back within about 1 us. That moves it away from the
trigger's threshold, so it does no harm.

Power
-----

The frame bench was not run on this change. The estimate below comes from the
branch currents of the DC runs above.

- At rest, with o2 near 0.05 V, the trigger draws XMDN's leakage: 3.5 pA at
  tt and 0.29 nA at fast, 70 C.
- From a pixel's fire to its lock, one or two 1 us code cycles in a 514 us
  frame, the trigger load (48 nA at tt) and XMBC (78 nA at tt) flow where the
  old boost drew 40 nA. That adds about 0.3 nW averaged at 1.2 V.
- A pixel that crawls through the trigger's threshold draws up to the load's
  current for as long as it crawls. In a normal frame o2 crosses it within a
  fraction of a code, so its share is under 0.1 nW.

The frame's 135.1 nW (limit 250 nW) therefore moves by well under 1 nW.

The locked pixel keeps XMDN's leakage, because XMDP is on from VBP while o2 is
held low. The locked bench at fast reads 8745 pA, 332 pA above the 8413 pA
before (the stretch row's limit is 200 pA).
