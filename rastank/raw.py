from dataclasses import dataclass

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    names: list[str]
    data: dict[str, np.ndarray]

    def __getitem__(self, name):
        try:
            return self.data[name.lower()]
        except KeyError:
            raise KeyError(f"{name!r} is not in plot {self.name!r}") from None


REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points", "variables")


def read_raw(path):
    with open(path, "rb") as handle:
        blob = handle.read()

    plots = []
    position = 0
    while True:
        while position < len(blob) and blob[position:position + 1].isspace():
            position += 1
        if position == len(blob):
            break
        plot, position = _read_plot(blob, position)
        plots.append(plot)

    if not plots:
        raise RawError("no plot in file")
    return plots


def _read_plot(blob, position):
    fields, variables, section, position = _read_header(blob, position)

    for key in REQUIRED:
        if key not in fields:
            raise RawError(f"header has no '{key}' field")
    variable_count = _count(fields, "no. variables")
    point_count = _count(fields, "no. points")
    if variable_count < 1:
        raise RawError("header states no variables")

    flags = fields["flags"].lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"flags '{fields['flags']}' must name real or complex")
    is_complex = "complex" in flags

    if len(variables) != variable_count:
        raise RawError(f"header states {variable_count} variables but lists {len(variables)}")
    names = []
    for index, line in enumerate(variables):
        tokens = line.split()
        if len(tokens) < 3 or tokens[0] != str(index):
            raise RawError(f"bad variable line '{line.strip()}'")
        name = tokens[1].lower()
        if name in names:
            raise RawError(f"variable '{name}' listed twice")
        names.append(name)

    if section == "binary":
        values, position = _binary_values(blob, position, point_count, variable_count, is_complex)
    else:
        values, position = _ascii_values(blob, position, point_count, variable_count, is_complex)

    # ngspice leaves the imaginary part of a complex scale unset in binary
    # files, so it is cleared here and kept out of the check.
    if is_complex:
        values[:, 0] = values[:, 0].real
    if not np.all(np.isfinite(values)):
        raise RawError("non-finite value in data")

    data = {name: np.ascontiguousarray(values[:, index]) for index, name in enumerate(names)}
    plot = Plot(fields["title"], fields["plotname"], fields["flags"], names, data)
    return plot, position


def _read_header(blob, position):
    fields = {}
    variables = []
    in_variables = False
    first = True
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError("file ends inside the header")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if in_variables and line[:1] in (" ", "\t"):
            variables.append(line)
            continue
        in_variables = False

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"bad header line '{line[:40]}'")
        if first and key != "title":
            raise RawError("plot does not begin with a title line")
        first = False

        if key in ("binary", "values"):
            return fields, variables, key, position
        if key in REQUIRED and key in fields:
            raise RawError(f"header repeats '{key}'")
        fields[key] = value.strip()
        if key == "variables":
            in_variables = True


def _count(fields, key):
    try:
        count = int(fields[key])
    except ValueError:
        raise RawError(f"'{key}' is not an integer") from None
    if count < 0:
        raise RawError(f"'{key}' is negative")
    return count


def _binary_values(blob, position, point_count, variable_count, is_complex):
    width = 2 if is_complex else 1
    count = point_count * variable_count * width
    available = (len(blob) - position) // 8
    if available < count:
        whole = available // (variable_count * width)
        raise RawError(f"file ends after {whole} of {point_count} points")

    values = np.frombuffer(blob, dtype="<f8", count=count, offset=position).astype(np.float64)
    position += count * 8
    if is_complex:
        values = values.reshape(point_count, variable_count, 2)
        return values[..., 0] + 1j * values[..., 1], position
    return values.reshape(point_count, variable_count), position


def _ascii_values(blob, position, point_count, variable_count, is_complex):
    # The values of one plot run up to the next plot's title line.
    end = blob.find(b"\nTitle:", position)
    end = len(blob) if end < 0 else end + 1
    region = blob[position:end]
    if point_count and not region.rstrip(b" \t").endswith(b"\n"):
        raise RawError("file ends inside a value")

    tokens = region.split()
    per_point = variable_count + 1
    if len(tokens) < point_count * per_point:
        raise RawError(f"file ends after {len(tokens) // per_point} of {point_count} points")
    if len(tokens) > point_count * per_point:
        raise RawError(f"more values than the {point_count} points stated")

    table = np.array(tokens, dtype=np.bytes_).reshape(point_count, per_point)
    try:
        index = table[:, 0].astype(np.int64)
        if is_complex:
            real, comma, imaginary = np.char.partition(table[:, 1:], b",").transpose(2, 0, 1)
            if np.any(comma != b","):
                raise ValueError
            values = real.astype(np.float64) + 1j * imaginary.astype(np.float64)
        else:
            values = table[:, 1:].astype(np.float64)
    except ValueError:
        raise RawError("garbled number in values") from None

    if not np.array_equal(index, np.arange(point_count)):
        raise RawError("point indices out of sequence")
    return values, end
