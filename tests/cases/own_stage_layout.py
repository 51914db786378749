"""Poly and active of a test stage, and Magic's finger-by-finger netlist of it.

Each cell is one active strip under a comb of 2 um poly fingers joined by a
poly bar, so cells meet only in metal. Only the layers that the cell count
reads are drawn.
"""
import gdstk

PITCH = 0.51
FINGER = 2.0
LENGTH = 0.13


def cell_comb(x0, fingers):
    shapes = [gdstk.rectangle((x0, 0), (x0 + PITCH * fingers + 0.3, FINGER), layer=1)]
    for index in range(fingers):
        x = x0 + 0.34 + PITCH * index
        shapes.append(gdstk.rectangle((x, -0.18), (x + LENGTH, FINGER + 0.18), layer=5))
    shapes.append(gdstk.rectangle((x0 + 0.34, FINGER + 0.18),
                                  (x0 + 0.34 + PITCH * (fingers - 1) + LENGTH, FINGER + 0.5), layer=5))
    return shapes


def write_layout(path, cells, fingers, cell="own_stage", dummy=True):
    top = gdstk.Cell(cell)
    x = 0.0
    for _ in range(cells + (1 if dummy else 0)):
        top.add(*cell_comb(x, fingers if _ < cells else 5))
        x += PITCH * fingers + 2.0
    library = gdstk.Library()
    library.add(top)
    library.write_gds(str(path))


def finger_lines(groups):
    """Magic's lines for groups of (drain, gate, source, fingers), then a five-finger dummy.

    Neighbouring fingers share a strip, so drain and source swap from one to the next.
    """
    lines, index = [], 0
    for drain, gate, source, fingers in groups + [("vss", "vss", "vss", 5)]:
        for finger in range(fingers):
            left, right = (drain, source) if finger % 2 else (source, drain)
            lines.append(f"X{index} {left} {gate} {right} vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p "
                         "ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1")
            index += 1
    return lines


def magic_netlist(fingers, heading="* own_stage, extracted by Magic"):
    lines = [heading, ".subckt own_stage d g s vss", *finger_lines([("d", "g", "s", fingers)])]
    lines += ["Cw0 d g 7.9e-16", "Cw1 g s 2.1e-14", "Cw2 d vss 1.2e-14", ".ends own_stage", ""]
    return "\n".join(lines)


# the stage's cascode and dump cells on three gate nets, as in tests/cases/own_groups.sp
GROUPS_PORTS = "d dump casc casc_hg casc_lg mid vss"


def magic_groups(cells, heading="* own_groups, extracted by Magic"):
    """Magic's netlist of own_groups with cells[gate] five-finger cells on each gate net."""
    groups = [("dump" if gate == "casc_lg" else "d", gate, "mid", 5 * count) for gate, count in cells.items()]
    lines = [heading, f".subckt own_groups {GROUPS_PORTS}", *finger_lines(groups)]
    lines += ["Cw0 d mid 3.1e-14", "Cw1 dump vss 2.4e-14", ".ends own_groups", ""]
    return "\n".join(lines)
