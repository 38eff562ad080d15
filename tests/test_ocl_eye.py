import numpy as np
import pytest

from cases import rawfiles
from measure import eye, ocl_eye, prbs

OPEN = 2 * (rawfiles.MAIN - rawfiles.TAIL)


def shifted(offset):
    """The known eye moved by a differential offset, in volts."""
    time, differential = rawfiles.eye_waveform()
    return time, differential + offset


def write(path, offset):
    time, differential = shifted(offset)
    vectors = {"time": time, "v(outp)": 0.55 + differential / 2, "v(outn)": 0.55 - differential / 2}
    return rawfiles.write_raw(path, vectors)


@pytest.mark.parametrize("offset", [0.0, 3e-3, -3e-3])
def test_best_threshold_ignores_an_offset(offset):
    bits = prbs.prbs7(prbs.bit_count())
    assert eye.eye_opening(*shifted(offset), bits) == pytest.approx(OPEN, abs=1e-12)


@pytest.mark.parametrize("offset", [0.0, 3e-3, -3e-3, 7e-3, -7e-3])
def test_zero_threshold_loses_twice_the_offset(offset):
    bits = prbs.prbs7(prbs.bit_count())
    opening = eye.eye_opening(*shifted(offset), bits, zero_threshold=True)
    assert opening == pytest.approx(OPEN - 2 * abs(offset), abs=1e-12)


def test_an_offset_beyond_half_the_eye_closes_it():
    bits = prbs.prbs7(prbs.bit_count())
    offset = 0.75 * OPEN
    assert eye.eye_opening(*shifted(offset), bits, zero_threshold=True) == pytest.approx(-0.5 * OPEN, abs=1e-12)


def test_both_runs_are_read_in_their_own_order(tmp_path):
    write(tmp_path / "eye_ocl.raw", 2e-3)
    write(tmp_path / "eye_ocl_high.raw", -5e-3)
    figures = ocl_eye.measure(tmp_path)
    assert figures["eye_ocl_mv"] == pytest.approx(1e3 * (OPEN - 4e-3), abs=1e-9)
    assert figures["eye_ocl_high_mv"] == pytest.approx(1e3 * (OPEN - 10e-3), abs=1e-9)
    assert figures["eye_ocl_best_mv"] == pytest.approx(1e3 * OPEN, abs=1e-9)
    assert figures["eye_ocl_high_best_mv"] == pytest.approx(1e3 * OPEN, abs=1e-9)


def test_command_prints_four_figures(tmp_path, run_module):
    write(tmp_path / "eye_ocl.raw", 0.0)
    write(tmp_path / "eye_ocl_high.raw", 1e-3)
    result = run_module("measure.ocl_eye", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["eye_ocl_mv", "eye_ocl_best_mv", "eye_ocl_high_mv", "eye_ocl_high_best_mv"]


def test_command_fails_without_the_high_run(tmp_path, run_module):
    write(tmp_path / "eye_ocl.raw", 0.0)
    result = run_module("measure.ocl_eye", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "eye_ocl_high.raw" in result.stderr


def test_command_needs_a_folder(run_module):
    result = run_module("measure.ocl_eye")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_swapped_outputs_close_the_zero_threshold_eye(tmp_path):
    time, differential = shifted(0.0)
    vectors = {"time": time, "v(outp)": 0.55 - differential / 2, "v(outn)": 0.55 + differential / 2}
    rawfiles.write_raw(tmp_path / "eye_ocl.raw", vectors)
    write(tmp_path / "eye_ocl_high.raw", 0.0)
    assert ocl_eye.measure(tmp_path)["eye_ocl_mv"] < -1e3 * OPEN
