import numpy as np

from measure import prbs


def test_every_bit_follows_the_polynomial():
    bits = prbs.prbs7(300).astype(int)
    assert all(bits[index] == bits[index - 6] ^ bits[index - 7] for index in range(7, 300))


def test_current_at_mid_bit_follows_the_pattern():
    bits = prbs.prbs7(prbs.bit_count())
    times, values = prbs.pwl_points(bits)
    middles = (np.arange(len(bits)) + 0.5) * prbs.UNIT_INTERVAL
    expected = np.where(bits == 1, prbs.HIGH, prbs.LOW)
    assert np.allclose(np.interp(middles, times, values), expected, rtol=0, atol=1e-15)


def test_symbols_start_at_zero_and_follow_the_pattern():
    bits = prbs.prbs7(prbs.bit_count())
    times, values = prbs.pwl_points(bits, low=-1.0, high=1.0, start=0.0)
    assert times[0] == 0.0 and values[0] == 0.0
    middles = (np.arange(len(bits)) + 0.5) * prbs.UNIT_INTERVAL
    assert np.allclose(np.interp(middles, times, values), np.where(bits == 1, 1.0, -1.0), rtol=0, atol=1e-15)
    assert abs(np.mean(np.where(bits[-2 * prbs.PERIOD_BITS:] == 1, 1.0, -1.0))) < 0.01
