import os

import numpy as np

from measure.errors import MeasureError


class RawFileError(MeasureError):
    pass


class MissingFileError(RawFileError):
    pass


class TruncatedError(RawFileError):
    pass


class FormatError(RawFileError):
    pass


class MissingVariableError(RawFileError):
    pass


def read(path, names=None):
    if not os.path.isfile(path):
        raise MissingFileError(f"{path}: no such raw file")
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MissingFileError(f"{path}: {error.strerror}") from error
    try:
        plots = parse(data)
    except RawFileError as error:
        raise type(error)(f"{path}: {error}") from None
    if names is None:
        return plots[0]["vectors"]
    wanted = [name.lower() for name in names]
    for plot in plots:
        found = {name: lookup(plot["vectors"], name) for name in wanted}
        if all(vector is not None for vector in found.values()):
            for name, vector in found.items():
                if not np.all(np.isfinite(vector)):
                    raise FormatError(f"{path}: non-finite value in {name}")
            return found
    available = ", ".join(plots[0]["vectors"])
    missing = [name for name in wanted if lookup(plots[0]["vectors"], name) is None]
    raise MissingVariableError(
        f"{path}: no {', '.join(missing)} in the raw file (it holds {available})"
    )


def lookup(vectors, name):
    if name in vectors:
        return vectors[name]
    # older ngspice writes node voltages under the bare node name
    if name.startswith("v(") and name.endswith(")") and name[2:-1] in vectors:
        return vectors[name[2:-1]]
    return None


def parse(data):
    if not data.startswith(b"Title:"):
        raise FormatError("not an ngspice raw file (no Title line)")
    plots = []
    position = 0
    while position < len(data):
        plot, position = parse_plot(data, position)
        plots.append(plot)
        while data[position:position + 1].isspace():
            position += 1
    return plots


def parse_plot(data, position):
    header = {}
    variables = []
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise TruncatedError("header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            kind = line[:-1].lower()
            break
        if in_variables:
            variables.append(line)
            continue
        if line == "Variables:":
            in_variables = True
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise FormatError(f"unreadable header line {line[:40]!r}")
        header[key.strip().lower()] = value.strip()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise FormatError("header lacks a readable variable or point count") from None
    flags = header.get("flags", "real").lower().split()
    if "unpadded" in flags:
        raise FormatError("unpadded raw files are not supported")
    complex_data = "complex" in flags
    if count < 1 or points < 1:
        raise FormatError(f"header gives {count} variables and {points} points")
    names = parse_variables(variables, count)
    if kind == "binary":
        values, position = parse_binary(data, position, count, points, complex_data)
    else:
        values, position = parse_ascii(data, position, count, points, complex_data)
    vectors = {}
    for index, name in enumerate(names):
        vector = values[:, index]
        if complex_data and index == 0:
            vector = vector.real.copy()
        vectors[name] = vector
    return {"name": header.get("plotname", ""), "vectors": vectors}, position


def parse_variables(lines, count):
    if len(lines) != count:
        raise FormatError(f"header lists {len(lines)} variables, not {count}")
    names = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise FormatError(f"unreadable variable line {line[:40]!r}")
        names.append(fields[1].lower())
    return names


def parse_binary(data, position, count, points, complex_data):
    width = 16 if complex_data else 8
    size = count * points * width
    block = data[position:position + size]
    if len(block) < size:
        whole = len(block) // (count * width)
        raise TruncatedError(f"binary data holds {whole} of {points} points")
    position += size
    rest = data[position:]
    if rest.strip(b"\r\n") and not rest.lstrip(b"\r\n").startswith(b"Title:"):
        raise FormatError("unexpected bytes after the binary data")
    values = np.frombuffer(block, dtype="<f8").astype(float)
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), position


def parse_ascii(data, position, count, points, complex_data):
    expected = points * (count + 1)
    tokens = []
    while len(tokens) < expected:
        if position >= len(data) or data.startswith(b"Title:", position):
            raise TruncatedError(
                f"ascii data holds {len(tokens) // (count + 1)} of {points} points"
            )
        end = data.find(b"\n", position)
        if end < 0:
            raise TruncatedError("ascii data ends inside a line")
        tokens.extend(data[position:end].decode("latin-1").split())
        position = end + 1
    if len(tokens) != expected:
        raise FormatError("ascii data does not match the variable count")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    try:
        index = table[:, 0].astype(int)
    except ValueError:
        raise FormatError("unreadable point index in ascii data") from None
    if not np.array_equal(index, np.arange(points)):
        raise FormatError("ascii point indices are out of order")
    try:
        if complex_data:
            parts = [field.split(",") for field in table[:, 1:].ravel()]
            if any(len(part) != 2 for part in parts):
                raise ValueError
            pairs = np.array(parts, dtype=float)
            values = (pairs[:, 0] + 1j * pairs[:, 1]).reshape(points, count)
        else:
            values = table[:, 1:].astype(float)
    except ValueError:
        raise FormatError("unreadable number in ascii data") from None
    rest = data[position:]
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise FormatError("unexpected text after the ascii data")
    return values, position
