# ------------------------------------------------------------------------------
# model.py    loop model and calibration with block figures
# ------------------------------------------------------------------------------
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path
from time import monotonic

import numpy as np

from dorcal import calibration, dacweights, loop, measure, settling
from dorcal.measure import MeasureError

ROOT      = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
FULL_SCALE_V     = 0.40           # differential peak
OSR              = 80
MSB_ERROR        = 0.01
TONE_DBFS        = -3.0
PRE_CLOCKS       = 2 ** 14
RECORD_CLOCKS    = 2 ** 20 - 2 ** 16
SNDR_POINTS      = 2 ** 17
WARM_CLOCKS      = 4096
SEEDS            = (1, 2, 3)
JUDGE_HZ         = 4.0371e6       # off-centre tone for cases that cannot judge themselves
HALF_RATE_S      = 31.25e-9       # the settling bench runs its clock at half rate
SETTLE_TOLERANCE = 1e-3

# Taken from the plan until a block run gives them
PLAN = {
    "dac_pf":             0.6,    # a side
    "offset_sigma_mv":    8.0,
    "y_level_mv":         12.5,   # a side
    "switch_limit_v":     0.15,   # above VCM, a side
    "quantizer_levels":   16.0,
}
OFFSET_SEED = 7

# Plan's thermal budget in units of the input branch's 4kT/(Cs1 OSR)
PLAN_NOISE_UNITS = {"input": 1.0, "dac": 0.5, "resonator": 0.7, "integrator2": 2.0, "ota1": 2.0,
                    "ota2": None}
PLAN_NOISE_DBFS  = -77.5

