"""Build and run the SystemVerilog model of the loop under Verilator."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

MODEL_DIR = Path(__file__).resolve().parent
SOURCES = (MODEL_DIR / "passo_sigma.sv", MODEL_DIR / "passo_sigma_tb.sv")
TOP = "passo_sigma_tb"

# Defaults of the model's parameters, as in passo_sigma.sv.
DEFAULTS = {
    "RHO": 1.0, "K0": 1.3, "K1": 2.2, "ALPHA": 0.54, "SKEW_PS": 0.0, "DAC_GAIN": 1.0, "OFFSET_MV": 0.0,
    "GAIN1_DB": 45.0, "UGF1_MHZ": 380.0, "SLEW1_V_PER_NS": 1.0,
    "GAIN2_DB": 45.0, "UGF2_MHZ": 380.0, "SLEW2_V_PER_NS": 1.0,
    "SWING_V": 0.6, "NOISE_UV": 0.0, "JITTER_PS": 0.0, "SEED": 1,
    "DAC1_UNIT_FC": 623.45, "DAC1_RISE_FC": 0.0, "DAC1_FALL_FC": 0.0, "DAC1_SLOPE_AF_PER_MV": 0.0,
}

# Mode 1: the chosen point's direct path and thresholds in loop units at v2, at nominal RC,
# both tracking T/(RC).
V2_UNIT_MV = 30.05
THREE_LEVEL_K0 = 1.0
THREE_LEVEL_THRESHOLD = 0.6
THRESHOLD_NAMES = {
    (upper, previous): f"{'HIGH' if upper else 'LOW'}_AFTER_{word}_MV"
    for upper in (True, False)
    for previous, word in ((-1, "MINUS"), (0, "ZERO"), (1, "PLUS"))
}
THREE_LEVEL_DEFAULTS = {"MODE": 1, "DAC1_MISMATCH": 0.0, "DAC2_MISMATCH": 0.0, "SKEW_A_PS": 0.0, "SKEW_B_PS": 0.0}
PARAMETERS = {*DEFAULTS, *THREE_LEVEL_DEFAULTS, *THRESHOLD_NAMES.values()}

# Block figures and the model parameters they set.
FROM_BLOCKS = {
    "rho": "RHO", "k0": "K0", "alpha": "ALPHA", "skew_ps": "SKEW_PS", "dac_gain": "DAC_GAIN",
    "offset_mv": "OFFSET_MV", "gain1_db": "GAIN1_DB", "ugf1_mhz": "UGF1_MHZ", "slew1_v_per_ns": "SLEW1_V_PER_NS",
    "gain2_db": "GAIN2_DB", "ugf2_mhz": "UGF2_MHZ", "slew2_v_per_ns": "SLEW2_V_PER_NS", "noise_uv": "NOISE_UV",
}

# DAC1's transition charge, of the whole DAC for mode 0 and of the two half elements for mode 1.
CHARGE_FROM_BLOCKS = {
    "dac1_unit_fc": "DAC1_UNIT_FC", "dac1_rise_fc": "DAC1_RISE_FC", "dac1_fall_fc": "DAC1_FALL_FC",
    "dac1_slope_af_per_mv": "DAC1_SLOPE_AF_PER_MV",
}
HALVES_CHARGE_FROM_BLOCKS = {
    "halves_unit_fc": "DAC1_UNIT_FC", "halves_rise_fc": "DAC1_RISE_FC", "halves_fall_fc": "DAC1_FALL_FC",
    "halves_slope_af_per_mv": "DAC1_SLOPE_AF_PER_MV",
}

FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class ModelError(RuntimeError):
    pass


def parameters_from_blocks(figures, halves=False, **fixed):
    """Model parameters from block figures; names not measured keep their defaults. halves takes
    DAC1's transition charge from the half elements' figures."""
    parameters = dict(DEFAULTS)
    mapping = {**FROM_BLOCKS, **(HALVES_CHARGE_FROM_BLOCKS if halves else CHARGE_FROM_BLOCKS)}
    for name, value in figures.items():
        if name in mapping:
            parameters[mapping[name]] = float(value)
    for name, value in fixed.items():
        if name not in PARAMETERS:
            raise ModelError(f"the model has no parameter {name}")
        parameters[name] = value
    return parameters


def thresholds(rho=1.0, k0=THREE_LEVEL_K0, threshold=THREE_LEVEL_THRESHOLD, offset_high_mv=0.0, offset_low_mv=0.0):
    """Thresholds of H and L at v2 after each previous code, in mV, with k0 and Vth tracking T/(RC).

    A comparator offset adds to its input, so it lowers its threshold.
    """
    values = {}
    for (upper, previous), name in THRESHOLD_NAMES.items():
        level = (k0 * previous + (threshold if upper else -threshold)) * V2_UNIT_MV / rho
        values[name] = level - (offset_high_mv if upper else offset_low_mv)
    return values


def three_level_parameters(figures=None, **fixed):
    """Mode-1 parameters from block figures, with the chosen point's thresholds at the rho in force
    unless fixed values replace them."""
    parameters = parameters_from_blocks(figures or {}, halves=True, **THREE_LEVEL_DEFAULTS)
    rho = fixed.get("RHO", parameters["RHO"])
    return parameters_from_blocks({}, **{**parameters, **thresholds(rho), **fixed})


def parameter_option(name, value):
    if name not in PARAMETERS:
        raise ModelError(f"the model has no parameter {name}")
    if name in ("SEED", "MODE"):
        if int(value) != value or value < 0:
            raise ModelError("SEED must be a whole number")
        return f"-G{name}={int(value)}"
    value = float(value)
    if not np.isfinite(value):
        raise ModelError(f"{name} is not a finite number")
    return f"-G{name}={value!r}"


def build(folder, parameters, name="model"):
    """Verilate the model with these parameters into folder/name; returns the executable."""
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not installed")
    folder = Path(folder)
    work = folder / name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    options = [parameter_option(key, value) for key, value in sorted(parameters.items())]
    command = ["verilator", "--binary", "--timing", "-O3", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "-Wno-ZERODLY", "--top-module", TOP, "-Mdir", str(work), "-o", "model",
               *options, *map(str, SOURCES)]
    log = work / "build.log"
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                              env={**os.environ, "MAKEFLAGS": "-j1"})
    executable = work / "model"
    if done.returncode != 0 or not executable.exists():
        raise ModelError(f"the model did not build; see {log}")
    return executable


def run(executable, folder, name, clocks, dc=None, amplitude=None, overload=0.0, overload_clocks=0, seed=None,
        mode=0):
    """Bits (0 and 1) of one run after reset, or codes (-1, 0, +1) in mode 1, and the figures the model prints."""
    if (dc is None) == (amplitude is None):
        raise ModelError("give exactly one of dc and amplitude")
    if clocks <= 0 or overload_clocks < 0:
        raise ModelError("clocks must be positive")
    folder = Path(folder)
    bits_path = folder / f"{name}.bits"
    bits_path.unlink(missing_ok=True)
    arguments = [str(executable), f"+clocks={clocks}", f"+bits={bits_path}",
                 f"+overload={overload!r}", f"+overload_clocks={overload_clocks}"]
    arguments.append(f"+dc={float(dc)!r}" if dc is not None else f"+amplitude={float(amplitude)!r}")
    if seed is not None:
        if int(seed) != seed or seed <= 0:
            raise ModelError("a seed must be a positive whole number")
        arguments.append(f"+seed={int(seed)}")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(arguments, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise ModelError(f"the model stopped with exit {done.returncode}; see {log}")
    figures = read_figures(log.read_text(errors="replace"), log)
    if figures.get("model_clocks") != clocks:
        raise ModelError(f"the model ran {figures.get('model_clocks')} clocks of {clocks}; see {log}")
    if figures.get("model_mode", 0) != mode:
        raise ModelError(f"the model was built for mode {figures.get('model_mode', 0):.0f}, not {mode}; see {log}")
    if mode == 0:
        return read_bits(bits_path, clocks), figures
    figures.pop("model_mode")
    return read_bits(bits_path, clocks, levels=3).astype(np.int8) - 1, figures


def read_figures(text, where="the model's log"):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    for name in ("peak_y1_v", "peak_y2_v", "swing_v", "clipped_steps", "clipped_until_clocks", "model_clocks"):
        if name not in figures:
            raise ModelError(f"no '{name} = number' line in {where}")
    return figures


def read_bits(path, clocks, levels=2):
    try:
        text = Path(path).read_text().strip()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from error
    symbols = "012"[:levels]
    if len(text) != clocks or set(text) - set(symbols):
        raise ModelError(f"{path} does not hold {clocks} {'bits' if levels == 2 else 'codes'} of "
                         f"{', '.join(symbols[:-1])} and {symbols[-1]}")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")
