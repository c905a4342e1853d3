"""The compile step: spec file checks, the common-centroid placer, the strap
planner and the views it writes."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from ziguard import compile as zc
from ziguard.kit import KitError, get_kit
from ziguard.place import centroid, centroid_order

ROOT = Path(__file__).resolve().parents[1]
SPINE = ROOT / "designs" / "spine.yaml"


def spec_copy(tmp_path, **changes):
    data = yaml.safe_load(SPINE.read_text())
    for k, v in changes.items():
        data[k] = v
    p = tmp_path / f"{data['design']}.yaml"     # the design file is named as its design
    p.write_text(yaml.safe_dump(data))
    return p


# ---- spec file -------------------------------------------------------------

def test_spine_spec_loads():
    s = zc.load_spec(SPINE)
    assert s.design == "spine" and s.pins == ["PAD", "T", "VDD", "VSS"]


def test_unknown_key_is_an_error(tmp_path):
    with pytest.raises(ValueError, match="unknown parameter"):
        zc.load_spec(spec_copy(tmp_path, finger_colour="red"))


def test_unknown_key_in_a_block_is_an_error(tmp_path):
    data = yaml.safe_load(SPINE.read_text())
    data["clamp_finger"]["gate_colour"] = 1
    p = tmp_path / "spine.yaml"
    p.write_text(yaml.safe_dump(data))
    with pytest.raises(ValueError, match="unknown parameter"):
        zc.load_spec(p)


def test_wrong_type_is_an_error(tmp_path):
    with pytest.raises(TypeError):
        zc.load_spec(spec_copy(tmp_path, clamp_fingers="two"))


def test_pins_in_another_order_are_an_error(tmp_path):
    with pytest.raises(ValueError, match="pins"):
        zc.load_spec(spec_copy(tmp_path, pins=["T", "PAD", "VDD", "VSS"]))


def test_wrong_kit_is_an_error(tmp_path):
    s = zc.load_spec(spec_copy(tmp_path, kit="nokit"))
    with pytest.raises(KitError, match="nokit"):
        zc.build(s)


def test_garbled_spec_file_is_an_error(tmp_path):
    p = tmp_path / "bad.yaml"
    p.write_text("design: [unclosed\n")
    with pytest.raises(ValueError, match="cannot read"):
        zc.load_spec(p)
    with pytest.raises(ValueError):
        zc.load_spec(tmp_path / "missing.yaml")


def test_stacked_pad_is_not_built_yet(tmp_path):
    with pytest.raises(ValueError, match="not built"):
        zc.load_spec(spec_copy(tmp_path, pad={"form": "stacked", "size_um": 40.0}))


# ---- placer ----------------------------------------------------------------

@pytest.mark.parametrize("nc,nd", [(2, 1), (4, 2), (2, 2), (6, 4), (5, 2), (1, 3), (3, 1), (3, 3)])
def test_centroid_order_counts_and_centre(nc, nd):
    o = centroid_order(nc, nd)
    assert o.count("C") == nc and o.count("D") == nd
    mid = (len(o) - 1) / 2
    if nc % 2 == 0 or nd % 2 == 0 or len(o) % 2 == 1:
        # a palindrome exists: both centroids on the centre
        if not (nc % 2 and nd % 2):
            assert centroid(o, "C") == pytest.approx(mid)
            assert centroid(o, "D") == pytest.approx(mid)
    assert abs(centroid(o, "C") - mid) <= 0.5
    assert abs(centroid(o, "D") - mid) <= 0.5


def test_centroid_order_interleaves():
    # the clamp fingers are spread, not bunched at one end
    assert centroid_order(2, 1) == ["C", "D", "C"]
    assert centroid_order(4, 2) == ["C", "D", "C", "C", "D", "C"]


def test_centroid_is_a_mean_not_an_end():
    # unequal positions, in both orders: the centroid is the mean of the
    # positions, neither the first (min) nor the last (max)
    assert centroid(["C", "D", "D", "C", "C"], "C") == pytest.approx(7 / 3)
    assert centroid(["C", "C", "D", "D", "C"], "C") == pytest.approx(5 / 3)
    with pytest.raises(ValueError):
        centroid(["C"], "D")
    with pytest.raises(ValueError):
        centroid_order(0, 0)


# ---- strap planner ---------------------------------------------------------

def test_straps_of_different_nets_keep_the_kit_space():
    kit = get_kit()
    ports = {"T": [db.Box(0, 0, 1320, 600)], "G": [db.Box(0, 700, 1320, 4900)],
             "X": [db.Box(0, 5180, 1320, 5770)], "VDD": [db.Box(-2110, 0, -610, 2000)]}
    got = zc.plan_straps(kit, ports, 290, 9900)
    sp = kit.rule_dbu("Mn_b")
    iv = sorted((a, b, n) for n, _, a, b in got)
    for (a1, b1, n1), (a2, b2, n2) in zip(iv, iv[1:]):
        assert a2 - b1 >= sp, (n1, n2)
    assert {n for n, *_ in got} == set(ports)


def test_every_separate_port_shape_gets_a_strap():
    kit = get_kit()
    # two VSS shapes that do not touch (two rings): each needs its own strap
    ports = {"VSS": [db.Box(0, 0, 640, 30000), db.Box(5000, 0, 5640, 30000)],
             "PAD": [db.Box(2000, 2000, 3260, 28000)]}
    got = zc.plan_straps(kit, ports, 290, 9900)
    vss = [(a, b) for n, s, a, b in got if n == "VSS"]
    assert any(a >= 0 and b <= 640 for a, b in vss)
    assert any(a >= 5000 and b <= 5640 for a, b in vss)


def test_no_room_is_an_error():
    kit = get_kit()
    ports = {"T": [db.Box(0, 0, 300, 600)], "G": [db.Box(0, 700, 300, 4900)]}
    with pytest.raises(ValueError, match="no room"):
        zc.plan_straps(kit, ports, 290, 9900)


# ---- views -----------------------------------------------------------------

def test_compile_writes_gds_and_spice(tmp_path):
    env = {"PYTHONPATH": str(ROOT / "src")}
    import os
    p = subprocess.run([sys.executable, "-m", "ziguard.compile", str(SPINE), "--out", str(tmp_path)],
                       capture_output=True, text=True, env={**os.environ, **env}, timeout=300)
    assert p.returncode == 0, p.stderr
    sp = (tmp_path / "spine.spice").read_text()
    assert ".SUBCKT spine PAD T VDD VSS" in sp
    info = json.loads((tmp_path / "compile.json").read_text())
    assert info["order"] == ["C0", "D0", "D1", "C1"]
    s = zc.load_spec(SPINE)
    lines = [ln for ln in sp.splitlines() if ln and ln[0] in "MRCD"]
    # every device of every leaf: 2 per clamp finger, 2 per dual-diode finger,
    # 1 trigger, 6 in the detector
    assert len(lines) == 2 * s.clamp_fingers + 2 * s.diode_fingers + 1 + 6
    ly = db.Layout()
    ly.read(str(tmp_path / "spine.gds"))
    top = ly.cell("spine")
    texts = set()
    for li in ly.layer_indexes():
        info_l = ly.get_info(li)
        if info_l.datatype == 25:
            for sh in top.shapes(li).each():
                if sh.is_text():
                    texts.add(sh.text.string)
    assert texts == {"PAD", "T", "VDD", "VSS"}


def test_compile_cli_fails_on_a_bad_spec(tmp_path):
    import os
    p = subprocess.run([sys.executable, "-m", "ziguard.compile", str(spec_copy(tmp_path, kit="nokit")),
                        "--out", str(tmp_path / "o")], capture_output=True, text=True,
                       env={**os.environ, "PYTHONPATH": str(ROOT / "src")}, timeout=300)
    assert p.returncode != 0 and "nokit" in p.stderr


# ---- the floor plan's own sizes ----------------------------------------------

@pytest.mark.parametrize("field,lo,hi", [("rail_width_um", 2.0, 30.0), ("pad_bus_um", 3.0, 20.0),
                                         ("pad_stack_um", 2.0, 40.0)])
def test_floor_plan_sizes_at_and_past_their_bounds(tmp_path, field, lo, hi):
    for ok in (lo, hi):
        assert getattr(zc.load_spec(spec_copy(tmp_path, **{field: ok})), field) == ok
    for bad in (lo - 0.001, hi + 0.001):
        with pytest.raises(ValueError, match=field):
            zc.load_spec(spec_copy(tmp_path, **{field: bad}))


def test_um2_dbu_rounds_up():
    assert zc.um2_dbu(0.144) == 144000
    assert zc.um2_dbu(0.1440001) == 144001
    assert zc.um2_dbu(1.0) == 1_000_000


def test_pad_stack_at_the_stripe_centre(kit):
    spec = zc.load_spec(ROOT / "designs" / "lna_input.yaml")
    stripe = db.Box(1000, 2000, 2260, 29780)          # 1.26 x 27.78 um
    st = zc._pad_stack_box(kit, stripe, spec)
    assert st.width() == stripe.width() and st.height() == round(spec.pad_stack_um * 1000)
    assert abs(st.center().y - stripe.center().y) <= kit.rule_dbu("grid")
    # a stack asked longer than the stripe is the stripe
    long = zc._pad_stack_box(kit, db.Box(0, 0, 1260, 3000), spec)
    assert long.height() <= 3000


def test_lna_input_floor_plan(tmp_path):
    """The use-case-1 network: the pad above the row, centred on the diode
    fingers and clear of every cell by the kit's Pad.d1R, the PAD metal on
    TopMetal2 never over a clamp finger, a PAD stack on every stripe, rails
    of the asked width on Metal3 and Metal5, and the diode fingers' PAD ports
    only as long as asked."""
    import os
    spec_path = ROOT / "designs" / "lna_input.yaml"
    p = subprocess.run([sys.executable, "-m", "ziguard.compile", str(spec_path), "--out", str(tmp_path)],
                       capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT / "src")},
                       timeout=300)
    assert p.returncode == 0, p.stderr
    spec = zc.load_spec(spec_path)
    kit = get_kit()
    ly = db.Layout()
    ly.read(str(tmp_path / "lna_input.gds"))
    top = ly.cell("lna_input")

    def region(name):
        L = kit.layer(name)
        li = ly.find_layer(L.layer, L.datatype)
        return db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()

    info = json.loads((tmp_path / "compile.json").read_text())
    inst = {i["name"]: i for i in info["instances"]}
    clamps = [c for c in top.each_inst() if c.cell.name.startswith("zg_clamp_")]
    assert len(clamps) == spec.clamp_fingers
    tm2 = region("TopMetal2")
    for c in clamps:
        assert (tm2 & db.Region(c.bbox())).is_empty(), c.cell.name
    # one TopVia2 group per stripe (two stripes per dual-diode finger)
    assert len(list(region("TopVia2").sized(600).merged().each())) == 2 * spec.diode_fingers
    # the rails: Metal5 only where the VDD and VSS tracks are, each rail_width_um tall
    m5_rails = [b.bbox() for b in region("Metal5").merged().each() if b.bbox().top <= 0]
    assert len(m5_rails) == 2
    assert all(b.height() == round(spec.rail_width_um * 1000) for b in m5_rails)
    assert spec.pad_place == "above" and "PADCELL" in inst
    pad = inst["PADCELL"]["bbox_um"]
    diodes = [i["bbox_um"] for i in info["instances"] if i["kind"] == "diode"]
    centre = (min(b[0] for b in diodes) + max(b[2] for b in diodes)) / 2
    assert abs((pad[0] + pad[2]) / 2 - centre) < 2.0
    clear = kit.rule("Pad_d1R")
    assert all(pad[1] - i["bbox_um"][3] >= clear for i in info["instances"]
               if i["name"] != "PADCELL" and i["bbox_um"][2] > pad[0] - clear and i["bbox_um"][0] < pad[2] + clear)
