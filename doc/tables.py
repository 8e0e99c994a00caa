# ------------------------------------------------------------------------------
# tables.py   datasheet tables from a sign-off run
# ------------------------------------------------------------------------------
#
# Writes the run-dependent tables of the datasheet (reStructuredText) and of
# the README (Markdown) in place, between the marker lines
#     .. begin tables.py NAME  /  .. end tables.py NAME        (datasheet)
#     <!-- begin tables.py NAME -->  /  <!-- end tables.py NAME -->  (README)
# from the folder that `signoff run signoff/reufold.toml` leaves (report.json,
# the spec folder's values.csv and each run's log and netlist). The rows,
# their descriptions, limits and units are read from the stage's
# configuration, and the netlist and corner of each worst figure from the
# run that made it.

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from reufold import decks  # noqa: E402

ROOT    = decks.ROOT
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MARKERS = {"rst": (".. begin tables.py {name}", ".. end tables.py {name}"),
           "md":  ("<!-- begin tables.py {name} -->", "<!-- end tables.py {name} -->")}

# Decimal places by unit
PLACES = {"mV": 3, "%": 3, "dB": 1, "deg": 1, "uV": 1, "mW": 3, "ns": 1, "": 0}
PLACES_BY_ROW = {"logic_setup": 3, "logic_hold": 3, "output_cm": 1, "output_cm_mismatch": 1, "null_gap": 2}
EXTRACTED     = re.compile(r"^\*\s*(\w+), extracted by (?:Magic|the project)", re.MULTILINE)
FLOW_CORNER   = re.compile(r"^(\w+): setup slack (\S+) ns, hold slack (\S+) ns$", re.MULTILINE)

# Model parameters: (log name, what the datasheet calls it)
PARAMETERS = [
    ("param_c_s_ff", "Cs without trim (fF)"),
    ("param_c_f_ff", "Cf (fF)"),
    ("param_c_sum_ff", "Rest of the summing node, trim array included (fF)"),
    ("param_c_couple_ff", "Output to summing node (fF)"),
    ("param_c_trim0_ff", "Weight of trim bit 0 at the summing node (fF)"),
    ("param_c_trim7_ff", "Weight of trim bit 7 at the summing node (fF)"),
    ("param_c_trim_ff", "Weight of all eight trim bits (fF)"),
    ("param_ota_gain_db", "OTA DC gain, least over the swing (dB)"),
    ("param_tau_ns", "Closed-loop time constant (ns)"),
    ("param_slew_v_per_ns", "Steepest slope of a full-scale step (V/ns)"),
    ("param_remainder_mv", "Remainder at 42 ns of the full-scale step (mV)"),
    ("param_t_latch_ns", "Zero latch clocked after ph2 rises (ns)"),
    ("param_remainder_latch_mv", "Remainder at the latch of the full-scale step (mV)"),
    ("param_threshold_pol0_uv", "Residue read as zero by the zero comparison, pol 0 (uV)"),
    ("param_threshold_pol1_uv", "Residue read as zero by the zero comparison, pol 1 (uV)"),
    ("param_noise_sample_uv", "Sampled kT/C at the residue (uV)"),
    ("param_noise_amplify_uv", "OTA in amplify at the comparison (uV)"),
    ("param_noise_output_uv", "OTA in amplify at the residue, closed-loop band (uV)"),
    ("param_noise_latch_uv", "Preamp and latch at the residue (uV)"),
    ("loop_pm_deg", "Amplify loop phase margin, model loop (deg)"),
]


class TableError(RuntimeError):
    """A run folder without what a table needs."""


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------
def configuration(path, key="spec"):
    """Rows (or benches) of a sign-off configuration and of the files it
    includes, in order."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    if "include" in data:
        rows += configuration(ROOT / data["include"], key)
    return rows + data.get(key, [])


def folder(where):
    """The run folder of a figure's place in values.csv (tt sample 2, ff_hot vdd=1.14)."""
    return where.replace(" sample ", "_sample_").replace(" vdd=", "_vdd_")


def netlist(run, bench, where):
    """What the run that made a figure simulated, from its own cells."""
    path = run / "spec" / bench / folder(where) / "cells.spice"
    if not path.is_file():
        raise TableError(f"{path}: missing")
    text = path.read_text()
    drawn = EXTRACTED.findall(text)
    if drawn:
        return "extracted " + ", ".join(drawn)
    if re.search(r"^\s*\.subckt", text, re.IGNORECASE | re.MULTILINE):
        return "schematic"
    return "no SPICE netlist"


def location(run, bench, where, benches, figure):
    """Where a figure was made. A bench with no process corner is named by
    the Liberty corner that its log gives for the figure, or as having none."""
    if "no_corners" not in benches.get(bench, {}):
        return where
    log = run / "spec" / bench / folder(where) / "command.log"
    found = FLOW_CORNER.findall(log.read_text()) if log.is_file() else []
    column = {"setup_slack_ns": 1, "hold_slack_ns": 2}.get(figure)
    if column is None or not found:
        return "no corner"
    return min(found, key=lambda entry: float(entry[column]))[0] + " Liberty"


