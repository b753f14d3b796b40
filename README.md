# taplog-pixel-cluster

taplog-pixel-cluster is a 2x2 cluster of logarithmic pixels for an always-on
scene sensor, in IHP SG13G2 with sg13_lv devices, for 1.08 V to 1.32 V and
0 C to 70 C. Each photodiode works open-circuit, so its node voltage follows the
log of its photocurrent over five decades (100 pA to 10 uA). A global 7-bit ramp
from 0.05 V to 0.60 V (4.33 mV a code) crosses that voltage, the pixel's
comparator fires, and the pixel asks for readout on its row and column request
lines (AER). The readout controller latches the code and the address and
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
its 128 codes with the comparators enabled. A pixel that crosses during code c
is read with code c. A test frame forces every diode node to the tester bus,
starts at a code set by the tester and holds the ramp while a request is
pending, so each pixel latches the code at which it crossed.

## Results

Every figure below comes from one `signoff run signoff/taplog.toml` on a clean
clone (`.ci/run`), simulated on the schematics, since no block is drawn yet.
"stopped" means that ngspice stopped on "timestep too small" in that run, so the
row is not measured there. Every miss stands in `signoff/pending` with its
reason.

| row | limit | tt (1.2 V, 27 C) | slow (ss, 1.08 V, 0 C) | fast (ff, 1.32 V, 70 C) |
|---|---|---|---|---|
| frame codes, 100 pA / 10 nA / 1 uA / 10 uA | strictly ordered, each read once | 41 / 67 / 95 / 109 | stopped at 443 us | 14 / 42 / 74 / 90 |
| frame, smallest code step | at least 1 | 14 | stopped | 16 |
| log slope | at least 9 LSB/decade | 13.6 | stopped | 15.3 |
| pixel power, averaged over a frame | at most 250 nW | 79.5 | | |
| comparator offset sigma, 40 samples | at most 5 mV | | 2.11 (39 samples, 1 stopped) | |
| test mode, worst code error, 40 samples at 0 C and 70 C | at most 5 LSB | | 2 (47 of 80 samples, 33 stopped) | |
| decision delay, 4 mV overdrive | at most 500 ns | 137 | 178 | no figure: the bench steps about 0.40 V, the node sits at 0.387 V |
| locked pixel current (stretch) | at most 200 pA | | | 6805 |
| ramp settling | at most 0.5 LSB | stopped | 0.124 | 0.231 |
| ramp buffer phase margin | at least 60 deg | stopped | 71.5 | 63.7 |
| ramp top / bottom | 0.594 to 0.600 V / 0.04 to 0.06 V | stopped | 0.5980 / 0.0500 | 0.5991 / 0.0504 |
| ramp excursion at CMPEN | at most 40 mV | stopped | 1.08 | 0.73 |
| bias start-up, 1 us and 1 ms supply ramps | at most 20 us | met | met | 8.26 (worst) |
| bias amplifier phase margin | at least 60 deg | met | met | 67.9 (worst) |
| diode-node leakage shift | at most 0.72 LSB | 0.012 | 0.010 | 0.606 |
| CMPEN kick and ramp drag, 100 pA code shift | at most 1 LSB | 0 | 0 | 3 |
| controller bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | |
| controller flow, worst slack / route violations | at least 0 ns / 0 | 0.128 / 0 | | |

The model row is not built yet. The 2x2 cluster is now drawn (`make layout`,
picture in `doc/layout.png`): `signoff run signoff/cluster.toml` passes with no
DRC violation, an LVS match and a decision delay of 453.06 ns at slow on the
extracted cluster (doc/notes/cluster-layout.rst). The table above predates it.

## Set-up

