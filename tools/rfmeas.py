"""RF device measurements for Coaly: fT, fmax, gate resistance and noise parameters."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


# transit frequency and maximum oscillation frequency

def ft_from_gm_cgg(gm, cgg):
    """fT = gm / (2 pi Cgg), Transistors at Radio Frequencies, Eq. 6.1."""
    if gm <= 0 or cgg <= 0:
        raise MeasurementError(f"gm and Cgg must be positive, got {gm} S and {cgg} F")
    return gm / (2 * math.pi * cgg)


def ft_from_h21(f0, h21):
    """fT = f0 |h21(f0)|, extrapolated at -20 dB/decade (Eq. 6.2)."""
    if f0 <= 0:
        raise MeasurementError(f"spot frequency must be positive, got {f0} Hz")
    return f0 * abs(h21)


def fmax_no_gds(ft, rg, cgd):
    """fmax = sqrt(fT / (8 pi Rg Cgd)), Eq. 6.4 without gds."""
    if ft <= 0 or rg <= 0 or cgd <= 0:
        raise MeasurementError(f"fT, Rg and Cgd must be positive, got {ft}, {rg}, {cgd}")
    return math.sqrt(ft / (8 * math.pi * rg * cgd))


def fmax_from_u(f0, u_linear):
    """fmax = f0 sqrt(U(f0)) with U a linear power gain (Eq. 6.2)."""
    if f0 <= 0:
        raise MeasurementError(f"spot frequency must be positive, got {f0} Hz")
    if not (u_linear > 0 and math.isfinite(u_linear)):
        raise MeasurementError(
            f"U = {u_linear} is not a positive linear power gain; a dB value or a lossless "
            "model (Re(y11) = 0) gives this")
    return f0 * math.sqrt(u_linear)


def mason_u(y11, y12, y21, y22):
    """Mason's unilateral gain from Y parameters, Eq. 6.3.

    scikit-rf's unilateral_gain divides by S12 and by K, so it returns large finite
    numbers for a unilateral or lossless two-port. This form refuses those instead.
    """
    numerator = abs(y21 - y12) ** 2
    denominator = 4 * (y11.real * y22.real - y12.real * y21.real)
    if denominator == 0:
        raise MeasurementError("Mason's U has no losses to divide by (Re(y11) Re(y22) = Re(y12) Re(y21))")
    return numerator / denominator


def input_resistance(y11):
    """Re(1/y11), the series resistance seen at the gate."""
    return (1 / y11).real


def gate_capacitances(f0, y11, y12):
    """Cgg = Im(y11) / w and Cgd = -Im(y12) / w of a common-source two-port."""
    if f0 <= 0:
        raise MeasurementError(f"spot frequency must be positive, got {f0} Hz")
    omega = 2 * math.pi * f0
    cgg = y11.imag / omega
    cgd = -y12.imag / omega
    if not (cgg > 0 and cgd > 0):
        raise MeasurementError(
            f"Cgg = {cgg:.4g} F and Cgd = {cgd:.4g} F must be positive; are the ports swapped?")
    return cgg, cgd


# gate resistance of n cells, Rg = a + b/n

def gate_resistance(n_cells, a=5.5, b=40.0):
    n_cells = np.asarray(n_cells, dtype=float)
    if np.any(n_cells < 1):
        raise MeasurementError(f"cell count must be at least 1, got {n_cells}")
    return a + b / n_cells


def fit_gate_resistance(n_cells, rg):
    """Least-squares fit of Rg = a + b/n; returns (a, b) in ohms."""
    n_cells = np.asarray(n_cells, dtype=float)
    rg = np.asarray(rg, dtype=float)
    if n_cells.shape != rg.shape or len(np.unique(n_cells)) < 2:
        raise MeasurementError("the fit needs Rg at two or more different cell counts")
    if np.any(n_cells < 1) or not np.all(np.isfinite(rg)):
        raise MeasurementError(f"bad fit data: n = {n_cells}, Rg = {rg}")
    basis = np.column_stack([np.ones_like(n_cells), 1 / n_cells])
    (a, b), *_ = np.linalg.lstsq(basis, rg, rcond=None)
    return float(a), float(b)


# noise figure and power ratios

def noise_factor(nf_db):
    if nf_db < 0:
        raise MeasurementError(f"noise figure {nf_db} dB is below 0 dB")
    return 10 ** (nf_db / 10)


def noise_figure_db(noise_factor_linear):
    """A noise factor below 1 is refused: it is almost always a dB value read as linear."""
    if not noise_factor_linear >= 1:
        raise MeasurementError(
            f"noise factor {noise_factor_linear} is below 1; is it a value in dB?")
    return 10 * math.log10(noise_factor_linear)


def power_gain_db(gain_linear):
    if not gain_linear > 0:
        raise MeasurementError(f"linear power gain {gain_linear} is not positive; is it in dB?")
    return 10 * math.log10(gain_linear)


def nf_from_noise_params(nfmin_db, rn_ohm, gamma_opt, gamma_s=0, z0=50.0):
    """Noise figure in dB at source reflection gamma_s, Eq. 6.11."""
    if rn_ohm < 0:
        raise MeasurementError(f"noise resistance {rn_ohm} ohm is negative")
    if abs(gamma_opt) >= 1 or abs(gamma_s) >= 1:
        raise MeasurementError(
            f"reflections must lie inside the unit circle, got gamma_opt = {gamma_opt}, "
            f"gamma_s = {gamma_s}; is one of them an impedance?")
    f_min_linear = noise_factor(nfmin_db)
    excess = (4 * rn_ohm / z0 * abs(gamma_s - gamma_opt) ** 2
              / ((1 - abs(gamma_s) ** 2) * abs(1 + gamma_opt) ** 2))
    return noise_figure_db(f_min_linear + excess)


# corners

def worst_corner(values, sense):
    """Worst (corner, value) for a lower bound ("min": smallest) or an upper bound ("max": largest)."""
    if sense not in ("min", "max"):
        raise MeasurementError(f"sense must be 'min' or 'max', got {sense!r}")
    if not values:
        raise MeasurementError("no corner values to pick from")
    for corner, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"corner {corner} has no valid value ({value})")
    pick = min if sense == "min" else max
    corner = pick(values, key=values.get)
    return corner, values[corner]


# two-port sanity

def check_common_source(s21, s12, y21):
    """Refuse a two-port whose ports look swapped, taken at the low end of the sweep.

    A common-source device has |S21| above |S12| and Re(y21) = gm > 0.
    """
    if not abs(s21) > abs(s12):
        raise MeasurementError(
            f"|S21| = {abs(s21):.4g} is not above |S12| = {abs(s12):.4g}; the ports look swapped")
    if not y21.real > 0:
        raise MeasurementError(
            f"Re(y21) = {y21.real:.4g} S is not positive; the ports look swapped")


# ngspice wrdata reader

def read_wrdata(path, vectors, points=None):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Returns the scale and a dict of the requested vectors (lower-case names). A
    complex vector occupies two adjacent columns of the same name. Lines starting
    with '#' before the header are comments.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    while lines and lines[0].lstrip().startswith("#"):
        lines.pop(0)
    if len(lines) < 2:
        raise MeasurementError(f"{path}: empty or header only")

    names = lines[0].lower().split()
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)
    for name, found in columns.items():
        if len(found) > 2 or (len(found) == 2 and found[1] != found[0] + 1):
            raise MeasurementError(f"{path}: vector {name} appears in unexpected columns {found}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}; truncated?")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    if points is not None and len(data) != points:
        raise MeasurementError(f"{path}: {len(data)} points, expected {points}")

    result = {}
    for vector in vectors:
        key = vector.lower()
        if key not in columns:
            raise MeasurementError(f"{path}: vector {vector} missing (have {', '.join(columns)})")
        found = columns[key]
        if len(found) == 2:
            result[key] = data[:, found[0]] + 1j * data[:, found[1]]
        else:
            result[key] = data[:, found[0]]
    return data[:, 0], result


def real_part(values, name="vector"):
    """Real part of a vector that ngspice stores as complex with zero imaginary part."""
    values = np.asarray(values)
    if np.iscomplexobj(values):
        if np.any(np.abs(values.imag) > 1e-12 * np.maximum(np.abs(values.real), 1e-300)):
            raise MeasurementError(f"{name} has an imaginary part where none is expected")
        values = values.real
    return values


def at_frequency(frequency, values, f0, rtol=1e-6):
    """Value of a swept vector at exactly f0; the sweep must contain that point."""
    index = np.flatnonzero(np.isclose(frequency, f0, rtol=rtol, atol=0))
    if len(index) != 1:
        raise MeasurementError(f"the sweep has no single point at {f0:g} Hz")
    return values[index[0]]
