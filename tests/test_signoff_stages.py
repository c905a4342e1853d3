"""The sign-off summary and the planted-fault stage fail when their inputs are
missing or garbled, and the summary reports what the reports say."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as db
import pytest

from ziguard.signoff import faults, summary

ROOT = Path(__file__).resolve().parents[1]


PAD_C = {"net": "PAD",
         "wiring": {"total_F": 4.2e-14, "tool": "magic"},
         "junction": {"total_F": 5.32e-14, "tool": "ngspice .ac on the kit's ESD models (sg13g2_esd.lib)",
                      "count": {"diodevdd_2kv": 1, "diodevss_2kv": 1}, "reverse_bias_V": 0.5, "f_Hz": 2.44e9}}


MAGIC_RUNS = [{"what": "magic C extraction", "status": "ok", "exit_code": 0, "log": "w/magic_c/magic_c.log"},
              {"what": "magic extresist", "status": "crashed (signal 11, segmentation fault)", "exit_code": -11,
               "log": "w/magic_r/magic_r.log"},
              {"what": "magic extresist", "status": "ok", "exit_code": 0, "log": "w/magic_r_nodiode/magic_r.log"}]


def extract_report():
    """An extraction report as ziguard.signoff.extract writes it: Magic C,
    Magic R on VDD (its first extresist run crashed, the rerun without
    Recog.diode ran), the second tool's R at the ESD diode's PAD terminal,
    at an antenna diode and on a net Magic's network does not cover."""
    return {
        "capacitance": {"ground_net": "VSS", "to_ground_F": {"PAD": 5e-14}, "coupling_F": {}, "tool": "magic"},
        "resistance": {"ohm": {"PAD": {"$1.E": 1.5}, "VDD": {"$2.S": 0.7, "$1.C": 0.9},
                               "$4": {"$2.G": 2.0}, "VSS": {"$3.C": 0.4}},
                       "tool_per_terminal": {"PAD": {"$1.E": "klayout.pex RNetExtractor"},
                                             "VDD": {"$2.S": "magic extresist",
                                                     "$1.C": "klayout.pex RNetExtractor"},
                                             "$4": {"$2.G": "klayout.pex RNetExtractor"},
                                             "VSS": {"$3.C": "klayout.pex RNetExtractor"}},
                       "magic_ohm": {"VDD": {"$2.S": 0.7}},
                       "klayout_ohm": {"PAD": {"$1.E": 1.5}, "VDD": {"$2.S": 0.8, "$1.C": 0.9},
                                       "$4": {"$2.G": 2.0}, "VSS": {"$3.C": 0.4}},
                       "magic_extresist": "ran with the Recog.diode layer removed (on the layout as drawn: "
                                          "crashed (signal 11, segmentation fault)); antenna diodes are then "
                                          "no devices there"},
        "magic_runs": [dict(r) for r in MAGIC_RUNS],
        "devices": {"$1": {"class": "diodevdd_2kv", "terminals": {"E": "PAD", "C": "VDD", "B": "VSS"}},
                    "$2": {"class": "sg13_lv_nmos", "terminals": {"S": "VDD", "G": "$4"}},
                    "$3": {"class": "dantenna", "terminals": {"A": "VSS", "C": "VSS"}}},
        "pad_c": PAD_C}


def reports(tmp_path, drc_total=0, drc_verdict="pass", lvs="pass", own=True, order=("C0", "D0", "D1", "C1")):
    b = tmp_path / "b"
    for sub in ("drc", "own_rules", "lvs", "extract"):
        (b / sub).mkdir(parents=True, exist_ok=True)
    (b / "compile.json").write_text(json.dumps({"order": list(order)}))
    (b / "drc" / "report.json").write_text(json.dumps({"total": drc_total, "verdict": drc_verdict,
                                                       "rules_run": ["M1.b", "M3.b"]}))
    (b / "own_rules" / "report.json").write_text(json.dumps({"pass": own, "checks": [
        {"rule": "ZG.esd_stripe_area", "pass": own, "stripes": 2, "violations": []},
        {"rule": "ZG.guard_ring_closed", "pass": own, "devices": 8, "rings": 4, "declared": 4, "violations": []},
        {"rule": "ZG.pad_clear", "pass": own, "instances": 3, "stripes": 2, "stripes_reached": 2,
         "violations": []}]}))
    circ = {"layout": "spine", "schematic": "SPINE", "status": "Match" if lvs == "pass" else "NoMatch",
            "devices": {"layout": {"sg13_lv_nmos": 2}, "schematic": {"SG13_LV_NMOS": 2}}}
    (b / "lvs" / "report.json").write_text(json.dumps({
        "verdict": lvs, "topcell": "spine", "block": {"match": lvs == "pass", "circuits": [circ]},
        "wrapper": {"match": lvs == "pass", "circuits": [circ, {"layout": "spine_zgwrap", "status": "Match",
                                                                "devices": {"layout": {}, "schematic": {}}}]}}))
    (b / "extract" / "report.json").write_text(json.dumps(extract_report()))
    (b / "extract" / "spine.post.spice").write_text(".subckt spine PAD T VDD VSS\n.ends\n")
    (b / "spine.gds").write_bytes(b"x")
    (b / "spine.spice").write_text("x")
    return b


