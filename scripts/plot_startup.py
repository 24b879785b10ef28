#!/usr/bin/env python3
# ==============================================================================
# plot_startup.py : modulator start-up around the enable
# ==============================================================================

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import density  # noqa: E402

FIRST_BITS = 48


def main(argv):
    if len(argv) != 3:
        print("usage: plot_startup.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = argv[1], argv[2]
    try:
        info, table, time, bits, decided, _ = density.read_run(folder)
        enable = density.enable_time(time, density.column(table, "en"), info["vdd"])
        result = density.figures(folder)
        waves = {name: density.column(table, name) for name in ("out1p", "out1n", "out2p", "out2n")}
    except density.RunError as error:
        print(f"plot_startup.py: {error}", file=sys.stderr)
        return 1

    # span from the supply edge to the first bits
    shown = decided[:FIRST_BITS]
    stop = shown[-1] + density.SLOT_S
    keep = time <= stop
    t_ns = time[keep] * 1e9
    vcm = info["vcm"]

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.0), sharex=True, dpi=100)

    # common modes with the 30 mV band
    for stage in ("1", "2"):
        mode = 0.5 * (waves[f"out{stage}p"] + waves[f"out{stage}n"])
        axes[0].plot(t_ns, (mode[keep] - vcm) * 1e3, linewidth=0.8, label=f"integrator {stage}")
    band = density.CM_TOLERANCE_V * 1e3
    axes[0].axhspan(-band, band, color="grey", alpha=0.15)
    axes[0].set_ylim(-10 * band, 4 * band)
    axes[0].set_ylabel("CM - VCM (mV)")
    axes[0].legend(loc="lower right", fontsize=7)

    # differential outputs
    for stage in ("1", "2"):
        difference = waves[f"out{stage}p"] - waves[f"out{stage}n"]
        axes[1].plot(t_ns, difference[keep], linewidth=0.8, label=f"integrator {stage}")
    axes[1].set_ylabel("output (V diff.)")
    axes[1].legend(loc="lower right", fontsize=7)

    # first bits
    axes[2].step(shown * 1e9, bits[:FIRST_BITS], where="post", linewidth=0.8)
    axes[2].set_yticks([0, 1])
    axes[2].set_ylabel("bit")
    axes[2].set_xlabel("time (ns)")

    marks = [(info["ramp_end"], "supply up"), (enable, "enable"),
             (info["ramp_end"] + result["startup_us"] * 1e-6, "start-up ends")]
    for axis in axes:
        for when, _ in marks:
            axis.axvline(when * 1e9, color="black", linestyle=":", linewidth=0.7)
    for when, label in marks:
        axes[0].annotate(label, (when * 1e9, 3.2 * band), fontsize=7, rotation=90,
                         ha="right", va="top")
    axes[0].set_title(f"Modulator start-up, input {info['xin']:+.2f} of full scale, "
                      f"start-up {result['startup_us'] * 1e3:.1f} ns", fontsize=9)
    figure.tight_layout()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
