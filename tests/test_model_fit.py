"""Known-answer and bad-input tests of the lna_stage model fit in tools/lna_model.py."""

import math

import numpy as np
import pytest

import lna_model
from lna_model import FitError


def gate_sweep(i0, gm, gm2, gm3, higher=0.0):
    v = np.linspace(-0.1, 0.1, 201)
    return v, i0 + gm * v + gm2 * v ** 2 + gm3 * v ** 3 + higher * v ** 4


# transconductance

@pytest.mark.parametrize("gm3", [0.02, -0.07])
def test_polynomial_coefficients_come_back(gm3):
    v, current = gate_sweep(4.4e-3, 37.5e-3, 0.102, gm3, higher=0.3)
    fit = lna_model.fit_transconductance(v, current)
    assert fit["i0"] == pytest.approx(4.4e-3, rel=1e-6)
    assert fit["gm"] == pytest.approx(37.5e-3, rel=1e-4)
    assert fit["gm2"] == pytest.approx(0.102, rel=1e-3)
    assert fit["gm3"] == pytest.approx(gm3, rel=1e-2)


def test_swapped_signs_are_told_apart():
    v, current = gate_sweep(4.4e-3, 37.5e-3, -0.102, -0.02)
    fit = lna_model.fit_transconductance(v, current)
    assert fit["gm2"] < 0 and fit["gm3"] < 0
    assert fit["gm3"] == pytest.approx(-0.02, rel=1e-2)


def test_gate_sweep_that_misses_the_span_is_refused():
    v, current = gate_sweep(4.4e-3, 37.5e-3, 0.1, 0.02)
    with pytest.raises(FitError):
        lna_model.fit_transconductance(v[v > -0.02], current[v > -0.02])


def test_falling_current_is_refused():
    v, current = gate_sweep(4.4e-3, -37.5e-3, 0.1, 0.02)
    with pytest.raises(FitError):
        lna_model.fit_transconductance(v, current)


# drain knee, replica and admittances

def test_knee_comes_back_from_its_own_curve():
    vd = np.arange(0, 1.61, 0.01)
    truth = dict(vknee=0.9, vsat=0.15, nknee=2.0, lam=0.02)
    current = 4.4e-3 * lna_model.knee_factor(vd, 1.2, 1.156, 1.2, *truth.values())
    fit, worst = lna_model.fit_knee(vd, current, 1.156, 1.2, 4.4e-3)
    assert worst < 1e-4
    assert fit["vknee"] == pytest.approx(0.9, abs=0.01)
    assert fit["vsat"] == pytest.approx(0.15, rel=0.02)
    assert lna_model.knee_factor(1.156, 1.2, 1.156, 1.2, fit["vknee"], fit["vsat"], fit["nknee"],
                                 fit["lambda"]) == pytest.approx(1.0)


def test_replica_carries_iref_at_its_voltage():
    v = np.arange(0.545, 0.745, 0.002)
    current = lna_model.replica_current(v, 4e-5, 0.44, 0.075)
    vrep = 0.6447
    fit, worst = lna_model.fit_replica(v, current * 1.01, vrep)
    assert lna_model.replica_current(vrep, fit["ispec"], fit["vth"], fit["vslope"]) == pytest.approx(0.3e-3, rel=1e-9)
    assert fit["vslope"] == pytest.approx(0.075, rel=0.01)


def test_admittances_come_back():
    truth = dict(rg=7.8, cgg=282e-15, cgd=3.4e-15, cout=144e-15, gout=-60e-6)
    y = lna_model.model_y(**truth, gm=37.5e-3, gds=150e-6)
    fit, worst = lna_model.fit_admittance(y, 37.5e-3, 150e-6)
    assert worst < 1e-6
    for name, value in truth.items():
        assert fit[name] == pytest.approx(value, rel=1e-3)


def test_swapped_ports_are_refused():
    y = lna_model.model_y(7.8, 282e-15, 3.4e-15, 144e-15, 0.0, 37.5e-3, 150e-6)
    with pytest.raises(FitError):
        lna_model.fit_admittance(y[::-1, ::-1], 37.5e-3, 150e-6)


