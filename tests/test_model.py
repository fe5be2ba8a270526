# ------------------------------------------------------------------------------
# test_model.py    block figures, noise budget and worst cases of the model
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dorcal import model
from dorcal.measure import MeasureError

NETLIST = """* cells
.subckt int1_sc VSS VCMI
XCSp ibp iap cap_cmim w=28.24e-6 l=28.24e-6 m=1
XCGp gbp gap cap_cmim w=23.04u l=23.04u m=1
XCFp SUMN OUTP cap_cmim w=25.77e-6 l=25.77e-6 m=1
XCSn ibn ian cap_cmim w=28.24e-6 l=28.24e-6 m=1
.ends
.subckt int2_sc VSS VCMI
XCSp sbp sap cap_cmim w=25.77e-6 l=25.77e-6 m=1
XCFp SUMN OUTP cap_cmim w=16.28e-6 l=16.28e-6 m=1
.ends
"""


def ideal_blocks(temperature=125.0, gain=1e12):
    return model.Blocks(weights=np.array([1.0, 2.0, 4.0, 8.0]), charge_ratio=1.0,
                        ota_gain=np.full(3, gain), settle=[(10e-9, 1.0, 0.0), (10e-9, 1.0, 0.0)],
                        int1={"CS": 1.2e-12, "CG": 0.8e-12, "CF": 1.0e-12},
                        int2={"CS": 1.0e-12, "CF": 0.4e-12},
                        int3={"CA": 0.390625e-12, "CB": 0.15625e-12, "CC": 0.234375e-12,
                              "CD": 0.78125e-12, "CE": 0.9375e-12, "CT0": 0.025e-12 / 1.2,
                              "CT1": 0.05e-12 / 1.2, "CT2": 0.1e-12 / 1.2, "CF": 1.0e-12},
                        temperature=temperature)


def test_worst_picks_lowest_and_highest_in_either_order():
    assert model.worst([66.0, 70.0], lowest=True) == (0, 66.0)
    assert model.worst([70.0, 66.0], lowest=True) == (1, 66.0)
    assert model.worst([0.4, 1.6], lowest=False) == (1, 1.6)
    assert model.worst([1.6, 0.4], lowest=False) == (0, 1.6)


def test_worst_fails_without_figures():
    with pytest.raises(MeasureError):
        model.worst([], lowest=True)
    with pytest.raises(MeasureError):
        model.worst([66.0, np.nan], lowest=True)


def ota_log(pairs):
    return "\n".join(f"ota_case {case}\ndc_gain_db = {value}" for case, value in pairs)


def test_ota_gains_from_the_log():
    pairs = [("1a", 80), ("1b", 78), ("2a", 75), ("2b", 77), ("3a", 90), ("3b", 70)]
    gains, decibels = model.ota_gains(ota_log(pairs))
    assert decibels == pytest.approx([78, 75, 70])
    assert gains[0] == pytest.approx(10 ** (78 / 20))
    shuffled, _ = model.ota_gains(ota_log(pairs[::-1]))
    assert shuffled == pytest.approx(gains)


def test_ota_gains_are_read_by_case_name():
    _, decibels = model.ota_gains(ota_log([("3a", 90), ("3b", 70), ("1a", 80), ("1b", 78),
                                           ("2b", 77), ("2a", 60)]))
    assert decibels == pytest.approx([78, 60, 70])


def test_ota_gains_fail_on_a_short_or_garbled_log():
    pairs = [("1a", 80), ("1b", 78), ("2a", 75), ("2b", 77), ("3a", 90), ("3b", 70)]
    with pytest.raises(MeasureError):
        model.ota_gains(ota_log(pairs[:5]))
    with pytest.raises(MeasureError):
        model.ota_gains(ota_log(pairs[:5] + [("3b", "nan")]))
    with pytest.raises(MeasureError):
        model.ota_gains(ota_log(pairs + [("1a", 80)]))
    with pytest.raises(MeasureError):
        model.ota_gains("\n".join(f"dc_gain_db = {value}" for _, value in pairs))


