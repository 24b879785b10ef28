# ==============================================================================
# test_model_study.py : parameter reading of the model study
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model_run    # noqa: E402
import model_study  # noqa: E402


def test_parameters_of_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("peak_sndr_db = 52.0\ng1_forward = 5.09e+07\ntau = 6.1e-11\n"
                   "offset3 = -2e-3\nnot_a_parameter = 4\n")
    assert model_study.read_parameters(str(log)) == \
        {"g1_forward": 5.09e7, "tau": 6.1e-11, "offset3": -2e-3}


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(model_run.BenchError):
        model_study.read_parameters(str(tmp_path / "none.log"))
    empty = tmp_path / "empty.log"
    empty.write_text("peak_sndr_db = 52.0\n")
    with pytest.raises(model_run.BenchError):
        model_study.read_parameters(str(empty))


def test_settings():
    assert model_study.changes(["tau=7e-11", "seed=2"]) == {"tau": 7e-11, "seed": 2.0}
    for garbled in ("taux=1", "tau", "tau="):
        with pytest.raises(model_run.BenchError):
            model_study.changes([garbled])


def test_first_order_loop_follows_its_input():
    for level in (0.25, -0.5):
        bits = model_study.first_order_bits(level, 4000, 0.0)
        assert abs(2.0 * bits.mean() - 1.0 - level) < 1e-3
