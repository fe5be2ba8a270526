# ------------------------------------------------------------------------------
# engine.py    bit-exact model of the calibration engine RTL
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from dorcal.measure import MeasureError

# ------------------------------------------------------------------------------
# Word lengths and sequence, as in rtl/
# ------------------------------------------------------------------------------
DECIMATION      = 64
SET_CLOCKS      = 2 * DECIMATION   # R takes every second filter output
CIC_WIDTH       = 13
FILTER_FRACTION = 8
SAMPLE_WIDTH    = 16
SAMPLE_LIMIT    = (1 << (SAMPLE_WIDTH - 1)) - 1
INPUT_WIDTH     = CIC_WIDTH + 1
FIRST_WIDTH     = INPUT_WIDTH + 1 + FILTER_FRACTION
SUM_WIDTH       = INPUT_WIDTH + 3 + FILTER_FRACTION
SECOND_WIDTH    = INPUT_WIDTH + 7 + FILTER_FRACTION
OUTPUT_WIDTH    = INPUT_WIDTH + 5 + FILTER_FRACTION
FILL_WINDOWS    = 3
MOMENT_WIDTH    = 42
WEIGHT_WIDTH    = 15
FRACTION        = 11
GRADIENT_WIDTH  = MOMENT_WIDTH + WEIGHT_WIDTH + 4
TOP_SHIFT       = FRACTION - 3
SWEEP_LIMIT     = 63
ENTRY_WIDTH     = 16
TERM_WIDTH      = 34
OPERAND_WIDTH   = 18
PRODUCT_WIDTH   = TERM_WIDTH + OPERAND_WIDTH
SETTLE_SETS     = 32
RECORD_SETS     = 2048
CHECK_SETS      = 2                # set strobes within the 367-clock test
LEVELS          = (1, 2, 4)
LFSR_SEED       = 0x5A3C96

# The first code after RSTN rises is captured on the third rising edge,
# behind the two flops of the reset synchronizer.
FIRST_CLOCK = 3

# Rising edge of the first set strobe, counted from the first edge after RSTN
# rises as 1.
FIRST_STROBE = 70

# moment entry of each (row, column) of R
PAIRS = [(0, 0), (0, 1), (0, 2), (0, 3), (1, 1), (1, 2), (1, 3), (2, 2), (2, 3)]
ENTRY = {pair: index for index, pair in enumerate(PAIRS)}
ENTRY.update({(column, row): index for (row, column), index in ENTRY.items()})


def wrap(value, bits):
    """Two's complement value of the low bits of an integer (or array)."""
    value = value & ((1 << bits) - 1)
    return value - ((value >> (bits - 1)) << bits)


# ------------------------------------------------------------------------------
# Dither and records
# ------------------------------------------------------------------------------
def dither_signs(clocks):
    """DSIGN as read on every falling edge after RSTN rises (+1 or -1), and
    the applied sign of the dither (+1, -1 or 0), the change of DSIGN since
    the edge before. DSIGN is +1 out of reset."""
    signs = np.ones(clocks, dtype=np.int8)
    state = LFSR_SEED
    for n in range(FIRST_CLOCK, clocks):
        signs[n] = 1 if state >> 22 & 1 else -1
        state = ((state << 1) & 0x7FFFFF) | ((state >> 22 ^ state >> 17) & 1)
    applied = np.zeros(clocks, dtype=np.int8)
    applied[1:] = (signs[1:] - signs[:-1]) // 2
    return signs, applied


def first_strobe(record):
    """Set strobe (from 1) on which the settling of a record starts. A record
    takes its settling sets and its own sets, one drain set, and the test
    spans CHECK_SETS more."""
    return 1 + record * (SETTLE_SETS + RECORD_SETS + 1 + CHECK_SETS)


def record_sets(record):
    """Set strobes (from 1) that one record accumulates."""
    first = first_strobe(record) + SETTLE_SETS
    return np.arange(first, first + RECORD_SETS)


def strobe_edge(strobe):
    """Rising edge whose register values a set strobe reads."""
    return FIRST_STROBE + SET_CLOCKS * (np.asarray(strobe) - 1)