# Calibration inputs: name, level (dBFS, None for no input), frequency and
# the frequency of the -3 dBFS tone that judges the weights
CASES = [
    ("tone 3.958",   TONE_DBFS, 3.958e6,  3.958e6),
    ("tone 3.985",   TONE_DBFS, 3.985e6,  3.985e6),
    ("tone 4.0015",  TONE_DBFS, 4.0015e6, 4.0015e6),
    ("tone 4.022",   TONE_DBFS, 4.022e6,  4.022e6),
    ("tone 4.046",   TONE_DBFS, 4.046e6,  4.046e6),
    ("carrier 4.0",  TONE_DBFS, 4.0e6,    JUDGE_HZ),
    ("no input",     None,      4.0e6,    JUDGE_HZ),
    ("-20 dBFS",     -20.0,     4.013e6,  4.013e6),
]


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def block_deck(bench, header, netlist):
    """A bench deck of the project with the corner's header and netlist, its
    relative includes made absolute."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = [line.replace("../spice/", f"{ROOT / 'spice'}/") for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(work, name, text):
    (work / f"{name}.sp").write_text(text)
    log = work / f"{name}.log"
    with open(log, "w") as stream:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work,
                             stdout=stream, stderr=subprocess.STDOUT)
    content = log.read_text(errors="replace")
    if run.returncode != 0 or re.search(r"aborted|Timestep too small|Error:", content):
        raise MeasureError(f"ngspice failed on {name}, see {log}")
    return content


OTA_CASES = {"ota1": ("1a", "1b"), "integrator2": ("2a", "2b"), "integrator3": ("3a", "3b")}


def ota_gains(log):
    """Loop-network DC gains of integrators 1 to 3, linear, each the lower of
    its integrating and holding case, read by case name."""
    found = re.findall(r"^ota_case\s+(\w+)\s*\n\s*dc_gain_db\s*=\s*(\S+)", log, re.M)
    gains = {}
    for case, value in found:
        if case in gains:
            raise MeasureError(f"OTA case {case} printed twice")
        try:
            gains[case] = float(value)
        except ValueError:
            raise MeasureError(f"OTA case {case} has gain {value}") from None
    wanted = [case for pair in OTA_CASES.values() for case in pair]
    missing = [case for case in wanted if case not in gains]
    if missing or not all(math.isfinite(gains[case]) for case in wanted):
        raise MeasureError(f"OTA gains of cases {' '.join(missing) or 'all'} missing or not finite")
    decibels = np.array([min(gains[first], gains[second]) for first, second in OTA_CASES.values()])
    return 10 ** (decibels / 20), decibels


# The model's settling deck puts the packet at the second PH1D after reset,
# not the fifth, which cuts both runs by 0.375 us of their 1.13 us.
SHORT_STEP   = 2
BENCH_CLOCK  = 125e-9             # the settling deck's own clock
SHORT_STOP_S = 0.225e-6           # after the input step, as in the deck


def short_settling_deck(header, netlist, step=SHORT_STEP):
    text = block_deck("settling.sp", header, netlist)
    tstep = 0.905e-6 - (settling.STEP - step) * BENCH_CLOCK
    for old, new in [(".param tstep=0.905u", f".param tstep={tstep * 1e6:.5g}u"),
                     ("tran 0.5n 1.13u", f"tran 0.5n {(tstep + SHORT_STOP_S) * 1e6:.5g}u")]:
        if old not in text:
            raise MeasureError(f"settling deck has no line {old}")
        text = text.replace(old, new)
    return text


def settling_errors(work, vddd, step=SHORT_STEP):
    """Settling times of integrators 1 and 2 and the residual each leaves at
    the end of its full-rate window."""
    times = settling.settling_times(work, vddd / 2, step)
    return [(settle, window - HALF_RATE_S, residual(settle, window - HALF_RATE_S))
            for settle, window in times]


def residual(settle, window):
    """Share left unsettled at the end of the window, taking the tail as one
    exponential that reaches 0.1 % at the measured settling time."""
    if not (settle > 0 and window > 0):
        raise MeasureError("settling time and window must be positive")
    return SETTLE_TOLERANCE ** (window / settle)


# ------------------------------------------------------------------------------
# Capacitors from the netlist
# ------------------------------------------------------------------------------
def cmim_farad(side_um):
    """cap_cmim of a square side: 1.5 fF/um2 and 40 aF/um of edge."""
    return 1.5e-15 * side_um ** 2 + 40e-18 * 4 * side_um


def spice_number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([munpf]?)", text.strip().lower())
    if not found:
        raise MeasureError(f"{text} is not a number")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[found.group(2)]
    return float(found.group(1)) * scale


def capacitors(netlist, cell):
    """Capacitance of each P-side cap_cmim of a cell, by instance name."""
    text = Path(netlist).read_text(errors="replace")
    found = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise MeasureError(f"cell {cell} not in {netlist}")
    result = {}
    for name, width, length in re.findall(
            r"^X(\w+?)p\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", found.group(0), re.M | re.I):
        width, length = spice_number(width), spice_number(length)
        if abs(width - length) > 1e-12:
            raise MeasureError(f"{cell}.{name} is not square")
        result[name.upper()] = cmim_farad(1e6 * width)
    return result


# ------------------------------------------------------------------------------
# Block figures into loop coefficients
# ------------------------------------------------------------------------------
@dataclass
class Blocks:
    weights:      np.ndarray      # levels, LSB first, full scale 15
    charge_ratio: float           # DAC full scale over the input branch's
    ota_gain:     np.ndarray      # linear, integrators 1 to 3
    settle:       list            # (time, window, residual), integrators 1 and 2
    int1:         dict
    int2:         dict
    int3:         dict
    temperature:  float
    vddd:         float = 1.2
    stages:       list = None     # OTA noise of integrators 1 to 3, ota_noise run
    rppd_ratio:   float = math.nan


def integrator(gain, sampled, feedback, unsettled=0.0):
    """Leak pole and settled share of a switched-capacitor integrator with
    finite OTA gain."""
    ratio = sampled / feedback
    loading = 1 + (1 + ratio) / gain
    return (1 + 1 / gain) / loading, (1 - unsettled) / loading


def level_volts(blocks):
    """Volts a side of one level at the input, x1, x2 and y."""
    charge = blocks.int1["CS"] * FULL_SCALE_V / 30
    x1 = charge / blocks.int1["CF"]
    x2 = charge / blocks.int2["CF"]
    return {"u": FULL_SCALE_V / 30, "x1": x1, "x2": x2, "y": PLAN["y_level_mv"] * 1e-3}


def int3_coefficients(blocks):
    """c1, c2, b3, d and feedforward from integrator 3's capacitors, with the
    plan's signs (the branches' phases and crossings set them)."""
    volts = level_volts(blocks)
    cf3 = blocks.int3["CF"]
    return {"c1":          -blocks.int3["CA"] / cf3 * volts["x1"] / volts["y"],
            "c2":          blocks.int3["CB"] / cf3 * volts["x2"] / volts["y"],
            "b3":          -blocks.int3["CC"] / cf3 * volts["u"] / volts["y"],
            "d":           blocks.int3["CD"] / cf3 * volts["x1"] / volts["y"],
            "feedforward": blocks.int3["CE"] / cf3 * volts["u"] / volts["y"]}


def dither_steps(blocks):
    """Dither step of each enable (DAMP0 to DAMP2) in levels at the quantizer.
    An enabled plate moves its own side by VDDD, so the differential charge
    is C VDDD."""
    volts = level_volts(blocks)
    return np.array([blocks.int3[name] * blocks.vddd / blocks.int3["CF"] / (2 * volts["y"])
                     for name in ("CT0", "CT1", "CT2")])


def build_loop(blocks, offsets):
    cs1, cg, cf1 = blocks.int1["CS"], blocks.int1["CG"], blocks.int1["CF"]
    cs2, cf2 = blocks.int2["CS"], blocks.int2["CF"]
    dac = PLAN["dac_pf"] * 1e-12
    pole1, gain1 = integrator(blocks.ota_gain[0], cs1 + cg + dac, cf1, blocks.settle[0][2])
    pole2, gain2 = integrator(blocks.ota_gain[1], cs2, cf2, blocks.settle[1][2])
    sampled3 = sum(value for name, value in blocks.int3.items() if name != "CF")
    pole3, gain3 = integrator(blocks.ota_gain[2], sampled3, blocks.int3["CF"])
    # the dac bench meters the input branch on a 28.28 um square
    a = blocks.charge_ratio * cmim_farad(28.28) / cs1
    return loop.Loop(a=a, b=1.0, g=cg / cf2, c=cs2 / cf1, **int3_coefficients(blocks),
                     pole=(pole1, pole2, pole3), gain=(gain1, gain2, gain3),
                     offsets=tuple(offsets))


def comparator_offsets():
    """Fixed-seed draw of the 15 offsets from the plan's sigma, in levels."""
    rng = np.random.default_rng(OFFSET_SEED)
    return rng.normal(0, PLAN["offset_sigma_mv"], 15) / (2 * PLAN["y_level_mv"])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
