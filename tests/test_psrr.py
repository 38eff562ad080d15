import numpy as np
import pytest

from cases import rawfiles
from measure import psrr


def low_pass(frequency):
    return 0.1 / (1 + 1j * frequency / 1e5)


def high_pass(frequency):
    ratio = 1j * frequency / 3e8
    return 0.2 * ratio / (1 + ratio)


def decibels(transfer, frequency):
    return 20 * np.log10(abs(transfer(frequency)))


@pytest.mark.parametrize("binary", [True, False])
def test_falling_gain_peaks_at_the_low_end(tmp_path, binary):
    path = rawfiles.psrr_raw(tmp_path / "psrr.raw", low_pass, binary=binary)
    expected = decibels(low_pass, 1e6)
    assert expected == pytest.approx(-40.04, abs=0.01)
    assert psrr.measure(path)["psrr_db"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("binary", [True, False])
def test_rising_gain_peaks_at_the_high_end(tmp_path, binary):
    path = rawfiles.psrr_raw(tmp_path / "psrr.raw", high_pass, binary=binary)
    expected = decibels(high_pass, 1e9)
    assert expected == pytest.approx(-14.354, abs=0.001)
    assert psrr.measure(path)["psrr_db"] == pytest.approx(expected, abs=1e-6)


def test_peak_inside_the_band(tmp_path):
    def band_pass(frequency):
        damped = 1j * frequency / 1e8 / 2
        return 0.05 * damped / (1 - (frequency / 1e8) ** 2 + damped)

    path = rawfiles.psrr_raw(tmp_path / "psrr.raw", band_pass)
    assert psrr.measure(path)["psrr_db"] == pytest.approx(20 * np.log10(0.05), abs=1e-9)


def test_peak_above_the_band_shows_only_up_to_2_ghz(tmp_path):
    def resonance(frequency):
        damped = 1j * frequency / 1.5e9 / 4
        return 0.05 * damped / (1 - (frequency / 1.5e9) ** 2 + damped)

    path = rawfiles.psrr_raw(tmp_path / "psrr.raw", resonance, rawfiles.sweep(per_decade=400))
    figures = psrr.measure(path)
    assert figures["psrr_2ghz_db"] == pytest.approx(20 * np.log10(0.05), abs=0.01)
    assert figures["psrr_db"] == pytest.approx(decibels(resonance, 1e9), abs=1e-6)
    assert figures["psrr_db"] < figures["psrr_2ghz_db"] - 3


def test_band_ends_between_points_are_interpolated(tmp_path):
    frequency = np.logspace(5.5, 9.5, 5)
    path = rawfiles.psrr_raw(tmp_path / "psrr.raw", high_pass, frequency)
    gain = decibels(high_pass, frequency)
    expected = np.interp(9.0, np.log10(frequency), gain)
    assert psrr.measure(path)["psrr_db"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("start, stop", [(2e6, 1e10), (1e5, 5e8)])
def test_sweep_short_of_the_band_fails(tmp_path, run_module, start, stop):
    path = rawfiles.psrr_raw(tmp_path / "psrr.raw", low_pass, rawfiles.sweep(start, stop))
    result = run_module("measure.psrr", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not cover 1e+06 to 1e+09 Hz" in result.stderr


def test_command_prints_the_figure(tmp_path, run_module):
    rawfiles.psrr_raw(tmp_path / "psrr.raw", high_pass)
    result = run_module("measure.psrr", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert set(figures) == {"psrr_db", "psrr_2ghz_db"}
    assert float(figures["psrr_db"]) == pytest.approx(decibels(high_pass, 1e9), abs=1e-4)
    assert float(figures["psrr_2ghz_db"]) == pytest.approx(decibels(high_pass, 2e9), abs=1e-4)


def test_command_fails_on_a_truncated_file(tmp_path, run_module):
    path = rawfiles.truncate(rawfiles.psrr_raw(tmp_path / "psrr.raw", low_pass), keep=0.5)
    result = run_module("measure.psrr", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "psrr.raw: truncated" in result.stderr


def test_transient_file_fails(tmp_path, run_module):
    path = rawfiles.eye_raw(tmp_path / "eye.raw")
    result = run_module("measure.psrr", path)
    assert result.returncode != 0
    assert "needs an AC sweep" in result.stderr


def test_command_needs_a_file(run_module):
    result = run_module("measure.psrr")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
