"""Quiet transistor tone at the DC runs' step settings, with one block swapped for a linear stand-in."""

import argparse
import re
import sys

import numpy as np
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import modulator_dc  # noqa: E402
from modulator_dc import DC_STEPS, FULL_SCALE_V, ROOT, bench_setup, fail, sample_bits, simulate, write_bits  # noqa: E402

from model.sndr import tone_figures  # noqa: E402

TONE_HZ = 250e3
TONE_AMPLITUDE = 0.5
CLOCKS = 2**12

TONE_INPUTS = """* TONE INPUT, 50 OHM PER SIDE
Vinp inp_source 0 SIN({vicm} {amplitude} {frequency} 0 0 0)
Rinp inp_source inp 50
Vinn inn_source 0 SIN({vicm} {amplitude} {frequency} 0 0 180)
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
    includes = "".join(f".include {HERE / (name + '.spice')}\n" for name in swaps.values())
    path = Path(folder) / f"modulator_{variant}.spice"
    path.write_text(includes + text)
    return path


def clock_means(times, values, first_edge, clocks):
    """Mean of a waveform over each clock from first_edge, by its trapezoidal integral."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)))
    bounds = first_edge + modulator_dc.PERIOD_NS * np.arange(clocks + 1)
    return np.diff(np.interp(bounds, times, integral)) / modulator_dc.PERIOD_NS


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
    periods = round(TONE_HZ * clocks * modulator_dc.PERIOD_NS * 1e-9)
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
    periods = round(TONE_HZ * clocks * modulator_dc.PERIOD_NS * 1e-9)
    figures = {"dac_full_ua": 1e6 * scale, "dac_edge_share": fit[1] / scale}
    for harmonic in (1, 2, 3):
        phasor = np.sum(residual * window * np.exp(-2j * np.pi * harmonic * periods * np.arange(clocks) / clocks))
        figures[f"dac_h{harmonic}_dbc"] = 20 * np.log10(2 * abs(phasor) / window.sum() / TONE_AMPLITUDE)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="base")
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--default-steps", action="store_true", help="the tone runs' 100 ps steps and truncation bound")
    parser.add_argument("--set", action="append", default=[], help="NAME=VALUE, a .param of the stand-ins")
    parser.add_argument("--save-vg", action="store_true", help="also save integrator1's virtual grounds and print their H3")
    parser.add_argument("--save-dac", action="store_true", help="also save DAC1's currents (dac_probe) and print its error harmonics")
    parser.add_argument("--trtol", type=float, help="truncation bound in place of the DC runs' 50")
    args = parser.parse_args(argv)
    if args.clocks <= 0:
        fail("--clocks must be positive")

    setup = bench_setup()
    modulator = variant_modulator(setup["folder"], args.variant)
    modulator_dc.DECK = modulator_dc.DECK.replace("{root}/circuits/modulator.spice", str(modulator))
    inputs = TONE_INPUTS.format(vicm=setup["vicm"], amplitude=TONE_AMPLITUDE * FULL_SCALE_V / 2, frequency=TONE_HZ)
    params = dict(HYBRID_PARAMS)
    for item in args.set:
        name, _, value = item.partition("=")
        params[name] = value
    inputs += "".join(f"\n.param {name}={value}" for name, value in params.items())
    if args.save_vg:
        nodes = "v(xdut.vg1p) v(xdut.vg1n)"
        modulator_dc.DECK = modulator_dc.DECK.replace("save v(bit) i(Vdd)", f"save v(bit) i(Vdd) {nodes}")
        modulator_dc.DECK = modulator_dc.DECK.replace("v(bit) i(Vdd)\n.endc", f"v(bit) i(Vdd) {nodes}\n.endc")
    if args.save_dac:
        nodes = "i(v.xdut.xdac1.vsensep) i(v.xdut.xdac1.vsensen)"
        modulator_dc.DECK = modulator_dc.DECK.replace("save v(bit) i(Vdd)", f"save v(bit) i(Vdd) {nodes}")
        modulator_dc.DECK = modulator_dc.DECK.replace("v(bit) i(Vdd)\n.endc", f"v(bit) i(Vdd) {nodes}\n.endc")
    steps = {} if args.default_steps else dict(DC_STEPS)
    if args.trtol is not None:
        steps["options"] = f" trtol={args.trtol:g}"
    run = simulate(setup, f"tone_{args.variant}", f"tone conversion, {args.variant}", inputs, args.clocks, **steps)

    bits = sample_bits(run, args.clocks, setup["vdd"])
    write_bits(setup["folder"], bits)
    print(f"variant = {args.variant}")
    if args.clocks >= CLOCKS:
        figures = tone_figures(2.0 * bits - 1.0, tone_hz=TONE_HZ)
        for name in ("sndr_db", "snr_db", "h2_dbc", "h3_dbc"):
            print(f"{name} = {figures[name]:.2f}")
    if args.save_vg and args.clocks >= CLOCKS:
        for name, value in virtual_ground_figures(setup["folder"] / f"tone_{args.variant}.data", run, args.clocks).items():
            print(f"{name} = {value:.2f}")
    if args.save_dac and args.clocks >= CLOCKS:
        for name, value in dac_error_figures(setup["folder"] / f"tone_{args.variant}.data", run, bits).items():
            print(f"{name} = {value:.3f}")
    print(f"cpu_s = {run['cpu_seconds']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
