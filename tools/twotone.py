#!/usr/bin/env python3
"""Two-tone IIP3, P1dB and device stress of Coaly on transistors and on the fitted model, from
benches/twotone.sp, at several corners."""

import argparse
import csv
import datetime
import importlib.util
import os
import hashlib
import pickle
import re
import resource
import sys
import threading
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna_model  # noqa: E402
from lna_model import FitError  # noqa: E402
from ngspice_batch import CORNERS, Ngspice, SimulationError  # noqa: E402
from rfmeas import MeasurementError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "twotone.sp"
MODEL_BENCH = ROOT / "benches" / "model.py"
LIMITS = ROOT / "signoff" / "coaly.limits.toml"
RECORDS = ROOT / "build" / "records"
JOBS = 2

# the sign-off corners and the slow crossing with bcs passives at -40 C
RUN_CORNERS = dict(CORNERS, ss_cold_bcs=("mos_ss", "res_bcs", "cap_bcs", 1.08, -40))
DEFAULT_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_cold_bcs")

# the netlists that signoff/coaly.toml signs off
OWN = ROOT / "build" / "own"
CIRCUITS = ROOT / "circuits"
TRANSISTOR_FILES = (
    OWN / "lna_stage.spice",
    OWN / "lna_tuning.spice",
    CIRCUITS / "lna_bias.sp",
    CIRCUITS / "coaly.sp",
)
OWN_HEADING = "own extracted netlist"
CIRCUIT_SUBCIRCUITS = ("coaly", "lna_stage", "lna_tuning", "lna_bias", "inductor")
TRANSISTOR_NETLIST = ("lna_stage and lna_tuning from our own extracted netlist (build/own), "
                      "lna_bias, coaly and the inductors from their schematics (circuits/)")
LOW_GAIN_NETLIST = TRANSISTOR_NETLIST + ", in low gain (lg high)"
MODEL_NETLIST = ("lna_stage as one instance of model/lna_stage.va fitted at the corner on our own "
                 "extracted lna_stage, lna_tuning from our own extracted netlist (build/own), "
                 "lna_bias, coaly and the inductors from their schematics (circuits/)")


# two tones 10 MHz apart; every product lies on the 5 MHz grid of a 200 ns window
# The rectified beat moves the gate bias through Rb (about 180 ns), and IM3 reads
# 2 dB low until that has settled, so the window starts 400 ns after the tones.
TWO_TONE = (2.435e9, 2.445e9)
TWO_TONE_DBM = -40.0
TWO_TONE_LEVELS = (TWO_TONE_DBM, -34.0, -28.0)
TWO_TONE_SETTLE = 400e-9
TWO_TONE_WINDOW = 200e-9

# IM3 slope from one level to the next, flagged past this distance from 3 dB/dB
SLOPE_TOLERANCE = 0.5

# single tone, gain over the last 50 cycles of about 320 ns of tone
# The steps are 2 dB from -20 dBm on, where compression and the stress limits fall.
# The tone is this long for the slow corners, where the gate bias follows the rectified
# tone through Rb and the cascode cells' VDS keeps climbing. After 150 ns of tone it still
# rose 11.6 mV (ss_cold, -14 dBm) and 11.7 mV (ss_hot, -12 dBm) more than at -40 dBm, which
# the settle check refuses. After 320 ns it rose 4.6 and 3.8 mV there, and at most 7.7 mV
# (ss_cold, -10 dBm) at the higher inputs we ran, up to -6 dBm.
SINGLE_TONE = 2.44e9
SINGLE_TONE_SETTLE = 300e-9
SINGLE_TONE_WINDOW = 50 / SINGLE_TONE
SWEEP_DBM = [-40, -34, -28, -24, -20, -18, -16, -14, -12, -10, -8, -6, -4, -2, 0]

TONE_START = 110e-9
COMPRESSION_DB = 1.0
FLOOR_MARGIN_DB = 10.0

# device stress, SG13G2 Process Specification, Section 2.1 (NMOS, thin oxide)
STRESS_LIMITS_V = {"VGS": 1.65, "VGD": 1.65, "VDS": 1.8}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
STRESS_FILE = "stress.dat"

# ngspice's first time steps lift lo by tens of millivolts for a fraction of a
# picosecond, an artefact of the start of the run, so the peaks are taken from 1 ns on.
# The circuit holds its operating point from then until the enable edge at 5 ns.
STRESS_START = 1e-9

# A node pumped by the swing shows as a higher peak in the last window than in the one
# before. Both windows are long against the tone's period so that a slow climb still shows.
SETTLE_WINDOW = 60e-9
SETTLE_TOLERANCE_V = 0.01
SETTLE_SCOPE_V = 0.3

# low gain, lg high, on transistors only
# The model is fitted in high gain, so it never runs here.
LOW_GAIN_CORNERS = ("tt", "ss_cold", "ff_cold")

# two-tone levels
# At -40 dBm IM3 would stand only about 15 dB above the run's floor, and at -13 dBm the
# gain's expansion takes the IM3 slope from -19 dBm down to 2.0 (tt). From -31 to -19 dBm
# the slopes were 3.03 and 2.98 (tt), and IM3 at -31 dBm stood 33 dB (tt) and 39 dB
# (ff_cold) above the floor.
LOW_GAIN_LEVELS = (-31.0, -25.0, -19.0)

# single tone: -40 dBm for the small-signal gain, the -10 dBm of the specification's
# largest input, then 3 to 4 dB steps, since each run takes 5 to 28 minutes of CPU time
# A run of this script at tt in 2 dB steps (2026-12-25) put P1dB at -0.1 dBm and the largest safe
# input at -4.4 dBm, both between the points kept here.
# The tone runs 600 ns before its window rather than 300 ns. At ss_cold a 0 dBm tone
# pulls the average of g down by about 0.47 V at its onset, and Rb brings it back with a
# time constant of about 180 ns, so after 300 ns the input cells' VGS still rose 18 mV and
# the settle switch's 33 mV from one settle window to the next, which the settle check
# refuses.
LOW_GAIN_SWEEP_DBM = [-40, -10, -6, -3, 0, 3, 6]
LOW_GAIN_SINGLE_TONE_SETTLE = 600e-9

# simulator settings, with why they were changed and how they were checked
LOW_GAIN_OPTIONS = "reltol=1e-3 method=gear"
LOW_GAIN_TIME_STEP = "5p"
LOW_GAIN_OPTIONS_CHECK = (
    "The deck's 1e-4 takes ngspice to 0.1 ps steps at ff_cold under a strong tone, and at 1e-3 the "
    "trapezoidal rule stops on a time step too small at 0 dBm (tt). Gear damps the tanks at the "
    "deck's largest step of 10 ps, which cost 0.13 dB of gain at -40 dBm (tt), so the largest "
    "step is 5 ps. Checked once at tt against the deck's own settings: the gain at -40 dBm moved "
    "by 0.005 dB, the compression at 0 dBm by 0.023 dB, the least stress margin there by 3.2 mV, "
    "and IIP3 at -31 dBm per tone by 0.08 dB.")


@dataclass(frozen=True)
class GainMode:
    """The deck's lg, the two-tone levels and single-tone inputs of one gain mode, the
    deck's simulator options unless others are given, and the tag that names its files."""

    name: str
    lg: int
    levels: tuple
    sweep_dbm: tuple
    options: str | None = None
    time_step: str | None = None
    single_tone_settle: float = SINGLE_TONE_SETTLE
    tag: str = ""


HIGH_GAIN = GainMode("high gain", 0, TWO_TONE_LEVELS, tuple(SWEEP_DBM))
LOW_GAIN = GainMode("low gain", 1, LOW_GAIN_LEVELS, tuple(LOW_GAIN_SWEEP_DBM), LOW_GAIN_OPTIONS,
                    LOW_GAIN_TIME_STEP, LOW_GAIN_SINGLE_TONE_SETTLE, "low_gain")
MODES = {mode.name: mode for mode in (HIGH_GAIN, LOW_GAIN)}


def mode_of(result):
    """The gain mode a result was run in; results without one are high gain."""
    return MODES[result.get("mode", HIGH_GAIN.name)]


def corner_label(result):
    mode = mode_of(result)
    return result["corner"] if mode == HIGH_GAIN else f"{result['corner']} in {mode.name}"


# circuit under test

def expand(path, parents=()):
    """The text of a netlist file with its .include lines replaced by the included text."""
    path = Path(path).resolve()
    if path in parents:
        raise SimulationError(f"{path} includes itself")
    if not path.is_file():
        raise SimulationError(f"{path} not found")
    return expand_text(path.read_text(), path.parent, parents + (path,))


