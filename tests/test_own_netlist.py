"""Own extracted netlist: cells counted from the layout, one transistor per cell."""
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path[:0] = [str(CASES), str(CASES.parent.parent / "layout")]

import own_stage_layout  # noqa: E402
from own_netlist import NetlistError, own_netlist, spice_number  # noqa: E402

SCHEMATIC = CASES / "own_stage.sp"
GROUPS = CASES / "own_groups.sp"
FULL = {"casc": 4, "casc_hg": 26, "casc_lg": 26}


def build(tmp_path, cells, fingers, heading="* own_stage, extracted by Magic"):
    gds = tmp_path / "own_stage.gds"
    magic = tmp_path / "own_stage.spice"
    own_stage_layout.write_layout(gds, cells, fingers)
    magic.write_text(own_stage_layout.magic_netlist(cells * fingers, heading))
    return magic, gds


def build_groups(tmp_path, drawn, extracted):
    gds = tmp_path / "own_groups.gds"
    magic = tmp_path / "own_groups.spice"
    own_stage_layout.write_layout(gds, drawn, 5, cell="own_groups")
    magic.write_text(own_stage_layout.magic_groups(extracted))
    return magic, gds


def transistor_lines(text):
    return [line for line in text.splitlines() if "sg13_lv_nmos" in line]


def test_fifteen_cells_of_five_pass(tmp_path):
    text = own_netlist("own_stage", *build(tmp_path, 15, 5), SCHEMATIC)
    lines = transistor_lines(text)
    assert len(lines) == 16
    assert sum(" ng=5 " in line and " w=10u " in line for line in lines) == 16
    assert all(line.split()[1:5] == ["d", "g", "s", "vss"] for line in lines[:15])


def test_every_transistor_is_post_layout(tmp_path):
    text = own_netlist("own_stage", *build(tmp_path, 15, 5), SCHEMATIC)
    lines = transistor_lines(text)
    assert lines and all(line.endswith("rfmode=1 pre_layout=0") for line in lines)


def test_capacitors_kept(tmp_path):
    text = own_netlist("own_stage", *build(tmp_path, 15, 5), SCHEMATIC)
    assert [line.split()[0] for line in text.splitlines() if line.startswith("Cw")] == ["Cw0", "Cw1", "Cw2"]


def test_diffusion_shared_over_cells(tmp_path):
    text = own_netlist("own_stage", *build(tmp_path, 15, 5), SCHEMATIC)
    values = dict(token.split("=") for token in transistor_lines(text)[0].split()[6:])
    # 75 fingers of 0.38 pF on each side, split over 15 cells
    assert spice_number(values["ad"]) == pytest.approx(1.9e-12)
    assert spice_number(values["as"]) == pytest.approx(1.9e-12)


def test_five_cells_of_fifteen_fail(tmp_path):
    with pytest.raises(NetlistError, match="drawn cells"):
        own_netlist("own_stage", *build(tmp_path, 5, 15), SCHEMATIC)


def test_one_cell_of_seventy_five_fails(tmp_path):
    with pytest.raises(NetlistError, match="drawn cells"):
        own_netlist("own_stage", *build(tmp_path, 1, 75), SCHEMATIC)


def test_own_extraction_as_input_fails(tmp_path):
    heading = "* own_stage, own extracted netlist (layout/own_netlist.py from build/magic/own_stage.spice)"
    with pytest.raises(NetlistError, match="not headed as Magic"):
        own_netlist("own_stage", *build(tmp_path, 15, 5, heading), SCHEMATIC)


def test_missing_fingers_fail(tmp_path):
    magic, gds = build(tmp_path, 15, 5)
    magic.write_text(own_stage_layout.magic_netlist(70))
    with pytest.raises(NetlistError, match="70 drawn fingers"):
        own_netlist("own_stage", magic, gds, SCHEMATIC)


def test_missing_layout_fails(tmp_path):
    magic, gds = build(tmp_path, 15, 5)
    gds.unlink()
    with pytest.raises(OSError):
        own_netlist("own_stage", magic, gds, SCHEMATIC)


def test_three_gate_groups_counted_apart(tmp_path):
    text = own_netlist("own_groups", *build_groups(tmp_path, 56, FULL), GROUPS)
    lines = transistor_lines(text)
    nets = [" ".join(line.split()[1:4]) for line in lines]
    assert nets.count("d casc mid") == 4
    assert nets.count("d casc_hg mid") == 26
    assert nets.count("dump casc_lg mid") == 26
    assert nets.count("vss vss vss") == 1
    # each group's diffusion goes to its own cells only: 5 fingers of 0.38 pF a side per cell
    for line in lines[:56]:
        values = dict(token.split("=") for token in line.split()[6:])
        assert spice_number(values["ad"]) == pytest.approx(1.9e-12)
        assert spice_number(values["as"]) == pytest.approx(1.9e-12)


def test_missing_cell_of_one_group_fails(tmp_path):
    with pytest.raises(NetlistError, match="drawn cells"):
        own_netlist("own_groups", *build_groups(tmp_path, 55, dict(FULL, casc_lg=25)), GROUPS)


def test_missing_fingers_of_one_group_fail(tmp_path):
    with pytest.raises(NetlistError, match="125 drawn fingers on the nets of xm3_01"):
        own_netlist("own_groups", *build_groups(tmp_path, 56, dict(FULL, casc_lg=25)), GROUPS)


def test_cell_on_the_wrong_gate_net_fails(tmp_path):
    with pytest.raises(NetlistError, match="135 drawn fingers on the nets of xm2b_01"):
        own_netlist("own_groups", *build_groups(tmp_path, 56, dict(FULL, casc_hg=27, casc_lg=25)), GROUPS)
