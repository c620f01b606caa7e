"""Reader for ngspice raw files, binary or ASCII, real data only."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise RawError(f"{path}: empty raw file")

    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    count = len(names)
    points = int(header.get("no. points", "0"))
    if count == 0 or points == 0:
        raise RawError(f"{path}: no variables or no points")

    if kind == "binary":
        if len(blob) - position < 8 * count * points:
            raise RawError(f"{path}: truncated binary data")
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=position)
        table = data.reshape(points, count)
    else:
        values = blob[position:].decode("latin-1").split()
        numbers = [float(token) for index, token in enumerate(values) if index % (count + 1) != 0]
        if len(numbers) != count * points:
            raise RawError(f"{path}: truncated ASCII data")
        table = np.array(numbers).reshape(points, count)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: non-finite values")
    return {name: table[:, index] for index, name in enumerate(names)}
