#!/usr/bin/env python3
"""Size Coaly's input cells from ngspice runs of sg13_lv_nmos with rfmode=1."""

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np
import skrf
from scipy.signal import savgol_filter

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402
from ngspice_batch import CORNERS, Ngspice, SimulationError  # noqa: E402

LENGTH = "0.13u"
FINGER_UM = 2.0


# reference device and its bias (Worked examples 6.1 and 6.2)
REFERENCE_CELLS = [(10.0, 5), (10.0, 5)]
REFERENCE_VGS = 0.95
REFERENCE_VDS = 0.6
RG_SPLITS = {1: 10, 2: 5, 5: 2, 10: 1}

# input cell and design targets
CELL_FINGERS = 5
CELL_UM = CELL_FINGERS * FINGER_UM
MAIN_CURRENT = 4.5e-3
SATURATION_MARGIN = 0.1

# spare headroom kept at the worst corner, and the cascode width that buys it
# With one cascode cell over each input cell the input cells kept only 30 mV at
# ss_cold, and the stack's gm3 there had the opposite sign from tt's. Two cascode
# cells over each input cell keep 90 mV at the same density.
HEADROOM_SPARE = 0.09
CASCODE_CELLS = 2
CASCODE_CHOICES = (1, 2, 3)
DIAGNOSIS_CORNER = "ss_cold"
DIAGNOSIS_DENSITIES = (0.020, 0.025, 0.030, 0.035, 0.040)
INTERCEPT_MIN = 0.2
NFMIN_GIVE_UP_MAX_DB = 0.1
NOISE_VDS = 0.6

F_SPOT = 10e9
F_NOISE = 2.44e9
CASCODE_CORNERS = ("tt", "ss_cold")
SWEEP = (250, 0.04e9, 10e9)
VGS_STEP = 1e-3


class Simulator:
    """Runs the sizing decks in one work folder."""

    def __init__(self, work):
        self.ngspice = Ngspice()
        self.models = self.ngspice.models / "cornerMOSlv.lib"
        self.work = Path(work).resolve()
        self.names = set()

    def header(self, title, corner):
        library, _, _, _, temperature = CORNERS[corner]
        return [f"* {title}", f".lib {self.models} {library}", f".temp {temperature}"]

    def run(self, name, lines):
        # Every run writes NAME.sp, NAME.log and NAME.dat, so a repeated name would
        # overwrite another run's files.
        if name in self.names:
            raise SimulationError(f"two runs named {name} in {self.work}")
        self.names.add(name)
        self.ngspice.run(self.work, name, "\n".join(lines) + "\n.end\n")
        return self.work


def instance(name, drain, gate, source, width, fingers):
    return f"{name} {drain} {gate} {source} 0 sg13_lv_nmos W={width:g}u L={LENGTH} ng={fingers} rfmode=1"


def cell_lines(drain, gate, source, cells, prefix="XM"):
    """One instance per cell, never m=, so each cell carries its own per-cell gate resistance."""
    return [instance(f"{prefix}{index}", drain, gate, source, width, fingers)
            for index, (width, fingers) in enumerate(cells, start=1)]


# two-port bench

S_VECTORS = ["S_1_1", "S_1_2", "S_2_1", "S_2_2"]
NOISE_VECTORS = ["NF", "NFmin", "Rn", "SOpt"]
Z0 = 50.0


def network(frequency, data, name):
    s = np.array([[data["s_1_1"], data["s_1_2"]], [data["s_2_1"], data["s_2_2"]]])
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=s.transpose(2, 0, 1), z0=Z0, name=name)


def set_noise(device, data):
    """Puts ngspice's noise parameters on the network, in scikit-rf's correlation form."""
    device.set_noise_a(device.frequency,
                       nfmin_db=rfmeas.real_part(data["nfmin"], "nfmin"),
                       gamma_opt=data["sopt"],
                       rn=rfmeas.real_part(data["rn"], "rn"))


