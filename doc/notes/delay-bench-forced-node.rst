Delay bench at fast firing at CMPEN
===================================

At fast, 70 C the bench photodiode passes about 3.7 uA forward at 0.40 V, and
the drop across the tester's 1 kOhm and the test switch leaves the forced node
at 386.9 mV. The bench holds the ramp at 0.3997 V before its step, 13 mV above
the node, so the pixel fires as soon as CMPEN rises. The bench first printed -24214 ns;
it now checks that the request line is still high just before the step and
prints no figure when it is not. Slow and typical are unaffected (178 ns and 137 ns).

Open: the bench must step the ramp from 0.3 mV below to 4 mV above the node as
measured just before the step, not about the tester's 0.40 V. The row
``decision_delay_corners`` stays pending until then.
