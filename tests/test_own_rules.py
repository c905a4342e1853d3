"""ziguard's own layout rules: ZG.esd_stripe_area and ZG.guard_ring_closed
(ZG.pad_clear: tests/test_pad_clear.py).

Each fault below is a deliberate layout fault, planted in a copy written to a
temporary folder; the product code is not changed.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ziguard.cells.diode import dual_diode_test_cell, esd_model_params, stripe_size
from ziguard.cells.guard import RING_PROP, RingDecl, guard_ring, place_ring, side_of
from ziguard.signoff.faults import ring_gap_layout
from ziguard.signoff.own_rules import check_esd_stripes, check_guard_rings, main

SRC = str(Path(__file__).resolve().parents[1] / "src")


def _li(ly, kit, name):
    li = kit.layer(name)
    return ly.layer(li.layer, li.datatype)


def _finger_gds(kit, path: Path, params=None, patch=None) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    dual_diode_test_cell(ly, kit, params or {})
    if patch:
        patch(ly)
    ly.write(str(path))
    return path


def _device_cell(ly, prefix):
    cells = [c for c in ly.each_cell() if c.name.startswith(prefix)]
    assert len(cells) == 1, [c.name for c in cells]
    return cells[0]


def _resize_stripe(kit, prefix, dl=0, dw=0):
    """Deliberate layout fault: the PAD stripe of one device cell grows by dl in
    length (top edge) and dw in width (right edge), its implant with it."""
    def patch(ly):
        c = _device_cell(ly, prefix)
        for lname in ("Activ", "pSD"):
            sh = c.shapes(_li(ly, kit, lname))
            for s in list(sh.each()):
                b = s.box
                s.box = db.Box(b.left, b.bottom, b.right + dw, b.top + dl)
    return patch


def _delete_side(prefix, side):
    """Deliberate layout fault: delete one segment instance of a guard ring."""
    def patch(ly):
        for c in ly.each_cell():
            if not c.name.startswith(prefix):
                continue
            for inst in list(c.each_inst()):
                if side_of(inst) == side:
                    inst.delete()
                    return
        raise AssertionError(f"no {side} segment in a cell named {prefix}*")
    return patch


# ---- ZG.esd_stripe_area -------------------------------------------------------
def test_finger_passes_both_rules(kit, tmp_path):
    for stripes in (1, 2):
        gds = _finger_gds(kit, tmp_path / f"f{stripes}.gds", {"stripes": stripes})
        r = check_esd_stripes(gds, kit)
        assert r["pass"], r
        assert r["stripes"] == 2 * stripes
        g = check_guard_rings(gds, kit)
        assert g["pass"], g
        assert g["devices"] >= 4


def test_expected_size_is_the_model_rectangle(kit):
    # the model's stripe: area DEV_A and perimeter DEV_P per stripe, on the grid
    g = kit.rule_dbu("grid")
    for form in ("diodevdd", "diodevss"):
        for k, model in ((1, f"{form}_2kv"), (2, f"{form}_4kv")):
            prm = esd_model_params(kit, model)
            w, l = stripe_size(kit, k, form)
            assert w % g == 0 and l % g == 0 and w < l
            assert abs(w * l * 1e-6 - prm["DEV_A"] / k) < l * g * 1e-6, (model, w, l)
            assert abs(2 * (w + l) * 1e-3 - prm["DEV_P"] / k) <= 2 * g * 1e-3, (model, w, l)
    assert stripe_size(kit, 1, "diodevss") == (1260, 27780)     # 1.26 x 27.78 um: 35.0028 um2, 58.08 um
    with pytest.raises(ValueError):
        stripe_size(kit, 3, "diodevdd")
    with pytest.raises(ValueError):
        stripe_size(kit, 1, "nokit")


def _move_edge(kit, prefix, edge, steps, which=0):
    """Deliberate layout fault: one edge of a stripe (the `which`-th from the
    left) of one device cell moved out by `steps` grid steps (negative: in);
    Activ only, as a moved diffusion edge."""
    def patch(ly):
        c = _device_cell(ly, prefix)
        g = kit.rule_dbu("grid") * steps
        sh = sorted((x for x in c.shapes(_li(ly, kit, "Activ")).each() if x.is_box()),
                    key=lambda x: x.box.left)[which]
        b = sh.box
        sh.box = {"top": db.Box(b.left, b.bottom, b.right, b.top + g),
                  "bottom": db.Box(b.left, b.bottom - g, b.right, b.top),
                  "left": db.Box(b.left - g, b.bottom, b.right, b.top),
                  "right": db.Box(b.left, b.bottom, b.right + g, b.top)}[edge]
    return patch


@pytest.mark.parametrize("prefix", ["zg_diodevdd_2kv", "zg_diodevss_2kv"])
@pytest.mark.parametrize("edge", ["top", "bottom", "left", "right"])
@pytest.mark.parametrize("steps", [1, -1])
def test_stripe_one_grid_step_off_fails(kit, tmp_path, prefix, edge, steps):
    gds = _finger_gds(kit, tmp_path / "s.gds", patch=_move_edge(kit, prefix, edge, steps))
    r = check_esd_stripes(gds, kit)
    assert not r["pass"] and "error" not in r
    assert len(r["violations"]) == 1          # only the damaged stripe; the other form's passes
    v = r["violations"][0]
    assert v["model"] == prefix[3:] and v["cell"].startswith(prefix), v
    dim = "length" if edge in ("top", "bottom") else "width"
    other = "width" if dim == "length" else "length"
    assert round((v[f"{dim}_um"] - v[f"expected_{dim}_um"]) * 1000) == steps * kit.rule_dbu("grid")
    assert v[f"{other}_um"] == v[f"expected_{other}_um"]
    assert f"({steps:+d} grid steps)" in v["reason"] and v["cell"] in v["reason"] and "stripe 1 of 1" in v["reason"]


@pytest.mark.parametrize("which", [0, 1])
def test_4kv_stripe_one_grid_step_off_fails(kit, tmp_path, which):
    gds = _finger_gds(kit, tmp_path / "s.gds", {"stripes": 2},
                      patch=_move_edge(kit, "zg_diodevdd_4kv", "top", 1, which))
    r = check_esd_stripes(gds, kit)
    assert not r["pass"] and len(r["violations"]) == 1
    v = r["violations"][0]
    assert v["model"] == "diodevdd_4kv" and f"stripe {which + 1} of 2" in v["reason"]
    assert v["expected_length_um"] == stripe_size(kit, 2)[1] / 1000


def test_stripe_same_area_other_perimeter_fails(kit, tmp_path):
    # 1.26 x 27.78 -> 1.30 x 26.925: area within 0.01 %, both sides off
    gds = _finger_gds(kit, tmp_path / "s.gds",
                      patch=_resize_stripe(kit, "zg_diodevss_2kv", dw=40, dl=-855))
    r = check_esd_stripes(gds, kit)
    assert not r["pass"]
    v = r["violations"][0]
    assert abs(v["area_um2"] - v["expected_um2"]) < 1e-3 * v["expected_um2"]
    assert "width 1.3 um" in v["reason"] and "length 26.925 um" in v["reason"]


def test_stripe_not_a_rectangle_fails(kit, tmp_path):
    # a notch of one grid step in the stripe's corner: width and length of its
    # extent are the model's, the shape is not
    def patch(ly):
        c = _device_cell(ly, "zg_diodevdd_2kv")
        g = kit.rule_dbu("grid")
        sh = next(x for x in c.shapes(_li(ly, kit, "Activ")).each() if x.is_box())
        b = sh.box
        notched = db.Region(b) - db.Region(db.Box(b.right - g, b.top - g, b.right, b.top))
        sh.polygon = next(notched.each())
    gds = _finger_gds(kit, tmp_path / "s.gds", patch=patch)
    r = check_esd_stripes(gds, kit)
    assert not r["pass"] and len(r["violations"]) == 1
    v = r["violations"][0]
    assert "not a rectangle" in v["reason"] and v["width_um"] == v["expected_width_um"]
    assert v["length_um"] == v["expected_length_um"]


def test_no_stripe_fails(kit, tmp_path):
    # Recog.esd kept, the stripes' Activ removed
    def patch(ly):
        for pre in ("zg_diodevdd_2kv", "zg_diodevss_2kv"):
            _device_cell(ly, pre).shapes(_li(ly, kit, "Activ")).clear()
    gds = _finger_gds(kit, tmp_path / "n.gds", patch=patch)
    r = check_esd_stripes(gds, kit)
    assert not r["pass"] and r["stripes"] == 0 and "Recog.esd exists" in r["error"]
    # a layout with no ESD layers at all
    ly = db.Layout()
    ly.dbu = 0.001
    guard_ring(ly, kit, {"kind": "p", "inner_w": 2000, "inner_h": 2000})
    ly.write(str(tmp_path / "ring.gds"))
    r = check_esd_stripes(tmp_path / "ring.gds", kit)
    assert not r["pass"] and r["stripes"] == 0 and "error" in r


def test_one_device_without_stripe_fails(kit, tmp_path):
    def patch(ly):
        _device_cell(ly, "zg_diodevss_2kv").shapes(_li(ly, kit, "Activ")).clear()
    gds = _finger_gds(kit, tmp_path / "n.gds", patch=patch)
    r = check_esd_stripes(gds, kit)
    assert not r["pass"] and r["stripes"] == 1
    assert any("without an ESD stripe" in v["reason"] for v in r["violations"])


def test_missing_and_garbled_gds_fail(kit, tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x00\x07" + b"not a gds file" * 20)
    for p in (tmp_path / "missing.gds", bad):
        for check in (check_esd_stripes, check_guard_rings):
            r = check(p, kit)
            assert r["pass"] is False and "error" in r


def test_two_top_cells_undecided_unless_named(kit, tmp_path):
    def patch(ly):
        ly.create_cell("stray_top")
    gds = _finger_gds(kit, tmp_path / "t.gds", patch=patch)
    assert "error" in check_esd_stripes(gds, kit)
    assert check_esd_stripes(gds, kit, topcell="zg_diode_test")["pass"]
    assert "error" in check_guard_rings(gds, kit, topcell="nokit_cell")


# ---- ZG.guard_ring_closed ----------------------------------------------------------
def _mos_in_ring_gds(kit, path: Path, patch=None, ring=True, gap=1000, kind="p", declare=True) -> Path:
    """An nmos in a p ring declared as the clamp's (kind "p"), or a pmos in an
    n ring (NWell over ring and opening) declared as the trigger's (kind "n")."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("mos_ring")
    m = kit.pcell(ly, "nmos" if kind == "p" else "pmos", {"w": "2u", "l": "0.13u", "ng": "2"})
    bb = m.bbox()
    top.insert(db.CellInstArray(m.cell_index(), db.Trans(db.Vector(gap - bb.left, gap - bb.bottom))))
    if ring:
        r = guard_ring(ly, kit, {"kind": kind, "inner_w": bb.width() + 2 * gap,
                                 "inner_h": bb.height() + 2 * gap})
        if declare:
            place_ring(top, kit, r, db.Vector(0, 0), "clamp" if kind == "p" else "trigger")
        else:
            top.insert(db.CellInstArray(r.cell.cell_index(), db.Trans()))
    if patch:
        patch(ly)
    ly.write(str(path))
    return path


