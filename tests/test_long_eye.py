import math

import numpy as np
import pytest
from scipy import special

from cases import long_records
from measure import prbs
from measure.raw import MeasureError, RawError
from model import long_eye

PERIODS = 40


def expected(bits, values):
    """Opening and Q of the held levels over the bits after settling."""
    ones = values[long_eye.SETTLE_BITS :][bits[long_eye.SETTLE_BITS :] == 1]
    zeros = values[long_eye.SETTLE_BITS :][bits[long_eye.SETTLE_BITS :] == 0]
    opening = ones.min() - zeros.max()
    q = (ones.mean() - zeros.mean()) / (ones.std() + zeros.std())
    return opening, q


def test_known_eye_and_q(tmp_path):
    bits, values = long_records.levels(PERIODS)
    figures = long_eye.measure(long_records.long_raw(tmp_path / "long.raw", PERIODS, values), PERIODS)
    opening, q = expected(bits, values)
    assert figures["bits"] == PERIODS * prbs.PERIOD_BITS
    assert figures["eye_mv"] == pytest.approx(1e3 * opening, abs=1e-9)
    assert figures["q"] == pytest.approx(q, rel=1e-9)

    # levels of +-20 mV with 2 mV of noise give Q near 10
    assert figures["q"] == pytest.approx(long_records.LEVEL / long_records.NOISE, rel=0.03)
    assert figures["mean_one_mv"] - figures["mean_zero_mv"] == pytest.approx(40, rel=0.01)
    assert figures["sigma_one_mv"] == pytest.approx(2, rel=0.05)
    assert figures["sigma_zero_mv"] == pytest.approx(2, rel=0.05)
    assert 0.55 <= figures["phase_ui"] <= 1.3


def test_ber_follows_the_q_factor():
    for q in (1.0, 3.0, 7.0):
        assert 10 ** long_eye.log10_ber(q) == pytest.approx(0.5 * special.erfc(q / math.sqrt(2)), rel=1e-9)
    assert long_eye.log10_ber(40.0) == pytest.approx(-349.4, abs=0.1)
    assert long_eye.format_ber(math.log10(1.35e-3)) == "1.35e-03"
    assert long_eye.format_ber(-349.4) == "3.98e-350"


def test_swapped_outputs_close_the_eye(tmp_path):
    bits, values = long_records.levels(PERIODS)
    path = long_records.long_raw(tmp_path / "long.raw", PERIODS, values, swapped=True)
    figures = long_eye.measure(path, PERIODS)
    assert figures["eye_mv"] < -40
    assert figures["log10_ber"] > math.log10(0.45)


@pytest.mark.parametrize("position", ["first", "last"])
def test_every_bit_after_settling_counts(tmp_path, position):
    bits, values = long_records.levels(PERIODS, noise=0.0)
    measured = np.flatnonzero(bits[long_eye.SETTLE_BITS :] == 1) + long_eye.SETTLE_BITS
    values[measured[0] if position == "first" else measured[-1]] = 0.004
    figures = long_eye.measure(long_records.long_raw(tmp_path / "long.raw", PERIODS, values), PERIODS)
    assert figures["eye_mv"] == pytest.approx(4 + 20, abs=1e-9)


def test_settling_bits_do_not_count(tmp_path):
    bits, values = long_records.levels(PERIODS)
    opening, q = expected(bits, values)
    values[: long_eye.SETTLE_BITS - 1] = -values[: long_eye.SETTLE_BITS - 1]
    figures = long_eye.measure(long_records.long_raw(tmp_path / "long.raw", PERIODS, values), PERIODS)
    assert figures["eye_mv"] == pytest.approx(1e3 * opening, abs=1e-9)
    assert figures["q"] == pytest.approx(q, rel=1e-9)


def test_noiseless_record_fails(tmp_path):
    path = long_records.long_raw(tmp_path / "long.raw", PERIODS, long_records.levels(PERIODS, noise=0.0)[1])
    with pytest.raises(MeasureError, match="no spread"):
        long_eye.measure(path, PERIODS)


def test_best_phase_beyond_the_span_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(long_records, "LATENCY", 3.9)
    bits, values = long_records.levels(PERIODS)
    path = long_records.long_raw(tmp_path / "long.raw", PERIODS, values)
    with pytest.raises(MeasureError, match="is at the edge of the searched span"):
        long_eye.measure(path, PERIODS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="can't be read"):
        long_eye.measure(tmp_path / "long.raw", PERIODS)


@pytest.mark.parametrize("keep", [0.3, 0.999])
def test_truncated_file_fails(tmp_path, keep):
    path = long_records.long_raw(tmp_path / "long.raw", PERIODS)
    long_records.rawfiles.truncate(path, keep)
    with pytest.raises(RawError, match="truncated"):
        long_eye.measure(path, PERIODS)


