"""Model bench: block runs for the parameters, the model's records in Icarus, and the same
64-sample record on transistors, at one corner."""

import concurrent.futures
import json
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from meas import model_params, post, spectrum, table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# block runs for the parameters, then the transistor record
BLOCKS = {
    "ron": "benches/model/ron.sp",
    "bottom": "benches/model/bottom.sp",
    "input": "benches/model/input.sp",
    "static": "benches/model/static.sp",
    "noise": "benches/noise.sp",
    "trim": "benches/blocks/trim_dac.sp",
    "comparator": "benches/blocks/comparator.sp",
    "comparator_noise": "benches/blocks/comparator_noise.sp",
}
RECORD = "benches/sfdr.sp"

# the transistor record: first falling edge at 100 ns, twelve cycles skipped, 64 samples
FIRST = 100e-9
SKIP = 12
SAMPLES = 64
CYCLES = 31

# the long record on the model, near Nyquist
LONG_SAMPLES = 4096
LONG_CYCLES = 2039


def simulate(folder, name, path):
    """One deck through the sign-off header and netlist in its own folder; its log text."""
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(ROOT, path)) as handle:
        title, body = handle.read().split("\n", 1)
    run = os.path.abspath(os.path.join(folder, name))
    os.makedirs(run, exist_ok=True)
    deck = os.path.join(run, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {cells}\n{body.replace('$ROOT', ROOT)}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=run, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(run, f"{name}.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise model_params.BlockError(f"{name}: ngspice exit {result.returncode}")
    return text


def parameters(folder):
    logs = {name: simulate(folder, name, path) for name, path in BLOCKS.items()}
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
    params.update(model_params.input_capacitance(values["input"]))
    params.update(static)
    return params


def model_record(folder, params, samples, cycles, noise, name):
    """Held samples of the model for one coherent record."""
    folder = os.path.abspath(folder)
    binary = os.path.join(folder, "th_model.vvp")
    if not os.path.exists(binary):
        subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model", "th_model.sv"),
                        os.path.join(ROOT, "model", "th_record_tb.sv")], check=True)
    use = dict(params, noise_uv=params["noise_uv"] if noise else 0.0)
    output = os.path.join(folder, f"{name}.txt")
    args = model_params.plusargs(use) + [f"+samples={samples}", f"+cycles={cycles}", f"+skip={SKIP}",
                                         f"+out={output}", "+seed=7"]
    result = subprocess.run(["vvp", "-n", binary] + args, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower():
        raise model_params.BlockError(f"{name}: vvp failed")
    held = np.loadtxt(output)
    if held.size != samples or not np.all(np.isfinite(held)):
        raise model_params.BlockError(f"{name}: {held.size} samples, {samples} expected")
    return held


def transistor_record(folder):
    simulate(folder, "record", RECORD)
    waves = table.read(os.path.join(folder, "record", "sfdr.txt"), ["v(outp)", "v(outn)"])
    return post.record(waves, FIRST, SKIP, SAMPLES)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        # the transistor record, the longest deck, runs beside the block decks, one ngspice
        # thread each, so that the bench takes about the time of the longer of the two
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as record:
            pending = record.submit(transistor_record, folder)
            params = parameters(folder)
            with open(os.path.join(folder, "params.json"), "w") as handle:
                json.dump(params, handle, indent=1)

            # the transistor record is noiseless, so the model's record is taken without its noise
            model = model_record(folder, params, SAMPLES, CYCLES, False, "model_record")
            long = model_record(folder, params, LONG_SAMPLES, LONG_CYCLES, True, "model_long")
            transistors = pending.result()
    except (model_params.BlockError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    sfdr_model = spectrum.sfdr_db(model, CYCLES)
    sfdr_transistors = spectrum.sfdr_db(transistors, CYCLES)
    for name in ("source_ohm", "bottom_ohm", "cs_pf", "offset_mv", "settle_frac", "feedback",
                 "noise_uv", "trim_step_mv", "comp_offset_mv", "comp_noise_uv"):
        print(f"parameter {name} {params[name]:.6g}")
    print(f"parameter ron_p_ohm {' '.join(f'{value:.4g}' for value in params['ron_p_ohm'])}")
    print(f"parameter ron_n_ohm {' '.join(f'{value:.4g}' for value in params['ron_n_ohm'])}")
    print(f"parameter top_ff {' '.join(f'{value:.4g}' for value in params['top_ff'])}")
    for name in ("rise_v", "rise_ff", "fall_v", "fall_ff"):
        print(f"parameter {name} {' '.join(f'{value:.4g}' for value in params[name])}")
    print(f"parameter inject_mv {' '.join(f'{value:.4g}' for value in params['inject_mv'])}")
    print(f"parameter gain_vv {' '.join(f'{value:.4g}' for value in params['gain_vv'])}")
    print(f"sfdr_model_db = {sfdr_model:.6g}")
    print(f"sfdr_transistor_db = {sfdr_transistors:.6g}")
    print(f"sfdr_delta_db = {abs(sfdr_model - sfdr_transistors):.6g}")
    print(f"sndr_4096_db = {spectrum.sndr_db(long, LONG_CYCLES):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
