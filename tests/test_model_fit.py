"""Known-answer and bad-input tests of the lna_stage model fit in tools/lna_model.py."""

import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import lna_model
from lna_model import FitError
from ngspice_batch import Ngspice

# lna_stage alone at tt, as the model bench's stage deck wrote it (own extracted netlist)
RECORDED = Path(__file__).resolve().parent / "cases" / "model_stage_tt"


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


# drain knee and replica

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


# admittances, cascode node and noise

TRUTH = {"rg": 2.5, "cgs": 102e-15, "cgm": 55e-15, "cgb": 53e-15, "cgd": 3.7e-15, "gm": 40.3e-3,
         "gmb": 5.3e-3, "gds": 2.1e-3, "gmc": 30.5e-3, "gmm": 28.5e-3, "tau": 0.5e-12, "cms": 57e-15,
         "cmb": 60e-15, "cmd": 29e-15, "cmc": 62e-15, "cdc": 92e-15, "ccb": 56e-15, "csb": 39e-15,
         "cout": 50e-15, "gout": -20e-6}
SLOPES = {"gk": 150e-6, "gl": 0.0}


def truth_sweep():
    frequencies = np.array(sorted(lna_model.FIT_FREQUENCIES))
    y = np.array([lna_model.model_y(dict(TRUTH, **SLOPES), f) for f in frequencies])
    return frequencies, y


def test_cascode_pole_alone_delays_y21_by_its_time_constant():
    # gm into a node with gmm and cmb only: y21 = gm gmm / (gmm + jw cmb)
    bare = {name: 0.0 for name in TRUTH}
    bare.update(rg=1e-6, gm=40e-3, gmc=30e-3, gmm=30e-3, cmb=240e-15, gk=0.0, gl=0.0)
    y = lna_model.model_y(bare)
    w = 2 * math.pi * lna_model.FREQUENCY
    g, d = lna_model.PORTS.index("g"), lna_model.PORTS.index("d")
    assert y[d, g] == pytest.approx(40e-3 / (1 + 1j * w * 8e-12), rel=1e-6)
    assert lna_model.mid_pole(bare) == pytest.approx(8e-12, rel=1e-12)


def test_admittances_and_pole_come_back():
    frequencies, y = truth_sweep()
    weights = [lna_model.FIT_FREQUENCIES[f] for f in frequencies]
    fit, worst = lna_model.fit_admittance(frequencies, y, **SLOPES, weights=weights)
    assert worst < 1e-4
    for name in ("gm", "gmm", "gds", "gmb", "cdc", "cout"):
        assert fit[name] == pytest.approx(TRUTH[name], rel=0.02), name
    assert lna_model.mid_pole(fit) == pytest.approx(lna_model.mid_pole(TRUTH), rel=0.02)
    fitted = lna_model.model_y(dict(fit, **SLOPES))
    assert np.max(np.abs(fitted - y[list(frequencies).index(lna_model.FREQUENCY)])) < 1e-4 * abs(y[2, 1, 0])


def test_lag_without_the_cascode_node_is_told_apart():
    # a y21 that lags 6 degrees more than the truth's must move the fitted pole, not gm
    frequencies, y = truth_sweep()
    slower = dict(TRUTH, cmb=TRUTH["cmb"] + 120e-15)
    y_slow = np.array([lna_model.model_y(dict(slower, **SLOPES), f) for f in frequencies])
    fit, _ = lna_model.fit_admittance(frequencies, y_slow, **SLOPES)
    assert lna_model.mid_pole(fit) == pytest.approx(lna_model.mid_pole(slower), rel=0.02)
    assert lna_model.mid_pole(fit) > 1.3 * lna_model.mid_pole(TRUTH)


def test_swapped_ports_are_refused():
    frequencies, y = truth_sweep()
    with pytest.raises(FitError):
        lna_model.fit_admittance(frequencies, y[:, ::-1, ::-1], **SLOPES)
    at_f0 = list(frequencies).index(lna_model.FREQUENCY)
    with pytest.raises(FitError):
        lna_model.fit_admittance(np.delete(frequencies, at_f0), np.delete(y, at_f0, axis=0), **SLOPES)
    with pytest.raises(FitError):
        lna_model.fit_admittance(frequencies, y[:, :3, :3], **SLOPES)


def test_knee_slopes_against_drain_and_cascode_gate():
    p = {"i0": 4.4e-3, "vd0": 1.156, "vc0": 1.2, "vknee": 1.19, "vsat": 0.128, "nknee": 1.46, "lambda": 0.02}
    against_casc, against_drain = lna_model.knee_slopes(p)
    step = 1e-5
    knee = [lna_model.knee_factor(1.156 + sign * step, 1.2, 1.156, 1.2, 1.19, 0.128, 1.46, 0.0) for sign in (1, -1)]
    assert against_casc == pytest.approx(4.4e-3 * (knee[0] - knee[1]) / (2 * step), rel=1e-4)
    assert against_casc > 0
    assert against_drain == pytest.approx(4.4e-3 * 0.02)


