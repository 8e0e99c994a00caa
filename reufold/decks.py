# ------------------------------------------------------------------------------
# decks.py   bench decks run at a corner from a script
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


class DeckError(RuntimeError):
    """A deck that could not be put together, run or read."""


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------
def header_from_run(deck):
    """Header lines at the top of a deck that signoff wrote for a run.

    A post script gets the corner's cells but no header file, so the models,
    options, temperature and supply are taken from the run's own deck, up to
    the line that includes its cells.
    """
    lines = []
    for line in Path(deck).read_text().splitlines():
        if INCLUDE.match(line) and Path(INCLUDE.match(line).group(1)).name == "cells.spice":
            break
        lines.append(line)
    else:
        raise DeckError(f"{deck}: no include of cells.spice, so the header has no end")
    if not any(line.lstrip().lower().startswith(".lib") for line in lines):
        raise DeckError(f"{deck}: no model library above the cells")
    return "\n".join(lines[1:]) + "\n"


def corner_files():
    """Header text and netlist path of the corner that signoff runs."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise DeckError("SIGNOFF_NETLIST is not set or is not a file")
    header = os.environ.get("SIGNOFF_HEADER")
    if header and Path(header).is_file():
        return Path(header).read_text(), Path(netlist)
    run_deck = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.sp"
    if run_deck.is_file():
        return header_from_run(run_deck), Path(netlist)
    raise DeckError("neither SIGNOFF_HEADER nor the run's deck gives the corner")


# ------------------------------------------------------------------------------
# Composition
# ------------------------------------------------------------------------------
def subcircuits(text):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))


def body(path, netlist=None):
    """A bench deck without its title and without its own copies of cells.

    An included file whose subcircuits the corner's netlist already holds
    (the blocks, with the drawn core where it exists) is dropped. Any other
    included file (the stage, the next-stage load) is written in, with the
    same rule for its own includes. Without a netlist every block file
    under spice/ is dropped.
    """
    path = Path(path)
    cells = {name.lower() for name in subcircuits(Path(netlist).read_text())} if netlist else None
    text = path.read_text().replace("$ROOT", str(ROOT))
    out = []
    for number, line in enumerate(text.splitlines()):
        if number == 0 and path.suffix == ".sp":
            continue
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1))
            if not target.is_absolute():
                target = path.parent / target
            if not target.is_file():
                raise DeckError(f"{path}: included file {target} is missing")
            defined = {name.lower() for name in subcircuits(target.read_text())}
            if cells is None and target.parent == ROOT / "spice":
                continue
            if cells is not None and defined and defined <= cells:
                continue
            out.append(body(target, netlist))
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def compose(title, header, netlist, text):
    """A runnable deck: title, corner header, cells, then the bench's text.

    The netlist holds the kit's standard cells that its blocks use. A bench
    that drives a block through another one (a clock inverter) gets the
    kit's library as well, whose cells ngspice takes only where the netlist
    has none of that name.
    """
    cells = Path(netlist).read_text().lower()
    used = set(re.findall(r"\b(sg13g2_[a-z0-9_]+)\b", text.lower()))
    extra = ""
    if any(f".subckt {name}" not in cells for name in used):
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
        if not library.is_file():
            raise DeckError(f"{library}: the kit's standard cells are missing")
        extra = f".include {library}\n"
    return f"* {title}\n{header}.include {netlist}\n{extra}{text}"


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------
def run(deck_text, folder, name):
    """Runs a deck with ngspice in folder and returns its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    init = folder / ".spiceinit"
    if not init.exists():
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {osdi / name}" for name in OSDI]
        init.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ)
    environment.pop("SPICE_USERINIT_DIR", None)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, env=environment)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DeckError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for marker in ("Error", "error:", "Simulation interrupted", "no simulations run"):
        for line in result.stdout.splitlines() + result.stderr.splitlines():
            if line.lstrip().startswith(marker):
                raise DeckError(f"{deck}: {line.strip()} (see {log})")
    return figures(result.stdout)


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise DeckError(f"{deck}: printed no {', '.join(missing)}")
    return [values[name] for name in names]
