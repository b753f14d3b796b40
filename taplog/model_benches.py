# Decks that give the model its parameters
import pathlib
import re

PIXELS = [(0, 0), (1, 0), (0, 1), (1, 1)]
# Release the frame reset, charge the diode nodes and enable the comparators at the short frame's instants.
RESET_END = 1.5e-6
CHARGE = (1.7e-6, 2.3e-6)
ENABLE = 2.5e-6
CHARGE_EDGE = 50e-9
CHARGE_SIEMENS = 10e-6
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)
CLUSTER_NODE = re.compile(r"\b((?:xtop\.)?xcl)\.((?:\w+\.)*\w+)", re.I)


def is_flat(netlist_text):
    """True for the extracted cluster, whose inner nets are flat names such as xp00_lq."""
    return re.search(r"\bxp00_lq\b", netlist_text, flags=re.I) is not None


def cluster_node(flat, pixel, name):
    """A pixel's inner net as the schematic or the flat extraction names it."""
    column, row = pixel
    return f"xcl.xp{column}{row}{'_' if flat else '.'}{name}"


def flatten_names(line, flat):
    """Write the cluster's hierarchical probes (xcl.xp00.fq) as the flat extraction names them."""
    if not flat:
        return line
    return CLUSTER_NODE.sub(lambda match: f"{match.group(1)}.{match.group(2).replace('.', '_')}", line)


