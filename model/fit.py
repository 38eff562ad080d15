"""Fits of the behavioural model's sections to block responses, and the bandwidth that the model is judged by."""

import numpy as np
from scipy.optimize import least_squares

FIT_LOW = 10e6
FIT_HIGH = 6e9
REFERENCE = 10e6
LOG_RANGE = np.log(1e6)
SUPPLY_SWEEP_LOW = 10e3
MAX_EVALUATIONS = 4000

# Worst magnitude error of each section against its block response, in dB, and the band it is judged in.
# The signal sections are judged up to 3 GHz, 2.4 times the bit rate, and fitted up to FIT_HIGH.
BOUNDS = {
    "input": (1.0, 10e6, 3e9),
    "rgc": (1.0, 10e6, 3e9),
    "pair": (1.0, 10e6, 3e9),
    "buffer": (1.0, 10e6, 3e9),
    "supply": (3.0, 1e6, 1e9),
    "noise": (3.0, 1e6, 1e9),
    "range": (1.0, 10e6, 3e9),
    "pair_low": (1.0, 10e6, 3e9),
    "loop": (1.0, 10e3, 10e6),
}

# the supply coupling with the loop on is held to the full range's bound, in the same band
BOUNDS["supply_ocl"] = BOUNDS["supply"]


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


def _best_of(residual, starts, name):
    """The least-squares solution of lowest cost over several starts."""
    best = None
    for start in starts:
        try:
            values = _solve(residual, start, name)
        except FitError:
            continue
        cost = float(np.sum(residual(np.log(values)) ** 2))
        if best is None or cost < best[0]:
            best = (cost, values)
    if best is None:
        raise FitError(f"{name}: the least-squares fit converged from no start")
    return best[1]


def _solve(residual, start, name):
    """Least squares on the logarithms of the parameters, each held within a factor of 10^6 of its start.

    A fit that reaches MAX_EVALUATIONS is kept. A zero and a pole that cancel can drift together without
    changing the response, so the steps never shrink, and the section's bound judges the result instead.
    """
    x0 = np.log(start)
    result = least_squares(residual, x0, bounds=(x0 - LOG_RANGE, x0 + LOG_RANGE), method="trf",
                           xtol=1e-12, ftol=1e-12, max_nfev=MAX_EVALUATIONS)
    if result.status < 0 or not np.all(np.isfinite(result.x)) or not np.all(np.isfinite(result.fun)):
        raise FitError(f"{name}: the least-squares fit did not converge ({result.message})")
    return np.exp(result.x)


def worst_error_db(model, measured):
    """Largest magnitude error in dB over the given points."""
    return float(np.max(np.abs(20 * np.log10(np.abs(model / measured)))))


def section_error_db(section, frequency, model, measured):
    """Worst magnitude error of a section over the band that its bound is judged in."""
    _, low, high = BOUNDS[section]
    mask = _band(frequency, low, high, name=section)
    return worst_error_db(np.asarray(model)[mask], np.asarray(measured)[mask])


def judge(parameters, sections=tuple(BOUNDS)):
    """Fails on every section whose worst error in its band is over its bound."""
    failures = []
    for section in sections:
        bound, low, high = BOUNDS[section]
        name = f"{section}_fit_error_db"
        if name not in parameters:
            failures.append(f"{section}: no fit error was computed")
        elif not parameters[name] <= bound:
            failures.append(f"{section}: worst error {parameters[name]:.2f} dB between {low:.3g} and {high:.3g} Hz, "
                            f"over its bound of {bound:g} dB")
    if failures:
        raise FitError("; ".join(failures))


# input impedance and RGC

def booster_gain_at(frequency, booster_gain, booster_pole_hz, cascode_pole_hz):
    """Booster gain A(s): its output pole and the pole of the cascode node between M2 and M8."""
    s = _s(frequency)
    return booster_gain / ((1 + s / (2 * np.pi * booster_pole_hz)) * (1 + s / (2 * np.pi * cascode_pole_hz)))


