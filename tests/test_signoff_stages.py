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


def reports(tmp_path, drc_total=0, drc_verdict="pass", lvs="pass", own=True, order=("C0", "D0", "D1", "C1")):
    b = tmp_path / "b"
    for sub in ("drc", "own_rules", "lvs", "extract"):
        (b / sub).mkdir(parents=True, exist_ok=True)
    (b / "compile.json").write_text(json.dumps({"order": list(order)}))
    (b / "drc" / "report.json").write_text(json.dumps({"total": drc_total, "verdict": drc_verdict}))
    (b / "own_rules" / "report.json").write_text(json.dumps({"pass": own}))
    (b / "lvs" / "report.json").write_text(json.dumps({"verdict": lvs}))
    (b / "extract" / "report.json").write_text(json.dumps({
        "capacitance": {"ground_net": "VSS", "to_ground_F": {"PAD": 5e-14}, "coupling_F": {}},
        "resistance": {"ohm": {"PAD": {"$1.E": 1.5}}, "tool_per_terminal": {}},
        "pad_c": PAD_C}))
    (b / "extract" / "spine.post.spice").write_text(".subckt spine PAD T VDD VSS\n.ends\n")
    (b / "spine.gds").write_bytes(b"x")
    (b / "spine.spice").write_text("x")
    return b


def test_summary_rows(tmp_path):
    rows, lines = summary.summarise(reports(tmp_path), "spine")
    assert rows["signoff_drc"] == {"none": 0}
    assert rows["signoff_lvs"] == {"none": True}
    assert rows["placer_common_centroid"] == {"none": True}
    assert any("PAD 50.00 fF" in ln for ln in lines)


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
                      "--spec", str(ROOT / "designs" / "spine.yaml")])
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
                    [("Metal3.text", "VSS", 500, 1000), ("Metal3.text", "VDD", 500, 4000)])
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
    bad = tmp_path / "bad.yaml"
    text = (Path(__file__).resolve().parents[1] / "designs" / "spine.yaml").read_text()
    bad.write_text(text.replace("  l_um: 0.13\n  ng: 20", "  l_um: 0.125\n  ng: 20", 1))
    with pytest.raises(Exception):
        missized_layout(bad, tmp_path / "m.gds")
