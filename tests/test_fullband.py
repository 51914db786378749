"""Known-answer and bad-input tests of tools/fullband.py and the CSV reader of tools/plot_datasheet.py."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import fullband
import plot_datasheet
from fullband import MeasurementError, SimulationError


def write_sweep(path, names, frequency, *columns):
    rows = [" ".join(["frequency", *names])]
    rows += [" ".join(f"{value:.10e}" for value in row) for row in zip(frequency, *columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


def resonance(frequency, peak_db=17.0, f0=2.44e9, q=4.0):
    """A single tuned circuit: 3 dB down at f0 (sqrt(1 + 1/4q^2) -+ 1/2q)."""
    detune = frequency / f0 - f0 / frequency
    return peak_db - 10 * np.log10(1 + (q * detune) ** 2)


def sweeps(nf_of=lambda f: 1.5 + np.log10(f / 1e9)):
    """ac and noise sweeps as the decks write them: the ac decade sweep spread evenly to
    20 GHz, the noise one in exact decades, the linear sweeps shared."""
    ac_log = 0.1e9 * 200 ** (np.arange(461) / 460)
    noise_log = 0.1e9 * 10 ** (np.arange(461) / 200)
    lin = 0.1e9 * np.arange(1, 201)
    band = 2.3e9 + 2.5e6 * np.arange(121)

    def ac_values(frequency):
        return {"gain": resonance(frequency), "s11": -20 + 10 * np.abs(frequency / 2.46e9 - 1)}

    ac = {"log": (ac_log, ac_values(ac_log)), "lin": (lin, ac_values(lin)), "band": (band, ac_values(band))}
    noise = {name: (frequency, {"nf": nf_of(frequency)})
             for name, frequency in (("log", noise_log), ("lin", lin), ("band", band))}
    return ac, noise


# merging

def test_merge_interpolates_nf_in_log_frequency():
    ac, noise = sweeps()
    merged = fullband.merge(ac, noise)
    assert np.all(np.diff(merged["frequency"]) > 0)
    assert merged["nf"] == pytest.approx(1.5 + np.log10(merged["frequency"] / 1e9), abs=1e-9)
    assert merged["frequency"][-1] == pytest.approx(20e9)


def test_merge_refuses_linear_sweeps_that_differ():
    ac, noise = sweeps()
    frequency, values = noise["band"]
    noise["band"] = (frequency * 1.001, values)
    with pytest.raises(MeasurementError):
        fullband.merge(ac, noise)


def test_interpolation_stays_inside_the_sweep():
    with pytest.raises(MeasurementError):
        fullband.log_interp(np.array([1e9, 30e9]), np.array([1e9, 20e9]), np.array([0.0, 1.0]))


# figures

def test_figures_of_a_tuned_circuit():
    ac, noise = sweeps()
    result = fullband.figures(ac, noise, fullband.merge(ac, noise))
    q, f0 = 4.0, 2.44e9
    low = f0 * (math.sqrt(1 + 1 / (4 * q * q)) - 1 / (2 * q))
    high = f0 * (math.sqrt(1 + 1 / (4 * q * q)) + 1 / (2 * q))
    assert result["resonance"]["lower_3db_hz"] == pytest.approx(low, rel=2e-3)
    assert result["resonance"]["upper_3db_hz"] == pytest.approx(high, rel=2e-3)
    assert result["resonance"]["gain_peak_hz"] == pytest.approx(f0, rel=2e-3)
    assert result["resonance"]["s11_min_hz"] == pytest.approx(2.46e9, rel=2e-3)

    # edges, and the worse edge picked in each sense
    assert result["band"]["gain_min"] == pytest.approx(min(resonance(np.array([2.40e9, 2.48e9]))))
    assert result["band"]["s11_max"] == pytest.approx(-20 + 10 * (1 - 2.40 / 2.46))
    assert result["band"]["nf_max"] == pytest.approx(1.5 + math.log10(2.48))
    assert result["spot"][20e9]["nf"] == pytest.approx(1.5 + math.log10(20))
    assert result["spot"][1e9]["gain"] == pytest.approx(resonance(np.array([1e9]))[0])


def test_figures_pick_the_worse_edge_in_both_orders():
    ac, noise = sweeps(nf_of=lambda f: 3.0 - np.log10(f / 1e9))
    result = fullband.figures(ac, noise, fullband.merge(ac, noise))
    assert result["band"]["nf_max"] == pytest.approx(3.0 - math.log10(2.40))


def test_figures_refuse_a_missing_spot_frequency():
    ac, noise = sweeps()
    frequency, values = ac["lin"]
    keep = ~np.isclose(frequency, 5e9)
    ac["lin"] = (frequency[keep], {name: value[keep] for name, value in values.items()})
    noise["lin"] = (frequency[keep], {"nf": noise["lin"][1]["nf"][keep]})
    with pytest.raises(MeasurementError):
        fullband.figures(ac, noise, fullband.merge(ac, noise))


def test_figures_refuse_a_flat_gain():
    ac, noise = sweeps()
    for name in ac:
        frequency, values = ac[name]
        ac[name] = (frequency, {"gain": np.full_like(frequency, 10.0), "s11": values["s11"]})
    with pytest.raises(MeasurementError):
        fullband.figures(ac, noise, fullband.merge(ac, noise))


# files

def test_read_sweep_known_file(tmp_path):
    path = write_sweep(tmp_path / "ac.dat", ["gain", "s11"], [1e9, 2e9, 3e9], [1, 2, 3], [-1, -2, -3])
    frequency, values = fullband.read_sweep(path, ("gain", "s11"))
    assert list(frequency) == [1e9, 2e9, 3e9]
    assert list(values["s11"]) == [-1, -2, -3]


def test_read_sweep_bad_files(tmp_path):
    with pytest.raises(MeasurementError):
        fullband.read_sweep(tmp_path / "absent.dat", ("nf",))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("frequency nf\n1e9 1.5\n2e9 oops\n")
    with pytest.raises(MeasurementError):
        fullband.read_sweep(garbled, ("nf",))
    falling = write_sweep(tmp_path / "falling.dat", ["nf"], [2e9, 1e9, 3e9], [1, 2, 3])
    with pytest.raises(MeasurementError):
        fullband.read_sweep(falling, ("nf",))
    other = write_sweep(tmp_path / "other.dat", ["gain"], [1e9, 2e9], [1, 2])
    with pytest.raises(MeasurementError):
        fullband.read_sweep(other, ("nf",))


def test_points_for_the_plots(tmp_path):
    ac, noise = sweeps()
    run = {"label": "transistors", "corner": "tt", "merged": fullband.merge(ac, noise)}
    path = fullband.write_points(tmp_path, run, "a netlist")
    points = plot_datasheet.read_points(path, "fullband")
    assert (points["script"], points["corner"], points["label"]) == ("tools/fullband.py", "tt", "transistors")
    assert points["columns"]["nf_db"] == pytest.approx(run["merged"]["nf"], abs=1e-6)

    # the low-gain run in a file of its own, its label whole
    low = fullband.write_points(tmp_path, dict(run, label=fullband.LOW_GAIN), "a netlist")
    assert low.name == "fullband_transistors_low_gain_tt.csv"
    points = plot_datasheet.read_points(low, "fullband")
    assert (points["corner"], points["label"], points["netlist"]) == ("tt", "transistors, low gain", "a netlist")

    # the plots refuse a file without its run line, a garbled one and a missing one
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_points(path, "fullband")
    path.write_text("\n".join(lines[:5] + ["1e10,oops,1,2"]) + "\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_points(path, "fullband")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_points(tmp_path / "absent.csv", "fullband")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.find_points(tmp_path / "empty", "twotone")


# decks

def test_decks_take_the_corner_and_the_circuit_file():
    for kind in ("ac", "noise"):
        text = fullband.deck_text(kind, "ff_cold")
        assert "cornerMOSlv.lib mos_ff" in text and "cornerCAP.lib cap_bcs" in text
        assert ".temp -40" in text and ".param vdd=1.32" in text
        assert ".include circuit.sp" in text and "set num_threads=1" in text
        assert "../circuits/" not in text
        assert ".param lg=0\nvlg lg 0 {lg * vdd}" in text


def test_decks_take_the_gain_mode():
    for kind in ("ac", "noise"):
        assert ".param lg=1\n" in fullband.deck_text(kind, "tt", lg=1)
        assert ".param lg=0\n" not in fullband.deck_text(kind, "tt", lg=1)
    assert fullband.LG == {"transistors": 0, "transistors, low gain": 1, "model": 0}
    with pytest.raises(SimulationError):
        fullband.sweep(RESISTIVE, "model, low gain", "tt", "unused", None)


# a whole run on a stand-in with a known answer

# 150 ohm at the input (S11 = 1/2) and rf_out held at twice v(rf_in)
RESISTIVE = """* stand-in for coaly: 150 ohm input, rf_out at twice the input
.subckt coaly rf_in rf_out en lg iref vdd vss
rin rf_in vss 150
eout rf_out vss rf_in vss 2
rref iref vss 1k
.ends coaly
"""


def test_decks_on_a_resistive_stand_in(tmp_path):
    ngspice = fullband.Ngspice()
    with ThreadPoolExecutor(max_workers=2) as pool:
        ac, noise = pool.map(lambda kind: fullband.run_deck(ngspice, RESISTIVE, kind, "tt", tmp_path / kind),
                             ("ac", "noise"))
    merged = fullband.merge(ac, noise)

    # incident 0.5, rf_in 0.75 and rf_out 1.5 per volt of EMF
    assert merged["gain"] == pytest.approx(20 * math.log10(3.0), abs=1e-6)
    assert merged["s11"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)

    # the 150 ohm at 27 C against the source at 290 K: F = 1 + (300.15 / 290) (50 / 150)
    assert merged["nf"] == pytest.approx(10 * math.log10(1 + 300.15 / 290 / 3), abs=1e-3)
    assert len(merged["frequency"]) > 700


# rf_out at twice v(rf_in) with lg low and once with lg at vdd
SWITCHED = RESISTIVE.replace("eout rf_out vss rf_in vss 2",
                             "bout rf_out vss v = v(rf_in) * (2 - v(lg, vss) / v(vdd, vss))")


def test_low_gain_drives_lg(tmp_path):
    ngspice = fullband.Ngspice()
    gains = {}
    for lg in (0, 1):
        ac = fullband.run_deck(ngspice, SWITCHED, "ac", "tt", tmp_path / str(lg), lg)
        gains[lg] = np.concatenate([ac[sweep][1]["gain"] for sweep in fullband.SWEEPS])
    assert gains[0] == pytest.approx(20 * math.log10(3.0), abs=1e-6)
    assert gains[1] == pytest.approx(20 * math.log10(1.5), abs=1e-6)


def test_a_failed_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        fullband.run_deck(fullband.Ngspice(), RESISTIVE.replace("150", "nonsense_model"), "ac", "tt", tmp_path)


# model runs in the record and the plots

def fake_run(label, corner, gain_shift=0.0):
    ac, noise = sweeps()
    for name in ac:
        frequency, values = ac[name]
        ac[name] = (frequency, dict(values, gain=values["gain"] + gain_shift))
    merged = fullband.merge(ac, noise)
    return {"label": label, "corner": corner, "merged": merged, "figures": fullband.figures(ac, noise, merged),
            "wall_s": 2.0, "cpu_s": 3.0}


def test_record_gives_model_minus_transistors_where_both_ran():
    runs = [fake_run("transistors", "tt"), fake_run("model", "tt", -0.25), fake_run("model", "ss_cold", -0.5)]
    assert [(model["corner"], reference["corner"]) for model, reference in fullband.pairs(runs)] == [("tt", "tt")]
    text = fullband.record_text(runs, {"transistors": "leaves", "model": "fitted stage"}, "2026-12-25", 9.0)
    assert "low gain" not in text
    assert "## Model against transistors at tt" in text
    assert "Model against transistors at ss_cold" not in text
    assert "| 2.44 | -0.25 | +0.00 | +0.00 |" in text
    assert fullband.signed(-0.004) == "+0.00" and fullband.signed(-0.006) == "-0.01"
    assert "| Least gain, 2.40 to 2.48 GHz |" in text and "| -0.25 dB |" in text
    assert "| model, ss_cold, with its fit | 2.0 | 3.0 |" in text
    assert "| model | fitted stage |" in text and "ss_cold is the corner" in text


def test_record_puts_low_gain_beside_high_gain():
    runs = [fake_run("transistors", "tt"), fake_run(fullband.LOW_GAIN, "tt", -17.5),
            fake_run(fullband.LOW_GAIN, "ss_cold", -17.0), fake_run("model", "tt", -0.25)]
    assert [(low["corner"], high["corner"]) for low, high in fullband.mode_pairs(runs)] == [("tt", "tt")]
    text = fullband.record_text(runs, {"transistors": "leaves", fullband.LOW_GAIN: "leaves", "model": "fitted stage"},
                                "2026-12-25", 9.0)
    assert "| transistors, low gain | leaves |" in text and "lg at vdd" in text
    assert "| Figure | transistors, tt | transistors, low gain, tt | transistors, low gain, ss_cold | model, tt |" \
        in text
    assert "Gain, transistors, low gain, tt (dB)" in text
    assert "## Low gain against high gain at tt" in text and "against high gain at ss_cold" not in text
    assert "| 2.44 | -17.50 | +0.00 | +0.00 |" in text and "| 2.44 | -0.25 | +0.00 | +0.00 |" in text
    least = min(resonance(np.array([2.40e9, 2.48e9])))
    assert f"| Least gain, 2.40 to 2.48 GHz | {least:.2f} dB | {least - 17.5:.2f} dB | -17.50 dB |" in text
    assert "| transistors, low gain, tt | 2.0 | 3.0 |" in text


def test_plots_put_the_model_and_low_gain_beside_the_transistors(tmp_path):
    points = tmp_path / "points"
    for label, corner, shift in (("transistors", "tt", 0.0), (fullband.LOW_GAIN, "tt", -17.5),
                                 ("model", "tt", -0.25), ("model", "ss_cold", -0.5)):
        fullband.write_points(points, fake_run(label, corner, shift), f"{label} netlist")
    runs = plot_datasheet.at_corner(plot_datasheet.find_points(points, "fullband"), "tt")
    assert [(run["label"], run["corner"]) for run in runs] == \
        [("transistors", "tt"), ("model", "tt"), ("transistors, low gain", "tt")]
    assert [plot_datasheet.line_style(run) for run in runs] == ["-", "--", ":"]
    assert [run["label"] for run in plot_datasheet.high_gain(runs)] == ["transistors", "model"]
    for path in (plot_datasheet.gain_s11(runs, tmp_path, zoom=False),
                 plot_datasheet.noise_figure(plot_datasheet.high_gain(runs), tmp_path)):
        assert path.stat().st_size > 10_000

    # the transistors must be there in both modes
    for missing in ("transistors", fullband.LOW_GAIN):
        with pytest.raises(plot_datasheet.PlotError, match=missing):
            plot_datasheet.at_corner([run for run in runs if run["label"] != missing], "tt")
