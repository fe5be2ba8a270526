# ------------------------------------------------------------------------------
# loop.py    state equations of the modulator loop
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field

import math

import numpy as np
from scipy import signal

from dorcal.measure import MeasureError

CLOCK_HZ   = 16e6
CENTRE_HZ  = 4e6
BAND_HZ    = 100e3
FULL_SCALE = 15.0                     # levels, 0 dBFS peak
NOMINAL    = 2.0 ** np.arange(4)      # bit weights 1, 2, 4, 8
BLOCK      = 4096                     # clocks drawn at once

# 1/f noise as a sum of one-pole sections, two a decade
FLICKER_CORNERS = 10 ** np.arange(0.5, 5.01, 0.5)
FLICKER_SEED    = 7919


@dataclass(frozen=True)
class Loop:
    """Coefficients of the state equations in DAC-level units. pole and gain
    hold each integrator's leak and settled share from finite OTA gain and
    incomplete settling; offsets are the 15 comparators' in levels."""
    a:           float = 1.0
    b:           float = 1.0
    g:           float = 2.0
    c:           float = 1.0
    d:           float = 1.0
    c1:          float = -0.5
    c2:          float = 0.5
    b3:          float = -0.25
    feedforward: float = 1.0
    pole:        tuple = (1.0, 1.0, 1.0)
    gain:        tuple = (1.0, 1.0, 1.0)
    offsets:     tuple = field(default=(0.0,) * 15)

    @property
    def thresholds(self):
        return np.arange(-14, 15, 2, dtype=float) + np.asarray(self.offsets, dtype=float)

    @property
    def gc(self):
        """Resonator product g c as the two integrators transfer it."""
        return self.g * self.c * self.gain[0] * self.gain[1]


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------
def transfer(loop, z):
    """NTF and STF of the linearized loop at the points z, from the state
    equations with the quantizer replaced by v = y + e."""
    z = np.atleast_1d(np.asarray(z, dtype=complex))
    p1, p2, p3 = loop.pole
    k1, k2, k3 = loop.gain
    ntf = np.empty(z.shape, dtype=complex)
    stf = np.empty(z.shape, dtype=complex)
    for index, point in enumerate(z):
        # unknowns X1, X2, X3, V
        system = np.array([
            [point - p1,                 k1 * loop.g,  0,          k1 * loop.a],
            [-k2 * loop.c * point,       point - p2,   0,          0],
            [-k3 * loop.c1 * point,      -k3 * loop.c2, point - p3, 0],
            [-loop.d,                    0,            -1,         1],
        ], dtype=complex)
        quantizer = np.linalg.solve(system, [0, 0, 0, 1])
        signal = np.linalg.solve(system, [k1 * loop.b, 0, k3 * loop.b3 * np.sqrt(point),
                                          loop.feedforward])
        ntf[index] = quantizer[3]
        stf[index] = signal[3]
    return ntf, stf


def ntf_zeros(loop):
    """Zeros of the NTF: the poles of the loop filter's state matrix."""
    p1, p2, _ = loop.pole
    k1, k2, _ = loop.gain
    resonator = np.array([[p1, -k1 * loop.g], [k2 * loop.c * p1, p2 - k2 * loop.c * k1 * loop.g]])
    return np.concatenate([np.linalg.eigvals(resonator), [loop.pole[2]]])


