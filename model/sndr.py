"""SNDR of a modulator bitstream or three-level code record from a 2^16-point FFT."""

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
HARMONICS_EXCLUDED = (2, 3, 4)


class BitstreamError(ValueError):
    pass


def read_symbols(path, points, allowed, name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BitstreamError(f"cannot read {path}: {error.strerror}") from error

    symbols = "".join(text.split())
    bad = set(symbols) - set(allowed)
    if bad:
        raise BitstreamError(f"{path}: characters other than {' and '.join(allowed)}: {''.join(sorted(bad))[:20]!r}")
    if len(symbols) < points:
        raise BitstreamError(f"{path}: {len(symbols)} {name}, {points} needed")
    return np.frombuffer(symbols[:points].encode(), dtype=np.uint8) - ord("0")


def read_bitstream(path, points=FFT_POINTS):
    """Bits as +1/-1 from a text file of 0 and 1, whitespace ignored."""
    return 2.0 * read_symbols(path, points, ("0", "1"), "bits") - 1.0


def read_codes(path, points=FFT_POINTS):
    """Three-level codes y = dH' + dL - 1 (-1, 0, +1) from a text file of dH' + dL, whitespace ignored.

    Code +1 and -1 carry the same DAC level as a single bit, so both records share one full scale.
    """
    return read_symbols(path, points, ("0", "1", "2"), "codes") - 1.0


def spectrum(samples):
    """One-sided power per bin of the Hann-windowed record."""
    count = len(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return np.abs(np.fft.rfft(samples * window)) ** 2


def tone_spectrum(samples, clock_hz, band_hz, tone_hz):
    """Power per bin, the tone bin and the last in-band bin.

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
    return power, tone, band_edge


def sndr_db(samples, clock_hz=CLOCK_HZ, band_hz=BAND_HZ, tone_hz=None):
    """Tone power over all other in-band power, in dB.

    The tone bin is the largest in-band bin above DC unless tone_hz is given.
    """
    power, tone, band_edge = tone_spectrum(samples, clock_hz, band_hz, tone_hz)

    signal_bins = np.arange(tone - TONE_HALF_WIDTH, tone + TONE_HALF_WIDTH + 1)
    noise_mask = np.zeros(len(power), dtype=bool)
    noise_mask[DC_BINS:band_edge + 1] = True
    noise_mask[signal_bins] = False

    signal = power[signal_bins].sum()
    noise = power[noise_mask].sum()
    if noise <= 0:
        return float("inf")
    return 10 * np.log10(signal / noise)


def harmonic_bins(tone, order, count):
    """Bins of the order-th harmonic's main lobe, folded about the Nyquist bin."""
    centre = order * tone % count
    if centre > count // 2:
        centre = count - centre
    bins = np.arange(centre - TONE_HALF_WIDTH, centre + TONE_HALF_WIDTH + 1)
    return np.unique(np.clip(bins, 0, count // 2))


def harmonics_dbc(samples, clock_hz=CLOCK_HZ, band_hz=BAND_HZ, tone_hz=None):
    """H2 and H3 in dBc: lobe power at 2 f and 3 f over the tone's lobe power."""
    power, tone, _ = tone_spectrum(samples, clock_hz, band_hz, tone_hz)
    count = 2 * (len(power) - 1)
    signal = power[tone - TONE_HALF_WIDTH:tone + TONE_HALF_WIDTH + 1].sum()
    if signal <= 0:
        raise ValueError("no tone in the record")

    figures = []
    for order in (2, 3):
        harmonic = power[harmonic_bins(tone, order, count)].sum()
        figures.append(10 * np.log10(harmonic / signal) if harmonic > 0 else -np.inf)
    return tuple(figures)


def snr_db(samples, clock_hz=CLOCK_HZ, band_hz=BAND_HZ, tone_hz=None):
    """SNDR with the in-band lobes of H2 to H4 left out of the noise."""
    power, tone, band_edge = tone_spectrum(samples, clock_hz, band_hz, tone_hz)
    count = 2 * (len(power) - 1)

    signal_bins = np.arange(tone - TONE_HALF_WIDTH, tone + TONE_HALF_WIDTH + 1)
    noise_mask = np.zeros(len(power), dtype=bool)
    noise_mask[DC_BINS:band_edge + 1] = True
    noise_mask[signal_bins] = False
    noise_bins = np.count_nonzero(noise_mask)
    for order in HARMONICS_EXCLUDED:
        noise_mask[harmonic_bins(tone, order, count)] = False

    # The noise left is scaled back to the bin count of sndr_db, so that a
    # record without harmonics gives the same figure from both.
    kept = np.count_nonzero(noise_mask)
    if kept == 0:
        raise ValueError("no noise bins left in the band")
    signal = power[signal_bins].sum()
    noise = power[noise_mask].sum() * noise_bins / kept
    if noise <= 0:
        return float("inf")
    return 10 * np.log10(signal / noise)


def tone_figures(samples, clock_hz=CLOCK_HZ, band_hz=BAND_HZ, tone_hz=None):
    """sndr_db, snr_db, h2_dbc and h3_dbc of one tone record."""
    h2, h3 = harmonics_dbc(samples, clock_hz, band_hz, tone_hz)
    return {
        "sndr_db": sndr_db(samples, clock_hz, band_hz, tone_hz),
        "snr_db": snr_db(samples, clock_hz, band_hz, tone_hz),
        "h2_dbc": h2,
        "h3_dbc": h3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bitstream", help="text file of 0 and 1, at least 2^16 bits")
    parser.add_argument("--tone-hz", type=float, default=None)
    parser.add_argument("--codes", action="store_true", help="the file holds three-level codes dH' + dL, 0 to 2")
    args = parser.parse_args(argv)

    try:
        bits = read_codes(args.bitstream) if args.codes else read_bitstream(args.bitstream)
    except BitstreamError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr_db(bits, tone_hz=args.tone_hz):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
