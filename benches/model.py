"""Model bench: block runs for the parameters, the model's records in Icarus, and the same
64-sample record on transistors, at one corner; at tt also a validation record on both at a tone
and amplitude from which no parameter is taken."""

import concurrent.futures
import json
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from meas import model_params, post, spectrum, table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# block runs for the parameters, longest first
BLOCKS = {
    "static": "benches/model/static.sp",
    "input": "benches/model/input.sp",
    "noise": "benches/noise.sp",
    "ron": "benches/model/ron.sp",
    "idle": "benches/model/idle.sp",
    "bottom": "benches/model/bottom.sp",
    "comparator_noise": "benches/blocks/comparator_noise.sp",
    "comparator": "benches/blocks/comparator.sp",
    "trim": "benches/blocks/trim_dac.sp",
}
RECORD = "benches/sfdr.sp"

# the transistor record: first falling edge at 100 ns, twelve cycles skipped, 64 samples of a
# 0.5 V differential tone
FIRST = 100e-9
SKIP = 12
SAMPLES = 64
CYCLES = 31
AMPLITUDE = 0.5

# the validation record at tt: the sfdr deck at 13/64 fs and 0.5 Vppd, a tone and amplitude from
# which no parameter is taken
VALIDATION_CYCLES = 13
VALIDATION_AMPLITUDE = 0.25
VALIDATION = {
    "sin(0.6 0.25 2.421875e6)": "sin(0.6 0.125 1.015625e6)",
    "sin(0.6 -0.25 2.421875e6)": "sin(0.6 -0.125 1.015625e6)",
}
VALIDATION_TITLE = "validation record of the hold path at mid code, fin = 13/64 fs, 0.5 Vppd"

# the long record on the model, near Nyquist
LONG_SAMPLES = 4096
LONG_CYCLES = 2039

# one ngspice process a deck, two at once, and a third at tt for the validation record
WORKERS = 2

# processor time of each deck, printed with the figures
CPU_SECONDS = {}


