import numpy as np
import pytest

from cases import rawfiles
from measure import low_eye, prbs
from measure.raw import MeasureError

OPEN = 1e3 * 2 * (rawfiles.MAIN - rawfiles.TAIL)
SWAPPED = -1e3 * 2 * (rawfiles.MAIN + rawfiles.TAIL)


def half_rate(path, swapped=False, supply=None, offset=0.0):
    time, differential = rawfiles.eye_waveform(unit_interval=prbs.HALF_UNIT_INTERVAL, periods=prbs.HALF_PERIODS)
    differential = differential + offset
    outp, outn = 0.5 + differential / 2, 0.5 - differential / 2
    if swapped:
        outp, outn = outn, outp
    vectors = {"time": time, "v(outp)": outp, "v(outn)": outn}
    vectors["v(vdd)"] = supply(time) if supply else np.full_like(time, 1.2)
    return rawfiles.write_raw(path, vectors)


def test_half_rate_pattern_fills_the_bench_run():
    # 13 settling bits of 1.6 ns and one period, the 224 ns of benches/low_eye.sp
    count = prbs.bit_count(periods=prbs.HALF_PERIODS, unit_interval=prbs.HALF_UNIT_INTERVAL)
    assert count == 13 + 127
    assert count * prbs.HALF_UNIT_INTERVAL == pytest.approx(224e-9, rel=1e-12)


def test_known_eye_at_the_half_rate(tmp_path):
    assert low_eye.measure(half_rate(tmp_path / "low_eye.raw"))["eye_low_mv"] == pytest.approx(OPEN, abs=1e-6)


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_best_threshold_ignores_the_mean_photocurrent(tmp_path, offset):
    path = half_rate(tmp_path / "low_eye.raw", offset=offset)
    assert low_eye.measure(path)["eye_low_mv"] == pytest.approx(OPEN, abs=1e-6)


def test_swapped_outputs_close_the_eye(tmp_path):
    path = half_rate(tmp_path / "low_eye.raw", swapped=True)
    assert low_eye.measure(path)["eye_low_mv"] == pytest.approx(SWAPPED, abs=1e-6)


def test_a_full_rate_record_is_too_short(tmp_path):
    path = rawfiles.eye_raw(tmp_path / "low_eye.raw")
    with pytest.raises(MeasureError, match="before the end of the PRBS7 pattern at 224.000 ns"):
        low_eye.measure(path)


def test_ripple_is_taken_after_settling(tmp_path):
    # 80 mV during settling, 30 mV after it
    def supply(time):
        return 1.2 + np.where(time < prbs.SETTLE, 0.04, 0.015) * np.sin(2 * np.pi * 312.5e6 * time)

    path = half_rate(tmp_path / "low_eye.raw", supply=supply)
    assert low_eye.measure(path)["ripple_mv"] == pytest.approx(30.0, abs=0.5)


def test_command_prints_two_figures(tmp_path, run_module):
    half_rate(tmp_path / "low_eye.raw")
    result = run_module("measure.low_eye", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["eye_low_mv", "ripple_mv"]


def test_command_fails_without_a_raw_file(tmp_path, run_module):
    result = run_module("measure.low_eye", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
