"""Quiet model tones at ss_hot over small steps of one parameter, to see the spread of H3."""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.run import ModelError, build, parameters_from_blocks, run  # noqa: E402
from model.sndr import tone_figures  # noqa: E402
from model.sweep import TONE_HZ, read_block_figures  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", help="a model_tone log holding the corner's block figures")
    parser.add_argument("--vary", default="ALPHA", help="parameter stepped about its block figure")
    parser.add_argument("--steps", default="-0.003,-0.002,-0.001,0,0.001,0.002,0.003",
                        help="added to the parameter, comma separated")
    parser.add_argument("--set", action="append", default=[], help="NAME=VALUE held for every run")
    args = parser.parse_args(argv)

    try:
        figures = read_block_figures(args.figures)
        fixed = {"NOISE_UV": 0.0, "JITTER_PS": 0.0}
        for item in args.set:
            name, value = item.split("=")
            fixed[name] = float(value)
        base = parameters_from_blocks(figures, **fixed)
        rows = []
        with tempfile.TemporaryDirectory() as work:
            for step in (float(text) for text in args.steps.split(",")):
                parameters = dict(base)
                parameters[args.vary] = base[args.vary] + step
                model = build(work, parameters)
                bits, _ = run(model, work, "tone", 2**12, amplitude=0.5)
                result = tone_figures(2.0 * bits - 1.0, tone_hz=TONE_HZ)
                rows.append((parameters[args.vary], result))
                print(f"{args.vary} = {parameters[args.vary]:.5g}: sndr {result['sndr_db']:.2f} dB, "
                      f"snr {result['snr_db']:.2f} dB, h2 {result['h2_dbc']:.2f} dBc, h3 {result['h3_dbc']:.2f} dBc")
    except (ModelError, ValueError) as error:
        print(f"model_spread: {error}", file=sys.stderr)
        return 1

    h3 = np.array([result["h3_dbc"] for _, result in rows])
    power = 10 * np.log10(np.mean(10 ** (h3 / 10)))
    print(f"h3_dbc: mean of power {power:.2f}, median {np.median(h3):.2f}, from {h3.min():.2f} to {h3.max():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
