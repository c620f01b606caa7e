"""Parameters of the hold-path model, taken from the logs of its block runs."""

import math
import re

import numpy as np

ECHO = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

# ngspice moves on to source stepping when gmin stepping fails, and reports it if that fails too
STEPPING = re.compile(r"^warning: (dynamic|true) gmin stepping failed$")


class BlockError(Exception):
    pass


def figures(text, source):
    """Every "name = number" line of an ngspice log; a failed measure voids the log."""
    for line in text.splitlines():
        lowered = line.strip().lower()
        if STEPPING.match(lowered):
            continue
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


# idle branch: charging current over 21 overdrives and 16 lags, capacitance over the overdrives
IDLE_OVER = 21
IDLE_LAGS = 16


def idle_node(values, source="idle"):
    """Charging current of the idle branch's p node over the switch gate's rise above vdd and the
    node's lag behind the gate, and the node's capacitance to every node and to every node but the
    gate and its well."""
    over = series(values, "idle_over", IDLE_OVER, source)
    lags = series(values, "idle_lag", IDLE_LAGS, source)
    current = series(values, "idle_i", IDLE_OVER * IDLE_LAGS, source)
    whole = series(values, "idle_c", IDLE_OVER, source)
    fixed = series(values, "idle_cfix", IDLE_OVER, source)
    for axis, name in ((over, "overdrives"), (lags, "lags")):
        if any(b <= a for a, b in zip(axis, axis[1:])):
            raise BlockError(f"{source}: the {name} do not rise")
    if 0.0 not in lags:
        raise BlockError(f"{source}: no read at zero lag")
    for c, f in zip(whole, fixed):
        if not 0 < f <= c < 1e-12:
            raise BlockError(f"{source}: node capacitance {f:.4g} and {c:.4g} F out of range")
    for value in current:
        if not abs(value) < 1e-2:
            raise BlockError(f"{source}: charging current {value:.4g} A out of range")
    return {
        "idle_over_v": over,
        "idle_lag_v": lags,
        "idle_i_ua": [value * 1e6 for value in current],
        "idle_c_ff": [value * 1e15 for value in whole],
        "idle_cfix_ff": [value * 1e15 for value in fixed],
    }


# gate reads: eighteen a side, once the gate has risen and with the input still flat; p and n
# levels lie within 10 mV of each other, distinct levels 22 mV apart at least
GATE_READS = 18
GATE_MERGE_V = 10e-3


def gate_levels(values, source="input"):
    """The time into track at which the switch gate has risen, and the gate's level above vdd and
    the idle branch's p node above vdd at that time, both over the input level; p and n reads of
    the same level are averaged."""
    kick_time = need(values, "kick_time", source)
    if not 0 < kick_time < 60e-9:
        raise BlockError(f"{source}: gate rise {kick_time:.4g} s into track out of range")
    reads = []
    for side in ("p", "n"):
        start = series(values, f"start_{side}", GATE_READS, source)
        gate = series(values, f"gate_{side}", GATE_READS, source)
        node_a = series(values, f"node_a_{side}", GATE_READS, source)
        node_b = series(values, f"node_b_{side}", GATE_READS, source)
        for v, g, a, b in zip(start, gate, node_a, node_b):
            if abs(a - b) < 0.2:
                raise BlockError(f"{source}: p nodes {a:.4g} and {b:.4g} V at {v:.4g} V, no idle branch")
            if not -0.5 < g < 1.5:
                raise BlockError(f"{source}: gate {g:.4g} V above vdd out of range")
            reads.append((v, g, max(a, b)))
    levels, gates, kicks = [], [], []
    for v, g, k in sorted(reads):
        if levels and v - levels[-1][-1] < GATE_MERGE_V:
            levels[-1].append(v)
            gates[-1].append(g)
            kicks[-1].append(k)
        else:
            levels.append([v])
            gates.append([g])
            kicks.append([k])
    if len(levels) < 2:
        raise BlockError(f"{source}: fewer than two gate levels")
    return {
        "gate_in_v": [sum(group) / len(group) for group in levels],
        "gate_v": [sum(group) / len(group) for group in gates],
        "kick_v": [sum(group) / len(group) for group in kicks],
        "kick_time_ns": kick_time * 1e9,
    }