def expand_text(text, folder, parents=()):
    """A netlist text with its .include lines, relative to folder, replaced by the included text."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            lines.append(expand(Path(folder) / match.group(1).strip("\"'"), parents))
        else:
            lines.append(line)
    return "\n".join(lines)


def circuit_text(files, subcircuits=CIRCUIT_SUBCIRCUITS):
    """One text from the given netlist files, which must define each subcircuit exactly once.

    ngspice keeps the first of two definitions without a word, so a second one would
    silently run the wrong circuit.
    """
    text = "\n\n".join(expand(path) for path in files) + "\n"
    defined = [name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text,
                                                   re.IGNORECASE | re.MULTILINE)]
    for name in subcircuits:
        if defined.count(name) != 1:
            raise SimulationError(f"subcircuit {name} is defined {defined.count(name)} times, "
                                  "expected once")
    return text


def check_own_netlists():
    for path in TRANSISTOR_FILES[:2]:
        if not path.is_file():
            raise SimulationError(f"{path} not found; make core writes it")
        heading = path.read_text().splitlines()[0] if path.stat().st_size else ""
        if OWN_HEADING not in heading:
            raise SimulationError(f"{path} is not headed as our own extracted netlist")


def transistor_circuit():
    """Coaly on transistors, with the drawn leaves from our own extracted netlist."""
    check_own_netlists()
    return circuit_text(TRANSISTOR_FILES)


def leaf_netlist():
    """The three leaves of the transistor circuit, without coaly, as the model's fit takes them."""
    check_own_netlists()
    return circuit_text(TRANSISTOR_FILES[:3], lna_model.LEAVES)


def corner_header(deck):
    """The corner lines of a deck made for one corner, as a header file for lna_model."""
    lines = [line for line in deck.splitlines() if lna_model.corner_line(line)]
    if not any(line.startswith(".temp") for line in lines) or \
            not any(line.startswith(".param vdd=") for line in lines):
        raise SimulationError("the deck has no .temp or .param vdd line")
    return "* corner lines of the transistor decks\n" + "\n".join(lines) + "\n"


class ModelCircuit:
    """Coaly with its gain stage replaced by the model fitted at one corner.

    A bench runs it through lna_model.circuit_deck, so xdut becomes coaly_model and the
    corner lines come from the header the fit was made on.
    """

    def __init__(self, corner, header, netlist, params, osdi):
        self.corner = corner
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.params = params
        self.osdi = Path(osdi)

    def deck(self, bench_text, corner, folder=None):
        if corner != self.corner:
            raise SimulationError(f"the model was fitted at {self.corner}, not at {corner}")
        if not re.search(r"^\.param lg=0$", bench_text, re.MULTILINE):
            raise SimulationError("the model is fitted in high gain and runs with lg=0 only")
        try:
            return lna_model.circuit_deck(bench_text, self.header, self.netlist, self.params, self.osdi)
        except FitError as error:
            raise SimulationError(f"model deck: {error}") from None


def place_circuit(circuit, deck, corner, folder):
    """The deck to run: a netlist text goes beside it as circuit.sp, a circuit object with
    its own deck method (the model circuit) writes it."""
    if hasattr(circuit, "deck"):
        return circuit.deck(deck, corner, folder)
    (Path(folder) / "circuit.sp").write_text(circuit)
    return deck


# transistors of the circuit and their stress

