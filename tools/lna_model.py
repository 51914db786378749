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
# The drain sweep starts at 0.2 V. Below it mid falls far enough for the parked dump
# cells to turn on and feed d from vdd through the cascode cells in reverse, which no
# knee describes; the drain comes down to about 0.5 V at ff_cold at the input P1dB.
DRAIN_START = 0.2
DRAIN_STOP = 1.6
DRAIN_STEP = 10e-3
REP_SPAN = 0.1
REP_STEP = 2e-3

# operating point of the whole circuit, read from the transistor run
OP_NODES = {"g": "xdut.g", "s": "xdut.s", "d": "xdut.d", "casc": "xdut.casc", "casc_lg": "xdut.casc_lg",
            "rep": "iref"}
LEAVES = ("lna_stage", "lna_tuning", "lna_bias")

# ports of the stage's Y parameters; vss is the reference
PORTS = ("g", "d", "s", "casc")

# Y parameter sweep of the stage, and the points of it that the admittance fit takes
# with their weights. 2.44 GHz counts twice; the band up to 4 times f0 keeps the cascode
# node's pole apart from the gate's RC.
SWEEP_POINTS = 40
SWEEP_STEP = 0.244e9
FIT_FREQUENCIES = {0.244e9: 1.0, 1.22e9: 1.0, 2.44e9: 2.0, 4.88e9: 1.0, 7.32e9: 1.0, 9.76e9: 1.0}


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
        f".subckt {WRAPPER} g s d casc casc_hg casc_lg rep vdd vss",
        f".model {MODEL_NAME}_fit {MODEL_NAME} {values}",
        f"nstage g s d casc rep vdd vss {MODEL_NAME}_fit",
        "* high gain: both cascode groups on one gate, the dump cells off inside the fit",
        "rjoin casc casc_hg 1",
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
        f"vl casc_lg 0 dc {b['casc_lg']:.9g}",
        f"vr rep 0 dc {b['rep']:.9g}",
        f"xdut g s d casc casc casc_lg rep vdd 0 {cell}",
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
        lines += ["", "* Y parameters over the fit's band"]
        for driven in PORTS:
            lines += [f"alter @v{driven[0]}[acmag] = 1",
                      f"ac lin {SWEEP_POINTS} {SWEEP_STEP:g} {SWEEP_POINTS * SWEEP_STEP:g}"]
            lines += [f"let sweep_{port} = -i(v{port[0]})" for port in PORTS]
            lines += [f"wrdata y_{driven}.dat " + " ".join(f"sweep_{port}" for port in PORTS),
                      f"alter @v{driven[0]}[acmag] = 0"]
        lines += [
            "",
            "* DC sweeps of gate, drain and rep",
            f"dc vg {b['g'] - GATE_SPAN:.9g} {b['g'] + GATE_SPAN:.9g} {GATE_STEP:g}",
            "wrdata gate.dat -i(vd)",
            f"dc vd {DRAIN_START:g} {DRAIN_STOP:g} {DRAIN_STEP:g}",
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


def load_table(path):
    """The numbers of a wrdata file as rows."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} not found")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None


def read_sweep(path, vectors=1, points=None):
    """A wrdata file of a DC sweep: the swept value and each vector written."""
    path = Path(path)
    data = load_table(path)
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


def read_y_sweep(folder, frequencies=FIT_FREQUENCIES):
    """The stage's Y matrices at the given frequencies, from the wrdata files of the
    sweep, one file a driven port with the current of every port."""
    wanted = sorted(frequencies)
    y = np.zeros((len(wanted), len(PORTS), len(PORTS)), dtype=complex)
    for column, driven in enumerate(PORTS):
        path = Path(folder) / f"y_{driven}.dat"
        data = load_table(path)
        # wrdata writes frequency, real and imaginary part for each vector
        if data.shape[1] != 3 * len(PORTS) or not np.all(np.isfinite(data)):
            raise FitError(f"{path}: expected {3 * len(PORTS)} finite columns, got shape {data.shape}")
        frequency = data[:, 0]
        if any(np.any(data[:, 3 * k] != frequency) for k in range(len(PORTS))):
            raise FitError(f"{path}: the frequency differs between vectors")
        for index, f in enumerate(wanted):
            rows = np.flatnonzero(np.abs(frequency - f) <= 1e-6 * f)
            if len(rows) != 1:
                raise FitError(f"{path}: no single point at {f:.6g} Hz")
            for row in range(len(PORTS)):
                y[index, row, column] = complex(data[rows[0], 3 * row + 1], data[rows[0], 3 * row + 2])
    return np.array(wanted), y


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
    if vd.min() > DRAIN_START + 1e-6 or vd.max() < vd0:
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


class Network:
    """Small-signal nodal equations of the model at one frequency: the ports first, in the
    order of PORTS, then the internal nodes. vss is the reference, named "0"."""

    NODES = PORTS + ("gi", "m", "x")

    def __init__(self, frequency):
        self.jw = 2j * math.pi * frequency
        self.index = {node: k for k, node in enumerate(self.NODES)}
        self.y = np.zeros((len(self.NODES), len(self.NODES)), dtype=complex)

    def transconductance(self, a, b, c, d, g):
        """A current g V(c, d) from node a to node b."""
        for node, sign in ((a, 1), (b, -1)):
            if node == "0":
                continue
            for control, control_sign in ((c, 1), (d, -1)):
                if control != "0":
                    self.y[self.index[node], self.index[control]] += sign * control_sign * g

    def admittance(self, a, b, y):
        self.transconductance(a, b, a, b, y)

    def capacitance(self, a, b, c):
        self.admittance(a, b, self.jw * c)

    def ports(self):
        """The Y matrix at the ports, the internal nodes eliminated."""
        n = len(PORTS)
        inner = self.y[n:, n:]
        return self.y[:n, :n] - self.y[:n, n:] @ np.linalg.solve(inner, self.y[n:, :n])

    def short_circuit_currents(self, a, b):
        """Port currents, ports held at 0 V, for a unit current source from a to b."""
        n = len(PORTS)
        source = np.zeros(len(self.NODES), dtype=complex)
        for node, sign in ((a, -1), (b, 1)):
            if node != "0":
                source[self.index[node]] += sign
        inner = np.linalg.solve(self.y[n:, n:], source[n:])
        return self.y[:n, n:] @ inner - source[:n]


def knee_slopes(p, step=1e-4):
    """Channel current's slopes against V(d, casc) and against V(d) at the bias, from the
    knee and the channel-length term."""
    def knee(vd, vc):
        return knee_factor(vd, vc, p["vd0"], p["vc0"], p["vknee"], p["vsat"], p["nknee"], p["lambda"])

    against_casc = -p["i0"] * (knee(p["vd0"], p["vc0"] + step) - knee(p["vd0"], p["vc0"] - step)) / (2 * step)
    return against_casc, p["i0"] * p["lambda"]


def stage_network(p, frequency=FREQUENCY):
    """The model of model/lna_stage.va linearised at its bias. p holds the admittance
    parameters, the transconductances, the knee's slopes gk (against V(d, casc)) and gl
    (against V(d)), and gmb = body gm."""
    net = Network(frequency)
    net.admittance("g", "gi", 1 / p["rg"])
    net.capacitance("gi", "s", p["cgs"])
    net.capacitance("gi", "m", p["cgm"])
    net.capacitance("gi", "0", p["cgb"])
    net.capacitance("gi", "d", p["cgd"])

    # input cells, m to s
    for control, g in ((("gi", "s"), p["gm"]), (("0", "s"), p["gmb"]), (("d", "casc"), p["gk"]),
                       (("d", "0"), p["gl"]), (("m", "s"), p["gds"])):
        net.transconductance("m", "s", *control, g)
    net.capacitance("m", "s", p["cms"])

    # cascode through its lag node, x held at rx = 1 ohm here
    net.transconductance("0", "x", "casc", "0", p["gmc"])
    net.transconductance("0", "x", "0", "m", p["gmm"])
    net.admittance("x", "0", 1 + net.jw * p["tau"])
    net.transconductance("d", "m", "x", "0", 1.0)

    net.capacitance("m", "0", p["cmb"])
    net.capacitance("m", "d", p["cmd"])
    net.capacitance("casc", "m", p["cmc"])
    net.capacitance("casc", "d", p["cdc"])
    net.capacitance("casc", "0", p["ccb"])
    net.capacitance("s", "0", p["csb"])
    net.capacitance("d", "0", p["cout"])
    net.admittance("d", "s", p["gout"])
    return net


def model_y(p, frequency=FREQUENCY):
    """The model's Y matrix at the ports, in the order of PORTS."""
    return stage_network(p, frequency).ports()


# admittance parameters of the fit, with their scales
ADMITTANCE = {"rg": 1.0, "cgs": 1e-15, "cgm": 1e-15, "cgb": 1e-15, "cgd": 1e-15, "gm": 1e-3,
              "gmb": 1e-3, "gds": 1e-3, "gmc": 1e-3, "gmm": 1e-3, "tau": 1e-12, "cms": 1e-15,
              "cmb": 1e-15, "cmd": 1e-15, "cmc": 1e-15, "cdc": 1e-15, "ccb": 1e-15, "csb": 1e-15,
              "cout": 1e-15, "gout": 1e-3}


def admittance_start(y, frequency=FREQUENCY):
    """Starting values from the Y matrix at FREQUENCY; the fit moves every one of them."""
    w = 2 * math.pi * frequency
    g, d, s, c = (PORTS.index(port) for port in ("g", "d", "s", "casc"))
    cgg = y[g, g].imag / w
    gm = 1.07 * abs(y[d, g])
    cdc = max(-y[c, d].imag / w, 1e-15)
    ccasc = max(y[c, c].imag / w, 3e-15)
    return {"rg": max((1 / y[g, g]).real, 1.0), "cgs": 0.35 * cgg, "cgm": 0.2 * cgg, "cgb": 0.2 * cgg,
            "cgd": max(-y[g, d].imag / w, 1e-16), "gm": gm, "gmb": 0.14 * gm,
            "gds": max(y[d, c].real, 0.02 * gm), "gmc": 0.8 * gm, "gmm": 0.8 * gm, "tau": 0.5e-12,
            "cms": 0.2 * cgg, "cmb": 0.2 * cgg, "cmd": 0.1 * cgg, "cmc": 0.4 * ccasc, "cdc": cdc,
            "ccb": 0.3 * ccasc, "csb": 0.1 * cgg, "cout": max(y[d, d].imag / w - cdc, 1e-15),
            "gout": 0.0}


def fit_admittance(frequencies, y, gk, gl, weights=None):
    """The admittance parameters from the stage's Y matrices at several frequencies, with
    the knee's slopes gk and gl held. Each entry's error is taken against sqrt(|yii yjj|)
    at its frequency; returns the parameters and the worst weighted error."""
    frequencies = np.asarray(frequencies, dtype=float)
    y = np.asarray(y)
    if y.shape != (len(frequencies), len(PORTS), len(PORTS)) or not np.all(np.isfinite(y)):
        raise FitError(f"the Y matrices are not {len(frequencies)} usable {len(PORTS)} x {len(PORTS)} matrices")
    weights = np.ones(len(frequencies)) if weights is None else np.asarray(weights, dtype=float)
    at_f0 = int(np.argmin(np.abs(frequencies - FREQUENCY)))
    if abs(frequencies[at_f0] / FREQUENCY - 1) > 1e-6:
        raise FitError(f"the Y matrices hold no point at {FREQUENCY:g} Hz")
    y0 = y[at_f0]
    g, d, s, c = (PORTS.index(port) for port in ("g", "d", "s", "casc"))
    if not (y0[g, g].imag > 0 and y0[g, g].real > 0 and y0[d, d].imag > 0 and y0[d, g].real > 0
            and y0[s, g].real < 0 and y0[c, c].imag > 0):
        raise FitError("the Y matrix does not look like a cascode stage (ports swapped?)")

    names = list(ADMITTANCE)
    scale = np.array([ADMITTANCE[name] for name in names])
    start = admittance_start(y0)
    sizes = [np.sqrt(np.outer(np.abs(np.diag(m)), np.abs(np.diag(m)))) for m in y]

    def parameters(x):
        return dict(zip(names, x * scale), gk=gk, gl=gl)

    def residual(x):
        p = parameters(x)
        parts = []
        for f, measured, size, weight in zip(frequencies, y, sizes, weights):
            error = ((model_y(p, f) - measured) / size * weight).ravel()
            parts += [error.real, error.imag]
        return np.concatenate(parts)

    lower = np.zeros(len(names))
    lower[names.index("rg")] = 0.1
    lower[names.index("gout")] = -np.inf
    x0 = np.clip(np.array([start[name] for name in names]) / scale, lower + 1e-9, np.inf)
    result = least_squares(residual, x0, bounds=(lower, np.inf), max_nfev=20000)
    worst = float(np.max(np.abs(result.fun)))
    if result.status <= 0 or worst > 0.1:
        raise FitError(f"the admittance fit misses by {100 * worst:.1f} %: {result.message}")
    p = parameters(result.x)
    return {name: float(p[name]) for name in names}, worst


def mid_pole(p):
    """Time constant of the cascode node: every capacitance on m over the cascode's
    conductance from m."""
    return (p["cgm"] + p["cms"] + p["cmb"] + p["cmd"] + p["cmc"]) / p["gmm"]


def cascode_curve(i0, gmc, slope):
    """cspec and cvth of the cascode's curve cspec ln(1 + exp((u - cvth) / slope))^2 that
    carries i0 at u = 0 with a slope of gmc."""
    if not (i0 > 0 and gmc > 0 and slope > 0):
        raise FitError(f"cascode curve needs positive i0, gmc and slope, got {i0}, {gmc}, {slope}")

    # i'/i = 2 sigmoid(z) / (slope ln(1 + e^z)) falls from 2 / slope as z rises
    def ratio(z):
        return 2 / (slope * (1 + math.exp(-z)) * math.log1p(math.exp(z)))

    target = gmc / i0
    if target >= 2 / slope:
        raise FitError(f"a cascode slope of {gmc} S at {i0} A is steeper than the curve allows")
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if ratio(middle) > target:
            low = middle
        else:
            high = middle
    z = 0.5 * (low + high)
    return {"cspec": i0 / math.log1p(math.exp(z)) ** 2, "cvth": -z * slope, "cslope": slope}


def fit_noise(drain_noise, gate_noise, p, temperature_c, frequency=FREQUENCY):
    """Channel and gate noise currents that, with Rg's own thermal noise, give the
    short-circuit noise densities measured at drain and gate (A/sqrt(Hz))."""
    if not (drain_noise > 0 and gate_noise > 0):
        raise FitError(f"noise densities must be positive, got {drain_noise} and {gate_noise}")
    net = stage_network(p, frequency)
    g, d = PORTS.index("g"), PORTS.index("d")

    def powers(a, b):
        currents = net.short_circuit_currents(a, b)
        return abs(currents[g]) ** 2, abs(currents[d]) ** 2

    rg_gate, rg_drain = (4 * BOLTZMANN * (temperature_c + 273.15) / p["rg"] * power
                         for power in powers("g", "gi"))
    sig_gate, sig_drain = powers("gi", "s")
    sid_gate, sid_drain = powers("m", "s")

    # Part of Re(y11) is the channel's non-quasi-static resistance, which is no thermal
    # resistor, so Rg's noise is scaled down where it alone would exceed the gate's.
    rg_noise = min(1.0, gate_noise ** 2 / rg_gate)
    gate_rest = gate_noise ** 2 - rg_noise * rg_gate
    drain_rest = drain_noise ** 2 - rg_noise * rg_drain
    sig, sid = np.linalg.solve([[sig_gate, sid_gate], [sig_drain, sid_drain]], [gate_rest, drain_rest])
    if sig < 0:
        sig, sid = 0.0, drain_rest / sid_drain
    if sid <= 0:
        raise FitError(f"Rg's and the gate's noise alone exceed the drain's ({drain_noise ** 2:.3g} A^2/Hz)")
    return {"sid": float(sid), "sig": float(sig), "rgnoise": rg_noise, "fnoise": frequency}


def fit_stage(folder, log, bias):
    """Every model parameter from the stage run's log and sweep files."""
    folder = Path(folder)
    source = f"{folder}/stage.log"
    temperature = read_temperature(log)
    op = read_figures(log, ["op_id_a", "op_irep_a"], source)
    y = read_y(log, source)
    frequencies, y_sweep = read_y_sweep(folder)
    if abs(op["op_irep_a"] / IREF - 1) > 0.01:
        raise FitError(f"{source}: the replica carries {op['op_irep_a']} A at the circuit's V(rep)")
    p = {"vgs0": bias["g"] - bias["s"], "vs0": bias["s"], "vd0": bias["d"], "vc0": bias["casc"],
         "vm0": bias["casc"] - (bias["g"] - bias["s"])}

    vg, current = read_sweep(folder / "gate.dat", 1, round(2 * GATE_SPAN / GATE_STEP) + 1)
    sweep = fit_transconductance(vg - bias["g"], current)
    if abs(sweep["i0"] / op["op_id_a"] - 1) > 1e-3:
        raise FitError(f"the gate sweep gives I0 = {sweep['i0']} A, the operating point {op['op_id_a']} A")
    p["i0"] = sweep["i0"]

    vrep, current = read_sweep(folder / "rep.dat", 1, round(2 * REP_SPAN / REP_STEP) + 1)
    replica, rep_error = fit_replica(vrep, current, bias["rep"])
    p.update(replica)

    # The channel current flows through the cascode node, whose own conductance gds
    # degenerates it at DC by gmm / (gmm + gds). The knee is fitted to the drain sweep
    # with that undone, and the admittances are fitted with the knee's slopes, twice over.
    vd, drain_current = read_sweep(folder / "drain.dat", 1, round((DRAIN_STOP - DRAIN_START) / DRAIN_STEP) + 1)
    degeneration = 1.0
    for _ in range(2):
        target = p["i0"] * (1 + (drain_current / p["i0"] - 1) / degeneration)
        knee, knee_error = fit_knee(vd, target, bias["d"], bias["casc"], p["i0"])
        p.update(knee)
        gk, gl = knee_slopes(p)
        admittance, y_error = fit_admittance(frequencies, y_sweep, gk, gl,
                                             [FIT_FREQUENCIES[f] for f in frequencies])
        degeneration = admittance["gmm"] / (admittance["gmm"] + admittance["gds"])
    p.update(admittance)

    # gm is the admittance fit's, at 2.44 GHz; gm2 and gm3 keep their ratio to gm from the
    # gate sweep
    gm_sweep = sweep["gm"]
    p["body"] = p.pop("gmb") / p["gm"]
    p["gm2"] = sweep["gm2"] * p["gm"] / gm_sweep
    p["gm3"] = sweep["gm3"] * p["gm"] / gm_sweep
    p.update(cascode_curve(p["i0"], p["gmc"], p["vslope"]))

    noise = read_figures(log, ["drain_noise", "gate_noise"], source)
    slopes = dict(zip(("gk", "gl"), knee_slopes(p)))
    p.update(fit_noise(noise["drain_noise"], noise["gate_noise"],
                       dict(p, gmb=p["body"] * p["gm"], **slopes), temperature))

    quality = {"y_error": y_error, "knee_error": knee_error, "rep_error": rep_error,
               "gm_sweep": gm_sweep, "gm_dc_ratio": p["gm"] * degeneration / gm_sweep,
               "mid_pole_s": mid_pole(p), "temperature_c": temperature,
               "fit_frequencies_hz": [float(f) for f in frequencies]}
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


def read_fit_record(path):
    """A fit file as written, with its parameters and the fit's quality figures."""
    try:
        record = json.loads(read_text(path))
        if not isinstance(record["params"], dict) or not isinstance(record["quality"], dict):
            raise TypeError("params and quality must be tables")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FitError(f"{path}: not a fit file ({error})") from None
    return record


def read_fit(path):
    """The model parameters of a fit file."""
    params = read_fit_record(path)["params"]
    for name, value in params.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{path}: parameter {name} = {value!r}")
    return params
