# ------------------------------------------------------------------------------
# test_waves.py  Tests of the wrdata reader
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from apatite import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_reads_names_and_columns():
    waves = read_wrdata(CASES / "chop_record.txt")
    assert list(waves) == ["time", "v(out)", "v(kelv)"]
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(37.3e-6, rel=1e-9)
    assert np.all(waves["v(kelv)"] == 0.05)
    assert len({column.size for column in waves.values()}) == 1


def test_committed_case_matches_generator(tmp_path):
    load_generator().write_chop_record(tmp_path / "chop_record.txt")
    assert (tmp_path / "chop_record.txt").read_text() == (CASES / "chop_record.txt").read_text()


def test_committed_dc_run_matches_generator(tmp_path):
    load_generator().write_dc_run(tmp_path)
    for name in ("run.sp", "run.log", "dc.txt"):
        assert (tmp_path / name).read_text() == (CASES / "dc_run" / name).read_text()


def test_reads_ngspice_layout(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time            v(a)            v(b)           \n"
                    " 0.00000000e+00  0.00000000e+00 -1.50000000e-03 \n"
                    " 3.00000000e-10  2.50000000e-01  1.00000000e+00 \n")
    waves = read_wrdata(path)
    assert waves["v(b)"].tolist() == [-1.5e-3, 1.0]
    assert waves["time"].tolist() == [0.0, 3e-10]


@pytest.mark.parametrize("name, message", [
    ("missing.txt",     "cannot read"),
    ("empty.txt",       "empty file"),
    ("header_only.txt", "header but no data"),
    ("bad_fields.txt",  ":3: 2 fields where the header has 3"),
    ("bad_number.txt",  ":3: not a number"),
])
def test_bad_input_fails_with_file_and_line(name, message):
    with pytest.raises(MeasurementError, match=message) as caught:
        read_wrdata(CASES / name)
    assert name in str(caught.value)
    assert isinstance(caught.value, ValueError)


def test_header_without_names_fails(tmp_path):
    path = tmp_path / "nonames.txt"
    path.write_text(" 0.0  1.0\n 1.0  2.0\n")
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        read_wrdata(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0.0 nan\n")
    with pytest.raises(MeasurementError, match=":2: value is not finite"):
        read_wrdata(path)
