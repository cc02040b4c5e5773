# ------------------------------------------------------------------------------
# test_measure.py  Tests of the window measurements
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from apatite import (MeasurementError, fit_line, mean_over_periods, offset_uv,
                     read_wrdata, reading_error_pct, ripple_pp, stage_offsets, worst)

CASES  = Path(__file__).parent / "cases"
PERIOD = 10e-6


def uneven_ramp(stop=47.3e-6, points=300, seed=7):
    random = np.random.default_rng(seed)
    t = np.unique(np.concatenate(([0.0, stop], random.uniform(0.0, stop, points))))
    return t, 0.3 + 2e4 * t


# ------------------------------------------------------------------------------
# Mean over periods
# ------------------------------------------------------------------------------

def test_mean_of_ramp_is_value_at_window_middle():
    t, v = uneven_ramp()
    start = 3.7e-6
    middle = start + 1.5 * PERIOD
    assert mean_over_periods(t, v, start, PERIOD, 3) == pytest.approx(0.3 + 2e4 * middle, abs=1e-12)


def test_mean_of_square_is_exact_on_uneven_record():
    t = np.array([0.0, 1e-6, 6e-6, 6.001e-6, 11.2e-6, 11.201e-6, 16e-6, 16.001e-6, 21.5e-6, 24.9e-6])
    v = np.array([0.0, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 1.0])
    # From 1 us the window is 0 to 6, 1 to 11.2, 0 to 16, 1 to 21 us.
    high = (11.2e-6 - 6.001e-6) + (21e-6 - 16.001e-6) + 3 * 0.5e-9
    assert mean_over_periods(t, v, 1e-6, PERIOD, 2) == pytest.approx(high / 20e-6, rel=1e-9)


def test_mean_uses_count_periods_not_whole_record():
    t = np.array([0.0, 10e-6, 10e-6, 25e-6])
    v = np.array([1.0, 1.0, 3.0, 3.0])
    assert mean_over_periods(t, v, 0.0, PERIOD, 1) == pytest.approx(1.0)
    assert mean_over_periods(t, v, 10e-6, PERIOD, 1) == pytest.approx(3.0)
    assert mean_over_periods(t, v, 5e-6, PERIOD, 2) == pytest.approx((5 * 1 + 15 * 3) / 20)


def test_mean_window_must_be_covered():
    t, v = uneven_ramp(stop=30e-6)
    with pytest.raises(MeasurementError, match="does not cover"):
        mean_over_periods(t, v, 0.5e-6, PERIOD, 3)
    with pytest.raises(MeasurementError, match="does not cover"):
        mean_over_periods(t + 1e-6, v, 0.5e-6, PERIOD, 1)
    assert mean_over_periods(t, v, 0.0, PERIOD, 3) == pytest.approx(0.3 + 2e4 * 15e-6)


@pytest.mark.parametrize("count", [0, -1, 1.5])
def test_mean_needs_whole_positive_count(count):
    t, v = uneven_ramp()
    with pytest.raises(MeasurementError, match="count"):
        mean_over_periods(t, v, 0.0, PERIOD, count)


def test_time_running_backwards_fails():
    with pytest.raises(MeasurementError, match="backwards"):
        mean_over_periods([0.0, 2e-5, 1e-5], [0.0, 1.0, 2.0], 0.0, PERIOD, 1)


# ------------------------------------------------------------------------------
# Ripple and offset on the generated record
# ------------------------------------------------------------------------------

def test_ripple_between_spikes():
    waves = read_wrdata(CASES / "chop_record.txt")
    assert ripple_pp(waves["time"], waves["v(out)"], 5.3e-6, PERIOD, 3) == pytest.approx(2e-3, rel=1e-9)


def test_ripple_sees_spike_inside_window():
    waves = read_wrdata(CASES / "chop_record.txt")
    assert ripple_pp(waves["time"], waves["v(out)"], 0.5e-6, PERIOD, 3) == pytest.approx(5e-3, rel=1e-9)
    assert ripple_pp(waves["time"], waves["v(out)"], 7e-6, PERIOD, 3) == pytest.approx(7e-3, rel=1e-9)


