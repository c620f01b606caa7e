"""Result tables of the datasheet, written as reStructuredText from one sign-off run."""

import argparse
import csv
import json
import math
import os
import statistics
import sys
import textwrap
import tomllib

UNITS = {"uV": " µV", "deg": "°", "ohm": " Ω", "count": ""}
TOOLS = {"logic": "Icarus", "flow": "OpenROAD"}
EXTRACTED_MARK = "switch_core, extracted"

VIN_LISTS = [
    ("ron_p_ohm", "Ron, p switch (Ω)"),
    ("ron_n_ohm", "Ron, n switch (Ω)"),
    ("top_ff", "top-plate junctions and wiring (fF)"),
]
VD_LISTS = [("inject_mv", "injection, differential (mV)")]
VOUT_LISTS = [("gain_vv", "amplifier gain (V/V)")]
RISE_LISTS = [("rise_ff", "input capacitance beyond Cs, input rising (fF)")]
FALL_LISTS = [("fall_ff", "input capacitance beyond Cs, input falling (fF)")]
AXES = (("vin_v", "vin per side (V)", VIN_LISTS), ("rise_v", "vin per side, rising (V)", RISE_LISTS),
        ("fall_v", "vin per side, falling (V)", FALL_LISTS), ("vd_v", "vd (V)", VD_LISTS),
        ("vout_v", "vout (V)", VOUT_LISTS))
# what stands in, or what bounds a read, written beside the figures of these rows
STAND_IN = "extracted switch core off on the top plates, its phases and gates tied to their hold levels"
READS = "read at reltol 1e-3, 0.014 mV from reltol 1e-4 in a pair of top runs at tt"
BESIDE = {
    "offset": READS,
    "offset_mismatch": ("calibration logic's gates in Icarus, read at reltol 1e-3 with a 1 ns largest step, "
                        "0.013 mV from reltol 1e-4 in a pair of runs at tt with a 2 ns largest step"),
    "offset_precal": READS,
    "offset_precal_sigma": "calibration logic's gates in Icarus",
    "function_tt": READS,
    "function": READS,
    "noise": "in track a schematic 60/0.13 µm NMOS with an ideal gate source at vdd + 0.9·vin stands in for "
             "each input switch, and no switch core sits on the top plates in hold",
    "settling": "th_path alone, without the load of bistane's comparator on outp and outn, which lengthens "
                "the settling",
    "dm_stability": STAND_IN,
    "cm_stability": STAND_IN,
}
SCALARS = [
    ("source_ohm", "source resistance", "Ω"),
    ("bottom_ohm", "bottom-plate switch resistance, per side", "Ω"),
    ("feedback", "feedback factor in hold", ""),
    ("cs_pf", "sampling capacitance", "pF"),
    ("offset_mv", "offset", "mV"),
    ("settle_frac", "fraction of the step left 80 ns into hold", ""),
    ("trim_step_mv", "trim step", "mV"),
    ("noise_uv", "sampled differential noise, rms", "µV"),
    ("static_error_uv", "spread of the zero reads of the static deck", "µV"),
    ("comp_offset_mv", "comparator offset", "mV"),
    ("comp_noise_uv", "comparator noise, rms", "µV"),
]


class InputError(Exception):
    pass


# inputs

def load_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}")
    included = config.get("include")
    if not included:
        return config, []
    base = included if os.path.exists(included) else os.path.join(os.path.dirname(os.path.dirname(path)), included)
    locked, _ = load_config(base)
    return config, locked


