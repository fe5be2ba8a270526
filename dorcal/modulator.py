# ------------------------------------------------------------------------------
# modulator.py    whole-modulator transient and its figures
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from time import monotonic
from pathlib import Path

import numpy as np

from dorcal import loop, measure, model

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["dac.sp", "integrator1.sp", "integrator2.sp", "integrator3.sp", "quantizer.sp", "dorcal.sp"]

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
CLOCK_HZ     = 16e6
TONE_HZ      = 4e6
TONE_DBFS    = -6.0
FULL_SCALE_V = 0.40          # differential peak
RAMP_S       = 100e-9        # supplies and references
RESET_CLOCKS = 34
COUNTED      = 400
ANALYSED     = 320
SOURCE_OHM   = 50.0
REFERENCE_OHM = 10.0
MODEL_SEED   = 5

REFERENCES = {"vrefp": 0.90, "vrefn": 0.10, "vcm": 0.30, "vcmi": 0.25, "vqp": 0.50, "vqn": 0.10}
SUPPLIES = ["vdd", "vddd"]
PROBES = ["xdut.b0", "xdut.b1", "xdut.b2", "xdut.b3", "xdut.ph1d"]


def deck(header, netlist, clocks, tone_dbfs=TONE_DBFS):
    period = 1 / CLOCK_HZ
    release = RAMP_S + 200e-9 + RESET_CLOCKS * period + 0.25 * period
    stop = RAMP_S + 200e-9 + (RESET_CLOCKS + clocks + 2) * period
    amplitude = 0.5 * FULL_SCALE_V * 10 ** (tone_dbfs / 20)
    lines = [
        "* Dorcal modulator, whole loop on transistors",
        f".include {header}",
        f".include {netlist}",
        *[f".include {ROOT / 'spice' / name}" for name in LEVELS],
        "",
        "* device under test",
        "xdut vdd 0 vddd 0 inp inn vrefp vrefn vcm vcmi vqp vqn clk rstn",
        "+ dsign damp0 damp1 damp2 d0 d1 d2 d3 dorcal",
        "",
        "* supplies, with the chip's decoupling",
    ]
    for name in SUPPLIES:
        lines += [f"v{name} {name}_s 0 pwl(0 0 {RAMP_S} {{{name}}})",
                  f"r{name} {name}_s {name} 0.5",
                  f"c{name} {name} 0 200p"]
    lines.append("\n* references through their buffers' output impedance")
    for name, volts in REFERENCES.items():
        lines += [f"v{name} {name}_s 0 pwl(0 0 {RAMP_S} {volts})",
                  f"r{name} {name}_s {name} {REFERENCE_OHM}",
                  f"c{name} {name} 0 1n"]
    lines += [
        "",
        "* differential tone around VCMI",
        f"vinp inp_s 0 sin(0.25 {amplitude} {TONE_HZ} 0 0 30)",
        f"vinn inn_s 0 sin(0.25 {-amplitude} {TONE_HZ} 0 0 30)",
        f"rinp inp_s inp {SOURCE_OHM}",
        f"rinn inn_s inn {SOURCE_OHM}",
        "",
        "* clock, reset and dither controls",
        f"vclk clk_s 0 pulse(0 {{vddd}} {period / 2} 0.3n 0.3n {period / 2 - 0.3e-9} {period})",
        f"rclk clk_s clk {SOURCE_OHM}",
        f"vrstn rstn_s 0 pwl(0 0 {release} 0 {release + 0.3e-9} {{vddd}})",
        f"rrstn rstn_s rstn {SOURCE_OHM}",
        *[f"v{name} {name} 0 0" for name in ["dsign", "damp0", "damp1", "damp2"]],
        *[f"cl{bit} d{bit} 0 20f" for bit in range(4)],
        "",
        "* Trapezoidal integration at the default relative tolerance takes about",
        "* a third fewer iterations than gear on the flash. The largest step is",
        "* 1 ns: with 5 ns a step landing on a CLK edge stopped the run at ff_cold,",
        "* and the bias start-up at ss_cold.",
        ".option reltol=1e-3 method=trap klu",
        "",
        ".control",
        "set num_threads=1",
        "save v(clk) v(d0) v(d1) v(d2) v(d3) "
        + " ".join(f"i(v{name})" for name in SUPPLIES + list(REFERENCES))
        + " v(vdd) v(vddd) " + " ".join(f"v({name})" for name in REFERENCES)
        + " " + " ".join(f"v({name})" for name in PROBES),
        f"tran 1n {stop} 0 1n",
        "wrdata modulator.dat v(clk) v(d0) v(d1) v(d2) v(d3) "
        + " ".join(f"v({name}) i(v{name})" for name in SUPPLIES + list(REFERENCES))
        + " " + " ".join(f"v({name})" for name in PROBES),
        "rusage trantime traniter tranpoints accept rejected",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", release


def figures(data, release, vddd, clocks=COUNTED):
    names = ["clk", "d0", "d1", "d2", "d3"]
    for name in SUPPLIES + list(REFERENCES):
        names += [f"v_{name}", f"i_{name}"]
    names += PROBES
    time, vectors = measure.read_wrdata(data, names)
    edges = measure.crossings(time, vectors["clk"], vddd / 2, rising=True)
    edges = edges[edges > release]
    if edges.size < clocks + 1:
        raise measure.MeasureError(f"{edges.size} clock edges after reset, {clocks + 1} needed")
    # code of clock k is read on the rising edge that starts clock k + 1
    instants = edges[1:clocks + 1]
    code = measure.sample_code(time, [vectors[f"d{bit}"] for bit in range(4)], instants, vddd / 2)
    levels = measure.code_to_level(code)
    result = {
        "tone_error_db": measure.tone_error_db(levels, TONE_DBFS, TONE_HZ / CLOCK_HZ, clocks - ANALYSED),
        "end_code_clocks": measure.end_code_clocks(code),
    }
    falls = measure.crossings(time, vectors["clk"], vddd / 2, rising=False)
    falls = falls[(falls > edges[0]) & (falls < edges[clocks])]
    delays = measure.latest_transition(time, [vectors[f"d{bit}"] for bit in range(4)],
                                       falls, falls + 0.5 / CLOCK_HZ, vddd / 2)
    result["code_delay_ns"] = 1e9 * delays.max()

    # DAC bits against the PH1D that uses them
    strobes = measure.crossings(time, vectors["xdut.ph1d"], vddd / 2, rising=True)
    ends = measure.crossings(time, vectors["xdut.ph1d"], vddd / 2, rising=False)
    strobes = np.array([strobes[strobes > fall][0] for fall in falls])
    ends = np.array([ends[ends > strobe][0] for strobe in strobes])
    margin = measure.decision_margin(time, [vectors[f"xdut.b{bit}"] for bit in range(4)],
                                     falls, strobes, ends, vddd / 2)
    result["dac_margin_ns"] = 1e9 * margin.min()
    supplies = [(vectors[f"v_{name}"], vectors[f"i_{name}"]) for name in SUPPLIES + list(REFERENCES)]
    start = edges[clocks - ANALYSED]
    result["power_mw"] = 1e3 * measure.average_power(time, supplies, start, edges[clocks])
    return result, code


def model_tone_error_db(work, header, netlist, vddd, temperature, phase, clocks):
    """Recovered tone of the loop model over the same clocks, on parameters
    from its own block runs at this corner."""
    folder = work / "model"
    folder.mkdir(exist_ok=True)
    blocks, _ = model.block_runs(folder, header, netlist, vddd, temperature)
    lp = model.build_loop(blocks, model.comparator_offsets())
    _, _, sigma, flicker = model.noise_budget(blocks, lp, blocks.stages)
    stimulus = loop.Stimulus(amplitude=model.amplitude(TONE_DBFS), frequency=TONE_HZ, phase=phase,
                             dither=0.0, weights=blocks.weights, seeds=[MODEL_SEED], sigma=sigma,
                             flicker=flicker)
    codes, _ = loop.run(lp, stimulus, clocks)
    levels = measure.code_to_level(codes[0])
    return measure.tone_error_db(levels, TONE_DBFS, TONE_HZ / CLOCK_HZ, clocks - ANALYSED)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    clocks = int(os.environ.get("DORCAL_CLOCKS", COUNTED))
    text, release = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], clocks)
    (work / "modulator.sp").write_text(text)
    began = monotonic()
    run = subprocess.run(["ngspice", "-b", "modulator.sp"], cwd=work,
                         stdout=open(work / "modulator.log", "w"), stderr=subprocess.STDOUT)
    minutes = (monotonic() - began) / 60
    log = (work / "modulator.log").read_text(errors="replace")
    if run.returncode != 0 or "aborted" in log or "Timestep too small" in log:
        print(f"ngspice failed, see {work / 'modulator.log'}", file=sys.stderr)
        return 1
    print(f"sim_minutes = {minutes:.3g}")
    if clocks < COUNTED:
        return 0
    vddd = float(os.environ["SIGNOFF_VDDD"])
    result, code = figures(work / "modulator.dat", release, vddd, clocks)
    np.savetxt(work / "codes.txt", code, fmt="%d")

    # The model's tone starts near the phase the input has one clock after release.
    phase = 2 * np.pi * TONE_HZ * (release + 0.75 / CLOCK_HZ) % (2 * np.pi)
    try:
        model_db = model_tone_error_db(work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                       vddd, float(os.environ["SIGNOFF_TEMP"]), phase, clocks)
    except measure.MeasureError as error:
        print(f"model run failed: {error}", file=sys.stderr)
        return 1
    result["model_gap_db"] = model_db - result["tone_error_db"]
    print("codes " + " ".join(str(value) for value in code))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
