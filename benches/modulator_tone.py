"""Whole modulator on transistors converting a -6 dBFS tone from the reset state."""

import argparse
import sys

import numpy as np

from blocks import measure
from modulator_dc import (CLOCKS_IN_RESET, EDGE_NS, FULL_SCALE_V, PERIOD_NS, bench_setup, fail, sample_bits,
                          simulate, write_bits)

from model.sndr import tone_figures

TONE_HZ = 250e3
TONE_AMPLITUDE = 0.5                # of full scale, -6 dBFS
CLOCKS = 2**12
OVERSAMPLING = 64
JITTER_PS = 5.0
SEED = 1
STEP_NS = 0.01                      # noise source transition

TONE_INPUTS = """* TONE INPUT, 50 OHM PER SIDE
Vinp inp_source 0 SIN({vicm} {amplitude} {frequency} 0 0 0)
Rinp inp_source inp 50
Vinn inn_source 0 SIN({vicm} {amplitude} {frequency} 0 0 180)
Rinn inn_source inn 50"""

# The noise sources sit between each sine source and its 50 Ohm.
NOISY_INPUTS = """* TONE INPUT WITH THE FIRST INTEGRATOR'S NOISE, 50 OHM PER SIDE
Vinp inp_sine 0 SIN({vicm} {amplitude} {frequency} 0 0 0)
Vnoisep inp_source inp_sine PWL({positive})
Rinp inp_source inp 50
Vinn inn_sine 0 SIN({vicm} {amplitude} {frequency} 0 0 180)
Vnoisen inn_source inn_sine PWL({negative})
Rinn inn_source inn 50"""


def pwl(times, values):
    pairs = [f"{time:.6f}n {value:.6e}" for time, value in zip(times, values)]
    return "\n+ ".join(" ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4))


def noise_steps(sigma_v, periods, generator):
    """Differential input noise held for a clock, changing a quarter period after each rising edge.

    A value held for one clock spreads its power evenly up to half the clock rate, so the
    per-clock deviation is the in-band rms times the square root of the oversampling ratio.
    """
    draws = sigma_v * generator.standard_normal(periods)
    starts = PERIOD_NS / 2 + PERIOD_NS / 4 + PERIOD_NS * np.arange(periods)
    times = np.concatenate(([0.0], np.ravel(np.column_stack((starts, starts + STEP_NS)))))
    levels = np.concatenate(([0.0], np.ravel(np.column_stack((np.r_[0.0, draws[:-1]], draws)))))
    return times, levels


def jittered_clock(vdd, jitter_ns, periods, generator):
    """Vclk as the modulator benches' clock with every edge moved by its own normal draw."""
    rising = PERIOD_NS / 2 + PERIOD_NS * np.arange(periods) + jitter_ns * generator.standard_normal(periods)
    falling = PERIOD_NS * np.arange(1, periods + 1) + jitter_ns * generator.standard_normal(periods)
    corners = np.column_stack((rising, rising + EDGE_NS, falling, falling + EDGE_NS)).ravel()
    levels = np.tile([0.0, vdd, vdd, 0.0], periods)
    return "Vclk clk_source 0 PWL(0 0\n+ " + pwl(corners, levels) + ")"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clocks", type=int, default=CLOCKS,
                        help=f"bits after release; fewer than {CLOCKS} only to try the deck, without figures")
    parser.add_argument("--quiet", action="store_true", help="no input noise and no clock jitter")
    parser.add_argument("--noise-uv", type=float, default=None,
                        help="input-referred noise, rms over 1 MHz; by default int1_noise's .noise estimate at the corner")
    parser.add_argument("--jitter-ps", type=float, default=JITTER_PS, help="rms on every clock edge")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the noise and jitter draws")
    args = parser.parse_args(argv)
    if args.clocks <= 0:
        fail("--clocks must be positive")
    if args.jitter_ps < 0 or (args.noise_uv is not None and args.noise_uv < 0):
        fail("noise and jitter must not be negative")

    setup = bench_setup()
    amplitude = TONE_AMPLITUDE * FULL_SCALE_V / 2
    if args.quiet:
        inputs = TONE_INPUTS.format(vicm=setup["vicm"], amplitude=amplitude, frequency=TONE_HZ)
        run = simulate(setup, "modulator_tone", "tone conversion", inputs, args.clocks)
    else:
        noise_uv = args.noise_uv
        if noise_uv is None:
            try:
                noise_uv = measure(setup, ("noise_uv",))["noise_uv"]
            except RuntimeError as error:
                fail(str(error))
        print(f"noise_uv = {noise_uv:.4g}")
        print(f"jitter_ps = {args.jitter_ps:.4g}")
        print(f"seed = {args.seed}")

        # One draw a clock for the noise, then one a clock edge for the jitter, from one seed.
        periods = CLOCKS_IN_RESET + args.clocks + 2
        generator = np.random.default_rng(args.seed)
        times, levels = noise_steps(noise_uv * 1e-6 * np.sqrt(OVERSAMPLING), periods, generator)
        inputs = NOISY_INPUTS.format(vicm=setup["vicm"], amplitude=amplitude, frequency=TONE_HZ,
                                     positive=pwl(times, levels / 2), negative=pwl(times, -levels / 2))
        clock = jittered_clock(setup["vdd"], args.jitter_ps * 1e-3, periods, generator)
        run = simulate(setup, "modulator_tone", "tone conversion with noise and jitter", inputs, args.clocks,
                       clock=clock)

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
