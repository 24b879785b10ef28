# ==============================================================================
# test_corner_figures.py : known answers of the corner figure script
# ==============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import corner_figures  # noqa: E402


def write_sample(root, bench, corner, sample, figures):
    folder = os.path.join(root, "spec", bench, f"{corner}_sample_{sample}")
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Circuit: * run\nopen_time           =  2.95e-08\n")
        for name, value in figures.items():
            handle.write(f"{name} = {value}\n")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_parse_keeps_echoed_figures_only():
    text = "open_time           =  2.9e-08\nwidth_rms_ps = 1.5\nnote = text here\n"
    assert corner_figures.parse_figures(text) == {"width_rms_ps": 1.5}


def test_parse_rejects_garbled_number():
    with pytest.raises(corner_figures.RunError):
        corner_figures.parse_figures("offset0_mv = 1.2.3\n")


def test_parse_rejects_nan():
    with pytest.raises(corner_figures.RunError):
        corner_figures.parse_figures("offset0_mv = nan\n")


def test_missing_log_fails(tmp_path):
    with pytest.raises(corner_figures.RunError):
        corner_figures.read_log(str(tmp_path / "run.log"))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(corner_figures.RunError):
        corner_figures.run_folders(str(tmp_path))


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_sigma_known_answer():
    mean, sigma = corner_figures.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5.0 / 3.0))


def test_sigma_sign_and_scale():
    mean, sigma = corner_figures.mean_sigma([-2.0, -6.0])
    assert mean == pytest.approx(-4.0)
    assert sigma == pytest.approx(2.0 * math.sqrt(2.0))


def test_sigma_needs_two_samples():
    with pytest.raises(corner_figures.RunError):
        corner_figures.mean_sigma([1.0])


def test_worst_path_both_orders():
    low, high = (0, 0.0, 1.0), (1, 0.0, 3.0)
    assert corner_figures.worst_path([low, high]) == high
    assert corner_figures.worst_path([high, low]) == high


# ------------------------------------------------------------------------------
# Mismatch tables
# ------------------------------------------------------------------------------

def offsets(scale, shift):
    return {f"offset{n}_mv": shift + scale * (n + 1) for n in range(8)}


def test_mismatch_table_known_answer(tmp_path):
    write_sample(str(tmp_path), "array_offset", "tt", 1, offsets(1.0, 0.0))
    write_sample(str(tmp_path), "array_offset", "tt", 2, offsets(-1.0, 4.0))
    lines = corner_figures.mismatch_tables(str(tmp_path))
    # path 7 swings from 8 to -4 mV, sigma 6 sqrt(2)
    assert "worst path 7" in lines[0]
    assert f"sigma {6 * math.sqrt(2):.3g} mV" in lines[0]
    assert lines[0].endswith("met")
    assert lines[3].split() == ["0", "2.000", f"{math.sqrt(2):.3f}"]


def test_mismatch_table_missing_figure_fails(tmp_path):
    write_sample(str(tmp_path), "array_offset", "tt", 1, offsets(1.0, 0.0))
    partial = offsets(1.0, 0.0)
    del partial["offset3_mv"]
    write_sample(str(tmp_path), "array_offset", "tt", 2, partial)
    with pytest.raises(corner_figures.RunError):
        corner_figures.mismatch_tables(str(tmp_path))


def test_mismatch_table_flags_budget(tmp_path):
    write_sample(str(tmp_path), "array_offset", "tt", 1, offsets(10.0, 0.0))
    write_sample(str(tmp_path), "array_offset", "tt", 2, offsets(-10.0, 0.0))
    lines = corner_figures.mismatch_tables(str(tmp_path))
    assert lines[0].endswith("missed")


def test_crossings_count_failed_runs(tmp_path):
    folder = tmp_path / "spec" / "phase_generator" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Error: measure failed\n")
    lines, failed = corner_figures.crossings_table(str(tmp_path))
    assert failed == 1
    assert "failed" in lines[0]


def test_row_verdicts_read_table():
    text = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
            "|---|---|---|---|---|---|---|---|\n"
            "| gain | at most 1 | 1.25 | % | ss_rc_fast_hot | 0.1 | 1.25 | missed on the schematic |\n")
    rows = corner_figures.row_verdicts(text)
    assert rows == [("gain", "at most 1", "1.25", "%", "ss_rc_fast_hot", "missed on the schematic")]


def test_pooled_sigma_known_answer():
    # deviations of +-1 about each sample's mean, 7 degrees of freedom a sample
    first = {f"offset{n}_mv": 10.0 + (1 if n % 2 else -1) for n in range(8)}
    second = {f"offset{n}_mv": -3.0 + (2 if n % 2 else -2) for n in range(8)}
    sigma = corner_figures.pooled_sigma([first, second], "offset{n}_mv")
    assert sigma == pytest.approx(math.sqrt((8 * 1 + 8 * 4) / 14))
