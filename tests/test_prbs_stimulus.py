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
