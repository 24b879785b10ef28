#!/usr/bin/env python3
# ==============================================================================
# model_curves.py : datasheet curves from a run of the model bench
# ==============================================================================
"""Writes the SNDR sweep table and a -6 dBFS bitstream of one model run.

The model bench prints its SNDR at every amplitude of the sweep and every
parameter it used. The sweep is written out as a table, and the model is
run once more on the same parameters at -6 dBFS, keeping its bits, for the
spectrum plot.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_run  # noqa: E402
import numpy as np  # noqa: E402


def sweep_table(figures):
    rows = []
    for level in model_run.SWEEP_DBFS:
        name = f"sndr_{abs(level):g}dbfs_db"
        if name not in figures:
            raise model_run.BenchError(f"the run printed no {name}")
        rows.append((level, figures[name]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", help="command.log of a model bench run")
    parser.add_argument("folder", help="output folder")
    args = parser.parse_args(argv)

    try:
        with open(args.log) as handle:
            figures = model_run.parse_figures(handle.read())
        rows = sweep_table(figures)
        parameters = {name: figures[name] for name in model_run.MODEL_NAMES if name in figures}
        missing = [name for name in ("g1_forward", "g2_forward", "tz") if name not in parameters]
        if missing:
            raise model_run.BenchError(f"the run printed no {', '.join(missing)}")
        os.makedirs(args.folder, exist_ok=True)
        model = model_run.Model(model_run.EXECUTABLE, args.folder, parameters)
        bits, signal_bin = model_run.sine(model, -6.0)
    except (OSError, model_run.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    with open(os.path.join(args.folder, "sweep.txt"), "w") as handle:
        handle.writelines(f"{level:g} {sndr:.3f}\n" for level, sndr in rows)
    np.savetxt(os.path.join(args.folder, "bits_m6dbfs.txt"), bits, fmt="%d")
    with open(os.path.join(args.folder, "signal_bin.txt"), "w") as handle:
        handle.write(f"{signal_bin}\n")
    print(f"signal_bin = {signal_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
