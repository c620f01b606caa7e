import math
import os
import subprocess

import numpy as np
import pytest

from meas import model_params, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ron_values(ron_p, ron_n):
    values = {}
    for k in range(11):
        values[f"vin_p_{k}"] = 0.35 + 0.05 * k
        values[f"vin_n_{k}"] = 0.85 - 0.05 * k
        values[f"ron_p_{k}"] = ron_p(0.35 + 0.05 * k)
        values[f"ron_n_{k}"] = ron_n(0.85 - 0.05 * k)
    return values


STATIC_LEVELS = [0.5, 0.375, 0.25, 0.125, -0.125, -0.25, -0.375, -0.5]


def static_values(gain, cp_ratio, inject, offset, settle, levels=STATIC_LEVELS):
    # seventeen reads in the deck's order, each level between two zero reads
    feedback = 1 / (1 + cp_ratio)
    values = {}
    reads = [0.0]
    for level in levels:
        reads += [level, 0.0]
    for k, vd in enumerate(reads):
        vout = vd / (1 + 1 / (gain * feedback)) + inject(vd) + offset
        values[f"vd_{k}"] = vd
        values[f"verr_{k}"] = vout - vd
        values[f"vsum_{k}"] = 1e-4 - (vout - offset) / gain
    values["settle_late"] = 0.5
    values["settle_drift"] = 0.5 * settle
    return values


def test_figures_reads_echo_lines():
    text = "Circuit: x\nron_p_0 = 12.5\nnoise = 1e-6 V\ncs_f = 2e-12\n"
    assert model_params.figures(text, "t") == {"ron_p_0": 12.5, "cs_f": 2e-12}


def test_figures_failed_measure_voids_the_log():
    with pytest.raises(model_params.BlockError):
        model_params.figures("meas tran p0 failed!\nron_p_0 = 12.5\n", "t")


def test_figures_gmin_stepping_is_not_a_failure():
    text = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
            "Note: Source stepping completed\nidle_i_0 = 1e-9\n")
    assert model_params.figures(text, "t") == {"idle_i_0": 1e-9}
    with pytest.raises(model_params.BlockError):
        model_params.figures(text + "Warning: source stepping failed\n", "t")


def test_figures_garbled_value_fails():
    with pytest.raises(model_params.BlockError):
        model_params.figures("ron_p_0 = 12.5.3\n", "t")
    with pytest.raises(model_params.BlockError):
        model_params.figures("ron_p_0 = nan\n", "t")


def test_on_resistance_known_values():
    vin, ron_p, ron_n = model_params.on_resistance(ron_values(lambda v: 10 + 20 * v, lambda v: 30 - 4 * v))
    assert vin[0] == pytest.approx(0.35) and vin[-1] == pytest.approx(0.85)
    assert ron_p[0] == pytest.approx(17.0) and ron_p[-1] == pytest.approx(27.0)
    # the n table is put on the rising input axis
    assert ron_n[0] == pytest.approx(28.6) and ron_n[-1] == pytest.approx(26.6)


def test_on_resistance_missing_or_negative_fails():
    values = ron_values(lambda v: 12.0, lambda v: 12.0)
    del values["ron_n_4"]
    with pytest.raises(model_params.BlockError):
        model_params.on_resistance(values)
    values = ron_values(lambda v: 12.0, lambda v: -1.0)
    with pytest.raises(model_params.BlockError):
        model_params.on_resistance(values)


def test_static_known_gain_injection_offset_and_settling():
    def inject(vd):
        return 0.2e-3 * (vd / 0.5) ** 3

    result = model_params.static_transfer(static_values(4000.0, 0.25, inject, 0.1e-3, 2e-4), 0.25)
    assert result["feedback"] == pytest.approx(0.8)
    assert result["offset_mv"] == pytest.approx(0.1, abs=1e-9)
    assert result["gain_vv"] == pytest.approx([4000.0] * 9, rel=1e-6)
    assert result["settle_frac"] == pytest.approx(2e-4)
    assert result["static_error_uv"] == pytest.approx(0.0, abs=1e-6)
    assert result["vd_v"][0] == pytest.approx(-0.5) and result["vd_v"][-1] == pytest.approx(0.5)
    # a known injected charge: 0.2 mV on 2 pF is 0.4 fC at full scale, odd in the input
    assert result["inject_mv"][0] == pytest.approx(-0.2, abs=1e-6)
    assert result["inject_mv"][-1] == pytest.approx(0.2, abs=1e-6)
    assert result["inject_mv"][4] == pytest.approx(0.0, abs=1e-9)


