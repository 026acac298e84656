"""Whole modulator on transistors converting one DC input from the reset state."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks import measure  # noqa: E402
from model.dc import bitstream_mean, sample_times  # noqa: E402
from model.run import (ModelError, build, parameters_from_blocks, run as run_model, thresholds,  # noqa: E402
                       three_level_parameters)

PERIOD_NS = 1e3 / 128
FULL_SCALE_V = 0.4
CLOCKS_IN_RESET = 8
CLOCKS_AVERAGED = 256
EDGE_NS = 0.1
DESIGN_K0_RHO = 1.3
DC_BLOCK_FIGURES = ("rho", "dac_gain", "gain1_db", "ugf1_mhz", "gain2_db", "ugf2_mhz")

DECK = """modulator {title} at {corner}
.include {header}
.include {netlist}
.include {root}/circuits/modulator.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 50

{inputs}

* CLOCK AND RESET, 50 OHM WITH 100 PS EDGES
{clock}
Rclk clk_source clk 50
Vrst rst_source 0 PWL(0 {vdd} {release}n {vdd} {release_end}n 0)
Rrst rst_source rst 50

Xdut inp inn clk rst vref bit vdd 0 modulator
Cbit bit 0 20f

* KLU holds the operating point with the drawn integrator1 at ss_cold. The deck runs no .noise,
* which KLU would break. The DC runs add their looser step settings (DC_STEPS) here.
.options method=gear reltol={reltol} klu{options}
.control
set num_threads=1
save v(bit) i(Vdd)
tran 100p {stop}n{max_step}
wrdata {data} v(bit) i(Vdd)
.endc
.end
"""

# Step settings of the DC runs, whose figure is a 256-clock bitstream mean. reltol 3e-4 and
# trtol 20 loosen the error bounds, and steps of up to 1 ns between the edges replace the 100 ps
# ones. A run then takes about 300 s of CPU at tt against 400 s at reltol 1e-4, with the same means
# in the runs compared (tt and two mismatch samples at -0.5 FS). Looser settings stopped runs with
# "timestep too small" at vref: trtol 50 at ff_cold, reltol 1e-3 at ss_hot, ss_cold and in mismatch
# samples. reltol 3e-4 stopped the first mode-1 run at -0.5 FS the same way, so a run that stops
# is made again at 1e-4. The tone runs (modulator_tone.py) keep reltol 1e-4 and the default steps,
# on which doc/tone.md was made.
DC_STEPS = {"reltol": "3e-4", "options": " trtol=20", "max_step": " 0 1n"}

CLOCK_PULSE = "Vclk clk_source 0 PULSE(0 {vdd} {clock_delay}n {edge}n {edge}n {high}n {period}n)"

# Mode 1 runs the level above with both modes, which gives the corrected pair on outh and outl.
MODE1_DUT = """Vmode mode 0 {vdd}
Xdut inp inn clk rst mode vref outh outl vdd 0 modulator_mode
Couth outh 0 20f
Coutl outl 0 20f"""

DC_INPUTS = """* DC INPUT, 50 OHM PER SIDE
Vinp inp_source 0 {vinp}
Rinp inp_source inp 50
Vinn inn_source 0 {vinn}
Rinn inn_source inn 50"""


class StepTooSmall(RuntimeError):
    pass


def fail(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)
    sys.exit(1)


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        fail(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        fail(f"{name} is not a number: {text!r}")


def bench_setup():
    """Run folder, kit files and supplies of the corner, as signoff sets them."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or fail("SIGNOFF_DIR is not set"))
    header = os.environ.get("SIGNOFF_HEADER") or fail("SIGNOFF_HEADER is not set")
    netlist = os.environ.get("SIGNOFF_NETLIST") or fail("SIGNOFF_NETLIST is not set")
    return {
        "folder": folder,
        "header": header,
        "netlist": netlist,
        "vdd": environment_number("SIGNOFF_VDD"),
        "vref": environment_number("SIGNOFF_VREF"),
        "vicm": environment_number("SIGNOFF_VICM"),
    }


