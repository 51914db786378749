#!/usr/bin/env python3
"""Coaly's small-signal figures on the drawn assembly against its leaves drawn alone."""

import argparse
import datetime
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_batch import CORNERS, Ngspice, SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"
LEAVES = ("lna_stage", "lna_tuning", "lna_bias")
RUN_CORNERS = ("tt", "ss_cold")

# bench, figure, label, unit
FIGURES = (
    ("ac", "gain_db", "Gain at 2.44 GHz", "dB"),
    ("ac", "gain_min_db", "Gain, 2.40 to 2.48 GHz (least)", "dB"),
    ("ac", "s11_max_db", "S11, 2.40 to 2.48 GHz (worst)", "dB"),
    ("ac", "match_hz", "Input resonance (S11 minimum)", "GHz"),
    ("noise", "nf_db", "Noise figure at 2.44 GHz", "dB"),
    ("sp", "k_min", "Rollett K, 0.1 to 20 GHz (least)", ""),
    ("sp", "delta_max", "Rollett abs(delta), 0.1 to 20 GHz (largest)", ""),
    ("ac_lg", "lg_gain_db", "Low gain: gain at 2.44 GHz", "dB"),
    ("ac_lg", "step_db", "Low gain: step at 2.44 GHz", "dB"),
    ("ac_lg", "lg_s11_max_db", "Low gain: S11, 2.40 to 2.48 GHz (worst)", "dB"),
    ("noise_lg", "nf_db", "Low gain: noise figure at 2.44 GHz", "dB"),
    ("sp_lg", "k_min", "Low gain: Rollett K, 0.1 to 20 GHz (least)", ""),
)
BENCH_NAMES = tuple(dict.fromkeys(bench for bench, _, _, _ in FIGURES))

TITLES = {
    "leaves": "Leaves alone",
    "assembly": "Assembly",
}

MEASURED = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", re.MULTILINE)


class RecordError(Exception):
    pass


def core_wrapper():
    """circuits/coaly.sp with its three leaves replaced by one coaly_core instance, so both
    netlists sit behind the same inductors."""
    text = (CIRCUITS / "coaly.sp").read_text()
    lines = text.splitlines()
    leaves = [line for line in lines if re.match(r"^x(stage|tune|bias)\s", line)]
    if len(leaves) != 3:
        raise RecordError("circuits/coaly.sp does not hold exactly the three leaf instances")
    kept = [line for line in lines if line not in leaves and not line.startswith(".include")]
    end = kept.index(".ends coaly")
    kept.insert(end, "xcore gi rf_out en lg iref s d vdd vss coaly_core")
    return "\n".join([f".include {CIRCUITS / 'inductor.sp'}"] + kept) + "\n"


def circuit_text(variant, magic, assembly, schematic=CIRCUITS / "coaly_core.sp"):
    """The leaves' extraction joined by the assembly's schematic, whose own includes of the
    leaf schematics are dropped, or the assembly's extraction; either behind core_wrapper."""
    if variant == "leaves":
        files = [magic / f"{leaf}.spice" for leaf in LEAVES]
        if not schematic.is_file():
            raise RecordError(f"{schematic} not found")
        joined = "".join(line + "\n" for line in schematic.read_text().splitlines()
                         if not line.startswith(".include"))
    else:
        files = [assembly / "coaly_core.spice"]
        joined = ""
    for path in files:
        if not path.is_file():
            raise RecordError(f"{path} not found")
    return "".join(f".include {path.resolve()}\n" for path in files) + joined + core_wrapper()


def corner_header(title, corner, models):
    """The deck's title line and the corner's model sections, tolerance, temperature and vdd."""
    mos, res, cap, vdd, temp = CORNERS[corner]
    return [
        f"* {title} at {corner}, written by tools/assembly_record.py",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        ".option reltol=1e-4",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]


def measured(log):
    """Every name = value line of a log, the first of each name."""
    values = {}
    for name, value in MEASURED.findall(log):
        values.setdefault(name, float(value))
    return values


