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
is read with code c. The controller reads a row at a time: it acknowledges the
lowest requesting row, reads every requesting column of that row at once, and
samples the request lines on the falling clock edge, half a cycle from every
acknowledge edge (burst read, `doc/notes/burst-read.rst`). A test frame forces
every diode node to the tester bus, starts at a code set by the tester and holds
the ramp while a request is pending, so each pixel latches the code at which it
crossed.

The user guide is `doc/datasheet.rst`. The real-number model is described in
`doc/model.rst`, and the test procedure without light in `doc/tester.rst`.

## Results

Every figure below comes from the clean-clone `.ci/run` of commit 12072a6,
which took 95 minutes on this 8-core machine. The commits after it change
documents and the pending list only. The cluster is the C-only extraction of
the drawn layout in every row, and the bias block, ramp DAC, request pull-ups
and the comparators that stand for the rest of the array are schematics. The
rest of the array's request lines and ramp net carry the wire of drawn pixels,
taken from the cluster's extraction (`tb/array_load.sp`), and the periphery's
own nets carry estimated wire loads. A miss stands in `signoff/pending` with
its reason.

| row | limit | tt (1.2 V, 27 C) | slow (ss, 1.08 V, 0 C) | fast (ff, 1.32 V, 70 C) |
|---|---|---|---|---|
| frame codes, 100 pA / 10 nA / 1 uA / 10 uA | strictly ordered, each read once | 39 / 67 / 94 / 108 | 57 / 83 / 108 / 121 | 11 / 41 / 73 / 89 |
| frame, smallest code step | at least 1 | 14 | 13 | 16 |
| log slope | at least 9 LSB/decade | 13.8 | 12.8 | 15.6 |
| second frame at 316 pA / 1 nA / 31.6 nA / 3.16 uA, distance from the first frame's line | each read once, at most 2 LSB | 0.44 LSB | | |
| pixel power, averaged over a frame | at most 250 nW | 136.1 nW | | |
| comparator offset sigma, 40 samples | at most 5 mV | | 2.18 mV (40 of 40 ran) | |
| test mode at 0.40 V, worst code error, 40 samples at 0 C and 70 C | at most 5 LSB | | 2 LSB (74 of 80 ran, 6 stopped) | |
| near threshold, output inverter's longest time in mid-supply | at most 50 ns | 21.1 | 16.7 | 46.4 |
| near threshold, second stage's resting margin | at least 100 mV | 201.2 | 118.6 | 317.8 |
| real-number model against transistors, 100 pA to 10 uA | at most 2 LSB | 0 | 0 | 0 |
| decision delay, 4 mV overdrive | at most 500 ns | 274 | 294 | 263 |
| locked pixel current (stretch) | at most 200 pA | | | 8752 pA |
| diode-node leakage shift | at most 0.72 LSB | 0.01 | 0.01 | 0.65 |
| CMPEN kick and ramp drag, 100 pA code shift | at most 1 LSB | 0 | 1 | 0 |
| ramp settling | at most 0.5 LSB | 0.277 | 0.291 | 0.346 |
| ramp buffer phase margin | at least 60 deg | 70.2 | 73.9 | 66.7 |
| ramp top / bottom | 0.594 to 0.600 V / 0.04 to 0.06 V | 0.5984 / 0.0501 | 0.5980 / 0.0503 | 0.5991 / 0.0505 |
| ramp supply step / excursion at CMPEN | at most 0.5 LSB / 40 mV | 0.068 / 13.11 | 0.029 / 12.69 | 0.219 / 7.08 |
| bias start-up (worse of the 1 us and 1 ms supply ramps) / amplifier phase margin | at most 20 us / at least 60 deg | 7.58 / 70.5 | 8.36 / 73.9 | 8.35 / 68.4 |
| request fall / rise through the receiver, one pixel on a 128-pixel line (wire of 12.0 fF a pixel, 1.54 pF, on a row line and 20.0 fF a pixel, 2.57 pF, on a column line, and 126 more off pull-down drains) | at most 100 / 300 ns | 33.6 / 116.9 | 60.1 / 156.4 | 24.6 / 98.6 |
| lines of a burst on the extracted cluster back high through the receivers after ACK_COL, same lines | at most 490 ns | 118.4 | 159.5 | 99.5 |
| controller bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | |
| controller flow, worst slack / route violations | at least 0 ns / 0 | 0.114 / 0 | | |

