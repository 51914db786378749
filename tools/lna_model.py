"""Fit of the lna_stage Verilog-A model at one corner, and the decks of the transistor and model circuits."""

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
MODEL_SOURCE = ROOT / "model" / "lna_stage.va"
MODEL_NAME = "lna_stage_va"
WRAPPER = "lna_stage_model"
MODEL_TOP = "coaly_model"

FREQUENCY = 2.44e9
IREF = 0.3e-3
BOLTZMANN = 1.380649e-23

# sweeps about the operating point (V)
GATE_SPAN = 0.1
GATE_STEP = 1e-3
GATE_FIT_SPAN = 0.05
GATE_FIT_ORDER = 5
DRAIN_STOP = 1.6
DRAIN_STEP = 10e-3
REP_SPAN = 0.1
REP_STEP = 2e-3

# operating point of the whole circuit, read from the transistor run
OP_NODES = {"g": "xdut.g", "s": "xdut.s", "d": "xdut.d", "casc": "xdut.casc", "rep": "iref"}
LEAVES = ("lna_stage", "lna_tuning", "lna_bias")

# ports of the stage's Y parameters; vss is the reference
PORTS = ("g", "d", "s", "casc")


class FitError(Exception):
    pass


# circuit text

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} not found")
    return path.read_text()


def defines(text, name):
    return re.search(rf"^\.subckt\s+{name}\s", text, re.MULTILINE | re.IGNORECASE) is not None


def coaly_text(netlist_text, inductor=True):
    """circuits/coaly.sp with its inductor include made absolute, or dropped where the
    netlist already defines the inductor or where inductor is false."""
    text = read_text(CIRCUITS / "coaly.sp")
    include = ".include inductor.sp"
    if text.count(include) != 1:
        raise FitError(f"coaly.sp: expected one line '{include}'")
    keep = inductor and not defines(netlist_text, "inductor")
    return text.replace(include, f".include {CIRCUITS / 'inductor.sp'}" if keep else "")


def model_top_text(coaly):
    """The top level renamed, with its stage pointed at the model wrapper."""
    replacements = [
        (r"^\.subckt coaly ", f".subckt {MODEL_TOP} "),
        (r"^\.ends coaly\s*$", f".ends {MODEL_TOP}"),
        (r"^(xstage\s.*\s)lna_stage\s*$", rf"\g<1>{WRAPPER}"),
    ]
    for pattern, new in replacements:
        coaly, count = re.subn(pattern, new, coaly, flags=re.MULTILINE)
        if count != 1:
            raise FitError(f"coaly.sp: expected one line matching {pattern!r}, found {count}")
    return coaly


def wrapper_text(params):
    """The wrapper subcircuit: exactly one instance of the compiled model."""
    values = " ".join(f"{name}={value:.10g}" for name, value in sorted(params.items()))
    return "\n".join([
        f"* {WRAPPER}: the fitted Verilog-A model of lna_stage",
        f".subckt {WRAPPER} g s d casc rep vdd vss",
        f".model {MODEL_NAME}_fit {MODEL_NAME} {values}",
        f"nstage g s d casc rep vdd vss {MODEL_NAME}_fit",
        f".ends {WRAPPER}",
        ""])


def corner_line(line):
    return re.match(r"^\.(lib|temp|option|options)\s|^\.param vdd=", line, re.IGNORECASE)


def circuit_text(header, netlist, params=None):
    """The circuit under test: the corner's header, the netlist's leaves and coaly, and with
    params the model top level coaly_model beside it."""
    netlist_text = read_text(netlist)
    for leaf in LEAVES:
        if not defines(netlist_text, leaf):
            raise FitError(f"{netlist} does not define {leaf}")
    for name in (WRAPPER, MODEL_TOP, "coaly"):
        if defines(netlist_text, name):
            raise FitError(f"{netlist} already defines {name}")

    parts = [f".include {header}", f".include {netlist}", coaly_text(netlist_text)]
    if params is not None:
        parts += [wrapper_text(params), model_top_text(coaly_text(netlist_text, inductor=False))]
    return "\n".join(parts) + "\n"