def test_summary_rows(tmp_path):
    rows, lines = summary.summarise(reports(tmp_path), "spine")
    assert rows["signoff_drc"] == {"none": 0}
    assert rows["signoff_lvs"] == {"none": True}
    assert rows["signoff_laid_out_whole"] == {"none": True}
    assert rows["signoff_extraction"] == {"none": True}
    assert rows["placer_common_centroid"] == {"none": True}
    assert any("PAD 50.00 fF" in ln for ln in lines)


def _edit(b, rel, fn):
    d = json.loads((b / rel).read_text())
    fn(d)
    (b / rel).write_text(json.dumps(d))


def test_summary_prints_a_crashed_magic_run_and_the_second_tools_terminals(tmp_path):
    rows, lines = summary.summarise(reports(tmp_path), "spine")
    crashed = [ln for ln in lines if "CRASHED" in ln]
    assert len(crashed) == 1 and "magic extresist" in crashed[0] and "segmentation fault" in crashed[0]
    assert any(ln.startswith("Magic run magic C extraction: ok") for ln in lines)
    # the terminals whose R came from the second tool, by net, with the reason
    second = [ln for ln in lines if ln.startswith("route R from the second tool")]
    esd = [ln for ln in second if "ESD diode" in ln]
    assert len(esd) == 1 and "PAD: $1.E" in esd[0] and "VDD: $1.C" in esd[0]
    assert any("antenna diode" in ln and "VSS: $3.C" in ln for ln in second)
    assert any("no resistor on this net" in ln and "$4: $2.G" in ln for ln in second)
    assert any(ln.startswith("route R from Magic extresist") and "1 terminal(s) on VDD" in ln for ln in lines)
    # a Magic run that crashed is printed as such, even when the rerun gave the R
    assert rows["signoff_extraction"] == {"none": True}
    assert any(ln.startswith("extraction (Magic C and R): MET") for ln in lines)


@pytest.mark.parametrize("damage,why", [
    (lambda d: d["magic_runs"].__setitem__(0, {**d["magic_runs"][0], "status": "crashed (signal 11)"}),
     "no Magic C extraction run that ended ok"),
    (lambda d: d["capacitance"].__setitem__("tool", "klayout"), "C section is not Magic's"),
    (lambda d: d["capacitance"].__setitem__("to_ground_F", {}), "C section holds no figure"),
    (lambda d: d["pad_c"]["wiring"].__setitem__("tool", "estimate"), "PAD wiring C is not Magic's"),
    (lambda d: d.__setitem__("magic_runs", [r for r in d["magic_runs"] if r["what"] != "magic extresist"]),
     "Magic extresist was not run"),
    (lambda d: d["magic_runs"].__setitem__(2, {**d["magic_runs"][2], "status": "timed out"}),
     "no Magic extresist run ended ok"),
    (lambda d: d["resistance"].__setitem__("magic_ohm", {}), "Magic extresist gave no R figure"),
    # Magic gave a figure, but the report uses the second tool's there
    (lambda d: d["resistance"]["tool_per_terminal"]["VDD"].__setitem__("$2.S", "klayout.pex RNetExtractor"),
     "is not the figure the report uses"),
    (lambda d: d["resistance"]["ohm"]["VDD"].__setitem__("$2.S", 0.8), "is not the figure the report uses"),
    (lambda d: d.__setitem__("devices", {}), "lists no device"),
    (lambda d: d["resistance"].__setitem__("ohm", {}), "holds no route R"),
])
def test_extraction_row_needs_magic_c_and_r(tmp_path, damage, why):
    b = reports(tmp_path)
    _edit(b, "extract/report.json", damage)
    rows, lines = summary.summarise(b, "spine")
    assert rows["signoff_extraction"] == {"none": False}
    (ln,) = [x for x in lines if x.startswith("extraction (Magic C and R)")]
    assert "NOT MET" in ln and why in ln