def record_clocks(record):
    """Falling edges up to the end of the drain set of a record."""
    return int(strobe_edge(record_sets(record)[-1] + 1)) + 2


# ------------------------------------------------------------------------------
# Band filter and moments
# ------------------------------------------------------------------------------
def _shift_sum(value, terms):
    total = 0
    for sign, shift in terms:
        total = total + sign * (value >> shift if shift > 0 else value << -shift)
    return total


FIRST_FEEDBACK  = [(1, 0), (-1, 4), (-1, 5)]          # 58/64
FIRST_DAMPING   = [(1, 1), (-1, 5), (-1, 6)]          # 29/64
SECOND_FEEDBACK = [(1, -1), (-1, 2), (-1, 4)]         # 108/64
SECOND_DAMPING  = [(1, 0), (-1, 2), (1, 6)]           # 49/64


def band_samples(codes, record=0):
    """Filtered samples (4, sets) of one code stream after the filter restart
    of a record, column j holding the sample that set strobe
    first_strobe(record) + 1 + j reads. Code n is applied on falling edge n
    and captured on rising edge n + 1, and bit b reaches its integrators b
    clocks later, so that all four bits are decimated on the same edge."""
    codes = np.asarray(codes, dtype=np.int64)
    restart = int(strobe_edge(first_strobe(record))) + 60
    windows = (codes.size - restart - 8) // DECIMATION
    if windows < 2 * FILL_WINDOWS + 2:
        raise MeasureError(f"{codes.size} codes are too few for the band filter")
    mask = (1 << CIC_WIDTH) - 1

    # integrators from the restart
    # After edge restart + j, the first integrator holds the bits applied to
    # it on edges restart + 1 to restart + j, which for bit b are the codes
    # restart - 1 - b onwards.
    length = windows * DECIMATION + 8
    integrated = np.zeros((4, windows), dtype=np.int64)
    for bit in range(4):
        stream = (codes[restart - 1 - bit: restart - 1 - bit + length] >> bit) & 1
        first = np.concatenate([[0], np.cumsum(stream)])
        second = np.concatenate([[0], np.cumsum(first[:-1])])
        integrated[bit] = second[DECIMATION * np.arange(windows) + bit] & mask

    # combs, then the two sections, window by window
    delay = np.zeros((3, 4), dtype=np.int64)
    first_state = np.zeros((2, 4), dtype=np.int64)
    second_state = np.zeros((2, 4), dtype=np.int64)
    out = np.zeros((4, windows), dtype=np.int64)
    for window in range(windows):
        value = integrated[:, window]
        comb1 = (value - delay[0]) & mask
        comb2 = (comb1 - delay[1]) & mask
        drive = comb2 - delay[2]
        delay = np.array([value, comb1, comb2])
        if window < FILL_WINDOWS:
            continue
        a1, a2 = first_state
        p = wrap((drive << FILTER_FRACTION) + _shift_sum(a1, FIRST_FEEDBACK)
                 - _shift_sum(a2, FIRST_DAMPING), FIRST_WIDTH)
        t = wrap(p + 2 * a1 + a2, SUM_WIDTH)
        b1, b2 = second_state
        q = wrap(t + _shift_sum(b1, SECOND_FEEDBACK) - _shift_sum(b2, SECOND_DAMPING), SECOND_WIDTH)
        y = wrap(q - b1, OUTPUT_WIDTH)
        first_state = np.array([p, a1])
        second_state = np.array([q, b1])
        out[:, window] = np.clip(y >> FILTER_FRACTION, -SAMPLE_LIMIT, SAMPLE_LIMIT)
    return out[:, 1::2]


def record_samples(codes, record):
    """Filtered samples (4, RECORD_SETS) that a record accumulates."""
    samples = band_samples(codes, record)
    columns = record_sets(record) - first_strobe(record) - 1
    if samples.shape[1] <= columns[-1]:
        raise MeasureError(f"{len(codes)} codes end before record {record + 1} does")
    return samples[:, columns]


def moments(chosen):
    """The nine entries of R over the samples of a record."""
    return [wrap(int(np.dot(chosen[row], chosen[column])), MOMENT_WIDTH) for row, column in PAIRS]