class IdleNode:
    """The model's idle node, stepped as in th_model.sv: its level above vdd, set once the gate has
    risen, and the current that its fixed capacitance draws from the gate."""

    def __init__(self, params):
        self.over = np.asarray(params["idle_over_v"], dtype=float)
        self.lags = np.asarray(params["idle_lag_v"], dtype=float)
        self.current = np.asarray(params["idle_i_ua"], dtype=float).reshape(len(self.lags), len(self.over)) * 1e-6
        self.whole = np.asarray(params["idle_c_ff"], dtype=float) * 1e-15
        self.fixed = np.asarray(params["idle_cfix_ff"], dtype=float) * 1e-15
        self.levels = np.asarray(params["gate_in_v"], dtype=float)
        self.gate = np.asarray(params["gate_v"], dtype=float)
        self.kicked = np.asarray(params["kick_v"], dtype=float)
        self.kick_time = params["kick_time_ns"] * 1e-9

    def rise(self, vin):
        return float(np.interp(vin, self.levels, self.gate))

    def kick(self, vin):
        return float(np.interp(vin, self.levels, self.kicked))

    def capacitance(self, over):
        return float(np.interp(over, self.over, self.whole)), float(np.interp(over, self.over, self.fixed))

    def charging(self, over, lag):
        i = min(max(int(np.searchsorted(self.over, over)) - 1, 0), len(self.over) - 2)
        j = min(max(int(np.searchsorted(self.lags, lag)) - 1, 0), len(self.lags) - 2)
        u = min(max((over - self.over[i]) / (self.over[i + 1] - self.over[i]), 0.0), 1.0)
        v = min(max((lag - self.lags[j]) / (self.lags[j + 1] - self.lags[j]), 0.0), 1.0)
        z = self.current
        return ((1 - v) * ((1 - u) * z[j, i] + u * z[j, i + 1])
                + v * ((1 - u) * z[j + 1, i] + u * z[j + 1, i + 1]))

    def step(self, node, v0, v1, h):
        over0, over1 = self.rise(v0), self.rise(v1)
        mid = 0.5 * (over0 + over1)
        slope = (over1 - over0) / h
        lag = over0 - node
        whole, fixed = self.capacitance(mid)
        current = self.charging(mid, lag)
        conductance = current / lag if abs(lag) > 1e-4 else self.charging(mid, 1e-4) / 1e-4
        if conductance > 0:
            settled = slope * fixed / conductance
            lag = settled + (lag - settled) * math.exp(-h * conductance / whole)
        else:
            lag = lag + (slope * fixed - current) / whole * h
        return over1 - lag

    def draw(self, levels, h):
        """Current that the node draws from the gate over a track that starts at the first of the
        input levels, given every h seconds; the draw at each step. The node holds its kicked level
        until the gate has risen."""
        node = self.kick(levels[0])
        draws = []
        for n, (v0, v1) in enumerate(zip(levels, levels[1:])):
            if (n + 1) * h <= self.kick_time * (1 + 1e-9):
                draws.append(0.0)
                continue
            following = self.step(node, v0, v1, h)
            draws.append(self.capacitance(self.rise(0.5 * (v0 + v1)))[1] * (following - node) / h)
            node = following
        return draws


# input current: eighteen reads a side, each 34 ns into a ramp of fixed slope, nine levels rising
# and nine falling
INPUT_READS = 18
INPUT_MERGE_V = 2e-3


# read time in the track and ramp, and the step of the idle node
INPUT_RAMP = 34e-9
INPUT_READ = 99e-9
NODE_STEP = 0.25e-9


def input_capacitance(values, node=None, source="input"):
    """Capacitance that each switch input draws beyond its sampling capacitor, and beyond the idle
    node if one is given, the current it keeps over the slope of the ramp, over the input level, one
    table while the input rises and one while it falls; p and n reads of the same level and
    direction are averaged."""
    reads = []
    for side in ("p", "n"):
        level = series(values, f"input_{side}", INPUT_READS, source)
        kept = series(values, f"kept_{side}", INPUT_READS, source)
        slope = series(values, f"slope_{side}", INPUT_READS, source)
        reads += list(zip(level, kept, slope))
    steepest = max(abs(s) for _, _, s in reads)
    if steepest == 0 or any(abs(s) < 0.5 * steepest for _, _, s in reads):
        raise BlockError(f"{source}: a read is not on a ramp")
    if node is not None:
        steps = int(round(INPUT_READ / NODE_STEP))
        times = np.arange(steps + 1) * NODE_STEP
        adjusted = []
        for v, i, s in reads:
            levels = v - s * np.clip(INPUT_READ - times, 0.0, INPUT_RAMP)
            adjusted.append((v, i - node.draw(list(levels), NODE_STEP)[-1], s))
        reads = adjusted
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


# static transfer: seventeen reads, eight levels each between two zero reads
STATIC_READS = 17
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
        f"+kick_time={params['kick_time_ns'] * 1e-9:.9g}",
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
        ("idle_over", params["idle_over_v"], 1), ("idle_lag", params["idle_lag_v"], 1),
        ("idle_i", params["idle_i_ua"], 1e-6), ("idle_c", params["idle_c_ff"], 1e-15),
        ("idle_cfix", params["idle_cfix_ff"], 1e-15),
        ("gate_in", params["gate_in_v"], 1), ("gate", params["gate_v"], 1), ("kick", params["kick_v"], 1),
    ]
    for name, table, scale in tables:
        args += [f"+{name}_{k}={value * scale:.9g}" for k, value in enumerate(table)]
    return args
