#!/usr/bin/env python3
"""Two-tone IIP3, P1dB and drain limit of Coaly, from benches/twotone.sp, at several corners."""

import argparse
import csv
import datetime
import os
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_batch import CORNERS, Ngspice, SimulationError  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "twotone.sp"
LIMITS = ROOT / "signoff" / "coaly.limits.toml"
RECORDS = ROOT / "build" / "records"
JOBS = 2
DEFAULT_CORNERS = ("tt", "ss_cold", "ff_cold")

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


# two tones 10 MHz apart; every product lies on the 5 MHz grid of a 200 ns window
# The rectified beat moves the gate bias through Rb (about 180 ns), and IM3 reads
# 2 dB low until that has settled, so the window starts 400 ns after the tones.
TWO_TONE = (2.435e9, 2.445e9)
TWO_TONE_DBM = -40.0
SLOPE_CHECK_DBM = -34.0
TWO_TONE_LEVELS = (TWO_TONE_DBM, SLOPE_CHECK_DBM, -28.0)
TWO_TONE_SETTLE = 400e-9
TWO_TONE_WINDOW = 200e-9

# single tone, 50 cycles
SINGLE_TONE = 2.44e9
SINGLE_TONE_SETTLE = 20e-9
SINGLE_TONE_WINDOW = 50 / SINGLE_TONE
SWEEP_DBM = [-40, -36, -32, -30, -28, -26, -24, -22, -20, -18, -16, -14, -12, -10, -8, -6]

TONE_START = 110e-9
COMPRESSION_DB = 1.0
DRAIN_LIMIT_V = 1.6
FLOOR_MARGIN_DB = 10.0


# circuit under test

def expand(path, parents=()):
    """The text of a netlist file with its .include lines replaced by the included text."""
    path = Path(path).resolve()
    if path in parents:
        raise SimulationError(f"{path} includes itself")
    if not path.is_file():
        raise SimulationError(f"{path} not found")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            lines.append(expand(path.parent / match.group(1).strip("\"'"), parents + (path,)))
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


def transistor_circuit():
    """Coaly on transistors, with the drawn leaves from our own extracted netlist."""
    for path in TRANSISTOR_FILES[:2]:
        if not path.is_file():
            raise SimulationError(f"{path} not found; make core writes it")
        heading = path.read_text().splitlines()[0] if path.stat().st_size else ""
        if OWN_HEADING not in heading:
            raise SimulationError(f"{path} is not headed as our own extracted netlist")
    return circuit_text(TRANSISTOR_FILES)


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

def deck_text(corner, tone_dbm, tones, f1, f2, settle, window):
    """The bench with the corner's sections, this run's tones and absolute include paths."""
    mos, res, cap, vdd, temp = CORNERS[corner]
    replacements = [
        (r"^\.lib (\S+/cornerMOSlv\.lib) \S+$", rf".lib \1 {mos}"),
        (r"^\.lib (\S+/cornerRES\.lib) \S+$", rf".lib \1 {res}"),
        (r"^\.lib (\S+/cornerCAP\.lib) \S+$", rf".lib \1 {cap}"),
        (r"^\.temp \S+$", f".temp {temp}"),
        (r"^\.param vdd=\S+$", f".param vdd={vdd}"),
        (r"^\.param tone_dbm=.*$", f".param tone_dbm={tone_dbm} tones={tones} f1={f1} f2={f2}"),
        (r"^\.param tone_start=.*$", f".param tone_start={TONE_START} settle={settle} window={window}"),
        (r"^\.include circuit\.sp$", ".include circuit.sp"),
    ]
    text = DECK.read_text()
    for pattern, new in replacements:
        text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"{DECK}: expected one line matching {pattern!r}, found {count}")
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return text.replace("../circuits/", f"{ROOT / 'circuits'}/")


class Simulator:
    """Runs the bench on one circuit, each run in its own folder."""

    def __init__(self, work, circuit):
        if not DECK.is_file():
            raise SimulationError(f"{DECK} not found")
        self.ngspice = Ngspice()
        self.work = Path(work).resolve()
        self.circuit = circuit

    def run(self, name, corner, tone_dbm, tones, f1, f2, settle, window):
        folder = self.work / corner / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "twotone.dat").unlink(missing_ok=True)
        (folder / "circuit.sp").write_text(self.circuit)
        # The kit's rppd makes the first operating-point matrix singular, and gmin stepping
        # clears it, so that warning alone is no failure; a lost run still lacks its data.
        log = self.ngspice.run(folder, "run", deck_text(corner, tone_dbm, tones, f1, f2, settle, window),
                               tolerated=("singular matrix",))

        found = re.findall(r"^vd_max\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{folder}/run.log: no single vd_max line")
        vd_max = float(found[0])
        time_s, rf_out = read_wave(folder / "twotone.dat", TONE_START + settle + window)
        return time_s, rf_out, vd_max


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


