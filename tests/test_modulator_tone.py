import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import modulator_dc  # noqa: E402
import modulator_tone  # noqa: E402


@pytest.fixture
def rendered(tmp_path, monkeypatch):
    """Deck and netlists that modulator_tone writes for some arguments, with ngspice left out."""
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "netlist.spice"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VREF", "0.6"),
                        ("SIGNOFF_VICM", "0.6"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(modulator_dc, "DECK", modulator_dc.DECK)
    monkeypatch.setattr(modulator_dc.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0))

    def render(*argv):
        with pytest.raises(SystemExit):
            modulator_tone.main(list(argv))
        decks = list(tmp_path.glob("*.sp"))
        assert len(decks) == 1
        return decks[0]
    return render


def test_quiet_tone_deck(rendered):
    deck = rendered("--quiet")
    text = deck.read_text()
    assert deck.name == "modulator_tone.sp"
    assert text.startswith("modulator tone conversion at tt\n")
    assert f".include {modulator_dc.ROOT}/circuits/modulator.spice" in text
    assert "Vinp inp_source 0 SIN(0.6 0.1 250000.0 0 0 0)" in text
    assert "PULSE(0 1.2 3.90625n" in text
    assert "set num_threads=1" in text
    assert ".options method=gear reltol=1e-4 klu\n" in text and "trtol" not in text
    assert ".param" not in text


def test_noisy_tone_deck(rendered):
    text = rendered("--seed", "3", "--noise-uv", "40", "--jitter-ps", "5").read_text()
    assert "Vnoisep inp_source inp_sine PWL(" in text and "Vnoisen inn_source inn_sine PWL(" in text
    assert "Vclk clk_source 0 PWL(0 0" in text and "PULSE" not in text
    assert "with noise and jitter" in text.splitlines()[0]


def test_stand_in_deck(rendered):
    deck = rendered("--quiet", "--variant", "hybrid_ota1_linear", "--dc-steps", "--save-vg",
                    "--set", "latch_delay=410p")
    text = deck.read_text()
    assert deck.name == "tone_hybrid_ota1_linear.sp"
    modulator = deck.parent / "modulator_hybrid_ota1_linear.spice"
    assert f".include {modulator}" in text
    assert ".param k0v=24.07m" in text and ".param latch_delay=410p" in text
    assert "trtol=20" in text and " 0 1n" in text
    assert "save v(bit) i(Vdd) v(xdut.vg1p) v(xdut.vg1n)" in text
    netlist = modulator.read_text()
    for name in ("comparator_ideal", "integrator1_ota_linear"):
        stand_in = modulator_tone.DIAGNOSTICS / f"{name}.spice"
        assert stand_in.is_file()
        assert f".include {stand_in}" in netlist
    assert any(line.startswith("Xcmp ") and line.endswith(" comparator_ideal") for line in netlist.splitlines())
    assert any(line.startswith("Xint1 ") and line.endswith(" integrator1_ota_linear") for line in netlist.splitlines())


def test_stand_in_figures_need_a_quiet_run(rendered, tmp_path):
    with pytest.raises(SystemExit):
        modulator_tone.main(["--save-vg"])
    assert not list(tmp_path.glob("*.sp"))
