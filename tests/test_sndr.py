from pathlib import Path

import numpy as np
import pytest

from model.sndr import (FFT_POINTS, BitstreamError, harmonic_bins, harmonics_dbc, main, read_bitstream, snr_db,
                        sndr_db, tone_figures)
from tests.cases.generate import AMPLITUDE

CASES = Path(__file__).resolve().parent / "cases"

TONE_HZ = 250e3
CLOCK_HZ = 128e6
NOISE_BINS = 512 + 1 - 3 - 5    # in-band bins less DC and the tone's five


def tone(amplitude, sign=1.0):
    clocks = np.arange(FFT_POINTS)
    return sign * amplitude * np.sin(2 * np.pi * TONE_HZ / CLOCK_HZ * clocks + 0.3)


def expected_db(signal_power, noise_variance):
    return 10 * np.log10(signal_power / (noise_variance * 2 * NOISE_BINS / FFT_POINTS))


def write_bits(path, bits):
    path.write_text("\n".join(str(bit) for bit in bits) + "\n")
    return path


def test_sine_in_white_noise():
    generator = np.random.default_rng(3)
    sigma = 0.01
    samples = tone(0.5) + sigma * generator.standard_normal(FFT_POINTS)
    assert sndr_db(samples) == pytest.approx(expected_db(0.125, sigma**2), abs=0.5)


def test_known_bitstream():
    bits = read_bitstream(CASES / "tone_known.txt")
    assert sndr_db(bits) == pytest.approx(expected_db(AMPLITUDE**2 / 2, 1 - AMPLITUDE**2 / 2), abs=0.5)


def test_half_amplitude_loses_six_db(tmp_path):
    generator = np.random.default_rng(5)
    noise = 0.01 * generator.standard_normal(FFT_POINTS)
    full = sndr_db(tone(0.5) + noise)
    half = sndr_db(tone(0.25) + noise)
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_inverted_tone_gives_same_sndr():
    upright = read_bitstream(CASES / "tone_known.txt")
    inverted = read_bitstream(CASES / "tone_inverted.txt")
    assert np.array_equal(inverted, -upright)
    assert sndr_db(inverted) == pytest.approx(sndr_db(upright), abs=1e-9)


def test_bits_map_one_to_plus_one(tmp_path):
    bits = read_bitstream(write_bits(tmp_path / "ones.txt", [1] * 10 + [0] * (FFT_POINTS - 10)))
    assert bits[0] == 1.0 and bits[-1] == -1.0


def test_truncated_file_fails():
    path = CASES / "tone_truncated.txt"
    with pytest.raises(BitstreamError, match="65535 bits"):
        read_bitstream(path)
    assert main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(BitstreamError):
        read_bitstream(tmp_path / "absent.txt")
    assert main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails():
    path = CASES / "tone_garbled.txt"
    with pytest.raises(BitstreamError, match="other than 0 and 1"):
        read_bitstream(path)
    assert main([str(path)]) == 1


def test_tone_outside_band_is_refused():
    with pytest.raises(ValueError):
        sndr_db(tone(0.5), tone_hz=3e6)


def test_command_prints_figure(capsys):
    assert main([str(CASES / "tone_known.txt")]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("sndr_db = ")
    assert float(printed.split("=")[1]) == pytest.approx(expected_db(0.125, 0.875), abs=0.5)


# HARMONICS

def harmonic(order, level_dbc, amplitude=0.5, phase=0.7):
    clocks = np.arange(FFT_POINTS)
    return amplitude * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * order * TONE_HZ / CLOCK_HZ * clocks + phase)


def test_known_harmonics():
    generator = np.random.default_rng(13)
    samples = tone(0.5) + harmonic(2, -60) + harmonic(3, -70) + 1e-5 * generator.standard_normal(FFT_POINTS)
    for record in (samples, -samples):
        h2, h3 = harmonics_dbc(record)
        assert h2 == pytest.approx(-60, abs=0.5)
        assert h3 == pytest.approx(-70, abs=0.5)


def test_inverted_tone_gives_same_harmonics(tmp_path):
    generator = np.random.default_rng(17)
    wanted = tone(0.5) + harmonic(2, -20)
    upright = (generator.random(FFT_POINTS) < (1 + wanted) / 2).astype(int)
    up = read_bitstream(write_bits(tmp_path / "up.txt", upright))
    down = read_bitstream(write_bits(tmp_path / "down.txt", 1 - upright))
    assert harmonics_dbc(up)[0] == pytest.approx(-20, abs=3.0)
    assert harmonics_dbc(down) == pytest.approx(harmonics_dbc(up), abs=1e-9)
    assert tone_figures(down) == pytest.approx(tone_figures(up), abs=1e-9)


def test_snr_leaves_out_the_harmonics():
    generator = np.random.default_rng(19)
    sigma = 0.001
    clean = tone(0.5) + sigma * generator.standard_normal(FFT_POINTS)
    distorted = clean + harmonic(2, -50) + harmonic(4, -55)
    floor = expected_db(0.125, sigma**2)
    assert sndr_db(distorted) == pytest.approx(-10 * np.log10(10**-5 + 10**-5.5 + 10 ** (-floor / 10)), abs=0.3)
    assert snr_db(distorted) == pytest.approx(floor, abs=0.5)
    assert snr_db(clean) == pytest.approx(sndr_db(clean), abs=0.2)


def test_harmonic_folds_about_nyquist():
    assert list(harmonic_bins(10, 2, 64)) == [18, 19, 20, 21, 22]
    assert list(harmonic_bins(20, 2, 64)) == [22, 23, 24, 25, 26]
    assert list(harmonic_bins(11, 3, 64)) == [29, 30, 31, 32]


def test_harmonics_of_short_record_are_refused():
    with pytest.raises(ValueError):
        harmonics_dbc(tone(0.5)[:1000])
    with pytest.raises(ValueError):
        snr_db(tone(0.5)[:1000])