def _declared(r, layer=None):
    return [v for v in r["violations"] if v["device"] == "declared_ring" and (layer is None or v["layer"] == layer)]


@pytest.mark.parametrize("kind", ["p", "n"])
def test_declared_ring_intact_passes(kit, tmp_path, kind):
    r = check_guard_rings(_mos_in_ring_gds(kit, tmp_path / "m.gds", kind=kind), kit)
    assert r["pass"], r
    assert r["declared_by_role"] == {"clamp" if kind == "p" else "trigger": 1}


@pytest.mark.parametrize("kind,layer", [("p", "Activ"), ("p", "pSD"), ("p", "Metal1"),
                                        ("n", "Activ"), ("n", "NWell"), ("n", "Metal1")])
def test_declared_ring_one_grid_step_gap_fails(kit, tmp_path, kind, layer):
    """A gap of one grid step across the ring, on one layer only: that layer
    of that ring is named, no other layer of it."""
    good = _mos_in_ring_gds(kit, tmp_path / "m.gds", kind=kind)
    role = "clamp" if kind == "p" else "trigger"
    ring_gap_layout(good, tmp_path / "gap.gds", "mos_ring", role, [layer], kit.rule_dbu("grid"))
    r = check_guard_rings(tmp_path / "gap.gds", kit)
    assert not r["pass"] and "error" not in r
    mine = _declared(r)
    assert mine and {v["layer"] for v in mine} == {layer}, mine
    assert all(v["ring"] == role and v["cell"] == "mos_ring" for v in mine)
    assert "0.005 x" in mine[0]["reason"], mine[0]


