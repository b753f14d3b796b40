Bias bench stalling in its supply sweep
=======================================

After the bias resistors were lengthened by 0.064%, the ``bias`` bench at the
crossing of ss devices with 1.32 V and 0 C lost every figure after its
temperature sweep. The operating point of the supply sweep failed, with
trouble in the pnpMPA of the start-up copy that the 1 us supply ramp feeds.

The deck holds four copies of the bias block. The two start-up copies take
their supplies from PWL sources that start at 0 V, so every operating point
and DC sweep saw them unpowered, with their pnpMPA at zero current. The kit's
HBT model is known to stall there. A change of 0.064% in one resistor was
enough to tip the solver.

The start-up copies' sources now carry a DC value equal to the supply, so the
operating point and the sweeps see them powered, and the transient still
ramps them from 0 V. The start-up figures were unchanged (7.58 us at typical
before and after), and the bench runs at the three corners and the four
crossings.