At ss, 1.08 V, 70 C, where the pull-ups carry the least current, the same run
gives a rise of 177.9 ns and a burst released 180.9 ns after ACK_COL. The ramp
net is loaded as 128 pixels, with 128 comparator inputs and the wire of 128
drawn pixels, 11.8 fF and 19.6 ohm a pixel (1.51 pF and 2.5 kOhm in all, in the
dac bench). The request-line and ramp loads, and the pull-ups sized for them,
are described in `doc/notes/request-line-load.rst`.

The near-threshold rows come from `nearthreshold` (`taplog/nearthreshold.py`),
which steps the ramp over the forced node in repeated short test frames and
bisects the comparator's threshold (`doc/notes/near-threshold-bench.rst`). The
comparator's boost is now opened by a trigger stage of its own below the
output inverter's threshold, so the second stage rests low or snaps through
(`doc/notes/comparator-near-threshold.rst`).

The cluster's own configuration, `signoff/cluster.toml`, signs it off on its
own: in the clean-clone CI run of commit 12072a6 it ended with SIGNOFF PASS,
with zero errors in the kit's KLayout DRC deck, an LVS match, 6944 um2, the
extracted decision delay at slow and its planted fault (a missing via on each
diode node) failing LVS.

`signoff/taplog.toml` ended that run with SIGNOFF OPEN, 35 of its 36 rows met
and its three planted faults caught. The test-mode row is the one miss, and it
stands in the pending list: 74 of 80 samples ran, within 2 LSB, and 6 stopped
in ngspice (`doc/notes/testmode-stops.rst`).

## Planted faults

Each fault is a patch in `tests/faults/`. The faults check of `signoff run`
applies it to a copy of the project, and the copy must fail the check named
below.

| fault | slip | fails |
|---|---|---|
| `code_at_latch` | the controller stores the ramp code at the latch instead of the crossing code | the logic bench |
| `bias_kick_unwired` | the start-up kick drains its own gate net instead of the core gate | bias start-up |
| `second_stage_starved` | the comparator's second-stage source XM6 is 20 um long instead of 2 um, in the schematic and the layout alike | decision delay at slow (1391 ns on the extracted cluster, against 294 ns) |
| `layout_missing_via` | no via from each PD track to its PD area | the cluster's LVS |

`second_stage_starved` moves the decision delay, one of the figures that the
real-number model takes. Its XM6 carries about 5 nA at slow, 0 C, instead of
43 nA.

## Set-up

