import shutil
import subprocess

import numpy as np
import pytest

from cases import model_card, rawfiles
from measure.raw import RawError, read
from model import bench, fit

ROOT = bench.ROOT

PARAMETERS = model_card.CARD
SUPPLY = [PARAMETERS[name] for name in fit.SUPPLY_NAMES]
SUPPLY_OCL = [PARAMETERS[name] for name in fit.SUPPLY_OCL_NAMES]
NETWORK = [PARAMETERS[name] for name in fit.INPUT_NAMES]
PAIR = [PARAMETERS[name] for name in fit.PAIR_NAMES]
BUFFER = [PARAMETERS[name] for name in fit.BUFFER_NAMES]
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
ac dec 40 1k 10g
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
    assert bench.log_problems(result.stdout + result.stderr) == [], result.stdout + result.stderr
    return folder, result.stdout


def expected_transimpedance(frequency):
    """The sections' equations chained, with the photodiode sharing the photocurrent out of in."""
    impedance = fit.input_impedance(frequency, *NETWORK[:fit.INPUT_NETWORK])
    photodiode = 1 / (2j * np.pi * frequency * PHOTODIODE)
    into_core = -photodiode / (photodiode + impedance)
    rgc = fit.rgc_response(frequency, *NETWORK)
    return into_core * rgc * fit.pair_response(frequency, *PAIR) * fit.buffer_response(frequency, *BUFFER)


def test_model_transimpedance_follows_its_equations(model_run):
    folder, _ = model_run
    plot = read(folder / "ac.raw")
    frequency = np.real(plot.vector("frequency"))
    simulated = plot.vector("v(outp)") - plot.vector("v(outn)")
    expected = expected_transimpedance(frequency)
    assert np.max(np.abs(20 * np.log10(np.abs(simulated / expected)))) < 0.01
    assert np.max(np.abs(np.angle(simulated / expected, deg=True))) < 0.1
    assert 20 * np.log10(abs(simulated[0])) == pytest.approx(20 * np.log10(711 * 1.61 * 0.857), abs=0.05)


def test_model_supply_coupling_follows_its_equations(model_run):
    folder, _ = model_run
    plot = read(folder / "supply.raw")
    frequency = np.real(plot.vector("frequency"))
    simulated = plot.vector("v(outp)") - plot.vector("v(outn)")
    expected = fit.supply_response(frequency, *SUPPLY)
    assert np.max(np.abs(np.abs(simulated / expected) - 1)) < 1e-3
    assert np.max(np.abs(np.angle(simulated / expected, deg=True))) < 0.1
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


# the card and ngspice's log

def test_card_sets_every_parameter_of_the_model():
    card = bench.model_card(dict(PARAMETERS, pair_fit_error_db=0.2))
    names = [line.split("=")[0].lstrip("+ ") for line in card.splitlines()[1:]]
    assert names == bench.model_parameters()
    assert sorted(names) == sorted(PARAMETERS)


def test_card_with_a_name_that_the_model_does_not_declare_fails():
    renamed = dict(PARAMETERS)
    renamed["degeneration_zero_freq"] = renamed.pop("degeneration_zero_hz")
    with pytest.raises(bench.BenchError, match="sets degeneration_zero_freq, which patra.va does not declare"):
        bench.model_card(renamed)


def test_card_that_leaves_a_parameter_at_its_default_fails():
    short = {name: value for name, value in PARAMETERS.items() if name != "noise_current"}
    with pytest.raises(bench.BenchError, match="leaves noise_current at patra.va's default"):
        bench.model_card(short)


MODEL_ISSUE = """Circuit: model card
Warning: Model issue on line 1 :
  .model patra_fitted patra input_voltage=4.118960e-01 common_mode=5.52143 ...
unrecognized parameter (degeneration_zero_freq) - ignored
No. of Data Rows : 1
"""


@pytest.mark.parametrize("text, count", [
    (MODEL_ISSUE, 2),
    ("Error: no such vector v(out)\n", 1),
    ("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n", 1),
    ("Note: Simulation executed from .control section\nerror_amp = 3\n", 0),
])
def test_log_problems(text, count):
    assert len(bench.log_problems(text)) == count


