"""Parameters of the hold-path model, taken from the logs of its block runs."""

import math
import re

import numpy as np

ECHO = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class BlockError(Exception):
    pass


def figures(text, source):
    """Every "name = number" line of an ngspice log; a failed measure voids the log."""
    for line in text.splitlines():
        lowered = line.lower()
        if "failed" in lowered or lowered.startswith("error") or "simulation interrupted" in lowered:
            raise BlockError(f"{source}: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = ECHO.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError(f"{source}: {match.group(1)} is not a number: {match.group(2)}")
        if not math.isfinite(value):
            raise BlockError(f"{source}: {match.group(1)} = {match.group(2)}")
        values[match.group(1)] = value
    return values


def need(values, name, source):
    if name not in values:
        raise BlockError(f"{source}: no {name}")
    return values[name]


def series(values, name, count, source):
    return [need(values, f"{name}_{k}", source) for k in range(count)]


# on-resistance: the probe current of the deck is 100 uA
RON_POINTS = 11


def on_resistance(values, source="ron"):
    """Input levels and on-resistance of the p and n switches, on one rising input axis."""
    vin_p = series(values, "vin_p", RON_POINTS, source)
    vin_n = series(values, "vin_n", RON_POINTS, source)
    ron_p = series(values, "ron_p", RON_POINTS, source)
    ron_n = series(values, "ron_n", RON_POINTS, source)
    for value in ron_p + ron_n:
        if not 0 < value < 1e4:
            raise BlockError(f"{source}: on-resistance {value:.4g} ohm out of range")
    if any(b <= a for a, b in zip(vin_p, vin_p[1:])):
        raise BlockError(f"{source}: p input levels do not rise")
    n_sorted = sorted(zip(vin_n, ron_n))
    if any(abs(a - b[0]) > 1e-3 for a, b in zip(vin_p, n_sorted)):
        raise BlockError(f"{source}: the n levels are not the p levels")
    return vin_p, ron_p, [r for _, r in n_sorted]


def top_plate(values, vin, source="bottom"):
    """Junction and wiring capacitance on each top plate, on the input axis of the switches."""
    levels = series(values, "top_v", RON_POINTS, source)
    top = series(values, "top_f", RON_POINTS, source)
    if any(abs(a - b) > 1e-3 for a, b in zip(levels, vin)):
        raise BlockError(f"{source}: top-plate levels are not the input levels")
    for value in top:
        if not 0 <= value < 1e-12:
            raise BlockError(f"{source}: top-plate capacitance {value:.4g} F out of range")
    return [value * 1e15 for value in top]


# input current: eighteen reads a side, each 34 ns into a ramp of fixed slope, nine levels rising
# and nine falling
INPUT_READS = 18
INPUT_MERGE_V = 2e-3


def input_capacitance(values, source="input"):
    """Capacitance that each switch input draws beyond its sampling capacitor, the current it keeps
    over the slope of the ramp, over the input level, one table while the input rises and one while
    it falls; p and n reads of the same level and direction are averaged."""
    reads = []
    for side in ("p", "n"):
        level = series(values, f"input_{side}", INPUT_READS, source)
        kept = series(values, f"kept_{side}", INPUT_READS, source)
        slope = series(values, f"slope_{side}", INPUT_READS, source)
        reads += list(zip(level, kept, slope))
    steepest = max(abs(s) for _, _, s in reads)
    if steepest == 0 or any(abs(s) < 0.5 * steepest for _, _, s in reads):
        raise BlockError(f"{source}: a read is not on a ramp")
    tables = {}
    for direction, sign in (("rise", 1), ("fall", -1)):
        kept = sorted((v, i / s) for v, i, s in reads if sign * s > 0)
        levels, caps = [], []
        for v, c in kept:
            if levels and v - levels[-1][-1] < INPUT_MERGE_V:
                levels[-1].append(v)
                caps[-1].append(c)
            else:
                levels.append([v])
                caps.append([c])
        if len(levels) < 2:
            raise BlockError(f"{source}: fewer than two {direction} levels")
        means = [sum(group) / len(group) for group in caps]
        for value in means:
            if not -1e-12 < value < 1e-12:
                raise BlockError(f"{source}: {direction} capacitance {value:.4g} F out of range")
        tables[f"{direction}_v"] = [sum(group) / len(group) for group in levels]
        tables[f"{direction}_ff"] = [value * 1e15 for value in means]
    return tables


# static transfer: thirteen reads, six levels each between two zero reads
STATIC_READS = 13
ZERO_V = 1e-3


def gain_fit(output, error):
    """Summing-node error over the output as a cubic through the origin, fitted over every level;
    the secant gain at each output."""
    output = np.asarray(output, dtype=float)
    error = np.asarray(error, dtype=float)
    basis = np.column_stack([output, output ** 2, output ** 3])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, error, rcond=None)
    if rank < 3:
        raise BlockError("static: too few distinct levels for the gain fit")
    slope = coefficients[0] + coefficients[1] * output + coefficients[2] * output ** 2
    if np.any(slope == 0):
        raise BlockError("static: no summing-node error for the gain fit")
    return np.abs(1 / slope)


