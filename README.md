# taplog-pixel-cluster

taplog-pixel-cluster is a 2x2 cluster of logarithmic pixels for an always-on
scene sensor, in IHP SG13G2 with sg13_lv devices, for 1.08 V to 1.32 V and
0 C to 70 C. Each photodiode works open-circuit, so its node voltage follows the
log of its photocurrent over five decades (100 pA to 10 uA). A global 7-bit ramp
from 0.05 V to 0.60 V (4.33 mV a code) crosses that voltage, the pixel's
comparator fires, and the pixel asks for readout on its row and column request
lines (AER). The readout controller latches the ramp code and the address and
acknowledges. The acknowledged pixel shorts its diode and switches its
comparator off until the next frame.

```
 tester bus TBUS ----------+--------+--------+--------+
                        +--+--+  +--+--+  +--+--+  +--+--+     cluster
 photodiodes (bench) -->|pixel|  |pixel|  |pixel|  |pixel|     comparator, fire and lock latches,
                        | 0,0 |  | 1,0 |  | 0,1 |  | 1,1 |     T-switches, AER pull-downs
                        +--+--+  +--+--+  +--+--+  +--+--+
   RAMP, VLIFT ^            ^ IBPIX                |  REQ_ROW_N[1:0], REQ_COL_N[1:0]
               |            |                      v
          ramp_dac <-IREF- bias              aer_pullup
               ^                                   |
               | code[6:0]                         v
          readout_ctrl (SystemVerilog) --> ACK_ROW[1:0], ACK_COL[1:0], PXRST, CMPEN, TESTEN
```

A frame is 512 cycles of the 1 MHz clock. PXRST shorts every diode in cycle 0,
the diodes settle open-circuit until cycle 384, and the ramp then steps through
its 128 codes with the comparators enabled. A test frame forces every diode node
to the tester bus, skips the settle phase and holds the ramp while a request is
pending, so each pixel latches the code at which it crossed.

## Results

RESULTS_TABLE

## Set-up

You need the installed tools of this machine: ngspice 45 with the IHP kit's
OSDI models, Icarus Verilog with its ngspice `d_cosim` support, Python 3 with
numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list in `signoff/pending`.

Run one frame at typical and print the four codes:

```
make frame
```

Pass the tests (unit tests, then the whole sign-off):

```
make test
```

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `taplog.sp` is the top level, included by benches only |
| rtl/ | readout controller and its co-simulation wrapper |
| tb/ | ngspice benches, the bench photodiode and the array load, the logic bench |
| taplog/ | sizing tables, code extraction, slope fit and the test-mode bench |
| tests/ | unit tests of the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes |
