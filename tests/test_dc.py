import numpy as np
import pytest

from model.dc import bitstream_mean, sample_times


def test_mean_of_known_stream():
    bits = np.array([1, 1, 1, 0] * 64)
    assert bitstream_mean(bits) == pytest.approx(0.5)


def test_mean_sign_follows_ones():
    assert bitstream_mean([1, 0, 0, 0]) == pytest.approx(-0.5)
    assert bitstream_mean([True, True, True, False]) == pytest.approx(0.5)


def test_garbled_bits_fail():
    with pytest.raises(ValueError):
        bitstream_mean([0, 1, 2])
    with pytest.raises(ValueError):
        bitstream_mean([])


def test_samples_sit_before_each_next_rising_edge():
    times = sample_times(10.0, 8.0, 3)
    assert times == pytest.approx([17.6, 25.6, 33.6])
    with pytest.raises(ValueError):
        sample_times(0.0, 8.0, 0)