# ------------------------------------------------------------------------------
# Time-domain loop, batched along lanes
# ------------------------------------------------------------------------------
@dataclass
class Stimulus:
    """Per-lane tone (amplitude in levels, frequency, phase), dither step in
    levels, DAC bit weights and noise seed. The dither is the step times half
    the difference of two successive pseudo-random signs, so it takes 0 or
    the step with either sign and has a zero at DC. sigma holds the per-clock
    standard deviation of the thermal noise at integrator 1 (input levels)
    and at the input of integrator 2 (x1 levels), and flicker the 1/f
    coefficient K at integrator 1 (one-sided density K/f in levels2/Hz).
    dither_signs, when given, holds the applied dither sign of every lane and
    clock (+1, -1 or 0) in place of the seeded differenced one."""
    amplitude: np.ndarray
    frequency: np.ndarray
    phase:     np.ndarray
    dither:    np.ndarray
    weights:   np.ndarray
    seeds:     np.ndarray
    sigma:     tuple = (0.0, 0.0)
    flicker:   float = 0.0
    dither_signs: np.ndarray = None

    def __post_init__(self):
        lanes = len(self.seeds)
        for name in ["amplitude", "frequency", "phase", "dither"]:
            value = np.broadcast_to(np.asarray(getattr(self, name), dtype=float), (lanes,))
            setattr(self, name, value.copy())
        self.weights = np.broadcast_to(np.asarray(self.weights, dtype=float), (lanes, 4)).copy()
        if not np.all(np.isfinite(self.weights)):
            raise MeasureError("DAC weights are not finite")


def flicker_sections(coefficient):
    """Pole and drive variance of each one-pole section, scaled so that their
    summed density matches K/f on average, in log frequency, from 100 Hz to
    10 kHz."""
    poles = np.exp(-2 * np.pi * FLICKER_CORNERS / CLOCK_HZ)
    frequency = np.logspace(2, 4, 41)
    omega = 2 * np.pi * frequency / CLOCK_HZ
    # drive in proportion to the corner, so that each section holds the same
    # power a decade
    unit = np.array([2 * corner / CLOCK_HZ / np.abs(1 - pole * np.exp(-1j * omega)) ** 2
                     for pole, corner in zip(poles, FLICKER_CORNERS)])
    scale = np.exp(np.mean(np.log(1 / frequency / unit.sum(axis=0))))
    return poles, coefficient * scale * FLICKER_CORNERS


def flicker_density(coefficient, frequency):
    """One-sided density of the sections at the given frequencies."""
    poles, variances = flicker_sections(coefficient)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float) / CLOCK_HZ
    return sum(2 * variance / CLOCK_HZ / np.abs(1 - pole * np.exp(-1j * omega)) ** 2
               for pole, variance in zip(poles, variances))


def flicker_block(poles, variances, white, state):
    """Summed output of the sections for white draws (clocks, sections,
    lanes), and their states after the block."""
    total = np.zeros((white.shape[0], white.shape[2]))
    state = np.array(state, dtype=float)
    for section, (pole, variance) in enumerate(zip(poles, variances)):
        filtered, final = signal.lfilter([math.sqrt(variance)], [1, -pole], white[:, section], axis=0,
                                         zi=state[section][None, :])
        total += filtered
        state[section] = final[0]
    return total, state


def differenced(step, sign, previous):
    """Dither of a block of signs (clocks, lanes): the step times half the
    change of sign since the clock before, so 0 or the step with the new
    sign."""
    sign = np.asarray(sign, dtype=float)
    return step * np.diff(np.vstack([np.atleast_2d(previous), sign]), axis=0) / 2