def deck_text(bench, corner, models):
    """The bench with the corner's lines, the circuit written beside it and the gate node
    named where the wrapper keeps it."""
    body = (BENCHES / f"{bench}.sp").read_text()
    replacements = [
        (r"^\.include \.\./circuits/coaly\.sp$", ".include circuit.sp"),
        (r"^\.include \.\./circuits/mixer_standin\.sp$", f".include {CIRCUITS / 'mixer_standin.sp'}"),
    ]
    for pattern, new in replacements:
        body, count = re.subn(pattern, new, body, flags=re.MULTILINE)
        if count != 1:
            raise RecordError(f"benches/{bench}.sp: {pattern} matched {count} times")
    body = body.replace("xdut.g)", "xdut.xcore.g)")
    return "\n".join(corner_header(bench, corner, models) + [""]) + body


def run(ngspice, variant, corner, bench, circuit, work):
    folder = work / variant / corner / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.sp").write_text(circuit)
    log = ngspice.run(folder, bench, deck_text(bench, corner, ngspice.models),
                      tolerated=("singular matrix",))
    return measured(log)


# capacitance that the straps add on g, s and d at 2.44 GHz
# Both netlists sit in one deck, their own copies of the same supplies. s and d reach
# vss and vdd through 1 uH, which carries the stage's current. A 1 A current goes into
# one node at a time while 1 mF holds the other two at AC ground, and the imaginary part
# of the node's admittance over omega is its capacitance. The 1 uH is the same for both
# netlists, so it drops out of the difference.
STRAP_NODES = ("g", "s", "d")


