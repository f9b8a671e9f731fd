#==============================================================================
# test_logic.py  Outcome of the sequencer bench's runs
#==============================================================================
import pathlib

import pytest

from conftest import load_bench_script

logic = load_bench_script("logic")
LOG = (pathlib.Path(__file__).resolve().parent / "cases" / "logic_run.log").read_text()


def test_outcome_counts_and_names():
    checks, failed, unknown = logic.outcome(LOG)
    assert checks == 4
    assert failed == ["power_up.ready_edge"]
    assert unknown == ["dout"]


def test_clean_run():
    log = "pass a.b\npass a.c\nsummary checks=2 failures=0 unknown_outputs=0\n"
    assert logic.outcome(log) == (2, [], [])


def test_missing_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.outcome(LOG.replace("summary", "total"))


def test_two_summaries_fail():
    with pytest.raises(logic.BenchError):
        logic.outcome(LOG + "summary checks=4 failures=1 unknown_outputs=1\n")


def test_summary_against_failed_checks():
    with pytest.raises(logic.BenchError):
        logic.outcome(LOG.replace("failures=1", "failures=0"))
    with pytest.raises(logic.BenchError):
        logic.outcome(LOG.replace("FAIL power_up.ready_edge", "pass power_up.ready_edge"))


def test_summary_against_checks_printed():
    with pytest.raises(logic.BenchError):
        logic.outcome(LOG.replace("checks=4", "checks=5"))


def test_no_checks_fails():
    with pytest.raises(logic.BenchError):
        logic.outcome("summary checks=0 failures=0 unknown_outputs=0\n")


def test_unknown_outputs_must_be_named():
    with pytest.raises(logic.BenchError):
        logic.outcome(LOG.replace("unknown_outputs=1", "unknown_outputs=2"))


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "MODEL", tmp_path / "modulator.sv")
    assert logic.main() == 1