NOISE_BANDS = ("band", "low", "wide")
RPPD_TOLERANCE = 0.1              # rppd noise against 4kTR


def band_integral(path):
    """Input-referred and output noise power of a wrdata noise file, by the
    trapezoid rule, with the output over input density ratio at its middle."""
    frequency, vectors = measure.read_wrdata(path, ["input", "output"])
    if np.any(vectors["input"] <= 0) or np.any(vectors["output"] <= 0):
        raise MeasureError(f"{path}: noise densities must be positive")
    middle = len(frequency) // 2
    return (float(np.trapezoid(vectors["input"], frequency)), float(np.trapezoid(vectors["output"], frequency)),
            float(vectors["output"][middle] / vectors["input"][middle]))


def flicker_fit(path):
    """K and W of S(f) = K/f + W fitted to the input-referred density of the
    calibration band's file."""
    frequency, vectors = measure.read_wrdata(path, ["input", "output"])
    basis = np.stack([1 / frequency, np.ones_like(frequency)], axis=1)
    weights = 1 / vectors["input"]
    (k, w), *_ = np.linalg.lstsq(basis * weights[:, None], vectors["input"] * weights, rcond=None)
    return float(k), float(w)


def folded(path, flicker):
    """Output noise power of a wrdata noise file less its 1/f part, which stays
    at low frequency and is modelled on its own."""
    frequency, vectors = measure.read_wrdata(path, ["input", "output"])
    if np.any(vectors["input"] <= 0) or np.any(vectors["output"] <= 0):
        raise MeasureError(f"{path}: noise densities must be positive")
    share = np.clip(flicker / frequency / vectors["input"], 0, 1)
    return float(np.trapezoid(vectors["output"] * (1 - share), frequency))


