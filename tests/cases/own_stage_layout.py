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


def magic_netlist(fingers, heading="* own_stage, extracted by Magic"):
    lines = [heading, ".subckt own_stage d g s vss"]
    for index in range(fingers):
        drain, source = ("d", "s") if index % 2 else ("s", "d")
        lines.append(f"X{index} {drain} g {source} vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u "
                     "w=2u l=0.13u pre_layout=0 rfmode=1")
    for index in range(5):
        lines.append(f"X{fingers + index} vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p "
                     "ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1")
    lines += ["Cw0 d g 7.9e-16", "Cw1 g s 2.1e-14", "Cw2 d vss 1.2e-14", ".ends own_stage", ""]
    return "\n".join(lines)
