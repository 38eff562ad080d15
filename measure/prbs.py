"""PRBS7 photocurrent stimulus and the pattern that the eye is judged against."""

import argparse
import sys

import numpy as np

BIT_RATE = 1.25e9
UNIT_INTERVAL = 1.0 / BIT_RATE
PERIOD_BITS = 127
SETTLE = 20e-9
EDGE = 100e-12
LOW = 5e-6
HIGH = 45e-6

# the low bandwidth range serves the link's half rate, with 10 to 30 uA of photocurrent;
# one PRBS7 period at the half rate lasts as long as two at the full rate
HALF_RATE = BIT_RATE / 2
HALF_UNIT_INTERVAL = 1.0 / HALF_RATE
HALF_LOW = 10e-6
HALF_HIGH = 30e-6
HALF_PERIODS = 1


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, starting from a non-zero seed."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed}")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = state & 1
        state = ((state << 1) | new) & 0x7F
    return bits


def bit_count(settle=SETTLE, periods=2, unit_interval=UNIT_INTERVAL):
    """Bits that fill the settling time and the measured PRBS7 periods."""
    if unit_interval <= 0:
        raise ValueError(f"the unit interval must be positive, got {unit_interval}")
    return int(np.ceil(settle / unit_interval - 1e-9)) + periods * PERIOD_BITS


def pwl_points(bits, low=LOW, high=HIGH, edge=EDGE, start=None, unit_interval=UNIT_INTERVAL):
    """Corner points of the current, each edge a ramp starting at the bit boundary.

    With a start value the waveform begins there and ramps to the first bit over one edge.
    """
    if start is None:
        times = [0.0]
        values = [high if bits[0] else low]
    else:
        times = [0.0, edge]
        values = [start, high if bits[0] else low]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        start = index * unit_interval
        times += [start, start + edge]
        values += [values[-1], high if bits[index] else low]
    times.append(len(bits) * unit_interval)
    values.append(values[-1])
    return np.array(times), np.array(values)


def write_pwl(path, name, plus, minus, times, values, comment):
    with open(path, "w") as out:
        out.write(f"* {comment}\n")
        out.write(f"{name} {plus} {minus} pwl(\n")
        for time, value in zip(times, values):
            out.write(f"+ {time:.6e} {value:.6e}\n")
        out.write("+ )\n")


def write_source(path, name="iph", plus="in", minus="0"):
    # the photocurrent leaves IN through the photodiode, so the source runs from IN to VSS
    times, values = pwl_points(prbs7(bit_count()))
    write_pwl(path, name, plus, minus, times, values, "PRBS7 photocurrent, written by python3 -m measure.prbs")


def write_half_rate_source(path, name="iph", plus="in", minus="0"):
    # the low range's stimulus: 10 to 30 uA at 625 Mb/s, settling and one period
    bits = prbs7(bit_count(periods=HALF_PERIODS, unit_interval=HALF_UNIT_INTERVAL))
    times, values = pwl_points(bits, low=HALF_LOW, high=HALF_HIGH, unit_interval=HALF_UNIT_INTERVAL)
    write_pwl(path, name, plus, minus, times, values,
              "PRBS7 photocurrent at the half rate, written by python3 -m measure.prbs --half-rate")


def write_symbols(path, name="vbits", plus="bits", minus="0"):
    # +1 V for a one and -1 V for a zero from 0 V at the start, so the operating point
    # sees the pattern's mean and a bench scales it to a swing about its own mean current
    times, values = pwl_points(prbs7(bit_count()), low=-1.0, high=1.0, start=0.0)
    write_pwl(path, name, plus, minus, times, values, "PRBS7 symbols, written by python3 -m measure.prbs --symbols")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="SPICE include file to write")
    kind = parser.add_mutually_exclusive_group()
    kind.add_argument("--symbols", action="store_true", help="a voltage of +-1 V about 0 V in place of the current")
    kind.add_argument("--half-rate", action="store_true", help="10 to 30 uA at 625 Mb/s for the low range")
    args = parser.parse_args(argv)
    if args.symbols:
        write_symbols(args.out)
    elif args.half_rate:
        write_half_rate_source(args.out)
    else:
        write_source(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