def ota_noise(work, temperature):
    """Noise figures of the three stages from the ota_noise deck's files, in
    V2 differential. 'folded' is the output noise from 1 kHz to 1 GHz less
    its 1/f part, referred back through the band gain, which the sampled
    stage folds into one clock's variance."""
    log = (work / "ota_noise.log").read_text(errors="replace")
    figures = {}
    for name in ["rppd_noise_v2_hz", "rppd_ohm"]:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise MeasureError(f"ota_noise printed {name} {len(found)} times")
        figures[name] = float(found[0])
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * figures["rppd_ohm"]
    if not abs(figures["rppd_noise_v2_hz"] / thermal - 1) < RPPD_TOLERANCE:
        raise MeasureError(f"rppd noise {figures['rppd_noise_v2_hz']:.3g} V2/Hz against 4kTR {thermal:.3g}")
    stages = []
    for stage in (1, 2, 3):
        band, _, gain = band_integral(work / f"noise_band_{stage}.dat")
        low, _, _ = band_integral(work / f"noise_low_{stage}.dat")
        flicker, _ = flicker_fit(work / f"noise_low_{stage}.dat")
        stages.append({"band": band, "low": low, "folded": folded(work / f"noise_wide_{stage}.dat", flicker) / gain,
                       "flicker": flicker})
    return stages, figures["rppd_noise_v2_hz"] / thermal


def noise_budget(blocks, lp, stages=None):
    """In-band noise of each source referred to the input (dBFS), the unit of
    the plan's budget, the per-clock sigmas of the model at integrators 1 and
    2 (levels) and the 1/f coefficient at integrator 1 (levels2)."""
    kt4 = 4 * BOLTZMANN * (blocks.temperature + 273.15)
    cs1 = blocks.int1["CS"]
    level_charge = cs1 * FULL_SCALE_V / 15      # differential
    input_level = FULL_SCALE_V / 15            # volts differential
    x1_level = 2 * level_volts(blocks)["x1"]
    referral2 = abs(1j - lp.pole[0]) ** 2 / lp.b ** 2
    branches = {
        "input":       (cs1, 1.0),
        "dac":         (PLAN["dac_pf"] * 1e-12, 1.0),
        "resonator":   (blocks.int1["CG"], 1.0),
        # integrator 2 refers to the input through (z - 1)/b at z = j
        "integrator2": (blocks.int2["CS"], referral2),
    }
    full_scale_power = 15 ** 2 / 2
    budget = {}
    for name, (capacitance, referral) in branches.items():
        variance = kt4 * capacitance / level_charge ** 2
        budget[name] = 10 * np.log10(variance * referral / OSR / full_scale_power)
    var1 = kt4 * (cs1 + PLAN["dac_pf"] * 1e-12 + blocks.int1["CG"]) / level_charge ** 2
    var2 = kt4 * blocks.int2["CS"] / level_charge ** 2
    flicker = 0.0
    if stages is not None:
        ota1 = stages[0]["folded"] / input_level ** 2
        ota2 = stages[1]["folded"] / x1_level ** 2
        budget["ota1"] = 10 * np.log10(ota1 / OSR / full_scale_power)
        budget["ota2"] = 10 * np.log10(ota2 * referral2 / OSR / full_scale_power)
        var1 += ota1
        var2 += ota2
        flicker = stages[0]["flicker"] / input_level ** 2
    unit = 10 * np.log10(kt4 * cs1 / level_charge ** 2 / OSR / full_scale_power)
    return budget, unit, (math.sqrt(var1), math.sqrt(var2)), flicker


