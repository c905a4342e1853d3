"""ZG.pad_clear: the PAD net on the upper metals and never over or under a
clamp finger, the trigger or the detector (issue "The use-case-1 network",
item 3).

The compiled use-case-1 network (designs/lna_input.yaml) must pass. Each
fault below is a deliberate layout fault, planted with klayout.db in a copy
written to a temporary folder; the product code is not changed.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from ziguard.cells.base import shapes
from ziguard.cells.diode import dual_diode_test_cell
from ziguard.route import via_array
from ziguard.signoff import faults
from ziguard.signoff.own_rules import RULE_PAD, RULE_RING, check_pad_clear, run_all

ROOT = Path(__file__).resolve().parents[1]
SRC = str(ROOT / "src")


def _env():
    return dict(os.environ, PYTHONPATH=SRC)


@pytest.fixture(scope="module")
def lna(tmp_path_factory) -> Path:
    """designs/lna_input.yaml compiled by the compiler's own CLI."""
    out = tmp_path_factory.mktemp("lna")
    p = subprocess.run([sys.executable, "-m", "ziguard.compile", str(ROOT / "designs" / "lna_input.yaml"),
                        "--out", str(out)], capture_output=True, text=True, env=_env(), timeout=300, cwd=ROOT)
    assert p.returncode == 0, p.stdout + p.stderr
    return out / "lna_input.gds"


def _copy(src: Path, dst: Path, patch) -> Path:
    ly = db.Layout()
    ly.read(str(src))
    patch(ly, ly.top_cell())
    ly.write(str(dst))
    return dst


def _inst_boxes(ly, top, prefix) -> list[db.Box]:
    return sorted((i.bbox() for i in top.each_inst() if ly.cell(i.cell_index).name.startswith(prefix)),
                  key=lambda b: (b.left, b.bottom))


def _bus(kit, top) -> db.Box:
    """The PAD bus: the widest TopMetal2 box of the top cell."""
    return max((s.box for s in shapes(top, kit, "TopMetal2").each() if s.is_box()), key=lambda b: b.width())


def _flat(kit, top, layer) -> db.Region:
    li = kit.layer(layer)
    idx = top.layout().find_layer(li.layer, li.datatype)
    return db.Region() if idx is None else db.Region(top.begin_shapes_rec(idx))


def _free_column(kit, top, layers, x_lo, x_hi, y1, y2, w) -> int:
    """Left x of a column [x, x+w] x [y1, y2] inside [x_lo, x_hi] that touches
    no shape of `layers` (so a planted shape joins no other net)."""
    busy = db.Region()
    for l in layers:
        busy += _flat(kit, top, l)
    for x in range(x_lo, x_hi - w, 250):
        if busy.interacting(db.Region(db.Box(x - 500, y1, x + w + 500, y2))).is_empty():
            return x
    raise AssertionError(f"no free column on {layers} in x {x_lo}..{x_hi}")


def _the(rep, **match) -> list[dict]:
    return [v for v in rep["violations"] if all(v.get(k) == val for k, val in match.items())]


# ---- the compiled network --------------------------------------------------------
def test_lna_input_passes(kit, lna):
    ly = db.Layout()
    ly.read(str(lna))
    top = ly.top_cell()
    n_diode = len(_inst_boxes(ly, top, "zg_dual_diode_"))
    n_clamp = len(_inst_boxes(ly, top, "zg_clamp_"))
    assert n_diode >= 1 and n_clamp >= 1
    r = check_pad_clear(lna, kit)
    assert r["pass"], r
    assert "error" not in r and r["violations"] == []
    assert r["pin_texts"] == 1
    # each dual-diode finger: a diodevdd and a diodevss stripe, all on PAD
    assert r["stripes"] == 2 * n_diode and r["stripes_reached"] == r["stripes"]
    assert r["instances"] == n_clamp + 2                          # the clamp fingers, MT, DET
    assert all(r["shapes"][m] >= 1 for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                             "TopMetal1", "TopMetal2"))


def test_whole_own_rules_run_is_fast(kit, lna):
    ly = db.Layout()
    ly.read(str(lna))
    bb = ly.top_cell().dbbox()
    assert bb.width() > 350 and bb.height() > 100              # about 390 x 130 um
    t = time.monotonic()
    rep = run_all(lna, kit)
    dt = time.monotonic() - t
    assert rep["pass"], rep
    assert [c["rule"] for c in rep["checks"]] == ["ZG.esd_stripe_area", "ZG.guard_ring_closed", RULE_PAD]
    assert dt < 60.0, f"own rules took {dt:.1f} s"


