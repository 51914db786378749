"""The xschem symbols of Coaly and the mixer stand-in, and the xschem testbench."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ngspice_batch import CORNERS, Ngspice

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
LIBRARY = ROOT / "xschem"
LEAVES = ("lna_stage", "lna_tuning", "lna_bias")
GAIN = re.compile(r"^gain_db\s*=\s*(\S+)", re.MULTILINE)

# README pin table direction against the symbol's dir attribute
DIRECTIONS = {"input": "in", "output": "out", "supply": "inout", "ground": "inout"}


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path}: no .subckt {name}")


def symbol_pins(path):
    """Pin names and directions in the order of the symbol's pin boxes."""
    text = path.read_text()
    pins = [(re.search(r"\bname=([^\s}]+)", line).group(1), re.search(r"\bdir=([^\s}]+)", line).group(1))
            for line in text.splitlines() if line.startswith("B 5 ")]
    assert pins, f"{path}: no pins"
    return pins


def symbol_format(path):
    match = re.search(r'^format="([^"]*)"', path.read_text(), re.MULTILINE)
    assert match, f"{path}: no format"
    return match.group(1).split()


def netlist(schematic, out, home, rcfile=LIBRARY / "xschemrc"):
    """Netlists one schematic with xschem in batch mode and returns the netlist's text."""
    executable = shutil.which("xschem")
    if not executable:
        pytest.fail("xschem not found on PATH")

    # HOME is a fresh folder and our own rc file replaces the user's, so nothing in
    # ~/.xschem reaches the netlist.
    command = [executable, "-n", "-s", "-q", "-x", "-r", "--no_x"]
    if rcfile:
        command += ["--rcfile", str(rcfile)]
    command += ["-o", str(out), str(schematic)]
    result = subprocess.run(command, cwd=out.parent, env=dict(os.environ, HOME=str(home)),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    path = out / f"{schematic.stem}.spice"
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"xschem failed on {schematic} (exit {result.returncode}):\n{log}")
    text = path.read_text()
    if "IS MISSING" in text or re.search(r"not found|error", log, re.IGNORECASE):
        pytest.fail(f"xschem on {schematic}: a symbol or file is missing\n{log}")
    return text


def reference_deck(models):
    """benches/ac.sp at tt on the schematic leaves, with the reltol of signoff/coaly.toml."""
    mos, res, cap, vdd, temp = CORNERS["tt"]
    lines = ["* Coaly ac at tt, reference for the xschem testbench",
             f".lib {models / 'cornerMOSlv.lib'} {mos}",
             f".lib {models / 'cornerRES.lib'} {res}",
             f".lib {models / 'cornerCAP.lib'} {cap}",
             ".option reltol=1e-4",
             f".temp {temp}",
             f".param vdd={vdd}"]
    lines += [f".include {CIRCUITS / leaf}.sp" for leaf in LEAVES]
    body = (ROOT / "benches" / "ac.sp").read_text().split("\n", 1)[1]
    return "\n".join(lines) + "\n" + body.replace("../circuits/", f"{CIRCUITS}/")


def gain_db(log, where):
    values = GAIN.findall(log)
    assert len(values) == 1, f"{where}: gain_db printed {len(values)} times"
    return float(values[0])


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    work = tmp_path_factory.mktemp("xschem")
    home = work / "home"
    home.mkdir()
    return netlist(LIBRARY / "coaly_tb.sch", work / "netlist", home)


# pins

@pytest.mark.parametrize("name", ["coaly", "mixer_standin"])
def test_symbol_pins_follow_the_subckt(name):
    ports = subckt_ports(CIRCUITS / f"{name}.sp", name)
    symbol = LIBRARY / f"{name}.sym"
    assert [pin for pin, _ in symbol_pins(symbol)] == ports
    assert symbol_format(symbol) == ["@name"] + [f"@@{port}" for port in ports] + [name]


def test_symbol_directions_follow_the_readme():
    table = {}
    text = (ROOT / "README.md").read_text().split("## Pins", 1)[1].split("\n## ", 1)[0]
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 3 and cells[0] not in ("Pin", "---"):
            table[cells[0]] = DIRECTIONS[cells[1]]
    assert dict(symbol_pins(LIBRARY / "coaly.sym")) == table


# netlist and simulation

def test_netlist_includes_the_circuits(testbench):
    included = re.findall(r"^\.include (\S+)$", testbench, re.MULTILINE)
    expected = [CIRCUITS / f"{leaf}.sp" for leaf in LEAVES] + [CIRCUITS / "coaly.sp", CIRCUITS / "mixer_standin.sp"]
    assert [Path(path) for path in included] == expected


def test_symbols_placed_by_path_outside_the_library(testbench, tmp_path):
    text = (LIBRARY / "coaly_tb.sch").read_text()
    for name in ("coaly", "mixer_standin"):
        text = text.replace(f"C {{{name}.sym}}", f"C {{{LIBRARY / name}.sym}}")
    schematic = tmp_path / "elsewhere.sch"
    schematic.write_text(text)
    (tmp_path / "home").mkdir()
    elsewhere = netlist(schematic, tmp_path / "netlist", tmp_path / "home", rcfile=None)
    include = re.compile(r"^\.include .*$", re.MULTILINE)
    assert include.findall(elsewhere) == include.findall(testbench)


def test_testbench_is_at_tt(testbench):
    mos, res, cap, vdd, temp = CORNERS["tt"]
    for line in (f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}",
                 ".option reltol=1e-4", f".temp {temp}", f".param vdd={vdd}"):
        assert re.search(rf"^{re.escape(line)}$", testbench, re.MULTILINE), line


def test_gain_matches_the_ac_bench(testbench, tmp_path):
    ngspice = Ngspice()

    # The kit's rppd makes the first operating-point matrix singular, and gmin
    # stepping clears it, so that warning alone is no failure.
    tolerated = ("singular matrix",)
    schematic = gain_db(ngspice.run(tmp_path / "xschem", "coaly_tb", testbench, tolerated), "coaly_tb.sch")
    reference = gain_db(ngspice.run(tmp_path / "ac", "ac", reference_deck(ngspice.models), tolerated),
                        "benches/ac.sp")
    assert 10 < reference < 20
    assert schematic == pytest.approx(reference, abs=0.05)