def test_unknown_mode_or_mode_out_of_range_fails(model_run, tmp_path):
    folder, _ = model_run
    shutil.copy(folder / "patra.osdi", tmp_path / "patra.osdi")
    shutil.copy(folder / "card.inc", tmp_path / "card.inc")
    for instance in ["bwlo=2", "range=1"]:
        (tmp_path / "model.sp").write_text(DECK.format(benches=ROOT / "benches").replace(
            "patra_fitted\n", f"patra_fitted {instance}\n", 1))
        result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert bench.log_problems(result.stdout + result.stderr), instance


def test_ngspice_flags_an_unknown_card_parameter(model_run, tmp_path):
    folder, _ = model_run
    renamed = bench.model_card(PARAMETERS).replace("degeneration_zero_hz=", "degeneration_zero_freq=")
    (tmp_path / "card.inc").write_text(renamed)
    shutil.copy(folder / "patra.osdi", tmp_path / "patra.osdi")
    (tmp_path / "model.sp").write_text(DECK.format(benches=ROOT / "benches"))
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    problems = bench.log_problems(result.stdout + result.stderr)
    assert any("degeneration_zero_freq" in line for line in problems), result.stdout + result.stderr


# figures against the transistor circuit

def single_pole(frequency, corner_hz):
    return 1000 / (1 + 1j * frequency / corner_hz)


@pytest.mark.parametrize("model_hz, model_noise", [(1.32e9, 0.45), (1.08e9, 0.55)])
def test_figures_of_a_known_model(model_hz, model_noise):
    frequency = np.logspace(6, np.log10(20e9), 174)
    results = bench.figures(frequency, single_pole(frequency, 1.2e9), frequency, single_pole(frequency, model_hz),
                            0.5, model_noise, 0.44e9)
    assert results["bw_error_pct"] == pytest.approx(10, abs=0.3)
    assert results["bw_ghz"] == pytest.approx(model_hz / 1e9, rel=0.01)
    assert results["transistor_bw_ghz"] == pytest.approx(1.2, rel=0.01)
    assert results["zero_ghz"] == pytest.approx(0.44)
    assert results["zt_dbohm"] == pytest.approx(60, abs=0.01)
    assert results["noise_error_pct"] == pytest.approx(10)
    assert results["in_rms_ua"] == 0.5
    assert results["model_in_rms_ua"] == model_noise


def test_noise_error_of_a_model_with_a_third_less_noise():
    frequency = np.logspace(6, np.log10(20e9), 174)
    results = bench.figures(frequency, single_pole(frequency, 1.2e9), frequency, single_pole(frequency, 1.2e9),
                            0.504, 0.335, 0.44e9)
    assert results["noise_error_pct"] == pytest.approx(33.5, abs=0.1)
    assert results["bw_error_pct"] == pytest.approx(0, abs=0.01)


def test_figures_without_transistor_noise_fail():
    frequency = np.logspace(6, np.log10(20e9), 174)
    with pytest.raises(bench.BenchError, match="not a positive figure"):
        bench.figures(frequency, single_pole(frequency, 1.2e9), frequency, single_pole(frequency, 1.2e9), 0.0, 0.5, 1e9)


def test_supply_error_of_the_simulated_model():
    frequency = np.logspace(3, 10, 281)
    transistor = fit.supply_response(frequency, *SUPPLY)
    assert bench.supply_error_db(frequency, transistor, frequency, transistor * -1j) == pytest.approx(0, abs=1e-9)
    bumped = transistor * np.where((frequency > 300e6) & (frequency < 400e6), 2, 1)
    assert bench.supply_error_db(frequency, transistor, frequency, bumped) == pytest.approx(6.02, abs=0.01)
    assert bench.supply_error_db(frequency, bumped, frequency, transistor) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(bench.BenchError, match="same frequencies"):
        bench.supply_error_db(frequency, transistor, frequency[:-1], transistor[:-1])


# the whole fit from block responses of known sections

NOISE_CURRENT = 14e-12
NOISE_VOLTAGE = 1.6e-9
RANGE = [1.5e9, 15e9, 4e9]
PAIR_LOW = [2.1, 1.1e9, 1.35e9]
LOOP = [250e3, 2.2e6]
LOOP_FREQUENCY = np.logspace(3, 8, 201)


