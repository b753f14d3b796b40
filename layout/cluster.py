# 2x2 pixel cluster layout
import sys
from pathlib import Path

import gdstk

# Device sizes as in the netlist: total W (um), L (um), fingers
SIZES = {
    # comparator
    "XMENP": (0.15, 0.13, 1),
    "XMENN": (0.15, 0.13, 1),
    "XMTKP": (0.15, 0.13, 1),
    "XMTKN": (0.15, 0.13, 1),
    "XMGP": (0.3, 0.13, 1),
    "XMGU": (0.15, 0.13, 1),
    "XMT": (4.0, 2.0, 2),
    "XMTK": (1.0, 2.0, 1),
    "XMTKS": (1.0, 0.13, 1),
    "XM1": (8.0, 1.0, 4),
    "XM2": (8.0, 1.0, 4),
    "XM3": (1.0, 4.0, 2),
    "XM4": (1.0, 4.0, 2),
    "XM5": (0.5, 4.0, 1),
    "XM6": (0.8, 2.0, 1),
    "XM7": (0.15, 0.13, 1),
    "XMDN": (0.15, 0.13, 1),
    "XMDP": (0.6, 0.13, 1),
    "XMBC": (0.8, 1.0, 1),
    "XMB": (0.8, 0.13, 1),
    "XMOP": (0.3, 0.25, 1),
    "XMON": (0.15, 0.13, 1),
    "XMOP2": (0.15, 0.13, 1),
    "XMON2": (0.15, 0.13, 1),
    # pixel logic
    "XMF1P": (0.15, 0.13, 1),
    "XMF2P": (0.15, 0.13, 1),
    "XMF1N": (0.15, 0.13, 1),
    "XMF2N": (0.15, 0.13, 1),
    "XMF3P": (0.15, 0.13, 1),
    "XMF4P": (0.15, 0.13, 1),
    "XMF3N": (0.15, 0.13, 1),
    "XMF4N": (0.15, 0.13, 1),
    "XMF5P": (0.15, 0.13, 1),
    "XMF5N": (0.15, 0.13, 1),
    "XMR1P": (0.15, 0.13, 1),
    "XMR2P": (0.15, 0.13, 1),
    "XMR1N": (0.15, 0.13, 1),
    "XMR2N": (0.15, 0.13, 1),
    "XML1P": (0.15, 0.13, 1),
    "XML2P": (0.15, 0.13, 1),
    "XML3P": (0.15, 0.13, 1),
    "XML4P": (0.15, 0.13, 1),
    "XML1N": (0.15, 0.13, 1),
    "XML2N": (0.15, 0.13, 1),
    "XML3N": (0.15, 0.13, 1),
    "XML4N": (0.15, 0.13, 1),
    "XML5P": (0.15, 0.13, 1),
    "XML6P": (0.15, 0.13, 1),
    "XML5N": (0.15, 0.13, 1),
    "XML6N": (0.15, 0.13, 1),
    "XME1P": (0.15, 0.13, 1),
    "XME3P": (0.15, 0.13, 1),
    "XME1N": (0.15, 0.13, 1),
    "XME3N": (0.15, 0.13, 1),
    "XME4P": (0.15, 0.13, 1),
    "XME4N": (0.15, 0.13, 1),
    "XMS1P": (0.15, 0.13, 1),
    "XMS2P": (0.15, 0.13, 1),
    "XMS1N": (0.15, 0.13, 1),
    "XMS2N": (0.15, 0.13, 1),
    "XMS3P": (0.15, 0.13, 1),
    "XMS3N": (0.15, 0.13, 1),
    "XMT1P": (0.15, 0.13, 1),
    "XMT2P": (0.15, 0.13, 1),
    "XMT1N": (0.15, 0.13, 1),
    "XMT2N": (0.15, 0.13, 1),
    "XMT3P": (0.15, 0.13, 1),
    "XMT3N": (0.15, 0.13, 1),
    "XMSA": (0.5, 0.13, 1),
    "XMSB": (0.5, 0.13, 1),
    "XMSL": (0.15, 0.13, 1),
    "XMTA": (1.5, 0.13, 1),
    "XMTB": (1.5, 0.13, 1),
    "XMTL": (0.15, 0.13, 1),
    "XMRR": (0.3, 0.13, 1),
    "XMRC1": (0.3, 0.13, 1),
    "XMRC2": (0.3, 0.13, 1),
    # cluster
    "XMD": (2.0, 2.0, 1),
}

