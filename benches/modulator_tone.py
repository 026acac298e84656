"""Whole modulator on transistors converting a -6 dBFS tone from the reset state, optionally with one
block swapped for a linear stand-in of benches/diagnostics."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import modulator_dc
from blocks import measure
from modulator_dc import (CLOCKS_IN_RESET, DC_STEPS, EDGE_NS, FULL_SCALE_V, PERIOD_NS, ROOT, StepTooSmall,
                          bench_setup, fail, sample_bits, simulate, write_bits)

from model.sndr import tone_figures

TONE_HZ = 250e3
TONE_AMPLITUDE = 0.5                # of full scale, -6 dBFS
CLOCKS = 2**12
OVERSAMPLING = 64
JITTER_PS = 5.0
SEED = 1
STEP_NS = 0.01                      # noise source transition
DIAGNOSTICS = ROOT / "benches" / "diagnostics"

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


# STAND-INS
# Each variant names the cell it replaces in the modulator and the deck that defines the
# stand-in, a subcircuit with the same ports.
VARIANTS = {
    "base": {},
    "r1_linear": {"integrator1": "integrator1_r1_linear"},
    "ota1_linear": {"integrator1": "integrator1_ota_linear"},
    "dac1_linear": {"dac": "dac1_linear"},
    "hybrid": {"comparator": "comparator_ideal"},
    "hybrid_ota1_linear": {"comparator": "comparator_ideal", "integrator1": "integrator1_ota_linear"},
    "hybrid_dac1_linear": {"comparator": "comparator_ideal", "dac": "dac1_linear"},
    "hybrid_dac1_probe": {"comparator": "comparator_ideal", "dac": "dac_probe"},
    "hybrid_r1_linear": {"comparator": "comparator_ideal", "integrator1": "integrator1_r1_linear"},
}
DAC1_LINE = re.compile(r"^(Xdac1 .*\s)dac\s*$", re.MULTILINE)
# k0 0.8011 of comp_k0 at ss_hot times the 30.05 mV loop unit at v2, and a latch delay that puts
# the DAC edge near alpha 0.557 of dac_step at ss_hot
HYBRID_PARAMS = {"k0v": "24.07m", "latch_delay": "0.4n"}
CMP_LINE = re.compile(r"^(Xcmp .*\s)comparator\s*$", re.MULTILINE)
INT1_LINE = re.compile(r"^(Xint1 .*\s)integrator1\s*$", re.MULTILINE)


def variant_modulator(folder, variant):
    text = (ROOT / "circuits" / "modulator.spice").read_text()
    text = text.replace(".include wires.spice", f".include {ROOT / 'circuits' / 'wires.spice'}")
    swaps = VARIANTS[variant]
    if "integrator1" in swaps:
        text, count = INT1_LINE.subn(rf"\g<1>{swaps['integrator1']}", text)
        if count != 1:
            fail("no Xint1 line in circuits/modulator.spice")
    if "dac" in swaps:
        text, count = DAC1_LINE.subn(rf"\g<1>{swaps['dac']}", text)
        if count != 1:
            fail("no Xdac1 line in circuits/modulator.spice")
    if "comparator" in swaps:
        text, count = CMP_LINE.subn(rf"\g<1>{swaps['comparator']}", text)
        if count != 1:
            fail("no Xcmp line in circuits/modulator.spice")
    includes = "".join(f".include {DIAGNOSTICS / (name + '.spice')}\n" for name in swaps.values())
    path = Path(folder) / f"modulator_{variant}.spice"
    path.write_text(includes + text)
    return path


def saved_nodes(nodes):
    """Adds nodes to the deck's save and wrdata lines; the deck is modulator_dc's own."""
    for old, new in (("save v(bit) i(Vdd)", f"save v(bit) i(Vdd) {nodes}"),
                     ("v(bit) i(Vdd)\n.endc", f"v(bit) i(Vdd) {nodes}\n.endc")):
        if old not in modulator_dc.DECK:
            fail(f"no '{old.splitlines()[0]}' in the modulator deck")
        modulator_dc.DECK = modulator_dc.DECK.replace(old, new)


def clock_means(times, values, first_edge, clocks):
    """Mean of a waveform over each clock from first_edge, by its trapezoidal integral."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)))
    bounds = first_edge + PERIOD_NS * np.arange(clocks + 1)
    return np.diff(np.interp(bounds, times, integral)) / PERIOD_NS


def virtual_ground_figures(data, run, clocks):
    """Harmonics of integrator1's differential virtual ground, a clock mean each, against the input tone.

    The virtual-ground voltage adds to the input across R1, so its harmonics are the first
    integrator's input-referred distortion. The record holds a whole number of tone periods.
    """
    table = np.loadtxt(data)
    times = table[:, 0] * 1e9
    ground = table[:, 5] - table[:, 7]
    means = clock_means(times, ground, run["first_edge"], clocks)
    window = np.hanning(clocks)
    periods = round(TONE_HZ * clocks * PERIOD_NS * 1e-9)
    amplitude_in = TONE_AMPLITUDE * FULL_SCALE_V
    figures = {}
    for harmonic in (1, 2, 3):
        phasor = np.sum(means * window * np.exp(-2j * np.pi * harmonic * periods * np.arange(clocks) / clocks))
        amplitude = 2 * abs(phasor) / window.sum()
        figures[f"vg_h{harmonic}_dbc"] = 20 * np.log10(amplitude / amplitude_in)
    figures["vg_mean_mv"] = 1e3 * means.mean()
    after = times >= run["first_edge"]
    figures["vg_peak_mv"] = 1e3 * np.max(np.abs(ground[after]))
    return figures


