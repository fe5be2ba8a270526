# ------------------------------------------------------------------------------
# test_dacweights.py    DAC bit-weight extraction
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from dorcal import dacweights
from dorcal.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def steps(weights, offset=0.01):
    """P and N meter steps for codes 0, 1, 2, 4, 8, 15 of a DAC with the
    given bit charges; code c moves P by +sum and N by -sum about an offset."""
    levels = []
    for code in dacweights.CODES:
        bits = [(code >> bit) & 1 for bit in range(4)]
        levels.append(sum(weight * (2 * bit - 1) for weight, bit in zip(weights, bits)) / 2)
    levels = np.array(levels)
    return offset + levels, offset - levels


def test_ideal_dac_has_no_error():
    positive, negative = steps([1, 2, 4, 8])
    errors = dacweights.weight_errors(dacweights.bit_weights(positive, negative))
    assert errors == pytest.approx([0, 0, 0, 0], abs=1e-9)


def test_msb_one_percent_high():
    positive, negative = steps([1, 2, 4, 8.08])
    errors = dacweights.weight_errors(dacweights.bit_weights(positive, negative))
    unit = 15.08 / 15
    assert errors[3] == pytest.approx(100 * (8.08 / (8 * unit) - 1))
    assert errors[3] > 0 > errors[0]


def test_swapped_sides_keep_the_sign():
    positive, negative = steps([1.02, 2, 4, 8])
    low = dacweights.weight_errors(dacweights.bit_weights(positive, negative))[0]
    assert low > 0
    flipped = dacweights.weight_errors(dacweights.bit_weights(negative, positive))[0]
    assert flipped == pytest.approx(low)


def test_worst_is_largest_magnitude_in_either_order():
    assert dacweights.worst([0.1, -0.5, 0.3, 0.0]) == -0.5
    assert dacweights.worst([0.0, 0.3, -0.5, 0.1]) == -0.5
    assert dacweights.worst([0.6, -0.5]) == 0.6
    assert dacweights.worst([-0.5, 0.6]) == 0.6


def test_steps_file(tmp_path):
    positive, negative = steps([1, 2, 4, 8])
    text = '"' + " ".join(map(str, positive)) + '"\n"' + " ".join(map(str, negative)) + '"\n"0.2 1e-6"\n'
    path = tmp_path / "dac_steps.txt"
    path.write_text(text)
    read = dacweights.read_steps(path)
    assert read[0] == pytest.approx(positive)
    assert read[2] == pytest.approx(0.2)


def test_garbled_or_missing_steps_fail():
    with pytest.raises(MeasureError):
        dacweights.read_steps(CASES / "dac_steps_short.txt")
    with pytest.raises(MeasureError):
        dacweights.read_steps(CASES / "no_such_file.txt")


def test_no_charge_fails():
    with pytest.raises(MeasureError):
        dacweights.weight_errors([0, 0, 0, 0])
    with pytest.raises(MeasureError):
        dacweights.worst([])
