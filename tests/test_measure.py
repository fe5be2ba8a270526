# ------------------------------------------------------------------------------
# test_measure.py    measurement code against known answers
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from dorcal import measure

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def test_wrdata_reads_vectors_in_order():
    time, vectors = measure.read_wrdata(CASES / "wrdata_good.txt", ["supply", "ramp"])
    assert time[-1] == pytest.approx(3e-9)
    assert vectors["supply"][1] == pytest.approx(1.1)
    assert vectors["ramp"][3] == pytest.approx(0.6)


def test_wrdata_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", ["supply", "ramp"])


def test_wrdata_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "no_such_file.txt", ["supply", "ramp"])


def test_wrdata_wrong_vector_count_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wrdata_good.txt", ["supply", "ramp", "clock"])


# ------------------------------------------------------------------------------
# Edges and codes
# ------------------------------------------------------------------------------
def clock(periods=4, period=10.0, points=40):
    time = np.linspace(0, periods * period, periods * points + 1)
    return time, (np.sin(2 * math.pi * time / period) > 0).astype(float)


def test_crossings_rising_and_falling_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.5, rising=True) == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.5, rising=False) == pytest.approx([2.5])


def test_sample_code_is_lsb_first():
    time = np.array([0.0, 1.0])
    one = np.array([1.0, 1.0])
    zero = np.array([0.0, 0.0])
    assert measure.sample_code(time, [one, zero, zero, zero], [0.5], 0.6)[0] == 1
    assert measure.sample_code(time, [zero, zero, zero, one], [0.5], 0.6)[0] == 8


def test_levels_are_odd_and_signed():
    assert list(measure.code_to_level([0, 7, 8, 15])) == [-15, -1, 1, 15]
    with pytest.raises(measure.MeasureError):
        measure.code_to_level([16])


def test_end_codes_count_both_ends():
    assert measure.end_code_clocks([0, 3, 15, 15, 8]) == 3
    assert measure.end_code_clocks([1, 14]) == 0
    with pytest.raises(measure.MeasureError):
        measure.end_code_clocks([])


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------
def test_tone_fit_amplitude_phase_offset():
    n = np.arange(320)
    samples = 7.5 * np.sin(2 * math.pi * 0.25 * n + 0.4) + 0.3
    amplitude, phase, offset = measure.tone_fit(samples, 0.25)
    assert amplitude == pytest.approx(7.5, rel=1e-9)
    assert phase == pytest.approx(0.4, abs=1e-9)
    assert offset == pytest.approx(0.3, abs=1e-9)


def test_tone_error_of_exact_and_half_tone():
    n = np.arange(400)
    full = 15 * 10 ** (-6 / 20)
    exact = full * np.sin(2 * math.pi * 0.25 * n + 1.0)
    assert measure.tone_error_db(exact, -6.0, 0.25, 80) == pytest.approx(0.0, abs=1e-9)
    assert measure.tone_error_db(exact / 2, -6.0, 0.25, 80) == pytest.approx(-6.02, abs=0.01)


def test_tone_error_ignores_clocks_before_skip():
    n = np.arange(400)
    levels = 15 * 10 ** (-6 / 20) * np.sin(2 * math.pi * 0.25 * n)
    levels[:80] = 15.0
    assert measure.tone_error_db(levels, -6.0, 0.25, 80) == pytest.approx(0.0, abs=1e-9)


def test_tone_error_needs_samples():
    with pytest.raises(measure.MeasureError):
        measure.tone_error_db(np.ones(80), -6.0, 0.25, 80)
    with pytest.raises(measure.MeasureError):
        measure.tone_fit([0.0, np.nan] * 10, 0.25)


# ------------------------------------------------------------------------------
# Power and settling
# ------------------------------------------------------------------------------
def test_power_counts_delivered_power_positive():
    time = np.linspace(0, 1e-6, 101)
    volts = np.full_like(time, 1.2)
    current = np.full_like(time, -2e-3)           # into the positive terminal
    reference = np.full_like(time, 1e-4)          # a source that sinks
    power = measure.average_power(time, [(volts, current), (volts / 2, reference)], 0, 1e-6)
    assert power == pytest.approx(1.2 * 2e-3 - 0.6 * 1e-4)


def test_power_window_must_lie_in_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [(time, time)], 0, 2e-6)


def test_settle_time_of_exponential():
    tau = 2e-9
    time = np.linspace(0, 60e-9, 60001)
    value = 0.3 * (1 - np.exp(-time / tau))
    settled = measure.settle_time(time, value, 0.0, 60e-9)
    assert settled == pytest.approx(tau * math.log(1000), rel=2e-3)


def test_settle_time_sees_late_ringing():
    time = np.linspace(0, 60e-9, 60001)
    value = 0.3 * (1 - np.exp(-time / 1e-9))
    value[(time > 30e-9) & (time < 31e-9)] += 0.01
    assert measure.settle_time(time, value, 0.0, 60e-9) == pytest.approx(31e-9, abs=2e-12)


def test_settle_time_of_falling_step():
    tau = 1e-9
    time = np.linspace(0, 40e-9, 40001)
    value = 0.5 - 0.2 * (1 - np.exp(-time / tau))
    assert measure.settle_time(time, value, 0.0, 40e-9) == pytest.approx(tau * math.log(1000), rel=2e-3)


def test_settle_time_needs_a_step():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.ones_like(time), 0.0, 1e-9)


def test_latest_transition_takes_the_last_bit_to_move():
    time = np.linspace(0, 10, 1001)
    early = (time > 2.0).astype(float)
    late = (time > 3.5).astype(float)
    for signals in ([early, late], [late, early]):
        delay = measure.latest_transition(time, signals, [1.0], [6.0], 0.5)
        assert delay[0] == pytest.approx(2.5, abs=0.02)
    assert measure.latest_transition(time, [early], [5.0], [9.0], 0.5)[0] == 0.0


def test_decision_margin_of_early_late_and_quiet_bits():
    time = np.linspace(0, 10, 1001)
    early = (time > 2.0).astype(float)
    late = (time > 5.0).astype(float)
    for signals in ([early, late], [late, early]):
        margin = measure.decision_margin(time, signals, [1.0], [4.0], [8.0], 0.5)
        assert margin[0] == pytest.approx(-1.0, abs=0.02)
    margin = measure.decision_margin(time, [early], [1.0], [4.0], [8.0], 0.5)
    assert margin[0] == pytest.approx(2.0, abs=0.02)
    margin = measure.decision_margin(time, [early], [3.0], [4.0], [8.0], 0.5)
    assert margin[0] == pytest.approx(1.0, abs=0.02)


def test_decision_margin_needs_paired_edges():
    time = np.linspace(0, 10, 101)
    with pytest.raises(measure.MeasureError):
        measure.decision_margin(time, [time], [1.0, 2.0], [4.0], [8.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.decision_margin(time, [time], [5.0], [4.0], [8.0], 0.5)


def test_levels_of_unsigned_codes_are_signed():
    codes = np.array([0, 3, 12, 15], dtype=np.uint8)
    assert list(measure.code_to_level(codes)) == [-15, -9, 9, 15]