def test_residual_of_a_one_pole_tail():
    assert model.residual(10e-9, 20e-9) == pytest.approx(1e-6)
    assert model.residual(20e-9, 10e-9) == pytest.approx(10 ** -1.5)
    with pytest.raises(MeasureError):
        model.residual(-1e-9, 20e-9)


def test_finite_gain_integrator():
    pole, gain = model.integrator(1e3, 2.6e-12, 1e-12)
    assert 1 - pole == pytest.approx(2.6e-3, rel=0.01)
    assert 1 - gain == pytest.approx(3.6e-3, rel=0.01)
    pole, gain = model.integrator(1e3, 2.6e-12, 1e-12, unsettled=0.01)
    assert gain == pytest.approx(0.99 / (1 + 3.6e-3))


def test_capacitors_from_a_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    first = model.capacitors(path, "int1_sc")
    assert first["CS"] == pytest.approx(1.2e-12, rel=0.01)
    assert first["CG"] == pytest.approx(0.8e-12, rel=0.01)
    assert first["CF"] == pytest.approx(1.0e-12, rel=0.01)
    assert model.capacitors(path, "int2_sc")["CF"] == pytest.approx(0.4e-12, rel=0.01)
    with pytest.raises(MeasureError):
        model.capacitors(path, "int3_sc")


def test_ideal_blocks_give_the_plan_coefficients():
    lp = model.build_loop(ideal_blocks(), np.zeros(15))
    assert lp.gc == pytest.approx(2.0, rel=1e-9)
    assert lp.a == pytest.approx(model.cmim_farad(28.28) / 1.2e-12, rel=1e-9)
    assert lp.pole == pytest.approx((1, 1, 1))
    assert (lp.c1, lp.c2, lp.b3, lp.d, lp.feedforward) == pytest.approx((-0.5, 0.5, -0.25, 1.0, 1.0))


def test_int3_coefficients_follow_their_capacitors():
    blocks = ideal_blocks()
    blocks.int3 = dict(blocks.int3, CA=2 * blocks.int3["CA"], CF=blocks.int3["CF"])
    coefficients = model.int3_coefficients(blocks)
    assert coefficients["c1"] == pytest.approx(-1.0)
    assert coefficients["c2"] == pytest.approx(0.5)


def test_noise_budget_against_the_plan_at_125_c():
    blocks = ideal_blocks()
    budget, unit, _, _ = model.noise_budget(blocks, model.build_loop(blocks, np.zeros(15)))
    assert unit == pytest.approx(-85.4, abs=0.1)
    assert budget["input"] == pytest.approx(-85.4, abs=0.1)
    assert budget["dac"] - unit == pytest.approx(10 * np.log10(0.5), abs=0.01)
    assert budget["integrator2"] - unit == pytest.approx(10 * np.log10(2 / 1.2), abs=0.01)


def test_noise_follows_temperature():
    cold, _, _, _ = model.noise_budget(ideal_blocks(-40.0), model.build_loop(ideal_blocks(), np.zeros(15)))
    hot, _, _, _ = model.noise_budget(ideal_blocks(125.0), model.build_loop(ideal_blocks(), np.zeros(15)))
    assert hot["input"] - cold["input"] == pytest.approx(10 * np.log10(398.15 / 233.15), abs=1e-6)


def test_bench_fails_without_its_environment(monkeypatch):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDD", "SIGNOFF_TEMP"]:
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1


def test_short_settling_deck_moves_the_step_and_the_stop():
    text = model.short_settling_deck("header.lib", "cells.spice")
    assert ".param tstep=0.53u" in text
    assert text.count("tran 0.5n 0.755u") == 2
    assert "1.13u" not in text


def test_short_settling_deck_fails_on_an_unknown_deck(monkeypatch):
    monkeypatch.setattr(model, "block_deck", lambda *args: "* deck\n.param tstep=1u\n")
    with pytest.raises(MeasureError):
        model.short_settling_deck("header.lib", "cells.spice")