# Device rows of one pixel: columns of diffusion alternate with DEVICE:GATE
# fingers; the comparator's own nets carry a cmp_ prefix
COMPARATOR_P = [
    "VDDPIX XMTKP:lqb cmp_trkb",
    "VDDPIX XMTK:VBP cmp_tk XMTKS:cmp_trkb cmp_tail",
    "VDDPIX XMT:cmp_vbl cmp_tail XMT:cmp_vbl VDDPIX",
    "dummy XM1",
    "cmp_n1 XM1:RAMP cmp_tail XM2:PD cmp_n2 XM2:PD cmp_tail XM1:RAMP "
    "cmp_n1 XM1:RAMP cmp_tail XM2:PD cmp_n2 XM2:PD cmp_tail XM1:RAMP cmp_n1",
    "dummy XM1",
    # The boost's switch shares XM6's o2 column, so o2 gets no stub of its own. A separate switch
    # on o2 added 1.9 fF to o2 and slowed the decision.
    "VDDPIX XMBC:cmp_vbl cmp_bst XMB:cmp_det cmp_o2 XM6:cmp_vbl VDDPIX",
    "VDDPIX XMOP:cmp_o2 cmp_outb",
    "VDDPIX XMOP2:cmp_outb out",
    "VDDPIX XMENP:en cmp_enb",
    "VDDPIX XMGU:en cmp_vbl",
    "VDDPIX XMDP:VBP cmp_det",
    # The row ends next to PD's stub to its area, so end it on the quiet VBP column. With a cmp_vbl
    # column there, PD took 0.43 fF from cmp_vbl, which steps at CMPEN.
    "cmp_vbl XMGP:cmp_enb VBP",
]
# the second stage sits under its load, beside the mirror
COMPARATOR_N = [
    "VSS XMTKN:lqb cmp_trkb",
    "VSS XMENN:en cmp_enb",
    "dummy XM3",
    "cmp_n1 XM4:cmp_n2 VSS XM3:cmp_n2 cmp_n2 XM3:cmp_n2 VSS XM4:cmp_n2 cmp_n1",
    "dummy XM3",
    "VSS XM5:cmp_n1 cmp_o2",
    "cmp_o2 XM7:cmp_enb VSS XMON:cmp_o2 cmp_outb",
    "cmp_det XMDN:cmp_o2 VSS XMON2:cmp_outb out",
]
# Comparator tracks from the PMOS row up. The high-impedance nodes n1 and o2
# and the diode node PD have empty slots beside them, and PD runs beside the
# bias line and the static lock lines, because coupling from a switching net
# slows a decision or kicks PD. The enable line once ran two pitches from PD and
# put 2 fF on it, which kicked PD by 40 mV at CMPEN. The boost trigger's det
# runs beside en, which lifts it away from its threshold at CMPEN.
COMPARATOR_TRACKS = ["RAMP", "", "VBP", "PD", "", "lqb", "cmp_trkb", "cmp_enb", "cmp_outb", "out", "en", "cmp_det",
                     "cmp_tail", "cmp_vbl", "cmp_n2", "", "cmp_n1", "", "cmp_o2"]
