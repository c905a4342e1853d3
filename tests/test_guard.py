"""Guard-ring segments and rings: parameters, geometry, and the kit's DRC."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ziguard.cells.guard import SIDES, guard_ring, guard_segment, min_width, side_of

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import kitruns  # noqa: E402


def _layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


# ---- kit DRC, as the common rules give it -----------------------------------
def kit_drc(kit, gds: Path, run_dir: Path, timeout: int = 900) -> dict[str, int]:
    """{rule: count} from a fresh kit DRC run, judged by ziguard.signoff.drc.
    Anything that keeps the run from being read raises."""
    return kitruns.drc_counts(gds, run_dir, timeout=timeout)


# ---- parameters ---------------------------------------------------------------
def test_unknown_parameter_raises(kit):
    with pytest.raises(ValueError):
        guard_segment(_layout(), kit, {"kind": "p", "length": 5000, "colour": "red"})
    with pytest.raises(ValueError):
        guard_ring(_layout(), kit, {"kind": "p", "inner_w": 5000, "inner_h": 5000, "w": 300})


def test_wrong_type_raises(kit):
    with pytest.raises(TypeError):
        guard_segment(_layout(), kit, {"kind": "p", "length": 5.0})
    with pytest.raises(TypeError):
        guard_segment(_layout(), kit, {"kind": "p", "length": 5000, "horizontal": 1})
    with pytest.raises(TypeError):
        guard_ring(_layout(), kit, {"kind": "n", "inner_w": "5000", "inner_h": 5000})


def test_bad_kind_raises(kit):
    with pytest.raises(ValueError):
        guard_segment(_layout(), kit, {"kind": "x", "length": 5000})
    with pytest.raises(ValueError):
        guard_ring(_layout(), kit, {"kind": "", "inner_w": 5000, "inner_h": 5000})


def test_width_limit_each_side(kit):
    wmin = min_width(kit)
    g = kit.rule_dbu("grid")
    assert wmin == kit.rule_dbu("Cnt_a") + 2 * kit.rule_dbu("Cnt_c")
    guard_segment(_layout(), kit, {"kind": "p", "length": 5000, "width": wmin})
    with pytest.raises(ValueError):
        guard_segment(_layout(), kit, {"kind": "p", "length": 5000, "width": wmin - g})
    with pytest.raises(ValueError):   # off the kit grid
        guard_segment(_layout(), kit, {"kind": "p", "length": 5000, "width": wmin + 1})
    with pytest.raises(ValueError):
        guard_segment(_layout(), kit, {"kind": "p", "length": wmin - g})


def test_segment_layers(kit):
    ly = _layout()
    for kind in ("p", "n"):
        leaf = guard_segment(ly, kit, {"kind": kind, "length": 10000, "horizontal": True})
        c = leaf.cell
        li = lambda n: ly.layer(kit.layer(n).layer, kit.layer(n).datatype)  # noqa: E731
        act = db.Region(c.begin_shapes_rec(li("Activ")))
        assert act.bbox() == db.Box(0, 0, 10000, min_width(kit))
        assert db.Region(c.begin_shapes_rec(li("Cont"))).count() >= 10000 // 340
        assert db.Region(c.begin_shapes_rec(li("Metal1"))).bbox() == act.bbox()
        psd = db.Region(c.begin_shapes_rec(li("pSD")))
        nw = db.Region(c.begin_shapes_rec(li("NWell")))
        if kind == "p":
            assert not psd.is_empty() and nw.is_empty()
        else:
            assert psd.is_empty() and not nw.is_empty()
        assert leaf.port("TAP").layer == "Metal1"


def test_well_forms(kit):
    ly = _layout()
    li = ly.layer(kit.layer("NWell").layer, kit.layer("NWell").datatype)
    full = guard_ring(ly, kit, {"kind": "n", "inner_w": 4000, "inner_h": 3000})
    ring = guard_ring(ly, kit, {"kind": "n", "inner_w": 4000, "inner_h": 3000, "fill_well": False})
    assert full.cell.name != ring.cell.name
    nw_full = db.Region(full.cell.begin_shapes_rec(li)).merged()
    nw_ring = db.Region(ring.cell.begin_shapes_rec(li)).merged()
    assert nw_full.holes().is_empty() and nw_full.count() == 1
    assert nw_ring.count() == 1 and not nw_ring.holes().is_empty()
    e = kit.rule_dbu("NW_e")    # the NWell ring reaches this far into the opening
    assert (nw_ring & db.Region(db.Box(e, e, 4000 - e, 3000 - e))).is_empty()
    assert not (nw_ring & db.Region(db.Box(e - 5, e - 5, 4000 - e, 3000 - e))).is_empty()


def test_ring_is_closed_and_segments_deletable(kit):
    ly = _layout()
    leaf = guard_ring(ly, kit, {"kind": "p", "inner_w": 4000, "inner_h": 6000})
    li = ly.layer(kit.layer("Activ").layer, kit.layer("Activ").datatype)
    act = db.Region(leaf.cell.begin_shapes_rec(li)).merged()
    assert act.count() == 1
    assert act.holes().bbox() == db.Box(0, 0, 4000, 6000)
    assert leaf.cell.child_instances() == 4
    assert len(leaf.ports["TAP"]) == 4
    # delete one side: no hole remains
    inst = next(iter(leaf.cell.each_inst()))
    inst.delete()
    act = db.Region(leaf.cell.begin_shapes_rec(li)).merged()
    assert act.holes().is_empty()


def test_side_names_survive_gds(kit, tmp_path):
    ly = _layout()
    leaf = guard_ring(ly, kit, {"kind": "n", "inner_w": 3000, "inner_h": 2000})
    ly.write(str(tmp_path / "guard_sides.gds"))
    ly2 = _layout()
    ly2.read(str(tmp_path / "guard_sides.gds"))
    c = ly2.cell(leaf.cell.name)
    assert sorted(side_of(i) for i in c.each_inst()) == sorted(SIDES)


def test_ring_names_unique_per_parameter_set(kit):
    ly = _layout()
    a = guard_ring(ly, kit, {"kind": "p", "inner_w": 4000, "inner_h": 6000})
    b = guard_ring(ly, kit, {"kind": "n", "inner_w": 4000, "inner_h": 6000})
    c = guard_ring(ly, kit, {"kind": "p", "inner_w": 4000, "inner_h": 6005})
    d = guard_ring(ly, kit, {"kind": "p", "inner_w": 4000, "inner_h": 6000})
    assert len({a.cell.name, b.cell.name, c.cell.name}) == 3
    assert d.cell.cell_index() == a.cell.cell_index()


# ---- kit DRC ----------------------------------------------------------------------
def _rings_gds(kit, path: Path, extra=None) -> None:
    ly = _layout()
    top = ly.create_cell("TOP")
    y = 0
    for kind in ("p", "n"):
        x = 0
        for iw, ih in [(500, 800), (2000, 3000), (12000, 5000)]:
            r = guard_ring(ly, kit, {"kind": kind, "inner_w": iw, "inner_h": ih})
            top.insert(db.CellInstArray(r.cell.cell_index(), db.Trans(db.Vector(x, y))))
            x += iw + 6000
        r = guard_ring(ly, kit, {"kind": kind, "inner_w": 3000, "inner_h": 3000, "width": 1000})
        top.insert(db.CellInstArray(r.cell.cell_index(), db.Trans(db.Vector(x, y))))
        x += 3000 + 6000
        if kind == "n":   # an NWell ring only, the form around a diodevss
            r = guard_ring(ly, kit, {"kind": "n", "inner_w": 4000, "inner_h": 3000,
                                     "fill_well": False})
            top.insert(db.CellInstArray(r.cell.cell_index(), db.Trans(db.Vector(x, y))))
        y += 15000
    if extra:
        extra(ly, top)
    ly.write(str(path))


@pytest.mark.flow
def test_rings_drc_clean(kit, tmp_path):
    gds = tmp_path / "guard_rings.gds"
    _rings_gds(kit, gds)
    assert kit_drc(kit, gds, tmp_path / "drc") == {}


@pytest.mark.flow
def test_drc_reader_sees_a_planted_space_fault(kit, tmp_path):
    """An Activ box one grid step closer than Act_b to a p ring must be reported."""
    space = kit.rule_dbu("Act_b") - kit.rule_dbu("grid")

    def plant(ly, top):
        li = ly.layer(kit.layer("Activ").layer, kit.layer("Activ").datatype)
        lp = ly.layer(kit.layer("pSD").layer, kit.layer("pSD").datatype)
        # inside the first p ring (opening 500 x 800 at the origin), an Activ
        # box under pSD `space` from the ring's left inner edge
        b = db.Box(space, 200, space + 150, 600)
        top.shapes(li).insert(b)
        top.shapes(lp).insert(b.enlarged(30, 30))

    gds = tmp_path / "guard_fault.gds"
    _rings_gds(kit, gds, plant)
    counts = kit_drc(kit, gds, tmp_path / "drc")
    assert counts.get("Act.b", 0) >= 1


def test_drc_runner_fails_on_missing_or_garbled_gds(kit, tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_drc(kit, tmp_path / "none.gds", tmp_path / "drc0")
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises((RuntimeError, subprocess.TimeoutExpired)):
        kit_drc(kit, bad, tmp_path / "drc1", timeout=300)
