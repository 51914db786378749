"""Known-answer and bad-input tests of the two-tone measurement in tools/twotone.py."""

import math
import pickle
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

import twotone
from twotone import MeasurementError

F1, F2 = twotone.TWO_TONE
SPACING = F2 - F1
WINDOW = twotone.TWO_TONE_WINDOW
CASES = Path(__file__).resolve().parent / "cases"


def sampled(signal, start=0.0, stop=WINDOW, points=200001):
    time_s = np.linspace(start, stop, points)
    return time_s, signal(time_s)


def tones(time_s, amplitude):
    return amplitude * (np.cos(2 * math.pi * F1 * time_s) + np.cos(2 * math.pi * F2 * time_s))


# spectrum

def test_spectrum_reads_known_amplitudes():
    def signal(t):
        return (0.8 * np.cos(2 * math.pi * F1 * t) + 0.2 * np.sin(2 * math.pi * F2 * t)
                + 1e-3 * np.cos(2 * math.pi * (2 * F1 - F2) * t) + 0.3)
    time_s, value = sampled(signal)
    lower, tone1, tone2, upper = twotone.spectrum(
        time_s, value, 0.0, WINDOW, [F1 - SPACING, F1, F2, F2 + SPACING])
    assert tone1 == pytest.approx(0.8, rel=1e-3)
    assert tone2 == pytest.approx(0.2, rel=1e-3)
    assert lower == pytest.approx(1e-3, rel=1e-2)
    assert upper < 1e-6


def test_spectrum_refuses_a_frequency_off_the_grid():
    time_s, value = sampled(lambda t: tones(t, 1.0))
    with pytest.raises(MeasurementError):
        twotone.spectrum(time_s, value, 0.0, WINDOW, [F1 + SPACING / 3])


# incident amplitude and intercept

def test_incident_amplitude_from_available_power():
    # -40 dBm available from 50 ohm: 6.325 mV EMF, 3.162 mV incident
    assert twotone.incident(-40) == pytest.approx(3.1623e-3, rel=1e-4)
    assert twotone.incident(-10) == pytest.approx(0.1, rel=1e-4)


def test_intercept_of_a_cubic():
    # y = a1 x - a3 x^3 has its input intercept at A = sqrt(4/3 a1/a3) in amplitude
    a1, a3 = 5.0, 40.0
    tone_dbm = -40.0
    amplitude = twotone.incident(tone_dbm)
    time_s, value = sampled(lambda t: a1 * tones(t, amplitude) - a3 * tones(t, amplitude) ** 3)
    lower, tone1, tone2, upper = twotone.spectrum(
        time_s, value, 0.0, WINDOW, [F1 - SPACING, F1, F2, F2 + SPACING])
    expected = 10 * math.log10((4 / 3 * a1 / a3) / 100 / 1e-3)
    for im3 in (lower, upper):
        assert twotone.intercept_dbm(tone_dbm, min(tone1, tone2), im3) == pytest.approx(expected, abs=0.05)


def test_intercept_moves_with_the_product():
    # doubling IM3 lowers the intercept by 3 dB, doubling the tone raises it by 3 dB
    base = twotone.intercept_dbm(-40.0, 1.0, 1e-3)
    assert twotone.intercept_dbm(-40.0, 1.0, 2e-3) == pytest.approx(base - 3.0103, abs=1e-3)
    assert twotone.intercept_dbm(-40.0, 2.0, 1e-3) == pytest.approx(base + 3.0103, abs=1e-3)


def test_intercept_refuses_a_value_in_db():
    with pytest.raises(MeasurementError):
        twotone.intercept_dbm(-40.0, 16.4, -72.7)


# IM3 slopes and intercepts

class Polynomial:
    """A stand-in simulator whose output is a1 x + a3 x^3 + a5 x^5 of its input x, sampled
    on the spectrum's own grid over the two-tone window."""

    def __init__(self, a1, a3, a5=0.0):
        self.a1, self.a3, self.a5 = a1, a3, a5

    def run(self, name, corner, tone_dbm, tones, f1, f2, settle, window, stress=False):
        start = twotone.TONE_START + settle
        time_s = np.concatenate([[0.0], start + np.arange((1 << 15) + 1) * (window / (1 << 15))])
        x = tones_at(time_s, twotone.incident(tone_dbm), f1, f2)
        return time_s, self.a1 * x + self.a3 * x ** 3 + self.a5 * x ** 5, 1.2, None

    def tone(self, amplitude):
        return abs(self.a1 * amplitude + 9 / 4 * self.a3 * amplitude ** 3 + 25 / 4 * self.a5 * amplitude ** 5)

    def im3(self, amplitude):
        return abs(3 / 4 * self.a3 * amplitude ** 3 + 25 / 8 * self.a5 * amplitude ** 5)


def tones_at(time_s, amplitude, f1, f2):
    return amplitude * (np.cos(2 * math.pi * f1 * time_s) + np.cos(2 * math.pi * f2 * time_s))


def polynomial_runs(circuit):
    return [twotone.two_tone(circuit, "tt", level) for level in twotone.TWO_TONE_LEVELS]


def expected_intercept(circuit, level):
    amplitude = twotone.incident(level)
    return level + 10 * math.log10(circuit.tone(amplitude) / circuit.im3(amplitude))


def test_slopes_of_a_cubic():
    # IM3 is (3/4) a3 A^3 exactly, so it rises 3 dB per dB and the intercept stays at
    # sqrt(4/3 a1/a3) in amplitude, less the tone's own 9/4 a3 A^3, at every level
    a1, a3 = 5.0, -40.0
    circuit = Polynomial(a1, a3)
    slopes, intercepts = twotone.im3_slopes(polynomial_runs(circuit))
    assert slopes == [pytest.approx(3.0, abs=1e-4)] * 2
    textbook = 10 * math.log10((4 / 3 * a1 / -a3) / 100 / 1e-3)
    for level, intercept in zip(twotone.TWO_TONE_LEVELS, intercepts):
        assert intercept == pytest.approx(expected_intercept(circuit, level), abs=1e-3)
        assert intercept == pytest.approx(textbook, abs=0.02)
    assert not any(twotone.slope_is_off(slope) for slope in slopes)


def test_slopes_of_a_fifth_order_term():
    # IM3 gains (25/8) a5 A^5, which adds to the cubic's product and steepens the slope
    circuit = Polynomial(5.0, -40.0, -1e5)
    runs = polynomial_runs(circuit)
    slopes, intercepts = twotone.im3_slopes(runs)
    levels = twotone.TWO_TONE_LEVELS
    im3 = [circuit.im3(twotone.incident(level)) for level in levels]
    expected = [20 * math.log10(im3[i + 1] / im3[i]) / (levels[i + 1] - levels[i]) for i in range(2)]
    assert slopes == [pytest.approx(value, abs=1e-3) for value in expected]
    assert expected[0] == pytest.approx(3.36, abs=0.01) and expected[1] == pytest.approx(3.91, abs=0.01)
    assert intercepts == [pytest.approx(expected_intercept(circuit, level), abs=1e-3) for level in levels]
    assert [twotone.slope_is_off(slope) for slope in slopes] == [False, True]

    # the record says so at the corner and marks it in the summary
    result = {"slopes": slopes}
    assert twotone.slope_notes(result) == [
        f"The IM3 slope from -34 to -28 dBm per tone is {slopes[1]:.2f} dB/dB, which departs from 3 "
        "by more than 0.5 dB/dB."]
    assert twotone.slope_text(slopes[1]).endswith(" (off)") and "off" not in twotone.slope_text(slopes[0])


