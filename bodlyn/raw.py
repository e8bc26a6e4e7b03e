"""ngspice raw files, binary or ASCII."""

import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, name, names, data, complex_values):
        self.name = name
        self.names = names
        self.data = data
        self.complex = complex_values

    def __getitem__(self, name):
        try:
            return self.data[:, self.names.index(name.lower())]
        except ValueError:
            raise KeyError(f"{name} is not in plot '{self.name}' (it has {', '.join(self.names)})") from None

    def __len__(self):
        return self.data.shape[0]


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")


def _header(lines, path):
    fields = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: header line without a colon: {line[:60]!r}")
        fields[key.strip().lower()] = value.strip()
    missing = [key for key in ("plotname", "flags", "no. variables", "no. points") if key not in fields]
    if missing:
        raise RawError(f"{path}: header lacks {', '.join(missing)}")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except ValueError:
        raise RawError(f"{path}: variable or point count is not a number") from None
    if count < 1 or points < 0:
        raise RawError(f"{path}: {count} variables and {points} points make no plot")
    return fields, count, points


def _variables(stream, count, path):
    names = []
    for _ in range(count):
        words = stream.readline().decode("latin-1").split()
        if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
            raise RawError(f"{path}: variable list is garbled after {len(names)} of {count}")
        names.append(words[1].lower())
    return names


def read(path):
    """Every plot in the file, in order. A short or garbled file raises RawError."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    plots = []
    with open(path, "rb") as stream:
        while True:
            lines = []
            while True:
                raw_line = stream.readline()
                if not raw_line:
                    if lines:
                        raise RawError(f"{path}: ends inside a header")
                    break
                line = raw_line.decode("latin-1").rstrip("\r\n")
                if line.strip().lower() == "variables:":
                    break
                if line.strip():
                    lines.append(line)
            if not raw_line:
                break
            fields, count, points = _header(lines, path)
            names = _variables(stream, count, path)
            marker = stream.readline().decode("latin-1").strip().lower()
            complex_values = "complex" in fields["flags"].lower()
            width = 2 if complex_values else 1
            if marker == "binary:":
                size = points * count * width * 8
                block = stream.read(size)
                if len(block) != size:
                    raise RawError(f"{path}: binary data cut short ({len(block)} of {size} bytes)")
                data = np.frombuffer(block, dtype="<f8").reshape(points, count * width)
                if complex_values:
                    data = data[:, 0::2] + 1j * data[:, 1::2]
            elif marker == "values:":
                data = _ascii_values(stream, points, count, complex_values, path)
            else:
                raise RawError(f"{path}: expected Binary: or Values:, found {marker[:40]!r}")
            plots.append(Plot(fields["plotname"], names, np.array(data), complex_values))
    if not plots:
        raise RawError(f"{path}: holds no plot")
    return plots


def _ascii_values(stream, points, count, complex_values, path):
    data = np.zeros((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        for variable in range(count):
            line = stream.readline().decode("latin-1")
            if not line:
                raise RawError(f"{path}: ASCII data cut short at point {point} of {points}")
            words = line.split()
            if variable == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawError(f"{path}: point {point} is garbled: {line.strip()[:60]!r}")
                word = words[1]
            else:
                if len(words) != 1:
                    raise RawError(f"{path}: point {point} is garbled: {line.strip()[:60]!r}")
                word = words[0]
            try:
                if complex_values:
                    real, imaginary = word.split(",")
                    data[point, variable] = complex(float(real), float(imaginary))
                else:
                    data[point, variable] = float(word)
            except ValueError:
                raise RawError(f"{path}: value {word[:40]!r} at point {point} is not a number") from None
    return data


def last_plot(path, kind=None):
    plots = read(path)
    if kind:
        plots = [plot for plot in plots if re.search(kind, plot.name, re.I)]
        if not plots:
            raise RawError(f"{path}: no plot matches {kind!r}")
    return plots[-1]