def test_static_gain_halved_is_seen():
    values = static_values(2000.0, 0.25, lambda vd: 0.0, 0.0, 0.0)
    assert model_params.static_transfer(values, 0.25)["gain_vv"][0] == pytest.approx(2000.0, rel=1e-6)


def test_static_gain_falls_at_both_ends_without_an_even_part():
    # a summing-node error of y / 4000 + y**3 / 400: the gain falls to 3636 at +-0.5 V alike, and
    # the fitted curve is the same at both ends
    values = static_values(4000.0, 0.25, lambda vd: 0.0, 0.0, 0.0)
    for k in range(17):
        y = values[f"vd_{k}"] + values[f"verr_{k}"]
        values[f"vsum_{k}"] = 1e-4 - (y / 4000 + y ** 3 / 400)
    gain = model_params.static_transfer(values, 0.25)["gain_vv"]
    assert gain[0] == pytest.approx(gain[-1], rel=1e-6)
    assert gain[0] == pytest.approx(1 / (1 / 4000 + 0.25 / 400), rel=1e-3)
    assert gain[4] == pytest.approx(4000.0, rel=1e-3)


def test_static_order_of_levels_does_not_matter():
    def inject(vd):
        return 0.2e-3 * (vd / 0.5) ** 3

    forward = model_params.static_transfer(static_values(4000.0, 0.25, inject, 0.1e-3, 0.0), 0.25)
    reverse = model_params.static_transfer(static_values(4000.0, 0.25, inject, 0.1e-3, 0.0,
                                                         STATIC_LEVELS[::-1]), 0.25)
    for key in ("vd_v", "inject_mv", "vout_v", "gain_vv"):
        assert reverse[key] == pytest.approx(forward[key], rel=1e-9, abs=1e-12)


def test_static_zero_reads_spread_is_stated():
    values = static_values(4000.0, 0.25, lambda vd: 0.0, 0.0, 0.0)
    values["verr_4"] += 2e-6
    assert model_params.static_transfer(values, 0.25)["static_error_uv"] == pytest.approx(2.0, rel=1e-6)


def test_static_no_zero_reads_or_flat_hold_fails():
    values = static_values(4000.0, 0.25, lambda vd: 0.0, 0.0, 0.0)
    values["vd_2"] = 0.1
    with pytest.raises(model_params.BlockError):
        model_params.static_transfer(values, 0.25)
    values = static_values(4000.0, 0.25, lambda vd: 0.0, 0.0, 0.0)
    del values["vsum_16"]
    with pytest.raises(model_params.BlockError):
        model_params.static_transfer(values, 0.25)
    values = static_values(4000.0, 0.25, lambda vd: 0.0, 0.0, 0.0)
    values["settle_late"] = 0.0
    with pytest.raises(model_params.BlockError):
        model_params.static_transfer(values, 0.25)
    with pytest.raises(model_params.BlockError):
        model_params.static_transfer(static_values(4000.0, 0.25, lambda vd: 0.0, 0.0, 0.0), 0.0)