The project needs the tools installed on this machine: ngspice 45 with the IHP
SG13G2 kit's OSDI models under `$PDK_ROOT`, Icarus Verilog 13 (the one built
with libvvp, for ngspice's `d_cosim`), Yosys and the OpenROAD flow scripts under
`$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib, pytest and gdstk (the
layout script), KLayout for the layout picture, and the sign-off command
`signoff`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
stands on the pending list in `signoff/pending`, with its figure and reason.

Run one frame at typical and print the four codes:

```
make frame
```

Pass the tests (unit tests of the measurement code, then `signoff run` on each
configuration in `signoff/`):

```
make test
```

## Blocks

| block | file | contents |
|---|---|---|
| comparator | cells/comparator.sp | PMOS-input two-stage OTA with a boosting transistor, n-well on VDDPIX, output from the ramp-side drain, tail trickle before CMPEN |
| pixel | cells/pixel.sp | comparator, fire and lock latches, request logic, AER pull-downs, diode-short and test T-switches held at VLIFT while off |
| cluster | cells/cluster.sp | four pixels and the PMOS diode on VDDPIX that sets every comparator's current from IBPIX |
| bias | cells/bias.sp | PMOS beta multiplier with start-up, pnpMPA emitter-base current forced across rppd, IREF and IBPIX |
| ramp_dac | cells/ramp_dac.sp | 128-tap rppd string, NMOS switch tree, folded-cascode Miller buffer, VLIFT from tap 12 (written by cells/ramp_dac.py) |
| aer_pullup | cells/aer_pullup.sp | request pull-ups and receivers |
| readout_ctrl | rtl/readout_ctrl.sv | frame sequencer, ramp counter, fixed-priority arbiter, code latch and readback |
| taplog | cells/taplog.sp | top level, included by benches only |

The sizes in the cells come from the project's gm/ID and gate-delay tables,
which `make sizing` builds from ngspice sweeps at the three corners into
`build/sizing/` (python3 -m taplog.sizing).

## Ports of the cluster

| port | direction | meaning |
|---|---|---|
| PD_x_y | analog | diode node of pixel (x, y) |
| RAMP | analog in | global ramp |
| IBPIX | current in | bias current sunk by the bias block from the cluster's PMOS diode |
| TBUS | analog | tester bus, tied to every PD while TESTEN is high |
| VLIFT | analog in | about 0.1 V, holds the middle node of both T-switches while they are off |
| TESTEN, PXRST, CMPEN | in | test switch enable, frame reset, comparator enable |
| REQ_ROW_N[1:0], REQ_COL_N[1:0] | open drain out | requests, active low |
| ACK_ROW[1:0], ACK_COL[1:0] | in | acknowledges, active high |
| VDDPIX, VSS | supply | pixel supply and ground |

## Photodiode model

The benches model each photodiode as a junction with a photocurrent source
(`tb/photodiode.sp`): IS = 2.6e-14 A at 27 C, N = 1, XTI = 3, EG = 1.0 eV,
CJO = 30 fF. It gives an open-circuit voltage of 0.562 V at 10 uA and 0 C and
0.090 V at 100 pA and 70 C, inside the specification's 0.57 V and 0.08 V.
EG is an effective activation energy. By the diode equation, the open-circuit
voltage at 10 uA and 0 C lies 0.493 V above that at 100 pA and 70 C with
silicon's 1.11 eV, whatever the saturation current, which is more than the
0.49 V between the two limits. With 1.0 eV the gap is 0.467 V.

## CPU time

The figures were read from `signoff sim` runs while the benches were written,
on this 8-core machine with other runs beside them, so they are upper bounds.
The whole CI run took about 60 minutes, 57 of them in the spec check.

| bench | CPU per run |
|---|---|
| frame (514 us of the whole circuit) | about 30 min at reltol 1e-4, the CI decks run at 1e-3 |
| testmode (two test frames of the whole circuit, one sample) | 2 to 5 min, 80 runs |
| offset (cluster to its fire, one sample) | about 30 s, 40 runs |
| dac | about 105 s a corner |
| bias, delay, leak, kick, locked | 15 to 45 s a corner |
| logic, flow | 8 s and about 4 min |

The ramp DAC costs more than half of every whole-circuit step (its 254 tree
switches), because each PSP evaluation takes 12 to 19 us here.

## Limits of the readout

A read takes 4 cycles and a change of row 8 (logic bench), so a 128-wide array
could read only tens of pixels per ramp. The IP is the 2x2 cluster. Pixels that
cross together are served in turn and store the code at which their row
request rose, so equal crossings read equal codes. Four pixels crossing
together at code 119 lose two reads when CMPEN falls after code 127.

## Repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | readout controller and its co-simulation wrapper |
| tb/ | ngspice benches, the bench photodiode, the array load and the logic bench |
| flow/ | OpenROAD flow script and settings for the controller |
| taplog/ | sizing tables, code extraction, slope fit and the test-mode bench |
| tests/ | unit tests of the measurement code, and the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