def test_noise_splits_between_rg_and_channel():
    p = dict(rg=7.8, cgg=282e-15, cgd=3.4e-15, gm=37.5e-3)
    four_kt = 4 * 1.380649e-23 * 300.15
    w = 2 * math.pi * lna_model.FREQUENCY
    divider = abs(1 + 1j * w * 7.8 * 285.4e-15) ** 2
    rg_gate = four_kt * 7.8 * (w * 285.4e-15) ** 2 / divider
    rg_drain = four_kt * 7.8 * 37.5e-3 ** 2 / divider
    sid = 5e-22
    fit = lna_model.fit_noise(math.sqrt(sid + rg_drain), math.sqrt(2 * rg_gate), p, 27.0)
    assert fit["rgnoise"] == 1.0
    assert fit["sid"] == pytest.approx(sid, rel=1e-6)
    assert fit["sig"] == pytest.approx(rg_gate, rel=1e-6)
    with pytest.raises(FitError):
        lna_model.fit_noise(0.0, 1e-12, p, 27.0)


# simulation output

def test_figures_are_read_once_and_as_numbers():
    log = "gain_db             =  1.682877e+01\nop_g_v = 6.446638e-01\n"
    assert lna_model.read_figures(log, ["gain_db", "op_g_v"]) == {"gain_db": 16.82877, "op_g_v": 0.6446638}
    for bad in ("", "gain_db = 1\ngain_db = 2\n", "gain_db = oops\n", "gain_db = nan\n"):
        with pytest.raises(FitError):
            lna_model.read_figures(bad, ["gain_db"])


def test_missing_sweep_file_raises(tmp_path):
    with pytest.raises(FitError):
        lna_model.read_sweep(tmp_path / "gate.dat")


def test_garbled_sweep_file_raises(tmp_path):
    path = tmp_path / "gate.dat"
    path.write_text(" 5.4e-01 -1.6e-03\n 5.5e-01 oops\n" * 20)
    with pytest.raises(FitError):
        lna_model.read_sweep(path)


def test_sweep_cut_short_raises(tmp_path):
    path = tmp_path / "gate.dat"
    v, current = gate_sweep(4.4e-3, 37.5e-3, 0.1, 0.02)
    np.savetxt(path, np.column_stack([v[:150], current[:150]]))
    with pytest.raises(FitError):
        lna_model.read_sweep(path, points=201)
    assert len(lna_model.read_sweep(path)[0]) == 150


def test_y_parameters_must_all_be_printed():
    lines = [f"y_{a}_{b}_{part} = 1e-3" for a in lna_model.PORTS for b in lna_model.PORTS for part in ("re", "im")]
    assert lna_model.read_y("\n".join(lines)).shape == (4, 4)
    with pytest.raises(FitError):
        lna_model.read_y("\n".join(lines[:-1]))


def test_stage_fit_without_its_files_raises(tmp_path):
    log = "Doing analysis at TEMP = 27.000000\nop_id_a = 4.4e-3\nop_irep_a = 3e-4\n"
    lines = [f"y_{a}_{b}_{part} = 1e-3" for a in lna_model.PORTS for b in lna_model.PORTS for part in ("re", "im")]
    bias = {"g": 0.64, "s": 0.005, "d": 1.156, "casc": 1.2, "rep": 0.64}
    with pytest.raises(FitError):
        lna_model.fit_stage(tmp_path, log + "\n".join(lines), bias)


def test_fit_file_round_trip_and_refusal(tmp_path):
    path = tmp_path / "fit.json"
    y = np.eye(4, dtype=complex)
    lna_model.write_fit(path, "tt", {"g": 0.64}, {"gm": 0.0375}, y, {})
    assert lna_model.read_fit(path) == {"gm": 0.0375}
    path.write_text('{"params": {"gm": "fast"}}')
    with pytest.raises(FitError):
        lna_model.read_fit(path)
    path.write_text("{")
    with pytest.raises(FitError):
        lna_model.read_fit(path)
