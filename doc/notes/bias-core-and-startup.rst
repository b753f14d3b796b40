Bias reference: core, leakage and start-up
==========================================

An NMOS beta-multiplier core failed first. Long sg13_lv NMOS have a threshold
near 0.2 V, so a weak-inversion diode fell to 30 to 50 mV at fast, 70 C and the
current came out above PTAT with a 2.5% corner spread. The core is now a PMOS
pair in deep weak inversion (W/L 40 at L 2 um) with its n-well on VDD, and NMOS
devices are used only in strong inversion.

Thin-oxide gate leakage, about 14 pA/um2 at fast, 70 C, took 1.7% of the PTAT
diode's current through 330 um2 of gate, about 5 mV of ramp top. The devices on
that node were made small and IBPIX was moved off it.

Mirror units of W 0.5 um gave 1.1% sigma through the kit's width spread, and
copies made with ``m`` share one mismatch draw. Every mirror is now built from
separate W 1 um, L 60 um units.

The start-up circuit went through four fixes: its kick now also pulls the
cascode's gate (start-up had taken 30 to 40 us), its pull-up is L 40 um (at
L 160 um gate leakage drove the start node to -0.4 V), it senses the PTAT mirror
gate (sensing the cascode bias released the kick too early), and its sense
device is strong enough to turn the kick fully off at slow, 0 C, 1.32 V.

A 3.75 pF compensation capacitor to VDD made the reference amplifier slew for
8 to 10 us at start-up. A 0.6 pF Miller capacitor gives 67 to 75 degrees of
phase margin and about 2 us.