# a full parameter set that leaves the track as a first-order low-pass through 200 ohm into 2 pF
NEUTRAL = [
    "+source_ohm=200", "+bottom_ohm=0", "+cs=2e-12", "+noise=0", "+feedback=1", "+offset=0", "+settle_frac=0",
    "+trim_step=0.45e-3", "+comp_offset=0", "+comp_noise=0",
    "+vin_0=0.3", "+vin_1=0.9", "+ron_p_0=0", "+ron_p_1=0", "+ron_n_0=0", "+ron_n_1=0", "+top_0=0", "+top_1=0",
    "+rise_v_0=0.3", "+rise_v_1=0.9", "+rise_0=0", "+rise_1=0", "+fall_v_0=0.3", "+fall_v_1=0.9", "+fall_0=0",
    "+fall_1=0", "+vd_0=-1", "+vd_1=1", "+inject_0=0", "+inject_1=0", "+vout_0=-1", "+vout_1=1",
    "+gain_0=1e12", "+gain_1=1e12", "+kick_time=12e-9", "+gate_in_0=0", "+gate_in_1=2", "+gate_0=0", "+gate_1=2",
    "+kick_0=0", "+kick_1=2", "+idle_over_0=0", "+idle_over_1=2",
    "+idle_lag_0=-1", "+idle_lag_1=1", "+idle_i_0=0", "+idle_i_1=0", "+idle_i_2=0", "+idle_i_3=0",
    "+idle_c_0=1e-15", "+idle_c_1=1e-15", "+idle_cfix_0=1e-15", "+idle_cfix_1=1e-15",
]


def run_model(tmp_path, args, samples=64, cycles=31, check=True):
    # the first of two equal plusargs counts, so a case's own come before the neutral set
    binary = str(tmp_path / "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model", "th_model.sv"),
                    os.path.join(ROOT, "model", "th_record_tb.sv")], check=True)
    output = str(tmp_path / "record.txt")
    result = subprocess.run(["vvp", "-n", binary, f"+samples={samples}", f"+cycles={cycles}", f"+out={output}"] + args,
                            capture_output=True, text=True)
    if not check:
        return result
    assert result.returncode == 0, result.stdout + result.stderr
    return np.loadtxt(output)


def test_model_track_is_first_order(tmp_path):
    # 5 kohm in 2 pF: the held amplitude is that of a first-order low-pass at 31/64 fs
    args = ["+cs=2e-12", "+vin_0=0.3", "+vin_1=0.9", "+ron_p_0=4800", "+ron_p_1=4800",
            "+ron_n_0=4800", "+ron_n_1=4800"]
    held = run_model(tmp_path, args + NEUTRAL)
    tau = 5000 * 2e-12
    omega = 2 * math.pi * 31 / 64 * 5e6
    assert spectrum.amplitude(held, 31) == pytest.approx(0.5 / math.sqrt(1 + (omega * tau) ** 2), rel=2e-3)


def test_model_gain_and_offset(tmp_path):
    # a gain of 100 at feedback 0.5 takes 2% off the sample; the offset adds to every sample
    args = ["+vout_0=-1", "+vout_1=1", "+gain_0=100", "+gain_1=100", "+feedback=0.5", "+offset=0.01"]
    held = run_model(tmp_path, args + NEUTRAL)
    assert held.mean() == pytest.approx(0.01, abs=1e-4)
    assert spectrum.amplitude(held, 31) == pytest.approx(0.5 / 1.02, rel=1e-3)


def test_top_plate_known_capacitance():
    values = {}
    for k in range(11):
        values[f"top_v_{k}"] = 0.35 + 0.05 * k
        values[f"top_f_{k}"] = 140e-15 + 10e-15 * k
    top = model_params.top_plate(values, [0.35 + 0.05 * k for k in range(11)])
    assert top[0] == pytest.approx(140.0) and top[-1] == pytest.approx(240.0)
    values["top_f_5"] = 2e-12
    with pytest.raises(model_params.BlockError):
        model_params.top_plate(values, [0.35 + 0.05 * k for k in range(11)])


def input_values(rise_f, fall_f):
    # the 18 reads a side of the input deck: p ramps up to nine levels and then down to them at
    # 4 mV/ns, n mirrors it about 0.6 V, and each side keeps the current of its capacitance
    values = {}
    levels = [0.40 + 0.05 * j for j in range(9)]
    for k, (level, sign) in enumerate([(v, 1) for v in levels] + [(v, -1) for v in levels]):
        for side, mirror in (("p", 1), ("n", -1)):
            vin = level if mirror == 1 else 1.2 - level
            slope = sign * mirror * 4e6
            cap = rise_f(vin) if slope > 0 else fall_f(vin)
            values[f"input_{side}_{k}"] = vin
            values[f"slope_{side}_{k}"] = slope
            values[f"kept_{side}_{k}"] = cap * slope
    return values


