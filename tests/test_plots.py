# ==============================================================================
# test_plots.py : inputs of the datasheet plot scripts
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_density_sweep  # noqa: E402
import plot_sndr_sweep  # noqa: E402
import spectrum  # noqa: E402

GOOD_POINT = """sim_status = 0
xin = -0.4
density = -0.39712
ones = 36
density_status = 0
"""

FAILED_POINT = """sim_status = 1
xin = 0.8
density.py: window of 70 bits from bit 120 does not fit in 118 bits
density_status = 1
"""


# ------------------------------------------------------------------------------
# Density sweep points
# ------------------------------------------------------------------------------

def test_point_with_density(tmp_path):
    path = tmp_path / "xin_-0.4.txt"
    path.write_text(GOOD_POINT)
    point = plot_density_sweep.read_point(str(path))
    assert point["xin"] == -0.4
    assert point["density"] == pytest.approx(-0.39712)


def test_point_without_density_keeps_message(tmp_path):
    path = tmp_path / "xin_0.8.txt"
    path.write_text(FAILED_POINT)
    point = plot_density_sweep.read_point(str(path))
    assert point["xin"] == 0.8
    assert point["density"] is None
    assert "does not fit" in point["message"]


@pytest.mark.parametrize("text", ["", "density = 0.1\n", "garbage\n"])
def test_point_without_input_fails(tmp_path, text):
    path = tmp_path / "xin.txt"
    path.write_text(text)
    with pytest.raises(plot_density_sweep.PointError):
        plot_density_sweep.read_point(str(path))


def test_density_plot_written(tmp_path):
    good, failed = tmp_path / "a.txt", tmp_path / "b.txt"
    good.write_text(GOOD_POINT)
    failed.write_text(FAILED_POINT)
    output = tmp_path / "sweep.png"
    assert plot_density_sweep.main([str(good), str(failed), "--out", str(output)]) == 0
    assert output.stat().st_size > 1000
    assert plot_density_sweep.main([str(tmp_path / "absent.txt"), "--out", str(output)]) != 0


# ------------------------------------------------------------------------------
# SNDR sweep table
# ------------------------------------------------------------------------------

def test_sweep_sorted_by_amplitude(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("# amplitude_dbfs sndr_db\n-20 50\n-60 10\n-40 30\n")
    amplitudes, sndr = plot_sndr_sweep.read_sweep(str(path))
    assert list(amplitudes) == [-60, -40, -20]
    assert list(sndr) == [10, 30, 50]


@pytest.mark.parametrize("text", ["", "-20 50 3\n", "-20 x\n", "-20 nan\n"])
def test_bad_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(spectrum.SpectrumError):
        plot_sndr_sweep.read_sweep(str(path))


def test_sweep_plot_written(tmp_path, capsys):
    path = tmp_path / "sweep.txt"
    amplitudes = np.arange(-80, 1, 10)
    np.savetxt(path, np.column_stack([amplitudes, np.minimum(amplitudes + 70, 60)]))
    output = tmp_path / "sweep.png"
    assert plot_sndr_sweep.main([str(path), "--out", str(output), "--title", "test"]) == 0
    assert "dynamic_range_db = 70.00" in capsys.readouterr().out
    assert output.stat().st_size > 1000