def test_extraction_row_all_magic_r_crashed_is_printed_and_missed(tmp_path):
    b = reports(tmp_path)

    def crash(d):
        for r in d["magic_runs"][1:]:
            r.update(status="crashed (signal 11, segmentation fault)", exit_code=-11)
        res = d["resistance"]
        res["magic_ohm"], res["magic_extresist"] = {}, "failed: on the layout as drawn crashed ..."
        res["tool_per_terminal"]["VDD"]["$2.S"] = "klayout.pex RNetExtractor"
        res["ohm"]["VDD"]["$2.S"] = 0.8
    _edit(b, "extract/report.json", crash)
    rows, lines = summary.summarise(b, "spine")
    assert rows["signoff_extraction"] == {"none": False}
    assert sum("CRASHED" in ln for ln in lines) == 2
    assert any("no Magic extresist figure at all" in ln and "VDD: $2.S" in ln for ln in lines)
    assert any("ESD diode" in ln and "VDD: $1.C" in ln for ln in lines)


def test_extraction_without_magic_runs_section_fails(tmp_path):
    b = reports(tmp_path)
    _edit(b, "extract/report.json", lambda d: d.pop("magic_runs"))
    with pytest.raises(summary.SummaryError, match="magic_runs"):
        summary.summarise(b, "spine")


def test_extraction_row_needs_the_post_layout_netlist(tmp_path):
    b = reports(tmp_path)
    (b / "extract" / "spine.post.spice").write_text("")
    rows, lines = summary.summarise(b, "spine")
    assert rows["signoff_extraction"] == {"none": False}
    assert any("no post-layout netlist" in ln for ln in lines)


def test_drc_row_with_no_rule_run_has_no_figure(tmp_path):
    for i, damage in enumerate((lambda d: d.__setitem__("rules_run", []), lambda d: d.pop("rules_run"))):
        b = reports(tmp_path / str(i))
        _edit(b, "drc/report.json", damage)
        rows, lines = summary.summarise(b, "spine")
        assert rows["signoff_drc"] == {"none": None}       # no figure: the checker counts it missed
        assert any("NO FIGURE" in ln for ln in lines)


@pytest.mark.parametrize("damage", [
    lambda d: d["block"].__setitem__("circuits", []),
    lambda d: d.__setitem__("block", None),
    lambda d: d["block"]["circuits"][0]["devices"].__setitem__("layout", {}),
    lambda d: d["block"]["circuits"][0]["devices"].__setitem__("schematic", {}),
    lambda d: d["block"]["circuits"][0].__setitem__("layout", "other"),
    lambda d: d["wrapper"].__setitem__("circuits", []),
    lambda d: d.__setitem__("wrapper", None),
])
def test_lvs_row_with_nothing_compared_is_false(tmp_path, damage):
    b = reports(tmp_path)
    _edit(b, "lvs/report.json", damage)
    rows, lines = summary.summarise(b, "spine")
    assert rows["signoff_lvs"] == {"none": False}
    assert rows["signoff_laid_out_whole"] == {"none": False}
    assert rows["view_gds"] == {"none": False} and rows["view_spice"] == {"none": False}
    assert any("NOT JUDGED" in ln for ln in lines)


@pytest.mark.parametrize("damage,why", [
    (lambda d: d.__setitem__("checks", []), "holds no check"),
    (lambda d: d.pop("checks"), "holds no check"),
    (lambda d: d["checks"].pop(1), "ZG.guard_ring_closed: not in the report"),
    (lambda d: d["checks"][0].__setitem__("stripes", 0), "ZG.esd_stripe_area: nothing judged"),
    (lambda d: d["checks"][1].pop("devices"), "ZG.guard_ring_closed: nothing judged"),
    (lambda d: d["checks"][1].__setitem__("declared", 0), "ZG.guard_ring_closed: nothing judged"),
    (lambda d: d["checks"][2].__setitem__("stripes_reached", 0), "ZG.pad_clear: nothing judged"),
    (lambda d: d["checks"][2].__setitem__("error", "no PAD text"), "ZG.pad_clear: undecided"),
])
def test_laid_out_whole_row_needs_every_own_rule_judging_something(tmp_path, damage, why):
    b = reports(tmp_path)
    _edit(b, "own_rules/report.json", damage)
    rows, lines = summary.summarise(b, "spine")
    assert rows["signoff_laid_out_whole"] == {"none": False}
    assert rows["signoff_lvs"] == {"none": True}
    assert any(why in ln for ln in lines), lines


