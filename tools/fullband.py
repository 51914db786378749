#!/usr/bin/env python3
"""Coaly's gain, S11 and noise figure from 0.1 to 20 GHz on transistors in both gain modes and on
the fitted model in high gain, from benches/fullband_ac.sp and fullband_noise.sp."""

import argparse
import csv
import datetime
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lna_model import FitError  # noqa: E402
from ngspice_batch import CORNERS, Ngspice, SimulationError  # noqa: E402
from rfmeas import MeasurementError, at_frequency, read_wrdata, real_part  # noqa: E402
from twotone import (MODEL_NETLIST, TRANSISTOR_NETLIST, compile_model, cpu_seconds, fit_model,  # noqa: E402
                     place_circuit, transistor_circuit)

ROOT = Path(__file__).resolve().parent.parent
DECKS = {kind: ROOT / "benches" / f"fullband_{kind}.sp" for kind in ("ac", "noise")}
VECTORS = {"ac": ("gain", "s11"), "noise": ("nf",)}
SWEEPS = ("log", "lin", "band")
RECORDS = ROOT / "build" / "records"

SPOT_HZ = (0.1e9, 1e9, 2.4e9, 2.44e9, 2.48e9, 5e9, 10e9, 20e9)
BAND_HZ = (2.40e9, 2.48e9)
CENTRE_HZ = 2.44e9
SAME_POINT = 1e-9

# lg of each run label
# The model is a model of high gain only, so no label runs it in low gain.
LOW_GAIN = "transistors, low gain"
LG = {"transistors": 0, LOW_GAIN: 1, "model": 0}


# decks

def deck_text(kind, corner, lg=0):
    """One of the two decks with the corner's sections, the gain mode and absolute include paths."""
    mos, res, cap, vdd, temp = CORNERS[corner]
    replacements = [
        (r"^\.lib (\S+/cornerMOSlv\.lib) \S+$", rf".lib \1 {mos}"),
        (r"^\.lib (\S+/cornerRES\.lib) \S+$", rf".lib \1 {res}"),
        (r"^\.lib (\S+/cornerCAP\.lib) \S+$", rf".lib \1 {cap}"),
        (r"^\.temp \S+$", f".temp {temp}"),
        (r"^\.param vdd=\S+$", f".param vdd={vdd}"),
        (r"^\.param lg=\S+$", f".param lg={lg}"),
        (r"^\.include circuit\.sp$", ".include circuit.sp"),
    ]
    deck = DECKS[kind]
    if not deck.is_file():
        raise SimulationError(f"{deck} not found")
    text = deck.read_text()
    for pattern, new in replacements:
        text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"{deck}: expected one line matching {pattern!r}, found {count}")
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return text.replace("../circuits/", f"{ROOT / 'circuits'}/")


def run_deck(ngspice, circuit, kind, corner, folder, lg=0):
    """Runs one deck on the circuit and returns its three sweeps, each a scale and vectors."""
    folder.mkdir(parents=True, exist_ok=True)
    for sweep in SWEEPS:
        (folder / f"fullband_{kind}_{sweep}.dat").unlink(missing_ok=True)
    deck = place_circuit(circuit, deck_text(kind, corner, lg), corner, folder)
    # The kit's rppd makes the first operating-point matrix singular, and gmin stepping
    # clears it, so that warning alone is no failure; a lost run still lacks its data.
    ngspice.run(folder, kind, deck, tolerated=("singular matrix",))
    return {sweep: read_sweep(folder / f"fullband_{kind}_{sweep}.dat", VECTORS[kind])
            for sweep in SWEEPS}


def read_sweep(path, vectors):
    frequency, values = read_wrdata(path, vectors)
    frequency = real_part(frequency, "frequency")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    return frequency, {name: real_part(values[name], name) for name in vectors}


# merging the two decks

