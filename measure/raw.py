"""ngspice raw files"""

import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, name, flags, names, data, types=None):
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data
        self.types = types if types is not None else [""] * len(names)

    def __getitem__(self, name):
        key = name.lower()
        for candidate, values in zip(self.names, self.data):
            if candidate.lower() == key:
                return values
        raise RawError(f"no vector {name!r} in plot {self.name!r}")

    def __contains__(self, name):
        return name.lower() in (n.lower() for n in self.names)


def read(path):
    """Return every plot in an ngspice raw file, binary or ascii."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error
    if not blob:
        raise RawError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def _line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header ends early")
    return blob[position:end].decode("ascii", "replace").rstrip("\r"), end + 1


def _read_plot(blob, position, path):
    header = {}
    names = []
    types = []
    while True:
        text, position = _line(blob, position, path)
        if ":" not in text:
            raise RawError(f"{path}: unexpected header line {text!r}")
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                text, position = _line(blob, position, path)
                fields = text.split()
                if len(fields) < 3:
                    raise RawError(f"{path}: bad variable line {text!r}")
                names.append(fields[1])
                types.append(fields[2].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    flags = header.get("flags", "real").lower()
    complex_values = "complex" in flags
    width = 2 if complex_values else 1

    if key == "binary":
        size = points * count * width * 8
        chunk = blob[position:position + size]
        if len(chunk) != size:
            raise RawError(f"{path}: binary data is {len(chunk)} bytes, {size} expected")
        flat = np.frombuffer(chunk, dtype="<f8").reshape(points, count * width)
        if complex_values:
            table = flat[:, 0::2] + 1j * flat[:, 1::2]
        else:
            table = flat
        position += size
    else:
        table, position = _ascii_values(blob, position, points, count, complex_values, path)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds values that are not finite")
    data = [table[:, k].copy() for k in range(count)]
    return Plot(header.get("plotname", ""), flags, names, data, types), position


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header has no valid {key!r}") from error


def _ascii_values(blob, position, points, count, complex_values, path):
    dtype = complex if complex_values else float
    table = np.zeros((points, count), dtype=dtype)
    for point in range(points):
        for variable in range(count):
            text, position = _line(blob, position, path)
            fields = text.split()
            if variable == 0:
                if len(fields) != 2 or int(fields[0]) != point:
                    raise RawError(f"{path}: bad value line {text!r} at point {point}")
                field = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"{path}: bad value line {text!r} at point {point}")
                field = fields[0]
            try:
                if complex_values:
                    real, imag = field.split(",")
                    table[point, variable] = complex(float(real), float(imag))
                else:
                    table[point, variable] = float(field)
            except ValueError as error:
                raise RawError(f"{path}: cannot read value {field!r}") from error
    return table, position