def test_view_rows_need_non_empty_files(tmp_path):
    b = reports(tmp_path)
    (b / "spine.gds").write_bytes(b"")
    rows, _ = summary.summarise(b, "spine")
    assert rows["view_gds"] == {"none": False} and rows["view_spice"] == {"none": True}


def test_summary_counts_violations_and_lvs_fail(tmp_path):
    rows, _ = summary.summarise(reports(tmp_path, drc_total=1, drc_verdict="fail", lvs="fail"), "spine")
    assert rows["signoff_drc"] == {"none": 1}
    assert rows["signoff_lvs"] == {"none": False}
    assert rows["view_gds"] == {"none": False}


def test_summary_off_centre_order_is_false(tmp_path):
    rows, _ = summary.summarise(reports(tmp_path, order=("C0", "C1", "D0", "D1")), "spine")
    assert rows["placer_common_centroid"] == {"none": False}


def _offset(order, kind):
    """Independent: mean slot of `kind` minus the row's centre, in pitches."""
    pos = [i for i, n in enumerate(order) if n.startswith(kind)]
    return sum(pos) / len(pos) - (len(order) - 1) / 2


@pytest.mark.parametrize("order", [("C0", "D0", "D1"),          # one clamp finger
                                   ("C0", "D0", "C1"),          # one diode finger
                                   ("C0", "C1"),                # no diode finger
                                   ("D0", "D1"),                # no clamp finger
                                   ("C0", "C1", "C2", "D0")])   # one diode, centroid far off
def test_centroid_row_with_nothing_to_judge_is_false(tmp_path, order):
    rows, lines = summary.summarise(reports(tmp_path, order=order), "spine")
    assert rows["placer_common_centroid"] == {"none": False}
    assert any("nothing to judge" in ln for ln in lines)


def test_centroid_row_palindrome_is_true(tmp_path):
    order = ("C0", "D0", "C1", "C2", "D1", "C3")        # centroid_order(4, 2)
    assert _offset(order, "C") == 0 and _offset(order, "D") == 0
    rows, _ = summary.summarise(reports(tmp_path, order=order), "spine")
    assert rows["placer_common_centroid"] == {"none": True}


def test_centroid_row_at_and_past_half_a_pitch(tmp_path):
    # the limit itself: the diode centroid exactly half a pitch off passes
    at = ("C0", "D0", "C1", "C2", "C3", "D1")
    assert _offset(at, "D") == pytest.approx(0.5)
    rows, _ = summary.summarise(reports(tmp_path / "a", order=at), "spine")
    assert rows["placer_common_centroid"] == {"none": True}
    at3 = ("C0", "D0", "C1", "C2", "D1", "C3", "C4", "D2")           # diodes in slots 1, 4, 7
    assert _offset(at3, "D") == pytest.approx(0.5)
    rows, _ = summary.summarise(reports(tmp_path / "c", order=at3), "spine")
    assert rows["placer_common_centroid"] == {"none": True}
    # one slot further (three diodes: a third of a pitch per slot) fails
    past = ("C0", "C1", "D0", "C2", "D1", "C3", "C4", "D2")          # diodes in slots 2, 4, 7
    assert _offset(past, "D") == pytest.approx(0.5 + 1 / 3)
    rows, _ = summary.summarise(reports(tmp_path / "b", order=past), "spine")
    assert rows["placer_common_centroid"] == {"none": False}


def test_centroid_row_planted_in_a_copy_of_compile_json(tmp_path):
    """A real compile.json (4 clamp, 2 diode fingers), its order edited so the
    diode centroid is one pitch off: the row turns False."""
    from ziguard import compile as zc
    s = zc.load_spec(ROOT / "designs" / "spine.yaml")
    s.clamp_fingers, s.diode_fingers = 4, 2
    info = zc.write_views(zc.build(s), tmp_path / "real")
    b = reports(tmp_path, order=info["order"])
    rows, _ = summary.summarise(b, "spine")
    assert rows["placer_common_centroid"] == {"none": True}, info["order"]
    comp = json.loads((tmp_path / "real" / "compile.json").read_text())
    order = list(comp["order"])
    # the last diode finger to the row's end, the first one slot to the right
    d = [i for i, n in enumerate(order) if n.startswith("D")]
    order.append(order.pop(d[-1]))
    order[d[0]], order[d[0] + 1] = order[d[0] + 1], order[d[0]]
    assert abs(_offset(order, "D")) > 0.5
    comp["order"] = order
    (b / "compile.json").write_text(json.dumps(comp))
    rows, _ = summary.summarise(b, "spine")
    assert rows["placer_common_centroid"] == {"none": False}


