"""Known-answer and misuse tests of tools/rfmeas.py."""

import math
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.network import y2s

import rfmeas
from rfmeas import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
NOISE_CASE = CASES / "ref_noise.dat"
NOISE_VECTORS = ["nf", "nfmin", "rn", "sopt", "s_2_1", "s_1_2", "y_2_1", "y_1_2"]


def fig61_y(frequency, gm, cgs, cgd, rg, gds):
    """Y matrix of the Figure 6.1 model: Rg in series with the gate, Cgs, Cgd, gm, gds."""
    omega = 2 * math.pi * frequency
    intrinsic = np.array([[1j * omega * (cgs + cgd), -1j * omega * cgd],
                          [gm - 1j * omega * cgd, gds + 1j * omega * cgd]])
    z = np.linalg.inv(intrinsic)
    z[0, 0] += rg
    return np.linalg.inv(z)


def fig61_network(frequency, *model):
    y = fig61_y(frequency, *model)
    return skrf.Network(frequency=skrf.Frequency.from_f([frequency], unit="hz"),
                        s=y2s(y[np.newaxis], 50.0), z0=50.0)


# fT and fmax, Transistors at Radio Frequencies, Worked example 6.1

def test_ft_from_gm_cgg_worked_example():
    assert rfmeas.ft_from_gm_cgg(13.8e-3, 31.8e-15) == pytest.approx(69.1e9, abs=0.05e9)


def test_fmax_no_gds_worked_example():
    assert rfmeas.fmax_no_gds(69.1e9, 25.5, 11.0e-15) == pytest.approx(99.0e9, abs=0.05e9)


def test_ft_from_h21_extrapolates():
    assert rfmeas.ft_from_h21(10e9, -6.95 + 0.0j) == pytest.approx(69.5e9)


def test_fig61_model_h21_and_u():
    gm, cgs, cgd, rg, gds = 13.8e-3, 20.8e-15, 11.0e-15, 25.5, 1.19e-3
    frequency = 10e9
    device = fig61_network(frequency, gm, cgs, cgd, rg, gds)
    y11, y12, y21, y22 = device.y[0].ravel()
    ft = gm / (2 * math.pi * (cgs + cgd))

    # h21 = (gm - jwCgd) / jwCgg whatever Rg is
    h21 = device.h[0, 1, 0]
    expected_ft = math.hypot(gm, 2 * math.pi * frequency * cgd) / (2 * math.pi * (cgs + cgd))
    assert rfmeas.ft_from_h21(frequency, h21) == pytest.approx(expected_ft, rel=1e-9)
    assert rfmeas.ft_from_h21(frequency, h21) == pytest.approx(69.1e9, abs=0.1e9)

    # U = (fT/f)^2 / (4 Rg (gds + 2 pi fT Cgd)) holds exactly for this model
    u = rfmeas.mason_u(y11, y12, y21, y22)
    assert u == pytest.approx((ft / frequency) ** 2 / (4 * rg * (gds + 2 * math.pi * ft * cgd)), rel=1e-9)
    assert u == pytest.approx(device.unilateral_gain[0], rel=1e-9)
    fmax = ft / (2 * math.sqrt(gds * rg + 2 * math.pi * ft * rg * cgd))
    assert rfmeas.fmax_from_u(frequency, u) == pytest.approx(fmax, rel=1e-9)
    assert rfmeas.fmax_from_u(frequency, u) == pytest.approx(88.6e9, abs=0.1e9)
    assert rfmeas.input_resistance(y11) == pytest.approx(rg, rel=1e-9)


def test_mason_u_without_cgd():
    gm, cgs, rg, gds = 13.8e-3, 20.8e-15, 25.5, 1.19e-3
    frequency = 5e9
    device = fig61_network(frequency, gm, cgs, 0.0, rg, gds)
    y11, y12, y21, y22 = device.y[0].ravel()
    omega = 2 * math.pi * frequency
    assert rfmeas.mason_u(y11, y12, y21, y22) == pytest.approx(
        gm ** 2 / (4 * omega ** 2 * cgs ** 2 * rg * gds), rel=1e-9)
    assert rfmeas.ft_from_h21(frequency, device.h[0, 1, 0]) == pytest.approx(
        gm / (2 * math.pi * cgs), rel=1e-9)


