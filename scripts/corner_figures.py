#!/usr/bin/env python3
# ==============================================================================
# corner_figures.py : figures of the crossing and mismatch runs
# ==============================================================================
"""Tables of the runs that make crossings and make mismatch leave behind.

    corner_figures.py crossings build/crossings
    corner_figures.py mismatch build/mismatch

Every run folder is OUT/spec/BENCH/CORNER[_sample_K] with its run.log, in
which the deck printed its figures as "name = number".
"""

import math
import os
import re
import sys

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
SAMPLE_DIR  = re.compile(r"^(.+)_sample_([0-9]+)$")
PATHS       = 8

# per-path figures of the mismatch benches, with their budgets
PATH_FIGURES = {
    "window_mismatch": [("up{n}_width_ps", "width, up", "ps", 2.0),
                        ("dn{n}_width_ps", "width, dn", "ps", 2.0),
                        ("up{n}_boundary_ps", "boundary, up", "ps", 2.0),
                        ("dn{n}_boundary_ps", "boundary, dn", "ps", 2.0)],
    "array_offset":    [("offset{n}_mv", "offset", "mV", 10.0)],
}


class RunError(Exception):
    """A run folder or log that cannot give its figures."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def parse_figures(text):
    """Figures printed as "name = number"; the last value of a name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"figure {match.group(1)} is not a number: {match.group(2)}")
        if math.isnan(value):
            raise RunError(f"figure {match.group(1)} is not a number")
        figures[match.group(1)] = value
    return figures


def read_log(path):
    if not os.path.isfile(path):
        raise RunError(f"missing run log {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def run_folders(out):
    """(bench, corner, sample, folder) of every run below OUT/spec."""
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise RunError(f"no runs in {out}")
    runs = []
    for bench in sorted(os.listdir(spec)):
        bench_dir = os.path.join(spec, bench)
        if not os.path.isdir(bench_dir):
            continue
        for name in sorted(os.listdir(bench_dir)):
            folder = os.path.join(bench_dir, name)
            if not os.path.isdir(folder):
                continue
            match = SAMPLE_DIR.match(name)
            if match:
                runs.append((bench, match.group(1), int(match.group(2)), folder))
            else:
                runs.append((bench, name, None, folder))
    if not runs:
        raise RunError(f"no runs in {out}")
    return runs


def row_verdicts(text):
    """[(about, limit, worst, unit, where, status)] of a table.md from signoff sim."""
    rows = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] == "Row" or set(cells[0]) <= set("-"):
            continue
        rows.append((cells[0], cells[1], cells[2], cells[3], cells[4], cells[7]))
    return rows


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def mean_sigma(values):
    """Mean and sample standard deviation; two values at least."""
    if len(values) < 2:
        raise RunError(f"sigma needs two samples or more, got {len(values)}")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def path_statistics(samples, pattern):
    """[(path, mean, sigma)] of one per-path figure over the samples."""
    result = []
    for path in range(PATHS):
        name = pattern.format(n=path)
        values = []
        for index, figures in enumerate(samples):
            if name not in figures:
                raise RunError(f"sample {index + 1} lacks {name}")
            values.append(figures[name])
        mean, sigma = mean_sigma(values)
        result.append((path, mean, sigma))
    return result


def pooled_sigma(samples, pattern):
    """Sigma of every path about the mean of its own sample, pooled."""
    squares = 0.0
    count = 0
    for index, figures in enumerate(samples):
        names = [pattern.format(n=path) for path in range(PATHS)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise RunError(f"sample {index + 1} lacks {missing[0]}")
        values = [figures[name] for name in names]
        mean = sum(values) / PATHS
        squares += sum((value - mean) ** 2 for value in values)
        count += PATHS - 1
    if count == 0:
        raise RunError("no samples")
    return math.sqrt(squares / count)


def worst_path(statistics):
    """The (path, mean, sigma) of largest sigma."""
    if not statistics:
        raise RunError("no paths")
    return max(statistics, key=lambda item: item[2])


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def crossings_table(out):
    """Lines of the crossing table and the number of runs without figures."""
    lines = []
    failed = 0
    for bench, corner, sample, folder in run_folders(out):
        label = corner if sample is None else f"{corner} sample {sample}"
        try:
            figures = parse_figures(read_log(os.path.join(folder, "run.log")))
        except RunError as error:
            figures = {}
            lines.append(f"{bench:18} {label:18} failed: {error}")
        if not figures:
            failed += 1
            if not lines or not lines[-1].startswith(f"{bench:18} {label:18} failed"):
                lines.append(f"{bench:18} {label:18} failed: no figures printed")
            continue
        text = ", ".join(f"{name} = {value:g}" for name, value in figures.items())
        lines.append(f"{bench:18} {label:18} {text}")
    return lines, failed


def mismatch_tables(*outs):
    """Lines of per-path mean and sigma for each bench, figure and corner."""
    groups = {}
    folders = [entry for out in outs for entry in run_folders(out)]
    for bench, corner, sample, folder in folders:
        if bench not in PATH_FIGURES:
            continue
        if sample is None:
            raise RunError(f"{folder} is not a mismatch sample")
        figures = parse_figures(read_log(os.path.join(folder, "run.log")))
        groups.setdefault((bench, corner), []).append(figures)
    if not groups:
        raise RunError(f"no mismatch benches in {', '.join(outs)}")

    lines = []
    for (bench, corner), samples in sorted(groups.items()):
        for pattern, label, unit, budget in PATH_FIGURES[bench]:
            statistics = path_statistics(samples, pattern)
            path, mean, sigma = worst_path(statistics)
            status = "met" if sigma <= budget else "missed"
            lines.append(f"{bench} {corner}, {label} over {len(samples)} samples "
                         f"(sigma budget {budget:g} {unit}): worst path {path}, "
                         f"sigma {sigma:.3g} {unit}, {status}")
            lines.append(f"  pooled over paths and samples, about each sample's mean: "
                         f"sigma {pooled_sigma(samples, pattern):.3g} {unit}")
            lines.append(f"  {'path':>4} {'mean':>9} {'sigma':>8}")
            for path, mean, sigma in statistics:
                lines.append(f"  {path:>4} {mean:>9.3f} {sigma:>8.3f}")
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) < 3 or argv[1] not in ("crossings", "mismatch") \
            or (argv[1] == "crossings" and len(argv) != 3):
        print("usage: corner_figures.py crossings OUT | mismatch OUT...", file=sys.stderr)
        return 2
    try:
        if argv[1] == "crossings":
            failed = 0
            for name in sorted(os.listdir(argv[2])):
                folder = os.path.join(argv[2], name)
                if os.path.isdir(os.path.join(folder, "spec")):
                    lines, count = crossings_table(folder)
                    failed += count
                    print("\n".join(lines))
                    table = os.path.join(folder, "spec", "table.md")
                    for about, limit, worst, unit, where, status in row_verdicts(read_log(table)):
                        print(f"  {status}: {about}: {worst} {unit} at {where} ({limit})")
            if failed:
                print(f"error: {failed} runs printed no figures", file=sys.stderr)
                return 1
        else:
            print("\n".join(mismatch_tables(*argv[2:])))
    except (RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
