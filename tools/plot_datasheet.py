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
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fullband import BAND_HZ, LOW_GAIN  # noqa: E402
from render_docs import MAX_IMAGE_BYTES  # noqa: E402
from twotone import crossing, safe_input_dbm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZE_IN = (6, 4)
GAIN_SIZE_IN = (6, 5)
POWER_SIZE_IN = (7, 5)
DPI = 100
ZOOM_HZ = (2.3e9, 2.6e9)
LOG_TICKS_GHZ = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20)
FULLBAND_CORNER = "tt"
CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold")

# A label may name a gain mode after the circuit, as in "transistors, low gain".
COMMENT = re.compile(r"^# (\S+) at (\S+), ([^:]+): (.+)$")
COLUMNS = {
    "fullband": ("frequency_hz", "gain_db", "s11_db", "nf_db"),
    "twotone": ("pin_dbm", "tone_dbv", "im3_lower_dbv", "im3_upper_dbv", "iip3_dbm", "vd_max"),
    "compression": ("pin_dbm", "gain_db", "vd_max", "stress_margin_v"),
}
# figures that only the transistor runs take
TRANSISTORS_ONLY = {"compression": ("stress_margin_v",)}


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
    columns = COLUMNS[kind]
    if label != "transistors":
        columns = tuple(column for column in columns if column not in TRANSISTORS_ONLY.get(kind, ()))
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != columns:
        raise PlotError(f"{path}: expected the columns {', '.join(columns)}")
    if len(rows) < 3:
        raise PlotError(f"{path}: fewer than two points")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: rows of {len(columns)} finite numbers expected")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: the first column does not rise")
    return {"script": script, "corner": corner, "label": label, "netlist": netlist,
            "columns": dict(zip(columns, data.T)), "path": path}


def find_points(folder, kind):
    paths = sorted(Path(folder).glob(f"{kind}_*.csv"))
    if not paths:
        raise PlotError(f"no {kind}_*.csv in {folder}")
    return [read_points(path, kind) for path in paths]


# figure helpers

def new_figure(size=SIZE_IN):
    return plt.subplots(figsize=size, dpi=DPI)


def footnote(figure, runs):
    """Names the script, corners and netlist of every curve under the axes, once for labels
    that share all three."""
    runs_corners = {}
    for run in runs:
        corners = runs_corners.setdefault((run["script"], run["label"], run["netlist"]), [])
        if run["corner"] not in corners:
            corners.append(run["corner"])
    groups = {}
    for (script, label, netlist), corners in runs_corners.items():
        groups.setdefault((script, tuple(corners), netlist), []).append(label)
    texts = [f"{script} at {', '.join(corners)}, {' and '.join(labels)}: {netlist}"
             for (script, corners, netlist), labels in groups.items()]
    wrapped = "\n".join(textwrap.fill(text, 120) for text in texts)
    figure.text(0.01, 0.01, wrapped, fontsize=6, va="bottom", ha="left", color="0.3")
    line_height = 0.1 / figure.get_figheight()
    figure.tight_layout(rect=(0, (1.6 + wrapped.count("\n")) * line_height, 1, 1))


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_IMAGE_BYTES:
        raise PlotError(f"{path} is {size} bytes, more than {MAX_IMAGE_BYTES}")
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
    """Transistors solid, the model dashed, the transistors in low gain dotted."""
    if run["label"] == LOW_GAIN:
        return ":"
    return "-" if run["label"] == "transistors" else "--"


def at_corner(runs, corner):
    """The full-band runs at one corner; the transistors in both gain modes must be among them."""
    chosen = transistors_first([run for run in runs if run["corner"] == corner])
    for label in ("transistors", LOW_GAIN):
        if not any(run["label"] == label for run in chosen):
            raise PlotError(f"no full-band run of the {label} at {corner}")
    return chosen


def high_gain(runs):
    return [run for run in runs if run["label"] != LOW_GAIN]


# frequency plots

def draw_gain_s11(runs, zoom):
    figure, gain_axes = new_figure(GAIN_SIZE_IN)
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
    # Six curves leave no free corner inside the axes, so the legend goes under them.
    gain_axes.legend(handles=handles, fontsize=7, ncol=2, loc="upper center", bbox_to_anchor=(0.5, -0.15))
    footnote(figure, runs)
    return figure, gain_axes


