import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402


def write(tmp_path, *shapes):
    cell = gdstk.Cell("probe")
    for layer, corner, size in shapes:
        cell.add(gdstk.rectangle(corner, (corner[0] + size[0], corner[1] + size[1]),
                                 layer=layer[0], datatype=layer[1]))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "probe.gds"
    library.write_gds(str(path))
    return path


def pair(layer, width, length, gap):
    return [(layer, (0, 0), (width, length)), (layer, (width + gap, 0), (width, length))]


def tie_and_nplus(distance):
    # a ptap at the origin and a 1 um N+ square whose far side is distance from it
    return [((1, 0), (0, 0), (1, 1)), ((14, 0), (-0.1, -0.1), (1.2, 1.2)),
            ((6, 0), (0.42, 0.42), (0.16, 0.16)), ((8, 0), (0.3, 0.3), (0.4, 0.4)),
            ((1, 0), (distance, 0), (1, 1))]


@pytest.mark.parametrize("shapes, passes, rule", [
    (tie_and_nplus(25.0), False, "LU.b"),
    (tie_and_nplus(15.0), True, "LU.b"),
    (pair((8, 0), 0.5, 2.0, 0.2), False, "M1.e"),
    (pair((8, 0), 0.5, 2.0, 0.25), True, "M1.e"),
    (pair((10, 0), 0.5, 2.0, 0.23), False, "M2.e"),
    (pair((10, 0), 0.5, 2.0, 0.25), True, "M2.e"),
    (pair((30, 0), 11.0, 11.0, 0.5), False, "M3.f"),
    (pair((30, 0), 11.0, 11.0, 0.7), True, "M3.f"),
    (pair((134, 0), 8.0, 60.0, 4.0), False, "TM2.bR"),
    (pair((134, 0), 8.0, 60.0, 5.5), True, "TM2.bR"),
])
def test_rule(tmp_path, capsys, shapes, passes, rule):
    path = write(tmp_path, *shapes)
    assert (rules.main([str(path)]) == 0) == passes
    lines = [line for line in capsys.readouterr().out.splitlines() if line.strip().startswith(rule)]
    assert len(lines) == 1 and lines[0].endswith("ok" if passes else "BROKEN")
    assert "no wide line" not in lines[0] and "no N+" not in lines[0]


def test_farthest_point(tmp_path, capsys):
    rules.main([str(write(tmp_path, *tie_and_nplus(15.0)))])
    assert "farthest point 15.00 um" in capsys.readouterr().out


def test_missing_file(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) != 0


def test_empty_cell(tmp_path):
    assert rules.main([str(write(tmp_path))]) != 0


# DC paths

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = "tt,ss_hot,ss_cold,ff_cold"
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "salblock": (28, 0), "polyres": (128, 0)}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def transistor():
    # one finger across a 2 um active area, each strip with four contacts under a Metal1 pad
    cell = gdstk.Cell("finger")
    box(cell, "activ", 0, 0, 2.0, 1.2)
    box(cell, "poly", 0.935, -0.3, 1.065, 1.5)
    for left in (-0.3, 1.12):
        box(cell, "metal1", left, 0, left + 1.18, 1.2)
    for x in (0.25, 0.6, 1.25, 1.6):
        for y in (0.3, 0.7):
            box(cell, "cont", x, y, x + 0.16, y + 0.16)
    return cell


def column(top, device, x, y, source_bus, drain_bus, strap, landing_cuts):
    """A transistor cell with its source strap down to one bus and its drain strap up to
    another, each through a Metal2 pad with three Via1 and a landing with Via2."""
    top.add(gdstk.Reference(device, (x, y)))
    for left, bus, width, cuts in ((x - 0.3, source_bus, strap, landing_cuts),
                                   (x + 1.12, drain_bus, 0.6, 3)):
        box(top, "metal2", left, y, left + 1.18, y + 1.2)
        for index in range(3):
            box(top, "via1", left + 0.1 + 0.4 * index, y + 0.5, left + 0.29 + 0.4 * index, y + 0.69)
        low, high = sorted((y + 0.6, bus + 0.8))
        box(top, "metal2", left, low, left + width, high)
        box(top, "metal2", left, bus, left + 1.18, bus + 1.6)
        for index in range(cuts):
            box(top, "via2", left + 0.1 + 0.35 * index, bus + 0.7, left + 0.29 + 0.35 * index, bus + 0.89)


