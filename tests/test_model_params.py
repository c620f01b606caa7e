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


STATIC_LEVELS = [0.5, 1 / 3, 1 / 6, -1 / 6, -1 / 3, -0.5]


def static_values(gain, cp_ratio, inject, offset, settle, levels=STATIC_LEVELS):
    # thirteen reads in the deck's order, each level between two zero reads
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
    assert result["gain_vv"] == pytest.approx([4000.0] * 7, rel=1e-6)
    assert result["settle_frac"] == pytest.approx(2e-4)
    assert result["static_error_uv"] == pytest.approx(0.0, abs=1e-6)
    assert result["vd_v"][0] == pytest.approx(-0.5) and result["vd_v"][-1] == pytest.approx(0.5)
    # a known injected charge: 0.2 mV on 2 pF is 0.4 fC at full scale, odd in the input
    assert result["inject_mv"][0] == pytest.approx(-0.2, abs=1e-6)
    assert result["inject_mv"][-1] == pytest.approx(0.2, abs=1e-6)
    assert result["inject_mv"][3] == pytest.approx(0.0, abs=1e-9)


def test_static_gain_halved_is_seen():
    values = static_values(2000.0, 0.25, lambda vd: 0.0, 0.0, 0.0)
    assert model_params.static_transfer(values, 0.25)["gain_vv"][0] == pytest.approx(2000.0, rel=1e-6)


def test_static_gain_falls_at_both_ends_without_an_even_part():
    # a summing-node error of y / 4000 + y**3 / 400: the gain falls to 3636 at +-0.5 V alike, and
    # the fitted curve is the same at both ends
    values = static_values(4000.0, 0.25, lambda vd: 0.0, 0.0, 0.0)
    for k in range(13):
        y = values[f"vd_{k}"] + values[f"verr_{k}"]
        values[f"vsum_{k}"] = 1e-4 - (y / 4000 + y ** 3 / 400)
    gain = model_params.static_transfer(values, 0.25)["gain_vv"]
    assert gain[0] == pytest.approx(gain[-1], rel=1e-6)
    assert gain[0] == pytest.approx(1 / (1 / 4000 + 0.25 / 400), rel=1e-3)
    assert gain[3] == pytest.approx(4000.0, rel=1e-3)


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
    del values["vsum_12"]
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
    "+gain_0=1e12", "+gain_1=1e12",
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


@pytest.mark.parametrize("missing", ["+feedback=1", "+settle_frac=0", "+cs=2e-12", "+comp_noise=0", "+gain_1=1e12"])
def test_model_missing_parameter_stops(tmp_path, missing):
    # each parameter comes from a block run, and the model has no default to fall back on
    result = run_model(tmp_path, [arg for arg in NEUTRAL if arg != missing], check=False)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert missing.split("=")[0].lstrip("+").split("_")[0] in result.stdout + result.stderr


def test_model_full_parameter_set_runs(tmp_path):
    held = run_model(tmp_path, NEUTRAL)
    assert spectrum.amplitude(held, 31) == pytest.approx(0.5, rel=2e-3)
