# ------------------------------------------------------------------------------
# test_post.py  Sequence check and dc figures of the whole-circuit benches
# ------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from apatite import MeasurementError
from apatite.post import check_sequence, dc

CASES  = Path(__file__).parent / "cases"
PERIOD = 10e-6
VDD    = 1.8


def switches(states, points=200):
    """Sequencer outputs D1, S1B and S2A for one state (b1, b0) in each half period, with 1 ns edges."""
    half = PERIOD / 2
    time = np.linspace(0, len(states) * half, len(states) * points + 1)
    index = np.minimum((time / half).astype(int), len(states) - 1)
    bit1 = np.array([states[k][0] for k in index], dtype=float)
    bit0 = np.array([states[k][1] for k in index], dtype=float)
    return {"time": time,
            "v(xtop.d1)": VDD * bit1,
            "v(xtop.s1b)": VDD * (1 - bit1) * bit0,
            "v(xtop.s2a)": VDD * bit1 * bit0}


GOOD = [(0, 0), (0, 1), (1, 1), (1, 0)] * 4


def test_the_plan_sequence_passes():
    check_sequence(switches(GOOD), PERIOD, 0.0, len(GOOD) * PERIOD / 2, "good")


def test_a_sequence_started_in_any_state_passes():
    check_sequence(switches(GOOD[2:] + GOOD[:2]), PERIOD, 0.0, len(GOOD) * PERIOD / 2, "shifted")


def test_a_skipped_state_is_caught_with_its_time():
    # H1 (01) skipped once: 00 goes straight to 11, as a flip-flop clocked on the wrong edge does
    states = GOOD[:4] + [(0, 0), (1, 1), (1, 1), (1, 0)] + GOOD[:4]
    with pytest.raises(MeasurementError, match=r"from state 00 to 11 at 2\.75e-05 s"):
        check_sequence(switches(states), PERIOD, 0.0, len(states) * PERIOD / 2, "skip")


def test_a_sequence_run_backwards_is_caught():
    with pytest.raises(MeasurementError, match="out of the H0 to H3 sequence"):
        check_sequence(switches(GOOD[::-1]), PERIOD, 0.0, len(GOOD) * PERIOD / 2, "backwards")


def test_a_record_shorter_than_the_check_fails():
    data = switches(GOOD)
    with pytest.raises(MeasurementError, match="does not cover"):
        check_sequence(data, PERIOD, 0.0, 2 * len(GOOD) * PERIOD / 2, "short")


# ------------------------------------------------------------------------------
# Offset by stage in the dc bench
# ------------------------------------------------------------------------------

def figures(printed):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}


def test_dc_splits_the_offset_by_stage(capsys):
    # the record holds 41 uV from the amplifier, -13 uV from the filter and 6 uV from the buffer
    dc(CASES / "dc_run")
    found = figures(capsys.readouterr().out)
    assert found["offset_amp_uv"] == pytest.approx(41.0, abs=0.002)
    assert found["offset_filt_uv"] == pytest.approx(-13.0, abs=0.002)
    assert found["offset_buf_uv"] == pytest.approx(6.0, abs=0.002)
    assert found["offset_uv"] == pytest.approx(34.0, abs=0.002)


def test_dc_stage_offsets_add_up_to_the_whole(capsys):
    dc(CASES / "dc_run")
    found = figures(capsys.readouterr().out)
    parts = found["offset_amp_uv"] + found["offset_filt_uv"] + found["offset_buf_uv"]
    assert parts == pytest.approx(found["offset_uv"], abs=0.003)


def test_dc_without_vf_fails(tmp_path):
    shutil.copytree(CASES / "dc_run", tmp_path, dirs_exist_ok=True)
    lines = (tmp_path / "dc.txt").read_text().splitlines()
    (tmp_path / "dc.txt").write_text("\n".join(line.rsplit(None, 1)[0] if not line.startswith("#") else line
                                               for line in lines) + "\n")
    with pytest.raises(MeasurementError, match=r"no column v\(xtop\.vf\)"):
        dc(tmp_path)