def mode1_deck(text, vdd):
    """modulator_dc's deck turned to the level above with both modes, pin mode high."""
    for old, new in (("/circuits/modulator.spice\n", "/circuits/modulator.spice\n.include {root}/circuits/modulator_mode.spice\n"),
                     ("Xdut inp inn clk rst vref bit vdd 0 modulator\nCbit bit 0 20f", MODE1_DUT.format(vdd=vdd)),
                     ("save v(bit) i(Vdd)", "save v(outh) v(outl) i(Vdd)"),
                     (" v(bit) i(Vdd)\n", " v(outh) v(outl) i(Vdd)\n")):
        if old not in text:
            raise ValueError(f"the deck has no {old.strip()!r}")
        text = text.replace(old, new.replace("{root}", str(ROOT)))
    return text


def simulate(setup, name, title, inputs, clocks, reltol="1e-4", options="", max_step="", clock=CLOCK_PULSE, mode=0):
    """Run the modulator from reset for the given clocks after release.

    reltol and options go on the deck's .options line and max_step to its tran line. clock is the
    line of the clock source Vclk, formatted with the supply and the clock's timing (ns).

    Returns time (ns), v(bit) (mode 0) or v(outh) and v(outl) (mode 1), i(Vdd), the edge and
    release times (ns) and the CPU seconds of ngspice.
    """
    folder = setup["folder"]

    # Rising edges fall on whole periods after the clock delay, and rst falls
    # in the low phase a quarter period before the first edge that counts.
    clock_delay = PERIOD_NS / 2
    first_edge = clock_delay + CLOCKS_IN_RESET * PERIOD_NS
    release = first_edge - PERIOD_NS / 4
    stop = first_edge + (clocks + 0.5) * PERIOD_NS

    data = folder / f"{name}.data"
    deck = folder / f"{name}.sp"
    timing = {"vdd": setup["vdd"], "clock_delay": clock_delay, "edge": EDGE_NS, "high": PERIOD_NS / 2 - EDGE_NS,
              "period": PERIOD_NS, "stop": stop}
    text = DECK.format(
        title=title, corner=os.environ.get("SIGNOFF_CORNER", "?"), header=setup["header"],
        netlist=setup["netlist"], root=ROOT, vref=setup["vref"], inputs=inputs, reltol=reltol, options=options,
        max_step=max_step, clock=clock.format(**timing), release=release, release_end=release + EDGE_NS,
        data=data, **timing)
    deck.write_text(mode1_deck(text, setup["vdd"]) if mode == 1 else text)

    started = os.times()
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    finished = os.times()
    cpu_seconds = (finished.children_user + finished.children_system) - (started.children_user + started.children_system)
    text = log.read_text(errors="replace")
    trouble = re.search(r"(?im)^.*(error|timestep too small|aborted).*$", text)
    too_small = re.search(r"(?im)^.*timestep too small.*$", text)
    if too_small:
        error = StepTooSmall(f"ngspice stopped at reltol {reltol}: {too_small[0].strip()}; see {log}")
        error.cpu_seconds = cpu_seconds
        raise error
    if done.returncode != 0 or trouble:
        fail(f"ngspice failed ({trouble[0].strip() if trouble else 'exit ' + str(done.returncode)}); see {log}")
    if not data.exists():
        fail(f"ngspice wrote no {data.name}; see {log}")

    # wrdata gives a time column before each vector
    outputs = 2 if mode == 1 else 1
    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] < 2 * outputs + 2:
        fail(f"{data.name} does not hold time, the outputs and i(Vdd)")
    times = table[:, 0] * 1e9
    if times[-1] < stop - 0.01:
        fail(f"the transient stopped at {times[-1]:.2f} ns of {stop:.2f} ns")
    volts = [table[:, 2 * index + 1] for index in range(outputs)]
    return {"times": times, "bit_volts": volts[0], "output_volts": volts, "supply_amps": table[:, 2 * outputs + 1],
            "first_edge": first_edge, "release": release, "stop": stop, "cpu_seconds": cpu_seconds}


