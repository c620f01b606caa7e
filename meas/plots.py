"""Datasheet plots from the sign-off run folders: held-sample spectrum and settling."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

from meas import post, table  # noqa: E402


def spectrum(folder, output, first):
    waves = table.read(os.path.join(folder, "sfdr.txt"), ["v(outp)", "v(outn)"])
    instants = first + post.READ_AT + post.PERIOD * np.arange(12, 76)
    samples = post.held(waves, instants)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.plots")
    parser.add_argument("--sfdr", required=True, help="run folder of the sfdr bench")
    parser.add_argument("--settle", required=True, help="run folder of the settle bench")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    spectrum(args.sfdr, os.path.join(args.out, "sfdr_spectrum.png"), 100e-9)
    settling(args.settle, os.path.join(args.out, "settling.png"), [2.9e-6, 3.5e-6])
    return 0


if __name__ == "__main__":
    sys.exit(main())
