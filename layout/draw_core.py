"""Draw the Coaly core cells into build/gds."""
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1,  # noqa: E402
                 TOPVIA1, VIA1, VIA2, VIA3, VIA4)

GDS_DIR = kit.ROOT / "build" / "gds"

# one RF cell: 5 fingers of 2 um, with its own gate ring and ptap guard ring
CELL_PARAMS = dict(w="10u", l="0.13u", ng=5, rfmode=1)

# The guard rings of neighbouring cells overlap exactly, so the rows are one
# tie mesh. The PCell frame is 4.28 um, the ring 0.32 um from 0.03 um.
PITCH = 3.90
CELL_HEIGHT = 5.40

# cell-relative geometry of the PCell (um)
STRIP = 0.20                         # Metal2 over each source and drain strip
S_STRIPS = (1.30, 2.34, 3.38)        # lower edges
D_STRIPS = (1.82, 2.86, 3.90)
STRIP_X = (1.19, 3.09)
GATE_BOTTOM = (0.71, 1.01)           # Metal1 gate ring, lower and upper side
GATE_TOP = (4.39, 4.69)
RING_BOTTOM = (0.03, 0.35)           # Metal1 guard ring
RING_TOP = (5.05, 5.37)
RING_SIDE = (0.03, 0.35)

# own wiring columns in each cell (um); 0.38 um between neighbouring bars
S_BAR = (0.38, 0.98)
GATE_STUB = (1.30, 3.00)
D_BAR = (3.32, 3.90)

# rows and buses (um, absolute y)
# Two cascode rows share their gate buses between them: the lower row's gates come
# up to them and the upper row's come down. Each column's source and drain bars run
# through both rows. The dump rows above the d bus repeat that pattern with casc_lg.
CASCODE_Y = (9.20, 16.60)
G_BUS = (-2.80, -0.80)
S_BUS = (-6.80, -3.40)
MID_BUS = (6.00, 9.20)
RMID_BAND = (6.00, 7.00)
REP_BAND = (7.60, 8.60)
CASC_HG_BUS = (14.70, 15.45)
CASC_BUS = (15.75, 16.50)
REP_UP = (22.40, 23.40)
D_BUS = (24.00, 27.40)
DUMP_Y = (28.00, 35.40)
MID_TOP = (28.20, 31.60)             # the dump cells' mid strap, 3.4 um for their whole current
CASC_LG_BUS = (33.80, 34.80)
DUMP_BUS = (41.20, 44.60)            # 3.4 um, up to the whole stage current in low gain
VDD_BUS = (50.70, 54.10)             # the same current, from Rdump to the supply stack
VSS_STRAP = (1.10, 2.10)
TOP = VDD_BUS[1]                     # the replica's vdd gate wire ends in the vdd bus

# Rdump sits above the dump bus over the empty columns 7 and 8, between the last dump
# column's drain bar and the replica's vdd gate wire, with its dump head below and its
# vdd head above. Each head's Metal1 and Metal2 pads are 6 um deep, because a pad is
# rated by its narrow side and carries all of the current.
RDUMP_PARAMS = dict(w="8u", l="0.95u", b=0)
RDUMP_ORIGIN = (27.75, 47.40)
RDUMP_PAD = 6.0

# Cdump over the dump rows and Rdump, vdd on top, its Metal5 plate on vss
CDUMP_PARAMS = dict(w="64u", l="30u")
CDUMP_ORIGIN = (0.70, 28.40)         # MIM corner; Metal5 reaches 0.6 um beyond
EDGE = CDUMP_ORIGIN[1] + 30.6        # top edge of the cell, where rep leaves
VDD_STACK = (66.40, 69.80)           # Metal3 to TopMetal1, 1.1 um clear of the plate
VSS_STACK = (35.60, 40.40)           # plate down to the guard ring, beside the dump rows

# mid bridge over rmid, wide enough for the whole stage current on Metal4
BRIDGE = (3.80, 7.20)
BRIDGE_LANDING = 3.2

# row positions: dummies at the ends, replica pair in the middle
INPUT_ROW = ["dummy"] + ["input"] * 8 + ["replica"] + ["input"] * 7 + ["dummy"]
REPLICA = INPUT_ROW.index("replica")
CASCODE_COLUMNS = range(1, len(INPUT_ROW) - 1)

# cascode groups: the three always-on columns beside the replica, near the array's centroid
ALWAYS_ON = (REPLICA - 2, REPLICA - 1, REPLICA + 1)
DUMP_COLUMNS = [index for index in CASCODE_COLUMNS if index not in ALWAYS_ON and index != REPLICA]

