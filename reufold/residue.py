# ------------------------------------------------------------------------------
# residue.py   residue error and gain from an ngspice wrdata file
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------
VREF         = 0.4       # V, vrefp - vrefn
THRESHOLD    = VREF / 4  # V, sub-ADC thresholds at +-Vref/4
REDUNDANCY   = 0.05      # V, either decision accepted this close to a threshold
VIN_LEAD     = 5e-9      # s, vin is read this long before ph2 rises
SETTLE       = 42e-9     # s, default residue sample delay after ph2 rises
MINIMUM_ROWS = 4
MINIMUM_FIT  = 3

REQUIRED = ("vin", "vres", "ph2", "dhi", "dlo")
OPTIONAL = ("done",)


class ResidueError(ValueError):
    """A wrdata file that cannot be measured."""


@dataclass
class Result:
    residue_error_mv: float
    gain_error_pct:   float
    points:           int
    gain:             float
    dac_step:         float
    offset:           float


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_wrdata(path, required=REQUIRED, optional=OPTIONAL):
    """Columns of a wrdata file (set wr_singlescale, set wr_vecnames)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ResidueError(f"{path}: no such file") from None
    except OSError as error:
        raise ResidueError(f"{path}: cannot be read ({error.strerror})") from None

    # wrdata ends every row with a newline, so a missing one means the
    # writer was stopped part of the way through a row.
    if text and not text.endswith("\n"):
        raise ResidueError(f"{path}: file ends part of the way through a row (truncated)")

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, line) for number, line in lines if line.strip()]
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)
    if not lines:
        raise ResidueError(f"{path}: file is empty")

    # header
    header_number, header = lines[0]
    names = header.split()
    if names[0] != "time":
        raise ResidueError(f"{path}:{header_number}: first column must be time, found {names[0]!r}")
    columns = names[1:]
    for name in columns:
        if name not in required + optional:
            raise ResidueError(f"{path}:{header_number}: unknown column {name!r} "
                               f"(expected {', '.join(required + optional)})")
        if columns.count(name) > 1:
            raise ResidueError(f"{path}:{header_number}: column {name!r} appears twice")
    missing = [name for name in required if name not in columns]
    if missing:
        raise ResidueError(f"{path}:{header_number}: missing column {', '.join(missing)}")

    # rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise ResidueError(f"{path}:{number}: {len(fields)} fields where the header "
                               f"has {len(names)} (truncated or garbled row)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise ResidueError(f"{path}:{number}: non-numeric value {bad!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ResidueError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < MINIMUM_ROWS:
        raise ResidueError(f"{path}: {len(rows)} rows, at least {MINIMUM_ROWS} are needed")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ResidueError(f"{path}: time goes backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------
def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, linearly interpolated."""
    below = signal < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(columns, settle=SETTLE, after_done=False, start=None, lead=VIN_LEAD):
    """vin, vres and d at every counted ph2 pulse."""
    time = columns["time"]
    level = 0.5 * np.max(columns["ph2"])
    if level <= 0:
        raise ResidueError("ph2 never goes high")

    edges = rising_edges(time, columns["ph2"], level)

    # calibration pulses
    if after_done:
        if "done" not in columns:
            raise ResidueError("--after-done needs a done column")
        if columns["done"][0] >= level:
            done_time = time[0]
        else:
            rises = rising_edges(time, columns["done"], level)
            if rises.size == 0:
                raise ResidueError("done never rises")
            done_time = rises[0]
        edges = edges[edges > done_time][1:]

    # wake pulses before the stimulus
    if start is not None:
        edges = edges[edges >= start]

    # The input is read while ph1 still tracks, ahead of ph1e. At the end of
    # sampling the pins carry switch injection and the sub-ADC's kickback for
    # about 1.5 ns, and a reading there scales with the input, so it biases
    # the fitted gain.
    edges = edges[(edges + settle <= time[-1]) & (edges - lead >= time[0])]
    sample_time = edges + settle

    vin = np.interp(edges - lead, time, columns["vin"])
    vres = np.interp(sample_time, time, columns["vres"])
    high = np.interp(sample_time, time, columns["dhi"]) >= level
    low = np.interp(sample_time, time, columns["dlo"]) < level

    clash = high & low
    if np.any(clash):
        first = sample_time[np.argmax(clash)]
        raise ResidueError(f"dhi high with dlo low at {first * 1e9:.3f} ns")
    decision = np.where(high, 1, np.where(low, -1, 0))
    return vin, vres, decision


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def residue_error(vin, vres):
    """Largest distance from vres to an acceptable ideal residue, in V."""
    ideal = np.where(vin > THRESHOLD, 1, np.where(vin < -THRESHOLD, -1, 0))
    worst = 0.0
    for x, y, d in zip(vin, vres, ideal):
        accepted = {int(d)}
        if abs(x - THRESHOLD) <= REDUNDANCY:
            accepted |= {0, 1}
        if abs(x + THRESHOLD) <= REDUNDANCY:
            accepted |= {-1, 0}
        error = min(abs(y - (2 * x - option * VREF)) for option in accepted)
        worst = max(worst, error)
    return worst


def gain_fit(vin, vres, decision):
    """Least-squares a, b, c of vres = a vin + b d + c."""
    basis = np.column_stack([vin, decision, np.ones_like(vin)])
    coefficients, *_ = np.linalg.lstsq(basis, vres, rcond=None)
    return tuple(float(value) for value in coefficients)


def measure(path, settle=SETTLE, after_done=False, start=None, points=None, lead=VIN_LEAD):
    columns = read_wrdata(path)
    vin, vres, decision = sample(columns, settle, after_done, start, lead)
    if points is not None and vin.size != points:
        raise ResidueError(f"{path}: {vin.size} ph2 samples, {points} expected")
    if vin.size < MINIMUM_FIT:
        raise ResidueError(f"{path}: {vin.size} ph2 samples, at least {MINIMUM_FIT} are needed")
    if np.ptp(vin) == 0:
        raise ResidueError(f"{path}: vin does not change between samples")
    gain, dac_step, offset = gain_fit(vin, vres, decision)
    return Result(
        residue_error_mv=1e3 * residue_error(vin, vres),
        gain_error_pct=100 * (gain / 2 - 1),
        points=int(vin.size),
        gain=gain,
        dac_step=dac_step,
        offset=offset,
    )


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reufold.residue",
                                     description="Residue error and gain from a wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--after-done", action="store_true",
                        help="count only ph2 pulses after done rises, less the first")
    parser.add_argument("--settle-ns", type=float, default=SETTLE * 1e9,
                        help="residue sample delay after ph2 rises (default 42)")
    parser.add_argument("--start-ns", type=float,
                        help="count only ph2 pulses that rise at or after this time")
    parser.add_argument("--points", type=int,
                        help="number of samples the run must give")
    arguments = parser.parse_args(argv)
    start = None if arguments.start_ns is None else arguments.start_ns * 1e-9

    try:
        result = measure(arguments.file, arguments.settle_ns * 1e-9, arguments.after_done, start, arguments.points)
    except ResidueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"residue_error_mv = {result.residue_error_mv:.6g}")
    print(f"gain_error_pct = {result.gain_error_pct:.6g}")
    print(f"points = {result.points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
