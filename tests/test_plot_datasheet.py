"""Tests of the gain, two-tone and compression plots of tools/plot_datasheet.py on tests/cases/plot_points."""

import shutil
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
import pytest

import plot_datasheet
from plot_datasheet import PlotError

CASES = Path(__file__).resolve().parent / "cases" / "plot_points"


def runs(kind):
    return plot_datasheet.find_points(CASES, kind)


def marks(axes, marker):
    return [tuple(np.ravel(line.get_xydata())) for line in axes.get_lines() if line.get_marker() == marker]


def legend_texts(axes):
    return [text.get_text() for text in axes.get_legend().get_texts()]


@pytest.fixture(autouse=True)
def close_figures():
    yield
    plt.close("all")


def test_corners_in_sign_off_order_then_crossings():
    order = plot_datasheet.corner_order([{"corner": name} for name in ("zz_x", "ss_cold_bcs", "ff_cold", "tt")])
    assert order == ["tt", "ff_cold", "ss_cold_bcs", "zz_x"]


def test_gain_plots_show_both_gain_modes():
    fullband = plot_datasheet.at_corner(runs("fullband"), "tt")
    for zoom in (False, True):
        axes = plot_datasheet.draw_gain_s11(fullband, zoom)[1]
        assert legend_texts(axes) == ["gain, transistors, tt", "gain, transistors, low gain, tt",
                                      "S11, transistors, tt", "S11, transistors, low gain, tt"]
        styles = {line.get_label(): line.get_linestyle() for line in axes.get_legend().legend_handles}
        assert styles["gain, transistors, tt"] == "-" and styles["gain, transistors, low gain, tt"] == ":"

    # the low-gain curve is the stand-in's gain 17.5 dB down
    axes = plot_datasheet.draw_gain_s11(fullband, zoom=True)[1]
    curves = {line.get_label(): line.get_ydata() for line in axes.get_lines()}
    assert curves["gain, transistors, low gain, tt"] == pytest.approx(curves["gain, transistors, tt"] - 17.5)

    # one footnote line for both modes, as they share the netlist
    figure = axes.get_figure()
    assert [text.get_text() for text in figure.texts] == \
        ["tools/fullband.py at tt, transistors and transistors, low gain: a netlist of transistors"]


def test_two_tone_marks_each_intercept():
    figure, axes = plot_datasheet.draw_two_tone(runs("twotone"))
    labels = axes.get_legend_handles_labels()[1]
    assert labels == ["transistors, tt: IIP3 -5.00 dBm", "model, tt: IIP3 -6.50 dBm",
                      "transistors, ss_cold_bcs: IIP3 -13.00 dBm"]

    # the 1 and 3 dB per dB lines meet at the intercept: tone at -40 dBm plus 35 dB
    crosses = sorted(marks(axes, "x"))
    assert crosses == [pytest.approx((-13.0, -32.5 + 27)), pytest.approx((-6.5, -33.2 + 33.5)),
                       pytest.approx((-5.0, -33.0 + 35))]
    assert axes.get_xlim() == pytest.approx((-45.0, 0.0))


def test_two_tone_axis_reaches_the_highest_intercept_in_either_order():
    two_tones = runs("twotone")
    for ordered in (two_tones, two_tones[::-1]):
        axes = plot_datasheet.draw_two_tone(ordered)[1]
        assert axes.get_xlim()[1] == pytest.approx(-5.0 + 5)
        assert axes.get_legend_handles_labels()[1][0].startswith("transistors, tt")


def test_compression_marks_p1db_on_transistors_only():
    axes = plot_datasheet.draw_compression(runs("compression"))[1]
    diamonds = sorted(marks(axes, "D"))
    # tt falls 0.25 dB per dB from -24 dBm; ss_cold_bcs first rises 1 dB, then falls 0.5 dB per dB
    assert diamonds == [pytest.approx((-20.0, 15.8)), pytest.approx((-16.0, 16.0))]


def test_compression_ticks_the_largest_safe_input():
    # the stress margin falls through zero at -26 dBm at tt and halfway from -22 to -20 dBm at ss_cold_bcs
    axes = plot_datasheet.draw_compression(runs("compression"))[1]
    ticks = sorted(marks(axes, "|"))
    assert ticks == [pytest.approx((-26.0, 16.8)), pytest.approx((-21.0, 17.95))]
    assert "largest safe input, transistors" in legend_texts(axes)


def test_compression_without_a_crossing_has_no_tick(tmp_path):
    path = tmp_path / "compression_transistors_tt.csv"
    lines = (CASES / path.name).read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [line.rsplit(",", 1)[0] + ",0.5" for line in lines[2:]]) + "\n")
    axes = plot_datasheet.draw_compression([plot_datasheet.read_points(path, "compression")])[1]
    assert marks(axes, "|") == []
    assert "largest safe input, transistors" not in legend_texts(axes)

    # unsafe from the first input on
    path.write_text("\n".join(lines[:2] + [line.rsplit(",", 1)[0] + ",-0.1" for line in lines[2:]]) + "\n")
    with pytest.raises(PlotError, match="below the sweep"):
        plot_datasheet.draw_compression([plot_datasheet.read_points(path, "compression")])


def test_stress_column_on_the_transistors_only(tmp_path):
    for name, drop in (("compression_transistors_tt.csv", True), ("compression_model_tt.csv", False)):
        path = tmp_path / name
        lines = (CASES / name).read_text().splitlines()
        if drop:
            lines = [line.rsplit(",", 1)[0] for line in lines[1:]]
            lines.insert(0, (CASES / name).read_text().splitlines()[0])
        else:
            lines = lines[:1] + [lines[1] + ",stress_margin_v"] + [line + ",0.1" for line in lines[2:]]
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(PlotError, match="expected the columns"):
            plot_datasheet.read_points(path, "compression")


def test_main_writes_five_small_plots(tmp_path):
    plot_datasheet.main(["--points", str(CASES), "--out", str(tmp_path)])
    written = sorted(path.name for path in tmp_path.glob("*.png"))
    assert written == ["band_gain_s11.png", "compression.png", "fullband_gain_s11.png", "fullband_nf.png",
                       "twotone.png"]
    for path in tmp_path.glob("*.png"):
        assert 10_000 < path.stat().st_size <= plot_datasheet.MAX_IMAGE_BYTES


def test_main_refuses_missing_and_garbled_points(tmp_path):
    points = tmp_path / "points"
    shutil.copytree(CASES, points)
    (points / "fullband_transistors_low_gain_tt.csv").unlink()
    with pytest.raises(PlotError, match="low gain at tt"):
        plot_datasheet.main(["--points", str(points), "--out", str(tmp_path / "out")])

    shutil.copy(CASES / "fullband_transistors_low_gain_tt.csv", points)
    (points / "compression_transistors_ss_cold_bcs.csv").unlink()
    with pytest.raises(PlotError, match="differ"):
        plot_datasheet.main(["--points", str(points), "--out", str(tmp_path / "out")])

    shutil.copy(CASES / "compression_transistors_ss_cold_bcs.csv", points)
    path = points / "twotone_transistors_tt.csv"
    path.write_text(path.read_text().replace("-34,", "-34,oops,", 1))
    with pytest.raises(PlotError):
        plot_datasheet.main(["--points", str(points), "--out", str(tmp_path / "out")])

    assert not (tmp_path / "out").exists()