def simulate(folder, name, path, replace=None, title=None):
    """One deck through the sign-off header and netlist in its own folder; its log text. Each key of
    replace must stand in the deck exactly once."""
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(ROOT, path)) as handle:
        own_title, body = handle.read().split("\n", 1)
    for old, new in (replace or {}).items():
        if body.count(old) != 1:
            raise model_params.BlockError(f"{name}: {old!r} stands {body.count(old)} times in {path}")
        body = body.replace(old, new)
    run = os.path.abspath(os.path.join(folder, name))
    os.makedirs(run, exist_ok=True)
    deck = os.path.join(run, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title or own_title}\n.include {header}\n.include {cells}\n{body.replace('$ROOT', ROOT)}")
    log = os.path.join(run, f"{name}.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=run, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    with open(log) as handle:
        text = handle.read()
    if process.returncode != 0:
        raise model_params.BlockError(f"{name}: ngspice exit {process.returncode}")
    return text


def parameters(logs):
    values = {name: model_params.figures(text, name) for name, text in logs.items()}

    vin, ron_p, ron_n = model_params.on_resistance(values["ron"])
    cp_ratio = model_params.need(values["noise"], "noise_cp_ratio", "noise")
    static = model_params.static_transfer(values["static"], cp_ratio)
    bottom = model_params.need(values["bottom"], "bottom_diff_ohm", "bottom")
    cs = model_params.need(values["bottom"], "cs_f", "bottom")
    if not 1e-12 < cs < 4e-12:
        raise model_params.BlockError(f"bottom: sampling capacitance {cs:.4g} F out of range")

    params = {
        "vin_v": vin,
        "ron_p_ohm": ron_p,
        "ron_n_ohm": ron_n,
        "top_ff": model_params.top_plate(values["bottom"], vin),
        "source_ohm": 200.0,
        "bottom_ohm": bottom / 2,
        "cs_pf": cs * 1e12,
        "noise_uv": model_params.need(values["noise"], "noise_uv", "noise"),
        "trim_step_mv": model_params.need(values["trim"], "lsb_mv", "trim"),
        "comp_offset_mv": model_params.need(values["comparator"], "offset_mv", "comparator"),
        "comp_noise_uv": model_params.need(values["comparator_noise"], "noise_uv", "comparator_noise"),
    }
    params.update(model_params.idle_node(values["idle"]))
    params.update(model_params.gate_levels(values["input"]))
    params.update(model_params.input_capacitance(values["input"], model_params.IdleNode(params)))
    params.update(static)
    return params


def model_record(folder, params, samples, cycles, noise, name, amplitude=AMPLITUDE):
    """Held samples of the model for one coherent record of a tone of the given differential
    amplitude."""
    folder = os.path.abspath(folder)
    binary = os.path.join(folder, "th_model.vvp")
    if not os.path.exists(binary):
        subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model", "th_model.sv"),
                        os.path.join(ROOT, "model", "th_record_tb.sv")], check=True)
    use = dict(params, noise_uv=params["noise_uv"] if noise else 0.0)
    output = os.path.join(folder, f"{name}.txt")
    args = model_params.plusargs(use) + [f"+samples={samples}", f"+cycles={cycles}", f"+skip={SKIP}",
                                         f"+amplitude={amplitude / 2:.9g}", f"+out={output}", "+seed=7"]
    result = subprocess.run(["vvp", "-n", binary] + args, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower():
        raise model_params.BlockError(f"{name}: vvp failed")
    held = np.loadtxt(output)
    if held.size != samples or not np.all(np.isfinite(held)):
        raise model_params.BlockError(f"{name}: {held.size} samples, {samples} expected")
    return held


def transistor_record(folder, name=None, replace=None, title=None):
    simulate(folder, name or "record", RECORD, replace, title)
    waves = table.read(os.path.join(folder, name or "record", "sfdr.txt"), ["v(outp)", "v(outn)"])
    return post.record(waves, FIRST, SKIP, SAMPLES)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    validate = os.environ.get("SIGNOFF_CORNER") == "tt"
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS + validate) as pool:
            record = pool.submit(transistor_record, folder)
            if validate:
                validation = pool.submit(transistor_record, folder, "validation", VALIDATION, VALIDATION_TITLE)
            runs = {name: pool.submit(simulate, folder, name, path) for name, path in BLOCKS.items()}
            params = parameters({name: run.result() for name, run in runs.items()})
            with open(os.path.join(folder, "params.json"), "w") as handle:
                json.dump(params, handle, indent=1)

            # the transistor records are noiseless, so the model's are taken without its noise
            model = model_record(folder, params, SAMPLES, CYCLES, False, "model_record")
            long = model_record(folder, params, LONG_SAMPLES, LONG_CYCLES, True, "model_long")
            figures = {"model": post.tone(model, CYCLES, AMPLITUDE),
                       "transistors": post.tone(record.result(), CYCLES, AMPLITUDE)}
            if validate:
                held = model_record(folder, params, SAMPLES, VALIDATION_CYCLES, False, "model_validation",
                                    VALIDATION_AMPLITUDE)
                figures["validation_model"] = post.tone(held, VALIDATION_CYCLES, VALIDATION_AMPLITUDE)
                figures["validation_transistors"] = post.tone(validation.result(), VALIDATION_CYCLES,
                                                              VALIDATION_AMPLITUDE)
            sndr_long = spectrum.sndr_db(long, LONG_CYCLES)
    except (model_params.BlockError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("source_ohm", "bottom_ohm", "cs_pf", "offset_mv", "settle_frac", "feedback",
                 "noise_uv", "trim_step_mv", "comp_offset_mv", "comp_noise_uv", "static_error_uv", "kick_time_ns"):
        print(f"parameter {name} {params[name]:.6g}")
    for name in ("ron_p_ohm", "ron_n_ohm", "top_ff", "rise_v", "rise_ff", "fall_v", "fall_ff", "vd_v",
                 "inject_mv", "vout_v", "gain_vv", "idle_over_v", "idle_lag_v", "idle_c_ff", "idle_cfix_ff",
                 "gate_in_v", "gate_v", "kick_v"):
        print(f"parameter {name} {' '.join(f'{value:.4g}' for value in params[name])}")
    for name, seconds in CPU_SECONDS.items():
        print(f"cpu {name} {seconds / 60:.2f} min")
    print(f"cpu total {sum(CPU_SECONDS.values()) / 60:.2f} min")
    print(f"sfdr_model_db = {figures['model'][0]:.6g}")
    print(f"sfdr_transistor_db = {figures['transistors'][0]:.6g}")
    print(f"sfdr_delta_db = {abs(figures['model'][0] - figures['transistors'][0]):.6g}")
    print(f"amplitude_v = {figures['transistors'][2]:.6g}")
    print(f"sndr_4096_db = {sndr_long:.6g}")
    if validate:
        print(f"validation_sfdr_model_db = {figures['validation_model'][0]:.6g}")
        print(f"validation_sfdr_transistor_db = {figures['validation_transistors'][0]:.6g}")
        print(f"validation_delta_db = {abs(figures['validation_model'][0] - figures['validation_transistors'][0]):.6g}")
        print(f"validation_amplitude_v = {figures['validation_transistors'][2]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
