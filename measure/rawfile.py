"""ngspice raw file reader."""

import re

import numpy as np


class RawError(Exception):
    """The raw file can't be read as a whole."""


def read(path):
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"{path}: can't open: {error.strerror}") from None
    header, kind, body = _split(path, data)
    names, points = _header(path, header)
    if kind == "binary":
        need = len(names) * points * 8
        if len(body) < need:
            raise RawError(f"{path}: cut short: {len(body)} of {need} bytes of data")
        values = np.frombuffer(body[:need], dtype="<f8").reshape(points, len(names))
    else:
        values = _ascii(path, body.decode("ascii", "replace"), len(names), points)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: holds values that are not finite numbers")
    return {name: values[:, i].copy() for i, name in enumerate(names)}


def _split(path, data):
    for kind in ("Binary:", "Values:"):
        at = data.find(kind.encode() + b"\n")
        if at >= 0:
            return data[:at].decode("ascii", "replace"), kind[:-1].lower(), data[at + len(kind) + 1:]
    raise RawError(f"{path}: no 'Binary:' or 'Values:' line: not an ngspice raw file, or cut short")


def _header(path, text):
    flags = re.search(r"(?m)^Flags:\s*(.*)$", text)
    if flags and "complex" in flags[1].lower():
        raise RawError(f"{path}: complex data, where a transient's real data was expected")
    nvars = re.search(r"(?m)^No\. Variables:\s*(\d+)", text)
    npoints = re.search(r"(?m)^No\. Points:\s*(\d+)", text)
    block = re.search(r"(?ms)^Variables:\s*\n(.*)", text)
    if not (nvars and npoints and block):
        raise RawError(f"{path}: header lacks the variable count, the point count or the variable list")
    names = []
    for line in block[1].strip().split("\n"):
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise RawError(f"{path}: garbled variable line {line!r}")
        # ngspice writes a vector made by 'let x = v(x)' as v(x), and a current as i(x)
        names.append(re.sub(r"^[vi]\((\w+)\)$", r"\1", words[1].lower()))
    if len(names) != int(nvars[1]):
        raise RawError(f"{path}: {len(names)} variables listed, {nvars[1]} announced")
    if int(npoints[1]) < 2:
        raise RawError(f"{path}: only {npoints[1]} points")
    return names, int(npoints[1])


def _ascii(path, text, nvars, points):
    numbers = []
    for word in text.split():
        if re.fullmatch(r"\d+", word) and len(numbers) % nvars == 0:
            continue  # the point's index
        try:
            numbers.append(float(word.split(",")[0]))
        except ValueError:
            raise RawError(f"{path}: garbled value {word!r}") from None
    if len(numbers) < nvars * points:
        raise RawError(f"{path}: cut short: {len(numbers)} of {nvars * points} values")
    return np.array(numbers[: nvars * points]).reshape(points, nvars)
