import numpy as np
import pytest

from cases import rawfiles
from measure import eye, prbs
from measure.raw import read

OPEN = 1e3 * 2 * (rawfiles.MAIN - rawfiles.TAIL)
SWAPPED = -1e3 * 2 * (rawfiles.MAIN + rawfiles.TAIL)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["eye_mv", "headroom_mv", "ripple_mv"]
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


@pytest.mark.parametrize("binary", [True, False])
def test_known_eye(tmp_path, binary):
    values = eye.measure(rawfiles.eye_raw(tmp_path / "eye.raw", binary))
    assert values["eye_mv"] == pytest.approx(OPEN, abs=1e-6)


def test_known_eye_with_sharp_edges(tmp_path):
    values = eye.measure(rawfiles.eye_raw(tmp_path / "eye.raw", edge=5e-12))
    assert values["eye_mv"] == pytest.approx(OPEN, abs=1e-6)


def test_swapped_outputs_close_the_eye(tmp_path):
    values = eye.measure(rawfiles.eye_raw(tmp_path / "eye.raw", swapped=True))
    assert values["eye_mv"] == pytest.approx(SWAPPED, abs=1e-6)


def delayed(delay):
    """The known eye arriving delay UI later, with wrong levels during settling."""
    time, differential = rawfiles.eye_waveform(garbage=False)
    shift = delay * prbs.UNIT_INTERVAL
    late = np.concatenate([[0.0], time[time < time[-1] - shift] + shift, [time[-1]]])
    values = np.interp(late - shift, time, differential)
    return late, np.where(late < prbs.SETTLE - prbs.UNIT_INTERVAL, -0.5 * values, values)


@pytest.mark.parametrize("delay", [3, 10, 20])
def test_latency_beyond_four_unit_intervals(tmp_path, delay):
    time, differential = delayed(delay)
    vectors = {"time": time, "v(outp)": 0.45 + differential / 2, "v(outn)": 0.45 - differential / 2}
    vectors.update({"v(vdd)": np.full_like(time, 1.2), "hr_m1a": np.full_like(time, 0.08)})
    path = rawfiles.write_raw(tmp_path / "eye.raw", vectors)
    assert eye.measure(path)["eye_mv"] == pytest.approx(OPEN, abs=1e-6)


def test_best_phase_at_the_edge_of_the_span_fails():
    # the opening rises from 3.9 to 4.15 UI, so a span of 4 UI ends while it still rises
    time, differential = delayed(2.6)
    bits = prbs.prbs7(prbs.bit_count())
    assert eye.eye_opening(time, differential, bits, span=8) == pytest.approx(OPEN / 1e3, abs=1e-9)
    with pytest.raises(eye.MeasureError, match="best sampling phase, 4.000 UI, is at the edge of the searched span"):
        eye.eye_opening(time, differential, bits, span=4)


def margin(value, early=-0.3):
    return lambda time: np.where(time < prbs.SETTLE, early, value)


@pytest.mark.parametrize("first, second", [(0.060, 0.075), (0.075, 0.060)])
def test_headroom_takes_the_least_vector(tmp_path, first, second):
    path = rawfiles.eye_raw(tmp_path / "eye.raw", margins={"hr_m1a": margin(first), "hr_m2b": margin(second)})
    assert eye.measure(path)["headroom_mv"] == pytest.approx(60.0, abs=1e-9)


def test_headroom_takes_the_least_point(tmp_path):
    dip = lambda time: 0.09 - 0.035 * np.exp(-(((time - 100e-9) / 2e-9) ** 2))
    path = rawfiles.eye_raw(tmp_path / "eye.raw", margins={"hr_m5a": dip, "hr_m5b": margin(0.07)})
    time = read(path).vector("time")
    assert eye.measure(path)["headroom_mv"] == pytest.approx(1e3 * dip(time).min(), abs=1e-9)
    assert eye.measure(path)["headroom_mv"] < 56


def test_ripple_after_settling(tmp_path):
    def supply(time):
        wave = 1.2 + 0.03 * np.sin(2 * np.pi * 312.5e6 * time) - 0.01 * (time > 150e-9)
        return np.where(time < prbs.SETTLE - 1e-9, 0.9, wave)

    path = rawfiles.eye_raw(tmp_path / "eye.raw", supply=supply)
    time = read(path).vector("time")
    kept = supply(time)[time >= prbs.SETTLE]
    assert eye.measure(path)["ripple_mv"] == pytest.approx(1e3 * (kept.max() - kept.min()), abs=1e-9)
    assert 60 < eye.measure(path)["ripple_mv"] <= 70


def test_command_prints_three_figures(tmp_path, run_module):
    rawfiles.eye_raw(tmp_path / "eye.raw")
    values = figures(run_module("measure.eye", folder=tmp_path))
    assert values == pytest.approx({"eye_mv": OPEN, "headroom_mv": 80.0, "ripple_mv": 0.0}, abs=1e-4)


def test_command_prints_a_negative_eye(tmp_path, run_module):
    path = rawfiles.eye_raw(tmp_path / "eye.raw", swapped=True)
    assert figures(run_module("measure.eye", path))["eye_mv"] == pytest.approx(SWAPPED, abs=1e-4)


@pytest.mark.parametrize("binary", [True, False])
def test_command_fails_on_a_truncated_file(tmp_path, run_module, binary):
    path = rawfiles.truncate(rawfiles.eye_raw(tmp_path / "eye.raw", binary), keep=0.7)
    result = run_module("measure.eye", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "eye.raw: truncated" in result.stderr


def test_command_fails_on_a_garbled_header(tmp_path, run_module):
    path = rawfiles.replace(rawfiles.eye_raw(tmp_path / "eye.raw"), b"No. Variables: 5", b"No. Variables: 5x")
    result = run_module("measure.eye", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "eye.raw: garbled header" in result.stderr


def test_command_fails_without_headroom(tmp_path, run_module):
    path = rawfiles.eye_raw(tmp_path / "eye.raw", margins={})
    result = run_module("measure.eye", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no hr_ vector" in result.stderr


def test_command_fails_on_a_short_run(tmp_path):
    time, differential = rawfiles.eye_waveform()
    keep = time < 150e-9
    vectors = {"time": time[keep], "v(outp)": differential[keep], "v(outn)": 0 * time[keep]}
    vectors.update({"v(vdd)": 1.2 + 0 * time[keep], "hr_m1a": 0.1 + 0 * time[keep]})
    path = rawfiles.write_raw(tmp_path / "eye.raw", vectors)
    with pytest.raises(eye.MeasureError, match="before the end of the PRBS7 pattern"):
        eye.measure(path)


def test_command_needs_a_file(run_module):
    result = run_module("measure.eye")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr
