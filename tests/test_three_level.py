import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.loop import element_sequence, run_three_level, jitter_sequence, noise_sequence, units_at_v2
from model.run import (MODEL_DIR, ModelError, build, parameter_option, parameters_from_blocks, read_bits, run,
                       three_level_parameters, thresholds)
from model.sndr import read_codes, sndr_db

TONE_HZ = 250e3
HERE = Path(__file__).resolve().parent


def clock_table(folder, name, **parameters):
    """Rows of three_level_tb: clock, rst, dH, dL, dH', dL, eA, eB, toggle after the code."""
    work = folder / name
    options = [f"-G{key}={value!r}" for key, value in parameters.items()]
    command = ["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "-Wno-ZERODLY", "--top-module", "three_level_tb", "-Mdir", str(work), "-o", "sim",
               *options, str(MODEL_DIR / "passo_sigma.sv"), str(HERE / "three_level_tb.sv")]
    subprocess.run(command, check=True, capture_output=True, env={**os.environ, "MAKEFLAGS": "-j1"})
    text = subprocess.run([str(work / "sim")], check=True, capture_output=True, text=True).stdout
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("clock ")]
    return np.array(rows, dtype=int)


def released_runs(table):
    """The table split at the second reset, without the clocks in reset."""
    running = table[:, 1] == 0
    start = np.flatnonzero(running[1:] & ~running[:-1]) + 1
    return [part[part[:, 1] == 0] for part in np.split(table, start)]


# CORRECTION AND SWAPPING

def test_corrected_pair_and_elements_follow_the_table(tmp_path):
    # Offsets of 25 mV that cross the thresholds leave a band where H is set without L.
    crossed = thresholds(offset_high_mv=25.0, offset_low_mv=-25.0)
    table = clock_table(tmp_path, "crossed", **crossed)
    for part in released_runs(table):
        _, _, raw_high, raw_low, high, low, element_a, element_b, toggle = part.T
        codes, expected_a, expected_b = element_sequence(raw_high, raw_low)
        assert np.array_equal(high + low - 1, codes)
        assert np.array_equal(element_a, expected_a) and np.array_equal(element_b, expected_b)

        # H without L is code -1 with both elements negative and the toggle held
        alone = (raw_high == 1) & (raw_low == 0)
        assert alone.sum() > 20
        assert not high[alone].any() and not low[alone].any()
        assert not element_a[alone].any() and not element_b[alone].any()
        held = np.concatenate(([0], toggle[:-1]))
        assert np.array_equal(toggle[alone], held[alone])

        # every code 0 flips the toggle and sends the element it names positive
        zero = codes == 0
        assert np.array_equal(toggle ^ held, zero.astype(int))
        assert np.array_equal(element_a[zero], held[zero])


def test_constant_code_zero_alternates_the_elements_and_reset_clears_the_toggle(tmp_path):
    table = clock_table(tmp_path, "zero", AMPLITUDE=0.0, CLOCKS=64, RESET_AT=33,
                        **{name: (1e3 if name.startswith("HIGH") else -1e3)
                           for name in thresholds()})
    first, second = released_runs(table)
    assert len(first) == 33 and len(second) > 20
    for part in (first, second):
        _, _, _, _, high, low, element_a, element_b, toggle = part.T
        assert (high == 0).all() and (low == 1).all()
        assert abs(int(element_a.sum()) - int(element_b.sum())) <= 1
        assert (element_a ^ element_b).all()
        # s is 0 at release, so B takes the first code 0
        assert (element_a[0], element_b[0], toggle[0]) == (0, 1, 1)
    # 33 codes 0 left the toggle at 1 when rst rose
    assert first[-1, 8] == 1


# PARAMETERS AND RECORDS

