"""The extraction's R networks: the reduction onto port groups (rnet.kron_reduce)
is exact; the post-layout writer puts no ideal node inside the cell and feeds
the supply at both ends or at one; the contact R of a device terminal is in
its path."""
import dataclasses
import itertools
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from ziguard.kit import get_kit
from ziguard.signoff import postlayout as P
from ziguard.signoff import rnet as R
from ziguard.signoff import summary as SUM
from ziguard.signoff.lvsdb import ExtractError, LvsDb, flatten_gds, pin_shapes
from ziguard.stack import kit_stack

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import extract_cell as EC  # noqa: E402


# ------------------------------------------------------- kron_reduce -------
GRID = 7
SEED = 20261218
GROUPS = {"A": {(0, 0), (0, 1)}, "B": {(6, 6)}, "C": {(3, 3), (3, 4), (4, 3)}, "D": {(0, 6), (1, 6)}}


def _grid(seed: int = SEED) -> list[tuple]:
    """A GRID x GRID resistor grid with a diagonal in every other cell, each R
    drawn uniformly from 0.2 to 5 ohm (fixed seed)."""
    rng = np.random.default_rng(seed)
    edges = []
    for i in range(GRID):
        for j in range(GRID):
            if i + 1 < GRID:
                edges.append(((i, j), (i + 1, j), float(rng.uniform(0.2, 5.0))))
            if j + 1 < GRID:
                edges.append(((i, j), (i, j + 1), float(rng.uniform(0.2, 5.0))))
            if i + 1 < GRID and j + 1 < GRID and (i + j) % 2 == 0:
                edges.append(((i, j), (i + 1, j + 1), float(rng.uniform(0.2, 5.0))))
    return edges


def _merged(edges, groups):
    """The full network with each port group's nodes shorted into one node."""
    owner = {n: ("port", k) for k, ns in groups.items() for n in ns}
    return [(owner.get(a, a), owner.get(b, b), r) for a, b, r in edges]


def _splits(keys):
    """Every pair of disjoint non-empty sets of port keys."""
    for lab in itertools.product((0, 1, 2), repeat=len(keys)):
        src = {k for k, x in zip(keys, lab) if x == 1}
        dst = {k for k, x in zip(keys, lab) if x == 2}
        if src and dst:
            yield src, dst


def test_kron_reduce_is_exact_on_a_random_grid():
    edges = _grid()
    nw = R.kron_reduce("N", edges, GROUPS)
    assert nw.ports == list(GROUPS) and nw.alias == {}
    assert nw.nodes == GRID * GRID - sum(len(v) for v in GROUPS.values()) + len(GROUPS)
    # a full graph on the 4 ports, every resistor positive and finite
    assert len(nw.resistors) == 6
    assert all(r > 0 and math.isfinite(r) for _, _, r in nw.resistors)
    full = _merged(edges, GROUPS)
    n = 0
    for src, dst in _splits(list(GROUPS)):
        want = R.r_eff(full, {("port", k) for k in src}, {("port", k) for k in dst})
        assert R.r_eff(nw.resistors, src, dst) == pytest.approx(want, rel=1e-9, abs=0), (src, dst)
        assert nw.r(sorted(src), sorted(dst)) == pytest.approx(want, rel=1e-9, abs=0)
        n += 1
    assert n == 50


def test_kron_reduce_is_exact_on_other_seeds():
    for seed in (1, 2, 3):
        edges = _grid(seed)
        nw = R.kron_reduce("N", edges, GROUPS)
        full = _merged(edges, GROUPS)
        for src, dst in (({"A"}, {"B"}), ({"A", "D"}, {"C"}), ({"B"}, {"A", "C", "D"})):
            want = R.r_eff(full, {("port", k) for k in src}, {("port", k) for k in dst})
            assert R.r_eff(nw.resistors, src, dst) == pytest.approx(want, rel=1e-9, abs=0), (seed, src)


def test_a_wrong_reduction_is_seen():
    """The comparison above catches a reduction off by one resistor's worth."""
    edges = _grid()
    nw = R.kron_reduce("N", edges, GROUPS)
    full = _merged(edges, GROUPS)
    bad = [(a, b, r * (1.001 if (a, b) == ("A", "B") else 1.0)) for a, b, r in nw.resistors]
    want = R.r_eff(full, {("port", "A")}, {("port", "B")})
    assert R.r_eff(bad, {"A"}, {"B"}) != pytest.approx(want, rel=1e-9, abs=0)