def power_sum_db(values):
    return 10 * np.log10(np.sum(10 ** (np.asarray(values) / 10)))


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------
def worst(values, lowest):
    """Index and value of the lowest (or highest) of the cases."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise MeasureError("no cases, or a case without a figure")
    index = int(np.argmin(values) if lowest else np.argmax(values))
    return index, float(values[index])


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def amplitude(dbfs):
    return 0.0 if dbfs is None else loop.FULL_SCALE * 10 ** (dbfs / 20)


def calibrate(lp, weights, noise, cases, seeds, levels):
    """The engine on every case: dither chosen on pre-records, the record,
    its own condition check, the search and the exact solution."""
    lanes = [(case, seed) for case in cases for seed in seeds]
    count = len(lanes)
    amplitudes = np.array([amplitude(case[1]) for case, _ in lanes])
    frequencies = np.array([case[2] for case, _ in lanes])
    seeds_lane = np.array([seed for _, seed in lanes])
    levels = np.asarray(levels, dtype=float)
    steps = len(calibration.DITHER_LEVELS)
    if levels.shape != (steps,):
        raise MeasureError(f"{levels.size} dither steps for {steps} enables")

    # pre-records, every dither step side by side
    pre = loop.Stimulus(amplitude=np.repeat(amplitudes, steps), frequency=np.repeat(frequencies, steps),
                        phase=0.3, dither=np.tile(levels, count),
                        weights=weights, seeds=np.repeat(seeds_lane, steps) * 100 + np.tile(np.arange(steps), count),
                        sigma=noise[:2], flicker=noise[2])
    codes, _ = loop.run(lp, pre, PRE_CLOCKS)
    conditions = np.array([calibration.condition(calibration.band_matrix(row)) for row in codes])
    choice = np.array([calibration.choose_dither(row) for row in conditions.reshape(count, steps)])
    clocks = PRE_CLOCKS * (choice + 1)

    # records, again with more dither while the record's own check fails
    matrices = [None] * count
    peaks = np.zeros((3, count))
    pending = np.arange(count)
    while pending.size:
        stimulus = loop.Stimulus(amplitude=amplitudes[pending], frequency=frequencies[pending], phase=0.3,
                                 dither=levels[choice[pending]],
                                 weights=weights, seeds=seeds_lane[pending] * 100 + 50 + choice[pending],
                                 sigma=noise[:2], flicker=noise[2])
        codes, record_peaks = loop.run(lp, stimulus, RECORD_CLOCKS)
        clocks[pending] += RECORD_CLOCKS
        again = []
        for row, lane in enumerate(pending):
            matrices[lane] = calibration.band_matrix(codes[row])
            peaks[:, lane] = record_peaks[:, row]
            if calibration.condition(matrices[lane]) >= calibration.CONDITION_LIMIT and choice[lane] < steps - 1:
                choice[lane] += 1
                again.append(lane)
        pending = np.array(again, dtype=int)

    results = []
    for lane in range(count):
        found = calibration.search(matrices[lane])
        recorded = int(clocks[lane])
        clocks[lane] += found.trials * calibration.CLOCKS_PER_TRIAL
        results.append({
            "recorded": recorded,
            "history": found.history,
            "weights": found.weights,
            "exact": calibration.exact(matrices[lane]),
            "condition": calibration.condition(matrices[lane]),
            "dither": levels[choice[lane]],
            "clocks": int(clocks[lane]),
            "peaks": peaks[:, lane],
        })
    return lanes, results


def judge(lp, weights, noise, lanes, results):
    """SNDR at -3 dBFS of each case's weights. The ideal-DAC figure reads the
    same record with the DAC's true weights, so that the loss holds no spread
    between records; a loop with an ideal DAC on the same input and noise is
    run beside it as a check."""
    count = len(lanes)
    frequencies = loop.coherent(np.array([case[3] for case, _ in lanes]), SNDR_POINTS)
    seeds_lane = np.array([1000 + seed for _, seed in lanes])
    stimulus = loop.Stimulus(amplitude=amplitude(TONE_DBFS), frequency=np.tile(frequencies, 2), phase=0.3,
                             dither=0.0, weights=np.vstack([np.tile(weights, (count, 1)),
                                                            np.tile(loop.NOMINAL, (count, 1))]),
                             seeds=np.tile(seeds_lane, 2), sigma=noise[:2], flicker=noise[2])
    codes, _ = loop.run(lp, stimulus, SNDR_POINTS + WARM_CLOCKS)
    codes = codes[:, WARM_CLOCKS:]
    real, ideal = codes[:count], codes[count:]
    true = weights * calibration.MSB_WEIGHT / weights[3]
    for lane, result in enumerate(results):
        def sndr(stream, bits):
            return float(loop.sndr_db(loop.output(stream, bits), frequencies[lane]))
        result["sndr"] = sndr(real[lane], result["weights"])
        result["sndr_exact"] = sndr(real[lane], result["exact"])
        result["sndr_raw"] = sndr(real[lane], loop.NOMINAL)
        result["sndr_ideal"] = sndr(real[lane], true)
        result["sndr_loop"] = sndr(ideal[lane], loop.NOMINAL)
        result["loss"] = result["sndr_ideal"] - result["sndr"]
        result["error"] = float(np.max(np.abs(result["weights"][:3] - true[:3])))
    return results


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def swing_limits(blocks):
    """Largest magnitude of x1, x2 and y in levels within the range the plan
    allows (switch nodes at most VCM + 0.15 V, quantizer 16 levels)."""
    volts = level_volts(blocks)
    return np.array([PLAN["switch_limit_v"] / volts["x1"], PLAN["switch_limit_v"] / volts["x2"],
                     PLAN["quantizer_levels"]])


def notch_hz(lp):
    """Frequency of the resonator's NTF zero."""
    return float(np.abs(np.angle(loop.ntf_zeros(lp)[0])) / (2 * np.pi) * loop.CLOCK_HZ)


