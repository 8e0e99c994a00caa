# ------------------------------------------------------------------------------
# test_tables.py   datasheet tables from a made-up run folder
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import tables  # noqa: E402

ROWS = tables.configuration(tables.ROOT / "signoff/reufold.toml")
BENCHES = tables.configuration(tables.ROOT / "signoff/reufold.toml", "bench")
EXTRACTED = "* The cells of bench x\n* core, extracted by Magic\n.subckt core vdd vss\n.ends core\n"
SCHEMATIC = "* The cells of bench x\n.subckt bootstrap vdd vss in out ph phb\n.ends bootstrap\n"
FLOW_LOG = ("timing the slow corner\nslow: setup slack 1.8483 ns, hold slack 0.3120 ns\n"
            "timing the fast corner\nfast: setup slack 2.5179 ns, hold slack 0.1283 ns\n")


def write_run(folder, values, failing=()):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for name, entries in values.items():
        lines += [f"{name},{where},{value},,layout" for where, value in entries]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for row in ROWS:
        bench = row["figure"].split(".")[0]
        for where, _ in values.get(row["name"], []):
            cells = spec / bench / tables.folder(where)
            cells.mkdir(parents=True, exist_ok=True)
            text = {"bootstrap": SCHEMATIC, "logic": "* The cells of bench x\n",
                    "flow": "* The cells of bench x\n"}.get(bench, EXTRACTED)
            (cells / "cells.spice").write_text(text)
            if bench == "flow":
                (cells / "command.log").write_text(FLOW_LOG)
    items = [{"name": row["name"], "status": "fail" if row["name"] in failing else "pass"}
             for row in ROWS if not row.get("stretch")]
    notes = [f"stretch row {row['name']}, met on the schematic: 1 (at least 0) at tt"
             for row in ROWS if row.get("stretch")]
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items, "notes": notes}}}))
    for corner in tables.CORNERS:
        calibration = spec / "calibration" / corner
        calibration.mkdir(parents=True, exist_ok=True)
        (calibration / "run.log").write_text("code = 1.2800000000e+02\n")
        (calibration / "post.log").write_text(
            "gain_error_pct = -0.0452\nmodel_gain_error_pct = -0.0462\nmodel_code = 128\nmodel_gap_pct = 0.001\n"
            "null_code = 128.58\nmodel_null_code = 128.61\nnull_gap_codes = 0.03\n")
        model = spec / "model" / corner
        model.mkdir(parents=True, exist_ok=True)
        names = [name for name, _ in tables.PARAMETERS]
        (model / "command.log").write_text(
            "gain_error_3sigma_measured_pct = 0.0462\ngain_error_3sigma_reversed_pct = 0.0671\n"
            "gain_error_3sigma_pct = 0.0671\nsndr_db = 60.07\n" + "".join(f"{name} = 1.5\n" for name in names))
    for sample, error in [(1, -0.03), (2, -0.046)]:
        folder_sample = spec / "calibration" / f"tt_sample_{sample}"
        folder_sample.mkdir(parents=True, exist_ok=True)
        (folder_sample / "post.log").write_text(f"gain_error_pct = {error}\n")


def every_row(value):
    return {row["name"]: [("tt", value), ("ff_hot", value)] for row in ROWS}


def test_worst_follows_the_limit():
    assert tables.worst({"min": -0.2, "max": 0.2}, [("tt", -0.045), ("ss_cold", -0.047), ("ff_hot", 0.01)]) \
        == ("ss_cold", -0.047)
    assert tables.worst({"min": 60}, [("tt", 86.0), ("ff_cold", 83.8)]) == ("ff_cold", 83.8)
    assert tables.worst({"max": 8}, [("tt", 0.14), ("ff_hot", 0.27)]) == ("ff_hot", 0.27)


def documents(folder):
    datasheet, readme = folder / "datasheet.rst", folder / "README.md"
    datasheet.write_text("".join(f"Text.\n\n.. begin tables.py {name}\nSTALE\n.. end tables.py {name}\n\nMore.\n"
                                 for name in ["performance", "calibration", "mismatch", "parameters"]))
    readme.write_text("Intro.\n\n<!-- begin tables.py performance -->\nSTALE\n<!-- end tables.py performance -->\n")
    return ["--datasheet", str(datasheet), "--readme", str(readme)]