def write_blocks(folder, photodiode=PHOTODIODE):
    """Raw files of the block deck for a circuit made of the model's own sections."""
    p = PARAMETERS
    frequency = np.logspace(6, np.log10(20e9), 174)
    impedance = fit.input_impedance(frequency, *NETWORK[:fit.INPUT_NETWORK])
    s = 2j * np.pi * frequency
    voltage = -1 / (s * photodiode + 1 / impedance)
    current = voltage / impedance
    rgc = fit.rgc_response(frequency, *NETWORK) * current
    pair = fit.pair_response(frequency, *PAIR)
    buffer = fit.buffer_response(frequency, *BUFFER)
    whole = rgc * pair * buffer
    rawfiles.write_raw(folder / "rgc.raw", {
        "frequency": frequency + 0j, "v(in)": voltage, "i(vsense)": current, "v(xdut.xcore.ro_s)": rgc / 2,
        "v(xdut.xcore.ro_d)": -rgc / 2, "v(outp)": whole / 2, "v(outn)": -whole / 2}, plotname="AC Analysis")
    rawfiles.write_raw(folder / "pair.raw", {
        "frequency": frequency + 0j, "v(xdut.xcore.ro_s)": np.full(174, 0.5 + 0j), "v(xdut.xcore.ro_d)": np.full(174, -0.5 + 0j),
        "v(xdut.dp)": pair / 2, "v(xdut.dn)": -pair / 2}, plotname="AC Analysis")
    rawfiles.write_raw(folder / "buffer.raw", {
        "frequency": frequency + 0j, "v(xdut.dp)": np.full(174, 0.5 + 0j), "v(xdut.dn)": np.full(174, -0.5 + 0j),
        "v(outp)": buffer / 2, "v(outn)": -buffer / 2}, plotname="AC Analysis")
    supply_frequency = np.logspace(3, np.log10(20e9), 294)
    supply = fit.supply_response(supply_frequency, *SUPPLY)
    rawfiles.write_raw(folder / "supply.raw", {
        "frequency": supply_frequency + 0j, "v(outp)": 0.79 + supply / 2, "v(outn)": 0.79 - supply / 2},
        plotname="AC Analysis")
    noise_frequency = np.logspace(6, 9, 61)
    density = fit.noise_density(noise_frequency, NOISE_CURRENT, NOISE_VOLTAGE, PHOTODIODE + p["input_capacitance"])
    rawfiles.write_raw(folder / "noise.raw", {
        "frequency": noise_frequency, "inoise_spectrum": density, "onoise_spectrum": density * 1e3},
        plotname="Noise Spectral Density Curves")

    # the low range and the loop, from the same sections
    low_rgc = rgc * fit.range_response(frequency, p["rgc_pole_hz"], p["degeneration_pole_hz"], *RANGE)
    low_pair = fit.pair_response(frequency, *PAIR_LOW, p["pair_pole_hz"], p["pair_high_pole_hz"])
    rawfiles.write_raw(folder / "low_rgc.raw", {
        "frequency": frequency + 0j, "v(in)": voltage, "i(vsense)": current, "v(xdut.xcore.ro_s)": low_rgc / 2,
        "v(xdut.xcore.ro_d)": -low_rgc / 2, "v(outp)": low_rgc * low_pair * buffer / 2,
        "v(outn)": -low_rgc * low_pair * buffer / 2}, plotname="AC Analysis")
    rawfiles.write_raw(folder / "low_pair.raw", {
        "frequency": frequency + 0j, "v(xdut.xcore.ro_s)": np.full(174, 0.5 + 0j),
        "v(xdut.xcore.ro_d)": np.full(174, -0.5 + 0j), "v(xdut.dp)": low_pair / 2, "v(xdut.dn)": -low_pair / 2},
        plotname="AC Analysis")
    loop = fit.loop_response(LOOP_FREQUENCY, 900.0, *LOOP)
    rawfiles.write_raw(folder / "ocl.raw", {"frequency": LOOP_FREQUENCY + 0j, "v(outp)": loop / 2, "v(outn)": -loop / 2},
                       plotname="AC Analysis")

    # the loop's own supply coupling inside the loop of the same sections
    looped = dict(p, loop_unity_hz=LOOP[0], loop_sense_pole_hz=LOOP[1])
    supply_ocl = (fit.supply_response(supply_frequency, *SUPPLY_OCL)
                  * bench.model_highpass(supply_frequency, looped, photodiode))
    rawfiles.write_raw(folder / "ocl_supply.raw", {
        "frequency": supply_frequency + 0j, "v(outp)": 0.79 + supply_ocl / 2, "v(outn)": 0.79 - supply_ocl / 2},
        plotname="AC Analysis")
    return folder