def test_dither_steps_from_the_plates():
    blocks = ideal_blocks()
    assert model.dither_steps(blocks) == pytest.approx([1.0, 2.0, 4.0])
    blocks.vddd = 1.08
    assert model.dither_steps(blocks) == pytest.approx([0.9, 1.8, 3.6])
    blocks.int3 = {name: value for name, value in blocks.int3.items() if name != "CT2"}
    with pytest.raises(KeyError):
        model.dither_steps(blocks)


def write_noise(path, frequency, input_density, output_density):
    rows = np.column_stack([frequency, input_density, frequency, output_density])
    np.savetxt(path, rows)


def noise_files(directory, rppd_ohm=7572.0, rppd_density=None, temperature=27.0):
    if rppd_density is None:
        rppd_density = 4 * model.BOLTZMANN * (temperature + 273.15) * rppd_ohm
    for stage in (1, 2, 3):
        band = np.linspace(3.95e6, 4.05e6, 21)
        write_noise(directory / f"noise_band_{stage}.dat", band, np.full(21, 1e-16), np.full(21, 4e-16))
        low = np.logspace(2, 4, 21)
        write_noise(directory / f"noise_low_{stage}.dat", low, 1e-12 / low + 1e-16, 4e-12 / low + 4e-16)
        wide = np.logspace(3, 9, 61)
        write_noise(directory / f"noise_wide_{stage}.dat", wide, 1e-12 / wide + 1e-16, 4e-12 / wide + 4e-16)
    (directory / "ota_noise.log").write_text(f"rppd_noise_v2_hz = {rppd_density}\nrppd_ohm = {rppd_ohm}\n")


def test_ota_noise_integrates_the_densities(tmp_path):
    noise_files(tmp_path)
    stages, ratio = model.ota_noise(tmp_path, 27.0)
    assert ratio == pytest.approx(1.0)
    assert stages[0]["band"] == pytest.approx(1e-11, rel=1e-6)
    assert stages[0]["flicker"] == pytest.approx(1e-12, rel=1e-3)
    assert model.flicker_fit(tmp_path / "noise_low_1.dat")[1] == pytest.approx(1e-16, rel=1e-2)
    # 4e-16 V2/Hz to 1 GHz on the output, a band gain of 4 in power
    assert stages[0]["folded"] == pytest.approx(1e-16 * 1e9, rel=1e-3)


def test_ota_noise_fails_on_a_silent_resistor_or_a_missing_file(tmp_path):
    noise_files(tmp_path, rppd_density=1e-20)
    with pytest.raises(MeasureError):
        model.ota_noise(tmp_path, 27.0)
    noise_files(tmp_path)
    (tmp_path / "noise_wide_2.dat").unlink()
    with pytest.raises(MeasureError):
        model.ota_noise(tmp_path, 27.0)
    noise_files(tmp_path)
    (tmp_path / "noise_band_1.dat").write_text("3.95e6 -nan 3.95e6 1e-16\n4e6 1e-16 4e6 1e-16\n")
    with pytest.raises(MeasureError):
        model.ota_noise(tmp_path, 27.0)


def test_ota_noise_enters_the_budget_and_the_sigmas():
    blocks = ideal_blocks(temperature=27.0)
    lp = model.build_loop(blocks, np.zeros(15))
    stages = [{"band": 1e-11, "low": 1e-10, "folded": 1e-8, "flicker": 1e-12}] * 3
    quiet, _, sigma_quiet, flicker_quiet = model.noise_budget(blocks, lp)
    budget, _, sigma, flicker = model.noise_budget(blocks, lp, stages)
    level = 0.4 / 15
    assert flicker_quiet == 0.0
    assert flicker == pytest.approx(1e-12 / level ** 2)
    assert sigma[0] ** 2 - sigma_quiet[0] ** 2 == pytest.approx(1e-8 / level ** 2)
    assert budget["ota1"] == pytest.approx(10 * np.log10(1e-8 / level ** 2 / 80 / 112.5))
    assert quiet["input"] == pytest.approx(budget["input"])
