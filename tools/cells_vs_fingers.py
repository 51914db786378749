#!/usr/bin/env python3
"""Coaly at tt with lna_stage as drawn (cells of 5 fingers) and as fewer, wider devices."""

import argparse
import datetime
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_batch import CORNERS, Ngspice, SimulationError  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"
CORNER = "tt"
JOBS = 2

# the drawn rows: 15 input cells and 30 cascode cells, each of 5 x 2 um
DRAWN_CELLS = 15
DRAWN_ROWS = {"xm1": (15, 5), "xm2": (30, 5)}
DRAWN_FINGERS = 5
FINGER_UM = 2.0
ROW = re.compile(r"^(xm[12])_(\d+) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos w=(\S+)u l=0\.13u ng=(\d+) rfmode=1$",
                 re.MULTILINE)

# name: cells and fingers of the input row, then of the cascode row
VARIANTS = {
    "cells_15x5": ((15, 5), (30, 5)),
    "cells_5x15": ((5, 15), (10, 15)),
    "device_75": ((1, 75), (2, 75)),
    "device_75_input_only": ((1, 75), (30, 5)),
}
TITLES = {
    "cells_15x5": "15 input and 30 cascode cells of 5 fingers (drawn)",
    "cells_5x15": "5 input and 10 cascode cells of 15 fingers",
    "device_75": "input row as one device of 75 fingers, cascode row as two",
    "device_75_input_only": "input row as one device of 75 fingers, cascode row as drawn",
}

# reference device fit from the sizing table: 20 um split into n cells
RG_A = 7.45
RG_B = 38.99
REFERENCE_UM = 20.0

# extra figures, measured in the same runs as the benches' own
AC_EXTRA = [
    "let drain_gate = mag(v(xdut.d) / v(xdut.g))",
    "let mid_gate = mag(v(xdut.xstage.mid) / v(xdut.g))",
    "meas ac drain_per_gate find drain_gate at=2.44g",
    "meas ac mid_per_gate find mid_gate at=2.44g",
]
AC_AFTER_OP = ["let idd = -1000 * i(vdd)", "echo idd_ma = $&idd"]
AC_FIGURES = ("gain_db", "gain_min_db", "s11_max_db", "match_hz", "vgs_per_v", "vd_per_v",
              "drain_per_gate", "mid_per_gate", "idd_ma")
NOISE_FIGURES = ("nf_db", "nf_share_lg_pct", "nf_share_core_pct")
INPUT_FIGURES = ("main_ma", "rin_ohm", "cin_ff")

# lna_stage alone, biased from 0.3 mA at rep as in the stage bench
# The gate's own current is taken through vgate, so the bias resistor's branch is
# left out of y11. Source grounded, drain and cascode gate at vdd.
INPUT_DECK = """* lna_stage alone: input admittance of the gate at 2.44 GHz
vdd vdd 0 {vdd}
iref vdd rep 0.3m
rbias rep g 20k
vsig sig 0 dc 0 ac 1
csig sig g 100p
vgate g gs 0
vcasc casc 0 {vdd}
vd vdd d 0
xdut gs 0 d casc rep vdd 0 lna_stage
.control
set num_threads=1
op
let main = 1000 * i(vd)
echo main_ma = $&main
ac lin 3 2.43g 2.45g
let zin = v(gs) / i(vgate)
let rin = real(zin)
let cin = 1e15 * imag(i(vgate) / v(gs)) / (2 * pi * frequency)
meas ac rin_ohm find rin at=2.44g
meas ac cin_ff find cin at=2.44g
.endc
"""

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)


class RecordError(Exception):
    pass


# stage variants