def channel_admittance(frequency, resistance, booster_gain, booster_pole_hz, cascode_pole_hz):
    """Common gate whose gate is driven by the booster: gm1 (1 + A(s)), with gm1 (1 + A0) = 1 / resistance."""
    loop = 1 + booster_gain_at(frequency, booster_gain, booster_pole_hz, cascode_pole_hz)
    return loop / (resistance * (1 + booster_gain))


def input_admittance(frequency, resistance, booster_gain, booster_pole_hz, cascode_pole_hz, gate_capacitance,
                     capacitance):
    """The channel and the gate-source capacitance, both across the booster's loop, beside the input capacitance."""
    s = _s(frequency)
    channel = channel_admittance(frequency, resistance, booster_gain, booster_pole_hz, cascode_pole_hz)
    gate = s * gate_capacitance * (1 + booster_gain_at(frequency, booster_gain, booster_pole_hz, cascode_pole_hz))
    return channel + gate + s * capacitance


def input_impedance(frequency, resistance, booster_gain, booster_pole_hz, cascode_pole_hz, gate_capacitance,
                    capacitance):
    return 1 / input_admittance(frequency, resistance, booster_gain, booster_pole_hz, cascode_pole_hz,
                                gate_capacitance, capacitance)


def rgc_response(frequency, resistance, booster_gain, booster_pole_hz, cascode_pole_hz, gate_capacitance,
                 capacitance, feedthrough_capacitance, transresistance, pole_hz):
    """RGC output per current into the input: channel current and feedthrough into R1 and its pole."""
    s = _s(frequency)
    network = (resistance, booster_gain, booster_pole_hz, cascode_pole_hz)
    drain = channel_admittance(frequency, *network) + s * feedthrough_capacitance
    total = input_admittance(frequency, *network, gate_capacitance, capacitance)
    return transresistance * drain / total / (1 + s / (2 * np.pi * pole_hz))


INPUT_NAMES = ["input_resistance", "booster_gain", "booster_pole_hz", "cascode_pole_hz", "gate_capacitance",
               "input_capacitance", "feedthrough_capacitance", "rgc_transresistance", "rgc_pole_hz"]
INPUT_NETWORK = 6


def fit_input(frequency, impedance, rgc, low=FIT_LOW, high=FIT_HIGH):
    """Input impedance and RGC output, fitted together since they share the input network."""
    frequency, (impedance, rgc) = _checked(frequency, impedance, rgc, name="input and RGC")
    mask = _band(frequency, low, high, name="input and RGC")
    f, z, r = frequency[mask], impedance[mask], rgc[mask]
    if z[0].real <= 0 or r[0].real <= 0:
        raise FitError("input and RGC: the input resistance or the RGC gain at the low end is not positive")

    def residual(x):
        p = np.exp(x)
        return np.concatenate([_log_error(input_impedance(f, *p[:INPUT_NETWORK]), z),
                               _log_error(rgc_response(f, *p), r)])

    # the cascode pole may sit anywhere from near the booster's own pole to far above the band
    starts = [np.array([abs(z[0]), 2.0, 1e9, cascode_pole_hz, 30e-15, 0.3e-12, 1e-15, abs(r[0]), 1e9])
              for cascode_pole_hz in (2e9, 5e9, 10e9)]
    values = _best_of(residual, starts, "input and RGC")
    parameters = dict(zip(INPUT_NAMES, map(float, values)))
    parameters["input_fit_error_db"] = section_error_db("input", f, input_impedance(f, *values[:INPUT_NETWORK]), z)
    parameters["rgc_fit_error_db"] = section_error_db("rgc", f, rgc_response(f, *values), r)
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
    parameters["pair_fit_error_db"] = section_error_db("pair", f, pair_response(f, *values), h)
    return parameters


# buffer