def test_ports_sharing_a_node_are_one():
    edges = [(1, 5, 2.0), (2, 5, 2.0), (5, 3, 1.0)]
    nw = R.kron_reduce("N", edges, {"a": {1}, "b": {1, 2}, "c": {3}})
    assert nw.ports == ["a", "c"] and nw.alias == {"b": "a"}
    # a and b one node (1 and 2 shorted): 2 || 2 + 1
    assert nw.resistors == [("a", "c", pytest.approx(2.0, rel=1e-12))]
    assert nw.r(["b"], ["c"]) == pytest.approx(2.0, rel=1e-12)
    assert nw.r(["a"], ["b"]) == 0.0
    assert nw.of_terminal("b") == ["b"]


def test_ports_in_pieces_raise():
    with pytest.raises(ExtractError, match="pieces"):
        R.kron_reduce("N", [(1, 2, 1.0), (3, 4, 1.0)], {"a": {1}, "b": {2}, "c": {3}})
    with pytest.raises(ExtractError, match="pieces"):          # a port on no edge
        R.kron_reduce("N", [(1, 2, 1.0)], {"a": {1}, "b": {99}})
    with pytest.raises(ExtractError, match="no node"):
        R.kron_reduce("N", [(1, 2, 1.0)], {"a": {1}, "b": set()})
    # one piece: no error
    R.kron_reduce("N", [(1, 2, 1.0), (2, 3, 1.0)], {"a": {1}, "b": {3}})


@pytest.mark.parametrize("r", [0.0, -1.0, -1e-9, float("-inf"), float("nan")])
def test_an_edge_of_no_positive_finite_ohm_raises(r):
    with pytest.raises(ExtractError, match="ohm"):
        R.kron_reduce("N", [(1, 2, 1.0), (2, 3, r)], {"a": {1}, "b": {3}})


def test_an_edge_of_infinite_ohm_is_an_open():
    """klayout.pex writes an element of infinite R where two shapes meet at a
    point: no current, left out; the net is still judged on what remains."""
    nw = R.kron_reduce("N", [(1, 2, 1.0), (2, 3, 1.0), (1, 3, float("inf"))], {"a": {1}, "b": {3}})
    assert nw.r(["a"], ["b"]) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(ExtractError, match="pieces"):
        R.kron_reduce("N", [(1, 2, 1.0), (2, 3, float("inf"))], {"a": {1}, "b": {3}})


def test_a_small_positive_edge_is_kept():
    nw = R.kron_reduce("N", [(1, 2, 1.0), (2, 3, 1e-6)], {"a": {1}, "b": {3}})
    assert nw.r(["a"], ["b"]) == pytest.approx(1.0 + 1e-6, rel=1e-12)


# ------------------------------------------------------------- the writer --
CIR = """* three NMOS drains along a VDD rail with a pin at each end
.SUBCKT top VDD VSS A B C
M$1 VSS A VDD VSS sg13_lv_nmos L=0.13u W=1u
M$2 VSS B VDD VSS sg13_lv_nmos L=0.13u W=2u
M$3 VSS C VDD VSS sg13_lv_nmos L=0.13u W=3u
.ENDS top
"""
PORTS = ["VDD", "VSS", "A", "B", "C"]
EXTRACTION = {"extraction": "typical", "magic_style": "ngspice()", "column": "target", "wiring_temp_c": "27"}
# the VDD rail: pin:0 (left end) - $1.D - $2.D - $3.D - pin:1 (right end), 1 ohm each
RAIL = [("pin:0", "$1.D", 1.0), ("$1.D", "$2.D", 1.0), ("$2.D", "$3.D", 1.0), ("$3.D", "pin:1", 1.0)]


def _report():
    vdd = {"net": "VDD", "ports": ["pin:0", "pin:1", "$1.D", "$2.D", "$3.D"],
           "resistors": [list(r) for r in RAIL], "alias": {}, "nodes": 40}
    vss = {"net": "VSS", "ports": ["pin:0", "$1.S", "$2.S", "$3.S"],
           "resistors": [["pin:0", f"${k}.S", 0.5] for k in (1, 2, 3)], "alias": {}, "nodes": 30}
    devs = {f"${k}": {"class": "sg13_lv_nmos", "terminals": {"S": "VSS", "G": g, "D": "VDD", "B": "VSS"}}
            for k, g in ((1, "A"), (2, "B"), (3, "C"))}
    return {"corners": {"tt": {"extraction": dict(EXTRACTION),
                               "capacitance": {"ground_net": "VSS", "to_ground_F": {"VDD": 1e-15},
                                               "coupling_F": {}},
                               "networks": {"VDD": vdd, "VSS": vss}}},
            "devices": devs, "splits": {}, "unported": []}


