"""The model in mode 1 on a -6 dBFS tone at the chosen point's thresholds, over noise and jitter seeds."""

import argparse
import sys
import tempfile

import numpy as np

from model.run import ModelError, build, run, three_level_parameters
from model.sndr import tone_figures

TONE_HZ = 250e3
TONE_AMPLITUDE = 0.5


def parse_setting(text):
    name, _, value = text.partition("=")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=NUMBER") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rho", type=float, default=1.0, help="RC over nominal; the thresholds follow it")
    parser.add_argument("--noise-uv", type=float, default=40.0, help="first integrator, rms over 1 MHz")
    parser.add_argument("--jitter-ps", type=float, default=5.0, help="rms, every element edge")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4])
    parser.add_argument("--clocks", type=int, default=2**16)
    parser.add_argument("--set", type=parse_setting, action="append", default=[],
                        help="NAME=NUMBER, any other model parameter")
    args = parser.parse_args(argv)
    if args.clocks <= 0 or min(args.seeds) <= 0:
        parser.error("--clocks and every seed must be positive")

    try:
        parameters = three_level_parameters(RHO=args.rho, NOISE_UV=args.noise_uv, JITTER_PS=args.jitter_ps,
                                            **dict(args.set))
        rows = []
        with tempfile.TemporaryDirectory() as work:
            model = build(work, parameters)
            for seed in args.seeds:
                codes, peaks = run(model, work, "tone", args.clocks, amplitude=TONE_AMPLITUDE, seed=seed, mode=1)
                rows.append((seed, tone_figures(codes.astype(float), tone_hz=TONE_HZ), np.mean(codes == 0), peaks))
    except ModelError as error:
        print(f"three_level: {error}", file=sys.stderr)
        return 1

    print("| seed | SNDR (dB) | SNR (dB) | H2 (dBc) | H3 (dBc) | zero codes | peak y1 (V) | peak y2 (V) |")
    print("|---|---|---|---|---|---|---|---|")
    for seed, figures, zeros, peaks in rows:
        print(f"| {seed} | {figures['sndr_db']:.1f} | {figures['snr_db']:.1f} | {figures['h2_dbc']:.1f} | "
              f"{figures['h3_dbc']:.1f} | {zeros:.3f} | {peaks['peak_y1_v']:.3f} | {peaks['peak_y2_v']:.3f} |")
    sndr = np.array([figures["sndr_db"] for _, figures, _, _ in rows])
    print(f"\nsndr_db_mean = {sndr.mean():.2f}")
    print(f"sndr_db_power_mean = {-10 * np.log10(np.mean(10 ** (-sndr / 10))):.2f}")
    print(f"sndr_db_min = {sndr.min():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
