"""Own layout checks: latch-up, wide-metal spacing and the placement against the circuit"""

import importlib.util
import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
SPEC = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)
DRAWING = os.path.join(ROOT, "layout", "comparator.py")
CIRCUIT = os.path.join(ROOT, "ip", "comparator.spice")

# Layer numbers of the kit's map, checked in the first test
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "TopMetal2": (134, 0)}


def write(path, shapes):
    """Write one top cell with boxes given in um as (layer, x1, y1, x2, y2)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def figures(path):
    layers = rules.read_layers(rules.LAYER_FILE)
    dbu, regions = rules.read_layout(path, layers)
    return dbu, regions


def latchup(path):
    dbu, regions = figures(path)
    return rules.latchup_distance(regions, dbu)


def margin(path, layer, rule=0):
    dbu, regions = figures(path)
    width, run, space = rules.WIDE_RULES[layer][rule]
    return rules.wide_margin(regions[layer], dbu, width, run, space)


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def script_passes_then_fails(passing, failing, rule):
    """The script passes the first layout and fails the second, naming the rule."""
    assert run_script(passing).returncode == 0
    result = run_script(failing)
    assert result.returncode == 1
    assert rule in result.stdout and "FAIL" in result.stdout


def test_layer_map_is_the_kits():
    print("checking the layer numbers read from the kit's layer map")
    layers = rules.read_layers(rules.LAYER_FILE)
    for name, number in LAYERS.items():
        assert layers[name] == number


# Latch-up distance

def test_latchup_known_distance(tmp_path):
    print("checking an N+ area whose far corner lies 10 um from a tie")
    path = write(tmp_path / "near.gds", tie(0, 0) + [("Activ", 1, 0, 11, 0.5)])
    assert latchup(path) == pytest.approx(math.hypot(10, 0.0), abs=0.1)


def test_latchup_both_sides_of_the_limit(tmp_path):
    print("checking N+ reaching 19.8 um and 20.2 um from a tie")
    inside = write(tmp_path / "inside.gds", tie(0, 0) + [("Activ", 1.5, 0, 20.8, 0.5)])
    outside = write(tmp_path / "outside.gds", tie(0, 0) + [("Activ", 1.5, 0, 21.2, 0.5)])
    assert latchup(inside) == pytest.approx(19.8, abs=0.1)
    assert latchup(outside) == pytest.approx(20.2, abs=0.1)
    script_passes_then_fails(inside, outside, "LU.b")


def test_latchup_worst_in_both_orders(tmp_path):
    print("checking that the farther of two N+ areas sets the figure, drawn in either order")
    near = ("Activ", 3, 0, 4, 1)
    far = ("Activ", 15, 0, 16, 1)
    first = write(tmp_path / "first.gds", tie(0, 0) + [near, far])
    second = write(tmp_path / "second.gds", [far, near] + tie(0, 0))
    assert latchup(first) == pytest.approx(15.0, abs=0.1)
    assert latchup(second) == pytest.approx(15.0, abs=0.1)


def test_latchup_nearest_of_two_ties(tmp_path):
    print("checking that an N+ area between two ties takes the nearer one")
    path = write(tmp_path / "two.gds", tie(0, 0) + tie(30, 0) + [("Activ", 24, 0, 25, 1)])
    assert latchup(path) == pytest.approx(6.0, abs=0.1)


def test_latchup_ignores_diffusion_in_nwell(tmp_path):
    print("checking that N+ inside an NWell is not counted")
    path = write(tmp_path / "well.gds", tie(0, 0) + [("Activ", 2, 0, 3, 1), ("NWell", 30, -1, 35, 2),
                                                      ("Activ", 31, 0, 32, 1)])
    assert latchup(path) == pytest.approx(2.0, abs=0.1)


def test_latchup_without_tie_fails(tmp_path):
    print("checking that N+ with no tie at all fails")
    path = write(tmp_path / "untied.gds", [("Activ", 0, 0, 1, 1)])
    assert latchup(path) == math.inf
    assert run_script(path).returncode == 1


# Wide-metal spacing

def test_metal2_both_sides_of_the_limit(tmp_path):
    print("checking a 0.5 um Metal2 line at 0.25 um and 0.23 um from a neighbour")
    passing = write(tmp_path / "m2_pass.gds", [("Metal2", 0, 0, 5, 0.5), ("Metal2", 0, 0.75, 5, 0.95)])
    failing = write(tmp_path / "m2_fail.gds", [("Metal2", 0, 0, 5, 0.5), ("Metal2", 0, 0.73, 5, 0.93)])
    assert margin(passing, "Metal2") == pytest.approx(0.01, abs=1e-6)
    assert margin(failing, "Metal2") == pytest.approx(-0.01, abs=1e-6)
    script_passes_then_fails(passing, failing, "Metal2")


def test_metal2_factor_of_two(tmp_path):
    print("checking a space of 0.48 um reads a margin of 0.24 um")
    path = write(tmp_path / "m2_wide.gds", [("Metal2", 0, 0, 5, 0.5), ("Metal2", 0, 0.98, 5, 1.18)])
    assert margin(path, "Metal2") == pytest.approx(0.24, abs=1e-6)


def test_narrow_line_and_short_run_are_exempt(tmp_path):
    print("checking a 0.38 um line and a 0.9 um run at 0.22 um")
    narrow = write(tmp_path / "narrow.gds", [("Metal2", 0, 0, 5, 0.38), ("Metal2", 0, 0.6, 5, 0.8)])
    short = write(tmp_path / "short.gds", [("Metal2", 0, 0, 5, 0.5), ("Metal2", 1, 0.72, 1.9, 0.92)])
    long_run = write(tmp_path / "long.gds", [("Metal2", 0, 0, 5, 0.5), ("Metal2", 1, 0.72, 2.1, 0.92)])
    assert margin(narrow, "Metal2") is None
    assert margin(short, "Metal2") is None
    assert margin(long_run, "Metal2") == pytest.approx(-0.02, abs=1e-6)


def test_metal1_threshold(tmp_path):
    print("checking a 0.32 um Metal1 line at 0.21 um, and a 0.3 um one exempt")
    wide = write(tmp_path / "m1_wide.gds", [("Metal1", 0, 0, 5, 0.32), ("Metal1", 0, 0.53, 5, 0.73)])
    exact = write(tmp_path / "m1_exact.gds", [("Metal1", 0, 0, 5, 0.3), ("Metal1", 0, 0.51, 5, 0.71)])
    assert margin(wide, "Metal1") == pytest.approx(-0.01, abs=1e-6)
    assert margin(exact, "Metal1") is None


def test_very_wide_lines(tmp_path):
    print("checking 12 um wide Metal3 plates at 0.55 um and 0.65 um")
    failing = write(tmp_path / "m3_fail.gds", [("Metal3", 0, 0, 12, 12), ("Metal3", 12.55, 0, 24.55, 12)])
    passing = write(tmp_path / "m3_pass.gds", [("Metal3", 0, 0, 12, 12), ("Metal3", 12.65, 0, 24.65, 12)])
    assert margin(failing, "Metal3", 1) == pytest.approx(-0.05, abs=1e-6)
    assert margin(passing, "Metal3", 1) == pytest.approx(0.05, abs=1e-6)
    assert run_script(failing).returncode == 1
    assert run_script(passing).returncode == 0


def test_top_metal2(tmp_path):
    print("checking 6 um TopMetal2 lines over a 60 um run at 4.9 um and 5.1 um")
    failing = write(tmp_path / "tm2_fail.gds", [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 10.9, 60, 16.9)])
    passing = write(tmp_path / "tm2_pass.gds", [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 11.1, 60, 17.1)])
    assert margin(failing, "TopMetal2") == pytest.approx(-0.1, abs=1e-6)
    assert margin(passing, "TopMetal2") == pytest.approx(0.1, abs=1e-6)


def test_worst_pair_in_both_orders(tmp_path):
    print("checking that the closer of two pairs sets the figure, drawn in either order")
    close = [("Metal2", 0, 0, 5, 0.5), ("Metal2", 0, 0.73, 5, 0.93)]
    loose = [("Metal2", 10, 0, 15, 0.5), ("Metal2", 10, 0.8, 15, 1.0)]
    first = write(tmp_path / "first.gds", close + loose)
    second = write(tmp_path / "second.gds", loose + close)
    assert margin(first, "Metal2") == pytest.approx(-0.01, abs=1e-6)
    assert margin(second, "Metal2") == pytest.approx(-0.01, abs=1e-6)


# Bad inputs

def test_missing_gds_fails(tmp_path):
    print("checking that a missing GDS fails")
    result = run_script(str(tmp_path / "none.gds"))
    assert result.returncode == 2
    assert "no such GDS" in result.stderr


def test_garbled_gds_fails(tmp_path):
    print("checking that a garbled GDS fails")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07garbage that is not a stream")
    result = run_script(str(path))
    assert result.returncode == 2


def test_missing_layer_map_fails(tmp_path):
    print("checking that a missing or incomplete layer map fails")
    path = write(tmp_path / "case.gds", tie(0, 0))
    assert run_script(path, "--layers", str(tmp_path / "nokit.lyp")).returncode == 2
    partial = tmp_path / "partial.lyp"
    partial.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                       "<source>1/0@1</source></properties></layer-properties>")
    result = run_script(path, "--layers", str(partial))
    assert result.returncode == 2
    assert "no drawing layer" in result.stderr


# Placement against the circuit

def drawing():
    spec = importlib.util.spec_from_file_location("comparator_layout", DRAWING)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def edited(tmp_path, change):
    """A copy of the circuit with one edit, as its drawing would read it."""
    text = open(CIRCUIT).read()
    changed = change(text)
    assert changed != text
    path = tmp_path / "comparator.spice"
    path.write_text(changed)
    return str(path)


def resized(name, sizes):
    """Replace the sizes on one device's line, whatever they are today."""
    def change(text):
        lines = []
        for line in text.splitlines():
            if line.startswith(name + " "):
                line = re.sub(r"\bw=\S+ l=\S+( ng=\S+)?", sizes, line.split("$")[0])
            lines.append(line)
        return "\n".join(lines) + "\n"
    return change


