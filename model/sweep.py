"""Long model records outside CI, from the block figures that model_tone printed at a corner."""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

from model.run import (CHARGE_FROM_BLOCKS, FIGURE_LINE, FROM_BLOCKS, HALVES_CHARGE_FROM_BLOCKS, ModelError, build,
                       parameters_from_blocks, run)
from model.sndr import sndr_db, tone_figures
from model.three_level import parse_setting

TONE_HZ = 250e3
JITTER_PS = 5.0
AMPLITUDES_DBFS = tuple(range(-60, -10, 5)) + tuple(np.round(np.arange(-10, 0.01, 0.5), 1))


def read_figures_of(path, names):
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in names:
            figures[match[1]] = float(match[2])
    missing = sorted(set(names) - set(figures))
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return figures


def read_block_figures(path, charge=None):
    """The block figures of one model_tone log; every one the model takes must be there. DAC1's
    transition charge comes from charge, a log that prints it (model_tone's or dac_charge's)."""
    figures = read_figures_of(path, FROM_BLOCKS)
    if charge is not None:
        figures.update(read_figures_of(charge, {**CHARGE_FROM_BLOCKS, **HALVES_CHARGE_FROM_BLOCKS}))
    return figures


def charge_log(figures_log, given, without):
    if without:
        return None
    return given or figures_log


def amplitude_sweep(model, folder, clocks):
    rows = []
    for level in AMPLITUDES_DBFS:
        bits, peaks = run(model, folder, "sweep", clocks, amplitude=10 ** (level / 20))
        rows.append((level, sndr_db(2.0 * bits - 1.0, tone_hz=TONE_HZ), peaks["clipped_steps"]))
    return rows


def overload_point(rows):
    """Lowest amplitude above the peak where SNDR has fallen 6 dB under the peak."""
    peak_index = max(range(len(rows)), key=lambda index: rows[index][1])
    for level, sndr, _ in rows[peak_index:]:
        if sndr < rows[peak_index][1] - 6:
            return level
    return None


def tone_seeds(model, folder, clocks, seeds):
    """Tone figures of the -6 dBFS record for each seed, and their mean and standard deviation."""
    rows = []
    for seed in seeds:
        bits, _ = run(model, folder, "tone", clocks, amplitude=0.5, seed=seed)
        rows.append(tone_figures(2.0 * bits - 1.0, tone_hz=TONE_HZ))
    names = ("sndr_db", "snr_db", "h2_dbc", "h3_dbc")
    table = np.array([[row[name] for name in names] for row in rows])
    return rows, dict(zip(names, table.mean(axis=0))), dict(zip(names, table.std(axis=0, ddof=1)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("amplitude", "tone"),
                        help="amplitude: SNDR from -60 to 0 dBFS; tone: the -6 dBFS record over seeds")
    parser.add_argument("figures", help="a model_tone log holding the corner's block figures")
    parser.add_argument("--clocks", type=int, default=None, help="2^16 for amplitude, 2^12 for tone")
    parser.add_argument("--seeds", type=int, default=8, help="tone: noise and jitter seeds 1 to N")
    parser.add_argument("--quiet", action="store_true", help="tone: one record without noise or jitter")
    parser.add_argument("--charge", help="log with DAC1's transition charge, else the model_tone log itself")
    parser.add_argument("--no-charge", action="store_true", help="leave DAC1's transition charge out")
    parser.add_argument("--set", type=parse_setting, action="append", default=[],
                        help="NAME=NUMBER, a model parameter in place of its block figure")
    args = parser.parse_args(argv)
    settings = dict(args.set)
    if args.seeds < 2 and not args.quiet:
        parser.error("a spread needs at least two seeds")

    try:
        charge = charge_log(args.figures, args.charge, args.no_charge)
        figures = read_block_figures(args.figures, charge)
        print(f"dac1_charge_from = {charge or 'none'}")
        with tempfile.TemporaryDirectory() as work:
            if args.mode == "amplitude":
                parameters = parameters_from_blocks(figures, **{"JITTER_PS": JITTER_PS, **settings})
                model = build(work, parameters)
                rows = amplitude_sweep(model, work, args.clocks or 2**16)
                print("| input (dBFS) | SNDR (dB) | clipped steps |")
                print("|---|---|---|")
                for level, sndr, clipped in rows:
                    print(f"| {level:g} | {sndr:.1f} | {clipped:.0f} |")
                best = max(rows, key=lambda row: row[1])
                overload = overload_point(rows)
                print(f"\npeak_sndr_db = {best[1]:.2f} at {best[0]:g} dBFS")
                print(f"overload_dbfs = {overload:g}" if overload is not None else "overload_dbfs = beyond 0")
            elif args.quiet:
                parameters = parameters_from_blocks(figures, **{**settings, "NOISE_UV": 0.0, "JITTER_PS": 0.0})
                model = build(work, parameters)
                bits, _ = run(model, work, "tone", args.clocks or 2**12, amplitude=0.5)
                for name, value in tone_figures(2.0 * bits - 1.0, tone_hz=TONE_HZ).items():
                    print(f"{name} = {value:.2f}")
            else:
                parameters = parameters_from_blocks(figures, **{"JITTER_PS": JITTER_PS, **settings})
                model = build(work, parameters)
                rows, mean, spread = tone_seeds(model, work, args.clocks or 2**12, range(1, args.seeds + 1))
                print("| seed | SNDR (dB) | SNR (dB) | H2 (dBc) | H3 (dBc) |")
                print("|---|---|---|---|---|")
                for seed, row in enumerate(rows, 1):
                    print(f"| {seed} | {row['sndr_db']:.1f} | {row['snr_db']:.1f} | {row['h2_dbc']:.1f} | {row['h3_dbc']:.1f} |")
                print(f"\nnoise_uv = {parameters['NOISE_UV']:.4g}")
                for name in mean:
                    print(f"{name} = {mean[name]:.2f}")
                    print(f"{name}_spread = {spread[name]:.2f}")
    except ModelError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