def compose(deck, root, header, netlist, flat):
    """A project deck with the corner's models and the sign-off netlist in place of its own cells.

    The cells come from the netlist and the comparator of the array load from the header, so the
    deck's includes under cells/ are dropped, and those under tb/ are read in place.
    """
    lines = pathlib.Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and match.group(1).startswith("cells/"):
            continue
        if match and not match.group(1).startswith("/"):
            body.append(f".include {root / match.group(1)}")
            continue
        body.append(flatten_names(line, flat))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def code_sources(code):
    """Static code bits into the ramp DAC."""
    return "\n".join(f"VC{bit} c{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(7))


def photodiodes(currents):
    return "\n".join(f"XD{c}{r} pd_{c}_{r} 0 photodiode iph={currents[(c, r)]:.6g}" for c, r in PIXELS)


def charge_sources(levels):
    """A bench conductance on each diode node, pulling it to its level through the charge window.

    The conductance ramps over 50 ns at each end and is exactly zero outside the window.
    """
    start, end = CHARGE
    lines = [f"VCHG charge 0 pwl(0 0 {start:.4g} 0 {start + CHARGE_EDGE:.4g} 1 {end - CHARGE_EDGE:.4g} 1 {end:.4g} 0)"]
    for c, r in PIXELS:
        lines.append(f"BCH{c}{r} pd_{c}_{r} 0 i = {CHARGE_SIEMENS:.3g} * v(charge) * "
                     f"(v(pd_{c}_{r}) - {levels[(c, r)]:.9g})")
    return "\n".join(lines)


def cluster_lines():
    return """XCL pd_0_0 pd_1_0 pd_0_1 pd_1_1 ramp ibpix tbus vlift testen pxrst cmpen
+ rr0 rr1 rc0 rc1 ackr0 ackr1 ackc0 ackc1 vddpix 0 cluster
XPU rr0 rr1 rc0 rc1 q0 q1 q2 q3 vdd 0 aer_pullup"""


def supplies():
    return """VDD vdd 0 {vdd}
VPIX vddpix 0 {vddpix}
VLOAD vddload 0 {vddpix}"""


def idle_controls():
    lines = ["RTB tbus 0 1k", "RTE testen 0 1k"]
    lines += [f"RA{i} {name} 0 1k" for i, name in enumerate(["ackr0", "ackr1", "ackc0", "ackc1"])]
    return "\n".join(lines)


def reset_source():
    """Frame reset from time 0 to the short frame's release.

    The reset starts at time 0, not at the controller's 0.5 us, because with PXRST low every fire and
    lock latch is bistable and the slow operating point failed (doc/notes/model-bench-operating-point.rst).
    """
    return f"VPX pxrst 0 pwl(0 {{vddpix}} {RESET_END * 1e6:.4g}u {{vddpix}} {RESET_END * 1e6 + 0.001:.4g}u 0)"


def voc_deck(header, netlist, root, currents):
    """Open-circuit diode nodes, each held at its bench diode's own level until the tail has settled."""
    ideal = "\n".join(f"XI{c}{r} ideal_{c}_{r} 0 photodiode iph={currents[(c, r)]:.6g}\n"
                      f"EH{c}{r} hold_{c}_{r} 0 ideal_{c}_{r} 0 1\n"
                      f"SH{c}{r} hold_{c}_{r} pd_{c}_{r} hold 0 swhold" for c, r in PIXELS)
    nodes = " ".join(f"v(pd_{c}_{r}) v(ideal_{c}_{r})" for c, r in PIXELS)
    measures = "\n".join(f"let voc_{c}{r} = -1\nmeas tran voc_{c}{r} find v(pd_{c}_{r}) at=58u\n"
                         f"let ideal_{c}{r} = -1\nmeas tran ideal_{c}{r} find v(ideal_{c}_{r}) at=58u"
                         for c, r in PIXELS)
    failed = " + ".join(f"(voc_{c}{r} lt 0) + (ideal_{c}{r} lt 0)" for c, r in PIXELS)
    echoes = "\n".join(f'echo "voc_{c}{r} = $&voc_{c}{r}"\necho "ideal_{c}{r} = $&ideal_{c}{r}"' for c, r in PIXELS)
    return f"""* diode node open-circuit voltage against photocurrent
.include {header}
.include {netlist}
.include {root}/tb/photodiode.sp

* supplies, bias and the ramp DAC at code 0, as while a frame settles
{supplies()}
XBIAS iref ibpix vdd 0 bias
{code_sources(0)}
XDAC iref c0 c1 c2 c3 c4 c5 c6 ramp vlift vdd 0 ramp_dac

* frame reset, comparators off
{idle_controls()}
VPX pxrst 0 pwl(0 {{vddpix}} 1u {{vddpix}} 1.001u 0)
RCE cmpen 0 1k

* photodiodes
{photodiodes(currents)}

* isolated copies of the same photodiodes hold each node at its ideal level until 8 us
* A node opened sooner is lifted by the comparator tail's creep after the reset, and at 100 pA it
* would take a hundred microseconds to come back.
VHOLD hold 0 pwl(0 1 8u 1 8.01u 0)
{ideal}
.model swhold sw(vt=0.5 vh=0 ron=1k roff=1e14)

{cluster_lines()}

.control
set num_threads=1
save {nodes}
tran 20n 58u 0 20n
rusage time

* read the open nodes after 50 us of open circuit, with a sentinel to catch a failed measure
{measures}
let failed = {failed}
if failed gt 0
  echo "error: $&failed open-circuit measures failed"
  quit 1
end
{echoes}
.endc
.end
"""


def cap_deck(header, netlist, root, iph, level):
    """Diode nodes charged from 0 V by a photocurrent far above the diode's own current."""
    currents = {pixel: iph for pixel in PIXELS}
    stops = " ".join(f"when v(pd_{c}_{r}) > {level:.6g}" for c, r in PIXELS)
    nodes = " ".join(f"v(pd_{c}_{r})" for c, r in PIXELS)
    return f"""* diode node capacitance from a constant-current charge
.include {header}
.include {netlist}
.include {root}/tb/photodiode.sp

* supplies, bias and the ramp DAC at code 0
{supplies()}
XBIAS iref ibpix vdd 0 bias
{code_sources(0)}
XDAC iref c0 c1 c2 c3 c4 c5 c6 ramp vlift vdd 0 ramp_dac

* frame reset releases the shorted nodes, comparators off
{idle_controls()}
{reset_source()}
RCE cmpen 0 1k

* photodiodes at {iph:.3g} A
{photodiodes(currents)}

{cluster_lines()}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {nodes}
* stop once every node has passed the top of the window
stop when time > {RESET_END * 1e6:.4g}u {stops}
tran 10n 10u 0 10n
rusage time
wrdata cap.dat {nodes}
.endc
.end
"""


def kick_deck(header, netlist, root, levels, code, end):
    """Diode nodes at 100 pA charged to their level as in a short frame, then CMPEN with the ramp below."""
    currents = {pixel: 100e-12 for pixel in PIXELS}
    nodes = " ".join(f"v(pd_{c}_{r})" for c, r in PIXELS)
    return f"""* CMPEN kick on the floating diode node
.include {header}
.include {netlist}
.include {root}/tb/photodiode.sp
.include {root}/tb/array_load.sp

* supplies, bias and the ramp DAC held at code {code}, loaded as 128 pixels
{supplies()}
XBIAS iref ibpix vdd 0 bias
{code_sources(code)}
XDAC iref c0 c1 c2 c3 c4 c5 c6 ramp vlift vdd 0 ramp_dac
XLOAD ramp cmpen rr0 rr1 rc0 rc1 vddload 0 array_load

* frame reset, node charge and CMPEN at the short frame's instants
{idle_controls()}
{reset_source()}
VCE cmpen 0 pwl(0 0 {ENABLE * 1e6:.4g}u 0 {ENABLE * 1e6 + 0.001:.4g}u {{vddpix}})

* photodiodes at 100 pA
{photodiodes(currents)}
{charge_sources(levels)}

{cluster_lines()}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {nodes} v(ramp)
tran 20n {end * 1e6:.4g}u 0 20n
rusage time
wrdata kick.dat {nodes} v(ramp)
.endc
.end
"""


def ramp_deck(header, netlist, root):
    """Ramp at codes 0 and 127, DC, with the array's comparators enabled on it."""
    return f"""* ramp levels at codes 0 and 127
.include {header}
.include {netlist}
.include {root}/tb/array_load.sp

* supplies, bias and ramp DAC
{supplies()}
XBIAS iref ibpix vdd 0 bias
.param top=0
{chr(10).join(f"VC{bit} c{bit} 0 {{vdd*top}}" for bit in range(7))}
XDAC iref c0 c1 c2 c3 c4 c5 c6 ramp vlift vdd 0 ramp_dac

* comparators of the array enabled on the ramp, request lines pulled up
VCE cmpen 0 {{vddpix}}
XPU rr0 rr1 rc0 rc1 q0 q1 q2 q3 vdd 0 aer_pullup
XLOAD ramp cmpen rr0 rr1 rc0 rc1 vddload 0 array_load

.control
set num_threads=1
op
let bottom_v = v(ramp)
echo "bottom_v = $&bottom_v"
alterparam top = 1
reset
op
let top_v = v(ramp)
echo "top_v = $&top_v"
.endc
.end
"""


def lock_deck(header, netlist, root, flat):
    """A fired pixel locked by its row and column acknowledges."""
    currents = {pixel: 100e-12 for pixel in PIXELS}
    lock = cluster_node(flat, (0, 0), "lq")
    return f"""* lock of a fired pixel from its acknowledges
.include {header}
.include {netlist}
.include {root}/tb/photodiode.sp
.include {root}/tb/array_load.sp

* supplies and bias
{supplies()}
XBIAS iref ibpix vdd 0 bias
VLF vlift 0 0.1

* ramp above every node through the buffer impedance, so that all four pixels fire at CMPEN
VRMP rmps 0 0.6
RRMP rmps ramp 2k

* frame reset and CMPEN, then acknowledge pixel (0,0) by row and half a cycle later by column
RTB tbus 0 1k
RTE testen 0 1k
{reset_source()}
VCE cmpen 0 pwl(0 0 {ENABLE * 1e6:.4g}u 0 {ENABLE * 1e6 + 0.001:.4g}u {{vddpix}})
VAR ackr0 0 pwl(0 0 4u 0 4.0001u {{vdd}})
VAC ackc0 0 pwl(0 0 4.5u 0 4.5001u {{vdd}})
RA1 ackr1 0 1k
RA3 ackc1 0 1k

* photodiodes at 100 pA
{photodiodes(currents)}

{cluster_lines()}
XLOAD ramp cmpen rr0 rr1 rc0 rc1 vddload 0 array_load

.control
set num_threads=1
save v(ackc0) v({lock}) v(vdd) v(vddpix)
tran 10n 6u 0 10n
rusage time

* from the column acknowledge to the lock, both at half supply, the pixel unlocked before
let t_ack = -1
let t_lock = -1
let before = -1
let half = v(vdd)[0] / 2
let half_pix = v(vddpix)[0] / 2
meas tran before find v({lock}) at=3.9u
meas tran t_ack when v(ackc0)=$&half rise=1
meas tran t_lock when v({lock})=$&half_pix rise=1 td=3.9u
if (before lt 0) or (before gt half_pix) or (t_ack lt 0) or (t_lock lt t_ack)
  echo "error: the acknowledged pixel did not lock, or was locked before"
  quit 1
end
let lock_ns = (t_lock - t_ack) * 1e9
echo "lock_ns = $&lock_ns"
.endc
.end
"""


def frame_deck(header, netlist, root, stdcells, currents, levels, start, cycles, locks):
    """A short test frame of the whole circuit, each diode node charged to its level in the open cycle."""
    bits = "\n".join(f"VSC{b} sc{b}s 0 {{{(start >> b) & 1}*vdd}}\nRSC{b} sc{b}s sc{b} 1k" for b in range(7))
    pds = " ".join(f"v(pd_{c}_{r})" for c, r in PIXELS)
    readout = "v(lstb) v(lrow) v(lcol) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(lc6)"
    return f"""* short test frame of the whole circuit
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/cells/taplog.sp
.include {root}/cells/readout_ctrl.sp
.include {root}/tb/photodiode.sp
.include {root}/tb/array_load.sp
.model readout_ctrl_logic d_cosim (simulation="ivlng" sim_args=["./controller.vvp"] delay=200p)

* supplies
VDD vdds 0 {{vdd}}
RDD vdds vdd 1
VPIX vddpixs 0 {{vddpix}}
RPIX vddpixs vddpix 1
VLOAD vddload 0 {{vddpix}}

* clock, reset and a test frame with the test switch left open
VCLK clk 0 pulse(0 {{vdd}} 0.45u 100n 100n 0.4u 1u)
VRST rst 0 pwl(0 0 0.2u 0 0.202u {{vdd}})
RRST rst rst_n 1k
VTF tfs 0 {{vdd}}
RTF tfs test_frame 1k
RTE test_enable 0 1k
{bits}

* tester bus held at VSS
RTB tbus 0 1k

* photodiodes, charged in the open cycle
{photodiodes(currents)}
{charge_sources(levels)}

XTOP pd_0_0 pd_1_0 pd_0_1 pd_1_1 tbus ramp clk rst_n test_frame test_enable sc0 sc1 sc2 sc3 sc4 sc5 sc6
+ rr0 rr1 rc0 rc1 cmpen lstb lrow lcol lc0 lc1 lc2 lc3 lc4 lc5 lc6 vdd vddpix 0 taplog
XLOAD ramp cmpen rr0 rr1 rc0 rc1 vddload 0 array_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {readout} {pds} v(ramp) {" ".join(locks)}
* stop once all four pixels have locked after the frame reset
stop when time > 3u {" ".join(f"when {node} > 0.5" for node in locks)}
* capped at 20 ns as the test-mode frames, so that no step carries a pixel's snap and fire together
tran 100n {cycles + 1}u 0 20n

* run three cycles more, so that the read port puts out the last burst
delete all
let run_until = time[length(time) - 1] + 3e-6
stop when time > $&run_until
resume
rusage time
wrdata frame.dat {readout} {pds} v(ramp)
.endc
.end
"""
