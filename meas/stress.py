"""Device voltage scan: the largest terminal-pair voltage of every MOS device at every time point."""

import numpy as np

from meas import netlist, rawfile


class StressError(ValueError):
    pass


def nets(devices):
    return sorted({net for device in devices for net in device[2:6] if net != "0"})


def scan(devices, waves):
    """Return a list of (value, device, pair, index), largest first, and the worst forward bias alike.

    index is the time point of the value.

    waves maps net names (as in the devices) to arrays over the same time points.
    """
    length = len(next(iter(waves.values())))
    zero = np.zeros(length)

    def wave(net):
        if net == "0":
            return zero
        try:
            return waves[net]
        except KeyError:
            raise StressError(f"net {net} was not saved") from None

    results = []
    forward = []
    for path, polarity, drain, gate, source, bulk, _ in devices:
        d, g, s, b = wave(drain), wave(gate), wave(source), wave(bulk)
        pairs = {"gs": g - s, "gd": g - d, "ds": d - s, "sb": s - b, "db": d - b}
        for pair, difference in pairs.items():
            index = int(np.argmax(np.abs(difference)))
            results.append((float(abs(difference[index])), path, pair, index))
        sign = 1.0 if polarity == "n" else -1.0
        for pair in ("sb", "db"):
            bias = -sign * pairs[pair]
            index = int(np.argmax(bias))
            forward.append((float(bias[index]), path, pair, index))
    results.sort(reverse=True)
    forward.sort(reverse=True)
    return results, forward[0]


def own(devices):
    """Devices of the IP itself, every kit standard cell left out."""
    return [device for device in devices if not device[6].startswith("sg13g2_")]


def over_supply(results, supply):
    """How far the largest pair in results stands above the supply's plateau, in volts."""
    if not results:
        raise StressError("no device to judge")
    supply = np.asarray(supply, dtype=float)
    if supply.size == 0 or not np.all(np.isfinite(supply)):
        raise StressError("no usable supply wave")
    return results[0][0] - float(np.max(supply))


def node_waves(table):
    waves = {name[2:-1]: value for name, value in table.items()
             if name.startswith("v(") and name.endswith(")")}
    if not waves:
        raise StressError("no node voltages")
    return waves


def waves_from_raw(path):
    return node_waves(rawfile.read(path))
