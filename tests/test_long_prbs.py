import json
import os
import re
import shutil
import subprocess

import numpy as np
import pytest
from scipy import signal

from cases import model_card
from measure import prbs
from measure.raw import MeasureError, read
from model import bench, fit, long_eye, long_prbs

IN_RMS = 0.55e-6
NOISE_RUN = 8e-6

STIMULUS_DECK = """repeated PRBS7 period into 1 ohm
.include stimulus.inc
rload in 0 -1
.options interp
.control
set num_threads=1
save v(in)
tran {step:.6e} {stop:.6e} 0 {step:.6e}
write stimulus.raw v(in)
.endc
.end
"""


def ngspice(folder, deck, text=None):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH, so the long record's sources can't be checked"
    if text is not None:
        (folder / deck).write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run([executable, "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    assert bench.log_problems(result.stdout + result.stderr) == [], result.stdout + result.stderr


def noise_record(folder, seed, stop=NOISE_RUN):
    folder.mkdir()
    sigma = long_prbs.noise_sigma(long_prbs.noise_density(IN_RMS))
    step = long_prbs.NOISE_STEP / 4
    source = long_prbs.noise_source(sigma, node="current")
    ngspice(folder, "noise.sp", long_prbs.NOISE_CHECK.format(noise=source, seed=seed, step=step, stop=stop))
    plot = read(folder / "noise_check.raw")
    return plot.vector("time"), plot.vector("v(current)")


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    root = tmp_path_factory.mktemp("noise")
    return {
        "first": noise_record(root / "first", 1),
        "again": noise_record(root / "again", 1),
        "other": noise_record(root / "other", 2),
    }


def test_noise_density_in_the_band(records):
    time, current = records["first"]
    rate = 1 / (time[1] - time[0])
    assert np.allclose(np.diff(time), 1 / rate, rtol=1e-6)
    frequency, density = signal.welch(current, fs=rate, nperseg=int(round(rate * 1e-6)))
    band = (frequency >= 1e6) & (frequency <= 1e9)
    target = long_prbs.noise_density(IN_RMS)
    assert target == pytest.approx(0.55e-6 / np.sqrt(0.999e9), rel=1e-12)
    assert np.sqrt(density[band].mean()) == pytest.approx(target, rel=0.03)
    assert np.sqrt(np.trapezoid(density[band], frequency[band])) == pytest.approx(IN_RMS, rel=0.03)

    # the held values fall off as sinc^2 above the band, with the first null at 1 / step
    null = np.abs(frequency - 1 / long_prbs.NOISE_STEP).argmin()
    assert density[null] < 0.01 * target**2


def test_noise_values_are_held_for_one_step(records):
    time, current = records["first"]
    middles = (np.arange(int(NOISE_RUN / long_prbs.NOISE_STEP) - 1) + 1) * long_prbs.NOISE_STEP
    held = np.interp(middles, time, current)
    sigma = long_prbs.noise_sigma(long_prbs.noise_density(IN_RMS))
    assert held.std() == pytest.approx(sigma, rel=0.02)
    assert abs(held.mean()) < 0.02 * sigma
    assert abs(np.corrcoef(held[:-1], held[1:])[0, 1]) < 0.02


def test_band_density_of_a_known_white_current():
    step = 25e-12
    current = np.random.default_rng(3).normal(0.0, 2e-6, 320000)
    time = np.arange(current.size) * step
    assert long_prbs.band_density(time, current) == pytest.approx(2e-6 * np.sqrt(2 * step), rel=0.03)
    with pytest.raises(long_prbs.MeasureError, match="too short"):
        long_prbs.band_density(time[:40000], current[:40000])


def test_same_seed_repeats_and_another_differs(records):
    first = records["first"][1]
    assert np.array_equal(first, records["again"][1])
    assert np.abs(first - records["other"][1]).max() > long_prbs.noise_sigma(long_prbs.noise_density(IN_RMS))


def test_repeated_period_is_seamless(tmp_path):
    periods = 3
    long_prbs.write_stimulus(tmp_path / "stimulus.inc")
    stop = long_eye.record_end(periods)
    step = prbs.UNIT_INTERVAL / 64
    ngspice(tmp_path, "stimulus.sp", STIMULUS_DECK.format(step=step, stop=stop))
    plot = read(tmp_path / "stimulus.raw")
    time = plot.vector("time")

    bits = prbs.prbs7(long_eye.SETTLE_BITS + periods * prbs.PERIOD_BITS + long_eye.SPAN_BITS)
    times, values = prbs.pwl_points(bits)
    assert time[-1] == pytest.approx(stop, rel=1e-9)
    assert plot.vector("v(in)") == pytest.approx(np.interp(time, times, values), rel=0, abs=1e-12)

    start, end = long_eye.SETTLE_BITS * prbs.UNIT_INTERVAL, stop
    inner = np.linspace(start, end, 20001)
    stored, stored_values, repeat = long_prbs.period_pwl()
    assert repeat == start
    assert long_prbs.repeated(stored, stored_values, repeat, inner) == pytest.approx(
        np.interp(inner, times, values), rel=0, abs=1e-15
    )


def write_fit(folder, corner="tt", card=".model patra_fitted patra\n", figures=None):
    folder.mkdir(parents=True, exist_ok=True)
    if card is not None:
        (folder / "patra_fitted.inc").write_text(card)
    figures = {"in_rms_ua": 0.55, "bw_ghz": 1.2} if figures is None else figures
    (folder / "fit.json").write_text(json.dumps({"corner": corner, "parameters": {}, "figures": figures}))
    return folder


def test_fit_is_read(tmp_path):
    card, in_rms = long_prbs.read_fit(write_fit(tmp_path), "tt")
    assert card == (tmp_path / "patra_fitted.inc").resolve()
    assert in_rms == pytest.approx(0.55e-6)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"card": None}, "patra_fitted.inc: missing or empty"),
        ({"card": "* nothing\n"}, "holds no '.model patra_fitted patra' card"),
        ({"corner": "slow_hot"}, "fitted at corner slow_hot, not tt"),
        ({"figures": {"bw_ghz": 1.2}}, "no corner or figures.in_rms_ua"),
        ({"figures": {"in_rms_ua": "n/a"}}, "no corner or figures.in_rms_ua"),
        ({"figures": {"in_rms_ua": 0}}, "not a positive noise"),
    ],
)
def test_bad_fit_fails(tmp_path, arguments, message):
    with pytest.raises(long_prbs.FlowError, match=message):
        long_prbs.read_fit(write_fit(tmp_path, **arguments), "tt")


