Real-number model
=================

The model in ``model/`` describes the cluster and its periphery in
SystemVerilog with real-valued nets, one module a block, around the readout
controller's RTL (``rtl/readout_ctrl.sv``, unchanged). It reads a frame in
about a second, where the transistors need half an hour, so it carries the
records that are too long for ngspice. Every parameter comes from block runs
of the transistors at the same corner, and the ``model`` bench holds the
model's codes to within 2 LSB of the transistors' at 100 pA, 1 nA, 10 nA,
1 uA and 10 uA (row ``model_agreement``).

Equations
---------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Behaviour
   * - ``taplog_pd``
     - Diode node, C dV/dt = Iph - Ileak - IS (exp(V / n Vt) - 1). With
       u = exp(-V / n Vt) the equation is linear in u, so each 5 ns step
       takes its exact solution and stays stable at 10 uA. The node is
       shorted while PXRST is asserted or the pixel is locked, tied to TBUS
       while TESTEN is asserted, and held at the bench's charge level while
       the bench charges it. A floating node steps by KICK_V when its
       comparator is enabled.
   * - ``taplog_ramp``
     - RAMP = BOTTOM_V + code STEP_V.
   * - ``taplog_comparator``
     - The output rises DELAY_NS after RAMP - V(PD) exceeds OFFSET_V while
       enabled, and falls at once when disabled.
   * - ``taplog_pixel``
     - Fire latch set by the comparator and cleared by PXRST. Lock latch set
       LOCK_NS after the fired pixel sees ACK_ROW and ACK_COL together. The
       comparator is enabled while CMPEN is asserted and the pixel is not
       locked. The row pull-down is on while fired and not locked, the column
       pull-down also needs ACK_ROW.
   * - ``taplog_request``
     - Wired request line seen through its receiver, FALL_NS after a pixel
       pulls it and RISE_NS after the last pixel lets go.
   * - ``taplog_model``
     - The four pixels, two row and two column lines, the ramp and the
       controller.
   * - ``taplog_model_tb``
     - A normal frame, a short frame (``+start``, ``+charge0`` to
       ``+charge3``) or a test frame (``+tbus``), with the clock's edges at
       the transistor benches' half-supply instants.

Parameters
----------

Each parameter is measured on the extracted cluster with the schematic bias
block, ramp DAC and request pull-ups of the corner, in decks that the bench
writes into its run folder (``taplog/model_benches.py``, or the project deck
named). The ``cap``, ``kick`` and ``lock`` decks assert PXRST from time 0, so
that their operating point starts from cleared latches
(``doc/notes/model-bench-operating-point.rst``).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Block run
   * - N_VT, IS_A, LEAK_A
     - ``voc_a``, ``voc_b``, ``voc_c``: the cluster with the bias block and
       the ramp DAC at code 0, comparators off, as while a frame settles.
       Each node is held at an isolated bench diode's level until 8 us and
       then left open for 50 us. Nine photocurrents from 100 pA to 10 uA
       give the open-circuit voltages, and a least-squares fit of
       V = N_VT ln((I - LEAK_A) / IS_A + 1) gives the three parameters.
   * - CAP_F
     - ``cap``: the four nodes charged from 0 V at 20 nA after the reset.
       The charge over the swing within 15 mV of the 100 pA level, less the
       fitted diode current.
   * - KICK_V
     - ``kick``: four nodes at 100 pA charged to the 100 pA level in the open
       cycle, the ramp DAC with the array load held four codes below the
       crossing, and CMPEN at 2.5 us. KICK_V is the step at CMPEN that,
       relaxed along the model's own node equation, fits the node from 1 us
       to 12 us after CMPEN by least squares. The node first swings by 6 to
       8 mV while the comparator tail settles and comes back within 2 us, so
       the step is much smaller than that swing.
   * - OFFSET_V
     - ``tb/offset.sp``, the node forced to 0.40 V, mismatch-free.
   * - DELAY_NS
     - ``tb/delay.sp``, 4 mV overdrive at 0.40 V.
   * - BOTTOM_V, STEP_V
     - ``ramp``: DC operating points at codes 0 and 127 of the bias block
       and the ramp DAC with the array's comparators enabled. STEP_V is the
       difference over 127.
   * - FALL_NS, RISE_NS
     - ``tb/aer.sp``, the larger of the row and column line.
   * - LOCK_NS
     - ``lock``: a fired pixel acknowledged by ACK_ROW and 0.5 us later by
       ACK_COL, from ACK_COL to the lock latch, both at half supply.

