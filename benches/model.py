#!/usr/bin/env python3
"""Model bench: fits lna_stage at the corner, then compares the model circuit with the transistors."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import lna_model  # noqa: E402
import twotone  # noqa: E402
from lna_model import FitError  # noqa: E402
from ngspice_batch import Ngspice, SimulationError  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

AC_BENCH = ROOT / "benches" / "ac.sp"
TWO_TONE_BENCH = ROOT / "benches" / "twotone.sp"

# The kit's rppd makes the first operating-point matrix singular, and gmin stepping
# clears it, so that warning alone is no failure; a lost run still lacks its figures.
TOLERATED = ("singular matrix",)


class Setup:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise FitError(f"{', '.join(missing)} not set")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.corner = os.environ["SIGNOFF_CORNER"]
        for path in (self.header, self.netlist):
            lna_model.read_text(path)
        self.ngspice = Ngspice()

    def run(self, name, text):
        return self.ngspice.run(self.folder / name, name, text, tolerated=TOLERATED)


# whole circuit, ac bench

def gain_run(setup, name, params=None, osdi=None):
    """benches/ac.sp on transistors or on the model, with the operating point printed."""
    # Only the gain is read here, and a resonance measure of ac.sp can fail under a
    # planted fault, so the other measures are left out.
    bench = re.sub(r"^meas ac (?!gain_db ).*$", "", lna_model.read_text(AC_BENCH), flags=re.MULTILINE)
    deck = lna_model.circuit_deck(bench, setup.header, setup.netlist, params, osdi)
    deck = lna_model.add_control(deck, lna_model.operating_point_lines(), after="op")
    log = setup.run(name, deck)
    names = ["gain_db"] + [f"op_{node}_v" for node in lna_model.OP_NODES]
    figures = lna_model.read_figures(log, names, f"{name}.log")
    bias = {node: figures[f"op_{node}_v"] for node in lna_model.OP_NODES}
    return figures["gain_db"], bias


# two tones on the model circuit

def two_tone_deck(setup, params, osdi):
    """benches/twotone.sp at -40 dBm a tone, on the model circuit."""
    f1, f2 = twotone.TWO_TONE
    text = lna_model.read_text(TWO_TONE_BENCH)
    replacements = [
        (r"^\.param tone_dbm=.*$", f".param tone_dbm={twotone.TWO_TONE_DBM} tones=2 f1={f1} f2={f2}"),
        (r"^\.param tone_start=.*$", f".param tone_start={twotone.TONE_START} "
                                      f"settle={twotone.TWO_TONE_SETTLE} window={twotone.TWO_TONE_WINDOW}"),
    ]
    for pattern, new in replacements:
        text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
        if count != 1:
            raise FitError(f"{TWO_TONE_BENCH}: expected one line matching {pattern!r}, found {count}")
    return lna_model.circuit_deck(text, setup.header, setup.netlist, params, osdi)


def model_two_tone(setup, params, osdi):
    """IIP3 from the worse of the two IM3 products, after the gate bias has settled."""
    name = "two_tone"
    folder = setup.folder / name
    (folder / "twotone.dat").unlink(missing_ok=True)
    log = setup.run(name, two_tone_deck(setup, params, osdi))
    vd_max = lna_model.read_figures(log, ["vd_max"], f"{name}.log")["vd_max"]

    start = twotone.TONE_START + twotone.TWO_TONE_SETTLE
    window = twotone.TWO_TONE_WINDOW
    time_s, rf_out = twotone.read_wave(folder / "twotone.dat", start + window)
    f1, f2 = twotone.TWO_TONE
    spacing = f2 - f1
    lower, tone1, tone2, upper = twotone.spectrum(time_s, rf_out, start, window,
                                                  [f1 - spacing, f1, f2, f2 + spacing])
    # empty bins halfway between the products give the run's floor
    floor = max(twotone.spectrum(time_s, rf_out, start, window,
                                 [f1 + (k + 0.5) * spacing for k in range(-4, 4)]))
    if min(lower, upper) < floor * 10 ** (twotone.FLOOR_MARGIN_DB / 20):
        raise MeasurementError(f"{name}: IM3 is within {twotone.FLOOR_MARGIN_DB:g} dB of the run's floor")
    tone = min(tone1, tone2)
    tone_dbm = twotone.TWO_TONE_DBM
    return {
        "iip3_dbm": min(twotone.intercept_dbm(tone_dbm, tone, im3) for im3 in (lower, upper)),
        "iip3_lower_dbm": twotone.intercept_dbm(tone_dbm, tone, lower),
        "iip3_upper_dbm": twotone.intercept_dbm(tone_dbm, tone, upper),
        "im3_dbc": twotone.db(max(lower, upper) / tone),
        "floor_dbc": twotone.db(floor / tone),
        "gain_db": twotone.db(tone / twotone.incident(tone_dbm)),
        "vd_max": vd_max,
    }


def percent_error(model, reference):
    return 100 * abs(model - reference) / abs(reference)


def fit_and_compare(setup, corner, osdi):
    """The transistors' gain and operating point, the fit there, and the model's gain and
    operating point in the same circuit."""
    transistor_gain, bias = gain_run(setup, "transistors")
    stage_log = setup.run("stage", lna_model.stage_deck(setup.header, setup.netlist, bias))
    params, y_transistors, quality = lna_model.fit_stage(setup.folder / "stage", stage_log, bias)
    lna_model.write_fit(setup.folder / "fit.json", corner, bias, params, y_transistors, quality)
    model_gain, model_bias = gain_run(setup, "model", params, osdi)
    return transistor_gain, bias, params, y_transistors, model_gain, model_bias


def main():
    setup = Setup()
    setup.folder.mkdir(parents=True, exist_ok=True)
    osdi = lna_model.compile_model(setup.folder)
    transistor_gain, bias, params, y_transistors, model_gain, model_bias = \
        fit_and_compare(setup, setup.corner, osdi)
    quality = lna_model.read_fit_record(setup.folder / "fit.json")["quality"]

    # the model stage's own Y parameters
    model_stage_log = setup.run("model_stage", lna_model.stage_deck(
        setup.header, setup.netlist, bias, cell=lna_model.WRAPPER,
        extra=lna_model.wrapper_text(params), osdi=osdi, full=False))
    y_model = lna_model.read_y(model_stage_log, "model_stage.log")

    linearity = model_two_tone(setup, params, osdi)

    figures = {
        "transistor_gain_db": transistor_gain,
        "model_gain_db": model_gain,
        "gain_error_db": abs(model_gain - transistor_gain),
        "gain_model_minus_transistors_db": model_gain - transistor_gain,
        "iip3_dbm": linearity["iip3_dbm"],
        "iip3_lower_dbm": linearity["iip3_lower_dbm"],
        "iip3_upper_dbm": linearity["iip3_upper_dbm"],
        "im3_dbc": linearity["im3_dbc"],
        "two_tone_floor_dbc": linearity["floor_dbc"],
        "two_tone_gain_db": linearity["gain_db"],
        "two_tone_vd_max_v": linearity["vd_max"],
        "vrep_model_v": model_bias["rep"],
        "vrep_transistors_v": bias["rep"],
        "vrep_error_mv": 1000 * abs(model_bias["rep"] - bias["rep"]),
        "y11_error_pct": percent_error(y_model[0, 0], y_transistors[0, 0]),
        "y21_error_pct": percent_error(y_model[1, 0], y_transistors[1, 0]),
        "y22_error_pct": percent_error(y_model[1, 1], y_transistors[1, 1]),
        "y_fit_error_pct": 100 * quality["y_error"],
        "knee_error_pct": 100 * quality["knee_error"],
        "i0_ma": 1000 * params["i0"],
        "gm_ms": 1000 * params["gm"],
        "gm_sweep_ms": 1000 * quality["gm_sweep"],
        "gm2": params["gm2"],
        "gm3": params["gm3"],
        "body": params["body"],
        "gds_ms": 1000 * params["gds"],
        "gmc_ms": 1000 * params["gmc"],
        "gmm_ms": 1000 * params["gmm"],
        "mid_pole_ps": 1e12 * quality["mid_pole_s"],
        "tau_ps": 1e12 * params["tau"],
        "rg_ohm": params["rg"],
        "cgg_ff": 1e15 * (params["cgs"] + params["cgm"] + params["cgb"] + params["cgd"]),
        "cgd_ff": 1e15 * params["cgd"],
        "cout_ff": 1e15 * params["cout"],
        "gout_us": 1e6 * params["gout"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, SimulationError, MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
