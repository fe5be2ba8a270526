# ------------------------------------------------------------------------------
# measure.py    figures from simulated waveforms and codes
# ------------------------------------------------------------------------------
import math

import numpy as np

FULL_SCALE_LEVEL = 15


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------
def read_wrdata(path, names):
    """Vectors of an ngspice wrdata file, which repeats the time column before
    each vector. Returns the time and a dictionary of the named vectors."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns for {len(names)} vectors")
    time = rows[:, 0]
    if not np.all(np.isfinite(rows)) or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time or values are not valid numbers in order")
    return time, {name: rows[:, 2 * index + 1] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Edges and codes
# ------------------------------------------------------------------------------
def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    above = value > level
    step = np.flatnonzero(above[1:] != above[:-1])
    step = step[above[step + 1] == rising]
    fraction = (level - value[step]) / (value[step + 1] - value[step])
    return time[step] + fraction * (time[step + 1] - time[step])


def sample_code(time, bits, instants, level):
    """Binary code of the bit waveforms (LSB first) at each instant."""
    code = np.zeros(len(instants), dtype=int)
    for weight, bit in enumerate(bits):
        code += (np.interp(instants, time, bit) > level).astype(int) << weight
    return code


def code_to_level(code):
    """DAC level of a 4-bit code: the odd integers from -15 to 15."""
    code = np.asarray(code).astype(np.int64)
    if np.any((code < 0) | (code > 15)):
        raise MeasureError("code outside 0 to 15")
    return 2 * code - 15


def latest_transition(time, signals, starts, stops, level):
    """Latest crossing of level by any signal between each start and stop,
    relative to the start; zero where none moves."""
    moves = np.concatenate([np.concatenate([crossings(time, signal, level, True),
                                            crossings(time, signal, level, False)])
                            for signal in signals])
    delays = []
    for start, stop in zip(starts, stops):
        inside = moves[(moves > start) & (moves < stop)]
        delays.append(inside.max() - start if inside.size else 0.0)
    return np.array(delays)


def decision_margin(time, bits, latches, strobes, ends, level):
    """Time from the last move of any bit after each latch to the strobe that
    uses the bits, negative where a bit moves after its strobe and before the
    strobe ends. Where no bit moves, the whole time from latch to strobe."""
    if not len(latches) == len(strobes) == len(ends) or len(latches) == 0:
        raise MeasureError("latch and strobe edges do not pair up")
    starts = np.asarray(latches)
    delays = latest_transition(time, bits, starts, np.asarray(ends), level)
    available = np.asarray(strobes) - starts
    if np.any(available <= 0):
        raise MeasureError("a strobe comes before its latch")
    return np.where(delays > 0, available - delays, available)


def end_code_clocks(code):
    code = np.asarray(code)
    if code.size == 0:
        raise MeasureError("no codes")
    return int(np.count_nonzero((code == 0) | (code == 15)))


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------
def tone_fit(samples, cycles_per_sample):
    """Least-squares fit of a sine of known frequency plus an offset.
    Returns amplitude, phase (radians, of the sine) and offset."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8 or not np.all(np.isfinite(samples)):
        raise MeasureError("too few or invalid samples for a tone fit")
    angle = 2 * math.pi * cycles_per_sample * np.arange(samples.size)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return math.hypot(sine, cosine), math.atan2(cosine, sine), offset


def tone_error_db(levels, applied_dbfs, cycles_per_sample, skip):
    """Recovered tone less the applied one, in dB, over the samples after skip."""
    levels = np.asarray(levels, dtype=float)
    if skip < 0 or levels.size - skip < 8:
        raise MeasureError("nothing left to analyse after the skipped clocks")
    amplitude, _, _ = tone_fit(levels[skip:], cycles_per_sample)
    if amplitude <= 0:
        raise MeasureError("no tone recovered")
    return 20 * math.log10(amplitude / FULL_SCALE_LEVEL) - applied_dbfs


# ------------------------------------------------------------------------------
# Power and settling
# ------------------------------------------------------------------------------
def average_power(time, supplies, start, stop):
    """Mean power delivered by sources, given as (volts, current into the
    source's positive terminal) pairs, as ngspice reports them."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("power window outside the run")
    inside = (time >= start) & (time <= stop)
    total = 0.0
    for volts, current in supplies:
        power = -np.asarray(volts) * np.asarray(current)
        total += np.trapezoid(power[inside], time[inside])
    return total / (time[inside][-1] - time[inside][0])


def settle_time(time, value, start, stop, tolerance=1e-3):
    """Time from start until value stays within tolerance of its value at
    stop, relative to the step from its value at start."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("settling window outside the run")
    initial = np.interp(start, time, value)
    final = np.interp(stop, time, value)
    step = final - initial
    if step == 0:
        raise MeasureError("no step to settle")
    inside = (time >= start) & (time <= stop)
    window_time = np.r_[start, time[inside], stop]
    error = np.abs(np.r_[initial, value[inside], final] - final) > tolerance * abs(step)
    outside = np.flatnonzero(error)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= window_time.size:
        raise MeasureError("never settled inside the window")
    return window_time[last + 1] - start
