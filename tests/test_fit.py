import numpy as np
import pytest

from model import fit

FREQUENCY = np.logspace(6, np.log10(20e9), 174)

PAIR = dict(gain=1.6, zero_hz=0.45e9, pole_hz=0.65e9, output_pole_hz=2.7e9, high_pole_hz=5e9)
INPUT = dict(resistance=71.8, booster_gain=4.4, booster_pole_hz=1.14e9, cascode_pole_hz=6.5e9, gate_capacitance=47e-15,
             capacitance=0.32e-12, feedthrough_capacitance=36e-15, transresistance=711.0, pole_hz=0.91e9)
NETWORK = list(INPUT.values())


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
    impedance = fit.input_impedance(FREQUENCY, *NETWORK[:fit.INPUT_NETWORK])
    rgc = fit.rgc_response(FREQUENCY, *NETWORK)
    found = fit.fit_input(FREQUENCY, impedance, rgc)
    names = dict(zip(INPUT, fit.INPUT_NAMES))
    for key, value in INPUT.items():
        assert relative(found[names[key]], value) < 0.02, key
    assert found["input_fit_error_db"] < 0.01
    assert found["rgc_fit_error_db"] < 0.01


def test_booster_gain_at_its_two_poles():
    # at 1 GHz, poles at 1 and 2 GHz: A0 / ((1 + j)(1 + j/2))
    gain = fit.booster_gain_at(np.array([1e9]), 4.0, 1e9, 2e9)[0]
    assert gain == pytest.approx(4.0 / ((1 + 1j) * (1 + 0.5j)), rel=1e-9)
    assert abs(gain) == pytest.approx(4.0 / np.sqrt(2 * 1.25), rel=1e-9)
    assert fit.booster_gain_at(np.array([1e3]), 4.0, 1e9, 2e9)[0] == pytest.approx(4.0, rel=1e-5)


def test_input_impedance_of_known_networks():
    # the low-frequency resistance is that of the whole loop, and the resistance rises to 1/gm1 once the booster fades
    low = fit.input_impedance(np.array([1e3]), 70.0, 4.0, 1e9, 5e9, 50e-15, 0.3e-12)[0]
    assert low == pytest.approx(70.0, rel=1e-4)
    faded = fit.input_impedance(np.array([1e9]), 70.0, 4.0, 1e3, 1e3, 0.0, 0.0)[0]
    assert faded == pytest.approx(350.0, rel=1e-5)

    # without the booster, the gate-source and input capacitances stand side by side
    frequency = np.array([1e9])
    without = fit.input_impedance(frequency, 100.0, 1e-9, 1e9, 1e9, 0.5e-12, 1e-12)[0]
    assert without == pytest.approx(100.0 / (1 + 2j * np.pi * 1e9 * 100.0 * 1.5e-12), rel=1e-6)

    # the loop multiplies the gate-source capacitance by 1 + A
    boosted = fit.input_impedance(frequency, 100.0, 3.0, 1e18, 1e18, 0.5e-12, 0.0)[0]
    assert boosted == pytest.approx(1 / (0.01 + 2j * np.pi * 1e9 * 4 * 0.5e-12), rel=1e-6)


def test_rgc_feedthrough_is_a_zero_over_the_output_pole():
    # without booster and input capacitance: R1 (1 + s R Cf) / (1 + s/w_ro), the zero at 1 GHz and the pole at 2 GHz
    feedthrough = 1 / (2 * np.pi * 100.0 * 1e9)
    response = fit.rgc_response(np.array([1e9]), 100.0, 1e-9, 1e9, 1e9, 0.0, 0.0, feedthrough, 700.0, 2e9)[0]
    assert response == pytest.approx(700.0 * (1 + 1j) / (1 + 0.5j), rel=1e-6)
    assert abs(response) == pytest.approx(700.0 * np.sqrt(2 / 1.25), rel=1e-6)


