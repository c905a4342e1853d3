"""The RC detector leaf: parameters, R and C by the kit's formulas, ports,
kit DRC (with the antenna deck) and LVS."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import kitruns  # noqa: E402
import clamp_flow as cf  # noqa: E402

from ziguard.cells.detector import DetectorParams, nominal_values, rc_detector, sizes  # noqa: E402
from ziguard.cells.clamp import techparams, eng  # noqa: E402
from ziguard.cells.base import validate  # noqa: E402

PINS = ["VDD", "VSS", "X", "G"]
TOP = "detector_test"


@pytest.fixture(scope="module")
def params():
    return cf.spine_section("detector")


def build(kit, params):
    ly = db.Layout()
    ly.dbu = 0.001
    leaf = rc_detector(ly, kit, params)
    leaf.layout = ly        # keep the layout alive with the leaf
    return leaf


# ---- parameters and values -----------------------------------------------------

def test_unknown_parameter_raises(kit, params):
    with pytest.raises(ValueError, match="unknown"):
        build(kit, {**params, "tau_s": 1e-7})


def test_wrong_type_raises(kit, params):
    with pytest.raises(TypeError):
        build(kit, {**params, "c_plates": "2"})


def test_r_and_c_near_the_spine(kit, params):
    v = nominal_values(params, kit)
    assert v["r_ohm"] == pytest.approx(params["r_ohm"], rel=1e-3)
    assert v["c_f"] == pytest.approx(params["c_f"], rel=1e-3, abs=0)
    assert v["tau_s"] == pytest.approx(params["r_ohm"] * params["c_f"], rel=2e-3, abs=0)


def test_r_matches_kit_pcell_label(kit, params):
    leaf = build(kit, params)
    r_kit = float(cf.pcell_text(leaf.cell, kit, "rppd r=").split("=")[1])
    assert nominal_values(params, kit)["r_ohm"] == pytest.approx(r_kit, abs=1e-3)


def test_c_against_area_and_perimeter(kit, params):
    # the plate's C from its drawn area and perimeter (MIM 1.5 fF/um2, 40 aF/um,
    # read from the kit's PCell table), without the PCell's line-width delta
    v = nominal_values(params, kit)
    tp = techparams(kit)
    s = v["cap_side_um"]
    c_ap = s * s * eng(tp["cmim_caspec"]) * 1e-12 + 4 * s * eng(tp["cmim_cpspec"]) * 1e-6
    assert v["c_plate_f"] == pytest.approx(c_ap, rel=2e-3, abs=0)
    assert v["c_plate_f"] != pytest.approx(c_ap, rel=1e-5, abs=0)   # the delta is there
    # a factor-of-2 slip (plates counted once) is caught
    assert v["c_f"] == pytest.approx(params["c_plates"] * v["c_plate_f"], rel=1e-12, abs=0)


def test_plate_limit_each_side(kit, params):
    # the kit's cap_cmim PCell stops at 8 pF per plate
    cmax = eng(techparams(kit)["cmim_maxC"])
    ok = validate(DetectorParams, {**params, "c_f": 2 * cmax * 0.998})
    assert sizes(kit, ok)["c_plate_f"] <= cmax
    bad = validate(DetectorParams, {**params, "c_f": 2 * cmax * 1.002})
    with pytest.raises(ValueError, match="pF per plate"):
        sizes(kit, bad)


def test_plate_area_stays_under_mim_g(kit, params):
    v = nominal_values(params, kit)
    assert v["cap_side_um"] ** 2 <= kit.rule("Mim_g")


def test_counts_and_limits(kit, params):
    with pytest.raises(ValueError):
        build(kit, {**params, "c_plates": 0})
    with pytest.raises(ValueError):
        build(kit, {**params, "inv_l_um": 0.125})
    with pytest.raises(ValueError):
        build(kit, {**params, "r_w_um": 0.495})


def test_ports_and_devices(kit, params):
    leaf = build(kit, params)
    cf.check_ports(leaf, kit, PINS)
    names = [d.split()[0] for d in leaf.devices]
    assert names == ["R1", "C1", "C2", "M1", "M2", "D1"]
    assert leaf.devices[0].split()[1:5] == ["VDD", "X", "VSS", "rppd"]
    assert all(d.split()[1:4] == ["X", "VSS", "cap_cmim"] for d in leaf.devices[1:3])
    assert leaf.devices[3].split()[1:6] == ["G", "X", "VDD", "VDD", "sg13_lv_pmos"]
    assert leaf.devices[4].split()[1:6] == ["G", "X", "VSS", "VSS", "sg13_lv_nmos"]
    assert leaf.devices[5].split()[1:4] == ["VSS", "X", "dantenna"]


def test_nothing_above_topmetal1(kit, params):
    leaf = build(kit, params)
    ly = leaf.cell.layout()
    for m in ("TopVia2", "TopMetal2"):
        li = kit.layer(m)
        assert db.Region(leaf.cell.begin_shapes_rec(ly.layer(li.layer, li.datatype))).is_empty(), m


# ---- kit DRC and LVS --------------------------------------------------------------

@pytest.fixture(scope="module")
def case(kit, params, tmp_path_factory):
    run = tmp_path_factory.mktemp("detector")
    gds, sp, leaf, _ = cf.write_case(kit, rc_detector, params, TOP, PINS, run)
    return {"run": run, "gds": gds, "spice": sp, "leaf": leaf}


@pytest.mark.flow
def test_drc_clean_with_antenna(kit, case):
    assert cf.run_drc(kit, case["gds"], case["run"] / "drc", antenna=True) == {}


@pytest.mark.flow
def test_antenna_fails_without_the_diode(kit, case, tmp_path):
    gds = cf.without_instances(case["gds"], tmp_path / "nodiode.gds", "dantenna")
    counts = cf.run_drc(kit, gds, tmp_path / "drc", antenna=True)
    assert any(k.startswith("Ant.b") for k in counts), counts


@pytest.mark.flow
def test_lvs_match_and_values(kit, case, params):
    r = cf.run_lvs(kit, case["gds"], case["spice"], case["run"] / "lvs")
    assert r["match"], r
    v = nominal_values(params, kit)
    by = {}
    for d in r["devices"]:
        by.setdefault(d[1], []).append(d)
    (rp,) = by["rppd"]
    assert rp[2]["w"] == pytest.approx(v["r_w_um"], abs=1e-6) and rp[2]["l"] == pytest.approx(v["r_l_um"], abs=1e-6)
    assert rp[3] == ["VDD", "X", "VSS"]
    caps = by["cap_cmim"]
    assert sum(c[2]["m"] for c in caps) == params["c_plates"]
    for c in caps:
        assert c[2]["w"] == pytest.approx(v["cap_side_um"], abs=1e-6)
        assert c[3] == ["X", "VSS"]
    (dn,) = by["dantenna"]
    assert dn[3] == ["VSS", "X"]
    aw = validate(DetectorParams, params).ant_w_um
    assert dn[2]["A"] == pytest.approx(aw * aw, rel=1e-6)


@pytest.mark.flow
@pytest.mark.parametrize("which,delta", [("r", +0.005), ("r", -0.005), ("c", +0.005), ("c", -0.005)])
def test_lvs_fails_one_grid_step_off(kit, case, params, tmp_path, which, delta):
    v = nominal_values(params, kit)
    f = lambda x: f"{x:.3f}".rstrip("0").rstrip(".") + "u"  # noqa: E731
    if which == "r":
        old = f"w={f(v['r_w_um'])} l={f(v['r_l_um'])}"
        new = f"w={f(v['r_w_um'])} l={f(v['r_l_um'] + delta)}"
        text = case["spice"].read_text().replace(old, new)
    else:
        s = v["cap_side_um"]
        old = f"C1 X VSS cap_cmim w={f(s)} l={f(s)}"
        new = f"C1 X VSS cap_cmim w={f(s + delta)} l={f(s)}"
        text = case["spice"].read_text().replace(old, new)
    assert text != case["spice"].read_text()
    sp = tmp_path / "bad.spice"
    sp.write_text(text)
    kinds = kitruns.lvs_fail_kinds(case["gds"], sp, tmp_path / "lvs")
    # the rppd's l, or one plate's A and P (cap_cmim compares A, P and m)
    assert "device parameter mismatch" in kinds and "undecided" not in kinds, kinds


@pytest.mark.flow
def test_lvs_fails_with_a_plate_cut(kit, case, tmp_path):
    gds = cf.without_instances(case["gds"], tmp_path / "cut.gds", "cmim")
    kinds = kitruns.lvs_fail_kinds(gds, case["spice"], tmp_path / "lvs")
    assert "device mismatch" in kinds and "undecided" not in kinds, kinds


@pytest.mark.flow
def test_drc_catches_planted_spacing(kit, case, tmp_path):
    leaf = case["leaf"]
    gds = cf.planted_m2_spacing(kit, case["gds"], tmp_path / "sp.gds", TOP,
                                (leaf.ports["VSS"][0].box, "left"), (leaf.ports["X"][0].box, "right"))
    assert cf.run_drc(kit, gds, tmp_path / "drc") == {"M2.b": 1}
