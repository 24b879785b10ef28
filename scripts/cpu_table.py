#!/usr/bin/env python3
# ==============================================================================
# cpu_table.py : CPU time by bench of a finished signoff run
# ==============================================================================
"""Prints the CPU time of every bench of finished signoff runs.

    cpu_table.py build/signoff/kpath build/signoff/array

Every run of a bench is a folder spec/BENCH/POINT of the run folder, and
faults/NAME/run/spec/BENCH/POINT for the runs of a planted fault.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

import marked_block

BLOCK      = "cpu_table"
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CPU_LINE   = re.compile(rf"^cpu_\w+_s = ({NUMBER})$")
CLOCK_LINE = re.compile(rf"^Total elapsed time \(seconds\) = ({NUMBER})\s*$")

CPU_FIGURES   = "CPU figures"
NGSPICE_CLOCK = "ngspice clock"
LOG_CLOCK     = "log clock"


class TableError(Exception):
    pass


@dataclass
class Run:
    bench: str
    point: str
    seconds: float
    timed_by: str


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def read(path):
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if not text.strip():
        raise TableError(f"{path}: empty log")
    return text


def cpu_figures(path, text):
    """Seconds of every cpu_NAME_s line; a line that starts so must parse."""
    seconds = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("cpu_"):
            continue
        match = CPU_LINE.match(line)
        if not match or not math.isfinite(float(match[1])) or float(match[1]) < 0:
            raise TableError(f"{path}: unreadable CPU line {line!r}")
        seconds.append(float(match[1]))
    return seconds


def ngspice_clock(path, text):
    """ngspice's own elapsed time (rusage), the last of the log, or None."""
    lines = [line for line in text.splitlines() if line.startswith("Total elapsed time")]
    if not lines:
        return None
    match = CLOCK_LINE.match(lines[-1])
    if not match or float(match[1]) < 0:
        raise TableError(f"{path}: unreadable time line {lines[-1]!r}")
    return float(match[1])


def log_clock(path):
    """From the start of the tool to its last output.

    signoff writes LOG.cmd just before it starts a tool, which writes LOG
    until it ends, so the two times bracket the run.
    """
    try:
        span = os.path.getmtime(path) - os.path.getmtime(path + ".cmd")
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if span < 0:
        raise TableError(f"{path}: written before its command")
    return span


def time_of(folder):
    """(seconds, how they were timed) of the run in folder."""
    command = os.path.join(folder, "command.log")
    deck = os.path.join(folder, "run.log")
    post = os.path.join(folder, "post.log")

    # Model benches run several decks at once, so their own CPU figures
    # count and their clock does not.
    if os.path.exists(command):
        seconds = cpu_figures(command, read(command))
        if seconds:
            return sum(seconds), CPU_FIGURES
        return log_clock(command), LOG_CLOCK

    if os.path.exists(deck):
        text = read(deck)
        after = log_clock(post) if os.path.exists(post) else 0.0
        clock = ngspice_clock(deck, text)
        if clock is not None:
            return clock + after, NGSPICE_CLOCK
        return log_clock(deck) + after, LOG_CLOCK

    raise TableError(f"{folder}: no command.log or run.log")


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def folders(path):
    try:
        return sorted(name for name in os.listdir(path) if os.path.isdir(os.path.join(path, name)))
    except OSError as error:
        raise TableError(f"{path}: {error}") from error


def runs_of(run_folder):
    spec = os.path.join(run_folder, "spec")
    if not os.path.isdir(spec):
        raise TableError(f"{run_folder}: no spec folder, not a finished signoff run")
    places = [(spec, "")]
    faults = os.path.join(run_folder, "faults")
    if os.path.isdir(faults):
        places += [(os.path.join(faults, name, "run", "spec"), f" (fault {name})")
                   for name in folders(faults) if os.path.isdir(os.path.join(faults, name, "run", "spec"))]

    runs = []
    for place, label in places:
        for bench in folders(place):
            for point in folders(os.path.join(place, bench)):
                seconds, timed_by = time_of(os.path.join(place, bench, point))
                runs.append(Run(bench + label, point, seconds, timed_by))
    if not runs:
        raise TableError(f"{run_folder}: no bench ran")
    return runs


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def seconds_text(seconds):
    return f"{seconds:,.0f}"


def table(runs):
    benches = {}
    for run in runs:
        benches.setdefault(run.bench, []).append(run)
    order = sorted(benches, key=lambda bench: (-sum(run.seconds for run in benches[bench]), bench))

    lines = ["| Bench | Runs | CPU-minutes | Each run | Timed by |", "|---|---:|---:|---|---|"]
    for bench in order:
        times = [run.seconds for run in benches[bench]]
        each = seconds_text(min(times)) + (f" to {seconds_text(max(times))}" if len(times) > 1 else "")
        timed_by = " and ".join(sorted({run.timed_by for run in benches[bench]}))
        lines.append(f"| {bench} | {len(times)} | {sum(times) / 60:,.1f} | {each} s | {timed_by} |")
    total = sum(run.seconds for run in runs)
    lines.append(f"| all benches | {len(runs)} | {total / 60:,.1f} | | |")
    return lines


def block(run_folders, run):
    runs = [one for folder in run_folders for one in runs_of(folder)]
    generated = f"<!-- generated by scripts/cpu_table.py from {' and '.join(run_folders)} -->"
    sentence = f"The time of every bench in {run} is given below."
    return [generated, "", sentence, ""] + table(runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folders", nargs="+")
    parser.add_argument("--run", required=True, help="names the run, as in 'the clean-clone CI run of commit X'")
    parser.add_argument("--write", action="append", default=[],
                        help="replace the table between the markers of this Markdown file")
    args = parser.parse_args(argv)
    try:
        lines = block(args.run_folders, args.run)
        if not args.write:
            print("\n".join(lines))
        for path in args.write:
            if marked_block.form_of(path) != "markdown":
                raise TableError(f"{path}: the CPU table is written into Markdown only")
            marked_block.replace(path, BLOCK, lines)
    except (TableError, marked_block.BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