def sample_bits(run, clocks, vdd, volts=None):
    """One bit a clock, each read just before the next rising edge."""
    samples = sample_times(run["first_edge"], PERIOD_NS, clocks)
    levels = np.interp(samples, run["times"], run["bit_volts"] if volts is None else volts)
    settled = np.abs(levels - vdd / 2) > 0.4 * vdd
    if not settled.all():
        fail(f"{np.count_nonzero(~settled)} bits sampled between the rails")
    return levels > vdd / 2


def write_bits(folder, bits):
    (folder / "bits.txt").write_text("".join("1" if bit else "0" for bit in bits) + "\n")


def model_mean(setup, vin, mode=0):
    """Bitstream mean of the model on the same DC input, from the block runs of this corner.

    k0, alpha and the edge skew keep their design values (k0 = 1.3 / rho, alpha 0.54), because
    their block runs take 4 to 9 minutes each. Over the ranges their rows allow, they move the
    model's 256-clock mean by at most one count (0.0078 FS).
    """
    try:
        figures = measure(setup, DC_BLOCK_FIGURES)
    except RuntimeError as error:
        fail(str(error))
    if mode == 1:
        parameters = three_level_parameters(figures)
    else:
        parameters = parameters_from_blocks(figures, K0=DESIGN_K0_RHO / figures["rho"])
    try:
        model = build(setup["folder"], parameters)
        bits, _ = run_model(model, setup["folder"], "model_dc", CLOCKS_AVERAGED, dc=vin, mode=mode)
    except ModelError as error:
        fail(str(error))
    for name in DC_BLOCK_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return float(np.mean(bits)) if mode == 1 else bitstream_mean(bits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", type=int, choices=(0, 1), default=0,
                        help="1 runs the level above with both modes in the three-level mode")
    args = parser.parse_args(argv)

    setup = bench_setup()
    vin = environment_number("SIGNOFF_VIN")
    inputs = DC_INPUTS.format(vinp=setup["vicm"] + vin * FULL_SCALE_V / 2, vinn=setup["vicm"] - vin * FULL_SCALE_V / 2)
    # A run that reltol 3e-4 cannot carry through is made again at the tone runs' 1e-4.
    try:
        run = simulate(setup, "modulator_dc", "DC conversion", inputs, CLOCKS_AVERAGED, mode=args.mode, **DC_STEPS)
    except StepTooSmall as error:
        print(f"{error}; run again at reltol 1e-4")
        steps = {**DC_STEPS, "reltol": "1e-4"}
        try:
            run = simulate(setup, "modulator_dc", "DC conversion", inputs, CLOCKS_AVERAGED, mode=args.mode, **steps)
        except StepTooSmall as second:
            fail(str(second))
        run["cpu_seconds"] += error.cpu_seconds

    if args.mode == 1:
        high, low = (sample_bits(run, CLOCKS_AVERAGED, setup["vdd"], volts) for volts in run["output_volts"])
        codes = high.astype(int) + low.astype(int) - 1
        (setup["folder"] / "codes.txt").write_text("".join(str(code + 1) for code in codes) + "\n")
        mean = float(np.mean(codes))
        print(f"zero_codes = {np.count_nonzero(codes == 0)}")
        print(f"invalid_pairs = {np.count_nonzero(high & ~low)}")
    else:
        bits = sample_bits(run, CLOCKS_AVERAGED, setup["vdd"])
        write_bits(setup["folder"], bits)
        mean = bitstream_mean(bits)

    times = run["times"]
    window = (times >= run["release"]) & (times <= run["stop"])
    supply = -np.trapezoid(run["supply_amps"][window], times[window]) / (times[window][-1] - times[window][0])
    power_mw = supply * setup["vdd"] * 1e3

    print(f"mean = {mean:.5f}")
    print(f"mean_error = {abs(mean - vin):.5f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"cpu_s = {run['cpu_seconds']:.1f}")

    # model_gap is judged at the corners only (its row has no samples), so a mismatch sample
    # (SIGNOFF_SEED set) skips the model step and its block runs, and says so in its log.
    if os.environ.get("SIGNOFF_SEED"):
        print("model step not run: mismatch sample; model_gap is judged at the corners")
        return 0
    model = model_mean(setup, vin, args.mode)
    print(f"model_mean = {model:.5f}")
    print(f"model_gap = {abs(model - mean):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
