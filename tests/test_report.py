"""The committed figures report (ziguard.report) from a made-up finished build."""
import json

from ziguard import report


def _build(tmp_path):
    b = tmp_path / "build" / "x"
    (b / "extract").mkdir(parents=True)
    (b / "bench").mkdir()
    rows = [{"id": "cesd", "kind": "binding", "sense": "max", "limit": 2.5e-13, "unit": "F",
             "status": "met", "figures": {"tt": 2.3e-13, "slow": 2.4e-13, "fast": 2.2e-13}},
            {"id": "signoff_drc", "kind": "check", "sense": "max", "limit": 0, "unit": "count",
             "status": "met", "figures": {"none": 0}},
            {"id": "sweep_finger_sharing", "kind": "check", "sense": "max", "limit": 0.2, "unit": "1",
             "status": "met", "figures": {"slow": 0.02, "tt": 0.01, "fast": 0.03}},
            {"id": "view_lef", "kind": "view", "sense": "bool", "limit": True, "unit": None,
             "status": "not_built", "figures": {}}]
    (b / "check.json").write_text(json.dumps({"rows": rows}))
    (b / "compile.json").write_text(json.dumps({"bbox_um": [-10.0, -5.0, 90.0, 45.0],
                                                "area_share": {"share": 0.4, "cells_um2": 2000.0,
                                                               "bbox_um2": 5000.0}}))
    ext = {"capacitance": {"ground_net": "VSS", "to_ground_F": {"PAD": 5e-14}, "coupling_F": {"PAD|VDD": 2e-14}},
           "resistance": {"ohm": {"PAD": {"$1.E": 1.25}}, "tool_per_terminal": {"PAD": {"$1.E": "klayout"}},
                          "why": "w"},
           "devices": {"$1": {"class": "diodevdd_2kv", "terminals": {"E": "PAD", "B": "VDD"}}},
           "notes": ["Magic extresist on the layout as drawn failed: magic extresist exited -11 "
                     "(segmentation fault) (log build/x/extract/magic_r.log)"]}
    (b / "extract" / "report.json").write_text(json.dumps(ext))
    (b / "bench" / "cesd.json").write_text(json.dumps({"aux": {"c_mt": {"tt": 2e-14}, "l_eq": {"tt": 1.8e-8},
                                                               "l_esd": {"tt": 2e-7}}}))
    return b


def test_report_figures_and_no_log_paths(tmp_path):
    text = report.render(_build(tmp_path), "x", "make DESIGN=x")
    assert "| cesd | binding | <= 250.0 fF | 230.0 fF | 240.0 fF | 220.0 fF | met |" in text
    assert "100.0 x 50.0 um" in text and "40.0 %" in text
    assert "PAD -> $1.E (diodevdd_2kv terminal E; device on PAD VDD): 1.25 ohm (klayout)" in text
    assert "Not built yet (1, on the unmet list): view_lef." in text
    # a row with a figure per corner: each corner's, in the table's order, a ratio without a unit
    assert "- sweep_finger_sharing (check): tt 0.01, slow 0.02, fast 0.03, met" in text
    assert "- signoff_drc (check): 0, met" in text
    # the note stays, the run's log path (not committed) does not
    assert "magic extresist exited -11 (segmentation fault)" in text
    assert "magic_r.log" not in text and "(log " not in text


def test_report_command_defaults_to_the_design(tmp_path):
    b = _build(tmp_path)
    out = tmp_path / "r.md"
    assert report.main([str(b), "--design", "x", "--out", str(out)]) == 0
    assert "Run: `make DESIGN=x` on commit" in out.read_text()
