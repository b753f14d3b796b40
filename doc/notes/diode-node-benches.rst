Diode-node benches
==================

Opening the hold on the diode node 1 us after PXRST lifted the open node by
1.9 mV at typical, and it took about 50 us to decay. The comparator tail creeps
up on its trickle for 6 to 8 us after the reset and couples into PD. Both the
leakage and the kick bench hold the node at its ideal voltage 6 us past the
reset.

The first leakage bench ran 200 us of open circuit at a 20 ns step, about
100 s of CPU. The measured node time constant is 11 to 14 us (about 45 fF, not
the 100 fF of the plan), so 50 us reaches 97 to 99% of the final shift. A 200 us
check at fast gave 0.612 LSB against the bench's 0.606.

Reading the leakage from the hold current overestimated it at fast (3.5 mV
against 2.65 mV), because the leakage depends on the gap between PD and VLIFT,
which shrinks as PD rises. The bench measures the open node instead.