# ---- PAD net over the clamp circuit ------------------------------------------------
@pytest.mark.parametrize("target", ["first clamp", "last clamp under the bus", "DET"])
def test_pad_topmetal2_over_the_clamp_circuit_fails(kit, lna, tmp_path, target):
    planted = {}

    def patch(ly, top):
        bus = _bus(kit, top)
        clamps = _inst_boxes(ly, top, "zg_clamp_")
        under = [k for k, c in enumerate(clamps) if bus.left <= c.left and c.right <= bus.right]
        if target == "DET":
            planted["victim"] = "DET"
            det = _inst_boxes(ly, top, "zg_detector_")[0]
            # the bus run on to the right, over the detector
            b = db.Box(bus.right - 1000, bus.bottom, (det.left + det.right) // 2, bus.top)
            planted["over"] = (b & det).area()
            planted["cell"] = "zg_detector_"
        else:
            k = under[0] if target == "first clamp" else under[-1]
            planted["victim"] = f"C{k}"
            c = clamps[k]
            # a strap from the bus down to the middle of the finger
            b = db.Box(c.left + 10000, (c.bottom + c.top) // 2, c.left + 14000, bus.bottom + 1000)
            planted["over"] = (b & c).area()
            planted["cell"] = "zg_clamp_"
        shapes(top, kit, "TopMetal2").insert(b)

    gds = _copy(lna, tmp_path / "over.gds", patch)
    victim = planted["victim"]
    r = check_pad_clear(gds, kit)
    assert r["pass"] is False and "error" not in r, r
    assert len(r["violations"]) == 1, r["violations"]
    v = r["violations"][0]
    assert v["layer"] == "TopMetal2" and v["instance"] == victim and v["cell"].startswith(planted["cell"])
    assert v["overlap_um2"] == pytest.approx(planted["over"] * 1e-6)
    assert victim in v["reason"] and "TopMetal2" in v["reason"]


def _metal4_column(kit, ly, top, stack: bool):
    """A Metal4 column over the first clamp finger under the PAD bus (the
    widest PAD TopMetal2 box: the header under the pad above the row), up to
    under the bus; with `stack`, joined to the bus by Via4, Metal5, TopVia1,
    TopMetal1, TopVia2. Returns (the overlap with the clamp, the clamp's name
    as ZG.pad_clear gives it, C<k> from the left)."""
    bus = _bus(kit, top)
    clamps = _inst_boxes(ly, top, "zg_clamp_")
    k, c = next((k, b) for k, b in enumerate(clamps) if b.right > bus.left + 3000 and b.left < bus.right - 3000)
    w = 3000
    y_mid = (bus.bottom + bus.top) // 2
    y1 = (c.bottom + c.top) // 2
    x = _free_column(kit, top, ["Metal4", "Metal5", "TopMetal1"], c.left, c.right, y1, y_mid + w, w)
    col = db.Box(x, y1, x + w, y_mid + w // 2)
    shapes(top, kit, "Metal4").insert(col)
    if stack:
        pad = db.Box(x, y_mid - w // 2, x + w, y_mid + w // 2)
        assert bus.contains(pad.p1) and bus.contains(pad.p2)
        via_array(top, kit, "Via4", pad)
        shapes(top, kit, "Metal5").insert(pad)
        via_array(top, kit, "TopVia1", pad)
        shapes(top, kit, "TopMetal1").insert(pad)
        via_array(top, kit, "TopVia2", pad)
    return (col & c).area(), f"C{k}"


def test_pad_metal4_over_a_clamp_joined_by_a_via_stack_fails(kit, lna, tmp_path):
    planted = {}
    gds = _copy(lna, tmp_path / "m4.gds",
                lambda ly, top: planted.update(zip(("over", "name"), _metal4_column(kit, ly, top, stack=True))))
    r = check_pad_clear(gds, kit)
    assert r["pass"] is False and "error" not in r, r
    assert {v["layer"] for v in r["violations"]} == {"Metal4"}, r["violations"]
    (v,) = _the(r, layer="Metal4")
    assert v["instance"] == planted["name"] and v["cell"].startswith("zg_clamp_")
    assert v["overlap_um2"] == pytest.approx(planted["over"] * 1e-6)


def test_floating_metal4_over_a_clamp_passes(kit, lna, tmp_path):
    # the same column without its via stack is no part of the PAD net
    gds = _copy(lna, tmp_path / "m4f.gds", lambda ly, top: _metal4_column(kit, ly, top, stack=False))
    r = check_pad_clear(gds, kit)
    assert r["pass"], r


def test_floating_topmetal2_over_a_clamp_passes(kit, lna, tmp_path):
    def patch(ly, top):
        c = _inst_boxes(ly, top, "zg_clamp_")[0]
        shapes(top, kit, "TopMetal2").insert(db.Box(c.left + 10000, c.bottom, c.left + 14000, c.top))
    r = check_pad_clear(_copy(lna, tmp_path / "f.gds", patch), kit)
    assert r["pass"], r


def test_vdd_metal4_over_a_clamp_passes(kit, lna, tmp_path):
    planted = {}

    def patch(ly, top):
        # the VDD track (Metal3 under the VDD text, which is on the Metal5 rail over
        # it) and a VDD Metal4 strap on C0
        at = next(s.text.trans.disp for s in shapes(top, kit, "Metal5.text").each()
                  if s.is_text() and s.text.string == "VDD")
        track = next(s.box for s in shapes(top, kit, "Metal3").each()
                     if s.is_box() and s.box.contains(db.Point(at.x, at.y)))
        c = _inst_boxes(ly, top, "zg_clamp_")[0]
        strap = next(s.box for s in shapes(top, kit, "Metal4").each()
                     if s.is_box() and s.box.bottom == track.bottom and c.left <= s.box.left < c.right)
        # the strap drawn again over the whole height of the clamp finger
        b = db.Box(strap.left, strap.bottom, strap.right, c.top)
        shapes(top, kit, "Metal4").insert(b)
        planted["over"] = (b & c).area()

    gds = _copy(lna, tmp_path / "vdd.gds", patch)
    assert planted["over"] > 0
    r = check_pad_clear(gds, kit)
    assert r["pass"], r


# ---- undecided -----------------------------------------------------------------------
def test_no_pad_text_is_undecided(kit, lna, tmp_path):
    def patch(ly, top):
        sh = shapes(top, kit, "TopMetal2.text")
        for s in list(sh.each()):
            if s.is_text() and s.text.string == "PAD":
                sh.erase(s)
    r = check_pad_clear(_copy(lna, tmp_path / "nt.gds", patch), kit)
    assert r["pass"] is False and "pin text" in r["error"]


def test_pad_text_on_no_topmetal2_is_undecided(kit, lna, tmp_path):
    def patch(ly, top):
        sh = shapes(top, kit, "TopMetal2.text")
        for s in list(sh.each()):
            if s.is_text() and s.text.string == "PAD":
                s.text = db.Text("PAD", db.Trans(db.Vector(0, -900000)))
    r = check_pad_clear(_copy(lna, tmp_path / "off.gds", patch), kit)
    assert r["pass"] is False and "no TopMetal2" in r["error"]


def test_no_clamp_or_detector_is_undecided(kit, lna, tmp_path):
    def patch(ly, top):
        for i in list(top.each_inst()):
            if ly.cell(i.cell_index).name.startswith(("zg_clamp_", "zg_detector_", "zg_trigger_")):
                i.delete()
    # the deleted instances leave their cells as more top cells: name the top
    r = check_pad_clear(_copy(lna, tmp_path / "nc.gds", patch), kit, topcell="lna_input")
    assert r["pass"] is False and "no clamp finger or detector" in r["error"]
    # the diode finger alone: no pad text and no clamp either
    ly = db.Layout()
    ly.dbu = 0.001
    dual_diode_test_cell(ly, kit, {})
    ly.write(str(tmp_path / "finger.gds"))
    r = check_pad_clear(tmp_path / "finger.gds", kit)
    assert r["pass"] is False and "error" in r


def test_pad_net_reaching_no_stripe_is_undecided(kit, lna, tmp_path):
    # the pad opened from the network: its TopVia2 cuts removed
    r = check_pad_clear(_copy(lna, tmp_path / "open.gds",
                              lambda ly, top: shapes(top, kit, "TopVia2").clear()), kit)
    assert r["pass"] is False and "reaches no ESD stripe" in r["error"]
    assert r["stripes"] == 6 and r["stripes_reached"] == 0


def test_missing_gds_is_undecided(kit, tmp_path):
    r = check_pad_clear(tmp_path / "missing.gds", kit)
    assert r["pass"] is False and "error" in r


# ---- CLI and the planted fault of every design ------------------------------------------
def _cli(args):
    return subprocess.run([sys.executable, "-m", "ziguard.signoff.own_rules", *args],
                          capture_output=True, text=True, env=_env(), timeout=300)


def test_cli_reports_pad_clear(kit, lna, tmp_path):
    p = _cli([str(lna), "--out", str(tmp_path / "good.json")])
    assert p.returncode == 0, p.stdout + p.stderr
    assert "ZG.pad_clear: PASS" in p.stdout
    rep = json.loads((tmp_path / "good.json").read_text())
    assert rep["pass"] and [c["rule"] for c in rep["checks"]] == ["ZG.esd_stripe_area", "ZG.guard_ring_closed",
                                                                   RULE_PAD]
    what, victim = faults.pad_over_clamp_layout(lna, tmp_path / "over.gds", "lna_input")
    p = _cli([str(tmp_path / "over.gds"), "--out", str(tmp_path / "over.json")])
    assert p.returncode == 1, p.stdout + p.stderr
    assert "ZG.pad_clear: FAIL (1 violations)" in p.stdout
    rep = json.loads((tmp_path / "over.json").read_text())
    assert rep["pass"] is False and rep["undecided"] == []
    assert [c["pass"] for c in rep["checks"]] == [True, True, False]

    def no_text(ly, top):
        shapes(top, kit, "TopMetal2.text").clear()
    p = _cli([str(_copy(lna, tmp_path / "nt.gds", no_text)), "--out", str(tmp_path / "nt.json")])
    assert p.returncode == 2, p.stdout + p.stderr
    assert json.loads((tmp_path / "nt.json").read_text())["undecided"] == [RULE_PAD]


def test_fault_pad_over_clamp_is_caught_by_pad_clear(kit, lna, tmp_path):
    what, victim = faults.pad_over_clamp_layout(lna, tmp_path / "over.gds", "lna_input")
    # the clamp finger nearest the PAD text: the pad sits above D1, between
    # C1 (on its left, the nearer by the row's grid) and C2
    assert victim == "C1"
    c = faults._own_case("pad_over_clamp", what, tmp_path / "over.gds", "lna_input", RULE_PAD, victim)
    assert c["verdict"] == "fail" and c["rule"] == RULE_PAD
    assert c["cause"].startswith(f"ZG.pad_clear: PAD net on TopMetal2 over clamp {victim}")
    # the intact design: nothing caught
    c = faults._own_case("pad_over_clamp", "none", lna, "lna_input", RULE_PAD, victim)
    assert c["verdict"] == "pass"


def test_fault_caught_only_by_its_own_rule(kit, lna, tmp_path):
    cut = tmp_path / "cut.gds"
    what = faults.delete_guard_segment(lna, cut, "lna_input")
    assert faults._own_case("guard_segment_deleted", what, cut, "lna_input", RULE_RING)["verdict"] == "fail"
    # the guard ring rule fails this copy, ZG.pad_clear does not: not a PAD fault caught
    c = faults._own_case("pad_over_clamp", what, cut, "lna_input", RULE_PAD)
    assert c["verdict"] == "pass" and "did not fail" in c["cause"]
    # ZG.pad_clear undecided (no PAD text) is not a catch either
    nt = _copy(lna, tmp_path / "nt.gds", lambda ly, top: shapes(top, kit, "TopMetal2.text").clear())
    c = faults._own_case("pad_over_clamp", "no text", nt, "lna_input", RULE_PAD)
    assert c["verdict"] == "pass" and "undecided" in c["cause"]


def test_pad_over_clamp_needs_a_clamp_and_a_pad_label(kit, tmp_path):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("spine")
    shapes(top, kit, "TopMetal2").insert(db.Box(0, 0, 10000, 2000))
    ly.write(str(tmp_path / "nolabel.gds"))
    with pytest.raises(RuntimeError, match="PAD label"):
        faults.pad_over_clamp_layout(tmp_path / "nolabel.gds", tmp_path / "o.gds", "spine")
    shapes(top, kit, "TopMetal2.text").insert(db.Text("PAD", db.Trans(db.Vector(500, 1000))))
    ly.write(str(tmp_path / "noclamp.gds"))
    with pytest.raises(RuntimeError, match="no clamp finger"):
        faults.pad_over_clamp_layout(tmp_path / "noclamp.gds", tmp_path / "o.gds", "spine")


@pytest.mark.parametrize("into", [0, 5])
def test_pad_strap_just_touching_passes_one_grid_step_into_fails(kit, lna, tmp_path, into):
    """A TopMetal2 PAD strap from the bus down to the first clamp finger's top
    edge: touching it (no overlap) passes; one grid step (5 nm) into it fails
    with exactly that overlap."""
    planted = {}

    def patch(ly, top):
        bus = _bus(kit, top)
        c = [b for b in _inst_boxes(ly, top, "zg_clamp_") if bus.left <= b.left][0]
        b = db.Box(c.left + 10000, c.top - into, c.left + 14000, bus.bottom + 1000)
        planted["over"] = (b & c).area() if into else 0
        shapes(top, kit, "TopMetal2").insert(b)

    gds = _copy(lna, tmp_path / f"edge{into}.gds", patch)
    r = check_pad_clear(gds, kit)
    assert "error" not in r, r
    if into == 0:
        assert r["pass"] is True and r["violations"] == [], r["violations"]
    else:
        assert r["pass"] is False and len(r["violations"]) == 1, r["violations"]
        assert r["violations"][0]["overlap_um2"] == pytest.approx(planted["over"] * 1e-6)
        assert planted["over"] == 4000 * 5