@pytest.mark.parametrize("record, figure", [("low", "low_in_rms_ua"), ("ocl", "ocl_in_rms_ua")])
def test_mode_noise_is_read_from_its_own_figure(tmp_path, record, figure):
    folder = write_fit(tmp_path, figures={"in_rms_ua": 0.55, figure: 0.47})
    _, in_rms = long_prbs.read_fit(folder, "tt", long_prbs.RECORDS[record].noise_figure)
    assert in_rms == pytest.approx(0.47e-6)
    with pytest.raises(long_prbs.FlowError, match=f"figures.{figure}"):
        long_prbs.read_fit(write_fit(tmp_path / "other"), "tt", figure)


def test_low_range_stimulus_runs_at_the_half_rate():
    times, values, repeat = long_prbs.period_pwl(long_prbs.RECORDS["low"])
    assert repeat == pytest.approx(13 * prbs.HALF_UNIT_INTERVAL)
    assert times[-1] == pytest.approx((13 + prbs.PERIOD_BITS) * prbs.HALF_UNIT_INTERVAL)
    assert set(np.round(values * 1e6, 6)) == {10.0, 30.0}
    edges = times[1:-1:2]
    assert np.allclose(np.round(edges / prbs.HALF_UNIT_INTERVAL), edges / prbs.HALF_UNIT_INTERVAL, atol=1e-6)


def test_loop_stimulus_starts_at_its_mean():
    times, values, _ = long_prbs.period_pwl(long_prbs.RECORDS["ocl"])
    assert values[0] == pytest.approx(100e-6)
    assert set(np.round(values[1:] * 1e6, 6)) == {80.0, 120.0}


def test_mode_decks_set_the_mode_on_the_instance(tmp_path):
    for record, instance, unit_interval in [("low", "bwlo=1", prbs.HALF_UNIT_INTERVAL), ("ocl", "ocen=1", prbs.UNIT_INTERVAL)]:
        deck = long_prbs.write_deck(tmp_path / record, "tt", tmp_path / "card.inc", 1.2, IN_RMS, 3, name=f"long_prbs_{record}",
                                    record=long_prbs.RECORDS[record])
        text = deck.read_text()
        assert f"ndut in outp outn vdd 0 patra_fitted {instance}\n" in text
        assert f"tran 2.500000e-11 {long_eye.record_end(3, unit_interval):.6e} 0 2.500000e-11" in text


@pytest.mark.parametrize("corner, vdd", [("tt", 1.2), ("slow_cold", 1.14), ("slow_hot", 1.14), ("fast_cold", 1.26), ("fast_hot", 1.26)])
def test_corner_supply(corner, vdd):
    assert long_prbs.corner_supply(corner) == pytest.approx(vdd)


