#!/usr/bin/env python3
# ==============================================================================
# datasheet_table.py : table of every row from a signoff run
# ==============================================================================
"""Prints the table of rows, limits and worst figures of a signoff run.

Reads the [[spec]] rows of the given configurations (with their included
limits files) and the values.csv that `signoff run` leaves beside each
one's table.md. Each row gets its worst figure over every corner, input
and sample, where it was found and what was simulated, as a Markdown table
for the README or an RST list-table for the datasheet. With --no-run the
table gives every row and its limit and no figure, for a commit whose
clean-clone CI run has not been tabled.
"""

import argparse
import csv
import sys
import tomllib

import marked_block

BLOCK   = "datasheet_table"
COLUMNS = ("Row", "Limit", "Worst", "At", "Source")
WIDTHS  = "30 18 12 26 14"


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def rows_of(config):
    """[[spec]] rows of a configuration and the files it includes, in order."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from error
    rows = []
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        rows += rows_of(name)
    return rows + data.get("spec", [])


def read_values(path):
    """{row: [(where, value, netlist)]} from a values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a values.csv of signoff")
            for record in reader:
                try:
                    number = float(record["value"])
                except (TypeError, ValueError) as error:
                    raise TableError(f"{path}: unreadable value {record['value']!r}") from error
                if number != number:
                    raise TableError(f"{path}: row {record['row']} has no value")
                values.setdefault(record["row"], []).append(
                    (record["where"], number, record["netlist"]))
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if not values:
        raise TableError(f"{path}: no values")
    return values


# ------------------------------------------------------------------------------
# Worst figure
# ------------------------------------------------------------------------------

def worst(row, figures, value=lambda figure: figure):
    """The figure farthest on the wrong side of the row's limits."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise TableError(f"row {row['name']} has no limit")

    def shortfall(figure):
        number = value(figure)
        margins = []
        if high is not None:
            margins.append(number - high)
        if low is not None:
            margins.append(low - number)
        return max(margins)

    return max(figures, key=shortfall)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def figure_text(number):
    if number == int(number) and abs(number) < 1e9:
        return str(int(number))
    text = f"{number:.4g}"
    if "e" in text and 1e-4 <= abs(number) < 1e9:
        text = f"{number:.4f}".rstrip("0")
    return text


def source(row, netlists):
    """What the row's figures were simulated on."""
    bench = row["figure"].split(".")[0]
    if bench.startswith("model"):
        return "model"
    if bench.startswith("sequencer"):
        return "logic"
    if bench == "series_resistance":
        return "drawn layout"
    # signoff writes schematic where a bench holds a cell without layout
    # (here the OTAs and the phase generator beside the extracted array),
    # and configured or layout where every cell is extracted.
    if netlists <= {"configured", "layout"}:
        return "extracted layout"
    return "transistors"


def label_of(row):
    return row["name"] + (" (stretch)" if row.get("stretch") else "")


def cells_of(row, figures):
    label = label_of(row)
    if not figures:
        return [label, limit_text(row), "—", "—", "not measured"]
    where, number, _ = worst(row, figures, value=lambda figure: figure[1])
    netlists = {netlist for _, _, netlist in figures}
    return [label, limit_text(row), figure_text(number), where, source(row, netlists)]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def untabled_cells(row):
    return [label_of(row), limit_text(row), "—", "—", "—"]


def table_cells(configs, value_files):
    if value_files is None:
        return [untabled_cells(row) for config in configs for row in rows_of(config)]
    values = {}
    for path in value_files:
        for name, figures in read_values(path).items():
            values.setdefault(name, []).extend(figures)
    return [cells_of(row, values.get(row["name"], []))
            for config in configs for row in rows_of(config)]


def markdown(rows):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|---|---|---:|---|---|"]
    return lines + ["| " + " | ".join(cells) + " |" for cells in rows]


def rst(rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {WIDTHS}", ""]
    for cells in [list(COLUMNS)] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def table(configs, value_files, form="rst"):
    rows = table_cells(configs, value_files)
    return markdown(rows) if form == "markdown" else rst(rows)


NO_RUN = ("No clean-clone CI run of this commit has been tabled yet, so the table "
          "below gives every row and its limit and no figure.")


def block(configs, value_files, run, form):
    """The table with the sentence that names its run, as a document holds it.

    value_files None gives the table of no run, with the sentence NO_RUN.
    """
    if value_files is None:
        generated = f"generated by scripts/datasheet_table.py --no-run from {' and '.join(configs)}"
        sentence = NO_RUN
    else:
        generated = f"generated by scripts/datasheet_table.py from {' and '.join(value_files)}"
        sentence = f"The worst figure of every row in {run} is given below."
    head = [f"<!-- {generated} -->"] if form == "markdown" else [f".. {generated}"]
    return head + ["", sentence, ""] + table(configs, value_files, form)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", action="append", required=True)
    parser.add_argument("--values", action="append")
    parser.add_argument("--run", help="names the run, as in 'the clean-clone CI run of commit X'")
    parser.add_argument("--no-run", action="store_true",
                        help="every row and its limit with no figure, instead of --values and --run")
    parser.add_argument("--format", choices=("markdown", "rst"), default="rst")
    parser.add_argument("--write", action="append", default=[],
                        help="replace the table between the markers of this README.md or .rst file")
    args = parser.parse_args(argv)
    if args.no_run and (args.values or args.run):
        parser.error("--no-run takes neither --values nor --run")
    if not args.no_run and not (args.values and args.run):
        parser.error("give --values and --run, or --no-run")
    try:
        if not args.write:
            print("\n".join(block(args.config, args.values, args.run, args.format)))
        for path in args.write:
            form = marked_block.form_of(path)
            marked_block.replace(path, BLOCK, block(args.config, args.values, args.run, form))
    except (TableError, marked_block.BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