def test_rgc_share_of_the_input_capacitance():
    # the input capacitance takes its share of the current before R1, the gate-source capacitance does not
    frequency = np.array([1e9])
    shared = fit.rgc_response(frequency, 100.0, 1e-9, 1e9, 1e9, 0.0, 1e-12, 0.0, 700.0, 1e18)[0]
    assert shared == pytest.approx(700.0 / (1 + 2j * np.pi * 1e9 * 100.0 * 1e-12), rel=1e-6)
    gate = fit.rgc_response(frequency, 100.0, 1e-9, 1e9, 1e9, 1e-12, 0.0, 0.0, 700.0, 1e18)[0]
    assert gate == pytest.approx(shared, rel=1e-6)


def test_rgc_without_the_cascode_pole_fails_its_bound():
    # a one-pole booster can't follow a circuit whose booster has the cascode pole at 2 GHz
    network = dict(INPUT, booster_gain=5.0, cascode_pole_hz=2.0e9)
    values = list(network.values())
    impedance = fit.input_impedance(FREQUENCY, *values[:fit.INPUT_NETWORK])
    rgc = fit.rgc_response(FREQUENCY, *values)
    found = fit.fit_input(FREQUENCY, impedance, rgc)
    assert relative(found["cascode_pole_hz"], 2.0e9) < 0.02
    band = (FREQUENCY >= 10e6) & (FREQUENCY <= 3e9)
    one_pole = fit.rgc_response(FREQUENCY, *(values[:3] + [1e15] + values[4:]))
    assert fit.worst_error_db(one_pole[band], rgc[band]) > fit.BOUNDS["rgc"][0]


def test_buffer_zero_and_pole_are_recovered():
    found = fit.fit_buffer(FREQUENCY, fit.buffer_response(FREQUENCY, 0.857, 9.0e9, 4.6e9))
    assert relative(found["buffer_gain"], 0.857) < 0.02
    assert relative(found["buffer_zero_hz"], 9.0e9) < 0.02
    assert relative(found["buffer_pole_hz"], 4.6e9) < 0.02
    assert found["buffer_fit_error_db"] < 0.01


def test_buffer_response_at_its_pole():
    # at the pole, with the zero at twice the pole: g (1 + j/2) / (1 + j)
    response = fit.buffer_response(np.array([4e9]), 0.8, 8e9, 4e9)[0]
    assert response == pytest.approx(0.8 * (1 + 0.5j) / (1 + 1j), rel=1e-9)
    assert abs(response) == pytest.approx(0.8 * np.sqrt(1.25 / 2), rel=1e-9)


SUPPLY_FREQUENCY = np.logspace(3, np.log10(20e9), 294)
SUPPLY = dict(gain=1.8e-4, low_hz=87e3, low_q=0.51, notch_hz=1.5e6, notch_q=0.31, upper_notch_hz=0.97e9,
              upper_notch_q=7.7, pole_hz=1.03e9, pole_q=1.3, high_pole_hz=2.15e9, high_pole_q=2.3, top_pole_hz=2.3e9)

# a corner without the upper notch, whose upper zeros are real
REAL_ZEROS = dict(gain=1.4e-4, low_hz=60e3, low_q=0.51, notch_hz=0.57e6, notch_q=0.5, upper_notch_hz=0.36e9,
                  upper_notch_q=0.15, pole_hz=1.1e9, pole_q=1.0, high_pole_hz=1.8e9, high_pole_q=2.3, top_pole_hz=58e6)


def test_supply_response_has_its_shape():
    response = np.abs(fit.supply_response(SUPPLY_FREQUENCY, **SUPPLY))
    low = SUPPLY_FREQUENCY < 2e3
    slope = np.diff(20 * np.log10(response[low])) / np.diff(np.log10(SUPPLY_FREQUENCY[low]))
    assert slope == pytest.approx(20, abs=0.5)
    notch = (SUPPLY_FREQUENCY > 300e3) & (SUPPLY_FREQUENCY < 30e6)
    assert SUPPLY_FREQUENCY[notch][np.argmin(response[notch])] == pytest.approx(1.5e6, rel=0.3)
    upper = (SUPPLY_FREQUENCY > 0.5e9) & (SUPPLY_FREQUENCY < 1.5e9)
    assert SUPPLY_FREQUENCY[upper][np.argmin(response[upper])] == pytest.approx(0.97e9, rel=0.03)
    above = SUPPLY_FREQUENCY > 1.2e9
    assert SUPPLY_FREQUENCY[above][np.argmax(response[above])] == pytest.approx(2.1e9, rel=0.1)
    high = SUPPLY_FREQUENCY > 10e9
    slope = np.diff(20 * np.log10(response[high])) / np.diff(np.log10(SUPPLY_FREQUENCY[high]))
    assert slope.mean() == pytest.approx(-40, abs=2)