def draw_paths(tmp_path, narrow=None, few_cuts=None, stacked=False, columns=2):
    """Input cells between buses s and d, or with stacked a second row that puts an
    unlabelled bus between them. narrow and few_cuts name the column whose source strap is
    0.2 um wide or whose source landing has two Via2."""
    top = gdstk.Cell("paths")
    device = transistor()
    buses = {"s": -4.0, "d": 9.0 if stacked else 3.0}
    for index in range(columns):
        x = 5.0 * index
        strap = 0.2 if index == narrow else 0.6
        cuts = 2 if index == few_cuts else 3
        column(top, device, x, 0.0, buses["s"], 3.0, strap, cuts)
        if stacked:
            column(top, device, x, 6.0, 3.0, buses["d"], 0.6, 3)
    right = 5.0 * columns

    # a substrate tie, for LU.b
    box(top, "activ", -3.0, 0, -2.0, 1.0)
    box(top, "psd", -3.1, -0.1, -1.9, 1.1)
    box(top, "cont", -2.58, 0.42, -2.42, 0.58)
    box(top, "metal1", -2.7, 0.3, -2.3, 0.7)
    for y in sorted(set(buses.values()) | {3.0}):
        box(top, "metal3", -1.0, y, right, y + 1.6)
    for name, y in buses.items():
        top.add(gdstk.Label(name, (right / 2, y + 0.8), layer=30, texttype=25))
    library = gdstk.Library()
    library.add(top, device)
    path = tmp_path / "paths.gds"
    library.write_gds(str(path))
    return path


def draw_resistor(tmp_path, width, length):
    """An rppd from d at the bottom to vdd at the top, one contact in each head."""
    top = gdstk.Cell("resistor")
    box(top, "polyres", 0, 0, width, length)
    for layer in ("psd", "salblock"):
        box(top, layer, -0.2, -0.6, width + 0.2, length + 0.6)
    for name, y in (("d", -0.43), ("vdd", length)):
        box(top, "poly", 0, y, width, y + 0.43)
        box(top, "cont", 0.07, y + 0.13, width - 0.07, y + 0.29)
        box(top, "metal1", 0, y + 0.05, width, y + 0.38)
        top.add(gdstk.Label(name, (width / 2, y + 0.2), layer=8, texttype=25))
    library = gdstk.Library()
    library.add(top)
    path = tmp_path / "resistor.gds"
    library.write_gds(str(path))
    return path


def run_paths(path, currents=None, nets=("paths:s,d=main",), unlabelled=(), corners=CORNERS):
    argv = [str(path), "--currents", str(currents or CASES / "rules_idle.txt"), "--corners", corners]
    for text in nets:
        argv += ["--nets", text]
    for text in unlabelled:
        argv += ["--unlabelled", text]
    return rules.main(argv)


def path_lines(capsys):
    return {line.split()[0] + " " + line.split()[1]: line for line in capsys.readouterr().out.splitlines()
            if line.startswith("  ") and len(line.split()) > 2}


def test_clean_paths(tmp_path, capsys):
    assert run_paths(draw_paths(tmp_path)) == 0
    lines = path_lines(capsys)
    # 2.0 mA at ff_cold, one half in each cell, all of it in the bus
    assert "0.60 um wide" in lines["s Metal2"] and "1.000 mA for 1 of 2 devices" in lines["s Metal2"]
    assert "3 cuts" in lines["s Via2"] and "at most 1.200 mA, 83 % of it: ok" in lines["s Via2"]
    assert "4 cuts" in lines["s Cont"] and "1.000 mA" in lines["s Cont"]
    assert "1.60 um wide" in lines["s Metal3"] and "2.000 mA for 2 of 2 devices" in lines["s Metal3"]
    assert "1.000 mA" in lines["d Metal2"] and lines["d Metal3"].endswith("ok")