def stage_text(variant):
    """lna_stage with its input and cascode rows rewritten, the rest as drawn."""
    source = (CIRCUITS / "lna_stage.sp").read_text()
    rows = ROW.findall(source)
    for prefix, (drawn_cells, drawn_fingers) in DRAWN_ROWS.items():
        found = [row for row in rows if row[0] == prefix]
        if len(found) != drawn_cells or any(
                (float(row[6]), int(row[7])) != (drawn_fingers * FINGER_UM, drawn_fingers) for row in found):
            raise RecordError(f"circuits/lna_stage.sp: the {prefix} rows are not {drawn_cells} cells of "
                              f"{drawn_fingers} fingers; the variants are written from that")
    if variant == "cells_15x5":
        return source

    input_row, cascode_row = VARIANTS[variant]
    replaced = {}
    for prefix, (cells, fingers) in (("xm1", input_row), ("xm2", cascode_row)):
        drawn_cells, drawn_fingers = DRAWN_ROWS[prefix]
        if cells * fingers != drawn_cells * drawn_fingers:
            raise RecordError(f"{variant}: {cells} x {fingers} fingers is not the drawn width")
        drain, gate, source_node, bulk = next(row[2:6] for row in rows if row[0] == prefix)
        replaced[prefix] = [f"{prefix}_{index:02d} {drain} {gate} {source_node} {bulk} sg13_lv_nmos "
                            f"w={fingers * FINGER_UM:g}u l=0.13u ng={fingers} rfmode=1"
                            for index in range(1, cells + 1)]

    # each row's block is replaced where its first cell stood
    lines = [f"* written by tools/cells_vs_fingers.py from circuits/lna_stage.sp: {TITLES[variant]}"]
    for line in source.splitlines():
        match = ROW.match(line)
        if not match:
            lines.append(line)
        elif match.group(1) in replaced:
            lines += replaced.pop(match.group(1))
    return "\n".join(lines) + "\n"


# decks

def corner_header(title, models):
    mos, res, cap, vdd, temp = CORNERS[CORNER]
    return [
        f"* {title}",
        f".lib {models / 'cornerMOSlv.lib'} {mos}",
        f".lib {models / 'cornerRES.lib'} {res}",
        f".lib {models / 'cornerCAP.lib'} {cap}",
        ".option reltol=1e-4",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]


def bench_body(bench, after_op=(), before_end=()):
    """The bench's deck from its second line, with absolute include paths and extra lines."""
    text = (BENCHES / f"{bench}.sp").read_text()
    body = text.split("\n", 1)[1].replace("../circuits/", f"{CIRCUITS}/")
    if after_op:
        body, count = re.subn(r"^op$", "op\n" + "\n".join(after_op), body, flags=re.MULTILINE)
        if count != 1:
            raise RecordError(f"benches/{bench}.sp: expected one op line, found {count}")
    if before_end:
        body, count = re.subn(r"^\.endc$", "\n".join(before_end) + "\n.endc", body, flags=re.MULTILINE)
        if count != 1:
            raise RecordError(f"benches/{bench}.sp: expected one .endc line, found {count}")
    return body


def deck(bench, stage_path, models):
    includes = [f".include {stage_path}", f".include {CIRCUITS / 'lna_tuning.sp'}",
                f".include {CIRCUITS / 'lna_bias.sp'}"]
    if bench == "ac":
        body = bench_body("ac", AC_AFTER_OP, AC_EXTRA)
    elif bench == "noise":
        body = bench_body("noise")
    else:
        body = INPUT_DECK.split("\n", 1)[1] + ".end\n"
    title = {"ac": "Coaly ac", "noise": "Coaly noise", "input": "lna_stage input admittance"}[bench]
    return "\n".join(corner_header(f"{title}, {stage_path.parent.name}", models) + includes) + "\n" + body