def test_unilateral_gain_refused_when_not_finite():
    with pytest.raises(MeasurementError):
        rfmeas.fmax_from_u(10e9, float("inf"))
    with pytest.raises(MeasurementError):
        rfmeas.fmax_from_u(10e9, float("nan"))


def test_gate_capacitances_of_the_model():
    gm, cgs, cgd, gds = 13.8e-3, 20.8e-15, 11.0e-15, 1.19e-3
    frequency = 2.44e9
    y11, y12, _, _ = fig61_y(frequency, gm, cgs, cgd, 0.0, gds).ravel()
    cgg, measured_cgd = rfmeas.gate_capacitances(frequency, y11, y12)
    assert cgg == pytest.approx(cgs + cgd, rel=1e-9)
    assert measured_cgd == pytest.approx(cgd, rel=1e-9)
    assert measured_cgd / cgg == pytest.approx(0.346, abs=1e-3)


def test_gate_capacitances_refuse_wrong_signs():
    y11, y12, y21, _ = fig61_y(2.44e9, 13.8e-3, 20.8e-15, 11.0e-15, 0.0, 1.19e-3).ravel()
    with pytest.raises(MeasurementError):
        rfmeas.gate_capacitances(2.44e9, y11, -y12)
    with pytest.raises(MeasurementError):
        rfmeas.gate_capacitances(2.44e9, y11.conjugate(), y12)
    with pytest.raises(MeasurementError):
        rfmeas.gate_capacitances(0.0, y11, y12)


def test_mason_u_lossless_raises():
    y11, y12, y21, y22 = fig61_y(10e9, 13.8e-3, 20.8e-15, 11.0e-15, 0.0, 0.0).ravel()
    with pytest.raises(MeasurementError):
        rfmeas.mason_u(y11.imag * 1j, y12.imag * 1j, y21, y22.imag * 1j)


# gate resistance of cells, Worked example 6.2 and Section 6.2

CELLS = [1, 2, 5, 10]
RG_CELLS = [45.5, 25.5, 13.5, 9.5]


def test_gate_resistance_of_cells():
    assert rfmeas.gate_resistance(CELLS) == pytest.approx(RG_CELLS, abs=1e-9)


def test_fit_recovers_card_constants():
    a, b = rfmeas.fit_gate_resistance(CELLS, RG_CELLS)
    assert a == pytest.approx(5.5, abs=1e-9)
    assert b == pytest.approx(40.0, abs=1e-9)


def test_fit_needs_two_cell_counts():
    with pytest.raises(MeasurementError):
        rfmeas.fit_gate_resistance([2, 2], [25.5, 25.5])


# noise parameters, Section 6.5

def test_nf_rebuilt_matches_ngspice():
    frequency, data = rfmeas.read_wrdata(NOISE_CASE, NOISE_VECTORS, points=9)
    for k in range(len(frequency)):
        rebuilt = rfmeas.nf_from_noise_params(
            rfmeas.real_part(data["nfmin"][k]), rfmeas.real_part(data["rn"][k]), data["sopt"][k])
        assert abs(rebuilt - rfmeas.real_part(data["nf"][k])) < 1e-6


def test_nf_rebuilt_by_scikit_rf_agrees():
    # S-parameters play no part in NF at a given source, so the network carries zeros.
    frequency, data = rfmeas.read_wrdata(NOISE_CASE, NOISE_VECTORS, points=9)
    grid = skrf.Frequency.from_f(frequency, unit="hz")
    device = skrf.Network(frequency=grid, s=np.zeros((len(frequency), 2, 2)), z0=50.0)
    nfmin = rfmeas.real_part(data["nfmin"])
    rn = rfmeas.real_part(data["rn"])
    device.set_noise_a(grid, nfmin_db=nfmin, gamma_opt=data["sopt"], rn=rn)
    from_skrf = device.nfdb_gs(0.0)
    assert from_skrf.shape == (9,)
    for k in range(len(frequency)):
        rebuilt = rfmeas.nf_from_noise_params(nfmin[k], rn[k], data["sopt"][k])
        assert abs(rebuilt - from_skrf[k]) < 1e-6
        assert abs(from_skrf[k] - rfmeas.real_part(data["nf"][k])) < 1e-6


