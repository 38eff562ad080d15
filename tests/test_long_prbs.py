import json
import shutil
import subprocess

import numpy as np
import pytest
from scipy import signal

from measure import long_eye, long_prbs, prbs
from measure.raw import read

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


def ngspice(folder, deck, text):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH, so the long record's sources can't be checked"
    (folder / deck).write_text(text)
    result = subprocess.run([executable, "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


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


@pytest.mark.parametrize("corner, vdd", [("tt", 1.2), ("slow_cold", 1.14), ("slow_hot", 1.14), ("fast_cold", 1.26), ("fast_hot", 1.26)])
def test_corner_supply(corner, vdd):
    assert long_prbs.corner_supply(corner) == pytest.approx(vdd)


def report(folder, corner, **changes):
    values = {"periods": "2000", "eye_mv": "30.1", "q": "12.0", "ber": "1.78e-33", "noise_density_pa": "17.4", "cpu_s": "300.0"}
    values.update(changes)
    (folder / corner).mkdir(parents=True)
    (folder / corner / "report.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_summary_lists_every_corner(tmp_path):
    for corner in long_prbs.CORNERS:
        report(tmp_path, corner)
    lines, failed = long_prbs.summary(tmp_path, long_prbs.CORNERS)
    assert failed == []
    assert len(lines) == 1 + len(long_prbs.CORNERS)
    assert lines[1].split() == ["tt", "2000", "30.1", "12.0", "1.78e-33", "17.4", "300.0"]


def test_summary_fails_on_a_missing_or_unparsed_report(tmp_path, run_module):
    for corner in long_prbs.CORNERS[:3]:
        report(tmp_path, corner)
    report(tmp_path, "fast_cold", q="nan")
    lines, failed = long_prbs.summary(tmp_path, long_prbs.CORNERS)
    assert failed == ["fast_cold", "fast_hot"]
    assert "failed:" in lines[-1]

    result = run_module("measure.long_prbs", "summary", "--root", tmp_path, "--out", tmp_path / "summary.txt")
    assert result.returncode != 0
    assert "no report at fast_cold, fast_hot" in result.stderr
