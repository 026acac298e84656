"""DAC1's measured transition charge fed into the loop model's first integrator, for H3."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.loop import (CLOCK_HZ, TONE_AMPLITUDE, TONE_CYCLES_PER_CLOCK, V1_UNIT_V,  # noqa: E402
                        direct_gain, noise_sequence, segment_maps)
from model.sndr import harmonics_dbc, sndr_db  # noqa: E402

# Block figures of the tone comparison in doc/tone.md (extracted integrator1 at tt, schematic
# at ss_hot), and each corner's int1_noise density as rms in the band.
CORNERS = {
    "tt": dict(k0=1.293, k1=2.2, rho=1.0, alpha=0.536, gain_db=40.8, ugf_hz=381e6, noise_uv=41.2),
    "ss_hot": dict(k0=0.801, k1=2.2, rho=1.5285, alpha=0.556, gain_db=39.6, ugf_hz=275.6e6, noise_uv=51.7),
}
TONE_HZ = TONE_CYCLES_PER_CLOCK * CLOCK_HZ


def read_table(log, copy):
    """Excess charge of rising and falling transitions against dv, drift between the dv = 0 runs removed."""
    text = Path(log).read_text()
    rows = [[float(x) for x in m.group(1).split()]
            for m in re.finditer(rf"copy {copy} dv_mv qd_fc qs_fc ion_ua (.*)", text)]
    units = [float(x) for x in re.findall(r"unit_charge_fc = ([-0-9.e+]+)", text)]
    if not rows or len(units) <= copy:
        raise SystemExit(f"{log}: no charge table for copy {copy}")
    rows = np.array(rows)
    index = np.arange(len(rows))
    curves = []
    for columns in ([1, 3, 5], [2, 4, 6]):
        charge = rows[:, columns].mean(axis=1)
        charge = charge - (charge[-1] - charge[0]) / (len(charge) - 1) * index
        curves.append(charge[:-1] - charge[0])
    dv = rows[:-1, 0]
    order = np.argsort(dv)
    return dv[order], curves[0][order], curves[1][order], units[copy]


def run(case, table, clocks, inject, seed=None, sign=1.0):
    """One record; the error of each transition is looked up at the virtual-ground voltage of its edge."""
    grid, rise, fall, unit = table
    rho, gain = case["rho"], 10 ** (case["gain_db"] / 20)
    ugf = 2 * np.pi * case["ugf_hz"] / CLOCK_HZ
    step = 2 * np.pi * TONE_CYCLES_PER_CLOCK
    first, first_dac, first_noise = segment_maps(case["k1"], rho, gain, ugf, case["alpha"], step)
    second, second_dac, second_noise = segment_maps(case["k1"], rho, gain, ugf, 1 - case["alpha"], step)
    direct = direct_gain(case["k0"], rho, "fixed")
    noise = np.zeros(clocks) if seed is None else noise_sequence(case["noise_uv"], clocks, seed=seed)
    state = np.array([0, 0, 0, 0, 0, TONE_AMPLITUDE], dtype=float)
    previous = -1.0
    bits = np.empty(clocks)
    error = np.zeros(clocks)
    edge_mv = np.zeros(clocks)
    for n in range(clocks):
        decision = 1.0 if state[3] - direct * previous >= 0 else -1.0
        bits[n] = decision
        state = first @ state + first_dac * previous + first_noise * noise[n]

        # Virtual ground per side at the edge: the integrator's lag plus its finite-gain input.
        dv = V1_UNIT_V * (state[0] - state[1] + state[1] / gain) / 2 * 1e3
        edge_mv[n] = dv
        if decision != previous:
            charge = np.interp(dv, grid, rise if decision > 0 else fall)
            error[n] = sign * charge / unit
            if inject:
                state[0] -= error[n] / rho

        state = second @ state + second_dac * decision + second_noise * noise[n]
        previous = decision
    return bits, error, edge_mv


def mean_db(values_db):
    return 10 * np.log10(np.mean(10 ** (np.asarray(values_db) / 10)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="signoff log of benches/diagnostics/dac_charge.sp at the corner")
    parser.add_argument("--corner", choices=list(CORNERS), required=True)
    parser.add_argument("--copy", type=int, default=0, help="0: today's DAC1, 1: two half elements")
    parser.add_argument("--clocks", type=int, default=2**16)
    parser.add_argument("--seeds", type=int, default=16, help="noise seeds 1001 on")
    parser.add_argument("--sign", type=float, default=1.0, help="-1 flips the error, a check of the sign chain")
    args = parser.parse_args(argv)

    case = CORNERS[args.corner]
    table = read_table(args.log, args.copy)
    bits, error, edge = run(case, table, args.clocks, inject=False)
    rises = edge[1:][np.diff(bits) > 0]
    print(f"edge_rise_mv = {rises.mean():.2f} (range {rises.min():.2f} to {rises.max():.2f})")
    print(f"error_rms_ppm = {error.std() * 1e6:.1f}")
    for inject in (False, True):
        quiet, _, _ = run(case, table, args.clocks, inject=inject, sign=args.sign)
        h3s, sndrs = [], []
        for seed in range(1, args.seeds + 1):
            record, _, _ = run(case, table, args.clocks, inject=inject, seed=1000 + seed, sign=args.sign)
            h3s.append(harmonics_dbc(record, tone_hz=TONE_HZ)[1])
            sndrs.append(sndr_db(record, tone_hz=TONE_HZ))
        label = "with_error" if inject else "without_error"
        print(f"quiet_h3_{label}_dbc = {harmonics_dbc(quiet, tone_hz=TONE_HZ)[1]:.2f}")
        print(f"noisy_h3_{label}_dbc = {mean_db(h3s):.2f} (mean of power over {args.seeds} seeds, "
              f"range {min(h3s):.1f} to {max(h3s):.1f}), SNDR {np.mean(sndrs):.2f} dB")


if __name__ == "__main__":
    main()