def test_tables_are_written(tmp_path):
    values = every_row(1.0)
    values["function"] = [("tt", 0.14), ("ff_hot", 0.266)]
    values["gain_after_cal_mismatch"] = [("tt sample 1", -0.03), ("tt sample 2", -0.046)]
    values["noise_1v14_hot"] = [("ff_hot vdd=1.14", 298.7)]
    write_run(tmp_path / "reufold", values, failing={"bootstrap_stress"})
    assert tables.main([str(tmp_path / "reufold")] + documents(tmp_path)) == 0
    datasheet = (tmp_path / "datasheet.rst").read_text()
    assert "STALE" not in datasheet and datasheet.count("More.") == 4
    assert ("Residue error for a full-scale ramp, trim from pins (function)\n     - at most 8 mV\n"
            "     - 0.266 mV\n     - ff_hot\n     - extracted core") in datasheet
    stress = datasheet[datasheet.index("(bootstrap_stress)"):]
    assert stress.split("\n")[5].strip() == "- missed"
    stretch = datasheet[datasheet.index("(sndr)"):]
    assert stretch.split("\n")[5].strip() == "- met"
    assert "-0.046% to -0.030%" in datasheet
    assert "   * - Cf (fF)\n     - 1.5\n" in datasheet
    assert "     - 128.58\n     - 128\n     - -0.046\n     - 128.61\n" in datasheet
    readme = (tmp_path / "README.md").read_text()
    assert ("| Residue error for a full-scale ramp, trim from pins (function) | at most 8 mV | 0.266 mV | ff_hot "
            "| extracted core | met |") in readme
    assert "(bootstrap_stress) | at most 0 mV | 1.000 mV | tt | schematic | missed |" in readme
    assert "(logic_setup) | at least 0 ns | 1.000 ns | slow Liberty | no SPICE netlist | met |" in readme
    assert "(logic_hold) | at least 0 ns | 1.000 ns | fast Liberty | no SPICE netlist | met |" in readme
    assert "(logic_bench) | at most 0 | 1 | no corner | no SPICE netlist |" in readme
    assert "(gain_after_cal_mismatch) | within 0.2% | -0.046% | tt sample 2 | extracted core |" in readme
    assert "(noise_1v14_hot) | at most 350 uV | 298.7 uV | ff_hot vdd=1.14 | extracted core |" in readme
    assert readme.startswith("Intro.") and "STALE" not in readme


def test_a_missing_log_fails(tmp_path):
    write_run(tmp_path / "reufold", every_row(1.0))
    (tmp_path / "reufold" / "spec" / "model" / "ff_hot" / "command.log").unlink()
    assert tables.main([str(tmp_path / "reufold")] + documents(tmp_path)) == 1


def test_a_document_without_markers_fails(tmp_path):
    write_run(tmp_path / "reufold", every_row(1.0))
    arguments = documents(tmp_path)
    (tmp_path / "README.md").write_text("No tables here.\n")
    assert tables.main([str(tmp_path / "reufold")] + arguments) == 1


def test_a_row_without_a_figure_fails(tmp_path):
    values = every_row(1.0)
    del values["noise"]
    write_run(tmp_path / "reufold", values)
    with pytest.raises(tables.TableError, match="noise"):
        tables.performance(tmp_path / "reufold", ROWS, BENCHES)


def test_a_run_without_its_netlist_fails(tmp_path):
    write_run(tmp_path / "reufold", every_row(1.0))
    (tmp_path / "reufold" / "spec" / "settling" / "tt" / "cells.spice").unlink()
    with pytest.raises(tables.TableError, match="cells.spice"):
        tables.performance(tmp_path / "reufold", ROWS, BENCHES)


def write_blocks(folder, drops, pair_pcts):
    for block, area in (("core", 40061.5), ("capdac", 40648.0)):
        (folder / block).mkdir(parents=True, exist_ok=True)
        (folder / block / "report.json").write_text(json.dumps(
            {"figures": {f"{block}.area_um2": area}}))
    for corner, drop in zip(tables.CORNERS, drops):
        lines = [f"supply_drop_mv = {drop}"]
        for name, pct in pair_pcts.items():
            lines += [f"pair_{name}_ff = 40.0", f"pair_{name}_partner_ff = 41.0", f"pair_{name}_pct = {pct}"]
        lines.append(f"pair_worst_pct = {max(pair_pcts.values())}")
        path = folder / "core" / "spec" / "floorplan" / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text("\n".join(lines) + "\n")
        path = folder / "capdac" / "spec" / "capdac" / corner
        path.mkdir(parents=True)
        (path / "run.log").write_text("step_pct = 0.0775\nworst_step_pct = 0.0488\nworst_code = 128\n")


def test_layout_tables_pick_the_worst(tmp_path):
    pcts = {"in": 0.07, "out": 1.27, "fold": 0.65, "sink": 2.29, "gp": 0.39, "gn": 0.32}
    for drops, corner in (([1.2, 1.3, 1.1, 1.0, 1.42], "ff_hot"), ([1.42, 1.3, 1.1, 1.0, 1.2], "tt")):
        folder = tmp_path / corner
        write_run(folder / "reufold", every_row(1.0))
        write_blocks(folder, drops, pcts)
        header, lines = tables.layout(folder / "reufold")
        assert lines[0] == ["core", "40,062", f"1.42 ({corner})", "2.29 (sink)"]
        assert lines[1][:2] == ["capdac", "40,648"]
    header, lines = tables.pairs(folder / "reufold")
    assert lines[1] == ["outp, outn", "40.00", "41.00", "1.27"]
    header, lines = tables.trim(folder / "reufold")
    assert lines[0] == ["tt", "0.0775", "0.0488", "128"]


def test_layout_tables_need_the_blocks_runs(tmp_path):
    write_run(tmp_path / "reufold", every_row(1.0))
    with pytest.raises(tables.TableError):
        tables.layout(tmp_path / "reufold")
