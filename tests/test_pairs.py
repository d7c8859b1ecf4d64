"""Wiring capacitance of the mirrored net pairs"""

import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "pairs.py")
CASES = os.path.join(ROOT, "tests", "cases")
SPEC = importlib.util.spec_from_file_location("pairs", SCRIPT)
pairs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pairs)


def run_script(name):
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name)], capture_output=True, text=True)


def test_known_sums():
    print("checking each net's sum of parasitic capacitors, the MIM itself left out")
    totals, nets = pairs.wiring(os.path.join(CASES, "pairs_known.spice"))
    assert totals["x"] * 1e15 == pytest.approx(12.0, abs=1e-9)
    assert totals["y"] * 1e15 == pytest.approx(12.3, abs=1e-9)
    assert totals["d1"] * 1e15 == pytest.approx(40.0, abs=1e-9)
    assert totals["o2"] * 1e15 == pytest.approx(8.2, abs=1e-9)
    assert "tail" in nets


def test_known_differences():
    print("checking the difference of each pair in % of the larger member")
    totals, nets = pairs.wiring(os.path.join(CASES, "pairs_known.spice"))
    rows, misses = pairs.compare(totals, nets)
    found = {first: difference for first, _, _, _, difference in rows}
    assert found["x"] == pytest.approx(0.3 / 12.3 * 100, abs=1e-6)
    assert found["v1"] == pytest.approx(1.0 / 30.0 * 100, abs=1e-6)
    assert found["z1"] == pytest.approx(0.0, abs=1e-9)
    assert misses == []
    result = run_script("pairs_known.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "m1" in result.stdout and "not judged" in result.stdout


@pytest.mark.parametrize("name", ["pairs_apart.spice", "pairs_apart_swapped.spice"])
def test_pair_apart_fails_in_both_orders(name):
    print(f"checking that d1 and d2 9.1 % apart fail ({name})")
    totals, nets = pairs.wiring(os.path.join(CASES, name))
    rows, misses = pairs.compare(totals, nets)
    found = {first: difference for first, _, _, _, difference in rows}
    assert found["d1"] == pytest.approx(4.0 / 44.0 * 100, abs=1e-6)
    assert len(misses) == 1 and misses[0].startswith("d1/d2")
    result = run_script(name)
    assert result.returncode == 1
    assert "FAIL d1/d2" in result.stdout


def test_limit_at_five_percent():
    print("checking 4.9 % passes and 5.1 % fails")
    nets = {"a", "b"}
    assert pairs.compare({"a": 100e-15, "b": 95.1e-15}, nets, [("a", "b")])[1] == []
    assert pairs.compare({"a": 94.9e-15, "b": 100e-15}, nets, [("a", "b")])[1] != []


def test_missing_net_fails():
    print("checking that a pair with a net missing from the netlist fails")
    result = run_script("pairs_missing_net.spice")
    assert result.returncode == 1
    assert "v2 not in the netlist" in result.stdout


def test_garbled_line_fails():
    print("checking that an unreadable capacitor value fails")
    result = run_script("pairs_garbled.spice")
    assert result.returncode == 2
    assert "unreadable value" in result.stderr


def test_missing_file_fails(tmp_path):
    print("checking that a missing netlist fails")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "pairs error" in result.stderr


def test_unfinished_netlist_fails(tmp_path):
    print("checking that a netlist cut before .ends fails")
    lines = open(os.path.join(CASES, "pairs_known.spice")).read().splitlines()
    path = tmp_path / "cut.spice"
    path.write_text("\n".join(lines[:8]) + "\n")
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert result.returncode == 2
    assert "no .ends" in result.stderr
