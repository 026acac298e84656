import numpy as np
import pytest

from model.loop import (BAND_FRACTION, FULL_SCALE_V, TONE_CYCLES_PER_CLOCK, V1_UNIT_V, V2_UNIT_V, correct_code,
                        dac_level, direct_gain, element_sequence, jitter_sequence, main, millivolts_at_v2,
                        noise_sequence, predict, run_loop, run_three_level, segment_maps, units_at_v2)
from model.loop_search import (amplitudes, dac2_current_ua, fitted_tolerance, offset_draws, power_mean_db, score,
                               search, tolerance, worst_case)
from model.loop_search import main as search_main
from model.sndr import sndr_db, tone_figures

NOMINAL = {"k0": 1.4, "k1": 3.2, "rho": 1.0, "alpha": 0.56, "gain": 178.0, "ugf_t": 1.56}
CLOCKS = 2**14


def tone_sndr(bits):
    return sndr_db(bits, clock_hz=1.0, band_hz=BAND_FRACTION, tone_hz=TONE_CYCLES_PER_CLOCK)


def floor_db(noise_power):
    return 10 * np.log10(0.5**2 / 2 / noise_power)


@pytest.mark.parametrize("dc", [0.25, -0.5])
def test_dc_input_gives_its_mean(dc):
    bits, _ = run_loop([NOMINAL], 1024, dc=dc)
    assert bits.mean() == pytest.approx(dc, abs=0.01)


def test_worst_case_in_both_orders():
    assert worst_case([61.0, 58.5, 64.0]) == (58.5, 1)
    assert worst_case([64.0, 58.5, 61.0]) == (58.5, 1)
    assert worst_case([58.5, 61.0]) == (58.5, 0)
    assert worst_case([61.0, 58.5]) == (58.5, 1)
    with pytest.raises(ValueError):
        worst_case([])


def test_direct_path_restores_the_textbook_loop():
    # The (1 - 1/z)^2 loop with half a period of delay wants k0 near 0.98
    # with k1 = 2.05; no direct path, or one of the wrong sign, loses much.
    rows = search([0.0, 0.98, -0.98], [2.05], [1.0], [0.52, 0.56], gain=178.0, ugf_t=1.56, clocks=2**14,
                  nominal=(1.0, 0.56))
    by_k0 = {row["k0"]: row["worst_db"] for row in rows}
    assert by_k0[0.98] > 62
    assert by_k0[0.0] < by_k0[0.98] - 8
    assert by_k0[-0.98] < by_k0[0.98] - 8


@pytest.mark.parametrize("rho", [0.72, 1.53])
def test_open_integrator_gain_is_ota_gain(rho):
    # the noise input enters x1 as the signal does; 40 time constants leave the DC gain
    gain = 10 ** 1.5
    time_constant = gain * rho * FULL_SCALE_V / V1_UNIT_V
    _, _, noise_map = segment_maps(2.2, rho, gain, 2 * np.pi * 3.0, 40 * time_constant, 0.0)
    assert noise_map[0] * V1_UNIT_V / FULL_SCALE_V == pytest.approx(gain, rel=0.01)


def test_alpha_outside_the_period_is_refused():
    with pytest.raises(ValueError):
        run_loop([dict(NOMINAL, alpha=1.2)], 16)


# NOISE AND JITTER

def test_noise_sequence_has_its_band_power():
    # no loop: a tone plus the sequence, against the rms given for the band
    clocks = np.arange(2**16)
    tone = 0.5 * np.sin(2 * np.pi * TONE_CYCLES_PER_CLOCK * clocks)
    noise = noise_sequence(1000.0, 2**16, seed=3)
    expected = floor_db((1000e-6 / FULL_SCALE_V) ** 2)
    assert tone_sndr(tone + noise) == pytest.approx(expected, abs=0.6)


def test_loop_noise_sets_the_floor():
    noise = noise_sequence(3000.0, CLOCKS, seed=5)
    bits, _ = run_loop([NOMINAL], CLOCKS, noise=noise)
    expected = floor_db((3000e-6 / FULL_SCALE_V) ** 2)
    assert tone_sndr(bits[0]) == pytest.approx(expected, abs=1.0)

    # the loop passes the noise as it passes the tone
    tone = 0.5 * np.sin(2 * np.pi * TONE_CYCLES_PER_CLOCK * np.arange(CLOCKS))
    assert tone_sndr(bits[0]) == pytest.approx(tone_sndr(tone + noise), abs=0.3)