def netlist_lines(text):
    """The element and dot lines of a netlist in lower case, each as its words, with
    comments dropped, continuations joined and .control blocks left out."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            if not control:
                raise SimulationError(".endc without .control")
            control = False
        elif control:
            continue
        elif line.startswith("+"):
            if not lines:
                raise SimulationError("a continuation line opens the netlist")
            lines[-1] += line[1:].split()
        else:
            lines.append(line.split())
    if control:
        raise SimulationError("a .control block has no .endc")
    return lines


def names_before_parameters(words):
    """The words up to the first parameter; a parameter written with spaces around its
    '=' would otherwise pass as a subcircuit name."""
    if any(word.startswith("=") or word.endswith("=") for word in words):
        raise SimulationError(f"parameter with a spaced '=' in: {' '.join(words)}")
    names = []
    for word in words:
        if word == "params:" or "=" in word:
            break
        names.append(word)
    return names


def subcircuits(lines):
    """The subcircuit definitions (name: ports and body) and the top-level lines."""
    definitions, top, current = {}, [], None
    for words in lines:
        if words[0] == ".subckt":
            if len(words) < 2:
                raise SimulationError(".subckt without a name")
            if current is not None:
                raise SimulationError(f"subcircuit {words[1]} is opened inside {current}")
            current = words[1]
            if current in definitions:
                raise SimulationError(f"subcircuit {current} is defined twice")
            definitions[current] = (names_before_parameters(words[2:]), [])
        elif words[0] == ".ends":
            if current is None:
                raise SimulationError(".ends outside a subcircuit")
            if len(words) > 1 and words[1] != current:
                raise SimulationError(f".ends {words[1]} closes subcircuit {current}")
            current = None
        elif current is None:
            top.append(words)
        else:
            definitions[current][1].append(words)
    if current is not None:
        raise SimulationError(f"subcircuit {current} has no .ends")
    return definitions, top


def mos_devices(text):
    """Every sg13_lv_nmos and sg13_lv_pmos that the top level of a netlist reaches through
    its own subcircuits, as (name, drain, gate, source) in ngspice's hierarchical names.

    A subcircuit port takes its parent's node, and 0 stays ground at every level. Calls of
    subcircuits the text does not define (the kit's rppd and cap_cmim) hold no MOS.
    """
    definitions, top = subcircuits(netlist_lines(text))
    devices = []

    def visit(lines, path, ports, stack):
        for words in lines:
            if not words[0].startswith("x"):
                continue
            names = names_before_parameters(words[1:])
            if len(names) < 2:
                raise SimulationError(f"instance {' '.join(words)} has no nodes")
            name = f"{path}.{words[0]}" if path else words[0]
            nodes = [ports.get(node, node if node == "0" or not path else f"{path}.{node}")
                     for node in names[:-1]]
            called = names[-1]
            if called in MOS_MODELS:
                if len(nodes) != 4:
                    raise SimulationError(f"{name}: a MOS takes drain, gate, source and bulk, "
                                          f"found {len(nodes)} nodes")
                devices.append((name, *nodes[:3]))
            elif called in definitions:
                own_ports, body = definitions[called]
                if len(nodes) != len(own_ports):
                    raise SimulationError(f"{name}: {len(nodes)} nodes for the {len(own_ports)} "
                                          f"ports of {called}")
                if called in stack:
                    raise SimulationError(f"subcircuit {called} instantiates itself")
                visit(body, name, dict(zip(own_ports, nodes)), stack + (called,))

    visit(top, "", {}, ())
    return devices


def stress_groups(devices):
    """Devices with the same drain, gate and source share one stress, and are named by the
    first of them with their count."""
    groups = {}
    for name, drain, gate, source in devices:
        key = (drain, gate, source)
        if key in groups:
            groups[key]["count"] += 1
        else:
            groups[key] = {"device": name, "count": 1, "nodes": key}
    return list(groups.values())


def stress_nodes(groups):
    return sorted({node for group in groups for node in group["nodes"]} - {"0"})


def with_stress_output(deck, nodes):
    """The deck with the stress nodes saved and written to their own file after the run."""
    match = re.search(r"^save (.*)$", deck, re.MULTILINE)
    if not match or len(re.findall(r"^save ", deck, re.MULTILINE)) != 1:
        raise SimulationError("the deck has no single save line")
    saved = match.group(1).split()
    deck = deck.replace(match.group(0), " ".join(["save"] + saved + [n for n in nodes if n not in saved]))
    write = ["set wr_singlescale", "set wr_vecnames",
             f"wrdata {STRESS_FILE} " + " ".join(f"v({node})" for node in nodes)]
    deck, count = re.subn(r"^(wrdata twotone\.dat .*)$", lambda found: "\n".join([found.group(1)] + write),
                          deck, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("the deck has no single wrdata line for twotone.dat")
    return deck


def read_stress(path, nodes, stop):
    """Time and the node voltages of a stress file, with ground as zeros."""
    time_s, data = read_wrdata(path, [f"v({node})" for node in nodes])
    if len(time_s) < 100 or np.any(np.diff(time_s) < 0) or time_s[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"{path}: time is not increasing up to {stop:.4g} s")
    voltages = {node: data[f"v({node})"] for node in nodes}
    voltages["0"] = np.zeros_like(time_s)
    return time_s, voltages


def device_stress(time_s, voltages, groups, stop, window=SETTLE_WINDOW):
    """For every group and terminal pair, the peak of |VGS|, |VGD| or |VDS| from STRESS_START
    to the end of the run, its margin to the limit, and its rise: how far its peak over the
    last window exceeds the one over the window before."""
    run = time_s >= STRESS_START
    last = time_s >= stop - window
    before = (time_s >= stop - 2 * window) & ~last
    if not (last.any() and before.any()) or stop - 2 * window < STRESS_START:
        raise MeasurementError(f"the run does not hold two settle windows of {window * 1e9:g} ns")
    if not groups:
        raise MeasurementError("the circuit has no MOS to take the stress of")
    stresses = []
    for group in groups:
        drain, gate, source = (voltages[node] for node in group["nodes"])
        for pair, wave in (("VGS", gate - source), ("VGD", gate - drain), ("VDS", drain - source)):
            magnitude = np.abs(wave)
            peak = magnitude[run].max()
            stresses.append({"device": group["device"], "count": group["count"], "pair": pair,
                             "peak_v": peak, "stress_margin_v": STRESS_LIMITS_V[pair] - peak,
                             "rise_v": magnitude[last].max() - magnitude[before].max()})
    return stresses


def worst_device(stresses):
    """The pair with the least margin; the first of equal ones."""
    worst = min(stresses, key=lambda stress: stress["stress_margin_v"])
    return {key: worst[key] for key in ("device", "count", "pair", "peak_v", "stress_margin_v")}


def check_settled(stresses, reference, tolerance=SETTLE_TOLERANCE_V, scope=SETTLE_SCOPE_V):
    """Refuses a run in which a pair within scope of its limit still rises by more than the
    tolerance beyond its rise in the reference run, the sweep's first input.

    The bias block's settle delay (about 100 kohm and 2 pF) is still charging at the end of
    every run, with or without a tone, so its own rise is taken out and only what the swing
    pumps remains. At the top of the sweep the rectified tone moves the gate bias through
    Rb (about 110 ns), which takes the settle switch's VGS up by tens of millivolts about
    1 V from its limit; a pair that far from its limit cannot set the figure, so it is let be.
    """
    rises = {(stress["device"], stress["pair"]): stress["rise_v"] for stress in reference}
    for stress in stresses:
        key = (stress["device"], stress["pair"])
        if key not in rises:
            raise MeasurementError(f"{stress['device']} {stress['pair']} is missing from the reference run")
        if stress["stress_margin_v"] < scope and stress["rise_v"] > rises[key] + tolerance:
            raise MeasurementError(
                f"{stress['device']} {stress['pair']} has not settled: its peak over the last "
                f"{SETTLE_WINDOW * 1e9:g} ns is {1000 * stress['rise_v']:.1f} mV above the one before, "
                f"against {1000 * rises[key]:.1f} mV at the sweep's first input")


def safe_input_dbm(pin, margin):
    """Input at which the circuit's stress margin first reaches zero; -inf where the first
    point is already over, None where the margin never reaches zero."""
    if margin[0] < 0:
        return -np.inf
    return crossing(pin, margin, 0.0)


def device_text(point):
    return point["device"] if point["count"] == 1 else f"{point['device']} ({point['count']})"


# model fit

def model_bench():
    """benches/model.py, whose ac run gives the operating point the fit is made at."""
    spec = importlib.util.spec_from_file_location("model_bench", MODEL_BENCH)
    if spec is None or not MODEL_BENCH.is_file():
        raise SimulationError(f"{MODEL_BENCH} not found")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class FitRuns:
    """What benches/model.py's gain_run needs of its setup."""

    def __init__(self, header, netlist, folder, ngspice, tolerated):
        self.header, self.netlist, self.folder, self.ngspice = header, netlist, folder, ngspice
        self.tolerated = tolerated

    def run(self, name, text):
        return self.ngspice.run(self.folder / name, name, text, tolerated=self.tolerated)


def fit_model(corner, deck, folder, osdi):
    """Fits the model at one corner as the sign-off's model bench does, on the header of the
    given deck and on the transistor runs' leaves, and checks its ac gain against theirs."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "netlist.spice"
    header.write_text(corner_header(deck))
    netlist.write_text(leaf_netlist())
    bench = model_bench()
    runs = FitRuns(header, netlist, folder, Ngspice(), bench.TOLERATED)
    try:
        transistor_gain, _, params, _, model_gain, _ = bench.fit_and_compare(runs, corner, osdi)
    except FitError as error:
        raise SimulationError(f"model fit at {corner}: {error}") from None
    fit = {"transistor_gain_db": transistor_gain, "model_gain_db": model_gain, "params": params}
    return ModelCircuit(corner, header, netlist, params, osdi), fit


def compile_model(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        return lna_model.compile_model(folder)
    except FitError as error:
        raise SimulationError(str(error)) from None


def iip3_limit_dbm(path=LIMITS):
    """The specification's least IIP3, from the locked limits."""
    try:
        with open(path, "rb") as file:
            rows = tomllib.load(file).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: {error}") from None
    found = [row for row in rows if row.get("name") == "iip3"]
    if len(found) != 1 or not isinstance(found[0].get("min"), (int, float)):
        raise SimulationError(f"{path}: no single iip3 row with a min")
    return float(found[0]["min"])


# deck

def deck_text(corner, tone_dbm, tones, f1, f2, settle, window, lg=0, options=None, time_step=None):
    """The bench with the corner's sections, the gain mode, this run's tones and absolute
    include paths; options, where given, replace those of the deck's .option line, and
    time_step the deck's largest time step."""
    mos, res, cap, vdd, temp = RUN_CORNERS[corner]
    replacements = [
        (r"^\.lib (\S+/cornerMOSlv\.lib) \S+$", rf".lib \1 {mos}"),
        (r"^\.lib (\S+/cornerRES\.lib) \S+$", rf".lib \1 {res}"),
        (r"^\.lib (\S+/cornerCAP\.lib) \S+$", rf".lib \1 {cap}"),
        (r"^\.temp \S+$", f".temp {temp}"),
        (r"^\.param vdd=\S+$", f".param vdd={vdd}"),
        (r"^\.param lg=\S+$", f".param lg={lg}"),
        (r"^\.param tone_dbm=.*$", f".param tone_dbm={tone_dbm} tones={tones} f1={f1} f2={f2}"),
        (r"^\.param tone_start=.*$", f".param tone_start={TONE_START} settle={settle} window={window}"),
        (r"^\.include circuit\.sp$", ".include circuit.sp"),
    ]
    if options is not None:
        replacements.append((r"^\.option reltol=\S+$", f".option {options}"))
    if time_step is not None:
        replacements.append((r"^\.csparam tstep=\S+$", f".csparam tstep={time_step}"))
    text = DECK.read_text()
    for pattern, new in replacements:
        text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"{DECK}: expected one line matching {pattern!r}, found {count}")
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return text.replace("../circuits/", f"{ROOT / 'circuits'}/")


class Simulator:
    """Runs the bench on one circuit, each run in its own folder."""

    def __init__(self, work, circuit, mode=HIGH_GAIN):
        if not DECK.is_file():
            raise SimulationError(f"{DECK} not found")
        if mode.lg and hasattr(circuit, "deck"):
            raise SimulationError(f"the model is fitted in high gain and does not run in {mode.name}")
        self.ngspice = Ngspice()
        self.work = Path(work).resolve()
        self.circuit = circuit
        self.mode = mode
        self.stress_found = None
        self.stress_lock = threading.Lock()

    def stress_devices(self, deck, folder):
        """The circuit's stress groups and their nodes, from the first deck that asks.

        Every run's deck differs from the others only in its parameters, so the circuit
        is flattened once.
        """
        with self.stress_lock:
            if self.stress_found is None:
                groups = stress_groups(mos_devices(expand_text(deck, folder)))
                self.stress_found = (groups, stress_nodes(groups))
            return self.stress_found

    def run(self, name, corner, tone_dbm, tones, f1, f2, settle, window, stress=False):
        """The run's time, v(rf_out) and drain peak, and with stress that of every device.

        The model circuit has no stage transistors, so no stress is taken on it.
        """
        folder = self.work / corner / name
        folder.mkdir(parents=True, exist_ok=True)
        for old in ("twotone.dat", STRESS_FILE):
            (folder / old).unlink(missing_ok=True)
        deck = deck_text(corner, tone_dbm, tones, f1, f2, settle, window, self.mode.lg, self.mode.options,
                         self.mode.time_step)
        deck = place_circuit(self.circuit, deck, corner, folder)
        groups = None
        if stress and not isinstance(self.circuit, ModelCircuit):
            groups, nodes = self.stress_devices(deck, folder)
            deck = with_stress_output(deck, nodes)
        # The kit's rppd makes the first operating-point matrix singular, and gmin stepping
        # clears it, so that warning alone is no failure; a lost run still lacks its data.
        log = self.ngspice.run(folder, "run", deck, tolerated=("singular matrix",))

        found = re.findall(r"^vd_max\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{folder}/run.log: no single vd_max line")
        vd_max = float(found[0])
        stop = TONE_START + settle + window
        time_s, rf_out = read_wave(folder / "twotone.dat", stop)
        stresses = None
        if groups is not None:
            stress_time, voltages = read_stress(folder / STRESS_FILE, nodes, stop)
            stresses = device_stress(stress_time, voltages, groups, stop)
        return time_s, rf_out, vd_max, stresses


