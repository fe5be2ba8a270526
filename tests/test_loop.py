# ------------------------------------------------------------------------------
# test_loop.py    loop state equations and the SNDR measurement
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dorcal import loop
from dorcal.measure import MeasureError

QUARTER = np.exp(0.5j * np.pi)


def test_ideal_ntf_has_zeros_at_dc_and_fs_over_4():
    ntf, _ = loop.transfer(loop.Loop(), [1, QUARTER, -QUARTER, -1])
    assert np.abs(ntf[:3]) == pytest.approx([0, 0, 0], abs=1e-12)
    assert ntf[3].real == pytest.approx(8 / 3, rel=1e-9)


def test_ideal_ntf_zeros_from_the_state_matrix():
    zeros = loop.ntf_zeros(loop.Loop())
    assert sorted(np.angle(zeros[:2])) == pytest.approx([-np.pi / 2, np.pi / 2])
    assert np.abs(zeros) == pytest.approx([1, 1, 1])


def test_stf_is_one_at_4_mhz_and_zero_at_dc():
    _, stf = loop.transfer(loop.Loop(), [QUARTER, 1])
    assert abs(stf[0]) == pytest.approx(1, abs=1e-9)
    assert abs(stf[1]) == pytest.approx(0, abs=1e-9)


def test_swapped_resonator_sign_moves_the_zeros():
    zeros = loop.ntf_zeros(loop.Loop(g=-2.0))
    assert np.all(np.abs(zeros[:2].imag) < 0.5)


def test_doubled_dac_gain_breaks_the_ntf():
    ntf, _ = loop.transfer(loop.Loop(a=2.0), [-1])
    assert abs(abs(ntf[0]) - 8 / 3) > 0.5


def test_ideal_loop_sndr_at_minus_3_dbfs():
    points = 2 ** 15
    frequency = loop.coherent(4.0371e6, points)
    stimulus = loop.Stimulus(amplitude=loop.FULL_SCALE * 10 ** (-3 / 20), frequency=frequency,
                             phase=0.3, dither=0.0, weights=loop.NOMINAL, seeds=np.array([1]))
    codes, peaks = loop.run(loop.Loop(), stimulus, points + 2048)
    sndr = loop.sndr_db(loop.output(codes[:, 2048:], loop.NOMINAL), frequency)
    assert 72.0 < sndr[0] < 74.5
    assert peaks[:, 0] == pytest.approx([6.1, 4.0, 12.5], abs=0.6)


def test_sndr_of_a_tone_in_white_noise():
    points = 2 ** 16
    frequency = loop.coherent(4.02e6, points)
    n = np.arange(points)
    rng = np.random.default_rng(5)
    samples = 10 * np.sin(2 * np.pi * frequency / loop.CLOCK_HZ * n) + 0.1 * rng.standard_normal(points)
    expected = 10 * np.log10(50 / (0.01 / 80))
    assert loop.sndr_db(samples, frequency) == pytest.approx(expected, abs=0.3)


def test_sndr_rejects_short_or_garbled_records():
    with pytest.raises(MeasureError):
        loop.sndr_db(np.zeros(100), 4e6)
    samples = np.ones(4096)
    samples[7] = np.nan
    with pytest.raises(MeasureError):
        loop.sndr_db(samples, 4e6)


def test_codes_out_of_range_fail():
    with pytest.raises(MeasureError):
        loop.signs(np.array([3, 16]))
    with pytest.raises(MeasureError):
        loop.signs(np.array([], dtype=int))


def test_output_of_codes_is_the_dac_level():
    codes = np.arange(16)
    assert loop.output(codes, loop.NOMINAL) == pytest.approx(2 * codes - 15)


def test_differenced_dither_takes_zero_or_the_step_with_the_new_sign():
    sign = np.array([[1.0], [1.0], [-1.0], [-1.0], [1.0]])
    values = loop.differenced(2.0, sign, np.array([[1.0]]))
    assert values[:, 0] == pytest.approx([0.0, 0.0, -2.0, 0.0, 2.0])


def test_differenced_dither_has_no_dc():
    sign = np.where(np.random.default_rng(3).standard_normal((100000, 1)) > 0, 1.0, -1.0)
    values = loop.differenced(1.0, sign, np.ones((1, 1)))
    assert abs(values.sum()) <= 1.0
    assert np.mean(values ** 2) == pytest.approx(0.5, rel=0.02)


def test_flicker_sections_follow_one_over_f():
    frequency = np.logspace(2, 4, 21)
    ratio = loop.flicker_density(1e-6, frequency) * frequency / 1e-6
    assert np.all(np.abs(10 * np.log10(ratio)) < 1.0)


def test_flicker_block_density_and_continuity():
    from scipy import signal
    poles, variances = loop.flicker_sections(1e-6)
    white = np.random.default_rng(5).standard_normal((2 ** 20, poles.size, 1))
    whole, _ = loop.flicker_block(poles, variances, white, np.zeros((poles.size, 1)))
    first, state = loop.flicker_block(poles, variances, white[:2 ** 19], np.zeros((poles.size, 1)))
    second, _ = loop.flicker_block(poles, variances, white[2 ** 19:], state)
    assert np.concatenate([first, second]) == pytest.approx(whole)
    frequency, density = signal.welch(whole[:, 0], fs=loop.CLOCK_HZ, nperseg=2 ** 16)
    near = (frequency > 500) & (frequency < 4000)
    assert np.mean(density[near] * frequency[near]) / 1e-6 == pytest.approx(1.0, rel=0.25)
