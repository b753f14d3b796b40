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
pixel a frame, with about XX codes a decade.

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
main frame in the sign-off run. XX

Specification rows
------------------

The table below is generated from the sign-off run's values (``make
datasheet``). The margin is the distance to the nearer limit, in the row's
unit. A row with no value did not give one in that run, and the section on
limits says why.

.. include:: datasheet_rows.rst

Power
-----

XX

Comparator offset and test mode
-------------------------------

.. image:: plots/offset.png

.. image:: plots/testmode.png

XX

Ramp
----

.. image:: plots/ramp.png

XX

Readout rate and equal crossings
--------------------------------

XX

Layout
------

.. image:: layout.png

XX

Limits
------

XX