def crossing(x, y, level):
    """First x at which y, sampled in order, reaches level, by linear interpolation."""
    for i in range(1, len(x)):
        if (y[i - 1] - level) * (y[i] - level) <= 0 and y[i] != y[i - 1]:
            return x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1])
    return None


def two_tone(sim, corner, tone_dbm):
    f1, f2 = TWO_TONE
    spacing = f2 - f1
    name = f"two_tone_{-tone_dbm:.0f}"
    time_s, rf_out, vd_max = sim.run(name, corner, tone_dbm, 2, f1, f2, TWO_TONE_SETTLE,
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
        "tone_dbv": db(tone),
        "im3_lower_dbv": db(lower_im3),
        "im3_upper_dbv": db(upper_im3),
        "gain_db": db(tone / incident(tone_dbm)),
        "im3_dbc": db(max(lower_im3, upper_im3) / tone),
        "floor_dbc": db(floor / tone),
        "iip3_lower_dbm": iip3[0],
        "iip3_upper_dbm": iip3[1],
        "iip3_dbm": min(iip3),
        "im3_db": db(max(lower_im3, upper_im3)),
        "vd_max": vd_max,
    }


def single_tone(sim, corner, tone_dbm):
    name = f"single_tone_{-tone_dbm:.0f}"
    time_s, rf_out, vd_max = sim.run(name, corner, tone_dbm, 1, SINGLE_TONE, SINGLE_TONE,
                                     SINGLE_TONE_SETTLE, SINGLE_TONE_WINDOW)
    start = TONE_START + SINGLE_TONE_SETTLE
    (tone,) = spectrum(time_s, rf_out, start, SINGLE_TONE_WINDOW, [SINGLE_TONE])
    return {"pin_dbm": tone_dbm, "gain_db": db(tone / incident(tone_dbm)), "vd_max": vd_max}


def drain_limit_dbm(pin, vd_max):
    """Largest input with the drain under the card's limit; -inf where the first point is over."""
    if vd_max[0] >= DRAIN_LIMIT_V:
        return -np.inf
    return crossing(pin, vd_max, DRAIN_LIMIT_V)


def power_sweep(sim, corner, pool):
    """Runs the sweep two powers at a time until compression and the drain limit are passed."""
    points = []
    for index in range(0, len(SWEEP_DBM), JOBS):
        powers = SWEEP_DBM[index:index + JOBS]
        points += list(pool.map(lambda p: single_tone(sim, corner, p), powers))
        small_signal = points[0]["gain_db"]
        compressed = points[-1]["gain_db"] <= small_signal - COMPRESSION_DB
        over = points[-1]["vd_max"] >= DRAIN_LIMIT_V
        if compressed and over:
            break
    pin = [p["pin_dbm"] for p in points]
    compression = [points[0]["gain_db"] - p["gain_db"] for p in points]
    p1db = crossing(pin, compression, COMPRESSION_DB)
    drain_limit = drain_limit_dbm(pin, [p["vd_max"] for p in points])
    if p1db is None:
        raise MeasurementError(f"gain does not compress by {COMPRESSION_DB} dB up to {pin[-1]} dBm")
    if drain_limit is None:
        raise MeasurementError(f"v(xdut.d) stays under {DRAIN_LIMIT_V} V up to {pin[-1]} dBm")
    return points, p1db, drain_limit


def expansion(points):
    """Largest gain above the first point of the sweep, in dB, and the input where it is."""
    peak = max(points, key=lambda point: point["gain_db"])
    return max(peak["gain_db"] - points[0]["gain_db"], 0.0), peak["pin_dbm"]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(circuit, corner, work, pool):
    """Every figure of the record for one circuit at one corner, with its wall and CPU time."""
    started, cpu_before = time.monotonic(), cpu_seconds()
    sim = Simulator(work, circuit)
    # The long two-tone runs are queued first, so the sweep fills the other slot.
    futures = [pool.submit(two_tone, sim, corner, level) for level in TWO_TONE_LEVELS]
    points, p1db, drain_limit = power_sweep(sim, corner, pool)
    two_tones = [future.result() for future in futures]
    main_run, check_run = two_tones[0], two_tones[1]
    return {
        "corner": corner,
        "main": main_run,
        "check": check_run,
        "two_tones": two_tones,
        "slope": (check_run["im3_db"] - main_run["im3_db"]) / (SLOPE_CHECK_DBM - TWO_TONE_DBM),
        "points": points,
        "expansion": expansion(points),
        "p1db": p1db,
        "drain_limit": drain_limit,
        "runs": len(two_tones) + len(points),
        "wall_s": time.monotonic() - started,
        "cpu_s": cpu_seconds() - cpu_before,
    }


