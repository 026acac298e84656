"""Bitstream mean of a DC run, sampled once a clock."""

import numpy as np

# Decision k is taken at the rising edge first_edge + k T and reaches the bit
# output after the falling edge, so it is read just before the next rising edge.
SAMPLE_PHASE = 0.95


def sample_times(first_edge, period, count):
    if count <= 0 or period <= 0:
        raise ValueError("count and period must be positive")
    return first_edge + (np.arange(count) + SAMPLE_PHASE) * period


def bitstream_mean(bits):
    """Mean of the bits taken as +1 and -1, as a fraction of full scale."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits")
    if bits.dtype != bool and not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return float(np.mean(2.0 * bits.astype(float) - 1.0))