def test_supply_notch_of_known_depth():
    # at the notch, Q2 of the zeros is j/Q, so a Q of 10 is 10 times deeper than a Q of 1
    frequency = np.array([1e9])
    flat = fit.supply_response(frequency, 1.0, 1e3, 0.5, 1e15, 0.5, 1e15, 0.5, 1e15, 0.5, 1e15, 0.5, 1e15)[0]
    shallow = fit.supply_response(frequency, 1.0, 1e3, 0.5, 1e15, 0.5, 1e9, 1.0, 1e15, 0.5, 1e15, 0.5, 1e15)[0]
    deep = fit.supply_response(frequency, 1.0, 1e3, 0.5, 1e15, 0.5, 1e9, 10.0, 1e15, 0.5, 1e15, 0.5, 1e15)[0]
    assert abs(shallow / flat) == pytest.approx(1.0, rel=1e-3)
    assert abs(deep / flat) == pytest.approx(0.1, rel=1e-3)


def test_supply_resonance_of_known_peak():
    # at a resonance, Q2 of the poles is j/Q, so a Q of 2 lifts the gain by 2 over the band-pass at 1 GHz
    frequency = np.array([1e9])
    flat = fit.supply_response(frequency, 1.0, 1e3, 0.5, 1e15, 0.5, 1e15, 0.5, 1e15, 0.5, 1e15, 0.5, 1e15)[0]
    peak = fit.supply_response(frequency, 1.0, 1e3, 0.5, 1e15, 0.5, 1e15, 0.5, 1e9, 2.0, 1e15, 0.5, 1e15)[0]
    assert abs(peak / flat) == pytest.approx(2.0, rel=1e-3)
    pole = fit.supply_response(frequency, 1.0, 1e3, 0.5, 1e15, 0.5, 1e15, 0.5, 1e15, 0.5, 1e15, 0.5, 1e9)[0]
    assert abs(pole / flat) == pytest.approx(1 / np.sqrt(2), rel=1e-3)


def test_supply_shape_is_recovered():
    response = fit.supply_response(SUPPLY_FREQUENCY, **SUPPLY)
    found = fit.fit_supply(SUPPLY_FREQUENCY, response)
    assert found["supply_fit_error_db"] < 0.05
    assert relative(found["supply_low_hz"], 87e3) < 0.05
    assert relative(found["supply_notch_hz"], 1.5e6) < 0.05
    assert relative(found["supply_upper_notch_hz"], 0.97e9) < 0.02
    assert relative(found["supply_upper_notch_q"], 7.7) < 0.1
    model = fit.supply_response(SUPPLY_FREQUENCY, *[found[name] for name in fit.SUPPLY_NAMES])
    assert np.max(np.abs(20 * np.log10(np.abs(model / response)))) < 0.05


def test_supply_with_real_upper_zeros_is_recovered():
    response = fit.supply_response(SUPPLY_FREQUENCY, **REAL_ZEROS)
    found = fit.fit_supply(SUPPLY_FREQUENCY, response)
    assert found["supply_fit_error_db"] < 0.1
    assert found["supply_upper_notch_q"] < 0.5


