# ------------------------------------------------------------------------------
# logic_bench.py    engine RTL on loop-model streams, against the references
# ------------------------------------------------------------------------------
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dorcal import calibration, engine, loop
from dorcal.measure import MeasureError

# ------------------------------------------------------------------------------
# Cases and settings
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    name:      str
    dbfs:      float              # None for no input
    frequency: float
    weights:   tuple              # true DAC weights, LSB first
    seed:      int


CASES = [
    Case("tone_6dbfs",    -6.0,  4.0137e6, (1.004, 1.993, 4.010, 8.080), 11),
    Case("tone_3dbfs",    -3.0,  4.0310e6, (0.995, 2.012, 3.985, 7.950), 12),
    Case("near_carrier",  -6.0,  4.0015e6, (1.006, 1.990, 4.014, 8.040), 13),
    Case("exact_carrier", -6.0,  4.0000e6, (1.004, 1.993, 4.010, 8.080), 14),
    Case("tone_20dbfs",   -20.0, 3.9720e6, (1.003, 2.006, 3.980, 7.970), 15),
    Case("no_input",      None,  4.0e6,    (0.994, 2.008, 3.990, 8.060), 16),
]

SEARCH_CLOCKS = 1 << 16           # room for the search after the last record
JUDGE_DBFS    = -3.0
JUDGE_HZ      = 4.0237e6
JUDGE_POINTS  = 1 << 16
WARM_CLOCKS   = 4096
PHASE         = 0.3

# The RTL's weights may give at most this much less SNDR than the floating-
# point engine's on the same record. Both search the same band power, but the
# two filters differ, so their weights differ by about one record's
# estimation noise.
SNDR_TOLERANCE_DB = 0.5


def amplitude(dbfs):
    return 0.0 if dbfs is None else loop.FULL_SCALE * 10 ** (dbfs / 20)


# ------------------------------------------------------------------------------
# Streams
# ------------------------------------------------------------------------------
def streams(cases, clocks):
    """Codes (cases, levels, clocks) of the loop with each case's tone and DAC,
    and the engine's own dither sign at 1, 2 and 4 levels."""
    levels = len(engine.LEVELS)
    signs, applied = engine.dither_signs(clocks)
    stimulus = loop.Stimulus(
        amplitude=np.repeat([amplitude(case.dbfs) for case in cases], levels),
        frequency=np.repeat([case.frequency for case in cases], levels),
        phase=PHASE,
        dither=np.tile(engine.LEVELS, len(cases)),
        weights=np.repeat([case.weights for case in cases], levels, axis=0),
        seeds=np.repeat([case.seed for case in cases], levels),
        dither_signs=np.broadcast_to(applied, (len(cases) * levels, clocks)))
    codes, _ = loop.run(loop.Loop(), stimulus, clocks)
    return codes.reshape(len(cases), levels, clocks), signs, applied


def write_stream(path, case, codes, signs, applied, expected):
    """One hex word a clock: whether the dither step is applied, DSIGN, then
    the codes at 4, 2 and 1 levels."""
    word = ((applied != 0).astype(np.int64) << 13) | ((signs > 0).astype(np.int64) << 12) \
        | (codes[2].astype(np.int64) << 8) \
        | (codes[1].astype(np.int64) << 4) | codes[0].astype(np.int64)
    head = [f"# Code streams of case {case.name}, written by dorcal.logic_bench",
            "expect " + " ".join(str(word) for word in expected.words)
            + f" {engine.LEVELS[expected.record]} {int(expected.conditioned)}"]
    path.write_text("\n".join(head + [f"{value:04x}" for value in word]) + "\n")


# ------------------------------------------------------------------------------
# RTL run and checks
# ------------------------------------------------------------------------------
def run_rtl(program, path):
    """The testbench on one stream file; its report as a dictionary."""
    result = subprocess.run(["vvp", "-n", str(program), f"+stream={path}"], capture_output=True,
                            text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise MeasureError(f"{path.name}: Icarus failed\n{result.stdout}{result.stderr}")
    report = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" ")
        if key in ("weights", "level", "conditioned", "clocks", "sign_errors", "ended", "mismatches"):
            report[key] = [int(item) for item in value.split()]
    missing = {"weights", "level", "conditioned", "clocks", "mismatches"} - report.keys()
    if missing or len(report["weights"]) != 4:
        raise MeasureError(f"{path.name}: no {', '.join(sorted(missing)) or 'weights'} in the report")
    return report


def float_weights(codes, record):
    """Weights of the floating-point engine on the clocks of one record."""
    sets = engine.record_sets(record)
    start = int(engine.strobe_edge(sets[0])) - engine.SET_CLOCKS - calibration.SETTLE_CLOCKS
    stop = int(engine.strobe_edge(sets[-1]))
    return calibration.search(calibration.band_matrix(codes[start:stop])).weights


def judge(cases):
    """Codes of a -3 dBFS tone through each case's DAC, no dither."""
    frequency = float(loop.coherent(JUDGE_HZ, JUDGE_POINTS))
    stimulus = loop.Stimulus(amplitude=amplitude(JUDGE_DBFS), frequency=frequency, phase=PHASE,
                             dither=0.0, weights=[case.weights for case in cases],
                             seeds=[1000 + case.seed for case in cases])
    codes, _ = loop.run(loop.Loop(), stimulus, JUDGE_POINTS + WARM_CLOCKS)
    return codes[:, WARM_CLOCKS:], frequency


def sndr(codes, weights, frequency):
    return float(loop.sndr_db(loop.output(codes, weights), frequency))


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m dorcal.logic_bench TESTBENCH.vvp DIRECTORY")
    program, folder = Path(argv[1]), Path(argv[2])
    if not program.is_file():
        raise MeasureError(f"{program}: no compiled testbench")
    folder.mkdir(parents=True, exist_ok=True)

    clocks = engine.record_clocks(len(engine.LEVELS) - 1) + SEARCH_CLOCKS
    codes, signs, applied = streams(CASES, clocks)
    judged, frequency = judge(CASES)

    failures = []
    for index, case in enumerate(CASES):
        expected = engine.calibrate(list(codes[index]))
        path = folder / f"{case.name}.txt"
        write_stream(path, case, codes[index], signs, applied, expected)
        report = run_rtl(program, path)

        python = float_weights(codes[index, expected.record], expected.record)
        rtl = np.array(report["weights"]) / 2 ** engine.FRACTION
        true = np.array(case.weights) * 8 / case.weights[3]
        sndr_rtl = sndr(judged[index], rtl, frequency)
        sndr_python = sndr(judged[index], python, frequency)
        sndr_true = sndr(judged[index], true, frequency)

        missed = report["mismatches"][0] != 0 or sndr_rtl < sndr_python - SNDR_TOLERANCE_DB
        if missed:
            failures.append(case.name)
        print(f"{case.name}: weights {' '.join(map(str, report['weights']))} "
              f"(reference {' '.join(map(str, expected.words))}), "
              f"dither {report['level'][0]}, conditioned {report['conditioned'][0]}, "
              f"{report['clocks'][0]} clocks, {report['mismatches'][0]} mismatches, "
              f"SNDR {sndr_rtl:.2f} dB (Python engine {sndr_python:.2f} dB, true weights "
              f"{sndr_true:.2f} dB){', missed' if missed else ''}")

    print(f"cases = {len(CASES)}")
    print(f"missed = {' '.join(failures) or 'none'}")
    print(f"failures = {len(failures)}")


if __name__ == "__main__":
    main(sys.argv)
