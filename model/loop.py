"""Min-max search of the direct-path and inner-feedback coefficients on the loop model."""

import argparse
import itertools
import sys

import numpy as np

from model.sndr import sndr_db, tone_figures

# LOOP FILTER
# Normalised to the clock period T. Integrator time constants scale with the RC
# spread rho. The direct path is k0 fixed in volts, k0 / rho (tracking T/RC) or
# k0 / rho^2 (tracking (T/RC)^2).
#   x1' = (u + n - d) / rho - l1 x1           y1 follows x1 through the OTA pole
#   x2' = (y1 - k1 d) / rho - l2 x2           y2 follows x2 through the OTA pole
#   comparator at t = nT:  d[n] = sign(y2 - k0' d[n-1])
#   DAC: d[n-1] until nT + alpha T + dt[n] + s [d[n] > d[n-1]], then d[n]
# n is the first integrator's input-referred noise, held for one clock, dt the
# clock jitter that both DACs see on the same edge, and s the edge skew: the
# extra delay of a rising d against a falling one, as dac_skew measures it.
# An RC integrator on an OTA of gain A leaks T / (A R C) a clock, so the leaks
# are l1 = (V1 unit / FS) / (A rho) and l2 = (V2 unit / V1 unit) / (A rho).

CLOCK_HZ = 128e6
CLOCK_PERIOD_NS = 1e9 / CLOCK_HZ
TONE_HZ = 250e3
TONE_CYCLES_PER_CLOCK = TONE_HZ / CLOCK_HZ
TONE_AMPLITUDE = 0.5                # -6 dBFS
BAND_HZ = 1e6
BAND_FRACTION = BAND_HZ / CLOCK_HZ
OVERSAMPLING = CLOCK_HZ / (2 * BAND_HZ)
FULL_SCALE_V = 0.4                  # one loop unit, peak differential
V1_UNIT_V = 0.125                   # one loop unit at v1, FS T / (R1 C1)
V2_UNIT_V = 0.03005                 # one loop unit at v2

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
NOISE_SEED = 1000
JITTER_SEED = 2000
EXTRA_SEEDS = 4

# DAC2 SPLIT
DAC1_UA = 80.0
R2_OHM = 5e3
C1_PF = 5.0

SCALINGS = {"fixed": 0, "track": 1, "track2": 2}
SCALING_NAMES = {
    "fixed": "fixed in volts",
    "track": "tracking T/(RC)",
    "track2": "tracking (T/RC)^2",
}


def dac2_current_ua(k1):
    """Switched DAC2 current that gives k1 with R2 and C1 kept."""
    return k1 * CLOCK_PERIOD_NS * 1e-9 * DAC1_UA / (R2_OHM * C1_PF * 1e-12)


def direct_gain(k0, rho, scaling):
    if scaling not in SCALINGS:
        raise ValueError(f"unknown direct-path scaling {scaling!r}, not one of {', '.join(SCALINGS)}")
    return k0 / rho ** SCALINGS[scaling]


def amplitudes(steps_db=AMPLITUDE_STEPS_DB):
    return tuple(TONE_AMPLITUDE * 10 ** (step / 20) for step in steps_db)


def dbfs(amplitude):
    return 20 * np.log10(amplitude)


def noise_sequence(rms_uv, clocks, seed=NOISE_SEED):
    """Input-referred noise per clock, in loop units.

    A value held for one clock spreads its power evenly up to half the clock
    rate, so the per-clock deviation is the in-band rms times the square root
    of the oversampling ratio.
    """
    if rms_uv < 0:
        raise ValueError("noise rms must not be negative")
    sigma = rms_uv * 1e-6 / FULL_SCALE_V * np.sqrt(OVERSAMPLING)
    return sigma * np.random.default_rng(seed).standard_normal(clocks)


def jitter_sequence(rms_ps, clocks, seed=JITTER_SEED):
    """DAC edge displacement per clock, as a fraction of T."""
    if rms_ps < 0:
        raise ValueError("jitter rms must not be negative")
    sigma = rms_ps * 1e-3 / CLOCK_PERIOD_NS
    return sigma * np.random.default_rng(seed).standard_normal(clocks)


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
    """State map, DAC map and noise map of one segment of constant DAC level.

    State: x1, y1, x2, y2, tone sine, tone cosine. ugf is in radians per T.
    """
    system = np.zeros((8, 8))
    system[0, 0] = -(V1_UNIT_V / FULL_SCALE_V) / (gain * rho)
    system[0, 4] = 1 / rho
    system[0, 6] = -1 / rho
    system[0, 7] = 1 / rho
    system[1, 0] = ugf
    system[1, 1] = -ugf
    system[2, 1] = 1 / rho
    system[2, 2] = -(V2_UNIT_V / V1_UNIT_V) / (gain * rho)
    system[2, 6] = -k1 / rho
    system[3, 2] = ugf
    system[3, 3] = -ugf
    system[4, 5] = tone_step
    system[5, 4] = -tone_step
    augmented = expm(system * duration)
    return augmented[:6, :6], augmented[:6, 6], augmented[:6, 7]


