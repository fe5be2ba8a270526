# ------------------------------------------------------------------------------
# engine.py    bit-exact model of the calibration engine RTL
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from dorcal.measure import MeasureError

# ------------------------------------------------------------------------------
# Word lengths and sequence, as in rtl/
# ------------------------------------------------------------------------------
SET_CLOCKS     = 512
CIC_WIDTH      = 28
DROP           = 9
MOMENT_WIDTH   = 46
WEIGHT_WIDTH   = 15
FRACTION       = 11
GRADIENT_WIDTH = 65
TOP_SHIFT      = FRACTION - 3
SWEEP_LIMIT    = 63
ENTRY_WIDTH    = 16
TERM_WIDTH     = 34
OPERAND_WIDTH  = 18
PRODUCT_WIDTH  = TERM_WIDTH + OPERAND_WIDTH
SETTLE_SETS    = 8
RECORD_SETS    = 512
LEVELS         = (1, 2, 4)
LFSR_SEED      = 0x5A3C96

# The first code after RSTN rises is captured on the third rising edge,
# behind the two flops of the reset synchronizer.
FIRST_CLOCK = 3

# moment entry of each (row, column) of R
PAIRS = [(0, 0), (0, 1), (0, 2), (0, 3), (1, 1), (1, 2), (1, 3), (2, 2), (2, 3)]
ENTRY = {pair: index for index, pair in enumerate(PAIRS)}
ENTRY.update({(column, row): index for (row, column), index in ENTRY.items()})


def wrap(value, bits):
    """Two's complement value of the low bits of an integer."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


# ------------------------------------------------------------------------------
# Dither and records
# ------------------------------------------------------------------------------
def dither_signs(clocks):
    """DSIGN as read on every falling edge after RSTN rises (+1 or -1, and 0
    before the first edge that leaves reset)."""
    signs = np.zeros(clocks, dtype=np.int8)
    state = LFSR_SEED
    for n in range(FIRST_CLOCK, clocks):
        signs[n] = 1 if state >> 22 & 1 else -1
        state = ((state << 1) & 0x7FFFFF) | ((state >> 22 ^ state >> 17) & 1)
    return signs


def record_sets(record):
    """Decimation indices (from 1) of the sets that one record accumulates.
    A record takes its settling sets, its own sets and one drain set, and the
    test ends within the drain set."""
    first = 1 + SETTLE_SETS + record * (SETTLE_SETS + RECORD_SETS + 1)
    return np.arange(first, first + RECORD_SETS)


def record_clocks(record):
    """Falling edges up to the end of the drain set of a record."""
    last = record_sets(record)[-1] + 1
    return FIRST_CLOCK + SET_CLOCKS * last + 2


# ------------------------------------------------------------------------------
# Band filter and moments
# ------------------------------------------------------------------------------
def band_samples(codes):
    """Filtered samples (4, sets) of one code stream, sample m - 1 at column
    m - 1. Code n is applied on falling edge n and captured on rising edge
    n + 1, and decimation m takes the third integrator of rising edge
    512 m + 1."""
    codes = np.asarray(codes, dtype=np.int64)
    mask = (1 << CIC_WIDTH) - 1
    sets = (codes.size + 1) // SET_CLOCKS
    if sets < 2:
        raise MeasureError(f"{codes.size} codes are too few for the band filter")
    bits = (codes[None, :] >> np.arange(4)[:, None]) & 1

    # integrators
    # Rising edge k adds code k - 2 to the first integrator, and each later
    # integrator adds the earlier one's value of the edge before.
    stage = np.zeros((4, codes.size + 2), dtype=np.int64)
    stage[:, FIRST_CLOCK + 1:] = bits[:, FIRST_CLOCK - 1:]
    for _ in range(3):
        stage = np.cumsum(stage, axis=1) & mask
    taps = stage[:, SET_CLOCKS * np.arange(1, sets + 1) - 1]

    # combs, then the DC-removing difference
    comb = taps
    for _ in range(3):
        comb = (comb - np.concatenate([np.zeros((4, 1), dtype=np.int64), comb[:, :-1]], axis=1)) & mask
    decimated = comb >> DROP
    return decimated - np.concatenate([np.zeros((4, 1), dtype=np.int64), decimated[:, :-1]], axis=1)


def moments(samples, sets):
    """The nine entries of R over the given decimation indices."""
    chosen = samples[:, np.asarray(sets) - 1]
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
        moment = moments(band_samples(streams[record]), record_sets(record))
        well = well_conditioned(moment)
        if well or record == len(LEVELS) - 1:
            return Result(words=search(moment), level=level, conditioned=well, record=record,
                          moment=moment)
