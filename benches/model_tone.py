"""SystemVerilog model on a -6 dBFS tone with the block parameters of this corner."""

import sys

from blocks import SHORT_PARAMS, measure
from modulator_dc import ROOT, bench_setup, fail

sys.path.insert(0, str(ROOT))

from model.run import (CHARGE_FROM_BLOCKS, HALVES_CHARGE_FROM_BLOCKS, ModelError, build,  # noqa: E402
                       parameters_from_blocks, run, thresholds, three_level_parameters)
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

# Mode 1 takes the chosen point's thresholds at this corner's rho until the quantizer bench
# measures them. Mismatch is drawn at tt alone, so the band closes by its row's 6 mV (3 mV from
# each side) and the halves differ by their row's 1.5% here at every corner.
BAND_CLOSING_MV = 6.0
ELEMENT_MISMATCH = 0.015

# Three block runs at once, one ngspice thread each, for the planted fault that reruns model_tone
# at the four corners. In the spec check the same runs compete with the DC runs, which cost about
# 470 s of CI wall time there.
BLOCK_JOBS = 3

BLOCK_FIGURES = ("gain1_db", "ugf1_mhz", "slew1_v_per_ns", "gain2_db", "ugf2_mhz", "slew2_v_per_ns",
                 "rho", "alpha", "skew_ps", "k0", "offset_mv", "dac_gain", "noise_uv")
CHARGE_FIGURES = tuple(CHARGE_FROM_BLOCKS) + tuple(HALVES_CHARGE_FROM_BLOCKS)


def main():
    setup = bench_setup()
    folder = setup["folder"]

    # BLOCK RUNS
    try:
        # comp_k0 is the longest block run by far, so it starts first.
        ordered = sorted(BLOCK_FIGURES + CHARGE_FIGURES, key=lambda name: name != "k0")
        figures = measure(setup, ordered, SHORT_PARAMS, jobs=BLOCK_JOBS)
    except RuntimeError as error:
        fail(str(error))
    for name in BLOCK_FIGURES + CHARGE_FIGURES:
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

        # THREE-LEVEL MODE
        closing = BAND_CLOSING_MV / 2.0
        limits = thresholds(figures["rho"], offset_high_mv=closing, offset_low_mv=-closing)
        three_level = three_level_parameters(figures, JITTER_PS=JITTER_PS, SEED=SEED,
                                             DAC1_MISMATCH=ELEMENT_MISMATCH, DAC2_MISMATCH=ELEMENT_MISMATCH,
                                             SKEW_A_PS=figures["skew_ps"], SKEW_B_PS=figures["skew_ps"], **limits)
        model1 = build(folder, three_level, name="model_mode1")
        codes, peaks1 = run(model1, folder, "tone_mode1", CLOCKS, amplitude=TONE_AMPLITUDE, mode=1)
        (folder / "codes_mode1.txt").write_text("".join(str(code + 1) for code in codes) + "\n")
        tone1 = tone_figures(codes.astype(float), tone_hz=TONE_HZ)
        print("mode 1: thresholds at the chosen point scaled by rho, band closed by 6 mV, halves 1.5% apart, "
              "each element with the single-bit skew")
        print(f"sndr_mode1_db = {tone1['sndr_db']:.2f}")
        print(f"snr_mode1_db = {tone1['snr_db']:.2f}")
        print(f"h2_mode1_dbc = {tone1['h2_dbc']:.2f}")
        print(f"h3_mode1_dbc = {tone1['h3_dbc']:.2f}")
        print(f"zero_codes_mode1 = {(codes == 0).mean():.4f}")
        print(f"peak_y1_mode1_v = {peaks1['peak_y1_v']:.4f}")
        print(f"peak_y2_mode1_v = {peaks1['peak_y2_v']:.4f}")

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