def gain_s11(runs, out, zoom):
    figure = draw_gain_s11(runs, zoom)[0]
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
    axes.set_title("Noise figure in high gain, 0.1 to 20 GHz (band shaded)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    footnote(figure, runs)
    return save(figure, out / "fullband_nf.png")


# power plots

def corner_order(runs):
    """The sign-off corners first, in their usual order, then any crossing by name."""
    corners = {run["corner"] for run in runs}
    known = [corner for corner in CORNER_ORDER if corner in corners]
    return known + sorted(corners - set(known))


def by_corner_then_label(runs):
    order = corner_order(runs)
    return sorted(runs, key=lambda run: (order.index(run["corner"]), run["label"] != "transistors", run["label"]))


def corner_colours(runs):
    return {corner: f"C{index}" for index, corner in enumerate(corner_order(runs))}


def worse_im3(columns):
    return np.maximum(columns["im3_lower_dbv"], columns["im3_upper_dbv"])


def input_p1db(columns):
    """Input at which the gain has fallen 1 dB below its value at the lowest input."""
    return crossing(columns["pin_dbm"], columns["gain_db"], columns["gain_db"][0] - 1)


def draw_two_tone(runs):
    runs = by_corner_then_label(runs)
    colours = corner_colours(runs)
    figure, axes = new_figure(POWER_SIZE_IN)
    top = max(run["columns"]["iip3_dbm"][0] for run in runs) + 5
    for run in runs:
        columns = run["columns"]
        pin, tone, im3 = columns["pin_dbm"], columns["tone_dbv"], worse_im3(columns)
        iip3 = columns["iip3_dbm"][0]
        colour, style = colours[run["corner"]], line_style(run)
        fill = "full" if run["label"] == "transistors" else "none"
        axes.plot(pin, tone, "o", color=colour, fillstyle=fill, markersize=4)
        axes.plot(pin, im3, "s", color=colour, fillstyle=fill, markersize=4)

        # intercept lines through the lowest input, 1 and 3 dB per dB
        line = np.array([pin[0] - 5, top])
        axes.plot(line, tone[0] + (line - pin[0]), color=colour, linewidth=0.8, linestyle=style)
        axes.plot(line, im3[0] + 3 * (line - pin[0]), color=colour, linewidth=0.8, linestyle=style,
                  label=f"{curve_name(run)}: IIP3 {iip3:.2f} dBm")
        axes.plot([iip3], [tone[0] + iip3 - pin[0]], "x", color=colour, markersize=8)
    axes.set_xlim(min(run["columns"]["pin_dbm"][0] for run in runs) - 5, top)
    axes.set_xlabel("Available input power per tone (dBm)")
    axes.set_ylabel("Amplitude at rf_out (dBV)")
    axes.set_title("Two tones at 2.435 and 2.445 GHz: fundamental (circles) and worse IM3 (squares)",
                   fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right", title="model hollow and dashed", title_fontsize=7)
    footnote(figure, runs)
    return figure, axes


def draw_compression(runs):
    """Gain against input at every corner, with input P1dB and the largest safe input marked
    on the transistors."""
    runs = by_corner_then_label(runs)
    colours = corner_colours(runs)
    figure, axes = new_figure(POWER_SIZE_IN)
    for run in runs:
        columns = run["columns"]
        pin, gain = columns["pin_dbm"], columns["gain_db"]
        colour = colours[run["corner"]]
        transistors = run["label"] == "transistors"
        axes.plot(pin, gain, marker="o", markersize=3, color=colour, linestyle=line_style(run),
                  fillstyle="full" if transistors else "none", label=curve_name(run))
        if not transistors:
            continue

        # The model is meant for small signals, so both marks go on the transistors only.
        p1db = input_p1db(columns)
        if p1db is not None:
            axes.plot([p1db], [gain[0] - 1], "D", color=colour, markersize=7, markeredgecolor="k")
        # A sweep that stays safe throughout has no tick; one unsafe from its first input fails.
        safe = safe_input_dbm(pin, columns["stress_margin_v"])
        if safe == -np.inf:
            raise PlotError(f"the largest safe input at {run['corner']} lies below the sweep, "
                            f"which starts at {pin[0]:g} dBm")
        if safe is not None:
            axes.plot([safe], [np.interp(safe, pin, gain)], "|", color=colour, markersize=18,
                      markeredgewidth=2.5)

    handles = axes.get_legend_handles_labels()[0]
    handles.append(Line2D([], [], marker="D", color="0.5", markeredgecolor="k", linestyle="none",
                          label="input P1dB, transistors"))
    if any(line.get_marker() == "|" for line in axes.get_lines()):
        handles.append(Line2D([], [], marker="|", color="0.3", markersize=12, markeredgewidth=2.5,
                              linestyle="none", label="largest safe input, transistors"))
    axes.set_xlabel("Available input power at 2.44 GHz (dBm)")
    axes.set_ylabel("Gain, incident voltage to rf_out (dB)")
    axes.set_title("Compression with one tone at 2.44 GHz (model hollow and dashed)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(handles=handles, fontsize=7, loc="lower left")
    footnote(figure, runs)
    return figure, axes


def two_tone(runs, out):
    return save(draw_two_tone(runs)[0], out / "twotone.png")


def compression(runs, out):
    return save(draw_compression(runs)[0], out / "compression.png")


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", default="build/records", help="folder of the records' CSV files")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    args = parser.parse_args(argv)
    points, out = ROOT / args.points, ROOT / args.out

    fullband = at_corner(find_points(points, "fullband"), FULLBAND_CORNER)
    two_tones = find_points(points, "twotone")
    compressions = find_points(points, "compression")
    if corner_order(two_tones) != corner_order(compressions):
        raise PlotError(f"two-tone corners {corner_order(two_tones)} and compression corners "
                        f"{corner_order(compressions)} differ")

    written = [gain_s11(fullband, out, zoom=False), gain_s11(fullband, out, zoom=True),
               noise_figure(high_gain(fullband), out), two_tone(two_tones, out),
               compression(compressions, out)]
    for path in written:
        print(f"{shown(path)}: {path.stat().st_size // 1000} kB")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
