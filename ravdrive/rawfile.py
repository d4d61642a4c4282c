"""Reader for ngspice raw files, binary or ASCII."""

from pathlib import Path

import numpy


class RawFileError(ValueError):
    pass


def read(path):
    """Return {vector name in lower case: numpy array} of the first plot in the file."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    header, names, points, complex_values = {}, [], None, False
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: the header ends before any values")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            complex_values = "complex" in value.lower()
        elif key == "no. variables":
            header["variables"] = _count(path, value)
        elif key == "no. points":
            points = _count(path, value)
        elif key == "variables":
            count = header.get("variables")
            if count is None:
                raise RawFileError(f"{path}: variables are listed before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: the variable list is cut short")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawFileError(f"{path}: garbled variable line {words}")
                name = words[1].lower()
                names.append(name[2:-1] if name[:2] in ("v(", "i(") and name.endswith(")") else name)
        elif key in ("binary", "values"):
            break
    if not names or points is None:
        raise RawFileError(f"{path}: no variables or no point count in the header")
    if key == "binary":
        values = _binary(path, data[position:], len(names), points, complex_values)
    else:
        values = _ascii(path, data[position:].decode("latin-1"), len(names), points, complex_values)
    return dict(zip(names, values))


def _count(path, text):
    try:
        number = int(text.strip())
    except ValueError:
        raise RawFileError(f"{path}: {text.strip()!r} is not a count") from None
    if number < 1:
        raise RawFileError(f"{path}: a count of {number}")
    return number


def _binary(path, body, count, points, complex_values):
    kind = numpy.complex128 if complex_values else numpy.float64
    size = numpy.dtype(kind).itemsize * count * points
    if len(body) < size:
        raise RawFileError(f"{path}: {len(body)} bytes of values where {size} are needed")
    table = numpy.frombuffer(body[:size], dtype=kind).reshape(points, count)
    if not numpy.all(numpy.isfinite(table)):
        raise RawFileError(f"{path}: values that are not finite")
    columns = [table[:, index].copy() for index in range(count)]
    if complex_values:
        columns[0] = columns[0].real
    return columns


def _ascii(path, body, count, points, complex_values):
    words = body.split()
    table = []
    try:
        for point in range(points):
            chunk = words[point * (count + 1):(point + 1) * (count + 1)]
            if len(chunk) != count + 1 or int(chunk[0]) != point:
                raise RawFileError(f"{path}: point {point} is garbled")
            row = []
            for word in chunk[1:]:
                if complex_values:
                    real, imaginary = word.split(",")
                    row.append(complex(float(real), float(imaginary)))
                else:
                    row.append(float(word))
            table.append(row)
    except ValueError:
        raise RawFileError(f"{path}: a value that is not a number") from None
    array = numpy.array(table)
    if not numpy.all(numpy.isfinite(array)):
        raise RawFileError(f"{path}: values that are not finite")
    columns = [array[:, index] for index in range(count)]
    if complex_values:
        columns[0] = columns[0].real
    return columns
