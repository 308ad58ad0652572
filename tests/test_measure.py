"""Tests of the measurements (model/measure.py) on signals whose answers are known in closed form."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.measure import (MeasureError, amplitude_spectrum, harmonic_amplitudes_triangle,  # noqa: E402
                           integrated_noise, output_spectrum, phase_margin_deg, rejection_db,
                           tones, triangle_ripple, worst)

FREQ = np.logspace(0, 9, 901)


def first_order(f, gain=1e-3, zero=1e4):
    return gain * (1 + 1j * f / zero)


@pytest.mark.parametrize("at, expected", [(10, 60 - 10 * math.log10(1 + 1e-6)),
                                          (1e4, 60 - 10 * math.log10(2)),
                                          (2e6, 60 - 10 * math.log10(1 + 200 ** 2))])
def test_rejection_of_first_order_transfer(at, expected):
    assert rejection_db(FREQ, first_order(FREQ), at) == pytest.approx(expected, abs=2e-3)


def test_rejection_refuses_swapped_sign_and_upside_down():
    with pytest.raises(MeasureError, match="sign is swapped"):
        rejection_db(FREQ, -first_order(FREQ), 1e4)
    with pytest.raises(MeasureError, match="upside down"):
        rejection_db(FREQ, 1 / first_order(FREQ), 1e4)


def test_rejection_refuses_frequency_outside_data():
    assert rejection_db(FREQ, first_order(FREQ), 1.0) == pytest.approx(60, abs=1e-6)
    for at in (0.9, 1.1e9):
        with pytest.raises(MeasureError, match="outside the data"):
            rejection_db(FREQ, first_order(FREQ), at)


def two_pole(f, pole1, pole2, crossing):
    """A loop gain scaled so that |T| = 1 at crossing."""
    dc = math.hypot(1, crossing / pole1) * math.hypot(1, crossing / pole2)
    return dc / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


@pytest.mark.parametrize("pole2", [1e6, 3e5])
def test_phase_margin_of_two_pole_loop(pole2):
    margin, crossing = phase_margin_deg(FREQ, two_pole(FREQ, 100, pole2, 1e6))
    expected = 180 - math.degrees(math.atan(1e6 / 100) + math.atan(1e6 / pole2))
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossing == pytest.approx(1e6, rel=2e-3)


def test_phase_margin_refuses_swapped_sign():
    with pytest.raises(MeasureError, match="sign is swapped"):
        phase_margin_deg(FREQ, -two_pole(FREQ, 100, 1e6, 1e6))


def test_phase_margin_refuses_loop_that_never_crosses():
    short = FREQ[FREQ <= 1e5]
    with pytest.raises(MeasureError, match="does not cross 0 dB"):
        phase_margin_deg(short, two_pole(short, 100, 1e6, 1e6))
    with pytest.raises(MeasureError, match="does not cross 0 dB"):
        phase_margin_deg(FREQ, 0.5 / (1 + 1j * FREQ / 100))


def test_white_noise():
    freq = np.geomspace(3, 3e5, 137)
    density = np.full(freq.size, 5e-9)
    assert integrated_noise(freq, density, 10, 1e5) == pytest.approx(5e-9 * math.sqrt(99990), rel=1e-12)


def test_flicker_noise_within_trapezoid_error():
    k, f1, f2 = 1e-14, 12.0, 7e4
    freq = np.geomspace(1, 1e6, 6001)
    rms = integrated_noise(freq, np.sqrt(k / freq), f1, f2)
    # k/f is convex, so the trapezoid overestimates, by at most sum h^3 max|g''| / 12, g'' = 2k/f^3
    step = np.diff(freq)
    near = (freq[1:] > f1) & (freq[:-1] < f2)
    bound = np.sum(step[near] ** 3 / 12 * 2 * k / freq[:-1][near] ** 3)
    excess = rms ** 2 - k * math.log(f2 / f1)
    assert 0 <= excess <= bound < 1e-5 * k * math.log(f2 / f1)


def test_noise_refuses_bad_density_and_range():
    freq = np.geomspace(1, 1e6, 61)
    density = np.full(freq.size, 1e-8)
    for bad, problem in ((-1e-8, "negative"), (np.nan, "not finite")):
        spoilt = density.copy()
        spoilt[30] = bad
        with pytest.raises(MeasureError, match=problem):
            integrated_noise(freq, spoilt, 10, 1e5)
    for f_low, f_high in ((0.5, 1e5), (10, 2e6), (1e5, 10)):
        with pytest.raises(MeasureError, match="outside the data"):
            integrated_noise(freq, density, f_low, f_high)
    with pytest.raises(MeasureError, match="increasing"):
        integrated_noise(freq[::-1], density, 10, 1e5)


def test_triangle_harmonics():
    t, v = triangle_ripple(2e6, 0.02, 3.3, 2e6 * 1024, 10 / 2e6)
    assert v.min() == pytest.approx(3.29) and v.max() == pytest.approx(3.31)
    measured = tones(*amplitude_spectrum(t, v), 2e6, 6)
    expected = harmonic_amplitudes_triangle(0.02, 6)
    assert expected[0] == pytest.approx(8 * 0.01 / math.pi ** 2)
    np.testing.assert_allclose(measured[[0, 2, 4]], expected[[0, 2, 4]], rtol=1e-3)
    assert np.all(expected[[1, 3, 5]] == 0) and np.all(measured[[1, 3, 5]] < 1e-12)


def sine(amplitude=1.0, f0=1e3):
    t = np.arange(16 * 64) / (64 * f0)
    return t, amplitude * np.sin(2 * np.pi * f0 * t) + 0.7


def test_sine_through_constant_transfer():
    t, v = sine()
    freq_h = np.array([1.0, 1e6])
    plain = tones(*output_spectrum(t, v, freq_h, [0.01, 0.01]), 1e3, 1)
    assert plain[0] == pytest.approx(0.01, rel=1e-9)
    # a magnitude spectrum cannot see a sign: -H reads the same; rejection_db's check refuses -H
    swapped = tones(*output_spectrum(t, v, freq_h, [-0.01, -0.01]), 1e3, 1)
    assert swapped[0] == pytest.approx(0.01, rel=1e-9)


def test_triangle_through_first_order_transfer():
    t, v = triangle_ripple(2e6, 0.02, 3.3, 2e6 * 64, 10 / 2e6)
    output = tones(*output_spectrum(t, v, FREQ, first_order(FREQ)), 2e6, 5)
    input_ = tones(*amplitude_spectrum(t, v), 2e6, 5)
    harmonics = 2e6 * np.arange(1, 6)
    np.testing.assert_allclose(output[::2], input_[::2] * np.abs(first_order(harmonics[::2])), rtol=1e-4)


def test_transfer_must_cover_the_bins():
    t, v = sine()
    with pytest.raises(MeasureError, match="outside the transfer"):
        output_spectrum(t, v, [2e3, 1e6], [0.01, 0.01])


def test_uneven_sampling_and_off_bin_tone_raise():
    t, v = sine()
    uneven = t.copy()
    uneven[100] += 0.3 * (t[1] - t[0])
    with pytest.raises(MeasureError, match="not uniformly sampled"):
        amplitude_spectrum(uneven, v)
    with pytest.raises(MeasureError, match="not on a bin"):
        tones(*amplitude_spectrum(t, v), 1030.0, 1)


@pytest.mark.parametrize("values", [{"ss": 1.0, "ff": 3.0}, {"ff": 3.0, "ss": 1.0}])
def test_worst_in_either_order(values):
    assert worst(values, "min") == ("ss", 1.0)
    assert worst(values, "max") == ("ff", 3.0)


def test_worst_tie_takes_the_first():
    assert worst({"tt": 2.0, "ss": 2.0}, "min") == ("tt", 2.0)
    assert worst({"tt": 2.0, "ss": 2.0}, "max") == ("tt", 2.0)


@pytest.mark.parametrize("values, sense, problem", [({}, "min", "no values"),
                                                    ({"tt": 1.0, "ss": math.nan}, "min", "'ss'"),
                                                    ({"tt": 1.0}, "mean", "sense")])
def test_worst_refuses(values, sense, problem):
    with pytest.raises(MeasureError, match=problem):
        worst(values, sense)