def test_placement_covers_the_circuit():
    print("checking that every device, resistor and capacitor of the circuit is placed")
    layout = drawing()
    circuit = layout.read_circuit(CIRCUIT)
    layout.check_placement(circuit)
    assert len(circuit["devices"]) > 50 and len(circuit["capacitors"]) == 5


def test_device_missing_from_placement_fails(tmp_path):
    print("checking that a device the placement lacks is named")
    layout = drawing()
    path = edited(tmp_path, lambda text: text.replace(".ends comparator",
                                                      "XMZ9 out en vss vss sg13_lv_nmos w=1u l=0.13u\n.ends comparator"))
    with pytest.raises(layout.LayoutError, match="XMZ9 of the circuit is not placed"):
        layout.check_placement(layout.read_circuit(path))


def test_placed_device_missing_from_circuit_fails(tmp_path):
    print("checking that a placed device the circuit lacks is named")
    layout = drawing()
    path = edited(tmp_path, lambda text: "\n".join(line for line in text.splitlines()
                                                   if not line.startswith("XMV ")))
    with pytest.raises(layout.LayoutError, match="XMV is placed but is no"):
        layout.check_placement(layout.read_circuit(path))


def test_sizes_come_from_the_circuit(tmp_path):
    print("checking that a new width in the circuit reaches the drawn units")
    layout = drawing()
    path = edited(tmp_path, resized("XMN1", "w=12u l=1.5u ng=4"))
    circuit = layout.read_circuit(path)
    layout.check_placement(circuit)
    sizes = layout.split_units(circuit)
    assert [(w, l, fingers) for _, w, l, fingers, _ in sizes["XMN1"]] == [(3.0, 1.5, 1)] * 4
    assert circuit["devices"]["XMN2"]["w"] != 12.0