def buffer_response(frequency, gain, zero_hz, pole_hz):
    """Source follower: the zero of its gate-source capacitance and the pole of its load."""
    s = _s(frequency)
    return gain * (1 + s / (2 * np.pi * zero_hz)) / (1 + s / (2 * np.pi * pole_hz))


BUFFER_NAMES = ["buffer_gain", "buffer_zero_hz", "buffer_pole_hz"]


def fit_buffer(frequency, response, low=FIT_LOW, high=FIT_HIGH):
    frequency, (response,) = _checked(frequency, response, name="buffer")
    mask = _band(frequency, low, high, name="buffer")
    f, h = frequency[mask], response[mask]
    if h[0].real <= 0:
        raise FitError("buffer: the gain at the low end is not positive")
    start = np.array([abs(h[0]), 20e9, 10e9])

    def residual(x):
        return _log_error(buffer_response(f, *np.exp(x)), h)

    values = _solve(residual, start, "buffer")
    parameters = dict(zip(BUFFER_NAMES, map(float, values)))
    parameters["buffer_fit_error_db"] = section_error_db("buffer", f, buffer_response(f, *values), h)
    return parameters


# supply coupling

def _quadratic(s, frequency_hz, q):
    omega = 2 * np.pi * frequency_hz
    return 1 + s / (q * omega) + (s / omega) ** 2


def supply_response(frequency, gain, low_hz, low_q, notch_hz, notch_q, upper_notch_hz, upper_notch_q, pole_hz, pole_q,
                    high_pole_hz, high_pole_q, top_pole_hz, zero_hz=0.0):
    """Low resonance with one real zero, two pairs of zeros over two resonances, and one real pole.

    The low resonance's zero sits at zero_hz, near DC where the halves cancel there and above the
    resonance where one half's DC supply gain is the larger. The magnitude alone can't tell a zero
    in the left half-plane from one in the right, so either sign of that DC gain is covered.

    The differential supply gain is the difference of the two halves' gains, so its zeros lie where the halves cancel.
    A pair of zeros with Q over 0.5 is a notch where the two halves cross, and one under 0.5 is two real zeros.
    """
    s = _s(frequency)
    band_pass = (s + 2 * np.pi * zero_hz) / (2 * np.pi * low_hz) / _quadratic(s, low_hz, low_q)
    zeros = _quadratic(s, notch_hz, notch_q) * _quadratic(s, upper_notch_hz, upper_notch_q)
    resonances = _quadratic(s, pole_hz, pole_q) * _quadratic(s, high_pole_hz, high_pole_q)
    poles = resonances * (1 + s / (2 * np.pi * top_pole_hz))
    return gain * band_pass * zeros / poles


SUPPLY_NAMES = ["supply_gain", "supply_low_hz", "supply_low_q", "supply_notch_hz", "supply_notch_q",
                "supply_upper_notch_hz", "supply_upper_notch_q", "supply_pole_hz", "supply_pole_q",
                "supply_high_pole_hz", "supply_high_pole_q", "supply_top_pole_hz", "supply_zero_hz"]


def _in_rising_order(values):
    """The two pairs of zeros and the two resonances are each interchangeable, so each is named in rising order."""
    values = np.array(values, dtype=float)
    for first in (3, 7):
        pairs = sorted([tuple(values[first:first + 2]), tuple(values[first + 2:first + 4])])
        values[first:first + 4] = np.concatenate(pairs)
    return values


