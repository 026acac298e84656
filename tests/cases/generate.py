"""Test inputs of tests/cases/, written by python3 -m tests.cases.generate."""

from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
POINTS = 2**16
TONE_CYCLES_PER_CLOCK = 250e3 / 128e6
AMPLITUDE = 0.5
SEED = 7

COMP_K0_LOG = """
Circuit: comp_k0: comparator threshold shift

OSDI(debug) n.xbias.xrep1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
No. of Data Rows : 2001
idac1_ua            =  8.000123e+01 from=  1.800000e-05 to=  2.000000e-05
k0 = 1.3012
k0 = 1.2874
offset_mv = -2.5
offset_mv = -3.5
Note: Simulation executed from .control section
"""

MODEL_LOG = """peak_y1_v = 0.2400
peak_y2_v = 0.0900
swing_v = 0.6000
clipped_steps = 0
clipped_until_clocks = 0.000
model_clocks = 256
"""


def dithered_bits(amplitude=AMPLITUDE, seed=SEED):
    """One-bit stream of a 250 kHz tone whose error is white with variance 1 - A^2/2."""
    clocks = np.arange(POINTS)
    wanted = amplitude * np.sin(2 * np.pi * TONE_CYCLES_PER_CLOCK * clocks + 0.3)
    return (np.random.default_rng(seed).random(POINTS) < (1 + wanted) / 2).astype(int)


def cases():
    """File name to text of every case."""
    known = "".join(map(str, dithered_bits()))
    inverted = "".join(map(str, 1 - dithered_bits()))
    return {
        "tone_known.txt": known + "\n",
        "tone_inverted.txt": inverted + "\n",
        "tone_truncated.txt": known[:-1] + "\n",
        "tone_garbled.txt": known[:1000] + "x2" + known[1000:] + "\n",
        "comp_k0.log": COMP_K0_LOG,
        "model.log": MODEL_LOG,
    }


def main():
    for name, text in cases().items():
        (FOLDER / name).write_text(text)


if __name__ == "__main__":
    main()
