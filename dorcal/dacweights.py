# ------------------------------------------------------------------------------
# dacweights.py    bit weights of the feedback DAC from its charge steps
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from dorcal.measure import MeasureError

CODES = [0, 1, 2, 4, 8, 15]


def read_steps(path):
    """Meter steps of the P and N sides for codes 0, 1, 2, 4, 8 and 15, then
    the input branch's full-scale step and the code-15 step left 15 ns after
    PH1D."""
    try:
        rows = [line.strip().strip('"').split() for line in Path(path).read_text().splitlines()]
        positive = np.array([float(value) for value in rows[0]])
        negative = np.array([float(value) for value in rows[1]])
        input_step, late_step = (float(value) for value in rows[2])
    except (OSError, IndexError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if positive.size != len(CODES) or negative.size != len(CODES):
        raise MeasureError(f"{path}: {positive.size} and {negative.size} steps, {len(CODES)} expected")
    return positive, negative, input_step, late_step


def bit_weights(positive, negative):
    """Differential charge of each bit alone: code 2^i less code 0."""
    return np.array([((positive[i + 1] - positive[0]) - (negative[i + 1] - negative[0])) / 2
                     for i in range(4)])


def weight_errors(weights):
    """Each bit's error in percent against its share of the whole array."""
    weights = np.asarray(weights, dtype=float)
    unit = weights.sum() / 15
    if unit == 0:
        raise MeasureError("the DAC delivers no charge")
    return 100 * (weights / (unit * 2.0 ** np.arange(4)) - 1)


def worst(errors):
    """The signed error of largest magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no errors to judge")
    return float(errors[np.argmax(np.abs(errors))])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    positive, negative, input_step, late_step = read_steps(work / "dac_steps.txt")
    errors = weight_errors(bit_weights(positive, negative))
    full_scale = ((positive[5] - positive[0]) - (negative[5] - negative[0])) / 4
    for bit, error in enumerate(errors):
        print(f"bit{bit}_error_pct = {error:.6g}")
    print(f"weight_error_pct = {worst(errors):.6g}")
    print(f"charge_ratio = {abs(full_scale / input_step):.6g}")
    print(f"settle_pct = {100 * abs(late_step / positive[5]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