def run(loop, stimulus, clocks):
    """Codes (lanes, clocks) of the loop, and the peak magnitudes of x1, x2
    and y per lane."""
    if clocks <= 0:
        raise MeasureError("a run needs at least one clock")
    lanes = len(stimulus.seeds)
    generators = [np.random.default_rng(int(seed)) for seed in stimulus.seeds]
    thresholds = loop.thresholds
    p1, p2, p3 = loop.pole
    k1, k2, k3 = loop.gain
    sigma1, sigma2 = stimulus.sigma
    omega = 2 * np.pi * stimulus.frequency / CLOCK_HZ

    # DAC level of every code, per lane
    table = np.einsum("bc,lb->lc", signs(np.arange(16)), stimulus.weights)
    lane = np.arange(lanes)

    x1 = np.zeros(lanes)
    x2 = np.zeros(lanes)
    x3 = np.zeros(lanes)
    peaks = np.zeros((3, lanes))
    codes = np.empty((clocks, lanes), dtype=np.uint8)
    states = np.empty((3, BLOCK, lanes))
    previous = np.ones((1, lanes))
    poles, variances = flicker_sections(stimulus.flicker)
    flicker_rng = [np.random.default_rng(int(seed) + FLICKER_SEED) for seed in stimulus.seeds]
    flicker_state = np.zeros((poles.size, lanes))

    for start in range(0, clocks, BLOCK):
        count = min(BLOCK, clocks - start)
        n = np.arange(start, start + count)[:, None]
        u = stimulus.amplitude * np.sin(omega * n + stimulus.phase)
        u_half = stimulus.amplitude * np.sin(omega * (n + 0.5) + stimulus.phase)
        draws = np.stack([generator.standard_normal((count, 3)) for generator in generators], axis=1)
        if stimulus.dither_signs is None:
            sign = np.where(draws[:, :, 2] > 0, 1.0, -1.0)
            dither = differenced(stimulus.dither, sign, previous)
            previous = sign[-1:]
        else:
            dither = stimulus.dither * stimulus.dither_signs[:, start:start + count].T
        drive1 = loop.b * u + sigma1 * draws[:, :, 0]
        if stimulus.flicker > 0:
            white = np.stack([generator.standard_normal((count, poles.size)) for generator in flicker_rng], axis=2)
            flicker, flicker_state = flicker_block(poles, variances, white, flicker_state)
            drive1 += flicker
        drive3 = loop.b3 * u_half
        noise2 = sigma2 * draws[:, :, 1]
        direct = loop.feedforward * u + dither

        for i in range(count):
            # quantizer and DAC
            y = x3 + loop.d * x1 + direct[i]
            code = np.searchsorted(thresholds, y)
            level = table[lane, code]

            # integrators
            x1_next = p1 * x1 + k1 * (drive1[i] - loop.a * level - loop.g * x2)
            x3 = p3 * x3 + k3 * (loop.c1 * x1_next + loop.c2 * x2 + drive3[i])
            x2 = p2 * x2 + k2 * (loop.c * x1_next + noise2[i])
            x1 = x1_next

            codes[start + i] = code
            states[0, i] = x1
            states[1, i] = x2
            states[2, i] = y

        np.maximum(peaks, np.abs(states[:, :count]).max(axis=1), out=peaks)

    return codes.T, peaks


# ------------------------------------------------------------------------------
# Codes and spectra
# ------------------------------------------------------------------------------
def signs(codes):
    """Bit streams as +1 and -1, shape (..., 4, clocks), LSB first."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasureError("no codes")
    if np.any((codes < 0) | (codes > 15)):
        raise MeasureError("code outside 0 to 15")
    bits = (codes[..., None, :].astype(np.int64) >> np.arange(4)[:, None]) & 1
    return 2.0 * bits - 1.0


def output(codes, weights):
    """Digital output in levels for the given bit weights."""
    return np.einsum("...bn,...b->...n", signs(codes), np.asarray(weights, dtype=float))


def coherent(frequency, points):
    """Nearest frequency with a whole number of cycles in the record."""
    return np.round(np.asarray(frequency) * points / CLOCK_HZ) * CLOCK_HZ / points


def sndr_db(samples, frequency, centre=CENTRE_HZ, band=BAND_HZ, guard=3):
    """SNDR in the band around centre of a Hann-windowed record; the tone is
    taken as its bin and guard bins either side."""
    samples = np.asarray(samples, dtype=float)
    points = samples.shape[-1]
    if points < 1024:
        raise MeasureError(f"{points} points are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds values that are not numbers")
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(points), axis=-1)) ** 2
    bins = np.arange(spectrum.shape[-1]) * CLOCK_HZ / points
    inside = np.abs(bins - centre) <= band / 2
    tone = np.round(np.asarray(frequency, dtype=float) * points / CLOCK_HZ).astype(int)
    tone = np.broadcast_to(tone, spectrum.shape[:-1])
    index = np.arange(spectrum.shape[-1])
    near = np.abs(index - tone[..., None]) <= guard
    signal = np.where(near & inside, spectrum, 0).sum(axis=-1)
    noise = np.where(~near & inside, spectrum, 0).sum(axis=-1)
    if np.any(signal <= 0) or np.any(noise <= 0):
        raise MeasureError("no tone or no noise in the band")
    return 10 * np.log10(signal / noise)
