# Comparator core layout

import os
import sys

PDK_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(PDK_KLAYOUT, "python"),
                os.path.join(PDK_KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = "build/layout/comparator.gds"

# Devices of ip/comparator.spice: name, kind, w, l, ng, drain gate source
DEVICES = [
    ("XMI1", "pmos", 0.5, 0.13, 1, "enb en vdd"),
    ("XMI2", "nmos", 0.3, 0.13, 1, "enb en vss"),
    ("XMI3", "pmos", 1.0, 0.13, 1, "azn1 az vdd"),
    ("XMI4", "pmos", 1.0, 0.13, 1, "azb enb azn1"),
    ("XMI5", "nmos", 0.3, 0.13, 1, "azb az vss"),
    ("XMI6", "nmos", 0.3, 0.13, 1, "azb enb vss"),
    ("XMI7", "pmos", 1.0, 0.13, 1, "azp azb vdd"),
    ("XMI8", "nmos", 0.6, 0.13, 1, "azp azb vss"),
    ("XMB0", "pmos", 5.0, 2.0, 5, "pr pr vdd"),
    ("XMB1", "nmos", 2.0, 0.5, 1, "pr en ibp"),
    ("XMB2", "pmos", 0.5, 0.5, 1, "pr en vdd"),
    ("XMB3", "pmos", 5.0, 2.0, 5, "nr pr vdd"),
    ("XMB4", "nmos", 2.0, 0.5, 1, "nr en nb"),
    ("XMB5", "nmos", 8.0, 4.0, 2, "nb nb vss"),
    ("XMB6", "nmos", 0.5, 0.5, 1, "nb enb vss"),
    ("XMB7", "nmos", 0.3, 0.5, 1, "nr enb vss"),
    ("XMR1", "nmos", 8.0, 4.0, 2, "rt nb vss"),
    ("XMR2", "nmos", 2.7, 1.2, 1, "pb y rt"),
    ("XMR3", "pmos", 5.0, 2.0, 5, "pb pb vdd"),
    ("XMR4", "pmos", 0.5, 0.5, 1, "pb en vdd"),
    ("XMR5", "nmos", 0.3, 0.5, 1, "rt enb vss"),
    ("XMT2", "nmos", 48.0, 4.0, 12, "tail nb vss"),
    ("XMT3", "nmos", 0.3, 0.5, 1, "tail enb vss"),
    ("XMN1", "nmos", 8.0, 1.2, 4, "d1 x tail"),
    ("XMN2", "nmos", 8.0, 1.2, 4, "d2 y tail"),
    ("XMK", "pmos", 4.0, 0.3, 1, "vl enb vdd"),
    ("XMV", "nmos", 0.3, 0.5, 1, "vl enb vss"),
    ("XML1", "pmos", 2.0, 4.0, 1, "d1 d1 vl"),
    ("XML2", "pmos", 2.0, 4.0, 1, "d2 d2 vl"),
    ("XMS1", "pmos", 12.0, 2.0, 12, "d1 pb vdd"),
    ("XMS2", "pmos", 12.0, 2.0, 12, "d2 pb vdd"),
    ("XMU1", "nmos", 0.3, 0.5, 1, "d1 enb vss"),
    ("XMU2", "nmos", 0.3, 0.5, 1, "d2 enb vss"),
    ("XSN1", "nmos", 2.0, 0.13, 1, "z1 azp m1"),
    ("XSP1", "pmos", 2.0, 0.13, 1, "z1 azb m1"),
    ("XSN3", "nmos", 1.0, 0.13, 1, "m1 azp x"),
    ("XSP3", "pmos", 1.0, 0.13, 1, "m1 azb x"),
    ("XST1", "nmos", 1.0, 0.13, 1, "m1 azb tail"),
    ("XDN1", "nmos", 0.5, 0.13, 1, "x azb x"),
    ("XDP1", "pmos", 0.3, 0.13, 1, "x azp x"),
    ("XSN2", "nmos", 2.0, 0.13, 1, "z2 azp m2"),
    ("XSP2", "pmos", 2.0, 0.13, 1, "z2 azb m2"),
    ("XSN4", "nmos", 1.0, 0.13, 1, "m2 azp y"),
    ("XSP4", "pmos", 1.0, 0.13, 1, "m2 azb y"),
    ("XST2", "nmos", 1.0, 0.13, 1, "m2 azb tail"),
    ("XDN3", "nmos", 0.5, 0.13, 1, "y azb y"),
    ("XDP3", "pmos", 0.5, 0.13, 1, "y azp y"),
    ("XMM1", "pmos", 4.0, 4.0, 2, "v1 d1 vl"),
    ("XMM2", "pmos", 4.0, 4.0, 2, "v2 d2 vl"),
    ("XMO1", "nmos", 2.4, 8.0, 1, "v1 v1 ds"),
    ("XMO2", "nmos", 2.4, 8.0, 1, "v2 v2 ds"),
    ("XMH1", "nmos", 2.55, 8.0, 1, "v1 v2 ds"),
    ("XMH2", "nmos", 2.55, 8.0, 1, "v2 v1 ds"),
    ("XMD1", "nmos", 2.0, 0.5, 1, "ds en vss"),
    ("XMP1", "nmos", 0.3, 0.5, 1, "v1 enb vss"),
    ("XMP2", "nmos", 0.3, 0.5, 1, "v2 enb vss"),
    ("XMA1", "nmos", 1.0, 1.0, 1, "o1 v1 ta"),
    ("XMA2", "nmos", 1.0, 1.0, 1, "o2 v2 ta"),
    ("XMA3", "pmos", 1.0, 0.5, 1, "o2 o2 vdd"),
    ("XMA4", "pmos", 1.0, 0.5, 1, "o1 o2 vdd"),
    ("XMA5", "nmos", 1.0, 0.5, 1, "ta en tac"),
    ("XMA6", "nmos", 8.0, 4.0, 2, "tac nb vss"),
    ("XMA8", "nmos", 0.3, 0.5, 1, "tac enb vss"),
    ("XMA7", "pmos", 0.3, 0.13, 1, "o1 en vdd"),
    ("XMX1", "pmos", 1.0, 0.13, 1, "out o1 vdd"),
    ("XMX2", "nmos", 0.5, 0.13, 1, "out o1 vss"),
]

# Resistors: name, w, l, first and second terminal
RESISTORS = [
    ("XRZ1", 0.5, 40.0, "d1 z1"),
    ("XRZ2", 0.5, 10.0, "d2 z2"),
]

# Capacitors: name, side in um, top plate, bottom plate
CAPACITORS = [
    ("XCP1", 13.0, "d1", "vss"),
    ("XC1", 16.3, "x", "col"),
    ("XC2", 16.3, "x", "ramp"),
    ("XCY", 51.6, "y", "vss"),
    ("XCP2", 13.0, "d2", "vss"),
]

# Rows from the bottom up. A device named n times is split into n equal
# parallel units; "dummy" takes the finger and length of its neighbour.
ROWS = [
    ("nmos", ["dummy", "XMT2", "XMT2", "XMT2", "XMB5", "XMR1", "XMA6", "XMT2", "XMT2", "XMT2", "dummy"]),
    ("nmos", ["dummy", "XMO1", "XMH2", "XMH1", "XMO2", "XMO2", "XMH1", "XMH2", "XMO1", "dummy"]),
    ("nmos", ["dummy", "XMN1", "XMN2", "XMN2", "XMN1", "dummy"]),
    ("nmos", ["XMU1", "XMI2", "XMI5", "XMI6", "XMA1", "XMA2", "XMX2", "XMP1", "XMP2", "XMT3",
              "XST1", "XSN1", "XDN1", "XSN3", "XMI8", "XMI8", "XSN4", "XDN3", "XSN2", "XST2",
              "XMB1", "XMB4", "XMB6", "XMB7", "XMD1", "XMA5", "XMA8", "XMR2", "XMR5", "XMV", "XMU2"]),
    ("res", ["XRZ1", "XRZ2"]),
    ("pmos", ["XMI1", "XMI3", "XMI4", "XMA3", "XMA4", "XMA7",
              "XSP1", "XSP3", "XDP1", "XMI7", "XMI7", "XDP3", "XSP4", "XSP2",
              "XMX1", "XMB2", "XMR4", "XMK"]),
    ("pmos", ["dummy", "XMM1", "XMM2", "XMM2", "XMM1", "dummy", "XMB0", "XMB3", "XMR3"]),
    ("pmos", ["dummy", "XMS1", "XMS2", "XMS1", "XMS2", "XML1", "XML2", "XML2", "XML1",
              "XMS2", "XMS1", "XMS2", "XMS1", "dummy"]),
]

# Devices whose units straddle the axis of the two switch rows, so that the switches
# of x and y are placed and drawn as mirror images
CENTRE = ["XMI7", "XMI8"]

# Nets drawn as mirror images about the core's axis, left member first
MIRRORED = [("x", "y"), ("d1", "d2"), ("z1", "z2"), ("m1", "m2"), ("v1", "v2"), ("o1", "o2")]

# Switch, summing and hold nets joined by a short spine near the axis in place of one
# at the side, so that the az edges see short wires and x and y run beside no long
# track of another net (offset from the axis in um)
LOCAL = {"azp": -0.45, "azb": 0.45, "m1": -1.35, "m2": 1.35, "z1": -2.25, "z2": 2.25,
         "x": -4.95, "y": 4.95}

# Summing and hold nodes keep two empty tracks on each side, so that the next
# track lies beyond the extraction's coupling reach. The az input does too,
# because its edge coupled into azb (11 fF) pulled azb 0.19 V below vss.
QUIET = ["x", "y", "az"]
QUIET_TRACKS = 2

PORTS = ["vdd", "col", "ramp", "az", "en", "ibp", "out", "vss"]

# Layers from the kit's sg13g2.lyp in libs.tech/klayout/tech
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

# Grid and wire sizes in um
GRID = 0.005
VIA = 0.19
PAD = 0.29
TRACK = 0.3
TRACK_PITCH = 0.64
STUB = 0.3
DEVICE_GAP = 1.3
GATE_REACH = 0.55
SPINE_PITCH = 0.9
CAP_GAP = 4.0


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    return pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("comparator")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cells = {}
        self.pins = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(box(x1, y1, x2, y2))

    def pcell(self, name, params, x, y, rotation=0, align_bottom=False):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"PCell {name} {params} not found in SG13_dev")
            self.cells[key] = cell
        cell = self.cells[key]
        transform = pya.DCplxTrans(1.0, rotation, False, 0, 0)
        bbox = cell.dbbox().transformed(transform)
        shift = pya.DCplxTrans(1.0, 0, False, snap(x - bbox.left), snap(y - (bbox.bottom if align_bottom else 0)))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), shift * transform))
        return cell, shift * transform

    def shapes_of(self, cell, transform, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        found = []
        for shape in cell.begin_shapes_rec(index):
            found.append(shape.shape().dbbox().transformed(transform * shape.dtrans()))
        unique = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)): b for b in found}
        return sorted(unique.values(), key=lambda b: (b.left, b.bottom))

    def via(self, x, y, cut, lower, upper):
        x, y = snap(x), snap(y)
        half = VIA / 2
        pad = PAD / 2
        self.rect(cut, x - half, y - half, x + half, y + half)
        self.rect(lower, x - pad, y - pad, x + pad, y + pad)
        self.rect(upper, x - pad, y - pad, x + pad, y + pad)

    def pin(self, net, band, x, y, layer):
        self.pins.setdefault(net, []).append((band, snap(x), snap(y), layer))