def two_port(sim, name, devices, vgs, vds, sweep=SWEEP, noise=True, corner="tt", sources=()):
    """sp analysis of devices between gate node x1 and drain node x2, two 50 ohm ports.

    The bench is that of Transistors at Radio Frequencies, Section 6.1, with 1 F DC
    blocks and 1 H bias chokes. Returns the network, with ngspice's noise parameters
    set on it, and the raw noise vectors.
    """
    points, start, stop = sweep
    vectors = S_VECTORS + (NOISE_VECTORS if noise else [])
    lines = sim.header(f"two-port {name}", corner) + [
        "v1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "v2 p2 0 dc 0 ac 1 portnum 2 z0 50",
        "C1 p1 x1 1",
        "C2 p2 x2 1",
        f"Vbi bi 0 {vgs:.6f}",
        "L1 bi x1 1",
        f"Vbo bo 0 {vds:.6f}",
        "L2 bo x2 1",
        *sources,
        *devices,
        ".control",
        "set num_threads=1",
        "op",
        f"sp lin {points} {start:g} {stop:g} {1 if noise else 0}",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.dat {' '.join(vectors)}",
        ".endc",
    ]
    sim.run(name, lines)
    return read_two_port(sim.work / f"{name}.dat", name, noise, points)


def read_two_port(path, name, noise, points):
    vectors = S_VECTORS + (NOISE_VECTORS if noise else [])
    frequency, data = rfmeas.read_wrdata(path, vectors, points=points)
    device = network(frequency, data, name)
    rfmeas.check_common_source(device.s[0, 1, 0], device.s[0, 0, 1], device.y[0, 1, 0])
    if noise:
        set_noise(device, data)
    return device, data


def write_touchstone(device, folder):
    """Writes NAME.s2p into folder, with the noise parameters when they are set."""
    device.write_touchstone(device.name, dir=folder, skrf_comment=False)
    return Path(folder) / f"{device.name}.s2p"


def spot(device, f0):
    return rfmeas.at_frequency(device.f, np.arange(len(device.f)), f0)


def speed(device):
    k = spot(device, F_SPOT)
    y11, y12, y21, y22 = device.y[k].ravel()
    u = rfmeas.mason_u(y11, y12, y21, y22)
    return rfmeas.ft_from_h21(F_SPOT, device.h[k, 1, 0]), rfmeas.fmax_from_u(F_SPOT, u)


def noise(device, data):
    """NFmin (dB), Rn (ohm) and the optimum reflection at 2.44 GHz.

    NF at the 50 ohm source is rebuilt from them and must agree with ngspice's own.
    """
    k = spot(device, F_NOISE)
    nfmin_db = float(device.nfmin_db[k])
    rn_ohm = float(device.rn[k])
    gamma_opt = complex(device.g_opt[k])
    nf_db = float(rfmeas.real_part(data["nf"], "nf")[k])
    rebuilt = rfmeas.nf_from_noise_params(nfmin_db, rn_ohm, gamma_opt)
    if abs(rebuilt - nf_db) > 1e-6:
        raise MeasurementError(f"NF rebuilt from the noise parameters is {rebuilt:.6f} dB, "
                               f"ngspice gives {nf_db:.6f} dB")
    return nfmin_db, rn_ohm, gamma_opt


def gate_capacitances(device):
    k = spot(device, F_NOISE)
    return rfmeas.gate_capacitances(F_NOISE, device.y[k, 0, 0], device.y[k, 0, 1])


def isolation(device):
    """S21 and S12 in dB at 2.44 GHz."""
    k = spot(device, F_NOISE)
    return float(device.s_db[k, 1, 0]), float(device.s_db[k, 0, 1])


# DC sweeps

