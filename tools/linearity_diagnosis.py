#!/usr/bin/env python3
"""Where Coaly's IIP3 comes from: the two-tone test with the gain stage or the mixer made linear."""

import argparse
import datetime
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import twotone  # noqa: E402
from lna_model import FitError  # noqa: E402
from ngspice_batch import Ngspice, SimulationError  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MIXER = ROOT / "circuits" / "mixer_standin.sp"
DEFAULT_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_cold_bcs")
JOBS = 4

# the fitted model's nonlinear terms, and the values that make the stage linear
# A knee offset of 100 V puts the drain far out on the knee's flat part. The output
# conductance is linear and stays, since without it the cascode node has no DC
# operating point at ss_cold.
LINEAR_STAGE = {"gm2": 0.0, "gm3": 0.0, "lambda": 0.0, "vknee": 100.0}

MIXER_INSTANCE = "xmix rf_out lo 0 0 mixer_standin"
PROBE_CURRENT = 100e-6


class DiagnosisError(Exception):
    pass


# the mixer stand-in with its switches as resistors

def linear_mixer(ron_ohm):
    """The stand-in with the on switch as its on-resistance and the off switch left out."""
    text = MIXER.read_text()
    match = re.search(r"^\.subckt mixer_standin .*?^\.ends mixer_standin", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DiagnosisError(f"{MIXER} has no mixer_standin subcircuit")
    lines = []
    for line in match.group(0).splitlines():
        words = line.split()
        if line.startswith(".subckt"):
            lines.append(line.replace("mixer_standin", "mixer_linear", 1))
        elif line.startswith(".ends"):
            lines.append(".ends mixer_linear")
        elif words and words[0] == "xsw_p":
            lines.append(f"rsw_p {words[1]} {words[3]} {ron_ohm:.6g}")
        elif words and words[0] == "xsw_n":
            continue
        else:
            lines.append(line)
    names = [line.split()[0] for line in lines if line.strip()]
    if "rsw_p" not in names or any(name.startswith("xsw") for name in names):
        raise DiagnosisError(f"{MIXER}: expected the switches xsw_p and xsw_n")
    return "\n".join(lines) + "\n"


class LinearMixerCircuit:
    """The transistor circuit, with the bench's mixer replaced by linear_mixer."""

    def __init__(self, circuit, ron_ohm):
        self.circuit = circuit
        self.mixer = linear_mixer(ron_ohm)

    def deck(self, bench_text, corner, folder):
        if bench_text.count(MIXER_INSTANCE) != 1:
            raise SimulationError(f"the bench has no single line {MIXER_INSTANCE!r}")
        (Path(folder) / "circuit.sp").write_text(self.circuit + "\n" + self.mixer)
        return bench_text.replace(MIXER_INSTANCE, "xmix rf_out lo 0 0 mixer_linear")


def switch_ron(corner, folder):
    """On-resistance of the stand-in's on switch at the corner, from 100 uA at its RF node."""
    header = twotone.corner_header(twotone.deck_text(corner, twotone.TWO_TONE_DBM, 2, *twotone.TWO_TONE,
                                                      twotone.TWO_TONE_SETTLE, twotone.TWO_TONE_WINDOW))
    deck = "\n".join([
        "* on-resistance of the mixer stand-in's switch",
        header, f".include {MIXER}",
        "vlo lo 0 {vdd}",
        "xmix rf lo 0 0 mixer_standin",
        f"iprobe 0 rf {PROBE_CURRENT}",
        ".control", "set num_threads=1", "op",
        f"let ron = (v(rf) - v(xmix.if_p)) / {PROBE_CURRENT}",
        "echo ron_ohm = $&ron", ".endc", ".end", ""])
    log = Ngspice().run(folder, "ron", deck, tolerated=("singular matrix",))
    found = re.findall(r"^ron_ohm\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{folder}/ron.log: no single ron_ohm line")
    ron = float(found[0])
    if not 1.0 < ron < 1000.0:
        raise MeasurementError(f"{folder}/ron.log: on-resistance {ron} ohm")
    return ron


# runs

def diagnose(corner, work, osdi):
    """IIP3 at -40 dBm per tone on four circuits at one corner."""
    folder = Path(work) / corner
    transistors = twotone.transistor_circuit()
    deck = twotone.deck_text(corner, twotone.TWO_TONE_DBM, 2, *twotone.TWO_TONE,
                             twotone.TWO_TONE_SETTLE, twotone.TWO_TONE_WINDOW)
    model, fit = twotone.fit_model(corner, deck, folder / "fit", osdi)
    linear_params = dict(model.params)
    missing = [name for name in LINEAR_STAGE if name not in linear_params]
    if missing:
        raise DiagnosisError(f"the fitted model has no parameter {', '.join(missing)}")
    linear_params.update(LINEAR_STAGE)
    linear_stage = twotone.ModelCircuit(model.corner, model.header, model.netlist, linear_params, model.osdi)
    ron = switch_ron(corner, folder / "ron")
    circuits = {
        "transistors": transistors,
        "model": model,
        "linear_stage": linear_stage,
        "linear_mixer": LinearMixerCircuit(transistors, ron),
    }
    result = {"corner": corner, "ron_ohm": ron, "fit": fit}
    for name, circuit in circuits.items():
        run = twotone.two_tone(twotone.Simulator(folder / name, circuit), corner, twotone.TWO_TONE_DBM)
        result[name] = {"iip3_dbm": run["iip3_dbm"], "gain_db": run["gain_db"], "im3_dbc": run["im3_dbc"]}
    return result


# record

TITLES = {
    "transistors": "Transistors",
    "model": "Fitted model",
    "linear_stage": "Model with gm2, gm3 and the knee removed",
    "linear_mixer": "Transistors, mixer switches as resistors",
}


def record_text(results, date, wall_s, jobs):
    lines = [
        "Generated by tools/linearity_diagnosis.py (`make diagnosis`); rerun the script to renew it.",
        "",
        "# Where the IIP3 comes from",
        "",
        "The two-tone test of `make twotone` (-40 dBm per tone at 2.435 and 2.445 GHz, the worse "
        "IM3 product) runs on four versions of the whole circuit at each corner. The transistor "
        "circuit has lna_stage and lna_tuning from our own extracted netlist and lna_bias, coaly "
        "and the inductors from their schematics, loaded by the mixer stand-in. The fitted model "
        "replaces lna_stage by model/lna_stage.va fitted at the corner as the model bench fits it. "
        "The linear stage is that model with its second- and third-order terms, its "
        "channel-length term and its drain knee removed, so the input cells' current is linear "
        "in their gate voltage and every IM3 product comes from the cascode and the rest of "
        "the circuit. The last version keeps the transistors and replaces "
        "the mixer stand-in's on switch by a resistor of its on-resistance at the corner (100 uA "
        "into its RF node) and leaves out the off switch.",
        "",
        f"Run on {date}, one ngspice thread a run and at most {jobs} runs at a time, "
        f"{wall_s:.0f} s of wall time.",
        "",
        "| Corner | " + " | ".join(f"{title}: IIP3 (dBm)" for title in TITLES.values())
        + " | Switch on-resistance (ohm) | Gain, transistors (dB) |",
        "|---|" + "---|" * (len(TITLES) + 2),
    ]
    for result in results:
        cells = [f"{result[name]['iip3_dbm']:.2f}" for name in TITLES]
        lines.append(f"| {result['corner']} | " + " | ".join(cells)
                     + f" | {result['ron_ohm']:.1f} | {result['transistors']['gain_db']:.2f} |")
    lines += [
        "",
        "Where the linear stage gives nearly the fitted model's figure, the intercept is set "
        "outside lna_stage. Where the transistors with resistors for the mixer switches give a "
        "much higher figure, the mixer stand-in's on switch sets it.",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(DEFAULT_CORNERS))
    parser.add_argument("--work", required=True, help="folder for decks and ngspice output")
    parser.add_argument("--out", required=True, help="markdown record to write")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args()
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in twotone.RUN_CORNERS]
    if unknown:
        raise DiagnosisError(f"unknown corners {', '.join(unknown)}")
    started = time.monotonic()
    work = Path(args.work).resolve()
    osdi = twotone.compile_model(work / "model")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda corner: diagnose(corner, work, osdi), corners))
    for result in results:
        print(f"{result['corner']}: " + ", ".join(
            f"{name} {result[name]['iip3_dbm']:.2f} dBm" for name in TITLES), flush=True)
    wall_s = time.monotonic() - started
    Path(args.out).write_text(record_text(results, datetime.date.today().isoformat(), wall_s, args.jobs))
    print(f"record written to {args.out} in {wall_s:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (DiagnosisError, SimulationError, MeasurementError, FitError) as error:
        print(f"linearity_diagnosis: {error}", file=sys.stderr)
        sys.exit(1)
