Bias amplifier headroom at low supply
=====================================

At the crossing of ss devices with best-case passives (1.08 V, 0 C, res, cap
and hbt bcs), the ``bias`` bench moved IREF times R by 0.380% between 1.08 V
and 1.20 V, over the 0.36% of row ``bias_supply``. The amplifier's loop gain
had fallen to 27.9 dB, against 47 dB at typical.

Low-resistance passives raise the forced current, and ss devices at 0 C need
a large gate drive to carry it. The forcing PMOS (``xforce``, 4u/10u, two
units) took 0.67 V of Vsg at 1.08 V, which left its gate, the amplifier's
output, at 0.41 V. The amplifier's input pair sits on a tail at 0.31 V
(the pnpMPA's emitter-base voltage less the pair's Vgs), so the pair's drain
had only 0.10 V and fell into triode. The forced voltage then lay 6.7 mV under
the emitter.

The forcing PMOS now has four units and the CTAT copy two, which keeps the
2:1 ratio and cuts the overdrive by the square root of two. At the same
crossing and 1.08 V the output now sits at 0.49 V and the forced voltage
0.7 mV under the emitter. The loop gain is 47.9 dB or more at every corner
and crossing, and the supply step is 0.044% at worst. The smaller amplifier
error raised the ramp top by about 0.8 mV, so both bias resistors were
lengthened by 0.064% to centre it again. Phase margin stays between 68 and
74 degrees.

Figures from ``signoff sim`` of the ``bias`` bench on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain before (dB)
     - Loop gain after (dB)
     - Supply step before (%)
     - Supply step after (%)
   * - tt
     - 47.6
     - 50.8
     - 0.035
     - 0.019
   * - slow
     - 35.4
     - 50.2
     - 0.140
     - 0.044
   * - fast
     - 47.3
     - 49.9
     - 0.048
     - 0.033
   * - ss, bcs passives
     - 27.9
     - 48.8
     - 0.380
     - 0.038