def test_thresholds_of_the_chosen_point():
    values = thresholds(rho=1.0)
    assert values["HIGH_AFTER_ZERO_MV"] == pytest.approx(18.03)
    assert values["LOW_AFTER_ZERO_MV"] == pytest.approx(-18.03)
    assert values["HIGH_AFTER_PLUS_MV"] == pytest.approx(30.05 * 1.6)
    assert values["LOW_AFTER_MINUS_MV"] == pytest.approx(-30.05 * 1.6)
    assert thresholds(rho=1.54)["HIGH_AFTER_ZERO_MV"] == pytest.approx(18.03 / 1.54)
    assert thresholds(offset_high_mv=2.0)["HIGH_AFTER_MINUS_MV"] == pytest.approx(-12.02 - 2.0)
    parameters = three_level_parameters({"rho": 1.53}, NOISE_UV=40.0)
    assert parameters["MODE"] == 1 and parameters["RHO"] == 1.53 and parameters["NOISE_UV"] == 40.0
    assert parameters["LOW_AFTER_ZERO_MV"] == pytest.approx(-18.03 / 1.53)
    assert parameter_option("MODE", 1) == "-GMODE=1"
    with pytest.raises(ModelError):
        three_level_parameters(MODES=1)


def test_codes_read_as_levels(tmp_path):
    path = tmp_path / "codes"
    path.write_text("0212\n")
    assert list(read_bits(path, 4, levels=3)) == [0, 2, 1, 2]
    with pytest.raises(ModelError):
        read_bits(path, 4)
    path.write_text("0" * 2**16)
    assert read_codes(path)[0] == -1.0


def test_mode_must_match_the_build(tmp_path):
    single = build(tmp_path, three_level_parameters(MODE=0), "single")
    with pytest.raises(ModelError, match="mode 0"):
        run(single, tmp_path, "wrong", 64, dc=0.0, mode=1)


# DAC1 TRANSITION CHARGE

def test_each_mode_takes_its_own_dac1_charge():
    figures = {"alpha": 0.55, "dac1_rise_fc": -2.77, "dac1_slope_af_per_mv": 99.1,
               "halves_rise_fc": -3.17, "halves_slope_af_per_mv": 102.1}
    single = parameters_from_blocks(figures)
    three_level = three_level_parameters(figures)
    assert (single["DAC1_RISE_FC"], single["DAC1_SLOPE_AF_PER_MV"]) == (-2.77, 99.1)
    assert (three_level["DAC1_RISE_FC"], three_level["DAC1_SLOPE_AF_PER_MV"]) == (-3.17, 102.1)
    assert single["DAC1_FALL_FC"] == three_level["DAC1_FALL_FC"] == 0.0


def test_edge_charges_ramp_the_first_integrator_under_code_zero(tmp_path):
    # Code 0 throughout swaps the elements at every clock, one rise and one fall, with DAC1 at
    # zero, so x1 moves only by the transition charges. It starts from 0.25 + alpha units, the
    # code -1 of reset held from release to the first edge. The last decision's edges are still
    # pending at the end, which leaves N - 1 rises and N - 2 falls of half a charge each.
    clocks, unit_fc, alpha = 1024, 500.0, 0.54
    stuck = {name: (1e3 if name.startswith("HIGH") else -1e3) for name in thresholds()}
    peaks = {}
    for name, fall_fc in (("net", 1.0), ("delay", -1.0)):
        parameters = three_level_parameters(GAIN1_DB=200.0, ALPHA=alpha, DAC1_UNIT_FC=unit_fc, DAC1_RISE_FC=1.0,
                                            DAC1_FALL_FC=fall_fc, **stuck)
        executable = build(tmp_path, parameters, name)
        codes, figures = run(executable, tmp_path, name, clocks, dc=0.0, mode=1)
        assert (codes == 0).all()
        peaks[name] = figures["peak_y1_v"]
    start = 0.25 + alpha
    charge = ((clocks - 1) * 1.0 + (clocks - 2) * 1.0) / 2 / unit_fc
    assert peaks["net"] == pytest.approx(0.125 * (charge - start), rel=0.005)
    assert peaks["delay"] == pytest.approx(0.125 * start, rel=0.005)


# AGREEMENT WITH THE LOOP MODEL