@pytest.mark.parametrize("gmc", [20e-3, 45e-3])
def test_cascode_curve_carries_i0_at_its_slope(gmc):
    curve = lna_model.cascode_curve(4.4e-3, gmc, 0.075)

    def current(u):
        return curve["cspec"] * math.log1p(math.exp((u - curve["cvth"]) / curve["cslope"])) ** 2

    assert current(0.0) == pytest.approx(4.4e-3, rel=1e-9)
    assert (current(1e-6) - current(-1e-6)) / 2e-6 == pytest.approx(gmc, rel=1e-5)


def test_cascode_curve_refuses_a_slope_it_cannot_reach():
    with pytest.raises(FitError):
        lna_model.cascode_curve(4.4e-3, 0.2, 0.075)
    with pytest.raises(FitError):
        lna_model.cascode_curve(-4.4e-3, 30e-3, 0.075)


def test_noise_comes_back_through_the_stage():
    p = dict(TRUTH, **SLOPES)
    net = lna_model.stage_network(p)
    g, d = lna_model.PORTS.index("g"), lna_model.PORTS.index("d")
    four_kt = 4 * 1.380649e-23 * 300.15
    sid, sig = 5e-22, 2e-25
    density = np.zeros(2)
    for (a, b), power in ((("g", "gi"), four_kt / p["rg"]), (("gi", "s"), sig), (("m", "s"), sid)):
        currents = net.short_circuit_currents(a, b)
        density += power * np.abs(currents[[g, d]]) ** 2
    fit = lna_model.fit_noise(math.sqrt(density[1]), math.sqrt(density[0]), p, 27.0)
    assert fit["rgnoise"] == 1.0
    assert fit["sid"] == pytest.approx(sid, rel=1e-6)
    assert fit["sig"] == pytest.approx(sig, rel=1e-6)
    with pytest.raises(FitError):
        lna_model.fit_noise(0.0, 1e-12, p, 27.0)


def test_noise_source_across_rg_splits_between_rg_and_cgs():
    # only Cgs beside rg: the gate port takes jwC / (1 / rg + jwC) of the source, s the rest
    bare = {name: 0.0 for name in TRUTH}
    bare.update(rg=5.0, cgs=300e-15, gmc=30e-3, gmm=30e-3, gk=0.0, gl=0.0)
    currents = lna_model.stage_network(bare).short_circuit_currents("g", "gi")
    jwc = 2j * math.pi * lna_model.FREQUENCY * 300e-15
    share = abs(jwc / (1 / 5.0 + jwc))
    assert abs(currents[lna_model.PORTS.index("g")]) == pytest.approx(share, rel=1e-9)
    assert abs(currents[lna_model.PORTS.index("s")]) == pytest.approx(share, rel=1e-9)
    assert abs(currents[lna_model.PORTS.index("d")]) < 1e-12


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


def write_y_sweep(folder, frequencies, y):
    for column, driven in enumerate(lna_model.PORTS):
        parts = []
        for row in range(len(lna_model.PORTS)):
            parts += [frequencies, y[:, row, column].real, y[:, row, column].imag]
        np.savetxt(folder / f"y_{driven}.dat", np.column_stack(parts))


def sweep_grid():
    frequencies = lna_model.SWEEP_STEP * np.arange(1, lna_model.SWEEP_POINTS + 1)
    y = np.array([lna_model.model_y(dict(TRUTH, **SLOPES), f) for f in frequencies])
    return frequencies, y


def test_y_sweep_is_read_at_the_fit_frequencies(tmp_path):
    frequencies, y = sweep_grid()
    write_y_sweep(tmp_path, frequencies, y)
    picked, read = lna_model.read_y_sweep(tmp_path)
    assert list(picked) == sorted(lna_model.FIT_FREQUENCIES)
    at_f0 = list(picked).index(lna_model.FREQUENCY)
    assert np.allclose(read[at_f0], lna_model.model_y(dict(TRUTH, **SLOPES)), rtol=1e-12, atol=0)


