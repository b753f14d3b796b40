Burst read
==========

The readout controller serves one row at a time and reads every requesting
column of that row at once. It samples the four request lines on the falling
clock edge, one flip-flop each, and moves every acknowledge on a clock edge
half a cycle away from those samples. A line falls within 100 ns and rises
within 300 ns, so a sample never shows a line as it was before the last
acknowledge edge, and no cycle has to be skipped after an edge.

Handshake
---------

When a row line is seen low and no row is acknowledged, the controller raises
ACK_ROW of the lowest requesting row at the next rising edge. The pixels of
that row pull their column lines, and the next falling edge samples them. At
the rising edge after that sample, every requesting column is read with the
row's crossing code and ACK_COL rises on all of those columns together. Those
pixels lock within tens of ns and let go of both lines. ACK_COL falls at the
next falling edge, where the lines are sampled again. ACK_ROW stays on the row
while its line is seen low, and moves at the next rising edge once the line is
seen high.

The tables follow four pixels that cross at code c and pull their row lines
before the falling edge of that cycle. An edge marked c + 1 belongs to cycle
384 + c + 1, and "seen low" is the falling-edge sample.

.. table:: One burst (row 0)

   ============== ========= ============= ================= ==================
   edge           ACK_ROW   ACK_COL       seen low          read port
   ============== ========= ============= ================= ==================
   falling, c     none      none          rows 0, 1
   rising, c + 1  row 0     none
   falling, c + 1 row 0     none          rows 0, 1,
                                          columns 0, 1
   rising, c + 2  row 0     columns 0, 1                    (0,0) at code c
   ============== ========= ============= ================= ==================

.. table:: Row change (row 0 to row 1)

   ============== ========= ============= ================= ==================
   edge           ACK_ROW   ACK_COL       seen low          read port
   ============== ========= ============= ================= ==================
   falling, c + 2 row 0     none          row 1
   rising, c + 3  row 1     none                            (1,0) at code c
   falling, c + 3 row 1     none          row 1,
                                          columns 0, 1
   rising, c + 4  row 1     columns 0, 1                    (0,1) at code c
   falling, c + 4 row 1     none          none
   rising, c + 5  none      none                            (1,1) at code c
   ============== ========= ============= ================= ==================

ACK_COL is high only in the first half of a burst cycle, and ACK_ROW moves
only at a rising edge without a burst, so the two never move on one edge.
If a pixel of the acknowledged row fires so late that only its row line is
seen low, the controller keeps ACK_ROW and waits one cycle for its column.

Read port and readback
----------------------

The read port (latch_strobe, latch_row, latch_col, latch_code) still shows
one read a cycle. The first column of a burst is strobed at the burst edge and
the second one cycle later, from a one-entry queue. A two-column burst ends
its row, so the next burst is at least two edges away and the queue is always
empty by then. An asynchronous reset clears the queue.

The readback (pixel_code, pixel_valid, pixel_reads) is written for every
column at the burst edge and cleared when the next ramp starts, at the end of
cycle 1 in a test frame and at the start of cycle 384 in a normal frame.

The frame's last edge (the end of cycle 511) can still read a burst. It drops
every acknowledge and raises no ACK_COL, because PXRST clears the pixels in
cycle 0. The read port then strobes that burst in cycle 0 of the next frame
and its queued second read in cycle 1. Take the readback during cycle 0 or 1
if a test frame follows.

Stored code
-----------

A row's crossing code is the code of the cycle in which its row line was
first seen low. Each row line has a second flip-flop on the rising edge, used
only for the code, so a line that falls after the falling edge of cycle c and
is seen first at the rising edge that ends cycle c still reads c. A pixel that
crosses while its row line is still held low by another pixel of the row reads
the row's code.

In a test frame the ramp counter holds while any row line is seen low or a row
is acknowledged, and each code is held for at least two cycles. Every forced
pixel then reads its own crossing code, two pixels of one row that cross one
code apart included.

Latency and the equal-crossing bound
------------------------------------

A pixel whose row line falls before the falling edge of its crossing cycle is
seen in that cycle (L = 1). With a decision delay and line fall of 500 ns or
more together it is seen one cycle later (L = 2). A row that crosses at code c
with k rows served ahead of it is read at the rising edge that ends cycle
384 + c + L + 2k. The frame's last edge ends cycle 511, so the row is read if
c + L + 2k is at most 127.

