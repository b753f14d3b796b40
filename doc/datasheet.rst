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
otherwise it comes from the clean-clone CI run of commit 5ae4355, in which the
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
     - 39
     - 67
     - 94
     - 108
     - 13.8
   * - slow (ss, 1.08 V, 0 C)
     - 57
     - 83
     - 108
     - 121
     - 12.8
   * - fast (ff, 1.32 V, 70 C)
     - 11
     - 41
     - 73
     - 89
     - 15.6

The model's normal frame at the same four currents reads within one code of
these (``doc/model.rst``), and the model bench holds the model to within 2 LSB
of the transistors' short frames at 100 pA, 1 nA, 10 nA, 1 uA and 10 uA at
every corner.

Specification rows
------------------

Every figure below comes from the clean-clone CI run of commit 5ae4355, in
which ``signoff/taplog.toml`` ended with SIGNOFF OPEN (the test-mode row, see
the limits) and ``signoff/cluster.toml`` with SIGNOFF PASS. The bias start-up
and amplifier figures and the request-line edges were met in that run but its
figures were not kept, so they are taken from the clean-clone CI run of commit
ee6b572, whose bias block, ramp DAC and request pull-ups are the same. The
cluster is the C-only extraction of the layout in every row, and the bias
block, ramp DAC and request pull-ups are schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt (1.2 V, 27 C)
     - slow (ss, 1.08 V, 0 C)
     - fast (ff, 1.32 V, 70 C)
   * - frame, each pixel read once, codes strictly ordered
     - smallest step at least 1
     - 14
     - 13
     - 16
   * - log slope (LSB/decade)
     - at least 9
     - 13.8
     - 12.8
     - 15.6
   * - second frame at 316 pA, 1 nA, 31.6 nA, 3.16 uA, distance from the first frame's line (LSB)
     - at most 2
     - 0.44
     -
     -
   * - pixel power (nW)
     - at most 250
     - 135.1
     -
     -
   * - comparator offset sigma, 40 samples (mV)
     - at most 5
     -
     - 2.58
     -
   * - test mode at 0.40 V, worst code error, 40 samples at 0 C and at 70 C (LSB)
     - at most 5
     -
     - 3 in the 72 samples that ran (unmet, 8 stopped)
     -
   * - decision delay, 4 mV overdrive (ns)
     - at most 500
     - 272
     - 274
     - 288
   * - model against transistors (LSB)
     - at most 2
     - 0
     - 0
     - 0
   * - locked pixel current, stretch goal (pA)
     - at most 200
     -
     -
     - 8413 (unmet)
   * - diode-node leakage shift (LSB)
     - at most 0.72
     - 0.01
     - 0.01
     - 0.65
   * - CMPEN kick and ramp drag on the 100 pA code (LSB)
     - at most 1
     - 0
     - 1
     - 0
   * - ramp settling (LSB)
     - at most 0.5
     - 0.040
     - 0.030
     - 0.220
   * - ramp buffer phase margin (deg)
     - at least 60
     - 66.0
     - 70.7
     - 62.0
   * - ramp at code 127 (V)
     - 0.594 to 0.600
     - 0.5984
     - 0.5980
     - 0.5991
   * - ramp at code 0 (V)
     - 0.040 to 0.060
     - 0.0501
     - 0.0502
     - 0.0505
   * - ramp shift for a 10% supply step (LSB)
     - at most 0.5
     - 0.068
     - 0.029
     - 0.219
   * - ramp excursion as CMPEN rises (mV)
     - at most 40
     - 9.81
     - 9.95
     - 4.82
   * - bias start-up, worse of 1 us and 1 ms supply ramps (us)
     - at most 20
     - 7.58
     - 8.36
     - 8.35
   * - bias amplifier phase margin (deg)
     - at least 60
     - 70.5
     - 73.9
     - 68.4
   * - request line fall / rise on a 128-pixel line (ns)
     - at most 100 / 300
     - 5.8 / 75.2
     - 10.4 / 103.9
     - 4.2 / 63.4
   * - controller bench failures / unknown outputs after reset
     - 0 / 0
     - 0 / 0
     -
     -
   * - controller, worst slack at slow and fast with 5% derate (ns) / route violations
     - at least 0 / 0
     - 0.114 / 0
     -
     -

Power
-----

Each active pixel draws 135.1 nW from VDDPIX at typical, averaged over a frame
(limit 250 nW). The comparators draw a trickle while CMPEN is low and about
400 nA in both stages while enabled, and a locked pixel's comparator draws
nothing. The locked pixel's own supply current at fast, 70 C is 8.4 nA, far
above the 200 pA stretch goal, because its minimum-size logic leaks. The bias
block and ramp DAC run from VDD and are shared by the array.

Comparator offset and test mode
-------------------------------

.. image:: plots/offset.png

The comparator's input pair and mirror are drawn interdigitated with dummies.
Over 40 mismatch samples at slow its untrimmed offset has a sigma of 2.58 mV
(limit 5 mV). Its systematic offset is below 1 mV at every corner.

.. image:: plots/testmode.png

In test mode each node is forced to 0.40 V on TBUS, and every pixel's code is
compared with the mismatch-free circuit's code. In the 72 of 80 samples at
slow that ran (40 at 0 C and 40 at 70 C), the worst pixel was 0 LSB away in 4
samples, 1 LSB in 49, 2 LSB in 16 and 3 LSB in 3, against the 5 LSB limit.
Eight samples stopped in ngspice before their reads (0 C seeds 5, 12, 14, 21,
27 and 39, 70 C seeds 28 and 40), so the row is not met. Each stop comes as a
pixel crosses with almost no overdrive and its comparator output crawls
through mid-supply (``doc/notes/testmode-stops.rst``). The tester procedure
(``doc/tester.rst``) uses the same frames at 0.20, 0.40 and 0.55 V.

Ramp
----

.. image:: plots/ramp.png

The ramp comes from a 128-tap rppd string fed by IREF, which the bias block
makes flat in temperature and supply, through a two-stage Miller buffer. It
settles within half a code at the end of every cycle on a ramp net loaded as
128 pixels, with the comparators enabling and firing. The plot is the slow
corner's staircase from a ``signoff sim`` run of the dac bench (see the
plots' source below). The code 0 and code 127 levels, the settling error and
the buffer's phase margin at each corner are in the rows above.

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
crossings are all read up to code 124 (123 at the specification's 500 ns
decision delay), and a lone pixel up to code 126 (125). The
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

- Test mode at 0.40 V: 8 of 80 samples stop in ngspice, so the row is open.
  The 72 that ran are within 3 LSB.
- Locked-pixel current: 8.4 nA at fast, 70 C against the 200 pA stretch goal.
- The tester windows at 0.20 and 0.55 V have not had their 40-run spreads
  (``doc/tester.rst``).
- The frame at slow with IREF scaled by 0.99, and the dac bench at ss devices,
  1.32 V and 0 C, stop in ngspice (``doc/crossings.rst``,
  ``doc/crossings-periphery.rst``).
- The benches use a photodiode model with an effective activation energy of
  1.0 eV. With silicon's 1.11 eV no saturation current keeps both the 10 uA,
  0 C and the 100 pA, 70 C open-circuit limits of the specification.
- CI takes 70 minutes on 8 cores against the 30 planned, with 482
  CPU-minutes of ngspice analysis (``doc/notes/frame-cpu.rst``).
