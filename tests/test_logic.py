# ------------------------------------------------------------------------------
# test_logic.py   reading the logic bench and the reset test
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from reufold.logic import LogicError, figures, reset_seen_unknowns  # noqa: E402

BENCH_END = "FAIL crossing 100.300 code: code 99, expected 100\nchecks = 144\nfailures = 3\nend\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_known_answer():
    assert figures(BENCH_END, ["checks", "failures"]) == {"checks": 144, "failures": 3}


def test_failure_text_is_not_a_figure():
    text = "FAIL outputs at once: failures = 2 expected\nchecks = 1\nfailures = 0\nend\n"
    assert figures(text, ["failures"]) == {"failures": 0}


@pytest.mark.parametrize("text, reason", [
    ("checks = 144\nfailures = 0\n", "end line"),
    ("checks = 144\nend\nfailures = 0\n", "0 lines of failures"),
    ("checks = 144\nfailures = 0\nfailures = 0\nend\n", "2 lines of failures"),
    ("checks = 144\nfailures = x\nend\n", "unreadable"),
    ("checks = 144\nfailures = -1\nend\n", "unreadable"),
    ("", "end line"),
])
def test_short_or_garbled_output_fails(text, reason):
    with pytest.raises(LogicError, match=reason):
        figures(text, ["checks", "failures"])


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
def test_reset_test_that_saw_unknowns():
    reset_seen_unknowns("unknown before reset: 11, before the second reset: 3\n")


@pytest.mark.parametrize("text", [
    "unknown before reset: 0, before the second reset: 3\n",
    "unknown before reset: 11, before the second reset: 0\n",
    "reset_points = 28\n",
])
def test_reset_test_blind_to_unknowns_fails(text):
    with pytest.raises(LogicError):
        reset_seen_unknowns(text)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "reufold.logic"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert "failures =" not in result.stdout
