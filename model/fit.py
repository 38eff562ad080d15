"""Fits of the behavioural model's sections to block responses, and the bandwidth that the model is judged by."""

import numpy as np
from scipy.optimize import least_squares

FIT_LOW = 10e6
FIT_HIGH = 6e9
REFERENCE = 10e6
LOG_RANGE = np.log(1e6)


class FitError(Exception):
    """A response that can't be fitted, or a fit too poor to use."""


def _s(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


def _checked(frequency, *responses, name="response"):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 8:
        raise FitError(f"{name}: needs at least 8 frequency points, got {frequency.size}")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{name}: frequency is not finite and rising")
    checked = []
    for response in responses:
        response = np.asarray(response, dtype=complex)
        if response.shape != frequency.shape:
            raise FitError(f"{name}: {response.size} values against {frequency.size} frequencies")
        if not np.all(np.isfinite(response)) or np.any(response == 0):
            raise FitError(f"{name}: holds zero, NaN or infinite values")
        checked.append(response)
    return frequency, checked


def _band(frequency, low=FIT_LOW, high=FIT_HIGH, name="response"):
    mask = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if mask.sum() < 8:
        raise FitError(f"{name}: fewer than 8 points between {low:.3g} and {high:.3g} Hz")
    return mask


def _log_error(model, measured):
    """Log of the magnitude ratio and the phase difference, the two parts of the complex log."""
    ratio = np.log(model / measured)
    return np.concatenate([ratio.real, ratio.imag])


def _solve(residual, start, name):
    """Least squares on the logarithms of the parameters, each held within a factor of 10^6 of its start."""
    x0 = np.log(start)
    result = least_squares(residual, x0, bounds=(x0 - LOG_RANGE, x0 + LOG_RANGE), method="trf",
                           xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"{name}: the least-squares fit did not converge ({result.message})")
    return np.exp(result.x)


def worst_error_db(model, measured):
    """Largest magnitude error in dB over the given points."""
    return float(np.max(np.abs(20 * np.log10(np.abs(model / measured)))))


# input impedance and RGC

def branch_admittance(frequency, resistance, booster_gain, booster_pole_hz):
    """Common gate whose gate is driven by the booster: gm1 (1 + A(s)), with gm1 (1 + A0) = 1 / resistance."""
    s = _s(frequency)
    return (1 + booster_gain / (1 + s / (2 * np.pi * booster_pole_hz))) / (resistance * (1 + booster_gain))


def input_impedance(frequency, resistance, booster_gain, booster_pole_hz, capacitance):
    admittance = branch_admittance(frequency, resistance, booster_gain, booster_pole_hz)
    return 1 / (admittance + _s(frequency) * capacitance)


def rgc_response(frequency, resistance, booster_gain, booster_pole_hz, capacitance, transresistance, pole_hz):
    """RGC output voltage per current into the input: the share that the branch takes, through R1 and its pole."""
    s = _s(frequency)
    admittance = branch_admittance(frequency, resistance, booster_gain, booster_pole_hz)
    share = admittance / (admittance + s * capacitance)
    return transresistance * share / (1 + s / (2 * np.pi * pole_hz))


INPUT_NAMES = ["input_resistance", "booster_gain", "booster_pole_hz", "input_capacitance",
               "rgc_transresistance", "rgc_pole_hz"]


def fit_input(frequency, impedance, rgc, low=FIT_LOW, high=FIT_HIGH):
    """Input impedance and RGC output, fitted together since they share the input network."""
    frequency, (impedance, rgc) = _checked(frequency, impedance, rgc, name="input and RGC")
    mask = _band(frequency, low, high, name="input and RGC")
    f, z, r = frequency[mask], impedance[mask], rgc[mask]
    if z[0].real <= 0 or r[0].real <= 0:
        raise FitError("input and RGC: the input resistance or the RGC gain at the low end is not positive")
    start = np.array([abs(z[0]), 2.0, 1e9, 0.3e-12, abs(r[0]), 1e9])

    def residual(x):
        p = np.exp(x)
        return np.concatenate([_log_error(input_impedance(f, *p[:4]), z), _log_error(rgc_response(f, *p), r)])

    values = _solve(residual, start, "input and RGC")
    parameters = dict(zip(INPUT_NAMES, map(float, values)))
    parameters["input_fit_error_db"] = worst_error_db(input_impedance(f, *values[:4]), z)
    parameters["rgc_fit_error_db"] = worst_error_db(rgc_response(f, *values), r)
    return parameters


# pair

def pair_response(frequency, gain, zero_hz, pole_hz, output_pole_hz, high_pole_hz):
    s = _s(frequency)
    poles = [(1 + s / (2 * np.pi * pole)) for pole in (pole_hz, output_pole_hz, high_pole_hz)]
    return -gain * (1 + s / (2 * np.pi * zero_hz)) / (poles[0] * poles[1] * poles[2])


PAIR_NAMES = ["pair_gain", "degeneration_zero_hz", "degeneration_pole_hz", "pair_pole_hz", "pair_high_pole_hz"]


def fit_pair(frequency, response, low=FIT_LOW, high=FIT_HIGH):
    """Inverting gain with the degeneration zero and pole, the output pole and one higher pole."""
    frequency, (response,) = _checked(frequency, response, name="pair")
    mask = _band(frequency, low, high, name="pair")
    f, h = frequency[mask], response[mask]
    if h[0].real >= 0:
        raise FitError("pair: the gain at the low end is not inverting")
    start = np.array([abs(h[0]), 0.5e9, 1e9, 2e9, 4e9])

    def residual(x):
        return _log_error(pair_response(f, *np.exp(x)), h)

    values = _solve(residual, start, "pair")

    # the poles are interchangeable, so they are named in rising order
    values = np.concatenate([values[:2], np.sort(values[2:])])
    parameters = dict(zip(PAIR_NAMES, map(float, values)))
    parameters["pair_fit_error_db"] = worst_error_db(pair_response(f, *values), h)
    return parameters


# buffer

def buffer_response(frequency, gain, pole_hz):
    return gain / (1 + _s(frequency) / (2 * np.pi * pole_hz))


def fit_buffer(frequency, response, low=FIT_LOW, high=FIT_HIGH):
    frequency, (response,) = _checked(frequency, response, name="buffer")
    mask = _band(frequency, low, high, name="buffer")
    f, h = frequency[mask], response[mask]
    if h[0].real <= 0:
        raise FitError("buffer: the gain at the low end is not positive")
    start = np.array([abs(h[0]), 10e9])

    def residual(x):
        return _log_error(buffer_response(f, *np.exp(x)), h)

    values = _solve(residual, start, "buffer")
    parameters = {"buffer_gain": float(values[0]), "buffer_pole_hz": float(values[1])}
    parameters["buffer_fit_error_db"] = worst_error_db(buffer_response(f, *values), h)
    return parameters


# supply coupling

def supply_response(frequency, gain, zero_hz, pole_hz):
    s = _s(frequency)
    return gain * (1 + s / (2 * np.pi * zero_hz)) / (1 + s / (2 * np.pi * pole_hz))


def fit_supply(frequency, response, low=1e6, high=FIT_HIGH):
    """Gain with one zero and one pole, the pole at the peak of the magnitude and the rest fitted below it.

    Without mismatch the differential supply gain is the small residue of two nearly equal paths. It falls
    again above its peak and its phase turns over within a decade, so only the magnitude is matched.
    """
    frequency, (response,) = _checked(frequency, response, name="supply")
    mask = _band(frequency, low, high, name="supply")
    pole_hz = float(frequency[mask][np.argmax(np.abs(response[mask]))])
    mask = _band(frequency, low, pole_hz, name="supply")
    f, h = frequency[mask], np.abs(response[mask])
    start = np.array([h[0], f[0] * 10])

    def residual(x):
        gain, zero_hz = np.exp(x)
        return np.log(np.abs(supply_response(f, gain, zero_hz, pole_hz)) / h)

    gain, zero_hz = _solve(residual, start, "supply")
    parameters = {"supply_gain": float(gain), "supply_zero_hz": float(zero_hz), "supply_pole_hz": pole_hz}
    parameters["supply_fit_error_db"] = worst_error_db(np.abs(supply_response(f, gain, zero_hz, pole_hz)), h)
    return parameters


# input-referred noise

def noise_density(frequency, current, voltage, capacitance):
    """Input-referred current density of a white current and a voltage in series with the input branch."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return np.sqrt(current ** 2 + (voltage * omega * capacitance) ** 2)


def fit_noise(frequency, density, capacitance, low=1e6, high=1e9):
    """White current and series voltage noise from the input-referred density of .noise, in A/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 8:
        raise FitError("noise: frequency and density differ in length or hold fewer than 8 points")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise FitError("noise: the density holds zero, negative, NaN or infinite values")
    if not capacitance > 0:
        raise FitError(f"noise: the input capacitance must be positive, got {capacitance}")
    mask = _band(frequency, low, high, name="noise")
    f, d = frequency[mask], density[mask]
    start = np.array([d[0], max(d[-1] / (2 * np.pi * f[-1] * capacitance), 1e-12)])

    def residual(x):
        return np.log(noise_density(f, *np.exp(x), capacitance) / d)

    values = _solve(residual, start, "noise")
    model = noise_density(f, *values, capacitance)
    return {
        "noise_current": float(values[0]),
        "noise_voltage": float(values[1]),
        "noise_fit_error_db": worst_error_db(model, d),
    }


# bandwidth

def bandwidth(frequency, transimpedance, reference=REFERENCE):
    """Gain at the reference in dB, the last fall through 3 dB under it in Hz, and the peaking in dB.

    Both points are interpolated linearly in frequency, as ngspice's meas does.
    """
    frequency, (transimpedance,) = _checked(frequency, transimpedance, name="transimpedance")
    gain = 20 * np.log10(np.abs(transimpedance))
    if not frequency[0] <= reference <= frequency[-1]:
        raise FitError(f"transimpedance: the reference {reference:.3g} Hz is outside the sweep")
    at_reference = float(np.interp(reference, frequency, gain))
    edge = at_reference - 3
    falls = np.nonzero((gain[:-1] >= edge) & (gain[1:] < edge))[0]
    if not len(falls):
        raise FitError("transimpedance: never falls 3 dB under its reference value within the sweep")
    k = falls[-1]
    share = (gain[k] - edge) / (gain[k] - gain[k + 1])
    corner = float(frequency[k] + share * (frequency[k + 1] - frequency[k]))
    return at_reference, corner, float(gain.max() - at_reference)