CLOCKS = 2**15
SEEDS = (1, 2, 3, 4)
OFFSET_HIGH_MV, OFFSET_LOW_MV = 1.0, -1.5
MISMATCH = 0.02
SKEW_PS = 2.0
ALPHA = 0.56
UGF_MHZ = 380.0
GAIN_DB = 45.0


def power_mean_db(figures):
    return -10 * np.log10(np.mean(10 ** (-np.asarray(figures) / 10)))


def model_records(folder, rho, amplitude=0.5, dc=None):
    # slew and swing are set out of reach, since the loop model has neither
    parameters = three_level_parameters(
        RHO=rho, ALPHA=ALPHA, GAIN1_DB=GAIN_DB, GAIN2_DB=GAIN_DB, UGF1_MHZ=UGF_MHZ, UGF2_MHZ=UGF_MHZ,
        SLEW1_V_PER_NS=100.0, SLEW2_V_PER_NS=100.0, SWING_V=10.0, NOISE_UV=40.0, JITTER_PS=5.0,
        DAC1_MISMATCH=MISMATCH, DAC2_MISMATCH=MISMATCH, SKEW_A_PS=SKEW_PS, SKEW_B_PS=SKEW_PS,
        **thresholds(rho, offset_high_mv=OFFSET_HIGH_MV, offset_low_mv=OFFSET_LOW_MV))
    executable = build(folder, parameters, f"agree_{rho}")
    return [run(executable, folder, "agree", CLOCKS, amplitude=amplitude, seed=seed, mode=1)[0]
            for seed in SEEDS]


def loop_records(rho):
    case = {"k0": 1.0, "k1": 2.2, "rho": rho, "alpha": ALPHA, "gain": 10 ** (GAIN_DB / 20),
            "ugf_t": UGF_MHZ / 128.0, "scaling": "track", "threshold": 0.6, "threshold_scaling": "track",
            "offset_high": units_at_v2(OFFSET_HIGH_MV), "offset_low": units_at_v2(OFFSET_LOW_MV),
            "mismatch": MISMATCH, "skew": SKEW_PS / 7812.5}
    records = []
    for seed in SEEDS:
        codes, _ = run_three_level([case], CLOCKS, noise=noise_sequence(40.0, CLOCKS, seed),
                                   jitter=jitter_sequence(5.0, CLOCKS, 100 + seed))
        records.append(codes[0])
    return records


@pytest.mark.parametrize("rho", [1.0, 1.54])
def test_model_agrees_with_the_loop_model(tmp_path, rho):
    model = model_records(tmp_path, rho)
    loop = loop_records(rho)
    figures = {}
    for name, records in (("model", model), ("loop", loop)):
        figures[name] = {
            "sndr": power_mean_db([sndr_db(record.astype(float), tone_hz=TONE_HZ) for record in records]),
            "zeros": np.mean([np.mean(record == 0) for record in records]),
        }
    # The two draw their noise and jitter from different generators, so only the statistics can
    # agree. One record scatters by about 0.5 dB rms and its share of zero codes by 0.002, so the
    # difference of two four-seed means scatters by about 0.35 dB and 0.0014: the bounds are
    # about 3.5 sigma, well inside the 13 dB that this mismatch costs without swapping and the 0.09
    # of zero codes between thresholds of 0.5 and 0.6 Vk0.
    assert figures["model"]["sndr"] == pytest.approx(figures["loop"]["sndr"], abs=1.2)
    assert figures["model"]["zeros"] == pytest.approx(figures["loop"]["zeros"], abs=0.005)


def test_tone_command_prints_its_figures(capsys):
    from model.three_level import main
    assert main(["--seeds", "1", "2", "--clocks", "4096", "--rho", "1.54"]) == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert 55 < float(figures["sndr_db_min"]) <= float(figures["sndr_db_power_mean"])
    assert [line.split(" | ")[0] for line in printed.splitlines()[2:4]] == ["| 1", "| 2"]
