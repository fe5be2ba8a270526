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
                        int3={"CA": 0.4e-12, "CF": 1.0e-12}, temperature=temperature)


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


def test_ota_gains_from_the_log():
    log = "\n".join(f"dc_gain_db = {value}" for value in [80, 78, 75, 77, 90, 70])
    gains, decibels = model.ota_gains(log)
    assert decibels == pytest.approx([78, 75, 70])
    assert gains[0] == pytest.approx(10 ** (78 / 20))


def test_ota_gains_fail_on_a_short_or_garbled_log():
    with pytest.raises(MeasureError):
        model.ota_gains("dc_gain_db = 80\n" * 5)
    with pytest.raises(MeasureError):
        model.ota_gains("dc_gain_db = 80\n" * 5 + "dc_gain_db = nan\n")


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


def test_noise_budget_against_the_plan_at_125_c():
    blocks = ideal_blocks()
    budget, unit, _ = model.noise_budget(blocks, model.build_loop(blocks, np.zeros(15)))
    assert unit == pytest.approx(-85.4, abs=0.1)
    assert budget["input"] == pytest.approx(-85.4, abs=0.1)
    assert budget["dac"] - unit == pytest.approx(10 * np.log10(0.5), abs=0.01)
    assert budget["integrator2"] - unit == pytest.approx(10 * np.log10(2 / 1.2), abs=0.01)


def test_noise_follows_temperature():
    cold, _, _ = model.noise_budget(ideal_blocks(-40.0), model.build_loop(ideal_blocks(), np.zeros(15)))
    hot, _, _ = model.noise_budget(ideal_blocks(125.0), model.build_loop(ideal_blocks(), np.zeros(15)))
    assert hot["input"] - cold["input"] == pytest.approx(10 * np.log10(398.15 / 233.15), abs=1e-6)


def test_bench_fails_without_its_environment(monkeypatch):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDD", "SIGNOFF_TEMP"]:
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