The project needs the tools installed on this machine: ngspice 45 with the IHP
SG13G2 kit's OSDI models under `$PDK_ROOT`, Icarus Verilog 13 (the one built
with libvvp, for ngspice's `d_cosim`), Yosys and the OpenROAD flow scripts under
`$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib, pytest and gdstk (the
layout script), KLayout for the layout picture, and the sign-off command
`signoff`. `make deps` installs the Python packages with pip, and `make frame`,
`make logic`, `make test` and CI run it first. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
stands on the pending list in `signoff/pending`, with its figure and reason.

Run one frame at typical and print the four codes:

```
make frame
```

Run the readout controller's logic bench in Icarus (about 20 s, see
[Logic bench](#logic-bench)):

```
make logic
```

Pass the tests (unit tests of the measurement code, then `signoff run` on each
configuration in `signoff/`):

```
make test
```

Five longer runs stay outside CI. Each writes its results into `doc/`,
failures included:

| target | what it runs | results |
|---|---|---|
| `make crossings` | the delay bench at eight corner crossings, and whole-circuit frames at slow with unequal supplies, with IREF scaled by 0.99, with four 10 uA pixels, and at ss, 1.08 V, 70 C (`tb/crossings.toml`) | `doc/crossings.rst` |
| `make crossings-periphery` | the bias, dac and aer benches at twelve crossings: the rest of the tt, ss and ff by 1.08 V and 1.32 V by 0 C and 70 C grid, and the sign-off extremes with their passives swapped | `doc/crossings-periphery.rst` |
| `make ramp-sigma` | 40 bias and ramp DAC mismatch samples at slow, the ramp's sigma at code 81 | `doc/ramp-sigma.rst` |
| `make tester` | the test-mode bench with TBUS at 0.20, 0.40 and 0.55 V, 40 samples at slow, 0 C and 70 C (`TESTER_SAMPLES` sets the count) | `doc/tester-table.rst` |
| `make model-curves` | the model's transfer curve at 100 photocurrents, its normal frame at the frame bench's currents and a uniform scene at each code, at the three corners, with the parameters of the last sign-off run's model bench (`MODEL_PARAMS` sets the folder) | `build/model/`, plotted by `make datasheet` into `doc/plots/` |

## Blocks

| block | file | contents |
|---|---|---|
| comparator | cells/comparator.sp | PMOS-input two-stage OTA, n-well on VDDPIX, output from the ramp-side drain, tail trickle before CMPEN, and a boosting transistor that a trigger stage of its own on the second-stage output switches on under the output inverter's threshold, so the second stage either rests low or snaps through |
| pixel | cells/pixel.sp | comparator, fire and lock latches, request logic, AER pull-downs, diode-short and test T-switches held at VLIFT while off |
| cluster | cells/cluster.sp | four pixels and the PMOS diode on VDDPIX that sets every comparator's current from IBPIX |
| bias | cells/bias.sp | PMOS beta multiplier with start-up, pnpMPA emitter-base current forced across rppd, IREF and IBPIX |
| ramp_dac | cells/ramp_dac.sp | 128-tap rppd string, NMOS switch tree, folded-cascode Miller buffer, VLIFT from tap 12 (written by cells/ramp_dac.py) |
| aer_pullup | cells/aer_pullup.sp | request pull-ups and receivers |
| readout_ctrl | rtl/readout_ctrl.sv | frame sequencer, ramp counter, fixed-priority burst arbiter, code latch and readback |
| taplog | cells/taplog.sp | top level, included by benches only |

The sizes in the cells come from the project's gm/ID and gate-delay tables,
which `make sizing` builds from ngspice sweeps at the three corners into
`build/sizing/` (python3 -m taplog.sizing).

The cluster is drawn by `layout/cluster.py` (gdstk), which `make layout`
runs into `build/layout/cluster.gds`. Each pixel is 46.3 um by 32.9 um, the four
are mirrored about the cluster's centre so that their photodiode areas meet
there, and each comparator's input pair and mirror are interdigitated with
dummies. `signoff/cluster.toml` holds it to the kit's DRC deck and to LVS
against `cells/cluster.sp`, and every bench of `signoff/taplog.toml` simulates
its C-only extraction in place of the schematic. The drawn cells carry no
estimated wire loads, because the extraction brings the real ones. The picture
below is made by `make plot` from the built GDS (generated, `layout/plot.py`).

![cluster layout](doc/layout.png)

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

`.ci/run` ends by printing each bench's analysis time from the run's own ngspice
logs (`python3 -m taplog.cputime`). ngspice reports wall time for its analysis,
and sign-off runs one simulation a core, so these are close to CPU time. The
figures below are from the clean-clone run of commit 12072a6, which took 95
minutes in all, with 710 CPU-minutes of user time and 721 minutes of ngspice
analysis, alone on the machine. The dac and bias decks print no analysis time,
and the logic bench and the flow are not ngspice.

| bench | simulations | total, CPU-minutes | longest simulation, minutes |
|---|---|---|---|
| testmode | 160 (80 samples, each its own mismatch-free frame and its measured frame) | 506 | 6.2 |
| frame | 4 (one frame at each corner, the second frame at typical) | 94 | 24.4 |
| model | 33 (eleven a corner: its block runs and two short frames) | 62 | 9.9 |
| offset | 40 | 29 | 1.0 |
| nearthreshold | 21 (seven a corner) | 17 | 3.6 |
| aer | 4 (each corner, and slow at 70 C) | 5.4 | 1.6 |
| kick | 3 | 2.3 | 1.1 |
| delay | 3 | 2.0 | 0.9 |
| leak | 3 | 1.9 | 0.8 |
| locked | 1 | 0.6 | 0.6 |
| cluster's delay (`signoff/cluster.toml`) | 1 | 0.6 | 0.6 |

The test-mode bench dominates: each of its 80 samples simulates two test
frames of the whole circuit at reltol 1e-4 and a 20 ns maximum step, its own
mismatch-free frame and then its measured frame, and each code step costs
about a hundred time points while four comparators sit near balance. No
sample reads another run's results. The two frames of the frame bench run side
by side, and so do the model bench's two short frames.
`doc/notes/frame-cpu.rst` gives what was measured and tried on the way. The 30
minutes and 200 CPU-minutes planned for CI are not met, and a 2-core machine
would not finish within CI's time. This stands in the pending list.

## Limits of the readout

The controller reads the four pixels of the cluster in at most two bursts, one a
row. A pixel whose row line falls before the middle of its crossing cycle is
read one cycle later, otherwise two. Four equal crossings are all read up to
code 124 (123 at the specification's 500 ns decision delay), and a lone pixel up
to code 126 (125). Higher codes can't be served, because no request is served
once CMPEN falls after code 127. 10 uA at 0 C crosses at code 121 at slow, so it
keeps two to three codes of margin. A row change costs two cycles. The read port puts
out one read a cycle from a one-entry queue, which serves the two columns of
this cluster, so a wider array would need a wider port or a deeper queue. The
IP is the 2x2 cluster.

Each line of a burst must be back high at its receiver before the falling edge
half a cycle after ACK_COL, where the controller samples the lines again, or
its pixel is read a second time. Row `request_release` holds it under 490 ns,
which leaves 10 ns for ACK_COL's clock-to-output delay and the sampling
flip-flop's setup. On lines loaded as 128 drawn pixels it takes at most 181 ns
(ss, 1.08 V, 70 C).

A pixel that fires while another pixel of its row still holds the row line, or
before the controller has seen that line released at a clock edge, is read with
the code at which the line fell. That code lies below its own crossing by as
many codes as the row line stayed low before the pixel fired.

## Logic bench

The logic bench runs `rtl/readout_ctrl.sv` in Icarus with the real-number
model's own modules around it (`tb/logic/model_array.sv`). Four `taplog_pixel`
instances hold the diode nodes, comparators, fire and lock latches and request
pulls, `taplog_request` wires the row and column lines, and `taplog_ramp` is
driven by the controller's code. You run it with `make logic`, which calls
`python3 tb/logic/run.py` as sign-off does, and its logs go to `build/logic/`.

Every case places each pixel at a code c. In a normal frame the pixel gets the
photocurrent whose settled node lies half a code below the level at which code c
passes it, from the diode equation inverted:

```
Iph = IS (exp(V / n Vt) - 1) + Ileak,   V = 0.05 V + (c - 0.5) * 4.33 mV - offset
```

In a test frame the pixel's TBUS input is forced to V instead. Each pixel has its
own TBUS input in the bench, so one test frame can hold unequal levels, such as a
pixel that crosses one code low. A pixel that must not cross gets 100 uA (a node
of 0.645 V) or 0.70 V on its bus, both above the ramp's top.

| parameter | value |
|---|---|
| n Vt | 35 mV |
| IS | 1 pA |
| node leakage | 10 pA |
| node capacitance | 100 fF |
| CMPEN kick | 0 V |
| ramp | 0.05 V and 0.55 V / 127 a code |
| diode time step | 250 ns |

The bench sets the diode's time step to 250 ns. The node's update is exact for
a constant current over a step, and the model's own 5 ns step would cost about a
second of Icarus time a frame.

Every case runs at five timing sets. L is the latency from the crossing cycle to
the latch of a lone pixel, in cycles.

| set | decision (ns) | line fall / rise (ns) | lock (ns) | ACK_COL falls late by (ns) | offset (mV) | L |
|---|---|---|---|---|---|---|
| nominal | 300 | 100 / 300 | 20 | 0 | 2 | 1 |
| fast | 20 | 10 / 40 | 5 | 0 | -2 | 1 |
| slow | 450 | 100 / 300 | 50 | 0 | 4 | 2 |
| limit | 500 | 100 / 300 | 50 | 0 | 5 | 2 |
| skew | 300 | 100 / 300 | 0.1 | 1 | 0 | 1 |

The expected code of a pixel comes from the model, never from the controller. It
is the first code at which the model's ramp exceeds the model's node by the
offset while CMPEN is high. A pixel that crosses at any code other than the one
it was placed at fails, which catches a placement that no longer fits the model.
Every crossing pixel must then be read exactly once with its expected code, and
the readback must agree. Every other difference counts in `failures`, except two
limits of the readout, which are listed and counted apart:

- A row that can't be read before CMPEN falls loses its reads. The sweep of four
  equal crossings counts them in `equal_lost` and `equal_unserved`.
- In a normal frame, a pixel read with the code at which its row line fell
  counts in `row_code_reads`. The bench takes that code from the model's line and
  ramp, and accepts it only below the pixel's own crossing.

| case | frames |
|---|---|
| four separated crossings at 38, 93, 107 and 66, with their latency | normal |
| start code 76 and all four at 81, then (1,1) at 80 and the others at 81 (review R1), then one row at 81 and 82 | test |
| (1,1) deciding in 1.6 us at 81, alone and with the other three at 81 | test |
| TESTEN set apart from the test-frame input, both ways | normal and test |
| a lone pixel at 124, 125, 126 and 127, then one pixel at each of them | normal |
| four at 123 and four at 124, each followed straight away by a test frame | normal and test |
| one row at 40 and 48 (R9), then at 40 and each code from 41 to 60 | normal |
| (1,0) firing 495 ns into the burst of (0,0), its row line falling in 2 ns and its column line in 7 ns | normal |
| four at 66 (readout rate, R12), then (0,0) and (0,1) at 119 | normal |
| four at each code from 100 to 127 (R5, R21) | normal |
| reset during a two-column burst, then (1,0) alone at 55 | normal |

The two cases with a pixel of its own delays are built as images of their own
(case groups `late_decision` and `late_fire` in `run.py`). Unknown outputs are
counted from each reset to the end of the next frame. A run of `make logic`
gives the figures below, each the worst over the timing sets, and failures and
unknown outputs summed over them.

| figure | meaning | value |
|---|---|---|
| failures | differences from the expected reads, over every set | 0 |
| unknown_outputs | unknown controller output bits after reset, over every set | 0 |
| row_code_reads | listed reads at the row's code | 5 |
| equal_119_lost | reads lost of four at 119 | 0 |
| equal_lost, equal_unserved | listed reads lost of four equal crossings from 100 to 127 | 12, 12 |
| equal_top_code | highest code at which four equal crossings are all read | 123 (124 at L = 1) |
| cycles_per_read | cycles between reads of one burst | 1 |
| cycles_row_change | cycles from one row's burst to the next | 2 |
| read_latency | cycles from the crossing to the first latch of four at 66 | 2 (1 at L = 1) |

The planted fault `tests/faults/code_at_latch.patch`, which latches the ramp's
code in place of the row's crossing code, gives 845 failures.

## Repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | readout controller and its co-simulation wrapper |
| tb/ | ngspice benches, the bench photodiode, the array load, the logic bench around the model's pixels and the crossing configuration |
| layout/ | the cluster's layout script and its picture script |
| flow/ | OpenROAD flow script and settings for the controller |
| model/ | real-number SystemVerilog model of the cluster and its periphery (`doc/model.rst`) |
| taplog/ | sizing tables, code extraction, slope fit, the test-mode bench and its tester windows, the model bench and its fits, the model sweeps, the datasheet plots, the crossing runs and the CPU summary |
| tests/ | unit tests of the measurement code, and the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its plots, model description, tester procedure, design review table and design notes |
