# ------------------------------------------------------------------------------
# boost.py   boost-loop gain of the extracted core
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

from reufold import decks

ROOT = decks.ROOT

# Each loop is opened at the sense gates of one boost amplifier: the sensed
# net of the extracted core, the boost amplifier whose input pair it drives,
# and the port that those gates move to.
BREAKS = (("xota_sinkn", "xota_xbn1_", "nsense"),
          ("xota_foldn", "xota_xbp1_", "psense"))
HIERARCHY = re.compile(r"^x\S*\s.*\s(bias|ota|cmfb)\s*$", re.IGNORECASE)
MOS = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$", re.IGNORECASE)


class BoostError(RuntimeError):
    """A core that cannot be opened, or a loop run that failed."""


def core_text(netlist_text):
    """The lines of the core's subcircuit, from .subckt to .ends."""
    lines = netlist_text.replace("\n+", " ").splitlines()
    start = next((number for number, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", "core"]), None)
    if start is None:
        raise BoostError("the netlist has no subcircuit core")
    end = next((number for number in range(start, len(lines))
                if lines[number].lower().split()[:1] == [".ends"]), None)
    if end is None:
        raise BoostError("the core's subcircuit has no .ends")
    return lines[start:end + 1]


def open_core(netlist_text):
    """core_open: the extracted core with each break's sense gates on a port
    of their own, and the sensed nets brought out as ports too."""
    lines = core_text(netlist_text)
    body = lines[1:-1]
    if any(HIERARCHY.match(line) for line in body):
        raise BoostError("the core is its schematic; the boost loops are measured on its extraction only")
    ports = lines[0].split()[2:]
    for sensed, owner, port in BREAKS:
        moved = 0
        for number, line in enumerate(body):
            match = MOS.match(line)
            if not match or match.group(3) != sensed:
                continue
            channel = (match.group(2), match.group(4))
            if not any(net.startswith(owner) for net in channel):
                raise BoostError(f"{match.group(1)} has its gate on {sensed} but belongs to no {owner}* amplifier")
            body[number] = " ".join([match.group(1), match.group(2), port, match.group(4), match.group(5),
                                     match.group(6)]) + match.group(7)
            moved += 1
        if moved == 0:
            raise BoostError(f"no gate on {sensed}: the netlist is not the extracted core")
        ports += [port, sensed]
    return "\n".join([" ".join([".subckt", "core_open"] + ports)] + body + [".ends core_open"]) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/boost"))
    try:
        header, netlist = decks.corner_files()
        opened = open_core(Path(netlist).read_text())
        text = decks.compose("boost loops", header, netlist, opened + decks.body(ROOT / "benches/boost.sp", netlist))
        found = decks.run(text, folder / "loops", "boost")
        decks.need(found, ["pm_nboost_deg", "pm_pboost_deg"], "boost")
    except (BoostError, decks.DeckError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
