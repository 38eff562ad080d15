import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from cases import rawfiles, supplyfiles
from conftest import ROOT
from measure.raw import MeasureError, RawError

GENERATOR = ROOT / "doc" / "figures" / "figures.py"

specification = importlib.util.spec_from_file_location("figures", GENERATOR)
figures = importlib.util.module_from_spec(specification)
specification.loader.exec_module(figures)

PATRA_SUPPLY = supplyfiles.high_pass(0.02, 1e9)
SINGLE_SUPPLY = supplyfiles.flat(0.9)
PATRA_ZT = supplyfiles.pole(1000, 1.5e9)
SINGLE_ZT = supplyfiles.pole(700, 3e9)


def decibels(transfer, frequency):
    return float(20 * np.log10(abs(transfer(np.array([frequency]))[0])))


def expected_ratio(frequency, patra_supply=PATRA_SUPPLY):
    patra = decibels(patra_supply, frequency) - decibels(PATRA_ZT, 10e6)
    single = decibels(SINGLE_SUPPLY, frequency) - decibels(SINGLE_ZT, 10e6)
    return patra - single


def known_raw(tmp_path, binary=True, **options):
    transfers = {"patra_supply": PATRA_SUPPLY, "single_supply": SINGLE_SUPPLY, "patra_zt": PATRA_ZT, "single_zt": SINGLE_ZT}
    transfers.update(options.pop("transfers", {}))
    return supplyfiles.supply_compare_raw(tmp_path / "supply_compare.raw", binary=binary, **transfers, **options)


def run_post(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, str(GENERATOR), "supply", *map(str, arguments)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )


@pytest.mark.parametrize("binary", [True, False])
def test_known_ratio(tmp_path, binary):
    values = figures.compare_supply(known_raw(tmp_path, binary))
    assert values["zt_patra_dbohm"] == pytest.approx(decibels(PATRA_ZT, 10e6), abs=1e-6)
    assert values["zt_single_dbohm"] == pytest.approx(decibels(SINGLE_ZT, 10e6), abs=1e-6)
    assert expected_ratio(100e6) == pytest.approx(-56.21, abs=0.01)
    assert values["ratio_100meg_db"] == pytest.approx(expected_ratio(100e6), abs=1e-6)

    # the supply gain still rises at 1 GHz, so the worst ratio is at the band's end
    assert values["ratio_worst_db"] == pytest.approx(expected_ratio(1e9), abs=1e-6)


def test_worst_ratio_inside_the_band(tmp_path):
    def band_pass(frequency):
        damped = 1j * frequency / 1e8 / 2
        return 0.05 * damped / (1 - (frequency / 1e8) ** 2 + damped)

    path = known_raw(tmp_path, transfers={"patra_supply": band_pass})
    values = figures.compare_supply(path)
    assert values["ratio_worst_db"] == pytest.approx(expected_ratio(1e8, band_pass), abs=1e-9)
    assert values["ratio_100meg_db"] == pytest.approx(values["ratio_worst_db"], abs=1e-9)


def test_curves_are_referred_to_each_circuits_own_transimpedance(tmp_path):
    curves = figures.supply_curves(known_raw(tmp_path))
    index = np.argmin(abs(curves["frequency"] - 1e9))
    frequency = curves["frequency"][index]
    assert curves["patra_supply_db"][index] == pytest.approx(decibels(PATRA_SUPPLY, frequency), abs=1e-9)
    assert curves["single_referred_db"][index] == pytest.approx(
        decibels(SINGLE_SUPPLY, frequency) - decibels(SINGLE_ZT, 10e6), abs=1e-6
    )


def test_command_prints_the_figures(tmp_path):
    known_raw(tmp_path)
    result = run_post(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(lines) == ["zt_patra_dbohm", "zt_single_dbohm", "ratio_100meg_db", "ratio_worst_db"]
    assert float(lines["ratio_worst_db"]) == pytest.approx(expected_ratio(1e9), abs=1e-4)


def test_command_fails_on_a_truncated_file(tmp_path):
    path = rawfiles.truncate(known_raw(tmp_path), keep=0.5)
    result = run_post(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "supply_compare.raw: truncated" in result.stderr


def test_command_needs_a_file():
    result = run_post()
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_missing_transimpedance_fails(tmp_path):
    path = known_raw(tmp_path, drop=("v(zt_single)",))
    with pytest.raises(RawError, match="no vector zt_single"):
        figures.compare_supply(path)


def test_garbled_header_fails(tmp_path):
    path = rawfiles.replace(known_raw(tmp_path), b"Flags: complex", b"Flags: compelx")
    with pytest.raises(RawError, match="unknown flags"):
        figures.compare_supply(path)


@pytest.mark.parametrize(
    "start, stop, message",
    [(20e6, 1e10, "does not reach 1e\\+07 Hz"), (1e5, 5e8, "does not cover 1e\\+06 to 1e\\+09 Hz")],
)
def test_sweep_short_of_the_band_fails(tmp_path, start, stop, message):
    path = known_raw(tmp_path, frequency=rawfiles.sweep(start, stop))
    with pytest.raises(MeasureError, match=message):
        figures.compare_supply(path)


def test_zero_output_fails(tmp_path):
    path = known_raw(tmp_path, transfers={"single_zt": supplyfiles.flat(0)})
    with pytest.raises(MeasureError, match="zt_single is zero"):
        figures.compare_supply(path)


def test_transient_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="needs an AC sweep"):
        figures.compare_supply(rawfiles.eye_raw(tmp_path / "eye.raw"))


def test_missing_runs_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("MPLCONFIGDIR", str(tmp_path / "matplotlib"))
    assert figures.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out")]) == 1
    assert "no run folder of bench ac at tt" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("*.png"))


def test_run_on_the_schematic_fails(tmp_path):
    folder = tmp_path / "ac" / "tt" / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench ac\n* patra_core, schematic\n")
    (tmp_path / "ac" / "tt.log").write_text("signoff sim signoff/patra.toml ac --corner tt\n")
    with pytest.raises(figures.RunError, match="did not simulate the extracted patra_core"):
        figures.Run(tmp_path, "ac", "tt")
