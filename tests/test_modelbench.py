# ------------------------------------------------------------------------------
# test_modelbench.py  Model bench parsing, loop gain and noise record
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from apatite import MeasurementError
from apatite.modelbench import band_densities, closed_loop_gains, noise_density, records

PERIOD = 10e-6


# ------------------------------------------------------------------------------
# Echoed records
# ------------------------------------------------------------------------------

def test_records_known_answer():
    text = "Note: something\namp 0.0025 0.05 0.049\namp 0.05 1.0 0.999\n"
    assert records(text, "amp", 3, 2, "test") == [[0.0025, 0.05, 0.049], [0.05, 1.0, 0.999]]


def test_records_garbled_line_fails():
    with pytest.raises(MeasurementError, match="garbled"):
        records("beta 26 0.0Note: Starting dynamic gmin stepping\n", "beta", 2, 1, "test")


def test_records_short_line_fails():
    with pytest.raises(MeasurementError, match="garbled"):
        records("beta 26\n", "beta", 2, 1, "test")


def test_records_missing_lines_fail():
    with pytest.raises(MeasurementError, match="1 'beta' lines where 128"):
        records("beta 0 0.05\n", "beta", 2, 128, "test")


# ------------------------------------------------------------------------------
# Closed-loop gain of every code
# ------------------------------------------------------------------------------

def test_closed_loop_gains_keep_code_59_and_scale_the_rest():
    betas = [1 / (17.2 * (23.8 / 17.2) ** (code / 127)) for code in range(128)]
    loop = 1e4
    gain59 = 1 / (betas[59] + 1 / loop)
    gains = closed_loop_gains(betas, gain59)
    assert gains[59] == pytest.approx(gain59, rel=1e-12)
    assert gains[0] == pytest.approx(1 / (betas[0] + 1 / loop), rel=1e-12)
    assert gains[127] == pytest.approx(1 / (betas[127] + 1 / loop), rel=1e-12)
    assert gains[127] < 23.8 and gains[0] < 17.2


# ------------------------------------------------------------------------------
# Noise record
# ------------------------------------------------------------------------------

def white_record(density, gain, count, seed=3):
    sigma = gain * density / math.sqrt(2 * PERIOD)
    return 0.5 + np.random.default_rng(seed).normal(0.0, sigma, count)


def test_noise_density_gives_back_its_density():
    samples = white_record(38e-9, 20.0, 20000)
    assert noise_density(samples, 20.0) == pytest.approx(38e-9, rel=0.03)


def test_noise_density_scales_with_gain():
    samples = white_record(38e-9, 20.0, 20000)
    assert noise_density(samples, 40.0) == pytest.approx(19e-9, rel=0.03)


def test_band_densities_are_flat_for_white_noise():
    samples = white_record(30e-9, 20.0, 40000)
    bands = band_densities(samples, 20.0)
    assert len(bands) == 8
    for density in bands:
        assert density == pytest.approx(30e-9, rel=0.1)


def test_short_noise_record_fails():
    with pytest.raises(MeasurementError, match="at least 100"):
        noise_density([0.5] * 99, 20.0)
