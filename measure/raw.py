"""Reader for the raw files that ngspice's write command produces, binary and ascii."""

import argparse
import os
import re
import sys

import numpy as np

HEADER_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):[ \t]?(.*)$")
KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}


class RawError(Exception):
    """A raw file that can't be read, or lacks what a measurement needs."""


class MeasureError(Exception):
    """Data that was read but can't give the figure."""


def _alias(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


class Plot:
    """One analysis of a raw file: named vectors of equal length."""

    def __init__(self, path, title, name, is_complex, names, lengths, data):
        self.path = path
        self.title = title
        self.name = name
        self.is_complex = is_complex
        self.names = names
        self.lengths = lengths
        self.points = data.shape[0]
        self._data = data

    def _column(self, name):
        wanted = name.strip().lower()
        lowered = [item.lower() for item in self.names]
        if wanted in lowered:
            return lowered.index(wanted)
        aliased = [_alias(item) for item in self.names]
        if aliased.count(_alias(wanted)) == 1:
            return aliased.index(_alias(wanted))
        if aliased.count(_alias(wanted)) > 1:
            raise RawError(f"{self.path}: vector {name} matches more than one of {', '.join(self.names)}")
        return None

    def starting_with(self, prefix):
        return [item for item in self.names if item.lower().startswith(prefix.lower())]

    def vector(self, name):
        column = self._column(name)
        if column is None:
            raise RawError(
                f"{self.path}: no vector {name} in plot '{self.name}' "
                f"(it holds {', '.join(self.names)})"
            )
        stored = self.names[column]

        # ngspice pads a shorter vector with zeros up to the plot's length
        if self.lengths[column] != self.points:
            raise RawError(
                f"{self.path}: vector {stored} holds {self.lengths[column]} points "
                f"but the plot holds {self.points}"
            )

        values = self._data[:, column]
        bad = ~np.isfinite(values)
        if bad.any():
            first = int(np.argmax(bad))
            raise RawError(
                f"{self.path}: vector {stored} has {int(bad.sum())} NaN or infinite "
                f"points, the first at point {first}"
            )
        return values.copy()


def _next_line(buffer, position, path):
    end = buffer.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: truncated header, the file ends inside it")
    try:
        text = buffer[position:end].decode("utf-8")
    except UnicodeDecodeError:
        raise RawError(f"{path}: garbled header, line at byte {position} is not text") from None
    return text.rstrip("\r"), end + 1


def _parse_int(fields, key, path):
    if key not in fields:
        raise RawError(f"{path}: garbled header, no '{key}' line")
    try:
        value = int(fields[key].strip())
    except ValueError:
        raise RawError(f"{path}: garbled header, '{key}: {fields[key]}' is not a count") from None
    if value < 1:
        raise RawError(f"{path}: '{key}' is {value}, so the plot holds nothing")
    return value


def _read_header(buffer, position, path):
    fields = {}
    line, position = _next_line(buffer, position, path)
    if not line.startswith("Title:"):
        raise RawError(f"{path}: garbled header, a plot must begin with 'Title:', found {line[:40]!r}")
    fields["Title"] = line[6:].strip()

    # keyed lines up to the variable list
    while True:
        line, position = _next_line(buffer, position, path)
        if line.strip() == "Variables:":
            break
        match = HEADER_LINE.match(line)
        if not match:
            raise RawError(f"{path}: garbled header line {line[:60]!r}")
        fields[match.group(1).strip()] = match.group(2)

    for key in ("Plotname", "Flags"):
        if key not in fields:
            raise RawError(f"{path}: garbled header, no '{key}' line")
    count = _parse_int(fields, "No. Variables", path)
    points = _parse_int(fields, "No. Points", path)

    flags = set(fields["Flags"].lower().split())
    if not flags <= KNOWN_FLAGS or len(flags & {"real", "complex"}) != 1:
        raise RawError(f"{path}: garbled header, unknown flags '{fields['Flags']}'")

    # variable list
    names = []
    lengths = []
    for index in range(count):
        line, position = _next_line(buffer, position, path)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawError(f"{path}: garbled variable line {line[:60]!r}, expected variable {index}")
        length = points
        for attribute in parts[3:]:
            if attribute.startswith("dims="):
                try:
                    length = int(np.prod([int(size) for size in attribute[5:].split(",")]))
                except ValueError:
                    raise RawError(f"{path}: garbled variable line {line[:60]!r}") from None
        names.append(parts[1])
        lengths.append(length)

    if "unpadded" in flags and any(length != points for length in lengths):
        raise RawError(f"{path}: unpadded vectors of unequal length can't be read")

    line, position = _next_line(buffer, position, path)
    kind = line.strip()
    if kind not in ("Binary:", "Values:"):
        raise RawError(f"{path}: garbled header, expected 'Binary:' or 'Values:' after the variables, found {line[:40]!r}")

    header = {
        "title": fields["Title"],
        "name": fields["Plotname"].strip(),
        "is_complex": "complex" in flags,
        "names": names,
        "lengths": lengths,
        "points": points,
        "binary": kind == "Binary:",
    }
    return header, position


def _read_binary(buffer, position, header, path):
    width = 2 if header["is_complex"] else 1
    count = header["points"] * len(header["names"]) * width
    available = len(buffer) - position
    if available < 8 * count:
        raise RawError(
            f"{path}: truncated, {available} bytes of data where {header['points']} points "
            f"of {len(header['names'])} vectors need {8 * count}"
        )
    values = np.frombuffer(buffer, dtype="<f8", count=count, offset=position)
    values = values.reshape(header["points"], len(header["names"]), width)
    data = values[:, :, 0] + 1j * values[:, :, 1] if header["is_complex"] else values[:, :, 0].copy()
    return data, position + 8 * count


def _read_ascii(buffer, position, header, path):
    end = buffer.find(b"\nTitle:", position)
    end = len(buffer) if end < 0 else end + 1
    try:
        text = buffer[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: garbled values, the ascii data holds non-text bytes") from None

    points = header["points"]
    count = len(header["names"])
    width = 2 if header["is_complex"] else 1
    if header["is_complex"]:
        if text.count(",") != points * count:
            raise RawError(
                f"{path}: truncated or garbled, {text.count(',')} complex values "
                f"where {points} points of {count} vectors need {points * count}"
            )
        text = text.replace(",", " ")

    tokens = text.split()
    columns = 1 + count * width
    if len(tokens) != points * columns:
        raise RawError(
            f"{path}: truncated or garbled, {len(tokens)} numbers where {points} points "
            f"of {count} vectors need {points * columns}"
        )
    try:
        table = np.array(tokens, dtype=float).reshape(points, columns)
    except ValueError:
        raise RawError(f"{path}: garbled values, a number can't be read") from None

    # each point starts with its own index
    misplaced = np.flatnonzero(table[:, 0] != np.arange(points))
    if misplaced.size:
        raise RawError(f"{path}: garbled values, point {misplaced[0]} carries index {table[misplaced[0], 0]:g}")

    values = table[:, 1:].reshape(points, count, width)
    data = values[:, :, 0] + 1j * values[:, :, 1] if header["is_complex"] else values[:, :, 0].copy()
    return data, end


def read_plots(path):
    """Every plot that a raw file holds, in order."""
    path = str(path)
    try:
        with open(path, "rb") as source:
            buffer = source.read()
    except OSError as error:
        raise RawError(f"{path}: can't be read ({error.strerror})") from None
    if not buffer:
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(buffer):
        if not buffer[position:].strip():
            break
        if plots and not buffer.startswith(b"Title:", position):
            raise RawError(
                f"{path}: {len(buffer) - position} bytes follow the data of plot '{plots[-1].name}', "
                f"so its point count does not match"
            )
        header, position = _read_header(buffer, position, path)
        if header["binary"]:
            data, position = _read_binary(buffer, position, header, path)
        else:
            data, position = _read_ascii(buffer, position, header, path)
        plots.append(
            Plot(path, header["title"], header["name"], header["is_complex"], header["names"], header["lengths"], data)
        )
    return plots


def read(path, plotname=None):
    """The one plot of a raw file, or the one whose name begins with plotname."""
    plots = read_plots(path)
    if plotname is not None:
        plots = [plot for plot in plots if plot.name.lower().startswith(plotname.lower())]
        if not plots:
            raise RawError(f"{path}: no plot named '{plotname}'")
    if len(plots) > 1:
        raise RawError(f"{path}: holds {len(plots)} plots ({', '.join(plot.name for plot in plots)}), expected one")
    return plots[0]


def default_path(name):
    """The raw file in the folder of the current signoff run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no raw file given and SIGNOFF_DIR is not set, so {name} can't be found")
    return os.path.join(folder, name)


def output_transient(path):
    """A transient run's plot with its time and OUTP - OUTN."""
    plot = read(path)
    if plot.is_complex:
        raise MeasureError(f"{path}: plot '{plot.name}' is complex, the eye needs a transient")
    return plot, plot.vector("time"), plot.vector("v(outp)") - plot.vector("v(outn)")


def print_figures(measure, target):
    """Figures of measure(target) as signoff reads them, or the error and exit status 1."""
    try:
        figures = measure(target)
    except (RawError, MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    return 0


def run_post(measure, name, description, argv=None):
    """Command line of a post: read one raw file and print its figures."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("raw", nargs="?", help=f"raw file of the run (default: $SIGNOFF_DIR/{name})")
    args = parser.parse_args(argv)
    try:
        path = args.raw or default_path(name)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return print_figures(measure, path)
