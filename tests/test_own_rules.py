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
from ziguard.cells.guard import guard_ring, side_of
from ziguard.signoff.own_rules import TOLERANCE, check_esd_stripes, check_guard_rings, main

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


def test_expected_area_is_read_from_the_model_file(kit):
    a = esd_model_params(kit, "diodevdd_2kv")["DEV_A"]
    w, l = stripe_size(kit, 1)
    assert abs(w * l * 1e-6 - a) <= TOLERANCE * a
    assert abs(esd_model_params(kit, "diodevss_4kv")["DEV_A"] / 2 - a) < 1e-9


def _length_step(kit, frac):
    g = kit.rule_dbu("grid")
    _, l = stripe_size(kit, 1)
    return int(round(l * frac / g)) * g


@pytest.mark.parametrize("prefix", ["zg_diodevdd_2kv", "zg_diodevss_2kv"])
@pytest.mark.parametrize("frac", [-0.01, +0.01])
def test_stripe_one_percent_off_fails(kit, tmp_path, prefix, frac):
    gds = _finger_gds(kit, tmp_path / "s.gds", patch=_resize_stripe(kit, prefix, dl=_length_step(kit, frac)))
    r = check_esd_stripes(gds, kit)
    assert not r["pass"] and "error" not in r
    assert len(r["violations"]) == 1          # only the damaged stripe
    v = r["violations"][0]
    assert v["model"] == prefix[3:]
    assert (v["area_um2"] < v["expected_um2"]) == (frac < 0)


@pytest.mark.parametrize("frac", [-0.004, +0.004])
def test_stripe_inside_tolerance_passes(kit, tmp_path, frac):
    gds = _finger_gds(kit, tmp_path / "s.gds",
                      patch=_resize_stripe(kit, "zg_diodevdd_2kv", dl=_length_step(kit, frac)))
    r = check_esd_stripes(gds, kit)
    assert r["pass"], r


def test_stripe_same_area_other_perimeter_fails(kit, tmp_path):
    # 1.26 x 27.78 -> 1.30 x 26.925: area within 0.01 %, perimeter 2.8 % short
    gds = _finger_gds(kit, tmp_path / "s.gds",
                      patch=_resize_stripe(kit, "zg_diodevss_2kv", dw=40, dl=-855))
    r = check_esd_stripes(gds, kit)
    assert not r["pass"]
    v = r["violations"][0]
    assert abs(v["area_um2"] - v["expected_um2"]) < TOLERANCE * v["expected_um2"]
    assert "perimeter" in v["reason"] and "area" not in v["reason"].split("perimeter")[0]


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
def _mos_in_ring_gds(kit, path: Path, patch=None, ring=True, gap=1000) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("mos_ring")
    m = kit.pcell(ly, "nmos", {"w": "2u", "l": "0.13u", "ng": "2"})
    bb = m.bbox()
    top.insert(db.CellInstArray(m.cell_index(), db.Trans(db.Vector(gap - bb.left, gap - bb.bottom))))
    if ring:
        r = guard_ring(ly, kit, {"kind": "p", "inner_w": bb.width() + 2 * gap,
                                 "inner_h": bb.height() + 2 * gap})
        top.insert(db.CellInstArray(r.cell.cell_index(), db.Trans()))
    if patch:
        patch(ly)
    ly.write(str(path))
    return path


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
