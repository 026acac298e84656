"""Min-max search of the loop coefficients and three-level thresholds on the loop model, and its report."""

import argparse
import itertools
import sys
import time

import numpy as np

from model.loop import (BAND_FRACTION, CLOCK_HZ, CLOCK_PERIOD_NS, FULL_SCALE_V, JITTER_SEED, NOISE_SEED, SCALINGS,
                        THRESHOLD_SCALINGS, TONE_AMPLITUDE, TONE_CYCLES_PER_CLOCK, jitter_sequence, millivolts_at_v2,
                        noise_sequence, run_loop, run_three_level, tone_sndr, units_at_v2)
from model.sndr import sndr_db

# SEARCH SET
RHO_GRID = (0.71, 1.0, 1.54)
ALPHA_GRID = (0.52, 0.56, 0.60)
AMPLITUDE_STEPS_DB = (-0.5, 0.0, 0.5)   # about the -6 dBFS tone
NOMINAL = (1.0, 0.56, TONE_AMPLITUDE)
K0_GRID = np.round(np.arange(0.8, 2.01, 0.1), 2)
K1_GRID = np.round(np.arange(1.6, 3.61, 0.2), 2)
FIRST_CIRCUIT = (1.4, 3.2)         # k0, k1 of the first transistor circuit

NOISE_UV = 51.6                     # ss_hot .noise estimate of int1_noise
JITTER_PS = 5.0
EXTRA_SEEDS = 4

# THREE-LEVEL SEARCH SET
K0_GRID_THREE = np.round(np.arange(0.6, 1.51, 0.1), 2)
K1_GRID_THREE = np.round(np.arange(1.2, 3.01, 0.2), 2)
THRESHOLD_GRID = np.round(np.arange(0.3, 1.01, 0.1), 2)    # loop units at v2, nominal RC
NOISE_UV_THREE = (40.0, 51.7)       # aim, and today's ss_hot .noise estimate
OFFSET_SEED = 3000
OFFSET_DRAWS = 8
TODAY_OFFSET_MV = 7.8 / 1.57        # worst of five samples, 1.57 sigma expected
SCREEN_SEEDS = 4
LOSS_DB = 0.5
FIT_STOP_DB = 3.0
SWAPPED_MISMATCH_ESTIMATE = 0.006   # sigma of a DAC1 half from its sink area
OFFSET_SWEEP_MV = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, TODAY_OFFSET_MV, 7.8)
MISMATCH_SWEEP_SWAPPED = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3)
MISMATCH_SWEEP_FIXED = (0.0005, 0.001, 0.002, 0.005, 0.01)
SKEW_SWEEP_PS = (0.5, 1.0, 2.0, 3.0, 5.0, 7.0, 10.0)

# DAC2 SPLIT
DAC1_UA = 80.0
R2_OHM = 5e3
C1_PF = 5.0

SCALING_NAMES = {
    "fixed": "fixed in volts",
    "track": "tracking T/(RC)",
    "track2": "tracking (T/RC)^2",
}


def dac2_current_ua(k1):
    """Switched DAC2 current that gives k1 with R2 and C1 kept."""
    return k1 * CLOCK_PERIOD_NS * 1e-9 * DAC1_UA / (R2_OHM * C1_PF * 1e-12)


def amplitudes(steps_db=AMPLITUDE_STEPS_DB):
    return tuple(TONE_AMPLITUDE * 10 ** (step / 20) for step in steps_db)


def dbfs(amplitude):
    return 20 * np.log10(amplitude)