PD_SHIELDS = ["VLIFT", "TBUS"]
LOGIC_P = [
    "VDDPIX XMF1P:PXRST fq1 XMF2P:fqb fq",
    "VDDPIX XMF3P:out fb1 XMF4P:fq fqb",
    "VDDPIX XMF5P:fq fqn",
    "VDDPIX XMR1P:fqn rq1 XMR2P:lq req",
    "VDDPIX XML4P:lq lk1 XML1P:ACK_ROW lqb XML2P:ACK_COL lk1 XML3P:req lqb",
    "VDDPIX XML5P:PXRST lq1 XML6P:lqb lq",
    "VDDPIX XME1P:CMPEN enb XME3P:lqb VDDPIX",
    "VDDPIX XME4P:enb en",
    "VDDPIX XMS1P:PXRST sh1 XMS2P:lq shb",
    "VDDPIX XMS3P:shb sh",
    "VDDPIX XMT1P:TESTEN tsb XMT2P:lqb VDDPIX",
    "VDDPIX XMT3P:tsb ts",
]
LOGIC_N = [
    "VSS XMF1N:PXRST fq XMF2N:fqb VSS",
    "VSS XMF3N:out fqb XMF4N:fq VSS",
    "VSS XMF5N:fq fqn",
    "VSS XMR1N:fqn req XMR2N:lq VSS",
    "VSS XML3N:req lk3 XML2N:ACK_COL lk2 XML1N:ACK_ROW lqb XML4N:lq VSS",
    "VSS XML5N:PXRST lq XML6N:lqb VSS",
    "enb XME1N:CMPEN en1 XME3N:lqb VSS",
    "VSS XME4N:enb en",
    "VSS XMS1N:PXRST shb XMS2N:lq VSS",
    "VSS XMS3N:shb sh",
    "tsb XMT1N:TESTEN ts1 XMT2N:lqb VSS",
    "VSS XMT3N:tsb ts",
    "PD XMSA:sh sm XMSB:sh VSS",
    "sm XMSL:shb VLIFT",
    "PD XMTA:ts tm XMTB:ts TBUS",
    "tm XMTL:tsb VLIFT",
    "REQ_ROW_N XMRR:req VSS XMRC2:req rc1 XMRC1:ACK_ROW REQ_COL_N",
]

# Pixel ports: tracks of EDGE nets run from edge to edge and join the mirrored
# neighbour; OUTER nets stop short of the inner edge
EDGE = ["RAMP", "VBP", "TBUS", "VLIFT", "TESTEN", "PXRST", "CMPEN", "REQ_ROW_N", "ACK_ROW"]
OUTER = ["REQ_COL_N", "ACK_COL"]
PORTS = EDGE + OUTER + ["PD", "VDDPIX", "VSS"]

# Layers (GDS number, datatype) from the kit's layer map
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
NWELL = (31, 0)

# Drawing rules in um, from the kit's layout rules (a few with margin)
CONT_SIZE = 0.16
CONT_PITCH = 0.34
ACTIV_CONT = 0.07
GATE_CONT = 0.11
VIA_SIZE = 0.19
PITCH = 0.48            # stubs and tracks
STUB_WIDTH = 0.22
TRACK_WIDTH = 0.26
VIA_END = 0.145         # via centre to the end of the wire around it
DEVICE_GAP = 0.31       # outline to outline in a row
RAIL_OFFSET = 0.65      # widest device edge to rail centre
TRACK_OFFSET = 0.72     # row edge to nearest track
TAP_PITCH = 1.0
PD_SIZE = 3.0           # photodiode area left at the centre corner
LINE_PITCH = 0.6        # vertical lines at the cluster's sides
EDGE_MARGIN = 0.9


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA_SIZE)


def label(cell, text, pin, text_layer, x0, y0, x1, y1):
    rect(cell, pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=text_layer[0], texttype=text_layer[1]))


