"""Synthetic long PRBS7 records on the sampling grid of the long_prbs deck."""

import numpy as np

from cases import rawfiles
from measure import prbs
from model import long_eye

LEVEL = 0.020
NOISE = 0.002
LATENCY = 0.3
RAMP = 0.25
GRID = 32


def levels(periods, seed=5, noise=NOISE, unit_interval=prbs.UNIT_INTERVAL, offset=0.0):
    """Settled level of every bit: +-LEVEL about offset with a Gaussian offset held over the bit."""
    bits = long_eye.pattern(periods, unit_interval)
    offsets = np.random.default_rng(seed).normal(0.0, noise, bits.size)
    return bits, LEVEL * (2.0 * bits - 1.0) + offsets + offset


def waveform(values, end, unit_interval=prbs.UNIT_INTERVAL):
    """Each bit's level reached by a linear ramp of RAMP UI that starts LATENCY UI into the bit."""
    time = np.arange(int(round(end / unit_interval * GRID)) + 1) * unit_interval / GRID
    position = time / unit_interval - LATENCY
    index = np.clip(np.floor(position).astype(int), 0, values.size - 1)
    previous = values[np.clip(index - 1, 0, values.size - 1)]
    fraction = np.clip((position - np.floor(position)) / RAMP, 0.0, 1.0)
    differential = previous + (values[index] - previous) * fraction
    return time, np.where(position < 0, values[0], differential)


def long_raw(path, periods, values=None, swapped=False, end=None, seed=5, unit_interval=prbs.UNIT_INTERVAL):
    if values is None:
        values = levels(periods, seed, unit_interval=unit_interval)[1]
    end = long_eye.record_end(periods, unit_interval) if end is None else end
    time, differential = waveform(values, end, unit_interval)
    outp = 0.45 + differential / 2
    outn = 0.45 - differential / 2
    if swapped:
        outp, outn = outn, outp
    return rawfiles.write_raw(path, {"time": time, "v(outp)": outp, "v(outn)": outn})
