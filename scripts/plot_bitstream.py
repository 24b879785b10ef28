#!/usr/bin/env python3
# ==============================================================================
# plot_bitstream.py : bitstream and sinc3 output of a modulator run
# ==============================================================================

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import density  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_bitstream.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = argv[1], argv[2]
    try:
        info, table, time, bits, decided, _ = density.read_run(folder)
    except density.RunError as error:
        print(f"plot_bitstream.py: {error}", file=sys.stderr)
        return 1

    weights = density.sinc3_weights()
    filtered = np.convolve(2.0 * bits - 1.0, weights, mode="valid")
    centre = decided[len(weights) // 2: len(weights) // 2 + filtered.size]

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 3.6), sharex=True, dpi=100)
    axes[0].step(decided * 1e6, bits, where="post", linewidth=0.6)
    axes[0].set_ylabel("bit")
    axes[0].set_yticks([0, 1])
    axes[1].plot(centre * 1e6, filtered, label="sinc3 output")
    axes[1].axhline(info["xin"], color="grey", linestyle="--", linewidth=0.8, label="input")
    axes[1].set_ylabel("density")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="lower right", fontsize=7)
    axes[0].set_title(f"Modulator bitstream, input {info['xin']:+.2f} of full scale", fontsize=9)
    figure.tight_layout()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