LOCK_NS moves no code. The controller freezes a row's code from the request
seen at the rising and the falling clock edge, before it acknowledges, and
ACK_COL stays high for half a cycle (500 ns). A lock anywhere within that
half cycle leaves every code and read as it is, and the measured lock takes 2
to 4 ns. DELAY_NS also counts the first part of the row line's fall, which
FALL_NS counts again, a few nanoseconds that move no code.

The bench writes the parameters to ``model_params.json`` in its run folder,
with the corner, the supply, the temperature and every measured open-circuit
voltage. Read them with ``rnm.read_parameters``:

.. code-block:: python

   from taplog import rnm

   params = rnm.read_parameters("build/signoff/taplog.sim.model/spec/model/tt/model_params.json")
   image = rnm.compile_model(params, "build/model/tt")
   reads = rnm.run_frame(image, [100e-12, 10e-9, 1e-6, 10e-6])
   codes = rnm.codes_by_pixel(reads)

Comparison with the transistors
-------------------------------

Run the bench at one corner with:

.. code-block:: sh

   signoff sim signoff/taplog.toml model --corner tt

``python3 -m taplog.model`` runs the block runs two at a time, writes the
parameter file, and then runs two short frames on the model and on the whole
circuit (extracted cluster, controller in ``d_cosim``), the two transistor
frames side by side. A short frame is a test frame with TEST_ENABLE low.
PXRST is asserted from 0.5 us to 1.5 us, both diode switches are then open
for one cycle, and CMPEN rises at 2.5 us. A bench conductance pulls each
diode node to its own measured open-circuit voltage from 1.7 us to 2.3 us and
is exactly zero outside that window, with 50 ns ramps. Each code is then held
for two cycles and while a request waits, so every pixel reads its crossing
code.

.. list-table::
   :header-rows: 1

   * - Frame
     - Pixels (0,0), (1,0), (0,1), (1,1)
     - Start code
   * - a
     - 100 pA, 1 nA, 10 nA, 1 uA
     - four codes below the model's lowest code
   * - b
     - 10 uA on all four
     - four codes below the model's code

The model first reads each frame from code 0 to find its lowest code, then
again from the start code (four codes lower again if one of its pixels reads
at the start code), and the transistors start from the same code. A
transistor pixel that reads at the start code fails the run, because its
crossing is unknown. Each transistor frame stops three cycles after every pixel has
locked. The bench prints every pixel's two codes and
``max_error_lsb``, the largest distance over the eight pixels, and fails on any
ngspice error, failed measure or fit, or missing read.

Results
-------

Each corner comes from the model bench of the clean-clone CI run of commit
12072a6, with the cluster extracted (C only) and the bias block, ramp DAC and
request pull-ups as schematics. The row holds at every corner:

.. list-table::
   :header-rows: 1

   * - Frame, photocurrent
     - tt (1.2 V, 27 C), model / transistors
     - slow (ss, 1.08 V, 0 C)
     - fast (ff, 1.32 V, 70 C)
   * - a, start code
     - 35
     - 53
     - 7
   * - a, 100 pA
     - 38 / 38
     - 57 / 57
     - 10 / 10
   * - a, 1 nA
     - 53 / 53
     - 70 / 70
     - 25 / 25
   * - a, 10 nA
     - 66 / 66
     - 82 / 82
     - 41 / 41
   * - a, 1 uA
     - 94 / 94
     - 108 / 108
     - 73 / 73
   * - b, start code
     - 104
     - 116
     - 85
   * - b, 10 uA, each of the four pixels
     - 108 / 108
     - 120 / 120
     - 89 / 89
   * - ``max_error_lsb`` (at most 2)
     - 0
     - 0
     - 0

