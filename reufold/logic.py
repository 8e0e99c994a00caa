# ------------------------------------------------------------------------------
# logic.py   calibration logic bench and reset test in Icarus
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
LOGIC   = ROOT / "rtl/calibration.sv"
BENCH   = [LOGIC, ROOT / "model/stage.sv", ROOT / "benches/logic/logic_bench.sv"]
RESET   = [LOGIC, ROOT / "benches/logic/reset_test.sv"]
SECONDS = 300   # each compile or run; the two benches take about a second

UNKNOWN_BEFORE = re.compile(r"^unknown before reset: (\d+), before the second reset: (\d+)$", re.MULTILINE)


class LogicError(RuntimeError):
    """A logic bench that could not be compiled, run or read."""


def run(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {SECONDS} s") from None
    except OSError as error:
        raise LogicError(f"{command[0]}: {error.strerror}") from None


def simulate(folder, name, sources):
    """Compiles a bench with Icarus and runs it; returns its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    compiled = run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], folder)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {name}: {compiled.stderr.strip()}")

    result = run(["vvp", "-n", str(image)], folder)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{name} exited with {result.returncode}, see {log}")

    # vvp reports its own run-time errors on stderr and still exits 0.
    if "ERROR" in result.stderr or "FATAL" in result.stdout + result.stderr:
        raise LogicError(f"{name} reported an error, see {log}")
    return result.stdout


def figures(text, names):
    """Integer figures printed once each as 'name = N', before the end line."""
    lines = [line.strip() for line in text.splitlines()]
    if "end" not in lines:
        raise LogicError("the bench stopped before its end line")
    lines = lines[:lines.index("end")]
    values = {}
    for name in names:
        found = [line for line in lines if re.match(rf"^{name}\s*=", line)]
        if len(found) != 1:
            raise LogicError(f"{len(found)} lines of {name}, one expected")
        match = re.fullmatch(rf"{name}\s*=\s*(\d+)", found[0])
        if not match:
            raise LogicError(f"unreadable figure: {found[0]}")
        values[name] = int(match.group(1))
    return values


def reset_seen_unknowns(text):
    """The reset test must see unknown outputs before each reset, or it cannot see any."""
    match = UNKNOWN_BEFORE.search(text)
    if not match:
        raise LogicError("the reset test printed no count of unknowns before reset")
    if int(match.group(1)) == 0 or int(match.group(2)) == 0:
        raise LogicError("the reset test saw no unknown output before a reset, so it cannot judge one after")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    try:
        bench_text = simulate(folder, "logic_bench", BENCH)
        bench = figures(bench_text, ["checks", "failures"])
        if bench["checks"] == 0:
            raise LogicError("the logic bench made no check")

        reset_text = simulate(folder, "reset_test", RESET)
        reset = figures(reset_text, ["reset_points", "unknown_outputs"])
        if reset["reset_points"] == 0:
            raise LogicError("the reset test looked at no point")
        reset_seen_unknowns(reset_text)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in (bench_text + reset_text).splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ", "decision ")):
            print(line)
    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures']}")
    print(f"reset_points = {reset['reset_points']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
