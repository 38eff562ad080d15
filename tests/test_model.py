import shutil
import subprocess

import numpy as np
import pytest

from measure.raw import RawError, read
from model import bench, fit

ROOT = bench.ROOT

PARAMETERS = dict(
    input_voltage=0.41, input_resistance=67.0, booster_gain=2.48, booster_pole_hz=1.07e9,
    input_capacitance=0.336e-12, rgc_transresistance=716.0, rgc_pole_hz=0.766e9, pair_gain=1.6,
    degeneration_zero_hz=0.438e9, degeneration_pole_hz=0.631e9, pair_pole_hz=2.7e9, pair_high_pole_hz=4.95e9,
    buffer_gain=0.835, buffer_pole_hz=13.9e9, supply_nominal=1.2, supply_gain=2.4e-5, supply_zero_hz=3.6e6,
    supply_pole_hz=1.78e9, common_mode=0.55, common_mode_supply_gain=0.79, noise_current=15.7e-12,
    noise_voltage=1.54e-9,
)
PHOTODIODE = 0.24e-12

DECK = """PATRA behavioural model against its equations
.include {benches}/photodiode.sp
.include {benches}/loads.sp
.include card.inc
vsupply vdd 0 dc 1.2 ac 0
iph in 0 dc 0 ac 1
xphotodiode in 0 photodiode
ndut in outp outn vdd 0 patra_fitted
xloads outp outn 0 loads
.control
pre_osdi patra.osdi
set num_threads=1
op
let vocm = (v(outp) + v(outn)) / 2
let vin = v(in)
echo "vocm = $&vocm"
echo "vin = $&vin"
noise v(outp, outn) iph dec 20 1meg 1g
setplot noise1
write noise.raw frequency inoise_spectrum
ac dec 40 1meg 10g
write ac.raw frequency v(outp) v(outn)
alter iph acmag=0
alter vsupply acmag=1
ac dec 40 1meg 10g
write supply.raw frequency v(outp) v(outn)
.endc
.end
"""


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    for tool in ["openvaf-r", "ngspice"]:
        assert shutil.which(tool), f"{tool} is not on PATH, so the model can't be checked"
    folder = tmp_path_factory.mktemp("model")
    compiled = subprocess.run(["openvaf-r", str(ROOT / "model" / "patra.va"), "-o", str(folder / "patra.osdi")],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    (folder / "card.inc").write_text(bench.model_card(PARAMETERS))
    (folder / "model.sp").write_text(DECK.format(benches=ROOT / "benches"))
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr
    return folder, result.stdout


def expected_transimpedance(frequency):
    """The sections' equations chained, with the photodiode sharing the photocurrent out of in."""
    p = PARAMETERS
    network = [p["input_resistance"], p["booster_gain"], p["booster_pole_hz"], p["input_capacitance"]]
    impedance = fit.input_impedance(frequency, *network)
    photodiode = 1 / (2j * np.pi * frequency * PHOTODIODE)
    into_core = -photodiode / (photodiode + impedance)
    rgc = fit.rgc_response(frequency, *network, p["rgc_transresistance"], p["rgc_pole_hz"])
    pair = fit.pair_response(frequency, p["pair_gain"], p["degeneration_zero_hz"], p["degeneration_pole_hz"],
                             p["pair_pole_hz"], p["pair_high_pole_hz"])
    return into_core * rgc * pair * fit.buffer_response(frequency, p["buffer_gain"], p["buffer_pole_hz"])


def test_model_transimpedance_follows_its_equations(model_run):
    folder, _ = model_run
    plot = read(folder / "ac.raw")
    frequency = np.real(plot.vector("frequency"))
    simulated = plot.vector("v(outp)") - plot.vector("v(outn)")
    expected = expected_transimpedance(frequency)
    assert np.max(np.abs(20 * np.log10(np.abs(simulated / expected)))) < 0.01
    assert np.max(np.abs(np.angle(simulated / expected, deg=True))) < 0.1
    assert 20 * np.log10(abs(simulated[0])) == pytest.approx(20 * np.log10(716 * 1.6 * 0.835), abs=0.05)


def test_model_supply_coupling_follows_its_equations(model_run):
    folder, _ = model_run
    plot = read(folder / "supply.raw")
    frequency = np.real(plot.vector("frequency"))
    simulated = plot.vector("v(outp)") - plot.vector("v(outn)")
    expected = fit.supply_response(frequency, 2.4e-5, 3.6e6, 1.78e9)
    assert np.max(np.abs(simulated / expected - 1)) < 1e-3
    common = (plot.vector("v(outp)") + plot.vector("v(outn)")) / 2
    assert np.allclose(common.real, 0.79, rtol=1e-6)


def test_model_noise_follows_its_equations(model_run):
    folder, _ = model_run
    plot = read(folder / "noise.raw")
    frequency = np.real(plot.vector("frequency"))
    density = np.real(plot.vector("inoise_spectrum"))
    expected = fit.noise_density(frequency, 15.7e-12, 1.54e-9, PHOTODIODE + PARAMETERS["input_capacitance"])
    assert np.max(np.abs(density / expected - 1)) < 0.01


def test_model_operating_point(model_run):
    _, output = model_run
    matches = [bench.FIGURE.match(line.strip()) for line in output.splitlines()]
    figures = {match.group(1): match.group(2) for match in matches if match}
    assert float(figures["vocm"]) == pytest.approx(0.55, abs=1e-6)
    assert float(figures["vin"]) == pytest.approx(0.41, abs=1e-6)


def test_bench_outside_signoff_fails(run_module):
    result = run_module("model.bench")
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr
    assert " = " not in result.stdout


def test_bench_with_a_missing_netlist_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST"):
        bench.environment()


def test_truncated_block_raw_fails(tmp_path):
    (tmp_path / "rgc.raw").write_text("Title: blocks\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n")
    with pytest.raises(RawError):
        bench.block_responses(tmp_path)


def test_photodiode_that_is_not_a_capacitor_fails():
    frequency = np.logspace(6, 10, 41)
    admittance = np.where(frequency < 1e8, 0.24e-12, 0.3e-12) + 0j
    with pytest.raises(bench.BenchError, match="photodiode capacitance"):
        bench.photodiode_capacitance(frequency, admittance)
    assert bench.photodiode_capacitance(frequency, np.full(41, 0.24e-12 + 0j)) == pytest.approx(0.24e-12)
