# ------------------------------------------------------------------------------
# core.py   area, pair balance and supply drop of the drawn core
# ------------------------------------------------------------------------------

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from reufold import decks

ROOT = decks.ROOT
GDS = ROOT / "build/layout/core.gds"
STRAPS = ROOT / "build/layout/core_straps.txt"
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

# differential pairs of the OTA, by their names in the extracted core
PAIRS = (("in", "inp", "inn"),
         ("out", "outp", "outn"),
         ("fold", "xota_foldn", "xota_foldp"),
         ("sink", "xota_sinkn", "xota_sinkp"),
         ("gp", "xota_gpn", "xota_gpp"),
         ("gn", "xota_gnn", "xota_gnp"))

# each boost amplifier against its partner, net by net
TWINS = (("nboost", "xota_xbn1_", "xota_xbn2_"),
         ("pboost", "xota_xbp1_", "xota_xbp2_"))

# Magic's layer names against the kit's LEF names
LAYERS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
          "metal5": "Metal5", "metal6": "TopMetal1", "via1": "Via1", "via2": "Via2",
          "via3": "Via3", "via4": "Via4", "via5": "TopVia1"}

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+[a-zA-Z]*)\s*$")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CoreError(RuntimeError):
    """A core whose layout, netlist or supply table cannot be read."""


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------
def area_um2(gds=GDS, cell="core"):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise CoreError(f"{gds}: no cell {cell}")
    box = top.dbbox()
    return box.width() * box.height()


# ------------------------------------------------------------------------------
# Pair balance
# ------------------------------------------------------------------------------
def value(text):
    match = re.match(r"^([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise CoreError(f"{text} is not a capacitance")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def net_capacitance(netlist_text):
    """Total wiring capacitance of each net: every capacitor that touches it."""
    total = defaultdict(float)
    for line in netlist_text.replace("\n+", " ").splitlines():
        match = CAPACITOR.match(line.strip())
        if match:
            farads = value(match.group(3))
            total[match.group(1).lower()] += farads
            total[match.group(2).lower()] += farads
    return dict(total)


def pairs(capacitance):
    """(name, first, second) capacitances of every differential pair."""
    found = []
    for name, first, second in PAIRS:
        if first not in capacitance or second not in capacitance:
            raise CoreError(f"no extracted capacitance on {first} or {second}")
        found.append((name, capacitance[first], capacitance[second]))
    for kind, first, second in TWINS:
        nets = sorted(net[len(first):] for net in capacitance if net.startswith(first))
        if not nets:
            raise CoreError(f"no net of {first}* in the extracted core")
        for net in nets:
            if second + net not in capacitance:
                raise CoreError(f"{first}{net} has no partner {second}{net}")
            found.append((f"{kind}_{net}", capacitance[first + net], capacitance[second + net]))
    return found


def mismatch_pct(first, second):
    return 100.0 * abs(first - second) / max(first, second)


# ------------------------------------------------------------------------------
# Supply drop
# ------------------------------------------------------------------------------
def sheet_resistances(lef_text):
    """Ohm per square of each routing layer and ohm per cut of each via."""
    found = {}
    layer = None
    for line in lef_text.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"] and len(words) == 2:
            layer = words[1]
        elif words[:1] == ["END"]:
            layer = None
        elif layer and words[:1] == ["RESISTANCE"]:
            number = words[2] if words[1:2] == ["RPERSQ"] else words[1]
            found[layer] = float(number)
    return found


def read_straps(text):
    """Strap table rows: (net, layer, length or cuts, width, blocks fed)."""
    rows = []
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) < 5:
            raise CoreError(f"strap table: short row '{line}'")
        net, layer, amount, width = words[:4]
        rows.append((net, layer, float(amount), float(width), words[4:]))
    return rows


def resistance(layer, amount, width, sheets):
    """A metal run of length amount and width, or amount via cuts in parallel."""
    name = LAYERS.get(layer)
    if name is None or name not in sheets:
        raise CoreError(f"no resistance for layer {layer}")
    if layer.startswith("via"):
        return sheets[name] / amount
    return sheets[name] * amount / width


