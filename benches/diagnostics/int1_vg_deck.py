"""Writes int1_vg.sp: integrator1 and DAC1 at five DC inputs, each driven by a second-order bit pattern."""

from pathlib import Path

PERIOD_NS = 7.8125
CLOCKS_IN_RESET = 8
CLOCKS = 256
AVERAGED_FROM = 64                 # clocks after release
LEVELS = (-0.5, -0.25, 0.0, 0.25, 0.5)
EDGE_NS = 0.1
DAC_DELAY = 0.556                  # DAC edge after each clock, over T (dac_step at ss_hot)


def pattern(level, clocks):
    """Bits of an ideal discrete-time second-order loop (integrator gains 1/2 and 2) at a DC level."""
    first = second = 0.0
    bits = []
    for _ in range(clocks):
        bit = 1 if second >= 0 else 0
        feedback = 1.0 if bit else -1.0
        first += 0.5 * (level - feedback)
        second += 2.0 * (first - 0.5 * feedback)
        bits.append(bit)
    return bits


def drive(bits, high):
    """PWL points of dp: high (both switches on) in reset, then the bits."""
    points = [(0.0, high)]
    level = high
    start = CLOCKS_IN_RESET * PERIOD_NS
    for clock, bit in enumerate(bits):
        edge = start + (clock + DAC_DELAY) * PERIOD_NS
        target = high if bit else 0.0
        if target != level:
            points += [(edge - EDGE_NS / 2, level), (edge + EDGE_NS / 2, target)]
            level = target
    return " ".join(f"{time:.4f}n {value}" for time, value in points)


def deck(integrator, dac="dac", clocks=CLOCKS):
    lines = [
        f"int1_vg: {integrator} and {dac} on second-order bit patterns at five DC inputs (written by benches/diagnostics/int1_vg_deck.py)",
        ".include circuits/wires.spice",
        *[f".include benches/diagnostics/{cell}.spice" for cell in (integrator, dac) if cell not in ("integrator1", "dac")],
        "",
        "* SUPPLIES",
        "vsupply vdd 0 {vdd}",
        "vreference vref 0 {vref}",
        "vsecond vg2 0 0.4",
        "vrst rst 0 PWL(0 {vdd} " + f"{CLOCKS_IN_RESET * PERIOD_NS - PERIOD_NS / 4:.4f}n " + "{vdd} "
        + f"{CLOCKS_IN_RESET * PERIOD_NS - PERIOD_NS / 4 + EDGE_NS:.4f}n 0)",
        "",
        "* ONE COPY A LEVEL",
        "* Each copy has its own bias block, so no copy loads another. The input sits at the pattern's",
        "* own mean times dac_gain (0.994 at ss_hot), so an ideal integrator returns to zero.",
        ".param dacgain=0.994",
    ]
    for index, level in enumerate(LEVELS):
        bits = pattern(level, clocks)
        mean = sum(2 * bit - 1 for bit in bits) / clocks
        copy = f"c{index}"
        lines += [
            "",
            f"* LEVEL {level:+.2f}, pattern mean {mean:+.6f}",
            f"vinp{copy} inp{copy}s 0 {{vicm + dacgain * {mean:.6f} * 0.2}}",
            f"vinn{copy} inn{copy}s 0 {{vicm - dacgain * {mean:.6f} * 0.2}}",
            f"rinp{copy} inp{copy}s inp{copy} 50",
            f"rinn{copy} inn{copy}s inn{copy} 50",
            f"vdp{copy} dp{copy} 0 PWL({drive(bits, '{vdd}')})",
            f"vdn{copy} dn{copy} 0 PWL({drive([1 - bit for bit in bits], '{vdd}')})",
            f"xbias{copy} vref ibias1{copy} ibias2{copy} ipre{copy} ik0{copy} vbdac1{copy} vbdac2{copy} vdd 0 bias",
            f"xint{copy} inp{copy} inn{copy} vgp{copy} vgn{copy} vgp{copy} vgn{copy} outp{copy} outn{copy} "
            f"cm{copy} cm{copy} vref ibias1{copy} rst vdd 0 {integrator}",
            f"xdac{copy} dp{copy} dn{copy} vgp{copy} vgn{copy} vbdac1{copy} vdd 0 {dac}",
            f"rloadp{copy} outp{copy} vg2 6.95k ; R2 at ss_hot",
            f"rloadn{copy} outn{copy} vg2 6.95k",
            f"xmpre{copy} ipre{copy} ipre{copy} vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; the comparator's load",
            f"rk0{copy} ik0{copy} 0 3.9k",
            f"xmbias2{copy} ibias2{copy} ibias2{copy} vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; integrator2's load",
            f"cbdac2{copy} vbdac2{copy} 0 1p",
        ]
    start = (CLOCKS_IN_RESET + AVERAGED_FROM) * PERIOD_NS
    stop = (CLOCKS_IN_RESET + clocks) * PERIOD_NS
    lines += [
        "",
        ".options method=gear reltol=1e-4 klu",
        ".control",
        "set num_threads=1",
        f"tran 100p {stop:.4f}n 0 100p",
    ]
    for index, level in enumerate(LEVELS):
        copy = f"c{index}"
        lines += [
            f"let vg{index} = v(vgp{copy}) - v(vgn{copy})",
            f"meas tran vgmean{index} avg vg{index} from={start:.4f}n to={stop:.4f}n",
            f"let out{index} = v(outp{copy}) - v(outn{copy})",
            f"meas tran outmax{index} max out{index} from={start:.4f}n to={stop:.4f}n",
            f"meas tran outmin{index} min out{index} from={start:.4f}n to={stop:.4f}n",
            f"meas tran outend{index} find out{index} at={stop:.4f}n",
            f"meas tran outavg{index} avg out{index} from={CLOCKS_IN_RESET * PERIOD_NS:.4f}n to={stop:.4f}n",
            f"echo \"level {level:+.2f}: vg_mean_v = $&vgmean{index}\"",
        ]
    lines += [
        "let odd_quarter = (vgmean3 - vgmean1) / 2",
        "let odd_half = (vgmean4 - vgmean0) / 2",
        "let cubic = (odd_half - 2 * odd_quarter) / 0.09375 / 0.4",
        "echo \"vg_cubic_fs = $&cubic\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("int1_vg.sp").write_text(deck("integrator1"))
    Path(__file__).with_name("int1_vg_linear.sp").write_text(deck("integrator1_ota_linear"))
    Path(__file__).with_name("int1_vg_dac_linear.sp").write_text(deck("integrator1", "dac1_linear"))
    Path(__file__).with_name("int1_vg_512.sp").write_text(deck("integrator1", clocks=512))
