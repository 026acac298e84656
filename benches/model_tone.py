"""SystemVerilog model on a -6 dBFS tone with the block parameters of this corner."""

import sys

from blocks import SHORT_PARAMS, measure
from modulator_dc import ROOT, bench_setup, fail

sys.path.insert(0, str(ROOT))

from model.run import ModelError, build, parameters_from_blocks, run  # noqa: E402
from model.sndr import sndr_db, tone_figures  # noqa: E402

TONE_HZ = 250e3
TONE_AMPLITUDE = 0.5                # of full scale, -6 dBFS
CLOCKS = 2**16
JITTER_PS = 5.0
SEED = 1

OVERLOAD = 1.2
OVERLOAD_CLOCKS = 64
RECOVERY_CLOCKS = 2**14
RECOVERY_SEEDS = range(1, 17)

BLOCK_FIGURES = ("gain1_db", "ugf1_mhz", "slew1_v_per_ns", "gain2_db", "ugf2_mhz", "slew2_v_per_ns",
                 "rho", "alpha", "skew_ps", "k0", "offset_mv", "dac_gain", "noise_uv")


def main():
    setup = bench_setup()
    folder = setup["folder"]

    # BLOCK RUNS
    try:
        figures = measure(setup, BLOCK_FIGURES, SHORT_PARAMS)
    except RuntimeError as error:
        fail(str(error))
    for name in BLOCK_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print("noise_uv is a .noise estimate of the first integrator, 1 kHz to 1 MHz")

    # MODEL WITH NOISE AND JITTER
    parameters = parameters_from_blocks(figures, JITTER_PS=JITTER_PS, SEED=SEED)
    try:
        model = build(folder, parameters)
        bits, peaks = run(model, folder, "tone", CLOCKS, amplitude=TONE_AMPLITUDE)
        (folder / "bits.txt").write_text("".join(map(str, bits)) + "\n")
        tone = tone_figures(2.0 * bits - 1.0, tone_hz=TONE_HZ)
        for name in ("sndr_db", "snr_db", "h2_dbc", "h3_dbc"):
            print(f"{name} = {tone[name]:.2f}")
        print(f"peak_y1_v = {peaks['peak_y1_v']:.4f}")
        print(f"peak_y2_v = {peaks['peak_y2_v']:.4f}")

        # OVERLOAD RECOVERY
        # One 2^14-clock record of a single-bit tone moves by 1 to 3 dB from one noise draw to
        # the next, so both SNDRs are means over the same seeds. The undisturbed runs hold the
        # tone through the same first clocks, so each pair covers the same clocks and draws.
        recovered, reference, recovery = [], [], 0.0
        for seed in RECOVERY_SEEDS:
            after, disturbed = run(model, folder, "overload", RECOVERY_CLOCKS, amplitude=TONE_AMPLITUDE,
                                   overload=OVERLOAD, overload_clocks=OVERLOAD_CLOCKS, seed=seed)
            calm, _ = run(model, folder, "undisturbed", RECOVERY_CLOCKS, amplitude=TONE_AMPLITUDE,
                          overload_clocks=OVERLOAD_CLOCKS, seed=seed)
            recovered.append(sndr_db(2.0 * after - 1.0, tone_hz=TONE_HZ))
            reference.append(sndr_db(2.0 * calm - 1.0, tone_hz=TONE_HZ))
            recovery = max(recovery, disturbed["clipped_until_clocks"])
    except ModelError as error:
        fail(str(error))
    recovered, reference = sum(recovered) / len(recovered), sum(reference) / len(reference)
    print(f"overload_sndr_db = {recovered:.2f}")
    print(f"undisturbed_sndr_db = {reference:.2f}")
    print(f"overload_sndr_loss_db = {abs(reference - recovered):.3f}")
    print(f"overload_recovery_clocks = {recovery:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