def fit_supply(frequency, response, high=FIT_HIGH):
    """Magnitude of the differential supply gain over the whole sweep up to high.

    Without mismatch the differential supply gain is the small residue of two nearly equal paths, whose
    phase turns over within a decade, so only the magnitude is matched. The sweep must reach down to
    SUPPLY_SWEEP_LOW, because the low resonance and the notch below 1 MHz shape the band above.
    """
    frequency, (response,) = _checked(frequency, response, name="supply")
    if frequency[0] > SUPPLY_SWEEP_LOW * (1 + 1e-9):
        raise FitError(f"supply: the sweep starts at {frequency[0]:.3g} Hz, above {SUPPLY_SWEEP_LOW:.3g} Hz")
    mask = _band(frequency, frequency[0], high, name="supply")
    f, h = frequency[mask], np.abs(response[mask])

    # starts from the shape: the low resonance, the notch above it and the upper peak
    peak_hz = f[np.argmax(np.where(f >= FIT_LOW, h, 0))]
    low_hz = f[np.argmax(np.where(f <= 1e6, h, 0))]
    between = (f >= low_hz) & (f <= peak_hz)
    notch_hz = f[np.argmin(np.where(between, h, np.inf))]

    def residual(x):
        return np.log(np.abs(supply_response(f, *np.exp(x))) / h)

    # the upper zeros start once as two real zeros and once as a notch, each at three places under the peak,
    # and the low zero at DC where the gain rises from the sweep's start and under the resonance where it is flat
    rising = h[0] < 0.5 * h[np.argmin(np.abs(f - 10 * f[0]))]
    low_zero_hz = 1.0 if rising else 0.5 * low_hz
    starts = []
    for zero_share in (0.2, 0.5, 1.0):
        for zero_q in (0.3, 2.0):
            start = np.array([1.0, low_hz, 1.0, notch_hz, 1.0, zero_share * peak_hz, zero_q, peak_hz, 0.7,
                              2 * peak_hz, 0.7, 3 * peak_hz, low_zero_hz])
            start[0] = h[np.argmin(np.abs(f - low_hz))] / abs(supply_response(np.array([low_hz]), *start)[0])
            starts.append(start)
    values = _in_rising_order(_best_of(residual, starts, "supply"))
    parameters = dict(zip(SUPPLY_NAMES, map(float, values)))
    parameters["supply_fit_error_db"] = section_error_db("supply", f, np.abs(supply_response(f, *values)), h)
    return parameters


# low range

def range_response(frequency, rgc_pole_hz, degeneration_pole_hz, range_pole_hz, range_zero_hz, bootstrap_pole_hz):
    """Share of the RGC output left when the low range loads R1 beside the output's own capacitance.

    Two branches load it. The range capacitor C with its switch Rsw sets range_pole_hz (R1 C) and range_zero_hz
    (Rsw C). In the full range RS bootstraps the share (A - 1) / A of the pair's gate capacitance, A = 1 + gm RS,
    below the degeneration pole. With RS bypassed that share loads R1 too, as a capacitance Cb in series with a
    resistance that sets the same pole, so R1 Cb sets bootstrap_pole_hz.
    """
    s = _s(frequency)
    own = 1 + s / (2 * np.pi * rgc_pole_hz)
    capacitor = s / (2 * np.pi * range_pole_hz) / (1 + s / (2 * np.pi * range_zero_hz))
    bootstrap = s / (2 * np.pi * bootstrap_pole_hz) / (1 + s / (2 * np.pi * degeneration_pole_hz))
    return own / (own + capacitor + bootstrap)


RANGE_NAMES = ["range_pole_hz", "range_zero_hz", "bootstrap_pole_hz"]


def fit_range(frequency, rgc, network, degeneration_pole_hz, low=FIT_LOW, high=FIT_HIGH):
    """The low range's load on R1 from its RGC output, with the full range's input network and degeneration pole kept.

    On the extracted core the switch's zero can lie far above the band, where the fit leaves it wherever it goes.
    """
    frequency, (rgc,) = _checked(frequency, rgc, name="range")
    if len(network) != len(INPUT_NAMES):
        raise FitError(f"range: the input network needs {len(INPUT_NAMES)} values, got {len(network)}")
    if not degeneration_pole_hz > 0:
        raise FitError(f"range: the degeneration pole must be positive, got {degeneration_pole_hz}")
    mask = _band(frequency, low, high, name="range")
    f, r = frequency[mask], rgc[mask]
    full = rgc_response(f, *network)
    fixed = (network[-1], degeneration_pole_hz)

    def residual(x):
        return _log_error(full * range_response(f, *fixed, *np.exp(x)), r)

    # the capacitor's pole starts near the band's fall and its switch's zero a decade above it
    starts = [np.array([pole_hz, 10 * pole_hz, bootstrap_hz]) for pole_hz in (1e9, 0.3e9) for bootstrap_hz in (3e9, 10e9)]
    values = _best_of(residual, starts, "range")
    parameters = dict(zip(RANGE_NAMES, map(float, values)))
    parameters["range_fit_error_db"] = section_error_db("range", f, full * range_response(f, *fixed, *values), r)
    return parameters