def read_wave(path, stop):
    if not path.is_file():
        raise MeasurementError(f"{path} not found")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: expected two finite columns of time and v(rf_out)")
    time_s, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time_s) < 0) or time_s[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"{path}: time is not increasing up to {stop:.4g} s")
    return time_s, value


# measurements

def spectrum(time_s, value, start, window, frequencies):
    """Amplitudes at the given frequencies from an FFT over exactly one window."""
    samples = 1 << 15
    grid = start + np.arange(samples) * (window / samples)
    amplitude = np.abs(np.fft.rfft(np.interp(grid, time_s, value))) * 2 / samples
    result = []
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasurementError(f"{frequency:.6g} Hz is not a whole number of cycles in the window")
        result.append(amplitude[int(round(cycles))])
    return result


def db(ratio):
    return 20 * np.log10(ratio)


def incident(tone_dbm):
    """Incident amplitude (V) of a tone of the given available power from 50 ohm."""
    return np.sqrt(100 * 1e-3 * 10 ** (tone_dbm / 10))


def intercept_dbm(tone_dbm, tone, im3):
    """Input third-order intercept from one tone's power and the output amplitudes of a
    fundamental and its third-order product, which rise 1 and 3 dB per dB."""
    if not (tone > 0 and im3 > 0):
        raise MeasurementError(f"amplitudes must be positive, got {tone} and {im3}")
    return tone_dbm + db(tone / im3) / 2


def im3_slopes(two_tones, levels=TWO_TONE_LEVELS):
    """IM3 slope (dB/dB) from each two-tone level to the next and IIP3 at every level, from
    the worse IM3 product and the weaker tone of each run."""
    found = [run.get("pin_dbm") for run in two_tones]
    if found != list(levels):
        raise MeasurementError(f"two-tone runs at {found} dBm, expected {list(levels)} dBm in that order")
    for run in two_tones:
        for key in ("tone_v", "im3_v"):
            try:
                value = float(run[key])
            except (KeyError, TypeError, ValueError):
                raise MeasurementError(f"two-tone run at {run['pin_dbm']:g} dBm has no {key}") from None
            if not (np.isfinite(value) and value > 0):
                raise MeasurementError(f"two-tone run at {run['pin_dbm']:g} dBm has {key} {value}, "
                                       "expected a finite positive amplitude")
    im3_db = [db(run["im3_v"]) for run in two_tones]
    slopes = [(im3_db[i + 1] - im3_db[i]) / (levels[i + 1] - levels[i]) for i in range(len(levels) - 1)]
    intercepts = [intercept_dbm(run["pin_dbm"], run["tone_v"], run["im3_v"]) for run in two_tones]
    return slopes, intercepts


def slope_is_off(slope, tolerance=SLOPE_TOLERANCE):
    return abs(slope - 3) > tolerance


def crossing(x, y, level):
    """First x at which y, sampled in order, reaches level, by linear interpolation."""
    for i in range(1, len(x)):
        if (y[i - 1] - level) * (y[i] - level) <= 0 and y[i] != y[i - 1]:
            return x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1])
    return None


def run_name(kind, tone_dbm):
    """single_tone_10 for -10 dBm, single_tone_plus_4 for +4 dBm."""
    if tone_dbm > 0:
        return f"{kind}_plus_{tone_dbm:.0f}"
    return f"{kind}_{abs(tone_dbm):.0f}"


def two_tone(sim, corner, tone_dbm):
    f1, f2 = TWO_TONE
    spacing = f2 - f1
    name = run_name("two_tone", tone_dbm)
    time_s, rf_out, vd_max, _ = sim.run(name, corner, tone_dbm, 2, f1, f2, TWO_TONE_SETTLE,
                                        TWO_TONE_WINDOW)
    start = TONE_START + TWO_TONE_SETTLE
    lower_im3, tone1, tone2, upper_im3 = spectrum(
        time_s, rf_out, start, TWO_TONE_WINDOW, [f1 - spacing, f1, f2, f2 + spacing])
    # empty bins halfway between products show the floor of the run
    empty = spectrum(time_s, rf_out, start, TWO_TONE_WINDOW,
                     [f1 + k * spacing + spacing / 2 for k in range(-4, 4)])
    floor = max(empty)
    if min(lower_im3, upper_im3) < floor * 10 ** (FLOOR_MARGIN_DB / 20):
        raise MeasurementError(f"{name}: IM3 is within {FLOOR_MARGIN_DB:g} dB of the run's floor")
    tone = min(tone1, tone2)
    iip3 = [intercept_dbm(tone_dbm, tone, im3) for im3 in (lower_im3, upper_im3)]
    return {
        "pin_dbm": tone_dbm,
        "tone_v": tone,
        "im3_v": max(lower_im3, upper_im3),
        "tone_dbv": db(tone),
        "im3_lower_dbv": db(lower_im3),
        "im3_upper_dbv": db(upper_im3),
        "gain_db": db(tone / incident(tone_dbm)),
        "im3_dbc": db(max(lower_im3, upper_im3) / tone),
        "floor_dbc": db(floor / tone),
        "iip3_lower_dbm": iip3[0],
        "iip3_upper_dbm": iip3[1],
        "iip3_dbm": min(iip3),
        "vd_max": vd_max,
    }


def single_tone(sim, corner, tone_dbm, settle=SINGLE_TONE_SETTLE):
    name = run_name("single_tone", tone_dbm)
    time_s, rf_out, vd_max, stresses = sim.run(name, corner, tone_dbm, 1, SINGLE_TONE, SINGLE_TONE,
                                               settle, SINGLE_TONE_WINDOW, stress=True)
    start = TONE_START + settle
    (tone,) = spectrum(time_s, rf_out, start, SINGLE_TONE_WINDOW, [SINGLE_TONE])
    point = {"pin_dbm": tone_dbm, "gain_db": db(tone / incident(tone_dbm)), "vd_max": vd_max}
    if stresses is not None:
        point.update(worst_device(stresses), stresses=stresses)
    return point


def point_line(corner, point):
    line = f"{corner}, {point['pin_dbm']:g} dBm: gain {point['gain_db']:.2f} dB"
    if "stress_margin_v" not in point:
        return line
    return (f"{line}, worst {device_text(point)} {point['pair']} {point['peak_v']:.3f} V, "
            f"margin {point['stress_margin_v']:+.3f} V")


def power_sweep(sim, corner, pool, jobs=JOBS, powers=None, sweep=None, settle=SINGLE_TONE_SETTLE):
    """Runs the sweep (SWEEP_DBM unless given) a batch of powers at a time until compression
    and the first unsafe input are passed, or over exactly the given powers, with each
    tone settle long before its window.

    Only a sweep that stops by itself must find both; one over given powers gives None
    for either that it does not reach, and for the safe input where it takes no stress.
    """
    points = []
    if powers is not None:
        sweep_dbm = list(powers)
    else:
        sweep_dbm = list(SWEEP_DBM if sweep is None else sweep)
    for index in range(0, len(sweep_dbm), jobs):
        batch = sweep_dbm[index:index + jobs]
        new = list(pool.map(lambda p: single_tone(sim, corner, p, settle), batch))
        points += new
        for point in new:
            print(point_line(corner, point), flush=True)
            if "stresses" in point:
                check_settled(point["stresses"], points[0].get("stresses", []))
        small_signal = points[0]["gain_db"]
        compressed = points[-1]["gain_db"] <= small_signal - COMPRESSION_DB
        unsafe = points[-1].get("stress_margin_v", 0.0) < 0
        if compressed and unsafe and powers is None:
            break
    pin = [p["pin_dbm"] for p in points]
    compression = [points[0]["gain_db"] - p["gain_db"] for p in points]
    p1db = crossing(pin, compression, COMPRESSION_DB)
    stressed = ["stress_margin_v" in p for p in points]
    if any(stressed) and not all(stressed):
        raise MeasurementError("the stress was taken at some inputs of the sweep only")
    safe_input = safe_input_dbm(pin, [p["stress_margin_v"] for p in points]) if all(stressed) else None
    if p1db is None and powers is None:
        raise MeasurementError(f"gain does not compress by {COMPRESSION_DB} dB up to {pin[-1]} dBm")
    # A sweep that stays safe to its last input has its largest safe input above the sweep.
    if safe_input is None and powers is None:
        safe_input = np.inf
    return points, p1db, safe_input


