# Comparator core layout

import os
import sys

PDK_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(PDK_KLAYOUT, "python"),
                os.path.join(PDK_KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

CELL = "comparator"
SCHEMATIC = "ip/comparator.spice"
OUTPUT = "build/layout/comparator.gds"

MARKS = "*~_"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rhigh": "rhigh", "cap_cmim": "cmim"}
RAILS = {"nmos": "vss", "pmos": "vdd"}

# Rows from the bottom up, each device listed from left to right, and "|" on the
# axis. Units right of the axis are drawn mirrored. A device named n times is
# split into n equal units, or into the finger counts written after a colon;
# "dummy" copies one finger of its inner neighbour with every terminal on the rail.
# Marks after a unit: "*" takes its gate out at the end towards the axis, with its
# last drain and source as pins; "~" turns it round in its slot; "_" takes its
# drain down to the band below the row. The tail row lies at the bottom, so that
# the rows on d1 and d2 sit next to each other and the d and z spines stay short.
ROWS = [
    ("nmos", ["dummy", "XMT2", "XMT2", "|", "XMT2", "XMT2", "dummy"]),
    ("pmos", ["XMR4", "XMI1", "XMI3", "XMI4", "XMI9", "XMJ1", "XMJ2", "XMJ5", "XMJ6", "XMI7", "dummy",
              "XMI11", "XSP1", "XSP3", "XDP1", "dummy", "|", "dummy", "XDP3", "XSP4", "XSP2", "XMI11",
              "dummy", "XMB2", "XMB3", "XMB0"]),
    ("nmos", ["XMI2", "XMI5", "XMI6", "XMI10", "XMJ3", "XMJ4", "XMJ7", "XMJ8", "XMI8", "dummy",
              "XMI12", "XSN1", "XST1", "XSN3", "XDN1", "dummy", "|", "dummy", "XDN3", "XSN4", "XST2", "XSN2",
              "XMI12", "dummy", "XMB1", "XMB4", "XMB6", "XMB7"]),
    ("rhigh", ["XRZ1", "|", "XRZ2"]),
    ("nmos", ["XMB5", "XMU1_", "dummy", "XMN1_", "XMN2_", "XMN2_", "XMN1_", "|",
              "XMN2_", "XMN1_", "XMN1_", "XMN2_", "dummy", "XMU2_", "XMR2", "XMR1", "XMR5", "XMT3"]),
    ("pmos", ["XMR3:3", "XMS1:13*", "XML1*", "|", "XML2*", "XMS2:13*", "XMR3:2"]),
    ("pmos", ["XMW:12", "XMM1*", "XMC1~", "|", "XMC2~", "XMM2*", "XMW:12"]),
    ("nmos", ["XMD1_", "dummy", "XMO1*", "XMH1~", "|", "XMH2~", "XMO2*", "dummy", "XMD1_"]),
    ("nmos", ["XMA5_", "XMP1*", "XMA1*", "|", "XMA2*", "XMP2*", "XMA7", "XMX2", "XMX4", "XMA5_", "XMV"]),
    ("pmos", ["XMK_", "XMK_", "XMA3*", "|", "XMA4*", "XMX1_", "XMX3", "XMK_", "XMK_"]),
]

# Capacitors: the column and ramp branches sit beside the array, below it, since
# their bottom plates carry col and ramp; the others have vss as bottom plate and
# lie over the devices, which they also shield.
BESIDE = ["XC1", "XC2"]
OVER = ["XCY", "XCP1", "XCP2"]

# Nets drawn as mirror images about the axis, left member first
MIRRORED = [("x", "y"), ("d1", "d2"), ("v1", "v2"), ("o1", "o2"), ("z1", "z2"), ("m1", "m2")]

# Empty tracks and spine slots kept on each side of a net. The az input's edge
# once pulled azb below vss through 11 fF of coupling, and x and y pick up every
# edge beside them.
CLEARANCE = {"x": 2, "y": 2, "az": 2, "azb": 1, "azp": 1, "azt": 1, "m1": 2, "m2": 2}
CLEARANCE.update({net: 1 for pair in MIRRORED[1:] for net in pair if net not in CLEARANCE})

# Mirrored pairs besides the quiet ones that keep every other spine from between
# them, since a spine there couples into one side only
CLEAR_BETWEEN = [("v1", "v2")]

# Nets packed on the lowest tracks of every band, ahead of the quiet nets that keep
# clearance: z1 and z2 load d1 and d2 through the zero resistors
LOW_TRACKS = {"z1", "z2"}

PORTS = ["vdd", "col", "ramp", "az", "en", "ibp", "out", "vss"]

# Layers from the kit's sg13g2.lyp in libs.tech/klayout/tech
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0), "MIM": (36, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

# Grid and wire sizes in um
GRID = 0.005
VIA = 0.19
PAD = 0.29
TRACK = 0.3
PITCH = 0.64
END_SPACE = 1.0
STUB = 0.3
GAP = 0.5
GATE_REACH = 0.55
GATE_CONTACTS = 1.0
TIE = 1.0
RES_MARGIN = 0.6
TOP_WIDTH = 1.8
SHIELD_MARGIN = 0.6

# Tracks drawn this much longer in their top band, away from the axis, to give
# each pair equal wiring after extraction. o2 also drives the output buffer, and
# v2 carries more wiring than v1 with the decision stage's tail beside the pair.
LENGTHEN = {"o1": 38.0, "v1": 16.0}

# x joins two small MIMs whose plate edges add less fringe than the hold cap's
# edge adds to y. Its strap and its link to the island lie over a vss shield,
# and these widths are set so that both nets carry equal wiring after extraction.
STRAP_WIDTH = 1.8
LINK_WIDTH = 4.3


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    return pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


# Circuit

def value_um(text):
    """A SPICE length in um, with or without a scale suffix."""
    scales = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    lowered = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m"):
        if lowered.endswith(suffix):
            return round(float(lowered[:-len(suffix)]) * scales[suffix] * 1e6, 6)
    return round(float(lowered) * 1e6, 6)


def read_circuit(path, name=CELL):
    """Devices, resistors, capacitors and ports of one subcircuit."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.lstrip().startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
            else:
                lines.append((number, text.strip()))
    circuit = {"devices": {}, "resistors": {}, "capacitors": {}, "ports": None}
    inside = False
    for number, text in lines:
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            inside = True
            circuit["ports"] = tokens[2:]
            continue
        if not inside:
            continue
        if head == ".ends":
            break
        where = f"{path}:{number}"
        if not head.startswith("x"):
            raise LayoutError(f"{where}: only subcircuit instances are drawn, not '{tokens[0]}'")
        positional = [token for token in tokens[1:] if "=" not in token]
        params = {}
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                params[key.lower()] = value
        if len(positional) < 2:
            raise LayoutError(f"{where}: no model on '{text}'")
        model, nets = positional[-1], positional[:-1]
        kind = MODELS.get(model)
        if kind is None:
            raise LayoutError(f"{where}: model {model} has no drawing")
        if "m" in params:
            raise LayoutError(f"{where}: m= is not drawn, repeat the instance")
        try:
            w, l = value_um(params["w"]), value_um(params["l"])
            ng = int(params.get("ng", "1"))
        except (KeyError, ValueError):
            raise LayoutError(f"{where}: unreadable w, l or ng on '{text}'")
        device = tokens[0]
        if any(device in table for table in (circuit["devices"], circuit["resistors"], circuit["capacitors"])):
            raise LayoutError(f"{where}: {device} appears twice")
        if kind in RAILS:
            if len(nets) != 4:
                raise LayoutError(f"{where}: {device} needs drain, gate, source and bulk")
            if nets[3] != RAILS[kind]:
                raise LayoutError(f"{where}: {device} has its bulk on {nets[3]}, the wells are tied to {RAILS[kind]}")
            circuit["devices"][device] = {"kind": kind, "w": w, "l": l, "ng": ng, "nets": nets[:3]}
        elif kind == "rhigh":
            if len(nets) != 3 or nets[2] != "vss":
                raise LayoutError(f"{where}: {device} needs two terminals and vss as substrate")
            circuit["resistors"][device] = {"w": w, "l": l, "nets": nets[:2]}
        else:
            if len(nets) != 2:
                raise LayoutError(f"{where}: {device} needs a top and a bottom plate")
            circuit["capacitors"][device] = {"w": w, "l": l, "top": nets[0], "bottom": nets[1]}
    if circuit["ports"] is None:
        raise LayoutError(f"{path}: no subcircuit {name}")
    if not inside:
        raise LayoutError(f"{path}: no subcircuit {name}")
    return circuit


def parse_token(token):
    """Name, finger count or None, and the set of marks after them."""
    body = token.rstrip(MARKS)
    name, _, fingers = body.partition(":")
    if fingers and not fingers.isdigit():
        raise LayoutError(f"unreadable finger count in '{token}'")
    return name, int(fingers) if fingers else None, set(token[len(body):])


def check_placement(circuit, rows=ROWS, beside=BESIDE, over=OVER):
    """Every drawn name is in the circuit and every element of the circuit is drawn."""
    problems = []
    placed = {}
    for number, (kind, tokens) in enumerate(rows):
        if tokens.count("|") != 1:
            problems.append(f"row {number + 1} needs exactly one axis mark")
        for token in tokens:
            name = parse_token(token)[0]
            if name in ("|", "dummy"):
                continue
            placed.setdefault(name, set()).add(kind)
    for name, kinds in placed.items():
        table = circuit["resistors"] if "rhigh" in kinds else circuit["devices"]
        if name not in table:
            problems.append(f"{name} is placed but is no {'/'.join(sorted(kinds))} of the circuit")
        elif len(kinds) > 1 or (kinds != {"rhigh"} and table[name]["kind"] not in kinds):
            problems.append(f"{name} is placed in a row of the wrong kind")
    for name in list(circuit["devices"]) + list(circuit["resistors"]):
        if name not in placed:
            problems.append(f"{name} of the circuit is not placed")
    drawn_caps = list(beside) + list(over)
    for name in drawn_caps:
        if name not in circuit["capacitors"]:
            problems.append(f"capacitor {name} is placed but is not in the circuit")
    for name in circuit["capacitors"]:
        if drawn_caps.count(name) != 1:
            problems.append(f"capacitor {name} of the circuit is placed {drawn_caps.count(name)} times")
    for name in over:
        if name in circuit["capacitors"] and circuit["capacitors"][name]["bottom"] != "vss":
            problems.append(f"capacitor {name} lies over the devices but its bottom plate is not vss")
    if sorted(circuit["ports"]) != sorted(PORTS):
        problems.append(f"ports {' '.join(circuit['ports'])} differ from the labelled {' '.join(PORTS)}")
    if problems:
        raise LayoutError("placement does not match the circuit:\n  " + "\n  ".join(problems))


def split_units(circuit, rows=ROWS):
    """Units of every device in row order, as (kind, w, l, fingers, nets)."""
    occurrences = {}
    for _, tokens in rows:
        for token in tokens:
            occurrences.setdefault(parse_token(token)[0], []).append(token)
    sizes = {}
    for name, tokens in occurrences.items():
        if name in ("|", "dummy") or name not in circuit["devices"]:
            continue
        device = circuit["devices"][name]
        ng, w = device["ng"], device["w"]
        counted = [parse_token(token)[1] for token in tokens if parse_token(token)[1] is not None]
        if counted and len(counted) != len(tokens):
            raise LayoutError(f"{name}: give finger counts on every unit or on none")
        if counted:
            fingers = counted
            if sum(fingers) != ng:
                raise LayoutError(f"{name}: units of {'+'.join(map(str, fingers))} fingers, the circuit has {ng}")
            units = [(finger, w * finger / ng) for finger in fingers]
        elif ng >= len(tokens):
            if ng % len(tokens):
                raise LayoutError(f"{name}: {ng} fingers do not split into {len(tokens)} equal units")
            units = [(ng // len(tokens), w / len(tokens))] * len(tokens)
        else:
            if ng != 1:
                raise LayoutError(f"{name}: {ng} fingers cannot fill {len(tokens)} units")
            units = [(1, w / len(tokens))] * len(tokens)
        for token, (fingers, unit_w) in zip(tokens, units):
            finger = unit_w / fingers
            nanometres = round(finger * 1000, 3)
            if abs(nanometres - round(nanometres / 5) * 5) > 1e-6:
                raise LayoutError(f"{name}: finger of {finger:g} um is off the 5 nm grid")
            if finger < 0.3 - 1e-9:
                raise LayoutError(f"{name}: finger of {finger:g} um is narrower than the gate contact's 0.3 um")
            sizes.setdefault(name, []).append((device["kind"], round(unit_w, 6), device["l"], fingers,
                                               device["nets"]))
    return sizes


# Drawing

class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}
        self.units = {}

    def rect(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layers[layer]).insert(box(x1, y1, x2, y2))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"PCell {name} {params} not found in SG13_dev")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes_of(self, cell, layer, transform=None):
        index = self.layout.find_layer(*LAYERS[layer])
        found = []
        if index is None:
            return found
        for shape in cell.begin_shapes_rec(index):
            found.append(shape.shape().dbbox().transformed((transform or pya.DCplxTrans()) * shape.dtrans()))
        unique = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)): b for b in found}
        return sorted(unique.values(), key=lambda b: (b.left, b.bottom))

    def via(self, x, y, cut, lower, upper, cell=None):
        x, y = snap(x), snap(y)
        half = VIA / 2
        pad = PAD / 2
        self.rect(cut, x - half, y - half, x + half, y + half, cell)
        self.rect(lower, x - pad, y - pad, x + pad, y + pad, cell)
        self.rect(upper, x - pad, y - pad, x + pad, y + pad, cell)

    def stack(self, x, y):
        self.via(x, y, "Via1", "Metal1", "Metal2")
        self.via(x, y, "Via2", "Metal2", "Metal3")
        self.via(x, y, "Via3", "Metal3", "Metal4")

        # Widen the lone pads to the least metal area
        for layer in ("Metal2", "Metal3"):
            self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def place(self, cell, transform):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))


class Unit:
    """One drawn device in its own frame: active area from x = 0 to width, from y = 0 up."""

    def __init__(self, cell, width, height, top, pins, source_x):
        self.cell = cell
        self.width = width
        self.height = height
        self.top = top
        self.pins = pins
        self.source_x = source_x


def mos_unit(core, kind, w, l, fingers, dummy=False, routed_source=True, far_gate=False):
    key = ("mos", kind, w, l, fingers, dummy, routed_source, far_gate)
    if key in core.units:
        return core.units[key]
    params = {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": str(fingers)}
    device = core.pcell(kind, params)
    suffix = "_dummy" if dummy else ("" if routed_source else "_railed") + ("_far" if far_gate else "")
    cell = core.layout.create_cell(f"{kind}_{w:g}_{l:g}_{fingers}{suffix}".replace(".", "p"))
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    strips = sorted({round(b.left, 3): b for b in core.shapes_of(device, "Metal1")}.values(), key=lambda b: b.left)
    poly = core.shapes_of(device, "GatPoly")
    active = core.shapes_of(device, "Activ")
    width = max(b.right for b in active) - min(b.left for b in active)
    height = max(b.top for b in strips)
    sources = strips[0::2]
    drains = strips[1::2]

    # Draw the gate bar above the fingers, since the PCell has no gate contact
    fingers_poly = [b for b in poly if b.height() > height]
    poly_left = min(b.left for b in fingers_poly)
    poly_right = max(b.right for b in fingers_poly)
    core.rect("GatPoly", poly_left, height + 0.18, poly_right, height + 0.48, cell)

    # Contact the bar only near the gate's pin, since metal along a long bar adds
    # capacitance to the gate net and the bar's own poly joins the fingers
    if far_gate:
        bar_left, bar_right = max(poly_left, poly_right - GATE_CONTACTS), poly_right
    else:
        bar_left, bar_right = poly_left, min(poly_right, poly_left + GATE_CONTACTS)
    contact = bar_left + 0.07
    while contact + 0.16 <= bar_right - 0.07 + 1e-6:
        core.rect("Cont", contact, height + 0.25, contact + 0.16, height + 0.41, cell)
        contact += 0.36
    if contact == bar_left + 0.07:
        middle = (poly_left + poly_right) / 2
        core.rect("GatPoly", middle - 0.15, height + 0.18, middle + 0.15, height + 0.48, cell)
        core.rect("Cont", middle - 0.08, height + 0.25, middle + 0.08, height + 0.41, cell)
        bar_left = min(poly_left, middle - 0.13)
        bar_right = max(poly_right, middle + 0.13)

    # Take the gate out at the source end, or at the far end where the last drain is
    if far_gate:
        gate_x = width + GATE_REACH
        core.rect("Metal1", bar_left, height + 0.20, gate_x + PAD / 2, height + 0.49, cell)
    else:
        gate_x = -GATE_REACH
        core.rect("Metal1", gate_x - PAD / 2, height + 0.20, bar_right, height + 0.49, cell)

    # Join the sources below the fingers
    for strip in sources + (drains if dummy else []):
        core.rect("Metal1", strip.left, -0.2, strip.right, 0.01, cell)
    source_x = (sources[-1] if far_gate else sources[0]).center().x
    core.rect("Metal1", min([source_x - PAD / 2] + [b.left for b in sources]), -0.49,
              max([source_x + PAD / 2] + [b.right for b in sources + (drains if dummy else [])]), -0.2, cell)
    pins = {}
    if dummy:
        # Tie the gate bar down to the sources, so that the whole dummy sits on its rail
        core.rect("Metal1", gate_x - PAD / 2, -0.49, gate_x + PAD / 2, height + 0.49, cell)
        core.rect("Metal1", gate_x - PAD / 2, -0.49, source_x, -0.2, cell)
    else:
        core.via(gate_x, height + 0.345, "Via1", "Metal1", "Metal2", cell)
        pins["g"] = (gate_x, height + 0.345)
        if routed_source:
            core.via(source_x, -0.345, "Via1", "Metal1", "Metal2", cell)
            pins["s"] = (source_x, -0.345)

        # Join the drains across the middle
        middle = height / 2
        for strip in drains:
            core.via(strip.center().x, middle, "Via1", "Metal1", "Metal2", cell)
            core.rect("Metal1", strip.center().x - 0.16, middle - PAD / 2, strip.center().x + 0.16,
                      middle + PAD / 2, cell)
        if len(drains) > 1:
            core.rect("Metal2", min(b.center().x for b in drains), middle - PAD / 2,
                      max(b.center().x for b in drains), middle + PAD / 2, cell)
        pins["d"] = ((drains[-1] if far_gate else drains[0]).center().x, middle)
    unit = Unit(cell, width, height, height + 0.49, pins, source_x)
    core.units[key] = unit
    return unit


def resistor_unit(core, w, l):
    key = ("rhigh", w, l)
    if key in core.units:
        return core.units[key]
    device = core.pcell("rhigh", {"w": f"{w:.4g}u", "l": f"{l:.4g}u"})
    cell = core.layout.create_cell(f"rhigh_{w:g}_{l:g}".replace(".", "p"))

    # Lay the resistor along x with its first terminal on the left
    turn = pya.DCplxTrans(1.0, 270, False, 0, 0)
    bbox = device.dbbox().transformed(turn)
    shift = pya.DCplxTrans(1.0, 0, False, snap(-bbox.left), snap(-bbox.bottom))
    cell.insert(pya.DCellInstArray(device.cell_index(), shift * turn))
    pads = sorted({round(b.bottom, 3): b for b in core.shapes_of(device, "Metal1")}.values(), key=lambda b: b.bottom)
    pins = {}
    for role, pad in (("a", pads[0]), ("b", pads[-1])):
        centre = pad.transformed(shift * turn).center()
        core.via(centre.x, centre.y, "Via1", "Metal1", "Metal2", cell)
        pins[role] = (centre.x, centre.y)
    size = device.dbbox().transformed(shift * turn)
    unit = Unit(cell, size.width(), size.height(), size.height(), pins, None)
    core.units[key] = unit
    return unit


def dummy_size(row, position, sizes):
    """Kind, w and l of the unit next to a dummy, towards the axis."""
    axis = row.index("|")
    step = 1 if position < axis else -1
    probe = position + step
    while 0 <= probe < len(row) and row[probe] in ("dummy", "|"):
        probe += step
    if not 0 <= probe < len(row):
        raise LayoutError(f"dummy at position {position} has no device beside it")
    name = parse_token(row[probe])[0]
    kind, w, l, fingers, _ = sizes[name][0]
    return kind, w / fingers, l


def place_rows(core, circuit, sizes):
    """Units of every row with their slot, side and pins, x only."""
    taken = {name: 0 for name in sizes}
    placed = []
    for number, (kind, tokens) in enumerate(ROWS):
        axis = tokens.index("|")
        units = []
        for position, token in enumerate(tokens):
            if token == "|":
                continue
            name, _, marks = parse_token(token)
            if marks and (kind == "rhigh" or name == "dummy"):
                raise LayoutError(f"row {number + 1}: '{token}' is marked, but only transistors take marks")
            inward = "*" in marks
            turned = "~" in marks
            if kind == "rhigh":
                resistor = circuit["resistors"][name]
                unit = resistor_unit(core, resistor["w"], resistor["l"])
                nets = {"a": resistor["nets"][0], "b": resistor["nets"][1]}
                slot = unit.width + 2 * RES_MARGIN
                rail = None
            elif name == "dummy":
                mos_kind, w, l = dummy_size(tokens, position, sizes)
                unit = mos_unit(core, mos_kind, w, l, 1, dummy=True)
                nets = {}
                slot = unit.width + GATE_REACH + PAD / 2 + GAP
                rail = RAILS[mos_kind]
            else:
                mos_kind, w, l, fingers, device_nets = sizes[name][taken[name]]
                taken[name] += 1
                unit = mos_unit(core, mos_kind, w, l, fingers, routed_source=device_nets[2] != RAILS[mos_kind],
                                far_gate=inward)
                nets = dict(zip("dgs", device_nets))
                slot = unit.width + GATE_REACH + PAD / 2 + GAP
                rail = RAILS[mos_kind]
            units.append({"name": name, "unit": unit, "nets": nets, "slot": slot, "rail": rail,
                          "left_side": position < axis, "inward": inward, "turned": turned,
                          "drain_down": "_" in marks})

        # Lay the units outward from the axis
        cursor = 0.0
        for item in reversed([u for u in units if u["left_side"]]):
            item["span"] = (cursor - item["slot"], cursor)
            cursor -= item["slot"]
        cursor = 0.0
        for item in [u for u in units if not u["left_side"]]:
            item["span"] = (cursor, cursor + item["slot"])
            cursor += item["slot"]
        for item in units:
            low, high = item["span"]
            if kind == "rhigh":
                inset = RES_MARGIN
            elif item["inward"]:
                inset = GAP / 2
            else:
                inset = GAP / 2 + GATE_REACH + PAD / 2
            from_left = item["left_side"] != item["turned"]
            item["origin"] = snap(low + inset if from_left else high - inset)
            item["mirror"] = not from_left
        placed.append({"kind": kind, "units": units})
    return placed


def to_layout(item, point, baseline):
    x, y = point
    if item["mirror"]:
        return snap(item["origin"] - x), snap(baseline + y)
    return snap(item["origin"] + x), snap(baseline + y)


def unit_transform(item, baseline):
    if item["mirror"]:
        return pya.DCplxTrans(1.0, 180, True, item["origin"], snap(baseline))
    return pya.DCplxTrans(1.0, 0, False, item["origin"], snap(baseline))


# Routing

def collect_pins(rows):
    """Every routed pin with its net, band, x and height over the row's baseline; sources go below the row."""
    pins = []
    for number, row in enumerate(rows):
        for item in row["units"]:
            for role, net in item["nets"].items():
                if role == "s" and net == item["rail"]:
                    continue
                below = role == "s" or (role == "d" and item["drain_down"])
                band = 2 * number if below else 2 * number + 1
                x, y = to_layout(item, item["unit"].pins[role], 0.0)
                pins.append({"net": net, "band": band, "x": x, "dy": y, "row": number})
    return pins


def span_length(points, spine):
    xs = points + ([spine] if spine is not None else [])
    return max(xs) - min(xs)


class Spines:
    """Metal4 spine slots on a grid symmetric about the axis, booked by band range."""

    def __init__(self, low, high):
        self.low = low
        self.high = high
        self.booked = {}

    @staticmethod
    def x(slot):
        return snap((slot + 0.5) * PITCH)

    @staticmethod
    def mirror(slot):
        return -slot - 1

    def inside(self, slot):
        return self.low <= self.x(slot) <= self.high

    def free(self, slot, bands, clearance):
        for step in range(-clearance, clearance + 1):
            for low, high in self.booked.get(slot + step, []):
                if not (bands[1] < low or high < bands[0]):
                    return False
        return True

    def book(self, slot, bands, clearance):
        for step in range(-clearance, clearance + 1):
            self.booked.setdefault(slot + step, []).append(bands)


def assign_spines(pins, nets_with_spine, extra_bands, low, high):
    """Slot of every net that needs a spine, nearest its pins; mirrored pairs get mirrored slots."""
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin["net"], []).append(pin)
    bands = {}
    for net in nets_with_spine:
        found = [pin["band"] for pin in by_net.get(net, [])] + extra_bands.get(net, [])
        if not found:
            raise LayoutError(f"net {net} needs a spine but has no pin")
        bands[net] = (min(found), max(found))
    spines = Spines(low, high)
    slots = {}

    def band_points(net, band):
        return [pin["x"] for pin in by_net.get(net, []) if pin["band"] == band]

    def total_length(net, x):
        used = {pin["band"] for pin in by_net.get(net, [])}
        return sum(span_length(band_points(net, band), x) for band in used)

    def candidates(desired):
        start = round(desired / PITCH - 0.5)
        for distance in range(0, 400):
            for slot in ((start + distance, start - distance) if distance else (start,)):
                if spines.inside(slot):
                    yield slot

    # Mirrored pairs first: equal wire on both members, then short wire
    for left, right in MIRRORED:
        if left not in bands or right not in bands:
            continue
        span = (min(bands[left][0], bands[right][0]), max(bands[left][1], bands[right][1]))
        clearance = max(CLEARANCE.get(left, 0), CLEARANCE.get(right, 0))
        best = None
        for slot in range(0, 400):
            if not spines.inside(slot):
                break
            mate = spines.mirror(slot)
            if not (spines.free(slot, span, clearance) and spines.free(mate, span, clearance)):
                continue
            left_length = total_length(left, spines.x(mate))
            right_length = total_length(right, spines.x(slot))
            cost = 4 * abs(left_length - right_length) + left_length + right_length
            if best is None or cost < best[0] - 1e-9:
                best = (cost, slot)
        if best is None:
            raise LayoutError(f"no mirrored spine slots left for {left} and {right}")
        slot = best[1]
        spines.book(slot, span, clearance)
        spines.book(spines.mirror(slot), span, clearance)

        # Keep every other spine out from between a quiet pair and the decision pair
        if clearance >= 2 or (left, right) in CLEAR_BETWEEN:
            for between in range(min(slot, spines.mirror(slot)), max(slot, spines.mirror(slot)) + 1):
                spines.book(between, span, 0)
        slots[right] = slot
        slots[left] = spines.mirror(slot)

    # Then the other nets, longest first
    rest = [net for net in nets_with_spine if net not in slots]
    rest.sort(key=lambda net: (-CLEARANCE.get(net, 0), -(bands[net][1] - bands[net][0]), net))
    for net in rest:
        xs = sorted(pin["x"] for pin in by_net.get(net, []))
        desired = xs[len(xs) // 2] if xs else 0.0
        clearance = CLEARANCE.get(net, 0)
        for slot in candidates(desired):
            if spines.free(slot, bands[net], clearance):
                spines.book(slot, bands[net], clearance)
                slots[net] = slot
                break
        else:
            raise LayoutError(f"no spine slot left for {net}")
    return {net: Spines.x(slot) for net, slot in slots.items()}


def route_band(points_by_net, spine_x, height=None, lengthen=None):
    """Pack the nets of one band on tracks; returns each net's track index and the track count.

    Where the two members of a mirrored pair cannot share a track, the one whose stubs have
    been shorter so far (height, summed over the bands routed before) takes the higher track.
    A net in lengthen gets that much more track at its end away from the axis.
    """
    height = {} if height is None else height
    spans = {}
    for net, xs in points_by_net.items():
        low, high = min(xs), max(xs)
        if net in spine_x:
            low, high = min(low, spine_x[net]), max(high, spine_x[net])
        extra = (lengthen or {}).get(net, 0.0)
        spans[net] = (low, high + extra) if high + low > 0 else (low - extra, high)
    partner = {}
    for left, right in MIRRORED:
        partner[left], partner[right] = right, left
    wires = []
    kept = []
    placed = {}

    def grow(index):
        while len(wires) <= index:
            wires.append([])
            kept.append([])

    def clear(spans_on_track, low, high):
        return all(high + PITCH < other_low or low > other_high + PITCH for other_low, other_high in spans_on_track)

    # A wire needs its track free of wires and of kept space; kept space may overlap other kept space
    def fits(index, clearance, low, high):
        grow(index + clearance)
        if not (clear(wires[index], low, high) and clear(kept[index], low, high)):
            return False
        return all(clear(wires[step], low, high) for step in range(index - clearance, index + clearance + 1))

    order = sorted(spans, key=lambda net: (net not in LOW_TRACKS, -CLEARANCE.get(net, 0), net not in partner,
                                           -height.get(net, 0.0), spans[net][0], net))
    for net in order:
        if net in placed:
            continue
        mate = partner.get(net)
        group = [net]
        if mate in spans and mate not in placed:
            low, high = spans[net]
            mate_low, mate_high = spans[mate]
            if high + PITCH < mate_low or mate_high + PITCH < low:
                group.append(mate)
        clearance = max(CLEARANCE.get(member, 0) for member in group)
        index = clearance
        while not all(fits(index, clearance, *spans[member]) for member in group):
            index += 1
        for member in group:
            low, high = spans[member]
            wires[index].append((low, high))
            kept[index].append((low - clearance * END_SPACE, high + clearance * END_SPACE))
            for step in range(index - clearance, index + clearance + 1):
                if step != index:
                    kept[step].append((low, high))
            placed[member] = index
    used = max(list(placed.values()) + [-1]) + 1
    count = used
    for net, index in placed.items():
        count = max(count, index + 1 + CLEARANCE.get(net, 0))
    for net, index in placed.items():
        height[net] = height.get(net, 0.0) + index * len(points_by_net[net])
    return placed, count, spans


# Capacitors

def cap_cell(core, capacitor):
    return core.pcell("cmim", {"w": f"{capacitor['w']:.4g}u", "l": f"{capacitor['l']:.4g}u"})


def cap_plates(core, cell, x, y):
    """Place a MIM with its Metal5 plate's lower left corner at (x, y); returns plate, MIM and top plate."""
    plate = core.shapes_of(cell, "Metal5")[0]
    transform = pya.DCplxTrans(1.0, 0, False, snap(x - plate.left), snap(y - plate.bottom))
    core.place(cell, transform)
    return (core.shapes_of(cell, "Metal5", transform)[0], core.shapes_of(cell, "MIM", transform)[0],
            core.shapes_of(cell, "TopMetal1", transform)[0])


def island(core, x, y):
    """Metal5 island under a TopVia1, with a Via4 down to a spine."""
    core.rect("TopMetal1", x - TOP_WIDTH / 2, y - TOP_WIDTH / 2, x + TOP_WIDTH / 2, y + TOP_WIDTH / 2)
    core.rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    core.rect("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    core.rect("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    core.rect("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def plate_tap(core, x, y):
    """Via4 from a Metal5 plate or strip down to a spine."""
    core.rect("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    core.rect("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# Layout

def main():
    output = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    schematic = sys.argv[2] if len(sys.argv) > 2 else SCHEMATIC
    try:
        draw(output, schematic)
    except LayoutError as error:
        print(f"layout error: {error}", file=sys.stderr)
        sys.exit(1)


def draw(output, schematic):
    circuit = read_circuit(schematic)
    check_placement(circuit)
    sizes = split_units(circuit)
    core = Core()
    rows = place_rows(core, circuit, sizes)
    print(f"reading {schematic}: {len(circuit['devices'])} transistors, {len(circuit['resistors'])} resistors, "
          f"{len(circuit['capacitors'])} capacitors, {len(rows)} rows")

    # Measure the array and the strip of caps beside it
    left = min(item["span"][0] for row in rows for item in row["units"])
    right = max(item["span"][1] for row in rows for item in row["units"])
    half = max(-left, right)
    beside = [circuit["capacitors"][name] for name in BESIDE]
    plate = max(max(c["w"], c["l"]) for c in beside) + 1.2
    over = {name: circuit["capacitors"][name] for name in OVER}
    big = over[OVER[0]]
    half = max(half, (big["w"] + 1.2) / 2 + 1.0)
    edge_vss, edge_vdd = half + 1.0, half + 1.8

    # Give every net that leaves its band a spine
    pins = collect_pins(rows)
    bands_of = {}
    for pin in pins:
        bands_of.setdefault(pin["net"], set()).add(pin["band"])
    rails = set(RAILS.values())
    tops = {c["top"] for c in circuit["capacitors"].values()}
    need = {net for net, bands in bands_of.items() if len(bands) > 1}
    need |= {net for net in PORTS if net in bands_of}
    need |= {net for net in tops if net in bands_of}
    need -= rails
    if rails & set(bands_of):
        raise LayoutError(f"rail pins off the ties are not drawn: {' '.join(sorted(rails & set(bands_of)))}")
    strip_nets = {c["top"] for c in beside} | {big["top"]}
    extra = {net: [-1] for net in strip_nets}
    spine_x = assign_spines(pins, sorted(need), extra, -half + 0.6, half - 0.6)
    for net in strip_nets:
        if abs(spine_x[net]) < (TOP_WIDTH + 1.64) / 2:
            raise LayoutError(f"the spine of {net} lies too near the axis for its top plate link")

    # Pack every band
    band_count = 2 * len(rows)
    height = {}
    routed = {}
    counts = []
    top_band = {}
    for pin in pins:
        top_band[pin["net"]] = max(top_band.get(pin["net"], 0), pin["band"])
    for band in range(band_count):
        points = {}
        for pin in pins:
            if pin["band"] == band:
                points.setdefault(pin["net"], []).append(pin["x"])
        lengthen = {net: extra for net, extra in LENGTHEN.items() if top_band.get(net) == band}
        placed, count, spans = route_band(points, spine_x, height, lengthen)
        routed[band] = (placed, spans)
        counts.append(count)

    # Size the strip below the array: the top plate strap over its vss shield, then the caps
    shield_bottom = 0.2
    strap_bottom = shield_bottom + SHIELD_MARGIN
    shield_top = strap_bottom + STRAP_WIDTH + SHIELD_MARGIN
    cap_bottom = shield_top + 0.8
    strip_top = cap_bottom + plate + 0.8

    # Stack the rows on their bands
    y = strip_top + 0.3
    levels = {}
    for number, row in enumerate(rows):
        if row["kind"] == "rhigh":
            row["tie"] = None
            y += 0.5
        else:
            row["tie"] = y
            y += TIE + 0.3
        levels[2 * number] = y
        y += counts[2 * number] * PITCH
        if row["kind"] == "rhigh":
            row["baseline"] = y + 0.3
        else:
            row["baseline"] = y + (0.1 if counts[2 * number] else 0.0) + 0.49
        row["top"] = row["baseline"] + max(item["unit"].top for item in row["units"])
        levels[2 * number + 1] = row["top"] + 0.3
        y = levels[2 * number + 1] + counts[2 * number + 1] * PITCH + 0.3

    # Place the devices
    for row in rows:
        for item in row["units"]:
            core.place(item["unit"].cell, unit_transform(item, row["baseline"]))

    # Route each band
    track_levels = {}
    for band in range(band_count):
        placed, spans = routed[band]
        row = rows[band // 2]
        for net, index in placed.items():
            track_y = snap(levels[band] + TRACK / 2 + index * PITCH)
            low, high = spans[net]
            stretch = max(0.0, (0.5 - (high - low + PAD)) / 2)
            core.rect("Metal3", low - PAD / 2 - stretch, track_y - TRACK / 2, high + PAD / 2 + stretch,
                      track_y + TRACK / 2)
            if net in spine_x:
                core.via(spine_x[net], track_y, "Via3", "Metal3", "Metal4")
                track_levels.setdefault(net, []).append(track_y)
        for pin in pins:
            if pin["band"] != band:
                continue
            track_y = snap(levels[band] + TRACK / 2 + placed[pin["net"]] * PITCH)
            pin_y = snap(row["baseline"] + pin["dy"])
            core.rect("Metal2", pin["x"] - STUB / 2, min(pin_y, track_y), pin["x"] + STUB / 2, max(pin_y, track_y))
            core.via(pin["x"], track_y, "Via2", "Metal2", "Metal3")

    # Lay a tie strip under every row of transistors and join it to the rail spines
    rail_levels = {"vss": [], "vdd": []}
    wells = []
    for row in rows:
        if row["tie"] is None:
            continue
        rail = RAILS[row["kind"]]
        tap = "ntap1" if row["kind"] == "pmos" else "ptap1"
        reach = edge_vdd if rail == "vdd" else edge_vss
        cell = core.pcell(tap, {"w": f"{2 * half:.4g}u", "l": f"{TIE:.4g}u"})
        core.place(cell, pya.DCplxTrans(1.0, 0, False, snap(-half), snap(row["tie"])))
        middle = row["tie"] + TIE / 2
        core.rect("Metal1", -reach - 0.3, row["tie"] + 0.1, reach + 0.3, row["tie"] + TIE - 0.1)
        for side in (-1, 1):
            core.stack(side * reach, middle)
        rail_levels[rail].append(middle)

        # Bring every source on the rail straight down to the tie
        for item in row["units"]:
            if item["nets"].get("s", item["rail"]) != item["rail"]:
                continue
            x, _ = to_layout(item, (item["unit"].source_x, 0.0), 0.0)
            core.rect("Metal1", x - 0.15, row["tie"] + TIE - 0.2, x + 0.15, row["baseline"] - 0.3)
        if row["kind"] == "pmos":
            # Merge the implant of the units, which lie closer than its least space at the axis
            active = [(to_layout(item, (0.0, 0.0), 0.0)[0], to_layout(item, (item["unit"].width, 0.0), 0.0)[0])
                      for item in row["units"]]
            core.rect("pSD", min(min(pair) for pair in active) - 0.18, row["baseline"] - 0.3,
                      max(max(pair) for pair in active) + 0.18,
                      row["baseline"] + max(item["unit"].height for item in row["units"]) + 0.3)
            wells.append((row["tie"] - 0.3, row["baseline"] + max(item["unit"].height for item in row["units"]) + 0.31))
    for bottom, top in wells:
        core.rect("NWell", -half - 0.6, bottom, half + 0.6, top)

    # Place the column and ramp branches beside each other under the array, top plates inward
    link = max(abs(spine_x[net]) for net in strip_nets) + LINK_WIDTH - TOP_WIDTH / 2 + 2.5
    island_y = strip_top - 2.6
    strap_x = []
    port_points = {}
    for side, name in zip((-1, 1), BESIDE):
        capacitor = circuit["capacitors"][name]
        cell = cap_cell(core, capacitor)
        size = core.shapes_of(cell, "Metal5")[0]
        x0 = -link - size.width() if side < 0 else link
        metal5, _, upper = cap_plates(core, cell, x0, cap_bottom)

        # Drop the top plate to the strap at its inner side
        drop = (upper.right - TOP_WIDTH / 2 - 0.3) if side < 0 else (upper.left + TOP_WIDTH / 2 + 0.3)
        core.rect("TopMetal1", drop - TOP_WIDTH / 2, strap_bottom, drop + TOP_WIDTH / 2, upper.bottom + 1.0)
        strap_x.append(drop)

        # Bring the bottom plate out at its outer side
        middle = (metal5.bottom + metal5.top) / 2
        tab = (metal5.left - 1.0) if side < 0 else (metal5.right + 1.0)
        if side < 0:
            core.rect("Metal5", tab - 0.5, middle - 0.5, metal5.left + 0.1, middle + 0.5)
        else:
            core.rect("Metal5", metal5.right - 0.1, middle - 0.5, tab + 0.5, middle + 0.5)
        plate_tap(core, tab, middle)
        port_points[capacitor["bottom"]] = (tab, middle)

    # Run the strap between the two top plates over its vss shield
    core.rect("TopMetal1", min(strap_x) - TOP_WIDTH / 2, strap_bottom, max(strap_x) + TOP_WIDTH / 2,
              strap_bottom + STRAP_WIDTH)
    core.rect("Metal5", -edge_vss - 0.5, shield_bottom, edge_vss + 0.5, shield_top)
    for side in (-1, 1):
        plate_tap(core, side * edge_vss, (shield_bottom + shield_top) / 2)
    rail_levels["vss"].append((shield_bottom + shield_top) / 2)
    x_net = beside[0]["top"]
    inner = spine_x[x_net] + (TOP_WIDTH / 2 if spine_x[x_net] < 0 else -TOP_WIDTH / 2)
    outer = inner - LINK_WIDTH if spine_x[x_net] < 0 else inner + LINK_WIDTH
    core.rect("TopMetal1", inner, strap_bottom, outer, island_y)
    core.rect("Metal5", inner, shield_bottom, outer, island_y - 0.5 - 0.6)
    island(core, spine_x[x_net], island_y)
    track_levels.setdefault(x_net, []).append(island_y)

    # Put the hold cap over the array, its top plate down to an island on its spine
    cell = cap_cell(core, big)
    size = core.shapes_of(cell, "Metal5")[0]
    metal5, _, upper = cap_plates(core, cell, -size.width() / 2, strip_top)
    y_net = big["top"]
    core.rect("TopMetal1", spine_x[y_net] - TOP_WIDTH / 2, island_y, spine_x[y_net] + TOP_WIDTH / 2,
              upper.bottom + 1.0)
    island(core, spine_x[y_net], island_y)
    track_levels.setdefault(y_net, []).append(island_y)
    vss_plates = [metal5]

    # Put the pole caps beside the hold cap if their spines allow, else above it
    for name in OVER[1:]:
        capacitor = over[name]
        net = capacitor["top"]
        if net not in spine_x:
            raise LayoutError(f"{name}: its net {net} has no spine")
        cell = cap_cell(core, capacitor)
        size = core.shapes_of(cell, "Metal5")[0]
        x_spine = spine_x[net]
        levels_of_net = sorted(track_levels[net])
        if abs(x_spine) - size.width() / 2 >= metal5.right + 0.8:
            y0 = levels_of_net[0] + 2.6
        else:
            y0 = max(metal5.top + 4.6, levels_of_net[0] + 2.6)
        pole5, _, pole_upper = cap_plates(core, cell, x_spine - size.width() / 2, y0)
        core.rect("TopMetal1", x_spine - TOP_WIDTH / 2, y0 - 2.6, x_spine + TOP_WIDTH / 2, pole_upper.bottom + 1.0)
        island(core, x_spine, y0 - 2.6)
        track_levels[net].append(y0 - 2.6)
        vss_plates.append(pole5)

    # Tie every vss plate to the rail spines on its sides with Metal5 strips
    for plate_box in vss_plates:
        middle = (plate_box.bottom + plate_box.top) / 2
        for side in (-1, 1):
            if (side < 0 and plate_box.right < 0) or (side > 0 and plate_box.left > 0) or \
                    (plate_box.left < 0 < plate_box.right):
                start = plate_box.left if side < 0 else plate_box.right
                core.rect("Metal5", side * (edge_vss + 0.5), middle - 0.5, start - side * 0.1, middle + 0.5)
                plate_tap(core, side * edge_vss, middle)
                rail_levels["vss"].append(middle)

    # Draw the spines
    spans = {}
    for net, levels_of_net in track_levels.items():
        if net in spine_x:
            spans[net] = (spine_x[net], min(levels_of_net), max(levels_of_net))
    for rail, levels_of_net in rail_levels.items():
        reach = edge_vdd if rail == "vdd" else edge_vss
        spans[rail] = (-reach, min(levels_of_net), max(levels_of_net))
        spans[rail + " right"] = (reach, min(levels_of_net), max(levels_of_net))
    for net, (x, y_point) in port_points.items():
        spans[net] = (x, y_point, y_point)
    for net, (x, low, high) in spans.items():
        middle = (low + high) / 2
        core.rect("Metal4", x - STUB / 2, min(low - PAD / 2, middle - 0.6), x + STUB / 2,
                  max(high + PAD / 2, middle + 0.6))

    # Label the ports on their spines
    for net in PORTS:
        if net not in spans:
            raise LayoutError(f"port {net} has no spine")
        x, low, high = spans[net]
        label_y = (low + high) / 2
        core.rect("Metal4.pin", x - STUB / 2, label_y - 0.4, x + STUB / 2, label_y + 0.4)
        text = pya.DText(net, pya.DTrans(pya.DVector(x, label_y)))
        core.top.shapes(core.layers["Metal4.text"]).insert(text)
        core.top.shapes(core.layers["Metal4.pin"]).insert(text)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    core.layout.write(output)
    bbox = core.top.dbbox()
    print(f"bands: {' '.join(str(count) for count in counts)} tracks")
    print(f"comparator: {bbox.width():.2f} um x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2, "
          f"written to {output}")


if __name__ == "__main__":
    main()