def test_doubled_noise_loses_six_db():
    low, _ = run_loop([NOMINAL], CLOCKS, noise=noise_sequence(2000.0, CLOCKS, seed=9))
    high, _ = run_loop([NOMINAL], CLOCKS, noise=noise_sequence(4000.0, CLOCKS, seed=9))
    assert tone_sndr(low[0]) - tone_sndr(high[0]) == pytest.approx(6.02, abs=0.3)


def test_jitter_sets_the_nrz_floor():
    # Each edge moves (d[n] - d[n-1]) dt / T of charge into the first integrator.
    rms_ps = 100.0
    bits, _ = run_loop([NOMINAL], CLOCKS, jitter=jitter_sequence(rms_ps, CLOCKS, seed=4))
    steps = np.mean(np.diff(bits[0].astype(float)) ** 2)
    expected = floor_db(steps * (rms_ps * 1e-3 / 7.8125) ** 2 * 2 * BAND_FRACTION)
    assert tone_sndr(bits[0]) == pytest.approx(expected, abs=1.0)


def test_jitter_lowers_the_sndr():
    clean, _ = run_loop([NOMINAL], CLOCKS)
    jittered, _ = run_loop([NOMINAL], CLOCKS, jitter=jitter_sequence(50.0, CLOCKS))
    assert tone_sndr(jittered[0]) < tone_sndr(clean[0]) - 6


def test_seeds_repeat():
    assert np.array_equal(noise_sequence(51.6, 100), noise_sequence(51.6, 100))
    assert np.array_equal(jitter_sequence(5.0, 100), jitter_sequence(5.0, 100))
    assert not np.array_equal(noise_sequence(51.6, 100, seed=1), noise_sequence(51.6, 100, seed=2))


def test_negative_noise_or_jitter_is_refused():
    with pytest.raises(ValueError):
        noise_sequence(-1.0, 16)
    with pytest.raises(ValueError):
        jitter_sequence(-1.0, 16)
    with pytest.raises(ValueError):
        run_loop([NOMINAL], 16, noise=np.zeros(15))


# DIRECT-PATH SCALING

def test_direct_gain_follows_rc():
    assert direct_gain(1.4, 1.54, "fixed") == pytest.approx(1.4)
    assert direct_gain(1.4, 1.54, "track") == pytest.approx(1.4 / 1.54)
    assert direct_gain(1.4, 0.71, "track2") == pytest.approx(1.4 / 0.71**2)
    with pytest.raises(ValueError):
        direct_gain(1.4, 1.0, "tracking")


@pytest.mark.parametrize("scaling, power", [("fixed", 0), ("track", 1), ("track2", 2)])
@pytest.mark.parametrize("rho", [0.71, 1.54])
def test_scaled_loop_is_a_nominal_loop(scaling, power, rho):
    # Without leakage, the comparator only sees the sign, so the loop at rho with
    # k0 / rho^p is the nominal loop with k0 rho^(2 - p) and k1 rho. Rounding
    # may flip a bit near a tie, a wrong scaling flips many.
    ideal = dict(NOMINAL, k0=1.3, k1=2.2, gain=np.inf)
    scaled, _ = run_loop([dict(ideal, rho=rho, scaling=scaling)], 4096)
    nominal, _ = run_loop([dict(ideal, k0=1.3 * rho ** (2 - power), k1=2.2 * rho)], 4096)
    assert np.count_nonzero(scaled != nominal) < 40


def test_tracking_direct_path_holds_the_worst_case():
    settings = {"gain": 178.0, "ugf_t": 2.34, "clocks": CLOCKS, "nominal": (0.71, 0.52)}
    fixed = search([1.4], [2.0], [0.71, 1.54], [0.52, 0.60], scaling="fixed", **settings)[0]
    track = search([1.4], [2.0], [0.71, 1.54], [0.52, 0.60], scaling="track", **settings)[0]
    assert track["worst_db"] > fixed["worst_db"] + 4


# SEARCH