def dac_error_figures(data, run, bits):
    """Harmonics of DAC1's charge error, clock by clock, against the input tone.

    Each clock's differential charge is fitted to the decision of that clock and of the one before
    (the edge falls inside the clock), and the residual is the DAC's own error, in full-scale units.
    """
    table = np.loadtxt(data)
    times = table[:, 0] * 1e9
    current = table[:, 5] - table[:, 7]
    clocks = len(bits)
    charge = clock_means(times, current, run["first_edge"], clocks)
    levels = 2.0 * bits - 1.0
    previous = np.concatenate(([-1.0], levels[:-1]))
    basis = np.column_stack([levels, previous, np.ones(clocks)])
    fit, *_ = np.linalg.lstsq(basis, charge, rcond=None)
    scale = fit[0] + fit[1]
    residual = (charge - basis @ fit) / scale
    window = np.hanning(clocks)
    periods = round(TONE_HZ * clocks * PERIOD_NS * 1e-9)
    figures = {"dac_full_ua": 1e6 * scale, "dac_edge_share": fit[1] / scale}
    for harmonic in (1, 2, 3):
        phasor = np.sum(residual * window * np.exp(-2j * np.pi * harmonic * periods * np.arange(clocks) / clocks))
        figures[f"dac_h{harmonic}_dbc"] = 20 * np.log10(2 * abs(phasor) / window.sum() / TONE_AMPLITUDE)
    return figures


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

    # DIAGNOSTICS
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="base", help="a block swapped for a stand-in")
    parser.add_argument("--set", action="append", default=[], help="NAME=VALUE, a .param of the stand-ins")
    parser.add_argument("--dc-steps", action="store_true", help="the DC runs' step settings, 1 ns steps, reltol 3e-4 and trtol 20")
    parser.add_argument("--trtol", type=float, help="truncation bound in place of ngspice's or the DC runs'")
    parser.add_argument("--save-vg", action="store_true", help="also save integrator1's virtual grounds and print their harmonics")
    parser.add_argument("--save-dac", action="store_true", help="also save DAC1's currents (dac_probe) and print its error harmonics")
    args = parser.parse_args(argv)
    if args.clocks <= 0:
        fail("--clocks must be positive")
    if args.jitter_ps < 0 or (args.noise_uv is not None and args.noise_uv < 0):
        fail("noise and jitter must not be negative")
    if (args.save_vg or args.save_dac) and not args.quiet:
        fail("--save-vg and --save-dac need --quiet")

    setup = bench_setup()
    amplitude = TONE_AMPLITUDE * FULL_SCALE_V / 2
    name, title = "modulator_tone", "tone conversion"
    steps = dict(DC_STEPS) if args.dc_steps else {}
    if args.trtol is not None:
        steps["options"] = f" trtol={args.trtol:g}"
    params = {}
    if args.variant != "base":
        name, title = f"tone_{args.variant}", f"tone conversion, {args.variant}"
        modulator = variant_modulator(setup["folder"], args.variant)
        modulator_dc.DECK = modulator_dc.DECK.replace("{root}/circuits/modulator.spice", str(modulator))
        params.update(HYBRID_PARAMS)
    for item in args.set:
        key, _, value = item.partition("=")
        if not key or not value:
            fail(f"--set takes NAME=VALUE, not {item!r}")
        params[key] = value
    if args.save_vg:
        saved_nodes("v(xdut.vg1p) v(xdut.vg1n)")
    if args.save_dac:
        saved_nodes("i(v.xdut.xdac1.vsensep) i(v.xdut.xdac1.vsensen)")
    stand_in_params = "".join(f"\n.param {key}={value}" for key, value in params.items())

    if args.quiet:
        inputs = TONE_INPUTS.format(vicm=setup["vicm"], amplitude=amplitude, frequency=TONE_HZ) + stand_in_params
        try:
            run = simulate(setup, name, title, inputs, args.clocks, **steps)
        except StepTooSmall as error:
            fail(str(error))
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
        try:
            run = simulate(setup, name, f"{title} with noise and jitter", inputs + stand_in_params, args.clocks,
                           clock=clock, **steps)
        except StepTooSmall as error:
            fail(str(error))

    bits = sample_bits(run, args.clocks, setup["vdd"])
    write_bits(setup["folder"], bits)
    if args.variant != "base":
        print(f"variant = {args.variant}")

    # 2^12 clocks hold eight tone periods, the least that leaves bins
    # between DC, the tone and the band edge.
    if args.clocks < CLOCKS:
        print(f"modulator_tone: {args.clocks} clocks are too few for the spectrum figures, "
              f"bits written to {setup['folder'] / 'bits.txt'}", file=sys.stderr)
    else:
        figures = tone_figures(2.0 * bits - 1.0, tone_hz=TONE_HZ)
        for figure in ("sndr_db", "snr_db", "h2_dbc", "h3_dbc"):
            print(f"{figure} = {figures[figure]:.2f}")
        data = setup["folder"] / f"{name}.data"
        if args.save_vg:
            for figure, value in virtual_ground_figures(data, run, args.clocks).items():
                print(f"{figure} = {value:.2f}")
        if args.save_dac:
            for figure, value in dac_error_figures(data, run, bits).items():
                print(f"{figure} = {value:.3f}")
    print(f"cpu_s = {run['cpu_seconds']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