def _write(tmp_path, rep, feed="both", corner="tt", name="p.spice"):
    cir = tmp_path / "top.cir"
    cir.write_text(CIR)
    return P.build_postlayout(cir, rep, tmp_path / name, "top", PORTS, corner, feed)


def _edges(text):
    out = []
    for ln in text.splitlines():
        if ln.startswith(P.WIRING_PREFIX):
            _, a, b, r = ln.split()
            out.append((a, b, float(r)))
    return out


def _mos(text):
    """{device line name: (d, g, s, b)} of the written MOS lines."""
    return {ln.split()[0]: tuple(ln.split()[1:5]) for ln in text.splitlines() if "sg13_lv_nmos" in ln}


def test_both_feeds_the_rail_at_its_two_pins(tmp_path):
    out = _write(tmp_path, _report(), "both")
    mos = _mos(out)
    drains = [mos[f"XMn_{k}"][0] for k in (1, 2, 3)]
    sources = [mos[f"XMn_{k}"][2] for k in (1, 2, 3)]
    # every terminal on its own node, none of them a port (no ideal node inside the cell)
    assert len(set(drains)) == 3 and len(set(sources)) == 3
    assert not (set(drains) | set(sources)) & set(PORTS)
    assert all(mos[f"XMn_{k}"][3] == "VSS" for k in (1, 2, 3))       # bulk on the port
    # the network's resistors between them, both pins the port node VDD
    d1, d2, d3 = drains
    assert sorted(_edges(out)) == sorted([("VDD", d1, 1.0), (d1, d2, 1.0), (d2, d3, 1.0), (d3, "VDD", 1.0)]
                                         + [("VSS", s, 0.5) for s in sources])


def test_one_end_keeps_the_second_pin_inside(tmp_path):
    out = _write(tmp_path, _report(), "one_end")
    mos = _mos(out)
    d3 = mos["XMn_3"][0]
    assert (d3, "VDD__pin_1", 1.0) in _edges(out)
    assert not any(ln.startswith(".subckt") and "pin_1" in ln for ln in out.splitlines())


def test_one_end_gives_more_r_to_the_far_terminal(tmp_path):
    """R from the port to the drain next to the second pin: 3 ohm || 1 ohm fed
    at both ends, 3 ohm fed at one; computed from the written resistors."""
    both = _write(tmp_path, _report(), "both", name="b.spice")
    one = _write(tmp_path, _report(), "one_end", name="o.spice")
    r = {}
    for feed, text in (("both", both), ("one_end", one)):
        d3 = _mos(text)["XMn_3"][0]
        r[feed] = R.r_eff(_edges(text), {"VDD"}, {d3})
    assert r["both"] == pytest.approx(0.75, rel=1e-9)
    assert r["one_end"] == pytest.approx(3.0, rel=1e-9)
    assert r["one_end"] > r["both"]
    # the drain next to the first pin: 1 || 3 with both, 1 with one end
    for feed, text, want in (("both", both, 0.75), ("one_end", one, 1.0)):
        d1 = _mos(text)["XMn_1"][0]
        assert R.r_eff(_edges(text), {"VDD"}, {d1}) == pytest.approx(want, rel=1e-9), feed


@pytest.mark.parametrize("feed", ["both", "one_end"])
def test_header_round_trips(tmp_path, feed):
    _write(tmp_path, _report(), feed)
    # the one reader of the benches and the sign-off rows: wiring_temp_c as a number
    assert SUM.netlist_header(tmp_path / "p.spice") == {"corner": "tt", **EXTRACTION, "wiring_temp_c": 27.0,
                                                        "feed": feed}


def test_header_line_gate():
    assert P.header_line({"a": "x", "b": "1"}) == P.HEADER + " a=x b=1"
    for bad in ({"a": "x y"}, {"a": ""}, {"a=b": "x"}):
        with pytest.raises(P.PostLayoutError):
            P.header_line(bad)


@pytest.mark.parametrize("garble", ["resistor", "ports", "alias", "section", "header_space", "corner",
                                    "feed"])