def test_centroid_row_garbled_order_fails(tmp_path):
    for bad in (("C0", "X1"), "C0 D0", ("C0", 3)):
        b = reports(tmp_path / str(len(str(bad))), order=("C0",))
        comp = json.loads((b / "compile.json").read_text())
        comp["order"] = list(bad) if isinstance(bad, tuple) else bad
        (b / "compile.json").write_text(json.dumps(comp))
        with pytest.raises(summary.SummaryError, match="order"):
            summary.summarise(b, "spine")


def test_summary_prints_pad_wiring_and_junction_c(tmp_path):
    _, lines = summary.summarise(reports(tmp_path), "spine")
    ln = [x for x in lines if x.startswith("PAD wiring C")]
    assert len(ln) == 1
    assert "42.00 fF" in ln[0] and "53.20 fF" in ln[0]
    assert "magic" in ln[0] and "ngspice" in ln[0]


@pytest.mark.parametrize("drop", ["wiring", "junction", "net"])
def test_summary_fails_on_a_garbled_pad_c_section(tmp_path, drop):
    b = reports(tmp_path)
    d = json.loads((b / "extract" / "report.json").read_text())
    del d["pad_c"][drop]
    (b / "extract" / "report.json").write_text(json.dumps(d))
    with pytest.raises(summary.SummaryError, match="pad_c"):
        summary.summarise(b, "spine")


@pytest.mark.parametrize("victim", ["compile.json", "drc/report.json", "own_rules/report.json",
                                    "lvs/report.json", "extract/report.json"])
def test_summary_fails_on_a_missing_report(tmp_path, victim):
    b = reports(tmp_path)
    (b / victim).unlink()
    with pytest.raises(summary.SummaryError):
        summary.summarise(b, "spine")


@pytest.mark.parametrize("victim,key", [("drc/report.json", "total"), ("lvs/report.json", "verdict"),
                                        ("extract/report.json", "capacitance"),
                                        ("extract/report.json", "pad_c")])
def test_summary_fails_on_a_missing_section(tmp_path, victim, key):
    b = reports(tmp_path)
    d = json.loads((b / victim).read_text())
    del d[key]
    (b / victim).write_text(json.dumps(d))
    with pytest.raises(summary.SummaryError, match=key):
        summary.summarise(b, "spine")


def test_summary_fails_on_garbled_json_and_unfinished_drc(tmp_path):
    b = reports(tmp_path)
    (b / "lvs" / "report.json").write_text('{"verdict": "pa')
    with pytest.raises(summary.SummaryError):
        summary.summarise(b, "spine")
    b = reports(tmp_path / "2", drc_total=0, drc_verdict="fail")
    with pytest.raises(summary.SummaryError, match="did not finish"):
        summary.summarise(b, "spine")
    assert summary.main([str(b), "--design", "spine", "--out", str(tmp_path / "o.json")]) == 1


def test_faults_cli_fails_without_inputs(tmp_path):
    rc = faults.main([str(tmp_path / "no.gds"), str(tmp_path / "no.spice"), "--ports", "PAD,T,VDD,VSS",
                      "--run-dir", str(tmp_path / "run"), "--out", str(tmp_path / "o.json"), "--topcell", "spine",
                      "--spec", str(ROOT / "designs" / "spine.yaml"),
                      "--fixed-cases", str(ROOT / "tests" / "cases" / "survivors.yaml")])
    assert rc == 1 and not (tmp_path / "o.json").exists()