@pytest.mark.parametrize("kind", ["p", "n"])
def test_declared_ring_missing_contact_fails(kit, tmp_path, kind):
    def patch(ly):
        c = next(c for c in ly.each_cell() if c.name.startswith("zg_guard_seg_") and "_h_" in c.name)
        sh = c.shapes(_li(ly, kit, "Cont"))
        sh.erase(next(iter(sh.each())))
    r = check_guard_rings(_mos_in_ring_gds(kit, tmp_path / "m.gds", kind=kind, patch=patch), kit)
    assert not r["pass"]
    mine = _declared(r)
    assert [v["layer"] for v in mine] == ["Cont"] and "declared" in mine[0]["reason"], mine


@pytest.mark.parametrize("kind,foreign", [("p", "NWell"), ("n", "pSD")])
def test_foreign_implant_on_a_declared_ring_fails(kit, tmp_path, kind, foreign):
    # one grid step of the other kind's implant on the ring's bottom side
    def patch(ly):
        top = ly.cell("mos_ring")
        g = kit.rule_dbu("grid")
        w = kit.rule_dbu("Cnt_a") + 2 * kit.rule_dbu("Cnt_c")
        top.shapes(_li(ly, kit, foreign)).insert(db.Box(500, -w, 500 + g, 0))
    r = check_guard_rings(_mos_in_ring_gds(kit, tmp_path / "m.gds", kind=kind, patch=patch), kit)
    assert not r["pass"]
    mine = _declared(r)
    assert [v["layer"] for v in mine] == [foreign] and "on the ring" in mine[0]["reason"], mine