def cascode_sweep(sim, corner, cascode_cells=CASCODE_CELLS):
    """Input cell under its cascode cells, the gates and the drain at vdd, VGS1 swept.

    The cascode source is the input drain, so VGS2 carries its body effect. VDSAT1
    is PSP's own vdss operating-point output of the input cell, saved over the sweep.
    """
    _, _, _, vdd, _ = CORNERS[corner]
    name = f"cascode_{corner}_{cascode_cells}"
    probe = "@n.xm1.nsg13_lv_nmos"
    vectors = ["v(x)", "i(vdd)", f"{probe}[vdss]", f"{probe}[gm]"]
    lines = sim.header(f"cascode stack at {corner}", corner) + [
        # tight tolerances because gm3 is a third derivative of this sweep
        ".option reltol=1e-7 abstol=1e-16 vntol=1e-10",
        f"Vdd vdd 0 {vdd}",
        "Vg g 0 0",
        *cell_lines("vdd", "vdd", "x", [(CELL_UM, CELL_FINGERS)] * cascode_cells, "XM2_"),
        instance("XM1", "x", "g", "0", CELL_UM, CELL_FINGERS),
        ".control",
        "set num_threads=1",
        f"save {' '.join(vectors)}",
        f"dc vg 0.2 1.0 {VGS_STEP:g}",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.dat {' '.join(vectors)}",
        ".endc",
    ]
    sim.run(name, lines)
    vgs, data = rfmeas.read_wrdata(sim.work / f"{name}.dat", vectors, points=801)

    current = -data["i(vdd)"]
    density = current / CELL_UM * 1e3
    if not np.all(np.diff(density) > 0):
        raise MeasurementError(f"{name}: drain current does not rise with VGS")
    drain = data["v(x)"]
    vdsat = data[f"{probe}[vdss]"]
    gm_cell = data[f"{probe}[gm]"]

    # Taylor coefficient gm3 = (1/6) d3I/dV3 of the stack's own current
    slope = savgol_filter(current, 41, 5, deriv=1, delta=VGS_STEP)
    third = savgol_filter(current, 41, 5, deriv=3, delta=VGS_STEP) / 6
    intercept = np.sqrt(4 / 3 * slope / np.abs(third))

    return {
        "vgs": vgs, "density": density, "current": current, "drain": drain,
        "vgs2": vdd - drain, "margin": drain - vdsat - SATURATION_MARGIN,
        "gm": gm_cell, "gm3": third, "intercept": intercept, "vdd": vdd,
    }


def device_sweep(sim, vds):
    name = "device_tt"
    lines = sim.header("input cell at fixed VDS", "tt") + [
        f"Vd d 0 {vds}",
        "Vg g 0 0",
        *cell_lines("d", "g", "0", [(CELL_UM, CELL_FINGERS)]),
        ".control",
        "set num_threads=1",
        "dc vg 0.2 1.2 0.002",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.dat i(vd)",
        ".endc",
    ]
    sim.run(name, lines)
    vgs, data = rfmeas.read_wrdata(sim.work / f"{name}.dat", ["i(vd)"], points=501)
    density = -data["i(vd)"] / CELL_UM * 1e3
    if not np.all(np.diff(density) > 0):
        raise MeasurementError(f"{name}: drain current does not rise with VGS")
    return vgs, density


def at_density(sweep, key, density):
    if not sweep["density"][0] <= density <= sweep["density"][-1]:
        raise MeasurementError(f"{density:.4f} mA/um is outside the swept range")
    return float(np.interp(density, sweep["density"], sweep[key]))


def headroom_limit(sweeps, grid):
    """Highest density at which every corner keeps VDS1 >= VDSAT1 + margin + spare."""
    worst = np.min([np.interp(grid, s["density"], s["margin"]) for s in sweeps.values()], axis=0)
    worst = worst - HEADROOM_SPARE
    failing = np.flatnonzero(worst < 0)
    if len(failing) == 0 or failing[0] == 0:
        raise MeasurementError("headroom margin never crosses zero on the density grid")
    k = failing[0]
    return float(np.interp(0, [worst[k], worst[k - 1]], [grid[k], grid[k - 1]]))


# table

