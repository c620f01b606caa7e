"""Parameters of the hold-path model, taken from the logs of its block runs."""

import math
import re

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


# input current: the 64 reads of the sine deck, its ideal 2.03 pF loads, and the reads kept for
# a capacitance, those whose slope is at least 0.3 of the largest (near the peaks the current is
# too small to divide by the slope)
INPUT_POINTS = 64
INPUT_LOAD_F = 2.03e-12
INPUT_MIN_SLOPE = 0.3
INPUT_MERGE_V = 2e-3


def input_capacitance(values, source="input"):
    """Capacitance that each switch input draws beyond its sampling capacitor, c = i / (dv/dt) - Cs,
    over the input level, one table while the input rises and one while it falls; p and n reads
    of the same level and direction are averaged."""
    reads = []
    for side in ("p", "n"):
        level = series(values, f"input_{side}", INPUT_POINTS, source)
        current = series(values, f"current_{side}", INPUT_POINTS, source)
        slope = series(values, f"slope_{side}", INPUT_POINTS, source)
        reads += list(zip(level, current, slope))
    steepest = max(abs(s) for _, _, s in reads)
    if steepest == 0:
        raise BlockError(f"{source}: the input never moves")
    tables = {}
    for direction, sign in (("rise", 1), ("fall", -1)):
        kept = sorted((v, i / s - INPUT_LOAD_F) for v, i, s in reads
                      if sign * s >= INPUT_MIN_SLOPE * steepest)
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


STATIC_POINTS = 7
ZERO = 3


def static_transfer(values, cp_ratio, source="static"):
    """Offset, the amplifier's gain over its output, the injection over the input and the
    settling left at 80 ns, from held outputs at seven dc inputs."""
    vd = series(values, "vd", STATIC_POINTS, source)
    vout = series(values, "vout", STATIC_POINTS, source)
    vsum = series(values, "vsum", STATIC_POINTS, source)
    if abs(vd[ZERO]) > 1e-3:
        raise BlockError(f"{source}: level {ZERO} is {vd[ZERO]:.4g} V, not zero")
    if not 0 < cp_ratio < 1:
        raise BlockError(f"{source}: summing-node ratio {cp_ratio:.4g} out of range")
    feedback = 1 / (1 + cp_ratio)
    offset = vout[ZERO]

    # secant gain about the zero level
    gain = []
    for k in range(STATIC_POINTS):
        if k == ZERO:
            gain.append(None)
            continue
        error = vsum[k] - vsum[ZERO]
        if error == 0:
            raise BlockError(f"{source}: no summing-node error at level {k}")
        gain.append(abs((vout[k] - vout[ZERO]) / error))
    gain[ZERO] = 0.5 * (gain[ZERO - 1] + gain[ZERO + 1])
    for k, value in enumerate(gain):
        if not 10 < value < 1e7:
            raise BlockError(f"{source}: amplifier gain {value:.4g} at level {k} out of range")

    # what the gain and the offset leave is the charge injected over the input
    inject = []
    for k in range(STATIC_POINTS):
        closed = vd[k] / (1 + 1 / (gain[k] * feedback))
        inject.append(vout[k] - offset - closed)

    early = need(values, "settle_early", source)
    late = need(values, "settle_late", source)
    if abs(late) < 0.1:
        raise BlockError(f"{source}: stretched hold at {late:.4g} V, not a full level")
    settle = (late - early) / late

    order = sorted(range(STATIC_POINTS), key=lambda k: vd[k])
    by_output = sorted(range(STATIC_POINTS), key=lambda k: vout[k])
    return {
        "vd_v": [vd[k] for k in order],
        "inject_mv": [inject[k] * 1e3 for k in order],
        "vout_v": [vout[k] for k in by_output],
        "gain_vv": [gain[k] for k in by_output],
        "feedback": feedback,
        "offset_mv": offset * 1e3,
        "settle_frac": settle,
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
