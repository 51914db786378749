"""SG13G2 layers and kit devices for the drawing scripts."""
import hashlib
import json
import os
import subprocess
import tempfile
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICE_DIR = ROOT / "build" / "gds" / "devices"

# drawing layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# port labels sit on the metal's layer with datatype 25
PIN_TEXT = 25


def python_with_klayout():
    return os.environ.get("PYTHON_EXE") or sys.executable


def device(pcell, cell_name, **params):
    """A kit PCell as a gdstk cell, made once per parameter set.

    The PCell runs in its own process, because the kit's PCell library must be
    loaded in a Python with the klayout module and only one at a time.
    """
    key = json.dumps({"pcell": pcell, "params": params}, sort_keys=True)
    digest = hashlib.sha1(key.encode()).hexdigest()[:10]
    DEVICE_DIR.mkdir(parents=True, exist_ok=True)
    path = DEVICE_DIR / f"{pcell}_{digest}.gds"
    if not path.exists():
        # The kit's PCell library writes and then deletes files of fixed names in the
        # temporary folder as it loads, so two builds side by side (the planted faults)
        # delete each other's. Each run gets a temporary folder of its own.
        with tempfile.TemporaryDirectory() as scratch:
            result = subprocess.run(
                [python_with_klayout(), str(Path(__file__).with_name("kit_pcell.py")),
                 pcell, json.dumps(params), cell_name, str(path)],
                capture_output=True, text=True, env=dict(os.environ, TMPDIR=scratch))
        if result.returncode != 0 or not path.exists():
            raise RuntimeError(f"PCell {pcell} {params} failed: {result.stderr.strip()}")
    # the cached file keeps the name of its first caller
    cells = gdstk.read_gds(str(path)).top_level()
    if len(cells) != 1:
        raise RuntimeError(f"{path} holds {len(cells)} top cells")
    cells[0].name = cell_name
    return cells[0]


def label(cell, text, layer, x, y):
    """A port label on a metal layer, in the top cell."""
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=PIN_TEXT))