def printed(path):
    """The 'name = value' lines of a log, as numbers, read as the decks' own runner reads them."""
    if not path.is_file():
        raise TableError(f"{path}: missing")
    return decks.figures(path.read_text())


def needed(values, name, path):
    if name not in values:
        raise TableError(f"{path}: no {name}")
    return values[name]


def read_values(spec):
    path = spec / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                values.setdefault(row["row"], []).append((row["where"], float(row["value"])))
            except ValueError as error:
                raise TableError(f"{path}: {row}: {error}") from error
    return values


def statuses(run):
    """pass or fail for each row; a stretch row is judged in a note."""
    path = run / "report.json"
    if not path.is_file():
        raise TableError(f"{path}: missing")
    spec = json.loads(path.read_text())["checks"]["spec"]
    found = {item["name"]: item["status"] for item in spec["items"]}
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed)", note)
        if match:
            found[match.group(1)] = "pass" if match.group(2) == "met" else "fail"
    return found


def worst(row, entries):
    """The figure furthest towards, or past, the row's limit."""
    if "min" in row and "max" in row:
        return max(entries, key=lambda entry: abs(entry[1]))
    if "min" in row:
        return min(entries, key=lambda entry: entry[1])
    return max(entries, key=lambda entry: entry[1])


def number(value, places):
    return f"{value:.{places}f}"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def performance(run, rows, benches):
    values, status = read_values(run / "spec"), statuses(run)
    benches = {bench["name"]: bench for bench in benches}
    lines = []
    for row in rows:
        name = row["name"]
        if name not in values:
            raise TableError(f"row {name}: no figure in values.csv")
        bench, figure = row["figure"].split(".", 1)
        label = row.get("about", name) + (", stretch" if row.get("stretch") else "")
        unit = row.get("unit", "")
        places = PLACES_BY_ROW.get(name, PLACES[unit])
        suffix = f" {unit}" if unit and unit != "%" else unit
        if "min" in row and "max" in row and row["min"] == -row["max"]:
            limit = f"within {row['max']:g}{suffix}"
        elif "min" in row:
            limit = f"at least {row['min']:g}{suffix}"
        else:
            limit = f"at most {row['max']:g}{suffix}"
        where, value = worst(row, values[name])
        simulated = netlist(run, bench, where)
        where = location(run, bench, where, benches, figure)
        verdict = "met" if status.get(name) == "pass" else "missed"
        lines.append([f"{label} ({name})", limit, f"{number(value, places)}{suffix}", where, simulated, verdict])
    return ["Row", "Limit", "Worst", "At", "Netlist", "Status"], lines


def calibration(run):
    spec = run / "spec"
    lines = []
    for corner in CORNERS:
        deck = printed(spec / "calibration" / corner / "run.log")
        post = printed(spec / "calibration" / corner / "post.log")
        wakes = printed(spec / "model" / corner / "command.log")
        source = lambda name, values, folder: needed(values, name, spec / folder / corner)  # noqa: E731
        lines.append([
            corner,
            number(source("code", deck, "calibration"), 0),
            number(source("gain_error_pct", post, "calibration"), 3),
            number(source("null_code", post, "calibration"), 2),
            number(source("model_code", post, "calibration"), 0),
            number(source("model_gain_error_pct", post, "calibration"), 3),
            number(source("model_null_code", post, "calibration"), 2),
            number(source("model_gap_pct", post, "calibration"), 3),
            number(source("null_gap_codes", post, "calibration"), 2),
            number(source("gain_error_3sigma_measured_pct", wakes, "model"), 3),
            number(source("gain_error_3sigma_reversed_pct", wakes, "model"), 3),
            number(source("sndr_db", wakes, "model"), 1),
        ])
    header = ["Corner", "Transistor code", "Transistors (%)", "Transistor null", "Model code",
              "Noiseless model (%)", "Model null", "Model gap (%)", "Null gap (codes)",
              "abs(mean) + 3 sigma, comparison error as measured (%)", "The same, reversed (%)", "SNDR (dB)"]
    return header, lines


def mismatch(run):
    """Range of the calibrated gain error over the mismatch samples."""
    samples = sorted((run / "spec" / "calibration").glob("tt_sample_*"))
    if not samples:
        raise TableError(f"{run}/spec/calibration: no mismatch samples")
    errors = [needed(printed(folder / "post.log"), "gain_error_pct", folder) for folder in samples]
    return len(errors), min(errors), max(errors)


def parameters(run):
    spec = run / "spec"
    logs = {corner: printed(spec / "model" / corner / "command.log") for corner in CORNERS}
    lines = []
    for name, label in PARAMETERS:
        lines.append([label] + [f"{needed(logs[corner], name, spec / 'model' / corner):.4g}"
                                for corner in CORNERS])
    return ["Parameter"] + CORNERS, lines