CUT = 0.19
CUT_SPACE = 0.29                     # V*.b1 spacing, so every array size is legal
CUT_MARGIN = 0.05                    # endcap enclosure on every side


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1):
    """Fill a box with vias, centred, leaving the endcap enclosure all round."""
    def places(low, high):
        span = high - low - 2 * CUT_MARGIN - 0.01  # room for the grid snap
        count = max(1, int((span + CUT_SPACE) // (CUT + CUT_SPACE) + 1e-9))
        used = count * CUT + (count - 1) * CUT_SPACE
        start = round((low + high - used) / 2 / 0.005) * 0.005
        return [start + index * (CUT + CUT_SPACE) for index in range(count)]

    for x in places(x0, x1):
        for y in places(y0, y1):
            rect(cell, layer, x, y, x + CUT, y + CUT)


def topvias(cell, x0, y0, x1, y1):
    """TopVia1 0.42 um at 0.84 um pitch, centred in a box and 0.42 um inside it (TV1.d)."""
    columns, rows = (int((high - low - 1.26) // 0.84) + 1 for low, high in ((x0, x1), (y0, y1)))
    left = round((x0 + x1 - 0.84 * (columns - 1) - 0.42) / 2 / 0.005) * 0.005
    bottom = round((y0 + y1 - 0.84 * (rows - 1) - 0.42) / 2 / 0.005) * 0.005
    for i in range(columns):
        for j in range(rows):
            x, y = left + 0.84 * i, bottom + 0.84 * j
            rect(cell, TOPVIA1, x, y, x + 0.42, y + 0.42)


def bare(cell):
    """A kit device without its pin shapes and texts (63/0), so that only the
    top cell's labels name nets in the extraction."""
    cell.remove(*cell.labels)
    cell.remove(*[shape for shape in cell.polygons if shape.datatype != 0])
    return cell


def square_contacts(cell):
    """Replace each contact bar of a kit resistor by a row of 0.16 um contacts.

    The current limit of Section 2.15 is given per contact, so 20 squares on a
    7 um head are rated for 6 mA, and a bar only as one.
    """
    bars = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == CONT]
    cell.remove(*bars)
    for bar in bars:
        (x0, y0), (x1, y1) = bar.bounding_box()
        count = int((x1 - x0 + 0.18) // 0.34)
        start = round((x0 + x1 - 0.34 * count + 0.18) / 2 / 0.005) * 0.005
        for index in range(count):
            x = start + 0.34 * index
            rect(cell, CONT, x, y0, x + 0.16, y1)
    return cell


def draw_stage():
    top = gdstk.Cell("lna_stage")
    device = bare(kit.device("rfnmos", "lna_rfnmos_cell", **CELL_PARAMS))

    def place(column, y0):
        x0 = column * PITCH
        top.add(gdstk.Reference(device, (x0, y0)))
        return x0

    def strips(x0, y0):
        # source strips out to the left bar, drain strips to the right one
        for y in S_STRIPS:
            rect(top, METAL2, x0 + S_BAR[0], y0 + y, x0 + STRIP_X[0] + 0.1, y0 + y + STRIP)
        for y in D_STRIPS:
            rect(top, METAL2, x0 + STRIP_X[1] - 0.1, y0 + y, x0 + D_BAR[1], y0 + y + STRIP)

    def wire(x0, track, y0, y1):
        rect(top, METAL2, x0 + track[0], y0, x0 + track[1], y1)

    def gate_pad(x0, y0, side):
        rect(top, METAL2, x0 + GATE_STUB[0], y0 + side[0], x0 + GATE_STUB[1], y0 + side[1])
        cuts(top, VIA1, x0 + GATE_STUB[0], y0 + side[0], x0 + GATE_STUB[1], y0 + side[1])

    def landing(x0, bar, band, via=VIA2):
        cuts(top, via, x0 + bar[0], band[0], x0 + bar[1], band[1])

    # input row
    for index, role in enumerate(INPUT_ROW):
        x0 = place(index, 0.0)
        strips(x0, 0.0)
        if role == "input":
            gate_pad(x0, 0.0, GATE_BOTTOM)
            wire(x0, GATE_STUB, G_BUS[0], GATE_BOTTOM[1])
            landing(x0, GATE_STUB, G_BUS)
            wire(x0, S_BAR, S_BUS[0], S_STRIPS[-1] + STRIP)
            landing(x0, S_BAR, S_BUS)
            wire(x0, D_BAR, D_STRIPS[0], MID_BUS[1])
            landing(x0, D_BAR, MID_BUS)
        elif role == "replica":
            # gate up to rep, source on the guard ring, drain to rmid
            gate_pad(x0, 0.0, GATE_TOP)
            wire(x0, GATE_STUB, GATE_TOP[0], REP_BAND[1])
            landing(x0, GATE_STUB, REP_BAND)
            wire(x0, S_BAR, RING_BOTTOM[0], S_STRIPS[-1] + STRIP)
            landing(x0, S_BAR, RING_BOTTOM, VIA1)
            wire(x0, D_BAR, D_STRIPS[0], RMID_BAND[1])
            landing(x0, D_BAR, RMID_BAND)
        else:
            # every terminal on the guard ring
            gate_pad(x0, 0.0, GATE_BOTTOM)
            wire(x0, GATE_STUB, RING_BOTTOM[0], GATE_BOTTOM[1])
            landing(x0, GATE_STUB, RING_BOTTOM, VIA1)
            wire(x0, S_BAR, RING_BOTTOM[0], S_STRIPS[-1] + STRIP)
            landing(x0, S_BAR, RING_BOTTOM, VIA1)
            wire(x0, D_BAR, D_STRIPS[0], RING_TOP[1])
            landing(x0, D_BAR, RING_TOP, VIA1)

    # cascode rows
    lower, upper = CASCODE_Y
    for index in CASCODE_COLUMNS:
        for y0 in CASCODE_Y:
            place(index, y0)
            strips(index * PITCH, y0)
        x0 = index * PITCH
        if index != REPLICA:
            gate_pad(x0, lower, GATE_TOP)
            gate_pad(x0, upper, GATE_BOTTOM)
            wire(x0, GATE_STUB, lower + GATE_TOP[0], upper + GATE_BOTTOM[1])
            landing(x0, GATE_STUB, CASC_BUS if index in ALWAYS_ON else CASC_HG_BUS)
            wire(x0, S_BAR, MID_BUS[0], upper + S_STRIPS[-1] + STRIP)
            landing(x0, S_BAR, MID_BUS)
            wire(x0, D_BAR, lower + D_STRIPS[0], D_BUS[1])
            landing(x0, D_BAR, D_BUS)
        else:
            # gates to vdd at the top edge through both gate rings, sources to rmid,
            # drains up to rep
            gate_pad(x0, lower, GATE_TOP)
            gate_pad(x0, upper, GATE_BOTTOM)
            gate_pad(x0, upper, GATE_TOP)
            wire(x0, GATE_STUB, lower + GATE_TOP[0], upper + GATE_BOTTOM[1])
            wire(x0, GATE_STUB, upper + GATE_TOP[0], TOP)
            wire(x0, S_BAR, RMID_BAND[0], upper + S_STRIPS[-1] + STRIP)
            landing(x0, S_BAR, RMID_BAND)
            wire(x0, D_BAR, lower + D_STRIPS[0], REP_UP[1])
            landing(x0, D_BAR, REP_UP)

    # dump rows
    lower, upper = DUMP_Y
    for index in DUMP_COLUMNS:
        x0 = index * PITCH
        for y0 in DUMP_Y:
            place(index, y0)
            strips(x0, y0)
        gate_pad(x0, lower, GATE_TOP)
        gate_pad(x0, upper, GATE_BOTTOM)
        wire(x0, GATE_STUB, lower + GATE_TOP[0], upper + GATE_BOTTOM[1])
        landing(x0, GATE_STUB, CASC_LG_BUS)
        wire(x0, S_BAR, MID_TOP[0], upper + S_STRIPS[-1] + STRIP)
        landing(x0, S_BAR, MID_TOP)
        wire(x0, D_BAR, lower + D_STRIPS[0], DUMP_BUS[1])
        landing(x0, D_BAR, DUMP_BUS)

    # buses
    left = CASCODE_COLUMNS[0] * PITCH
    right = (CASCODE_COLUMNS[-1] + 1) * PITCH
    for band in (G_BUS, S_BUS, CASC_HG_BUS, D_BUS, MID_TOP, CASC_LG_BUS, DUMP_BUS):
        rect(top, METAL3, left, band[0], right, band[1])
    rect(top, METAL3, ALWAYS_ON[0] * PITCH, CASC_BUS[0], (ALWAYS_ON[-1] + 1) * PITCH, CASC_BUS[1])

    # mid, split around the replica pair and bridged on Metal4 over rmid
    gap_left = REPLICA * PITCH
    gap_right = (REPLICA + 1) * PITCH + S_BAR[0]
    rect(top, METAL3, left + S_BAR[0], MID_BUS[0], gap_left, MID_BUS[1])
    rect(top, METAL3, gap_right, MID_BUS[0], right, MID_BUS[1])
    rect(top, METAL4, gap_left - BRIDGE_LANDING, BRIDGE[0], gap_right + BRIDGE_LANDING, BRIDGE[1])
    for x0 in (gap_left - BRIDGE_LANDING, gap_right):
        rect(top, METAL3, x0, BRIDGE[0], x0 + BRIDGE_LANDING, MID_BUS[0])
        cuts(top, VIA3, x0, BRIDGE[0], x0 + BRIDGE_LANDING, BRIDGE[1])

    # The dump rows' mid strap comes down to the bridge on its own Metal4 riser over
    # column 10. Joined to the cascode bars instead, each bar would carry four cells
    # through the 0.2 um source strips, 0.68 mA against their 0.6 mA.
    rect(top, METAL4, gap_right, BRIDGE[0], gap_right + BRIDGE_LANDING, MID_TOP[1])
    cuts(top, VIA3, gap_right, MID_TOP[0], gap_right + BRIDGE_LANDING, MID_TOP[1])

    # replica links: rmid and rep on Metal3, rep up to the top edge on Metal4
    pair = REPLICA * PITCH
    rect(top, METAL3, pair + S_BAR[0], RMID_BAND[0], pair + D_BAR[1], RMID_BAND[1])
    rect(top, METAL3, pair + GATE_STUB[0], REP_BAND[0], pair + GATE_STUB[1], REP_BAND[1])
    cuts(top, VIA3, pair + GATE_STUB[0], REP_BAND[0], pair + GATE_STUB[1], REP_BAND[1])
    rect(top, METAL3, pair + D_BAR[0], REP_UP[0], pair + D_BAR[1], REP_UP[1])
    cuts(top, VIA3, pair + D_BAR[0], REP_UP[0], pair + D_BAR[1], REP_UP[1])
    rect(top, METAL4, pair + GATE_STUB[0], REP_BAND[0], pair + GATE_STUB[1], EDGE)
    rect(top, METAL4, pair + GATE_STUB[0], REP_UP[0], pair + D_BAR[1], REP_UP[1])
    landing(pair, GATE_STUB, VDD_BUS)

    # The replica's source current leaves on its own Metal3 strap to the vss pin, since
    # the guard ring's 0.32 um of Metal1 is too narrow to carry it there.
    rect(top, METAL3, 0.0, VSS_STRAP[0], pair + S_BAR[1], VSS_STRAP[1])
    cuts(top, VIA2, pair + S_BAR[0], VSS_STRAP[0], pair + S_BAR[1], VSS_STRAP[1])

    # Rdump, dump head down to the dump bus, vdd head up to the vdd bus
    rdump = square_contacts(bare(kit.device("rppd", "lna_rdump", **RDUMP_PARAMS)))
    top.add(gdstk.Reference(rdump, RDUMP_ORIGIN))
    heads = sorted(shape.bounding_box() for shape in rdump.polygons
                   if (shape.layer, shape.datatype) == METAL1)
    x0, x1 = (RDUMP_ORIGIN[0] + heads[0][0][0], RDUMP_ORIGIN[0] + heads[0][1][0])
    dump_head = RDUMP_ORIGIN[1] + heads[0][1][1]
    vdd_head = RDUMP_ORIGIN[1] + heads[-1][0][1]
    for (y0, y1), bus in (((dump_head - RDUMP_PAD, dump_head), DUMP_BUS),
                          ((vdd_head, vdd_head + RDUMP_PAD), VDD_BUS)):
        rect(top, METAL1, x0, y0, x1, y1)
        rect(top, METAL2, x0, y0, x1, y1)
        cuts(top, VIA1, x0, y0, x1, y1)
        cuts(top, VIA2, x0, max(y0, bus[0]), x1, min(y1, bus[1]))

    # vdd: bus from Rdump past the replica's gate wire to the stack at the east edge
    rect(top, METAL3, min(RDUMP_ORIGIN[0], pair + GATE_STUB[0]), VDD_BUS[0], VDD_STACK[1], VDD_BUS[1])
    for via, metal in ((VIA3, METAL4), (VIA4, METAL5)):
        rect(top, metal, VDD_STACK[0], VDD_BUS[0], VDD_STACK[1], VDD_BUS[1])
        cuts(top, via, VDD_STACK[0], VDD_BUS[0], VDD_STACK[1], VDD_BUS[1])
    topvias(top, VDD_STACK[0], VDD_BUS[0], VDD_STACK[1], VDD_BUS[1])

    # Cdump, its top plate joined to the stack on TopMetal1
    cdump = bare(kit.device("cmim", "lna_cdump", **CDUMP_PARAMS))
    top.add(gdstk.Reference(cdump, CDUMP_ORIGIN))
    plate_right = CDUMP_ORIGIN[0] + max(shape.bounding_box()[1][0] for shape in cdump.polygons
                                        if (shape.layer, shape.datatype) == TOPMETAL1)
    rect(top, TOPMETAL1, plate_right - 1.0, VDD_BUS[0], VDD_STACK[1], VDD_BUS[1])

    # Cdump's plate down to the last dump cell's guard ring, in the first empty column
    x0 = ALWAYS_ON[0] * PITCH
    rect(top, METAL1, x0 + RING_SIDE[0], VSS_STACK[0], x0 + 3.40, VSS_STACK[1])
    for metal in (METAL2, METAL3, METAL4):
        rect(top, metal, x0 + 0.40, VSS_STACK[0], x0 + 3.40, VSS_STACK[1])
    for via in (VIA1, VIA2, VIA3, VIA4):
        cuts(top, via, x0 + 0.40, VSS_STACK[0], x0 + 3.40, VSS_STACK[1])

    # guard rings of the input and cascode rows joined at every cell boundary
    rows = (0.0,) + CASCODE_Y
    for index in range(CASCODE_COLUMNS[0], CASCODE_COLUMNS[-1] + 2):
        x0 = index * PITCH
        for below, above in zip(rows, rows[1:]):
            rect(top, METAL1, x0 + RING_SIDE[0], below + RING_TOP[1] - 0.1, x0 + RING_SIDE[1],
                 above + RING_BOTTOM[0] + 0.1)

    # and the dump rows onto the upper cascode row, beside every dump cell
    rows = CASCODE_Y[1:] + DUMP_Y
    for index in sorted({side for column in DUMP_COLUMNS for side in (column, column + 1)}):
        x0 = index * PITCH
        for below, above in zip(rows, rows[1:]):
            rect(top, METAL1, x0 + RING_SIDE[0], below + RING_TOP[1] - 0.1, x0 + RING_SIDE[1],
                 above + RING_BOTTOM[0] + 0.1)

    # ports
    middle = (left + right) / 2
    kit.label(top, "g", METAL3, middle, sum(G_BUS) / 2)
    kit.label(top, "s", METAL3, middle, sum(S_BUS) / 2)
    kit.label(top, "d", METAL3, middle, sum(D_BUS) / 2)
    kit.label(top, "casc", METAL3, pair + PITCH / 2, sum(CASC_BUS) / 2)
    kit.label(top, "casc_hg", METAL3, left + 1.0, sum(CASC_HG_BUS) / 2)
    kit.label(top, "casc_lg", METAL3, left + 1.0, sum(CASC_LG_BUS) / 2)
    kit.label(top, "rep", METAL4, pair + sum(GATE_STUB) / 2, EDGE - 0.3)
    kit.label(top, "vdd", TOPMETAL1, sum(VDD_STACK) / 2, sum(VDD_BUS) / 2)
    kit.label(top, "vss", METAL3, 0.5, sum(VSS_STRAP) / 2)

    # The dump net is named for layout/rules.py, which traces its current from this
    # text. Datatype 0 keeps it a plain net name, not a port, for Magic.
    top.add(gdstk.Label("dump", (left + 1.0, sum(DUMP_BUS) / 2), layer=METAL3[0], texttype=0))
    return top


def draw_tuning():
    top = gdstk.Cell("lna_tuning")

    def place(pcell, name, x, y, **params):
        device = bare(kit.device(pcell, name, **params))
        top.add(gdstk.Reference(device, (x, y)))
        return device

    def topvias(x0, y0, columns, rows):
        # TopVia1 0.42 um at 0.84 um pitch
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + 0.84 * i, y0 + 0.84 * j
                rect(top, kit.TOPVIA1, x, y, x + 0.42, y + 0.42)

    # A cmim's origin is the MIM's lower-left corner, and its Metal5 reaches 0.6 um
    # beyond. The stage is expected on the east side, with g and s low and d higher up.

    # Cdc, gi on top, g below
    place("cmim", "tuning_cdc", 0.6, 0.6, w="57.7u", l="57.7u")

    # g from Cdc's bottom plate up to Cex's top plate
    rect(top, kit.METAL5, 58.8, 2.0, 63.0, 6.0)
    topvias(60.1, 2.53, 3, 4)  # 0.5 um inside TopMetal1 (TV1.d 0.42)
    rect(top, kit.TOPMETAL1, 59.6, 2.0, 66.0, 6.0)  # 1.8 um from Cdc's top plate (TM1.b 1.64)

    # Cex, g on top, s below
    place("cmim", "tuning_cex", 64.6, 0.6, w="14.6u", l="14.6u")  # Metal5 1 um from the g bar
    rect(top, kit.TOPMETAL1, 75.0, 8.0, 88.0, 11.0)
    rect(top, kit.METAL5, 78.0, 1.0, 88.0, 4.0)

    # Ctune, d on top, vss below
    place("cmim", "tuning_ctune", 64.6, 22.6, w="6u", l="6u")

    # Cc, d on top, rf_out below
    place("cmim", "tuning_cc", 64.6, 40.0, w="18u", l="18u")

    # Rd from vdd at the top to d at the bottom
    place("rppd", "tuning_rd", 85.0, 25.0, w="1u", l="30u", b=0)  # 1.6 um clear of Cc

    # d: Rd's lower contact up to TopMetal1, then to Ctune and Cc
    rect(top, kit.METAL1, 85.0, 23.5, 86.0, 24.87)
    place("via_stack", "tuning_d_via", 85.5, 23.3, b_layer="Metal1", t_layer="TopMetal1",
          vn_columns=2, vn_rows=2)
    rect(top, kit.TOPMETAL1, 66.0, 22.5, 88.0, 24.5)
    rect(top, kit.TOPMETAL1, 66.0, 22.5, 69.0, 41.0)

    # vdd out of the cell's top edge
    rect(top, kit.METAL1, 85.0, 55.13, 86.0, 58.9)

    # vss: Ctune's bottom plate, a substrate tie beside Rd
    rect(top, kit.METAL5, 71.0, 26.5, 88.0, 29.0)
    place("via_stack", "tuning_vss_via", 82.5, 27.75, b_layer="Metal1", t_layer="Metal5",
          vn_columns=2, vn_rows=2)
    # The tie sets Rd's body to vss, as the schematic has it. LU.b does not ask for one.
    place("ptap1", "tuning_tie", 82.0, 25.2, w="1u", l="1u")
    rect(top, kit.METAL1, 82.15, 25.5, 82.85, 28.0)

    # ports
    kit.label(top, "gi", kit.TOPMETAL1, 29.0, 29.0)
    kit.label(top, "g", kit.TOPMETAL1, 87.0, 9.5)
    kit.label(top, "s", kit.METAL5, 87.0, 2.5)
    kit.label(top, "d", kit.TOPMETAL1, 87.0, 23.5)
    kit.label(top, "rf_out", kit.METAL5, 73.6, 58.3)
    kit.label(top, "vdd", kit.METAL1, 85.5, 58.0)
    kit.label(top, "vss", kit.METAL5, 87.0, 27.75)
    return top


# lna_bias: one channel of Metal3 tracks along the south edge. Every terminal drops to
# its net's track, Metal2 from the transistors and the resistors' lower heads, Metal4
# from the resistors' upper heads and the capacitors, so no two drops on one layer
# share an x. The ports leave the tracks on Metal4 at the south edge.
BIAS_ORDER = [
    # rep and g: filter, settle switch, hold inverters, then the delay that times them
    "xrf", "xrb",
    "xmsn", "xmsp", "xmh2n", "xmh2p", "xmh1n", "xmh1p", "xmrst", "xmi3n", "xmi3p",
    "xrdel",
    # enable buffer, park level, casc drive
    "xmi1n", "xmi1p", "xmi2n", "xmi2p", "xmpark", "xmprst",
    "xrpark", "xrcas",
    # casc_hg drive
    "xmlg1n", "xmlg1p", "xmhs1n", "xmhs2n", "xmhs1p", "xmhs2p", "xmhi1n", "xmhi1p",
    "xmdh1n", "xmdh2p", "xmdh1p",
    "xrcash",
    # casc_lg drive
    "xmls1n", "xmls2n", "xmls1p", "xmls2p", "xmli1n", "xmli1p", "xmdl1n", "xmdl2p", "xmdl1p",
    "xrcasl",
]

# long resistors folded into equal segments in series, joined head to head on Metal1
BIAS_SEGMENTS = {"xrb": 2, "xrdel": 4, "xrpark": 4}

# capacitors: lower row over the devices, upper row above it (MIM corners, um)
BIAS_CAPS = {"xccash": (0.6, 0), "xccasl": (51.1, 0),
             "xcf": (0.6, 1), "xcdel": (39.3, 1), "xccas": (77.8, 1)}
# each capacitor's taps sit on its south edge near its drive
BIAS_CAP_TAPS = {"xcf": "xrf", "xcdel": "xrdel", "xccas": "xrcas", "xccash": "xrcash",
                 "xccasl": "xrcasl"}
BIAS_PORTS = ["en", "lg", "rep", "g", "casc", "casc_hg", "casc_lg", "vdd", "vss"]

# g is the input gate, so every femtofarad on it detunes the match, and hold or holdb
# coupled to it unequally puts charge on it at the switch's release. Its drops keep
# 1 um more clearance, the switch pair has it on the far side from the gate drop, and
# its track is the lowest with an empty one above it.
BIAS_QUIET = "g"
BIAS_FLIPPED = {"xmsn", "xmsp"}

TRACK_PITCH = 0.80
TRACK_WIDTH = 0.40
DROP = 0.28                          # Metal2 drop
RISER = 0.40                         # Metal4 drop
SLOT_SPACE = 1.00                    # from a transistor's active to the next one's
TIE_SLOT = 2.00
RES_PITCH = 1.20                     # between resistor bodies
GROUP_SPACE = 1.50                   # between a transistor run and a resistor
ROW_GAP = 5.60                       # between the two capacitor rows


def snap(value):
    return round(value / 0.005) * 0.005


def bias_netlist():
    devices = {}
    for line in (kit.ROOT / "circuits" / "lna_bias.sp").read_text().splitlines():
        if not line.startswith("x"):
            continue
        words = line.split()
        params = {key: value for key, value in (word.split("=") for word in words if "=" in word)}
        model = next(word for word in words[1:] if "=" not in word and word in
                     ("rppd", "cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos"))
        nets = words[1:words.index(model)]
        devices[words[0]] = (model, nets, params)
    return devices


def um(value):
    return float(value.rstrip("u"))


def columns(name, nets):
    """The nets on a transistor's west and east diffusion columns."""
    return (nets[2], nets[0]) if name in BIAS_FLIPPED else (nets[0], nets[2])


def draw_bias():
    top = gdstk.Cell("lna_bias")
    devices = bias_netlist()
    missing = set(devices) - set(BIAS_ORDER) - set(BIAS_CAPS)
    if missing:
        raise RuntimeError(f"lna_bias: no place for {sorted(missing)}")
    cells = {}

    def pcell(kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in cells:
            name = "bias_" + kind + "_" + "_".join(str(value).replace(".", "p")
                                                   for _, value in sorted(params.items()))
            cells[key] = bare(kit.device(kind, name, **params))
        return cells[key]

    def add(device, x0, y0):
        top.add(gdstk.Reference(device, (x0, y0)))

    def via(layer, x, y):
        rect(top, layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    # slots along x: a tie slot at the start of each transistor run, resistors between runs
    slots, runs, x, run = {}, [], 0.5, None
    for name in BIAS_ORDER:
        model, nets, params = devices[name]
        if model == "rppd":
            if run is not None:
                x += GROUP_SPACE - SLOT_SPACE
                run = None
            slots[name] = x
            x += BIAS_SEGMENTS.get(name, 1) * (um(params["w"]) + RES_PITCH) - RES_PITCH + GROUP_SPACE
        else:
            if run is None:
                run = [x, x]
                runs.append(run)
                x += TIE_SLOT
            if BIAS_QUIET in nets:
                x += 1.0
            slots[name] = x
            x += um(params["l"]) + 0.68 + SLOT_SPACE
            run[1] = x - SLOT_SPACE

    # terminals by x: Metal2 drops from below the rows, Metal4 risers from above
    low, high = [], []               # (net, x)
    for name, x0 in slots.items():
        model, nets, params = devices[name]
        w, l = um(params["w"]), um(params["l"])
        if model == "rppd":
            segments = BIAS_SEGMENTS.get(name, 1)
            pitch = w + RES_PITCH
            low.append((nets[0], x0 + w / 2))
            if segments > 1:
                low.append((nets[1], x0 + (segments - 1) * pitch + w / 2))
            else:
                high.append((nets[1], x0 + w / 2))
        else:
            rail = "vss" if model.endswith("nmos") else "vdd"
            width = l + 0.68
            left, right = columns(name, nets)
            low += [(net, x0 + offset) for net, offset in ((left, 0.15), (right, width - 0.15))
                    if net != rail]
            low.append((nets[1], x0 + width + 0.45))
    for x0, _ in runs:
        low += [("vss", x0 + 0.4), ("vdd", x0 + 1.2)]

    # capacitor taps on Metal4, each near its drive, then the ports between them
    def free(x, taken):
        return all(abs(x - other) >= 1.2 for other in taken)

    def nearest(x, taken, low_limit, high_limit):
        for step in range(400):
            for candidate in (x + 0.1 * step, x - 0.1 * step):
                candidate = snap(candidate)
                if low_limit <= candidate <= high_limit and free(candidate, taken):
                    return candidate
        raise RuntimeError(f"lna_bias: no free column near {x}")

    risers = [x for _, x in high]
    east = max(x, max(x_mim + um(devices[name][2]["w"]) + 0.6 for name, (x_mim, _) in BIAS_CAPS.items()))
    caps = {}
    for name, (x_mim, row) in BIAS_CAPS.items():
        side = um(devices[name][2]["w"])
        anchor = slots[BIAS_CAP_TAPS[name]]
        plate = nearest(anchor, risers, x_mim + 1.6, x_mim + side - 1.6)
        risers.append(plate)
        if plate + 3.0 < x_mim + side - 1.6:
            ground = nearest(plate + 3.0, risers, plate + 2.4, x_mim + side - 1.6)
        else:
            ground = nearest(plate - 3.0, risers, x_mim + 1.6, plate - 2.4)
        risers.append(ground)
        caps[name] = (x_mim, row, side, plate, ground)
        high += [(devices[name][1][0], plate), ("vss", ground)]
    ports = {}
    for net in BIAS_PORTS:
        xs = [x for name, x in low + high if name == net]
        ports[net] = nearest(sum(xs) / len(xs), risers, 0.5, east)
        risers.append(ports[net])

    # tracks: left-edge packing of each net's span
    spans = {}
    for net, x in low + high:
        spans.setdefault(net, [x, x])
        spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
    for net, x in ports.items():
        spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
    track_ends, tracks = [float("inf")] * 2, {BIAS_QUIET: 0.6}
    # nets that start at the same x take their tracks in name order, not in the set's
    # order, which follows the string hash and so changed the layout from run to run
    for net in sorted(set(spans) - {BIAS_QUIET}, key=lambda net: (spans[net][0], net)):
        left, right = spans[net]
        index = next((i for i, end in enumerate(track_ends) if end + 1.0 < left), len(track_ends))
        if index == len(track_ends):
            track_ends.append(right)
        track_ends[index] = right
        tracks[net] = 0.6 + TRACK_PITCH * index
    channel_top = 0.6 + TRACK_PITCH * len(track_ends)
    for net, y in tracks.items():
        left, right = spans[net]
        rect(top, METAL3, left - 0.3, y - TRACK_WIDTH / 2, right + 0.3, y + TRACK_WIDTH / 2)

    def drop(net, x, y_top, layer=METAL2, width=DROP):
        y = tracks[net]
        rect(top, layer, x - width / 2, y - 0.2, x + width / 2, y_top)
        via(VIA2 if layer == METAL2 else VIA3, x, y)

    # transistor rows: nMOS, ptap strip, pMOS in one nwell, ntap strip
    y_n = snap(channel_top + 1.3)
    y_tap = y_n + 4.6
    y_p = y_n + 7.2
    y_ntap = y_p + 4.6
    for x0, x1 in runs:
        add(pcell("ptap1", w=f"{snap(x1 - x0):.3f}u", l="1u"), x0, y_tap)
        add(pcell("ntap1", w=f"{snap(x1 - x0):.3f}u", l="1u"), x0, y_ntap)
        rect(top, NWELL, x0 - 0.4, y_p - 1.0, x1 + 0.4, y_ntap + 1.3)
        drop("vss", x0 + 0.4, y_tap + 0.65)
        via(VIA1, x0 + 0.4, y_tap + 0.5)
        drop("vdd", x0 + 1.2, y_ntap + 0.65)
        via(VIA1, x0 + 1.2, y_ntap + 0.5)

    for name, x0 in slots.items():
        model, nets, params = devices[name]
        if model == "rppd":
            continue
        width = snap(um(params["l"]) + 0.68)
        nmos = model.endswith("nmos")
        y0, rail, strap = (y_n, "vss", y_tap + 0.5) if nmos else (y_p, "vdd", y_ntap + 0.5)
        add(pcell("nmos" if nmos else "pmos", w=params["w"], l=params["l"], ng=1), x0, y0)

        # gate down past the active and east to its contact
        rect(top, GATPOLY, x0 + 0.34, y0 - 0.74, x0 + width - 0.34, y0 - 0.18)
        rect(top, GATPOLY, x0 + 0.34, y0 - 0.74, x0 + width + 0.63, y0 - 0.38)
        rect(top, METAL1, x0 + width + 0.27, y0 - 0.74, x0 + width + 0.63, y0 - 0.38)
        rect(top, CONT, x0 + width + 0.37, y0 - 0.64, x0 + width + 0.53, y0 - 0.48)
        via(VIA1, x0 + width + 0.45, y0 - 0.56)
        drop(nets[1], x0 + width + 0.45, y0 - 0.56 + 0.16)

        left_net, right_net = columns(name, nets)
        for net, left in ((left_net, 0.0), (right_net, width - 0.30)):
            if net == rail:
                rect(top, METAL1, x0 + left, y0, x0 + left + 0.30, strap)
            else:
                rect(top, METAL1, x0 + left, y0, x0 + left + 0.30, y0 + 0.30)
                via(VIA1, x0 + left + 0.15, y0 + 0.15)
                drop(net, x0 + left + 0.15, y0 + 0.31)

    # resistors, standing on the channel
    y_r = snap(channel_top + 1.2)
    for name, x0 in slots.items():
        model, nets, params = devices[name]
        if model != "rppd":
            continue
        w, l = um(params["w"]), um(params["l"])
        segments = BIAS_SEGMENTS.get(name, 1)
        length = snap(l / segments)
        device = pcell("rppd", w=params["w"], l=f"{length:g}u", b=0)
        pitch = w + RES_PITCH
        for index in range(segments):
            add(device, x0 + index * pitch, y_r)
        # heads: lower at y_r - 0.43 to - 0.13, upper at y_r + length + 0.13 to + 0.43
        for index in range(segments - 1):
            y = y_r + length + 0.13 if index % 2 == 0 else y_r - 0.43
            rect(top, METAL1, x0 + index * pitch + 0.02, y, x0 + (index + 1) * pitch + w - 0.02, y + 0.30)
        via(VIA1, x0 + w / 2, y_r - 0.28)
        drop(nets[0], x0 + w / 2, y_r - 0.28 + 0.16)
        x_end = x0 + (segments - 1) * pitch + w / 2
        if segments > 1:
            via(VIA1, x_end, y_r - 0.28)
            drop(nets[1], x_end, y_r - 0.28 + 0.16)
        else:
            y = y_r + length + 0.28
            for layer, cut in ((METAL2, VIA1), (METAL3, VIA2)):
                rect(top, layer, x_end - 0.25, y - 0.25, x_end + 0.25, y + 0.25)
                via(cut, x_end, y)
            via(VIA3, x_end, y)
            drop(nets[1], x_end, y + 0.25, METAL4, RISER)

    # capacitors; taps below each one: the plate through TopMetal1 onto a Metal5 island,
    # the bottom plate on a Metal5 tongue
    rows = (snap(channel_top + 4.0),)
    rows += (snap(rows[0] + max(side for _, row, side, _, _ in caps.values() if row == 0) + ROW_GAP),)
    for name, (x_mim, row, side, plate, ground) in caps.items():
        y_mim = rows[row]
        add(pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x_mim, y_mim)
        island = (y_mim - 3.8, y_mim - 1.8)
        rect(top, TOPMETAL1, plate - 1.0, island[0], plate + 1.0, y_mim + 1.5)
        rect(top, METAL5, plate - 1.0, island[0], plate + 1.0, island[1])
        rect(top, TOPVIA1, plate - 0.21, sum(island) / 2 - 0.21, plate + 0.21, sum(island) / 2 + 0.21)
        cuts(top, VIA4, plate - RISER / 2, island[0], plate + RISER / 2, island[1])
        drop(devices[name][1][0], plate, island[1], METAL4, RISER)
        rect(top, METAL5, ground - 0.5, y_mim - 2.6, ground + 0.5, y_mim)
        cuts(top, VIA4, ground - RISER / 2, y_mim - 2.6, ground + RISER / 2, y_mim - 0.8)
        drop("vss", ground, y_mim - 0.8, METAL4, RISER)

    # ports on Metal4 at the south edge
    for net, x in ports.items():
        rect(top, METAL4, x - RISER / 2, 0.0, x + RISER / 2, tracks[net] + 0.2)
        via(VIA3, x, tracks[net])
        kit.label(top, net, METAL4, x, 0.3)
    return top


# coaly_core: lna_tuning west of the stage with its capacitor column facing g, s and d,
# lna_bias east of it behind a channel, turned so that its port edge faces the stage.
# The bias is placed with its g port level with the stage's g bus, so g runs straight.
TUNING_GAP = 3.0                     # tuning to stage: the g, s, d and vss stacks
CHANNEL_NETS = ["rep", "en", "casc_hg", "casc", "casc_lg", "lg"]
COLUMN_CLEARANCE = 1.42              # stage edge to the first channel column
COLUMN_PITCH = 1.6
COLUMN_WIDTH = 0.6
BIAS_SETBACK = 2.4                   # last column to the bias edge, room for the stub vias

# casc is a bus inside the stage, so it leaves on a Metal3 track over the upper cascode row
CASC_TRACK = (18.00, 19.00)
CASC_RISER = (41.90, 42.90)
REP_TRACK = (60.20, 61.00)           # over the stage's top edge, to rep
VDD_RAIL = (62.40, 63.80)            # tuning's vdd to the stage's vdd stack, Metal4
VDD_DROP = (66.80, 69.80)            # Metal4 from the stage's vdd stack down to the bias's vdd
G_STACK = (-1.00, 2.00)              # g: Metal3 bus end up to TopMetal1
WEST = -3.50                         # stacks start here, 0.5 um into the tuning's port bands
GAP_COLUMN = (WEST, WEST + 2.5)      # d on TopMetal1 and vss on Metal5, one over the other
VSS_PIN = (6.00, 8.00)

STACK_METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
STACK_VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]


def stack(cell, x0, y0, x1, y1, bottom, top):
    """Metal from bottom to top over one box, with every via between."""
    low, high = STACK_METALS.index(bottom), STACK_METALS.index(top)
    for metal in STACK_METALS[low:high + 1]:
        rect(cell, metal, x0, y0, x1, y1)
    for via in STACK_VIAS[low:high]:
        if via == TOPVIA1:
            topvias(cell, x0, y0, x1, y1)
        else:
            cuts(cell, via, x0, y0, x1, y1)


def read_leaf(name):
    library = gdstk.read_gds(str(GDS_DIR / f"{name}.gds"))
    tops = [cell for cell in library.top_level() if cell.name == name]
    if len(tops) != 1:
        raise RuntimeError(f"{GDS_DIR / name}.gds has no top cell {name}")
    return tops[0]


def port_box(cell, name):
    """The smallest shape under a port's label, on the label's metal."""
    label = next((label for label in cell.labels if label.text == name and label.texttype == kit.PIN_TEXT), None)
    if label is None:
        raise RuntimeError(f"{cell.name}: no port {name}")
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=label.layer, datatype=0)
             if polygon.contain(label.origin)]
    if not boxes:
        raise RuntimeError(f"{cell.name}: no metal under port {name}")
    (x0, y0), (x1, y1) = min(boxes, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    return x0, y0, x1, y1


def draw_core_assembly():
    top = gdstk.Cell("coaly_core")
    stage, tuning, bias = (read_leaf(name) for name in ("lna_stage", "lna_tuning", "lna_bias"))
    names = [cell.name for leaf in (stage, tuning, bias) for cell in {leaf, *leaf.dependencies(True)}]
    if len(names) != len(set(names)):
        raise RuntimeError("coaly_core: two leaves hold cells of the same name")

    # placement: stage at the origin, the tuning's g band level with the stage's g bus
    (_, _), (stage_east, _) = stage.bounding_box()
    (_, _), (tuning_width, _) = tuning.bounding_box()
    (_, _), (bias_length, bias_depth) = bias.bounding_box()
    tuning_x = -TUNING_GAP - tuning_width
    tuning_y = G_BUS[0] - port_box(tuning, "g")[1]
    top.add(gdstk.Reference(stage, (0, 0)), gdstk.Reference(tuning, (tuning_x, tuning_y)))

    # The bias is reflected and turned, so its (x, y) lands at (bias_x + y, bias_y + x).
    first = snap(stage_east + COLUMN_CLEARANCE)
    column = {net: first + COLUMN_PITCH * index for index, net in enumerate(CHANNEL_NETS)}
    bias_x = column[CHANNEL_NETS[-1]] + COLUMN_WIDTH + BIAS_SETBACK
    bias_y = snap(sum(G_BUS) / 2 - sum(port_box(bias, "g")[0::2]) / 2)
    top.add(gdstk.Reference(bias, (bias_x, bias_y), rotation=math.pi / 2, x_reflection=True))
    south, north = bias_y, bias_y + bias_length
    east = bias_x + bias_depth

    def tuning_box(name):
        x0, y0, x1, y1 = port_box(tuning, name)
        return tuning_x + x0, tuning_y + y0, tuning_x + x1, tuning_y + y1

    # g: the bus continues west and climbs to the tuning's TopMetal1 band
    g_band = tuning_box("g")
    rect(top, METAL3, G_STACK[0], G_BUS[0], PITCH, G_BUS[1])
    stack(top, G_STACK[0], G_BUS[0], G_STACK[1], G_BUS[1], METAL3, TOPMETAL1)
    rect(top, TOPMETAL1, WEST, g_band[1], G_STACK[1], G_BUS[1] + 0.6)

    # s: the bus up to Metal5, which joins the tuning's band and runs down to the pin
    s_band = tuning_box("s")
    if s_band[1] < south or s_band[3] > S_BUS[1]:
        raise RuntimeError("coaly_core: the tuning's s band misses the s stack")
    stack(top, WEST + 0.5, S_BUS[0], PITCH + 0.5, S_BUS[1], METAL3, METAL5)
    rect(top, METAL5, WEST, south, PITCH, S_BUS[1])
    kit.label(top, "s", METAL5, (WEST + PITCH) / 2, south + 0.5)

    # d: the tuning's band up a TopMetal1 column in the gap to the pin, and across to the bus
    # The stack's TopMetal1 ends 0.5 um below the bus to keep 1.64 um from Cdump's plate.
    d_band = tuning_box("d")
    d_top = D_BUS[1] - 0.5
    rect(top, METAL3, 0.0, D_BUS[0], PITCH, D_BUS[1])
    stack(top, 0.2, D_BUS[0], PITCH, d_top, METAL3, TOPMETAL1)
    rect(top, TOPMETAL1, GAP_COLUMN[0], D_BUS[0], PITCH, d_top)
    rect(top, TOPMETAL1, GAP_COLUMN[0], d_band[1], GAP_COLUMN[1], north)
    kit.label(top, "d", TOPMETAL1, sum(GAP_COLUMN) / 2, north - 0.5)

    # vss: the tuning's band down the gap on Metal5 to the stage's vss strap, the pin below it
    vss_band = tuning_box("vss")
    rect(top, METAL5, GAP_COLUMN[0], VSS_STRAP[0], GAP_COLUMN[1], vss_band[3])
    rect(top, METAL3, GAP_COLUMN[0], VSS_STRAP[0], 0.5, VSS_STRAP[1])
    stack(top, GAP_COLUMN[0], VSS_STRAP[0], GAP_COLUMN[1], VSS_STRAP[1], METAL3, METAL5)
    rect(top, METAL4, VSS_PIN[0], south, VSS_PIN[1], VSS_STRAP[1])
    cuts(top, VIA3, VSS_PIN[0], VSS_STRAP[0], VSS_PIN[1], VSS_STRAP[1])
    kit.label(top, "vss", METAL4, sum(VSS_PIN) / 2, south + 8.0)

    # gi: Cdc's top plate out to the west edge
    gi_plate = tuning_box("gi")
    gi_y = (gi_plate[1] + gi_plate[3]) / 2
    rect(top, TOPMETAL1, tuning_x, gi_y - 4.0, tuning_x + 3.0, gi_y + 4.0)
    kit.label(top, "gi", TOPMETAL1, tuning_x + 0.5, gi_y)

    # rf_out: Cc's bottom plate up to the north edge
    rf_plate = tuning_box("rf_out")
    rf_x = (rf_plate[0] + rf_plate[2]) / 2
    rect(top, METAL5, rf_x - 2.0, rf_plate[3] - 0.5, rf_x + 2.0, north)
    kit.label(top, "rf_out", METAL5, rf_x, north - 0.5)

    # vdd: a TopMetal1 column from the stage's vdd stack up to the pin, with Rd's head on
    # a Metal4 rail over the stage's top edge
    vdd_stack = port_box(stage, "vdd")
    rect(top, TOPMETAL1, VDD_STACK[0], vdd_stack[1], VDD_STACK[1], north)
    kit.label(top, "vdd", TOPMETAL1, sum(VDD_STACK) / 2, north - 0.5)
    rd_head = tuning_box("vdd")
    rect(top, METAL1, rd_head[0], rd_head[3] - 0.5, rd_head[2], VDD_RAIL[1])
    stack(top, rd_head[0], VDD_RAIL[0], rd_head[2], VDD_RAIL[1], METAL1, METAL4)
    rect(top, METAL4, rd_head[0], VDD_RAIL[0], VDD_STACK[1], VDD_RAIL[1])
    stack(top, VDD_STACK[0], VDD_RAIL[0], VDD_STACK[1], VDD_RAIL[1], METAL4, TOPMETAL1)

    # bias ports: each Metal4 stub out past the bias edge, down to Metal3 (vss up to Metal5)
    def stub(net):
        x0, _, x1, _ = port_box(bias, net)
        y = bias_y + (x0 + x1) / 2
        rect(top, METAL4, bias_x - 0.8, y - 0.2, bias_x + 0.3, y + 0.2)
        cuts(top, VIA4 if net == "vss" else VIA3, bias_x - 0.8, y - 0.2, bias_x - 0.4, y + 0.2)
        return y

    # a channel net from its stub to its own Metal4 column
    def to_column(net):
        y, x = stub(net), column[net]
        rect(top, METAL3, x, y - 0.2, bias_x - 0.4, y + 0.2)
        cuts(top, VIA3, x, y - 0.2, x + COLUMN_WIDTH, y + 0.2)
        return x, y

    def column_run(x, *ys):
        rect(top, METAL4, x, min(ys), x + COLUMN_WIDTH, max(ys))

    bus_end = (CASCODE_COLUMNS[-1] + 1) * PITCH - 1.0

    y = stub("vdd")
    rect(top, METAL4, VDD_DROP[0], y - 0.4, VDD_DROP[1], VDD_BUS[1])
    rect(top, METAL3, VDD_DROP[0], y - 0.4, bias_x - 0.4, y + 0.4)
    cuts(top, VIA3, VDD_DROP[0], y - 0.4, VDD_DROP[1], y + 0.4)

    # vss on Metal5 onto Cdump's plate, g on a narrow line, since Rb isolates the bias
    y = stub("vss")
    rect(top, METAL5, CDUMP_ORIGIN[0] + 63.0, y - 0.45, bias_x - 0.4, y + 0.45)
    y = stub("g")
    rect(top, METAL3, bus_end, y - 0.2, bias_x - 0.4, y + 0.2)

    # cascode gates: the stage's bus ends, and casc's own track, across to the columns
    rect(top, METAL3, CASC_RISER[0], CASC_BUS[0], CASC_RISER[1], CASC_TRACK[1])
    for net, band, start in (("casc_hg", CASC_HG_BUS, bus_end), ("casc", CASC_TRACK, CASC_RISER[0]),
                             ("casc_lg", CASC_LG_BUS, bus_end)):
        x, y = to_column(net)
        rect(top, METAL3, start, band[0], x + COLUMN_WIDTH, band[1])
        cuts(top, VIA3, x, band[0], x + COLUMN_WIDTH, band[1])
        column_run(x, *band, y - 0.2, y + 0.2)

    # rep down to the iref pin and up over the stage's top edge to its rep wire, en and lg
    # to their pins
    x, y = to_column("rep")
    column_run(x, south, REP_TRACK[1], y + 0.2)
    rep_wire = port_box(stage, "rep")
    rect(top, METAL4, rep_wire[0], rep_wire[3] - 0.5, rep_wire[2], REP_TRACK[1])
    rect(top, METAL3, rep_wire[0], REP_TRACK[0], x + COLUMN_WIDTH, REP_TRACK[1])
    cuts(top, VIA3, rep_wire[0], REP_TRACK[0], rep_wire[2], REP_TRACK[1])
    cuts(top, VIA3, x, REP_TRACK[0], x + COLUMN_WIDTH, REP_TRACK[1])
    kit.label(top, "iref", METAL4, x + COLUMN_WIDTH / 2, south + 0.3)
    x, y = to_column("en")
    column_run(x, south, y + 0.2)
    kit.label(top, "en", METAL4, x + COLUMN_WIDTH / 2, south + 8.0)
    x, y = to_column("lg")
    column_run(x, y - 0.2, north)
    kit.label(top, "lg", METAL4, x + COLUMN_WIDTH / 2, north - 0.3)

    # lower left corner to the origin
    for shape in top.polygons:
        shape.translate(-tuning_x, -south)
    for item in top.references + top.labels:
        item.origin = (item.origin[0] - tuning_x, item.origin[1] - south)
    (x0, y0), (x1, y1) = top.bounding_box()
    if max(abs(x0), abs(y0), abs(x1 - east + tuning_x), abs(y1 - north + south)) > 1e-6:
        raise RuntimeError(f"coaly_core: outline {(x0, y0, x1, y1)} is not the placed cells'")
    return top


def main():
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    for top in (draw_stage(), draw_tuning(), draw_bias()):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(str(GDS_DIR / f"{top.name}.gds"))
        print(f"draw_core: wrote {GDS_DIR / top.name}.gds")

    # the assembly reads the leaves back from their files
    top = draw_core_assembly()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(GDS_DIR / f"{top.name}.gds"))
    print(f"draw_core: wrote {GDS_DIR / top.name}.gds")


if __name__ == "__main__":
    main()