def test_faults_refuse_a_used_run_dir(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(FileExistsError):
        faults.run_faults(tmp_path / "x.gds", tmp_path / "x.spice", ["A"], tmp_path / "run", "spine")


def test_guard_segment_deletion_needs_a_ring(tmp_path):
    ly = db.Layout()
    ly.create_cell("spine")
    ly.write(str(tmp_path / "empty.gds"))
    with pytest.raises(RuntimeError, match="no guard-ring segment"):
        faults.delete_guard_segment(tmp_path / "empty.gds", tmp_path / "cut.gds", "spine")


def test_drop_last_pin():
    text = "* x\n.SUBCKT spine PAD T VDD VSS\nR1 PAD T 1\n.ENDS spine\n"
    out = faults.drop_last_pin(text, "spine")
    assert ".SUBCKT spine PAD T VDD\n" in out and "R1 PAD T 1" in out


def _top_with(tmp_path, kit, metal_boxes=(), labels=()):
    from ziguard.cells.base import shapes
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("spine")
    for layer, b in metal_boxes:
        shapes(top, kit, layer).insert(b)
    for layer, text, x, y in labels:
        shapes(top, kit, layer).insert(db.Text(text, db.Trans(db.Vector(x, y))))
    p = tmp_path / "in.gds"
    ly.write(str(p))
    return p


def test_spacing_cut_is_one_grid_step_under_the_rule(tmp_path):
    from ziguard.kit import get_kit
    from ziguard.cells.base import shapes
    kit = get_kit()
    gds = _top_with(tmp_path, kit, [("Metal3", db.Box(0, 0, 10000, 2000))])
    what, rule = faults.spacing_cut_layout(gds, tmp_path / "cut.gds", "spine")
    assert rule == "M3.b"
    ly = db.Layout()
    ly.read(str(tmp_path / "cut.gds"))
    boxes = sorted((s.box for s in shapes(ly.cell("spine"), kit, "Metal3").each()), key=lambda b: b.bottom)
    assert len(boxes) == 2
    assert boxes[1].bottom - boxes[0].top == kit.rule_dbu("Mn_b") - kit.rule_dbu("grid")


def test_short_and_open_need_their_shapes(tmp_path):
    from ziguard.kit import get_kit
    kit = get_kit()
    gds = _top_with(tmp_path, kit, [("Metal3", db.Box(0, 0, 10000, 2000))])
    with pytest.raises(RuntimeError, match="label"):
        faults.shorted_layout(gds, tmp_path / "s.gds", "spine")
    with pytest.raises(RuntimeError, match="TopVia2"):
        faults.opened_layout(gds, tmp_path / "o.gds", "spine")
    with pytest.raises(RuntimeError, match="no cell"):
        faults.opened_layout(gds, tmp_path / "o.gds", "nocell")


def test_short_bridges_the_two_tracks(tmp_path):
    from ziguard.kit import get_kit
    from ziguard.cells.base import shapes
    kit = get_kit()
    gds = _top_with(tmp_path, kit, [("Metal3", db.Box(0, 0, 10000, 2000)), ("Metal3", db.Box(0, 3000, 10000, 5000))],
                    [("Metal5.text", "VSS", 500, 1000), ("Metal5.text", "VDD", 500, 4000)])
    faults.shorted_layout(gds, tmp_path / "s.gds", "spine")
    ly = db.Layout()
    ly.read(str(tmp_path / "s.gds"))
    r = db.Region(shapes(ly.cell("spine"), kit, "Metal3"))
    assert r.merged().count() == 1          # one piece of metal: VDD and VSS shorted


def test_missized_copy_is_compiled_one_grid_step_wider(tmp_path):
    """The mis-sized device fault: the design compiled again (in its own
    process) with each clamp gate finger one grid step wider."""
    from ziguard.signoff.faults import missized_layout
    spine = Path(__file__).resolve().parents[1] / "designs" / "spine.yaml"
    what = missized_layout(spine, tmp_path / "m.gds")
    ly = db.Layout()
    ly.read(str(tmp_path / "m.gds"))
    names = [c.name for c in ly.each_cell() if c.name.startswith("zg_clamp_")]
    assert ly.top_cell().name == "spine"
    assert names and all(n.startswith("zg_clamp_W200100_") for n in names), names   # 200 um + 20 x 5 nm (the grid)
    assert "200.1 um" in what


def test_missized_copy_that_cannot_compile_raises(tmp_path):
    from ziguard.signoff.faults import missized_layout
    bad = tmp_path / "spine.yaml"                # named as its design, as the compiler asks
    text = (Path(__file__).resolve().parents[1] / "designs" / "spine.yaml").read_text()
    bad.write_text(text.replace("  l_um: 0.13\n  ng: 20", "  l_um: 0.125\n  ng: 20", 1))
    with pytest.raises(Exception):
        missized_layout(bad, tmp_path / "m.gds")
