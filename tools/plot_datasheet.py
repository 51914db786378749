#!/usr/bin/env python3
"""The datasheet's plots of gain, S11, NF, two-tone and compression, from the CSV files of the records."""

import argparse
import csv
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fullband import BAND_HZ  # noqa: E402
from twotone import DRAIN_LIMIT_V, crossing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZE_IN = (6, 4)
DPI = 100
MAX_BYTES = 100_000
ZOOM_HZ = (2.3e9, 2.6e9)
LOG_TICKS_GHZ = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20)
FULLBAND_CORNER = "tt"

COMMENT = re.compile(r"^# (\S+) at (\S+), (\S+): (.+)$")
COLUMNS = {
    "fullband": ("frequency_hz", "gain_db", "s11_db", "nf_db"),
    "twotone": ("pin_dbm", "tone_dbv", "im3_lower_dbv", "im3_upper_dbv", "iip3_dbm", "vd_max"),
    "compression": ("pin_dbm", "gain_db", "vd_max"),
}


class PlotError(Exception):
    pass


# points

def read_points(path, kind):
    """One CSV file of a record: its run (script, corner, label, netlist) and its columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} not found")
    lines = path.read_text().splitlines()
    match = COMMENT.match(lines[0]) if lines else None
    if not match:
        raise PlotError(f"{path}: the first line does not name the run and netlist")
    script, corner, label, netlist = match.groups()
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != COLUMNS[kind]:
        raise PlotError(f"{path}: expected the columns {', '.join(COLUMNS[kind])}")
    if len(rows) < 3:
        raise PlotError(f"{path}: fewer than two points")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS[kind]) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: rows of {len(COLUMNS[kind])} finite numbers expected")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: the first column does not rise")
    return {"script": script, "corner": corner, "label": label, "netlist": netlist,
            "columns": dict(zip(COLUMNS[kind], data.T)), "path": path}


def find_points(folder, kind):
    paths = sorted(Path(folder).glob(f"{kind}_*.csv"))
    if not paths:
        raise PlotError(f"no {kind}_*.csv in {folder}")
    return [read_points(path, kind) for path in paths]


# figure helpers

def new_figure():
    return plt.subplots(figsize=SIZE_IN, dpi=DPI)


def footnote(figure, runs):
    """Names the script, corner and netlist of every curve under the axes."""
    seen = []
    for run in runs:
        text = f"{run['script']} at {run['corner']}, {run['label']}: {run['netlist']}"
        if text not in seen:
            seen.append(text)
    wrapped = "\n".join(textwrap.fill(text, 120) for text in seen)
    figure.text(0.01, 0.01, wrapped, fontsize=6, va="bottom", ha="left", color="0.3")
    figure.tight_layout(rect=(0, 0.04 + 0.025 * wrapped.count("\n"), 1, 1))


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, more than {MAX_BYTES}")
    return path


def log_frequency_axis(axes):
    axes.set_xscale("log")
    axes.set_xlim(LOG_TICKS_GHZ[0], LOG_TICKS_GHZ[-1])
    axes.set_xticks(LOG_TICKS_GHZ, [f"{tick:g}" for tick in LOG_TICKS_GHZ])
    axes.xaxis.set_minor_formatter(NullFormatter())


def curve_name(run):
    return f"{run['label']}, {run['corner']}"


def transistors_first(runs):
    return sorted(runs, key=lambda run: (run["label"] != "transistors", run["label"]))


def line_style(run):
    """Transistors solid, the model dashed."""
    return "-" if run["label"] == "transistors" else "--"


def at_corner(runs, corner):
    """The full-band runs at one corner; the transistors must be among them."""
    chosen = transistors_first([run for run in runs if run["corner"] == corner])
    if not any(run["label"] == "transistors" for run in chosen):
        raise PlotError(f"no full-band run of the transistors at {corner}")
    return chosen


# frequency plots

def gain_s11(runs, out, zoom):
    figure, gain_axes = new_figure()
    s11_axes = gain_axes.twinx()
    for run in runs:
        frequency = run["columns"]["frequency_hz"]
        keep = (frequency >= ZOOM_HZ[0]) & (frequency <= ZOOM_HZ[1]) if zoom else frequency > 0
        gain_axes.plot(frequency[keep] / 1e9, run["columns"]["gain_db"][keep], color="C0",
                       linestyle=line_style(run), label=f"gain, {curve_name(run)}")
        s11_axes.plot(frequency[keep] / 1e9, run["columns"]["s11_db"][keep], color="C1",
                      linestyle=line_style(run), label=f"S11, {curve_name(run)}")
    if zoom:
        gain_axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9", zorder=0)
        gain_axes.set_xlim(ZOOM_HZ[0] / 1e9, ZOOM_HZ[1] / 1e9)
        gain_axes.set_title("Gain and S11 near the band (2.40 to 2.48 GHz shaded)")
    else:
        log_frequency_axis(gain_axes)
        gain_axes.set_title("Gain and S11, 0.1 to 20 GHz")
    gain_axes.set_xlabel("Frequency (GHz)")
    gain_axes.set_ylabel("Gain, incident voltage to rf_out (dB)", color="C0")
    s11_axes.set_ylabel("S11 (dB)", color="C1")
    gain_axes.grid(True, which="both", alpha=0.3)
    handles = gain_axes.get_legend_handles_labels()[0] + s11_axes.get_legend_handles_labels()[0]
    gain_axes.legend(handles=handles, fontsize=7, loc="lower right" if zoom else "lower left")
    footnote(figure, runs)
    return save(figure, out / ("band_gain_s11.png" if zoom else "fullband_gain_s11.png"))


def noise_figure(runs, out):
    figure, axes = new_figure()
    for run in runs:
        axes.plot(run["columns"]["frequency_hz"] / 1e9, run["columns"]["nf_db"], color="C0",
                  linestyle=line_style(run), label=curve_name(run))
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.85", zorder=0)
    log_frequency_axis(axes)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure, 50 ohm source at 290 K (dB)")
    axes.set_title("Noise figure, 0.1 to 20 GHz (band shaded)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    footnote(figure, runs)
    return save(figure, out / "fullband_nf.png")


# power plots

def two_tone(runs, out, corner):
    runs = transistors_first(runs)
    figure, axes = new_figure()
    top = max(run["columns"]["iip3_dbm"][0] for run in runs) + 5
    for index, run in enumerate(runs):
        columns = run["columns"]
        pin = columns["pin_dbm"]
        im3 = np.maximum(columns["im3_lower_dbv"], columns["im3_upper_dbv"])
        colour = f"C{index}"
        axes.plot(pin, columns["tone_dbv"], "o", color=colour, label=f"fundamental, {curve_name(run)}")
        axes.plot(pin, im3, "s", color=colour, fillstyle="none", label=f"worse IM3, {curve_name(run)}")

        # intercept lines through the lowest level, 1 and 3 dB per dB
        line = np.array([pin[0] - 5, top])
        axes.plot(line, columns["tone_dbv"][0] + (line - pin[0]), color=colour, linewidth=0.8)
        axes.plot(line, im3[0] + 3 * (line - pin[0]), color=colour, linewidth=0.8, linestyle="--")
        iip3 = columns["iip3_dbm"][0]
        axes.plot([iip3], [columns["tone_dbv"][0] + iip3 - pin[0]], "x", color=colour, markersize=9)
        axes.annotate(f"IIP3 {iip3:.2f} dBm", (iip3, columns["tone_dbv"][0] + iip3 - pin[0]),
                      textcoords="offset points", xytext=(-70, 8 + 14 * index), fontsize=8, color=colour)
    axes.set_xlabel("Available input power per tone (dBm)")
    axes.set_ylabel("Amplitude at rf_out (dBV)")
    axes.set_title(f"Two tones at 2.435 and 2.445 GHz, {corner}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    footnote(figure, runs)
    return save(figure, out / f"twotone_{corner}.png")


def compression(runs, out, corner):
    runs = transistors_first(runs)
    figure, gain_axes = new_figure()
    drain_axes = gain_axes.twinx()
    for index, run in enumerate(runs):
        columns = run["columns"]
        colour = f"C{index}"
        gain_axes.plot(columns["pin_dbm"], columns["gain_db"], "o-", color=colour,
                       label=f"gain, {curve_name(run)}")
        compressed = columns["gain_db"][0] - 1
        p1db = crossing(columns["pin_dbm"], columns["gain_db"], compressed)
        # The model is meant for small signals, so P1dB is marked on the transistors only.
        if run["label"] == "transistors" and p1db is not None:
            gain_axes.axhline(compressed, color=colour, linewidth=0.6, linestyle=":")
            # The value itself is in the record, which reads it on unrounded points.
            gain_axes.annotate("input P1dB", (p1db, compressed), textcoords="axes fraction",
                               xytext=(0.52, 0.1 + 0.07 * index), fontsize=8, color=colour,
                               arrowprops={"arrowstyle": "->", "color": colour, "linewidth": 0.7})
        drain_axes.plot(columns["pin_dbm"], columns["vd_max"], "^--", color=colour, fillstyle="none",
                        label=f"peak v(xdut.d), {curve_name(run)}")
    drain_axes.axhline(DRAIN_LIMIT_V, color="0.4", linewidth=0.8)
    drain_axes.annotate(f"{DRAIN_LIMIT_V:g} V", (gain_axes.get_xlim()[0], DRAIN_LIMIT_V),
                        textcoords="offset points", xytext=(4, 3), fontsize=7, color="0.3")
    gain_axes.set_xlabel("Available input power at 2.44 GHz (dBm)")
    gain_axes.set_ylabel("Gain (dB), dotted 1 dB below small signal")
    drain_axes.set_ylabel("Peak v(xdut.d) over the run (V), dashed")
    gain_axes.set_title(f"Compression with one tone at 2.44 GHz, {corner}")
    gain_axes.grid(True, alpha=0.3)
    handles = gain_axes.get_legend_handles_labels()[0] + drain_axes.get_legend_handles_labels()[0]
    gain_axes.legend(handles=handles, fontsize=7, loc="lower left")
    footnote(figure, runs)
    return save(figure, out / f"compression_{corner}.png")


def by_corner(runs):
    corners = {}
    for run in runs:
        corners.setdefault(run["corner"], []).append(run)
    return corners


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", default="build/records", help="folder of the records' CSV files")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    args = parser.parse_args()
    points, out = ROOT / args.points, ROOT / args.out

    fullband = at_corner(find_points(points, "fullband"), FULLBAND_CORNER)
    two_tones = by_corner(find_points(points, "twotone"))
    compressions = by_corner(find_points(points, "compression"))
    if sorted(two_tones) != sorted(compressions):
        raise PlotError(f"two-tone corners {sorted(two_tones)} and compression corners "
                        f"{sorted(compressions)} differ")

    written = [gain_s11(fullband, out, zoom=False), gain_s11(fullband, out, zoom=True),
               noise_figure(fullband, out)]
    for corner in two_tones:
        written += [two_tone(two_tones[corner], out, corner),
                    compression(compressions[corner], out, corner)]
    for path in written:
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1000} kB")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
