Ramp sigma at code 81
=====================

The ramp at code 81 is IREF times the string, so the bias block's mismatch and
the DAC's own (string mirror, buffer offset, string resistors) add up there.
The test-mode row forces every pixel to 0.40 V, which is code 81, and needs
all 40 of its slow samples within 5 LSB. The budget for bias and DAC together
is 4 mV sigma at code 81.

Running it
----------

Run the 40 samples with:

.. code-block:: sh

   make ramp-sigma

The target runs ``python3 -m taplog.ramp_sigma`` at the slow corner (ss,
1.08 V, 0 C, worst-case passives), two ngspice runs at a time. Each run is the
bias block feeding the ramp DAC, with the kit's mismatch sections for MOS,
resistors, capacitors and HBT, seeds 1 to 40. The supply ramps up in 1 us,
the code is held at 81, and the ramp is averaged over 35 us to 40 us at the
far end of a ramp net of 128 drawn pixels (two sections of 1.25 kOhm and
0.755 pF). A mismatch-free run gives the level that each
sample is compared with. The target is not part of CI. It fails when a sample
gives no level or when the sigma is over the budget.

Result
------

Schematic, 40 of 40 samples ran, slow corner, in a run of ``make ramp-sigma``
on commit 9127abc:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - mismatch-free ramp at code 81
     - 396.60 mV
   * - sample range
     - 391.14 mV to 402.91 mV
   * - sigma at code 81
     - 3.10 mV (budget 4 mV)
   * - IREF sigma
     - 0.52%
   * - mean shift from the mismatch-free ramp
     - -0.21 mV
   * - worst sample
     - seed 18, +6.32 mV (1.46 LSB)

A straight-line fit of the ramp against IREF over the samples puts 2.74 mV of
the sigma on the bias block and leaves 1.46 mV for the DAC. The worst sample
stays well inside the test-mode row's 5 LSB.