def write_table(path, sections):
    lines = ["Generated by tools/size_lna.py; do not edit by hand, rerun the script.", ""]
    for title, rows in sections:
        lines += [f"## {title}", "", "| Quantity | Value | Condition |", "|---|---|---|"]
        lines += [f"| {quantity} | {value} | {condition} |" for quantity, value, condition in rows]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="markdown table to write")
    parser.add_argument("--work", required=True,
                        help="folder for decks, ngspice output and Touchstone files")
    args = parser.parse_args()
    started = time.monotonic()
    sim = Simulator(args.work)
    touchstones = []

    # reference device, fT and fmax at 10 GHz, noise at 2.44 GHz
    reference, data = two_port(sim, "reference_tt", cell_lines("x2", "x1", "0", REFERENCE_CELLS),
                               REFERENCE_VGS, REFERENCE_VDS)
    touchstones.append(write_touchstone(reference, sim.work))
    ft, fmax = speed(reference)
    nfmin_ref, rn_ref, gamma_ref = noise(reference, data)
    reference_width = sum(width for width, _ in REFERENCE_CELLS)
    bias = f"VGS {REFERENCE_VGS} V, VDS {REFERENCE_VDS} V, tt"
    rows_reference = [
        ("Device", f"2 cells of 5 x 2 um, {reference_width:g} um", "L = 0.13 um, rfmode=1"),
        ("fT from h21", f"{ft / 1e9:.1f} GHz", f"{bias}, at 10 GHz"),
        ("fmax from U", f"{fmax / 1e9:.1f} GHz", f"{bias}, at 10 GHz"),
        ("NFmin", f"{nfmin_ref:.3f} dB", f"{bias}, 2.44 GHz"),
        ("Rn", f"{rn_ref:.1f} ohm", f"{bias}, 2.44 GHz"),
        ("Optimum reflection", f"{abs(gamma_ref):.3f} at {math.degrees(np.angle(gamma_ref)):.2f} deg",
         f"{bias}, 2.44 GHz"),
    ]

    # gate resistance fit over the cell count of the 20 um device
    resistance = {}
    for n_cells, fingers in RG_SPLITS.items():
        cells = [(fingers * FINGER_UM, fingers)] * n_cells
        split, _ = two_port(sim, f"cells_{n_cells}", cell_lines("x2", "x1", "0", cells),
                            REFERENCE_VGS, REFERENCE_VDS, noise=False)
        resistance[n_cells] = rfmeas.input_resistance(split.y[spot(split, F_SPOT), 0, 0])
    a, b = rfmeas.fit_gate_resistance(list(resistance), list(resistance.values()))
    worst_residual = max(abs(r - rfmeas.gate_resistance(n, a, b)) for n, r in resistance.items())
    rows_fit = [(f"Re(1/y11), {n} x {RG_SPLITS[n]} fingers", f"{r:.1f} ohm",
                 f"{bias}, 10 GHz") for n, r in resistance.items()]
    rows_fit += [("Fit Rg = a + b/n", f"a = {a:.2f} ohm, b = {b:.2f} ohm",
                  f"largest residual {worst_residual:.2f} ohm")]

    # density limits: headroom and intercept over corners, NFmin at tt
    sweeps = {corner: cascode_sweep(sim, corner) for corner in CORNERS}

    # the cold slow corner against the cascode width and the density
    rows_diagnosis = []
    for cascode_cells in CASCODE_CHOICES:
        sweep = sweeps[DIAGNOSIS_CORNER] if cascode_cells == CASCODE_CELLS else \
            cascode_sweep(sim, DIAGNOSIS_CORNER, cascode_cells)
        for density in DIAGNOSIS_DENSITIES:
            margin = at_density(sweep, "margin", density) + SATURATION_MARGIN
            gm3 = at_density(sweep, "gm3", density)
            rows_diagnosis.append((
                f"{cascode_cells} cascode cell{'s' if cascode_cells > 1 else ''} a cell, {density:.3f} mA/um",
                f"VDS1 - VDSAT1 {margin * 1e3:.0f} mV, gm3 {gm3 * 1e3:+.2f} mA/V^3 a cell",
                f"{DIAGNOSIS_CORNER}, VGS1 {at_density(sweep, 'vgs', density):.3f} V"))
    grid = np.arange(0.005, 0.2001, 0.0005)
    j_headroom = headroom_limit(sweeps, grid)

    device_vgs, device_density = device_sweep(sim, NOISE_VDS)
    noise_grid = np.round(np.arange(0.01, 0.2001, 0.01), 4)
    nfmin_grid = []
    for density in noise_grid:
        vgs = float(np.interp(density, device_density, device_vgs))
        cell, data = two_port(sim, f"noise_{density * 1e3:03.0f}",
                              cell_lines("x2", "x1", "0", [(CELL_UM, CELL_FINGERS)]),
                              vgs, NOISE_VDS, sweep=(1, F_NOISE, F_NOISE))
        nfmin_grid.append(noise(cell, data)[0])
    nfmin_grid = np.array(nfmin_grid)
    best = int(np.argmin(nfmin_grid))
    if best in (0, len(noise_grid) - 1):
        raise MeasurementError("NFmin has no minimum inside the density grid")

    cells = math.ceil(MAIN_CURRENT / (j_headroom * 1e-3 * CELL_UM))
    density = MAIN_CURRENT / (cells * CELL_UM) * 1e3
    margins = {c: at_density(s, "margin", density) for c, s in sweeps.items()}
    intercepts = {c: at_density(s, "intercept", density) for c, s in sweeps.items()}
    margin_corner, margin = rfmeas.worst_corner(margins, "min")
    intercept_corner, intercept = rfmeas.worst_corner(intercepts, "min")
    nfmin = float(np.interp(density, noise_grid, nfmin_grid))
    given_up = nfmin - nfmin_grid[best]

    failures = []
    if margin < HEADROOM_SPARE:
        failures.append(f"headroom margin {margin * 1e3:.1f} mV at {margin_corner}")
    if intercept < INTERCEPT_MIN:
        failures.append(f"gate-referred intercept {intercept:.3f} V at {intercept_corner}")
    if given_up > NFMIN_GIVE_UP_MAX_DB:
        failures.append(f"NFmin given up {given_up:.3f} dB")
    if failures:
        raise MeasurementError("no density meets all three limits: " + ", ".join(failures))

    tt = sweeps["tt"]
    gm_cell = at_density(tt, "gm", density)
    gm_over_id = gm_cell / (density * 1e-3 * CELL_UM)
    cold = sweeps["ss_cold"]
    rows_choice = [
        ("Cell", f"{CELL_FINGERS} x {FINGER_UM:g} um, L = 0.13 um",
         f"replica is one cell under {CASCODE_CELLS} cascode cells"),
        ("Headroom limit", f"{j_headroom:.4f} mA/um",
         f"VDS1 >= VDSAT1 + {SATURATION_MARGIN} V + {HEADROOM_SPARE * 1e3:.0f} mV at every corner, binding at {margin_corner}"),
        ("Chosen density", f"{density:.4f} mA/um",
         f"below the limit with {MAIN_CURRENT * 1e3:g} mA in whole cells"),
        ("Cells, width", f"{cells}, {cells * CELL_UM:g} um", f"{MAIN_CURRENT * 1e3:g} mA, mirror ratio {cells}"),
        ("Cascode cells", f"{CASCODE_CELLS * cells}", f"{CASCODE_CELLS} over each input cell"),
        ("gm/ID", f"{gm_over_id:.2f} 1/V", "tt, in the cascode"),
        ("gm", f"{gm_cell * cells * 1e3:.1f} mS", "tt, all input cells"),
        ("VGS1, VDS1, VGS2", f"{at_density(tt, 'vgs', density):.3f}, {at_density(tt, 'drain', density):.3f}, "
         f"{at_density(tt, 'vgs2', density):.3f} V", "tt, 1.2 V"),
        ("VGS1, VDS1, VGS2", f"{at_density(cold, 'vgs', density):.3f}, {at_density(cold, 'drain', density):.3f}, "
         f"{at_density(cold, 'vgs2', density):.3f} V", "ss_cold, 1.08 V"),
        ("Headroom beyond VDSAT1 + 0.1 V", f"{margin * 1e3:.0f} mV", f"worst corner ({margin_corner})"),
        ("Gate-referred intercept", f"{intercept:.2f} V",
         f"worst corner ({intercept_corner}), limit {INTERCEPT_MIN} V"),
        *[(f"Gate-referred intercept, {corner}", f"{value:.2f} V",
           f"sqrt(4/3 gm/|gm3|) of the stack, gm3 {at_density(sweeps[corner], 'gm3', density) * 1e3:+.2f} "
           "mA/V^3 a cell") for corner, value in intercepts.items()],
        ("NFmin", f"{nfmin:.3f} dB", f"2.44 GHz, VDS {NOISE_VDS} V, tt"),
        ("Lowest NFmin", f"{nfmin_grid[best]:.3f} dB at {noise_grid[best]:.2f} mA/um", "same bench"),
        ("NFmin given up", f"{given_up:.3f} dB", f"limit {NFMIN_GIVE_UP_MAX_DB} dB"),
    ]

    # input cell at its bias in the cascode, every corner
    rows_bias = []
    ratios = {}
    fixed_vgs = at_density(tt, "vgs", density)
    for corner, sweep in sweeps.items():
        vgs1, vds1 = at_density(sweep, "vgs", density), at_density(sweep, "drain", density)
        cell, data = two_port(sim, f"input_cell_{corner}",
                              cell_lines("x2", "x1", "0", [(CELL_UM, CELL_FINGERS)]),
                              vgs1, vds1, corner=corner)
        touchstones.append(write_touchstone(cell, sim.work))
        cgg, cgd = gate_capacitances(cell)
        ratios[corner] = cgd / cgg
        nfmin_bias = noise(cell, data)[0]
        rows_bias.append((f"Cgd/Cgg, {corner}", f"{cgd / cgg:.3f} (Cgd {cgd * 1e15:.2f} fF, "
                          f"Cgg {cgg * 1e15:.2f} fF)",
                          f"one cell, VGS1 {vgs1:.3f} V, VDS1 {vds1:.3f} V, 2.44 GHz"))
        rows_bias.append((f"NFmin, {corner}", f"{nfmin_bias:.3f} dB", "same bias, 2.44 GHz"))
        rows_bias.append((f"Density at a fixed VGS1 of {fixed_vgs:.3f} V, {corner}",
                          f"{float(np.interp(fixed_vgs, sweep['vgs'], sweep['density'])):.4f} mA/um",
                          "in the cascode, tt's VGS1 held without a replica"))

    # the input row alone as a common-source stage against the stage as a cascode
    rows_cascode = []
    isolations = {}
    for corner in CASCODE_CORNERS:
        sweep = sweeps[corner]
        vdd = sweep["vdd"]
        vgs1 = at_density(sweep, "vgs", density)
        row = [(CELL_UM, CELL_FINGERS)] * cells
        common_source, _ = two_port(sim, f"stage_common_source_{corner}", cell_lines("x2", "x1", "0", row),
                                    vgs1, vdd, noise=False, corner=corner)
        cascode, _ = two_port(sim, f"stage_cascode_{corner}",
                              cell_lines("mid", "x1", "0", row)
                              + cell_lines("x2", "casc", "mid", row * CASCODE_CELLS, "XC"),
                              vgs1, vdd, noise=False, corner=corner, sources=[f"Vcasc casc 0 {vdd}"])
        for stage in (common_source, cascode):
            touchstones.append(write_touchstone(stage, sim.work))
        s21_cs, s12_cs = isolation(common_source)
        s21_casc, s12_casc = isolation(cascode)
        isolations[corner] = (s12_cs, s12_casc)
        condition = f"{corner}, {cells} cells, VGS1 {vgs1:.3f} V, drain at {vdd:g} V, 2.44 GHz"
        rows_cascode += [
            (f"S21, S12 common source, {corner}", f"{s21_cs:.1f} dB, {s12_cs:.1f} dB", condition),
            (f"S21, S12 cascode, {corner}", f"{s21_casc:.1f} dB, {s12_casc:.1f} dB",
             f"{condition}, cascode gate at {vdd:g} V"),
        ]

    write_table(args.out, [("Reference device", rows_reference), ("Gate resistance", rows_fit),
                           ("Input cells", rows_choice), ("Cascode width at the cold slow corner", rows_diagnosis), ("Input cell at its bias", rows_bias),
                           ("Reverse isolation", rows_cascode)])

    elapsed = time.monotonic() - started
    print(f"fT {ft / 1e9:.1f} GHz, fmax {fmax / 1e9:.1f} GHz, NFmin {nfmin_ref:.3f} dB, "
          f"Rg = {a:.2f} + {b:.2f}/n ohm")
    print(f"density {density:.4f} mA/um (headroom limit {j_headroom:.4f}), gm/ID {gm_over_id:.2f}, "
          f"{cells} cells, {cells * CELL_UM:g} um, NFmin given up {given_up:.3f} dB")
    print("Cgd/Cgg of the input cell at its bias: "
          + ", ".join(f"{corner} {ratio:.3f}" for corner, ratio in ratios.items()))
    print("S12 at 2.44 GHz, common source against cascode: "
          + ", ".join(f"{corner} {cs:.1f} and {casc:.1f} dB" for corner, (cs, casc) in isolations.items()))
    print(f"{len(touchstones)} Touchstone files in {sim.work}")
    print(f"{len(sim.names)} ngspice runs in {elapsed:.1f} s; table written to {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"size_lna: {error}", file=sys.stderr)
        sys.exit(1)