def report(blocks, lp, budget, unit, noise, lanes, results, minutes):
    print("block parameters (model), corner " + os.environ.get("SIGNOFF_CORNER", "?"))
    print(f"  DAC weights, dac run          {' '.join(f'{value:.5f}' for value in blocks.weights)} levels")
    print(f"  DAC full scale over input     {blocks.charge_ratio:.5f}  (a = {lp.a:.5f})")
    print(f"  MSB error added               {100 * MSB_ERROR:.1f} %")
    print(f"  OTA DC gain, ota_loop run     {' '.join(f'{20 * np.log10(g):.1f}' for g in blocks.ota_gain)} dB")
    for index, (settle, window, share) in enumerate(blocks.settle):
        print(f"  integrator {index + 1} settling run       {1e9 * settle:.2f} ns in {1e9 * window:.2f} ns,"
              f" residual {100 * share:.4f} % (one-pole tail, estimate)")
    print(f"  poles                         {' '.join(f'{value:.6f}' for value in lp.pole)}")
    print(f"  settled gains                 {' '.join(f'{value:.6f}' for value in lp.gain)}")
    print(f"  g c as transferred            {lp.gc:.5f}  (capacitors from the netlist)")
    radius = np.abs(loop.ntf_zeros(lp)[0])
    print(f"  NTF zero                      {notch_hz(lp) / 1e6:.5f} MHz, radius {radius:.6f}")
    print(f"  comparator offsets            plan sigma {PLAN['offset_sigma_mv']} mV, seed {OFFSET_SEED}")
    print(f"  dither steps, int3_sc         {' '.join(f'{value:.3f}' for value in dither_steps(blocks))} levels"
          f" at VDDD {blocks.vddd:g} V, differenced sign")
    print(f"  d c1 c2 b3 feedforward        {lp.d:.4f} {lp.c1:.4f} {lp.c2:.4f} {lp.b3:.4f} {lp.feedforward:.4f}"
          "  (int3_sc capacitors)")

    print(f"noise in the signal band at {blocks.temperature:g} C, referred to the input"
          " (dBFS, units of 4kT/(Cs1 OSR) in parentheses)")
    print("  kT/C of each branch is computed from its capacitor, an estimate")
    print("  OTA noise is the ota_noise run's output noise from 1 kHz to 1 GHz, folded into one clock"
          " and referred through the band gain, an estimate (the transient is silent)")
    for name, value in budget.items():
        plan = PLAN_NOISE_UNITS.get(name)
        print(f"  {name:<12} {value:7.1f}  ({10 ** ((value - unit) / 10):5.2f}, plan"
              f" {plan if plan is not None else 'none'})")
    print(f"  {'total':<12} {power_sum_db(list(budget.values())):7.1f}  (plan {PLAN_NOISE_DBFS}, at 125 C)")
    if blocks.stages is not None:
        input_level = FULL_SCALE_V / 15
        print("  OTA input-referred, ota_noise run: signal band, continuous (dBFS); calibration band"
              " 0.1 to 10 kHz (uV rms); 1/f K (V2)")
        for index, stage in enumerate(blocks.stages):
            print(f"    stage {index + 1}  {10 * np.log10(stage['band'] / (FULL_SCALE_V ** 2 / 2)):7.1f}"
                  f"  {1e6 * math.sqrt(stage['low']):8.2f}  {stage['flicker']:.3g}")
        print(f"  rppd noise against 4kTR        {blocks.rppd_ratio:.4f}")
        print("  stage 3 enters at the quantizer and is shaped like quantization noise, so it is left out")
    print(f"  model sources: integrator 1 {noise[0]:.5f} and integrator 2 {noise[1]:.5f} levels a clock,"
          f" 1/f at integrator 1 K = {noise[2]:.3g} levels2 (stage 1 fit)")

    limits = swing_limits(blocks)
    print(f"swing during calibration against the range (levels: x1 {limits[0]:.2f}, x2 {limits[1]:.2f}, y {limits[2]:.1f})")
    print("  case          seed  dither  cond    x1     x2     y      clocks   sndr   ideal  loss   exact  raw    loop   distance  error")
    for (case, seed), result in zip(lanes, results):
        distance = np.max(np.abs(result["weights"][:3] - result["exact"][:3]))
        flags = "".join(mark for mark, over in zip("123", result["peaks"] > limits) if over)
        print(f"  {case[0]:<13} {seed:>4}  {result['dither']:6.2f}  {result['condition']:6.2f}"
              f"  {result['peaks'][0]:5.2f}  {result['peaks'][1]:5.2f}  {result['peaks'][2]:5.2f}"
              f"  {result['clocks']:>7}  {result['sndr']:5.2f}  {result['sndr_ideal']:5.2f}"
              f"  {result['loss']:5.2f}  {result['sndr_exact']:5.2f}  {result['sndr_raw']:5.2f}"
              f"  {result['sndr_loop']:5.2f}  {distance:.5f}   {result['error']:.5f}" + (f"  over range ({flags})" if flags else ""))

    sndr_case, sndr = worst([result["sndr"] for result in results], lowest=True)
    loss_case, loss = worst([result["loss"] for result in results], lowest=False)
    _, clocks = worst([result["clocks"] for result in results], lowest=False)
    _, ideal = worst([result["sndr_ideal"] for result in results], lowest=True)
    _, raw = worst([result["sndr_raw"] for result in results], lowest=True)
    _, ideal_loop = worst([result["sndr_loop"] for result in results], lowest=True)
    _, error = worst([result["error"] for result in results], lowest=False)
    _, distance = worst([np.max(np.abs(result["weights"][:3] - result["exact"][:3])) for result in results],
                        lowest=False)
    _, condition = worst([result["condition"] for result in results], lowest=False)
    peaks = np.max([result["peaks"] for result in results], axis=0)
    over = sum(bool(np.any(result["peaks"] > limits)) for result in results)
    print(f"worst SNDR in case {lanes[sndr_case][0][0]} seed {lanes[sndr_case][1]},"
          f" worst loss in case {lanes[loss_case][0][0]} seed {lanes[loss_case][1]}")
    print("note: kT/C and OTA noise are estimates from capacitor sizes and .noise runs")
    print(f"sndr_db = {sndr:.4f}")
    print(f"sndr_loss_db = {loss:.4f}")
    print(f"converge_clocks = {int(clocks):d}")
    print(f"ideal_sndr_db = {ideal:.4f}")
    print(f"uncalibrated_sndr_db = {raw:.4f}")
    print(f"ideal_loop_sndr_db = {ideal_loop:.4f}")
    print(f"weight_error_lsb = {error:.6f}")
    print(f"search_distance_lsb = {distance:.6f}")
    print(f"condition_max = {condition:.4f}")
    print(f"dither_x1_peak = {peaks[0]:.4f}")
    print(f"dither_x2_peak = {peaks[1]:.4f}")
    print(f"dither_y_peak = {peaks[2]:.4f}")
    print(f"dither_cases_over_range = {over:d}")
    print(f"thermal_noise_dbfs = {power_sum_db(list(budget.values())):.4f}")
    print(f"gc = {lp.gc:.6f}")
    print(f"notch_offset_khz = {(notch_hz(lp) - loop.CENTRE_HZ) / 1e3:.4f}")
    for name, value in minutes.items():
        print(f"{name}_minutes = {value:.3g}")


