"""The equal-resistance router: its own estimates, the PAD lanes, the path
classes at every finger count the compiler accepts, and the verdict of row
router_equal_resistance (held to limits it reads from the table)."""
import json

import klayout.db as db
import pytest
import yaml

from ziguard import compile as C
from ziguard.check import load_table
from ziguard.route import (CLASS_ORDER, Lane, plan_header, plan_lanes, sheet_and_via_r, strap_r, via_cuts,
                           stack_r)
from ziguard.signoff import paths as P
from ziguard.signoff import lvsdb as L
from ziguard.signoff.lvsdb import ExtractError
from ziguard.signoff.summary import SummaryError, router_judged


# ------------------------------------------------------- router's own R --
def test_strap_r_is_its_vias_and_metal_in_series(kit):
    """A strap whose port, patch and landing are each one row of cuts at the
    strap's ends: the ladder must come to the series sum of the cut arrays
    and the Metal4 between them (hand arithmetic, 2 %)."""
    rsq, via_r = sheet_and_via_r(kit)
    w = 2000
    port = db.Box(0, 40000, w, 40600)          # a short port: Via2 in one row
    pb = db.Box(0, 40000, w, 40600)
    landing = db.Box(0, 0, w, 600)
    strap = db.Box(0, 0, w, 40600)
    n2 = len(via_cuts(kit, "Via2", port & pb))
    n3 = len(via_cuts(kit, "Via3", pb))
    n4 = len(via_cuts(kit, "Via4", landing))
    assert n2 and n3 and n4
    hand = via_r["Via2"] / n2 + via_r["Via3"] / n3 + via_r["Via4"] / n4 + rsq["Metal4"] * 40000 / w
    got = strap_r(kit, port, pb, strap, landing, rsq, via_r)
    assert got == pytest.approx(hand, rel=0.02)
    # twice as wide: every term halves (the cut counts double)
    w2 = 2 * w + 290
    got2 = strap_r(kit, db.Box(0, 40000, w2, 40600), db.Box(0, 40000, w2, 40600),
                   db.Box(0, 0, w2, 40600), db.Box(0, 0, w2, 600), rsq, via_r)
    assert got2 < 0.6 * got


def test_stack_r_counts_every_level(kit):
    _, via_r = sheet_and_via_r(kit)
    st = db.Box(0, 0, 1260, 4000)          # a stripe stack as the default network draws it
    hand = sum(via_r[v] / len(via_cuts(kit, v, st)) for v in ("Via2", "Via3", "Via4", "TopVia1"))
    assert stack_r(kit, st, "Metal2", "TopMetal1", via_r) == pytest.approx(hand, rel=1e-9)
    with pytest.raises(ValueError):
        stack_r(kit, db.Box(0, 0, 300, 300), "Metal2", "TopMetal1", via_r)


def _lanes(xs):
    return [Lane(f"D{i}", [db.Box(x - 3060, 10000, x - 1800, 14000), db.Box(x + 1800, 10000, x + 3060, 14000)], x)
            for i, x in enumerate(xs)]


@pytest.mark.parametrize("xs", [[50000, 130000, 210000], [30000, 60000, 900000, 1200000], [40000]])
def test_plan_lanes_gives_every_stripe_the_same_estimate(kit, xs):
    w = 3860                       # plate, drop, bar and stub: two TopVia2 across
    lanes = plan_lanes(kit, _lanes(xs), -13200, 40000, 6000, w, 40000, 10000)
    r = [x for ln in lanes for x in ln.r_est]
    assert (max(r) - min(r)) / min(r) < 0.005
    tm2_min = kit.rule_dbu("TM2_a")
    assert all(ln.width >= tm2_min for ln in lanes)
    # the nearest finger's lane lowest (a lane ends before every farther
    # finger); lanes do not overlap (the kit's space between); each bar
    # under its own lane, the kit's space apart
    ys = sorted(lanes, key=lambda ln: ln.y)
    assert [ln.length for ln in ys] == sorted(ln.length for ln in lanes)
    sp = kit.rule_dbu("TM2_b")
    for a, b in zip(ys, ys[1:]):
        assert b.y - b.width // 2 - (a.y + a.width // 2) >= sp
    for ln in lanes:
        assert ln.y - ln.width // 2 - (ln.y_bar + w // 2) >= sp


def test_plan_lanes_finger_left_of_the_pad_fails(kit):
    with pytest.raises(ValueError):
        plan_lanes(kit, _lanes([-20000]), -13200, 40000, 6000, 3860, 40000, 10000)


def _spec(tmp_path, diodes, clamps, place="left"):
    d = yaml.safe_load(open("designs/lna_input.yaml"))
    d["design"] = f"t{diodes}x{clamps}"
    d["diode_fingers"], d["clamp_fingers"] = diodes, clamps
    d["pad_place"] = place
    p = tmp_path / f"{d['design']}.yaml"
    p.write_text(yaml.safe_dump(d))
    return C.load_spec(p)