def test_fingers_that_do_not_split_fail(tmp_path):
    print("checking that a marked unit's finger count that misses the circuit's ng fails")
    layout = drawing()
    path = edited(tmp_path, resized("XMS1", "w=12u l=2u ng=12"))
    with pytest.raises(layout.LayoutError, match="XMS1: units of .* fingers, the circuit has 12"):
        layout.split_units(layout.read_circuit(path))


def test_unknown_model_fails(tmp_path):
    print("checking that a model with no drawing fails")
    layout = drawing()
    path = edited(tmp_path, lambda text: re.sub(r"^(XMK .*?)sg13_lv_pmos", r"\1nokit_pmos", text, flags=re.M))
    with pytest.raises(layout.LayoutError, match="model nokit_pmos has no drawing"):
        layout.read_circuit(path)


# Marks and tracks

def test_marks_after_a_unit():
    print("checking that finger counts and marks are read apart")
    layout = drawing()
    assert layout.parse_token("XMS1:13*") == ("XMS1", 13, {"*"})
    assert layout.parse_token("XMX1~_") == ("XMX1", None, {"~", "_"})
    assert layout.parse_token("XMN1") == ("XMN1", None, set())


def test_garbled_finger_count_fails():
    print("checking that a finger count that is no number fails")
    layout = drawing()
    with pytest.raises(layout.LayoutError, match="unreadable finger count"):
        layout.parse_token("XMS1:7x*")


def test_lengthened_track_grows_away_from_the_axis():
    print("checking that a lengthened track grows outward on both sides of the axis")
    layout = drawing()
    _, _, right = layout.route_band({"o2": [1.0, 3.0]}, {}, {}, {"o2": 2.0})
    _, _, left = layout.route_band({"o1": [-3.0, -1.0]}, {}, {}, {"o1": 2.0})
    assert right["o2"] == pytest.approx((1.0, 5.0))
    assert left["o1"] == pytest.approx((-5.0, -1.0))


def test_low_track_nets_go_below_quiet_nets():
    print("checking that z1 takes a lower track than m1 where the two overlap, in both orders")
    layout = drawing()
    for points in ({"m1": [0.0, 5.0], "z1": [1.0, 4.0]}, {"z1": [1.0, 4.0], "m1": [0.0, 5.0]}):
        placed, count, _ = layout.route_band(points, {}, {})
        assert placed["z1"] < placed["m1"]
        assert placed["m1"] - placed["z1"] >= 3
        assert count == placed["m1"] + 3