def report(folder, corner, mode="", **changes):
    values = {"periods": "2000", "eye_mv": "30.1", "q": "12.0", "ber": "1.78e-33", "ripple_mv": "52.10",
              "ripple_eye_mv": "27.3", "ripple_q": "10.5", "ripple_ber": "4.30e-26", "noise_density_pa": "17.4",
              "cpu_s": "300.0"}
    values.update(changes)
    (folder / corner / mode).mkdir(parents=True, exist_ok=True)
    (folder / corner / mode / "report.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def reports(folder, corners):
    for corner in corners:
        report(folder, corner)
        report(folder, corner, "low", eye_mv="20.4")
        report(folder, corner, "ocl", eye_mv="32.7")


def test_summary_lists_every_corner(tmp_path):
    reports(tmp_path, long_prbs.CORNERS)
    lines, failed = long_prbs.summary(tmp_path, long_prbs.CORNERS)
    assert failed == []
    assert len(lines) == 4 + len(long_prbs.CORNERS) + 2 * (3 + len(long_prbs.CORNERS))
    assert lines[0] == "noise: estimate from .noise: a white current with the transistor circuit's in_rms_ua over 1 MHz to 1 GHz"
    assert lines[3].split()[:5] == ["corner", "periods", "eye_mv", "q", "ber"]
    assert lines[4].split() == ["tt", "2000", "30.1", "12.0", "1.78e-33", "52.10", "27.3", "10.5", "4.30e-26", "17.4", "300.0"]
    low = lines.index(next(line for line in lines if line.startswith("low range")))
    assert lines[low + 2].split() == ["tt", "2000", "20.4", "12.0", "1.78e-33", "52.10", "17.4", "300.0"]
    ocl = lines.index(next(line for line in lines if line.startswith("offset loop on")))
    assert "zero threshold" in lines[ocl]
    assert lines[ocl + 2].split()[:3] == ["tt", "2000", "32.7"]


def test_summary_fails_on_a_missing_or_unparsed_report(tmp_path, run_module):
    reports(tmp_path, long_prbs.CORNERS[:3])
    report(tmp_path, "fast_cold", ripple_q="nan")
    report(tmp_path, "fast_cold", "low")
    report(tmp_path, "fast_cold", "ocl", eye_mv="n/a")
    lines, failed = long_prbs.summary(tmp_path, long_prbs.CORNERS)
    assert failed == ["fast_cold", "fast_hot", "fast_hot/low", "fast_cold/ocl", "fast_hot/ocl"]
    assert "failed:" in lines[-1]

    result = run_module("model.long_prbs", "summary", "--root", tmp_path, "--out", tmp_path / "summary.txt")
    assert result.returncode != 0
    assert "no report at fast_cold, fast_hot" in result.stderr


def test_report_says_where_the_noise_comes_from():
    figures = {"bits": 254000, "eye_mv": 30.0, "phase_ui": 1.5, "threshold_mv": 0.1, "mean_one_mv": 20.0,
               "mean_zero_mv": -20.0, "sigma_one_mv": 1.0, "sigma_zero_mv": 1.0, "q": 20.0, "log10_ber": -89.0}
    rippled = dict(figures, eye_mv=25.0, q=15.0, log10_ber=-51.2)
    lines = long_prbs.report_lines("tt", 2000, 0.55e-6, 1.2, 1, figures, rippled, 52.1, 600.0, 1.0009)
    values = dict(line.split(" = ", 1) for line in lines)
    assert values["noise"].startswith("estimate from .noise")
    assert values["noise_density_pa"] == "17.4"
    assert values["noise_sigma_ua"] == "2.461"
    assert (values["eye_mv"], values["ripple_eye_mv"], values["ripple_mv"]) == ("30.000", "25.000", "52.10")
    assert (values["q"], values["ripple_q"]) == ("20.000", "15.000")
    assert values["ripple_ber"] == "6.31e-52"


# the record's own deck

CARD = model_card.CARD

# 0.55 uA over 1 MHz to 1 GHz is 17.40 pA/sqrt(Hz), held for 25 ps as values of 2.461 uA rms
SIGMA = 2.4609e-6


def deck_noise_sigma(text):
    match = re.search(r"^vnoise noise 0 trrandom\(2 (\S+) (\S+) (\S+) 0\)$", text, re.MULTILINE)
    assert match, text
    return [float(value) for value in match.groups()]


def test_deck_carries_the_noise_of_the_fit(tmp_path):
    deck = long_prbs.write_deck(tmp_path, "tt", tmp_path / "card.inc", 1.2, IN_RMS, 3, seed=4)
    text = deck.read_text()
    step, delay, sigma = deck_noise_sigma(text)
    assert sigma == pytest.approx(SIGMA, rel=1e-4)
    assert (step, delay) == (25e-12, 12.5e-12)
    assert "\nvsupply vdd 0 1.2\n" in text
    assert "setseed 4\n" in text
    assert f"tran 2.500000e-11 {long_eye.record_end(3):.6e} 0 2.500000e-11" in text
    assert "write long_prbs.raw v(outp) v(outn)" in text
    assert re.search(r"^gnoise in 0 noise 0 1$", text, re.MULTILINE)


def test_deck_with_the_ripple_takes_its_supply_from_the_source(tmp_path):
    (tmp_path / "ripple.inc").write_text("vsupply vdd 0 pwl(0 1.2 1n 1.2) r=0\n")
    deck = long_prbs.write_deck(tmp_path, "tt", tmp_path / "card.inc", 1.2, IN_RMS, 3, ripple=tmp_path / "ripple.inc",
                                name="long_prbs_ripple")
    text = deck.read_text()
    assert deck.name == "long_prbs_ripple.sp"
    assert f".include {tmp_path / 'ripple.inc'}\n" in text
    assert "vsupply vdd 0 1.2" not in text
    assert "write long_prbs_ripple.raw v(outp) v(outn)" in text
    assert deck_noise_sigma(text)[2] == pytest.approx(SIGMA, rel=1e-4)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("openvaf-r"), "openvaf-r is not on PATH, so the long record's deck can't be run"
    folder = tmp_path_factory.mktemp("compiled")
    result = subprocess.run(["openvaf-r", str(long_prbs.ROOT / "model" / "patra.va"), "-o", str(folder / "patra.osdi")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    (folder / "card.inc").write_text(bench.model_card(CARD))
    return folder


def expected_output_rms(frequency, density):
    """rms of the differential output for a white input current held in steps, through the card's sections."""
    p = CARD
    network = [p[name] for name in fit.INPUT_NAMES]
    impedance = fit.input_impedance(frequency, *network[:fit.INPUT_NETWORK])
    photodiode = 1 / (2j * np.pi * frequency * 0.24e-12)
    into_core = photodiode / (photodiode + impedance)
    chain = into_core * fit.rgc_response(frequency, *network)
    chain = chain * fit.pair_response(frequency, *[p[name] for name in fit.PAIR_NAMES])
    chain = chain * fit.buffer_response(frequency, *[p[name] for name in fit.BUFFER_NAMES])
    held = np.sinc(frequency * long_prbs.NOISE_STEP) ** 2
    return float(np.sqrt(np.trapezoid(density**2 * held * np.abs(chain) ** 2, frequency)))


def test_record_deck_gives_the_output_noise_of_its_input_noise(tmp_path, compiled):
    # with the photocurrent held at its middle, the output carries the input noise alone
    periods = 4
    deck = long_prbs.write_deck(tmp_path, "tt", compiled / "card.inc", 1.2, IN_RMS, periods,
                                osdi=compiled / "patra.osdi")
    (tmp_path / "stimulus.inc").write_text("vstimulus stimulus 0 25u\ngiph in 0 stimulus 0 1\n")
    ngspice(tmp_path, deck.name)
    plot = read(tmp_path / "long_prbs.raw")
    time = plot.vector("time")
    output = (plot.vector("v(outp)") - plot.vector("v(outn)"))[time > 10e-9]
    frequency = np.linspace(1e3, 40e9, 400001)
    expected = expected_output_rms(frequency, long_prbs.noise_density(IN_RMS))
    assert output.std() == pytest.approx(expected, rel=0.12)
    assert output.mean() == pytest.approx(25e-6 * 711 * 1.61 * 0.857, rel=0.02)


def test_record_deck_carries_the_supply_coupling(tmp_path, compiled):
    # a 20 mV step of the rail at 3 ns shows in the differential output as the card's supply gain predicts
    period = 6e-9
    (tmp_path / "ripple.inc").write_text(
        f"vsupply vdd 0 pwl(0 1.2 3n 1.2 3.01n 1.22 {period:.6e} 1.22 {period + 1e-11:.6e} 1.2) r=0\n")
    deck = long_prbs.write_deck(tmp_path, "tt", compiled / "card.inc", 1.2, 1e-15, 1, ripple=tmp_path / "ripple.inc",
                                osdi=compiled / "patra.osdi")
    (tmp_path / "stimulus.inc").write_text("vstimulus stimulus 0 0\ngiph in 0 stimulus 0 1\n")
    ngspice(tmp_path, deck.name)
    plot = read(tmp_path / "long_prbs.raw")
    time = plot.vector("time")
    common = (plot.vector("v(outp)") + plot.vector("v(outn)")) / 2
    assert np.interp(4.5e-9, time, common) - np.interp(2.5e-9, time, common) == pytest.approx(0.79 * 0.02, rel=0.01)
    differential = plot.vector("v(outp)") - plot.vector("v(outn)")
    assert np.ptp(differential[time > 10e-9]) > 1e-7


# the eye bench's ripple

def test_clock_period_of_the_eye_logic(tmp_path):
    assert long_prbs.clock_period() == pytest.approx(3.2e-9)
    garbled = tmp_path / "logic.sp"
    garbled.write_text(".subckt logic vdd vss\nvclock clock vss dc 0\n.ends\n")
    with pytest.raises(long_prbs.FlowError, match="no pulse source vclock"):
        long_prbs.clock_period(garbled)


def rail(time, period=3.2e-9, settle=1e-9):
    """A rail with 40 mV of periodic ripple, settling from a 30 mV start with a time constant of settle / 10."""
    phase = 2 * np.pi * time / period
    return 1.2 - 0.02 * (1 - np.cos(phase)) + 0.01 * np.sin(2 * phase) + 0.03 * np.exp(-time / settle * 10)


def test_ripple_period_is_one_settled_clock_period():
    period = 3.2e-9
    time = np.linspace(0, 4 * period, 4001)
    grid, values = long_prbs.ripple_period(time, rail(time), period)
    assert grid[-1] == pytest.approx(period)
    assert grid[1] == pytest.approx(25e-12)
    assert values == pytest.approx(rail(2 * period + 6.25e-12 + grid), abs=1e-6)
    assert values[-1] == pytest.approx(values[0], abs=1e-6)
    fine = np.linspace(0, period, 100001)
    assert np.ptp(values) == pytest.approx(np.ptp(rail(10 * period + fine)), rel=1e-3)


def test_ripple_that_has_not_settled_or_is_short_fails():
    period = 3.2e-9
    time = np.linspace(0, 4 * period, 4001)
    with pytest.raises(MeasureError, match="has not settled"):
        long_prbs.ripple_period(time, rail(time, settle=40e-9), period)
    with pytest.raises(MeasureError, match="before 4 clock periods"):
        long_prbs.ripple_period(time[:3000], rail(time[:3000]), period)
    with pytest.raises(MeasureError, match="does not move"):
        long_prbs.ripple_period(time, np.full(time.shape, 1.2), period)


def test_ripple_source_repeats_its_period(tmp_path):
    # the source plays the rail from its own time 0 after the delay, so the record sees rail(t) itself
    period = 3.2e-9
    time = np.linspace(0, 4 * period, 4001)
    grid, values = long_prbs.ripple_period(time, rail(time), period)
    long_prbs.write_ripple_source(tmp_path / "ripple.inc", grid, values)
    ngspice(tmp_path, "ripple.sp", f"""ripple source alone
.include ripple.inc
rload vdd 0 1k
.options interp
.control
set num_threads=1
save v(vdd)
tran 5p {3 * period:.6e} 0 5p
write ripple.raw v(vdd)
.endc
.end
""")
    plot = read(tmp_path / "ripple.raw")
    played = plot.vector("time")
    late = played > 6.25e-12
    expected = np.interp(np.mod(played[late] - 6.25e-12, period), grid, values)
    assert plot.vector("v(vdd)")[late] == pytest.approx(expected, abs=1e-6)
    assert plot.vector("v(vdd)")[late] == pytest.approx(rail(10 * period + played[late]), abs=2e-4)


def test_ripple_deck_runs_the_eye_logic_on_the_rail(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    deck = long_prbs.write_ripple_deck(tmp_path / "ripple", "tt", header)
    text = deck.read_text()
    for path in [header, long_prbs.STDCELLS, long_prbs.RAIL, long_prbs.LOGIC]:
        assert f".include {path}\n" in text
    assert "xsupply source vdd 0 supply\nxlogic vdd 0 logic\n" in text
    assert f"tran 1.000000e-11 {4 * 3.2e-9:.6e} 0 1.000000e-11" in text
    assert "\nvsupply source 0 {vdd}\n" in text
    with pytest.raises(long_prbs.FlowError, match="missing"):
        long_prbs.write_ripple_deck(tmp_path / "other", "tt", tmp_path / "none.spice")
