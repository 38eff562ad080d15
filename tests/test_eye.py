import numpy as np
import pytest

from cases import rawfiles
from measure import eye, prbs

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


def test_latency_beyond_the_phase_span_closes_the_eye():
    time, differential = rawfiles.eye_waveform()
    bits = prbs.prbs7(prbs.bit_count())
    late = time + 3 * prbs.UNIT_INTERVAL
    late = np.concatenate([[0.0], late[late < time[-1]], [time[-1]]])
    shifted = np.interp(late - 3 * prbs.UNIT_INTERVAL, time, differential)
    assert eye.eye_opening(late, shifted, bits) < 0


def margin(value, early=-0.3):
    return lambda time: np.where(time < prbs.SETTLE, early, value)


@pytest.mark.parametrize("first, second", [(0.060, 0.075), (0.075, 0.060)])
def test_headroom_takes_the_least_vector(tmp_path, first, second):
    path = rawfiles.eye_raw(tmp_path / "eye.raw", margins={"hr_m1a": margin(first), "hr_m2b": margin(second)})
    assert eye.measure(path)["headroom_mv"] == pytest.approx(60.0, abs=1e-9)


def test_headroom_takes_the_least_point(tmp_path):
    dip = lambda time: 0.09 - 0.035 * np.exp(-(((time - 100e-9) / 2e-9) ** 2))
    path = rawfiles.eye_raw(tmp_path / "eye.raw", margins={"hr_m5a": dip, "hr_m5b": margin(0.07)})
    time = eye.read(path).vector("time")
    assert eye.measure(path)["headroom_mv"] == pytest.approx(1e3 * dip(time).min(), abs=1e-9)
    assert eye.measure(path)["headroom_mv"] < 56


def test_ripple_after_settling(tmp_path):
    def supply(time):
        wave = 1.2 + 0.03 * np.sin(2 * np.pi * 312.5e6 * time) - 0.01 * (time > 150e-9)
        return np.where(time < prbs.SETTLE - 1e-9, 0.9, wave)

    path = rawfiles.eye_raw(tmp_path / "eye.raw", supply=supply)
    time = eye.read(path).vector("time")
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