def test_search_picks_the_worst_corner_in_both_orders():
    settings = {"gain": 178.0, "ugf_t": 2.34, "clocks": 2**13, "nominal": (1.0, 0.56)}
    forward = search([1.4], [2.0], [1.0, 1.54], [0.56], **settings)[0]
    backward = search([1.4], [2.0], [1.54, 1.0], [0.56], **settings)[0]
    alone = {rho: search([1.4], [2.0], [rho], [0.56], **dict(settings, nominal=(rho, 0.56)))[0]["worst_db"]
             for rho in (1.0, 1.54)}
    assert alone[1.0] != pytest.approx(alone[1.54], abs=0.5)
    worst_rho = min(alone, key=alone.get)
    for row in (forward, backward):
        assert row["worst_db"] == pytest.approx(alone[worst_rho])
        assert row["worst_rho"] == worst_rho
        assert row["nominal_db"] == pytest.approx(alone[1.0])


def test_amplitudes_sit_half_a_db_apart():
    low, middle, high = amplitudes()
    assert middle == 0.5
    assert 20 * np.log10(high / low) == pytest.approx(1.0)


def test_each_case_keeps_its_amplitude():
    cases = [dict(NOMINAL, amplitude=0.5), dict(NOMINAL, amplitude=0.25)]
    bits, _ = run_loop(cases, CLOCKS)
    tone = np.sin(2 * np.pi * TONE_CYCLES_PER_CLOCK * np.arange(CLOCKS))
    correlation = bits @ tone / (CLOCKS / 2)
    assert correlation == pytest.approx([0.5, 0.25], abs=0.01)


@pytest.mark.parametrize("grids", [
    ([], [2.0], [1.0], [0.56]),
    ([1.4], [], [1.0], [0.56]),
    ([1.4], [2.0], [], [0.56]),
    ([1.4], [2.0], [1.0], []),
])
def test_empty_grid_is_refused(grids):
    with pytest.raises(ValueError):
        search(*grids, gain=178.0, ugf_t=2.34, clocks=64, nominal=(1.0, 0.56))


def test_bad_cases_are_refused():
    for alpha in (0.0, 1.0, -0.1):
        with pytest.raises(ValueError):
            run_loop([dict(NOMINAL, alpha=alpha)], 16)
    with pytest.raises(ValueError):
        run_loop([dict(NOMINAL, rho=0.0)], 16)
    with pytest.raises(ValueError):
        run_loop([], 16)
    with pytest.raises(ValueError):
        score([(1.4, 2.0)], [(1.0, 0.56, 0.5)], 178.0, 2.34, 64, nominal=(1.54, 0.56, 0.5))
    with pytest.raises(ValueError):
        score([(1.4, 2.0)], [(1.0, 0.56, 0.5)], 178.0, 2.34, 64, nominal=(1.0, 0.56, 0.5), scaling="volts")


# CIRCUIT RATIOS AND PREDICTION

def test_dac2_current_names_the_circuit_ratio():
    assert dac2_current_ua(3.2) == pytest.approx(80.0)
    assert dac2_current_ua(2.0) == pytest.approx(50.0)