def test_slopes_refuse_missing_disordered_or_garbled_levels():
    runs = polynomial_runs(Polynomial(5.0, -40.0))
    garbled = [
        runs[:2],
        runs[:1] + runs[2:],
        [runs[1], runs[0], runs[2]],
        runs + [runs[2]],
        [],
        [runs[0], dict(runs[1], pin_dbm=-33.0), runs[2]],
    ]
    for key in ("tone_v", "im3_v"):
        for value in (math.nan, math.inf, 0.0, -1e-6, None):
            garbled.append([runs[0], dict(runs[1], **{key: value}), runs[2]])
        missing = dict(runs[2])
        del missing[key]
        garbled.append(runs[:2] + [missing])
    for case in garbled:
        with pytest.raises(MeasurementError):
            twotone.im3_slopes(case)


# crossing

def test_crossing_rising_and_falling():
    x = [0.0, 1.0, 2.0, 3.0]
    assert twotone.crossing(x, [0.0, 1.0, 2.0, 3.0], 1.5) == pytest.approx(1.5)
    assert twotone.crossing(x, [3.0, 2.0, 1.0, 0.0], 0.5) == pytest.approx(2.5)
    assert twotone.crossing(x, [0.0, 1.0, 2.0, 3.0], 4.0) is None


# wave files

def test_read_wave_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        twotone.read_wave(tmp_path / "absent.dat", 1e-9)