@pytest.mark.parametrize("diodes,clamps", [(1, 1), (2, 16), (16, 2), (16, C.MAX_CLAMP_FINGERS)])
def test_every_finger_count_gets_equal_router_estimates(kit, tmp_path, diodes, clamps):
    """The compiler's bounds and corners of them, with the pad left of the row
    (the lanes' planner, which equalises rows of any length): every class of
    the router's has every finger, and the router's own estimates are equal
    within 1 %."""
    d = C.build(_spec(tmp_path, diodes, clamps), kit)
    assert set(d.paths) == set(CLASS_ORDER)
    # no lane needs the slits of TopMetal2 wider than the kit's Slt.c
    assert max(ln.width for ln in d.lanes) <= kit.rule_dbu("Slt_c")
    for klass, fs in d.paths.items():
        kind = "clamp" if klass.endswith("@clamp") else "diode"
        assert len(fs) == (clamps if kind == "clamp" else diodes), klass
        r = [v["r_est_ohm"] for v in fs.values()]
        assert all(x > 0 for x in r)
        assert (max(r) - min(r)) / min(r) < 0.01, (klass, r)


def test_compile_json_lists_paths_and_instance_boxes(kit, tmp_path):
    d = C.build(_spec(tmp_path, 3, 4), kit)
    info = C.write_views(d, tmp_path / "out")
    j = json.loads((tmp_path / "out" / "compile.json").read_text())
    assert set(j["paths"]) == set(CLASS_ORDER)
    assert all("bbox_um" in i for i in j["instances"])
    assert info["paths"]["PAD@up"]["D0"]["ports_um"]


def test_a_pad_tab_in_the_design_file_is_refused(kit, tmp_path):
    spec = _spec(tmp_path, 3, 4)
    spec.pad = {**spec.pad, "tab_l_um": 12.0}
    with pytest.raises(ValueError, match="tab_l_um"):
        C.build(spec, kit)


def test_pad_has_no_tab_and_pins_have_shapes(kit, tmp_path):
    d = C.build(_spec(tmp_path, 3, 4), kit)
    names = set()
    for metal in ("TopMetal2", "Metal5", "Metal3"):
        li = kit.layer(f"{metal}.pin")
        idx = d.layout.find_layer(li.layer, li.datatype)
        assert idx is not None, metal
        assert not d.top.shapes(idx).is_empty()
        tl = kit.pin_text_layer(metal)
        ti = d.layout.find_layer(tl.layer, tl.datatype)
        names |= {s.text_string for s in d.top.shapes(ti).each() if s.is_text()}
    assert names == {"PAD", "VDD", "VSS", "T"}


# ------------------------------------------------------- the verdict -----
def test_pin_tiles_cover_the_pin_in_strips():
    poly = db.Polygon(db.Box(0, 0, 100000, 10000))
    tiles = L.pin_tiles(poly)
    assert sum(t.area() for t in tiles) == poly.area()
    assert max(t.bbox().width() for t in tiles) <= L.PIN_TILE
    tall = L.pin_tiles(db.Polygon(db.Box(0, 0, 3000, 40000)))
    assert max(t.bbox().height() for t in tall) <= L.PIN_TILE


@pytest.mark.parametrize("vals", [{"a": 1.0, "b": 1.2}, {"a": 1.2, "b": 1.0}])
def test_spread_is_largest_over_smallest_in_either_order(vals):
    assert P.spread(vals) == pytest.approx(0.2)
    # (largest - smallest) / largest would be 1/6: min and max swapped must not pass
    assert P.spread(vals) != pytest.approx(0.2 / 1.2)


def test_spread_needs_two_fingers_and_positive_paths():
    with pytest.raises(ExtractError):
        P.spread({"a": 1.0})
    with pytest.raises(ExtractError):
        P.spread({"a": 0.0, "b": 1.0})


def _paths(n=3):
    cls = {k: {f"F{i}": 1.0 for i in range(n)} for k in CLASS_ORDER}
    return {"terminal_ohm": json.loads(json.dumps(cls)), "port_ohm": json.loads(json.dumps(cls)),
            "router_ohm": json.loads(json.dumps(cls))}


def test_verdict_met_on_equal_paths():
    ok, lines = P.router_verdict(_paths(), 0.05, 0.10)
    assert ok and "MET" in lines[0]