PAIR_LOW_NAMES = ["pair_low_gain", "degeneration_low_zero_hz", "degeneration_low_pole_hz"]


def fit_pair_low(frequency, response, output_pole_hz, high_pole_hz, low=FIT_LOW, high=FIT_HIGH):
    """Gain, degeneration zero and pole with RS bypassed, the pair's two upper poles kept from the full range."""
    frequency, (response,) = _checked(frequency, response, name="pair_low")
    mask = _band(frequency, low, high, name="pair_low")
    f, h = frequency[mask], response[mask]
    if h[0].real >= 0:
        raise FitError("pair_low: the gain at the low end is not inverting")

    def residual(x):
        return _log_error(pair_response(f, *np.exp(x), output_pole_hz, high_pole_hz), h)

    values = _solve(residual, np.array([abs(h[0]), 0.5e9, 1e9]), "pair_low")
    parameters = dict(zip(PAIR_LOW_NAMES, map(float, values)))
    parameters["pair_low_fit_error_db"] = section_error_db(
        "pair_low", f, pair_response(f, *values, output_pole_hz, high_pole_hz), h)
    return parameters


# offset loop

def loop_response(frequency, gain, unity_hz, sense_pole_hz):
    """Closed-loop transimpedance of an integrator behind a sense low-pass: gain s (1 + s/ws) / (s (1 + s/ws) + wu)."""
    s = _s(frequency)
    open_path = s * (1 + s / (2 * np.pi * sense_pole_hz))
    return gain * open_path / (open_path + 2 * np.pi * unity_hz)


LOOP_NAMES = ["loop_unity_hz", "loop_sense_pole_hz"]
LOOP_LOW, LOOP_HIGH = BOUNDS["loop"][1:]


def fit_loop(frequency, transimpedance, low=LOOP_LOW, high=LOOP_HIGH):
    """Unity-gain frequency and sense pole of the offset loop from the closed-loop transimpedance.

    The band stops at 10 MHz, under which the transimpedance itself is flat, and starts at 10 kHz, above
    the floor that the loop's finite gain at DC leaves.
    """
    frequency, (transimpedance,) = _checked(frequency, transimpedance, name="loop")
    mask = _band(frequency, low, high, name="loop")
    f, h = frequency[mask], transimpedance[mask]
    if abs(h[0]) >= abs(h[-1]):
        raise FitError("loop: the transimpedance does not rise from the band's low end, so there is no high-pass")
    corner = f[np.argmin(np.abs(np.abs(h) - abs(h[-1]) / np.sqrt(2)))]

    def residual(x):
        return _log_error(loop_response(f, *np.exp(x)), h)

    values = _solve(residual, np.array([abs(h[-1]), corner, 10 * corner]), "loop")
    parameters = dict(zip(LOOP_NAMES, map(float, values[1:])))
    parameters["loop_fit_error_db"] = section_error_db("loop", f, loop_response(f, *values), h)
    return parameters


def loop_highpass(frequency, transimpedance, reference, unity_hz, sense_pole_hz):
    """Share of a signal added at the output that the loop leaves, 1 / (1 + wu Zt(s) / (Zt0 s (1 + s/ws)))."""
    s = _s(frequency)
    loop = 2 * np.pi * unity_hz / (s * (1 + s / (2 * np.pi * sense_pole_hz)))
    return 1 / (1 + loop * np.asarray(transimpedance) / reference)