================================ ========== ==========
case                             L = 1      L = 2
================================ ========== ==========
lone pixel, read up to code      126        125
four equal crossings, all read   124        123
up to code
first row of four read up to     126        125
code
================================ ========== ==========

No request can be served once CMPEN has fallen. The design therefore can't
serve the second row of four equal crossings at codes 125 to 127 (L = 1) or
124 to 127 (L = 2), nor any pixel at code 127 (L = 1) or 126 and 127 (L = 2).
The logic bench prints these lost reads as equal_unserved and lists each such
code, and does not count them as failures. 10 uA at 0 C crosses at code 119,
which leaves five codes of margin with L = 1 and four with L = 2.

Findings of the reading review
------------------------------

================== ==================================== ==================================== ====================================
finding            failing case                         fix                                  logic-bench case
================== ==================================== ==================================== ====================================
B1 (blocks)        Lowering ACK_COL and raising the     ACK_COL rises at a rising edge and   Timing set skew (ACK_COL falls 1 ns
                   next ACK_ROW on one edge lets a      falls at the next falling edge.      late, lock on 0.1 ns of overlap):
                   pixel of the next row lock through   ACK_ROW moves only at a later        four at 119, four at 66, (0,0) and
                   its lock stack in the skew, unread.  rising edge, once the lines are      (0,1) at 119 and the test frame at
                   Two reads lost, also in every test   sampled high.                        81 each read every pixel. Every set
                   frame at 0.40 V.                                                          checks after each edge that ACK_COL
                                                                                             is high only with ACK_ROW and that
                                                                                             no edge moves both.
B2 (risks)         At 500 ns decision delay a request   A rising-edge flip-flop on each row  Timing sets slow (450 ns) and limit
                   that falls after the middle of cycle line, used for the code only.        (500 ns): crossings at 38, 93, 107
                   c misses the falling-edge sample                                          and 66 read their codes. Test frame
                   and is stored as c + 1.                                                   with (1,1) at 81 deciding in 1.6 us,
                                                                                             alone and with the other three,
                                                                                             reads 81.
B3 (risks)         The last burst can be read on the    Both readbacks are written at the    Lone pixels at 125, 126 and 127;
                   frame's last edge, its queued read   burst edge. The read port finishes   four at 123 and four at 124, each
                   strobed in cycle 0 or 1, and a       its queue in cycle 0 or 1 of the     followed directly by a test frame;
                   following test frame can clear the   next frame.                          the read window of every frame runs
                   readback on the same edge.                                                to cycle 1 of the next.
B4                 The bench expected no read of lone   Expected results follow the bound    Lone pixels at 124 to 127 and the
                   pixels at 125 and 126.               above.                               crossings at 124, 125, 126 and 127,
                                                                                             which read 124, 124, 126, 126
                                                                                             (L = 1).
================== ==================================== ==================================== ====================================

The bench also reads (1,0) once at the row's code when it fires 495 ns into
the burst of (0,0) with its row line falling 5 ns before its column line, reads
(0,0) at 40 and (1,0) at 48 once each, and strobes nothing after a reset
asserted during a two-column burst.

Results
-------

``signoff sim signoff/taplog.toml logic`` runs the bench at five timing sets of
the pixel model. Each set runs every case.

========= ======== ========= ========= ======= ============ ========== ============= =========== ============
set       decision line fall line rise lock    ACK_COL fall equal lost equal top     cycles per  latency
          (ns)     (ns)      (ns)      (ns)    late (ns)    (100-127)  code          row change  (cycles)
========= ======== ========= ========= ======= ============ ========== ============= =========== ============
nominal   300      100       300       20      0            8          124           2           1
fast      20       10        40        5       0            8          124           2           1
slow      450      100       300       50      0            12         123           2           2
limit     500      100       300       50      0            12         123           2           2
skew      300      100       300       0.1     1            8          124           2           1
========= ======== ========= ========= ======= ============ ========== ============= =========== ============

Every set ends with no failure and no unknown output after reset, and reads
four equal crossings at 119 with no loss. Reads leave the port one a cycle
(cycles_per_read 1). A row change costs two cycles from one burst to the next
(cycles_row_change), against eight before the burst read.

The OpenROAD flow routes the controller with no violation. The worst setup
slack is 298.7 ns at slow and the worst hold slack 0.122 ns at fast, both with
the 5% derate. Synthesis gives 407 cells with 100 flip-flops, and the routed
block has 556 cells without fill.