def expansion(points):
    """Largest gain above the first point of the sweep, in dB, and the input where it is."""
    peak = max(points, key=lambda point: point["gain_db"])
    return max(peak["gain_db"] - points[0]["gain_db"], 0.0), peak["pin_dbm"]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(circuit, corner, work, pool, jobs=JOBS, powers=None, mode=HIGH_GAIN):
    """Every figure of the record for one circuit at one corner in one gain mode, with its
    wall and CPU time. powers fixes the single-tone inputs (see power_sweep)."""
    started, cpu_before = time.monotonic(), cpu_seconds()
    sim = Simulator(work, circuit, mode)
    # The long two-tone runs are queued first, so the sweep fills the other slots.
    futures = [pool.submit(two_tone, sim, corner, level) for level in mode.levels]
    points, p1db, safe_input = power_sweep(sim, corner, pool, jobs, powers, mode.sweep_dbm,
                                           mode.single_tone_settle)
    two_tones = [future.result() for future in futures]
    slopes, intercepts = im3_slopes(two_tones, mode.levels)
    return {
        "corner": corner,
        "mode": mode.name,
        "main": two_tones[0],
        "two_tones": two_tones,
        "slopes": slopes,
        "intercepts": intercepts,
        "points": points,
        "expansion": expansion(points),
        "p1db": p1db,
        "safe_input": safe_input,
        "runs": len(two_tones) + len(points),
        "wall_s": time.monotonic() - started,
        "cpu_s": cpu_seconds() - cpu_before,
    }


# raw points for the plots

TWO_TONE_COLUMNS = ("pin_dbm", "tone_dbv", "im3_lower_dbv", "im3_upper_dbv", "iip3_dbm", "vd_max")
COMPRESSION_COLUMNS = ("pin_dbm", "gain_db", "vd_max", "stress_margin_v")


def write_points(folder, label, result, netlist):
    """Two CSV files a corner, each headed by a comment line that names the run and netlist.
    A sweep without stress, as on the model, has no stress_margin_v column.

    A mode with a tag puts it in front of the file names, so that the plots' search for
    twotone_*.csv and compression_*.csv finds the high-gain files alone.
    """
    corner = result["corner"]
    prefix = f"{mode_of(result).tag}_" if mode_of(result).tag else ""
    comment = f"# tools/twotone.py at {corner}, {label}: {netlist}"
    compression_columns = COMPRESSION_COLUMNS
    if not any("stress_margin_v" in point for point in result["points"]):
        compression_columns = tuple(c for c in COMPRESSION_COLUMNS if c != "stress_margin_v")
    paths = []
    for kind, rows, columns in (("twotone", result["two_tones"], TWO_TONE_COLUMNS),
                                ("compression", result["points"], compression_columns)):
        path = Path(folder) / f"{prefix}{kind}_{label}_{corner}.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w", newline="") as file:
            file.write(comment + "\n")
            writer = csv.writer(file)
            writer.writerow(columns)
            for row in rows:
                writer.writerow([f"{row[column]:.6g}" for column in columns])
        paths.append(path)
    return paths


# record

def limit_text(value, sweep=None):
    sweep = SWEEP_DBM if sweep is None else sweep
    if value == -np.inf:
        return f"below {sweep[0]} dBm"
    if value == np.inf:
        return f"above {sweep[-1]} dBm"
    return f"{value:.1f} dBm"


def time_text(result):
    return (f"{result['runs']} ngspice runs took {result['wall_s']:.0f} s of wall time and "
            f"{result['cpu_s']:.0f} s of ngspice CPU time")


def slope_spans(levels=TWO_TONE_LEVELS):
    return list(zip(levels[:-1], levels[1:]))


def slope_text(slope):
    return f"{slope:.2f}" + (" (off)" if slope_is_off(slope) else "")


def slope_notes(result, opening="The"):
    """A sentence for every IM3 slope that departs from 3 by more than the tolerance."""
    return [f"{opening} IM3 slope from {low:g} to {high:g} dBm per tone is {slope:.2f} dB/dB, which "
            f"departs from 3 by more than {SLOPE_TOLERANCE:g} dB/dB."
            for (low, high), slope in zip(slope_spans(mode_of(result).levels), result["slopes"])
            if slope_is_off(slope)]


def two_tone_rows(result):
    """The two-tone figures of one circuit at one corner: name, value, unit and condition."""
    main_run = result["main"]
    levels = mode_of(result).levels
    f1, f2 = TWO_TONE
    rows = [
        ("IIP3", f"{main_run['iip3_dbm']:.2f}", "dBm",
         f"worse of the two IM3 products, {levels[0]:g} dBm per tone at {f1 / 1e9:g} and {f2 / 1e9:g} GHz"),
        ("IIP3 from the lower product", f"{main_run['iip3_lower_dbm']:.1f}", "dBm", f"{(2 * f1 - f2) / 1e9:g} GHz"),
        ("IIP3 from the upper product", f"{main_run['iip3_upper_dbm']:.1f}", "dBm", f"{(2 * f2 - f1) / 1e9:g} GHz"),
        ("Gain per tone", f"{main_run['gain_db']:.2f}", "dB", f"{levels[0]:g} dBm per tone"),
        ("IM3", f"{main_run['im3_dbc']:.1f}", "dBc", f"{levels[0]:g} dBm per tone"),
        ("Spectrum floor", f"{main_run['floor_dbc']:.1f}", "dBc", "empty bins between the products"),
    ]
    rows += [(f"IM3 slope from {low:g} to {high:g} dBm per tone", f"{slope:.2f}", "dB/dB", "3 expected")
             for (low, high), slope in zip(slope_spans(levels), result["slopes"])]
    rows += [(f"IIP3 at {level:g} dBm per tone", f"{intercept:.2f}", "dBm", "worse of the two IM3 products")
             for level, intercept in zip(levels[1:], result["intercepts"][1:])]
    rows.append(("Drain peak with two tones", f"{main_run['vd_max']:.3f}", "V", f"{levels[0]:g} dBm per tone"))
    return rows


def fit_text(model):
    fit = model["fit"]
    params = fit["params"]
    return (f"The fit gives I0 = {1000 * params['i0']:.2f} mA, gm = {1000 * params['gm']:.2f} mS, "
            f"gm2 = {params['gm2']:.4g} A/V^2 and gm3 = {params['gm3']:.4g} A/V^3 about the bias. On the "
            f"ac testbench the model circuit's gain at 2.44 GHz is {fit['model_gain_db']:.2f} dB against "
            f"the transistors' {fit['transistor_gain_db']:.2f} dB "
            f"({fit['model_gain_db'] - fit['transistor_gain_db']:+.2f} dB).")


