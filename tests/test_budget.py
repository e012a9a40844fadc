# ======================================================================
# test_budget.py   budget measurements of the sign-off
# ======================================================================

import os

import pytest

from lerassist import budget
from lerassist.budget import BudgetError, column_run, count_runs, pin_cores


def make_run(folder, with_deck=True):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("No. of Data Rows : 1\n")
    if with_deck:
        (folder / "run.sp").write_text("* run\n.end\n")


def test_runs_are_counted_with_the_faults_and_without_stray_logs(tmp_path):
    make_run(tmp_path / "spec" / "write" / "tt_m40_vdd_0.9_sample_1")
    make_run(tmp_path / "spec" / "nbl" / "tt_125_vdd_0.9_sample_2")
    make_run(tmp_path / "faults" / "pullup_widened" / "run" / "spec" / "write" / "sf_m40_vdd_0.9_sample_3")
    make_run(tmp_path / "drc", with_deck=False)
    assert count_runs(tmp_path) == 3


def test_missing_signoff_folder_fails(tmp_path):
    with pytest.raises(BudgetError, match="no sign-off run to count"):
        count_runs(tmp_path / "absent")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(BudgetError, match="missing"):
        column_run(extracted=tmp_path / "column16.spice")


def test_cores_that_are_not_free_are_refused():
    free = os.sched_getaffinity(0)
    with pytest.raises(BudgetError, match="not all free"):
        pin_cores((max(free) + 1,))


def test_garbled_corner_fails(tmp_path):
    extracted = tmp_path / "column16.spice"
    extracted.write_text(".subckt column16 BL\n.ends column16\n")
    with pytest.raises(BudgetError, match="no corner nokit_m40"):
        column_run(corner="nokit_m40", extracted=extracted)


def test_command_reports_a_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(budget, "column_run", lambda: column_run(extracted=tmp_path / "column16.spice"))
    monkeypatch.setattr(budget, "pin_cores", lambda cores=None: None)
    assert budget.main(["--skip-signoff"]) == 1
    assert "missing" in capsys.readouterr().err