def test_read_wave_garbled_file(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 0\n1e-12 oops\n" * 100)
    with pytest.raises(MeasurementError):
        twotone.read_wave(path, 1e-12)


def test_read_wave_wrong_columns(tmp_path):
    path = tmp_path / "wave.dat"
    np.savetxt(path, np.column_stack([np.linspace(0, 1e-9, 200)] * 3))
    with pytest.raises(MeasurementError):
        twotone.read_wave(path, 1e-9)


def test_read_wave_cut_short(tmp_path):
    path = tmp_path / "wave.dat"
    time_s = np.linspace(0, 1e-9, 200)
    np.savetxt(path, np.column_stack([time_s, np.sin(time_s)]))
    with pytest.raises(MeasurementError):
        twotone.read_wave(path, 2e-9)
    assert len(twotone.read_wave(path, 1e-9)[0]) == 200


# circuit under test

def write(path, text):
    path.write_text(text)
    return path


def test_circuit_text_inlines_includes(tmp_path):
    write(tmp_path / "inductor.sp", ".subckt inductor a b\nr1 a b 1\n.ends inductor\n")
    top = write(tmp_path / "top.sp", ".include inductor.sp\n.subckt top a b\nx1 a b inductor\n.ends top\n")
    text = twotone.circuit_text([top], subcircuits=("top", "inductor"))
    assert ".include" not in text
    assert text.index(".subckt inductor") < text.index(".subckt top")


def test_circuit_text_refuses_a_second_definition(tmp_path):
    # ngspice would keep the first lna_stage and run it in place of the second
    first = write(tmp_path / "a.sp", ".subckt lna_stage g d\nr1 g d 1\n.ends\n")
    second = write(tmp_path / "b.sp", ".SUBCKT lna_stage g d\nr1 g d 2\n.ends\n")
    with pytest.raises(twotone.SimulationError):
        twotone.circuit_text([first, second], subcircuits=("lna_stage",))


def test_circuit_text_refuses_a_missing_subcircuit_or_file(tmp_path):
    stage = write(tmp_path / "stage.sp", ".subckt lna_stage g d\nr1 g d 1\n.ends\n")
    with pytest.raises(twotone.SimulationError):
        twotone.circuit_text([stage], subcircuits=("lna_stage", "coaly"))
    with pytest.raises(twotone.SimulationError):
        twotone.circuit_text([stage, tmp_path / "absent.sp"], subcircuits=("lna_stage",))


def test_transistor_circuit_wants_our_own_extraction(tmp_path, monkeypatch):
    leaves = {
        "stage": "* lna_stage, own extracted netlist (layout/own_netlist.py)\n.subckt lna_stage g\n.ends\n",
        "tuning": "* lna_tuning, own extracted netlist (layout/own_netlist.py)\n.subckt lna_tuning g\n.ends\n",
        "bias": ".subckt lna_bias g\n.ends\n",
        "coaly": ".include inductor.sp\n.subckt coaly g\n.ends\n",
        "inductor": ".subckt inductor a b\n.ends\n",
    }
    paths = {name: write(tmp_path / f"{name}.sp", text) for name, text in leaves.items()}
    files = (paths["stage"], paths["tuning"], paths["bias"], paths["coaly"])
    monkeypatch.setattr(twotone, "TRANSISTOR_FILES", files)
    assert ".subckt inductor" in twotone.transistor_circuit()

    # Magic's own netlist, or the schematic, in place of ours
    write(paths["stage"], "* NGSPICE file created from lna_stage.ext\n.subckt lna_stage g\n.ends\n")
    with pytest.raises(twotone.SimulationError):
        twotone.transistor_circuit()
    paths["stage"].unlink()
    with pytest.raises(twotone.SimulationError):
        twotone.transistor_circuit()


# deck

def test_deck_takes_the_corner_and_the_circuit_file():
    text = twotone.deck_text("ss_cold", -40.0, 2, F1, F2, 400e-9, 200e-9)
    assert "cornerMOSlv.lib mos_ss" in text and "cornerRES.lib res_wcs" in text
    assert ".temp -40" in text and ".param vdd=1.08" in text
    assert ".include circuit.sp" in text
    assert "../circuits/" not in text and "lna_stage" not in text
    assert "set num_threads=1" in text


def test_corners_take_the_slow_crossing_with_bcs_passives():
    assert set(twotone.DEFAULT_CORNERS) == {"tt", "ss_hot", "ss_cold", "ff_cold", "ss_cold_bcs"}
    text = twotone.deck_text("ss_cold_bcs", -40.0, 1, 2.44e9, 2.44e9, 230e-9, 50 / 2.44e9)
    assert "cornerMOSlv.lib mos_ss" in text and "cornerRES.lib res_bcs" in text
    assert "cornerCAP.lib cap_bcs" in text and ".temp -40" in text and ".param vdd=1.08" in text


# flattening

def test_flattening_names_nodes_as_ngspice_does():
    devices = twotone.mos_devices((CASES / "stress_netlist.sp").read_text())
    assert devices == [
        ("xtop.xa.xm1", "rf_out", "rf_in", "xtop.tail"),
        ("xtop.xb.xm1", "xtop.tail", "rf_in", "0"),
        ("xtop.xp", "rf_out", "rf_in", "xtop.vdd"),
        ("xc1.xm1", "d", "g", "0"),
        ("xc2.xm1", "d", "g", "0"),
    ]
    groups = twotone.stress_groups(devices)
    assert [(group["device"], group["count"]) for group in groups] == \
        [("xtop.xa.xm1", 1), ("xtop.xb.xm1", 1), ("xtop.xp", 1), ("xc1.xm1", 2)]
    assert twotone.stress_nodes(groups) == ["d", "g", "rf_in", "rf_out", "xtop.tail", "xtop.vdd"]


def test_flattening_refuses_a_garbled_netlist():
    with pytest.raises(twotone.SimulationError, match="2 nodes for the 3 ports"):
        twotone.mos_devices((CASES / "stress_netlist_garbled.sp").read_text())
    text = (CASES / "stress_netlist.sp").read_text()
    for garbled in (text.replace(".ends pair\n", ""),
                    text.replace("l=0.13u ng=1", "l = 0.13u ng=1"),
                    text.replace("xm1 drain gate source 0 sg13", "xm1 drain gate 0 sg13"),
                    text.replace("xb tail in vss cell", "xb tail in vss pair"),
                    text.replace(".control\n", "")):
        with pytest.raises(twotone.SimulationError):
            twotone.mos_devices(garbled)


def test_flattening_finds_every_device_of_the_bench():
    # the schematic leaves, as the record's transistor circuit holds them in place of build/own
    circuit = twotone.circuit_text([twotone.CIRCUITS / f"{name}.sp"
                                    for name in ("lna_stage", "lna_tuning", "lna_bias", "coaly")])
    deck = twotone.deck_text("tt", -40.0, 1, 2.44e9, 2.44e9, 230e-9, 50 / 2.44e9)
    text = twotone.expand_text(deck.replace(".include circuit.sp", circuit), twotone.ROOT)
    devices = twotone.mos_devices(text)
    groups = {group["nodes"]: group["device"] for group in twotone.stress_groups(devices)}
    expected = {
        ("xdut.xstage.mid", "xdut.g", "xdut.s"): "xdut.xstage.xm1_01",
        ("xdut.d", "xdut.casc", "xdut.xstage.mid"): "xdut.xstage.xm2a_1",
        ("xdut.d", "xdut.casc_hg", "xdut.xstage.mid"): "xdut.xstage.xm2b_01",
        ("xdut.xstage.dump", "xdut.casc_lg", "xdut.xstage.mid"): "xdut.xstage.xm3_01",
        ("xdut.xstage.rmid", "iref", "0"): "xdut.xstage.xmr1",
        ("iref", "xdut.xbias.hold", "xdut.g"): "xdut.xbias.xmsn",
        ("iref", "xdut.xbias.holdb", "xdut.g"): "xdut.xbias.xmsp",
        ("rf_out", "lo", "xmix.if_p"): "xmix.xsw_p",
        ("rf_out", "0", "xmix.if_n"): "xmix.xsw_n",
        ("0", "0", "0"): "xdut.xstage.xmd1",
    }
    assert {nodes: groups.get(nodes) for nodes in expected} == expected
    assert groups[("iref", "vdd", "xdut.xstage.rmid")].startswith("xdut.xstage.xmr2")
    # every MOS line of the leaves once, and the mixer's two switches
    lines = [line for name in ("lna_stage", "lna_bias")
             for line in (twotone.CIRCUITS / f"{name}.sp").read_text().splitlines()
             if line.startswith("x") and " sg13_lv_" in line]
    assert len(devices) == len(lines) + 2


def test_stress_output_goes_into_the_deck():
    deck = twotone.deck_text("tt", -40.0, 1, 2.44e9, 2.44e9, 230e-9, 50 / 2.44e9)
    text = twotone.with_stress_output(deck, ["rf_out", "xdut.g", "xmix.if_p"])
    assert "save rf_out xdut.d xdut.g xmix.if_p\n" in text
    assert "wrdata twotone.dat v(rf_out)\nset wr_singlescale\nset wr_vecnames\n" \
        "wrdata stress.dat v(rf_out) v(xdut.g) v(xmix.if_p)\n" in text
    with pytest.raises(twotone.SimulationError):
        twotone.with_stress_output(deck.replace("wrdata twotone.dat", "wrdata other.dat"), ["xdut.g"])


# device stress

def stress_run(stop=400e-9, points=400001):
    """Time and three nodes: a drain swinging 0.8 V about 0.9 V, a gate at 0.2 V and a
    source at 0.3 V, with a 2 V spike on the gate at the run's first step."""
    time_s = np.linspace(0, stop, points)
    drain = 0.9 + 0.8 * np.sin(2 * math.pi * 2.44e9 * time_s)
    gate = np.full_like(time_s, 0.2)
    gate[1] = 2.2
    return time_s, {"d": drain, "g": gate, "s": np.full_like(time_s, 0.3), "0": np.zeros_like(time_s)}


def group(name, nodes, count=1):
    return {"device": name, "count": count, "nodes": nodes}


def test_stress_of_a_known_swing():
    time_s, voltages = stress_run()
    stresses = twotone.device_stress(time_s, voltages, [group("xm1", ("d", "g", "s"), 3)], 400e-9)
    peaks = {stress["pair"]: stress["peak_v"] for stress in stresses}
    # VGS -0.1 V; VGD from 0.2 - 1.7 to 0.2 - 0.1 V; VDS from -0.2 to 1.4 V
    assert peaks == {"VGS": pytest.approx(0.1), "VGD": pytest.approx(1.5, abs=1e-4),
                     "VDS": pytest.approx(1.4, abs=1e-4)}
    worst = twotone.worst_device(stresses)
    assert worst == {"device": "xm1", "count": 3, "pair": "VGD", "peak_v": pytest.approx(1.5, abs=1e-4),
                     "stress_margin_v": pytest.approx(0.15, abs=1e-4)}
    assert all(abs(stress["rise_v"]) < 1e-4 for stress in stresses)
    assert twotone.device_text(worst) == "xm1 (3)"


def test_stress_picks_the_worst_device_in_either_order():
    time_s, voltages = stress_run()
    # xa sees VDS up to 1.7 V (margin 0.1 V), xb VGD up to 1.5 V (margin 0.15 V)
    groups = [group("xa", ("d", "s", "0")), group("xb", ("d", "g", "s"))]
    for ordered in (groups, groups[::-1]):
        worst = twotone.worst_device(twotone.device_stress(time_s, voltages, ordered, 400e-9))
        assert (worst["device"], worst["pair"]) == ("xa", "VDS")
        assert worst["stress_margin_v"] == pytest.approx(0.1, abs=1e-4)


def test_a_run_still_pumping_has_not_settled():
    time_s, voltages = stress_run()
    settled = twotone.device_stress(time_s, voltages, [group("xm1", ("d", "g", "s"))], 400e-9)
    # the drain's swing grows 60 mV every 100 ns
    voltages["d"] = 0.9 + (0.8 + 0.6e6 * time_s) * np.sin(2 * math.pi * 2.44e9 * time_s)
    pumping = twotone.device_stress(time_s, voltages, [group("xm1", ("d", "g", "s"))], 400e-9)
    rises = {stress["pair"]: stress["rise_v"] for stress in pumping}
    assert rises["VGD"] == pytest.approx(0.6e6 * twotone.SETTLE_WINDOW, abs=1e-3) and rises["VGS"] == pytest.approx(0.0)
    with pytest.raises(MeasurementError, match="xm1 VGD has not settled"):
        twotone.check_settled(pumping, settled)
    # the same rise at the sweep's first input is the bias settling, not pumping
    twotone.check_settled(pumping, pumping)
    twotone.check_settled(settled, settled)


def test_stress_refuses_a_short_run_or_no_device():
    time_s, voltages = stress_run(stop=100e-9, points=100001)
    with pytest.raises(MeasurementError):
        twotone.device_stress(time_s, voltages, [group("xm1", ("d", "g", "s"))], 100e-9)
    time_s, voltages = stress_run()
    with pytest.raises(MeasurementError):
        twotone.device_stress(time_s, voltages, [], 400e-9)


def test_safe_input_where_the_margin_crosses_zero():
    assert twotone.safe_input_dbm([-40, -30, -20], [0.3, 0.1, -0.1]) == pytest.approx(-25.0)
    assert twotone.safe_input_dbm([-40, -30, -20], [0.3, -0.3, -0.1]) == pytest.approx(-35.0)
    assert twotone.safe_input_dbm([-40, -30], [-0.01, -0.2]) == -np.inf
    assert twotone.safe_input_dbm([-40, -30], [0.3, 0.2]) is None


def write_stress(path, nodes, time_s, columns):
    header = " ".join(["time"] + [f"v({node})" for node in nodes])
    np.savetxt(path, np.column_stack([time_s] + columns), header=header, comments="")
    return path


def test_read_stress_file(tmp_path):
    time_s = np.linspace(0, 1e-9, 200)
    path = write_stress(tmp_path / "stress.dat", ["xdut.g", "rf_out"], time_s, [np.sin(time_s), 2 * time_s])
    read_time, voltages = twotone.read_stress(path, ["rf_out", "xdut.g"], 1e-9)
    assert voltages["rf_out"][-1] == pytest.approx(2e-9) and voltages["0"][-1] == 0.0
    assert len(read_time) == 200


def test_read_stress_refuses_missing_garbled_or_short_files(tmp_path):
    with pytest.raises(MeasurementError):
        twotone.read_stress(tmp_path / "absent.dat", ["xdut.g"], 1e-9)
    time_s = np.linspace(0, 1e-9, 200)
    path = write_stress(tmp_path / "stress.dat", ["xdut.g"], time_s, [np.sin(time_s)])
    with pytest.raises(MeasurementError):
        twotone.read_stress(path, ["xdut.g", "xdut.d"], 1e-9)
    with pytest.raises(MeasurementError):
        twotone.read_stress(path, ["xdut.g"], 2e-9)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50] + ["1e-10 oops"] + lines[51:]) + "\n")
    with pytest.raises(MeasurementError):
        twotone.read_stress(path, ["xdut.g"], 1e-9)


