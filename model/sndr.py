"""SNDR of a modulator bitstream from a 2^16-point FFT."""

import argparse
import sys

import numpy as np

FFT_POINTS = 2**16
CLOCK_HZ = 128e6
BAND_HZ = 1e6

# Hann's main lobe is four bins wide, so two bins either side of the tone
# and the first three bins (DC and its lobe) are left out of the noise.
TONE_HALF_WIDTH = 2
DC_BINS = 3


class BitstreamError(ValueError):
    pass


def read_bitstream(path, points=FFT_POINTS):
    """Bits as +1/-1 from a text file of 0 and 1, whitespace ignored."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BitstreamError(f"cannot read {path}: {error.strerror}") from error

    symbols = "".join(text.split())
    bad = set(symbols) - {"0", "1"}
    if bad:
        raise BitstreamError(f"{path}: characters other than 0 and 1: {''.join(sorted(bad))[:20]!r}")
    if len(symbols) < points:
        raise BitstreamError(f"{path}: {len(symbols)} bits, {points} needed")

    bits = np.frombuffer(symbols[:points].encode(), dtype=np.uint8) - ord("0")
    return 2.0 * bits - 1.0


def spectrum(samples):
    """One-sided power per bin of the Hann-windowed record."""
    count = len(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return np.abs(np.fft.rfft(samples * window)) ** 2


def sndr_db(samples, clock_hz=CLOCK_HZ, band_hz=BAND_HZ, tone_hz=None):
    """Tone power over all other in-band power, in dB.

    The tone bin is the largest in-band bin above DC unless tone_hz is given.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 64 or count & (count - 1):
        raise ValueError(f"record length {count} is not a power of two of at least 64")

    power = spectrum(samples)
    band_edge = int(np.floor(band_hz / clock_hz * count))
    if band_edge <= DC_BINS + 2 * TONE_HALF_WIDTH:
        raise ValueError("band too narrow for this record length")

    if tone_hz is None:
        tone = DC_BINS + int(np.argmax(power[DC_BINS:band_edge + 1]))
    else:
        tone = int(round(tone_hz / clock_hz * count))
        if not DC_BINS + TONE_HALF_WIDTH <= tone <= band_edge - TONE_HALF_WIDTH:
            raise ValueError(f"tone at bin {tone} is not inside the band")

    signal_bins = np.arange(tone - TONE_HALF_WIDTH, tone + TONE_HALF_WIDTH + 1)
    noise_mask = np.zeros(len(power), dtype=bool)
    noise_mask[DC_BINS:band_edge + 1] = True
    noise_mask[signal_bins] = False

    signal = power[signal_bins].sum()
    noise = power[noise_mask].sum()
    if noise <= 0:
        return float("inf")
    return 10 * np.log10(signal / noise)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bitstream", help="text file of 0 and 1, at least 2^16 bits")
    parser.add_argument("--tone-hz", type=float, default=None)
    args = parser.parse_args(argv)

    try:
        bits = read_bitstream(args.bitstream)
    except BitstreamError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr_db(bits, tone_hz=args.tone_hz):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
