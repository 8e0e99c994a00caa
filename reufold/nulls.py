# ------------------------------------------------------------------------------
# nulls.py   trim null of the calibration from its search trials
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from reufold.residue import ResidueError, read_wrdata, rising_edges

TRIAL_COLUMNS = ("vres", "ph2", "ph2b", "cal", "pol", "code")
SAMPLE_LEAD   = 25e-9   # s, cal and pol of the sample are read this long before ph2 rises
HOLD_LAG      = 20e-9   # s, code and pol of the trial are read this long after ph2 rises


@dataclass
class Null:
    pol0: float    # code at which the pass-0 residue crosses zero
    pol1: float    # the same for pass 1
    code: float    # their mean, where the offsets cancel
    trials: int


def crossing(codes, residues):
    """Code at which the residue crosses zero, from the two trials that
    bracket it most closely, by linear interpolation.

    Where the comparison read the trial nearest the null the wrong way, the
    search ends a step short of the crossing and no two trials bracket it.
    The crossing is then extrapolated from the two trials nearest to it, if
    it lies within one step of them.
    """
    codes = np.asarray(codes, dtype=float)
    residues = np.asarray(residues, dtype=float)
    if codes.size < 2 or codes.size != residues.size:
        raise ResidueError(f"{codes.size} trials, at least two with a residue each are needed")
    order = np.argsort(codes)
    codes, residues = codes[order], residues[order]
    slope, intercept = np.polyfit(codes, residues, 1)
    low = residues < 0 if slope > 0 else residues > 0
    if low.all() or not low.any():
        nearest = np.argsort(np.abs(residues))[:2]
        first, second = sorted(nearest, key=lambda index: codes[index])
        if codes[first] == codes[second] or residues[first] == residues[second]:
            raise ResidueError("every trial's residue has one sign, and the two nearest share a code")
        estimate = codes[first] - residues[first] * (codes[second] - codes[first]) / (residues[second] - residues[first])
        if np.min(np.abs(codes - estimate)) > 1:
            raise ResidueError("every trial's residue has one sign, so the null lies outside the trials")
        return float(estimate)
    below = np.nonzero(low)[0]
    above = np.nonzero(~low)[0]
    first = below[np.argmax(codes[below])]
    second = above[np.argmin(codes[above])]
    if codes[first] >= codes[second]:
        raise ResidueError("the trials' residues are not monotonic in code near the null")
    fraction = -residues[first] / (residues[second] - residues[first])
    return float(codes[first] + fraction * (codes[second] - codes[first]))


def null(trials):
    """Null from (pol, code, residue) trials of both passes."""
    trials = list(trials)
    crossings = []
    for pol in (0, 1):
        chosen = [(code, value) for side, code, value in trials if side == pol]
        if len(chosen) < 2:
            raise ResidueError(f"pass {pol} has {len(chosen)} trials")
        codes, residues = zip(*chosen)
        crossings.append(crossing(codes, residues))
    return Null(crossings[0], crossings[1], (crossings[0] + crossings[1]) / 2, len(trials))


def transistor_trials(path):
    """(pol, code, residue) of each search trial in a calibration run.

    The residue is read as the zero latch's clock (ph2b) rises. A trial
    counts only where the sample before it was taken with the same cal and
    pol, so the comparison that the logic discards is left out.
    """
    columns = read_wrdata(path, TRIAL_COLUMNS, ())
    time = columns["time"]
    level = 0.5 * np.max(columns["ph2"])
    if level <= 0:
        raise ResidueError(f"{path}: ph2 never goes high")
    starts = rising_edges(time, columns["ph2"], level)
    latches = rising_edges(time, columns["ph2b"], level)
    trials = []
    for start in starts:
        later = latches[latches > start]
        if later.size == 0 or start - SAMPLE_LEAD < time[0]:
            continue
        sample = start - SAMPLE_LEAD
        hold = start + HOLD_LAG
        cal_sample, cal_hold = np.interp([sample, hold], time, columns["cal"]) >= level
        pol_sample, pol_hold = np.interp([sample, hold], time, columns["pol"]) >= level
        if not (cal_sample and cal_hold) or pol_sample != pol_hold:
            continue
        code = int(round(float(np.interp(hold, time, columns["code"]))))
        trials.append((int(pol_hold), code, float(np.interp(later[0], time, columns["vres"]))))
    if not trials:
        raise ResidueError(f"{path}: no search trial with cal high")
    return trials


def model_trials(lines):
    """(pol, code, residue) from the model's 'trial POL CODE RESIDUE' lines."""
    trials = []
    for line in lines:
        words = line.split()
        if words[:1] == ["trial"]:
            if len(words) != 4:
                raise ResidueError(f"garbled trial line {line!r}")
            trials.append((int(words[1]), int(words[2]), float(words[3])))
    if not trials:
        raise ResidueError("the model printed no trial")
    return trials
