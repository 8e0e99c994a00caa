# ------------------------------------------------------------------------------
# test_nulls.py   trim null from the search trials
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from reufold import nulls
from reufold.residue import ResidueError

STEP = 0.32e-3   # V of residue per code


def line(crossing, codes, slope=STEP):
    return [slope * (code - crossing) for code in codes]


# ------------------------------------------------------------------------------
# Crossing of one pass
# ------------------------------------------------------------------------------

def test_crossing_known_answer():
    codes = [128, 64, 96, 112, 104, 100, 102, 101]
    assert nulls.crossing(codes, line(100.3, codes)) == pytest.approx(100.3, abs=1e-9)


def test_crossing_falling_residue():
    codes = [128, 192, 160, 176, 168, 172, 170, 171]
    assert nulls.crossing(codes, line(170.75, codes, -STEP)) == pytest.approx(170.75, abs=1e-9)


def test_crossing_takes_the_closest_bracket():
    # a bent far trial must not move the crossing found between 100 and 101
    codes = [128, 64, 96, 112, 104, 100, 102, 101]
    residues = line(100.3, codes)
    residues[0] += 2e-3
    assert nulls.crossing(codes, residues) == pytest.approx(100.3, abs=1e-9)


def test_crossing_order_free():
    codes = [128, 64, 96, 112, 104, 100, 102, 101]
    residues = line(100.6, codes)
    assert nulls.crossing(codes[::-1], residues[::-1]) == pytest.approx(nulls.crossing(codes, residues))


def test_crossing_a_step_past_the_last_trial():
    # the comparison read the trial at 128 the wrong way, so the search
    # went down although the residue crosses at 128.3
    codes = [128, 64, 96, 112, 120, 124, 126, 127]
    assert nulls.crossing(codes, line(128.3, codes)) == pytest.approx(128.3)


def test_crossing_outside_the_trials():
    codes = [128, 192, 224, 240]
    with pytest.raises(ResidueError):
        nulls.crossing(codes, line(20.0, codes))
    with pytest.raises(ResidueError):
        nulls.crossing([128], [1e-3])


# ------------------------------------------------------------------------------
# Null of both passes
# ------------------------------------------------------------------------------

def test_null_is_the_mean_of_the_passes():
    pass0 = [128, 64, 96, 112, 120, 124, 126, 127]
    pass1 = [128, 192, 160, 144, 136, 132, 130, 131]
    trials = [(0, code, value) for code, value in zip(pass0, line(126.2, pass0))]
    trials += [(1, code, value) for code, value in zip(pass1, line(131.0, pass1, -STEP))]
    found = nulls.null(trials)
    assert found.pol0 == pytest.approx(126.2)
    assert found.pol1 == pytest.approx(131.0)
    assert found.code == pytest.approx(128.6)
    assert found.trials == 16


def test_null_needs_both_passes():
    codes = [128, 64, 96]
    with pytest.raises(ResidueError):
        nulls.null([(0, code, value) for code, value in zip(codes, line(80.0, codes))])


def test_model_trial_lines():
    lines = ["wake 0 code 128", "trial 0 128 1.0e-4", "trial 1 96 -2.5e-4", "end"]
    assert nulls.model_trials(lines) == [(0, 128, 1.0e-4), (1, 96, -2.5e-4)]
    with pytest.raises(ResidueError):
        nulls.model_trials(["trial 0 128"])
    with pytest.raises(ResidueError):
        nulls.model_trials(["wake 0 code 128", "end"])


# ------------------------------------------------------------------------------
# Trials of a transistor run
# ------------------------------------------------------------------------------

def waveform(path, settings, crossing=100.4, latch_lag=46e-9):
    """ph2 high from 52 to 99 ns of each 100 ns period; cal, pol and code
    change at 51 ns, as the logic does at clk falling. The residue ramps in
    ph2, reaches its value only at the latch, and is held until the output
    short of the next ph1, so a read 42 ns in is off."""
    rows = []
    times = np.arange(0, len(settings) * 100e-9, 0.5e-9)
    for time in times:
        cycle, phase = divmod(time, 100e-9)
        setting = settings[int(cycle)] if phase >= 51e-9 else settings[int(cycle) - 1]
        cal, pol, code = setting
        ph2 = 1.2 if 52e-9 <= phase < 99e-9 else 0.0
        ph2b = 1.2 - ph2
        final = (1 if pol == 0 else -1) * STEP * (code - crossing)
        since = phase - 52e-9
        vres = final * min(1.0, max(0.0, since / latch_lag)) if since >= 0 else 0.0
        rows.append((time, vres, ph2, ph2b, 1.2 * cal, 1.2 * pol, code))
    text = "time vres ph2 ph2b cal pol code\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n"
                                                          for row in rows)
    path.write_text(text)



def test_transistor_trials_keep_the_held_residue(tmp_path):
    # idle, discard (cal rises), three pass-0 trials, discard (pol flips), two pass-1 trials
    settings = [(0, 0, 128), (1, 0, 128), (1, 0, 64), (1, 0, 96), (1, 1, 128), (1, 1, 192), (1, 1, 160),
                (0, 0, 128)]
    path = tmp_path / "trials.dat"
    waveform(path, settings)
    trials = nulls.transistor_trials(path)
    assert [(pol, code) for pol, code, _ in trials] == [(0, 64), (0, 96), (1, 192), (1, 160)]
    assert trials[0][2] == pytest.approx(STEP * (64 - 100.4), rel=0.01)
    assert trials[2][2] == pytest.approx(-STEP * (192 - 100.4), rel=0.01)


def test_transistor_trials_missing_or_garbled(tmp_path):
    with pytest.raises(ResidueError):
        nulls.transistor_trials(tmp_path / "none.dat")
    path = tmp_path / "garbled.dat"
    path.write_text("time vres ph2 ph2b cal pol\n" + "0 0 0 1 0 0\n" * 5)
    with pytest.raises(ResidueError):
        nulls.transistor_trials(path)
    path = tmp_path / "idle.dat"
    waveform(path, [(0, 0, 128)] * 4)
    with pytest.raises(ResidueError):
        nulls.transistor_trials(path)
