"""Datasheet plots from a sign-off run: held-sample spectrum, settling and offset over the mismatch samples."""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

from meas import datasheet, post, table  # noqa: E402


def spectrum(folder, output, first):
    waves = table.read(os.path.join(folder, "sfdr.txt"), ["v(outp)", "v(outn)"])
    samples = post.record(waves, first, 12, 64)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    level = 10 * np.log10(power / power.max() + 1e-30)
    figure, axes = plot.subplots(figsize=(6, 3.2), dpi=100)
    axes.stem(np.arange(level.size) / 64 * 5, level, bottom=-140, basefmt=" ")
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title("held samples, fin = 31/64 fs, 1.0 Vppd, 64 samples")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def settling(folder, output, starts):
    waves = table.read(os.path.join(folder, "settle.txt"), ["v(outp)", "v(outn)"])
    difference = waves["v(outp)"] - waves["v(outn)"]
    figure, axes = plot.subplots(figsize=(6, 3.2), dpi=100)
    for start in starts:
        window = (waves["time"] >= start) & (waves["time"] <= start + 120e-9)
        final = difference[(waves["time"] >= start + 400e-9) & (waves["time"] <= start + 500e-9)].mean()
        error = np.abs(difference[window] - final) * 1e3
        axes.semilogy((waves["time"][window] - start) * 1e9, np.maximum(error, 1e-4),
                      label=f"step to {final:+.2f} V")
    axes.axvline(80, color="gray", linestyle="--")
    axes.axhline(0.25, color="gray", linestyle=":")
    axes.set_xlabel("time after clk falls (ns)")
    axes.set_ylabel("|error| (mV)")
    axes.legend()
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)


def offsets(folder, output):
    runs = glob.glob(os.path.join(folder, "*_sample_*"))
    if not runs:
        raise datasheet.InputError(f"{folder}: no mismatch samples")
    runs.sort(key=lambda path: int(re.search(r"_sample_(\d+)$", path).group(1)))
    index = np.arange(1, len(runs) + 1)
    before = np.full(len(runs), np.nan)
    after = np.full(len(runs), np.nan)
    stopped = []
    for number, run in zip(index, runs):
        if not os.path.isfile(os.path.join(run, "post.log")):
            stopped.append(f"sample {number} {datasheet.stop_reason(run)}, no figure")
            continue
        figure = datasheet.read_figures(os.path.join(run, "post.log"), ["offset_precal_mv", "offset_mv"])
        before[number - 1] = figure["offset_precal_mv"]
        after[number - 1] = figure["offset_mv"]

    figure, axes = plot.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(index, before, "o", label="before calibration (signed)")
    axes.plot(index, after, "s", label="after calibration (magnitude)")
    for line, text in enumerate(stopped):
        axes.text(0.02, 0.04 + 0.07 * line, text, transform=axes.transAxes, fontsize="x-small")
    axes.axhline(1.0, color="gray", linestyle=":")
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.set_xticks(index)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("input-referred offset (mV)")
    axes.legend(fontsize="small")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.plots")
    parser.add_argument("--spec", help="spec folder of a bistane.toml sign-off run")
    parser.add_argument("--sfdr", help="folder of a 64-sample transistor record, SPEC/model/ss_cold/record by default")
    parser.add_argument("--settle", help="run folder of the settle bench, SPEC/settle/tt by default")
    parser.add_argument("--plots", nargs="+", choices=["spectrum", "settling", "offsets"],
                        default=["spectrum", "settling", "offsets"])
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    folders = {
        "spectrum": args.sfdr or (args.spec and os.path.join(args.spec, "model", "ss_cold", "record")),
        "settling": args.settle or (args.spec and os.path.join(args.spec, "settle", "tt")),
        "offsets": args.spec and os.path.join(args.spec, "top_mc"),
    }
    for name in args.plots:
        if not folders[name]:
            parser.error(f"the {name} plot needs --spec or its own run folder")

    try:
        if "spectrum" in args.plots:
            spectrum(folders["spectrum"], os.path.join(args.out, "sfdr_spectrum.png"), 100e-9)
        if "settling" in args.plots:
            settling(folders["settling"], os.path.join(args.out, "settling.png"), [2.9e-6, 3.5e-6])
        if "offsets" in args.plots:
            offsets(folders["offsets"], os.path.join(args.out, "offset_calibration.png"))
    except (OSError, ValueError, datasheet.InputError) as error:
        print(f"meas.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
