Request lines loaded as 128 drawn pixels
========================================

With slow devices at 1.08 V and 70 C and request lines that carry the wire of
128 drawn pixels, a whole frame (bias, ramp DAC, extracted cluster, request
pull-ups and the co-simulated controller) read every pixel twice, in
consecutive cycles with the same code: 10, 10, 42, 42, 74, 74, 90, 90. That
frame is a ``signoff sim`` run of ``tb/crossings.toml`` at ``slow_hot`` on
commit 53b29fa, with the 0.4u/4u pull-ups and the array load described below.

Cause
-----

The request pull-ups were 0.4u/4u, about 2 uA at slow, sized for 0.8 pF of
line. The array load (``tb/array_load.sp``) put 0.4 pF on each request line
and on the ramp, an estimate for 2.6 mm of wire made before the pixel was
drawn. The drawn pixel is 46.3 um by 32.9 um, so 128 pixels span 5.9 mm along
a row and 4.2 mm along a column, and the C-only extraction of the cluster puts
these loads on its nets:

.. list-table::
   :header-rows: 1

   * - Net
     - Cluster (fF)
     - A pixel (fF)
   * - REQ_ROW_N0, REQ_ROW_N1
     - 24.1
     - 12.0
   * - REQ_COL_N1
     - 35.3
     - 17.6
   * - REQ_COL_N0
     - 40.1
     - 20.0
   * - RAMP
     - 47.2
     - 11.8

A line of 2.6 pF then rose through the pull-up in about 570 ns at slow. The
controller raises ACK_COL at a rising edge and samples the lines again at the
falling edge 500 ns later, so a column line still low there was served again.
The aer bench loaded its lines through the same array load and measured rises
of 63 to 104 ns, and the periphery crossings left out ss devices at 1.08 V and
70 C, where the pull-ups carry the least current.

Bench
-----

The array load now carries the wire of 126 more drawn pixels on each request
line (1.52 pF a row line, 2.53 pF a column line, both columns at REQ_COL_N0's
20.0 fF a pixel) and of 124 more on the ramp (1.46 pF). The aer bench also runs
a burst on the extracted cluster: every node is forced to 0.30 V, the ramp
steps over it, ACK_ROW0 rises, then ACK_COL0 and ACK_COL1 for half a cycle, and
the bench times each line of row 0 from ACK_COL at half supply to its receiver
output at half supply. Row ``request_release`` holds that under 490 ns at every
corner, which leaves 10 ns of the half cycle for ACK_COL's clock-to-output
delay and the sampling flip-flop's setup, and rows ``request_release_hot`` and
``request_rise_hot`` hold the release and the rise at ss, 1.08 V, 70 C. The
one-pixel lines of the bench's first part carry the cluster's own wire too
(24.1 fF on the row line, 40.1 fF on the column line), so both parts see the
wire of 128 pixels. A receiver that misses a request, or a line that does not
return high, stops the run with an error.

With the 0.4u/4u pull-ups the bench misses (``signoff sim`` of the aer bench
on commit 53b29fa, schematic pull-ups, extracted cluster):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise, one pixel (ns)
     - Release after ACK_COL (ns)
   * - slow (ss, 1.08 V, 0 C)
     - 569
     - 580
   * - ss, 1.08 V, 70 C
     - 659
     - 671

Fix
---

The pull-ups are now 1.6u/4u, 8.2 uA at slow from the gm/ID tables. Three
widths were run at tt, slow and fast, each at 0 C and 70 C, on copies of
commit 53b29fa with the width changed, whose one-pixel lines did not yet carry
the cluster's own wire. The figures below are the worst over those six runs,
except the release and rise, which are the worst at ss, 1.08 V, 70 C:

.. list-table::
   :header-rows: 1

   * - Pull-up
     - Release after ACK_COL (ns)
     - Rise (ns)
     - Fall (ns)
     - Low level under a lone column stack (mV)
   * - 1.2u/4u
     - 240
     - 234
     - 56
     - 54
   * - 1.6u/4u
     - 181
     - 175
     - 59
     - 71
   * - 2.0u/4u
     - 144
     - 139
     - 63
     - 88

1.6u/4u leaves the rise and the fall each at about 60% of their limits
(300 ns and 100 ns). The wider pull-up raises the low level and slows the
fall, because a lone pixel's column pull-down is a stack of two minimum
devices. The controller is unchanged.

The ramp net of the dac bench was an estimate of the same kind, 2.6 mm of
wire in two sections of 260 ohm and 0.2 pF. It is now the wire of 128 drawn
pixels: 11.8 fF and 19.6 ohm a pixel (a first-metal track 0.26 um wide across
the 46.3 um pixel, 0.11 ohm a square), in two sections of 1.25 kOhm and
0.755 pF. At fast, and at ff, 1.32 V, 0 C, the buffer's phase margin went from
62.0 and 60.6 degrees to 66.7 and 67.8, and the settling from 0.258 and 0.163
LSB to 0.346 and 0.379 LSB (``signoff sim`` of the dac bench at fast, at 0 C
and 70 C, on each ramp net). With the drawn capacitance behind the old 260 ohm
the phase margin at ff, 1.32 V, 0 C was 59.1 degrees, so the margin relies on
the track's resistance. A ramp net with a wider track must have its loop gain
run again.

The settling grew at every corner, to 0.277, 0.291 and 0.346 LSB at tt, slow
and fast (``signoff sim`` of the dac bench on commit 9127abc), from 0.039,
0.032 and 0.258 LSB in the clean-clone CI run of commit 8e58ba2. For several
microseconds after CMPEN the 128 comparators draw their inputs' charging
current through the track. In a run of the dac bench at tt, stopped at 8 us, the far end lay
0.73 mV under the buffer's output at the end of code 0 and 0.60 mV over it at
the end of code 5. The settling row measures the far end against the line
through its own end points, so that drop now sets the figure.

The frame at ss, 1.08 V, 70 C is kept as a crossing case
(``frame_slow_hot_reads`` in ``tb/crossings.toml``). With the 1.6u/4u
pull-ups it reads each pixel once, with codes 10, 42, 74 and 90
(``make crossings`` on commit 9127abc). The aer, bias and
dac benches run over the whole grid of tt, ss and ff devices, 1.08 V and
1.32 V, and 0 C and 70 C (``make crossings-periphery``). The results are in
``doc/crossings.rst`` and ``doc/crossings-periphery.rst``.