def unit_sizes(rows):
    counts = {}
    for _, tokens in rows:
        for token in tokens:
            counts[token] = counts.get(token, 0) + 1
    devices = {name: (kind, w, l, ng, nets.split()) for name, kind, w, l, ng, nets in DEVICES}
    units = {}
    for name, count in counts.items():
        if name == "dummy" or name not in devices:
            continue
        kind, w, l, ng, nets = devices[name]
        unit_ng = ng // count if ng >= count else 1
        if ng >= count and ng % count:
            raise SystemExit(f"{name}: {ng} fingers do not split into {count} units")
        unit_w = round(w / count, 3)
        finger = unit_w / unit_ng
        if abs(unit_w - w / count) > 1e-9 or (finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6):
            raise SystemExit(f"{name}: unit of {w / count:g} um in {unit_ng} fingers is off the PCell's grid")
        units[name] = (kind, unit_w, l, unit_ng, nets)
    missing = set(devices) - set(units)
    if missing:
        raise SystemExit(f"devices not placed in any row: {' '.join(sorted(missing))}")
    return units


def draw_mos(core, kind, w, l, ng, nets, x, y, band_down, band_up, flip=False):
    """Draw one device; a flipped one has its source and gate contact on the right."""
    drain, gate, source = nets
    params = {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": str(ng)}
    cell, transform = core.pcell(kind, params, x, y)
    strips = [b for b in core.shapes_of(cell, transform, "Metal1")]
    strips = sorted({round(b.left, 3): b for b in strips}.values(), key=lambda b: b.left, reverse=flip)
    poly = core.shapes_of(cell, transform, "GatPoly")
    height = max(b.top for b in strips) - y
    left = min(b.left for b in strips) - 0.07
    right = max(b.right for b in strips) + 0.07
    sources = strips[0::2]
    drains = strips[1::2]

    # Draw the gate bar above the fingers, since the PCell has no gate contact
    top = y + height
    fingers = [b for b in poly if b.height() > height]
    self_left = min(b.left for b in fingers)
    self_right = max(b.right for b in fingers)
    core.rect("GatPoly", self_left, top + 0.18, self_right, top + 0.48)
    contact = self_left + 0.07
    bar_right = self_right
    while contact + 0.16 <= self_right - 0.07 + 1e-6:
        core.rect("Cont", contact, top + 0.25, contact + 0.16, top + 0.41)
        contact += 0.36
    if contact == self_left + 0.07:
        middle = (self_left + self_right) / 2
        core.rect("GatPoly", middle - 0.15, top + 0.18, middle + 0.15, top + 0.48)
        core.rect("Cont", middle - 0.08, top + 0.25, middle + 0.08, top + 0.41)
        bar_right = max(self_right, middle + 0.13)
    if flip:
        bar_left = min(self_left, middle - 0.13) if contact == self_left + 0.07 else self_left
        core.rect("Metal1", bar_left, top + 0.20, right + GATE_REACH + PAD / 2, top + 0.49)
        gate_x = right + GATE_REACH
    else:
        core.rect("Metal1", left - GATE_REACH - PAD / 2, top + 0.20, bar_right, top + 0.49)
        gate_x = left - GATE_REACH
    core.via(gate_x, top + 0.345, "Via1", "Metal1", "Metal2")
    core.pin(gate, band_up, gate_x, top + 0.345, "Metal2")

    # Join the sources below the fingers
    for strip in sources:
        core.rect("Metal1", strip.left, y - 0.2, strip.right, y + 0.01)
    source_x = sources[0].center().x
    core.rect("Metal1", min([source_x - PAD / 2] + [b.left for b in sources]), y - 0.49,
              max([source_x + PAD / 2] + [b.right for b in sources]), y - 0.2)
    core.via(source_x, y - 0.345, "Via1", "Metal1", "Metal2")
    core.pin(source, band_down, source_x, y - 0.345, "Metal2")

    # Join the drains across the middle
    middle = y + height / 2
    for strip in drains:
        core.via(strip.center().x, middle, "Via1", "Metal1", "Metal2")
        core.rect("Metal1", strip.center().x - 0.16, middle - PAD / 2, strip.center().x + 0.16, middle + PAD / 2)
    if len(drains) > 1:
        core.rect("Metal2", min(b.center().x for b in drains), middle - PAD / 2,
                  max(b.center().x for b in drains), middle + PAD / 2)
    core.pin(drain, band_up, drains[0].center().x, middle, "Metal2")
    return right, top + 0.49


def draw_resistor(core, w, l, nets, x, y, band_up, rotation):
    params = {"w": f"{w:.4g}u", "l": f"{l:.4g}u"}
    cell, transform = core.pcell("rhigh", params, x, y, rotation=rotation, align_bottom=True)

    # Find the terminals in the PCell's own frame, where the first one is at the bottom
    pads = core.shapes_of(cell, pya.DCplxTrans(), "Metal1")
    pads = sorted({round(b.bottom, 3): b for b in pads}.values(), key=lambda b: b.bottom)
    for pad, net in zip([pads[0], pads[-1]], nets):
        centre = pad.transformed(transform).center()
        core.via(centre.x, centre.y, "Via1", "Metal1", "Metal2")
        core.pin(net, band_up, centre.x, centre.y, "Metal2")
    bbox = cell.dbbox().transformed(transform)
    return bbox.right, bbox.top


def row_widths(units, resistors, tokens, kind):
    widths = []
    for position, token in enumerate(tokens):
        if kind == "res":
            w, l, _ = resistors[token]
            widths.append(l + 1.2)
            continue
        if token == "dummy":
            _, w, l, ng, _ = dummy_of(units, tokens, position)
        else:
            _, w, l, ng, _ = units[token]
        widths.append(ng * (l + 0.38) + 0.3 + DEVICE_GAP + GATE_REACH)
    return widths


def row_halves(units, resistors, tokens, kind):
    """Widths left and right of the axis, which lies at the middle of the row's centre devices."""
    widths = row_widths(units, resistors, tokens, kind)
    marked = [position for position, token in enumerate(tokens) if token in CENTRE]
    if not marked:
        return sum(widths) / 2, sum(widths) / 2
    middle = (sum(widths[:marked[0]]) + sum(widths[:marked[-1] + 1])) / 2
    return middle, sum(widths) - middle


def dummy_of(units, tokens, position):
    """One finger like the neighbouring unit, every terminal on its rail so that the match drops it."""
    neighbour = tokens[position + 1] if position + 1 < len(tokens) and tokens[position + 1] != "dummy" \
        else tokens[position - 1]
    kind, w, l, ng, _ = units[neighbour]
    rail = "vss" if kind == "nmos" else "vdd"
    return kind, w / ng, l, 1, [rail, rail, rail]


def route_band(pins_by_net, spine_x, pitch):
    """Pack the nets of one band on tracks; returns each net's track index and the track count."""
    intervals = []
    for net, points in pins_by_net.items():
        xs = [p[0] for p in points]
        low, high = min(xs), max(xs)
        if net in spine_x:
            low, high = min(low, spine_x[net]), max(high, spine_x[net])
        intervals.append((net, low, high))
    partner = {}
    for left, right in MIRRORED:
        partner[left] = right
        partner[right] = left
    tracks = []
    placed = {}
    order = sorted(intervals, key=lambda item: (item[0] not in QUIET, item[0] not in partner, item[1]))
    spans = {net: (low, high) for net, low, high in intervals}

    def free(track, low, high):
        return all(high + pitch < other_low or low > other_high + pitch for other_low, other_high in track)

    for net, low, high in order:
        if net in placed:
            continue
        mate = partner.get(net)
        group = [net]
        if mate in spans and mate not in placed and free([spans[net]], *spans[mate]):
            group.append(mate)
        clearance = QUIET_TRACKS if net in QUIET else 0
        index = clearance
        while len(tracks) <= index + clearance:
            tracks.append([])
        while not all(free(tracks[index + step], *spans[member])
                      for member in group for step in range(-clearance, clearance + 1)):
            index += 1
            while len(tracks) <= index + clearance:
                tracks.append([])
        for member in group:
            for step in range(-clearance, clearance + 1):
                tracks[index + step].append(spans[member])
            placed[member] = index
    while tracks and not tracks[-1]:
        tracks.pop()
    return placed, len(tracks)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    core = Core()
    units = unit_sizes(ROWS)
    resistors = {name: (w, l, nets.split()) for name, w, l, nets in RESISTORS}

    # Measure the rows
    widths = [2 * max(row_halves(units, resistors, tokens, kind)) for kind, tokens in ROWS]
    cap_width = sum(side + 1.2 for _, side, _, _ in CAPACITORS) + CAP_GAP * (len(CAPACITORS) - 1)
    inner = max(widths + [cap_width])

    # Give every net a side and a spine slot
    side = {}
    for left, right in MIRRORED:
        side[left], side[right] = "left", "right"
    for net in LOCAL:
        side[net] = "local"
    slot = {"left": 0, "right": 0}
    spine_slot = {}
    for left, right in MIRRORED:
        if left in LOCAL:
            continue
        quiet = left in QUIET or right in QUIET
        spine_slot[left] = spine_slot[right] = max(slot.values()) + (1 if quiet else 0)
        slot["left"] = slot["right"] = spine_slot[left] + (2 if quiet else 1)
    all_nets = set()
    for _, _, _, _, _, nets in DEVICES:
        all_nets.update(nets.split())
    for _, _, _, nets in RESISTORS:
        all_nets.update(nets.split())
    for _, _, top, bottom in CAPACITORS:
        all_nets.update([top, bottom])
    all_nets.update(["vss", "vdd"])
    preferred = {"vss": "left", "vdd": "right", "col": "left", "ramp": "left", "az": "right",
                 "en": "right", "ibp": "left", "out": "right"}
    for net in sorted(all_nets):
        if net in side:
            continue
        chosen = preferred.get(net)
        if chosen is None:
            chosen = "left" if slot["left"] <= slot["right"] else "right"
        side[net] = chosen
        spine_slot[net] = slot[chosen]
        slot[chosen] += 1
    spine_region = max(slot.values()) * SPINE_PITCH + 1.0
    origin = spine_region + 1.0
    spine_x = {}
    for net in all_nets:
        if side[net] == "local":
            spine_x[net] = snap(origin + inner / 2 + LOCAL[net])
        elif side[net] == "left":
            spine_x[net] = snap(origin - 1.0 - spine_slot[net] * SPINE_PITCH)
        else:
            spine_x[net] = snap(origin + inner + 1.0 + spine_slot[net] * SPINE_PITCH)

    # Size the bands from a trial placement, since a row's height depends on its tracks
    band_level = {}
    trial = Core()
    trial_rows = place_devices(trial, units, resistors, inner, origin, [0.0] * len(ROWS))
    place_capacitors(trial, origin + (inner - cap_width) / 2, 0.0, 2 * len(ROWS))
    multi = spine_nets(trial.pins)
    for net in LOCAL:
        if not any(point[0] == 2 * len(ROWS) for point in trial.pins.get(net, [])):
            continue
        for other, points in trial.pins.items():
            for band, x, _, layer in points:
                if other != net and layer == "Metal4" and abs(x - spine_x[net]) < SPINE_PITCH:
                    raise SystemExit(f"the pin of {other} at a cap lies on the spine of {net} "
                                     f"({x:.2f} against {spine_x[net]:.2f})")
    down_count, up_count = [], []
    for number in range(len(ROWS)):
        for band, counts in ((2 * number, down_count), (2 * number + 1, up_count)):
            pins = {}
            for net, points in trial.pins.items():
                for point in points:
                    if point[0] == band:
                        pins.setdefault(net, []).append((point[1], point[2]))
            placed, count = route_band(pins, {n: spine_x[n] for n in multi}, TRACK_PITCH)
            counts.append(count)

    # Stack the rows on their bands
    baselines = []
    tap_y = []
    cursor = 1.0
    for number, (kind, tokens) in enumerate(ROWS):
        tap_y.append(cursor)
        cursor += 1.0 + 1.2
        band_level[2 * number] = cursor
        cursor += down_count[number] * TRACK_PITCH + 0.8
        baselines.append(cursor + 0.49)
        cursor = cursor + 0.49 + trial_rows[number]["height"] + 0.8
        band_level[2 * number + 1] = cursor
        cursor += up_count[number] * TRACK_PITCH + 0.8
    cap_band = 2 * len(ROWS)
    band_level[cap_band] = cursor + 0.6

    place_devices(core, units, resistors, inner, origin, baselines)

    # Place the caps above the rows
    cap_y = band_level[cap_band] + 2 * len(CAPACITORS) * TRACK_PITCH + 5.0
    place_capacitors(core, origin + (inner - cap_width) / 2, cap_y, cap_band)
    if spine_nets(core.pins) != multi:
        raise SystemExit("trial and final placement disagree on the nets that need a spine")

    # Route each band
    spine_span = {}
    for band in sorted(band_level):
        pins = {}
        for net, points in core.pins.items():
            for point in points:
                if point[0] == band:
                    pins.setdefault(net, []).append((point[1], point[2], point[3]))
        placed, count = route_band(pins, {n: spine_x[n] for n in multi}, TRACK_PITCH)
        base = band_level[band]
        for net, points in pins.items():
            track_y = snap(base + TRACK / 2 + placed[net] * TRACK_PITCH)
            xs = [p[0] for p in points]
            low, high = min(xs), max(xs)
            if net in multi:
                low, high = min(low, spine_x[net]), max(high, spine_x[net])
                spine_span.setdefault(net, []).append(track_y)
                core.via(spine_x[net], track_y, "Via3", "Metal3", "Metal4")
            # Stretch a track that would fall below the least Metal3 area (M3.d)
            stretch = max(0.0, (0.5 - (high - low + PAD)) / 2)
            core.rect("Metal3", low - PAD / 2 - stretch, track_y - TRACK / 2, high + PAD / 2 + stretch,
                      track_y + TRACK / 2)
            for px, py, layer in points:
                if layer == "Metal2":
                    core.rect("Metal2", px - STUB / 2, min(py, track_y), px + STUB / 2, max(py, track_y))
                    core.via(px, track_y, "Via2", "Metal2", "Metal3")
                else:
                    core.rect("Metal4", px - STUB / 2, min(py, track_y), px + STUB / 2, max(py, track_y))
                    core.via(px, track_y, "Via3", "Metal3", "Metal4")

    # Lay a tie strip under every row
    nwell = []
    for number, (kind, tokens) in enumerate(ROWS):
        rail = "vdd" if kind == "pmos" else "vss"
        tap = "ntap1" if kind == "pmos" else "ptap1"
        start = origin - 1.0
        length = inner + 2.0
        core.pcell(tap, {"w": f"{length:.4g}u", "l": "1u"}, start, tap_y[number])
        reach = spine_x[rail]
        core.rect("Metal1", min(reach - PAD / 2, start + 0.2), tap_y[number] + 0.1,
                  max(reach + PAD / 2, start + length - 0.2), tap_y[number] + 0.9)
        stack(core, reach, tap_y[number] + 0.5)
        spine_span.setdefault(rail, []).append(tap_y[number] + 0.5)
        if kind == "pmos":
            top_of_row = band_level[2 * number + 1] - 0.3
            nwell.append((tap_y[number] - 0.5, top_of_row))
    if nwell:
        bottom = min(span[0] for span in nwell)
        top = max(span[1] for span in nwell)
        core.rect("NWell", origin - 1.6, bottom, origin + inner + 1.6, top)

    # Draw the spines
    for net, levels in spine_span.items():
        middle = (min(levels) + max(levels)) / 2
        core.rect("Metal4", spine_x[net] - STUB / 2, min(min(levels) - PAD / 2, middle - 0.6),
                  spine_x[net] + STUB / 2, max(max(levels) + PAD / 2, middle + 0.6))

    # Label the ports on their spines
    for net in PORTS:
        if net not in spine_span:
            raise SystemExit(f"port {net} has no spine")
        label_y = (min(spine_span[net]) + max(spine_span[net])) / 2
        xs = spine_x[net]
        core.rect("Metal4.pin", xs - STUB / 2, label_y - 0.4, xs + STUB / 2, label_y + 0.4)
        text = pya.DText(net, pya.DTrans(xs, label_y))
        core.top.shapes(core.layers["Metal4.text"]).insert(text)
        core.top.shapes(core.layers["Metal4.pin"]).insert(text)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    core.layout.write(output)
    bbox = core.top.dbbox()
    print(f"comparator: {bbox.width():.2f} um x {bbox.height():.2f} um, written to {output}")


def spine_nets(pins):
    multi = set(PORTS)
    for net, points in pins.items():
        if len({point[0] for point in points}) > 1:
            multi.add(net)
    return multi


def stack(core, x, y):
    core.via(x, y, "Via1", "Metal1", "Metal2")
    core.via(x, y, "Via2", "Metal2", "Metal3")
    core.via(x, y, "Via3", "Metal3", "Metal4")

    # Widen the lone pads to the least metal area
    for layer in ("Metal2", "Metal3"):
        core.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def place_devices(core, units, resistors, inner, origin, baselines):
    rows = []
    for number, (kind, tokens) in enumerate(ROWS):
        widths = row_widths(units, resistors, tokens, kind)
        x = origin + inner / 2 - row_halves(units, resistors, tokens, kind)[0]
        height = 0.0
        for position, token in enumerate(tokens):
            down, up = 2 * number, 2 * number + 1
            if kind == "res":
                w, l, nets = resistors[token]
                # Turn each resistor so that its z end faces the switches at the axis
                rotation = 270 if 2 * position < len(tokens) else 90
                _, top = draw_resistor(core, w, l, nets, x + 0.6, baselines[number], up, rotation)
                height = max(height, top - baselines[number])
            else:
                if token == "dummy":
                    mos_kind, w, l, ng, nets = dummy_of(units, tokens, position)
                else:
                    mos_kind, w, l, ng, nets = units[token]
                # Mirror every device that starts at or right of the axis, so that the halves are images
                flip = x > origin + inner / 2 - 1e-6
                start = x + DEVICE_GAP / 2 + (0 if flip else GATE_REACH)
                _, top = draw_mos(core, mos_kind, w, l, ng, nets, start, baselines[number], down, up, flip)
                height = max(height, top - baselines[number])
            x += widths[position]
        rows.append({"height": height})
    return rows


def place_capacitors(core, x, y, band):
    for _, size, top_net, bottom_net in CAPACITORS:
        draw_capacitor(core, size, top_net, bottom_net, x, y, band)
        x += size + 1.2 + CAP_GAP


def draw_capacitor(core, size, top_net, bottom_net, x, y, band):
    cell, transform = core.pcell("cmim", {"w": f"{size:.4g}u", "l": f"{size:.4g}u"}, x, y)
    plate = core.shapes_of(cell, transform, "Metal5")[0]
    upper = core.shapes_of(cell, transform, "TopMetal1")[0]

    # Bring the bottom plate out on Metal5
    tab_x = plate.left + 1.0
    core.rect("Metal5", tab_x - 0.5, plate.bottom - 1.5, tab_x + 0.5, plate.bottom + 0.1)
    core.via(tab_x, plate.bottom - 1.2, "Via4", "Metal4", "Metal5")
    core.pin(bottom_net, band, tab_x, plate.bottom - 1.2, "Metal4")

    # Bring the top plate down to a Metal5 island clear of the bottom plate
    top_x = upper.right - 1.5
    island_y = plate.bottom - 2.6
    core.rect("TopMetal1", top_x - 0.9, island_y - 0.9, top_x + 0.9, upper.bottom + 0.1)
    core.rect("TopVia1", top_x - 0.21, island_y - 0.21, top_x + 0.21, island_y + 0.21)
    core.rect("Metal5", top_x - 0.5, island_y - 1.3, top_x + 0.5, island_y + 0.5)
    core.via(top_x, island_y - 0.9, "Via4", "Metal4", "Metal5")
    core.pin(top_net, band, top_x, island_y - 0.9, "Metal4")


if __name__ == "__main__":
    main()