def test_undeclared_ring_placement_fails(kit, tmp_path):
    # the MOS in an undeclared ring, beside a declared one: the rule names the bare ring
    def patch(ly):
        top = ly.cell("mos_ring")
        r = guard_ring(ly, kit, {"kind": "p", "inner_w": 3000, "inner_h": 3000})
        top.insert(db.CellInstArray(r.cell.cell_index(), db.Trans(db.Vector(40000, 0))))
    r = check_guard_rings(_mos_in_ring_gds(kit, tmp_path / "m.gds", patch=patch), kit)
    assert not r["pass"]
    assert any("without a declaration" in v["reason"] for v in _declared(r)), r["violations"]


def test_undeclared_ring_alone_fails(kit, tmp_path):
    r = check_guard_rings(_mos_in_ring_gds(kit, tmp_path / "m.gds", declare=False), kit)
    assert r["pass"] is False and "error" not in r
    assert [v["ring"] for v in _declared(r)] == [None] and "without a declaration" in _declared(r)[0]["reason"]


def test_no_declared_ring_is_undecided(kit, tmp_path):
    # the ring drawn flat in the top cell: closed, but nothing a leaf declared
    def patch(ly):
        ly.cell("mos_ring").flatten(True)
    r = check_guard_rings(_mos_in_ring_gds(kit, tmp_path / "m.gds", declare=False, patch=patch), kit)
    assert r["pass"] is False and "no ring declared" in r["error"]


@pytest.mark.parametrize("text", ["{not json", '{"role":"nokit","kind":"p","in":[1,1],"w":1,"well":"","cont":1}',
                                  '{"role":"clamp","kind":"p","in":[1],"w":1,"well":"","cont":1}',
                                  '{"role":"clamp","kind":"p","in":[1,1],"w":0,"well":"","cont":1}'])
def test_garbled_declaration_is_undecided(kit, tmp_path, text):
    def patch(ly):
        top = ly.cell("mos_ring")
        inst = next(i for i in top.each_inst() if i.property(RING_PROP) is not None)
        inst.set_property(RING_PROP, text)
    r = check_guard_rings(_mos_in_ring_gds(kit, tmp_path / "m.gds", patch=patch), kit)
    assert r["pass"] is False and "ring declaration" in r["error"]
    with pytest.raises(ValueError):
        RingDecl.from_prop(text)


def test_mos_in_intact_ring_passes(kit, tmp_path):
    r = check_guard_rings(_mos_in_ring_gds(kit, tmp_path / "m.gds"), kit)
    assert r["pass"], r
    assert r["devices"] >= 2 and r["rings"] == 1


def test_mos_without_ring_fails(kit, tmp_path):
    r = check_guard_rings(_mos_in_ring_gds(kit, tmp_path / "m.gds", ring=False), kit)
    assert not r["pass"] and "error" not in r
    assert all(v["device"] == "mos_gate" for v in r["violations"])


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_mos_ring_one_segment_deleted_fails(kit, tmp_path, side):
    r = check_guard_rings(_mos_in_ring_gds(kit, tmp_path / "m.gds",
                                           patch=_delete_side("zg_guard_ring_p", side)), kit)
    assert not r["pass"] and "error" not in r and r["rings"] == 0


@pytest.mark.parametrize("side", ["bottom", "left"])
@pytest.mark.parametrize("ring", ["outer", "diodevdd_base", "diodevdd_collector",
                                  "diodevss_base", "diodevss_collector"])
