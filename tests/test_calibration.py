# ------------------------------------------------------------------------------
# test_calibration.py    weight search, band matrix and dither choice
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dorcal import calibration, loop
from dorcal.measure import MeasureError


def matrix_with_null(weights, seed=3):
    """A positive semidefinite R whose band power is zero at weights."""
    weights = np.asarray(weights, dtype=float)
    rng = np.random.default_rng(seed)
    streams = rng.standard_normal((4, 64))
    streams -= np.outer(weights, weights @ streams) / (weights @ weights)
    return streams @ streams.T / 64


def test_search_finds_a_known_optimum():
    target = np.array([1.01, 1.98, 4.03, 8.0])
    found = calibration.search(matrix_with_null(target))
    assert found.weights == pytest.approx(target, abs=1.5 / calibration.WORD_LSB)
    assert found.words[3] == 8 * calibration.WORD_LSB


def test_exact_solution_of_a_known_optimum():
    target = np.array([0.97, 2.02, 3.95, 8.0])
    assert calibration.exact(matrix_with_null(target)) == pytest.approx(target, abs=1e-9)


def test_search_rejects_a_garbled_matrix():
    with pytest.raises(MeasureError):
        calibration.search(np.eye(3))
    bad = np.eye(4)
    bad[1, 2] = np.nan
    with pytest.raises(MeasureError):
        calibration.search(bad)


def test_engine_recovers_a_weight_error_in_the_loop():
    true = np.array([1.0, 2.0 * 1.005, 4.0, 8.0 * 1.01])
    points = 2 ** 16
    stimulus = loop.Stimulus(amplitude=loop.FULL_SCALE * 10 ** (-3 / 20), frequency=4.0371e6,
                             phase=0.3, dither=1.0, weights=true, seeds=np.array([4]))
    codes, _ = loop.run(loop.Loop(), stimulus, points)
    matrix = calibration.band_matrix(codes[0])
    assert calibration.condition(matrix) < calibration.CONDITION_LIMIT
    found = calibration.search(matrix)
    assert found.weights == pytest.approx(true * 8 / true[3], abs=0.004)


def test_band_matrix_needs_a_record():
    with pytest.raises(MeasureError):
        calibration.band_matrix(np.full(100, 8))
    with pytest.raises(MeasureError):
        calibration.band_matrix(np.full((2, 10000), 8))


def test_dither_choice_takes_the_first_good_step():
    assert calibration.choose_dither([12.0, 5.0, 3.0]) == 1
    assert calibration.choose_dither([5.0, 12.0, 3.0]) == 0
    assert calibration.choose_dither([30.0, 20.0, 11.0]) == 2
    assert calibration.choose_dither([11.0, 20.0, 30.0]) == 2


def test_dither_choice_rejects_missing_or_garbled_conditions():
    with pytest.raises(MeasureError):
        calibration.choose_dither([5.0, 3.0])
    with pytest.raises(MeasureError):
        calibration.choose_dither([np.nan, 3.0, 2.0])


def square_codes(frequency, clocks=2 ** 16):
    n = np.arange(clocks)
    return np.where(np.sin(2 * np.pi * frequency * n / 16e6) > 0, 1, 0).astype(np.uint8)


def test_band_matrix_passes_the_band_and_stops_low_frequencies():
    inside = calibration.band_matrix(square_codes(20e3))[0, 0]
    below = calibration.band_matrix(square_codes(2e3))[0, 0]
    above = calibration.band_matrix(square_codes(400e3))[0, 0]
    assert inside > 0.5
    assert below < inside / 10
    assert above < inside / 10
