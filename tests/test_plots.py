# ------------------------------------------------------------------------------
# test_plots.py    inputs and scale of the datasheet curves
# ------------------------------------------------------------------------------
import json

import numpy as np
import pytest

from dorcal import loop, plots
from dorcal.measure import MeasureError


def test_full_scale_sine_reads_zero_dbfs():
    points = 4096
    samples = loop.FULL_SCALE * np.sin(2 * np.pi * 1024 * np.arange(points) / points)
    _, power = plots.spectrum_dbfs(samples)
    assert power.max() == pytest.approx(0.0, abs=0.05)


def test_half_scale_sine_reads_minus_six():
    points = 4096
    samples = 0.5 * loop.FULL_SCALE * np.sin(2 * np.pi * 1000 * np.arange(points) / points)
    _, power = plots.spectrum_dbfs(samples)
    assert power.max() == pytest.approx(-6.02, abs=0.05)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_run(tmp_path / "loop.json")


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "loop.json"
    path.write_text(json.dumps({"corner": "tt", "loop": {}, "weights": [1, 2, 4], "sigma": [0, 0],
                                "flicker": 0, "cases": []}))
    with pytest.raises(MeasureError):
        plots.read_run(path)


def test_codes_out_of_range_fail(tmp_path):
    path = tmp_path / "codes.txt"
    np.savetxt(path, np.r_[np.full(100, 7), 16], fmt="%d")
    with pytest.raises(MeasureError):
        plots.read_codes(path)


def test_too_few_codes_fail(tmp_path):
    path = tmp_path / "codes.txt"
    np.savetxt(path, np.full(10, 7), fmt="%d")
    with pytest.raises(MeasureError):
        plots.read_codes(path)