The parameters of the same runs:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - N_VT
     - 25.94 mV
     - 23.61 mV
     - 29.80 mV
   * - IS_A
     - 2.70e-14 A
     - 4.52e-16 A
     - 5.36e-12 A
   * - LEAK_A
     - -1.43 pA
     - -1.45 pA
     - -17.15 pA
   * - worst residual of the diode fit
     - 0.44 mV
     - 0.45 mV
     - 1.18 mV
   * - CAP_F
     - 85.9 fF
     - 88.8 fF
     - 90.4 fF
   * - KICK_V
     - -3.08 mV
     - -2.72 mV
     - -2.76 mV
   * - OFFSET_V
     - 0.87 mV
     - 0.86 mV
     - 0.90 mV
   * - DELAY_NS
     - 274.1
     - 294.3
     - 262.6
   * - LOCK_NS
     - 1.86
     - 3.20
     - 1.38
   * - BOTTOM_V
     - 49.65 mV
     - 49.64 mV
     - 50.07 mV
   * - STEP_V
     - 4.3013 mV
     - 4.2834 mV
     - 4.2983 mV
   * - FALL_NS
     - 33.6
     - 60.1
     - 24.6
   * - RISE_NS
     - 116.9
     - 156.4
     - 98.6

In the CI run each corner took 20 to 21 CPU-minutes of ngspice analysis, with
eight simulations side by side on the machine. Frame a takes most of it:

.. list-table::
   :header-rows: 1

   * - Analysis time
     - tt
     - slow
     - fast
   * - block runs
     - 496 s
     - 491 s
     - 464 s
   * - frame a, time points
     - 577 s, 17618
     - 555 s, 16282
     - 594 s, 19201
   * - frame b
     - 197 s
     - 186 s
     - 171 s

The bench compares short frames only. In a normal frame at 100 pA, 10 nA,
1 uA and 10 uA, the model with these parameters (``make model-curves`` with
``MODEL_PARAMS`` set to that run's model folder) reads 39, 66, 94 and 108 at
tt, 57, 82, 108 and 120 at slow, and 10, 41, 73 and 89 at fast. That is
within one code of the transistor frames in the README's results (39, 67, 94,
108; 57, 83, 108, 121; 11, 41, 73, 89), and the model reads low where it
differs.

Limits
------

The model leaves out the effects below, each worth well under one LSB in
these runs. Keep them in mind when you use the model away from the short
frames that it was compared on:

- Leakage is a constant. At fast the node at 100 pA sits below VLIFT, so the
  short switch's PD-side device leaks into it (3.3 mV above the bench diode
  alone), while at 316 pA it leaks out (1.1 mV below). The fit leaves 1.2 mV
  (0.27 LSB) there.
- The bench diode's 100 ohm series resistance adds 1 mV at 10 uA, which the
  fit takes up, leaving 0.45 mV.
- KICK_V is the lasting part of the kick for CMPEN one cycle after the node
  was set, while the comparator tail still creeps after the reset, as in the
  short frame. In a normal frame the tail has settled for 384 cycles when
  CMPEN rises, so the kick differs there (``tb/kick.sp`` measures it with the
  tail settled). The 6 to 8 mV swing in the first 2 us after CMPEN and the
  ramp's drag on the node are not modelled.
- OFFSET_V is measured at 0.40 V only. A run of ``tb/offset.sp`` with the
  node forced to 0.15 V at typical read 0.92 mV against 0.84 mV.
- The comparator fires DELAY_NS after any overdrive. A transistor comparator
  whose overdrive at its crossing code is close to zero can crawl for
  microseconds (``doc/notes/testmode-stops.rst``) and be read a code late.
