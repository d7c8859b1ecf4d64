"""Mismatch run summary"""

import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "mc_summary.py")

spec = importlib.util.spec_from_file_location("mc_summary", SCRIPT)
mc_summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc_summary)


def run_folder(folder, samples, corner="tt"):
    """Write one post.log a sample, as signoff sim leaves them."""
    for number, text in enumerate(samples, 1):
        path = folder / "spec" / "cmp_offset" / f"{corner}_sample_{number}"
        path.mkdir(parents=True)
        (path / "post.log").write_text(text)
    return folder


def log(offset, hysteresis):
    return f"offset_mv = {offset}\nhysteresis_mv = {hysteresis}\n"


def summarise(folder, *extra):
    return subprocess.run([sys.executable, SCRIPT, str(folder), *extra], capture_output=True, text=True)


# known answer
def test_known_mean_sigma_and_worst(tmp_path):
    print("checking offsets 1, 2 and -3 mV")
    run_folder(tmp_path, [log(1.0, 0.5), log(2.0, 0.7), log(-3.0, 0.6)])
    result = mc_summary.summary(mc_summary.collect(str(tmp_path), "tt"))
    assert result["samples"] == 3
    assert result["offset_mean_mv"] == pytest.approx(0.0, abs=1e-12)
    assert result["offset_sigma_mv"] == pytest.approx(2.6458, rel=1e-4)
    assert result["offset_high_mv"] == pytest.approx(7.9373, rel=1e-4)
    assert result["worst_offset_mv"] == -3.0
    assert result["worst_sample"] == 3
    assert result["hysteresis_min_mv"] == 0.5
    assert result["hysteresis_max_mv"] == 0.7
    assert result["hysteresis_not_positive"] == 0


# worst sample in both orders and both signs
@pytest.mark.parametrize("offsets, worst, number", [
    ([0.5, -2.5, 2.0], -2.5, 2),
    ([2.0, -2.5, 0.5], -2.5, 2),
    ([2.5, -0.5, -2.0], 2.5, 1),
    ([-2.0, -0.5, 2.5], 2.5, 3),
])
def test_worst_sample(tmp_path, offsets, worst, number):
    print(f"checking that {worst} mV is the worst of {offsets}")
    run_folder(tmp_path, [log(offset, 0.6) for offset in offsets])
    result = mc_summary.summary(mc_summary.collect(str(tmp_path), "tt"))
    assert result["worst_offset_mv"] == worst
    assert result["worst_sample"] == number


def test_missing_hysteresis_is_counted(tmp_path):
    print("checking a sample without hysteresis")
    run_folder(tmp_path, [log(0.1, 0.6), log(0.2, -0.1)])
    result = mc_summary.summary(mc_summary.collect(str(tmp_path), "tt"))
    assert result["hysteresis_not_positive"] == 1


def test_table_printed(tmp_path):
    print("checking the printed table")
    run_folder(tmp_path, [log(1.0, 0.5), log(2.0, 0.7)])
    result = summarise(tmp_path, "--samples", "2")
    assert result.returncode == 0
    assert "| offset mean | 1.500 mV |" in result.stdout


# inputs that must fail
@pytest.mark.parametrize("texts", [
    [log(1.0, 0.5), "offset_mv = 2.0\n"],
    [log(1.0, 0.5), "offset_mv = nan\nhysteresis_mv = 0.5\n"],
    [log(1.0, 0.5), "offset_mv = 2.x\nhysteresis_mv = 0.5\n"],
    [log(1.0, 0.5), log(2.0, 0.5) + "offset_mv = 3.0\n"],
])
def test_bad_log_fails(tmp_path, texts):
    print("checking a sample log with a missing, garbled or repeated figure")
    run_folder(tmp_path, texts)
    result = summarise(tmp_path)
    assert result.returncode != 0
    assert "mc summary error" in result.stderr


def test_missing_log_fails(tmp_path):
    print("checking a sample folder without its log")
    run_folder(tmp_path, [log(1.0, 0.5), log(2.0, 0.5)])
    os.remove(tmp_path / "spec" / "cmp_offset" / "tt_sample_2" / "post.log")
    assert summarise(tmp_path).returncode != 0


def test_gap_in_samples_fails(tmp_path):
    print("checking a run with sample 2 missing")
    run_folder(tmp_path, [log(1.0, 0.5), log(2.0, 0.5), log(3.0, 0.5)])
    os.rename(tmp_path / "spec" / "cmp_offset" / "tt_sample_2", tmp_path / "spec" / "elsewhere")
    assert summarise(tmp_path).returncode != 0


def test_wrong_count_fails(tmp_path):
    print("checking a run with fewer samples than asked for")
    run_folder(tmp_path, [log(1.0, 0.5), log(2.0, 0.5)])
    assert summarise(tmp_path, "--samples", "200").returncode != 0


def test_empty_run_fails(tmp_path):
    print("checking a run folder with no samples")
    assert summarise(tmp_path).returncode != 0