# raw points

def test_points_round_trip_to_the_plots(tmp_path):
    import plot_datasheet

    two_tone_rows = [{"pin_dbm": p, "tone_dbv": -33.0 + (p + 40), "im3_lower_dbv": -104.0 + 3 * (p + 40),
                      "im3_upper_dbv": -103.0 + 3 * (p + 40), "iip3_dbm": -5.0, "vd_max": 1.33}
                     for p in (-40.0, -34.0, -28.0)]
    single_rows = [{"pin_dbm": p, "gain_db": 16.8 - 0.01 * (p + 40), "vd_max": 1.2 + 0.01 * (p + 40),
                    "stress_margin_v": 0.3 - 0.05 * (p + 40)} for p in (-40.0, -36.0, -32.0)]
    result = {"corner": "ff_cold", "two_tones": two_tone_rows, "points": single_rows}
    twotone_path, compression_path = twotone.write_points(tmp_path, "transistors", result, "a netlist")
    assert twotone_path.name == "twotone_transistors_ff_cold.csv"

    run = plot_datasheet.read_points(twotone_path, "twotone")
    assert (run["script"], run["corner"], run["label"], run["netlist"]) == \
        ("tools/twotone.py", "ff_cold", "transistors", "a netlist")
    assert run["columns"]["im3_upper_dbv"][2] == pytest.approx(-67.0)
    run = plot_datasheet.read_points(compression_path, "compression")
    assert run["columns"]["gain_db"][1] == pytest.approx(16.76)
    assert run["columns"]["stress_margin_v"][2] == pytest.approx(-0.1)


# whole runs on a stand-in with a known answer

# The cube is written out, because ngspice's x ^ 3 in a B source drops the sign of x.
CUBIC = """* stand-in for coaly: 50 ohm input, a cubic into rf_out and a drain held at vdd
.subckt coaly rf_in rf_out en lg iref vdd vss
rin rf_in vss 50
bout rf_out vss v = {A1} * v(rf_in) - {A3} * v(rf_in) * v(rf_in) * v(rf_in)
rd vdd d 1k
rref iref vss 1k
.ends coaly
"""


