#!/usr/bin/env python3
# ==============================================================================
# plot_density_sweep.py : density error against DC input
# ==============================================================================

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROW_LIMIT_PCT = 1.5


class PointError(Exception):
    """A point file that cannot be read."""


def read_point(path):
    """Input, density and the error text of one sweep point.

    The file holds name = value lines from the make rule and scripts/density.py,
    and any message that density.py printed instead. A point without a
    density keeps its input and its message.
    """
    if not os.path.isfile(path):
        raise PointError(f"{path} is missing")
    values = {}
    messages = []
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals:
                try:
                    values[name.strip()] = float(value)
                except ValueError:
                    messages.append(line.strip())
            elif line.strip():
                messages.append(line.strip())
    if "xin" not in values:
        raise PointError(f"{path}: no xin")
    good = values.get("density_status") == 0 and "density" in values
    return {
        "xin": values["xin"],
        "density": values["density"] if good else None,
        "sim_status": int(values.get("sim_status", -1)),
        "message": "; ".join(messages),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="density error against DC input")
    parser.add_argument("points", nargs="+", help="xin_X.txt files of make density-sweep")
    parser.add_argument("--out", required=True, help="PNG file")
    parser.add_argument("--title", default="Density error, transistors, extracted array, tt")
    arguments = parser.parse_args(argv)
    try:
        points = sorted((read_point(path) for path in arguments.points), key=lambda p: p["xin"])
    except PointError as error:
        print(f"plot_density_sweep.py: {error}", file=sys.stderr)
        return 1

    # table
    print(f"{'xin':>6} {'density':>9} {'error_pct':>9}  sim")
    for point in points:
        if point["density"] is None:
            print(f"{point['xin']:+6.2f} {'none':>9} {'none':>9}  {point['sim_status']}  "
                  f"{point['message']}")
        else:
            error = (point["density"] - point["xin"]) * 100.0
            print(f"{point['xin']:+6.2f} {point['density']:+9.5f} {error:+9.3f}  {point['sim_status']}")

    # plot
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    measured = [p for p in points if p["density"] is not None]
    failed = [p for p in points if p["density"] is None]
    errors = [(p["density"] - p["xin"]) * 100.0 for p in measured]
    axes.plot([p["xin"] for p in measured], errors, "o-", color="C0", markersize=5,
              linewidth=0.8, label="measured")
    if failed:
        axes.plot([p["xin"] for p in failed], [0.0] * len(failed), "x", color="C3",
                  markersize=9, label="no density (run or window failed)")
    span = max([0.25] + [1.3 * abs(error) for error in errors])
    axes.set_ylim(-span, span)
    if span > ROW_LIMIT_PCT:
        axes.axhspan(-ROW_LIMIT_PCT, ROW_LIMIT_PCT, color="grey", alpha=0.12,
                     label=f"±{ROW_LIMIT_PCT} % of full scale")
    else:
        axes.text(0.02, 0.04, f"density row limit ±{ROW_LIMIT_PCT} % of full scale (off scale)",
                  transform=axes.transAxes, fontsize=7)
    axes.axhline(0.0, color="grey", linewidth=0.6)
    axes.set_xlabel("DC input (fraction of full scale)")
    axes.set_ylabel("density − input (% of full scale)")
    axes.set_title(arguments.title, fontsize=9)
    axes.legend(loc="best", fontsize=7)
    figure.tight_layout()
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