# ------------------------------------------------------------------------------
# Conditioning test
# ------------------------------------------------------------------------------
# operand a, operand b, term, subtract
PROGRAM = [("r11", "r22", "m0", 0), ("r12", "r12", "m0", 1),
           ("r01", "r22", "x1", 0), ("r12", "r02", "x1", 1),
           ("r01", "r12", "x2", 0), ("r11", "r02", "x2", 1),
           ("r00", "r22", "c1", 0), ("r02", "r02", "c1", 1),
           ("r00", "r11", "c1", 0), ("r01", "r01", "c1", 1),
           ("m0", "one", "c1", 0),
           ("m0", "r00", "det", 0), ("x1", "r01", "det", 1), ("x2", "r02", "det", 0),
           ("r00", "one", "c2", 0), ("r11", "one", "c2", 0), ("r22", "one", "c2", 0)]


def well_conditioned(moment):
    """tr(A) c1(A) < 20 det(A) on the lower block scaled to 16-bit entries."""
    diagonals = (moment[0] | moment[4] | moment[7]) & ((1 << MOMENT_WIDTH) - 1)
    shift = max(0, diagonals.bit_length() - (ENTRY_WIDTH - 1))
    names = ["r00", "r01", "r02", "r11", "r12", "r22"]
    value = {name: wrap(moment[ENTRY[(int(name[1]), int(name[2]))]] >> shift, ENTRY_WIDTH)
             for name in names}
    value.update({"m0": 0, "x1": 0, "x2": 0, "c1": 0, "c2": 0, "det": 0, "one": 1})
    for first, second, term, subtract in PROGRAM:
        if second == "c2":
            second_value = wrap(value["c2"], OPERAND_WIDTH)
        else:
            second_value = value[second]
        product = value[first] * second_value
        total = value[term] - product if subtract else value[term] + product
        value[term] = wrap(total, PRODUCT_WIDTH if term == "det" else TERM_WIDTH)
    return value["c1"] * wrap(value["c2"], OPERAND_WIDTH) < 20 * value["det"]


# ------------------------------------------------------------------------------
# Weight search
# ------------------------------------------------------------------------------
@dataclass
class Result:
    words:       list
    level:       int
    conditioned: bool
    record:      int
    moment:      list


def search(moment):
    """Coordinate search with step halving, exactly as the RTL steps it."""
    entry = lambda row, column: moment[ENTRY[(row, column)]]
    words = [1 << FRACTION, 2 << FRACTION, 4 << FRACTION, 8 << FRACTION]
    gradient = [0, 0, 0]
    for row in range(3):
        for column in range(4):
            gradient[row] = wrap(gradient[row] + wrap(entry(row, column) << (FRACTION + column),
                                                      GRADIENT_WIDTH), GRADIENT_WIDTH)
    power, sweeps = TOP_SHIFT, 0
    while True:
        moved = False
        for coordinate in range(3):
            for negative in (False, True):
                while True:
                    step = -(1 << power) if negative else 1 << power
                    twice = 2 * gradient[coordinate]
                    test = (-twice if negative else twice) + (entry(coordinate, coordinate) << power)
                    test = wrap(test, GRADIENT_WIDTH + 2)
                    candidate = words[coordinate] + step
                    if test >= 0 or not 0 <= candidate < 1 << WEIGHT_WIDTH:
                        break
                    words[coordinate] = candidate
                    moved = True
                    for row in range(3):
                        addend = wrap(entry(row, coordinate) << power, GRADIENT_WIDTH)
                        gradient[row] = wrap(gradient[row] - addend if negative else gradient[row] + addend,
                                             GRADIENT_WIDTH)
        if moved and sweeps != SWEEP_LIMIT:
            sweeps += 1
        elif power:
            sweeps, power = 0, power - 1
        else:
            return words


def calibrate(streams):
    """Records, tests and search as the engine runs them, on the code streams
    of each dither level (a list from 1 level up)."""
    for record, level in enumerate(LEVELS):
        if record >= len(streams):
            raise MeasureError(f"no stream for record {record + 1}")
        moment = moments(record_samples(streams[record], record))
        well = well_conditioned(moment)
        if well or record == len(LEVELS) - 1:
            return Result(words=search(moment), level=level, conditioned=well, record=record,
                          moment=moment)
