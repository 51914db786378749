"""Own extracted netlist of the drawn core: one transistor per drawn cell, Magic's capacitors."""
import argparse
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import ACTIV, GATPOLY  # noqa: E402

MOS_MODELS = ("sg13_lv_nmos",)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parameters(tokens):
    values = {}
    for token in tokens:
        if "=" not in token:
            raise NetlistError(f"expected key=value, got {token!r}")
        key, value = token.split("=", 1)
        values[key.lower()] = value
    return values


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


# schematic side

def schematic_transistors(path, cell):
    """(name, drain, gate, source, bulk, w, l, ng) of each MOS in the cell's subcircuit."""
    inside = False
    devices = []
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[5] in MOS_MODELS:
            values = parameters(words[6:])
            devices.append((words[0], *words[1:5], spice_number(values["w"]),
                            spice_number(values["l"]), int(values.get("ng", "1"))))
    return devices


# layout side

def drawn_cells(gds_path, cell):
    """(fingers, finger width, length) of each drawn transistor cell.

    A cell is one connected piece of gate poly. Its fingers are the pieces
    where that poly crosses active area, so cells that meet only in metal are
    counted apart and a wide device drawn as one poly comb counts as one cell.
    """
    library = gdstk.read_gds(str(gds_path))
    tops = [top for top in library.top_level() if top.name == cell]
    if len(tops) != 1:
        raise NetlistError(f"{gds_path} has no top cell {cell}")
    flat = tops[0].copy(f"{cell}_flat").flatten()
    poly = flat.get_polygons(layer=GATPOLY[0], datatype=GATPOLY[1])
    active = flat.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])
    # shapes that only touch are joined by growing them 1 nm before the union
    pieces = gdstk.offset(poly, 0.001, use_union=True)
    members = defaultdict(list)
    for gate in gdstk.boolean(poly, active, "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        owner = [index for index, piece in enumerate(pieces) if piece.contain(centre)]
        if len(owner) != 1:
            raise NetlistError(f"{cell}: the gate at {centre} lies in {len(owner)} poly pieces")
        members[owner[0]].append((round(max(x1 - x0, y1 - y0), 3), round(min(x1 - x0, y1 - y0), 3)))

    cells = []
    for sizes in members.values():
        widths = {width for width, _ in sizes}
        lengths = {length for _, length in sizes}
        if len(widths) != 1 or len(lengths) != 1:
            raise NetlistError(f"{cell}: one cell has fingers of unequal size {sorted(set(sizes))}")
        cells.append((len(sizes), widths.pop(), lengths.pop()))
    return cells


def check_cells(drawn, schematic, cell):
    wanted = Counter((ng, round(w / ng * 1e6, 3), round(l * 1e6, 3))
                     for _, _, _, _, _, w, l, ng in schematic)
    found = Counter(drawn)
    if found != wanted:
        raise NetlistError(
            f"{cell}: drawn cells (fingers, finger width um, length um) {dict(found)} "
            f"differ from the schematic's {dict(wanted)}")


# Magic's netlist

def read_magic(path, cell):
    lines = logical_lines(Path(path).read_text())
    heading = next((line for line in lines if line.strip()), "")
    if heading.strip() != f"* {cell}, extracted by Magic":
        raise NetlistError(f"{path} is not headed as Magic's extraction of {cell}: {heading!r}")
    subckt = next((line for line in lines if line.lower().startswith(f".subckt {cell.lower()} ")), None)
    if subckt is None:
        raise NetlistError(f"{path} has no .subckt {cell}")
    fingers, others = [], []
    for line in lines[lines.index(subckt) + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            return subckt, fingers, others
        if len(words) > 5 and words[5] in MOS_MODELS:
            fingers.append((words[1:5], words[5], parameters(words[6:])))
        else:
            others.append(line)
    raise NetlistError(f"{path}: .subckt {cell} has no .ends")


def group_key(drain, gate, source, bulk):
    return gate, bulk, frozenset((drain, source))


def cell_instances(fingers, schematic, cell):
    """One instance line per schematic transistor, sized from the drawn fingers on its nets."""
    groups = defaultdict(list)
    for device in schematic:
        groups[group_key(*device[1:5])].append(device)

    drawn = defaultdict(lambda: {"fingers": 0, "width": 0.0, "area": Counter(), "perimeter": Counter()})
    for (drain, gate, source, bulk), model, values in fingers:
        key = group_key(drain, gate, source, bulk)
        if key not in groups:
            raise NetlistError(f"{cell}: drawn transistor on nets {drain} {gate} {source} {bulk} "
                               "is not in the schematic")
        group = drawn[key]
        group["fingers"] += 1
        group["width"] += spice_number(values["w"])
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] += spice_number(values.get(area, "0"))
            group["perimeter"][net] += spice_number(values.get(perimeter, "0"))

    lines = []
    for key, devices in groups.items():
        group = drawn.get(key)
        fingers_wanted = sum(device[7] for device in devices)
        width_wanted = sum(device[5] for device in devices)
        if group is None or group["fingers"] != fingers_wanted or \
                abs(group["width"] - width_wanted) > 0.01 * width_wanted:
            found = (group or {}).get("fingers", 0)
            raise NetlistError(f"{cell}: {found} drawn fingers on the nets of {devices[0][0]}, "
                               f"the schematic has {fingers_wanted}")

        # diffusion shared out evenly over the cells of one net group
        count = len(devices)
        shares = {net: 2 if len(key[2]) == 1 else 1 for net in key[2]}
        for name, drain, gate, source, bulk, w, l, ng in devices:
            ad = group["area"][drain] / (count * shares[drain])
            source_area = group["area"][source] / (count * shares[source])
            pd = group["perimeter"][drain] / (count * shares[drain])
            ps = group["perimeter"][source] / (count * shares[source])
            lines.append(f"{name} {drain} {gate} {source} {bulk} sg13_lv_nmos w={w * 1e6:.4g}u "
                         f"l={l * 1e6:.4g}u ng={ng} ad={ad * 1e12:.4g}p as={source_area * 1e12:.4g}p "
                         f"pd={pd * 1e6:.4g}u ps={ps * 1e6:.4g}u rfmode=1 pre_layout=0")
    return lines


def own_netlist(cell, magic_path, gds_path, schematic_path):
    subckt, fingers, others = read_magic(magic_path, cell)
    schematic = schematic_transistors(schematic_path, cell)
    if len(schematic) == 0 and fingers:
        raise NetlistError(f"{cell}: Magic found transistors that the schematic does not have")
    instances = []
    if schematic:
        check_cells(drawn_cells(gds_path, cell), schematic, cell)
        instances = cell_instances(fingers, schematic, cell)
    return "\n".join([f"* {cell}, own extracted netlist (layout/own_netlist.py from {magic_path})",
                      subckt, *instances, *others, f".ends {cell}", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--magic", default="build/magic", help="folder of Magic's CELL.spice")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--schematic", default="circuits", help="folder of CELL.sp")
    parser.add_argument("--out", default="build/own", help="folder for the own CELL.spice")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        try:
            text = own_netlist(cell, Path(args.magic) / f"{cell}.spice", Path(args.gds) / f"{cell}.gds",
                               Path(args.schematic) / f"{cell}.sp")
        except (NetlistError, OSError, KeyError, ValueError) as error:
            sys.exit(f"own_netlist: {error}")
        (out / f"{cell}.spice").write_text(text)
        print(f"own_netlist: wrote {out / cell}.spice")


if __name__ == "__main__":
    main()