def log_interp(frequency, source_frequency, source_values):
    """Linear interpolation in log frequency, refused outside the source's span."""
    if frequency.min() < source_frequency.min() * (1 - SAME_POINT) or \
            frequency.max() > source_frequency.max() * (1 + SAME_POINT):
        raise MeasurementError("interpolation outside the swept span")
    return np.interp(np.log(frequency), np.log(source_frequency), source_values)


def merge(ac, noise):
    """One table of frequency, gain, S11 and NF over the union of the ac sweeps.

    The linear sweeps of both decks must share their points. ngspice spreads an ac
    decade sweep evenly up to its stop frequency but steps a noise one by exact
    decades, so on the decade sweep NF is interpolated in log frequency from every
    noise point.
    """
    for sweep in ("lin", "band"):
        ac_frequency, noise_frequency = ac[sweep][0], noise[sweep][0]
        if len(ac_frequency) != len(noise_frequency) or \
                not np.allclose(ac_frequency, noise_frequency, rtol=SAME_POINT, atol=0):
            raise MeasurementError(f"the {sweep} sweeps of the ac and noise decks differ")

    noise_frequency = np.concatenate([noise[sweep][0] for sweep in SWEEPS])
    noise_nf = np.concatenate([noise[sweep][1]["nf"] for sweep in SWEEPS])
    order = np.argsort(noise_frequency, kind="stable")
    noise_frequency, noise_nf = unique_points(noise_frequency[order], noise_nf[order])

    frequency = np.concatenate([ac[sweep][0] for sweep in SWEEPS])
    gain = np.concatenate([ac[sweep][1]["gain"] for sweep in SWEEPS])
    s11 = np.concatenate([ac[sweep][1]["s11"] for sweep in SWEEPS])
    order = np.argsort(frequency, kind="stable")
    frequency, gain, s11 = unique_points(frequency[order], gain[order], s11[order])
    nf = log_interp(frequency, noise_frequency, noise_nf)
    return {"frequency": frequency, "gain": gain, "s11": s11, "nf": nf}


def unique_points(frequency, *columns):
    """Drops repeated frequencies (the sweeps overlap), keeping the first."""
    keep = np.concatenate([[True], np.diff(frequency) > SAME_POINT * frequency[1:]])
    return (frequency[keep],) + tuple(column[keep] for column in columns)


# figures

def crossing_hz(frequency, values, level, rising):
    """First frequency at which values cross level in the given sense, interpolated in log f."""
    for i in range(1, len(frequency)):
        low, high = values[i - 1], values[i]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            fraction = (level - low) / (high - low)
            return math.exp(math.log(frequency[i - 1])
                            + fraction * (math.log(frequency[i]) - math.log(frequency[i - 1])))
    return None


def figures(ac, noise, merged):
    """Spot values, band-edge figures and resonances of one run."""
    spot = {}
    for frequency in SPOT_HZ:
        sweep = "band" if BAND_HZ[0] <= frequency <= BAND_HZ[1] else "lin"
        ac_frequency, ac_values = ac[sweep]
        noise_frequency, noise_values = noise[sweep]
        spot[frequency] = {
            "gain": at_frequency(ac_frequency, ac_values["gain"], frequency),
            "s11": at_frequency(ac_frequency, ac_values["s11"], frequency),
            "nf": at_frequency(noise_frequency, noise_values["nf"], frequency),
        }

    ac_frequency, ac_values = ac["band"]
    noise_frequency, noise_values = noise["band"]
    in_band = (ac_frequency >= BAND_HZ[0] * (1 - SAME_POINT)) & \
              (ac_frequency <= BAND_HZ[1] * (1 + SAME_POINT))
    if in_band.sum() < 3:
        raise MeasurementError("the band sweep holds too few points in 2.40 to 2.48 GHz")
    band = {
        "gain_min": ac_values["gain"][in_band].min(),
        "s11_max": ac_values["s11"][in_band].max(),
        "nf_max": noise_values["nf"][in_band].max(),
    }

    frequency, gain, s11 = merged["frequency"], merged["gain"], merged["s11"]
    peak = int(np.argmax(gain))
    match = int(np.argmin(s11))
    above = crossing_hz(frequency, gain, gain[peak] - 3, rising=True)
    below = crossing_hz(frequency[peak:], gain[peak:], gain[peak] - 3, rising=False)
    if above is None or below is None:
        raise MeasurementError("the gain does not fall 3 dB below its peak on both sides")
    resonance = {
        "gain_peak": gain[peak], "gain_peak_hz": frequency[peak],
        "s11_min": s11[match], "s11_min_hz": frequency[match],
        "lower_3db_hz": above, "upper_3db_hz": below,
    }
    return {"spot": spot, "band": band, "resonance": resonance}


