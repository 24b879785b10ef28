# ==============================================================================
# test_datasheet_table.py : datasheet table from signoff's values
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table  # noqa: E402

CASES  = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/config.toml"
VALUES = [str(CASES / "values.csv"), str(CASES / "array_values.csv")]


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # signoff reads an include relative to the project's root
    monkeypatch.chdir(Path(__file__).resolve().parents[1])


def by_row(rows):
    return {cells[0]: cells[1:] for cells in rows}


def write_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return str(path)


# ------------------------------------------------------------------------------
# Worst figure
# ------------------------------------------------------------------------------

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


def test_a_row_without_limit_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.worst({"name": "loose"}, [1.0])


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_known_table_of_the_case():
    rows = by_row(datasheet_table.table_cells([CONFIG], VALUES[:1]))
    assert list(rows) == ["density_zero_mismatch", "comparator_delay", "model_peak_sndr",
                          "model_dynamic_range (stretch)", "sequencer_failures",
                          "integrator1_gain_ratio", "dac1_weight_spread", "window_width_mismatch"]
    assert rows["density_zero_mismatch"] == ["≤ 2.5 %FS", "2", "ss_cold xin=0.0 sample 2", "transistors"]
    assert rows["comparator_delay"] == ["≤ 1.2 ns", "1.3", "ss_cold", "extracted layout"]
    assert rows["model_peak_sndr"] == ["≥ 60 dB", "55", "ss_cold", "model"]
    assert rows["model_dynamic_range (stretch)"] == ["≥ 70 dB", "68", "tt", "model"]
    assert rows["sequencer_failures"] == ["≤ 0", "0", "tt", "logic"]
    assert rows["integrator1_gain_ratio"] == ["≥ 0.99 and ≤ 1.01", "0.993", "ss_cold", "transistors"]
    assert rows["dac1_weight_spread"] == ["≤ 0.05 %", "0.00125", "tt", "drawn layout"]
    assert rows["window_width_mismatch"] == ["≤ 2 ps", "—", "—", "not measured"]


