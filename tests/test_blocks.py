from pathlib import Path

import pytest

from benches.blocks import DeckError, Figures, figures_of, parse_log, runnable_deck

LOG = (Path(__file__).resolve().parent / "cases" / "comp_k0.log").read_text()


def test_figures_parse():
    figures = parse_log(LOG)
    assert figures["idac1_ua"] == [pytest.approx(80.00123)]
    assert figures["k0"] == [pytest.approx(1.3012), pytest.approx(1.2874)]
    assert figures.first("k0") == pytest.approx(1.3012)


def test_offset_is_the_mean_of_both_phases():
    runs = {"comp_k0": parse_log(LOG)}
    values = figures_of(runs, ["k0", "offset_mv"])
    assert values["k0"] == pytest.approx(1.3012)
    assert values["offset_mv"] == pytest.approx(-3.0)


def test_missing_figure_raises():
    figures = parse_log(LOG)
    with pytest.raises(DeckError):
        figures.first("skew_ps")
    with pytest.raises(DeckError):
        figures_of({"dac_skew": Figures(log="dac_skew.log")}, ["skew_ps"])


@pytest.mark.parametrize("line", [
    "Error: measure  edge_a  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1e-20: trouble with node",
    "comp_k0 failed: a phase ended without leaving its pattern",
    "ngspice.exe: simulation(s) aborted",
])
def test_trouble_raises(line):
    with pytest.raises(DeckError):
        parse_log(LOG + line + "\n")


@pytest.mark.parametrize("line", ["alpha = 0.55x", "alpha = nan", "skew_ps = -"])
def test_garbled_number_raises(line):
    with pytest.raises(DeckError):
        parse_log(LOG + line + "\n")


def test_deck_gets_header_includes_and_overrides():
    deck = "comp_k0: title\n.include circuits/wires.spice\n.param nsettle=30\n.param nphase=40 ngap=4\n.end\n"
    text = runnable_deck(deck, "/run/header.spice", "/run/cells.spice", {"nphase": 20, "extra": 1})
    lines = text.splitlines()
    assert lines[:4] == ["comp_k0: title", ".include /run/header.spice", ".include /run/cells.spice", ".param extra=1"]
    assert lines[4].endswith("/circuits/wires.spice") and lines[4] != ".include circuits/wires.spice"
    assert ".param nphase=20 ngap=4" in lines
    assert ".param nsettle=30" in lines


def test_gmin_warning_is_not_a_deck_failure():
    figures = parse_log("Warning: True gmin stepping failed\nugf_mhz = 381.1\n")
    assert figures["ugf_mhz"] == [381.1]
