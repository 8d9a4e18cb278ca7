import json
from pathlib import Path

import pytest

from nemprim.checks import fault_runs

CONFIG = """
[[fault]]
name = "ring"
patch = "tests/faults/ring.patch"
command = "make check-rings"
says = "broken"

[[fault]]
name = "narrow"
patch = "tests/faults/narrow.patch"
fails = "spec:missed_detection/schematic"

[[fault]]
name = "later"
patch = "tests/faults/later.patch"
fails = "spec:nbl_level"
release = true
"""

LISTED_MISS = {"name": "narrow", "status": "fail", "pending": "listed miss",
               "text": "no item of spec:missed_detection/schematic went from pass to fail"}
TIMED_OUT = {"name": "narrow", "status": "error", "pending": "listed miss",
             "text": "signoff had not finished after 60 minutes (patience = 3 triples every time-out)"}
CAUGHT = {"name": "ring", "status": "pass", "text": "the command exited with 2 and printed 'broken'"}


def project(tmp_path, faults, inner=None):
    """A configuration and a report as signoff leaves them, with the narrow fault's own run report."""
    config = tmp_path / "nbl_slice.toml"
    config.write_text(CONFIG)
    folder = tmp_path / "signoff"
    folder.mkdir()
    report = folder / "report.json"
    checks = {"spec": {"status": "open", "items": []}}
    if faults is not None:
        checks["faults"] = {"status": "open", "items": faults}
    report.write_text(json.dumps({"status": "open", "checks": checks}))
    if inner is not None:
        run = folder / "faults" / "narrow" / "run"
        run.mkdir(parents=True)
        run.joinpath("report.json").write_text(json.dumps({"status": "fail", "checks": {"spec": {"items": inner}}}))
    return report, config


FINISHED_INNER = [{"name": "missed_detection/schematic", "status": "pass", "text": "0 (at most 0)"}]


def test_a_finished_listed_miss_passes(tmp_path, capsys):
    report, config = project(tmp_path, [CAUGHT, LISTED_MISS], FINISHED_INNER)
    assert fault_runs.main([str(report), "--config", str(config)]) == 0
    out = capsys.readouterr().out
    assert "finished narrow: not caught" in out and "finished ring: caught" in out
    assert "later" not in out


def test_a_time_out_under_a_pending_row_fails(tmp_path, capsys):
    report, config = project(tmp_path, [CAUGHT, TIMED_OUT])
    assert fault_runs.main([str(report), "--config", str(config)]) == 1
    out = capsys.readouterr().out
    assert "unfinished narrow: signoff had not finished after 60 minutes" in out
    assert "1 unfinished: narrow" in out


@pytest.mark.parametrize("faults", [[CAUGHT, TIMED_OUT], [TIMED_OUT, CAUGHT]])
def test_the_unfinished_fault_is_named_in_either_order(tmp_path, faults):
    report, config = project(tmp_path, faults)
    judged = {fault.name: fault.finished for fault in fault_runs.judge(report, config)}
    assert judged == {"ring": True, "narrow": False}


def test_a_sample_that_broke_off_inside_the_fault_run_fails(tmp_path, capsys):
    inner = FINISHED_INNER + [{"name": "missed_detection/schematic/tt_temp_-40_sample_7", "status": "error",
                               "text": "the bench had not finished after 20 minutes"}]
    report, config = project(tmp_path, [CAUGHT, LISTED_MISS], inner)
    assert fault_runs.main([str(report), "--config", str(config)]) == 1
    assert "sample_7 of its run: the bench had not finished" in capsys.readouterr().out


def test_a_fault_run_without_its_own_report_fails(tmp_path):
    report, config = project(tmp_path, [CAUGHT, LISTED_MISS])
    assert fault_runs.main([str(report), "--config", str(config)]) == 1


def test_a_planted_fault_missing_from_the_report_fails(tmp_path, capsys):
    report, config = project(tmp_path, [LISTED_MISS], FINISHED_INNER)
    assert fault_runs.main([str(report), "--config", str(config)]) == 1
    assert "unfinished ring: the report holds no item" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "{not json", json.dumps({"status": "open"}), json.dumps([1, 2]),
                                  json.dumps({"checks": {"faults": {"items": [{"status": "pass"}]}}})])
def test_a_garbled_report_fails(tmp_path, text):
    report, config = project(tmp_path, [CAUGHT, LISTED_MISS], FINISHED_INNER)
    report.write_text(text)
    assert fault_runs.main([str(report), "--config", str(config)]) == 1


def test_a_report_without_a_faults_section_fails(tmp_path, capsys):
    report, config = project(tmp_path, None)
    assert fault_runs.main([str(report), "--config", str(config)]) == 1
    assert "no faults check" in capsys.readouterr().err


def test_a_missing_report_or_configuration_fails(tmp_path):
    report, config = project(tmp_path, [CAUGHT, LISTED_MISS], FINISHED_INNER)
    assert fault_runs.main([str(tmp_path / "absent.json"), "--config", str(config)]) == 1
    assert fault_runs.main([str(report), "--config", str(tmp_path / "absent.toml")]) == 1
    config.write_text("[[fault]]\nname = \n")
    assert fault_runs.main([str(report), "--config", str(config)]) == 1


CASES = Path(__file__).parent / "cases" / "fault_runs"


def test_the_reports_of_a_finished_signoff_run_pass(capsys):
    assert fault_runs.main([str(CASES / "finished" / "report.json"), "--config", str(CASES / "faults.toml")]) == 0
    out = capsys.readouterr().out
    assert "finished detector_pair_min_width: not caught" in out and "4 fault runs, 0 unfinished" in out


def test_the_report_of_a_fault_run_that_timed_out_fails(capsys):
    case = CASES / "timed_out"
    assert fault_runs.main([str(case / "report.json"), "--config", str(case / "faults.toml")]) == 1
    assert "unfinished detector_pair_min_width: signoff had not finished after 60 minutes" in capsys.readouterr().out