def test_two_tone_of_a_cubic_stand_in(tmp_path):
    a1, a3 = 5.0, 40.0
    sim = twotone.Simulator(tmp_path, CUBIC.replace("{A1}", str(a1)).replace("{A3}", str(a3)))
    result = twotone.two_tone(sim, "tt", twotone.TWO_TONE_DBM)
    expected = 10 * math.log10((4 / 3 * a1 / a3) / 100 / 1e-3)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert result["gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.05)
    assert result["vd_max"] == pytest.approx(1.2, abs=1e-3)
    assert (tmp_path / "tt" / "two_tone_40" / "circuit.sp").read_text().startswith("* stand-in")


def test_single_tone_stress_of_the_mixer_switches(tmp_path):
    # The stand-in has no MOS, so the mixer's switches are all there is: the on switch's gate
    # sits at vdd over rf_out's swing, the off switch's at ground.
    a1, a3 = 5.0, 40.0
    sim = twotone.Simulator(tmp_path, CUBIC.replace("{A1}", str(a1)).replace("{A3}", str(a3)))
    point = twotone.single_tone(sim, "tt", -20.0)
    amplitude = a1 * twotone.incident(-20.0) - 0.75 * a3 * twotone.incident(-20.0) ** 3
    assert (point["device"], point["count"], point["pair"]) == ("xmix.xsw_p", 1, "VGD")
    assert point["peak_v"] == pytest.approx(1.2 + amplitude, abs=5e-3)
    assert point["stress_margin_v"] == pytest.approx(0.45 - amplitude, abs=5e-3)
    peaks = {(stress["device"], stress["pair"]): stress["peak_v"] for stress in point["stresses"]}
    assert peaks[("xmix.xsw_n", "VGD")] == pytest.approx(amplitude, abs=2e-3)
    assert len(peaks) == 6


# limit, expansion and record

def test_iip3_limit_from_the_locked_rows(tmp_path):
    assert twotone.iip3_limit_dbm() == pytest.approx(-12.0)
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "iip3"\nfigure = "model.iip3_dbm"\nmin = -9\n')
    assert twotone.iip3_limit_dbm(path) == pytest.approx(-9.0)
    path.write_text('[[spec]]\nname = "nf"\nmax = 4\n')
    with pytest.raises(twotone.SimulationError):
        twotone.iip3_limit_dbm(path)
    path.write_text('[[spec]\nname = "iip3"\n')
    with pytest.raises(twotone.SimulationError):
        twotone.iip3_limit_dbm(path)


def test_expansion_of_the_sweep():
    points = [{"pin_dbm": -40, "gain_db": 16.0}, {"pin_dbm": -20, "gain_db": 17.2},
              {"pin_dbm": -10, "gain_db": 14.0}]
    assert twotone.expansion(points) == (pytest.approx(1.2), -20)
    assert twotone.expansion(points[::2]) == (0.0, -40)


def fake_result(corner, iip3, slopes=(3.0, 3.0), mode=twotone.HIGH_GAIN):
    run = {"pin_dbm": -40.0, "tone_v": 0.0224, "im3_v": 1.1e-5, "tone_dbv": -33.0, "im3_lower_dbv": -100.0,
           "im3_upper_dbv": -99.0, "gain_db": 16.8, "im3_dbc": -66.0, "floor_dbc": -100.0,
           "iip3_lower_dbm": iip3 + 0.5, "iip3_upper_dbm": iip3, "iip3_dbm": iip3, "vd_max": 1.3}
    points = [{"pin_dbm": -40, "gain_db": 16.8, "vd_max": 1.2, "device": "xdut.xstage.xm2_01", "count": 30,
               "pair": "VGD", "peak_v": 1.3, "stress_margin_v": 0.35},
              {"pin_dbm": -20, "gain_db": 15.6, "vd_max": 1.9, "device": "xmix.xsw_p", "count": 1,
               "pair": "VGD", "peak_v": 1.7, "stress_margin_v": -0.05}]
    intercepts = [iip3, iip3 - 0.01, iip3 - 0.12]
    two_tones = [dict(run, pin_dbm=level, iip3_dbm=value) for level, value in zip(mode.levels, intercepts)]
    return {"corner": corner, "mode": mode.name, "main": run, "two_tones": two_tones, "slopes": list(slopes),
            "intercepts": intercepts, "points": points, "expansion": (0.0, -40), "p1db": -22.0,
            "safe_input": -np.inf, "runs": 3, "wall_s": 10.0, "cpu_s": 18.0}


def test_record_has_a_summary_row_a_corner():
    text = twotone.record_text([fake_result("tt", -5.04), fake_result("ss_cold", -12.03)],
                               "a netlist", "2026-12-25", 30.0, -12.0)
    assert "| tt | -5.04 | +6.96 | -22.0 | below -40 dBm |" in text
    assert "| ss_cold | -12.03 | -0.03 |" in text
    assert "| -40 | 16.80 | 0.00 | 1.200 | xdut.xstage.xm2_01 (30) | VGD | 1.300 | +0.350 |" in text
    assert "| -20 | 15.60 | 1.20 | 1.900 | xmix.xsw_p | VGD | 1.700 | -0.050 |" in text
    assert "| Largest safe input | below -40 dBm |" in text
    assert "1.6 V" not in text and "card" not in text
    assert "## tt" in text and "## ss_cold" in text
    assert "model" not in text.split("## Summary")[1]


def test_record_lists_transistor_inputs_past_the_model():
    transistors = fake_result("tt", -5.04)
    model = dict(fake_result("tt", -6.2), points=[{"pin_dbm": -40, "gain_db": 16.9, "vd_max": 1.21}],
                 fit={"params": {"i0": 4.5e-3, "gm": 0.16, "gm2": 0.1, "gm3": 1.0},
                      "model_gain_db": 16.9, "transistor_gain_db": 16.8})
    text = twotone.record_text([transistors], "a netlist", "2026-12-25", 30.0, -12.0, models={"tt": model})
    assert "| -40 | 16.80 | 0.00 | 1.200 | xdut.xstage.xm2_01 (30) | VGD | 1.300 | +0.350 | 16.90 | 1.210 |" in text
    assert "| -20 | 15.60 | 1.20 | 1.900 | xmix.xsw_p | VGD | 1.700 | -0.050 | | |" in text


def test_record_marks_a_slope_off_three():
    text = twotone.record_text([fake_result("tt", -5.04, slopes=(3.62, 2.41)), fake_result("ss_cold", -12.03)],
                               "a netlist", "2026-12-25", 30.0, -12.0)
    assert "| tt | transistors | -5.04 | -5.05 | -5.16 | 3.62 (off) | 2.41 (off) |" in text
    assert "| ss_cold | transistors | -12.03 | -12.04 | -12.15 | 3.00 | 3.00 |" in text
    tt = text.split("## tt")[1].split("## ss_cold")[0]
    assert "| IM3 slope from -34 to -28 dBm per tone | 2.41 dB/dB | 3 expected |" in tt
    assert "| IIP3 at -28 dBm per tone | -5.16 dBm |" in tt
    assert "The IM3 slope from -40 to -34 dBm per tone is 3.62 dB/dB, which departs from 3 by more than " \
        "0.5 dB/dB. The IM3 slope from -34 to -28 dBm per tone is 2.41 dB/dB" in tt
    assert "departs" not in text.split("## ss_cold")[1]


def fake_model(corner, iip3):
    result = fake_result(corner, iip3)
    result["points"] = [{key: point[key] for key in ("pin_dbm", "gain_db", "vd_max")}
                        for point in result["points"]] + [{"pin_dbm": -6, "gain_db": 11.5, "vd_max": 3.1}]
    result["safe_input"] = None
    result["fit"] = {"params": {"i0": 4.4e-3, "gm": 0.0376, "gm2": 0.1, "gm3": 0.0188},
                     "transistor_gain_db": 16.83, "model_gain_db": 16.57}
    return result


def test_record_puts_the_model_beside_the_transistors():
    text = twotone.record_text([fake_result("tt", -5.05), fake_result("ss_cold", -12.03)], "a netlist",
                               "2026-12-25", 30.0, -12.0, {"tt": fake_model("tt", -6.63),
                                                           "ss_cold": fake_model("ss_cold", -11.85)}, jobs=3)
    # model, its margin, transistors, model minus transistors
    assert "| tt | -6.63 | +5.37 | -5.05 | -1.58 | -22.0 |" in text
    assert "| ss_cold | -11.85 | +0.15 | -12.03 | +0.18 |" in text
    assert "| tt | model, with its fit | 3 | 10 | 18 |" in text
    assert "| IIP3 | -5.05 dBm | -6.63 dBm |" in text
    assert "| Input P1dB | -22.0 dBm | not taken |" in text
    # a model point without a transistor one leaves their cells empty
    assert "| -6 |  |  |  |  |  |  |  | 11.50 | 3.100 |" in text
    assert "| -20 | 15.60 | 1.20 | 1.900 | xmix.xsw_p | VGD | 1.700 | -0.050 | 15.60 | 1.900 |" in text
    assert "(-0.26 dB)" in text and "at most 3 runs at a time" in text


def finished(value=None, error=None):
    future = Future()
    if error is None:
        future.set_result(value)
    else:
        future.set_exception(error)
    return future


def test_a_failed_corner_keeps_the_others():
    corners = ["tt", "ss_hot", "ss_cold", "ff_cold"]
    futures = [finished((fake_result("tt", -5.05), fake_model("tt", -6.63))),
               finished(error=MeasurementError("xdut.xstage.xm2_01 VDS has not settled")),
               finished(error=KeyError("gain_db")),
               finished((fake_result("ff_cold", -3.24), fake_model("ff_cold", -3.8)))]
    results, models, failures = twotone.collect(corners, futures)
    assert [result["corner"] for result in results] == ["tt", "ff_cold"] and set(models) == {"tt", "ff_cold"}
    assert failures == [("ss_hot", "xdut.xstage.xm2_01 VDS has not settled"), ("ss_cold", "KeyError: 'gain_db'")]

    text = twotone.record_text(results, "a netlist", "2026-12-25", 30.0, -12.0, models, failures=failures)
    assert "at tt, ff_cold, the corners side by side" in text
    assert "| ff_cold | -3.80 | +8.20 | -3.24 |" in text and "## ff_cold" in text
    assert "The run at ss_hot stopped on an error, so it has no figures in this record. The error reads " \
        '"xdut.xstage.xm2_01 VDS has not settled". The run at ss_cold' in text
    assert "## ss_hot" not in text and "| ss_cold |" not in text


def corner_or_failure(circuit, corner, work, osdi, points, jobs, reuse=False, mode=twotone.HIGH_GAIN):
    if (corner, mode) in (("ss_hot", twotone.HIGH_GAIN), ("ff_cold", twotone.LOW_GAIN)):
        raise MeasurementError("xdut.xstage.xm2_01 VDS has not settled")
    return fake_result(corner, -5.05, mode=mode), None


def test_main_writes_the_finished_corners_and_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(twotone, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(twotone, "measure_corner", corner_or_failure)
    monkeypatch.setattr(twotone, "transistor_circuit", lambda: "* circuit\n")
    out = tmp_path / "twotone.md"
    monkeypatch.setattr("sys.argv", ["twotone.py", "--corners", "tt,ss_hot,ff_cold", "--low-gain-corners", "",
                                     "--work", str(tmp_path), "--out", str(out), "--no-model"])
    with pytest.raises(twotone.SimulationError, match="1 of 3 corners failed: ss_hot"):
        twotone.main()
    text = out.read_text()
    assert "## tt" in text and "## ff_cold" in text and "The run at ss_hot stopped on an error" in text
    assert "low gain" not in text

    # with low gain, its failure is named as such and the others are kept
    monkeypatch.setattr("sys.argv", ["twotone.py", "--corners", "tt,ss_hot,ff_cold", "--low-gain-corners",
                                     "tt,ff_cold", "--work", str(tmp_path), "--out", str(out), "--no-model"])
    with pytest.raises(twotone.SimulationError, match="2 of 5 corners failed: ss_hot, ff_cold in low gain"):
        twotone.main()
    text = out.read_text()
    assert "## tt in low gain" in text and "## ff_cold in low gain" not in text and "## ff_cold" in text
    assert "The run at ff_cold in low gain stopped on an error" in text


def test_main_runs_low_gain_without_the_model(tmp_path, monkeypatch):
    calls = []

    def record_call(circuit, corner, work, osdi, points, jobs, reuse=False, mode=twotone.HIGH_GAIN):
        calls.append((corner, osdi, mode))
        return fake_result(corner, -5.05, mode=mode), None

    monkeypatch.setattr(twotone, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(twotone, "measure_corner", record_call)
    monkeypatch.setattr(twotone, "transistor_circuit", lambda: "* circuit\n")
    monkeypatch.setattr(twotone, "compile_model", lambda folder: Path("model.osdi"))
    out = tmp_path / "twotone.md"
    monkeypatch.setattr("sys.argv", ["twotone.py", "--corners", "tt,ss_hot", "--work", str(tmp_path),
                                     "--out", str(out)])
    twotone.main()
    assert sorted((corner, str(osdi), mode.name) for corner, osdi, mode in calls) == [
        ("ff_cold", "None", "low gain"), ("ss_cold", "None", "low gain"), ("ss_hot", "model.osdi", "high gain"),
        ("tt", "None", "low gain"), ("tt", "model.osdi", "high gain")]

    # low gain alone compiles no model
    calls.clear()
    monkeypatch.setattr(twotone, "compile_model", lambda folder: pytest.fail("model compiled for low gain"))
    monkeypatch.setattr("sys.argv", ["twotone.py", "--corners", "", "--low-gain-corners", "tt", "--work",
                                     str(tmp_path), "--out", str(out)])
    twotone.main()
    assert [(corner, osdi, mode.name) for corner, osdi, mode in calls] == [("tt", None, "low gain")]
    text = out.read_text()
    assert "## tt in low gain" in text and "in low gain alone" in text
    assert "## Summary" not in text and "IIP3 at -40 dBm" not in text


def test_a_kept_corner_is_reused_only_with_the_same_key(tmp_path, monkeypatch, capsys):
    def no_run(*args, **kwargs):
        raise AssertionError("a kept corner ran again")

    monkeypatch.setattr(twotone, "measure", no_run)
    kept = fake_result("tt", -5.05)
    twotone.keep(tmp_path / "results" / "tt.pkl", (twotone.run_key("* circuit\n"), kept, None))
    result, model = twotone.measure_corner("* circuit\n", "tt", tmp_path, None, tmp_path, 1, reuse=True)
    assert result["intercepts"] == kept["intercepts"] and result["kept"] and model is None
    text = twotone.record_text([result], "netlist", "2026-12-25", 1.0, -12.0)
    assert "kept from an earlier run" in text and "transistors at tt" in text

    # another circuit, or no --reuse, runs the corner afresh
    for circuit, reuse in (("* another circuit\n", True), ("* circuit\n", False)):
        with pytest.raises(AssertionError, match="ran again"):
            twotone.measure_corner(circuit, "tt", tmp_path, None, tmp_path, 1, reuse=reuse)


def test_a_finished_corner_is_kept_on_disk(tmp_path):
    path = tmp_path / "results" / "tt.pkl"
    twotone.keep(path, ("key", fake_result("tt", -5.05), None))
    _, result, model = pickle.loads(path.read_bytes())
    assert result["intercepts"][0] == -5.05 and model is None
    assert not path.with_suffix(".part").exists()


class SteadyTone:
    """A stand-in simulator whose output is the input 16 dB up, at any power, with no stress."""

    def gain_db(self, tone_dbm):
        return 16.0

    def stresses(self, tone_dbm):
        return None

    def run(self, name, corner, tone_dbm, tones, f1, f2, settle, window, stress=False):
        time_s = np.linspace(0, twotone.TONE_START + settle + window, 200001)
        amplitude = twotone.incident(tone_dbm) * 10 ** (self.gain_db(tone_dbm) / 20)
        return time_s, amplitude * np.sin(2 * math.pi * f1 * time_s), 1.2, self.stresses(tone_dbm)


class CompressingTone(SteadyTone):
    """16 dB up to -24 dBm, then 0.5005 dB less per dB; the margin of its one device falls
    0.02 V per dB through zero at -26 dBm, and its peak rises by pumped_v at pumped_dbm.

    At exactly 0.5 dB per dB, -22 dBm would sit on the 1 dB line, and the rounding of the
    spectrum alone would decide whether it counts as compressed.
    """

    def __init__(self, pumped_dbm=None, pumped_v=0.0):
        self.pumped_dbm, self.pumped_v = pumped_dbm, pumped_v

    def gain_db(self, tone_dbm):
        return 16.0 - 0.5005 * max(tone_dbm + 24, 0)

    def stresses(self, tone_dbm):
        margin = 0.02 * (-26 - tone_dbm)
        rise = self.pumped_v if tone_dbm == self.pumped_dbm else 0.002
        return [{"device": "xmix.xsw_p", "count": 1, "pair": "VGD", "peak_v": 1.65 - margin,
                 "stress_margin_v": margin, "rise_v": rise},
                {"device": "xdut.xbias.xmrst", "count": 1, "pair": "VDS", "peak_v": 1.2,
                 "stress_margin_v": 0.6, "rise_v": 0.13}]


# a sweep in 2 dB steps from -32 dBm, for the stop rules below
FINE_SWEEP_DBM = [-40, -36, -32, -30, -28, -26, -24, -22, -20, -18, -16, -14, -12, -10, -8, -6]


def test_sweep_over_given_powers_needs_no_compression():
    powers = twotone.SWEEP_DBM[:7]
    with ThreadPoolExecutor(max_workers=3) as pool:
        points, p1db, safe_input = twotone.power_sweep(SteadyTone(), "tt", pool, jobs=3, powers=powers)
        assert [point["pin_dbm"] for point in points] == powers
        assert points[-1]["gain_db"] == pytest.approx(16.0, abs=0.01)
        assert p1db is None and safe_input is None
        # a sweep that must find P1dB fails instead
        with pytest.raises(MeasurementError):
            twotone.power_sweep(SteadyTone(), "tt", pool, jobs=3)


def test_sweep_stops_past_compression_and_the_first_unsafe_input(monkeypatch):
    monkeypatch.setattr(twotone, "SWEEP_DBM", FINE_SWEEP_DBM)
    with ThreadPoolExecutor(max_workers=2) as pool:
        points, p1db, safe_input = twotone.power_sweep(CompressingTone(), "tt", pool, jobs=2)
    # batches of two: -24 dBm is the first unsafe input, -22 dBm the first compressed by 1 dB
    assert [point["pin_dbm"] for point in points] == FINE_SWEEP_DBM[:8] and points[-1]["pin_dbm"] == -22
    assert p1db == pytest.approx(-22.0, abs=0.01) and safe_input == pytest.approx(-26.0)
    assert (points[0]["device"], points[0]["pair"]) == ("xmix.xsw_p", "VGD")
    assert points[-1]["stress_margin_v"] == pytest.approx(-0.08)


def test_sweep_refuses_an_input_still_pumping(monkeypatch):
    monkeypatch.setattr(twotone, "SWEEP_DBM", FINE_SWEEP_DBM)
    with ThreadPoolExecutor(max_workers=2) as pool:
        # 9 mV more than at the first input passes, 15 mV does not
        assert twotone.power_sweep(CompressingTone(-30, 0.011), "tt", pool, jobs=2)[2] == pytest.approx(-26.0)
        with pytest.raises(MeasurementError, match="xmix.xsw_p VGD has not settled"):
            twotone.power_sweep(CompressingTone(-30, 0.017), "tt", pool, jobs=2)


def test_model_powers_stop_at_p1db():
    points = [{"pin_dbm": p} for p in (-40, -30, -20, -12, -10, -8)]
    assert twotone.model_powers({"points": points, "p1db": -10.8, "safe_input": -21.8}) == [-40, -30, -20, -12]
    assert twotone.model_powers({"points": points, "p1db": -10.8, "safe_input": -np.inf}) == [-40, -30, -20, -12]
    assert twotone.model_powers({"points": points, "p1db": -30.0, "safe_input": -9.0}) == [-40, -30]


# model circuit

def test_corner_header_holds_the_deck_corner_lines():
    deck = twotone.deck_text("ss_cold", -40.0, 2, F1, F2, 400e-9, 200e-9)
    header = twotone.corner_header(deck)
    lines = header.splitlines()
    assert lines[0].startswith("*")
    assert [line for line in lines[1:] if line.startswith(".lib")] == \
        [line for line in deck.splitlines() if line.startswith(".lib")]
    assert ".temp -40" in lines and ".param vdd=1.08" in lines and ".option reltol=1e-4" in lines
    assert "tone_dbm" not in header and "circuit.sp" not in header
    with pytest.raises(twotone.SimulationError):
        twotone.corner_header(deck.replace(".temp -40", ""))


@pytest.fixture
def leaves(tmp_path):
    path = tmp_path / "leaves.spice"
    path.write_text("\n".join((twotone.CIRCUITS / f"{leaf}.sp").read_text() for leaf in twotone.lna_model.LEAVES))
    return path


def test_model_circuit_goes_into_the_deck(tmp_path, leaves):
    header = write(tmp_path / "header.spice", "* tt\n.temp 27\n.param vdd=1.2\n")
    model = twotone.ModelCircuit("tt", header, leaves, {"gm": 0.0376, "i0": 4.4e-3}, tmp_path / "m.osdi")
    deck = twotone.place_circuit(model, twotone.deck_text("tt", -40.0, 2, F1, F2, 400e-9, 200e-9), "tt", tmp_path)
    assert "xdut rf_in rf_out en lg iref vdd 0 coaly_model" in deck
    assert f"pre_osdi '{tmp_path / 'm.osdi'}'" in deck and f".include {header}" in deck
    assert ".subckt lna_stage_model" in deck and "mixer_standin.sp" in deck
    # the corner comes from the header alone
    assert ".temp" not in deck and ".lib" not in deck
    assert not (tmp_path / "circuit.sp").exists()

    # a netlist text is written beside the deck instead
    deck = twotone.place_circuit("* text\n", "* deck\n", "tt", tmp_path)
    assert deck == "* deck\n" and (tmp_path / "circuit.sp").read_text() == "* text\n"

    # the model belongs to its corner
    with pytest.raises(twotone.SimulationError):
        model.deck("* deck\n", "ss_cold")


def test_leaf_netlist_has_no_top_level(tmp_path, monkeypatch):
    files = []
    for name, text in (("stage", "* lna_stage, own extracted netlist\n.subckt lna_stage g\n.ends\n"),
                       ("tuning", "* lna_tuning, own extracted netlist\n.subckt lna_tuning g\n.ends\n"),
                       ("bias", ".subckt lna_bias g\n.ends\n"),
                       ("coaly", ".subckt coaly g\n.ends\n")):
        files.append(write(tmp_path / f"{name}.sp", text))
    monkeypatch.setattr(twotone, "TRANSISTOR_FILES", tuple(files))
    text = twotone.leaf_netlist()
    assert ".subckt lna_bias" in text and ".subckt coaly" not in text
    write(files[1], ".subckt lna_tuning g\n.ends\n")
    with pytest.raises(twotone.SimulationError):
        twotone.leaf_netlist()


def test_power_plots_take_the_model_points(tmp_path):
    import plot_datasheet

    for label, result in (("model", fake_model("tt", -6.63)), ("transistors", fake_result("tt", -5.05))):
        result["two_tones"] = [dict(result["main"], pin_dbm=p, tone_dbv=-33.0 + p + 40) for p in (-40.0, -34.0)]
        twotone.write_points(tmp_path, label, result, f"{label} netlist")
    two_tones = plot_datasheet.find_points(tmp_path, "twotone")
    compressions = plot_datasheet.find_points(tmp_path, "compression")
    assert [run["label"] for run in plot_datasheet.transistors_first(two_tones)] == ["transistors", "model"]
    assert plot_datasheet.two_tone(two_tones, tmp_path).is_file()
    assert plot_datasheet.compression(compressions, tmp_path).is_file()


class SafeTone(CompressingTone):
    """Compresses like CompressingTone, with its device 0.3 V inside its limit throughout."""

    def stresses(self, tone_dbm):
        return [dict(stress, stress_margin_v=0.3, peak_v=1.35) for stress in super().stresses(tone_dbm)[:1]]


def test_sweep_safe_to_its_last_input_puts_the_safe_input_above_it(monkeypatch):
    monkeypatch.setattr(twotone, "SWEEP_DBM", [-40, -30, -20, -10])
    with ThreadPoolExecutor(max_workers=2) as pool:
        points, p1db, safe_input = twotone.power_sweep(SafeTone(), "tt", pool, jobs=2)
    assert [point["pin_dbm"] for point in points] == [-40, -30, -20, -10]
    assert p1db == pytest.approx(-25.0, abs=0.01) and safe_input == np.inf
    assert twotone.limit_text(safe_input) == "above -10 dBm"
    assert twotone.limit_text(-np.inf) == "below -40 dBm" and twotone.limit_text(-12.34) == "-12.3 dBm"
    assert twotone.model_powers({"points": points, "p1db": p1db, "safe_input": safe_input}) == [-40, -30]


def test_settling_is_judged_on_pairs_near_their_limit():
    reference = [{"device": "xdut.xbias.xmsn", "pair": "VGS", "stress_margin_v": 1.0, "rise_v": 0.004}]
    far = [dict(reference[0], rise_v=0.054)]
    twotone.check_settled(far, reference)
    near = [dict(reference[0], stress_margin_v=0.25, rise_v=0.054)]
    with pytest.raises(MeasurementError, match="xdut.xbias.xmsn VGS has not settled"):
        twotone.check_settled(near, reference)
    with pytest.raises(MeasurementError, match="missing from the reference"):
        twotone.check_settled(near, [])


# low gain

def test_low_gain_deck_holds_lg_high_and_its_tolerance():
    high = twotone.deck_text("tt", -40.0, 2, F1, F2, 400e-9, 200e-9)
    assert ".param lg=0\n" in high and ".option reltol=1e-4\n" in high
    assert high == twotone.deck_text("tt", -40.0, 2, F1, F2, 400e-9, 200e-9, lg=0)
    low = twotone.deck_text("tt", -25.0, 2, F1, F2, 400e-9, 200e-9, lg=1, options="reltol=1e-3 method=gear")
    assert ".param lg=1\n" in low and ".param lg=0" not in low
    assert ".option reltol=1e-3 method=gear\n" in low and "reltol=1e-4" not in low
    assert "vlg lg 0 {lg * vdd}" in low
    # the two decks differ in the mode, the tone and the tolerance alone
    changed = [(a, b) for a, b in zip(high.splitlines(), low.splitlines()) if a != b]
    assert [a.split("=")[0] for a, _ in changed] == [".option reltol", ".param tone_dbm", ".param lg"]


def test_low_gain_runs_carry_lg_high(tmp_path):
    sim = twotone.Simulator(tmp_path, CUBIC.replace("{A1}", "0.8").replace("{A3}", "0.3"), twotone.LOW_GAIN)
    result = twotone.two_tone(sim, "tt", twotone.LOW_GAIN.levels[0])
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.8), abs=0.05)
    deck = (tmp_path / "tt" / twotone.run_name("two_tone", twotone.LOW_GAIN.levels[0]) / "run.sp").read_text()
    assert ".param lg=1\n" in deck and f".option {twotone.LOW_GAIN_OPTIONS}\n" in deck


def test_low_gain_levels_stand_above_the_floor_with_a_third_order_slope():
    # a stand-in 2 dB down with an intercept near +10 dBm, on the low-gain levels
    a1 = 10 ** (-2 / 20)
    a3 = 4 / 3 * a1 / twotone.incident(10.0) ** 2
    circuit = Polynomial(a1, -a3)
    runs = [twotone.two_tone(circuit, "tt", level) for level in twotone.LOW_GAIN.levels]
    slopes, intercepts = twotone.im3_slopes(runs, twotone.LOW_GAIN.levels)
    assert slopes == [pytest.approx(3.0, abs=1e-3)] * 2
    assert intercepts[0] == pytest.approx(10.0, abs=0.05)
    with pytest.raises(MeasurementError):
        twotone.im3_slopes(runs)


def test_no_model_runs_in_low_gain(tmp_path, leaves, monkeypatch):
    header = write(tmp_path / "header.spice", "* tt\n.temp 27\n.param vdd=1.2\n")
    model = twotone.ModelCircuit("tt", header, leaves, {"gm": 0.0376, "i0": 4.4e-3}, tmp_path / "m.osdi")
    with pytest.raises(twotone.SimulationError, match="high gain"):
        twotone.Simulator(tmp_path, model, twotone.LOW_GAIN)
    low = twotone.deck_text("tt", -25.0, 2, F1, F2, 400e-9, 200e-9, lg=1, options=twotone.LOW_GAIN_OPTIONS)
    with pytest.raises(twotone.SimulationError, match="lg=0"):
        model.deck(low, "tt")
    with pytest.raises(twotone.SimulationError, match="high gain"):
        twotone.measure_corner("* circuit\n", "tt", tmp_path, tmp_path / "m.osdi", tmp_path, 1,
                               mode=twotone.LOW_GAIN)

    # a low-gain corner measures the transistors and nothing else
    measured = []

    def fake_measure(circuit, corner, work, pool, jobs=2, powers=None, mode=twotone.HIGH_GAIN):
        measured.append((Path(work).name, mode))
        return fake_result(corner, 2.0, mode=mode)

    monkeypatch.setattr(twotone, "measure", fake_measure)
    monkeypatch.setattr(twotone, "measure_model", lambda *args: pytest.fail("the model ran in low gain"))
    result, model_result = twotone.measure_corner("* circuit\n", "tt", tmp_path, None, tmp_path / "points", 1,
                                                  mode=twotone.LOW_GAIN)
    assert model_result is None and measured == [("low_gain", twotone.LOW_GAIN)]
    assert (tmp_path / "results" / "low_gain_tt.pkl").is_file()
    assert not (tmp_path / "results" / "tt.pkl").exists()
    names = sorted(path.name for path in (tmp_path / "points").iterdir())
    assert names == ["low_gain_compression_transistors_tt.csv", "low_gain_twotone_transistors_tt.csv"]


def test_kept_results_belong_to_their_mode(tmp_path, monkeypatch):
    assert twotone.run_key("* circuit\n") != twotone.run_key("* circuit\n", twotone.LOW_GAIN)
    twotone.keep(tmp_path / "results" / "low_gain_tt.pkl",
                 (twotone.run_key("* circuit\n", twotone.LOW_GAIN), fake_result("tt", 2.0, mode=twotone.LOW_GAIN),
                  None))
    monkeypatch.setattr(twotone, "measure", lambda *args, **kwargs: pytest.fail("a kept corner ran again"))
    result, _ = twotone.measure_corner("* circuit\n", "tt", tmp_path, None, tmp_path, 1, reuse=True,
                                       mode=twotone.LOW_GAIN)
    assert result["kept"] and twotone.mode_of(result) == twotone.LOW_GAIN
    # the high-gain corner is not the low-gain one
    with pytest.raises(pytest.fail.Exception, match="ran again"):
        twotone.measure_corner("* circuit\n", "tt", tmp_path, None, tmp_path, 1, reuse=True)


def test_low_gain_points_stay_out_of_the_high_gain_plots(tmp_path):
    import plot_datasheet

    high = fake_result("tt", -5.05)
    low = fake_result("tt", 2.0, mode=twotone.LOW_GAIN)
    for result in (high, low):
        result["two_tones"] = [dict(run, tone_dbv=-33.0 + i) for i, run in enumerate(result["two_tones"])]
    twotone.write_points(tmp_path, "transistors", high, "a netlist")
    paths = twotone.write_points(tmp_path, "transistors", low, twotone.LOW_GAIN_NETLIST)
    assert [path.name for path in paths] == ["low_gain_twotone_transistors_tt.csv",
                                             "low_gain_compression_transistors_tt.csv"]
    assert [run["path"].name for run in plot_datasheet.find_points(tmp_path, "twotone")] == \
        ["twotone_transistors_tt.csv"]
    assert [run["path"].name for run in plot_datasheet.find_points(tmp_path, "compression")] == \
        ["compression_transistors_tt.csv"]
    # the low-gain files read as the high-gain ones do
    run = plot_datasheet.read_points(paths[0], "twotone")
    assert run["label"] == "transistors" and run["netlist"].endswith("in low gain (lg high)")
    assert list(run["columns"]["pin_dbm"]) == list(twotone.LOW_GAIN.levels)
    run = plot_datasheet.read_points(paths[1], "compression")
    assert run["columns"]["stress_margin_v"][0] == pytest.approx(0.35)


def test_record_gives_low_gain_its_own_sections():
    low = [fake_result("tt", 2.5, slopes=(3.1, 3.7), mode=twotone.LOW_GAIN),
           fake_result("ff_cold", 4.0, mode=twotone.LOW_GAIN)]
    low[0]["safe_input"] = np.inf
    text = twotone.record_text([fake_result("tt", -5.05)], "a netlist", "2026-12-25", 30.0, -12.0,
                               {"tt": fake_model("tt", -6.63)}, low_gain=low)
    high, low_part = text.split("## Low gain\n")
    assert "lg" not in high.split("## Summary")[1].split("## Low gain")[0]
    levels = twotone.LOW_GAIN.levels
    summary = low_part.split("\n## ")[0]
    assert "model is fitted in high gain and is not run in low gain" in summary
    assert f"`.option {twotone.LOW_GAIN_OPTIONS}`" in summary
    assert "Run at tt, ff_cold." in summary
    assert f"| tt | 2.50 | -66.0 | -22.0 | above {twotone.LOW_GAIN.sweep_dbm[-1]} dBm | 16.80 | 3 | 10 | 18 |" in summary
    assert f"| IIP3 at {levels[0]:g} dBm (dBm) |" in summary
    assert "| tt | transistors | 2.50 | 2.49 | 2.38 | 3.10 | 3.70 (off) |" in summary
    assert "| tt | model |" not in summary

    tt = text.split("## tt in low gain\n")[1].split("## ff_cold in low gain")[0]
    assert f"| IIP3 | 2.50 dBm | worse of the two IM3 products, {levels[0]:g} dBm per tone" in tt
    assert f"IM3 slope from {levels[1]:g} to {levels[2]:g} dBm per tone is 3.70 dB/dB" in tt
    assert f"| Largest safe input | above {twotone.LOW_GAIN.sweep_dbm[-1]} dBm |" in tt
    assert "Model" not in tt and "## ff_cold in low gain" in text
    # the high-gain corner keeps its model beside it
    assert "| IIP3 | -5.05 dBm | -6.63 dBm |" in text.split("## tt\n")[1].split("## tt in low gain")[0]


def test_run_names_of_positive_inputs():
    assert twotone.run_name("single_tone", -10) == "single_tone_10"
    assert twotone.run_name("single_tone", 4) == "single_tone_plus_4"
    assert twotone.run_name("two_tone", -25.0) == "two_tone_25"
    assert twotone.run_name("single_tone", 0.0) == "single_tone_0"


class RecordingTone(SafeTone):
    """SafeTone that keeps the settle time of every run."""

    def __init__(self):
        super().__init__()
        self.settles = []

    def run(self, name, corner, tone_dbm, tones, f1, f2, settle, window, stress=False):
        self.settles.append(settle)
        return super().run(name, corner, tone_dbm, tones, f1, f2, settle, window, stress)


def test_low_gain_tones_settle_longer():
    assert twotone.LOW_GAIN.single_tone_settle > twotone.HIGH_GAIN.single_tone_settle == twotone.SINGLE_TONE_SETTLE
    with ThreadPoolExecutor(max_workers=2) as pool:
        for mode in (twotone.HIGH_GAIN, twotone.LOW_GAIN):
            sim = RecordingTone()
            twotone.power_sweep(sim, "tt", pool, jobs=2, sweep=[-40, -30, -20, -10], settle=mode.single_tone_settle)
            assert sim.settles == [mode.single_tone_settle] * 4
