Ramp buffer and string
======================

A plain PMOS-pair, NMOS-mirror first stage left the output NMOS in triode at
code 0. The loop gain fell to about 24 dB at fast and the ramp was 1.6 to 8 mV
off. The buffer now has a PMOS-input folded-cascode first stage. Its NMOS
cascodes first had only 0.1 V of drain headroom and gave 1 mV of systematic
offset at fast; a short-channel output NMOS lifts that node to 0.4 V and L 4 um
cascodes take most of the rest (about -0.8 mV remains at fast).

The on-switches' gate tunnelling current, about 0.5 nA per 1u/0.5u switch at
fast, flows into the string. It moved the ramp top 1 LSB for a 10% supply step.
The three tree levels next to the string are now 0.3 um wide and the string
runs at 4 uA. A plain 4u/8u mirror for the string source spread -0.4% to
+0.16% over corners, so the source is a cascoded mirror.

A buffer port named PCASC shorted a bias to IREF through an internal net
``pcasc``, because SPICE ignores case. The port is now CGATE.

In the sign-off run the dac bench at typical stopped at 61 us with "timestep too
small" at node ``iref``, while slow and fast ran through. The stop came from
the staircase's loosened tolerance, not from ``iref`` (see
``dac-bench-timestep.rst``).
