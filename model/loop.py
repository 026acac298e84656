"""Ideal-loop search for the direct-path and inner-feedback coefficients."""

import argparse
import itertools
import sys

import numpy as np

from model.sndr import sndr_db

# LOOP FILTER
# Normalised to the clock period T. Integrator time constants scale with the RC
# spread rho, the direct path k0 is fixed in volts and does not.
#   x1' = (u - d) / rho - x1 / (A rho)        y1 follows x1 through the OTA pole
#   x2' = (y1 - k1 d) / rho - x2 / (A rho)    y2 follows x2 through the OTA pole
#   comparator at t = nT:  d[n] = sign(y2 - k0 d[n-1])
#   DAC: d[n-1] until nT + alpha T, then d[n]

TONE_CYCLES_PER_CLOCK = 1 / 512     # 250 kHz at 128 MHz
TONE_AMPLITUDE = 0.5                # -6 dBFS
BAND_FRACTION = 1 / 128             # 1 MHz at 128 MHz


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=-1))
    squarings = max(0, int(np.ceil(np.log2(norm / 0.25))) if norm > 0 else 0)
    scaled = matrix / 2**squarings
    result = np.eye(matrix.shape[-1])
    term = np.eye(matrix.shape[-1])
    for order in range(1, 18):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def segment_maps(k1, rho, gain, ugf, duration, tone_step):
    """State map and DAC map of one segment of constant DAC level.

    State: x1, y1, x2, y2, tone sine, tone cosine. ugf is in radians per T.
    """
    leak = 1 / (gain * rho)
    system = np.zeros((7, 7))
    system[0, 0] = -leak
    system[0, 4] = 1 / rho
    system[0, 6] = -1 / rho
    system[1, 0] = ugf
    system[1, 1] = -ugf
    system[2, 1] = 1 / rho
    system[2, 2] = -leak
    system[2, 6] = -k1 / rho
    system[3, 2] = ugf
    system[3, 3] = -ugf
    system[4, 5] = tone_step
    system[5, 4] = -tone_step
    augmented = expm(system * duration)
    return augmented[:6, :6], augmented[:6, 6]


def run_loop(cases, clocks, amplitude=TONE_AMPLITUDE, dc=None):
    """Bitstreams (+1/-1) of the ideal loop for each case.

    A case is a dict with k0, k1, rho, alpha, gain and ugf_t (OTA unity-gain
    frequency times T, in cycles). A tone is used unless dc is given.
    """
    # a DC input is the tone state held still
    tone_step = 2 * np.pi * TONE_CYCLES_PER_CLOCK if dc is None else 0.0
    first_maps, first_dacs, second_maps, second_dacs = [], [], [], []
    for case in cases:
        ugf = 2 * np.pi * case["ugf_t"]
        alpha = case["alpha"]
        if not 0 < alpha < 1:
            raise ValueError("alpha must lie inside one clock period")
        state_map, dac_map = segment_maps(case["k1"], case["rho"], case["gain"], ugf, alpha, tone_step)
        first_maps.append(state_map)
        first_dacs.append(dac_map)
        state_map, dac_map = segment_maps(case["k1"], case["rho"], case["gain"], ugf, 1 - alpha, tone_step)
        second_maps.append(state_map)
        second_dacs.append(dac_map)

    first_maps, first_dacs = np.array(first_maps), np.array(first_dacs)
    second_maps, second_dacs = np.array(second_maps), np.array(second_dacs)
    direct = np.array([case["k0"] for case in cases])

    state = np.zeros((len(cases), 6))
    if dc is None:
        state[:, 5] = amplitude
    else:
        state[:, 4] = dc

    bits = np.empty((len(cases), clocks))
    previous = -np.ones(len(cases))
    peak = np.zeros((len(cases), 2))
    for clock in range(clocks):
        decision = np.where(state[:, 3] - direct * previous >= 0, 1.0, -1.0)
        bits[:, clock] = decision
        state = np.einsum("cij,cj->ci", first_maps, state) + first_dacs * previous[:, None]
        state = np.einsum("cij,cj->ci", second_maps, state) + second_dacs * decision[:, None]
        peak = np.maximum(peak, np.abs(state[:, [1, 3]]))
        previous = decision
    return bits, peak


def worst_case(values):
    """Lowest figure of a list and its index; the list must not be empty."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick a worst case from")
    index = min(range(len(values)), key=lambda position: values[position])
    return values[index], index


def search(k0_grid, k1_grid, rho_grid, alpha_grid, gain, ugf_t, clocks, nominal=(1.0, 0.56)):
    corners = list(itertools.product(rho_grid, alpha_grid))
    if nominal not in corners:
        raise ValueError(f"nominal corner {nominal} is not on the grid")
    cases = [
        {"k0": k0, "k1": k1, "rho": rho, "alpha": alpha, "gain": gain, "ugf_t": ugf_t}
        for k0, k1 in itertools.product(k0_grid, k1_grid)
        for rho, alpha in corners
    ]
    bits, peak = run_loop(cases, clocks)
    rows = []
    for index, (k0, k1) in enumerate(itertools.product(k0_grid, k1_grid)):
        span = slice(index * len(corners), (index + 1) * len(corners))
        figures = [sndr_db(stream, clock_hz=1.0, band_hz=BAND_FRACTION) for stream in bits[span]]
        worst, where = worst_case(figures)
        rows.append({
            "k0": k0,
            "k1": k1,
            "nominal_db": figures[corners.index(nominal)],
            "worst_db": worst,
            "worst_rho": corners[where][0],
            "worst_alpha": corners[where][1],
            "peak_x1": peak[span, 0].max(),
            "peak_x2": peak[span, 1].max(),
        })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clocks", type=int, default=2**16)
    parser.add_argument("--gain-db", type=float, default=45.0)
    parser.add_argument("--ugf-mhz", type=float, default=200.0)
    parser.add_argument("--top", type=int, default=12, help="rows printed, best worst case first")
    args = parser.parse_args(argv)

    k0_grid = np.round(np.arange(0.8, 2.01, 0.1), 2)
    k1_grid = np.round(np.arange(2.4, 4.41, 0.2), 2)
    rho_grid = [0.71, 1.0, 1.54]
    alpha_grid = [0.52, 0.56, 0.60]
    rows = search(k0_grid, k1_grid, rho_grid, alpha_grid,
                  gain=10 ** (args.gain_db / 20), ugf_t=args.ugf_mhz * 1e6 / 128e6, clocks=args.clocks)
    rows.sort(key=lambda row: -row["worst_db"])

    command = " ".join(["python3 -m model.loop", *(argv if argv is not None else sys.argv[1:])])
    print(f"Generated by `{command}` (model/loop.py). Do not edit by hand.")
    print()
    print(f"Ideal loop, {args.clocks} clocks, -6 dBFS tone at 250 kHz, OTA gain {args.gain_db:g} dB, "
          f"UGF {args.ugf_mhz:g} MHz, RC {rho_grid}, alpha {alpha_grid}")
    print()
    print("| k0 | k1 | SQNR nominal (dB) | SQNR worst (dB) | worst RC | worst alpha | peak x1 | peak x2 |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows[:args.top]:
        print(f"| {row['k0']:.1f} | {row['k1']:.1f} | {row['nominal_db']:.1f} | {row['worst_db']:.1f} | "
              f"{row['worst_rho']:.2f} | {row['worst_alpha']:.2f} | {row['peak_x1']:.2f} | {row['peak_x2']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
