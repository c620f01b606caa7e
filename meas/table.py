"""Reader for the column files that ngspice's wrdata writes (wr_singlescale, wr_vecnames)."""

import numpy as np


class TableError(ValueError):
    pass


def read(path, columns):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: {error}") from error
    header = [name.lower() for name in header]
    if not header or header[0] != "time":
        raise TableError(f"{path}: first column is not time")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise TableError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite values")
    result = {"time": data[:, 0]}
    for column in columns:
        key = column.lower()
        if key not in header:
            raise TableError(f"{path}: no column {column}")
        result[column] = data[:, header.index(key)]
    return result
