import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.dc import bitstream_mean
from model.run import DEFAULTS, MODEL_DIR, ModelError, build, parameter_option, parameters_from_blocks, read_bits, read_figures, run
from model.sndr import sndr_db

TONE_HZ = 250e3
LOG = (Path(__file__).resolve().parent / "cases" / "model.log").read_text()


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, {
        "quiet": build(folder, dict(DEFAULTS), "quiet"),
        "double_dac": build(folder, {**DEFAULTS, "DAC_GAIN": 2.0}, "double_dac"),
        "jitter": build(folder, {**DEFAULTS, "JITTER_PS": 100.0}, "jitter"),
    }


# LOG AND BITS

def test_figures_parse():
    figures = read_figures(LOG)
    assert figures["model_clocks"] == 256
    assert figures["peak_y1_v"] == pytest.approx(0.24)


def test_missing_figure_fails():
    with pytest.raises(ModelError, match="clipped_steps"):
        read_figures(LOG.replace("clipped_steps = 0\n", ""))


def test_garbled_figure_fails():
    with pytest.raises(ModelError, match="peak_y2_v"):
        read_figures(LOG.replace("peak_y2_v = 0.0900", "peak_y2_v = 0.09x"))


def test_short_or_foreign_bits_fail(tmp_path):
    path = tmp_path / "bits"
    path.write_text("0110\n")
    assert list(read_bits(path, 4)) == [0, 1, 1, 0]
    with pytest.raises(ModelError):
        read_bits(path, 5)
    path.write_text("01a0\n")
    with pytest.raises(ModelError):
        read_bits(path, 4)
    with pytest.raises(ModelError):
        read_bits(tmp_path / "missing", 4)


def test_unknown_or_bad_parameter_fails():
    with pytest.raises(ModelError):
        parameter_option("GAIN3_DB", 40.0)
    with pytest.raises(ModelError):
        parameter_option("RHO", float("nan"))
    with pytest.raises(ModelError):
        parameters_from_blocks({}, BETA=1.0)


def test_block_figures_reach_parameters():
    parameters = parameters_from_blocks({"rho": 1.53, "k0": 0.85, "noise_uv": 51.7}, JITTER_PS=5.0)
    assert (parameters["RHO"], parameters["K0"], parameters["NOISE_UV"], parameters["JITTER_PS"]) == (1.53, 0.85, 51.7, 5.0)
    assert parameters["ALPHA"] == DEFAULTS["ALPHA"]


# KNOWN ANSWERS

def test_dc_means_follow_input_and_dac_gain(models):
    # 45 dB of OTA gain leaves about 0.006 FS of gain error at half scale
    folder, executables = models
    positive, _ = run(executables["quiet"], folder, "positive", 1024, dc=0.5)
    negative, _ = run(executables["quiet"], folder, "negative", 1024, dc=-0.25)
    halved, _ = run(executables["double_dac"], folder, "halved", 1024, dc=0.5)
    assert bitstream_mean(positive) == pytest.approx(0.5, abs=0.01)
    assert bitstream_mean(negative) == pytest.approx(-0.25, abs=0.01)
    assert bitstream_mean(halved) == pytest.approx(0.25, abs=0.01)


def test_tone_sndr_and_jitter(models):
    folder, executables = models
    quiet, peaks = run(executables["quiet"], folder, "quiet", 2**14, amplitude=0.5)
    jittered, _ = run(executables["jitter"], folder, "jittered", 2**14, amplitude=0.5)
    inverted, _ = run(executables["quiet"], folder, "inverted", 2**14, amplitude=-0.5)
    clean = sndr_db(2.0 * quiet - 1.0, tone_hz=TONE_HZ)
    assert clean > 60
    assert sndr_db(2.0 * inverted - 1.0, tone_hz=TONE_HZ) > 60
    # 100 ps rms on an NRZ DAC caps SNDR near 50 dB
    assert sndr_db(2.0 * jittered - 1.0, tone_hz=TONE_HZ) < clean - 6
    assert peaks["clipped_steps"] == 0
    assert 0 < peaks["peak_y1_v"] < peaks["swing_v"]


def test_overload_clips_and_recovers(models):
    folder, executables = models
    after, figures = run(executables["quiet"], folder, "overload", 2**10, amplitude=0.5,
                         overload=1.2, overload_clocks=64)
    assert 0 < figures["clipped_until_clocks"] < 64
    assert np.mean(after) > 0.3


def test_run_needs_one_input(models):
    folder, executables = models
    with pytest.raises(ModelError):
        run(executables["quiet"], folder, "both", 64, dc=0.0, amplitude=0.5)
    with pytest.raises(ModelError):
        run(executables["quiet"], folder, "seed", 64, dc=0.0, seed=0)


def open_integrator_gain(folder, rho, gain_db):
    """Volts at the first integrator's output over volts at its input, with the loop held open."""
    work = folder / f"open_{rho}"
    command = ["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "-Wno-ZERODLY", "--top-module", "open_integrator_tb", "-Mdir", str(work),
               "-o", "sim", f"-GRHO={rho!r}", f"-GGAIN1_DB={gain_db!r}",
               str(MODEL_DIR / "passo_sigma.sv"), str(Path(__file__).parent / "open_integrator_tb.sv")]
    subprocess.run(command, check=True, capture_output=True, env={**os.environ, "MAKEFLAGS": "-j1"})
    text = subprocess.run([str(work / "sim")], check=True, capture_output=True, text=True).stdout
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    return float(figures["y1_v"]) / float(figures["input_v"])


@pytest.mark.parametrize("rho", [0.72, 1.53])
def test_open_integrator_gain_is_ota_gain(tmp_path, rho):
    # 30 dB settles within 2000 clocks at either RC; a leak of 1 / (A rho) would read 9.9 instead
    assert open_integrator_gain(tmp_path, rho, 30.0) == pytest.approx(10 ** 1.5, rel=0.01)