def save_run(path, lp, weights, noise, lanes, results):
    """Loop, DAC weights, noise and each case's search, for the datasheet's
    curves."""
    cases = [{"case": case[0], "seed": seed, "recorded": result["recorded"],
              "weights": result["weights"].tolist(), "sndr_db": result["sndr"],
              "history": [[trial, words.tolist()] for trial, words in result["history"]]}
             for (case, seed), result in zip(lanes, results)]
    data = {"corner": os.environ.get("SIGNOFF_CORNER", "?"), "loop": asdict(lp),
            "weights": np.asarray(weights).tolist(), "sigma": list(noise[:2]),
            "flicker": noise[2], "cases": cases}
    Path(path).write_text(json.dumps(data, indent=1))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def block_runs(work, header, netlist, vddd, temperature):
    minutes = {}
    began = monotonic()
    simulate(work, "dac", block_deck("dac.sp", header, netlist))
    positive, negative, input_step, _ = dacweights.read_steps(work / "dac_steps.txt")
    charges = dacweights.bit_weights(positive, negative)
    weights = 15 * charges / charges.sum()
    full_scale = ((positive[5] - positive[0]) - (negative[5] - negative[0])) / 4
    charge_ratio = abs(full_scale / input_step)
    minutes["dac_run"] = (monotonic() - began) / 60

    began = monotonic()
    gains, _ = ota_gains(simulate(work, "ota_loop", block_deck("ota_loop.sp", header, netlist)))
    minutes["ota_run"] = (monotonic() - began) / 60

    began = monotonic()
    simulate(work, "ota_noise", block_deck("ota_noise.sp", header, netlist))
    stages, rppd_ratio = ota_noise(work, temperature)
    minutes["noise_run"] = (monotonic() - began) / 60

    began = monotonic()
    simulate(work, "settling", short_settling_deck(header, netlist))
    settle = settling_errors(work, vddd)
    minutes["settling_run"] = (monotonic() - began) / 60

    blocks = Blocks(weights=weights, charge_ratio=charge_ratio, ota_gain=gains, settle=settle,
                    int1=capacitors(netlist, "int1_sc"), int2=capacitors(netlist, "int2_sc"),
                    int3=capacitors(netlist, "int3_sc"), temperature=temperature, vddd=vddd,
                    stages=stages, rppd_ratio=rppd_ratio)
    for cell, names in [("int1", ["CS", "CG", "CF"]), ("int2", ["CS", "CF"]),
                        ("int3", ["CA", "CB", "CC", "CD", "CE", "CT0", "CT1", "CT2", "CF"])]:
        missing = [name for name in names if name not in getattr(blocks, cell)]
        if missing:
            raise MeasureError(f"{cell}_sc has no {' '.join(missing)}")
    return blocks, minutes


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vddd = float(os.environ["SIGNOFF_VDDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model bench needs the signoff environment: {error}", file=sys.stderr)
        return 1
    try:
        blocks, minutes = block_runs(work, header, netlist, vddd, temperature)
        lp = build_loop(blocks, comparator_offsets())
        budget, unit, sigma, flicker = noise_budget(blocks, lp, blocks.stages)
        noise = (*sigma, flicker)
        weights = blocks.weights * np.array([1, 1, 1, 1 + MSB_ERROR])

        began = monotonic()
        lanes, results = calibrate(lp, weights, noise, CASES, SEEDS, dither_steps(blocks))
        results = judge(lp, weights, noise, lanes, results)
        minutes["model"] = (monotonic() - began) / 60
        report(blocks, lp, budget, unit, noise, lanes, results, minutes)
        save_run(work / "loop.json", lp, weights, noise, lanes, results)
    except MeasureError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
