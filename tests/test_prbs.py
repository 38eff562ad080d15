import numpy as np
import pytest

from measure import prbs


def test_first_bits_of_seed_all_ones():
    # x^7 + x^6 + 1 from 0x7f, read off the low bit of the register
    assert prbs.prbs7(16).tolist() == [1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0]


def test_period_is_127_with_64_ones():
    bits = prbs.prbs7(2 * prbs.PERIOD_BITS)
    assert bits[:127].sum() == 64
    assert np.array_equal(bits[:127], bits[127:])
    assert not any(np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_complement_is_no_shift_of_the_pattern():
    bits = prbs.prbs7(prbs.PERIOD_BITS)
    assert not any(np.array_equal(1 - bits, np.roll(bits, shift)) for shift in range(127))


def test_bad_seed_is_refused():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=128)


def test_bit_count_covers_settling_and_two_periods():
    assert prbs.bit_count() == 25 + 254


def test_pwl_edges_start_at_the_bit_boundary():
    times, values = prbs.pwl_points(np.array([0, 1, 1, 0]))
    unit = prbs.UNIT_INTERVAL
    assert times.tolist() == pytest.approx([0, unit, unit + prbs.EDGE, 3 * unit, 3 * unit + prbs.EDGE, 4 * unit])
    assert values.tolist() == pytest.approx([5e-6, 5e-6, 45e-6, 45e-6, 5e-6, 5e-6])


def test_source_file_holds_every_point(tmp_path):
    path = tmp_path / "prbs7.inc"
    prbs.write_source(path)
    lines = path.read_text().splitlines()
    assert lines[1] == "iph in 0 pwl("
    times, _ = prbs.pwl_points(prbs.prbs7(prbs.bit_count()))
    assert len(lines) == 2 + len(times) + 1


def test_half_rate_edges_start_at_its_own_bit_boundary():
    unit = prbs.HALF_UNIT_INTERVAL
    assert unit == pytest.approx(1.6e-9, rel=1e-12)
    times, values = prbs.pwl_points(np.array([1, 0, 0]), low=10e-6, high=30e-6, unit_interval=unit)
    assert times.tolist() == pytest.approx([0, unit, unit + prbs.EDGE, 3 * unit])
    assert values.tolist() == pytest.approx([30e-6, 30e-6, 10e-6, 10e-6])


def test_half_rate_source_spans_10_to_30_ua(tmp_path):
    path = tmp_path / "prbs7_half.inc"
    prbs.write_half_rate_source(path)
    lines = path.read_text().splitlines()
    assert lines[1] == "iph in 0 pwl("
    points = np.array([[float(field) for field in line[1:].split()] for line in lines[2:-1]])
    assert points[:, 1].min() == pytest.approx(10e-6)
    assert points[:, 1].max() == pytest.approx(30e-6)
    assert points[-1, 0] == pytest.approx(224e-9, rel=1e-9)


def test_bit_count_refuses_a_unit_interval_of_zero():
    with pytest.raises(ValueError, match="unit interval"):
        prbs.bit_count(unit_interval=0.0)
