"""Tests of the sizing script's two-port reading, Touchstone output and density limits."""

import math

import numpy as np
import pytest
import skrf
from skrf.network import y2s

import rfmeas
import size_lna
from rfmeas import MeasurementError
from test_rfmeas import fig61_y

# Figure 6.1 model of the reference device
MODEL = dict(gm=13.8e-3, cgs=20.8e-15, cgd=11.0e-15, rg=25.5, gds=1.19e-3)
FREQUENCIES = np.array([1e9, 2.44e9, 5e9, 10e9])
NFMIN_DB = np.array([0.09, 0.21, 0.40, 0.82])
RN_OHM = np.array([116.6, 114.6, 110.0, 112.3])
GAMMA_OPT = np.array([0.99 + 0.015j, 0.98 + 0.037j, 0.96 + 0.07j, 0.91 + 0.14j])


def model_s():
    y = np.array([fig61_y(f, MODEL["gm"], MODEL["cgs"], MODEL["cgd"], MODEL["rg"], MODEL["gds"])
                  for f in FREQUENCIES])
    return y2s(y, 50.0)


def write_wrdata(path, s, nf_offset_db=0.0):
    """A file laid out as ngspice's wrdata with wr_vecnames and wr_singlescale."""
    nf = [rfmeas.nf_from_noise_params(n, r, g) + nf_offset_db
          for n, r, g in zip(NFMIN_DB, RN_OHM, GAMMA_OPT)]
    vectors = {
        "S_1_1": s[:, 0, 0], "S_1_2": s[:, 0, 1], "S_2_1": s[:, 1, 0], "S_2_2": s[:, 1, 1],
        "NF": np.array(nf, dtype=complex), "NFmin": NFMIN_DB.astype(complex),
        "Rn": RN_OHM.astype(complex), "SOpt": GAMMA_OPT,
    }
    header = ["frequency"] + [name for name in vectors for _ in range(2)]
    lines = [" ".join(header)]
    for k, frequency in enumerate(FREQUENCIES):
        fields = [f"{frequency:.9e}"]
        for values in vectors.values():
            fields += [f"{values[k].real:.15e}", f"{values[k].imag:.15e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def model_file(tmp_path):
    return write_wrdata(tmp_path / "model.dat", model_s())


def test_network_holds_the_model(model_file):
    device, _ = size_lna.read_two_port(model_file, "model", noise=True, points=len(FREQUENCIES))
    for k, frequency in enumerate(FREQUENCIES):
        expected = fig61_y(frequency, MODEL["gm"], MODEL["cgs"], MODEL["cgd"], MODEL["rg"], MODEL["gds"])
        assert np.allclose(device.y[k], expected, rtol=1e-9, atol=0)


def test_speed_and_capacitances_of_the_model(model_file):
    device, _ = size_lna.read_two_port(model_file, "model", noise=True, points=len(FREQUENCIES))
    ft, fmax = size_lna.speed(device)
    assert ft == pytest.approx(69.1e9, abs=0.1e9)
    assert fmax == pytest.approx(88.6e9, abs=0.1e9)

    # Rg makes both read 0.02 % low at 2.44 GHz
    cgg, cgd = size_lna.gate_capacitances(device)
    assert cgd == pytest.approx(MODEL["cgd"], rel=1e-3)
    assert cgg == pytest.approx(MODEL["cgs"] + MODEL["cgd"], rel=1e-3)


def test_noise_parameters_read_back(model_file):
    device, data = size_lna.read_two_port(model_file, "model", noise=True, points=len(FREQUENCIES))
    nfmin_db, rn_ohm, gamma_opt = size_lna.noise(device, data)
    assert nfmin_db == pytest.approx(NFMIN_DB[1], abs=1e-9)
    assert rn_ohm == pytest.approx(RN_OHM[1], rel=1e-9)
    assert gamma_opt == pytest.approx(GAMMA_OPT[1], abs=1e-9)


def test_noise_refuses_disagreeing_nf(tmp_path):
    path = write_wrdata(tmp_path / "off.dat", model_s(), nf_offset_db=1e-4)
    device, data = size_lna.read_two_port(path, "off", noise=True, points=len(FREQUENCIES))
    with pytest.raises(MeasurementError, match="rebuilt"):
        size_lna.noise(device, data)


def test_swapped_ports_refused(tmp_path):
    swapped = model_s()[:, ::-1, ::-1]
    path = write_wrdata(tmp_path / "swapped.dat", swapped)
    with pytest.raises(MeasurementError, match="swapped"):
        size_lna.read_two_port(path, "swapped", noise=True, points=len(FREQUENCIES))


def test_missing_and_short_files_refused(tmp_path, model_file):
    with pytest.raises(MeasurementError, match="no such file"):
        size_lna.read_two_port(tmp_path / "absent.dat", "absent", noise=False, points=4)
    with pytest.raises(MeasurementError):
        size_lna.read_two_port(model_file, "model", noise=True, points=5)


def test_touchstone_round_trip(tmp_path, model_file):
    device, _ = size_lna.read_two_port(model_file, "model", noise=True, points=len(FREQUENCIES))
    path = size_lna.write_touchstone(device, tmp_path)
    assert path == tmp_path / "model.s2p"
    again = skrf.Network(str(path))
    assert np.allclose(again.s, device.s, rtol=1e-9, atol=1e-12)
    assert again.noisy
    assert np.allclose(again.nfdb_gs(0.0), device.nfdb_gs(0.0), rtol=0, atol=1e-6)


# density limits

def linear_sweep(limit, slope=-5.0):
    """A corner whose headroom margin falls through the spare at the given density."""
    density = np.linspace(0.005, 0.2, 400)
    margin = size_lna.HEADROOM_SPARE + slope * (density - limit)
    return {"density": density, "margin": margin, "vgs": 0.4 + 2 * density}


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_headroom_limit_takes_the_worst_corner(order):
    limits = {"tt": 0.09, "ss_cold": 0.031}
    sweeps = {corner: linear_sweep(limits[corner]) for corner in order}
    grid = np.arange(0.005, 0.2001, 0.0005)
    assert size_lna.headroom_limit(sweeps, grid) == pytest.approx(0.031, abs=1e-6)


def test_headroom_limit_refuses_no_crossing():
    grid = np.arange(0.005, 0.2001, 0.0005)
    with pytest.raises(MeasurementError):
        size_lna.headroom_limit({"tt": linear_sweep(0.5)}, grid)
    with pytest.raises(MeasurementError):
        size_lna.headroom_limit({"tt": linear_sweep(0.001)}, grid)


def test_at_density_refuses_outside_the_sweep():
    sweep = linear_sweep(0.03)
    assert size_lna.at_density(sweep, "vgs", 0.03) == pytest.approx(0.46)
    with pytest.raises(MeasurementError):
        size_lna.at_density(sweep, "vgs", 0.3)
    assert math.isfinite(size_lna.at_density(sweep, "margin", 0.2))


def test_repeated_run_name_refused(tmp_path, monkeypatch):
    sim = size_lna.Simulator(tmp_path)
    monkeypatch.setattr(sim.ngspice, "run", lambda *args, **kwargs: "")
    sim.run("cascode_tt", ["* deck"])
    with pytest.raises(size_lna.SimulationError, match="two runs"):
        sim.run("cascode_tt", ["* deck"])