def circuit_deck(bench_text, header, netlist, params=None, osdi=None):
    """A bench of the whole circuit (benches/*.sp) on the corner's header and netlist.

    The bench's include of coaly.sp, or of a circuit.sp written beside it, gives way to
    circuit_text, its leaf includes to the netlist and its own corner lines to the header.
    With params and osdi, xdut runs coaly_model, whose stage is one instance of the
    compiled model.
    """
    lines, placed = [], 0
    for line in bench_text.splitlines():
        if corner_line(line):
            continue
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        target = include.group(1) if include else ""
        if target in ("../circuits/coaly.sp", "circuit.sp"):
            lines.append(circuit_text(header, netlist, params))
            placed += 1
        elif target.startswith("../circuits/") and target[12:-3] in LEAVES:
            continue
        elif target.startswith("../circuits/"):
            lines.append(f".include {CIRCUITS / target[12:]}")
        else:
            lines.append(line)
    if placed != 1:
        raise FitError(f"the bench includes coaly.sp or circuit.sp {placed} times, expected once")
    text = "\n".join(lines) + "\n"

    if params is not None:
        text, count = re.subn(r"^(xdut\s.*\s)coaly\s*$", rf"\g<1>{MODEL_TOP}", text, flags=re.MULTILINE)
        if count != 1:
            raise FitError(f"the bench has {count} xdut lines of coaly, expected one")
        text = add_control(text, [f"pre_osdi '{osdi}'"], at_start=True)
    return text


def add_control(text, lines, at_start=False, after=None):
    """Lines put at the start of the .control block, or after its first line equal to after."""
    rows = text.splitlines()
    if at_start:
        anchors = [i for i, row in enumerate(rows) if row.strip().lower() == ".control"]
    else:
        anchors = [i for i, row in enumerate(rows) if row.strip() == after]
    if not anchors:
        raise FitError(f"the deck has no line {'.control' if at_start else after!r}")
    index = anchors[0] + 1
    return "\n".join(rows[:index] + list(lines) + rows[index:]) + "\n"


def operating_point_lines():
    lines = ["set numdgt=10"]
    for name, node in OP_NODES.items():
        lines += [f"let op_{name}_v = v({node})", f"print op_{name}_v"]
    return lines


def stage_deck(header, netlist, bias, cell="lna_stage", extra="", osdi=None, full=True):
    """lna_stage (or the model wrapper) alone at the circuit's operating point, every
    port held by a source, vss at ground. full adds the sweeps and .noise of the fit."""
    b = bias
    lines = [
        f"* lna_stage alone at the operating point of the whole circuit ({cell})",
        f".include {header}",
        f".include {netlist}",
        extra,
        "vdd vdd 0 {vdd}",
        f"vg g 0 dc {b['g']:.9g} ac 0",
        f"vs s 0 dc {b['s']:.9g} ac 0",
        f"vd d 0 dc {b['d']:.9g} ac 0",
        f"vc casc 0 dc {b['casc']:.9g} ac 0",
        f"vr rep 0 dc {b['rep']:.9g}",
        f"xdut g s d casc rep vdd 0 {cell}",
        "* port currents as voltages, for .noise",
        "hgate gate_current 0 vg 1",
        "hdrain drain_current 0 vd 1",
        ".control",
    ]
    if osdi is not None:
        lines.append(f"pre_osdi '{osdi}'")
    lines += [
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "let op_id_a = -i(vd)",
        "let op_irep_a = -i(vr)",
        "print op_id_a op_irep_a",
    ]
    lines += ["", "* Y parameters, one port driven at a time"]
    for driven in PORTS:
        lines += [f"alter @v{driven[0]}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        for port in PORTS:
            name = f"y_{port}_{driven}"
            lines += [f"let {name}_re = real(-i(v{port[0]}))", f"let {name}_im = imag(-i(v{port[0]}))",
                      f"print {name}_re {name}_im"]
        lines.append(f"alter @v{driven[0]}[acmag] = 0")
    if full:
        lines += [
            "",
            "* DC sweeps of gate, drain and rep",
            f"dc vg {b['g'] - GATE_SPAN:.9g} {b['g'] + GATE_SPAN:.9g} {GATE_STEP:g}",
            "wrdata gate.dat -i(vd)",
            f"dc vd 0 {DRAIN_STOP:g} {DRAIN_STEP:g}",
            "wrdata drain.dat -i(vd)",
            f"dc vr {b['rep'] - REP_SPAN:.9g} {b['rep'] + REP_SPAN:.9g} {REP_STEP:g}",
            "wrdata rep.dat -i(vr)",
            "",
            "* short-circuit noise currents at drain and gate",
            f"noise v(drain_current) vg lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            "let drain_noise = onoise_spectrum",
            "print drain_noise",
            f"noise v(gate_current) vg lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            "let gate_noise = onoise_spectrum",
            "print gate_noise",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# simulation output

def read_figures(log, names, source="log"):
    """The value of each name printed as 'name = number' exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise FitError(f"{source}: expected one line '{name} = ...', found {len(found)}")
        try:
            value = float(found[0].rstrip(","))
        except ValueError:
            raise FitError(f"{source}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{source}: {name} = {value}")
        values[name] = value
    return values


def read_sweep(path, vectors=1, points=None):
    """A wrdata file of a DC sweep: the swept value and each vector written."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} not found")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[1] != 2 * vectors or len(data) < 10 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: expected {2 * vectors} finite columns, got shape {data.shape}")
    # ngspice's sweep count rounds either way by one point
    if points is not None and abs(len(data) - points) > 1:
        raise FitError(f"{path}: {len(data)} points, expected {points}")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0) or any(np.any(data[:, 2 * k] != scale) for k in range(vectors)):
        raise FitError(f"{path}: the swept value does not rise or differs between vectors")
    return (scale, *(data[:, 2 * k + 1] for k in range(vectors)))