def clock_maps(k1, rho, gain, ugf, alpha, tone_step):
    """Maps of the loop states from one comparator edge to the next."""
    first, first_dac, first_noise = segment_maps(k1, rho, gain, ugf, alpha, tone_step)
    second, second_dac, second_noise = segment_maps(k1, rho, gain, ugf, 1 - alpha, tone_step)
    whole = second @ first

    # a late DAC edge holds the old level for dt longer in both integrators
    kick = np.array([-1 / rho, 0, -k1 / rho, 0, 0, 0])

    return {
        "loop": whole[:4, :4],
        "tone": whole[:4, 4:6],
        "previous": (second @ first_dac)[:4],
        "decision": second_dac[:4],
        "noise": (second @ first_noise + second_noise)[:4],
        "kick": (second @ kick)[:4],
    }


def run_loop(cases, clocks, amplitude=TONE_AMPLITUDE, dc=None, noise=None, jitter=None, skew=0.0):
    """Bitstreams (+1/-1, int8) and peak |y1|, |y2| of the loop for each case.

    A case is a dict with k0, k1, rho, alpha, gain and ugf_t (OTA unity-gain
    frequency times T, in cycles), and optionally its own amplitude and the
    direct-path scaling (fixed in volts unless given). A tone is used unless dc
    is given. noise (loop units) and jitter (fractions of T) hold one value a
    clock, shared by every case. skew (a fraction of T) delays every rising d
    against a falling one.
    """
    if not cases:
        raise ValueError("no cases to run")
    if clocks <= 0:
        raise ValueError("clocks must be positive")
    noise = np.zeros(clocks) if noise is None else np.asarray(noise, dtype=float)
    jitter = np.zeros(clocks) if jitter is None else np.asarray(jitter, dtype=float)
    if noise.shape != (clocks,) or jitter.shape != (clocks,):
        raise ValueError("noise and jitter need one value a clock")

    # WHOLE-CLOCK MAPS
    # Both segments are folded into one map from clock edge to clock edge. The
    # tone is autonomous, so only its drive into the loop states is kept.
    tone_step = 2 * np.pi * TONE_CYCLES_PER_CLOCK if dc is None else 0.0
    maps = {name: [] for name in ("loop", "tone", "previous", "decision", "noise", "kick")}
    known = {}
    for case in cases:
        alpha, rho, k1 = case["alpha"], case["rho"], case["k1"]
        if not 0 < alpha < 1:
            raise ValueError("alpha must lie inside one clock period")
        if rho <= 0:
            raise ValueError("rho must be positive")
        key = (k1, rho, case["gain"], case["ugf_t"], alpha)
        if key not in known:
            known[key] = clock_maps(k1, rho, case["gain"], 2 * np.pi * case["ugf_t"], alpha, tone_step)
        for name, value in known[key].items():
            maps[name].append(value)

    # states along the first axis, cases along the last
    loop_map = np.moveaxis(np.array(maps["loop"]), 0, -1)
    tone_map = np.moveaxis(np.array(maps["tone"]), 0, -1)
    previous_map, decision_map, noise_map, kick_map = (
        np.array(maps[name]).T for name in ("previous", "decision", "noise", "kick"))
    direct = np.array([direct_gain(case["k0"], case["rho"], case.get("scaling", "fixed")) for case in cases])

    if dc is None:
        level = np.array([case.get("amplitude", amplitude) for case in cases])
        phase = 2 * np.pi * TONE_CYCLES_PER_CLOCK * np.arange(clocks)
        sine, cosine = np.sin(phase), np.cos(phase)
    else:
        level = np.full(len(cases), float(dc))
        sine, cosine = np.ones(clocks), np.zeros(clocks)
    sine_drive = tone_map[:, 0] * level
    cosine_drive = tone_map[:, 1] * level

    state = np.zeros((4, len(cases)))
    bits = np.empty((clocks, len(cases)), dtype=np.int8)
    previous = -np.ones(len(cases))
    peak = np.zeros((2, len(cases)))
    for clock in range(clocks):
        decision = np.where(state[3] - direct * previous >= 0, 1.0, -1.0)
        bits[clock] = decision
        state = (np.einsum("ijc,jc->ic", loop_map, state)
                 + sine_drive * sine[clock] + cosine_drive * cosine[clock]
                 + previous_map * previous + decision_map * decision
                 + noise_map * noise[clock]
                 + kick_map * ((previous - decision) * (jitter[clock] + skew * (decision > previous))))
        np.maximum(peak, np.abs(state[[1, 3]]), out=peak)
        previous = decision
    return np.ascontiguousarray(bits.T), peak.T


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


