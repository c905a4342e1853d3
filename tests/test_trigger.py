"""The trigger PMOS leaf (M_T): parameters, ports, kit DRC and LVS."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import kitruns  # noqa: E402
import clamp_flow as cf  # noqa: E402

from ziguard.cells.trigger import trigger_pmos  # noqa: E402

PINS = ["T", "G", "X", "VDD"]
TOP = "trigger_test"


@pytest.fixture(scope="module")
def params():
    return cf.spine_section("trigger")


def build(kit, params):
    ly = db.Layout()
    ly.dbu = 0.001
    leaf = trigger_pmos(ly, kit, params)
    leaf.layout = ly        # keep the layout alive with the leaf
    return leaf


def test_spine_section_is_accepted(kit, params):
    assert build(kit, params).cell.bbox().width() > 0


def test_unknown_parameter_raises(kit, params):
    with pytest.raises(ValueError, match="unknown"):
        build(kit, {**params, "bulk": "VDD"})


def test_wrong_type_raises(kit, params):
    with pytest.raises(TypeError):
        build(kit, {**params, "ng": 2.0})


def test_limits_each_side(kit, params):
    with pytest.raises(ValueError):
        build(kit, {**params, "l_um": 0.125})
    build(kit, {**params, "l_um": 0.13})
    # the drawing style's smallest finger: 0.49 um (one Via1 in the drain band)
    with pytest.raises(ValueError, match="too short"):
        build(kit, {**params, "w_um": 0.97, "ng": 2})
    build(kit, {**params, "w_um": 0.98, "ng": 2})
    with pytest.raises(ValueError):
        build(kit, {**params, "ng": 0})


def test_ports_and_devices(kit, params):
    leaf = build(kit, params)
    cf.check_ports(leaf, kit, PINS)
    d = leaf.devices[0].split()
    # terminals d g s b: T, X, G, VDD
    assert d[1:6] == ["T", "X", "G", "VDD", "sg13_lv_pmos"]
    assert "w=10u" in leaf.devices[0] and "l=0.13u" in leaf.devices[0]
    ly = leaf.cell.layout()
    for m in ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        li = kit.layer(m)
        assert db.Region(leaf.cell.begin_shapes_rec(ly.layer(li.layer, li.datatype))).is_empty(), m


def test_nwell_covers_device_and_ring(kit, params):
    leaf = build(kit, params)
    ly = leaf.cell.layout()
    g = lambda n: db.Region(leaf.cell.begin_shapes_rec(ly.layer(kit.layer(n).layer, kit.layer(n).datatype)))  # noqa: E731
    assert (g("Activ") - g("NWell")).is_empty()


@pytest.fixture(scope="module")
def case(kit, params, tmp_path_factory):
    run = tmp_path_factory.mktemp("trigger")
    gds, sp, leaf, _ = cf.write_case(kit, trigger_pmos, params, TOP, PINS, run)
    return {"run": run, "gds": gds, "spice": sp, "leaf": leaf}


@pytest.mark.flow
def test_drc_clean(kit, case):
    assert cf.run_drc(kit, case["gds"], case["run"] / "drc") == {}


@pytest.mark.flow
def test_lvs_match_and_values(kit, case, params):
    r = cf.run_lvs(kit, case["gds"], case["spice"], case["run"] / "lvs")
    assert r["match"], r
    (d,) = [d for d in r["devices"] if d[1] == "sg13_lv_pmos"]
    assert d[2]["W"] == pytest.approx(params["w_um"], abs=1e-6)
    assert d[2]["L"] == pytest.approx(params["l_um"], abs=1e-6)
    assert d[3][1] == "X" and d[3][3] == "VDD" and sorted([d[3][0], d[3][2]]) == ["G", "T"]


@pytest.mark.flow
@pytest.mark.parametrize("new", ["w=10.005u", "w=9.995u"])
def test_lvs_fails_one_grid_step_off(kit, case, tmp_path, new):
    sp = cf.with_line(case["spice"], tmp_path / "bad.spice", "w=10u", new)
    kinds = kitruns.lvs_fail_kinds(case["gds"], sp, tmp_path / "lvs")
    assert "device parameter mismatch" in kinds and "undecided" not in kinds, kinds


@pytest.mark.flow
def test_lvs_fails_on_swapped_gate(kit, case, tmp_path):
    sp = cf.with_line(case["spice"], tmp_path / "bad.spice", "M1 T X G VDD", "M1 T G X VDD")
    kinds = kitruns.lvs_fail_kinds(case["gds"], sp, tmp_path / "lvs")
    # one device, so its nets pair by topology and the pins G and X land on
    # each other's net (seen: a pin mismatch); never a device or undecided cause
    assert kinds and set(kinds) <= {"pin mismatch", "net mismatch"}, kinds


@pytest.mark.flow
def test_lvs_fails_without_the_pmos(kit, case, tmp_path):
    gds = cf.without_instances(case["gds"], tmp_path / "cut.gds", "pmos")
    kinds = kitruns.lvs_fail_kinds(gds, case["spice"], tmp_path / "lvs")
    # the PMOS is the leaf's only device: nothing is extracted, nothing
    # compared, and the reader calls that undecided (never a catch), not a match
    assert kinds == ["undecided"], kinds


@pytest.mark.flow
def test_drc_catches_planted_spacing(kit, case, tmp_path):
    leaf = case["leaf"]
    gds = cf.planted_m2_spacing(kit, case["gds"], tmp_path / "sp.gds", TOP,
                                (leaf.ports["VDD"][0].box, "left"), (leaf.ports["T"][0].box, "below"))
    assert cf.run_drc(kit, gds, tmp_path / "drc") == {"M2.b": 1}
