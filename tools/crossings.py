#!/usr/bin/env python3
"""Coaly's shortest benches at the corner crossings outside CI, with their record."""

import argparse
import datetime
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/coaly.toml")
BENCHES = ("ac", "noise", "sp", "idle", "tran", "model", "ac_lg", "noise_lg", "sp_lg")
PARALLEL = 3

# crossings that the ranges allow and the sign-off corners leave out:
# process, vdd (V), temperature (C), resistor, capacitor and HBT corner
CROSSINGS = {
    "ff_hot_1v08": ("ff", 1.08, 85, "bcs"),
    "ff_cold_wcs": ("ff", 1.32, -40, "wcs"),
    "ss_cold_bcs": ("ss", 1.08, -40, "bcs"),
    "ss_hot_bcs": ("ss", 1.08, 85, "bcs"),
    "ss_hot_1v32": ("ss", 1.32, 85, "wcs"),
    "ff_hot_1v32": ("ff", 1.32, 85, "bcs"),
}

# entries of the sign-off configuration that the crossings share
SHARED_TABLES = ("vars", "library", "spice")
SHARED_ARRAYS = ("cell", "bench", "spec")

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (.*); runs in ")


class CrossingError(Exception):
    pass


# configuration

def load(path):
    """A configuration with its includes, as a list of tables, the file's own first."""
    path = Path(path)
    with open(ROOT / path, "rb") as file:
        table = tomllib.load(file)
    tables = [table]
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        tables += load(include)
    return tables


def spec_rows(tables):
    return [row for table in tables for row in table.get("spec", [])]


def crossing_rows(rows):
    """The rows judged at a crossing, and the rest with the reason each is left out."""
    judged, left_out = [], []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if row.get("stretch"):
            left_out.append((row["name"], "a stretch row, which gates nothing"))
        elif "samples" in row:
            left_out.append((row["name"], "mismatch, held at the typical corner"))
        elif "corners" in row:
            left_out.append((row["name"], f"held at {', '.join(row['corners'])} alone"))
        elif bench not in BENCHES:
            left_out.append((row["name"], f"its bench ({bench}) is not run at the crossings"))
        else:
            judged.append(row)
    return judged, left_out


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        if isinstance(value, float) and not math.isfinite(value):
            raise CrossingError(f"cannot write {value} to TOML")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(k)} = {toml_value(v)}" for k, v in value.items()) + "}"
    raise CrossingError(f"cannot write {value!r} to TOML")


def toml_table(header, table):
    lines = [header]
    for key, value in table.items():
        if isinstance(value, dict) and any(isinstance(v, dict) for v in value.values()):
            raise CrossingError(f"nested table {key} under {header} is not copied")
        lines.append(f"{toml_key(key)} = {toml_value(value)}")
    return "\n".join(lines)


def crossing_config(source):
    """The sign-off configuration's netlists, benches and rows, with the crossing corners."""
    with open(ROOT / source, "rb") as file:
        table = tomllib.load(file)
    parts = [f"# Written by tools/crossings.py from {source} at every run"]
    if "include" in table:
        parts.append(f"include = {toml_value(table['include'])}")
    for key in SHARED_TABLES:
        if key in table:
            parts.append(toml_table(f"[{key}]", table[key]))
    for key in SHARED_ARRAYS:
        for entry in table.get(key, []):
            parts.append(toml_table(f"[[{key}]]", entry))
    for name, (process, vdd, temp, passives) in CROSSINGS.items():
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp,
                  "res": passives, "cap": passives, "hbt": passives}
        parts.append(toml_table("[[corner]]", corner))
    names = [bench["name"] for bench in table.get("bench", [])]
    missing = [bench for bench in BENCHES if bench not in names]
    if missing:
        raise CrossingError(f"{source} has no bench {', '.join(missing)}")
    return "\n\n".join(parts) + "\n"


# runs

def parse_figures(text, corner, benches=BENCHES):
    """Every figure that signoff printed for each bench at the corner, as lists of text."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(2) != corner or match.group(1) not in benches:
            continue
        bench = match.group(1)
        if bench in figures:
            raise CrossingError(f"{bench} at {corner} printed twice")
        values = figures[bench] = {}
        for item in match.group(3).split(","):
            name, equals, value = item.partition("=")
            if not equals:
                raise CrossingError(f"{bench} at {corner}: cannot read {item.strip()!r}")
            values.setdefault(name.strip(), []).append(value.strip())
    missing = [bench for bench in benches if bench not in figures]
    if missing:
        raise CrossingError(f"no figures from {', '.join(missing)} at {corner}")
    return figures


def figure_values(figures, figure):
    """The values of BENCH.NAME as numbers; a figure not printed, or not a number, fails."""
    bench, _, name = figure.partition(".")
    texts = figures.get(bench, {}).get(name)
    if not texts:
        raise CrossingError(f"{figure} was not printed")
    values = []
    for text in texts:
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"{figure} = {text}, not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{figure} = {text}")
        values.append(value)
    return values


def margin(row, value):
    """Distance from the row's nearer limit, positive where it is met."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise CrossingError(f"row {row['name']} has no limit")
    return min(margins)