def read_values(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no values file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5 or not fields[0] or not fields[1]:
                raise InputError(f"{path}:{number}: cannot parse {','.join(fields)!r}")
            row, where, value, unit, netlist = fields
            try:
                figure = float(value)
            except ValueError:
                raise InputError(f"{path}:{number}: {value!r} is not a number")
            if not math.isfinite(figure):
                raise InputError(f"{path}:{number}: {value!r} is not finite")
            if (row, where) in values:
                raise InputError(f"{path}:{number}: {row} at {where} given twice")
            values[(row, where)] = {"value": figure, "unit": unit, "netlist": netlist}
    if not values:
        raise InputError(f"{path}: no rows")
    return values


def read_figures(path, keys):
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, separator, value = line.partition(" = ")
            try:
                if not separator:
                    raise ValueError
                figures[name.strip()] = float(value)
            except ValueError:
                raise InputError(f"{path}:{number}: cannot parse {line.strip()!r}")
    missing = [key for key in keys if key not in figures]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return figures


def read_params(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError:
        raise InputError(f"{path}: missing")
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}")
    keys = [key for axis, _, lists in AXES for key in [axis] + [name for name, _ in lists]]
    keys += [key for key, _, _ in SCALARS]
    missing = [key for key in keys if key not in params]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    for axis, _, lists in AXES:
        for key in [axis] + [key for key, _ in lists]:
            if not isinstance(params[key], list) or not params[key]:
                raise InputError(f"{path}: {key} is not a list")
            if len(params[key]) != len(params[axis]):
                raise InputError(f"{path}: {key} has {len(params[key])} points against {len(params[axis])} in {axis}")
            number(path, key, *params[key])
    for key, _, _ in SCALARS:
        number(path, key, params[key])
    return params


def number(path, key, *values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{path}: {key} holds {value!r}, not a number")


# rows

def rows_of(config, origin, corners):
    rows = []
    for spec in config.get("spec", []):
        row = dict(spec)
        row["origin"] = origin
        row["at"] = spec.get("corners", corners)
        row["bench"] = spec["figure"].split(".")[0]
        rows.append(row)
    return rows


def margin(row, value):
    if "min" in row:
        return value - row["min"]
    if "max" in row:
        return row["max"] - value
    return None


def status(row, value):
    slack = margin(row, value)
    verdict = "printed" if slack is None else ("met" if slack >= 0 else "unmet")
    return f"stretch, {verdict}" if row.get("stretch") else verdict


def unit_of(row):
    unit = row.get("unit", "")
    return UNITS.get(unit, f" {unit}" if unit else "")


def label(row, quote):
    beside = BESIDE.get(row["name"])
    about = f"{row['about']} ({beside})" if beside else row["about"]
    return f"{about} ({quote}{row['name']}{quote})"


def limit_text(row):
    if "min" in row:
        return f"≥ {fmt(row['min'])}{unit_of(row)}"
    if "max" in row:
        return f"≤ {fmt(row['max'])}{unit_of(row)}"
    return "none"


def fmt(value, signed=False):
    if value == int(value) and abs(value) < 1e6:
        text = str(int(value))
    else:
        text = f"{value:.4g}"
        if "e" in text:
            text = f"{value:.6f}".rstrip("0")
    if signed and value > 0:
        text = "+" + text
    return text.replace("-", "−")


def sample_corner(where):
    return where.partition(" sample ")[0]


def sample_order(where):
    head, _, tail = where.rpartition(" ")
    return (head, int(tail)) if tail.isdigit() else (where, 0)


def check_complete(row, values, found):
    if "samples" not in row:
        missing = [corner for corner in row["at"] if (row["name"], corner) not in values]
        if missing:
            raise InputError(f"row {row['name']} has no figure at {', '.join(missing)}")
        return
    if row.get("statistic"):
        if len(found) != 1:
            raise InputError(f"row {row['name']} has {len(found)} figures, one statistic expected")
        return
    if len(found) != row["samples"]:
        raise InputError(f"row {row['name']} has {len(found)} of {row['samples']} samples")


def run_folders(where, row):
    if row.get("statistic"):
        corner = where.split(",")[0]
        return [f"{corner}_sample_{index}" for index in range(1, row["samples"] + 1)]
    return [where.replace(" sample ", "_sample_")]


def source(spec, row, where, entry):
    if row["bench"] == "model":
        return "model"
    if entry["netlist"] == "configured":
        if row["bench"] not in TOOLS:
            raise InputError(f"row {row['name']}: no tool known for bench {row['bench']}")
        return TOOLS[row["bench"]]
    if entry["netlist"] == "layout":
        return "extracted switch core alone"
    kinds = set()
    for folder in run_folders(where, row):
        path = os.path.join(spec, row["bench"], folder, "cells.spice")
        try:
            with open(path) as handle:
                cells = handle.read(4000)
        except OSError:
            raise InputError(f"{path}: missing, so the netlist of row {row['name']} is unknown")
        kinds.add("extracted core" if EXTRACTED_MARK in cells else "schematic")
    if len(kinds) != 1:
        raise InputError(f"row {row['name']} at {where} mixes {' and '.join(sorted(kinds))}")
    return kinds.pop()


def collect(spec, rows, values, benches):
    lines = []
    for row in rows:
        found = [where for (name, where) in values if name == row["name"]]
        if not found:
            ran = os.path.isdir(os.path.join(spec, row["bench"]))
            stops = sample_stops(spec, row) if "samples" in row and ran else []
            if stops:
                text = "; ".join(f"sample {index} {reason}" for index, reason in stops)
                lines.append({"row": row, "where": f"{row['samples']} samples", "missing": f"no figure, {text}"})
                continue
            if row["bench"] in benches or ran:
                raise InputError(f"row {row['name']} has no figure, though bench {row['bench']} is configured")
            lines.append({"row": row, "where": "every corner" if "corners" not in row else ", ".join(row["at"]),
                          "missing": f"not measured, no {row['bench']} bench in this run"})
            continue
        if "samples" in row:
            found = sorted(found, key=sample_order)
        else:
            found = list(row["at"])
        check_complete(row, values, found)
        for where in found:
            entry = values[(row["name"], where)]
            lines.append({"row": row, "where": where, "value": entry["value"], "source": source(spec, row, where, entry)})
    return lines


# offsets of the mismatch samples

def stop_reason(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        for line in handle:
            if "Timestep too small" in line:
                time = line.partition("time = ")[2].partition(",")[0]
                try:
                    return f"stopped at {float(time) * 1e6:.3f} µs with timestep too small"
                except ValueError:
                    raise InputError(f"{path}: cannot parse {line.strip()!r}")
    raise InputError(f"{path}: no figure and no recognised stop")


def sample_folders(spec, row):
    folder = os.path.join(spec, row["bench"])
    names = [name for name in os.listdir(folder) if "_sample_" in name] if os.path.isdir(folder) else []
    names.sort(key=lambda name: int(name.rpartition("_")[2]))
    if len(names) != row["samples"]:
        raise InputError(f"{folder}: {len(names)} of {row['samples']} sample folders")
    return [(int(name.rpartition("_")[2]), os.path.join(folder, name)) for name in names]


def sample_stops(spec, row):
    return [(index, stop_reason(folder)) for index, folder in sample_folders(spec, row)
            if not os.path.isfile(os.path.join(folder, "post.log"))]


def stopped_samples(spec, row):
    samples = []
    for index, folder in sample_folders(spec, row):
        where = os.path.basename(folder).replace("_sample_", " sample ")
        if os.path.isfile(os.path.join(folder, "post.log")):
            figures = read_figures(os.path.join(folder, "post.log"), ["offset_precal_mv", "offset_mv"])
            samples.append((index, figures["offset_precal_mv"], figures["offset_mv"], where))
        else:
            samples.append((index, None, stop_reason(folder), where))
    if all(sample[1] is not None for sample in samples):
        raise InputError(f"row {row['name']} has no figure, though every sample has one")
    return samples

def mismatch(spec, rows, values):
    row = next((row for row in rows if "samples" in row and not row.get("statistic")), None)
    if row is None:
        raise InputError("no mismatch row in the configuration")
    found = sorted([where for (name, where) in values if name == row["name"]], key=sample_order)
    if not found:
        return row, stopped_samples(spec, row)
    check_complete(row, values, found)
    samples = []
    for where in found:
        folder = where.replace(" sample ", "_sample_")
        figures = read_figures(os.path.join(spec, row["bench"], folder, "post.log"), ["offset_precal_mv", "offset_mv"])
        reported = values[(row["name"], where)]["value"]
        if not math.isclose(abs(figures["offset_mv"]), abs(reported), rel_tol=1e-4, abs_tol=1e-9):
            raise InputError(f"{folder}: offset_mv {figures['offset_mv']} against {reported} in values.csv")
        samples.append((int(where.rpartition(" ")[2]), figures["offset_precal_mv"], figures["offset_mv"], where))
    return row, samples


# output

def table(headers, body, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [headers] + body:
        for index, cell in enumerate(line):
            bullet = "   * -" if index == 0 else "     -"
            text.append(f"{bullet} {cell}" if cell else bullet)
    text.append("")
    return text


def wrap(paragraph):
    return textwrap.wrap(paragraph, 100) + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def results_table(lines):
    body = []
    previous = None
    for line in lines:
        row = line["row"]
        first = row["name"] != previous
        previous = row["name"]
        unit = unit_of(row)
        name = label(row, "``") if first else ""
        if "missing" in line:
            body.append([name, line["where"], limit_text(row) if first else "", line["missing"], "", "", ""])
            continue
        slack = margin(row, line["value"])
        body.append([
            name,
            line["where"],
            limit_text(row) if first else "",
            f"{fmt(line['value'])}{unit}",
            "" if slack is None else f"{fmt(slack, signed=True)}{unit}",
            status(row, line["value"]),
            line["source"],
        ])
    return table(["Row", "At", "Limit", "Figure", "Margin", "Status", "Netlist"], body, [30, 12, 10, 12, 9, 10, 17])


def write_results(args, run, groups, samples_row, samples, params):
    text = [f".. Generated by meas/datasheet.py from the {run}. Do not edit by hand, run make plots.", ""]
    text += heading("Results", "-")
    text += wrap(
        f"Every figure in this section comes from the {run}, in ngspice unless the netlist column names "
        "another tool. The netlist column says what was simulated. The extracted core is the switch core "
        "from its extracted layout (capacitance only) with every other block from its schematic, the "
        "schematic has no extracted block, and the model is the real-number model of the hold path. The "
        "margin is the distance to the limit, positive where the row is met. Stretch rows and printed rows "
        "gate nothing.")
    for title, about, lines in groups:
        text += heading(title, "~")
        text += wrap(about)
        text += results_table(lines)

    text += heading("Offset over the mismatch samples", "~")
    kept = [sample for sample in samples if sample[1] is not None]
    before = [sample[1] for sample in kept]
    after = [sample[2] for sample in kept]
    corner = sample_corner(samples[0][3])
    text += wrap(
        f"Each of the {len(samples)} mismatch samples of the {samples_row['bench']} bench at {corner} reports its "
        "input-referred offset before calibration, the held output in the wait cycles before the search, and "
        "the magnitude of the offset after calibration. Both are read from the post.log of each sample's run "
        f"folder in the {run} (extracted core). σ is the sample standard deviation.")
    if len(kept) < len(samples):
        text += wrap(
            f"The run of {len(samples) - len(kept)} of the samples stopped before its end, so those samples have "
            f"no figure, the row has none from the sign-off, and the statistics below are over the {len(kept)} "
            "samples that ran.")
    body = [[str(index), fmt(pre, signed=True), fmt(post)] if pre is not None else [str(index), "no figure", post]
            for index, pre, post, _ in samples]
    body.append(["mean", fmt(statistics.fmean(before), signed=True), fmt(statistics.fmean(after))])
    body.append(["σ", fmt(statistics.stdev(before)), fmt(statistics.stdev(after))])
    body.append(["largest magnitude", fmt(max(before, key=abs), signed=True), fmt(max(after, key=abs))])
    text += table(["Sample", "Before calibration (mV)", "After calibration (mV)"], body)
    text += [".. image:: offset_calibration.png", ""]
    text += wrap(
        "The plot is drawn from the same run by meas/plots.py. The dotted line is the limit on the "
        "offset after calibration.")

    text += heading("Model parameters", "~")
    if params is None:
        text += wrap(f"The model bench did not run in the {run}, so no model parameters are given.")
    else:
        text += wrap(f"The model bench extracted these parameters at each corner in the {run}.")
        for corner, values in params:
            text += heading(corner, "^")
            for axis, axis_label, lists in AXES:
                text += table([axis_label] + [label for _, label in lists],
                              [[fmt(level)] + [fmt(values[key][index]) for key, _ in lists]
                               for index, level in enumerate(values[axis])])
            text += table(["Parameter", "Value"],
                          [[label, f"{fmt(values[key])} {unit}".strip()] for key, label, unit in SCALARS])
    with open(args.out + ".part", "w") as handle:
        handle.write("\n".join(text).rstrip() + "\n")
    os.replace(args.out + ".part", args.out)


def worst(lines):
    summary = []
    for row in dict.fromkeys(line["row"]["name"] for line in lines):
        chosen = [line for line in lines if line["row"]["name"] == row]
        rule = chosen[0]["row"]
        unit = unit_of(rule)
        text = label(rule, "`")
        if "missing" in chosen[0]:
            summary.append(f"| {text} | {limit_text(rule)} | not measured | | |")
            continue
        if "min" in rule or "max" in rule:
            pick = min(chosen, key=lambda line: margin(rule, line["value"]))
        else:
            pick = max(chosen, key=lambda line: abs(line["value"]))
        summary.append(f"| {text} | {limit_text(rule)} | {fmt(pick['value'])}{unit} | {pick['where']} "
                       f"| {status(rule, pick['value'])} |")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.datasheet")
    parser.add_argument("--spec", required=True, help="spec folder of a bistane.toml sign-off run")
    parser.add_argument("--switch-core", required=True, help="spec folder of a switch_core.toml sign-off run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--run", help="name of the run, as the datasheet should cite it")
    parser.add_argument("--config", default="signoff/bistane.toml")
    parser.add_argument("--switch-core-config", default="signoff/switch_core.toml")
    parser.add_argument("--summary", action="store_true", help="print a Markdown table of each row's worst figure")
    args = parser.parse_args(argv)
    run = args.run or f"sign-off run in {args.spec}"

    try:
        config, locked = load_config(args.config)
        core_config, _ = load_config(args.switch_core_config)
        corners = [corner["name"] for corner in locked.get("corner", config.get("corner", []))]
        core_corners = [corner["name"] for corner in core_config.get("corner", [])]
        if not corners or not core_corners:
            raise InputError("no corners in the configurations")
        benches = {bench["name"] for bench in config.get("bench", [])}
        core_benches = {bench["name"] for bench in core_config.get("bench", [])}

        values = read_values(os.path.join(args.spec, "values.csv"))
        core_values = read_values(os.path.join(args.switch_core, "values.csv"))
        specification = rows_of(locked, "specification", corners)
        project = rows_of(config, "project", corners)
        core = rows_of(core_config, "switch core", core_corners)
        groups = [
            ("Specification", "The rows of the specification, at every corner and sample that each row holds at.",
             collect(args.spec, specification, values, benches)),
            ("Project rows", "Rows that the project adds to the whole IP in its sign-off configuration.",
             collect(args.spec, project, values, benches)),
            ("Switch core", "The switch core's own budget, judged on the extracted core alone with ideal phases "
             "and loads in its own sign-off configuration.",
             collect(args.switch_core, core, core_values, core_benches)),
        ]
        unknown = sorted({name for name, _ in values} - {row["name"] for row in specification + project})
        unknown += sorted({name for name, _ in core_values} - {row["name"] for row in core})
        if unknown:
            raise InputError(f"values for rows that no configuration holds: {', '.join(unknown)}")
        samples_row, samples = mismatch(args.spec, specification, values)

        params = None
        model = os.path.join(args.spec, "model")
        if os.path.isdir(model):
            params = [(corner, read_params(os.path.join(model, corner, "params.json"))) for corner in corners]

        if args.summary:
            lines = [line for _, _, group in groups for line in group]
            print("| Row | Limit | Worst figure | At | Status |")
            print("|---|---|---|---|---|")
            print("\n".join(worst(lines)))
        write_results(args, run, groups, samples_row, samples, params)
    except InputError as error:
        print(f"meas.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