def worst_case(values):
    """Lowest figure of a list and its index; the list must not be empty."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick a worst case from")
    index = min(range(len(values)), key=lambda position: values[position])
    return values[index], index


def score(pairs, corners, gain, ugf_t, clocks, nominal, scaling="fixed", noise=None, jitter=None):
    """One row per (k0, k1) pair with its worst SNDR over the (rho, alpha, amplitude) corners."""
    pairs, corners = list(pairs), list(corners)
    if not pairs or not corners:
        raise ValueError("empty search grid")
    if nominal not in corners:
        raise ValueError(f"nominal corner {nominal} is not on the grid")
    if scaling not in SCALINGS:
        raise ValueError(f"unknown direct-path scaling {scaling!r}, not one of {', '.join(SCALINGS)}")

    cases = [
        {"k0": k0, "k1": k1, "rho": rho, "alpha": alpha, "amplitude": amplitude,
         "gain": gain, "ugf_t": ugf_t, "scaling": scaling}
        for k0, k1 in pairs
        for rho, alpha, amplitude in corners
    ]
    bits, peak = run_loop(cases, clocks, noise=noise, jitter=jitter)

    rows = []
    for index, (k0, k1) in enumerate(pairs):
        span = slice(index * len(corners), (index + 1) * len(corners))
        figures = [sndr_db(stream, clock_hz=1.0, band_hz=BAND_FRACTION, tone_hz=TONE_CYCLES_PER_CLOCK)
                   for stream in bits[span]]
        worst, where = worst_case(figures)
        rows.append({
            "k0": k0,
            "k1": k1,
            "scaling": scaling,
            "dac2_ua": dac2_current_ua(k1),
            "nominal_db": figures[corners.index(nominal)],
            "worst_db": worst,
            "worst_rho": corners[where][0],
            "worst_alpha": corners[where][1],
            "worst_amplitude": corners[where][2],
            "peak_y1": peak[span, 0].max(),
            "peak_y2": peak[span, 1].max(),
        })
    return rows


def search(k0_grid, k1_grid, rho_grid, alpha_grid, gain, ugf_t, clocks, nominal=(1.0, 0.56),
           amplitude_grid=(TONE_AMPLITUDE,), scaling="fixed", noise=None, jitter=None):
    """Min-max over rho, alpha and amplitude for every pair of the k0 and k1 grids.

    nominal is (rho, alpha) or (rho, alpha, amplitude); the amplitude defaults
    to the -6 dBFS tone.
    """
    pairs = list(itertools.product(k0_grid, k1_grid))
    corners = list(itertools.product(rho_grid, alpha_grid, amplitude_grid))
    nominal = tuple(nominal) if len(nominal) == 3 else (*nominal, TONE_AMPLITUDE)
    return score(pairs, corners, gain, ugf_t, clocks, nominal, scaling, noise, jitter)


def power_mean_db(figures, axis=0):
    """SNDR of records taken together: their noise powers averaged against the same tone."""
    return -10 * np.log10(np.mean(10 ** (-np.asarray(figures) / 10), axis=axis))


def three_level_sndr(points, corners, gain, ugf_t, clocks, noise=None, jitter=None, chunk=4096):
    """SNDR of every point at every corner (points by corners) and each point's peak |y1| and |y2|.

    A point is a three-level case without its corner: rho, alpha and the
    amplitude come from each (rho, alpha, amplitude) corner. Cases run in
    chunks to bound the memory of the code records.
    """
    points, corners = list(points), list(corners)
    if not points or not corners:
        raise ValueError("empty search grid")
    cases = [dict(point, rho=rho, alpha=alpha, amplitude=amplitude, gain=gain, ugf_t=ugf_t)
             for point in points
             for rho, alpha, amplitude in corners]
    figures = np.empty(len(cases))
    peaks = np.empty((len(cases), 2))
    for start in range(0, len(cases), chunk):
        codes, peak = run_three_level(cases[start:start + chunk], clocks, noise=noise, jitter=jitter)
        figures[start:start + len(codes)] = [tone_sndr(record) for record in codes]
        peaks[start:start + len(codes)] = peak
    return figures.reshape(len(points), len(corners)), peaks.reshape(len(points), len(corners), 2).max(axis=1)


def offset_draws(count=OFFSET_DRAWS, seed=OFFSET_SEED):
    """Offsets of comparators H and L in sigmas, one row a draw."""
    if count <= 0:
        raise ValueError("at least one offset draw is needed")
    return np.random.default_rng(seed).standard_normal((count, 2))


def tolerance(values, losses, limit=LOSS_DB):
    """Value at which the loss first reaches the limit, interpolated from no loss at zero.

    None if no value of the sweep reaches it.
    """
    values, losses = np.asarray(values, dtype=float), np.asarray(losses, dtype=float)
    if values.size == 0 or values.shape != losses.shape:
        raise ValueError("a sweep needs one loss a value")
    if not np.all(np.isfinite(losses)) or np.any(values <= 0) or np.any(np.diff(values) <= 0):
        raise ValueError("sweep values must be positive and rising, and losses finite")
    below_value, below_loss = 0.0, 0.0
    for value, loss in zip(values, losses):
        if loss >= limit:
            return below_value + (value - below_value) * (limit - below_loss) / (loss - below_loss)
        below_value, below_loss = value, loss
    return None


def fitted_tolerance(values, figures, baseline_db, limit=LOSS_DB, stop_db=FIT_STOP_DB):
    """Value that costs limit dB on a fit of noise power P0 + c v^2 to a sweep.

    The fit takes the baseline at zero and the sweep up to the first value that
    loses stop_db, each point weighted by its own power. None if the fitted
    value lies beyond the sweep or the loss does not grow.
    """
    values, figures = np.asarray(values, dtype=float), np.asarray(figures, dtype=float)
    if values.size == 0 or values.shape != figures.shape:
        raise ValueError("a sweep needs one figure a value")
    if not np.all(np.isfinite(figures)) or not np.isfinite(baseline_db) or np.any(values <= 0) \
            or np.any(np.diff(values) <= 0):
        raise ValueError("sweep values must be positive and rising, and figures finite")
    beyond = np.flatnonzero(baseline_db - figures >= stop_db)
    end = beyond[0] + 1 if beyond.size else values.size
    squares = np.concatenate(([0.0], values[:end] ** 2))
    power = 10 ** (-np.concatenate(([baseline_db], figures[:end])) / 10)
    (floor, slope), *_ = np.linalg.lstsq(np.column_stack((np.ones_like(squares), squares)) / power[:, None],
                                         np.ones_like(power), rcond=None)
    if floor <= 0 or slope <= 0:
        return None
    value = np.sqrt(floor * (10 ** (limit / 10) - 1) / slope)
    return value if value <= values[-1] else None


def seed_sequences(noise_uv, jitter_ps, clocks, offset):
    return {"noise": noise_sequence(noise_uv, clocks, NOISE_SEED + offset),
            "jitter": jitter_sequence(jitter_ps, clocks, JITTER_SEED + offset)}


def seeded_sndr(points, settings, noise_uv, jitter_ps, seeds, first=0):
    """three_level_sndr over seed pairs first to first + seeds - 1: seeds by points by corners."""
    runs = [three_level_sndr(points, **settings, **seed_sequences(noise_uv, jitter_ps, settings["clocks"], offset))
            for offset in range(first, first + seeds)]
    return np.array([figures for figures, _ in runs]), np.max([peaks for _, peaks in runs], axis=0)


def three_level_row(point, figures, peaks, corners, nominal):
    worst, where = worst_case(figures)
    rho, alpha, amplitude = corners[where]
    return {
        "point": point,
        "dac2_ua": dac2_current_ua(point["k1"]),
        "nominal_db": figures[corners.index(nominal)],
        "worst_db": worst,
        "worst_rho": rho,
        "worst_alpha": alpha,
        "worst_amplitude": amplitude,
        "peak_y1": peaks[0],
        "peak_y2": peaks[1],
    }


def with_offsets(point, sigma_mv, draws):
    return [dict(point, offset_high=units_at_v2(sigma_mv * high), offset_low=units_at_v2(sigma_mv * low))
            for high, low in draws]


def three_level_study(settings, nominal, jitter_ps, top, seeds, target_seeds):
    """Grid search, candidates with more seeds and offsets, then the targets at the chosen point."""
    aim_uv, today_uv = NOISE_UV_THREE
    corners = settings["corners"]
    draws = offset_draws()

    # FIRST SEED, WHOLE GRID
    grid = [{"k0": k0, "k1": k1, "scaling": "track", "threshold": threshold, "threshold_scaling": scaling}
            for scaling in THRESHOLD_SCALINGS
            for k0 in K0_GRID_THREE
            for k1 in K1_GRID_THREE
            for threshold in THRESHOLD_GRID]
    figures, peaks = seeded_sndr(grid, settings, aim_uv, jitter_ps, 1)
    rows = [three_level_row(point, figures[0, index], peaks[index], corners, nominal)
            for index, point in enumerate(grid)]
    rows.sort(key=lambda row: -row["worst_db"])
    candidates = rows[:top]
    points = [row["point"] for row in candidates]

    # MORE SEEDS, CANDIDATES
    more, _ = seeded_sndr(points, settings, aim_uv, jitter_ps, seeds, first=1)
    today, _ = seeded_sndr(points, settings, today_uv, jitter_ps, seeds + 1)
    for index, row in enumerate(candidates):
        row["worst_seeds_db"] = min(row["worst_db"], more[:, index].min())
        row["worst_seeds_today_db"] = today[:, index].min()

    # OFFSET SCREEN, CANDIDATES
    # Noise powers of two seed pairs are averaged at each corner, and every
    # candidate gets the same offset draws, scaled to the screening sigma.
    screened = [case for point in points for case in with_offsets(point, TODAY_OFFSET_MV, draws)]
    figures, _ = seeded_sndr(screened, settings, aim_uv, jitter_ps, SCREEN_SEEDS)
    worst = power_mean_db(figures).reshape(len(points), -1).min(axis=1)
    for row, figure in zip(candidates, worst):
        row["offset_screen_db"] = figure
    chosen = max(candidates, key=lambda row: row["offset_screen_db"])
    point = chosen["point"]

    # TARGETS AT THE CHOSEN POINT
    rising = 1e-3 / CLOCK_PERIOD_NS
    sweeps = {
        "baseline": [point],
        "offset": [case for sigma in OFFSET_SWEEP_MV for case in with_offsets(point, sigma, draws)],
        "swapped": [dict(point, mismatch=sign * value) for value in MISMATCH_SWEEP_SWAPPED for sign in (1, -1)],
        "fixed": [dict(point, mismatch=sign * value, swapping=False)
                  for value in MISMATCH_SWEEP_FIXED for sign in (1, -1)],
        "skew": [dict(point, skew=sign * value * rising) for value in SKEW_SWEEP_PS for sign in (1, -1)],
    }
    cases = [case for group in sweeps.values() for case in group]
    figures, _ = seeded_sndr(cases, settings, aim_uv, jitter_ps, target_seeds)
    worst = power_mean_db(figures).min(axis=1)
    scatter = np.sqrt(np.mean(np.var(figures[:, 0], axis=0, ddof=1)))
    found, start = {}, 0
    for name, group in sweeps.items():
        found[name] = worst[start:start + len(group)]
        start += len(group)
    baseline = found["baseline"][0]
    sweep_values = {"offset": OFFSET_SWEEP_MV, "swapped": MISMATCH_SWEEP_SWAPPED,
                    "fixed": MISMATCH_SWEEP_FIXED, "skew": SKEW_SWEEP_PS}
    targets = {}
    for name, values in sweep_values.items():
        groups = found[name].reshape(len(values), -1)
        figures = groups.min(axis=1)
        targets[name] = {"values": values, "worst_db": figures, "loss_db": baseline - figures,
                         "mean_db": power_mean_db(groups, axis=1),
                         "crossing": tolerance(values, baseline - figures),
                         "tolerated": fitted_tolerance(values, figures, baseline)}

    # ALL TOGETHER
    # offsets and skew at their targets, with the sink-area mismatch and swapping
    together = []
    offset_sigma = targets["offset"]["tolerated"] or OFFSET_SWEEP_MV[-1]
    skew_ps = targets["skew"]["tolerated"] or SKEW_SWEEP_PS[-1]
    for sign in (1, -1):
        mismatched = dict(point, mismatch=SWAPPED_MISMATCH_ESTIMATE, skew=sign * skew_ps * rising)
        together += with_offsets(mismatched, offset_sigma, draws)
    figures, _ = seeded_sndr(together, settings, aim_uv, jitter_ps, target_seeds)
    together_db = power_mean_db(figures).min()

    today_figures, _ = seeded_sndr([point], settings, today_uv, jitter_ps, target_seeds)
    return {
        "grid_size": len(grid),
        "candidates": candidates,
        "best_by_scaling": {scaling: next(row for row in rows if row["point"]["threshold_scaling"] == scaling)
                            for scaling in THRESHOLD_SCALINGS},
        "chosen": chosen,
        "baseline_db": baseline,
        "baseline_today_db": power_mean_db(today_figures).min(axis=1)[0],
        "targets": targets,
        "draws": draws,
        "scatter_db": scatter,
        "together": {"offset_mv": offset_sigma, "skew_ps": skew_ps, "mismatch": SWAPPED_MISMATCH_ESTIMATE,
                     "worst_db": together_db},
    }


# REPORT

TABLE_HEAD = ("| k0 | k1 | I2 (uA) | SNDR nominal (dB) | SNDR worst (dB) | worst RC | worst alpha | "
              "worst tone (dBFS) | worst of {seeds} seeds (dB) | peak y1 | peak y2 |")


def table_row(row):
    return (f"{row['k0']:.1f} | {row['k1']:.1f} | {row['dac2_ua']:.1f} | {row['nominal_db']:.1f} | "
            f"{row['worst_db']:.1f} | {row['worst_rho']:.2f} | {row['worst_alpha']:.2f} | "
            f"{dbfs(row['worst_amplitude']):.1f} | {row['worst_seeds_db']:.1f} | "
            f"{row['peak_y1']:.2f} | {row['peak_y2']:.2f} |")


def report(args, argv, rows_by_scaling, first_rows):
    command = " ".join(["python3 -m model.loop_search", *argv])
    head = TABLE_HEAD.format(seeds=args.seeds + 1)
    columns = head.count("|") - 1
    lines = [
        f"Generated by `{command}` (model/loop_search.py on model/loop.py). Do not edit by hand.",
        "",
        "# Loop coefficient search",
        "",
        "The loop model is the loop filter L(s) = k0 + k1/(s rho T) + 1/(s rho T)^2 with v2 in fixed volts, "
        "a comparator at the rising edge and NRZ DACs that switch alpha T later. "
        f"It runs for {args.clocks} clocks on a 250 kHz tone at "
        f"{', '.join(f'{dbfs(a):.1f}' for a in amplitudes())} dBFS, with the RC spread rho at "
        f"{', '.join(map(str, RHO_GRID))} and alpha at {', '.join(f'{a:.2f}' for a in ALPHA_GRID)}, "
        "so every pair is scored over 27 cases. "
        f"The OTAs have {args.gain_db:g} dB of gain and a unity-gain frequency of {args.ugf_mhz:g} MHz. "
        f"The first integrator's noise ({args.noise_uv:g} uV rms in the 1 MHz band, input-referred) and "
        f"{args.jitter_ps:g} ps rms of jitter on the DAC edges are inside the loop.",
        "",
        "We score a pair by its worst SNDR of the 27 cases. Nominal is RC 1.0, alpha 0.56 and -6 dBFS. "
        f"The noise and jitter come from fixed seeds ({NOISE_SEED} and {JITTER_SEED}), "
        "so the table repeats exactly. "
        "The worst case of a single record moves with the seed, so every listed pair is run again "
        f"with {args.seeds} more seed pairs and the worst over all of them is given as well.",
        "",
        "I2 is the switched part of DAC2 that sets k1 with R2 and C2 kept, "
        f"I2 = k1 T I1 / (R2 C1) with I1 = {DAC1_UA:g} uA, R2 = {R2_OHM / 1e3:g} kOhm and C1 = {C1_PF:g} pF. "
        "Peak y1 and y2 are the largest integrator outputs over the 27 cases, in loop units "
        f"(one unit is {FULL_SCALE_V:g} V peak differential at the input).",
        "",
        "## Direct path",
        "",
        "| Direct path " + head,
        "|---" * (columns + 1) + "|",
    ]
    for row in first_rows:
        lines.append(f"| {SCALING_NAMES[row['scaling']]}, first circuit | " + table_row(row))
    for scaling, rows in rows_by_scaling.items():
        lines.append(f"| {SCALING_NAMES[scaling]}, best pair | " + table_row(rows[0]))

    title = SCALING_NAMES[args.scaling]
    lines += [
        "",
        f"## {title[0].upper() + title[1:]}, best {args.top} pairs",
        "",
        head,
        "|---" * columns + "|",
    ]
    lines += ["| " + table_row(row) for row in rows_by_scaling[args.scaling][:args.top]]
    return "\n".join(lines) + "\n"


def grid_text(values, digits=1):
    return f"{values[0]:.{digits}f} to {values[-1]:.{digits}f} in steps of {values[1] - values[0]:.{digits}f}"


def threshold_text(point):
    return (f"{millivolts_at_v2(point['threshold']):.1f} | {point['threshold'] / point['k0']:.2f} | "
            f"{'tracking Vk0' if point['threshold_scaling'] == 'track' else 'fixed in volts'}")


def percent(value):
    return f"{100 * value:g}"


def three_level_report(args, study):
    aim_uv, today_uv = NOISE_UV_THREE
    chosen, point = study["chosen"], study["chosen"]["point"]
    targets = study["targets"]
    screen = f"worst with {TODAY_OFFSET_MV:.2f} mV offsets (dB)"
    head = ("| k0 | k1 | I2 (uA) | Vth (mV) | Vth / Vk0 | thresholds | SNDR nominal (dB) | SNDR worst (dB) | "
            "worst RC | worst alpha | worst tone (dBFS) | "
            f"worst of {args.seeds + 1} seeds, {aim_uv:g} uV (dB) | worst of {args.seeds + 1} seeds, "
            f"{today_uv:g} uV (dB) | {screen} | peak y1 | peak y2 |")

    def row_text(row):
        p = row["point"]
        return (f"| {p['k0']:.1f} | {p['k1']:.1f} | {row['dac2_ua']:.1f} | {threshold_text(p)} | "
                f"{row['nominal_db']:.1f} | {row['worst_db']:.1f} | {row['worst_rho']:.2f} | "
                f"{row['worst_alpha']:.2f} | {dbfs(row['worst_amplitude']):.1f} | {row['worst_seeds_db']:.1f} | "
                f"{row['worst_seeds_today_db']:.1f} | {row['offset_screen_db']:.1f} | "
                f"{row['peak_y1']:.2f} | {row['peak_y2']:.2f} |")

    def tolerated(name, key, scale, unit):
        value = targets[name][key]
        if value is None:
            return f"beyond {targets[name]['values'][-1] * scale:g} {unit}"
        return f"{value * scale:.2f} {unit}"

    def target_row(label, name, scale, unit):
        return (f"| {label} | {tolerated(name, 'tolerated', scale, unit)} | "
                f"{tolerated(name, 'crossing', scale, unit)} |")

    lines = [
        "",
        "## Three-level mode",
        "",
        "The three-level loop is the same loop with two comparators on v2 plus the direct path, "
        "H against +Vth and L against -Vth, each with its own input offset. "
        "The code is corrected once (dH' = dH and dL), and the output y = dH' + dL - 1, the direct path k0 y, "
        "the DAC elements and the toggle all take it. "
        "DAC1 and the switched part of DAC2 are each two half elements, A and B, that add plus or minus half "
        "of the single-bit DAC level: eA = dL and (dH' or s), eB = dL and (dH' or not s), "
        "with s flipping after each code 0. "
        "An A-B mismatch m weights A by 1 + m/2 and B by 1 - m/2, the same in both DACs. "
        "Both elements share the clock edge and its jitter, and a rising element edge is delayed by the edge skew. "
        "The direct path tracks T/(RC), and the thresholds are either fixed in volts or a fraction of "
        "the tracking Vk0. The corners, tones, OTAs, record length and 5 ps of jitter are those of the single-bit "
        f"search, and the first integrator's noise is {aim_uv:g} uV (the mode's aim) "
        f"or {today_uv:g} uV (the ss_hot .noise estimate of int1_noise).",
        "",
        f"Every point of k0 {grid_text(K0_GRID_THREE)}, k1 {grid_text(K1_GRID_THREE)} and Vth "
        f"{grid_text(THRESHOLD_GRID)} loop units at v2 "
        f"({millivolts_at_v2(THRESHOLD_GRID[0]):.1f} to {millivolts_at_v2(THRESHOLD_GRID[-1]):.1f} mV at nominal RC), "
        f"each with both threshold scalings ({study['grid_size']} points), is scored by its worst SNDR of the "
        f"27 cases with ideal comparators at {aim_uv:g} uV and seeds {NOISE_SEED} and {JITTER_SEED}. "
        f"The best {args.three_level_top} are run again with {args.seeds} more seed pairs at {aim_uv:g} uV, and with "
        f"{args.seeds + 1} seed pairs at {today_uv:g} uV. "
        f"Then both comparators of each candidate take offsets from {OFFSET_DRAWS} fixed draws "
        f"(seed {OFFSET_SEED}) at today's spread, a sigma of {TODAY_OFFSET_MV:.2f} mV "
        "(the worst of five mismatch samples of comp_k0 at tt was -7.8 mV, and the largest magnitude of five "
        "normal draws is 1.57 sigma on average). "
        f"There the noise powers of {SCREEN_SEEDS} seed pairs are averaged at each case, "
        "and the worst over draws and cases is taken. "
        "The chosen point is the candidate with the best worst case with offsets. "
        "Vth is given in mV at v2 for nominal RC, and as a fraction of Vk0 = k0 times the v2 unit.",
        "",
        "### Candidates",
        "",
        head,
        "|---" * (head.count("|") - 1) + "|",
    ]
    lines += [row_text(row) for row in study["candidates"]]

    lines += [
        "",
        "The best point of each threshold scaling on the first seed pair alone:",
        "",
        "| thresholds | k0 | k1 | Vth (mV) | Vth / Vk0 | SNDR worst (dB) | worst RC | worst alpha |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for scaling, row in study["best_by_scaling"].items():
        p = row["point"]
        lines.append(f"| {'tracking Vk0' if scaling == 'track' else 'fixed in volts'} | {p['k0']:.1f} | "
                     f"{p['k1']:.1f} | {millivolts_at_v2(p['threshold']):.1f} | {p['threshold'] / p['k0']:.2f} | "
                     f"{row['worst_db']:.1f} | {row['worst_rho']:.2f} | {row['worst_alpha']:.2f} |")

    lines += [
        "",
        "### Chosen point and targets",
        "",
        f"The chosen point is k0 = {point['k0']:.1f}, k1 = {point['k1']:.1f} (I2 = {chosen['dac2_ua']:.1f} uA) "
        f"and Vth = {millivolts_at_v2(point['threshold']):.1f} mV at nominal RC "
        f"({point['threshold'] / point['k0']:.2f} Vk0), "
        f"{'tracking Vk0' if point['threshold_scaling'] == 'track' else 'fixed in volts'}. "
        f"Its targets are the values that cost {LOSS_DB:g} dB of worst-case SNDR there, at {aim_uv:g} uV. "
        f"For the sweeps below the noise powers of {args.target_seeds} seed pairs are averaged at each of the "
        "27 cases, and the worst is taken over the cases and over the offset draws or both signs of the mismatch "
        f"and skew. A single record's SNDR scatters by {study['scatter_db']:.2f} dB rms at a case in this run "
        f"(the chosen point's {args.target_seeds} seed pairs), so each figure of a sweep carries about "
        f"{study['scatter_db'] / np.sqrt(args.target_seeds):.2f} dB of scatter, which is not small against "
        f"{LOSS_DB:g} dB. Each target is therefore read from a fit of the in-band noise power, P0 + c v^2, "
        "to the baseline and the sweep up to the first value that loses "
        f"{FIT_STOP_DB:g} dB, every point weighted by its own power. The mismatch and the skew add an error "
        "whose power grows as the square of its size. The offsets do so only until the gap between the two "
        "thresholds closes at the worst draw, and the loop then loses its zero code, so their fit is the least "
        "certain of the four. The first crossing of the sweep, interpolated linearly, is given beside each fit.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| SNDR worst, ideal comparators and elements, {aim_uv:g} uV, first seed pair | {chosen['worst_db']:.1f} dB |",
        f"| SNDR worst of {args.seeds + 1} seed pairs, {aim_uv:g} uV | {chosen['worst_seeds_db']:.1f} dB |",
        f"| SNDR worst of {args.seeds + 1} seed pairs, {today_uv:g} uV | {chosen['worst_seeds_today_db']:.1f} dB |",
        f"| SNDR worst, noise powers of {args.target_seeds} seed pairs averaged, {aim_uv:g} uV | "
        f"{study['baseline_db']:.1f} dB |",
        f"| SNDR worst, noise powers of {args.target_seeds} seed pairs averaged, {today_uv:g} uV | "
        f"{study['baseline_today_db']:.1f} dB |",
        "",
        f"| Target, for {LOSS_DB:g} dB of worst-case SNDR | From the fit | First crossing |",
        "|---|---|---|",
        target_row("Comparator offset, sigma of each comparator", "offset", 1, "mV"),
        target_row("A-B element mismatch with swapping", "swapped", 100, "%"),
        target_row("A-B element mismatch without swapping", "fixed", 100, "%"),
        target_row("DAC edge skew, either sign", "skew", 1, "ps"),
        "",
        "With everything at once, both comparators' offsets drawn at "
        f"{study['together']['offset_mv']:.2f} mV, an edge skew of {study['together']['skew_ps']:.2f} ps of either sign "
        f"and a {percent(study['together']['mismatch'])}% A-B mismatch with swapping "
        "(the sigma of a DAC1 half from its sink area), the worst case at "
        f"{aim_uv:g} uV is {study['together']['worst_db']:.1f} dB "
        f"({study['baseline_db'] - study['together']['worst_db']:.2f} dB under the baseline).",
        "",
        f"The offset sweep scales the same {OFFSET_DRAWS} draws (H and L, in sigmas):",
        "",
        "| draw | " + " | ".join(str(index + 1) for index in range(len(study["draws"]))) + " |",
        "|---" * (len(study["draws"]) + 1) + "|",
        "| H | " + " | ".join(f"{high:+.2f}" for high, _ in study["draws"]) + " |",
        "| L | " + " | ".join(f"{low:+.2f}" for _, low in study["draws"]) + " |",
        "",
        "The mean is taken over the draws or the two signs, each at its own worst case, with the noise powers "
        f"averaged. It shows the trend that the worst of them hides: the worst of {OFFSET_DRAWS} offset draws spans "
        f"{OFFSET_DRAWS} times as many records as the baseline, and so reads lower even where the offsets cost little.",
        "",
        "| Sweep | Value | SNDR worst (dB) | Loss (dB) | SNDR, mean of draws or signs (dB) |",
        "|---|---|---|---|---|",
    ]
    sweeps = (("offset", "comparator offset sigma", 1, "mV"),
              ("swapped", "mismatch, swapping", 100, "%"),
              ("fixed", "mismatch, no swapping", 100, "%"),
              ("skew", "edge skew, either sign", 1, "ps"))
    for name, label, scale, unit in sweeps:
        sweep = targets[name]
        for value, figure, loss, mean in zip(sweep["values"], sweep["worst_db"], sweep["loss_db"], sweep["mean_db"]):
            lines.append(f"| {label} | {value * scale:.3g} {unit} | {figure:.1f} | {loss:.2f} | {mean:.1f} |")
    lines += [
        "",
        "Not in this model: the comparators' own noise and hysteresis, a threshold that moves with the previous "
        "code (one full pair B per comparator is assumed), separate mismatches in DAC1 and DAC2, OTA slew and "
        "clipping, and the excess third harmonic that the transistor tones show against the model. "
        "The figures are the loop model's, not the schematic's.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clocks", type=int, default=2**15)
    parser.add_argument("--gain-db", type=float, default=45.0)
    parser.add_argument("--ugf-mhz", type=float, default=300.0)
    parser.add_argument("--noise-uv", type=float, default=NOISE_UV, help="first integrator, rms in 1 MHz")
    parser.add_argument("--jitter-ps", type=float, default=JITTER_PS, help="rms, DAC edges")
    parser.add_argument("--scaling", choices=list(SCALINGS), default="track", help="direct path of the main table")
    parser.add_argument("--compare", nargs="*", choices=list(SCALINGS), default=list(SCALINGS),
                        help="scalings whose best pair is listed")
    parser.add_argument("--top", type=int, default=20, help="rows of the main table")
    parser.add_argument("--seeds", type=int, default=EXTRA_SEEDS, help="more seed pairs for the listed rows")
    parser.add_argument("--three-level-top", type=int, default=12, help="three-level candidates run again")
    parser.add_argument("--target-seeds", type=int, default=8, help="seed pairs averaged in the target sweeps")
    args = parser.parse_args(argv)
    gain = 10 ** (args.gain_db / 20)
    ugf_t = args.ugf_mhz * 1e6 / CLOCK_HZ

    if args.seeds < 0 or args.top <= 0:
        parser.error("--seeds must not be negative and --top must be positive")
    if args.three_level_top <= 0 or args.target_seeds < 2:
        parser.error("--three-level-top must be positive and --target-seeds at least 2")
    corners = list(itertools.product(RHO_GRID, ALPHA_GRID, amplitudes()))
    common = {"corners": corners, "gain": gain, "ugf_t": ugf_t, "clocks": args.clocks, "nominal": NOMINAL}

    def sequences(offset):
        return seed_sequences(args.noise_uv, args.jitter_ps, args.clocks, offset)

    # FIRST SEED, WHOLE GRID
    grid = list(itertools.product(K0_GRID, K1_GRID))
    rows_by_scaling = {}
    for scaling in dict.fromkeys([*args.compare, args.scaling]):
        rows = score(grid, scaling=scaling, **common, **sequences(0))
        rows_by_scaling[scaling] = sorted(rows, key=lambda row: -row["worst_db"])
    first_rows = [score([FIRST_CIRCUIT], scaling=scaling, **common, **sequences(0))[0]
                  for scaling in ("fixed", "track")]

    # MORE SEEDS, LISTED ROWS
    listed = {scaling: rows[:1] for scaling, rows in rows_by_scaling.items()}
    listed[args.scaling] = rows_by_scaling[args.scaling][:args.top]
    for scaling in ("fixed", "track"):
        listed.setdefault(scaling, [])
        listed[scaling] = listed[scaling] + [row for row in first_rows if row["scaling"] == scaling]
    for scaling, rows in listed.items():
        pairs = list(dict.fromkeys((row["k0"], row["k1"]) for row in rows))
        worst = {pair: [] for pair in pairs}
        for offset in range(1, args.seeds + 1):
            for again in score(pairs, scaling=scaling, **common, **sequences(offset)):
                worst[again["k0"], again["k1"]].append(again["worst_db"])
        for row in rows:
            row["worst_seeds_db"] = min([row["worst_db"], *worst[row["k0"], row["k1"]]])

    # THREE-LEVEL MODE
    settings = {key: common[key] for key in ("corners", "gain", "ugf_t", "clocks")}
    study = three_level_study(settings, NOMINAL, args.jitter_ps, args.three_level_top, args.seeds,
                              args.target_seeds)

    cpu_s = time.process_time()
    print(report(args, argv, rows_by_scaling, first_rows) + three_level_report(args, study)
          + f"\nThe whole run took {cpu_s:.0f} s of CPU on one core.\n", end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
