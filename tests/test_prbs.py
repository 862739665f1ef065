"""PRBS7 pattern and its PWL"""

import numpy as np
import pytest

from gustia import prbs


def test_recurrence_and_period():
    bits = prbs.sequence(length=3 * 127)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert np.array_equal(bits[:127], bits[127:254])
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127


def test_ones_and_average():
    bits = prbs.sequence()
    assert bits.sum() == 64
    assert prbs.average(bits) == pytest.approx(64 / 127)


@pytest.mark.parametrize("first_bit", [0, 1])
def test_lead_in_holds_the_average_whatever_the_first_bit(first_bit):
    seed = next(seed for seed in range(1, 128) if prbs.sequence(seed)[0] == first_bit)
    bits = prbs.sequence(seed)
    times, values = prbs.points(bits)
    assert values[0] == pytest.approx(64 / 127)
    assert np.all(values[times <= prbs.LEAD_IN] == pytest.approx(64 / 127))
    # the first edge starts at the lead-in's end and reaches the first bit's level
    assert times[1] == pytest.approx(prbs.LEAD_IN)
    assert values[1] == pytest.approx(64 / 127)
    assert values[2] == first_bit


def test_pwl_plays_the_bits_with_their_edges():
    bits = prbs.sequence()
    times, values = prbs.points(bits)
    assert np.all(np.diff(times) > 0)
    middle = prbs.LEAD_IN + (np.arange(3 * 127) + 0.5) * prbs.UNIT_INTERVAL
    assert np.array_equal(np.interp(middle, times, values), np.tile(bits, 3))
    rising = np.flatnonzero(np.diff(values) > 0.9)
    assert np.allclose(times[rising + 1] - times[rising], prbs.EDGE)
    assert times[-1] == pytest.approx(prbs.stop_time())


def test_bad_seed_fails():
    with pytest.raises(ValueError, match="seed"):
        prbs.sequence(0)