class Device:
    """Diffusion columns and gate fingers of one or more devices that share a strip of active."""

    def __init__(self, kind, spec):
        self.kind = kind
        self.dummy = spec.startswith("dummy")
        if self.dummy:
            like = spec.split()[1]
            width, _, fingers = SIZES[like]
            rail = self.rail
            words = [rail, f"{like}:{rail}", rail]
            self.finger_width = width / fingers
        else:
            words = spec.split()
        self.columns = words[0::2]
        self.gates = [tuple(word.split(":")) for word in words[1::2]]
        self.lengths = [SIZES[name][1] for name, _ in self.gates]
        widths = {SIZES[name][0] / SIZES[name][2] for name, _ in self.gates}
        if not self.dummy:
            assert len(widths) == 1, f"{spec}: devices sharing active need one finger width"
            self.finger_width = widths.pop()
            for name, _ in self.gates:
                fingers = sum(gate == name for gate, _ in self.gates)
                assert fingers == SIZES[name][2], f"{name}: {fingers} fingers drawn, {SIZES[name][2]} sized"
        # a narrow device's contact pad must clear the gate as active, not only as contact
        clearance = 0.22 if self.finger_width < 0.3 else GATE_CONT + CONT_SIZE / 2
        self.offsets = [0.0]
        for length in self.lengths:
            self.offsets.append(snap(self.offsets[-1] + max(2 * PITCH, length + 2 * clearance)))
        self.x = None

    @property
    def rail(self):
        return "VDDPIX" if self.kind == "p" else "VSS"

    def span(self):
        return self.offsets[-1] + 2 * 0.155

    def gate_x(self, index):
        return (self.offsets[index] + self.offsets[index + 1]) / 2

    def contacts(self):
        """Contact centres along W, from the channel side."""
        width = max(self.finger_width, 2 * ACTIV_CONT + CONT_SIZE)
        count = int((width - 2 * ACTIV_CONT - CONT_SIZE) / CONT_PITCH + 1e-6) + 1
        return [0.15 + n * CONT_PITCH for n in range(count)]

    def terminals(self, routed):
        """(x offset, local y, net) of every terminal that needs a stub."""
        if self.dummy:
            return []
        found = [(offset, 0.15, net) for offset, net in zip(self.offsets, self.columns) if net in routed]
        found += [(self.gate_x(n), -0.22, net) for n, (_, net) in enumerate(self.gates) if net in routed]
        return found


