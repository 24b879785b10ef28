# ==============================================================================
# test_datasheet_table.py : datasheet table from signoff's values
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table  # noqa: E402

CONFIG = """
[[spec]]
name   = "delay"
figure = "bench.delay_ns"
max    = 1.2
unit   = "ns"

[[spec]]
name   = "margin"
figure = "bench.margin_deg"
min    = 55

[[spec]]
name   = "ratio"
figure = "bench.ratio"
min    = 0.99
max    = 1.01
"""


def write(tmp_path, values):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    csv = tmp_path / "values.csv"
    csv.write_text("row,where,value,unit,netlist\n" + values)
    return str(config), str(csv)


def cells(lines, row):
    start = lines.index(f"   * - {row}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 6]]


def test_worst_of_a_max_row_in_both_orders():
    row = {"name": "delay", "max": 1.2}
    assert datasheet_table.worst(row, [0.8, 1.3]) == 1.3
    assert datasheet_table.worst(row, [1.3, 0.8]) == 1.3


def test_worst_of_a_min_row_in_both_orders():
    row = {"name": "margin", "min": 55}
    assert datasheet_table.worst(row, [62.0, 59.0]) == 59.0
    assert datasheet_table.worst(row, [59.0, 62.0]) == 59.0


def test_worst_of_a_two_sided_row_is_the_one_nearer_a_limit():
    row = {"name": "ratio", "min": 0.99, "max": 1.01}
    assert datasheet_table.worst(row, [0.995, 1.008]) == 1.008
    assert datasheet_table.worst(row, [1.008, 0.995]) == 1.008
    assert datasheet_table.worst(row, [0.991, 1.002]) == 0.991


def test_table_picks_each_corner_worst(tmp_path):
    config, csv = write(tmp_path, "delay,tt,0.79,ns,layout\n"
                                  "delay,ss_cold sample 1,1.1,ns,layout\n"
                                  "delay,ss_cold sample 2,1.33,ns,layout\n"
                                  "margin,ff_hot,59.6,deg,schematic\n"
                                  "margin,tt,64.9,deg,schematic\n")
    lines = datasheet_table.table([config], [csv])
    assert cells(lines, "delay") == ["≤ 1.2 ns", "0.79", "1.33", "—", "extracted array"]
    assert cells(lines, "margin") == ["≥ 55", "64.9", "—", "59.6", "transistors"]
    assert cells(lines, "ratio")[-1] == "not measured"


@pytest.mark.parametrize("values", ["", "delay,tt,fast,ns,layout\n"])
def test_empty_or_garbled_values_fail(tmp_path, values):
    config, csv = write(tmp_path, values)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table([config], [csv])


def test_missing_files_fail(tmp_path):
    config, csv = write(tmp_path, "delay,tt,1.0,ns,layout\n")
    assert datasheet_table.main(["--config", config, "--values", str(tmp_path / "none.csv")]) == 2
    assert datasheet_table.main(["--config", str(tmp_path / "none.toml"), "--values", csv]) == 2