def static_transfer(values, cp_ratio, source="static"):
    """Offset, the amplifier's gain over its output, the injection over the input and the
    settling left at 80 ns, from held outputs at dc levels read between zero reads."""
    vd = np.array(series(values, "vd", STATIC_READS, source))
    vout = vd + np.array(series(values, "verr", STATIC_READS, source))
    vsum = np.array(series(values, "vsum", STATIC_READS, source))
    if not 0 < cp_ratio < 1:
        raise BlockError(f"{source}: summing-node ratio {cp_ratio:.4g} out of range")
    feedback = 1 / (1 + cp_ratio)

    zero = np.abs(vd) < ZERO_V
    if zero.sum() < 2:
        raise BlockError(f"{source}: {zero.sum()} zero reads, two or more needed")
    if not np.all(zero[::2]) or np.any(zero[1::2]):
        raise BlockError(f"{source}: the levels do not alternate with zero reads")
    levels = np.flatnonzero(~zero)
    if len(set(np.round(vd[levels], 4))) != len(levels):
        raise BlockError(f"{source}: a level is read twice")
    offset = float(vout[zero].mean())
    spread = float(vout[zero].max() - vout[zero].min())

    # one table point per level and one for zero, on the input axis
    vd_table = np.concatenate([[0.0], vd[levels]])
    vout_table = np.concatenate([[offset], vout[levels]]) - offset
    error = np.concatenate([[0.0], vsum[levels] - vsum[zero].mean()])
    gain = gain_fit(vout_table, error)
    if np.any(gain <= 10) or np.any(gain >= 1e7):
        raise BlockError(f"{source}: amplifier gain {gain.min():.4g} to {gain.max():.4g} out of range")

    # what the gain and the offset leave is the charge injected over the input
    inject = vout_table - vd_table / (1 + 1 / (gain * feedback))

    late = need(values, "settle_late", source)
    if abs(late) < 0.1:
        raise BlockError(f"{source}: stretched hold at {late:.4g} V, not a full level")
    settle = need(values, "settle_drift", source) / late

    order = np.argsort(vd_table)
    by_output = np.argsort(vout_table)
    return {
        "vd_v": [float(v) for v in vd_table[order]],
        "inject_mv": [float(v) * 1e3 for v in inject[order]],
        "vout_v": [float(v) + offset for v in vout_table[by_output]],
        "gain_vv": [float(v) for v in gain[by_output]],
        "feedback": feedback,
        "offset_mv": offset * 1e3,
        "settle_frac": settle,
        "static_error_uv": spread * 1e6,
    }


def plusargs(params):
    """The model's plusargs for one corner's parameters."""
    args = [
        f"+source_ohm={params['source_ohm']:.9g}",
        f"+bottom_ohm={params['bottom_ohm']:.9g}",
        f"+cs={params['cs_pf'] * 1e-12:.9g}",
        f"+noise={params['noise_uv'] * 1e-6:.9g}",
        f"+feedback={params['feedback']:.9g}",
        f"+offset={params['offset_mv'] * 1e-3:.9g}",
        f"+settle_frac={params['settle_frac']:.9g}",
        f"+trim_step={params['trim_step_mv'] * 1e-3:.9g}",
        f"+comp_offset={params['comp_offset_mv'] * 1e-3:.9g}",
        f"+comp_noise={params['comp_noise_uv'] * 1e-6:.9g}",
    ]
    tables = [
        ("vin", params["vin_v"], 1), ("ron_p", params["ron_p_ohm"], 1), ("ron_n", params["ron_n_ohm"], 1),
        ("top", params["top_ff"], 1e-15),
        ("rise_v", params["rise_v"], 1), ("rise", params["rise_ff"], 1e-15),
        ("fall_v", params["fall_v"], 1), ("fall", params["fall_ff"], 1e-15),
        ("vd", params["vd_v"], 1), ("inject", params["inject_mv"], 1e-3),
        ("vout", params["vout_v"], 1), ("gain", params["gain_vv"], 1),
    ]
    for name, table, scale in tables:
        args += [f"+{name}_{k}={value * scale:.9g}" for k, value in enumerate(table)]
    return args
