"""Write one SG13G2 device PCell into its own GDS (run under $PYTHON_EXE)."""
import json
import os
import sys

kit_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit_python, os.path.join(kit_python, "pycell4klayout-api/source/python")]

import klayout.db as pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main():
    name, params, cell_name, out = sys.argv[1], json.loads(sys.argv[2]), sys.argv[3], sys.argv[4]
    library = pya.Library.library_by_name("SG13_dev")
    if library is None or library.layout().pcell_declaration(name) is None:
        sys.exit(f"kit_pcell: no PCell {name} in SG13_dev")

    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(name, "SG13_dev", params)
    if variant is None:
        sys.exit(f"kit_pcell: {name} {params} was not made")
    top = layout.create_cell(cell_name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(out)


if __name__ == "__main__":
    main()