# ------------------------------------------------------------------------------
# Drawn blocks, from the runs of their own configurations beside the stage's
# ------------------------------------------------------------------------------
PAIR_LABELS = {"in": "inp, inn", "out": "outp, outn", "fold": "foldn, foldp", "sink": "sinkn, sinkp",
               "gp": "gpn, gpp", "gn": "gnn, gnp"}


def floorplans(run):
    spec = run.parent / "core" / "spec" / "floorplan"
    return {corner: printed(spec / corner / "command.log") for corner in CORNERS}


def block_area(run, block):
    report = run.parent / block / "report.json"
    try:
        figures = json.loads(report.read_text())["figures"]
        return float(figures[f"{block}.area_um2"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{report}: no figure {block}.area_um2 ({error})") from None


def layout(run):
    """Areas, supply drops and pair balance of the drawn blocks."""
    logs = floorplans(run)
    where = run.parent / "core" / "spec" / "floorplan"
    drops = [(needed(logs[corner], "supply_drop_mv", where / corner), corner) for corner in CORNERS]
    drop, drop_corner = max(drops)
    pairs = [(needed(logs["tt"], name, where / "tt"), name) for name in logs["tt"]
             if name.startswith("pair_") and name.endswith("_pct") and name != "pair_worst_pct"]
    pair, pair_name = max(pairs)
    lines = [["core", f"{block_area(run, 'core'):,.0f}", f"{drop:.2f} ({drop_corner})",
              f"{pair:.2f} ({pair_name[5:-4]})"],
             ["capdac", f"{block_area(run, 'capdac'):,.0f}", "not computed", "not computed"]]
    return ["Block", "Bounding box (um2)", "Worst static supply drop (mV)", "Worst pair difference (%)"], lines


def pairs(run):
    """The OTA's pairs of nets at tt, from the extracted core."""
    log = floorplans(run)["tt"]
    where = run.parent / "core" / "spec" / "floorplan" / "tt"
    lines = []
    for name, label in PAIR_LABELS.items():
        lines.append([label, number(needed(log, f"pair_{name}_ff", where), 2),
                      number(needed(log, f"pair_{name}_partner_ff", where), 2),
                      number(needed(log, f"pair_{name}_pct", where), 2)])
    return ["Nets", "First (fF)", "Second (fF)", "Difference (%)"], lines


def trim(run):
    """capdac's trim step and its worst step at each corner."""
    spec = run.parent / "capdac" / "spec" / "capdac"
    lines = []
    for corner in CORNERS:
        log = printed(spec / corner / "run.log")
        lines.append([corner, number(needed(log, "step_pct", spec / corner), 4),
                      number(needed(log, "worst_step_pct", spec / corner), 4),
                      number(needed(log, "worst_code", spec / corner), 0)])
    return ["Corner", "Trim step (% of Cf)", "Worst step (% of Cf)", "At code"], lines


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def rst(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def markdown(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text) + "\n"


def fill(path, kind, blocks):
    """Replace the text between each pair of markers that the file holds."""
    text = path.read_text()
    if not any(MARKERS[kind][0].format(name=name) in text for name in blocks):
        raise TableError(f"{path}: no table markers")
    for name, block in blocks.items():
        begin, end = (marker.format(name=name) for marker in MARKERS[kind])
        if begin not in text:
            continue
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(end) < text.index(begin):
            raise TableError(f"{path}: markers of {name} are not one begin and one end")
        head, rest = text.split(begin, 1)
        _, tail = rest.split(end, 1)
        text = f"{head}{begin}\n\n{block}\n{end}{tail}"
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet and README tables from a sign-off run folder.")
    parser.add_argument("run", help="for example build/signoff/reufold")
    parser.add_argument("--datasheet", default=str(ROOT / "doc/datasheet.rst"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    try:
        configured = ROOT / "signoff/reufold.toml"
        rows = configuration(configured)
        tables = {
            "performance": (performance(run, rows, configuration(configured, "bench")), [40, 14, 12, 12, 14, 8]),
            "calibration": (calibration(run), None),
            "parameters": (parameters(run), None),
        }
        if ".. begin tables.py layout" in Path(arguments.datasheet).read_text():
            tables.update({"layout": (layout(run), None), "pairs": (pairs(run), None), "trim": (trim(run), None)})
        count, low, high = mismatch(run)
        spread = f"The {count} mismatch samples at tt gave {low:.3f}% to {high:.3f}% after calibration.\n"
        fill(Path(arguments.datasheet), "rst",
             {name: rst(*table, widths) for name, (table, widths) in tables.items()} | {"mismatch": spread})
        fill(Path(arguments.readme), "md",
             {name: markdown(*table) for name, (table, _) in tables.items()} | {"mismatch": spread})
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