def test_input_capacitance_known_values():
    tables = model_params.input_capacitance(input_values(lambda v: 300e-15 + 100e-15 * (v - 0.6), lambda v: 250e-15))
    assert tables["rise_v"] == pytest.approx([0.40 + 0.05 * j for j in range(9)])
    assert tables["fall_v"] == pytest.approx([0.40 + 0.05 * j for j in range(9)])
    for level, cap in zip(tables["rise_v"], tables["rise_ff"]):
        assert cap == pytest.approx(300 + 100 * (level - 0.6), abs=1e-6)
    assert tables["fall_ff"] == pytest.approx([250.0] * 9)


def test_input_capacitance_p_and_n_averaged():
    # the p side alone draws 40 fF more while rising; the table holds the mean of both sides
    values = input_values(lambda v: 300e-15, lambda v: 300e-15)
    for k in range(9):
        values[f"kept_p_{k}"] += 40e-15 * values[f"slope_p_{k}"]
    tables = model_params.input_capacitance(values)
    assert tables["rise_ff"] == pytest.approx([320.0] * 9)
    assert tables["fall_ff"] == pytest.approx([300.0] * 9)


def test_input_capacitance_missing_or_garbled_fails():
    values = input_values(lambda v: 300e-15, lambda v: 300e-15)
    del values["kept_n_17"]
    with pytest.raises(model_params.BlockError):
        model_params.input_capacitance(values)
    values = input_values(lambda v: 300e-15, lambda v: 300e-15)
    values["kept_p_5"] = 1e-3
    with pytest.raises(model_params.BlockError):
        model_params.input_capacitance(values)
    values = input_values(lambda v: 300e-15, lambda v: 300e-15)
    values["slope_n_3"] = 1e3
    with pytest.raises(model_params.BlockError):
        model_params.input_capacitance(values)


def test_model_input_capacitance_lag(tmp_path):
    # with the switch and its capacitor fast, the held sample is the input less 200 ohm times the
    # current of the input capacitance: the same capacitance both ways lags the difference by r c,
    # and one that draws only while the input rises lags it by r c / 2, as one side rises while
    # the other falls
    omega = 2 * math.pi * 31 / 64 * 5e6
    fast = ["+cs=1e-15", "+vin_0=0.3", "+vin_1=0.9", "+ron_p_0=0", "+ron_p_1=0", "+ron_n_0=0", "+ron_n_1=0"]
    both = [f"+{d}_v_{k}={v}" for d in ("rise", "fall") for k, v in enumerate((0.3, 0.9))]
    both += [f"+{d}_{k}=100e-12" for d in ("rise", "fall") for k in range(2)]
    held = run_model(tmp_path, fast + both + NEUTRAL)
    assert spectrum.amplitude(held, 31) == pytest.approx(0.5 * math.sqrt(1 + (omega * 200 * 100e-12) ** 2), rel=2e-3)
    rising = [f"+rise_v_{k}={v}" for k, v in enumerate((0.3, 0.9))] + [f"+rise_{k}=100e-12" for k in range(2)]
    held = run_model(tmp_path, fast + rising + NEUTRAL)
    assert spectrum.amplitude(held, 31) == pytest.approx(0.5 * math.sqrt(1 + (omega * 100 * 100e-12) ** 2), rel=2e-3)


@pytest.mark.parametrize("missing", ["+feedback=1", "+settle_frac=0", "+cs=2e-12", "+comp_noise=0", "+gain_1=1e12",
                                     "+kick_time=12e-9", "+kick_1=2", "+idle_i_3=0"])
def test_model_missing_parameter_stops(tmp_path, missing):
    # each parameter comes from a block run, and the model has no default to fall back on
    result = run_model(tmp_path, [arg for arg in NEUTRAL if arg != missing], check=False)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert missing.split("=")[0].lstrip("+").split("_")[0] in result.stdout + result.stderr


def test_model_full_parameter_set_runs(tmp_path):
    held = run_model(tmp_path, NEUTRAL)
    assert spectrum.amplitude(held, 31) == pytest.approx(0.5, rel=2e-3)