def straps_deck(corner, magic, assembly, models):
    files = [magic / f"{leaf}.spice" for leaf in LEAVES] + [assembly / "coaly_core.spice"]
    for path in files:
        if not path.is_file():
            raise RecordError(f"{path} not found")
    lines = corner_header("straps", corner, models) + [
        *(f".include {path.resolve()}" for path in files),
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vlg lg 0 0",
        "iref_core vdd iref_core 0.3m",
        "xdut gi_core rf_core en lg iref_core s_core d_core vdd 0 coaly_core",
        "iref_leaves vdd rep_leaves 0.3m",
        "xstage g_leaves s_leaves d_leaves casc casc_hg casc_lg rep_leaves vdd 0 lna_stage",
        "xtune gi_leaves g_leaves s_leaves d_leaves rf_leaves vdd 0 lna_tuning",
        "xbias en lg rep_leaves g_leaves casc casc_hg casc_lg vdd 0 lna_bias",
    ]
    for copy in ("core", "leaves"):
        lines += [f"ls_{copy} s_{copy} 0 1u", f"ld_{copy} d_{copy} vdd 1u",
                  f"rgi_{copy} gi_{copy} 0 1g", f"rrf_{copy} rf_{copy} 0 1g"]
    nodes = {"core": {"g": "xdut.g", "s": "s_core", "d": "d_core"},
             "leaves": {"g": "g_leaves", "s": "s_leaves", "d": "d_leaves"}}
    for copy in nodes:
        for node, name in nodes[copy].items():
            lines += [f"i{node}_{copy} 0 {name} dc 0 ac 0", f"c{node}_{copy} {name} 0 1m"]
    lines += [".nodeset v(xdut.g)=0.7 v(g_leaves)=0.7", ".control", "set num_threads=1",
              "let omega = 2 * pi * 2.44e9"]
    for node in STRAP_NODES:
        for copy in nodes:
            lines += [f"alter i{node}_{copy} acmag = 1", f"alter c{node}_{copy} = 1e-21"]
        lines.append("ac lin 1 2.44g 2.44g")
        for copy in nodes:
            lines.append(f"let {node}_{copy}_ff = 1e15 * imag(1 / v({nodes[copy][node]})) / omega")
        lines += [f"let {node}_strap_ff = {node}_core_ff - {node}_leaves_ff",
                  f"echo {node}_leaves_ff = $&{node}_leaves_ff",
                  f"echo {node}_strap_ff = $&{node}_strap_ff",
                  f"alter i{node}_core acmag = 0", f"alter i{node}_leaves acmag = 0",
                  f"alter c{node}_core = 1m", f"alter c{node}_leaves = 1m"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_straps(ngspice, corner, magic, assembly, work):
    folder = work / "straps" / corner
    log = ngspice.run(folder, "straps", straps_deck(corner, magic, assembly, ngspice.models),
                      tolerated=("singular matrix",))
    values = measured(log)
    for node in STRAP_NODES:
        for name in (f"{node}_leaves_ff", f"{node}_strap_ff"):
            if name not in values:
                raise RecordError(f"straps at {corner} printed no {name}")
    return values


def figure(runs, variant, corner, bench, name):
    values = runs[(variant, corner, bench)]
    if name not in values:
        raise RecordError(f"{bench} at {corner} on the {variant} printed no {name}")
    return values[name]


def record_text(runs, date, wall_s, straps=None):
    lines = [
        "Generated by tools/assembly_record.py (`make assembly`); rerun the script to renew it.",
        "",
        "# Coaly assembled",
        "",
        "The same benches run on two netlists behind the same off-core inductors, with no "
        "mismatch samples:",
        "",
        "- Leaves alone: signoff's extraction of lna_stage, lna_tuning and lna_bias, each drawn "
        "and extracted alone (`signoff extract signoff/coaly_core.toml`), joined by "
        "circuits/coaly_core.sp.",
        "- Assembly: signoff's extraction of the drawn coaly_core (`signoff extract "
        "signoff/coaly_assembly.toml`), the same leaves with the straps between them.",
        "",
        "Both are extracted finger by finger with capacitance only, so the difference is the "
        "straps' capacitance and the coupling between neighbouring leaves. The benches are "
        f"{', '.join(f'benches/{bench}.sp' for bench in BENCH_NAMES)}, at "
        f"{' and '.join(RUN_CORNERS)}, with the model lines of each corner and a relative "
        "tolerance of 1e-4.",
        "",
        f"Run on {date}, {wall_s:.0f} s of wall time.",
    ]
    if straps:
        lines += [
            "",
            "## Straps",
            "",
            "The capacitance that the assembly adds at 2.44 GHz on g, s and d, in high gain, from "
            "one deck that holds both netlists. Each node is driven in turn with the other two at "
            "AC ground, and s and d reach their supplies through 1 uH, which drops out of the "
            "difference.",
            "",
            "| Corner | " + " | ".join(f"On {node}, leaves alone | Added on {node}" for node in STRAP_NODES)
            + " |",
            "|---" * (1 + 2 * len(STRAP_NODES)) + "|",
        ]
        for corner, values in straps.items():
            lines.append(f"| {corner} | " + " | ".join(
                f"{values[f'{node}_leaves_ff']:.1f} fF | {values[f'{node}_strap_ff']:+.2f} fF"
                for node in STRAP_NODES) + " |")
    for corner in RUN_CORNERS:
        lines += ["", f"## {corner}", "",
                  "| Figure | Leaves alone | Assembly | Assembly minus leaves |",
                  "|---|---|---|---|"]
        for bench, name, label, unit in FIGURES:
            leaves = figure(runs, "leaves", corner, bench, name)
            assembly = figure(runs, "assembly", corner, bench, name)
            if unit == "GHz":
                leaves, assembly = leaves / 1e9, assembly / 1e9
            suffix = f" {unit}" if unit else ""
            lines.append(f"| {label} | {leaves:.3f}{suffix} | {assembly:.3f}{suffix} | "
                         f"{assembly - leaves:+.3f}{suffix} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--magic", default="build/magic", help="the leaves' extraction")
    parser.add_argument("--assembly", default="build/assembly", help="the assembly's extraction")
    parser.add_argument("--work", default="build/work/assembly")
    parser.add_argument("--record", default="doc/records/assembly.md")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    ngspice = Ngspice()
    circuits = {variant: circuit_text(variant, ROOT / args.magic, ROOT / args.assembly)
                for variant in TITLES}
    work = ROOT / args.work
    jobs = [(variant, corner, bench) for variant in TITLES for corner in RUN_CORNERS
            for bench in BENCH_NAMES]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run, ngspice, *job, circuits[job[0]], work) for job in jobs}
        strap_futures = {corner: pool.submit(run_straps, ngspice, corner, ROOT / args.magic,
                                             ROOT / args.assembly, work)
                         for corner in RUN_CORNERS}
        runs = {job: future.result() for job, future in futures.items()}
        straps = {corner: future.result() for corner, future in strap_futures.items()}
    wall_s = time.monotonic() - start

    (ROOT / args.record).write_text(record_text(runs, datetime.date.today().isoformat(), wall_s, straps))
    print(f"assembly_record: {len(jobs) + len(RUN_CORNERS)} runs, {wall_s:.0f} s, record in {args.record}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, SimulationError) as error:
        print(f"assembly_record: {error}", file=sys.stderr)
        sys.exit(1)