def test_prediction_of_the_transistor_record(capsys):
    figures = predict(1.4, 3.2, 1.0, 0.56, "fixed", 10 ** (45 / 20), 300 / 128)
    assert figures["sndr_db"] > 55
    assert figures["snr_db"] > figures["sndr_db"] - 0.5
    assert figures["h2_dbc"] < -70
    assert main(["--predict", "--rho", "1.0", "--alpha", "0.56"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(figures["sndr_db"], abs=0.01)
    assert {"snr_db", "h2_dbc", "h3_dbc"} <= printed.keys()


def test_edge_skew_makes_the_second_harmonic():
    # an NRZ DAC whose rising edge lags its falling edge by D adds an H2 of
    # about 0.25 D / T against a -6 dBFS tone
    gain, ugf_t = 10 ** (45 / 20), 300 / 128
    clean = predict(1.3, 2.2, 1.0, 0.54, "track", gain, ugf_t, clocks=2**13)
    skewed = predict(1.3, 2.2, 1.0, 0.54, "track", gain, ugf_t, clocks=2**13, skew_ps=20.0)
    expected = 20 * np.log10(0.25 * 20.0 / 7812.5)
    assert clean["h2_dbc"] < -80
    assert skewed["h2_dbc"] == pytest.approx(expected, abs=3)
    assert skewed["sndr_db"] < clean["sndr_db"] - 3


def test_edge_skew_of_either_sign_gives_the_same_harmonic():
    gain, ugf_t = 10 ** (45 / 20), 300 / 128
    late = predict(1.3, 2.2, 1.0, 0.54, "track", gain, ugf_t, clocks=2**13, skew_ps=15.0)
    early = predict(1.3, 2.2, 1.0, 0.54, "track", gain, ugf_t, clocks=2**13, skew_ps=-15.0)
    assert late["h2_dbc"] == pytest.approx(early["h2_dbc"], abs=2)


# THREE-LEVEL QUANTIZER

THREE_LEVEL = dict(NOMINAL, k0=1.3, k1=2.2, gain=np.inf, scaling="track", threshold=0.5, threshold_scaling="track")


def test_codes_follow_the_corrected_table():
    high, code = correct_code([0, 0, 1, 1], [0, 1, 1, 0])
    assert code.tolist() == [-1, 0, 1, -1]
    assert high.tolist() == [False, False, True, False]


def test_high_without_low_gives_minus_one_and_both_elements_negative():
    for swapping in (True, False):
        codes, element_a, element_b = element_sequence([1, 1, 1], [0, 0, 0], swapping)
        assert codes.tolist() == [-1, -1, -1]
        assert not element_a.any() and not element_b.any()
        assert dac_level(element_a, element_b).tolist() == [-1.0, -1.0, -1.0]

    # the toggle must not flip on a corrected code
    codes, element_a, element_b = element_sequence([0, 1, 0], [1, 0, 1])
    assert codes.tolist() == [0, -1, 0]
    assert element_a.tolist() == [False, False, True]
    assert element_b.tolist() == [True, False, False]


def test_loop_with_crossed_offsets_holds_minus_one():
    # H always high and L always low: the corrected code is -1 on every clock, so
    # the loop runs away, and the offsets are made far larger than y2 gets in 32 clocks
    case = dict(THREE_LEVEL, offset_high=1e4, offset_low=-1e4)
    codes, peak = run_three_level([case], 32)
    assert np.all(codes == -1)
    assert peak[0, 1] < 1e3


def test_dac_levels_of_each_code():
    assert dac_level(True, True, 0.02) == pytest.approx(1.0)
    assert dac_level(False, False, 0.02) == pytest.approx(-1.0)
    assert dac_level(True, False, 0.02) == pytest.approx(0.01)
    assert dac_level(False, True, 0.02) == pytest.approx(-0.01)


def positive_count_gap(element_a, element_b):
    return np.abs(np.cumsum(element_a.astype(int) - element_b.astype(int))).max()


def test_swapping_balances_the_elements():
    rng = np.random.default_rng(7)
    high, low = rng.integers(0, 2, 2000), rng.integers(0, 2, 2000)
    _, element_a, element_b = element_sequence(high, low)
    assert positive_count_gap(element_a, element_b) <= 1

    # codes 0, 0, +1, 0, -1, 0, 0, 0, -1 (with one crossed pair), +1, 0
    high = [0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0]
    low = [1, 1, 1, 1, 0, 1, 1, 1, 0, 1, 1]
    codes, element_a, element_b = element_sequence(high, low)
    assert codes.tolist() == [0, 0, 1, 0, -1, 0, 0, 0, -1, 1, 0]
    assert element_a.tolist() == [False, True, True, False, False, True, False, True, False, True, False]
    assert positive_count_gap(element_a, element_b) <= 1

    # without swapping B takes every code 0
    _, element_a, element_b = element_sequence(high, low, swapping=False)
    assert np.sum(element_b) - np.sum(element_a) == 7


def test_three_level_noise_lies_under_the_single_bit_noise():
    # Halving the quantizer step quarters the quantization error power, 6 dB.
    # Over three noiseless records at the single-bit coefficients it comes out
    # at 6.7 dB; each record moves by up to 2 dB with the tone's amplitude, so
    # 4 to 9.5 dB is allowed.
    clocks = 2**14
    single = [dict(NOMINAL, k0=1.3, k1=2.2, gain=np.inf, scaling="track", amplitude=amplitude)
              for amplitude in amplitudes()]
    bits, _ = run_loop(single, clocks)
    codes, _ = run_three_level([dict(case, threshold=0.5, threshold_scaling="track") for case in single], clocks)
    gain_db = power_mean_db([tone_sndr(record) for record in codes]) - power_mean_db([tone_sndr(record) for record in bits])
    assert 4.0 < gain_db < 9.5


@pytest.mark.parametrize("dc", [0.3, -0.45])
def test_three_level_dc_input_gives_its_mean(dc):
    codes, _ = run_three_level([dict(THREE_LEVEL, mismatch=0.1)], 4096, dc=dc)
    assert codes.mean() == pytest.approx(dc, abs=0.002)
    assert set(np.unique(codes)) <= {-1, 0, 1}


@pytest.mark.parametrize("mismatch", [0.1, -0.1])
def test_unswapped_mismatch_offsets_the_mean(mismatch):
    # With s held at 0 every code 0 puts out -m/2, so the codes' mean settles at (m/2) p0
    codes, _ = run_three_level([dict(THREE_LEVEL, mismatch=mismatch, swapping=False)], 4096, dc=0.0)
    zeros = np.mean(codes == 0)
    assert zeros > 0.1
    assert codes.mean() == pytest.approx(mismatch / 2 * zeros, abs=0.001)


def test_swapping_shapes_the_mismatch():
    clocks = 2**14
    cases = [dict(THREE_LEVEL, amplitude=amplitude, mismatch=mismatch, swapping=swapping)
             for mismatch, swapping in ((0.0, True), (0.01, True), (0.01, False))
             for amplitude in amplitudes()]
    codes, _ = run_three_level(cases, clocks)
    matched, swapped, fixed = power_mean_db(np.reshape([tone_sndr(record) for record in codes], (3, 3)), axis=1)
    assert matched - swapped < 3
    assert matched - fixed > 10


def test_three_level_jitter_sets_the_nrz_floor():
    # every element edge moves by the same dt, so the floor follows the code steps
    rms_ps = 100.0
    codes, _ = run_three_level([THREE_LEVEL], CLOCKS, jitter=jitter_sequence(rms_ps, CLOCKS, seed=4))
    steps = np.mean(np.diff(codes[0].astype(float)) ** 2)
    expected = floor_db(steps * (rms_ps * 1e-3 / 7.8125) ** 2 * 2 * BAND_FRACTION)
    assert tone_sndr(codes[0]) == pytest.approx(expected, abs=1.0)


def test_three_level_edge_skew_of_either_sign_makes_the_second_harmonic():
    skew = 20e-3 / 7.8125
    cases = [THREE_LEVEL, dict(THREE_LEVEL, skew=skew), dict(THREE_LEVEL, skew=-skew)]
    codes, _ = run_three_level(cases, 2**13)
    clean, late, early = (tone_figures(record, clock_hz=1.0, band_hz=BAND_FRACTION, tone_hz=TONE_CYCLES_PER_CLOCK)
                          for record in codes)
    assert late["h2_dbc"] > clean["h2_dbc"] + 20
    assert late["h2_dbc"] == pytest.approx(early["h2_dbc"], abs=2)


def test_thresholds_follow_their_scaling():
    # a fixed threshold at RC 1.54 is a tracking one of 1.54 times the value
    fixed = dict(THREE_LEVEL, rho=1.54, threshold=0.5, threshold_scaling="fixed")
    track = dict(THREE_LEVEL, rho=1.54, threshold=0.5 * 1.54, threshold_scaling="track")
    halved = dict(THREE_LEVEL, rho=1.54, threshold=0.5, threshold_scaling="track")
    codes, _ = run_three_level([fixed, track, halved], 2048)
    assert np.array_equal(codes[0], codes[1])
    assert np.count_nonzero(codes[0] != codes[2]) > 100


def test_offset_units():
    assert millivolts_at_v2(1.0) == pytest.approx(V2_UNIT_V * 1e3)
    assert units_at_v2(millivolts_at_v2(0.37)) == pytest.approx(0.37)


def test_garbled_decisions_are_refused():
    with pytest.raises(ValueError):
        correct_code([0, 2], [1, 1])
    with pytest.raises(ValueError):
        correct_code([1, 0], [1])
    with pytest.raises(ValueError):
        element_sequence([0.5], [1])


def test_bad_three_level_cases_are_refused():
    without = {key: value for key, value in THREE_LEVEL.items() if key != "threshold"}
    for case in (without, dict(THREE_LEVEL, threshold_scaling="volts"), dict(THREE_LEVEL, offset_high=np.nan),
                 dict(THREE_LEVEL, mismatch=np.inf)):
        with pytest.raises(ValueError):
            run_three_level([case], 16)
    with pytest.raises(ValueError):
        run_three_level([], 16)
    with pytest.raises(ValueError):
        run_three_level([THREE_LEVEL], 16, jitter=np.zeros(8))


# TARGETS

def test_power_mean_of_two_records():
    assert power_mean_db([60.0, 60.0]) == pytest.approx(60.0)
    assert power_mean_db([60.0, 70.0]) == pytest.approx(62.596, abs=0.001)
    assert power_mean_db([70.0, 60.0]) == pytest.approx(62.596, abs=0.001)


def test_tolerance_interpolates_the_first_crossing():
    assert tolerance([1.0, 2.0, 4.0], [0.1, 0.3, 0.7]) == pytest.approx(3.0)
    assert tolerance([1.0, 2.0], [1.0, 2.0]) == pytest.approx(0.5)
    assert tolerance([1.0, 2.0, 3.0], [0.2, 0.6, 0.4]) == pytest.approx(1.75)
    assert tolerance([1.0, 2.0], [-0.2, 0.1]) is None


def sweep_figures(values, floor, slope):
    return -10 * np.log10(floor * (1 + slope * np.asarray(values) ** 2))


def test_fit_finds_the_quadratic_loss():
    # noise power 1e-7 (1 + 0.05 v^2): 0.5 dB is lost where 0.05 v^2 = 10^0.05 - 1
    values = [0.5, 1.0, 2.0, 4.0, 8.0]
    expected = np.sqrt((10**0.05 - 1) / 0.05)
    assert fitted_tolerance(values, sweep_figures(values, 1e-7, 0.05), 70.0) == pytest.approx(expected, rel=1e-6)

    # twice the error power gives 1/sqrt(2) of the value
    half = fitted_tolerance(values, sweep_figures(values, 1e-7, 0.1), 70.0)
    assert half == pytest.approx(expected / np.sqrt(2), rel=1e-6)

    # the fit ends at the first point that loses 3 dB (8, at 6.2 dB), so 16 does not enter it
    longer = values + [16.0]
    bent = sweep_figures(longer, 1e-7, 0.05)
    bent[-1] -= 10
    assert fitted_tolerance(longer, bent, 70.0) == pytest.approx(expected, rel=1e-6)
    bent[-2] -= 10
    assert fitted_tolerance(longer, bent, 70.0) != pytest.approx(expected, rel=0.05)


def test_fit_beyond_the_sweep_or_without_loss_gives_none():
    values = [0.5, 1.0]
    assert fitted_tolerance(values, sweep_figures(values, 1e-7, 0.05), 70.0) is None
    assert fitted_tolerance(values, [70.2, 70.1], 70.0) is None


def test_bad_sweeps_are_refused():
    with pytest.raises(ValueError):
        fitted_tolerance([1.0, 2.0], [69.0], 70.0)
    with pytest.raises(ValueError):
        fitted_tolerance([1.0, 2.0], [69.0, 68.0], np.nan)
    for values, losses in (([], []), ([1.0, 2.0], [0.1]), ([2.0, 1.0], [0.1, 0.6]), ([0.0, 1.0], [0.0, 0.6]),
                           ([1.0, 2.0], [0.1, np.nan])):
        with pytest.raises(ValueError):
            tolerance(values, losses)


def test_offset_draws_repeat():
    assert np.array_equal(offset_draws(), offset_draws())
    assert offset_draws(4).shape == (4, 2)
    with pytest.raises(ValueError):
        offset_draws(0)


@pytest.mark.parametrize("argv", [["--target-seeds", "1"], ["--three-level-top", "0"], ["--clocks", "many"],
                                  ["--scaling", "volts"]])
def test_garbled_search_arguments_stop_the_run(argv):
    with pytest.raises(SystemExit) as stop:
        search_main(argv)
    assert stop.value.code != 0