def corner_text(result, model=None):
    corner = result["corner"]
    sweep = mode_of(result).sweep_dbm
    mos, res, cap, vdd, temp = RUN_CORNERS[corner]
    lines = [f"## {corner_label(result)}", "", f"{mos}, {res} and {cap} at {vdd:g} V and {temp} C. "
             f"On transistors {time_text(result)}."]
    if model is not None:
        lines[-1] += f" On the model, with its fit, {time_text(model)}."
        lines += ["", fit_text(model)]

    lines += [""]
    if model is None:
        lines += ["| Figure | Value | Condition |", "|---|---|---|"]
        lines += [f"| {name} | {value} {unit} | {condition} |"
                  for name, value, unit, condition in two_tone_rows(result)]
    else:
        lines += ["| Figure | Transistors | Model | Condition |", "|---|---|---|---|"]
        lines += [f"| {name} | {value} {unit} | {model_value} {unit} | {condition} |"
                  for (name, value, unit, condition), (_, model_value, _, _)
                  in zip(two_tone_rows(result), two_tone_rows(model))]
    lines += [
        f"| Input P1dB | {result['p1db']:.1f} dBm | " + ("" if model is None else "not taken | ")
        + f"single tone at {SINGLE_TONE / 1e9:g} GHz |",
        f"| Largest gain expansion | {result['expansion'][0]:.2f} dB | " + ("" if model is None else "not taken | ")
        + f"at {result['expansion'][1]:g} dBm, above the gain at {sweep[0]} dBm |",
        f"| Largest safe input | {limit_text(result['safe_input'], sweep)} | "
        + ("" if model is None else "not taken | ") + "single tone, every MOS within its stress limits |",
        "",
    ]
    if model is None:
        notes = slope_notes(result)
    else:
        notes = slope_notes(result, "On transistors, the") + slope_notes(model, "On the model, the")
    if notes:
        lines += [" ".join(notes), ""]

    small_signal = result["points"][0]["gain_db"]
    transistors = {p["pin_dbm"]: p for p in result["points"]}

    def cells(p):
        return [f"{p['gain_db']:.2f}", f"{round(small_signal - p['gain_db'], 2) + 0.0:.2f}",
                f"{p['vd_max']:.3f}", device_text(p), p["pair"], f"{p['peak_v']:.3f}",
                f"{p['stress_margin_v']:+.3f}"]

    if model is None:
        lines += ["| Input (dBm) | Gain (dB) | Compression (dB) | Peak v(xdut.d) (V) | Worst device | "
                  "Pair | Peak (V) | Margin (V) |", "|---|---|---|---|---|---|---|---|"]
        lines += [f"| {p['pin_dbm']:g} | " + " | ".join(cells(p)) + " |" for p in result["points"]]
        return lines

    lines += ["The transistor sweep stops at the end of the batch of runs that has passed both P1dB "
              "and the first unsafe input. The model runs at the same inputs up to the "
              "transistors' P1dB, and no stress is taken on it.", "",
              "| Input (dBm) | Gain, transistors (dB) | Compression, transistors (dB) | "
              "Peak v(xdut.d), transistors (V) | Worst device, transistors | Pair | Peak (V) | "
              "Margin (V) | Gain, model (dB) | Peak v(xdut.d), model (V) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    modelled = {p["pin_dbm"]: p for p in model["points"]}
    for pin in sorted(set(transistors) | set(modelled)):
        p, m = transistors.get(pin), modelled.get(pin)
        lines.append(f"| {pin:g} | " + " | ".join([""] * 7 if p is None else cells(p))
                     + (" | | |" if m is None else f" | {m['gain_db']:.2f} | {m['vd_max']:.3f} |"))
    return lines


def slope_table_intro(levels=TWO_TONE_LEVELS):
    return (f"The two-tone test also runs at {levels[1]:g} and {levels[2]:g} dBm per tone. "
            "The table below gives IIP3 at each level and the IM3 slope between neighbouring levels, "
            f"which is 3 dB/dB for a third-order product. A slope marked (off) departs from 3 by more "
            f"than {SLOPE_TOLERANCE:g} dB/dB.")


def slope_table(results, models, levels=TWO_TONE_LEVELS):
    spans = [f"IM3 slope, {low:g} to {high:g} dBm (dB/dB)" for low, high in slope_spans(levels)]
    levels = [f"IIP3 at {level:g} dBm (dBm)" for level in levels]
    columns = ["Corner", "Circuit"] + levels + spans
    lines = ["", "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for result in results:
        for label, run in (("transistors", result), ("model", models.get(result["corner"]))):
            if run is not None:
                cells = [result["corner"], label] + [f"{value:.2f}" for value in run["intercepts"]]
                lines.append("| " + " | ".join(cells + [slope_text(slope) for slope in run["slopes"]]) + " |")
    return lines


def failure_text(failures):
    return [f"The run at {corner} stopped on an error, so it has no figures in this record. "
            f"The error reads \"{text}\"." for corner, text in failures]


def low_gain_text(results):
    """The low-gain part of the record: how it was run, its summary and slope tables."""
    levels, sweep = LOW_GAIN.levels, LOW_GAIN.sweep_dbm
    single_tone_ns = (LOW_GAIN.single_tone_settle + SINGLE_TONE_WINDOW) * 1e9
    lines = [
        "## Low gain",
        "",
        "With lg high, most of the cascode cells are parked and dump cells on vdd take their "
        "current, so the gain drops while the input match and bias stay. The low-gain runs take the same circuit, testbench, windows, stress limits, settle check and "
        "measurement code as the high-gain ones, with the deck's lg at 1. They run on transistors "
        "only: the model is fitted in high gain and is not run in low gain.",
        "",
        f"IIP3 comes from the worse IM3 product with {levels[0]:g} dBm per tone, since at -40 dBm "
        "the products would lie close to the spectrum's floor, and the two-tone test also runs at "
        f"{levels[1]:g} and {levels[2]:g} dBm per tone for the slopes. The single tone is swept "
        f"from {sweep[0]} dBm up to at most {sweep[-1]:+d} dBm and stops, as in high gain, once it "
        "has passed P1dB and the first unsafe input.",
        "",
        f"The single tone lasts {single_tone_ns:.0f} ns in low gain. Near P1dB in low gain the tone "
        "pulls the average of g down by about half a volt at its onset (0 dBm at ss_cold), and Rb "
        "brings it back with a time constant of about 180 ns. After the high-gain tone length the "
        "input cells' VGS and the settle switch's were still rising by 18 and 33 mV from one "
        "settle window to the next, which the settle check refuses.",
        "",
        f"The low-gain runs replace the deck's simulator options with `.option {LOW_GAIN_OPTIONS}`, "
        f"and its largest time step with {LOW_GAIN_TIME_STEP}s. {LOW_GAIN_OPTIONS_CHECK}",
        "",
        f"Run at {', '.join(result['corner'] for result in results) or 'no corner'}.",
        "",
        "| Corner | IIP3 (dBm) | IM3 (dBc) | Input P1dB (dBm) | Largest safe input | Gain (dB) | "
        "ngspice runs | Wall (s) | ngspice CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {r['corner']} | {r['main']['iip3_dbm']:.2f} | {r['main']['im3_dbc']:.1f} | "
              f"{r['p1db']:.1f} | {limit_text(r['safe_input'], sweep)} | {r['main']['gain_db']:.2f} | "
              f"{r['runs']} | {r['wall_s']:.0f} | {r['cpu_s']:.0f} |" for r in results]
    lines += ["", f"IM3 and gain per tone are those of the two-tone run at {levels[0]:g} dBm per tone.",
              "", slope_table_intro(levels)] + slope_table(results, {}, levels)
    return lines


def summary_text(results, models, limit_dbm):
    """The high-gain summary and slope tables."""
    lines = []
    lines += [
        "## Summary",
        "",
    ]
    if models:
        lines += [
            f"| Corner | IIP3, model (dBm) | Model margin to {limit_dbm:g} dBm (dB) | IIP3, transistors (dBm) | "
            f"Model minus transistors (dB) | Input P1dB, transistors (dBm) | "
            "Largest safe input, transistors | Gain, transistors (dB) | "
            "Gain, model (dB) |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for r in results:
            m = models[r["corner"]]["main"]
            lines.append(
                f"| {r['corner']} | {m['iip3_dbm']:.2f} | {m['iip3_dbm'] - limit_dbm:+.2f} | "
                f"{r['main']['iip3_dbm']:.2f} | {m['iip3_dbm'] - r['main']['iip3_dbm']:+.2f} | "
                f"{r['p1db']:.1f} | {limit_text(r['safe_input'])} | {r['main']['gain_db']:.2f} | "
                f"{m['gain_db']:.2f} |")
        lines += ["", "Gain is the gain per tone of the two-tone run at "
                  f"{TWO_TONE_DBM:g} dBm. Wall and CPU times of each part:", "",
                  "| Corner | Circuit | ngspice runs | Wall (s) | ngspice CPU (s) |", "|---|---|---|---|---|"]
        for r in results:
            m = models[r["corner"]]
            lines += [f"| {r['corner']} | transistors | {r['runs']} | {r['wall_s']:.0f} | {r['cpu_s']:.0f} |",
                      f"| {r['corner']} | model, with its fit | {m['runs']} | {m['wall_s']:.0f} | "
                      f"{m['cpu_s']:.0f} |"]
    else:
        lines += [
            f"| Corner | IIP3 (dBm) | Margin to {limit_dbm:g} dBm (dB) | Input P1dB (dBm) | "
            "Largest safe input | Gain (dB) | Wall (s) | ngspice CPU (s) |",
            "|---|---|---|---|---|---|---|---|",
        ]
        lines += [f"| {r['corner']} | {r['main']['iip3_dbm']:.2f} | {r['main']['iip3_dbm'] - limit_dbm:+.2f} | "
                  f"{r['p1db']:.1f} | {limit_text(r['safe_input'])} | {r['main']['gain_db']:.2f} | "
                  f"{r['wall_s']:.0f} | {r['cpu_s']:.0f} |" for r in results]
    lines += ["", slope_table_intro()] + slope_table(results, models)
    return lines


def record_text(results, netlist, date, wall_s, limit_dbm, models=None, jobs=JOBS, failures=(), low_gain=()):
    """The record of the finished corners; models maps a corner to the model's result there,
    with its fit, failures lists each failed corner with its error, and low_gain holds the
    finished corners in low gain."""
    models = models or {}
    low_gain = list(low_gain)
    f1, f2 = TWO_TONE
    cpu_s = sum(result["cpu_s"] for result in results + list(models.values()) + low_gain)
    corners = ", ".join(result["corner"] for result in results) or "no corner"
    single_tone_ns = (SINGLE_TONE_SETTLE + SINGLE_TONE_WINDOW) * 1e9
    lines = [
        "Generated by tools/twotone.py (`make twotone`); rerun the script to renew it.",
        "",
        "# Coaly linearity on transistors" + (" and on the model" if models else ""),
        "",
        "We run the whole circuit in ngspice as transistors, loaded by the mixer stand-in, "
        f"with {netlist}. The tones start {TONE_START * 1e9:.0f} ns into the run, once the "
        "bias has settled after enable. The two-tone spectrum is taken "
        f"{TWO_TONE_SETTLE * 1e9:.0f} ns later, when the gate bias has followed the rectified "
        f"beat. The single tone lasts {single_tone_ns:.0f} ns, and its gain is read over the "
        "last 50 cycles. Each window holds a whole number of cycles of every tone and product. "
        "Powers are available powers from 50 ohm, and gain is from the incident voltage to the "
        "mixer RF node.",
        "",
        f"IIP3 comes from the worse IM3 product with {TWO_TONE_DBM:g} dBm per tone at "
        f"{f1 / 1e9:g} and {f2 / 1e9:g} GHz, and P1dB from a single tone at "
        f"{SINGLE_TONE / 1e9:g} GHz.",
        "",
    ]
    if low_gain and results:
        lines += [
            "The circuit runs in high gain (lg low) except in the sections named low gain, which "
            "give their own levels and settings.",
            "",
        ]
    elif low_gain:
        lines += [
            "Every run here is in low gain (lg high). The section Low gain gives the levels and "
            "settings in which it departs from the high-gain ones above, and the rest is as above.",
            "",
        ]
    lines += [
        "Every single-tone run on transistors also takes the stress of each sg13_lv_nmos and "
        "sg13_lv_pmos in the circuit and the mixer stand-in, on or off, found by flattening the "
        "simulated netlist. The limits are those of the SG13G2 Process Specification, Section 2.1, "
        f"for the thin-oxide NMOS: |VGS| and |VGD| at most {STRESS_LIMITS_V['VGS']:g} V and |VDS| "
        f"at most {STRESS_LIMITS_V['VDS']:g} V, each taken as its peak over the run from "
        f"{STRESS_START * 1e9:g} ns on, enable edge and tone onset included. The first nanosecond "
        "is left out because ngspice's first time steps lift the mixer's lo gate by tens of "
        "millivolts for a fraction of a picosecond. A device's margin is the least of the three limits less "
        "their peaks, and devices with the same drain, gate and source are listed once, by the "
        "first name with their count in parentheses.",
        "",
        "A run counts only once its pumped nodes have settled. For every pair within "
        f"{SETTLE_SCOPE_V:g} V of its limit we compare its peak "
        f"over the last {SETTLE_WINDOW * 1e9:.0f} ns of the run with its peak over the "
        f"{SETTLE_WINDOW * 1e9:.0f} ns before, and the rise may exceed the same pair's rise at the "
        f"sweep's first input by at most {SETTLE_TOLERANCE_V * 1e3:.0f} mV. A run that fails this stops "
        "the record. Pairs further from their limit cannot set the figure, and at the top of the "
        "sweep the gate bias, which the rectified tone moves through Rb, still drifts by tens of "
        "millivolts there. The comparison takes out the bias block's settle delay (about 100 kohm and "
        "2 pF), which is still charging at the end of every run, whatever the input. The "
        "largest safe input is where the circuit's least margin crosses zero, interpolated "
        "between the inputs of the sweep.",
        "",
    ]
    if models:
        lines += [
            f"The specification's IIP3 of at least {limit_dbm:g} dBm is held on the model, so the "
            "model's margin is the one that counts and the transistors' figures are the reference "
            "it is judged against. At each corner the model is fitted as the sign-off's model "
            "bench fits it: the transistor circuit's ac testbench gives the operating point, "
            "lna_stage alone is swept and simulated there, and tools/lna_model.py fits "
            "model/lna_stage.va. The fit takes the same corner lines and the same leaves as the "
            "transistor runs. The model circuit has lna_stage replaced by one instance of the "
            "fitted model, with every other block as in the transistor circuit, and it runs the "
            "same testbench and the same measurement code.",
            "",
            "The model's drain current is a cubic in the gate voltage, fitted over 50 mV either "
            "side of the bias, times a drain knee. It is meant for small signals and does not "
            "compress like the transistors, so input P1dB and the device stress are taken from the "
            "transistors only. The model's single tone runs at the inputs of the transistor sweep "
            "up to their P1dB, and it is listed "
            "beside theirs for comparison.",
            "",
        ]
    else:
        lines += [
            f"The specification's IIP3 of at least {limit_dbm:g} dBm is held on the model, so these "
            "figures are a record beside it and gate nothing, and the margin below is the "
            "transistors' own.",
            "",
        ]
    lines += [
        f"Run on {date} at {corners}, the corners side by side, one ngspice thread a run and at most {jobs} runs at a time at each corner. "
    ]
    if low_gain and results:
        lines[-1] += (f"The low-gain corners, {', '.join(result['corner'] for result in low_gain)}, "
                      "queued behind the high-gain ones with the same number of runs at a time. ")
    elif low_gain:
        lines[-1] = (f"Run on {date} in low gain alone, one ngspice thread a run and at most {jobs} runs "
                     "at a time at each corner. ")
    lines[-1] += f"The record took {wall_s:.0f} s of wall time and {cpu_s:.0f} s of ngspice CPU time."
    lines += [""]
    kept = [(result["corner"], label) for result in results
            for label, run in (("transistors", result), ("model", models.get(result["corner"])))
            if run is not None and run.get("kept")]
    kept += [(result["corner"], "transistors in low gain") for result in low_gain if result.get("kept")]
    if kept:
        lines += [
            "These results were kept from an earlier run of the same circuit, deck, model and "
            "settings (`--reuse`), and their times and CPU figures are that run's: "
            + ", ".join(f"{label} at {corner}" for corner, label in kept) + ". The wall time above "
            "is this run's alone.",
            "",
        ]
    # A record of low gain alone has no high-gain tables.
    if results or not low_gain:
        lines += summary_text(results, models, limit_dbm)
    if low_gain:
        lines += [""] + low_gain_text(low_gain)
    if failures:
        lines += ["", "## Failed corners", "", " ".join(failure_text(failures))]
    for result in results + low_gain:
        lines += [""] + corner_text(result, models.get(result["corner"]) if mode_of(result) == HIGH_GAIN else None)
    return "\n".join(lines) + "\n"


def model_powers(transistors):
    """The inputs of the transistor sweep up to the transistors' P1dB.

    The model is meant for small signals and takes no stress. Past P1dB its cubic drives
    the drain towards 3 V, where ngspice stops on a time step too small (ss_cold, -8 dBm).
    The transistor sweep stops only at the end of a batch, so the cut is made here and does
    not move with the batch size.
    """
    return [point["pin_dbm"] for point in transistors["points"] if point["pin_dbm"] <= transistors["p1db"]]


def measure_model(corner, work, osdi, pool, jobs, transistors):
    """The model fitted at one corner, then its two-tone runs and a single tone at the inputs
    of the transistor sweep there."""
    started, cpu_before = time.monotonic(), cpu_seconds()
    deck = deck_text(corner, TWO_TONE_DBM, 2, *TWO_TONE, TWO_TONE_SETTLE, TWO_TONE_WINDOW)
    circuit, fit = fit_model(corner, deck, Path(work) / corner / "fit", osdi)
    result = measure(circuit, corner, work, pool, jobs, model_powers(transistors))
    # the fit's three runs: transistor ac, stage alone, model ac
    result.update(fit=fit, runs=result["runs"] + 3, wall_s=time.monotonic() - started,
                  cpu_s=cpu_seconds() - cpu_before)
    return result


def summary_line(label, result):
    mode = mode_of(result)
    p1db = "" if label == "model" else (f", P1dB {result['p1db']:.1f} dBm, largest safe input "
                                        f"{limit_text(result['safe_input'], mode.sweep_dbm)}")
    intercepts = ", ".join(f"{value:.2f}" for value in result["intercepts"])
    slopes = " and ".join(f"{slope_text(slope)} from {low:g} to {high:g} dBm"
                          for (low, high), slope in zip(slope_spans(mode.levels), result["slopes"]))
    return (f"{corner_label(result)}, {label}: IIP3 {result['main']['iip3_dbm']:.2f} dBm, "
            f"IM3 {result['main']['im3_dbc']:.1f} dBc, gain {result['main']['gain_db']:.2f} dB{p1db}; "
            f"IIP3 {intercepts} dBm at {', '.join(f'{level:g}' for level in mode.levels)} dBm per tone; "
            f"IM3 slope (dB/dB) {slopes}; "
            f"{result['runs']} runs, {result['wall_s']:.0f} s wall, {result['cpu_s']:.0f} s CPU")


def keep(path, result):
    """Pickles a finished result beside the runs, so that a later failure cannot lose it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_suffix(".part")
    part.write_bytes(pickle.dumps(result))
    part.replace(path)


def run_key(circuit, mode=HIGH_GAIN):
    """What a kept result must have been made with to be reused: the circuit, the model's
    source, the deck and every setting of the runs, with those of the gain mode."""
    settings = (TWO_TONE, TWO_TONE_LEVELS, TWO_TONE_SETTLE, TWO_TONE_WINDOW, SINGLE_TONE,
                SINGLE_TONE_SETTLE, SINGLE_TONE_WINDOW, SWEEP_DBM, TONE_START, COMPRESSION_DB,
                STRESS_LIMITS_V, STRESS_START, SETTLE_WINDOW, SETTLE_TOLERANCE_V, SETTLE_SCOPE_V)
    if mode != HIGH_GAIN:
        settings += (mode,)
    digest = hashlib.sha256(repr(settings).encode())
    for text in (circuit, DECK.read_text(), lna_model.MODEL_SOURCE.read_text()):
        digest.update(text.encode())
    return digest.hexdigest()


def kept_result(path, key):
    """The transistor result and model result (or None) kept at path with the same key, or None."""
    if not path.is_file():
        return None
    kept_key, result, model = pickle.loads(path.read_bytes())
    return (result, model) if kept_key == key else None


def measure_corner(circuit, corner, work, osdi, points, jobs, reuse=False, mode=HIGH_GAIN):
    """Transistors, then the model where one is compiled, at one corner in one gain mode with
    jobs runs at a time. With reuse, a result kept from an earlier run with the same key is
    taken as it is, and a corner kept without its model runs the model alone. Low gain runs
    on transistors only."""
    if mode.lg and osdi is not None:
        raise SimulationError(f"the model is fitted in high gain and does not run in {mode.name}")
    work = Path(work)
    label = corner if mode == HIGH_GAIN else f"{corner} in {mode.name}"
    kept = work / "results" / (f"{mode.tag}_{corner}.pkl" if mode.tag else f"{corner}.pkl")
    key = run_key(circuit, mode)
    found = kept_result(kept, key) if reuse else None
    if found is not None and (found[1] is not None or osdi is None):
        result, model = found
        print(f"{label}: kept from an earlier run", flush=True)
        return dict(result, kept=True), None if model is None else dict(model, kept=True)
    if found is None:
        kept.unlink(missing_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        if found is None:
            result = measure(circuit, corner, work / (mode.tag or "transistors"), pool, jobs, mode=mode)
            write_points(points, "transistors", result, LOW_GAIN_NETLIST if mode.lg else TRANSISTOR_NETLIST)
            print(summary_line("transistors", result), flush=True)
            keep(kept, (key, result, None))
        else:
            result = dict(found[0], kept=True)
            print(f"{label}: transistors kept from an earlier run", flush=True)
        if osdi is None:
            return result, None
        model = measure_model(corner, work / "model", osdi, pool, jobs, result)
        write_points(points, "model", model, MODEL_NETLIST)
        print(summary_line("model", model) + f"; model minus transistors "
              f"{model['main']['iip3_dbm'] - result['main']['iip3_dbm']:+.2f} dB", flush=True)
        keep(kept, (key, {k: v for k, v in result.items() if k != "kept"}, model))
        return result, model


def error_text(error):
    text = " ".join(str(error).split())
    if isinstance(error, (SimulationError, MeasurementError, FitError)):
        return text
    return f"{type(error).__name__}: {text}" if text else type(error).__name__


def collect(corners, futures):
    """The finished corners' results and models, and every failed corner with its error, in the
    order of the corners."""
    results, models, failures = [], {}, []
    for corner, future in zip(corners, futures):
        try:
            result, model = future.result()
        except Exception as error:
            failures.append((corner, error_text(error)))
            print(f"twotone: {corner} failed: {error_text(error)}", file=sys.stderr, flush=True)
            continue
        results.append(result)
        if model is not None:
            models[corner] = model
    return results, models, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(DEFAULT_CORNERS),
                        help=f"comma-separated corners among {', '.join(RUN_CORNERS)}, in high gain; "
                             "empty for none")
    parser.add_argument("--low-gain-corners", default=",".join(LOW_GAIN_CORNERS),
                        help="comma-separated corners in low gain, on transistors only; empty for none")
    parser.add_argument("--work", required=True, help="folder for decks and ngspice output")
    parser.add_argument("--out", required=True, help="markdown record to write")
    parser.add_argument("--points", default=str(RECORDS), help="folder for the CSV files")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time at each corner")
    parser.add_argument("--no-model", action="store_true", help="transistors only")
    parser.add_argument("--reuse", action="store_true",
                        help="take each corner's result kept in WORK/results by an earlier run of the "
                             "same circuit, model and settings")
    args = parser.parse_args()
    corners = [corner for corner in args.corners.split(",") if corner]
    low_corners = [corner for corner in args.low_gain_corners.split(",") if corner]
    for corner in corners + low_corners:
        if corner not in RUN_CORNERS:
            raise SimulationError(f"unknown corner {corner}; known are {', '.join(RUN_CORNERS)}")
    if not corners and not low_corners:
        raise SimulationError("no corner to run")
    if args.jobs < 1:
        raise SimulationError("--jobs must be at least 1")

    started = time.monotonic()
    limit_dbm = iip3_limit_dbm()
    circuit = transistor_circuit()
    work = Path(args.work)
    osdi = None if args.no_model or not corners else compile_model(work / "model")
    # Each corner runs in a process of its own, so that its ngspice CPU time is its own.
    # The low-gain corners queue behind the high-gain ones and take their places as they
    # finish, which keeps the number of ngspice runs at a time as it was.
    with ProcessPoolExecutor(max_workers=max(len(corners), len(low_corners))) as corner_pool:
        futures = [corner_pool.submit(measure_corner, circuit, corner, work, osdi, args.points, args.jobs,
                                      args.reuse)
                   for corner in corners]
        low_futures = [corner_pool.submit(measure_corner, circuit, corner, work, None, args.points, args.jobs,
                                          args.reuse, LOW_GAIN)
                       for corner in low_corners]
        results, models, failures = collect(corners, futures)
        low_gain, _, low_failures = collect([f"{corner} in low gain" for corner in low_corners], low_futures)
        failures += low_failures

    wall_s = time.monotonic() - started
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(record_text(results, TRANSISTOR_NETLIST, datetime.date.today().isoformat(), wall_s,
                               limit_dbm, models, jobs=args.jobs, failures=failures, low_gain=low_gain))
    everything = results + list(models.values()) + low_gain
    print(f"{sum(r['runs'] for r in everything)} ngspice runs, "
          f"{sum(r['cpu_s'] for r in everything):.0f} s CPU, {wall_s:.0f} s wall; record written to {out}")
    if failures:
        raise SimulationError(f"{len(failures)} of {len(corners) + len(low_corners)} corners failed: "
                              + ", ".join(corner for corner, _ in failures))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, FitError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        sys.exit(1)
