# ==============================================================================
# test_cpu_table.py : CPU time by bench of a signoff run
# ==============================================================================

import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_table  # noqa: E402

CASE  = Path(__file__).resolve().parent / "cases" / "cpu_run"
START = 1_800_000_000.0

# A checkout does not keep file times, so the case's log clocks are set here:
# (log, seconds after its .cmd).
SPANS = {
    "spec/integrator1_dc/tt/run.log": 140.0,
    "spec/sequencer_flow/tt/command.log": 95.0,
    "spec/modulator/tt_xin_0.0/post.log": 3.0,
    "spec/modulator/ss_cold_xin_0.0_sample_1/post.log": 3.0,
    "spec/modulator/tt_xin_0.0/run.log": 820.0,
    "spec/modulator/ss_cold_xin_0.0_sample_1/run.log": 1350.0,
}


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "kpath"
    shutil.copytree(CASE, folder)
    for log, span in SPANS.items():
        os.utime(folder / f"{log}.cmd", (START, START))
        os.utime(folder / log, (START + span, START + span))
    return folder


def rows(lines):
    return {cells[0]: cells[1:] for cells in
            ([cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:])}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_every_run_is_timed_from_its_own_log(run_folder):
    runs = {(run.bench, run.point): run for run in cpu_table.runs_of(str(run_folder))}
    assert len(runs) == 7
    assert runs["model", "tt"].seconds == pytest.approx(942.7)
    assert runs["model", "ss_cold"].seconds == pytest.approx(700.0)
    assert runs["model", "tt"].timed_by == "CPU figures"
    assert runs["modulator", "tt_xin_0.0"].seconds == pytest.approx(806.4 + 3.0)
    assert runs["modulator", "tt_xin_0.0"].timed_by == "ngspice clock"
    assert runs["integrator1_dc", "tt"].seconds == pytest.approx(140.0)
    assert runs["integrator1_dc", "tt"].timed_by == "log clock"
    assert runs["sequencer_flow", "tt"].seconds == pytest.approx(95.0)
    assert runs["model (fault rz_decimal_slip)", "ss_cold"].seconds == pytest.approx(900.0)


def test_known_table(run_folder):
    table = cpu_table.table(cpu_table.runs_of(str(run_folder)))
    assert table[0] == "| Bench | Runs | CPU-minutes | Each run | Timed by |"
    found = rows(table)
    assert list(found) == ["modulator", "model", "model (fault rz_decimal_slip)", "integrator1_dc",
                           "sequencer_flow", "all benches"]
    assert found["modulator"] == ["2", "35.9", "809 to 1,344 s", "ngspice clock"]
    assert found["model"] == ["2", "27.4", "700 to 943 s", "CPU figures"]
    assert found["model (fault rz_decimal_slip)"] == ["1", "15.0", "900 s", "CPU figures"]
    assert found["integrator1_dc"] == ["1", "2.3", "140 s", "log clock"]
    assert found["all benches"][:2] == ["7", f"{(809.4 + 1344.2 + 942.7 + 700 + 900 + 140 + 95) / 60:.1f}"]


def test_least_and_most_in_both_orders(run_folder):
    # modulator: the longer run sorts first (ss_cold); model: the shorter one
    runs = cpu_table.runs_of(str(run_folder))
    forward = rows(cpu_table.table(runs))
    backward = rows(cpu_table.table(list(reversed(runs))))
    assert forward == backward
    assert forward["modulator"][2] == "809 to 1,344 s"
    assert forward["model"][2] == "700 to 943 s"


def test_block_names_its_run_and_writes_into_the_readme(run_folder, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("Intro.\n\n<!-- begin cpu_table -->\nnot yet run\n<!-- end cpu_table -->\n")
    assert cpu_table.main([str(run_folder), "--run", "the clean-clone CI run of commit 0123abc",
                           "--write", str(readme)]) == 0
    text = readme.read_text()
    assert "not yet run" not in text
    assert "The time of every bench in the clean-clone CI run of commit 0123abc is given below." in text
    assert "| modulator | 2 | 35.9 | 809 to 1,344 s | ngspice clock |" in text


# ------------------------------------------------------------------------------
# Bad logs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", ["cpu_window_s = fast", "cpu_window_s = nan", "cpu_window_s = -3",
                                  "cpu_window_s 447"])
def test_a_garbled_cpu_line_fails(run_folder, line):
    (run_folder / "spec/model/tt/command.log").write_text(f"gain1 = 1.0\n{line}\ncpu_model_s = 20\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.runs_of(str(run_folder))


def test_a_garbled_ngspice_time_line_fails(run_folder):
    log = run_folder / "spec/modulator/tt_xin_0.0/run.log"
    log.write_text(log.read_text().replace("806.4", "8O6.4"))
    with pytest.raises(cpu_table.TableError):
        cpu_table.runs_of(str(run_folder))


@pytest.mark.parametrize("log", ["spec/modulator/tt_xin_0.0/run.log", "spec/model/ss_cold/command.log"])
def test_an_empty_log_fails(run_folder, log):
    (run_folder / log).write_text("")
    with pytest.raises(cpu_table.TableError):
        cpu_table.runs_of(str(run_folder))


def test_a_run_without_log_fails(run_folder):
    (run_folder / "spec/integrator1_dc/tt/run.log").unlink()
    with pytest.raises(cpu_table.TableError):
        cpu_table.runs_of(str(run_folder))


def test_a_log_clock_without_its_command_fails(run_folder):
    (run_folder / "spec/sequencer_flow/tt/command.log.cmd").unlink()
    with pytest.raises(cpu_table.TableError):
        cpu_table.runs_of(str(run_folder))


def test_a_log_older_than_its_command_fails(run_folder):
    log = run_folder / "spec/integrator1_dc/tt/run.log"
    os.utime(log, (START - 5, START - 5))
    with pytest.raises(cpu_table.TableError):
        cpu_table.runs_of(str(run_folder))


def test_a_folder_that_is_no_run_fails(tmp_path):
    assert cpu_table.main([str(tmp_path), "--run", "x"]) == 2
    (tmp_path / "spec").mkdir()
    assert cpu_table.main([str(tmp_path), "--run", "x"]) == 2