class Row:
    """A row of devices facing its channel; local y grows from the channel toward the rail."""

    def __init__(self, kind, specs):
        self.kind = kind
        self.devices = [Device(kind, spec) for spec in specs]
        self.width = max(device.finger_width for device in self.devices)
        self.rail_offset = self.width + RAIL_OFFSET
        self.edge = None
        self.sign = None

    @property
    def rail(self):
        return "VDDPIX" if self.kind == "p" else "VSS"

    def y(self, local):
        return self.edge + self.sign * local

    def place(self, device, x, routed, tracks, stubs):
        """Put the device at the first x from here where its stubs are free; returns where the next may start."""
        while True:
            candidate = [(x + 0.155 + dx, self.y(ly), net) for dx, ly, net in device.terminals(routed)]
            wires = [stub_span(px, py, tracks[net], net) for px, py, net in candidate]
            if all(stubs.free(*wire) for wire in wires):
                break
            x = snap(x + 0.02)
        device.x = x + 0.155
        for wire in wires:
            stubs.add(*wire)
        return snap(x + device.span() + DEVICE_GAP)

    def draw(self, cell, routed):
        for device in self.devices:
            self.draw_device(cell, device, routed)

    def box(self, cell, layer, x0, ly0, x1, ly1):
        rect(cell, layer, x0, self.y(ly0), x1, self.y(ly1))

    def draw_device(self, cell, device, routed):
        width = device.finger_width
        rail = self.rail_offset
        x0 = device.x

        # draw the active, widened under the contacts of a narrow device
        self.box(cell, ACTIV, x0 - 0.15, 0, x0 + device.offsets[-1] + 0.15, width)
        if width < 0.3:
            for offset in device.offsets:
                self.box(cell, ACTIV, x0 + offset - 0.15, 0, x0 + offset + 0.15, 0.3)

        # draw the gates with their contact pads
        for n, length in enumerate(device.lengths):
            gx = x0 + device.gate_x(n)
            pad = max(length, 0.3)
            if device.dummy:
                self.box(cell, GATPOLY, gx - length / 2, -0.18, gx + length / 2, width + 0.37)
                self.box(cell, GATPOLY, gx - pad / 2, width + 0.07, gx + pad / 2, width + 0.37)
                self.box(cell, CONT, gx - 0.08, width + 0.14, gx + 0.08, width + 0.30)
                continue
            self.box(cell, GATPOLY, gx - length / 2, -0.07, gx + length / 2, width + 0.18)
            self.box(cell, GATPOLY, gx - pad / 2, -0.37, gx + pad / 2, -0.07)
            self.box(cell, CONT, gx - 0.08, -0.30, gx + 0.08, -0.14)
            self.box(cell, METAL1, gx - 0.155, -0.375, gx + 0.155, -0.065)
            if device.gates[n][1] in routed:
                via1(cell, gx, self.y(-0.22))

        # draw the source and drain columns
        centres = device.contacts()
        for offset, net in zip(device.offsets, device.columns):
            cx = x0 + offset
            for cy in centres:
                square(cell, CONT, cx, self.y(cy), CONT_SIZE)
            top = rail if net == self.rail else centres[-1] + 0.2
            self.box(cell, METAL1, cx - 0.13, centres[0] - 0.2, cx + 0.13, top)
            if net in routed and not device.dummy:
                via1(cell, cx, self.y(0.15))

        # tie a dummy's gate, source and drain to the rail in one piece of metal
        if device.dummy:
            self.box(cell, METAL1, x0 - 0.13, centres[0] - 0.2, x0 + device.offsets[-1] + 0.13, rail)

    def draw_rail(self, cell, x0, x1, tap0, tap1, open_end):
        """Rail with its tap; an open end continues into the mirrored pixel."""
        y = self.y(self.rail_offset)
        rect(cell, METAL1, x0, y - 0.18, x1, y + 0.18)
        rect(cell, ACTIV, tap0, y - 0.15, tap1, y + 0.15)
        if self.kind == "n":
            rect(cell, PSD, tap0 - 0.03, y - 0.18, tap1 if open_end else tap1 + 0.03, y + 0.18)
        count = int((tap1 - tap0 - 0.4) / TAP_PITCH)
        for n in range(count + 1):
            square(cell, CONT, tap0 + 0.2 + n * TAP_PITCH, y, CONT_SIZE)

    def extent(self):
        return self.devices[0].x - 0.155, self.devices[-1].x + self.devices[-1].span() - 0.155


def stub_span(x, y_terminal, y_track, net):
    return x, min(y_terminal, y_track) - VIA_END, max(y_terminal, y_track) + VIA_END, net


class Stubs:
    """Vertical second-metal wires; a new one may not come within a pitch of another."""

    def __init__(self):
        self.wires = []

    def free(self, x, y0, y1, net):
        for ox, oy0, oy1, onet in self.wires:
            if abs(ox - x) >= PITCH - 1e-6:
                continue
            if abs(ox - x) < 1e-6 and onet == net and y0 <= oy1 + 1e-6 and oy0 <= y1 + 1e-6:
                continue
            if y1 + 0.25 <= oy0 or oy1 + 0.25 <= y0:
                continue
            return False
        return True

    def add(self, x, y0, y1, net):
        self.wires.append((x, y0, y1, net))

    def first_free(self, start, y0, y1, net, stop=None):
        x = start
        while not self.free(x, y0, y1, net):
            x = snap(x + 0.02)
            assert stop is None or x <= stop, f"no room for a wire of {net}"
        return x


