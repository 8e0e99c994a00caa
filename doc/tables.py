# ------------------------------------------------------------------------------
# tables.py   datasheet tables from a sign-off run
# ------------------------------------------------------------------------------
#
# Writes the run-dependent tables of the datasheet (reStructuredText) and of
# the README (Markdown) in place, between the marker lines
#     .. begin tables.py NAME  /  .. end tables.py NAME        (datasheet)
#     <!-- begin tables.py NAME -->  /  <!-- end tables.py NAME -->  (README)
# from the folder that `signoff run signoff/reufold.toml` leaves (report.json,
# the spec folder's values.csv and each run's log). The rows, limits and
# units are read from the stage's configuration; what a row is called in the
# datasheet is set below.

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

# Row name: (what the datasheet calls it, what was simulated)
ROWS = {
    "function_tt":             ("Residue error of the ramp, typical", "extracted core"),
    "function":                ("Residue error of the ramp", "extracted core"),
    "gain_after_cal":          ("Gain error after calibration, transistors at count 1", "extracted core"),
    "gain_after_cal_mismatch": ("Gain error after calibration, 10 mismatch samples at tt", "extracted core"),
    "gain_after_cal_model":    ("Gain error after calibration, model with noise, abs(mean) + 3 sigma over 200 wakes",
                                "model"),
    "model_agreement":         ("Noiseless model against transistors, calibrated gain error",
                                "model and extracted core"),
    "settling":                ("Settling error at 42 ns", "extracted core"),
    "dc_gain":                 ("OTA DC gain over +-0.4 V", "extracted core"),
    "pm_amplify":              ("Amplify-loop phase margin", "extracted core"),
    "pm_cmfb":                 ("CMFB-loop phase margin, worse of ph1 and ph2 loads", "extracted core"),
    "output_cm":               ("Output common mode over the 0.33 to 0.77 V window", "extracted core"),
    "noise":                   ("Noise of one comparison, kT/C plus .noise estimate", "extracted core"),
    "power":                   ("Stage power at 10 MS/s", "extracted core"),
    "startup":                 ("Wake to output common mode within 15 mV", "extracted core"),
    "logic_bench":             ("Failed checks of the logic testbench", "RTL"),
    "logic_reset":             ("Unknown outputs after reset, Icarus", "RTL"),
    "logic_setup":             ("Worst setup slack, slow and fast, 5% derate", "routed logic"),
    "logic_hold":              ("Worst hold slack, slow and fast, 5% derate", "routed logic"),
    "logic_route":             ("Violations after detailed routing", "routed logic"),
    "gain_before_cal":         ("Gain error before calibration at mid-code, stretch", "extracted core"),
    "sndr":                    ("SNDR at 1.023 MHz, 10-bit pipeline with the model in front, stretch", "model"),
    "dc_gain_ss_1v32":         ("OTA DC gain at ss, 1.32 V, -40 C (project row)", "extracted core"),
    "pm_nboost":               ("NMOS boost loop phase margin, both ends of the swing (project row)", "schematic OTA"),
    "pm_pboost":               ("PMOS boost loop phase margin, both ends of the swing (project row)", "schematic OTA"),
    "bootstrap_stress":        ("Bootstrap switch, worst voltage between two terminals above vdd (project row)",
                                "schematic"),
}

# Decimal places by unit
PLACES = {"mV": 3, "%": 3, "dB": 1, "deg": 1, "uV": 1, "mW": 3, "ns": 1, "": 0}
PLACES_BY_ROW = {"logic_setup": 3, "logic_hold": 3, "output_cm": 1}

# Model parameters: (log name, what the datasheet calls it)
PARAMETERS = [
    ("param_c_s_ff", "Cs without trim (fF)"),
    ("param_c_f_ff", "Cf (fF)"),
    ("param_c_sum_ff", "Summing node to ground (fF)"),
    ("param_c_bridge_ff", "Bridge capacitor (fF)"),
    ("param_c_node_ff", "Bridge node to ground (fF)"),
    ("param_c_couple_ff", "Output to summing node (fF)"),
    ("param_ota_gain_db", "OTA DC gain, least over the swing (dB)"),
    ("param_tau_ns", "Closed-loop time constant (ns)"),
    ("param_slew_v_per_ns", "Steepest slope of a full-scale step (V/ns)"),
    ("param_remainder_mv", "Remainder at 42 ns of the full-scale step (mV)"),
    ("param_noise_sample_uv", "Sampled kT/C at the residue (uV)"),
    ("param_noise_amplify_uv", "OTA in amplify at the residue (uV)"),
    ("param_noise_latch_uv", "Preamp and latch at the residue (uV)"),
    ("loop_pm_deg", "Amplify loop phase margin, model loop (deg)"),
]


class TableError(RuntimeError):
    """A run folder without what a table needs."""


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------
def configuration(path):
    """Rows of a sign-off configuration and of the files it includes, in order."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    if "include" in data:
        rows += configuration(ROOT / data["include"])
    return rows + data.get("spec", [])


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
def performance(run, rows):
    values, status = read_values(run / "spec"), statuses(run)
    lines = []
    for row in rows:
        name = row["name"]
        if name not in ROWS:
            raise TableError(f"row {name} has no datasheet name in doc/tables.py")
        if name not in values:
            raise TableError(f"row {name}: no figure in values.csv")
        label, netlist = ROWS[name]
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
        where = where.replace("tt_sample_", "tt sample ").replace("_vdd_", " vdd=")
        verdict = "met" if status.get(name) == "pass" else "missed"
        lines.append([f"{label} ({name})", limit, f"{number(value, places)}{suffix}", where, netlist, verdict])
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
            number(source("model_code", post, "calibration"), 0),
            number(source("model_gain_error_pct", post, "calibration"), 3),
            number(source("model_gap_pct", post, "calibration"), 3),
            number(source("gain_error_mean_pct", wakes, "model"), 3),
            number(source("gain_error_sigma_pct", wakes, "model"), 4),
            number(source("gain_error_3sigma_pct", wakes, "model"), 3),
            number(source("sndr_db", wakes, "model"), 1),
        ])
    header = ["Corner", "Transistor code", "Transistors (%)", "Model code", "Noiseless model (%)",
              "Model gap (%)", "Model with noise, mean (%)", "Sigma (%)", "abs(mean) + 3 sigma (%)", "SNDR (dB)"]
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
        rows = configuration(ROOT / "signoff/reufold.toml")
        tables = {
            "performance": (performance(run, rows), [40, 14, 12, 12, 14, 8]),
            "calibration": (calibration(run), None),
            "parameters": (parameters(run), None),
        }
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