def read_temperature(log):
    found = set(re.findall(r"Doing analysis at TEMP = (\S+)", log))
    if len(found) != 1:
        raise FitError(f"expected one analysis temperature in the log, found {sorted(found)}")
    return float(found.pop())


def read_y(log, source="log"):
    """The stage's Y matrix at FREQUENCY, rows and columns in the order of PORTS."""
    y = np.zeros((len(PORTS), len(PORTS)), dtype=complex)
    for row, port in enumerate(PORTS):
        for column, driven in enumerate(PORTS):
            name = f"y_{port}_{driven}"
            values = read_figures(log, [f"{name}_re", f"{name}_im"], source)
            y[row, column] = complex(values[f"{name}_re"], values[f"{name}_im"])
    return y


# fits

def fit_transconductance(v, current, span=GATE_FIT_SPAN, order=GATE_FIT_ORDER):
    """Taylor coefficients I0, gm, gm2, gm3 of the drain current about v = 0, from a
    polynomial fit over |v| <= span."""
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(v) <= span * (1 + 1e-9)
    if inside.sum() < 2 * order + 1 or v[inside].min() > -0.9 * span or v[inside].max() < 0.9 * span:
        raise FitError(f"the gate sweep does not cover +-{span} V about the bias")
    coefficients = np.polynomial.polynomial.polyfit(v[inside], current[inside], order)
    i0, gm, gm2, gm3 = (float(c) for c in coefficients[:4])
    if not (i0 > 0 and gm > 0):
        raise FitError(f"the gate sweep gives I0 = {i0} A and gm = {gm} S")
    return {"i0": i0, "gm": gm, "gm2": gm2, "gm3": gm3}


def soft_knee(u, n):
    return u / (1 + np.abs(u) ** n) ** (1 / n)


def knee_factor(vd, vc, vd0, vc0, vknee, vsat, nknee, lam):
    """The drain's knee as in the model, 1 at the bias."""
    x = (vd - vc + vknee) / vsat
    x0 = (vd0 - vc0 + vknee) / vsat
    return soft_knee(x, nknee) / soft_knee(x0, nknee) * (1 + lam * (vd - vd0))


def fit_knee(vd, current, vd0, vc0, i0):
    """Knee offset, width and sharpness and the channel-length term from a drain sweep."""
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.min() > 0.1 or vd.max() < vd0:
        raise FitError("the drain sweep does not reach from the knee to the bias")

    def residual(p):
        return knee_factor(vd, vc0, vd0, vc0, *p) - current / i0

    result = least_squares(residual, [vc0 - 0.1, 0.15, 1.5, 0.01],
                           bounds=([-1.0, 0.01, 1.0, 0.0], [3.0, 2.0, 10.0, 1.0]), max_nfev=5000)
    worst = float(np.max(np.abs(result.fun)))
    if result.status < 0 or worst > 0.05:
        raise FitError(f"the knee fit misses the drain sweep by {100 * worst:.1f} % of I0")
    vknee, vsat, nknee, lam = (float(p) for p in result.x)
    return {"vknee": vknee, "vsat": vsat, "nknee": nknee, "lambda": lam}, worst


