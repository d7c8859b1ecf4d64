"""Latency defaults of the RTL"""

import shutil

import pytest

from measure import rtl, wave


def copy_rtl(folder):
    (folder / "rtl").mkdir()
    for source in rtl.SOURCES:
        shutil.copy(f"{rtl.ROOT}/{source}", folder / source)
    return folder


def test_defaults_read():
    print("checking a known pair of defaults")
    text = "parameter int LATENCY_8X = 14,\n  parameter int LATENCY_1X = 22,"
    assert rtl.defaults(text, "text") == {"LATENCY_8X": 14, "LATENCY_1X": 22}


def test_sources_agree():
    print("checking that the bank, the column and the d_cosim top agree")
    found = rtl.latencies()
    assert set(found) == {"LATENCY_8X", "LATENCY_1X"}
    assert found["LATENCY_8X"] < found["LATENCY_1X"]


@pytest.mark.parametrize("source", rtl.SOURCES)
def test_one_source_apart_fails(tmp_path, source):
    print(f"checking that a different default in {source} fails")
    root = copy_rtl(tmp_path)
    path = root / source
    text = path.read_text()
    value = rtl.latencies()["LATENCY_1X"]
    path.write_text(text.replace(f"LATENCY_1X = {value}", f"LATENCY_1X = {value + 1}", 1))
    with pytest.raises(wave.MeasureError):
        rtl.latencies(str(root))


def test_missing_default_fails():
    print("checking that a module without the default fails")
    with pytest.raises(wave.MeasureError):
        rtl.defaults("parameter int LATENCY_8X = 14;", "text")
