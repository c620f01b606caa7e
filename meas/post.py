"""Figures of the system benches, printed as `name = number` from the files that each deck writes."""

import argparse
import math
import os
import sys

import numpy as np

from meas import spectrum, table, waveform

PERIOD = 200e-9
READ_AT = 80e-9

# a held tone more than 5% off the input's amplitude means a broken path, whatever its spectrum
AMPLITUDE_TOLERANCE = 0.05


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def emit(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def held(waves, instants):
    difference = waves["v(outp)"] - waves["v(outn)"]
    return waveform.at(waves["time"], difference, instants)


def record(waves, first, skip, count):
    """The held samples of a record: read READ_AT into each hold from the falling edge at first,
    after skip cycles."""
    return held(waves, first + READ_AT + PERIOD * np.arange(skip, skip + count))


def tone(samples, cycles, amplitude):
    """SFDR and SNDR in dB and the held amplitude of a coherent record of a tone of the given
    differential amplitude."""
    held_amplitude = spectrum.amplitude(samples, cycles)
    if abs(held_amplitude / amplitude - 1) > AMPLITUDE_TOLERANCE:
        raise ValueError(f"held amplitude {held_amplitude:.4g} V against {amplitude:.4g} V at the input")
    return spectrum.sfdr_db(samples, cycles), spectrum.sndr_db(samples, cycles), held_amplitude


def rising_edges(time, value, threshold):
    above = value > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    return time[index] + (threshold - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def sfdr(args):
    waves = table.read(run_file(args.file), ["v(outp)", "v(outn)"])
    samples = record(waves, args.first, args.skip, args.count)
    sfdr_db, sndr_db, amplitude = tone(samples, args.cycles, args.amplitude)
    emit("sfdr_db", sfdr_db)
    emit("sndr_db", sndr_db)
    emit("amplitude_v", amplitude)


def settle(args):
    waves = table.read(run_file(args.file), ["v(outp)", "v(outn)"])
    difference = waves["v(outp)"] - waves["v(outn)"]
    errors = []
    for start in args.holds:
        final_window = (waves["time"] >= start + args.stretch - 100e-9) & (waves["time"] <= start + args.stretch)
        if final_window.sum() < 2:
            raise ValueError(f"no points in the final window of the hold at {start}")
        final = float(difference[final_window].mean())
        errors.append(waveform.settling_error(waves["time"], difference, start + READ_AT, final))
    emit("settle_err_mv", abs(waveform.worst(errors)) * 1e3)


def top(args):
    columns = ["v(outp)", "v(outn)", "v(cal_done)", "clk", "i(vdd)", "i(vref)"] + (["unknown"] if args.unknown else [])
    if not math.isfinite(args.vdd):
        raise ValueError("no supply voltage given (SIGNOFF_VDD)")
    waves = table.read(run_file(args.file), columns)
    time = waves["time"]
    threshold = args.vdd / 2

    # the flag is a 0/1 V bridge output, high while any logic output is unknown
    if args.unknown:
        high = np.flatnonzero(waves["unknown"] > 0.5)
        if high.size:
            raise ValueError(f"the logic drives an unknown output at {time[high[0]] * 1e9:.2f} ns")

    edges = rising_edges(time, waves["clk"], threshold)
    done = rising_edges(time, waves["v(cal_done)"], threshold)
    if done.size == 0:
        raise ValueError("cal_done never rose")
    emit("cal_cycles", float(np.sum((edges > args.release) & (edges <= done[0]))))

    holds = edges[edges > args.release] - PERIOD / 2
    emit("offset_precal_mv", float(np.mean(held(waves, holds[args.precal_cycles] + READ_AT))) * 1e3)

    if min(args.zero + args.plus + args.minus) < done[0]:
        raise ValueError("a read of the calibrated output comes before cal_done")
    offset = float(np.mean(held(waves, np.array(args.zero) + READ_AT)))
    emit("offset_mv", abs(offset) * 1e3)
    errors = []
    for level, starts in ((args.level, args.plus), (-args.level, args.minus)):
        errors.extend(held(waves, np.array(starts) + READ_AT) - level)
    emit("hold_err_mv", abs(waveform.worst(errors)) * 1e3)

    window = (time >= args.power[0]) & (time <= args.power[1])
    if window.sum() < 2:
        raise ValueError("no points in the power window")
    supply = np.trapezoid(-waves["i(vdd)"][window], time[window]) * args.vdd
    reference = np.trapezoid(-waves["i(vref)"][window], time[window]) * args.vref
    emit("power_mw", (supply + reference) / (args.power[1] - args.power[0]) * 1e3)


def startup(args):
    waves = table.read(run_file(args.file), ["v(outp)", "v(outn)", "i(vdd)", "gate"])
    time = waves["time"]
    common_mode = (waves["v(outp)"] + waves["v(outn)"]) / 2
    starts = args.first_edge + PERIOD * np.arange(args.cycles)
    if starts[-1] + PERIOD > time[-1]:
        raise ValueError("the run ends before the last cycle")

    common, charge, boost = [], [], []
    for start in starts:
        window = (time >= start) & (time < start + PERIOD)
        if window.sum() < 2:
            raise ValueError(f"no points in the cycle from {start}")
        common.append(waveform.at(time, common_mode, start + PERIOD / 2 + READ_AT)[0])
        charge.append(np.trapezoid(-waves["i(vdd)"][window], time[window]))
        boost.append(waves["gate"][window].max())
    common, charge, boost = map(np.array, (common, charge, boost))

    settled = ((np.abs(common - common[-1]) <= args.cm_tolerance)
               & (np.abs(charge - charge[-1]) <= args.charge_tolerance * abs(charge[-1]))
               & (np.abs(boost - boost[-1]) <= args.boost_tolerance))
    if not settled[-3:].all():
        raise ValueError("still settling in the last cycles, so the run is too short")
    unsettled = np.flatnonzero(~settled)
    emit("ready_cycles", float(unsettled[-1] + 1 if unsettled.size else 0))
    emit("cm_final_v", common[-1])
    emit("boost_final_v", boost[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.post")
    commands = parser.add_subparsers(dest="bench", required=True)

    one = commands.add_parser("sfdr")
    one.add_argument("--file", default="sfdr.txt")
    one.add_argument("--first", type=float, required=True, help="first hold start, s")
    one.add_argument("--skip", type=int, default=4)
    one.add_argument("--count", type=int, default=64)
    one.add_argument("--cycles", type=int, default=31)
    one.add_argument("--amplitude", type=float, default=0.5, help="differential input amplitude, V")
    one.set_defaults(run=sfdr)

    one = commands.add_parser("settle")
    one.add_argument("--file", default="settle.txt")
    one.add_argument("--holds", type=float, nargs="+", required=True, help="stretched hold starts, s")
    one.add_argument("--stretch", type=float, required=True, help="stretched hold length, s")
    one.set_defaults(run=settle)

    one = commands.add_parser("top")
    one.add_argument("--file", default="top.txt")
    one.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    one.add_argument("--vref", type=float, default=0.6)
    one.add_argument("--release", type=float, required=True, help="pd and rst_n release, s")
    one.add_argument("--precal-cycles", type=int, nargs="+", default=[8, 9], help="holds after release")
    one.add_argument("--level", type=float, default=0.45)
    one.add_argument("--zero", type=float, nargs="+", required=True, help="hold starts at 0 V, s")
    one.add_argument("--plus", type=float, nargs="+", required=True, help="hold starts at +level, s")
    one.add_argument("--minus", type=float, nargs="+", required=True, help="hold starts at -level, s")
    one.add_argument("--power", type=float, nargs=2, required=True, help="power window, s")
    one.add_argument("--unknown", action="store_true", help="the file holds the logic's unknown-output flag")
    one.set_defaults(run=top)

    one = commands.add_parser("startup")
    one.add_argument("--file", default="startup.txt")
    one.add_argument("--first-edge", type=float, required=True, help="first clk rise after pd release, s")
    one.add_argument("--cycles", type=int, required=True)
    one.add_argument("--cm-tolerance", type=float, default=2e-3, help="V")
    one.add_argument("--charge-tolerance", type=float, default=0.02, help="share of the last cycle's charge")
    one.add_argument("--boost-tolerance", type=float, default=10e-3, help="V")
    one.set_defaults(run=startup)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (ValueError, IndexError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
