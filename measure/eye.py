"""Eye opening, device headroom and supply ripple of the PRBS7 eye run."""

import sys

import numpy as np

from measure import prbs
from measure.raw import MeasureError, output_transient, run_post

PHASE_STEPS = 64


def settled(time, path):
    mask = time >= prbs.SETTLE
    if not mask.any():
        raise MeasureError(f"{path}: the run ends at {time[-1] * 1e9:.3f} ns, inside the settling time")
    return mask


def eye_opening(time, differential, bits, path="waveform", span=None, zero_threshold=False,
                unit_interval=prbs.UNIT_INTERVAL):
    """Largest over the sampling delay (0 to span UI) of the vertical opening, in volts.

    The span defaults to the settling time in unit intervals, so every phase is sampled
    over the same settled window.

    At the best threshold the opening is the lowest one less the highest zero. At zero
    threshold it is twice the smaller of the lowest one and the negated highest zero, so
    an eye that sits off 0 V loses what it is off by, and a one below or a zero above
    0 V gives a negative opening.
    """
    if unit_interval <= 0:
        raise MeasureError(f"{path}: the unit interval must be positive, got {unit_interval}")
    if span is None:
        span = prbs.SETTLE / unit_interval
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    end = len(bits) * unit_interval
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(
            f"{path}: the run ends at {time[-1] * 1e9:.3f} ns, before the end of the PRBS7 pattern at {end * 1e9:.3f} ns"
        )

    delays = np.arange(int(round(span * PHASE_STEPS)) + 1) * unit_interval / PHASE_STEPS
    starts = np.arange(len(bits)) * unit_interval
    instants = starts[None, :] + delays[:, None]
    samples = np.interp(instants, time, differential)

    # only samples inside the settled and simulated part count
    tolerance = 1e-6 * unit_interval
    valid = (instants >= prbs.SETTLE - tolerance) & (instants <= time[-1] + tolerance)
    ones = valid & (bits[None, :] == 1)
    zeros = valid & (bits[None, :] == 0)
    lowest_one = np.where(ones, samples, np.inf).min(axis=1)
    highest_zero = np.where(zeros, samples, -np.inf).max(axis=1)
    if zero_threshold:
        opening = 2 * np.minimum(lowest_one, -highest_zero)
    else:
        opening = lowest_one - highest_zero

    # a best phase reached only at an edge may be cut off by the span
    best = opening.max()
    if best > opening[1:-1].max(initial=-np.inf):
        phase = delays[np.argmax(opening)] / unit_interval
        raise MeasureError(
            f"{path}: the best sampling phase, {phase:.3f} UI, is at the edge of the searched span "
            f"of 0 to {delays[-1] / unit_interval:.3f} UI, so the opening may lie beyond it"
        )
    return float(best)


def headroom(time, margins, path="waveform"):
    """Least of the hr_ vectors after settling, in volts."""
    if not margins:
        raise MeasureError(f"{path}: no hr_ vector, so the headroom can't be taken")
    mask = settled(time, path)
    return float(min(values[mask].min() for values in margins))


def ripple(time, supply, path="waveform"):
    """Peak-to-peak of the supply after settling, in volts."""
    mask = settled(time, path)
    return float(np.ptp(supply[mask]))


def measure(path):
    plot, time, differential = output_transient(path)
    supply = plot.vector("v(vdd)")
    margins = [plot.vector(name) for name in plot.starting_with("hr_")]

    bits = prbs.prbs7(prbs.bit_count())
    return {
        "eye_mv": 1e3 * eye_opening(time, differential, bits, path),
        "headroom_mv": 1e3 * headroom(time, margins, path),
        "ripple_mv": 1e3 * ripple(time, supply, path),
    }


def main(argv=None):
    return run_post(measure, "eye.raw", __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