def pixel_cell():
    """One pixel with its PD area at the top right; returns the cell and where its nets reach the edges."""
    cell = gdstk.Cell("pixel")
    rows = {
        "logic_n": Row("n", LOGIC_N),
        "logic_p": Row("p", LOGIC_P),
        "comparator_p": Row("p", COMPARATOR_P),
        "comparator_n": Row("n", COMPARATOR_N),
    }
    tiers = {"logic": ("logic_n", "logic_p"), "comparator": ("comparator_p", "comparator_n")}

    # find which nets need stubs, and in which channel
    uses = {}
    for tier, names in tiers.items():
        for name in names:
            for device in rows[name].devices:
                if device.dummy:
                    continue
                nets = [net for net in device.columns if net != device.rail] + [net for _, net in device.gates]
                for net in nets:
                    uses.setdefault(net, []).append((tier, name))
    routed = {net for net, where in uses.items() if len(where) > 1 or net in PORTS}
    tiers_of = {net: {tier for tier, _ in where} for net, where in uses.items()}

    # order the logic tracks by the share of terminals in the row above, so that
    # stubs from the two sides can share an x; wires from the comparator's
    # channel count as PMOS terminals, since they arrive through that row
    def order(tier, above, pmos_side):
        nets = [net for net in uses if net in routed and tier in tiers_of[net]]

        def share(net):
            here = [name for where, name in uses[net] if where == tier]
            crossing = len(tiers_of[net]) > 1
            upper = sum(name == above for name in here) + crossing * (pmos_side == above)
            return upper / (len(here) + crossing), net
        return sorted(nets, key=share)
    logic_tracks = order("logic", "logic_p", "logic_p")

    # shield PD between the quiet VLIFT and TBUS lines, since a kick on PD moves its code
    logic_tracks = [net for net in logic_tracks if net not in PD_SHIELDS]
    at = logic_tracks.index("PD")
    logic_tracks[at:at + 1] = ["", PD_SHIELDS[0], "PD", PD_SHIELDS[1], ""]
    comparator_tracks = COMPARATOR_TRACKS
    assert sorted(filter(None, comparator_tracks)) == sorted(order("comparator", "comparator_n", "comparator_p"))

    # stack the rows from the bottom edge (logic NMOS rail) to the top edge (comparator NMOS rail)
    logic_n, logic_p = rows["logic_n"], rows["logic_p"]
    comparator_p, comparator_n = rows["comparator_p"], rows["comparator_n"]
    logic_n.sign, logic_n.edge = -1, logic_n.rail_offset
    tracks = {"logic": {}, "comparator": {}}
    y = logic_n.edge + TRACK_OFFSET
    for net in logic_tracks:
        if net:
            tracks["logic"][net] = y
        y += PITCH
    logic_p.sign, logic_p.edge = 1, y - PITCH + TRACK_OFFSET
    rail_vdd = logic_p.y(logic_p.rail_offset)
    comparator_p.sign, comparator_p.edge = -1, rail_vdd + comparator_p.rail_offset
    y = comparator_p.edge + TRACK_OFFSET
    for net in comparator_tracks:
        if net:
            tracks["comparator"][net] = y
        y += PITCH
    top_track = y - PITCH
    comparator_n.sign, comparator_n.edge = 1, top_track + TRACK_OFFSET
    # leave room above the top track for the PD area
    comparator_n.rail_offset = max(comparator_n.rail_offset, PD_SIZE + 0.55 - TRACK_OFFSET)
    height = comparator_n.y(comparator_n.rail_offset)

    # place both rows of each tier from the left, each terminal on a stub of its own
    print("layout: placing the pixel's devices")
    stubs = Stubs()
    strap_x = 0.45
    stubs.add(*stub_span(strap_x, 0.0, height, "VSS"))
    right = 0.0
    for tier, names in tiers.items():
        cursor = {name: strap_x + 0.5 for name in names}
        waiting = {name: list(rows[name].devices) for name in names}
        while any(waiting.values()):
            name = min((name for name in names if waiting[name]), key=lambda name: cursor[name])
            cursor[name] = rows[name].place(waiting[name].pop(0), cursor[name], routed, tracks[tier], stubs)
        right = max(right, *cursor.values())

    # join nets that have tracks in both channels
    for net in logic_tracks:
        if net in tracks["comparator"]:
            y0, y1 = tracks["logic"][net] - VIA_END, tracks["comparator"][net] + VIA_END
            x = stubs.first_free(strap_x + PITCH, y0, y1, net)
            stubs.add(x, y0, y1, net)
            right = max(right, x + 0.5)

    # size the pixel so that the comparator NMOS row clears the PD area
    width = snap(max(right - DEVICE_GAP + EDGE_MARGIN, rows["comparator_n"].extent()[1] + PD_SIZE + 0.4 + EDGE_MARGIN))
    assert rows["comparator_n"].extent()[1] < width - PD_SIZE - 0.4, "comparator NMOS row runs into the PD area"

    # wire the PD track up to the PD area's lower edge
    pd_y = tracks["comparator"]["PD"]
    pd_x = stubs.first_free(width - PD_SIZE + 0.5, pd_y - VIA_END, height - PD_SIZE, "PD", width - 0.5)
    stubs.add(pd_x, pd_y - VIA_END, height - PD_SIZE, "PD")

    # draw the devices
    print(f"layout: drawing {sum(len(row.devices) for row in rows.values())} device strips")
    for row in rows.values():
        row.draw(cell, routed)

    # draw rails and taps; both PMOS rows share the logic PMOS row's rail
    logic_n.draw_rail(cell, 0, width, 0.3, width, True)
    logic_p.draw_rail(cell, 0, width, 0.3, width, True)
    comparator_n.draw_rail(cell, 0, width - PD_SIZE - 0.3, 0.3, width - PD_SIZE - 0.3, False)

    # cover the PMOS rows with implant and one well
    for row in (logic_p, comparator_p):
        low, high = row.y(-0.45), row.y(row.width + 0.44)
        rect(cell, PSD, 0.2, low, width, high)
    rect(cell, NWELL, 0, logic_p.y(-0.7), width, comparator_p.y(-0.7))

    # draw tracks, stubs and their vias
    reach = {}
    for tier in tiers:
        for net, y in tracks[tier].items():
            xs = [x for x, y0, y1, wire in stubs.wires if wire == net and y0 - 1e-6 <= y - VIA_END and y + VIA_END <= y1 + 1e-6]
            x0, x1 = min(xs) - VIA_END, max(xs) + VIA_END
            if net in EDGE:
                x0, x1 = 0, width
            elif net in OUTER:
                x0 = 0
            assert x1 <= width - 0.3 or net in EDGE, f"{net} runs into the mirrored pixel"
            rect(cell, METAL1, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
            for x in xs:
                via1(cell, x, y)
            if net in EDGE + OUTER:
                reach[net] = y
    for x, y0, y1, net in stubs.wires:
        rect(cell, METAL2, x - STUB_WIDTH / 2, y0, x + STUB_WIDTH / 2, y1)
    for y in (0.0, height):
        via1(cell, strap_x, y)

    reach["VDDPIX"] = rail_vdd
    reach["VSS"] = 0.0
    return cell, width, height, reach, (pd_x, height - PD_SIZE)


def bias_diode(top, x_right, y_rail):
    """The comparators' bias diode XMD, left of the side lines, on the pixels' VDDPIX rail height."""
    row = Row("p", ["IBPIX XMD:IBPIX VDDPIX"])
    row.sign, row.edge = 1, y_rail - row.rail_offset
    device = row.devices[0]
    device.x = x_right - device.span()
    row.draw(top, {"IBPIX"})
    track = row.y(-TRACK_OFFSET)
    for dx, ly, net in device.terminals({"IBPIX"}):
        px = device.x + dx
        rect(top, METAL2, px - STUB_WIDTH / 2, track - VIA_END, px + STUB_WIDTH / 2, row.y(ly) + VIA_END)
        via1(top, px, track)
    x0, x1 = device.x - 0.3, device.x + device.offsets[-1] + 0.3
    row.draw_rail(top, x0, x1, x0, x1, False)
    rect(top, PSD, x0 - 0.15, row.y(-0.45), x1 + 0.15, row.y(row.width + 0.44))
    rect(top, NWELL, x0 - 0.45, row.y(-0.7), x1 + 0.45, row.y(row.rail_offset + 0.5))
    return x0, x1, track


def cluster(path):
    library = gdstk.Library("taplog", unit=1e-6, precision=5e-9)
    pixel, width, height, reach, pd = pixel_cell()
    top = gdstk.Cell("cluster")
    library.add(pixel, top)

    # mirror the pixels about the centre so that the four PD areas meet there
    placements = {
        (0, 0): dict(origin=(0, 0)),
        (1, 0): dict(origin=(2 * width, 0), rotation=3.141592653589793, x_reflection=True),
        (0, 1): dict(origin=(0, 2 * height), x_reflection=True),
        (1, 1): dict(origin=(2 * width, 2 * height), rotation=3.141592653589793),
    }
    for where in placements.values():
        top.add(gdstk.Reference(pixel, **where))

    def place(column, row, x, y):
        return (2 * width - x if column else x), (2 * height - y if row else y)

    # join the pixel rows with side lines, power and bias outermost
    print("layout: joining the four pixels")
    left = ["VDDPIX", "VBP", "RAMP", "TBUS", "VLIFT", "TESTEN", "PXRST", "CMPEN", "REQ_COL_N", "ACK_COL"]
    right = ["REQ_COL_N", "ACK_COL"]
    names = {"VBP": "IBPIX", "REQ_COL_N": "REQ_COL_N{c}", "ACK_COL": "ACK_COL{c}",
             "REQ_ROW_N": "REQ_ROW_N{r}", "ACK_ROW": "ACK_ROW{r}"}
    for column, lines in ((0, left), (1, right)):
        for n, net in enumerate(lines):
            offset = (len(lines) - n) * LINE_PITCH
            x = -offset if column == 0 else 2 * width + offset
            ys = []
            for row in (0, 1):
                _, y = place(column, row, 0, reach[net])
                edge_x = 2 * width if column else 0
                end = x + VIA_END if column else x - VIA_END
                rect(top, METAL1, end, y - TRACK_WIDTH / 2, edge_x, y + TRACK_WIDTH / 2)
                via1(top, x, y)
                ys.append(y)
            low, high = min(ys) - VIA_END, max(ys) + VIA_END
            rect(top, METAL2, x - 0.13, low, x + 0.13, high)
            name = names.get(net, net).format(c=column, r=0)
            label(top, name, METAL2_PIN, METAL2_TEXT, x - 0.13, low, x + 0.13, low + 1.0)

    # name the row nets and ground on the first metal at the left edge
    for row in (0, 1):
        for net in ("REQ_ROW_N", "ACK_ROW", "VSS"):
            if net == "VSS" and row:
                continue
            _, y = place(0, row, 0, reach[net])
            half = 0.18 if net == "VSS" else TRACK_WIDTH / 2
            label(top, names.get(net, net).format(r=row, c=0), METAL1_PIN, METAL1_TEXT, 0, y - half, 0.8, y + half)

    # name each diode node where it ends at its PD area
    for (column, row) in placements:
        x, y = place(column, row, *pd)
        low, high = (y, y + 0.4) if row else (y - 0.4, y)
        label(top, f"PD_{column}_{row}", METAL2_PIN, METAL2_TEXT, x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)

    # place the bias diode beside the outermost line and join it to the VDDPIX and IBPIX lines
    vdd_line, bias_line = -len(left) * LINE_PITCH, -(len(left) - 1) * LINE_PITCH
    x0, x1, track = bias_diode(top, vdd_line - 1.5, reach["VDDPIX"])
    rect(top, METAL1, x1, reach["VDDPIX"] - 0.18, vdd_line, reach["VDDPIX"] + 0.18)
    rect(top, METAL1, x0, track - TRACK_WIDTH / 2, bias_line + VIA_END, track + TRACK_WIDTH / 2)
    via1(top, bias_line, track)
    rect(top, METAL2, bias_line - 0.13, track - VIA_END, bias_line + 0.13, reach["VBP"])

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    x_min, y_min = top.bounding_box()[0]
    x_max, y_max = top.bounding_box()[1]
    print(f"layout: pixel {width:.2f} x {height:.2f} um, cluster {x_max - x_min:.2f} x {y_max - y_min:.2f} um, written to {path}")


if __name__ == "__main__":
    cluster(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cluster.gds")