def run_crossing(config, crossing, out):
    folder = out / crossing
    command = ["signoff", "sim", str(config), *BENCHES, "--corner", crossing, "--samples", "0",
               "-j", "1", "--out", str(folder)]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall_s = time.monotonic() - start
    output = result.stdout + result.stderr
    (ROOT / out / f"{crossing}.txt").write_text(output)
    # signoff sim exits 1 when a row is missed, which the record shows as missed. A bench
    # that printed nothing fails below in parse_figures, and a row's missing figure in judge.
    if result.returncode not in (0, 1):
        raise CrossingError(f"{' '.join(command)} exited with {result.returncode}")

    netlist = [match.group(1) for match in map(NETLIST_LINE.match, output.splitlines()) if match]
    if len(netlist) != 1:
        raise CrossingError(f"{crossing}: signoff named no netlist")
    files = sorted(path.name for path in (ROOT / folder / "netlists").glob("*.spice"))
    if not files:
        raise CrossingError(f"{crossing}: no netlists in {folder / 'netlists'}")
    return {"figures": parse_figures(output, crossing), "wall_s": wall_s,
            "netlist": netlist[0], "netlist_files": files}


def judge(rows, runs):
    """One result a row and crossing, with the worst value where a figure repeats."""
    results = []
    for crossing, run in runs.items():
        for row in rows:
            values = figure_values(run["figures"], row["figure"])
            worst = min(values, key=lambda value: margin(row, value))
            results.append({"crossing": crossing, "row": row, "value": worst,
                            "margin": margin(row, worst)})
    return results


# record

def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def record_text(rows, left_out, results, runs, config, date, wall_s):
    unit = {row["name"]: f" {row['unit']}" if "unit" in row else "" for row in rows}
    netlists = sorted({run["netlist"] for run in runs.values()})
    files = sorted({name for run in runs.values() for name in run["netlist_files"]})
    missed = [result for result in results if result["margin"] < 0]

    lines = [
        "Generated by tools/crossings.py (`make crossings`); rerun the script to renew it.",
        "",
        "# Coaly at the corner crossings",
        "",
        "The sign-off corners pair slow transistors with wcs passives and fast ones with bcs "
        "passives. The specification's ranges also allow the crossings below, which are run "
        f"here outside CI. Each crossing is a corner of {config}, which the script writes "
        f"from the netlists, benches and rows of {CONFIG}, and every bench ({', '.join(BENCHES)}) "
        "runs once at each crossing with no mismatch samples.",
        "",
        f"Run on {date}, {wall_s:.0f} s of wall time with at most {PARALLEL} crossings at once "
        "and one ngspice thread each. "
        f"signoff reports the netlists as: {'; '.join(netlists)} (files {', '.join(files)}).",
        "",
        "| Crossing | Process | vdd | Temperature | Passives | Wall time |",
        "|---|---|---|---|---|---|",
    ]
    for crossing, (process, vdd, temp, passives) in CROSSINGS.items():
        lines.append(f"| {crossing} | {process} | {vdd:.2f} V | {temp} C | {passives} "
                     f"| {runs[crossing]['wall_s']:.1f} s |")

    lines += ["", "## Worst case of each row", "",
              "| Row | Figure | Limit | Worst | Crossing | Margin | Status |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        worst = min((result for result in results if result["row"] is row),
                    key=lambda result: result["margin"])
        status = "met" if worst["margin"] >= 0 else "missed"
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} "
                     f"| {number(worst['value'])}{unit[row['name']]} | {worst['crossing']} "
                     f"| {number(worst['margin'])}{unit[row['name']]} | {status} |")

    lines += ["", "## Every figure", "",
              "| Crossing | Row | Value | Limit | Margin | Status |",
              "|---|---|---|---|---|---|"]
    for result in results:
        row = result["row"]
        status = "met" if result["margin"] >= 0 else "missed"
        lines.append(f"| {result['crossing']} | {row['name']} "
                     f"| {number(result['value'])}{unit[row['name']]} | {limit_text(row)} "
                     f"| {number(result['margin'])}{unit[row['name']]} | {status} |")

    lines.append("")
    if missed:
        lines.append(f"{len(missed)} of {len(results)} figures miss their row.")
    else:
        lines.append(f"Every row is met at every crossing ({len(results)} figures).")
    if left_out:
        lines += ["", "Rows not judged here:", ""]
        lines += [f"- {name}: {reason}" for name, reason in left_out]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings", help="work folder, relative to the root")
    parser.add_argument("--record", default="doc/records/crossings.md")
    parser.add_argument("--config-only", action="store_true",
                        help="write the crossings' configuration to OUT/crossings.toml and stop")
    args = parser.parse_args()

    out = Path(args.out)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    config = out / "crossings.toml"
    (ROOT / config).write_text(crossing_config(CONFIG))
    if args.config_only:
        print(f"crossings: wrote {config}")
        return 0
    rows, left_out = crossing_rows(spec_rows(load(CONFIG)))
    if not rows:
        raise CrossingError(f"{CONFIG} has no row to judge at the crossings")

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {crossing: pool.submit(run_crossing, config, crossing, out)
                   for crossing in CROSSINGS}
        runs = {crossing: future.result() for crossing, future in futures.items()}
    wall_s = time.monotonic() - start

    results = judge(rows, runs)
    text = record_text(rows, left_out, results, runs, config, datetime.date.today().isoformat(),
                       wall_s)
    (ROOT / args.record).write_text(text)
    missed = [result for result in results if result["margin"] < 0]
    for result in missed:
        print(f"crossings: {result['row']['name']} missed at {result['crossing']}: "
              f"{number(result['value'])} against {limit_text(result['row'])}")
    print(f"crossings: {len(results) - len(missed)} of {len(results)} figures met, "
          f"{wall_s:.0f} s, record in {args.record}")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
