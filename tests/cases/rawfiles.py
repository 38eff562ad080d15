"""Synthetic raw files in ngspice 45's layout, written into a test's own folder."""

import numpy as np

from measure import prbs

# levels of the known eye, in volts
MAIN = 0.020
TAIL = 0.005
LATENCY = 1.3 * prbs.UNIT_INTERVAL


def write_raw(path, vectors, plotname="Transient Analysis", binary=True, points=None):
    """Write vectors (name to array, the scale first) as ngspice's write command does."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    count = len(columns[0]) if points is None else points
    kinds = {"time": "time", "frequency": "frequency"}

    lines = [
        "Title: synthetic case",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {count}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = kinds.get(name, "voltage" if name.startswith("v(") else "notype")
        grid = " grid=3" if kind == "frequency" else ""
        lines.append(f"\t{index}\t{name}\t{kind}{grid}")
    lines.append("Binary:" if binary else "Values:")
    header = ("\n".join(lines) + "\n").encode()

    table = np.column_stack(columns).astype(complex if is_complex else float)
    if binary:
        if is_complex:
            table = np.stack([table.real, table.imag], axis=-1)
        body = table.astype("<f8").tobytes()
    else:
        rows = []
        for index, row in enumerate(table):
            if is_complex:
                cells = [f"{value.real:.15e},{value.imag:.15e}" for value in row]
            else:
                cells = [f"{value:.15e}" for value in row]
            rows.append(f" {index}\t" + "\n\t".join(cells) + "\n\n")
        body = "".join(rows).encode()

    with open(path, "wb") as out:
        out.write(header + body)
    return path


def truncate(path, keep=0.6):
    data = open(path, "rb").read()
    with open(path, "wb") as out:
        out.write(data[: int(len(data) * keep)])
    return path


def replace(path, old, new):
    data = open(path, "rb").read()
    if old not in data:
        raise ValueError(f"{old!r} is not in {path}")
    with open(path, "wb") as out:
        out.write(data.replace(old, new, 1))
    return path


def eye_waveform(edge=None, garbage=True, unit_interval=prbs.UNIT_INTERVAL, periods=2):
    """Differential output of the pattern with one bit of memory.

    Bit k settles at MAIN * s(k) + TAIL * s(k - 1), where s is +1 for a one and -1
    for a zero, reached 1.3 UI after the bit starts by a linear ramp of the given
    length (a quarter UI by default). The settled eye is therefore 2 * (MAIN - TAIL) exactly.
    """
    if edge is None:
        edge = 0.25 * unit_interval
    bits = prbs.prbs7(prbs.bit_count(periods=periods, unit_interval=unit_interval))
    signs = 2.0 * bits - 1.0
    levels = MAIN * signs + TAIL * np.concatenate([[-1.0], signs[:-1]])

    starts = np.arange(len(bits)) * unit_interval + LATENCY / prbs.UNIT_INTERVAL * unit_interval
    time = np.concatenate([[0.0], np.column_stack([starts, starts + edge]).ravel()])
    previous = np.concatenate([[levels[0]], levels[:-1]])
    values = np.concatenate([[levels[0]], np.column_stack([previous, levels]).ravel()])

    # the run ends with the pattern
    end = len(bits) * unit_interval
    keep = time < end
    time = np.append(time[keep], end)
    values = np.append(values[keep], np.interp(end, time[:-1], values[keep]))

    # wrong levels during settling must not count
    if garbage:
        values = np.where(time < prbs.SETTLE - unit_interval, -0.5 * values, values)
    return time, values


def eye_raw(path, binary=True, swapped=False, margins=None, supply=None, edge=0.25 * prbs.UNIT_INTERVAL):
    time, differential = eye_waveform(edge)
    common = 0.45
    outp = common + differential / 2
    outn = common - differential / 2
    if swapped:
        outp, outn = outn, outp
    vectors = {"time": time, "v(outp)": outp, "v(outn)": outn}
    vectors["v(vdd)"] = supply(time) if supply else np.full_like(time, 1.2)
    if margins is None:
        margins = {"hr_m1a": lambda t: np.full_like(t, 0.08)}
    for name, function in margins.items():
        vectors[name] = function(time)
    return write_raw(path, vectors, binary=binary)


def sweep(start=1e5, stop=1e10, per_decade=20):
    decades = np.log10(stop) - np.log10(start)
    return np.logspace(np.log10(start), np.log10(stop), int(round(decades * per_decade)) + 1)


def psrr_raw(path, transfer, frequency=None, binary=True):
    """AC file whose differential output over v(vdd) follows transfer(frequency)."""
    frequency = sweep() if frequency is None else frequency
    supply = 0.5 * np.exp(0.3j) * np.ones_like(frequency)
    common = 0.8 * supply
    difference = transfer(frequency) * supply
    vectors = {
        "frequency": frequency.astype(complex),
        "v(outp)": common + difference / 2,
        "v(outn)": common - difference / 2,
        "v(vdd)": supply,
    }
    return write_raw(path, vectors, plotname="AC Analysis", binary=binary)