# one run

def sweep(circuit, label, corner, work, pool):
    """Runs both decks on one circuit at one corner; label names the circuit and its gain mode
    in files and records."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner}")
    if label not in LG:
        raise SimulationError(f"unknown run {label}; known are {', '.join(LG)}")
    ngspice = Ngspice()
    folder = Path(work).resolve() / file_label(label) / corner
    started, cpu_before = time.monotonic(), cpu_seconds()
    ac, noise = pool.map(lambda kind: run_deck(ngspice, circuit, kind, corner, folder / kind, LG[label]),
                         ("ac", "noise"))
    merged = merge(ac, noise)
    return {
        "label": label,
        "corner": corner,
        "merged": merged,
        "figures": figures(ac, noise, merged),
        "wall_s": time.monotonic() - started,
        "cpu_s": cpu_seconds() - cpu_before,
    }


def file_label(label):
    return label.replace(", ", "_").replace(" ", "_")


def write_points(folder, run, netlist):
    path = Path(folder) / f"fullband_{file_label(run['label'])}_{run['corner']}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    merged = run["merged"]
    with open(path, "w", newline="") as file:
        file.write(f"# tools/fullband.py at {run['corner']}, {run['label']}: {netlist}\n")
        writer = csv.writer(file)
        writer.writerow(("frequency_hz", "gain_db", "s11_db", "nf_db"))
        for row in zip(merged["frequency"], merged["gain"], merged["s11"], merged["nf"]):
            writer.writerow([f"{value:.8g}" for value in row])
    return path


# record

def run_name(run):
    return f"{run['label']}, {run['corner']}"


def record_text(runs, netlists, date, wall_s):
    """The record, with one column a run; netlists maps each label to its description."""
    cpu_s = sum(run["cpu_s"] for run in runs)
    lines = [
        "Generated by tools/fullband.py (`make fullband`); rerun the script to renew it.",
        "",
        "# Coaly from 0.1 to 20 GHz",
        "",
        "Gain, S11 and noise figure are simulated across the whole range in which the "
        "specification asks for stability, with the same source, supplies and mixer stand-in "
        "as the ac and noise testbenches. Gain is from the port's incident voltage to the mixer "
        "RF node and S11 is taken at rf_in. NF is the noise figure from a 50 ohm source at "
        "290 K, while the circuit runs at the corner's temperature.",
        "",
        "| Circuit | Netlist |",
        "|---|---|",
    ]
    lines += [f"| {label} | {netlist} |" for label, netlist in netlists.items()]
    if any(run["label"] == LOW_GAIN for run in runs):
        lines += [
            "",
            "The low-gain run is the transistor circuit with lg at vdd. The model is a model of "
            "high gain only and never runs in low gain.",
        ]
    model_corners = [run["corner"] for run in runs if run["label"] == "model"]
    if model_corners:
        lines += [
            "",
            "The model is fitted at each of its corners as the sign-off's model bench fits it "
            "(tools/lna_model.py), on the same corner lines and leaves as the transistor runs, "
            "and that fit's three runs are counted in the model's times below. The model runs at "
            f"{' and '.join(model_corners)}, and only a corner that has both circuits gets a "
            "difference section.",
        ]
        if "ss_cold" in model_corners:
            lines[-1] += (" ss_cold is the corner where both model rows of the specification (IIP3 and "
                          "gain against the transistors) have their least margin in the model bench.")
    lines += [
        "",
        "Each deck sweeps 200 points a decade from 0.1 to 20 GHz, 100 MHz steps over the same "
        "span and 2.5 MHz steps from 2.3 to 2.6 GHz. The figures below are read at swept points "
        "of the linear sweeps. ngspice steps a noise decade sweep by exact decades and an ac one "
        "evenly up to 20 GHz, so on the decade sweep NF is interpolated in log frequency for "
        "the plots.",
        "",
        f"Run on {date}, one ngspice thread a run and two runs at a time. The record took "
        f"{wall_s:.1f} s of wall time and {cpu_s:.1f} s of ngspice CPU time.",
        "",
        "| Run | Wall (s) | ngspice CPU (s) |",
        "|---|---|---|",
    ]
    lines += [f"| {run_name(run)}{', with its fit' if run['label'] == 'model' else ''} | "
              f"{run['wall_s']:.1f} | {run['cpu_s']:.1f} |" for run in runs]

    lines += ["", "## Spot frequencies", ""]
    header = ["Frequency (GHz)"]
    for run in runs:
        header += [f"Gain, {run_name(run)} (dB)", f"S11, {run_name(run)} (dB)", f"NF, {run_name(run)} (dB)"]
    lines += ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for frequency in SPOT_HZ:
        cells = [f"{frequency / 1e9:g}"]
        for run in runs:
            spot = run["figures"]["spot"][frequency]
            cells += [f"{spot['gain']:.2f}", f"{spot['s11']:.2f}", f"{spot['nf']:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")

    rows = [
        ("Gain at 2.40 GHz", "dB", lambda f: f["spot"][BAND_HZ[0]]["gain"], "{:.2f}"),
        ("Gain at 2.48 GHz", "dB", lambda f: f["spot"][BAND_HZ[1]]["gain"], "{:.2f}"),
        ("Least gain, 2.40 to 2.48 GHz", "dB", lambda f: f["band"]["gain_min"], "{:.2f}"),
        ("S11 at 2.40 GHz", "dB", lambda f: f["spot"][BAND_HZ[0]]["s11"], "{:.2f}"),
        ("S11 at 2.48 GHz", "dB", lambda f: f["spot"][BAND_HZ[1]]["s11"], "{:.2f}"),
        ("Worst S11, 2.40 to 2.48 GHz", "dB", lambda f: f["band"]["s11_max"], "{:.2f}"),
        ("NF at 2.40 GHz", "dB", lambda f: f["spot"][BAND_HZ[0]]["nf"], "{:.2f}"),
        ("NF at 2.48 GHz", "dB", lambda f: f["spot"][BAND_HZ[1]]["nf"], "{:.2f}"),
        ("Worst NF, 2.40 to 2.48 GHz", "dB", lambda f: f["band"]["nf_max"], "{:.2f}"),
    ]
    lines += ["", "## Band edges", ""] + figure_table(runs, rows)

    rows = [
        ("Gain peak", "dB", lambda f: f["resonance"]["gain_peak"], "{:.2f}"),
        ("Gain peak at", "GHz", lambda f: f["resonance"]["gain_peak_hz"] / 1e9, "{:.3f}"),
        ("Gain 3 dB below the peak, low side", "GHz",
         lambda f: f["resonance"]["lower_3db_hz"] / 1e9, "{:.3f}"),
        ("Gain 3 dB below the peak, high side", "GHz",
         lambda f: f["resonance"]["upper_3db_hz"] / 1e9, "{:.3f}"),
        ("Least S11", "dB", lambda f: f["resonance"]["s11_min"], "{:.2f}"),
        ("Least S11 at", "GHz", lambda f: f["resonance"]["s11_min_hz"] / 1e9, "{:.3f}"),
    ]
    lines += ["", "## Resonances", "",
              "The peak and the least S11 are read on the merged sweeps, which step 2.5 MHz "
              "from 2.3 to 2.6 GHz and at most 1.2 % elsewhere. The 3 dB points are "
              "interpolated in log frequency.", ""] + figure_table(runs, rows)

    for low, high in mode_pairs(runs):
        lines += [""] + mode_text(low, high)
    for model, reference in pairs(runs):
        lines += [""] + difference_text(model, reference)
    return "\n".join(lines) + "\n"


def pairs(runs):
    """Each model run with the transistor run at its corner."""
    transistors = {run["corner"]: run for run in runs if run["label"] == "transistors"}
    return [(run, transistors[run["corner"]]) for run in runs
            if run["label"] == "model" and run["corner"] in transistors]


def mode_pairs(runs):
    """Each low-gain run with the high-gain transistor run at its corner."""
    high = {run["corner"]: run for run in runs if run["label"] == "transistors"}
    return [(run, high[run["corner"]]) for run in runs
            if run["label"] == LOW_GAIN and run["corner"] in high]


def mode_text(low, high):
    """Low gain minus high gain on transistors at one corner."""
    return comparison_text(
        low, high, f"## Low gain against high gain at {low['corner']}",
        "Each figure is the transistor circuit's in low gain minus its figure in high gain, in dB.",
        ("High gain", "Low gain", "Low minus high"))


BAND_ROWS = (
    ("Least gain, 2.40 to 2.48 GHz", "gain_min"),
    ("Worst S11, 2.40 to 2.48 GHz", "s11_max"),
    ("Worst NF, 2.40 to 2.48 GHz", "nf_max"),
)


def difference_text(model, reference):
    """Model minus transistors at one corner, at the spot frequencies and in the band."""
    return comparison_text(
        model, reference, f"## Model against transistors at {model['corner']}",
        "Each figure is the model circuit's minus the transistor circuit's, in dB. Near the "
        "input match S11 in dB is steep, so a small shift of the least S11 (see Resonances) "
        "shows as a large difference there.",
        ("Transistors", "Model", "Model minus transistors"))


def comparison_text(run, reference, heading, intro, columns):
    """run minus reference at the spot frequencies, then both and their difference in the band."""
    spot_run, spot_reference = run["figures"]["spot"], reference["figures"]["spot"]
    lines = [heading, "", intro, "", "| Frequency (GHz) | Gain (dB) | S11 (dB) | NF (dB) |",
             "|---|---|---|---|"]
    for frequency in SPOT_HZ:
        cells = [signed(spot_run[frequency][name] - spot_reference[frequency][name])
                 for name in ("gain", "s11", "nf")]
        lines.append(f"| {frequency / 1e9:g} | " + " | ".join(cells) + " |")
    band_run, band_reference = run["figures"]["band"], reference["figures"]["band"]
    lines += ["", f"| Figure | {' | '.join(columns)} |", "|---|---|---|---|"]
    for name, key in BAND_ROWS:
        lines.append(f"| {name} | {band_reference[key]:.2f} dB | {band_run[key]:.2f} dB | "
                     f"{signed(band_run[key] - band_reference[key])} dB |")
    return lines


def signed(value):
    """Two decimals with a sign, and no minus on a difference that rounds to zero."""
    return f"{round(value, 2) + 0.0:+.2f}"


def figure_table(runs, rows):
    lines = ["| Figure | " + " | ".join(run_name(run) for run in runs) + " |",
             "|---" * (len(runs) + 1) + "|"]
    for name, unit, pick, form in rows:
        cells = [form.format(pick(run["figures"])) + f" {unit}" for run in runs]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def model_sweep(corner, work, osdi, pool):
    """The model fitted at one corner, then both decks on the model circuit."""
    started, cpu_before = time.monotonic(), cpu_seconds()
    circuit, fit = fit_model(corner, deck_text("ac", corner), Path(work) / "model" / corner / "fit", osdi)
    run = sweep(circuit, "model", corner, work, pool)
    run.update(fit=fit, wall_s=time.monotonic() - started, cpu_s=cpu_seconds() - cpu_before)
    return run


def summary_line(run):
    spot, band, resonance = (run["figures"][key] for key in ("spot", "band", "resonance"))
    return (f"{run_name(run)}: gain {spot[CENTRE_HZ]['gain']:.2f} dB, S11 {spot[CENTRE_HZ]['s11']:.2f} dB, "
            f"NF {spot[CENTRE_HZ]['nf']:.2f} dB at 2.44 GHz; in band gain at least {band['gain_min']:.2f} dB, "
            f"S11 at most {band['s11_max']:.2f} dB, NF at most {band['nf_max']:.2f} dB; "
            f"gain peak {resonance['gain_peak']:.2f} dB at {resonance['gain_peak_hz'] / 1e9:.3f} GHz, "
            f"least S11 at {resonance['s11_min_hz'] / 1e9:.3f} GHz; "
            f"{run['wall_s']:.1f} s wall, {run['cpu_s']:.1f} s CPU")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                        help="corner of the transistor runs, high and low gain")
    parser.add_argument("--model-corners", default="tt,ss_cold",
                        help="comma-separated corners of the model runs, none for no model")
    parser.add_argument("--work", required=True, help="folder for decks and ngspice output")
    parser.add_argument("--out", required=True, help="markdown record to write")
    parser.add_argument("--points", default=str(RECORDS), help="folder for the CSV files")
    args = parser.parse_args()
    model_corners = [] if args.model_corners == "none" else args.model_corners.split(",")
    for corner in model_corners:
        if corner not in CORNERS:
            raise SimulationError(f"unknown corner {corner}; known are {', '.join(CORNERS)}")

    started = time.monotonic()
    work = Path(args.work)
    runs = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        circuit = transistor_circuit()
        for label in ("transistors", LOW_GAIN):
            runs.append(sweep(circuit, label, args.corner, work, pool))
            print(summary_line(runs[-1]), flush=True)
        if model_corners:
            osdi = compile_model(work / "model")
            for corner in model_corners:
                runs.append(model_sweep(corner, work, osdi, pool))
                print(summary_line(runs[-1]), flush=True)
    netlists = {"transistors": TRANSISTOR_NETLIST, LOW_GAIN: TRANSISTOR_NETLIST, "model": MODEL_NETLIST}
    paths = [write_points(args.points, run, netlists[run["label"]]) for run in runs]
    for low, high in mode_pairs(runs):
        steps = [low["figures"]["spot"][CENTRE_HZ][name] - high["figures"]["spot"][CENTRE_HZ][name]
                 for name in ("gain", "s11", "nf")]
        print(f"low minus high gain at {low['corner']}, 2.44 GHz: gain {steps[0]:+.2f} dB, "
              f"S11 {steps[1]:+.2f} dB, NF {steps[2]:+.2f} dB")
    for model, reference in pairs(runs):
        differences = [model["figures"]["spot"][CENTRE_HZ][name] - reference["figures"]["spot"][CENTRE_HZ][name]
                       for name in ("gain", "s11", "nf")]
        print(f"model minus transistors at {model['corner']}, 2.44 GHz: gain {differences[0]:+.2f} dB, "
              f"S11 {differences[1]:+.2f} dB, NF {differences[2]:+.2f} dB")
    wall_s = time.monotonic() - started

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    labels = dict.fromkeys(run["label"] for run in runs)
    out.write_text(record_text(runs, {label: netlists[label] for label in labels},
                               datetime.date.today().isoformat(), wall_s))
    print(f"{sum(run['cpu_s'] for run in runs):.1f} s ngspice CPU, {wall_s:.1f} s wall; "
          f"points in {', '.join(str(path) for path in paths)}, record in {out}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, FitError) as error:
        print(f"fullband: {error}", file=sys.stderr)
        sys.exit(1)
