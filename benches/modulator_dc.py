"""Whole modulator on transistors converting one DC input from the reset state."""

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
from model.run import ModelError, build, parameters_from_blocks, run as run_model  # noqa: E402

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
.options method=gear reltol=1e-4 klu{options}
.control
set num_threads=1
save v(bit) i(Vdd)
tran 100p {stop}n{max_step}
wrdata {data} v(bit) i(Vdd)
.endc
.end
"""

# Step settings of the DC runs, whose figure is a 256-clock bitstream mean. trtol 20 (7 by
# default) loosens the truncation-error bound alone, and steps of up to 1 ns between the edges
# replace the 100 ps ones. trtol 50 stopped the ff_cold run at -0.5 FS with "timestep too small"
# at vref once the bias block carried its larger reference chain, and reltol 1e-3 stopped runs at
# ss_hot, ss_cold and in mismatch samples the same way. The tone runs (modulator_tone.py) keep
# the defaults, on which doc/tone.md was made.
DC_STEPS = {"options": " trtol=20", "max_step": " 0 1n"}

CLOCK_PULSE = "Vclk clk_source 0 PULSE(0 {vdd} {clock_delay}n {edge}n {edge}n {high}n {period}n)"

DC_INPUTS = """* DC INPUT, 50 OHM PER SIDE
Vinp inp_source 0 {vinp}
Rinp inp_source inp 50
Vinn inn_source 0 {vinn}
Rinn inn_source inn 50"""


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


def simulate(setup, name, title, inputs, clocks, options="", max_step="", clock=CLOCK_PULSE):
    """Run the modulator from reset for the given clocks after release.

    options are added to the deck's .options line and max_step to its tran line. clock is the
    line of the clock source Vclk, formatted with the supply and the clock's timing (ns).

    Returns time (ns), v(bit), i(Vdd), the edge and release times (ns) and the
    CPU seconds of ngspice.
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
    deck.write_text(DECK.format(
        title=title, corner=os.environ.get("SIGNOFF_CORNER", "?"), header=setup["header"],
        netlist=setup["netlist"], root=ROOT, vref=setup["vref"], inputs=inputs, options=options,
        max_step=max_step, clock=clock.format(**timing), release=release, release_end=release + EDGE_NS,
        data=data, **timing))

    started = os.times()
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    finished = os.times()
    cpu_seconds = (finished.children_user + finished.children_system) - (started.children_user + started.children_system)
    text = log.read_text(errors="replace")
    trouble = re.search(r"(?im)^.*(error|timestep too small|aborted).*$", text)
    if done.returncode != 0 or trouble:
        fail(f"ngspice failed ({trouble[0].strip() if trouble else 'exit ' + str(done.returncode)}); see {log}")
    if not data.exists():
        fail(f"ngspice wrote no {data.name}; see {log}")

    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] < 4:
        fail(f"{data.name} does not hold time, v(bit) and i(Vdd)")
    times = table[:, 0] * 1e9
    if times[-1] < stop - 0.01:
        fail(f"the transient stopped at {times[-1]:.2f} ns of {stop:.2f} ns")
    return {"times": times, "bit_volts": table[:, 1], "supply_amps": table[:, 3], "first_edge": first_edge,
            "release": release, "stop": stop, "cpu_seconds": cpu_seconds}


def sample_bits(run, clocks, vdd):
    """One bit a clock, each read just before the next rising edge."""
    samples = sample_times(run["first_edge"], PERIOD_NS, clocks)
    levels = np.interp(samples, run["times"], run["bit_volts"])
    settled = np.abs(levels - vdd / 2) > 0.4 * vdd
    if not settled.all():
        fail(f"{np.count_nonzero(~settled)} bits sampled between the rails")
    return levels > vdd / 2


def write_bits(folder, bits):
    (folder / "bits.txt").write_text("".join("1" if bit else "0" for bit in bits) + "\n")


def model_mean(setup, vin):
    """Bitstream mean of the model on the same DC input, from the block runs of this corner.

    k0, alpha and the edge skew keep their design values (k0 = 1.3 / rho, alpha 0.54), because
    their block runs take 4 to 9 minutes each. Over the ranges their rows allow, they move the
    model's 256-clock mean by at most one count (0.0078 FS).
    """
    try:
        figures = measure(setup, DC_BLOCK_FIGURES)
    except RuntimeError as error:
        fail(str(error))
    parameters = parameters_from_blocks(figures, K0=DESIGN_K0_RHO / figures["rho"])
    try:
        model = build(setup["folder"], parameters)
        bits, _ = run_model(model, setup["folder"], "model_dc", CLOCKS_AVERAGED, dc=vin)
    except ModelError as error:
        fail(str(error))
    for name in DC_BLOCK_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return bitstream_mean(bits)


def main():
    setup = bench_setup()
    vin = environment_number("SIGNOFF_VIN")
    inputs = DC_INPUTS.format(vinp=setup["vicm"] + vin * FULL_SCALE_V / 2, vinn=setup["vicm"] - vin * FULL_SCALE_V / 2)
    run = simulate(setup, "modulator_dc", "DC conversion", inputs, CLOCKS_AVERAGED, **DC_STEPS)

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
    model = model_mean(setup, vin)
    print(f"model_mean = {model:.5f}")
    print(f"model_gap = {abs(model - mean):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
