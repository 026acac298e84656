import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import modulator_dc  # noqa: E402


@pytest.fixture
def dc_deck(tmp_path, monkeypatch):
    """Deck that modulator_dc writes for one mode, with ngspice left out."""
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "netlist.spice"), ("SIGNOFF_VDD", "1.08"), ("SIGNOFF_VREF", "0.6"),
                        ("SIGNOFF_VICM", "0.6"), ("SIGNOFF_CORNER", "ss_hot"), ("SIGNOFF_VIN", "0.5")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(modulator_dc.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0))

    def render(*argv):
        with pytest.raises(SystemExit):
            modulator_dc.main(list(argv))
        return (tmp_path / "modulator_dc.sp").read_text()
    return render


def test_mode0_deck(dc_deck):
    text = dc_deck()
    assert "Xdut inp inn clk rst vref bit vdd 0 modulator\n" in text
    assert ".options method=gear reltol=3e-4 klu trtol=20\n" in text
    assert "wrdata" in text and " v(bit) i(Vdd)\n" in text
    assert "modulator_mode" not in text and "Vmode" not in text


def test_mode1_deck(dc_deck):
    text = dc_deck("--mode", "1")
    assert f".include {modulator_dc.ROOT}/circuits/modulator.spice\n" in text
    assert f".include {modulator_dc.ROOT}/circuits/modulator_mode.spice\n" in text
    assert "Vmode mode 0 1.08\n" in text
    assert "Xdut inp inn clk rst mode vref outh outl vdd 0 modulator_mode\n" in text
    assert "save v(outh) v(outl) i(Vdd)\n" in text and " v(outh) v(outl) i(Vdd)\n" in text.split("wrdata")[1]
    assert "v(bit)" not in text and "Cbit" not in text
    assert ".options method=gear reltol=3e-4 klu trtol=20\n" in text


def test_mode1_deck_needs_its_lines():
    with pytest.raises(ValueError):
        modulator_dc.mode1_deck("no level above here\n", 1.2)


def test_step_too_small_runs_again_at_the_tone_reltol(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "netlist.spice"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VREF", "0.6"),
                        ("SIGNOFF_VICM", "0.6"), ("SIGNOFF_VIN", "0.0"), ("SIGNOFF_SEED", "1")):
        monkeypatch.setenv(name, value)
    calls = []

    def simulate(setup, name, title, inputs, clocks, reltol="1e-4", **steps):
        calls.append(reltol)
        if len(calls) == 1:
            error = modulator_dc.StepTooSmall("ngspice stopped at reltol 3e-4: timestep too small")
            error.cpu_seconds = 100.0
            raise error
        first_edge = modulator_dc.PERIOD_NS / 2 + modulator_dc.CLOCKS_IN_RESET * modulator_dc.PERIOD_NS
        times = modulator_dc.np.linspace(0.0, first_edge + (clocks + 1) * modulator_dc.PERIOD_NS, 20000)
        clock = modulator_dc.np.floor((times - first_edge) / modulator_dc.PERIOD_NS)
        bits = 1.2 * (clock % 2 == 0)
        return {"times": times, "bit_volts": bits, "output_volts": [bits], "supply_amps": -0.005 + 0 * times,
                "first_edge": first_edge, "release": first_edge - 2.0, "stop": times[-1], "cpu_seconds": 50.0}

    monkeypatch.setattr(modulator_dc, "simulate", simulate)
    assert modulator_dc.main([]) == 0
    out = capsys.readouterr().out
    assert calls == ["3e-4", "1e-4"]
    assert "run again at reltol 1e-4" in out
    assert "cpu_s = 150.0" in out and "mean_error = 0.00000" in out
