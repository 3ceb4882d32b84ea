"""Tests of the ngspice output reader: good output reads, garbled output fails."""
from pathlib import Path

import numpy as np
import pytest

from comet.spiceout import SpiceOutputError, read_values, read_wrdata, wrdata_vectors

CASES = Path(__file__).parent / "cases" / "spiceout"
NAMES = ["tpd", "vmax", "vavg", "gain_db", "mine"]

# Each case file: None for a good read, else a fragment of the message it must fail with.
EXPECT = {
    "good.log": None,
    "cut_no_number.log": "cut",
    "cut_exponent.log": "cut",
    "cut_meas_pair.log": "cut line",
    "nan.log": "non-finite",
    "inf.log": "non-finite",
    "missing_name.log": "missing from the output: vavg",
    "repeated_different.log": "contradicts",
    "error_line.log": "ngspice reports a failure",
    "meas_failed.log": "ngspice reports a failure",
    "out_of_interval.log": "ngspice reports a failure",
    "timestep_too_small.log": "ngspice reports a failure",
    "complex.log": "complex value",
    "wrdata_good.txt": None,
    "wrdata_complex.txt": None,
    "wrdata_short_row.txt": "short row",
    "wrdata_non_number.txt": "not a number",
    "wrdata_nan.txt": "non-finite",
    "wrdata_empty.txt": "empty file",
    "wrdata_no_header.txt": "no header",
}

CASE_FILES = sorted(p for p in CASES.iterdir() if p.name != "README.md")


def test_every_case_has_an_expectation():
    assert {p.name for p in CASE_FILES} == set(EXPECT)


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda p: p.name)
def test_case(path):
    expect = EXPECT[path.name]
    read = ((lambda: read_wrdata(path)) if path.suffix == ".txt"
            else (lambda: read_values(path.read_text(), NAMES)))
    if expect is None:
        read()
    else:
        with pytest.raises(SpiceOutputError, match=expect):
            read()


def test_good_values():
    v = read_values((CASES / "good.log").read_text(), NAMES)
    assert list(v) == NAMES
    assert v["tpd"] == 7.035507e-11          # the meas line, not the 6-digit echo
    assert v["vmax"] == 1.512
    assert v["vavg"] == 1.39812
    assert v["gain_db"] == -3.21
    assert v["mine"] == 1.0


def test_good_all_names():
    v = read_values((CASES / "good.log").read_text())
    assert set(v) == set(NAMES)              # tables, notes and progress lines are not values


def test_name_case_and_single_name():
    text = "tpd = 1.0e-10\nVOUT = 2.5e-01\n"
    assert read_values(text, ["TPD", "vout"]) == {"TPD": 1e-10, "vout": 0.25}
    assert read_values(text, "vout") == {"vout": 0.25}


def test_same_value_repeated_is_fine():
    assert read_values("x = 1.500000e+00\nx = 1.5\nx = 1.50000e+00\n") == {"x": 1.5}


def test_repeated_value_beyond_printed_precision_fails():
    with pytest.raises(SpiceOutputError, match="contradicts"):
        read_values("x = 1.500000e+00\nx = 1.50002e+00\n")


@pytest.mark.parametrize("line", [
    "x = ", "x =", "x = 1.2e", "x = 1.2e+", "x = .", "x = -", "x = 1.2.3", "x = 1,2",
    "x = nan", "x = -nan", "x = NaN", "x = inf", "x = -inf", "x = 1.#INF", "x = 1e999",
    "x = 1 V", "x = 1.0 targ= nan", "x = 1.0 at=", "x = 1.0 at= 2e-9junk",
])
def test_bad_value_line(line):
    with pytest.raises(SpiceOutputError):
        read_values("a = 1\n" + line + "\n")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut",
    "stdin: error: could not open file",
    "There were errors in the deck",
    " meas tran t1 when v(a)=1 failed!",
    "Error: measure  t1  when(WHEN) : out of interval",
    "Timestep too small",
    "tran simulation(s) aborted",
    "Reference value :  1.00000e-09Error: measure  t1  trig(TRIG) : out of interval",
])
def test_error_line(line):
    with pytest.raises(SpiceOutputError, match="ngspice reports a failure"):
        read_values("a = 1\n" + line + "\n")


def test_ignored_lines():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "No. of Data Rows : 6026\n"
            "Warning: vdd is not a node\n"
            "error_count = 0\n")
    assert read_values(text) == {"error_count": 0.0}


def test_text_only():
    with pytest.raises(TypeError):
        read_values(b"x = 1\n")


def test_wrdata_good():
    names, data = read_wrdata(CASES / "wrdata_good.txt")
    assert names == ["time", "v(outp)", "v(outn)"]
    assert data.shape == (3, 3)
    np.testing.assert_allclose(data[:, 0], [0.0, 1e-11, 2e-11])
    np.testing.assert_allclose(data[2, 2], 1.33226)


def test_wrdata_complex_pairs():
    vecs = wrdata_vectors(*read_wrdata(CASES / "wrdata_complex.txt"))
    assert list(vecs) == ["frequency", "v(outp)", "mag(v(outp))"]
    np.testing.assert_allclose(vecs["v(outp)"], [0.999960523 - 0.00628293727j,
                                                  0.02470452 - 0.155223j])
    np.testing.assert_allclose(np.abs(vecs["v(outp)"]), vecs["mag(v(outp))"], rtol=1e-6)


def test_wrdata_long_row(tmp_path):
    p = tmp_path / "long.txt"
    p.write_text(" time v(a)\n 0 1 2\n")
    with pytest.raises(SpiceOutputError, match="long row"):
        read_wrdata(p)


def test_wrdata_header_only(tmp_path):
    p = tmp_path / "header.txt"
    p.write_text(" time v(a)\n")
    with pytest.raises(SpiceOutputError, match="no data"):
        read_wrdata(p)