def test_worst_does_not_follow_the_order_of_the_values(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    reverse = write_values(tmp_path, "\n".join(reversed(lines[1:])) + "\n")
    assert datasheet_table.table_cells([CONFIG], [reverse]) == datasheet_table.table_cells([CONFIG], VALUES[:1])


def test_a_max_row_takes_the_largest_figure_not_the_farthest_from_zero(tmp_path):
    values = write_values(tmp_path, "density_zero_mismatch,tt,-3.0,%FS,schematic\n"
                                    "density_zero_mismatch,ss_cold,2.0,%FS,schematic\n")
    rows = by_row(datasheet_table.table_cells([CONFIG], [values]))
    assert rows["density_zero_mismatch"][1:3] == ["2", "ss_cold"]


def test_figures_keep_their_digits():
    assert datasheet_table.figure_text(31738.0) == "31738"
    assert datasheet_table.figure_text(0.6481) == "0.6481"
    assert datasheet_table.figure_text(1.5625) == "1.562"
    assert datasheet_table.figure_text(-0.49812) == "-0.4981"
    assert datasheet_table.figure_text(1.08e-05) == "1.08e-05"


def test_markdown_and_rst_hold_the_same_cells():
    markdown = datasheet_table.table([CONFIG], VALUES[:1], "markdown")
    rst = datasheet_table.table([CONFIG], VALUES[:1], "rst")
    assert markdown[0] == "| Row | Limit | Worst | At | Source |"
    assert "| comparator_delay | ≤ 1.2 ns | 1.3 | ss_cold | extracted layout |" in markdown
    start = rst.index("   * - comparator_delay")
    assert rst[start + 1:start + 5] == ["     - ≤ 1.2 ns", "     - 1.3", "     - ss_cold", "     - extracted layout"]
    assert len(markdown) - 2 == sum(line.startswith("   * - ") for line in rst) - 1


def test_block_names_its_run():
    lines = datasheet_table.block([CONFIG], VALUES, "the clean-clone CI run of commit 0123abc", "markdown")
    assert lines[0].startswith("<!-- generated by scripts/datasheet_table.py")
    assert "the clean-clone CI run of commit 0123abc" in lines[2]


def test_table_of_no_run_gives_limits_and_no_figure():
    rows = by_row(datasheet_table.table_cells([CONFIG], None))
    assert len(rows) == 8
    assert rows["comparator_delay"] == ["≤ 1.2 ns", "—", "—", "—"]
    assert rows["integrator1_gain_ratio"] == ["≥ 0.99 and ≤ 1.01", "—", "—", "—"]
    assert all(cells[1:] == ["—", "—", "—"] for cells in rows.values())


def test_block_of_no_run_says_so_and_names_no_run():
    lines = datasheet_table.block([CONFIG], None, None, "rst")
    assert lines[0] == f".. generated by scripts/datasheet_table.py --no-run from {CONFIG}"
    assert lines[2] == datasheet_table.NO_RUN
    assert "commit" not in lines[0]


def test_no_run_refuses_values_and_a_run_needs_both():
    with pytest.raises(SystemExit):
        datasheet_table.main(["--config", CONFIG, "--no-run", "--values", VALUES[0]])
    with pytest.raises(SystemExit):
        datasheet_table.main(["--config", CONFIG, "--values", VALUES[0]])
    with pytest.raises(SystemExit):
        datasheet_table.main(["--config", CONFIG, "--run", "a test run"])


# ------------------------------------------------------------------------------
# Writing into a document
# ------------------------------------------------------------------------------

def test_write_replaces_only_the_marked_block(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n\n<!-- begin datasheet_table -->\nstale table\n<!-- end datasheet_table -->\n\nAfter.\n")
    rst = tmp_path / "sheet.rst"
    rst.write_text("Title\n\n.. begin datasheet_table\n\nstale table\n\n.. end datasheet_table\n\nAfter.\n")
    assert datasheet_table.main(["--config", CONFIG, "--values", VALUES[0], "--run", "a test run",
                                 "--write", str(readme), "--write", str(rst)]) == 0
    text = readme.read_text()
    assert text.startswith("# Title\n\n<!-- begin datasheet_table -->\n")
    assert text.endswith("<!-- end datasheet_table -->\n\nAfter.\n")
    assert "stale table" not in text and "| model_peak_sndr | ≥ 60 dB | 55 | ss_cold | model |" in text
    assert "   * - model_peak_sndr" in rst.read_text() and "stale table" not in rst.read_text()


def test_write_of_no_run_leaves_no_figure(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("<!-- begin datasheet_table -->\n| comparator_delay | ≤ 1.2 ns | 1.3 | ss_cold |\n"
                      "<!-- end datasheet_table -->\n")
    assert datasheet_table.main(["--config", CONFIG, "--no-run", "--write", str(readme)]) == 0
    text = readme.read_text()
    assert "| comparator_delay | ≤ 1.2 ns | — | — | — |" in text and "1.3" not in text
    assert datasheet_table.NO_RUN in text


def test_write_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n")
    assert datasheet_table.main(["--config", CONFIG, "--values", VALUES[0], "--run", "a test run",
                                 "--write", str(readme)]) == 2
    assert readme.read_text() == "# Title\n"


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", ["", "comparator_delay,tt,fast,ns,layout\n",
                                    "comparator_delay,tt,nan,ns,layout\n", "comparator_delay,tt\n"])
def test_empty_or_garbled_values_fail(tmp_path, values):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table([CONFIG], [write_values(tmp_path, values)])


def test_a_csv_of_another_kind_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,figure\ncomparator_delay,1.0\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table([CONFIG], [str(path)])


def test_missing_files_fail(tmp_path):
    assert datasheet_table.main(["--config", CONFIG, "--values", str(tmp_path / "none.csv"), "--run", "x"]) == 2
    assert datasheet_table.main(["--config", str(tmp_path / "none.toml"), "--values", VALUES[0], "--run", "x"]) == 2
