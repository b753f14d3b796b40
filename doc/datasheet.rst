taplog-pixel-cluster datasheet
==============================

taplog-pixel-cluster is a 2x2 cluster of logarithmic pixels with its bias,
ramp DAC, request periphery and readout controller, in IHP SG13G2 with sg13_lv
devices, for 1.08 V to 1.32 V and 0 C to 70 C. Each photodiode works
open-circuit, so its node voltage follows the log of its photocurrent over five
decades (100 pA to 10 uA). A global 7-bit ramp from 0.05 V to 0.60 V (4.33 mV a
code) crosses that voltage, the pixel's comparator fires, and the pixel asks
for readout on its row and column request lines. The controller latches the
code and the address and acknowledges, and the pixel then shorts its diode and
switches its comparator off until the next frame. You get one 7-bit code a
pixel a frame, with 12.8 to 15.6 codes a decade across the corners.

Every figure in this document names the run that made it. Unless stated
otherwise it comes from the clean-clone CI run of commit XX, in which the
cluster is the C-only extraction of the drawn layout and the bias block, ramp
DAC and request pull-ups are schematics with estimated wire loads. Figures
marked "model" come from the real-number model with that run's parameters.

Operation
---------

A frame is 512 cycles of the 1 MHz clock.

.. list-table::
   :header-rows: 1

   * - Cycle
     - What happens
   * - 0
     - PXRST shorts every diode and clears every pixel's latches.
   * - 1 to 383
     - The diodes settle open-circuit. 100 pA at 0 C settles within 0.5 LSB.
   * - 384 to 511
     - CMPEN is high and code k is on the ramp during cycle 384 + k.
   * - 511
     - CMPEN falls. A request still waiting is dropped.

A pixel that crosses during code c is read with code c. The controller
acknowledges the lowest requesting row, reads every requesting column of that
row at once, and puts out one read a cycle on LSTB, LROW, LCOL and LC[6:0].
The read port changes on the rising clock edge, so sample it on the falling
edge while LSTB is high.

A test frame (TEST_FRAME high at the end of a frame) skips the settle phase.
PXRST is high in cycle 0, CMPEN rises at cycle 2 with the ramp at the start
code SC[6:0], and with TEST_ENABLE low every diode floats in cycle 1. Each code is then held
for two cycles and while any request waits, so each pixel latches the code at
which it crossed. With TEST_ENABLE high, every diode node is tied to TBUS from
PXRST on, and you can check every pixel without light (``doc/tester.rst``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - PD_x_y
     - analog
     - diode node of pixel (x, y), for the photodiode (about 30 fF of junction in the benches)
   * - TBUS
     - analog
     - tester bus, tied to every diode node during a test frame with TEST_ENABLE high; hold it at VSS otherwise
   * - CLK, RST_N
     - in
     - 1 MHz clock, asynchronous reset, active low
   * - TEST_FRAME, TEST_ENABLE, SC[6:0]
     - in
     - next frame is a test frame, its diodes on TBUS, its start code
   * - LSTB, LROW, LCOL, LC[6:0]
     - out
     - read strobe, row, column and code of each read
   * - REQ_ROW_N[1:0], REQ_COL_N[1:0], CMPEN, RAMP
     - out
     - request lines, comparator enable and the ramp, brought out for test
   * - VDD
     - supply
     - periphery and controller, 1.08 V to 1.32 V
   * - VDDPIX
     - supply
     - pixel supply, 1.08 V to 1.32 V, independent of VDD
   * - VSS
     - supply
     - ground

Transfer characteristic
-----------------------

.. image:: plots/transfer.png

The lines are the model at each corner (``make model-curves``, 100
photocurrents from 100 pA to 10 uA), and the points are the extracted cluster's
main frame in the sign-off run. The code rises with the log of the
photocurrent at n k T / q a decade, so the slope is steepest when hot. At
fast, 100 pA sits near code 11, because the node's open-circuit voltage at
70 C is only about 0.09 V. At slow, 10 uA reaches code 121, which leaves two
codes before the readout's last served code (see below).

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 pA
     - 10 nA
     - 1 uA
     - 10 uA
     - Slope (LSB/decade)
   * - tt (1.2 V, 27 C)
     - XX
     - XX
     - XX
     - XX
     - XX
   * - slow (ss, 1.08 V, 0 C)
     - XX
     - XX
     - XX
     - XX
     - XX
   * - fast (ff, 1.32 V, 70 C)
     - XX
     - XX
     - XX
     - XX
     - XX

The model's normal frame at the same four currents reads within one code of
these (``doc/model.rst``), and the model bench holds the model to within 2 LSB
of the transistors' short frames at 100 pA, 1 nA, 10 nA, 1 uA and 10 uA at
every corner.

Specification rows
------------------

The table below is generated from the sign-off run's values (``make
datasheet``). The margin is the distance to the nearer limit, in the row's
unit. A row with no value did not give one in that run, and the section on
limits says why.