def test_nf_at_optimum_source_is_nfmin():
    gamma_opt = 0.98 * np.exp(1j * math.radians(2.1))
    assert rfmeas.nf_from_noise_params(0.2, 115.0, gamma_opt, gamma_s=gamma_opt) == pytest.approx(0.2)


# worst corner

@pytest.mark.parametrize("values", [{"ss_hot": 2.1, "ff_cold": 3.4}, {"ss_hot": 3.4, "ff_cold": 2.1}])
def test_worst_corner_both_orders(values):
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    assert rfmeas.worst_corner(values, "min") == (low, values[low])
    assert rfmeas.worst_corner(values, "max") == (high, values[high])


def test_worst_corner_refuses_bad_input():
    with pytest.raises(MeasurementError):
        rfmeas.worst_corner({}, "min")
    with pytest.raises(MeasurementError):
        rfmeas.worst_corner({"tt": 1.0}, "lowest")
    with pytest.raises(MeasurementError):
        rfmeas.worst_corner({"tt": 1.0, "ss_hot": float("nan")}, "max")


# misuse

def test_swapped_ports_raise():
    _, data = rfmeas.read_wrdata(NOISE_CASE, NOISE_VECTORS)
    s21, s12, y21, y12 = (data[key][0] for key in ("s_2_1", "s_1_2", "y_2_1", "y_1_2"))
    rfmeas.check_common_source(s21, s12, y21)
    with pytest.raises(MeasurementError, match="swapped"):
        rfmeas.check_common_source(s12, s21, y12)


def test_negative_transconductance_raises():
    y = fig61_y(1e9, 13.8e-3, 20.8e-15, 11.0e-15, 25.5, 1.19e-3)
    with pytest.raises(MeasurementError, match="swapped"):
        rfmeas.check_common_source(1.3, 0.05, -y[1, 0])


def test_db_read_as_linear_raises():
    with pytest.raises(MeasurementError):
        rfmeas.noise_figure_db(0.2)
    with pytest.raises(MeasurementError):
        rfmeas.fmax_from_u(10e9, -3.0)
    with pytest.raises(MeasurementError):
        rfmeas.power_gain_db(-3.0)
    with pytest.raises(MeasurementError):
        rfmeas.noise_factor(-0.5)
    with pytest.raises(MeasurementError):
        rfmeas.nf_from_noise_params(0.2, 115.0, 1160 + 2140j)


# ngspice output reader

def test_reader_returns_complex_and_real():
    frequency, data = rfmeas.read_wrdata(NOISE_CASE, ["sopt", "nf"], points=9)
    assert frequency[0] == pytest.approx(1e9)
    assert np.iscomplexobj(data["sopt"])
    assert data["sopt"][0] == pytest.approx(0.991505780 + 0.0152783387j, abs=1e-9)
    assert data["nf"][0].real == pytest.approx(5.22687652, abs=1e-9)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        rfmeas.read_wrdata(tmp_path / "absent.dat", ["nf"])


def test_empty_file_raises(tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        rfmeas.read_wrdata(empty, ["nf"])


@pytest.mark.parametrize("damage", ["truncate", "garble", "drop_row"])
def test_damaged_file_raises(tmp_path, damage):
    lines = NOISE_CASE.read_text().splitlines()
    if damage == "truncate":
        lines[-1] = lines[-1][: len(lines[-1]) // 2]
    elif damage == "garble":
        lines[3] = lines[3].replace("e+00", "e+0x", 1)
    else:
        lines.pop()
    damaged = tmp_path / "damaged.dat"
    damaged.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        rfmeas.read_wrdata(damaged, NOISE_VECTORS, points=9)


def test_missing_vector_raises():
    with pytest.raises(MeasurementError, match="missing"):
        rfmeas.read_wrdata(NOISE_CASE, ["nf", "s_2_2"])


def test_absent_frequency_raises():
    frequency, data = rfmeas.read_wrdata(NOISE_CASE, ["nf"])
    with pytest.raises(MeasurementError):
        rfmeas.at_frequency(frequency, data["nf"], 2.44e9)