@pytest.mark.parametrize("narrow", [0, 1])
def test_narrow_strap(tmp_path, capsys, narrow):
    assert run_paths(draw_paths(tmp_path, narrow=narrow)) != 0
    line = path_lines(capsys)["s Metal2"]
    assert "0.20 um wide" in line and "1.000 mA" in line and "at most 0.600 mA" in line
    assert f"at ({5.0 * narrow - 0.2:.2f}," in line and line.endswith("BROKEN")


@pytest.mark.parametrize("few_cuts", [0, 1])
def test_few_cuts(tmp_path, capsys, few_cuts):
    assert run_paths(draw_paths(tmp_path, few_cuts=few_cuts)) != 0
    lines = path_lines(capsys)
    assert "2 cuts" in lines["s Via2"] and "at most 0.800 mA, 125 % of it: BROKEN" in lines["s Via2"]
    assert lines["d Via2"].endswith("ok") and lines["s Metal2"].endswith("ok")


def test_reference_current(tmp_path, capsys):
    # supply less main, largest at ss_cold: 2.15 - 1.8
    assert run_paths(draw_paths(tmp_path), nets=["paths:s=reference"]) == 0
    output = capsys.readouterr().out
    assert "reference 0.350 mA (ss_cold)" in output and "main 2.000 mA (ff_cold)" in output
    assert "s: reference current 0.350 mA" in output


@pytest.mark.parametrize("width, length, current, passes", [
    (1.0, 30.0, 0.197, True),   # 1.32 V over 231.66 ohm x 30 / 1.036
    (0.5, 2.0, 1.527, False),   # 1.32 V over 231.66 ohm x 2 / 0.536, against 0.6 mA
])
def test_rppd(tmp_path, capsys, width, length, current, passes):
    path = draw_resistor(tmp_path, width, length)
    assert (run_paths(path, nets=["resistor:d=main"]) == 0) == passes
    line = path_lines(capsys)["d Rppd"]
    assert f"{width:.2f} um wide" in line and f"{current:.3f} mA" in line
    assert f"at most {1.2 * width:.3f} mA" in line and line.endswith("ok" if passes else "BROKEN")


def test_rppd_shorter_than_wide(tmp_path, capsys):
    # The width is taken across the current, from head to head. The heads' one contact
    # and narrow Metal1 fail at the main current, the body passes.
    path = draw_resistor(tmp_path, 7.0, 0.5)
    assert run_paths(path, nets=["resistor:d=main"]) != 0
    line = path_lines(capsys)["d Rppd"]
    assert "7.00 um wide" in line and "2.000 mA" in line and "at most 8.400 mA" in line
    assert line.endswith("ok")


def test_unlabelled_between(tmp_path, capsys):
    path = draw_paths(tmp_path, stacked=True)
    assert run_paths(path, nets=["paths:s,mid,d=main"], unlabelled=["mid=s,d"]) == 0
    lines = path_lines(capsys)
    assert "2.000 mA" in lines["mid Metal3"] and "1.000 mA for 1 of 4 devices" in lines["mid Via2"]


@pytest.mark.parametrize("nets, unlabelled", [
    (["paths:s,x=main"], []),
    (["paths:s,mid=main"], ["mid=s,d"]),
    (["absent:s=main"], []),
])
def test_net_not_found(tmp_path, capsys, nets, unlabelled):
    assert run_paths(draw_paths(tmp_path), nets=nets, unlabelled=unlabelled) != 0
    assert capsys.readouterr().out.rstrip().endswith("fail")


def test_largest_current_either_order(tmp_path, capsys):
    lines = (CASES / "rules_idle.txt").read_text().splitlines()
    reversed_path = tmp_path / "reversed.txt"
    reversed_path.write_text("\n".join(reversed(lines)) + "\n")
    for currents in (CASES / "rules_idle.txt", reversed_path):
        assert run_paths(draw_paths(tmp_path), currents=currents) == 0
        assert "main 2.000 mA (ff_cold)" in capsys.readouterr().out