def test_fit_of_known_blocks(tmp_path):
    blocks = bench.block_responses(write_blocks(tmp_path))
    assert bench.photodiode_capacitance(blocks["frequency"], blocks["photodiode"]) == pytest.approx(PHOTODIODE, rel=1e-6)
    parameters = bench.fit_all(blocks, {"input_voltage": 0.41, "common_mode": 0.55}, 1.2)
    modes = bench.mode_responses(tmp_path, blocks["frequency"])
    parameters.update(bench.fit_modes(blocks, modes, parameters))
    fit.judge(parameters)
    for name, value in zip(fit.RANGE_NAMES + fit.PAIR_LOW_NAMES + fit.LOOP_NAMES, RANGE + PAIR_LOW + LOOP):
        assert parameters[name] == pytest.approx(value, rel=0.03), name
    for name in ["input_capacitance", "cascode_pole_hz", "gate_capacitance", "feedthrough_capacitance",
                 "rgc_transresistance", "pair_gain", "degeneration_zero_hz", "buffer_zero_hz", "buffer_pole_hz",
                 "supply_low_hz", "supply_notch_hz", "supply_upper_notch_hz"]:
        assert parameters[name] == pytest.approx(PARAMETERS[name], rel=0.02), name
    assert parameters["common_mode_supply_gain"] == pytest.approx(0.79)
    for name in ["supply_ocl_low_hz", "supply_ocl_zero_hz", "supply_ocl_pole_hz", "supply_ocl_upper_notch_hz"]:
        assert parameters[name] == pytest.approx(PARAMETERS[name], rel=0.05), name
    assert parameters["supply_ocl_fit_error_db"] < 0.05
    assert parameters["supply_nominal"] == 1.2

    # the series voltage noise is read against the photodiode and input capacitances together
    assert parameters["noise_current"] == pytest.approx(NOISE_CURRENT, rel=0.02)
    assert parameters["noise_voltage"] == pytest.approx(NOISE_VOLTAGE, rel=0.02)


def test_fit_of_blocks_with_twice_the_photodiode(tmp_path):
    blocks = bench.block_responses(write_blocks(tmp_path, photodiode=2 * PHOTODIODE))
    assert bench.photodiode_capacitance(blocks["frequency"], blocks["photodiode"]) == pytest.approx(2 * PHOTODIODE, rel=1e-6)
    parameters = bench.fit_all(blocks, {"input_voltage": 0.41, "common_mode": 0.55}, 1.2)
    assert parameters["noise_voltage"] < 0.8 * NOISE_VOLTAGE


# the modes

MODES_DECK = """PATRA behavioural model in its modes against its equations
.include {benches}/photodiode.sp
.include {benches}/loads.sp
.include card.inc
vsupply vdd 0 dc 1.2 ac 0
iph_low low_in 0 dc 0 ac 1
xphotodiode_low low_in 0 photodiode
nlow low_in low_outp low_outn vdd 0 patra_fitted bwlo=1
xloads_low low_outp low_outn 0 loads
iph_ocl ocl_in 0 dc 40u ac 1
xphotodiode_ocl ocl_in 0 photodiode
nocl ocl_in ocl_outp ocl_outn vdd 0 patra_fitted ocen=1
xloads_ocl ocl_outp ocl_outn 0 loads
.control
pre_osdi patra.osdi
set num_threads=1
op
let offset = v(ocl_outp) - v(ocl_outn)
echo "ocl_offset = $&offset"
ac dec 40 1k 10g
write modes.raw frequency v(low_outp) v(low_outn) v(ocl_outp) v(ocl_outn)
alter iph_low acmag=0
alter iph_ocl acmag=0
alter vsupply acmag=1
ac dec 40 1k 10g
write modes_supply.raw frequency v(low_outp) v(low_outn) v(ocl_outp) v(ocl_outn)
.endc
.end
"""