SUPPLY_OCL_NAMES = [name.replace("supply_", "supply_ocl_", 1) for name in SUPPLY_NAMES]


def fit_supply_ocl(frequency, response, highpass, high=FIT_HIGH):
    """Supply coupling with the loop on, placed inside the loop, from the closed-loop differential supply gain.

    The coupling takes the form of the full range's and is fitted to the magnitude of the measured gain
    divided by the model's own closed-loop high-pass, so the model's closed loop is what is matched.
    With the loop on the gain is flat under the loop's corner and steps down near it, so the low resonance
    starts as two real poles about the corner, with its zero under them.
    """
    frequency, (response, highpass) = _checked(frequency, response, highpass, name="supply_ocl")
    if frequency[0] > SUPPLY_SWEEP_LOW * (1 + 1e-9):
        raise FitError(f"supply_ocl: the sweep starts at {frequency[0]:.3g} Hz, above {SUPPLY_SWEEP_LOW:.3g} Hz")
    mask = _band(frequency, frequency[0], high, name="supply_ocl")
    f, measured, share = frequency[mask], np.abs(response[mask]), np.abs(highpass[mask])
    if share[0] >= 0.5:
        raise FitError("supply_ocl: the loop's high-pass does not reach under its corner within the sweep")
    h = measured / share

    # starts from the loop's corner, the upper peak and the dip above it
    corner_hz = f[np.argmax(share >= 1 / np.sqrt(2))]
    upper = (f >= 100e6) & (f <= 3e9)
    peak_hz = f[np.argmax(np.where(upper, h, 0))]
    dip_hz = f[np.argmin(np.where(f >= peak_hz, h, np.inf))]

    def residual(x):
        return np.log(np.abs(supply_response(f, *np.exp(x))) / h)

    starts = []
    for low_q in (0.15, 0.4):
        for zero_q in (0.3, 2.0):
            start = np.array([1.0, 2 * corner_hz, low_q, 50e6, 0.2, dip_hz, zero_q, peak_hz, 1.0, 2 * dip_hz, 0.7,
                              3 * dip_hz, corner_hz])
            start[0] = h[0] / abs(supply_response(f[:1], *start)[0])
            starts.append(start)
    values = _in_rising_order(_best_of(residual, starts, "supply_ocl"))
    parameters = dict(zip(SUPPLY_OCL_NAMES, map(float, values)))
    model = np.abs(supply_response(f, *values)) * share
    parameters["supply_ocl_fit_error_db"] = section_error_db("supply_ocl", f, model, measured)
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
    return {
        "noise_current": float(values[0]),
        "noise_voltage": float(values[1]),
        "noise_fit_error_db": section_error_db("noise", f, noise_density(f, *values, capacitance), d),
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


def highpass_corner(frequency, transimpedance, reference=REFERENCE):
    """First rise through 3 dB under the gain at the reference, in Hz, interpolated linearly in frequency."""
    frequency, (transimpedance,) = _checked(frequency, transimpedance, name="transimpedance")
    gain = 20 * np.log10(np.abs(transimpedance))
    if not frequency[0] <= reference <= frequency[-1]:
        raise FitError(f"transimpedance: the reference {reference:.3g} Hz is outside the sweep")
    edge = float(np.interp(reference, frequency, gain)) - 3
    rises = np.nonzero((gain[:-1] < edge) & (gain[1:] >= edge))[0]
    if not len(rises) or frequency[rises[0]] > reference:
        raise FitError("transimpedance: never rises through 3 dB under its reference value below the reference")
    k = rises[0]
    share = (edge - gain[k]) / (gain[k + 1] - gain[k])
    return float(frequency[k] + share * (frequency[k + 1] - frequency[k]))
