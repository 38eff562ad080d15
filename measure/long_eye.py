"""Eye opening and Q-factor estimate of the bit error ratio of a long PRBS7 record."""

import argparse
import math
import sys

import numpy as np
from scipy import special

from measure import prbs
from measure.raw import MeasureError, RawError, output_transient

SETTLE_BITS = math.ceil(prbs.SETTLE / prbs.UNIT_INTERVAL - 1e-9)
PHASE_STEPS = 64

# sampling delays searched from each bit's start, in unit intervals
SPAN_BITS = 4


def pattern(periods):
    """Bits of the record: the settling bits, then whole PRBS7 periods."""
    if periods < 1:
        raise MeasureError(f"a record needs at least one PRBS7 period, got {periods}")
    return prbs.prbs7(SETTLE_BITS + periods * prbs.PERIOD_BITS)


def record_end(periods):
    """Time that a record must reach, so that the last bit is sampled over the whole span."""
    return (SETTLE_BITS + periods * prbs.PERIOD_BITS + SPAN_BITS) * prbs.UNIT_INTERVAL


def log10_ber(q):
    """log10 of 0.5 * erfc(q / sqrt(2)), finite far beyond the range of a double."""
    return float(special.log_ndtr(-q) / math.log(10))


def format_ber(logarithm):
    exponent = math.floor(logarithm)
    mantissa = 10 ** (logarithm - exponent)
    if mantissa >= 9.995:
        mantissa, exponent = 1.0, exponent + 1
    return f"{mantissa:.2f}e{exponent:+03d}"


def check_record(time, periods, path="waveform"):
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not strictly rising")
    end = record_end(periods)
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(
            f"{path}: the run ends at {time[-1] * 1e9:.3f} ns, before the {periods} PRBS7 periods "
            f"and the sampling span end at {end * 1e9:.3f} ns"
        )


def eye(time, differential, periods, path="waveform"):
    """Opening at the best delay over every bit after settling, and the level statistics there."""
    check_record(time, periods, path)
    bits = pattern(periods)[SETTLE_BITS:]
    ones = bits == 1
    zeros = bits == 0
    starts = (SETTLE_BITS + np.arange(bits.size)) * prbs.UNIT_INTERVAL
    delays = np.arange(SPAN_BITS * PHASE_STEPS + 1) / PHASE_STEPS

    def sampled(delay):
        return np.interp(starts + delay * prbs.UNIT_INTERVAL, time, differential)

    # one delay at a time, because every delay at once would not fit in memory
    openings = np.empty(delays.size)
    for index, delay in enumerate(delays):
        samples = sampled(delay)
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
    if sigma_one + sigma_zero == 0:
        raise MeasureError(f"{path}: ones and zeros have no spread at the best phase, so Q is undefined")
    q = (mean_one - mean_zero) / (sigma_one + sigma_zero)
    return {
        "bits": int(bits.size),
        "eye_mv": float(1e3 * (lowest_one - highest_zero)),
        "phase_ui": float(delays[best]),
        "threshold_mv": float(1e3 * (lowest_one + highest_zero) / 2),
        "mean_one_mv": float(1e3 * mean_one),
        "mean_zero_mv": float(1e3 * mean_zero),
        "sigma_one_mv": float(1e3 * sigma_one),
        "sigma_zero_mv": float(1e3 * sigma_zero),
        "q": float(q),
        "log10_ber": log10_ber(q),
    }


def measure(path, periods):
    _, time, differential = output_transient(path)
    return eye(time, differential, periods, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file of the long record")
    parser.add_argument("--periods", type=int, required=True, help="PRBS7 periods after the settling bits")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.raw, args.periods)
    except (RawError, MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print(f"ber = {format_ber(figures['log10_ber'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
