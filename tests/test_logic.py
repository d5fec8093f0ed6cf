# ----------------------------------------------------------------------------
# test_logic.py  known answers for the logic bench reader
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Self-checking bench
# ----------------------------------------------------------------------------

def test_cases_known_log():
    assert logic.read_cases(text("logic_tb_known.log")) == {"cases": 4, "failures": 1}


def test_cases_missing_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.read_cases(text("logic_tb_no_summary.log"))


def test_cases_garbled_line_fails():
    with pytest.raises(logic.BenchError):
        logic.read_cases(text("logic_tb_garbled.log"))


def test_cases_summary_must_match_the_lines():
    known = text("logic_tb_known.log")
    with pytest.raises(logic.BenchError):
        logic.read_cases(known.replace("summary cases=4 failures=1", "summary cases=4 failures=0"))
    with pytest.raises(logic.BenchError):
        logic.read_cases(known.replace("summary cases=4 failures=1", "summary cases=5 failures=1"))


def test_cases_result_must_follow_the_errors():
    known = text("logic_tb_known.log")
    with pytest.raises(logic.BenchError):
        logic.read_cases(known.replace("errors=2 result=fail", "errors=2 result=pass"))


def test_cases_empty_run_fails():
    with pytest.raises(logic.BenchError):
        logic.read_cases("summary cases=0 failures=0\n")


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def test_reset_unknowns_are_counted():
    assert logic.read_reset(text("reset_tb_unknown.log")) == {"unknown_outputs": 2}
    assert logic.read_reset(text("reset_tb_clean.log")) == {"unknown_outputs": 0}


def test_reset_summary_must_match_the_lines():
    with pytest.raises(logic.BenchError):
        logic.read_reset(text("reset_tb_unknown.log").replace("unknown=2", "unknown=0"))
    with pytest.raises(logic.BenchError):
        logic.read_reset(text("reset_tb_clean.log").replace("unknown=0", "unknown=1"))


def test_reset_missing_summary_or_search_fails():
    with pytest.raises(logic.BenchError):
        logic.read_reset(text("reset_tb_unknown.log").replace("summary", "summry"))
    with pytest.raises(logic.BenchError):
        logic.read_reset(text("reset_tb_clean.log").replace("searches=2", "searches=1"))
    with pytest.raises(logic.BenchError):
        logic.read_reset(text("reset_tb_clean.log").replace("samples=12100", "samples=0"))


def test_reset_garbled_line_fails():
    with pytest.raises(logic.BenchError):
        logic.read_reset(text("reset_tb_unknown.log").replace("output=dump value=x", "output=dump value=1"))
    with pytest.raises(logic.BenchError):
        logic.read_reset(text("reset_tb_unknown.log").replace("output=trim", "output=clock"))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError):
        logic.figures(str(tmp_path / "run"))


def test_failing_command_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], str(tmp_path), "run.log")
    assert (tmp_path / "run.log").exists()