def test_ripple_of_ramp_ends_at_interpolated_window_edges():
    t, v = uneven_ramp()
    assert ripple_pp(t, v, 2.2e-6, PERIOD, 2) == pytest.approx(2e4 * 20e-6, rel=1e-9)


def test_offset_of_chop_record():
    waves = read_wrdata(CASES / "chop_record.txt")
    offset = offset_uv(waves["time"], waves["v(out)"], waves["v(kelv)"], 5.3e-6, PERIOD, 3, 20.0)
    assert offset == pytest.approx(37.0, abs=1e-6)


def test_offset_sign_follows_out_minus_kelv():
    t = np.array([0.0, 10e-6])
    kelv = np.array([0.1, 0.1])
    out = kelv - 20 * 15e-6
    assert offset_uv(t, out, kelv, 0.0, PERIOD, 1, 20.0) == pytest.approx(-15.0, abs=1e-9)
    assert offset_uv(t, kelv, out, 0.0, PERIOD, 1, 20.0) == pytest.approx(15.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Offset by stage
# ------------------------------------------------------------------------------

def test_stage_offsets_known_answer_under_chop_ripple():
    # VA carries a 20 mVpp chop-rate triangle that the filter removes, so only whole periods give the answer
    t = np.linspace(0.0, 40e-6, 4001)
    ripple = 10e-3 * (2 * np.abs(2 * ((t / PERIOD) % 1) - 1) - 1)
    kelv = np.full_like(t, 0.1)
    va = kelv + 20 * 30e-6 + ripple
    vf = kelv + 20 * (30e-6 - 8e-6)
    out = vf + 20 * 3e-6
    amp, filt, buf = stage_offsets(t, kelv, va, vf, out, 5.3e-6, PERIOD, 3, 20.0)
    assert amp == pytest.approx(30e-6, abs=1e-9)
    assert filt == pytest.approx(-8e-6, abs=1e-9)
    assert buf == pytest.approx(3e-6, abs=1e-9)
    assert amp + filt + buf == pytest.approx(offset_uv(t, out, kelv, 5.3e-6, PERIOD, 3, 20.0) * 1e-6, abs=1e-12)


def test_stage_offsets_need_a_positive_gain():
    t = np.array([0.0, 10e-6])
    level = np.array([0.1, 0.1])
    with pytest.raises(MeasurementError, match="gain"):
        stage_offsets(t, level, level, level, level, 0.0, PERIOD, 1, 0.0)


# ------------------------------------------------------------------------------
# Line fit, reading error and worst
# ------------------------------------------------------------------------------

def test_fit_line_known_answer():
    x = np.array([0.25, 0.5, 2.5, 4.5, 5.0])
    slope, intercept = fit_line(x, 0.1987 * x - 0.0013)
    assert slope == pytest.approx(0.1987, rel=1e-12)
    assert intercept == pytest.approx(-0.0013, rel=1e-9)


def test_fit_line_needs_two_distinct_x():
    with pytest.raises(MeasurementError, match="two distinct"):
        fit_line([2.5, 2.5], [0.5, 0.6])


def test_reading_error_picks_signed_worst_in_both_orders():
    currents = np.array([0.5, 4.5])
    high_then_low = np.array([0.1 + 0.003, 0.9 - 0.004])
    assert reading_error_pct(currents, high_then_low) == pytest.approx(-0.4)
    assert reading_error_pct(currents[::-1], high_then_low[::-1]) == pytest.approx(-0.4)
    low_then_high = np.array([0.1 - 0.003, 0.9 + 0.004])
    assert reading_error_pct(currents, low_then_high) == pytest.approx(0.4)
    assert reading_error_pct(currents[::-1], low_then_high[::-1]) == pytest.approx(0.4)


def test_reading_error_scale():
    assert reading_error_pct([5.0], [1.01]) == pytest.approx(1.0)
    assert reading_error_pct([5.0], [1.01], volts_per_ma=0.1, fullscale_v=0.5) == pytest.approx(102.0)


def test_worst_keeps_sign_and_first_of_ties():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert worst([0.2, 0.5]) == 0.5
    assert worst([0.5, 0.2]) == 0.5
    assert worst([-3.0, 3.0]) == -3.0
    assert worst([3.0, -3.0]) == 3.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_of_bad_input_fails(values):
    with pytest.raises(MeasurementError):
        worst(values)