def predict(k0, k1, rho, alpha, scaling, gain, ugf_t, clocks=2**12, amplitude=TONE_AMPLITUDE, skew_ps=0.0):
    """Tone figures of the loop without noise or jitter, for one record."""
    case = {"k0": k0, "k1": k1, "rho": rho, "alpha": alpha, "gain": gain, "ugf_t": ugf_t,
            "scaling": scaling, "amplitude": amplitude}
    bits, peak = run_loop([case], clocks, skew=skew_ps / (1e3 * CLOCK_PERIOD_NS))
    figures = tone_figures(bits[0], clock_hz=CLOCK_HZ, band_hz=BAND_HZ, tone_hz=TONE_HZ)
    figures["peak_y1"], figures["peak_y2"] = peak[0]
    return figures


# REPORT

TABLE_HEAD = ("| k0 | k1 | I2 (uA) | SNDR nominal (dB) | SNDR worst (dB) | worst RC | worst alpha | "
              "worst tone (dBFS) | worst of {seeds} seeds (dB) | peak y1 | peak y2 |")


def table_row(row):
    return (f"{row['k0']:.1f} | {row['k1']:.1f} | {row['dac2_ua']:.1f} | {row['nominal_db']:.1f} | "
            f"{row['worst_db']:.1f} | {row['worst_rho']:.2f} | {row['worst_alpha']:.2f} | "
            f"{dbfs(row['worst_amplitude']):.1f} | {row['worst_seeds_db']:.1f} | "
            f"{row['peak_y1']:.2f} | {row['peak_y2']:.2f} |")


def report(args, argv, rows_by_scaling, first_rows):
    command = " ".join(["python3 -m model.loop", *argv])
    head = TABLE_HEAD.format(seeds=args.seeds + 1)
    columns = head.count("|") - 1
    lines = [
        f"Generated by `{command}` (model/loop.py). Do not edit by hand.",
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


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clocks", type=int, default=None, help="2^15 for the search, 2^12 for --predict")
    parser.add_argument("--gain-db", type=float, default=45.0)
    parser.add_argument("--ugf-mhz", type=float, default=300.0)
    parser.add_argument("--noise-uv", type=float, default=NOISE_UV, help="first integrator, rms in 1 MHz")
    parser.add_argument("--jitter-ps", type=float, default=JITTER_PS, help="rms, DAC edges")
    parser.add_argument("--scaling", choices=list(SCALINGS), default=None,
                        help="direct path of the main table (track) or of --predict (fixed)")
    parser.add_argument("--compare", nargs="*", choices=list(SCALINGS), default=list(SCALINGS),
                        help="scalings whose best pair is listed")
    parser.add_argument("--top", type=int, default=20, help="rows of the main table")
    parser.add_argument("--seeds", type=int, default=EXTRA_SEEDS, help="more seed pairs for the listed rows")
    parser.add_argument("--predict", action="store_true",
                        help="tone figures of one loop without noise or jitter, for the transistor record")
    parser.add_argument("--k0", type=float, default=FIRST_CIRCUIT[0])
    parser.add_argument("--k1", type=float, default=FIRST_CIRCUIT[1])
    parser.add_argument("--rho", type=float, default=1.0)
    parser.add_argument("--alpha", type=float, default=0.56)
    parser.add_argument("--skew-ps", type=float, default=0.0,
                        help="--predict only: DAC edge skew, a rising d later than a falling one")
    args = parser.parse_args(argv)
    gain = 10 ** (args.gain_db / 20)
    ugf_t = args.ugf_mhz * 1e6 / CLOCK_HZ

    if args.predict:
        figures = predict(args.k0, args.k1, args.rho, args.alpha, args.scaling or "fixed", gain, ugf_t,
                          args.clocks or 2**12, skew_ps=args.skew_ps)
        for name, value in figures.items():
            print(f"{name} = {value:.2f}")
        return 0

    args.clocks = args.clocks or 2**15
    args.scaling = args.scaling or "track"
    if args.seeds < 0 or args.top <= 0:
        parser.error("--seeds must not be negative and --top must be positive")
    corners = list(itertools.product(RHO_GRID, ALPHA_GRID, amplitudes()))
    common = {"corners": corners, "gain": gain, "ugf_t": ugf_t, "clocks": args.clocks, "nominal": NOMINAL}

    def sequences(offset):
        return {"noise": noise_sequence(args.noise_uv, args.clocks, NOISE_SEED + offset),
                "jitter": jitter_sequence(args.jitter_ps, args.clocks, JITTER_SEED + offset)}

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

    print(report(args, argv, rows_by_scaling, first_rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
