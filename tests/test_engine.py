# ------------------------------------------------------------------------------
# test_engine.py    bit-exact engine model and the logic bench's checks
# ------------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dorcal import engine, logic_bench
from dorcal.measure import MeasureError

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def moments_with_null(weights, seed=5):
    """Integer moments of four streams whose band power is zero at weights."""
    weights = np.asarray(weights, dtype=float)
    streams = np.random.default_rng(seed).standard_normal((4, 256))
    streams -= np.outer(weights, weights @ streams) / (weights @ weights)
    matrix = np.round(streams @ streams.T * 2.0 ** 28).astype(np.int64)
    return [int(matrix[row, column]) for row, column in engine.PAIRS]


def test_search_finds_a_known_optimum():
    target = np.array([1.01, 1.98, 4.03, 8.0])
    words = engine.search(moments_with_null(target))
    assert np.array(words) / 2 ** engine.FRACTION == pytest.approx(target, abs=1.5 / 2 ** engine.FRACTION)
    assert words[3] == 8 << engine.FRACTION


def test_condition_test_on_spread_and_singular_blocks():
    spread = [1 << 30, 0, 0, 0, 1 << 30, 0, 0, 1 << 29, 0]
    singular = [1 << 30, 1 << 30, 0, 0, 1 << 30, 0, 0, 1 << 29, 0]
    assert engine.well_conditioned(spread)
    assert not engine.well_conditioned(singular)
    assert not engine.well_conditioned([0] * 9)


def test_dither_is_the_change_of_sign():
    signs, applied = engine.dither_signs(256)
    assert list(signs[:engine.FIRST_CLOCK]) == [1] * engine.FIRST_CLOCK
    assert list(applied[:engine.FIRST_CLOCK]) == [0] * engine.FIRST_CLOCK
    assert signs[engine.FIRST_CLOCK] == (1 if engine.LFSR_SEED >> 22 & 1 else -1)
    assert set(applied) == {-1, 0, 1}
    assert np.all(2 * applied[1:] == signs[1:] - signs[:-1])


def test_band_filter_removes_a_constant_code():
    clocks = 64 * engine.SET_CLOCKS
    assert np.all(engine.band_samples(np.full(clocks, 9)) == 0)
    codes = np.random.default_rng(3).integers(0, 16, clocks)
    assert np.any(engine.band_samples(codes)[:, 4:] != 0)


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    program = tmp_path_factory.mktemp("logic") / "logic_tb.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / "rtl/tb/engine_harness.sv"), str(ROOT / "rtl/tb/logic_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + sources, check=True)
    return program


def test_garbled_or_missing_stream_fails_the_bench(testbench, tmp_path):
    with pytest.raises(MeasureError):
        logic_bench.run_rtl(testbench, CASES / "streams_garbled.txt")
    with pytest.raises(MeasureError):
        logic_bench.run_rtl(testbench, tmp_path / "missing.txt")


def test_stream_that_ends_early_is_a_miss(testbench):
    report = logic_bench.run_rtl(testbench, CASES / "streams_short.txt")
    assert report["mismatches"][0] > 0