# raw points for the plots

TWO_TONE_COLUMNS = ("pin_dbm", "tone_dbv", "im3_lower_dbv", "im3_upper_dbv", "iip3_dbm", "vd_max")
COMPRESSION_COLUMNS = ("pin_dbm", "gain_db", "vd_max")


def write_points(folder, label, result, netlist):
    """Two CSV files a corner, each headed by a comment line that names the run and netlist."""
    corner = result["corner"]
    comment = f"# tools/twotone.py at {corner}, {label}: {netlist}"
    paths = []
    for kind, rows, columns in (("twotone", result["two_tones"], TWO_TONE_COLUMNS),
                                ("compression", result["points"], COMPRESSION_COLUMNS)):
        path = Path(folder) / f"{kind}_{label}_{corner}.csv"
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

def limit_text(value):
    return f"below {SWEEP_DBM[0]} dBm" if value == -np.inf else f"{value:.1f} dBm"


def corner_text(result):
    corner, main_run, check = result["corner"], result["main"], result["check"]
    f1, f2 = TWO_TONE
    mos, res, cap, vdd, temp = CORNERS[corner]
    lines = [
        f"## {corner}",
        "",
        f"{mos}, {res} and {cap} at {vdd:g} V and {temp} C. {result['runs']} ngspice runs took "
        f"{result['wall_s']:.0f} s of wall time and {result['cpu_s']:.0f} s of ngspice CPU time.",
        "",
        "| Figure | Value | Condition |",
        "|---|---|---|",
        f"| IIP3 | {main_run['iip3_dbm']:.2f} dBm | worse of the two IM3 products, "
        f"{TWO_TONE_DBM:g} dBm per tone at {f1 / 1e9:g} and {f2 / 1e9:g} GHz |",
        f"| IIP3 from the lower product | {main_run['iip3_lower_dbm']:.1f} dBm | "
        f"{(2 * f1 - f2) / 1e9:g} GHz |",
        f"| IIP3 from the upper product | {main_run['iip3_upper_dbm']:.1f} dBm | "
        f"{(2 * f2 - f1) / 1e9:g} GHz |",
        f"| Gain per tone | {main_run['gain_db']:.2f} dB | {TWO_TONE_DBM:g} dBm per tone |",
        f"| IM3 | {main_run['im3_dbc']:.1f} dBc | {TWO_TONE_DBM:g} dBm per tone |",
        f"| Spectrum floor | {main_run['floor_dbc']:.1f} dBc | empty bins between the products |",
        f"| IM3 slope | {result['slope']:.2f} dB/dB | from {TWO_TONE_DBM:g} to {SLOPE_CHECK_DBM:g} dBm "
        "per tone (3 expected) |",
    ]
    lines += [f"| IIP3 at a higher level | {run['iip3_dbm']:.1f} dBm | {run['pin_dbm']:g} dBm per tone |"
              for run in result["two_tones"][1:]]
    lines += [
        f"| Input P1dB | {result['p1db']:.1f} dBm | single tone at {SINGLE_TONE / 1e9:g} GHz |",
        f"| Largest gain expansion | {result['expansion'][0]:.2f} dB | at "
        f"{result['expansion'][1]:g} dBm, above the gain at {SWEEP_DBM[0]} dBm |",
        f"| Largest input with v(xdut.d) under {DRAIN_LIMIT_V:g} V | "
        f"{limit_text(result['drain_limit'])} | single tone, over the whole run |",
        f"| Drain peak with two tones | {main_run['vd_max']:.3f} V | {TWO_TONE_DBM:g} dBm per tone |",
        "",
        "| Input (dBm) | Gain (dB) | Compression (dB) | Peak v(xdut.d) (V) |",
        "|---|---|---|---|",
    ]
    small_signal = result["points"][0]["gain_db"]
    lines += [f"| {p['pin_dbm']:g} | {p['gain_db']:.2f} | "
              f"{round(small_signal - p['gain_db'], 2) + 0.0:.2f} | {p['vd_max']:.3f} |"
              for p in result["points"]]
    return lines


