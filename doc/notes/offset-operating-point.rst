Offset samples without an operating point
=========================================

On the extracted cluster, 2 of the 40 slow offset samples (seeds 10 and 39)
stop before the transient: dynamic and true gmin stepping and source stepping
all fail, the transient operating point fails with "timestep too small", and
the last node voltages of the whole bias block read NaN. The stop is named at
the bench photodiode, which is only where Newton gave up.

The extraction adds instances to the netlist, so each seed draws a different
set of mismatch values than it did on the schematic. On the schematic, with the
earlier bias sizes, seed 1 was the one that stopped, and on the schematic with
its estimated loads all 40 had run.

What was tried, on the deck of a failing seed:

- TESTEN low at the start and raised 1 us into PXRST, so that the operating
  point no longer solves the tester bus against the diode short. It still
  failed, and the change stays because the controller sequences TESTEN so.
- The resistor mismatch section swapped for the plain one: the operating point
  solves. The MOS mismatch section swapped for the plain one: it solves too.
  The HBT one swapped: it still fails. So the failure needs a MOS draw and a
  resistor draw of the bias block together.

Not found yet: which device's evaluation turns to NaN first. The row
``offset_sigma`` stays in the pending list with the 38 samples that ran
(1.38 mV sigma).
