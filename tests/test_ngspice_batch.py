"""Failure handling of tools/ngspice_batch.py."""

import pytest

from ngspice_batch import Ngspice, SimulationError

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
echo vb = $&v(b)
.endc
.end
"""


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError):
        Ngspice()


def test_unset_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError):
        Ngspice()


def test_good_deck(tmp_path):
    log = Ngspice().run(tmp_path, "divider", DIVIDER)
    assert "vb = 0.5" in log
    assert (tmp_path / "divider.log").read_text() == log


def test_deck_with_an_error(tmp_path):
    with pytest.raises(SimulationError):
        Ngspice().run(tmp_path, "broken", DIVIDER.replace("r2 b 0 1k", "r2 b 0 nonsense_model"))


def test_failure_line_and_tolerated_phrase(tmp_path):
    deck = DIVIDER.replace("echo vb", "echo singular matrix at node b\necho vb")
    with pytest.raises(SimulationError):
        Ngspice().run(tmp_path, "warned", deck)
    assert "vb = 0.5" in Ngspice().run(tmp_path, "warned", deck, tolerated=("singular matrix",))
