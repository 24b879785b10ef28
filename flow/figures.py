#!/usr/bin/env python3
# ==============================================================================
# figures.py : flow figures of the sequencer from its logs
# ==============================================================================

import re
import sys

TIMING_FIGURES = (
    "setup_slack_ns",
    "hold_slack_ns",
    "timing_failures",
    "electrical_violations",
    "clock_period_ns",
    "derate_pct",
)

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


def timing_figures(text):
    """Figures printed by report.tcl, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in TIMING_FIGURES:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise ValueError("missing from the timing log: " + ", ".join(missing))
    return found


def route_violations(route_log, drc_report):
    """Violations left by detailed routing: its last count, or the report's
    entries where more are listed there."""
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise ValueError("no violation count in the routing log")
    listed = len(re.findall(r"^\s*violation type", drc_report, re.MULTILINE))
    return max(int(counts[-1]), listed)


def main(argv):
    if len(argv) != 4:
        print("usage: figures.py TIMING_LOG DRC_REPORT ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            timing = timing_figures(handle.read())
        with open(argv[2]) as handle:
            drc_report = handle.read()
        with open(argv[3]) as handle:
            violations = route_violations(handle.read(), drc_report)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"route_violations = {violations}")
    for name in TIMING_FIGURES:
        value = timing[name]
        print(f"{name} = {int(value)}" if value.is_integer() and not name.endswith("_ns")
              else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