def test_finger_ring_one_segment_deleted_fails(kit, tmp_path, ring, side):
    ly = db.Layout()
    ly.dbu = 0.001
    dual_diode_test_cell(ly, kit, {})
    # which ring cell is which: the outer ring is the finger cell's own child;
    # in each device cell the smaller ring is the base, the larger the collector
    rings = {}
    for c in ly.each_cell():
        kids = sorted({i.cell_index for i in c.each_inst()
                       if ly.cell(i.cell_index).name.startswith("zg_guard_ring")},
                      key=lambda k: ly.cell(k).bbox().area())
        if c.name.startswith("zg_dual_diode"):
            rings["outer"] = ly.cell(kids[0]).name
        elif c.name.startswith(("zg_diodevdd", "zg_diodevss")):
            form = c.name[3:11]
            rings[f"{form}_base"] = ly.cell(kids[0]).name
            rings[f"{form}_collector"] = ly.cell(kids[1]).name
    assert set(rings) == {"outer", "diodevdd_base", "diodevdd_collector",
                          "diodevss_base", "diodevss_collector"}, rings
    gds = _finger_gds(kit, tmp_path / "f.gds", patch=_delete_side(rings[ring], side))
    r = check_guard_rings(gds, kit)
    assert not r["pass"] and "error" not in r


def test_ring_without_closed_metal1_fails(kit, tmp_path):
    def patch(ly):
        # cut the Metal1 of the left side segment; Activ stays closed
        for c in ly.each_cell():
            if c.name.startswith("zg_guard_seg_p_v"):
                c.shapes(_li(ly, kit, "Metal1")).clear()
    r = check_guard_rings(_mos_in_ring_gds(kit, tmp_path / "m.gds", patch=patch), kit)
    assert not r["pass"]
    assert any("Metal1" in v["reason"] for v in r["violations"])


def test_ring_without_contacts_on_a_side_fails(kit, tmp_path):
    def patch(ly):
        for c in ly.each_cell():
            if c.name.startswith("zg_guard_seg_p_v"):
                c.shapes(_li(ly, kit, "Cont")).clear()
    # sides longer than twice LU_d, so their middle is out of a corner contact's reach
    gap = kit.rule_dbu("LU_d") + 2000
    r = check_guard_rings(_mos_in_ring_gds(kit, tmp_path / "m.gds", patch=patch, gap=gap), kit)
    assert not r["pass"]
    assert any("contact" in v["reason"] for v in r["violations"])
    assert check_guard_rings(_mos_in_ring_gds(kit, tmp_path / "m2.gds", gap=gap), kit)["pass"]


def test_nothing_to_check_is_undecided(kit, tmp_path):
    ly = db.Layout()
    ly.dbu = 0.001
    guard_ring(ly, kit, {"kind": "n", "inner_w": 2000, "inner_h": 2000})
    ly.write(str(tmp_path / "ring.gds"))
    r = check_guard_rings(tmp_path / "ring.gds", kit)
    assert r["pass"] is False and "error" in r


# ---- CLI ---------------------------------------------------------------------------
def _cli(args):
    env = dict(os.environ, PYTHONPATH=SRC)
    return subprocess.run([sys.executable, "-m", "ziguard.signoff.own_rules", *args],
                          capture_output=True, text=True, env=env, timeout=300)


def test_cli_exit_codes(kit, tmp_path):
    # a diode finger alone has no PAD pin and no clamp: ZG.pad_clear cannot
    # decide (exit 2) while the other two rules pass; exits 0 and 1 on a whole
    # network are in tests/test_pad_clear.py
    good = _finger_gds(kit, tmp_path / "good.gds")
    p = _cli([str(good), "--out", str(tmp_path / "good.json")])
    assert p.returncode == 2, p.stdout + p.stderr
    rep = json.loads((tmp_path / "good.json").read_text())
    assert [c["rule"] for c in rep["checks"]] == ["ZG.esd_stripe_area", "ZG.guard_ring_closed", "ZG.pad_clear"]
    assert [c["pass"] for c in rep["checks"]] == [True, True, False]
    assert rep["undecided"] == ["ZG.pad_clear"] and rep["pass"] is False
    bad = _finger_gds(kit, tmp_path / "bad.gds", patch=_delete_side("zg_guard_ring_p", "top"))
    p = _cli([str(bad), "--out", str(tmp_path / "bad.json")])
    assert p.returncode == 2, p.stdout + p.stderr
    rep = json.loads((tmp_path / "bad.json").read_text())
    assert rep["pass"] is False and rep["checks"][1]["pass"] is False and "error" not in rep["checks"][1]
    p = _cli([str(tmp_path / "missing.gds"), "--out", str(tmp_path / "m.json")])
    assert p.returncode == 2
    assert json.loads((tmp_path / "m.json").read_text())["undecided"]


def test_main_in_process(kit, tmp_path):
    assert main([str(tmp_path / "missing.gds")]) == 2