def idle_values(conductance, whole=40e-15, fixed=35e-15):
    # a charging current of conductance times lag at every overdrive
    values = {}
    over = [0.1 + 0.05 * j for j in range(21)]
    lags = [-0.32, -0.16, -0.08, -0.04, -0.02, -0.01, -0.005, 0.0, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64]
    for j, level in enumerate(over):
        values[f"idle_over_{j}"] = level
        values[f"idle_c_{j}"] = whole
        values[f"idle_cfix_{j}"] = fixed
    for k, lag in enumerate(lags):
        values[f"idle_lag_{k}"] = lag
        for j, level in enumerate(over):
            values[f"idle_i_{21 * k + j}"] = conductance(level) * lag
    return values


def gate_params(gate=lambda v: v - 0.05, kick=lambda v: 0.0, kick_time=0.0):
    levels = [0.25 + 0.05 * j for j in range(15)]
    return {"gate_in_v": levels, "gate_v": [gate(v) for v in levels], "kick_v": [kick(v) for v in levels],
            "kick_time_ns": kick_time * 1e9}


def idle_params(conductance, whole=40e-15, fixed=35e-15, **gate):
    params = model_params.idle_node(idle_values(conductance, whole, fixed))
    params.update(gate_params(**gate))
    return params


def test_idle_node_known_values():
    params = model_params.idle_node(idle_values(lambda over: 1e-5 * over))
    assert params["idle_over_v"][0] == pytest.approx(0.1) and params["idle_over_v"][-1] == pytest.approx(1.1)
    assert params["idle_c_ff"] == pytest.approx([40.0] * 21)
    assert params["idle_cfix_ff"] == pytest.approx([35.0] * 21)
    # lag 0.64 V at overdrive 1.1 V: 11 uS times 0.64 V
    assert params["idle_i_ua"][-1] == pytest.approx(7.04)


@pytest.mark.parametrize("name, value", [
    ("idle_i_300", None),
    ("idle_lag_7", 0.001),
    ("idle_cfix_4", 50e-15),
    ("idle_over_3", 0.1),
])
def test_idle_node_missing_or_garbled_fails(name, value):
    values = idle_values(lambda over: 1e-5)
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(model_params.BlockError):
        model_params.idle_node(values)


def gate_values(gate, kick):
    # p reads at the input levels, n reads mirrored, the idle node the higher of the two
    values = {}
    for k in range(18):
        level = 0.264 + 0.05 * k if k < 9 else 0.536 + 0.05 * (k - 9)
        for side, v in (("p", level), ("n", 1.2 - level)):
            values[f"start_{side}_{k}"] = v
            values[f"gate_{side}_{k}"] = gate(v)
            values[f"node_a_{side}_{k}"] = kick(v) if k % 2 else -0.5
            values[f"node_b_{side}_{k}"] = -0.5 if k % 2 else kick(v)
    values["kick_time"] = 9e-9
    return values


def test_gate_levels_known_values():
    tables = model_params.gate_levels(gate_values(lambda v: 0.94 * v - 0.05, lambda v: 0.1 + 0.01 * v))
    assert len(tables["gate_in_v"]) == 18
    assert tables["gate_in_v"][0] == pytest.approx(0.264) and tables["gate_in_v"][-1] == pytest.approx(0.936)
    assert tables["gate_v"] == pytest.approx([0.94 * v - 0.05 for v in tables["gate_in_v"]])
    assert tables["kick_v"] == pytest.approx([0.1 + 0.01 * v for v in tables["gate_in_v"]])
    assert tables["kick_time_ns"] == pytest.approx(9.0)


def test_gate_levels_without_a_boosting_branch_fails():
    values = gate_values(lambda v: v - 0.05, lambda v: 0.1)
    values["node_a_p_4"] = values["node_b_p_4"] - 0.1
    with pytest.raises(model_params.BlockError):
        model_params.gate_levels(values)
    values = gate_values(lambda v: v - 0.05, lambda v: 0.1)
    del values["gate_n_17"]
    with pytest.raises(model_params.BlockError):
        model_params.gate_levels(values)
    values = gate_values(lambda v: v - 0.05, lambda v: 0.1)
    values["kick_time"] = 0.0
    with pytest.raises(model_params.BlockError):
        model_params.gate_levels(values)