def garble(lines):
    return [lines[0].replace("main_ma=1.95", "main_ma=1,95")] + lines[1:]


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: lines + lines[:1],
    garble,
    lambda lines: ["Traceback (most recent call last):"] + lines,
    lambda lines: [line.replace("idd_ma=", "idd=") for line in lines],
    lambda lines: [line.replace("main_ma=", "main_ma=-") for line in lines],
])
def test_bad_currents(tmp_path, capsys, change):
    lines = (CASES / "rules_idle.txt").read_text().splitlines()
    currents = tmp_path / "idle.txt"
    currents.write_text("\n".join(change(lines)) + "\n")
    assert run_paths(draw_paths(tmp_path), currents=currents) != 0
    assert "DC paths:" in capsys.readouterr().out


def test_missing_currents(tmp_path):
    assert run_paths(draw_paths(tmp_path), currents=tmp_path / "absent.txt") != 0


def test_missing_corner_asked(tmp_path):
    assert run_paths(draw_paths(tmp_path), corners=CORNERS + ",fs_hot") != 0


def draw_two_fingers(tmp_path, dummy=False):
    """A cell of two fingers, S D S, with the outer strips on s and the inner one on d,
    or with dummy every strip on s."""
    device = gdstk.Cell("two_fingers")
    box(device, "activ", 0, 0, 3.0, 1.2)
    for left in (0.935, 1.935):
        box(device, "poly", left, -0.3, left + 0.13, 1.5)
    for x0 in (0.2, 1.2, 2.3):
        for dx in (0.0, 0.34):
            for y in (0.2, 0.52, 0.84):
                box(device, "cont", x0 + dx, y, x0 + dx + 0.16, y + 0.16)
    top = gdstk.Cell("fingers")
    top.add(gdstk.Reference(device))
    box(top, "activ", -2.0, 0, -1.0, 1.0)
    box(top, "psd", -2.1, -0.1, -0.9, 1.1)
    box(top, "cont", -1.58, 0.42, -1.42, 0.58)
    box(top, "metal1", -1.7, 0.3, -1.3, 0.7)
    for x0, x1 in ((0.1, 0.8), (2.2, 2.9)):
        box(top, "metal1", x0, -2.0, x1, 1.2)
    box(top, "metal1", 0.1, -2.0, 2.9, -1.0)
    if dummy:
        box(top, "metal1", 1.1, -2.0, 1.8, 1.2)
    else:
        box(top, "metal1", 1.1, 0.0, 1.8, 3.2)
        box(top, "metal1", 0.1, 2.2, 2.9, 3.2)
        top.add(gdstk.Label("d", (1.5, 2.7), layer=8, texttype=25))
    top.add(gdstk.Label("s", (1.5, -1.5), layer=8, texttype=25))
    library = gdstk.Library()
    library.add(top, device)
    path = tmp_path / "fingers.gds"
    library.write_gds(str(path))
    return path


def test_strip_carries_its_fingers(tmp_path, capsys):
    # 2.0 mA in the cell: each outer source strip borders one finger, the drain strip both
    assert run_paths(draw_two_fingers(tmp_path), nets=["fingers:s,d=main"]) != 0
    lines = path_lines(capsys)
    assert "6 cuts" in lines["s Cont"] and "1.000 mA for 1 of 1 devices" in lines["s Cont"]
    assert lines["s Cont"].endswith("ok")
    assert "6 cuts" in lines["d Cont"] and "2.000 mA for 1 of 1 devices" in lines["d Cont"]
    assert "at most 1.800 mA, 111 % of it: BROKEN" in lines["d Cont"]


def test_dummy_carries_nothing(tmp_path, capsys):
    assert run_paths(draw_two_fingers(tmp_path, dummy=True), nets=["fingers:s=main"]) == 0
    output = capsys.readouterr().out
    assert "s: main current 2.000 mA, 1 transistor cell, 1 pin, at most 0.000 mA through them" in output
    assert "  s Cont" not in output
