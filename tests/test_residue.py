# ------------------------------------------------------------------------------
# test_residue.py   residue measurement and calibration smoke deck
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from reufold.residue import ResidueError, measure  # noqa: E402

sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "reufold.residue", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Committed cases
# ------------------------------------------------------------------------------
def test_cases_match_generator():
    expected = make_cases.cases()
    committed = {path.name for path in CASES.glob("*.txt")}
    assert committed == set(expected)
    for name, text in expected.items():
        assert (CASES / name).read_text() == text, f"{name} is stale, rerun make_cases.py"


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("gain, tag", [(1.99, "1p99"), (2.01, "2p01")])
@pytest.mark.parametrize("sign, polarity", [(1, ""), (-1, "_flipped")])
@pytest.mark.parametrize("order", ["up", "down"])
def test_gain_recovered(gain, tag, sign, polarity, order):
    result = measure(CASES / f"gain_{tag}{polarity}_{order}.txt")
    truth = sign * gain
    assert result.points == 41
    assert result.gain == pytest.approx(truth, rel=5e-5)
    assert result.gain_error_pct == pytest.approx(100 * (truth / 2 - 1), abs=5e-3)


@pytest.mark.parametrize("gain, tag", [(1.99, "1p99"), (2.01, "2p01")])
def test_redundant_decisions_accepted(gain, tag):
    # Near a threshold the sub-ADC's own decision is the acceptable one, so
    # every point leaves only the gain and offset terms.
    worst = 0.0
    for x in make_cases.FIGURES:
        d = make_cases.decide(x, 0.125, -0.085)
        worst = max(worst, abs((gain - 2) * (x - d * make_cases.VREF) + 0.7e-3))
    result = measure(CASES / f"gain_{tag}_up.txt")
    assert result.residue_error_mv == pytest.approx(1e3 * worst, abs=1e-6)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_known_answer():
    result = measure(CASES / "known_answer.txt")
    assert result.points == 41
    assert result.residue_error_mv == pytest.approx(1.3, abs=1e-6)
    assert result.gain_error_pct == pytest.approx(0.1, abs=1e-6)
    assert result.dac_step == pytest.approx(-0.4, abs=1e-9)
    assert result.offset == pytest.approx(0.5e-3, abs=1e-9)


def test_known_answer_printed():
    completed = run_cli(CASES / "known_answer.txt")
    assert completed.returncode == 0, completed.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.MULTILINE))
    assert set(figures) == {"residue_error_mv", "gain_error_pct", "points"}
    assert float(figures["residue_error_mv"]) == pytest.approx(1.3, abs=1e-4)
    assert float(figures["gain_error_pct"]) == pytest.approx(0.1, abs=1e-4)
    assert figures["points"] == "41"


def test_kickback_before_amplify_ignored():
    # The pins carry a 2% kick from 1.4 ns to 0.1 ns before ph2 rises. Read
    # ahead of it, the fit gives the known answer; read 1 ns before ph2, as
    # the first cut did, the gain comes out about 2% low.
    result = measure(CASES / "kickback.txt")
    assert result.points == 41
    assert result.gain_error_pct == pytest.approx(0.1, abs=1e-6)
    assert result.residue_error_mv == pytest.approx(1.3, abs=1e-6)
    late = measure(CASES / "kickback.txt", lead=1e-9)
    assert late.gain_error_pct < -1.5
    assert late.residue_error_mv > 5


def test_early_settle_time_is_seen():
    result = measure(CASES / "known_answer.txt", settle=10e-9)
    assert result.residue_error_mv > 10


def test_late_edges_dropped(tmp_path):
    lines = (CASES / "known_answer.txt").read_text().splitlines(keepends=True)
    last_edge = 40 * make_cases.PERIOD + 51.1e-9
    kept = [line for line in lines[2:] if float(line.split()[0]) < last_edge + 30e-9]
    short = tmp_path / "short.txt"
    short.write_text("".join(lines[:2] + kept))
    assert measure(short).points == 40


# ------------------------------------------------------------------------------
# Worst point
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["worst_first.txt", "worst_last.txt"])
def test_worst_point_picked(name):
    assert measure(CASES / name).residue_error_mv == pytest.approx(3.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Calibration pulses
# ------------------------------------------------------------------------------
def test_after_done_skips_calibration():
    every = measure(CASES / "after_done.txt")
    after = measure(CASES / "after_done.txt", after_done=True)
    assert every.points == 46
    assert every.residue_error_mv == pytest.approx(300, abs=1e-3)
    assert after.points == 41
    assert after.residue_error_mv < 1
    assert after.gain_error_pct == pytest.approx(0.05, abs=1e-6)


def test_start_time_skips_wake_pulses():
    # the sixth ph2 pulse rises at 551.1 ns, after the five bad ones
    after = measure(CASES / "after_done.txt", start=550e-9)
    assert after.points == 41
    assert after.residue_error_mv < 1
    assert measure(CASES / "after_done.txt", start=450e-9).residue_error_mv == pytest.approx(300, abs=1e-3)


def test_expected_point_count_enforced():
    assert measure(CASES / "known_answer.txt", points=41).points == 41
    with pytest.raises(ResidueError, match="41 ph2 samples, 42 expected"):
        measure(CASES / "known_answer.txt", points=42)
    completed = run_cli(CASES / "known_answer.txt", "--points", "40")
    assert completed.returncode != 0
    assert "40 expected" in completed.stderr


def test_after_done_needs_done_column():
    with pytest.raises(ResidueError, match="done column"):
        measure(CASES / "known_answer.txt", after_done=True)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------
BAD = [
    ("no_such_file.txt",   "no such file"),
    ("missing_column.txt", "missing column dlo"),
    ("garbled_value.txt",  "non-numeric value"),
    ("truncated.txt",      "truncated"),
]


@pytest.mark.parametrize("name, message", BAD)
def test_bad_input_raises(name, message):
    with pytest.raises(ResidueError, match=message):
        measure(CASES / name)


@pytest.mark.parametrize("name, message", BAD)
def test_bad_input_fails_cli(name, message):
    completed = run_cli(CASES / name)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert "residue_error_mv" not in completed.stdout


# ------------------------------------------------------------------------------
# Calibration logic through d_cosim
# ------------------------------------------------------------------------------
def test_cosim_smoke_deck(tmp_path):
    library = ROOT / "build" / "calibration_cosim.so"
    assert library.is_file(), "build/calibration_cosim.so is missing, run make build"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    # typical corner around the plain deck
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        + "".join(f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    deck = (ROOT / "benches" / "blocks" / "cosim.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = deck.split("\n", 1)
    (tmp_path / "body.sp").write_text(body)
    (tmp_path / "run.sp").write_text(
        f"{title}\n.lib {models / 'cornerMOSlv.lib'} mos_tt\n.include {cells}\n"
        ".option seed=1 reltol=1e-4 method=gear\n.temp 27\n.param vdd=1.2\n"
        ".include body.sp\n.end\n")

    completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                               capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+) = (\S+)\s*$", completed.stdout, re.MULTILINE))
    assert "final_code" in figures, completed.stdout[-2000:]
    assert round(float(figures["final_code"])) in (100, 101)
    assert float(figures["final_cal"]) == pytest.approx(0, abs=0.01)

    # start seen at the fall at 350 ns, then 2 x (8 + 1) comparisons
    assert 2150 < float(figures["done_ns"]) < 2160
