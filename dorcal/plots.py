# ------------------------------------------------------------------------------
# plots.py    datasheet curves from the model and the transistor run
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from dorcal import calibration, loop, measure, model
from dorcal.measure import MeasureError

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
POINTS      = 2 ** 17
WARM        = 4096
TONE_HZ     = model.JUDGE_HZ
LEVELS_DBFS = np.sort(np.r_[np.arange(-80, 1, 5), -3.0])
SEED        = 11
FIGURE_SIZE = (6.0, 3.4)
DPI         = 100

plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 0.8})


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_run(path):
    """Loop, DAC weights, noise and the first case's search of one model run."""
    try:
        data = json.loads(Path(path).read_text())
        lp = loop.Loop(**{name: tuple(value) if isinstance(value, list) else value
                          for name, value in data["loop"].items()})
        weights = np.asarray(data["weights"], dtype=float)
        noise = (float(data["sigma"][0]), float(data["sigma"][1]), float(data["flicker"]))
        case = data["cases"][0]
        search = {"name": f"{case['case']} MHz, seed {case['seed']}",
                  "weights": np.asarray(case["weights"], dtype=float),
                  "recorded": int(case["recorded"]),
                  "history": [(int(trial), list(words)) for trial, words in case["history"]]}
        corner = str(data["corner"])
    except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if weights.shape != (4,) or search["weights"].shape != (4,) or not search["history"]:
        raise MeasureError(f"{path}: four weights and a search history expected")
    return lp, weights, noise, search, corner


def read_codes(path):
    try:
        codes = np.loadtxt(path, dtype=int, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if codes.size < 64:
        raise MeasureError(f"{path}: {codes.size} codes are too few")
    measure.code_to_level(codes)
    return codes


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------
def spectrum_dbfs(samples):
    """Hann-windowed power spectrum, a full-scale sine at 0 dBFS."""
    samples = np.asarray(samples, dtype=float)
    window = np.hanning(samples.size)
    magnitude = np.abs(np.fft.rfft(samples * window)) / (window.sum() / 2)
    frequency = np.arange(magnitude.size) * loop.CLOCK_HZ / samples.size
    return frequency, 20 * np.log10(np.maximum(magnitude, 1e-12) / loop.FULL_SCALE)


def model_records(lp, weights, noise, levels_dbfs, frequency):
    """Codes of the loop for each input level, same noise seed."""
    stimulus = loop.Stimulus(amplitude=[model.amplitude(level) for level in levels_dbfs],
                             frequency=frequency, phase=0.3, dither=0.0, weights=weights,
                             seeds=np.full(len(levels_dbfs), SEED), sigma=noise[:2], flicker=noise[2])
    codes, _ = loop.run(lp, stimulus, POINTS + WARM)
    return codes[:, WARM:]


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def model_curves(lp, weights, noise, corner, calibrated, folder):
    frequency = float(loop.coherent(TONE_HZ, POINTS))

    # spectrum at -3 dBFS
    codes = model_records(lp, weights, noise, [model.TONE_DBFS], frequency)[0]
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for bits, label in [(loop.NOMINAL, "nominal weights"), (calibrated, "calibrated weights")]:
        hz, power = spectrum_dbfs(loop.output(codes, bits))
        sndr = loop.sndr_db(loop.output(codes, bits), frequency)
        axes.plot(hz / 1e6, power, label=f"{label}, SNDR {sndr:.1f} dB")
    axes.axvspan((loop.CENTRE_HZ - loop.BAND_HZ / 2) / 1e6, (loop.CENTRE_HZ + loop.BAND_HZ / 2) / 1e6,
                 color="0.85", label="signal band")
    axes.set(xlim=(3.5, 4.5), ylim=(-150, 0), xlabel="frequency (MHz)", ylabel="power (dBFS)",
             title=f"Output spectrum at -3 dBFS, model at {corner}, {POINTS} points")
    axes.legend(loc="lower left")
    save(figure, folder / "spectrum_model.png")

    # SNDR against level
    records = model_records(lp, weights, noise, LEVELS_DBFS, frequency)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for bits, label in [(loop.NOMINAL, "nominal weights"), (calibrated, "calibrated weights")]:
        values = [loop.sndr_db(loop.output(row, bits), frequency) for row in records]
        axes.plot(LEVELS_DBFS, values, marker="o", markersize=2.5, label=label)
    axes.axhline(66, color="0.5", linestyle="--", label="66 dB at -3 dBFS (specification)")
    axes.set(xlabel="input level (dBFS)", ylabel="SNDR in 100 kHz (dB)",
             title=f"SNDR against input level, model at {corner}")
    axes.legend(loc="upper left")
    save(figure, folder / "sndr_level_model.png")


def search_curve(search, weights, corner, folder):
    """Lower weights against clocks while the search runs after the record,
    with the DAC's own weights on the MSB's scale dashed."""
    trials = np.array([trial for trial, _ in search["history"]] + [search["history"][-1][0]])
    words = np.array([word for _, word in search["history"]] + [search["history"][-1][1]], dtype=float)
    clocks = trials * calibration.CLOCKS_PER_TRIAL
    clocks[-1] = max(clocks[-1], clocks[-2] + calibration.CLOCKS_PER_TRIAL)
    true = weights * calibration.MSB_WEIGHT / weights[3]
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for bit in range(3):
        line, = axes.step(clocks, words[:, bit] / calibration.WORD_LSB - 2 ** bit, where="post",
                          label=f"bit {bit}")
        axes.axhline(true[bit] - 2 ** bit, color=line.get_color(), linestyle="--", linewidth=0.6)
    axes.set(xlabel=f"clocks after the record, which ends {search['recorded']} clocks after reset",
             ylabel="weight less nominal (LSB)",
             title=f"Weights during the search (dashed: DAC), model at {corner}, {search['name']}")
    axes.legend(loc="best")
    save(figure, folder / "weights_model.png")


def transistor_curves(codes, folder):
    levels = measure.code_to_level(codes)
    analysed = levels[-320:]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0))
    shown = np.arange(levels.size - 64, levels.size)
    top.step(shown, codes[shown], where="post", marker="o", markersize=2)
    top.set(xlabel="clock after reset release", ylabel="code", ylim=(-0.5, 15.5),
            title="Last 64 codes of the 400-clock transistor run at tt, -6 dBFS at 4 MHz")
    hz, power = spectrum_dbfs(analysed)
    bottom.plot(hz / 1e6, power, marker="o", markersize=2)
    bottom.set(xlabel="frequency (MHz)", ylabel="power (dBFS)", ylim=(-90, 0),
               title="Spectrum of the last 320 clocks, nominal weights")
    save(figure, folder / "transistor_tt.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m dorcal.plots MODEL_RUN MODULATOR_RUN FOLDER", file=sys.stderr)
        return 2
    model_run, modulator_run, folder = (Path(value) for value in argv[1:])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lp, weights, noise, search, corner = read_run(model_run / "loop.json")
        model_curves(lp, weights, noise, corner, search["weights"], folder)
        search_curve(search, weights, corner, folder)
        transistor_curves(read_codes(modulator_run / "codes.txt"), folder)
    except MeasureError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
