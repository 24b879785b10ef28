#!/usr/bin/env python3
# ==============================================================================
# plot_sndr_sweep.py : SNDR against input amplitude
# ==============================================================================

import argparse
import os
import sys
import warnings

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import spectrum  # noqa: E402


def read_sweep(path):
    """Amplitude in dBFS and SNDR in dB, two columns, '#' starting a comment."""
    if not os.path.isfile(path):
        raise spectrum.SpectrumError(f"{path} is missing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise spectrum.SpectrumError(f"{path}: {error}") from None
    if table.size == 0 or table.shape[1] != 2:
        raise spectrum.SpectrumError(f"{path}: two columns are needed, amplitude and SNDR")
    if not np.isfinite(table).all():
        raise spectrum.SpectrumError(f"{path}: values that are not finite")
    order = np.argsort(table[:, 0])
    return table[order, 0], table[order, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR against input amplitude")
    parser.add_argument("table", help="amplitude (dBFS) and SNDR (dB), one pair a line")
    parser.add_argument("--out", required=True, help="PNG file")
    parser.add_argument("--title", required=True, help="names the source of the sweep")
    arguments = parser.parse_args(argv)
    try:
        amplitudes, sndr = read_sweep(arguments.table)
    except spectrum.SpectrumError as error:
        print(f"plot_sndr_sweep.py: {error}", file=sys.stderr)
        return 1

    # A sweep too short for the slope-1 fit is still drawn, without the range.
    try:
        dynamic_range = spectrum.dynamic_range_db(amplitudes, sndr)
    except spectrum.SpectrumError as error:
        dynamic_range = None
        print(f"plot_sndr_sweep.py: no dynamic range: {error}", file=sys.stderr)
    peak = int(np.argmax(sndr))

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(amplitudes, sndr, "o-", color="C0", markersize=4, linewidth=0.8, label="SNDR")
    axes.plot(amplitudes[peak], sndr[peak], "o", color="C3", markersize=7,
              label=f"peak {sndr[peak]:.1f} dB at {amplitudes[peak]:.1f} dBFS")
    if dynamic_range is not None:
        line = np.array([-dynamic_range, amplitudes[peak]])
        axes.plot(line, line + dynamic_range, ":", color="grey", linewidth=0.8,
                  label=f"slope 1, dynamic range {dynamic_range:.1f} dB")
    axes.axhline(0.0, color="grey", linewidth=0.6)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(arguments.title, fontsize=9)
    axes.legend(loc="upper left", fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    figure.savefig(arguments.out)
    print(f"peak_sndr_db = {sndr[peak]:.2f}")
    if dynamic_range is not None:
        print(f"dynamic_range_db = {dynamic_range:.2f}")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
