Comparator firing at enable
===========================

The first comparator used a 0.5/0.5 um second-stage NMOS on the first-stage
node. At the mirror's balance voltage it sank a quarter of the 100 nA load, so
the output sat high with the inputs equal and every comparator fired as soon as
CMPEN rose, 0.3 mV before the ramp crossed.

Fix: the second-stage NMOS has the mirror's length (1/4 um against 2/4 um) and
its load 20 nA (0.4u/2u against the 2u/2u diode), so at balance it sinks a little more than the load and the
output rests low. The cost is a systematic offset of about +1.9 mV at slow,
common to every pixel, which the offset bench prints with the mismatch.

With the benches fed from the bias block, the mismatch-free offset was 1.9 mV at
typical and 4.3 mV at fast, and a 4 mV overdrive took 1100 ns at fast. The
balance ratio of the second stage was 3 there (XM5 sinking about 60 nA at
balance, with the tail's quarter-current trickle, against XM6's 20 nA). XM6 now
carries 40 nA (0.8u/2u), which brings the fast offset to 2.3 mV and the delay to
364 ns on the schematic, at about 6 nW a pixel. The output still rests low with
equal inputs.

On the extracted cluster the mismatch-free offset was 1.45 mV at typical,
1.18 mV at slow and 2.44 mV at fast. The mirror is now 1u/4u and XM5 0.5u/4u,
and the boost is gone (doc/notes/decision-delay-fast.rst). That puts the
mirror's Vgs at fast at 0.155 V instead of 0.12 V. The offset is now 0.85 mV
at typical, 0.81 mV at slow and 1.10 mV at fast. The output still rests low
with equal inputs: the delay bench's 0.3 mV under the node holds the request
line high at every corner and crossing.

The boost is back as a switched copy of XM6 on o2, off until the output
inverter starts to fire, so it does not move the balance point. In a copy of
the offset deck with the ramp started at 0.380 V (0.67 mV/us), the extraction
with the boost reads 1.02 mV at typical, 0.96 mV at slow and 1.10 mV at fast,
against 1.00, 0.93 and 1.21 mV for the extraction without it in the same deck.
