"""The model circuit's deck from tools/lna_model.py, resolved as ngspice would read it."""

import re
from pathlib import Path

import numpy as np
import pytest

import lna_model
from lna_model import FitError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PARAMS = {"i0": 4.4e-3, "gm": 0.0403, "gm2": 0.11, "gm3": 0.02, "rg": 0.1, "cgs": 102e-15, "tau": 0.66e-12}


@pytest.fixture
def netlist(tmp_path):
    """The three leaves, as signoff hands them to a command bench."""
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((ROOT / "circuits" / f"{leaf}.sp").read_text() for leaf in lna_model.LEAVES))
    return path


def expand(text, folder, depth=0):
    """Deck text with every .include replaced by the file's text."""
    assert depth < 5, "includes nest too deep"
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            path = (folder / match.group(1)).resolve()
            lines.append(expand(path.read_text(), path.parent, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuits(text):
    """Each subcircuit's instance lines; ngspice keeps the first definition of a name."""
    found, current, count = {}, None, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            count[name] = count.get(name, 0) + 1
            current = name if count[name] == 1 else None
            if current:
                found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xn":
            found[current].append(words)
    return found, count


def master(words):
    """The subcircuit or model an instance line names: its last word that is no parameter."""
    return [word for word in words[1:] if "=" not in word][-1].lower()


def instances_under(path, top, found):
    """Every instance below the named instance path of the top level, with its full name."""
    parent = master(next(words for words in top if words[0].lower() == path[0]))
    result = []
    for name in path[1:]:
        parent = master(next(words for words in found[parent] if words[0].lower() == name))

    def walk(cell, prefix):
        for words in found.get(cell, []):
            full = f"{prefix}.{words[0].lower()}"
            result.append((full, master(words)))
            walk(master(words), full)

    walk(parent, ".".join(path))
    return parent, result


def top_instances(text):
    top, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif not inside and words[0][0].lower() == "x":
            top.append(words)
    return top


def resolved(bench, netlist, params):
    osdi = "/tmp/lna_stage.osdi" if params else None
    deck = lna_model.circuit_deck(bench.read_text(), CASES / "model_header.spice", netlist, params, osdi)
    text = expand(deck, bench.parent)
    found, count = subcircuits(text)
    return deck, text, found, count


def test_model_deck_runs_one_model_instance_under_the_stage(netlist):
    deck, text, found, count = resolved(ROOT / "benches" / "ac.sp", netlist, PARAMS)
    cell, below = instances_under(["xdut", "xstage"], top_instances(text), found)
    assert cell == "lna_stage_model"
    assert not [name for name, model in below if "sg13_lv_nmos" in model]
    assert [name for name, _ in below if name.split(".")[-1].startswith("n")] == ["xdut.xstage.nstage"]
    assert master(next(words for words in top_instances(text) if words[0] == "xdut")) == "coaly_model"
    assert re.search(r"^pre_osdi '/tmp/lna_stage.osdi'$", deck, re.MULTILINE)


def test_nothing_is_defined_twice(netlist):
    _, _, _, count = resolved(ROOT / "benches" / "ac.sp", netlist, PARAMS)
    for name in ("lna_stage", "lna_stage_model", "coaly", "coaly_model", "inductor"):
        assert count.get(name) == 1, name


def test_transistor_deck_keeps_the_transistors(netlist):
    # the same resolution finds the input cells where no model is asked for
    _, text, found, _ = resolved(ROOT / "benches" / "ac.sp", netlist, None)
    cell, below = instances_under(["xdut", "xstage"], top_instances(text), found)
    assert cell == "lna_stage"
    assert len([name for name, model in below if model == "sg13_lv_nmos"]) >= 30


def test_bench_with_a_written_circuit_file(netlist, tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\n.lib /x/cornerMOSlv.lib mos_tt\n.temp 27\n.include circuit.sp\n"
                     "xdut rf_in rf_out en iref vdd 0 coaly\n.control\ntran 1n 10n\n.endc\n.end\n")
    deck = lna_model.circuit_deck(bench.read_text(), CASES / "model_header.spice", netlist, PARAMS, "/tmp/m.osdi")
    assert ".temp 27\n" not in deck.split("model_header")[0]
    assert "xdut rf_in rf_out en iref vdd 0 coaly_model" in deck
    assert deck.count(".subckt lna_stage_model") == 1


def test_wrapper_holds_one_instance_with_every_parameter():
    text = lna_model.wrapper_text(PARAMS)
    assert len([line for line in text.splitlines() if line.startswith("n")]) == 1
    for name, value in PARAMS.items():
        assert f"{name}={value:.10g}" in text


def test_netlist_that_defines_the_model_names_is_refused(netlist, tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(netlist.read_text() + "\n.subckt lna_stage_model g s d casc casc_hg casc_lg rep vdd vss\n.ends\n")
    with pytest.raises(FitError):
        lna_model.circuit_deck((ROOT / "benches" / "ac.sp").read_text(), CASES / "model_header.spice",
                               bad, PARAMS, "/tmp/m.osdi")


def test_netlist_missing_a_leaf_is_refused(tmp_path):
    partial = tmp_path / "partial.spice"
    partial.write_text((ROOT / "circuits" / "lna_stage.sp").read_text())
    with pytest.raises(FitError):
        lna_model.circuit_text(CASES / "model_header.spice", partial, PARAMS)


def test_stage_deck_sweeps_every_port_over_the_fit_band():
    bias = {"g": 0.64, "s": 0.005, "d": 1.16, "casc": 1.2, "casc_lg": 0.4, "rep": 0.64}
    deck = lna_model.stage_deck(CASES / "model_header.spice", "cells.spice", bias)
    sweeps = re.findall(r"^ac lin (\d+) (\S+) (\S+)$", deck, re.MULTILINE)
    assert sweeps.count((str(lna_model.SWEEP_POINTS), "2.44e+08", "9.76e+09")) == len(lna_model.PORTS)
    for port in lna_model.PORTS:
        assert f"wrdata y_{port}.dat sweep_g sweep_d sweep_s sweep_casc" in deck
    grid = lna_model.SWEEP_STEP * np.arange(1, lna_model.SWEEP_POINTS + 1)
    for frequency in lna_model.FIT_FREQUENCIES:
        assert np.min(np.abs(grid - frequency)) < 1e-6 * frequency
    assert "wrdata" not in lna_model.stage_deck(CASES / "model_header.spice", "cells.spice", bias, full=False)