def test_idle_node_relaxes_with_its_time_constant():
    # 1 uS into 40 fF: the lag left after the kick decays with 40 ns, and only the fixed part of
    # the capacitance draws from the gate
    node = model_params.IdleNode(idle_params(lambda over: 1e-6, kick=lambda v: 0.1))
    start = node.kick(0.6)
    assert start == pytest.approx(0.1)
    lag = 0.55 - start
    level = start
    for _ in range(80):
        level = node.step(level, 0.6, 0.6, 0.25e-9)
    assert 0.55 - level == pytest.approx(lag * math.exp(-20e-9 / 40e-9), rel=1e-9)
    draws = node.draw([0.6] * 5, 0.25e-9)
    assert draws[0] == pytest.approx(35e-15 * 1e-6 * lag / 40e-15, rel=1e-2)


def test_idle_node_holds_while_the_gate_rises():
    node = model_params.IdleNode(idle_params(lambda over: 1e-6, kick=lambda v: 0.1, kick_time=12e-9))
    draws = node.draw([0.6] * 60, 0.25e-9)
    assert draws[:48] == [0.0] * 48
    assert draws[48] == pytest.approx(35e-15 * 1e-6 * 0.45 / 40e-15, rel=1e-2)


def test_idle_node_on_a_ramp_lags_by_slope_over_conductance():
    # a ramp of 4 mV/ns through 10 uS: the lag settles at 4e6 * 35 fF / 10 uS = 14 mV, and the
    # node then draws its fixed capacitance times the slope
    node = model_params.IdleNode(idle_params(lambda over: 1e-5, kick=lambda v: v - 0.05))
    levels = [0.5 + 4e6 * 0.25e-9 * n for n in range(400)]
    level = node.kick(levels[0])
    for v0, v1 in zip(levels, levels[1:]):
        level = node.step(level, v0, v1, 0.25e-9)
    assert levels[-1] - 0.05 - level == pytest.approx(0.014, rel=1e-3)
    assert node.draw(levels, 0.25e-9)[-1] == pytest.approx(35e-15 * 4e6, rel=1e-3)


def test_input_capacitance_less_the_idle_node():
    # what the node draws at each read is taken off before the tables are made
    node = model_params.IdleNode(idle_params(lambda over: 1e-5 * max(over - 0.4, 0.0) + 1e-9))
    values = input_values(lambda v: 300e-15, lambda v: 300e-15)
    for side in "pn":
        for k in range(18):
            v = values[f"input_{side}_{k}"]
            s = values[f"slope_{side}_{k}"]
            times = np.arange(397) * 0.25e-9
            levels = v - s * np.clip(99e-9 - times, 0.0, 34e-9)
            values[f"kept_{side}_{k}"] += node.draw(list(levels), 0.25e-9)[-1]
    plain = model_params.input_capacitance(values)
    assert max(plain["rise_ff"]) > 301.0
    tables = model_params.input_capacitance(values, node)
    assert tables["rise_ff"] == pytest.approx([300.0] * 9, abs=1e-6)
    assert tables["fall_ff"] == pytest.approx([300.0] * 9, abs=1e-6)


def test_model_fast_idle_node_is_a_capacitance(tmp_path):
    # an idle node that follows the gate at once, with all its capacitance fixed, draws like a
    # plain capacitance at the input both ways
    omega = 2 * math.pi * 31 / 64 * 5e6
    fast = ["+cs=1e-15", "+vin_0=0.3", "+vin_1=0.9", "+ron_p_0=0", "+ron_p_1=0", "+ron_n_0=0", "+ron_n_1=0"]
    node = ["+idle_i_0=-1e3", "+idle_i_1=-1e3", "+idle_i_2=1e3", "+idle_i_3=1e3", "+idle_c_0=100e-12",
            "+idle_c_1=100e-12", "+idle_cfix_0=100e-12", "+idle_cfix_1=100e-12"]
    held = run_model(tmp_path, fast + node + NEUTRAL)
    assert spectrum.amplitude(held, 31) == pytest.approx(0.5 * math.sqrt(1 + (omega * 200 * 100e-12) ** 2), rel=2e-3)
