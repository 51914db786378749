import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import linearity_diagnosis  # noqa: E402


def test_linear_mixer_keeps_the_if_loads_and_drops_the_switches():
    text = linearity_diagnosis.linear_mixer(41.7)
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0][:2] == [".subckt", "mixer_linear"] and lines[-1] == [".ends", "mixer_linear"]
    assert ["rsw_p", "rf", "if_p", "41.7"] in lines
    assert not any(words[0].startswith("xsw") for words in lines)
    assert sum(words[0].startswith("xrif") or words[0].startswith("xcif") for words in lines) == 4


def test_linear_mixer_replaces_the_bench_instance(tmp_path):
    circuit = linearity_diagnosis.LinearMixerCircuit("* circuit\n", 30.0)
    deck = circuit.deck(f"* bench\n{linearity_diagnosis.MIXER_INSTANCE}\n.end\n", "tt", tmp_path)
    assert "xmix rf_out lo 0 0 mixer_linear" in deck and "mixer_standin\n" not in deck
    assert "rsw_p rf if_p 30" in (tmp_path / "circuit.sp").read_text()
    with pytest.raises(linearity_diagnosis.SimulationError):
        circuit.deck("* bench without the mixer\n.end\n", "tt", tmp_path)


def test_a_stand_in_without_its_switches_fails(tmp_path, monkeypatch):
    broken = tmp_path / "mixer.sp"
    broken.write_text(".subckt mixer_standin rf lo lo_b vss\nrif rf vss 200\n.ends mixer_standin\n")
    monkeypatch.setattr(linearity_diagnosis, "MIXER", broken)
    with pytest.raises(linearity_diagnosis.DiagnosisError):
        linearity_diagnosis.linear_mixer(30.0)
    broken.write_text("* no subcircuit\n")
    with pytest.raises(linearity_diagnosis.DiagnosisError):
        linearity_diagnosis.linear_mixer(30.0)
