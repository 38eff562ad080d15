"""Eye opening and Q-factor estimate of the bit error ratio of a long PRBS7 record."""

import argparse
import math
import sys

import numpy as np
from scipy import special

from measure import prbs
from measure.raw import MeasureError, RawError, output_transient

PHASE_STEPS = 64

# sampling delays searched from each bit's start, in unit intervals
SPAN_BITS = 4


def settle_bits(unit_interval=prbs.UNIT_INTERVAL):
    """Whole bits that fill the settling time."""
    if not unit_interval > 0:
        raise MeasureError(f"the unit interval must be positive, got {unit_interval}")
    return math.ceil(prbs.SETTLE / unit_interval - 1e-9)


SETTLE_BITS = settle_bits()


def pattern(periods, unit_interval=prbs.UNIT_INTERVAL):
    """Bits of the record: the settling bits, then whole PRBS7 periods."""
    if periods < 1:
        raise MeasureError(f"a record needs at least one PRBS7 period, got {periods}")
    return prbs.prbs7(settle_bits(unit_interval) + periods * prbs.PERIOD_BITS)


def record_end(periods, unit_interval=prbs.UNIT_INTERVAL):
    """Time that a record must reach, so that the last bit is sampled over the whole span."""
    return (settle_bits(unit_interval) + periods * prbs.PERIOD_BITS + SPAN_BITS) * unit_interval


def log10_ber(q):
    """log10 of 0.5 * erfc(q / sqrt(2)), finite far beyond the range of a double."""
    return float(special.log_ndtr(-q) / math.log(10))


def format_ber(logarithm):
    exponent = math.floor(logarithm)
    mantissa = 10 ** (logarithm - exponent)
    if mantissa >= 9.995:
        mantissa, exponent = 1.0, exponent + 1
    return f"{mantissa:.2f}e{exponent:+03d}"


def zero_threshold_log10_ber(q_one, q_zero):
    """log10 of the error ratio at zero threshold, half the ones' tail under 0 V and half the zeros' over it."""
    return float(np.logaddexp(special.log_ndtr(-q_one), special.log_ndtr(-q_zero)) / math.log(10) - math.log10(2))


def check_record(time, periods, path="waveform", unit_interval=prbs.UNIT_INTERVAL):
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not strictly rising")
    end = record_end(periods, unit_interval)
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(
            f"{path}: the run ends at {time[-1] * 1e9:.3f} ns, before the {periods} PRBS7 periods "
            f"and the sampling span end at {end * 1e9:.3f} ns"
        )


def eye(time, differential, periods, path="waveform", zero_threshold=False, unit_interval=prbs.UNIT_INTERVAL):
    """Opening at the best delay over every bit after settling, and the level statistics there.

    At zero threshold the opening is twice the smaller of the lowest one and the negated highest zero,
    as measure.eye takes it, and Q is the smaller of the ones' and the zeros' distance from 0 V in
    their own standard deviations.
    """
    check_record(time, periods, path, unit_interval)
    settling = settle_bits(unit_interval)
    bits = pattern(periods, unit_interval)[settling:]
    ones = bits == 1
    zeros = bits == 0
    starts = (settling + np.arange(bits.size)) * unit_interval
    delays = np.arange(SPAN_BITS * PHASE_STEPS + 1) / PHASE_STEPS

    def sampled(delay):
        return np.interp(starts + delay * unit_interval, time, differential)

    # one delay at a time, because every delay at once would not fit in memory
    openings = np.empty(delays.size)
    for index, delay in enumerate(delays):
        samples = sampled(delay)
        if zero_threshold:
            openings[index] = 2 * min(samples[ones].min(), -samples[zeros].max())
        else:
            openings[index] = samples[ones].min() - samples[zeros].max()

    # a best delay at the end of the span may be cut off by it
    best = int(np.argmax(openings))
    if best in (0, delays.size - 1):
        raise MeasureError(
            f"{path}: the best sampling phase, {delays[best]:.3f} UI, is at the edge of the searched span "
            f"of 0 to {delays[-1]:.3f} UI, so the opening may lie beyond it"
        )

    samples = sampled(delays[best])
    lowest_one = samples[ones].min()
    highest_zero = samples[zeros].max()
    mean_one, mean_zero = samples[ones].mean(), samples[zeros].mean()
    sigma_one, sigma_zero = samples[ones].std(), samples[zeros].std()
    if zero_threshold:
        if sigma_one == 0 or sigma_zero == 0:
            raise MeasureError(f"{path}: ones or zeros have no spread at the best phase, so Q is undefined")
        q_one, q_zero = mean_one / sigma_one, -mean_zero / sigma_zero
        q, logarithm, threshold = min(q_one, q_zero), zero_threshold_log10_ber(q_one, q_zero), 0.0
    else:
        if sigma_one + sigma_zero == 0:
            raise MeasureError(f"{path}: ones and zeros have no spread at the best phase, so Q is undefined")
        q = (mean_one - mean_zero) / (sigma_one + sigma_zero)
        logarithm, threshold = log10_ber(q), (lowest_one + highest_zero) / 2
    return {
        "bits": int(bits.size),
        "eye_mv": float(openings[best] * 1e3),
        "phase_ui": float(delays[best]),
        "threshold_mv": float(1e3 * threshold),
        "mean_one_mv": float(1e3 * mean_one),
        "mean_zero_mv": float(1e3 * mean_zero),
        "sigma_one_mv": float(1e3 * sigma_one),
        "sigma_zero_mv": float(1e3 * sigma_zero),
        "q": float(q),
        "log10_ber": float(logarithm),
    }


def measure(path, periods, zero_threshold=False, unit_interval=prbs.UNIT_INTERVAL):
    _, time, differential = output_transient(path)
    return eye(time, differential, periods, path, zero_threshold, unit_interval)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file of the long record")
    parser.add_argument("--periods", type=int, required=True, help="PRBS7 periods after the settling bits")
    parser.add_argument("--half-rate", action="store_true", help="the low range's 625 Mb/s in place of 1.25 Gb/s")
    parser.add_argument("--zero-threshold", action="store_true", help="slice at 0 V, as behind the offset loop")
    args = parser.parse_args(argv)
    unit_interval = prbs.HALF_UNIT_INTERVAL if args.half_rate else prbs.UNIT_INTERVAL
    try:
        figures = measure(args.raw, args.periods, args.zero_threshold, unit_interval)
    except (RawError, MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print(f"ber = {format_ber(figures['log10_ber'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
