import tomllib

import pytest

import crossings
from crossings import CrossingError

OUTPUT = """\
ac ss_cold_bcs: switch_ron_ohm=30.1, gain_db=16.9, gain_min_db=16.78, s11_max_db=-14.6
noise ss_cold_bcs: nf_db=1.313
sp ss_cold_bcs: k_min=6.67, delta_max=0.6268, s21_db=10.2
idle ss_cold_bcs: idd_ma=4.62, iref_headroom_v=0.343, reenable_gap_pct=0.086
tran ss_cold_bcs: gain_db=17.18, vd_max=1.2
model ss_cold_bcs: transistor_gain_db=17.53, model_gain_db=17.41, gain_error_db=0.12, iip3_dbm=-11.9, mid_pole_ps=9.1
ac_lg ss_cold_bcs: hg_gain_db=16.9, lg_gain_db=-0.4, lg_s11_max_db=-19.8, step_db=17.3, step_error_db=-0.2
noise_lg ss_cold_bcs: nf_db=8.1
sp_lg ss_cold_bcs: k_min=131.2, delta_max=0.6599, s21_db=-5.2
row gain, met on the schematic: 16.78 dB (at least 12) at ss_cold_bcs
Not a sign-off. Schematic of lna_stage, lna_tuning, lna_bias; runs in build/crossings/x/spec
"""


def test_figures_are_read_for_each_bench():
    figures = crossings.parse_figures(OUTPUT, "ss_cold_bcs")
    assert sorted(figures) == sorted(crossings.BENCHES)
    assert crossings.figure_values(figures, "ac.s11_max_db") == [-14.6]
    assert crossings.figure_values(figures, "idle.iref_headroom_v") == [0.343]


@pytest.mark.parametrize("bench", ["sp", "model"])
def test_missing_bench_fails(bench):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(f"{bench} "))
    with pytest.raises(CrossingError, match=bench):
        crossings.parse_figures(text, "ss_cold_bcs")


def test_model_bench_is_judged_at_the_crossings():
    figures = crossings.parse_figures(OUTPUT, "ss_cold_bcs")
    assert crossings.figure_values(figures, "model.gain_error_db") == [0.12]
    rows = [{"name": "model_gain", "figure": "model.gain_error_db", "max": 0.5},
            {"name": "model_gain_margin", "figure": "model.gain_error_db", "max": 0.2},
            {"name": "iip3", "figure": "model.iip3_dbm", "min": -12}]
    judged, left_out = crossings.crossing_rows(rows)
    assert judged == rows and not left_out
    results = crossings.judge(rows, {"ss_cold_bcs": {"figures": figures}})
    assert [round(result["margin"], 6) for result in results] == [0.38, 0.08, 0.1]
    failed = crossings.parse_figures(OUTPUT.replace("gain_error_db=0.12", "gain_error_db=0.31"), "ss_cold_bcs")
    [_, margin, _] = crossings.judge(rows, {"ss_cold_bcs": {"figures": failed}})
    assert margin["margin"] == pytest.approx(-0.11)


def test_other_corner_is_not_taken():
    with pytest.raises(CrossingError):
        crossings.parse_figures(OUTPUT.replace("ss_cold_bcs:", "tt:"), "ss_cold_bcs")


@pytest.mark.parametrize("line, message", [
    ("noise ss_cold_bcs: share_lg_pct=40", "not printed"),
    ("noise ss_cold_bcs: nf_db=none", "not a number"),
    ("noise ss_cold_bcs: nf_db=nan", "nan"),
])
def test_unread_figure_fails(line, message):
    text = OUTPUT.replace("noise ss_cold_bcs: nf_db=1.313", line)
    figures = crossings.parse_figures(text, "ss_cold_bcs")
    with pytest.raises(CrossingError, match=message):
        crossings.figure_values(figures, "noise.nf_db")


def test_repeated_figure_is_judged_at_its_worst():
    text = OUTPUT.replace("nf_db=1.313", "nf_db=1.313, nf_db=4.2")
    runs = {"ss_cold_bcs": {"figures": crossings.parse_figures(text, "ss_cold_bcs")}}
    row = {"name": "nf", "figure": "noise.nf_db", "max": 4.0}
    [result] = crossings.judge([row], runs)
    assert result["value"] == 4.2
    assert result["margin"] == pytest.approx(-0.2)


def test_margin_takes_the_nearer_limit():
    assert crossings.margin({"name": "gain", "min": 12}, 15.5) == pytest.approx(3.5)
    assert crossings.margin({"name": "s11", "max": -8}, -12.0) == pytest.approx(4.0)
    window = {"name": "reenable", "min": -0.2, "max": 0.2}
    assert crossings.margin(window, 0.15) == pytest.approx(0.05)
    assert crossings.margin(window, -0.25) == pytest.approx(-0.05)
    with pytest.raises(CrossingError):
        crossings.margin({"name": "bare"}, 1.0)


def test_rows_at_the_crossings():
    rows = [
        {"name": "gain", "figure": "ac.gain_min_db", "min": 12},
        {"name": "idd", "figure": "idle.idd_ma", "max": 5.5, "corners": ["tt"]},
        {"name": "nf_mismatch", "figure": "noise.nf_db", "max": 4.0, "samples": 16},
        {"name": "nf_stretch", "figure": "noise.nf_db", "max": 3.0, "stretch": True},
        {"name": "iip3", "figure": "model.iip3_dbm", "min": -12},
        {"name": "lock_time", "figure": "settle.lock_ns", "max": 50},
    ]
    judged, left_out = crossings.crossing_rows(rows)
    assert [row["name"] for row in judged] == ["gain", "iip3"]
    assert [name for name, _ in left_out] == ["idd", "nf_mismatch", "nf_stretch", "lock_time"]


def test_configuration_follows_the_sign_off_one():
    config = tomllib.loads(crossings.crossing_config(crossings.CONFIG))
    with open(crossings.ROOT / crossings.CONFIG, "rb") as file:
        source = tomllib.load(file)
    assert config["library"] == source["library"]
    assert config["bench"] == source["bench"]
    assert config.get("cell", []) == source.get("cell", [])
    assert "fault" not in config
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert sorted(corners) == sorted(crossings.CROSSINGS)
    assert corners["ss_cold_bcs"] == {"name": "ss_cold_bcs", "process": "ss", "vdd": 1.08,
                                      "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"}


def test_toml_values():
    assert crossings.toml_value({"VPB": "vdd - fbb", "a b": [1, 2.5, True]}) == \
        '{VPB = "vdd - fbb", "a b" = [1, 2.5, true]}'
    with pytest.raises(CrossingError):
        crossings.toml_value(float("inf"))


def test_config_only_writes_the_hottest_crossing(tmp_path, monkeypatch):
    # the rule script's currents come from this corner, the largest stage current at 85 C
    monkeypatch.setattr("sys.argv", ["crossings.py", "--out", str(tmp_path), "--config-only"])
    assert crossings.main() == 0
    config = tomllib.loads((tmp_path / "crossings.toml").read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["ff_hot_1v32"] == {"name": "ff_hot_1v32", "process": "ff", "vdd": 1.32,
                                      "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"}
    assert not (tmp_path / "ff_hot_1v32.txt").exists()
