# ------------------------------------------------------------------------------
# calibration.py    reference calibration engine for the DAC bit weights
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy import signal

from dorcal.loop import CLOCK_HZ, signs
from dorcal.measure import MeasureError

# ------------------------------------------------------------------------------
# Engine settings
# ------------------------------------------------------------------------------
BAND_EDGES_HZ    = (10e3, 40e3)
DECIMATION       = 64
CIC_ORDER        = 2
SET_DECIMATION   = 2              # R takes every second filter output
SETTLE_CLOCKS    = 2048           # band filter start-up, dropped
WORD_BITS        = 15
WORD_LSB         = 2048           # word counts per DAC LSB
MSB_WEIGHT       = 8
FIRST_STEP       = WORD_LSB // 8
CONDITION_LIMIT  = 10.0
DITHER_LEVELS    = (1, 2, 4)
CLOCKS_PER_TRIAL = 16             # one 4 x 4 quadratic form on one multiplier

# The band sits above OTA 1's 1/f noise, which passes to the output near DC
# with unity gain like a DAC error and swamped a 10 kHz lowpass. The filter
# is a CIC decimator by 64 and a second-order Butterworth bandpass from 10
# to 40 kHz at the decimated rate, its poles rounded to the engine's 1/64
# steps and its zeros at DC and at half the decimated rate kept exact.
POLES = ((58 / 64, 29 / 64), (108 / 64, 49 / 64))
BANDPASS = np.array([[1, 2, 1, 1, -POLES[0][0], POLES[0][1]],
                     [1, -2, 1, 1, -POLES[1][0], POLES[1][1]]])


# ------------------------------------------------------------------------------
# Band second-moment matrix
# ------------------------------------------------------------------------------
def band_samples(codes):
    """Bit streams (4, samples) in the observation band, one sample every
    SET_DECIMATION outputs of the bandpass."""
    codes = np.asarray(codes)
    if codes.ndim != 1:
        raise MeasureError("one code stream at a time")
    if codes.size < SETTLE_CLOCKS + 16 * DECIMATION * SET_DECIMATION:
        raise MeasureError(f"{codes.size} clocks are too few for the band filter")
    streams = signs(codes).astype(float)
    for _ in range(CIC_ORDER):
        streams = np.cumsum(streams, axis=-1)
    streams = streams[:, DECIMATION - 1::DECIMATION]
    for _ in range(CIC_ORDER):
        streams = np.diff(streams, axis=-1, prepend=0.0)
    streams = signal.sosfilt(BANDPASS, streams, axis=-1)
    return streams[:, SETTLE_CLOCKS // DECIMATION::SET_DECIMATION]


def band_matrix(codes):
    """4 x 4 second-moment matrix of the bit streams in the observation band.
    The bandpass has two zeros at DC, so no mean is removed."""
    streams = band_samples(codes)
    return streams @ streams.T / streams.shape[1]


def condition(matrix):
    """Condition number of the lower 3 x 3 block, the weights searched."""
    return float(np.linalg.cond(np.asarray(matrix)[:3, :3]))


# ------------------------------------------------------------------------------
# Weight search
# ------------------------------------------------------------------------------
@dataclass
class Search:
    words:   np.ndarray           # 15-bit weight words, LSB first
    trials:  int
    history: list                 # (trial, words) at every accepted move

    @property
    def weights(self):
        return self.words / WORD_LSB


def search(matrix, start=(1, 2, 4)):
    """Coordinate search with step halving on w'Rw over the three lower
    weights, the MSB held at 8. Each step size is swept until no single step
    lowers the band power."""
    matrix = np.asarray(matrix, dtype=float)
    if matrix.shape != (4, 4) or not np.all(np.isfinite(matrix)):
        raise MeasureError("the band matrix must be a finite 4 x 4 array")
    words = np.round(np.array([*start, MSB_WEIGHT]) * WORD_LSB).astype(np.int64)
    top = 2 ** WORD_BITS - 1

    def power(candidate):
        return candidate @ matrix @ candidate

    best = power(words)
    trials = 0
    history = [(0, words.copy())]
    step = FIRST_STEP
    while step >= 1:
        moved = True
        while moved:
            moved = False
            for bit in range(3):
                for direction in (1, -1):
                    candidate = words.copy()
                    candidate[bit] = np.clip(candidate[bit] + direction * step, 0, top)
                    trials += 1
                    trial = power(candidate)
                    if trial < best:
                        words, best, moved = candidate, trial, True
                        history.append((trials, words.copy()))
                        break
        step //= 2
    return Search(words=words, trials=trials, history=history)


def exact(matrix):
    """Weights that minimize w'Rw exactly with the MSB held at 8."""
    matrix = np.asarray(matrix, dtype=float)
    lower = np.linalg.solve(matrix[:3, :3], matrix[:3, 3])
    return np.concatenate([-MSB_WEIGHT * lower, [MSB_WEIGHT]])


# ------------------------------------------------------------------------------
# Dither choice
# ------------------------------------------------------------------------------
def choose_dither(conditions):
    """Index of the first dither step whose condition number is below the
    limit, or of the last step when none is."""
    conditions = np.asarray(conditions, dtype=float)
    if conditions.size != len(DITHER_LEVELS):
        raise MeasureError(f"{conditions.size} condition numbers for {len(DITHER_LEVELS)} steps")
    if np.any(np.isnan(conditions)):
        raise MeasureError("condition numbers are not numbers")
    good = np.flatnonzero(conditions < CONDITION_LIMIT)
    return int(good[0]) if good.size else len(DITHER_LEVELS) - 1
