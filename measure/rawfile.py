# -----------------------------------------------------------------------------
# rawfile.py
# Reader for ngspice raw files, binary and ASCII
# -----------------------------------------------------------------------------

import numpy as np

from . import MeasureError


class Plot:
    def __init__(self, name, variables, data):
        self.name = name
        self.variables = variables
        self.data = data

    def __contains__(self, name):
        return name.lower() in self.data

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise MeasureError(f"signal '{name}' is missing from plot '{self.name}'")
        return self.data[key]

    @property
    def scale(self):
        return self.data[self.variables[0]]


def read(path):
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read raw file {path}: {error}") from error
    if not blob:
        raise MeasureError(f"raw file {path} is empty")

    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def read_one(path, plotname=None):
    plots = read(path)
    if plotname is None:
        return plots[-1]
    for plot in plots:
        if plot.name.lower().startswith(plotname.lower()):
            return plot
    raise MeasureError(f"raw file {path} holds no plot '{plotname}'")


# ---------------------------------------------------------------- header
def _read_plot(blob, position, path):
    header = {}
    variables = []
    flags = ""
    in_variables = False

    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"raw file {path} ends inside its header")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if in_variables and line[:1] in ("\t", " ") and line.strip():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise MeasureError(f"raw file {path} has a garbled variable line: {line!r}")
            variables.append(fields[1].lower())
            continue
        in_variables = False

        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            in_variables = True
        elif key in ("binary", "values"):
            body = key
            break
        elif key:
            header[key] = value.strip()
        else:
            raise MeasureError(f"raw file {path} has a garbled header line: {line!r}")

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"raw file {path} lacks its variable or point count") from error
    if count != len(variables) or count == 0:
        raise MeasureError(f"raw file {path} lists {len(variables)} of {count} variables")
    flags = header.get("flags", "real").lower()
    width = 2 if "complex" in flags else 1
    name = header.get("plotname", "plot")

    if body == "binary":
        values, position = _binary(blob, position, points, count, width, path)
    else:
        values, position = _ascii(blob, position, points, count, width, path)

    if not np.all(np.isfinite(values)):
        raise MeasureError(f"raw file {path} holds values that are not finite")
    if width == 2:
        values = values[..., 0] + 1j * values[..., 1]
    data = {variables[i]: values[:, i] for i in range(count)}
    for key in list(data):
        if key.startswith("v(") and key.endswith(")") and key[2:-1] not in data:
            data[key[2:-1]] = data[key]
    if width == 2:
        data[variables[0]] = data[variables[0]].real
    return Plot(name, variables, data), position


# ---------------------------------------------------------------- data
def _binary(blob, position, points, count, width, path):
    size = points * count * width * 8
    if position + size > len(blob):
        got = (len(blob) - position) // (count * width * 8)
        raise MeasureError(f"raw file {path} is truncated: {got} of {points} points")
    values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
    shape = (points, count, width) if width == 2 else (points, count)
    return values.reshape(shape).copy(), position + size


def _ascii(blob, position, points, count, width, path):
    text = blob[position:].decode("latin-1").split("\n")
    values = np.zeros((points, count, width))
    line_index = 0
    for point in range(points):
        for variable in range(count):
            while line_index < len(text) and not text[line_index].strip():
                line_index += 1
            if line_index >= len(text):
                raise MeasureError(f"raw file {path} is truncated: {point} of {points} points")
            fields = text[line_index].split()
            line_index += 1
            if variable == 0:
                if not fields or not fields[0].isdigit() or int(fields[0]) != point:
                    raise MeasureError(f"raw file {path} has a garbled point {point}")
                fields = fields[1:]
            try:
                parts = [float(part) for part in ",".join(fields).split(",") if part]
            except ValueError as error:
                raise MeasureError(f"raw file {path} has a garbled value at point {point}") from error
            if len(parts) != width:
                raise MeasureError(f"raw file {path} has a garbled value at point {point}")
            values[point, variable] = parts
    consumed = sum(len(line) + 1 for line in text[:line_index])
    if width == 1:
        values = values[..., 0]
    return values, position + consumed