@pytest.mark.parametrize("klass", CLASS_ORDER)
@pytest.mark.parametrize("sec,value,term", [
    ("terminal_ohm", 1.0 + 0.0501, "terminal spread"), ("terminal_ohm", 1.0 / 1.0501, "terminal spread"),
    ("port_ohm", 1.0 + 0.0501, "port spread"), ("port_ohm", 1.0 / 1.0501, "port spread"),
])
def test_one_finger_of_one_class_just_past_the_spread_fails(klass, sec, value, term):
    """One finger of one class just past 5 % (above the rest, or below them),
    every other class equal: not met, naming that class and that term. The
    port case keeps the router's estimate of that finger equal to it, so the
    estimate term holds."""
    p = _paths()
    p[sec][klass]["F1"] = value
    if sec == "port_ohm":
        p["router_ohm"][klass]["F1"] = value
    ok, lines = P.router_verdict(p, 0.05, 0.10)
    assert not ok
    bad = [ln for ln in lines[1:] if "NOT MET" in ln]
    assert len(bad) == 1 and bad[0].strip().startswith(klass) and term in bad[0]


@pytest.mark.parametrize("sec,value", [("terminal_ohm", 1.0499), ("port_ohm", 1.0 / 1.0499)])
def test_just_inside_the_spread_is_met(sec, value):
    p = _paths()
    p[sec]["VSS@clamp"]["F2"] = value
    if sec == "port_ohm":
        p["router_ohm"]["VSS@clamp"]["F2"] = value
    assert P.router_verdict(p, 0.05, 0.10)[0]


@pytest.mark.parametrize("klass", CLASS_ORDER)
@pytest.mark.parametrize("factor,met", [(1.101, False), (0.899, False), (1.099, True), (0.901, True)])
def test_one_estimate_just_past_ten_percent_fails(klass, factor, met):
    """The router's estimate of one port path 10.1 % above or below the
    extraction fails; 9.9 % either side passes."""
    p = _paths()
    p["router_ohm"][klass]["F0"] = factor
    ok, lines = P.router_verdict(p, 0.05, 0.10)
    assert ok is met
    if not met:
        assert any(ln.strip().startswith(klass) and "estimate" in ln and "NOT MET" in ln for ln in lines)


def test_verdict_fails_on_nothing_to_judge():
    p = _paths(1)
    assert not P.router_verdict(p, 0.05, 0.10)[0]          # one finger per class
    p = _paths()
    del p["router_ohm"]["VDD@up"]["F2"]
    assert not P.router_verdict(p, 0.05, 0.10)[0]          # a finger without an estimate
    for sec in ("terminal_ohm", "port_ohm", "router_ohm"):
        p = _paths()
        del p[sec]
        assert not P.router_verdict(p, 0.05, 0.10)[0]
        p = _paths()
        p[sec] = {}
        assert not P.router_verdict(p, 0.05, 0.10)[0]


def test_summary_reads_the_limits_from_the_table(tmp_path):
    t = load_table()
    row = t.rows["router_equal_resistance"]
    assert row.conditions == {"spread_max": 0.05, "estimate_within": 0.10}
    assert row.kind == "check" and row.sense == "bool" and row.limit is True
    p = _paths()
    p["terminal_ohm"]["PAD@up"]["F0"] = 1.04
    assert router_judged({"paths": p}, t)[0]
    # the same paths against a table copy whose spread limit is 3 %: not met
    row.conditions["spread_max"] = 0.03
    assert not router_judged({"paths": p}, t)[0]
    row.conditions.pop("spread_max")
    with pytest.raises(SummaryError):
        router_judged({"paths": p}, t)
    assert not router_judged({}, load_table())[0]
    assert not router_judged({"paths": {"terminal_ohm": "garbled"}}, load_table())[0]