@pytest.fixture(scope="module")
def modes_run(model_run):
    folder, _ = model_run
    (folder / "modes.sp").write_text(MODES_DECK.format(benches=ROOT / "benches"))
    result = subprocess.run(["ngspice", "-b", "modes.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert bench.log_problems(result.stdout + result.stderr) == [], result.stdout + result.stderr
    return read(folder / "modes.raw"), result.stdout


def test_model_low_range_follows_its_equations(modes_run):
    plot, _ = modes_run
    frequency = np.real(plot.vector("frequency"))
    simulated = plot.vector("v(low_outp)") - plot.vector("v(low_outn)")
    p = PARAMETERS
    impedance = fit.input_impedance(frequency, *NETWORK[:fit.INPUT_NETWORK])
    photodiode = 1 / (2j * np.pi * frequency * PHOTODIODE)
    rgc = fit.rgc_response(frequency, *NETWORK) * fit.range_response(
        frequency, p["rgc_pole_hz"], p["degeneration_pole_hz"], *[p[name] for name in fit.RANGE_NAMES])
    pair = fit.pair_response(frequency, p["pair_low_gain"], p["degeneration_low_zero_hz"],
                             p["degeneration_low_pole_hz"], p["pair_pole_hz"], p["pair_high_pole_hz"])
    expected = -photodiode / (photodiode + impedance) * rgc * pair * fit.buffer_response(frequency, *BUFFER)
    assert np.max(np.abs(20 * np.log10(np.abs(simulated / expected)))) < 0.01
    assert np.max(np.abs(np.angle(simulated / expected, deg=True))) < 0.1
    assert 20 * np.log10(abs(simulated[0])) == pytest.approx(20 * np.log10(711 * 2.07 * 0.857), abs=0.05)


def test_model_loop_follows_its_equations(modes_run):
    plot, output = modes_run
    frequency = np.real(plot.vector("frequency"))
    simulated = plot.vector("v(ocl_outp)") - plot.vector("v(ocl_outn)")
    whole = expected_transimpedance(frequency)
    loop = 2 * np.pi * PARAMETERS["loop_unity_hz"] / (
        2j * np.pi * frequency * (1 + 1j * frequency / PARAMETERS["loop_sense_pole_hz"]))
    expected = whole / (1 + loop * whole / (711 * 1.61 * 0.857))
    assert np.max(np.abs(20 * np.log10(np.abs(simulated / expected)))) < 0.01
    corner = fit.highpass_corner(frequency, simulated)
    assert corner == pytest.approx(fit.highpass_corner(frequency, fit.loop_response(frequency, 1.0, 300e3, 2.5e6)),
                                   rel=0.02)

    # the loop takes the 40 uA of mean photocurrent, so no offset is left at the outputs
    matches = [bench.FIGURE.match(line.strip()) for line in output.splitlines()]
    figures = {match.group(1): float(match.group(2)) for match in matches if match}
    assert abs(figures["ocl_offset"]) < 1e-9


def test_model_supply_coupling_with_the_loop_on_follows_its_equations(model_run, modes_run):
    # the loop's own coupling, closed by the loop, while the low range keeps the full range's
    folder, _ = model_run
    plot = read(folder / "modes_supply.raw")
    frequency = np.real(plot.vector("frequency"))
    simulated = plot.vector("v(ocl_outp)") - plot.vector("v(ocl_outn)")
    expected = fit.supply_response(frequency, *SUPPLY_OCL) * bench.model_highpass(frequency, PARAMETERS, PHOTODIODE)
    assert np.max(np.abs(20 * np.log10(np.abs(simulated / expected)))) < 0.01
    assert np.max(np.abs(np.angle(simulated / expected, deg=True))) < 0.1
    low = plot.vector("v(low_outp)") - plot.vector("v(low_outn)")
    assert np.max(np.abs(np.abs(low / fit.supply_response(frequency, *SUPPLY)) - 1)) < 1e-3


@pytest.mark.parametrize("model_hz, model_corner", [(0.66e9, 330e3), (0.54e9, 270e3)])
def test_mode_figures_of_a_known_model(model_hz, model_corner):
    frequency = np.logspace(6, np.log10(20e9), 174)
    s = 2j * np.pi * LOOP_FREQUENCY
    modes = {"low_whole": single_pole(frequency, 0.6e9), "loop_frequency": LOOP_FREQUENCY,
             "loop": 900 * s / (s + 2 * np.pi * 300e3)}
    model_loop = 900 * s / (s + 2 * np.pi * model_corner)
    results = bench.mode_figures({"frequency": frequency}, modes, frequency, single_pole(frequency, model_hz),
                                 LOOP_FREQUENCY, model_loop)
    assert results["bw_low_error_pct"] == pytest.approx(10, abs=0.3)
    assert results["transistor_bw_low_ghz"] == pytest.approx(0.6, rel=0.01)
    assert results["hp_corner_error_pct"] == pytest.approx(10, abs=0.3)
    assert results["hp_corner_khz"] == pytest.approx(model_corner / 1e3, rel=0.01)


def test_mode_figures_without_a_high_pass_fail():
    frequency = np.logspace(6, np.log10(20e9), 174)
    flat = np.full(LOOP_FREQUENCY.shape, 900.0 + 0j)
    modes = {"low_whole": single_pole(frequency, 0.6e9), "loop_frequency": LOOP_FREQUENCY, "loop": flat}
    with pytest.raises(fit.FitError, match="never rises"):
        bench.mode_figures({"frequency": frequency}, modes, frequency, single_pole(frequency, 0.6e9), LOOP_FREQUENCY, flat)


def test_missing_mode_raw_fails(tmp_path):
    write_blocks(tmp_path)
    (tmp_path / "ocl.raw").unlink()
    blocks = bench.block_responses(tmp_path)
    with pytest.raises((RawError, OSError)):
        bench.mode_responses(tmp_path, blocks["frequency"])


@pytest.mark.parametrize("garble", ["missing", "truncated", "no outn"])
def test_missing_or_garbled_supply_raw_with_the_loop_on_fails(tmp_path, garble):
    write_blocks(tmp_path)
    raw = tmp_path / "ocl_supply.raw"
    if garble == "missing":
        raw.unlink()
    elif garble == "truncated":
        rawfiles.truncate(raw, keep=0.01)
    else:
        rawfiles.replace(raw, b"v(outn)", b"v(outx)")
    blocks = bench.block_responses(tmp_path)
    with pytest.raises(RawError, match="ocl_supply.raw"):
        bench.mode_responses(tmp_path, blocks["frequency"])


SUPPLY_FREQUENCY = np.logspace(3, np.log10(20e9), 294)


def test_supply_error_with_the_loop_on_catches_twice_the_gain():
    transistor = fit.supply_response(SUPPLY_FREQUENCY, *SUPPLY_OCL)
    error_db = bench.supply_error_db(SUPPLY_FREQUENCY, transistor, SUPPLY_FREQUENCY, 2 * transistor)
    assert error_db == pytest.approx(6.02, abs=0.01)
    with pytest.raises(bench.BenchError, match="^supply_ocl: the simulated model with the loop on is 6.02 dB off"):
        bench.check_supply("supply_ocl", error_db, " with the loop on")
    bench.check_supply("supply_ocl", bench.supply_error_db(SUPPLY_FREQUENCY, transistor, SUPPLY_FREQUENCY,
                                                           transistor * np.exp(1j)), " with the loop on")


@pytest.mark.parametrize("first, second", [(4.0, -2.0), (-2.0, 4.0), (2.0, -4.0), (-4.0, 2.0)])
def test_supply_error_with_the_loop_on_takes_the_worst_of_two_misses(first, second):
    # misses at 10 MHz and 500 MHz, and one at 3 GHz outside the band that must not count
    transistor = fit.supply_response(SUPPLY_FREQUENCY, *SUPPLY_OCL)
    gain_db = np.where(SUPPLY_FREQUENCY > 2e9, 12.0, 0.0)
    gain_db[np.argmin(np.abs(SUPPLY_FREQUENCY - 10e6))] = first
    gain_db[np.argmin(np.abs(SUPPLY_FREQUENCY - 500e6))] = second
    model = transistor * 10 ** (gain_db / 20)
    assert bench.supply_error_db(SUPPLY_FREQUENCY, transistor, SUPPLY_FREQUENCY, model) == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("sweep", ["short", "shifted", "from 1 MHz"])
def test_supply_error_with_the_loop_on_on_a_wrong_sweep_fails(sweep):
    transistor = fit.supply_response(SUPPLY_FREQUENCY, *SUPPLY_OCL)
    if sweep == "short":
        frequency = SUPPLY_FREQUENCY[:-40]
    elif sweep == "shifted":
        frequency = SUPPLY_FREQUENCY * 1.05
    else:
        frequency = np.logspace(6, np.log10(20e9), 294)
    model = fit.supply_response(frequency, *SUPPLY_OCL)
    with pytest.raises(bench.BenchError, match="same frequencies"):
        bench.supply_error_db(SUPPLY_FREQUENCY, transistor, frequency, model)
