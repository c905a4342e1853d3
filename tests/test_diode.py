"""The dual-diode finger: parameters, geometry, and the kit's DRC and LVS."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db
import pytest

from ziguard.cells.diode import (DualDiodeParams, dual_diode_finger, dual_diode_test_cell,
                                 esd_model_params, stripe_size)

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import kitruns  # noqa: E402



def _layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


# ---- kit DRC and LVS, as the common rules give them --------------------------------
def kit_drc(kit, gds: Path, run_dir: Path, timeout: int = 900) -> dict[str, int]:
    """{rule: count} from a fresh kit DRC run, judged by ziguard.signoff.drc."""
    return kitruns.drc_counts(gds, run_dir, timeout=timeout)


def kit_lvs(kit, gds: Path, netlist: Path, run_dir: Path, timeout: int = 900) -> dict:
    """Verdict of a fresh kit LVS run, judged by ziguard.signoff.lvs's reader;
    "devices" is the number of devices extracted."""
    r = kitruns.lvs_check(gds, netlist, run_dir, timeout)
    return {"match": r["match"], "reasons": r["reasons"], "devices": len(r["devices"])}


# ---- parameters --------------------------------------------------------------------
def test_unknown_parameter_raises(kit):
    with pytest.raises(ValueError):
        dual_diode_finger(_layout(), kit, {"stripe": 1})


def test_wrong_type_raises(kit):
    with pytest.raises(TypeError):
        dual_diode_finger(_layout(), kit, {"stripes": 1.0})
    with pytest.raises(TypeError):
        dual_diode_finger(_layout(), kit, {"gap": "600"})
    with pytest.raises(TypeError):
        dual_diode_finger(_layout(), kit, {"outer_ring": 1})


def test_stripes_limit_each_side(kit):
    for n in (0, 3):
        with pytest.raises(ValueError):
            dual_diode_finger(_layout(), kit, {"stripes": n})
    for n in (1, 2):
        dual_diode_finger(_layout(), kit, {"stripes": n})


def test_gap_limit_each_side(kit):
    g = kit.rule_dbu("grid")
    # the larger of the two forms' minimum stripe-to-base-ring gaps
    gmin = max(kit.rule_dbu("Act_b"), kit.rule_dbu("pSD_c") + kit.rule_dbu("pSD_d1"),
               kit.rule_dbu("pSD_c1") + kit.rule_dbu("pSD_d"))
    dual_diode_finger(_layout(), kit, {"gap": gmin})
    with pytest.raises(ValueError):
        dual_diode_finger(_layout(), kit, {"gap": gmin - g})
    with pytest.raises(ValueError):
        dual_diode_finger(_layout(), kit, {"gap": 601})          # off the kit grid
    rmin = kit.rule_dbu("NW_e") + kit.rule_dbu("NW_f")
    dual_diode_finger(_layout(), kit, {"ring_gap": rmin})
    with pytest.raises(ValueError):
        dual_diode_finger(_layout(), kit, {"ring_gap": rmin - g})


def _tight(kit):
    """Every spacing parameter at the smallest value the finger accepts."""
    gmin = max(kit.rule_dbu("Act_b"), kit.rule_dbu("pSD_c") + kit.rule_dbu("pSD_d1"),
               kit.rule_dbu("pSD_c1") + kit.rule_dbu("pSD_d"))
    rmin = kit.rule_dbu("NW_e") + kit.rule_dbu("NW_f")
    ly = _layout()
    pmin = None
    for pg in range(0, 3000, kit.rule_dbu("grid")):
        try:
            dual_diode_finger(ly, kit, {"gap": gmin, "ring_gap": rmin, "pair_gap": pg})
        except ValueError:
            continue
        pmin = pg
        break
    assert pmin is not None
    return {"gap": gmin, "ring_gap": rmin, "pair_gap": pmin}


def test_pair_gap_limit_each_side(kit):
    t = _tight(kit)
    # the NWells of the two devices stay NW_b1 apart at the smallest pair_gap
    ly = _layout()
    leaf = dual_diode_finger(ly, kit, dict(t, outer_ring=False))
    li = kit.layer("NWell")
    nw = db.Region(leaf.cell.begin_shapes_rec(ly.find_layer(li.layer, li.datatype))).merged()
    assert nw.count() == 2
    assert nw.space_check(kit.rule_dbu("NW_b1")).is_empty()
    assert not nw.space_check(kit.rule_dbu("NW_b1") + kit.rule_dbu("grid")).is_empty()
    for outer in (True, False):
        with pytest.raises(ValueError):
            dual_diode_finger(_layout(), kit, dict(t, pair_gap=t["pair_gap"] - kit.rule_dbu("grid"),
                                                    outer_ring=outer))


def test_stripe_is_the_model_size(kit):
    prm = esd_model_params(kit, "diodevdd_2kv")
    w, l = stripe_size(kit, 1)
    assert abs(w * l * 1e-6 - prm["DEV_A"]) <= 0.001 * prm["DEV_A"]
    assert abs(2 * (w + l) * 1e-3 - prm["DEV_P"]) <= 0.001 * prm["DEV_P"]
    assert w < l
    prm4 = esd_model_params(kit, "diodevss_4kv")
    w4, l4 = stripe_size(kit, 2)
    assert abs(2 * w4 * l4 * 1e-6 - prm4["DEV_A"]) <= 0.001 * prm4["DEV_A"]


def test_missing_model_raises(kit):
    with pytest.raises(Exception):
        esd_model_params(kit, "nokit_esd")


def test_ports_devices_and_layers(kit):
    ly = _layout()
    leaf = dual_diode_finger(ly, kit, {})
    assert leaf.devices == ["D1 VDD PAD VSS diodevdd_2kv", "D2 VDD PAD VSS diodevss_2kv"]
    assert set(leaf.ports) == {"PAD", "VDD", "VSS"}
    w, l = stripe_size(kit, 1)
    pads = leaf.ports["PAD"]
    assert len(pads) == 2 and all(p.box.width() == w and p.box.height() == l for p in pads)
    for plist in leaf.ports.values():
        assert all(p.layer == "Metal2" for p in plist)
    # PAD Metal2 touches no VDD or VSS Metal2
    pad = db.Region([p.box for p in pads])
    for net in ("VDD", "VSS"):
        assert (pad & db.Region([p.box for p in leaf.ports[net]])).is_empty()
    # nothing on Metal3 or above
    for name in ("Via2", "Metal3", "Via3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        li = kit.layer(name)
        idx = ly.find_layer(li.layer, li.datatype)
        if idx is not None:
            assert db.Region(leaf.cell.begin_shapes_rec(idx)).is_empty(), name
    four = dual_diode_finger(_layout(), kit, {"stripes": 2})
    assert four.devices == ["D1 VDD PAD VSS diodevdd_4kv", "D2 VDD PAD VSS diodevss_4kv"]


def test_short_stripe_metal2_sits_at_the_centre(kit):
    """stripe_m2: Metal2 and Via1 only over the middle of each stripe (Metal1
    over all of it); the PAD ports are those short boxes; off-grid and
    negative lengths fail."""
    ly = _layout()
    full = dual_diode_finger(ly, kit, {})
    short = dual_diode_finger(ly, kit, {"stripe_m2": 4000})
    w, l = stripe_size(kit, 1)
    for pf, ps in zip(full.ports["PAD"], short.ports["PAD"]):
        assert ps.box.height() == 4000 and ps.box.width() == w
        assert pf.box.contains(ps.box.p1) and pf.box.contains(ps.box.p2)
        # centred within one grid step
        assert abs(ps.box.center().y - pf.box.center().y) <= kit.rule_dbu("grid")
    li = kit.layer("Metal2")
    m2 = db.Region(short.cell.begin_shapes_rec(ly.find_layer(li.layer, li.datatype)))
    stripe_m2 = m2 & db.Region([p.box for p in full.ports["PAD"]])
    assert stripe_m2.area() == 2 * 4000 * w
    with pytest.raises(ValueError):
        dual_diode_finger(_layout(), kit, {"stripe_m2": -5})
    with pytest.raises(ValueError, match="grid"):
        dual_diode_finger(_layout(), kit, {"stripe_m2": 4001})


def test_defaults_documented(kit):
    p = DualDiodeParams()
    assert p.stripes == 1 and p.outer_ring is True


# ---- kit DRC and LVS of the finger alone -------------------------------------------
def _write(kit, tmp: Path, params: dict, tag: str):
    ly = _layout()
    top, spice = dual_diode_test_cell(ly, kit, params, name=f"zg_diode_{tag}")
    gds = tmp / f"diode_{tag}.gds"
    ly.write(str(gds))
    net = tmp / f"diode_{tag}.spice"
    net.write_text(spice)
    return gds, net, spice


@pytest.mark.flow
@pytest.mark.parametrize("params,tag", [({}, "2kv"), ({"stripes": 2}, "4kv"),
                                        ({"outer_ring": False}, "2kv_noring"),
                                        ({"stripe_m2": 4000, "gap": 1200}, "2kv_short_m2"),
                                        ("tight", "2kv_tight"), ("tight4", "4kv_tight")])
def test_finger_drc_and_lvs(kit, tmp_path, params, tag):
    if params == "tight":
        params = _tight(kit)
    elif params == "tight4":
        params = dict(_tight(kit), stripes=2)
    gds, net, _ = _write(kit, tmp_path, params, tag)
    assert kit_drc(kit, gds, tmp_path / "drc") == {}
    v = kit_lvs(kit, gds, net, tmp_path / "lvs")
    assert v["match"], v
    assert v["devices"] == 2


@pytest.mark.flow
def test_lvs_reader_fails_on_a_wrong_schematic(kit, tmp_path):
    gds, net, spice = _write(kit, tmp_path, {}, "2kv")
    # the down-diode written as an up-diode
    net.write_text(spice.replace("diodevss_2kv", "diodevdd_2kv"))
    kinds = kitruns.lvs_fail_kinds(gds, net, tmp_path / "lvs1")
    # two diodevdd in the schematic, one of each class in the layout
    assert "device mismatch" in kinds and "undecided" not in kinds, kinds
    # PAD left out of the subcircuit line
    net.write_text(spice.replace(" PAD VDD VSS\n", " VDD VSS\n", 1))
    kinds = kitruns.lvs_fail_kinds(gds, net, tmp_path / "lvs2")
    assert kinds == ["pin mismatch"], kinds


@pytest.mark.flow
def test_lvs_reader_fails_on_empty_layout(kit, tmp_path):
    ly = _layout()
    ly.create_cell("zg_diode_empty")
    gds = tmp_path / "diode_empty.gds"
    ly.write(str(gds))
    net = tmp_path / "diode_empty.spice"
    net.write_text(".SUBCKT zg_diode_empty PAD VDD VSS\n.ENDS zg_diode_empty\n")
    kinds = kitruns.lvs_fail_kinds(gds, net, tmp_path / "lvs")
    # nothing extracted, nothing compared: undecided, never a match nor a catch
    assert kinds == ["undecided"], kinds


def test_lvs_reader_fails_on_missing_input(kit, tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_lvs(kit, tmp_path / "none.gds", tmp_path / "none.spice", tmp_path / "lvs")