.. include:: datasheet_rows.rst

Power
-----

Each active pixel draws XX nW from VDDPIX at typical, averaged over a frame
(limit 250 nW). The comparators draw a trickle while CMPEN is low and about
400 nA in both stages while enabled, and a locked pixel's comparator draws
nothing. The locked pixel's own supply current at fast, 70 C is XX nA, far
above the 200 pA stretch goal, because its minimum-size logic leaks. The bias
block and ramp DAC run from VDD and are shared by the array.

Comparator offset and test mode
-------------------------------

.. image:: plots/offset.png

The comparator's input pair and mirror are drawn interdigitated with dummies.
Over 40 mismatch samples at slow its untrimmed offset has a sigma of XX mV
(limit 5 mV). Its systematic offset is below 1 mV at every corner.

.. image:: plots/testmode.png

In test mode each node is forced to 0.40 V on TBUS, and every pixel's code is
compared with the mismatch-free circuit's code. XX

Ramp
----

.. image:: plots/ramp.png

The ramp comes from a 128-tap rppd string fed by IREF, which the bias block
makes flat in temperature and supply, through a two-stage Miller buffer. It
settles within half a code at the end of every cycle on a ramp net loaded as
128 pixels, with the comparators enabling and firing. The plot is the slow
corner's staircase from the sign-off run's dac bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - code 0 (V)
     - XX
     - XX
     - XX
   * - code 127 (V)
     - XX
     - XX
     - XX
   * - settling error (LSB)
     - XX
     - XX
     - XX
   * - buffer phase margin (deg)
     - XX
     - XX
     - XX

Readout rate and equal crossings
--------------------------------

The controller reads one row at a time. A burst reads every requesting column
of the acknowledged row, and the read port puts out one read a cycle. A lone
pixel is latched one or two cycles after the cycle in which it crossed, a row
change costs two cycles, and four pixels that cross together are read in four
consecutive cycles. A pixel that fires while its row-mate still holds the row
line is read with the code at which the line fell, one to three codes below
its own crossing.

No request is served after CMPEN falls at the end of code 127. Four equal
crossings are all read up to code XX, and a lone pixel up to code 126. The
model's uniform scene at every code (``make model-curves``) gives XX. The
IP is the 2x2 cluster. A wider array would read only tens of pixels a ramp
with this handshake, and would need a wider read port or a deeper queue.

Layout
------

.. image:: layout.png

The cluster is 6944 um2, drawn by ``layout/cluster.py``. Each pixel is
46.3 um by 32.9 um, and the four are mirrored so that their photodiode areas
meet at the centre. The layout has no error in the kit's KLayout DRC deck and
its LVS matches 301 devices and 21 ports. Its C-only extraction is what every
cluster row above simulates.

Limits
------

The items below are open. Each stands in the project's pending list with its
best figure.

- Test mode: XX
- Locked-pixel current: XX nA at fast, 70 C against the 200 pA stretch goal.
- The tester windows at 0.20 and 0.55 V have not had their 40-run spreads
  (``doc/tester.rst``).
- The frame at slow with IREF scaled by 0.99, and the dac bench at ss devices,
  1.32 V and 0 C, stop in ngspice (``doc/crossings.rst``,
  ``doc/crossings-periphery.rst``).
- The benches use a photodiode model with an effective activation energy of
  1.0 eV. With silicon's 1.11 eV no saturation current keeps both the 10 uA,
  0 C and the 100 pA, 70 C open-circuit limits of the specification.
- CI takes XX minutes on 8 cores against the 30 planned.
