Delay bench at fast firing at CMPEN
===================================

At fast, 70 C the bench photodiode passes about 3.7 uA forward at 0.40 V, and
the drop across the tester's 1 kOhm and the test switch leaves the forced node
at 386.9 mV. The bench holds the ramp at 0.3997 V before its step, 13 mV above
the node, so the pixel fires as soon as CMPEN rises. The bench first printed -24214 ns;
it now checks that the request line is still high just before the step and
prints no figure when it is not. Slow and typical are unaffected (178 ns and 137 ns).

Fix: the bench now runs twice in one deck. The first run parks the ramp 50 mV
low and measures the forced node just before the step time. The second steps
the ramp from 0.3 mV below to 4 mV above that voltage, and the bench refuses a
figure if the node moved by more than 0.1 mV between the two runs. Both runs
feed IBPIX from the bias block.

That showed a fault the old step had hidden: at fast the comparator's
systematic offset was 4.3 mV, so a 4 mV overdrive took 1100 ns. See the note on
the comparator's systematic offset.
