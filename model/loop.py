"""Equations of the loop model: the single-bit and three-level loops clock by clock."""

import argparse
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

# THREE-LEVEL QUANTIZER
# Comparators H and L see the same input, each with its own offset o, against
# thresholds +Vth' and -Vth' (Vth fixed in volts or Vth / rho, tracking Vk0).
#   v[n] = y2 - k0' y[n-1]
#   dH = [v + oH >= Vth'],  dL = [v + oL >= -Vth'],  dH' = dH and dL
#   y[n] = dH' + dL - 1
#   eA = dL and (dH' or s),  eB = dL and (dH' or not s),  s flips after each y = 0
#   DAC: (1 + m/2)(eA - 1/2) + (1 - m/2)(eB - 1/2) in both DACs
# Each element edge moves by dt, and a rising one by the skew as well.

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

NOISE_SEED = 1000
JITTER_SEED = 2000

SCALINGS = {"fixed": 0, "track": 1, "track2": 2}
THRESHOLD_SCALINGS = ("fixed", "track")


def direct_gain(k0, rho, scaling):
    if scaling not in SCALINGS:
        raise ValueError(f"unknown direct-path scaling {scaling!r}, not one of {', '.join(SCALINGS)}")
    return k0 / rho ** SCALINGS[scaling]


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


def check_sequences(clocks, noise, jitter):
    if clocks <= 0:
        raise ValueError("clocks must be positive")
    noise = np.zeros(clocks) if noise is None else np.asarray(noise, dtype=float)
    jitter = np.zeros(clocks) if jitter is None else np.asarray(jitter, dtype=float)
    if noise.shape != (clocks,) or jitter.shape != (clocks,):
        raise ValueError("noise and jitter need one value a clock")
    return noise, jitter


def loop_setup(cases, clocks, amplitude, dc):
    """Whole-clock maps with cases along the last axis, the direct path and the input drive.

    Both segments are folded into one map from clock edge to clock edge. The
    tone is autonomous, so only its drive into the loop states is kept.
    """
    if not cases:
        raise ValueError("no cases to run")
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
    setup = {
        "loop": np.moveaxis(np.array(maps["loop"]), 0, -1),
        "direct": np.array([direct_gain(case["k0"], case["rho"], case.get("scaling", "fixed")) for case in cases]),
    }
    tone_map = np.moveaxis(np.array(maps["tone"]), 0, -1)
    for name in ("previous", "decision", "noise", "kick"):
        setup[name] = np.array(maps[name]).T

    if dc is None:
        level = np.array([case.get("amplitude", amplitude) for case in cases])
        phase = 2 * np.pi * TONE_CYCLES_PER_CLOCK * np.arange(clocks)
        setup["sine"], setup["cosine"] = np.sin(phase), np.cos(phase)
    else:
        level = np.full(len(cases), float(dc))
        setup["sine"], setup["cosine"] = np.ones(clocks), np.zeros(clocks)
    setup["sine_drive"] = tone_map[:, 0] * level
    setup["cosine_drive"] = tone_map[:, 1] * level
    return setup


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
    noise, jitter = check_sequences(clocks, noise, jitter)
    setup = loop_setup(cases, clocks, amplitude, dc)
    loop_map, direct = setup["loop"], setup["direct"]
    previous_map, decision_map, noise_map, kick_map = (setup[name] for name in ("previous", "decision", "noise", "kick"))
    sine, cosine, sine_drive, cosine_drive = (setup[name] for name in ("sine", "cosine", "sine_drive", "cosine_drive"))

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


def check_bits(name, values):
    values = np.asarray(values)
    if values.dtype == bool:
        return values
    if values.size and not np.isin(values, (0, 1)).all():
        raise ValueError(f"{name} must hold only 0 and 1")
    return values.astype(bool)


def correct_code(high, low):
    """Corrected high decision and the code y in {-1, 0, +1}."""
    high = check_bits("dH", high)
    low = check_bits("dL", low)
    if high.shape != low.shape:
        raise ValueError("dH and dL differ in length")
    high = high & low
    return high, high.astype(np.int8) + low.astype(np.int8) - 1


def steer(high, low, toggle):
    """Elements A and B (True positive) and the next toggle, from the corrected code."""
    element_a = low & (high | toggle)
    element_b = low & (high | ~toggle)
    return element_a, element_b, toggle ^ (low & ~high)


def element_sequence(high, low, swapping=True):
    """Codes and element states of a decision sequence, the toggle starting at 0."""
    high, codes = correct_code(high, low)
    low = codes >= 0
    element_a = np.empty(len(codes), dtype=bool)
    element_b = np.empty(len(codes), dtype=bool)
    toggle = np.zeros((), dtype=bool)
    for clock in range(len(codes)):
        element_a[clock], element_b[clock], flipped = steer(high[clock], low[clock], toggle)
        if swapping:
            toggle = flipped
    return codes, element_a, element_b


def dac_level(element_a, element_b, mismatch=0.0):
    """DAC output in single-bit levels: each element adds plus or minus half of it."""
    return ((1 + mismatch / 2) * (np.asarray(element_a, dtype=float) - 0.5)
            + (1 - mismatch / 2) * (np.asarray(element_b, dtype=float) - 0.5))


def millivolts_at_v2(units):
    return units * V2_UNIT_V * 1e3


def units_at_v2(millivolts):
    return millivolts * 1e-3 / V2_UNIT_V


THREE_LEVEL_KEYS = ("threshold", "threshold_scaling")


