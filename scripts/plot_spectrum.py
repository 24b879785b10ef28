#!/usr/bin/env python3
# ==============================================================================
# plot_spectrum.py : output spectrum of a bitstream file
# ==============================================================================

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import spectrum  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="output spectrum of a bitstream file")
    parser.add_argument("file", help="one bit a line, 0/1 or -1/+1")
    parser.add_argument("--fs", type=float, required=True, help="sample rate in Hz")
    parser.add_argument("--band", type=float, required=True, help="band edge in Hz")
    parser.add_argument("--signal-bin", type=int, help="FFT bin of the test sine")
    parser.add_argument("--out", required=True, help="PNG file")
    parser.add_argument("--title", required=True, help="names the source of the bits")
    arguments = parser.parse_args(argv)
    try:
        bits = spectrum.read_bits(arguments.file)
        signal_bin = arguments.signal_bin
        if signal_bin is None:
            signal_bin = spectrum.strongest_bin(bits, arguments.fs, arguments.band)
        sndr = spectrum.sndr_db(bits, arguments.fs, arguments.band, signal_bin)
        sfdr = spectrum.sfdr_dbc(bits, arguments.fs, arguments.band, signal_bin)
        power = spectrum.power_spectrum(spectrum.as_signal(bits))
    except spectrum.SpectrumError as error:
        print(f"plot_spectrum.py: {error}", file=sys.stderr)
        return 1

    # dBFS per bin, 0 dBFS being a full-scale sine
    frequency = np.arange(power.size) * arguments.fs / bits.size
    level = 10.0 * np.log10(np.maximum(power, 1e-30) / 0.5)
    signal_dbfs = 10.0 * np.log10(power[signal_bin - 1:signal_bin + 2].sum() / 0.5)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.5, color="C0")
    axes.axvline(arguments.band, color="C3", linestyle="--", linewidth=0.8,
                 label=f"band edge {arguments.band / 1e6:g} MHz")
    axes.axvspan(frequency[1], arguments.band, color="C3", alpha=0.06)
    axes.set_xlim(frequency[1], arguments.fs / 2)
    axes.set_ylim(max(level[1:].min(), -180.0) - 5.0, 5.0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(arguments.title, fontsize=9)
    note = (f"signal {signal_dbfs:.1f} dBFS, SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dBc\n"
            f"{bits.size} points, Hann window, bin width {arguments.fs / bits.size / 1e3:.2f} kHz")
    axes.text(0.02, 0.04, note, transform=axes.transAxes, fontsize=7)
    axes.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    figure.savefig(arguments.out)
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_dbc = {sfdr:.2f}")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
