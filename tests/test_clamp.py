"""The clamp finger leaf: parameters, ports, values, kit DRC and LVS."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import kitruns  # noqa: E402
import clamp_flow as cf  # noqa: E402

from ziguard.cells.clamp import clamp_finger, nominal_values, rppd_r  # noqa: E402

PINS = ["VDD", "VSS", "G"]
TOP = "clamp_test"


@pytest.fixture(scope="module")
def params():
    return cf.spine_section("clamp_finger")


def build(kit, params):
    ly = db.Layout()
    ly.dbu = 0.001
    leaf = clamp_finger(ly, kit, params)
    leaf.layout = ly        # keep the layout alive with the leaf
    return leaf


# ---- parameters -------------------------------------------------------------

def test_spine_section_is_accepted(kit, params):
    leaf = build(kit, params)
    assert leaf.cell.bbox().width() > 0


def test_unknown_parameter_raises(kit, params):
    with pytest.raises(ValueError, match="unknown"):
        build(kit, {**params, "w_uM": 1.0})


def test_wrong_type_raises(kit, params):
    with pytest.raises(TypeError):
        build(kit, {**params, "ng": "20"})
    with pytest.raises(TypeError):
        build(kit, {**params, "w_um": "200"})


def test_length_limit_each_side(kit, params):
    with pytest.raises(ValueError):
        build(kit, {**params, "l_um": 0.125})
    build(kit, {**params, "l_um": 0.13})


def test_ballast_limit_each_side(kit, params):
    with pytest.raises(ValueError):
        build(kit, {**params, "ballast_l_um": 0.495})
    build(kit, {**params, "ballast_l_um": 0.5})


def test_ng_and_grid(kit, params):
    with pytest.raises(ValueError):
        build(kit, {**params, "ng": 0})
    with pytest.raises(ValueError, match="grid"):
        build(kit, {**params, "w_um": 200.001})


# ---- ports, devices, values -------------------------------------------------

def test_ports(kit, params):
    leaf = build(kit, params)
    cf.check_ports(leaf, kit, PINS)
    assert len(leaf.ports["VSS"]) == 1      # the source band, over the ring on both sides


def test_no_metal3_or_above(kit, params):
    leaf = build(kit, params)
    ly = leaf.cell.layout()
    for m in ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        li = kit.layer(m)
        assert db.Region(leaf.cell.begin_shapes_rec(ly.layer(li.layer, li.datatype))).is_empty(), m


def test_device_lines(kit, params):
    leaf = build(kit, params)
    assert leaf.devices[0].split()[1:6] == ["D", "G", "VSS", "VSS", "sg13_lv_nmos"]
    assert "w=200u" in leaf.devices[0] and "l=0.13u" in leaf.devices[0]
    assert leaf.devices[1].split()[1:5] == ["VDD", "D", "VSS", "rppd"]
    assert leaf.internal_nets == ["D"]


def test_ballast_value_matches_kit_pcell_label(kit, params):
    leaf = build(kit, params)
    label = cf.pcell_text(leaf.cell, kit, "rppd r=")
    r_kit = float(label.split("=")[1])
    r = nominal_values(params, kit)["ballast_r_ohm"]
    assert abs(r - r_kit) < 1e-3, (r, r_kit)
    # a wrong formula (contact term dropped, or w and l swapped) is caught
    assert abs(rppd_r(kit, 0.5, 20.0) - r_kit) > 1.0


def test_cached_cell_keeps_ports(kit, params):
    ly = db.Layout()
    a = clamp_finger(ly, kit, params)
    b = clamp_finger(ly, kit, params)
    assert a.cell is b.cell and {k: [p.box for p in v] for k, v in a.ports.items()} == \
        {k: [p.box for p in v] for k, v in b.ports.items()}


# ---- kit DRC and LVS ----------------------------------------------------------

@pytest.fixture(scope="module")
def case(kit, params, tmp_path_factory):
    run = tmp_path_factory.mktemp("clamp")
    gds, sp, leaf, _ = cf.write_case(kit, clamp_finger, params, TOP, PINS, run)
    return {"run": run, "gds": gds, "spice": sp, "leaf": leaf}


@pytest.mark.flow
def test_drc_clean(kit, case):
    assert cf.run_drc(kit, case["gds"], case["run"] / "drc") == {}


@pytest.mark.flow
def test_lvs_match_and_values(kit, case, params):
    r = cf.run_lvs(kit, case["gds"], case["spice"], case["run"] / "lvs")
    assert r["match"], r
    devs = {d[1]: d for d in r["devices"]}
    assert devs["sg13_lv_nmos"][2]["W"] == pytest.approx(params["w_um"], abs=1e-6)
    assert devs["sg13_lv_nmos"][2]["L"] == pytest.approx(params["l_um"], abs=1e-6)
    assert devs["rppd"][2]["w"] == pytest.approx(params["ballast_w_um"], abs=1e-6)
    assert devs["rppd"][2]["l"] == pytest.approx(params["ballast_l_um"], abs=1e-6)
    # the ballast joins VDD to the nmos channel terminal that is not VSS (the
    # extractor names source and drain in either order)
    d, g, s_, b = devs["sg13_lv_nmos"][3]
    assert sorted([d, s_]).count("VSS") == 1 and b == "VSS", devs["sg13_lv_nmos"]
    drain = d if s_ == "VSS" else s_
    assert devs["rppd"][3] == ["VDD", drain, "VSS"]


@pytest.mark.flow
@pytest.mark.parametrize("which,step", [("mos_w", 1), ("mos_w", -1), ("ballast_l", 1), ("ballast_l", -1)])
def test_lvs_fails_one_grid_step_off(kit, case, params, tmp_path, which, step):
    """One grid step (5 nm) on the NMOS W or the ballast l, read from the spine's sizes."""
    g = 0.005

    def f(x):
        return f"{x:.6g}u"
    if which == "mos_w":
        old, new = f"w={f(params['w_um'])}", f"w={f(params['w_um'] + step * g)}"
    else:
        bw, bl = params["ballast_w_um"], params["ballast_l_um"]
        old, new = f"w={f(bw)} l={f(bl)}", f"w={f(bw)} l={f(bl + step * g)}"
    sp = cf.with_line(case["spice"], tmp_path / "bad.spice", old, new)
    kinds = kitruns.lvs_fail_kinds(case["gds"], sp, tmp_path / "lvs")
    # failed for the sized parameter, not for anything undecided
    assert "device parameter mismatch" in kinds and "undecided" not in kinds, kinds


