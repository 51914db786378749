#!/usr/bin/env python3
"""Two-tone IIP3, P1dB and drain limit of Coaly on transistors, from benches/twotone.sp."""

import argparse
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_batch import CORNERS, Ngspice, SimulationError  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "twotone.sp"
JOBS = 2


# two tones 10 MHz apart; every product lies on the 5 MHz grid of a 200 ns window
# The rectified beat moves the gate bias through Rb (about 180 ns), and IM3 reads
# 2 dB low until that has settled, so the window starts 400 ns after the tones.
TWO_TONE = (2.435e9, 2.445e9)
TWO_TONE_DBM = -40.0
SLOPE_CHECK_DBM = -34.0
TWO_TONE_SETTLE = 400e-9
TWO_TONE_WINDOW = 200e-9

# single tone, 50 cycles
SINGLE_TONE = 2.44e9
SINGLE_TONE_SETTLE = 20e-9
SINGLE_TONE_WINDOW = 50 / SINGLE_TONE
SWEEP_DBM = [-40, -36, -32, -30, -28, -26, -24, -22, -20, -18, -16, -14, -12, -10]

TONE_START = 110e-9
COMPRESSION_DB = 1.0
DRAIN_LIMIT_V = 1.6
FLOOR_MARGIN_DB = 10.0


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
    ]
    text = DECK.read_text()
    for pattern, new in replacements:
        text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"{DECK}: expected one line matching {pattern!r}, found {count}")
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return text.replace("../circuits/", f"{ROOT / 'circuits'}/")


class Simulator:
    """Runs the bench in its own folder for each run."""

    def __init__(self, work):
        if not DECK.is_file():
            raise SimulationError(f"{DECK} not found")
        self.ngspice = Ngspice()
        self.work = Path(work).resolve()

    def run(self, name, corner, tone_dbm, tones, f1, f2, settle, window):
        folder = self.work / name
        (folder / "twotone.dat").unlink(missing_ok=True)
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
    drain_limit = crossing(pin, [p["vd_max"] for p in points], DRAIN_LIMIT_V)
    if p1db is None:
        raise MeasurementError(f"gain does not compress by {COMPRESSION_DB} dB up to {pin[-1]} dBm")
    if drain_limit is None:
        raise MeasurementError(f"v(xdut.d) stays under {DRAIN_LIMIT_V} V up to {pin[-1]} dBm")
    return points, p1db, drain_limit


def write_record(path, corner, main, check, points, p1db, drain_limit, cpu_s):
    f1, f2 = TWO_TONE
    mos, res, cap, vdd, temp = CORNERS[corner]
    slope = (check["im3_db"] - main["im3_db"]) / (SLOPE_CHECK_DBM - TWO_TONE_DBM)
    lines = [
        f"Generated by tools/twotone.py at the {corner} corner; do not edit by hand, rerun the script.",
        "",
        f"# Coaly linearity on transistors, {corner}",
        "",
        f"The whole circuit is simulated in ngspice with {mos}, {res} and {cap} at {vdd:g} V and "
        f"{temp} C, loaded by the mixer stand-in. The tones start {TONE_START * 1e9:.0f} ns into "
        "the run, once the bias has settled after enable. The two-tone spectrum is taken "
        f"{TWO_TONE_SETTLE * 1e9:.0f} ns later, when the gate bias has followed the rectified "
        f"beat, and the single-tone one {SINGLE_TONE_SETTLE * 1e9:.0f} ns later. Each window "
        "holds a whole number of cycles of every tone and product. Powers are available powers "
        "from 50 ohm, and gain is from the incident voltage to the mixer RF node.",
        "",
        "| Figure | Value | Condition |",
        "|---|---|---|",
        f"| IIP3 | {main['iip3_dbm']:.1f} dBm | worse of the two IM3 products, "
        f"{TWO_TONE_DBM:g} dBm per tone at {f1 / 1e9:g} and {f2 / 1e9:g} GHz |",
        f"| IIP3 from the lower product | {main['iip3_lower_dbm']:.1f} dBm | {(2 * f1 - f2) / 1e9:g} GHz |",
        f"| IIP3 from the upper product | {main['iip3_upper_dbm']:.1f} dBm | {(2 * f2 - f1) / 1e9:g} GHz |",
        f"| Gain per tone | {main['gain_db']:.2f} dB | {TWO_TONE_DBM:g} dBm per tone |",
        f"| IM3 | {main['im3_dbc']:.1f} dBc | {TWO_TONE_DBM:g} dBm per tone |",
        f"| Spectrum floor | {main['floor_dbc']:.1f} dBc | empty bins between the products |",
        f"| IM3 slope | {slope:.2f} dB/dB | from {TWO_TONE_DBM:g} to {SLOPE_CHECK_DBM:g} dBm per tone "
        "(3 expected) |",
        f"| IIP3 at the higher level | {check['iip3_dbm']:.1f} dBm | "
        f"{SLOPE_CHECK_DBM:g} dBm per tone |",
        f"| Input P1dB | {p1db:.1f} dBm | single tone at {SINGLE_TONE / 1e9:g} GHz |",
        f"| Largest input with v(xdut.d) under {DRAIN_LIMIT_V:g} V | {drain_limit:.1f} dBm | "
        "single tone, over the whole run |",
        f"| Drain peak with two tones | {main['vd_max']:.3f} V | {TWO_TONE_DBM:g} dBm per tone |",
        "",
        "## Single-tone sweep",
        "",
        "| Input (dBm) | Gain (dB) | Compression (dB) | Peak v(xdut.d) (V) |",
        "|---|---|---|---|",
    ]
    small_signal = points[0]["gain_db"]
    lines += [f"| {p['pin_dbm']:g} | {p['gain_db']:.2f} | {round(small_signal - p['gain_db'], 2) + 0.0:.2f} | "
              f"{p['vd_max']:.3f} |" for p in points]
    lines += ["", f"The record took {cpu_s:.0f} s of CPU time in ngspice, one thread a run.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--work", required=True, help="folder for decks and ngspice output")
    parser.add_argument("--out", required=True, help="markdown record to write")
    args = parser.parse_args()
    started = time.monotonic()
    sim = Simulator(args.work)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        main_run, check_run = pool.map(lambda p: two_tone(sim, args.corner, p),
                                       [TWO_TONE_DBM, SLOPE_CHECK_DBM])
        points, p1db, drain_limit = power_sweep(sim, args.corner, pool)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = usage.ru_utime + usage.ru_stime
    write_record(Path(args.out), args.corner, main_run, check_run, points, p1db, drain_limit, cpu_s)
    print(f"{args.corner}: IIP3 {main_run['iip3_dbm']:.1f} dBm, IM3 {main_run['im3_dbc']:.1f} dBc, "
          f"P1dB {p1db:.1f} dBm, drain under {DRAIN_LIMIT_V:g} V up to {drain_limit:.1f} dBm")
    print(f"{2 + len(points)} ngspice runs, {cpu_s:.0f} s CPU, {time.monotonic() - started:.0f} s; "
          f"record written to {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        sys.exit(1)