def knee_conductance(knee, vd0, vc0, i0, step=1e-4):
    """Drain conductance of the knee term at the bias."""
    factor = [knee_factor(vd0 + sign * step, vc0, vd0, vc0, knee["vknee"], knee["vsat"],
                          knee["nknee"], knee["lambda"]) for sign in (1, -1)]
    return i0 * (factor[0] - factor[1]) / (2 * step)


def replica_current(v, ispec, vth, vslope):
    return ispec * np.log1p(np.exp((v - vth) / vslope)) ** 2


def fit_replica(v, current, vrep, iref=IREF):
    """The replica's diode branch, moved so that it carries iref at exactly vrep."""
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (v.min() < vrep < v.max()) or np.any(current <= 0):
        raise FitError("the rep sweep does not straddle the bias with positive current")

    def residual(p):
        return np.log(replica_current(v, *p) / current)

    result = least_squares(residual, [iref, vrep - 0.2, 0.05],
                           bounds=([1e-7, -1.0, 1e-3], [1.0, 2.0, 1.0]), max_nfev=5000)
    worst = float(np.max(np.abs(result.fun)))
    if result.status < 0 or worst > 0.05:
        raise FitError(f"the replica fit misses the rep sweep by {100 * worst:.1f} %")
    ispec, vth, vslope = (float(p) for p in result.x)
    # vth moved so that the branch carries iref at vrep
    vth = vrep - vslope * np.log(np.expm1(np.sqrt(iref / ispec)))
    return {"ispec": ispec, "vth": float(vth), "vslope": vslope}, worst


def model_y(rg, cgg, cgd, cout, gout, gm, gds, frequency=FREQUENCY):
    """The model's two-port Y matrix (g, d) with s at ground, as in the Verilog-A."""
    jw = 2j * math.pi * frequency
    gate = 1 / rg
    # internal gate voltage per volt at g and per volt at d
    total = gate + jw * (cgg + cgd)
    a1 = gate / total
    a2 = jw * cgd / total
    return np.array([[gate * (1 - a1), -gate * a2],
                     [gm * a1 - jw * cgd * a1, gm * a2 + gds + gout + jw * cout + jw * cgd * (1 - a2)]])


def fit_admittance(y, gm, gds, frequency=FREQUENCY):
    """Rg, Cgg, Cgd, Cout and gout from y11, y12 and y22 of the transistors (g and d,
    s at ground).

    y21 is left out: its phase carries the cascode's delay, which the model has not.
    Errors in y12 are taken against sqrt(|y11 y22|), because Re(y12) comes through the
    cascode's middle node, which the model has not either.
    """
    y = np.asarray(y)
    if y.shape != (2, 2) or not np.all(np.isfinite(y)) or np.any(y == 0):
        raise FitError(f"the Y matrix is not a usable 2 x 2 matrix: {y}")
    if not (y[0, 0].imag > 0 and y[0, 0].real > 0 and y[1, 1].imag > 0 and y[0, 1].imag < 0
            and y[1, 0].real > 0):
        raise FitError("the Y matrix does not look like a common-source stage (ports swapped?)")
    w = 2 * math.pi * frequency
    start = np.array([(1 / y[0, 0]).real, y[0, 0].imag / w, -y[0, 1].imag / w,
                      y[1, 1].imag / w, y[1, 1].real - gds])
    scale = np.abs(start) + np.array([1.0, 1e-15, 1e-16, 1e-15, 1e-6])
    size = {(0, 0): abs(y[0, 0]), (0, 1): math.sqrt(abs(y[0, 0] * y[1, 1])), (1, 1): abs(y[1, 1])}

    def residual(p):
        model = model_y(*(p * scale), gm, gds, frequency)
        error = [(model[ij] - y[ij]) / size[ij] for ij in size]
        return [part for value in error for part in (value.real, value.imag)]

    result = least_squares(residual, start / scale, bounds=([1e-3, 0, 0, 0, -np.inf], np.inf))
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or worst > 0.02:
        raise FitError(f"the admittance fit misses by {100 * worst:.1f} %: {result.message}")
    rg, cgg, cgd, cout, gout = (float(p) for p in result.x * scale)
    return {"rg": rg, "cgg": cgg, "cgd": cgd, "cout": cout, "gout": gout}, worst


