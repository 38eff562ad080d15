import numpy as np
import pytest

from model import fit

FREQUENCY = np.logspace(6, np.log10(20e9), 174)

PAIR = dict(gain=1.6, zero_hz=0.45e9, pole_hz=0.65e9, output_pole_hz=2.7e9, high_pole_hz=5e9)
INPUT = dict(resistance=67.0, booster_gain=2.4, booster_pole_hz=1.1e9, capacitance=0.34e-12,
             transresistance=716.0, pole_hz=0.77e9)


def relative(found, expected):
    return abs(found - expected) / expected


def test_pair_zero_and_poles_are_recovered():
    response = fit.pair_response(FREQUENCY, **PAIR)
    found = fit.fit_pair(FREQUENCY, response)
    assert relative(found["degeneration_zero_hz"], PAIR["zero_hz"]) < 0.02
    assert relative(found["degeneration_pole_hz"], PAIR["pole_hz"]) < 0.02
    assert relative(found["pair_pole_hz"], PAIR["output_pole_hz"]) < 0.02
    assert relative(found["pair_gain"], PAIR["gain"]) < 0.02
    assert found["pair_fit_error_db"] < 0.01


def test_pair_zero_moves_with_the_degeneration():
    moved = dict(PAIR, zero_hz=0.9e9, pole_hz=1.3e9)
    found = fit.fit_pair(FREQUENCY, fit.pair_response(FREQUENCY, **moved))
    assert relative(found["degeneration_zero_hz"], 0.9e9) < 0.02
    assert relative(found["degeneration_pole_hz"], 1.3e9) < 0.02


def test_input_network_and_rgc_pole_are_recovered():
    impedance = fit.input_impedance(FREQUENCY, *list(INPUT.values())[:4])
    rgc = fit.rgc_response(FREQUENCY, *INPUT.values())
    found = fit.fit_input(FREQUENCY, impedance, rgc)
    names = dict(zip(INPUT, fit.INPUT_NAMES))
    for key, value in INPUT.items():
        assert relative(found[names[key]], value) < 0.02, key


def test_buffer_pole_is_recovered():
    found = fit.fit_buffer(FREQUENCY, fit.buffer_response(FREQUENCY, 0.83, 14e9))
    assert relative(found["buffer_gain"], 0.83) < 0.02
    assert relative(found["buffer_pole_hz"], 14e9) < 0.02


def test_supply_pole_sits_at_the_peak_and_the_zero_is_recovered():
    # k (1 + s/z) / (1 + s/p)^2 peaks at p when z is far below it; the second pole is outside the
    # model's form, so the zero and gain come back within 10 %
    s = 1j * FREQUENCY
    response = 3e-5 * (1 + s / 4e6) / (1 + s / 1.5e9) ** 2
    found = fit.fit_supply(FREQUENCY, response)
    assert relative(found["supply_pole_hz"], 1.5e9) < 0.06
    assert relative(found["supply_zero_hz"], 4e6) < 0.1
    assert relative(found["supply_gain"], 3e-5) < 0.1


def test_supply_that_only_rises_puts_the_pole_at_the_top():
    response = fit.supply_response(FREQUENCY, 2.5e-5, 3.5e6, 30e9)
    found = fit.fit_supply(FREQUENCY, response)
    assert found["supply_pole_hz"] == pytest.approx(FREQUENCY[FREQUENCY <= fit.FIT_HIGH][-1])
    assert relative(found["supply_zero_hz"], 3.5e6) < 0.05


def test_noise_current_and_voltage_are_recovered():
    frequency = np.logspace(6, 9, 61)
    density = fit.noise_density(frequency, 15e-12, 1.6e-9, 0.58e-12)
    found = fit.fit_noise(frequency, density, 0.58e-12)
    assert relative(found["noise_current"], 15e-12) < 0.02
    assert relative(found["noise_voltage"], 1.6e-9) < 0.02


def test_bandwidth_of_a_single_pole():
    response = 1000 / (1 + 1j * FREQUENCY / 1.2e9)
    gain, corner, peaking = fit.bandwidth(FREQUENCY, response)
    assert gain == pytest.approx(60.0, abs=0.01)
    assert corner == pytest.approx(1.2e9, rel=0.01)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_bandwidth_of_a_peaking_pair():
    # Q = 1 peaks 1.25 dB and falls 3 dB at 1.27 times its natural frequency
    s = 1j * FREQUENCY / 1e9
    gain, corner, peaking = fit.bandwidth(FREQUENCY, 1 / (1 + s + s * s))
    assert peaking == pytest.approx(1.25, abs=0.02)
    assert corner == pytest.approx(1.272e9, rel=0.01)


def test_bandwidth_takes_the_last_fall():
    # a notch 20 dB deep at 0.2 GHz crosses the edge first, and the pole at 2 GHz sets the bandwidth
    s = 1j * FREQUENCY / 0.2e9
    notch = (1 + s / 5 + s * s) / (1 + s / 0.5 + s * s)
    _, corner, _ = fit.bandwidth(FREQUENCY, notch / (1 + 1j * FREQUENCY / 2e9))
    assert corner == pytest.approx(2e9, rel=0.05)


def test_bandwidth_needs_a_fall():
    with pytest.raises(fit.FitError, match="never falls"):
        fit.bandwidth(FREQUENCY, np.full(FREQUENCY.shape, 100.0 + 0j))


@pytest.mark.parametrize("garble", ["nan", "short", "zero", "unsorted"])
def test_garbled_response_fails(garble):
    frequency = FREQUENCY.copy()
    response = fit.pair_response(frequency, **PAIR)
    if garble == "nan":
        response[40] = np.nan
    elif garble == "short":
        response = response[:-3]
    elif garble == "zero":
        response[10] = 0
    else:
        frequency[[20, 21]] = frequency[[21, 20]]
    with pytest.raises(fit.FitError):
        fit.fit_pair(frequency, response)


def test_missing_band_fails():
    frequency = np.logspace(6, 7, 20)
    with pytest.raises(fit.FitError, match="fewer than 8 points"):
        fit.fit_buffer(frequency, fit.buffer_response(frequency, 0.83, 14e9))


def test_pair_that_does_not_invert_fails():
    with pytest.raises(fit.FitError, match="not inverting"):
        fit.fit_pair(FREQUENCY, -fit.pair_response(FREQUENCY, **PAIR))


def test_noise_with_a_negative_density_fails():
    frequency = np.logspace(6, 9, 61)
    density = fit.noise_density(frequency, 15e-12, 1.6e-9, 0.58e-12)
    density[5] = -density[5]
    with pytest.raises(fit.FitError):
        fit.fit_noise(frequency, density, 0.58e-12)