def test_supply_without_the_upper_notch_fails_its_bound():
    # the same fit without the upper pair of zeros and the high resonance misses the notch at 0.97 GHz
    response = np.abs(fit.supply_response(SUPPLY_FREQUENCY, **SUPPLY))
    band = (SUPPLY_FREQUENCY >= 1e6) & (SUPPLY_FREQUENCY <= 1e9)
    flattened = dict(SUPPLY, upper_notch_hz=1e15, high_pole_hz=1e15)
    model = np.abs(fit.supply_response(SUPPLY_FREQUENCY, **flattened))
    model *= response[band][0] / model[band][0]
    assert fit.worst_error_db(model[band], response[band]) > fit.BOUNDS["supply"][0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_supply_zeros_and_resonances_are_named_in_rising_order(order):
    zeros = [(2e6, 0.3), (1e9, 7.0)]
    resonances = [(1e9, 1.3), (2e9, 2.3)]
    values = [1e-4, 80e3, 0.5]
    for pairs in (zeros, resonances):
        for index in order:
            values += list(pairs[index])
    values.append(2.3e9)
    named = dict(zip(fit.SUPPLY_NAMES, fit._in_rising_order(values)))
    assert (named["supply_notch_hz"], named["supply_notch_q"]) == (2e6, 0.3)
    assert (named["supply_upper_notch_hz"], named["supply_upper_notch_q"]) == (1e9, 7.0)
    assert (named["supply_pole_hz"], named["supply_pole_q"]) == (1e9, 1.3)
    assert (named["supply_high_pole_hz"], named["supply_high_pole_q"]) == (2e9, 2.3)
    assert named["supply_top_pole_hz"] == 2.3e9


def test_supply_error_is_judged_from_1_mhz_to_1_ghz():
    # a 6 dB step above 2 GHz lies outside the band, and the same step from 500 MHz inside it
    response = fit.supply_response(SUPPLY_FREQUENCY, **SUPPLY)
    outside = fit.fit_supply(SUPPLY_FREQUENCY, response * np.where(SUPPLY_FREQUENCY > 2e9, 2, 1))
    inside = fit.fit_supply(SUPPLY_FREQUENCY, response * np.where(SUPPLY_FREQUENCY > 500e6, 2, 1))
    assert outside["supply_fit_error_db"] < inside["supply_fit_error_db"]
    assert inside["supply_fit_error_db"] > 1


def test_supply_sweep_must_reach_low():
    frequency = np.logspace(6, 10, 161)
    with pytest.raises(fit.FitError, match="supply: the sweep starts at 1e\\+06 Hz"):
        fit.fit_supply(frequency, fit.supply_response(frequency, **SUPPLY))


def test_worst_error_takes_the_larger_of_either_sign():
    measured = np.ones(4)
    low_first = np.array([10 ** (-3 / 20), 1, 10 ** (2 / 20), 1])
    high_first = np.array([10 ** (2 / 20), 1, 10 ** (-3 / 20), 1])
    assert fit.worst_error_db(low_first, measured) == pytest.approx(3)
    assert fit.worst_error_db(high_first, measured) == pytest.approx(3)


def test_section_error_ignores_points_outside_its_band():
    frequency = np.logspace(6, 10, 81)
    model = np.where(frequency > 4e9, 10.0, 1.0)
    assert fit.section_error_db("pair", frequency, model, np.ones(81)) == 0
    assert fit.section_error_db("supply", frequency, model, np.ones(81)) == 0
    model = np.where((frequency > 2e9) & (frequency < 3e9), 10.0, 1.0)
    assert fit.section_error_db("pair", frequency, model, np.ones(81)) == pytest.approx(20)


def errors(**changes):
    values = {f"{section}_fit_error_db": 0.1 for section in fit.BOUNDS}
    values.update(changes)
    return values


def test_errors_within_their_bounds_pass():
    fit.judge(errors())
    fit.judge({f"{section}_fit_error_db": bound for section, (bound, _, _) in fit.BOUNDS.items()})


@pytest.mark.parametrize("section", list(fit.BOUNDS))
def test_error_over_its_bound_fails_and_names_the_section(section):
    bound = fit.BOUNDS[section][0]
    with pytest.raises(fit.FitError, match=f"^{section}: worst error {bound + 0.01:.2f} dB between .* bound of {bound:g} dB$"):
        fit.judge(errors(**{f"{section}_fit_error_db": bound + 0.01}))


def test_every_section_over_its_bound_is_listed():
    with pytest.raises(fit.FitError, match="^rgc: .*; supply: "):
        fit.judge(errors(rgc_fit_error_db=5.0, supply_fit_error_db=9.6))


@pytest.mark.parametrize("value", [float("nan"), None])
def test_missing_or_unread_error_fails(value):
    values = errors()
    if value is None:
        del values["noise_fit_error_db"]
        message = "noise: no fit error"
    else:
        values["noise_fit_error_db"] = value
        message = "noise: worst error nan dB"
    with pytest.raises(fit.FitError, match=message):
        fit.judge(values)


def test_pair_with_an_unmodelled_pole_fails_its_bound():
    s = 1j * FREQUENCY
    response = fit.pair_response(FREQUENCY, **PAIR) / (1 + s / 1.5e9) ** 2
    with pytest.raises(fit.FitError, match="^pair: worst error"):
        fit.judge(dict(errors(), **fit.fit_pair(FREQUENCY, response)))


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
        fit.fit_buffer(frequency, fit.buffer_response(frequency, 0.83, 9e9, 4.6e9))


def test_pair_that_does_not_invert_fails():
    with pytest.raises(fit.FitError, match="not inverting"):
        fit.fit_pair(FREQUENCY, -fit.pair_response(FREQUENCY, **PAIR))


def test_noise_with_a_negative_density_fails():
    frequency = np.logspace(6, 9, 61)
    density = fit.noise_density(frequency, 15e-12, 1.6e-9, 0.58e-12)
    density[5] = -density[5]
    with pytest.raises(fit.FitError):
        fit.fit_noise(frequency, density, 0.58e-12)


# the modes' sections

def test_range_network_is_recovered():
    full = fit.rgc_response(FREQUENCY, *NETWORK)
    fixed = (INPUT["pole_hz"], PAIR["pole_hz"])
    found = fit.fit_range(FREQUENCY, full * fit.range_response(FREQUENCY, *fixed, 1.7e9, 17e9, 4.6e9), NETWORK,
                          PAIR["pole_hz"])
    assert relative(found["range_pole_hz"], 1.7e9) < 0.02
    assert relative(found["range_zero_hz"], 17e9) < 0.02
    assert relative(found["bootstrap_pole_hz"], 4.6e9) < 0.02
    assert found["range_fit_error_db"] < 0.01

    # twice the capacitance halves both the pole and the switch's zero
    doubled = fit.fit_range(FREQUENCY, full * fit.range_response(FREQUENCY, *fixed, 0.85e9, 8.5e9, 4.6e9), NETWORK,
                            PAIR["pole_hz"])
    assert relative(doubled["range_pole_hz"], 0.85e9) < 0.02
    assert relative(doubled["bootstrap_pole_hz"], 4.6e9) < 0.02

    # the two branches are told apart, so swapping their sizes is seen
    swapped = fit.fit_range(FREQUENCY, full * fit.range_response(FREQUENCY, *fixed, 4.6e9, 17e9, 1.7e9), NETWORK,
                            PAIR["pole_hz"])
    assert relative(swapped["range_pole_hz"], 4.6e9) < 0.02
    assert relative(swapped["bootstrap_pole_hz"], 1.7e9) < 0.02


def test_range_response_at_its_pole():
    # without the output's own pole, the switch or the bootstrapped share, R1 against C alone: 1 / (1 + j) at its pole
    share = fit.range_response(np.array([1e9]), 1e18, 1e9, 1e9, 1e18, 1e18)[0]
    assert share == pytest.approx(1 / (1 + 1j), rel=1e-6)

    # the bootstrapped share alone at its own pole, far under the degeneration pole, is the same
    share = fit.range_response(np.array([1e9]), 1e18, 1e18, 1e18, 1e18, 1e9)[0]
    assert share == pytest.approx(1 / (1 + 1j), rel=1e-6)

    # far above the degeneration pole the share is a conductance, here equal to 1/R1, so R1 is halved
    share = fit.range_response(np.array([100e9]), 1e18, 1e9, 1e18, 1e18, 1e9)[0]
    assert share == pytest.approx(1 / (1 + 100j / (1 + 100j)), rel=1e-6)
    assert abs(share) == pytest.approx(0.5, rel=1e-3)


def test_range_with_a_garbled_response_fails():
    rgc = fit.rgc_response(FREQUENCY, *NETWORK)
    rgc[40] = np.nan
    with pytest.raises(fit.FitError, match="range"):
        fit.fit_range(FREQUENCY, rgc, NETWORK, PAIR["pole_hz"])
    with pytest.raises(fit.FitError, match="input network"):
        fit.fit_range(FREQUENCY, fit.rgc_response(FREQUENCY, *NETWORK), NETWORK[:-1], PAIR["pole_hz"])
    with pytest.raises(fit.FitError, match="degeneration pole"):
        fit.fit_range(FREQUENCY, fit.rgc_response(FREQUENCY, *NETWORK), NETWORK, 0.0)


def test_pair_in_the_low_range_is_recovered():
    response = fit.pair_response(FREQUENCY, 2.07, 1.16e9, 1.4e9, PAIR["output_pole_hz"], PAIR["high_pole_hz"])
    found = fit.fit_pair_low(FREQUENCY, response, PAIR["output_pole_hz"], PAIR["high_pole_hz"])
    assert relative(found["pair_low_gain"], 2.07) < 0.01
    assert relative(found["degeneration_low_zero_hz"], 1.16e9) < 0.02
    assert relative(found["degeneration_low_pole_hz"], 1.4e9) < 0.02
    with pytest.raises(fit.FitError, match="not inverting"):
        fit.fit_pair_low(FREQUENCY, -response, PAIR["output_pole_hz"], PAIR["high_pole_hz"])


LOOP_FREQUENCY = np.logspace(3, 8, 201)


def test_loop_is_recovered():
    response = fit.loop_response(LOOP_FREQUENCY, 900.0, 300e3, 2.5e6)
    found = fit.fit_loop(LOOP_FREQUENCY, response)
    assert relative(found["loop_unity_hz"], 300e3) < 0.01
    assert relative(found["loop_sense_pole_hz"], 2.5e6) < 0.02
    assert found["loop_fit_error_db"] < 0.01


def test_loop_that_does_not_rise_fails():
    # a low-pass, the high-pass with its sign of frequency turned over, is no loop
    falling = 900.0 / (1 + 1j * LOOP_FREQUENCY / 300e3)
    with pytest.raises(fit.FitError, match="no high-pass"):
        fit.fit_loop(LOOP_FREQUENCY, falling)
    with pytest.raises(fit.FitError, match="never rises"):
        fit.highpass_corner(LOOP_FREQUENCY, falling)


@pytest.mark.parametrize("corner_hz", [150e3, 300e3, 600e3])
def test_highpass_corner_of_a_first_order_loop(corner_hz):
    s = 2j * np.pi * LOOP_FREQUENCY
    response = 900.0 * s / (s + 2 * np.pi * corner_hz)
    assert fit.highpass_corner(LOOP_FREQUENCY, response) == pytest.approx(corner_hz, rel=0.01)


def test_highpass_corner_needs_its_reference():
    s = 2j * np.pi * LOOP_FREQUENCY
    with pytest.raises(fit.FitError, match="outside the sweep"):
        fit.highpass_corner(LOOP_FREQUENCY[:100], (s / (s + 2e6))[:100])


def test_supply_with_a_floor_at_dc_is_recovered():
    # one half's DC supply gain leaves a floor under the low resonance, and the zero moves up from DC
    floored = dict(SUPPLY, zero_hz=200e3)
    response = fit.supply_response(SUPPLY_FREQUENCY, **floored)
    assert abs(response[0]) == pytest.approx(abs(response[1]), rel=0.01)
    found = fit.fit_supply(SUPPLY_FREQUENCY, response)
    assert found["supply_fit_error_db"] < 0.3
    assert relative(found["supply_zero_hz"], 200e3) < 0.2


# supply coupling with the loop on

SUPPLY_OCL = dict(gain=0.285, low_hz=1.03e6, low_q=0.063, notch_hz=94e6, notch_q=0.31, upper_notch_hz=2.56e9,
                  upper_notch_q=3.7, pole_hz=0.61e9, pole_q=0.6, high_pole_hz=3.06e9, high_pole_q=0.96,
                  top_pole_hz=7.0e9, zero_hz=104e3)


def flat_loop(frequency, unity_hz=300e3, sense_pole_hz=2.5e6):
    return fit.loop_highpass(frequency, np.full(frequency.shape, 900.0), 900.0, unity_hz, sense_pole_hz)


def test_loop_highpass_of_known_loops():
    # without the sense pole the share is s / (s + wu), 3 dB down at wu and 0.1 a decade under it
    frequency = np.array([30e3, 300e3, 3e9])
    share = fit.loop_highpass(frequency, np.full(3, 500.0), 500.0, 300e3, 1e18)
    assert share == pytest.approx([0.1j / (1 + 0.1j), 1j / (1 + 1j), 1e4j / (1 + 1e4j)], rel=1e-9)

    # half the in-band transimpedance halves the loop gain
    halved = fit.loop_highpass(np.array([300e3]), np.array([250.0]), 500.0, 300e3, 1e18)[0]
    assert halved == pytest.approx(1 / (1 + 0.5 / 1j), rel=1e-9)


def test_supply_with_the_loop_on_is_recovered():
    share = flat_loop(SUPPLY_FREQUENCY)
    response = fit.supply_response(SUPPLY_FREQUENCY, **SUPPLY_OCL) * share
    found = fit.fit_supply_ocl(SUPPLY_FREQUENCY, response, share)
    assert found["supply_ocl_fit_error_db"] < 0.05
    for key in ["low_hz", "zero_hz", "pole_hz", "upper_notch_hz"]:
        assert relative(found[f"supply_ocl_{key}"], SUPPLY_OCL[key]) < 0.05, key
    model = fit.supply_response(SUPPLY_FREQUENCY, *[found[name] for name in fit.SUPPLY_OCL_NAMES])
    assert fit.worst_error_db(model, response / share) < 0.05


def test_supply_with_the_loop_on_is_read_through_the_loop():
    # the same closed-loop gain read through a loop of twice the corner needs twice the coupling under the corner
    share = flat_loop(SUPPLY_FREQUENCY)
    faster = flat_loop(SUPPLY_FREQUENCY, unity_hz=600e3)
    response = fit.supply_response(SUPPLY_FREQUENCY, **SUPPLY_OCL) * share
    found = fit.fit_supply_ocl(SUPPLY_FREQUENCY, response, faster)
    coupling = fit.supply_response(SUPPLY_FREQUENCY, *[found[name] for name in fit.SUPPLY_OCL_NAMES])
    assert fit.worst_error_db(coupling * faster, response) < 1
    low = SUPPLY_FREQUENCY < 10e3
    ratio = coupling[low] / fit.supply_response(SUPPLY_FREQUENCY[low], **SUPPLY_OCL)
    assert 20 * np.log10(np.abs(ratio)) == pytest.approx(np.full(low.sum(), 6.02), abs=0.5)


def test_supply_with_the_loop_on_and_a_narrow_miss_fails_its_bound():
    # one point at twice the gain at 100 MHz can't be followed, so the section misses by about 6 dB
    share = flat_loop(SUPPLY_FREQUENCY)
    response = fit.supply_response(SUPPLY_FREQUENCY, **SUPPLY_OCL) * share
    response[np.argmin(np.abs(SUPPLY_FREQUENCY - 100e6))] *= 2
    found = fit.fit_supply_ocl(SUPPLY_FREQUENCY, response, share)
    assert found["supply_ocl_fit_error_db"] > 5
    with pytest.raises(fit.FitError, match="^supply_ocl: worst error .* bound of 3 dB$"):
        fit.judge(dict(errors(), **found))


@pytest.mark.parametrize("garble", ["from 1 MHz", "nan", "short", "no corner"])
def test_supply_with_the_loop_on_from_a_garbled_response_fails(garble):
    frequency = SUPPLY_FREQUENCY.copy()
    share = flat_loop(frequency)
    response = fit.supply_response(frequency, **SUPPLY_OCL) * share
    message = "supply_ocl"
    if garble == "from 1 MHz":
        frequency, share, response = frequency[120:], share[120:], response[120:]
        message = "supply_ocl: the sweep starts at"
    elif garble == "nan":
        response[100] = np.nan
    elif garble == "short":
        share = share[:-3]
    else:
        share = flat_loop(frequency, unity_hz=1.0)
        message = "does not reach under its corner"
    with pytest.raises(fit.FitError, match=message):
        fit.fit_supply_ocl(frequency, response, share)