def test_bad_inputs_raise(tmp_path, garble):
    rep, corner, feed = _report(), "tt", "both"
    sec = rep["corners"]["tt"]
    if garble == "resistor":
        sec["networks"]["VDD"]["resistors"][0] = ["pin:0", "$1.D"]
    elif garble == "ports":
        sec["networks"]["VDD"]["ports"] = None
    elif garble == "alias":
        del sec["networks"]["VDD"]["alias"]
    elif garble == "section":
        sec["networks"] = ["VDD"]
    elif garble == "header_space":
        sec["extraction"]["column"] = "tar get"
    elif garble == "corner":
        corner = "slow"
    else:
        feed = "middle"
    with pytest.raises(P.PostLayoutError):
        _write(tmp_path, rep, feed, corner)


# ------------------------------------------------- contact R in the path --
@pytest.fixture(scope="module")
def lvs_cell(tmp_path_factory):
    """The extraction test cell, its kit LVS (must match), flattened, its LVS
    database and pin shapes."""
    kit = get_kit()
    d = tmp_path_factory.mktemp("contact_r")
    gds, sp = EC.write(d)
    cir, lvsdb = EC.lvs(gds, sp, d / "lvs")
    assert EC.lvs_matches(lvsdb), "test cell does not match LVS"
    flat = d / "flat.gds"
    flatten_gds(gds, flat, EC.CELL)
    return LvsDb(lvsdb, flat, kit, EC.CELL), pin_shapes(flat, kit), flat


def _contacts_of(lvs, flat, dev, term, by_poly=False):
    """The contacts of a terminal counted on the flat layout, apart from the
    extraction's port finder: the Cont cuts inside the terminal's own shapes
    (a diffusion terminal), or, with by_poly, those on the GatPoly shape that
    holds the terminal's shapes (a gate)."""
    kit = get_kit()
    ly = db.Layout()
    ly.read(str(flat))
    top = ly.top_cells()[0]

    def layer(name):
        L = kit.layer(name)
        return db.Region(top.begin_shapes_rec(ly.layer(L.layer, L.datatype))).merged()

    reg = db.Region()
    for dname, _cls, tname, _net, parts in lvs.terminal_parts():
        if dname == dev and tname == term:
            for _box, shapes in parts:
                for r in shapes.values():
                    reg += r
    assert not reg.is_empty(), (dev, term)
    cont = db.Region(top.begin_shapes_rec(ly.layer(kit.layer("Cont").layer, kit.layer("Cont").datatype)))
    if by_poly:
        return cont.interacting(layer("GatPoly").interacting(reg)).count()
    return cont.inside(reg.merged()).count()


# (net, device, terminal, count on the gate's poly): MOS source and drain
# (diffusion contacts), the dantenna's cathode, the MOS gate (one poly contact)
CONTACTED = [("VSS", "$4", "S", False), ("D", "$4", "D", False), ("G", "$3", "C", False), ("G", "$4", "G", True)]
PLATES = [("IN", "$1", "mim_top"), ("VSS", "$1", "mim_btm")]


@pytest.mark.flow
def test_contact_r_is_in_the_path(lvs_cell):
    """Each terminal alone (its net's other ports open): the R from the pin
    grows by cont_r / N against the same layout with the contacts' R set to
    ~0, N the terminal's contacts. Not less (the N cuts shorted at their
    tops give cont_r / N in series: Rayleigh's monotonicity) and at most 20 %
    more (the Metal1 between the cuts' tops shares the current unequally).
    A plate terminal (MIM) has no contact: no change."""
    lvs, pins, flat = lvs_cell
    stack = kit_stack(get_kit())
    assert stack.cont_r > 1.0
    zero = dataclasses.replace(stack, cont_r=1e-6)
    nets = sorted({n for n, *_ in CONTACTED} | {n for n, *_ in PLATES})
    with_c, _, _ = R.net_networks(lvs, pins, stack, nets=nets)
    without, _, _ = R.net_networks(lvs, pins, zero, nets=nets)
    assert set(with_c) == set(nets)
    for net, dev, term, by_poly in CONTACTED:
        n = _contacts_of(lvs, flat, dev, term, by_poly)
        assert n >= 1, (dev, term)
        key = f"{dev}.{term}"
        grew = with_c[net].r(["pin:0"], [key]) - without[net].r(["pin:0"], [key])
        per = stack.cont_r / n
        print(f"{net} {key}: {n} contacts, grew {grew:.4f} ohm, cont_r/N {per:.4f}")
        assert per * (1 - 1e-6) <= grew <= 1.2 * per, (key, n, grew, per)
    for net, dev, term in PLATES:
        key = f"{dev}.{term}"
        a, b = with_c[net].r(["pin:0"], [key]), without[net].r(["pin:0"], [key])
        assert a == pytest.approx(b, rel=1e-9), key