def figures(log, names, where):
    found = {}
    for name, value in FIGURE.findall(log):
        if name in names:
            if name in found:
                raise MeasurementError(f"{where}: {name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise MeasurementError(f"{where}: {name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{where}: {', '.join(missing)} not printed")
    return found


def run(ngspice, work, variant, bench):
    folder = work / variant / bench
    stage_path = work / variant / "lna_stage.sp"
    # The kit's rppd makes the first operating-point matrix singular, and gmin
    # stepping clears it, so that warning alone is no failure.
    log = ngspice.run(folder, "run", deck(bench, stage_path, ngspice.models),
                      tolerated=("singular matrix",))
    names = {"ac": AC_FIGURES, "noise": NOISE_FIGURES, "input": INPUT_FIGURES}[bench]
    return figures(log, names, folder / "run.log")


# record

def predicted_rg(cells, fingers):
    """Rg of one row from the reference fit: the finger part scales with width, the
    per-cell part is b for every cell, in parallel."""
    width = cells * fingers * FINGER_UM
    return RG_A * REFERENCE_UM / width + RG_B / cells


def record_text(results, date, cpu_s):
    drawn = results["cells_15x5"]
    lines = [
        "Generated by tools/cells_vs_fingers.py (`make cells`); rerun the script to renew it.",
        "",
        "# Cells against fingers",
        "",
        "The whole circuit (circuits/coaly.sp with the mixer stand-in) is simulated at tt "
        "(mos_tt, res_typ, cap_typ, 1.2 V, 27 C) on schematic leaves, with lna_stage written "
        "four ways. Every variant keeps the drawn width of each row (150 um of input cells, 300 um of cascode cells), the replica "
        "cell, the dummies and the 0.3 mA reference, so the bias is the same. The variants "
        "are written to build/ from circuits/lna_stage.sp, which stays as drawn.",
        "",
        "Gain, S11 and the swings come from benches/ac.sp and NF from benches/noise.sp, "
        "run as they stand with two measurements added to the ac deck (the drain and the "
        "input cells' drain per gate volt) and the supply current printed after the "
        "operating point. Re(1/y11) is the gate of lna_stage alone, biased from 0.3 mA at "
        "rep as in benches/stage.sp, with the source grounded and the drain and cascode "
        "gate at vdd. The bias resistor's branch is left out of y11.",
        "",
        f"Run on {date}, {len(results) * 3} ngspice runs, two at a time, {cpu_s:.0f} s of CPU time.",
        "",
        "## Figures at 2.44 GHz",
        "",
        "| Stage | Gain (dB) | Worst gain in band (dB) | NF (dB) | Core's share of the added "
        "noise (%) | Worst S11 in band (dB) | Input resonance (GHz) | Re(1/y11) (ohm) "
        "| Supply current (mA) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for variant, result in results.items():
        ac, noise, gate = result["ac"], result["noise"], result["input"]
        lines.append(
            f"| {TITLES[variant]} | {ac['gain_db']:.2f} | {ac['gain_min_db']:.2f} | "
            f"{noise['nf_db']:.2f} | {noise['nf_share_core_pct']:.0f} | {ac['s11_max_db']:.1f} | "
            f"{ac['match_hz'] / 1e9:.3f} | {gate['rin_ohm']:.2f} | {ac['idd_ma']:.3f} |")

    lines += [
        "",
        "## Against the drawn stage",
        "",
        "| Stage | Gain | NF | Worst S11 in band | Re(1/y11) | Rg of the input row from the fit |",
        "|---|---|---|---|---|---|",
    ]
    for variant, result in results.items():
        ac, noise, gate = result["ac"], result["noise"], result["input"]
        cells, fingers = VARIANTS[variant][0]
        lines.append(
            f"| {TITLES[variant]} | {ac['gain_db'] - drawn['ac']['gain_db']:+.2f} dB | "
            f"{noise['nf_db'] - drawn['noise']['nf_db']:+.2f} dB | "
            f"{ac['s11_max_db'] - drawn['ac']['s11_max_db']:+.1f} dB | "
            f"{gate['rin_ohm'] - drawn['input']['rin_ohm']:+.2f} ohm | "
            f"{predicted_rg(cells, fingers):.2f} ohm |")

    drawn_rg = predicted_rg(DRAWN_CELLS, DRAWN_FINGERS)
    single_rg = predicted_rg(1, DRAWN_CELLS * DRAWN_FINGERS)
    single = results["device_75"]
    input_only = results["device_75_input_only"]
    gain_cost = drawn["ac"]["gain_db"] - single["ac"]["gain_db"]
    nf_cost = single["noise"]["nf_db"] - drawn["noise"]["nf_db"]
    s11_cost = single["ac"]["s11_max_db"] - drawn["ac"]["s11_max_db"]
    measured_step = single["input"]["rin_ohm"] - drawn["input"]["rin_ohm"]
    drawn_factor = 10 ** (drawn["noise"]["nf_db"] / 10)
    factor_step = 10 ** (single["noise"]["nf_db"] / 10) - drawn_factor
    drawn_share = factor_step / (single_rg - drawn_rg) * drawn_rg
    lines += [
        "",
        "## Reading",
        "",
        f"The sizing table fits the gate resistance of the 20 um reference device, split into "
        f"n cells, to Rg = {RG_A} + {RG_B}/n ohm. The first term belongs to the fingers and "
        "scales inversely with the width of the row. The second is the card's per-cell term, "
        "which every instance carries once whatever its finger count, so n cells put n of "
        f"them in parallel. For the 150 um input row the finger part is "
        f"{RG_A * REFERENCE_UM / 150:.2f} ohm, and the per-cell part is "
        f"{RG_B / DRAWN_CELLS:.2f} ohm for 15 cells, {RG_B / 5:.2f} ohm for 5 and "
        f"{RG_B:.2f} ohm for one device. The drawn row's {drawn_rg:.2f} ohm would become "
        f"{single_rg:.2f} ohm as one 75-finger device.",
        "",
        f"Re(1/y11) of the stage alone also holds the channel's own input loss, "
        f"{drawn['input']['rin_ohm']:.2f} ohm in all for the drawn stage. Going to one "
        f"75-finger input device adds {measured_step:.1f} ohm, about "
        f"{100 * measured_step / (single_rg - drawn_rg):.0f} % of the "
        f"{single_rg - drawn_rg:.1f} ohm that the fit predicts (the fit was made at "
        "10 GHz and VGS = 0.95 V).",
        "",
        f"In the whole circuit the 15 cells save {gain_cost:.2f} dB of gain and "
        f"{nf_cost:.2f} dB of NF against the rows as 75-finger devices, and {s11_cost:.1f} dB "
        "of S11 in the band. The core's share of the added noise rises from "
        f"{drawn['noise']['nf_share_core_pct']:.0f} % to {single['noise']['nf_share_core_pct']:.0f} %. "
        f"Nearly all of it comes from the input row. With the input row alone as one device, gain "
        f"falls by {drawn['ac']['gain_db'] - input_only['ac']['gain_db']:.2f} dB and NF rises "
        f"by {input_only['noise']['nf_db'] - drawn['noise']['nf_db']:.2f} dB.",
        "",
        f"Taken as linear in Rg, the noise factor rises by {factor_step:.2f} over the "
        f"{single_rg - drawn_rg:.1f} ohm between the two, so the drawn row's own "
        f"{drawn_rg:.2f} ohm accounts for about {drawn_share:.2f} of its F - 1 of "
        f"{drawn_factor - 1:.2f}. This is an estimate from two runs, not a separate noise "
        "contribution, because the card's gate resistance sits inside the device and "
        ".noise reports it with the channel.",
        "",
        "## Swings in the drawn stage",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Gate to source per incident volt | {drawn['ac']['vgs_per_v']:.2f} V/V |",
        f"| Drain per incident volt | {drawn['ac']['vd_per_v']:.1f} V/V |",
        f"| Drain per gate volt | {drawn['ac']['drain_per_gate']:.1f} V/V |",
        f"| Input cells' drain (mid) per gate volt | {drawn['ac']['mid_per_gate']:.2f} V/V |",
        f"| Main current of the stage alone | {drawn['input']['main_ma']:.3f} mA |",
        f"| Gate capacitance of the stage alone, Im(y11)/w | {drawn['input']['cin_ff']:.0f} fF |",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True, help="folder for the stage variants and decks")
    parser.add_argument("--out", required=True, help="markdown record to write")
    args = parser.parse_args()
    started = time.monotonic()
    work = Path(args.work).resolve()
    ngspice = Ngspice()

    for variant in VARIANTS:
        (work / variant).mkdir(parents=True, exist_ok=True)
        (work / variant / "lna_stage.sp").write_text(stage_text(variant))

    jobs = [(variant, bench) for variant in VARIANTS for bench in ("ac", "noise", "input")]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        outputs = list(pool.map(lambda job: run(ngspice, work, *job), jobs))
    results = {variant: {} for variant in VARIANTS}
    for (variant, bench), output in zip(jobs, outputs):
        results[variant][bench] = output

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = usage.ru_utime + usage.ru_stime
    Path(args.out).write_text(record_text(results, datetime.date.today().isoformat(), cpu_s))

    for variant, result in results.items():
        print(f"{variant}: gain {result['ac']['gain_db']:.2f} dB, NF {result['noise']['nf_db']:.2f} dB, "
              f"S11 {result['ac']['s11_max_db']:.1f} dB, Re(1/y11) {result['input']['rin_ohm']:.2f} ohm")
    print(f"{len(jobs)} ngspice runs, {cpu_s:.0f} s CPU, {time.monotonic() - started:.0f} s; "
          f"record written to {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, RecordError) as error:
        print(f"cells_vs_fingers: {error}", file=sys.stderr)
        sys.exit(1)