def fit_noise(drain_noise, gate_noise, p, temperature_c, frequency=FREQUENCY):
    """Channel and gate noise currents that, with Rg's own thermal noise, give the
    short-circuit noise densities measured at drain and gate (A/sqrt(Hz))."""
    if not (drain_noise > 0 and gate_noise > 0):
        raise FitError(f"noise densities must be positive, got {drain_noise} and {gate_noise}")
    four_kt = 4 * BOLTZMANN * (temperature_c + 273.15)
    w = 2 * math.pi * frequency
    divider = abs(1 + 1j * w * p["rg"] * (p["cgg"] + p["cgd"])) ** 2
    rg_at_gate = four_kt * p["rg"] * (w * (p["cgg"] + p["cgd"])) ** 2 / divider
    rg_at_drain = four_kt * p["rg"] * p["gm"] ** 2 / divider

    # Part of Re(y11) is the channel's non-quasi-static resistance, which is no thermal
    # resistor, so Rg's noise is scaled down where it alone would exceed the gate's.
    rg_noise = min(1.0, gate_noise ** 2 / rg_at_gate)
    sig = gate_noise ** 2 - rg_noise * rg_at_gate
    sid = drain_noise ** 2 - rg_noise * rg_at_drain
    if sid <= 0:
        raise FitError(f"Rg's noise alone exceeds the drain's ({drain_noise ** 2:.3g} A^2/Hz)")
    return {"sid": sid, "sig": max(sig, 0.0), "rgnoise": rg_noise, "fnoise": frequency}


def fit_stage(folder, log, bias):
    """Every model parameter from the stage run's log and sweep files."""
    folder = Path(folder)
    source = f"{folder}/stage.log"
    temperature = read_temperature(log)
    op = read_figures(log, ["op_id_a", "op_irep_a"], source)
    y = read_y(log, source)
    if abs(op["op_irep_a"] / IREF - 1) > 0.01:
        raise FitError(f"{source}: the replica carries {op['op_irep_a']} A at the circuit's V(rep)")
    p = {"vgs0": bias["g"] - bias["s"], "vd0": bias["d"], "vc0": bias["casc"]}

    vg, current = read_sweep(folder / "gate.dat", 1, round(2 * GATE_SPAN / GATE_STEP) + 1)
    p.update(fit_transconductance(vg - bias["g"], current))
    if abs(p["i0"] / op["op_id_a"] - 1) > 1e-3:
        raise FitError(f"the gate sweep gives I0 = {p['i0']} A, the operating point {op['op_id_a']} A")

    vd, current = read_sweep(folder / "drain.dat", 1, round(DRAIN_STOP / DRAIN_STEP) + 1)
    knee, knee_error = fit_knee(vd, current, bias["d"], bias["casc"], p["i0"])
    p.update(knee)
    gds = knee_conductance(knee, bias["d"], bias["casc"], p["i0"])

    vrep, current = read_sweep(folder / "rep.dat", 1, round(2 * REP_SPAN / REP_STEP) + 1)
    replica, rep_error = fit_replica(vrep, current, bias["rep"])
    p.update(replica)

    admittance, y_error = fit_admittance(y[:2, :2], p["gm"], gds)
    p.update(admittance)

    noise = read_figures(log, ["drain_noise", "gate_noise"], source)
    p.update(fit_noise(noise["drain_noise"], noise["gate_noise"], p, temperature))

    quality = {"y_error": y_error, "knee_error": knee_error, "rep_error": rep_error,
               "knee_gds": gds, "temperature_c": temperature}
    return p, y, quality


# model build and fit file

def compile_model(folder):
    """The model compiled by OpenVAF into folder; returns the OSDI file."""
    openvaf = shutil.which("openvaf")
    if not openvaf:
        raise FitError("openvaf not found on PATH")
    read_text(MODEL_SOURCE)
    target = Path(folder).resolve() / "lna_stage.osdi"
    target.unlink(missing_ok=True)
    result = subprocess.run([openvaf, str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise FitError(f"openvaf failed on {MODEL_SOURCE}: {result.stdout}{result.stderr}")
    return target


def write_fit(path, corner, bias, params, y, quality):
    record = {"corner": corner, "bias_v": bias, "params": params, "quality": quality,
              "ports": list(PORTS),
              "y_transistors": [[[value.real, value.imag] for value in row] for row in y]}
    Path(path).write_text(json.dumps(record, indent=2) + "\n")


def read_fit(path):
    """The model parameters of a fit file."""
    try:
        record = json.loads(read_text(path))
        params = record["params"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FitError(f"{path}: not a fit file ({error})") from None
    for name, value in params.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{path}: parameter {name} = {value!r}")
    return params