def record_text(results, netlist, date, wall_s, limit_dbm):
    f1, f2 = TWO_TONE
    cpu_s = sum(result["cpu_s"] for result in results)
    corners = ", ".join(result["corner"] for result in results)
    lines = [
        "Generated by tools/twotone.py (`make twotone`); rerun the script to renew it.",
        "",
        "# Coaly linearity on transistors",
        "",
        "We run the whole circuit in ngspice as transistors, loaded by the mixer stand-in, "
        f"with {netlist}. The tones start {TONE_START * 1e9:.0f} ns into the run, once the "
        "bias has settled after enable. The two-tone spectrum is taken "
        f"{TWO_TONE_SETTLE * 1e9:.0f} ns later, when the gate bias has followed the rectified "
        f"beat, and the single-tone one {SINGLE_TONE_SETTLE * 1e9:.0f} ns later. Each window "
        "holds a whole number of cycles of every tone and product. Powers are available powers "
        "from 50 ohm, and gain is from the incident voltage to the mixer RF node.",
        "",
        f"IIP3 comes from the worse IM3 product with {TWO_TONE_DBM:g} dBm per tone at "
        f"{f1 / 1e9:g} and {f2 / 1e9:g} GHz, and P1dB from a single tone at "
        f"{SINGLE_TONE / 1e9:g} GHz. The specification's IIP3 of at least {limit_dbm:g} dBm is "
        "held on the model, so these figures are a record beside it and gate nothing, and the "
        "margin below is the transistors' own. The drain limit is the largest "
        f"single-tone input at which v(xdut.d) stays under the card's {DRAIN_LIMIT_V:g} V over "
        "the whole run.",
        "",
        f"Run on {date} at {corners}, one ngspice thread a run and at most {JOBS} runs at a time. "
        f"The record took {wall_s:.0f} s of wall time and {cpu_s:.0f} s of ngspice CPU time.",
        "",
        "## Summary",
        "",
        f"| Corner | IIP3 (dBm) | Margin to {limit_dbm:g} dBm (dB) | Input P1dB (dBm) | "
        f"Drain under {DRAIN_LIMIT_V:g} V up to | Gain (dB) | IM3 slope (dB/dB) | Wall (s) | "
        "ngspice CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {r['corner']} | {r['main']['iip3_dbm']:.2f} | {r['main']['iip3_dbm'] - limit_dbm:+.2f} | "
              f"{r['p1db']:.1f} | {limit_text(r['drain_limit'])} | {r['main']['gain_db']:.2f} | "
              f"{r['slope']:.2f} | {r['wall_s']:.0f} | {r['cpu_s']:.0f} |" for r in results]
    for result in results:
        lines += [""] + corner_text(result)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(DEFAULT_CORNERS),
                        help="comma-separated corners of tools/ngspice_batch.py")
    parser.add_argument("--work", required=True, help="folder for decks and ngspice output")
    parser.add_argument("--out", required=True, help="markdown record to write")
    parser.add_argument("--points", default=str(RECORDS), help="folder for the CSV files")
    args = parser.parse_args()
    corners = args.corners.split(",")
    for corner in corners:
        if corner not in CORNERS:
            raise SimulationError(f"unknown corner {corner}; known are {', '.join(CORNERS)}")

    started = time.monotonic()
    limit_dbm = iip3_limit_dbm()
    circuit = transistor_circuit()
    results = []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for corner in corners:
            result = measure(circuit, corner, Path(args.work) / "transistors", pool)
            write_points(args.points, "transistors", result, TRANSISTOR_NETLIST)
            results.append(result)
            print(f"{corner}: IIP3 {result['main']['iip3_dbm']:.1f} dBm, "
                  f"IM3 {result['main']['im3_dbc']:.1f} dBc, P1dB {result['p1db']:.1f} dBm, "
                  f"drain under {DRAIN_LIMIT_V:g} V up to {limit_text(result['drain_limit'])}; "
                  f"{result['runs']} runs, {result['wall_s']:.0f} s wall, {result['cpu_s']:.0f} s CPU",
                  flush=True)

    wall_s = time.monotonic() - started
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(record_text(results, TRANSISTOR_NETLIST, datetime.date.today().isoformat(), wall_s,
                               limit_dbm))
    print(f"{sum(r['runs'] for r in results)} ngspice runs, "
          f"{sum(r['cpu_s'] for r in results):.0f} s CPU, {wall_s:.0f} s wall; record written to {out}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        sys.exit(1)