# ------------------------------------------------ the pad above the row --
def test_plan_header_centres_the_pad_and_takes_cuts_from_the_nearer_fingers(kit):
    """Three fingers under a pad 40 um wide: the pad centred on their span,
    the middle finger fed without header R, the outer two through the header
    from the neck's centre line (the neck as wide as the pad, at most the
    kit's slit width); with the feed at the kit's TopMetal2 minimum no stub can be
    narrowed, so the middle finger gives up TopVia2 cuts, one at a time,
    while that brings it nearer the outer ones: the spread left is less
    than the header's R and less than one cut's worth."""
    rsq, via_r = sheet_and_via_r(kit)
    w = kit.rule_dbu("TM2_a")
    xs = [50000, 130000, 210000]
    lanes, hdr = plan_header(kit, _lanes(xs), 40000, 10000, w, 40000, 8000, plate_w=3860)
    assert hdr.pad_x == 130000 and hdr.x0 < 50000 and hdr.x1 > 210000
    assert hdr.neck_w == min(40000, kit.rule_dbu("Slt_c") // 10 * 10)
    by = {ln.finger: ln for ln in lanes}
    assert by["D1"].length == 0 and by["D0"].length == by["D2"].length == 80000
    head = rsq["TopMetal2"] * by["D0"].length / 10000
    assert by["D0"].tv2_keep == by["D2"].tv2_keep == 0 and 0 < by["D1"].tv2_keep
    gap = by["D0"].r_est[0] - by["D1"].r_est[0]
    n = by["D1"].tv2_keep
    # at most half the step to either neighbour of the cut count chosen
    steps = [via_r["TopVia2"] / (n - 1) - via_r["TopVia2"] / n] if n > 1 else []
    steps.append(via_r["TopVia2"] / n - via_r["TopVia2"] / (n + 1))
    assert abs(gap) < head and abs(gap) <= max(steps) / 2 + 1e-12
    assert all(ln.stub_w == w for ln in lanes)
    # the bars under the header by the kit's space
    sp = kit.rule_dbu("TM2_b")
    assert all(40000 - (ln.y_bar + w // 2) >= sp for ln in lanes)


def test_plan_header_narrows_the_nearer_stubs_when_the_feed_allows(kit):
    """A wider feed leaves room: the middle finger's stub is no wider than
    the outer ones' and the estimates come closer than the header's R apart."""
    rsq, _ = sheet_and_via_r(kit)
    w = 6000
    lanes, hdr = plan_header(kit, _lanes([50000, 130000, 210000]), 40000, 10000, w, 40000, 8000)
    by = {ln.finger: ln for ln in lanes}
    assert by["D1"].stub_w <= by["D0"].stub_w == w
    r = [x for ln in lanes for x in ln.r_est]
    assert max(r) - min(r) < rsq["TopMetal2"] * by["D0"].length / 10000


def test_pad_above_the_row_is_clear_of_every_cell_and_joined_by_a_neck(kit, tmp_path):
    spec = _spec(tmp_path, 3, 4)
    spec.pad_place = "above"
    d = C.build(spec, kit)
    pad = next(p for p in d.placed if p.kind == "pad")
    pb = pad.leaf.cell.bbox().transformed(pad.trans)
    clear = C.um(kit.rule("Pad_d1R"))
    for p in d.placed:
        b = p.leaf.cell.bbox().transformed(p.trans)
        if p is pad or b.right <= pb.left - clear or b.left >= pb.right + clear:
            continue
        assert pb.bottom - b.top >= clear, p.name
    # the PAD TopMetal2 below the pad reaches it over at least the kit's exit length
    li = kit.layer("TopMetal2")
    tm2 = db.Region(d.top.begin_shapes_rec(d.layout.find_layer(li.layer, li.datatype))).merged()
    below = tm2 & db.Region(db.Box(pb.left, pb.bottom - C.um(kit.rule("Pad_fR")), pb.right, pb.bottom))
    assert not below.is_empty()
    assert below.bbox().height() >= C.um(kit.rule("Pad_fR"))
    assert set(d.paths) == set(CLASS_ORDER)


def test_an_unknown_pad_place_is_refused(kit, tmp_path):
    d = yaml.safe_load(open("designs/lna_input.yaml"))
    d["design"] = "tplace"
    d["pad_place"] = "below"
    p = tmp_path / "tplace.yaml"
    p.write_text(yaml.safe_dump(d))
    with pytest.raises(ValueError, match="pad_place"):
        C.load_spec(p)


def test_pad_above_feeds_every_pad_path_alike(kit, tmp_path):
    """The default network's floor plan (pad above, 3 diode fingers): the
    rails' classes equal within 1 %; the PAD classes within half a TopVia2
    cut's R once the middle finger has given up cuts; its plates hold fewer
    cuts than the outer fingers' (as drawn)."""
    d = C.build(_spec(tmp_path, 3, 4, "above"), kit)
    _, via_r = sheet_and_via_r(kit)
    for klass, fs in d.paths.items():
        r = [v["r_est_ohm"] for v in fs.values()]
        if klass.startswith("PAD@"):
            # what is left is at most half the step of one more cut taken
            n = next(x for x in d.lanes if x.finger == "D1").tv2_keep
            assert n > 1 and max(r) - min(r) <= (via_r["TopVia2"] / (n - 1) - via_r["TopVia2"] / n) / 2, (klass, r)
        else:
            assert (max(r) - min(r)) / min(r) < 0.01, (klass, r)
    by = {ln.finger: ln for ln in d.lanes}
    assert 0 < by["D1"].tv2_keep and by["D0"].tv2_keep == by["D2"].tv2_keep == 0
    li = kit.layer("TopVia2")
    tv2 = db.Region(d.top.begin_shapes_rec(d.layout.find_layer(li.layer, li.datatype)))

    def cuts(ln):
        return sum(tv2.interacting(db.Region(st.enlarged(3000, 0))).count() for st in ln.stacks)
    assert cuts(by["D1"]) == 2 * by["D1"].tv2_keep < cuts(by["D0"]) == cuts(by["D2"])
