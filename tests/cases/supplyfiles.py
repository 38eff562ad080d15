"""Synthetic raw files of the supply comparison bench, written into a test's own folder."""

import numpy as np

from cases import rawfiles


def flat(value):
    return lambda frequency: np.full(frequency.shape, value, dtype=complex)


def pole(value, corner):
    return lambda frequency: value / (1 + 1j * frequency / corner)


def high_pass(value, corner):
    def transfer(frequency):
        ratio = 1j * frequency / corner
        return value * ratio / (1 + ratio)

    return transfer


def supply_compare_raw(path, patra_supply, single_supply, patra_zt, single_zt, frequency=None, binary=True, drop=()):
    """AC file whose gains per volt of v(vdd) and per ampere follow the given transfers.

    The supply run sits on a v(vdd) of 0.5 V at 0.3 rad, so a measurement that forgets
    to divide by it is off by 6 dB. Vectors named in drop are left out.
    """
    frequency = rawfiles.sweep(1e5, 1e10) if frequency is None else frequency
    supply = 0.5 * np.exp(0.3j) * np.ones_like(frequency, dtype=complex)
    common = 0.8 * supply
    difference = patra_supply(frequency) * supply
    vectors = {
        "frequency": frequency.astype(complex),
        "v(outp)": common + difference / 2,
        "v(outn)": common - difference / 2,
        "v(out_single)": single_supply(frequency) * supply,
        "v(vdd)": supply,
        "v(zt_outp)": 150 + patra_zt(frequency) / 2,
        "v(zt_outn)": 150 - patra_zt(frequency) / 2,
        "v(zt_single)": single_zt(frequency),
    }
    vectors = {name: values for name, values in vectors.items() if name not in drop}
    return rawfiles.write_raw(path, vectors, plotname="AC Analysis", binary=binary)