def run_three_level(cases, clocks, amplitude=TONE_AMPLITUDE, dc=None, noise=None, jitter=None):
    """Codes (-1, 0, +1, int8) and peak |y1|, |y2| of the three-level loop for each case.

    A case is a single-bit case (run_loop) with a threshold (loop units at v2
    and nominal RC) and its scaling, and optionally offset_high and offset_low
    (loop units at v2), mismatch (A-B, a fraction), swapping (on unless given)
    and skew (a fraction of T, a rising element later than a falling one).
    """
    if not cases:
        raise ValueError("no cases to run")
    for case in cases:
        missing = [key for key in THREE_LEVEL_KEYS if key not in case]
        if missing:
            raise ValueError(f"three-level case without {', '.join(missing)}")
        if case["threshold_scaling"] not in THRESHOLD_SCALINGS:
            raise ValueError(f"unknown threshold scaling {case['threshold_scaling']!r}, "
                             f"not one of {', '.join(THRESHOLD_SCALINGS)}")
        if not np.all(np.isfinite([case["threshold"], case.get("offset_high", 0.0), case.get("offset_low", 0.0),
                                   case.get("mismatch", 0.0), case.get("skew", 0.0)])):
            raise ValueError("threshold, offsets, mismatch and skew must be finite")
    noise, jitter = check_sequences(clocks, noise, jitter)
    setup = loop_setup(cases, clocks, amplitude, dc)
    loop_map, direct = setup["loop"], setup["direct"]
    previous_map, decision_map, noise_map, kick_map = (setup[name] for name in ("previous", "decision", "noise", "kick"))
    sine, cosine, sine_drive, cosine_drive = (setup[name] for name in ("sine", "cosine", "sine_drive", "cosine_drive"))

    threshold = np.array([direct_gain(case["threshold"], case["rho"], case["threshold_scaling"]) for case in cases])
    offset_high = np.array([case.get("offset_high", 0.0) for case in cases])
    offset_low = np.array([case.get("offset_low", 0.0) for case in cases])
    mismatch = np.array([case.get("mismatch", 0.0) for case in cases])
    swapping = np.array([case.get("swapping", True) for case in cases], dtype=bool)
    skew = np.array([case.get("skew", 0.0) for case in cases])
    weight_a, weight_b = 1 + mismatch / 2, 1 - mismatch / 2

    # reset clears both SR latches, so the loop starts from code -1
    state = np.zeros((4, len(cases)))
    codes = np.empty((clocks, len(cases)), dtype=np.int8)
    previous_code = -np.ones(len(cases))
    previous_a = np.zeros(len(cases), dtype=bool)
    previous_b = np.zeros(len(cases), dtype=bool)
    previous_level = dac_level(previous_a, previous_b, mismatch)
    toggle = np.zeros(len(cases), dtype=bool)
    peak = np.zeros((2, len(cases)))
    for clock in range(clocks):
        comparator = state[3] - direct * previous_code
        low = comparator + offset_low >= -threshold
        high, code = correct_code(comparator + offset_high >= threshold, low)
        element_a, element_b, flipped = steer(high, low, toggle)
        toggle = np.where(swapping, flipped, toggle)
        level = dac_level(element_a, element_b, mismatch)
        codes[clock] = code

        # each element's edge moves by the jitter, a rising one by the skew as well
        moved = (weight_a * (previous_a.astype(float) - element_a) * (jitter[clock] + skew * (element_a > previous_a))
                 + weight_b * (previous_b.astype(float) - element_b) * (jitter[clock] + skew * (element_b > previous_b)))
        state = (np.einsum("ijc,jc->ic", loop_map, state)
                 + sine_drive * sine[clock] + cosine_drive * cosine[clock]
                 + previous_map * previous_level + decision_map * level
                 + noise_map * noise[clock]
                 + kick_map * moved)
        np.maximum(peak, np.abs(state[[1, 3]]), out=peak)
        previous_code, previous_a, previous_b, previous_level = code, element_a, element_b, level
    return np.ascontiguousarray(codes.T), peak.T


def tone_sndr(samples):
    return sndr_db(samples, clock_hz=1.0, band_hz=BAND_FRACTION, tone_hz=TONE_CYCLES_PER_CLOCK)


def predict(k0, k1, rho, alpha, scaling, gain, ugf_t, clocks=2**12, amplitude=TONE_AMPLITUDE, skew_ps=0.0):
    """Tone figures of the loop without noise or jitter, for one record."""
    case = {"k0": k0, "k1": k1, "rho": rho, "alpha": alpha, "gain": gain, "ugf_t": ugf_t,
            "scaling": scaling, "amplitude": amplitude}
    bits, peak = run_loop([case], clocks, skew=skew_ps / (1e3 * CLOCK_PERIOD_NS))
    figures = tone_figures(bits[0], clock_hz=CLOCK_HZ, band_hz=BAND_HZ, tone_hz=TONE_HZ)
    figures["peak_y1"], figures["peak_y2"] = peak[0]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tone figures of one loop without noise or jitter, "
                                                 "for the transistor record.")
    parser.add_argument("--predict", action="store_true", required=True)
    parser.add_argument("--clocks", type=int, default=2**12)
    parser.add_argument("--gain-db", type=float, default=45.0)
    parser.add_argument("--ugf-mhz", type=float, default=300.0)
    parser.add_argument("--scaling", choices=list(SCALINGS), default="fixed", help="direct path")
    parser.add_argument("--k0", type=float, default=1.4)
    parser.add_argument("--k1", type=float, default=3.2)
    parser.add_argument("--rho", type=float, default=1.0)
    parser.add_argument("--alpha", type=float, default=0.56)
    parser.add_argument("--skew-ps", type=float, default=0.0, help="DAC edge skew, a rising d later than a falling one")
    args = parser.parse_args(argv)
    figures = predict(args.k0, args.k1, args.rho, args.alpha, args.scaling, 10 ** (args.gain_db / 20),
                      args.ugf_mhz * 1e6 / CLOCK_HZ, args.clocks, skew_ps=args.skew_ps)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