def test_garbled_y_sweep_raises(tmp_path):
    frequencies, y = sweep_grid()
    with pytest.raises(FitError):
        lna_model.read_y_sweep(tmp_path)
    write_y_sweep(tmp_path, frequencies[:-1], y[:-1])
    with pytest.raises(FitError, match="no single point"):
        lna_model.read_y_sweep(tmp_path)
    write_y_sweep(tmp_path, frequencies, y)
    path = tmp_path / "y_d.dat"
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in path.read_text().splitlines()))
    with pytest.raises(FitError):
        lna_model.read_y_sweep(tmp_path)
    path.write_text("1 2 oops\n")
    with pytest.raises(FitError):
        lna_model.read_y_sweep(tmp_path)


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
    path.write_text('{"params": {"gm": "fast"}, "quality": {}}')
    with pytest.raises(FitError):
        lna_model.read_fit(path)
    path.write_text("{")
    with pytest.raises(FitError):
        lna_model.read_fit(path)


# a recorded stage run

def recorded_fit(folder=RECORDED):
    bias = json.loads((RECORDED / "bias.json").read_text())
    return lna_model.fit_stage(folder, (folder / "stage_log.txt").read_text(), bias)


def test_recorded_run_sets_every_model_parameter():
    params, _, _ = recorded_fit()
    declared = set(re.findall(r"^\s*parameter real (\w+)", lna_model.MODEL_SOURCE.read_text(), re.MULTILINE))
    assert set(params) <= declared
    # rx only scales the lag node, so it alone keeps its default
    assert declared - set(params) == {"rx"}


def test_recorded_run_matches_y21_and_the_gate_sweep():
    params, y, quality = recorded_fit()
    g, d = lna_model.PORTS.index("g"), lna_model.PORTS.index("d")
    slopes = dict(zip(("gk", "gl"), lna_model.knee_slopes(params)))
    model = lna_model.model_y(dict(params, gmb=params["body"] * params["gm"], **slopes))
    assert abs(model[d, g]) == pytest.approx(abs(y[d, g]), rel=0.005)
    assert math.degrees(np.angle(model[d, g] / y[d, g])) == pytest.approx(0.0, abs=0.5)
    # the transistors' y21 lags by about 14 degrees at 2.44 GHz, most of it the cascode node,
    # which carries the parked dump cells too
    assert -16 < math.degrees(np.angle(y[d, g])) < -12
    assert 15e-12 < quality["mid_pole_s"] < 20e-12
    assert quality["gm_dc_ratio"] == pytest.approx(1.0, abs=0.01)
    # gm2 and gm3 keep their ratio to gm from the gate sweep
    bias = json.loads((RECORDED / "bias.json").read_text())
    vg, current = lna_model.read_sweep(RECORDED / "gate.dat")
    sweep = lna_model.fit_transconductance(vg - bias["g"], current)
    assert params["gm"] > 1.03 * sweep["gm"]
    assert params["gm2"] / params["gm"] == pytest.approx(sweep["gm2"] / sweep["gm"], rel=1e-9)
    assert params["gm3"] / params["gm"] == pytest.approx(sweep["gm3"] / sweep["gm"], rel=1e-9)
    assert quality["y_error"] < 0.06


def test_recorded_run_with_a_file_cut_short_fails(tmp_path):
    folder = tmp_path / "stage"
    shutil.copytree(RECORDED, folder)
    lines = (folder / "y_s.dat").read_text().splitlines()
    (folder / "y_s.dat").write_text("\n".join(lines[:20]) + "\n")
    with pytest.raises(FitError, match="no single point"):
        recorded_fit(folder)


def test_compiled_model_has_the_fitted_admittances(tmp_path):
    # model/lna_stage.va through OpenVAF and ngspice against the Python network it is fitted with
    params, _, _ = recorded_fit()
    osdi = lna_model.compile_model(tmp_path)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner lines for the model alone\n.temp 27\n.param vdd=1.2\n")
    netlist.write_text("* no transistors\n")
    bias = json.loads((RECORDED / "bias.json").read_text())
    deck = lna_model.stage_deck(header, netlist, bias, cell=lna_model.WRAPPER,
                                extra=lna_model.wrapper_text(params), osdi=osdi, full=False)
    log = Ngspice().run(tmp_path / "stage", "stage", deck)
    simulated = lna_model.read_y(log)
    slopes = dict(zip(("gk", "gl"), lna_model.knee_slopes(params)))
    fitted = lna_model.model_y(dict(params, gmb=params["body"] * params["gm"], **slopes))
    size = np.sqrt(np.outer(np.abs(np.diag(fitted)), np.abs(np.diag(fitted))))
    assert np.max(np.abs(simulated - fitted) / size) < 1e-4
    currents = lna_model.read_figures(log, ["op_id_a", "op_irep_a"])
    assert currents["op_id_a"] == pytest.approx(params["i0"], rel=1e-4)
    assert currents["op_irep_a"] == pytest.approx(lna_model.IREF, rel=1e-3)
