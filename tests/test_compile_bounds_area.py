"""The compiler's own bounds on the finger counts (checked before any drawing)
and the area share of cells written to compile.json."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from ziguard import compile as zc
from ziguard.cells.base import Leaf

ROOT = Path(__file__).resolve().parents[1]
SPINE = ROOT / "designs" / "spine.yaml"
BOUNDS = [("diode_fingers", zc.MAX_DIODE_FINGERS), ("clamp_fingers", zc.MAX_CLAMP_FINGERS)]


def _spec(**changes) -> zc.NetworkSpec:
    return dataclasses.replace(zc.load_spec(SPINE), **changes)


def _spec_file(tmp_path, **changes) -> Path:
    data = yaml.safe_load(SPINE.read_text())
    data.update(changes)
    p = tmp_path / f"{data['design']}.yaml"     # the design file is named as its design
    p.write_text(yaml.safe_dump(data))
    return p


@pytest.mark.parametrize("field,bound", BOUNDS)
def test_finger_count_at_the_bound_passes(field, bound):
    _spec(**{field: bound}).check()
    _spec(**{field: 1}).check()


@pytest.mark.parametrize("field,bound", BOUNDS)
def test_finger_count_past_the_bound_fails_naming_field_and_bound(tmp_path, field, bound):
    with pytest.raises(ValueError) as e:
        _spec(**{field: bound + 1}).check()
    msg = str(e.value)
    assert field in msg and str(bound) in msg and "\n" not in msg
    # the spec file route raises the same before any drawing
    with pytest.raises(ValueError, match=field):
        zc.load_spec(_spec_file(tmp_path, **{field: bound + 1}))


@pytest.mark.parametrize("field,_b", BOUNDS)
@pytest.mark.parametrize("n", [0, -1, -64])
def test_finger_count_zero_or_negative_fails(tmp_path, field, _b, n):
    with pytest.raises(ValueError, match=field):
        _spec(**{field: n}).check()
    with pytest.raises(ValueError, match=field):
        zc.load_spec(_spec_file(tmp_path, **{field: n}))


@pytest.mark.parametrize("field,_b", BOUNDS)
@pytest.mark.parametrize("v", [2.5, 2.0, "2", True, None])
def test_finger_count_not_an_integer_fails(tmp_path, field, _b, v):
    with pytest.raises(ValueError, match=field):
        _spec(**{field: v}).check()
    # from the file: the type check (TypeError) or the spec check (ValueError), naming the field
    with pytest.raises((TypeError, ValueError), match=field):
        zc.load_spec(_spec_file(tmp_path, **{field: v}))


def test_a_request_past_the_bound_draws_nothing(tmp_path, monkeypatch):
    """The bound is checked by load_spec before build() is ever called."""
    called = []
    monkeypatch.setattr(zc, "build", lambda *a, **k: called.append(1))
    rc = zc.main([str(_spec_file(tmp_path, clamp_fingers=10000)), "--out", str(tmp_path / "o")])
    assert rc == 1 and not called and not (tmp_path / "o").exists()


# ---- area share --------------------------------------------------------------

def _hand_design(kit):
    """Two leaf cells: A a 10 x 4 um box, B a 6 x 6 um box. A at (0,0); B at
    (8, 2) um, so they overlap in a 2 x 2 um square; a wire in the top cell
    reaches x = 20 um, y = -2 um. Cells: 40 + 36 - 4 = 72 um2; top bbox:
    x 0..20, y -2..8 = 200 um2; share 0.36."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("hand")
    m1 = ly.layer(1, 0)
    a = ly.create_cell("A")
    a.shapes(m1).insert(db.Box(0, 0, 10000, 4000))
    b = ly.create_cell("B")
    b.shapes(m1).insert(db.Box(-3000, -3000, 3000, 3000))      # centred on its origin
    ta, tb = db.Trans(0, 0), db.Trans(db.Vector(11000, 5000))  # B spans x 8..14, y 2..8 um
    top.insert(db.CellInstArray(a.cell_index(), ta))
    top.insert(db.CellInstArray(b.cell_index(), tb))
    top.shapes(m1).insert(db.Box(0, -2000, 20000, -1000))
    spec = zc.load_spec(SPINE)
    d = zc.Design(spec, kit, ly, top)
    d.placed = [zc.Placed("A", "clamp", Leaf(a), ta, {}), zc.Placed("B", "diode", Leaf(b), tb, {})]
    return d


def test_area_share_against_a_hand_count(kit):
    d = _hand_design(kit)
    share, cells, bbox = zc.area_share(d)
    assert cells == (10 * 4 + 6 * 6 - 2 * 2) * 10**6     # dbu2: overlap counted once
    assert bbox == 20 * 10 * 10**6
    assert share == pytest.approx(72 / 200)


def test_area_share_without_cells_fails(kit):
    d = _hand_design(kit)
    d.placed = []
    with pytest.raises(ValueError, match="no leaf cell"):
        zc.area_share(d)


def test_write_views_records_the_area_share(kit, tmp_path):
    d = _hand_design(kit)
    info = zc.write_views(d, tmp_path)
    assert info["area_share"]["share"] == pytest.approx(0.36)
    assert info["area_share"]["cells_um2"] == pytest.approx(72.0)
    assert info["area_share"]["bbox_um2"] == pytest.approx(200.0)
