Test frames reading one pixel of four
=====================================

The first test frame with the burst read locked all four pixels but the bench
found one read. A burst reads both columns of a row at once and the read port
puts them out on consecutive cycles, so ``latch_strobe`` stays high for two
cycles. The waveform reader took every rising edge of the strobe as one read
and sampled the address in the middle of the pulse, which gave the second
column only. The test frame also stopped as soon as the last pixel locked,
before the read port had put out the second row's burst.

Fix: the reader splits a strobe into one read a clock cycle, each sampled in
the middle of its own cycle (``taplog/codes.py``, tested with a two-cycle
strobe), and the test frame runs three cycles past the last lock. The
mismatch-free frame at slow, 0 C then read all four pixels at code 83.