def test_short_record_fails(tmp_path):
    path = long_records.long_raw(tmp_path / "long.raw", PERIODS, end=long_eye.record_end(PERIODS - 1))
    with pytest.raises(MeasureError, match=f"before the {PERIODS} PRBS7 periods"):
        long_eye.measure(path, PERIODS)


def test_command_fails_on_a_missing_file(tmp_path, run_module):
    result = run_module("model.long_eye", tmp_path / "long.raw", "--periods", PERIODS)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "long.raw: can't be read" in result.stderr


def test_command_prints_the_figures(tmp_path, run_module):
    bits, values = long_records.levels(PERIODS)
    path = long_records.long_raw(tmp_path / "long.raw", PERIODS, values)
    result = run_module("model.long_eye", path, "--periods", PERIODS)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    opening, q = expected(bits, values)
    assert float(printed["eye_mv"]) == pytest.approx(1e3 * opening, rel=1e-5)
    assert float(printed["q"]) == pytest.approx(q, rel=1e-5)
    assert float(printed["ber"]) == pytest.approx(0.5 * special.erfc(q / math.sqrt(2)), rel=0.01)


# the low range's half rate and the offset loop's zero threshold

def test_half_rate_record_of_known_levels(tmp_path):
    values = long_records.levels(PERIODS, noise=1e-5, unit_interval=prbs.HALF_UNIT_INTERVAL)[1]
    path = long_records.long_raw(tmp_path / "half.raw", PERIODS, values, unit_interval=prbs.HALF_UNIT_INTERVAL)
    figures = long_eye.measure(path, PERIODS, unit_interval=prbs.HALF_UNIT_INTERVAL)
    assert figures["eye_mv"] == pytest.approx(40.0, abs=0.2)
    assert figures["bits"] == PERIODS * prbs.PERIOD_BITS
    assert long_eye.settle_bits(prbs.HALF_UNIT_INTERVAL) == 13

    # read at the full rate, the same record's bits no longer line up with the pattern
    assert closed(lambda: long_eye.measure(path, 2 * PERIODS))


def closed(measurement):
    """A closed eye either measures negative or puts its best phase at the edge of the span, which fails."""
    try:
        return measurement()["eye_mv"] < 0
    except MeasureError as error:
        return "edge of the searched span" in str(error)


@pytest.mark.parametrize("offset, expected", [(0.005, 30.0), (-0.005, 30.0), (0.010, 20.0), (0.0, 40.0)])
def test_zero_threshold_eye_loses_its_offset(tmp_path, offset, expected):
    values = long_records.levels(PERIODS, noise=1e-5, offset=offset)[1]
    path = long_records.long_raw(tmp_path / "offset.raw", PERIODS, values)
    figures = long_eye.measure(path, PERIODS, zero_threshold=True)
    assert figures["eye_mv"] == pytest.approx(expected, abs=0.2)
    assert figures["threshold_mv"] == 0.0
    assert long_eye.measure(path, PERIODS)["eye_mv"] == pytest.approx(40.0, abs=0.2)


def test_zero_threshold_eye_of_a_swapped_pair_is_negative(tmp_path):
    path = long_records.long_raw(tmp_path / "swapped.raw", PERIODS, swapped=True)
    assert closed(lambda: long_eye.measure(path, PERIODS, zero_threshold=True))


def test_zero_threshold_q_takes_the_worse_side(tmp_path):
    bits, values = long_records.levels(PERIODS, noise=0.0, offset=0.005)
    spread = np.random.default_rng(3).normal(0.0, 1.0, bits.size)
    values = values + np.where(bits == 1, 0.004, 0.001) * spread
    figures = long_eye.measure(long_records.long_raw(tmp_path / "q.raw", PERIODS, values), PERIODS, zero_threshold=True)
    q_one = figures["mean_one_mv"] / figures["sigma_one_mv"]
    q_zero = -figures["mean_zero_mv"] / figures["sigma_zero_mv"]
    assert q_one == pytest.approx(25 / 4, rel=0.1)
    assert q_zero == pytest.approx(15 / 1, rel=0.1)
    assert figures["q"] == pytest.approx(min(q_one, q_zero))


def test_zero_threshold_error_ratio():
    # equal sides give the one-sided tail, and a far better side halves it
    for q in [1.0, 3.0, 7.0]:
        assert 10 ** long_eye.zero_threshold_log10_ber(q, q) == pytest.approx(0.5 * special.erfc(q / math.sqrt(2)), rel=1e-9)
        assert 10 ** long_eye.zero_threshold_log10_ber(q, 40.0) == pytest.approx(0.25 * special.erfc(q / math.sqrt(2)),
                                                                                   rel=1e-9)


def test_unit_interval_must_be_positive():
    with pytest.raises(MeasureError, match="unit interval"):
        long_eye.settle_bits(0.0)
