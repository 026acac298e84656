"""Whole modulator on transistors converting a -6 dBFS tone from the reset state."""

import argparse
import sys

from modulator_dc import FULL_SCALE_V, bench_setup, fail, sample_bits, simulate, write_bits

from model.sndr import tone_figures

TONE_HZ = 250e3
TONE_AMPLITUDE = 0.5                # of full scale, -6 dBFS
CLOCKS = 2**12

TONE_INPUTS = """* TONE INPUT, 50 OHM PER SIDE
Vinp inp_source 0 SIN({vicm} {amplitude} {frequency} 0 0 0)
Rinp inp_source inp 50
Vinn inn_source 0 SIN({vicm} {amplitude} {frequency} 0 0 180)
Rinn inn_source inn 50"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clocks", type=int, default=CLOCKS,
                        help=f"bits after release; fewer than {CLOCKS} only to try the deck, without figures")
    args = parser.parse_args(argv)
    if args.clocks <= 0:
        fail("--clocks must be positive")

    setup = bench_setup()
    inputs = TONE_INPUTS.format(vicm=setup["vicm"], amplitude=TONE_AMPLITUDE * FULL_SCALE_V / 2, frequency=TONE_HZ)
    run = simulate(setup, "modulator_tone", "tone conversion", inputs, args.clocks)

    bits = sample_bits(run, args.clocks, setup["vdd"])
    write_bits(setup["folder"], bits)

    # 2^12 clocks hold eight tone periods, the least that leaves bins
    # between DC, the tone and the band edge.
    if args.clocks < CLOCKS:
        print(f"modulator_tone: {args.clocks} clocks are too few for the spectrum figures, "
              f"bits written to {setup['folder'] / 'bits.txt'}", file=sys.stderr)
    else:
        figures = tone_figures(2.0 * bits - 1.0, tone_hz=TONE_HZ)
        for name in ("sndr_db", "snr_db", "h2_dbc", "h3_dbc"):
            print(f"{name} = {figures[name]:.2f}")
    print(f"cpu_s = {run['cpu_seconds']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