def drops(rows, currents, sheets):
    """Static drop of each block's vdd and vss, in V.

    A strap carries the current of every block that it feeds, all of it over
    its whole length, so the figure is an upper bound.
    """
    found = defaultdict(float)
    for net, layer, amount, width, blocks in rows:
        ohms = resistance(layer, amount, width, sheets)
        missing = [block for block in blocks if (block, net) not in currents]
        if missing:
            raise CoreError(f"no simulated {net} current of {', '.join(missing)}")
        amps = sum(abs(currents[(block, net)]) for block in blocks)
        for block in blocks:
            found[(block, net)] += ohms * amps
    return dict(found)


# The core from its blocks, each with its own supply pins, so that one
# operating point gives every block's current. Inputs sit at vcmi, the
# outputs are shorted by the core's own switch and the CMFB loop is closed.
CURRENTS = """\
{includes}
vdd    vdd   0  {{vdd}}
vcm    vcm   0  0.55
ven    en    0  {{vdd}}
iref   vdd   iref 20u
vin    inp   vcmi 0
vip    inn   vcmi 0
{blocks}
.control
op
{prints}
.endc
.end
"""

# block, its pins after vdd and vss, subcircuit
BLOCKS = (("bias", "iref en vbn vbnc vbp vbpc vcmi", "bias"),
          ("ota", "inp inn outp outn cmfb vbn vbp foldn foldp sinkn sinkp gpn gpp gnn gnp", "ota_main"),
          ("ref", "refn refp vbn vbp", "otaref"),
          ("nboost1", "refn sinkn gnn vbn vbnc vbp", "nboost"),
          ("nboost2", "refn sinkp gnp vbn vbnc vbp", "nboost"),
          ("pboost1", "refp foldn gpn vbn vbp vbpc", "pboost"),
          ("pboost2", "refp foldp gpp vbn vbp vbpc", "pboost"),
          ("cmfb", "outp outn vcm cmfb vbp vbpc", "cmfb"),
          ("short", "outp outn vdd 0", "tgate wn=4u wp=8u"))


def currents_deck(defined=()):
    """The deck, with each block file that the netlist does not define."""
    includes = []
    for name in ("bias", "ota", "cmfb", "tgate"):
        path = ROOT / "spice" / f"{name}.spice"
        if not {cell.lower() for cell in decks.subcircuits(path.read_text())} <= set(defined):
            includes.append(f".include {path}")
    blocks, prints = [], []
    for name, pins, cell in BLOCKS:
        blocks.append(f"v{name}_vdd vdd {name}_vdd 0")
        blocks.append(f"v{name}_vss {name}_vss 0 0")
        blocks.append(f"x{name} {name}_vdd {name}_vss {pins} {cell}")
        prints.append(f"let i_{name}_vdd = i(v{name}_vdd)")
        prints.append(f"let i_{name}_vss = i(v{name}_vss)")
        prints.append(f'echo "i_{name}_vdd = $&i_{name}_vdd"')
        prints.append(f'echo "i_{name}_vss = $&i_{name}_vss"')
    return CURRENTS.format(includes="\n".join(includes), blocks="\n".join(blocks), prints="\n".join(prints))


def block_currents(found):
    currents = {}
    for name, pins, cell in BLOCKS:
        for net in ("vdd", "vss"):
            figure = f"i_{name}_{net}"
            if figure not in found:
                raise CoreError(f"the operating point printed no {figure}")
            currents[(name, net)] = found[figure]
    return currents


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/core"))
    try:
        header, netlist = decks.corner_files()
        lef = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TECH_LEF
        sheets = sheet_resistances(lef.read_text())
        netlist_text = Path(netlist).read_text()
        defined = {cell.lower() for cell in decks.subcircuits(netlist_text)}
        text = decks.compose("core supply currents", header, netlist, currents_deck(defined))
        currents = block_currents(decks.run(text, folder / "currents", "currents"))
        drop = drops(read_straps(STRAPS.read_text()), currents, sheets)
        balance = pairs(net_capacitance(netlist_text))
        area = area_um2()
    except (CoreError, decks.DeckError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"area_um2 = {area:.6g}")
    worst = 0.0
    for name, first, second in balance:
        pct = mismatch_pct(first, second)
        worst = max(worst, pct)
        print(f"pair_{name}_ff = {first * 1e15:.6g}")
        print(f"pair_{name}_partner_ff = {second * 1e15:.6g}")
        print(f"pair_{name}_pct = {pct:.6g}")
    print(f"pair_worst_pct = {worst:.6g}")
    for block, net in sorted(drop):
        print(f"drop_{block}_{net}_mv = {1e3 * drop[(block, net)]:.6g}")
    print(f"supply_drop_mv = {1e3 * max(drop.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