@pytest.mark.flow
def test_lvs_fails_without_the_nmos(kit, case, tmp_path):
    gds = cf.without_instances(case["gds"], tmp_path / "cut.gds", "nmos")
    kinds = kitruns.lvs_fail_kinds(gds, case["spice"], tmp_path / "lvs")
    # the ballast is still extracted: the NMOS is missing from the layout
    assert "device mismatch" in kinds and "undecided" not in kinds, kinds


@pytest.mark.flow
def test_lvs_fails_on_garbled_schematic(kit, case, tmp_path):
    sp = tmp_path / "garbled.spice"
    sp.write_text(case["spice"].read_text().replace(".ENDS", "").replace("sg13_lv_nmos", "sg13_lv_nmoz"))
    kinds = kitruns.lvs_fail_kinds(case["gds"], sp, tmp_path / "lvs")
    # the misspelled model is a device of a class the layout does not have
    assert "device mismatch" in kinds and "undecided" not in kinds, kinds


@pytest.mark.flow
def test_drc_catches_planted_spacing(kit, case, tmp_path):
    leaf = case["leaf"]
    vss = leaf.ports["VSS"]
    gds = cf.planted_m2_spacing(kit, case["gds"], tmp_path / "sp.gds", TOP,
                                (vss[0].box, "left"), (vss[0].box, "right"))
    counts = cf.run_drc(kit, gds, tmp_path / "drc")
    assert counts == {"M2.b": 1}, counts


def test_drc_missing_input_cannot_pass(kit, tmp_path):
    with pytest.raises(cf.FlowError):
        cf.run_drc(kit, tmp_path / "nothing.gds", tmp_path / "drc")


def test_lvs_missing_input_cannot_pass(kit, tmp_path):
    assert not cf.lvs_verdict(kit, tmp_path / "nothing.gds", tmp_path / "nothing.spice", tmp_path / "lvs")


# ---- the folded ballast (two rppd in parallel, one under the other) -----------

def test_ballast_segments_one_or_two(kit, params):
    for bad in (0, 3):
        with pytest.raises(ValueError, match="ballast_segments"):
            build(kit, {**params, "ballast_segments": bad})
    one = build(kit, {**params, "ballast_w_um": 60.0})
    two = build(kit, {**params, "ballast_w_um": 30.0, "ballast_segments": 2})
    assert [d.split()[0] for d in two.devices] == ["M1", "R1", "R2"]
    assert all(d.split()[1:5] == ["VDD", "D", "VSS", "rppd"] for d in two.devices[1:])
    # half the row length of one rppd twice as wide, and the same ballast R
    # within the contact term (independent: the PCell formula per segment)
    assert two.cell.bbox().width() < 0.7 * one.cell.bbox().width()
    r1 = nominal_values({**params, "ballast_w_um": 60.0}, kit)["ballast_r_ohm"]
    r2 = nominal_values({**params, "ballast_w_um": 30.0, "ballast_segments": 2}, kit)["ballast_r_ohm"]
    assert r2 == pytest.approx(rppd_r(kit, 30.0, 0.5) / 2)
    assert r2 == pytest.approx(r1, rel=0.02)


@pytest.mark.flow
def test_folded_ballast_drc_and_lvs(kit, params, tmp_path):
    p = {**params, "ballast_w_um": 30.0, "ballast_segments": 2}
    gds, sp, leaf, _ = cf.write_case(kit, clamp_finger, p, TOP, PINS, tmp_path)
    assert cf.run_drc(kit, gds, tmp_path / "drc") == {}
    r = cf.run_lvs(kit, gds, sp, tmp_path / "lvs")
    assert r["match"], r
    rp = [d for d in r["devices"] if d[1] == "rppd"]
    # the kit's LVS writes the two parallel segments as one device with m=2
    assert len(rp) == 1 and rp[0][2]["m"] == 2 and rp[0][2]["w"] == pytest.approx(30.0)
    # one segment dropped from the schematic: LVS must fail
    bad = tmp_path / "one_segment.spice"
    bad.write_text("\n".join(ln for ln in sp.read_text().splitlines() if not ln.startswith("R2 ")) + "\n")
    kinds = kitruns.lvs_fail_kinds(gds, bad, tmp_path / "lvs_bad")
    # the layout's two segments are one rppd with m=2, the schematic's one m=1
    assert "device parameter mismatch" in kinds and "undecided" not in kinds, kinds
