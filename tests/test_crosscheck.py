"""The two tools' route R compared (signoff.crosscheck) and Magic's R taken
from the pin shapes (signoff.magic.magic_pin_r)."""
import math

import klayout.db as db
import pytest

from ziguard.signoff import crosscheck as C
from ziguard.signoff import magic as M
from ziguard.signoff.lvsdb import ExtractError


# ------------------------------------------------------------ the gate -----
def _one(ratio: float, second: float = 10.0) -> tuple[dict, dict]:
    return {"VDD": {"$1.S": second * ratio}}, {"VDD": {"$1.S": second}}


@pytest.mark.parametrize("ratio,verdict", [(1.99, "pass"), (2.01, "fail"),
                                           (1 / 1.99, "pass"), (1 / 2.01, "fail")])
def test_factor_edges(ratio, verdict):
    rep = C.compare_tools(*_one(ratio), 2.0)
    assert rep["verdict"] == verdict and rep["compared"] == 1
    assert rep["worst"]["ratio"] == pytest.approx(ratio)
    assert rep["lines"][0].endswith("pass" if verdict == "pass" else "FAIL")


@pytest.mark.parametrize("past", [2.01, 1 / 2.01])
def test_one_terminal_past_the_factor_fails_the_rest(past):
    first = {"VDD": {"$1.S": 1.0, "$2.D": 3.0}, "VSS": {"$3.S": 5.0}}
    second = {"VDD": {"$1.S": 1.1, "$2.D": 2.5}, "VSS": {"$3.S": 5.0}}
    assert C.compare_tools(first, second, 2.0)["verdict"] == "pass"
    first["VSS"]["$3.S"] = 5.0 * past
    for a, b in ((first, second), (second, first)):      # either tool the higher
        rep = C.compare_tools(a, b, 2.0)
        assert rep["verdict"] == "fail"
        assert [(o["net"], o["terminal"]) for o in rep["outside"]] == [("VSS", "$3.S")]
        assert any("past the factor: VSS $3.S" in l for l in rep["lines"])


def test_worst_is_the_largest_disagreement_in_both_orders():
    # $1.S: ratio 1.5 (first higher), $2.D: ratio 1/1.8 (second higher), $3.G: 1.1
    first = {"N": {"$1.S": 3.0, "$2.D": 1.0, "$3.G": 1.1}}
    second = {"N": {"$1.S": 2.0, "$2.D": 1.8, "$3.G": 1.0}}
    for a, b in ((first, second), (second, first)):
        for rev in (False, True):
            a2 = {"N": dict(sorted(a["N"].items(), reverse=rev))}
            b2 = {"N": dict(sorted(b["N"].items(), reverse=not rev))}
            rep = C.compare_tools(a2, b2, 2.0)
            assert rep["worst"]["terminal"] == "$2.D", (a is first, rev)
            assert rep["worst"]["first"] == a["N"]["$2.D"] and rep["worst"]["second"] == b["N"]["$2.D"]
            assert abs(math.log(rep["worst"]["ratio"])) == pytest.approx(math.log(1.8))
    # the largest disagreement moved to the other terminal: the worst follows it
    second["N"]["$1.S"] = 1.2
    assert C.compare_tools(first, second, 2.0)["worst"]["terminal"] == "$1.S"


def test_terminals_in_one_tool_are_listed_not_judged():
    first = {"PAD": {"$4.E": 1.6}, "VDD": {"$1.S": 1.0, "$5.B": 0.4}}
    second = {"VDD": {"$1.S": 1.2, "$9.X": 99.0}}
    rep = C.compare_tools(first, second, 2.0)
    assert rep["verdict"] == "pass" and rep["compared"] == 1
    assert rep["only_first"] == ["PAD $4.E", "VDD $5.B"] and rep["only_second"] == ["VDD $9.X"]


def test_floor():
    just = C.R_FLOOR_OHM
    # both below the floor: listed, not judged (here the only terminal: nothing judged fails)
    rep = C.compare_tools({"N": {"a": just * 0.99, "b": 1.0}}, {"N": {"a": just * 0.2, "b": 1.0}}, 2.0)
    assert rep["below_floor"] == ["N a"] and rep["compared"] == 1 and rep["verdict"] == "pass"
    rep = C.compare_tools({"N": {"a": just * 0.99}}, {"N": {"a": just * 0.2}}, 2.0)
    assert rep["verdict"] == "fail" and rep["compared"] == 0
    # one figure at the floor: judged, and 5x apart fails
    rep = C.compare_tools({"N": {"a": just}}, {"N": {"a": just * 0.2}}, 2.0)
    assert rep["compared"] == 1 and rep["verdict"] == "fail"
    assert C.R_FLOOR_OHM <= 0.05


def test_nothing_compared_fails():
    for a, b in (({}, {}), ({"N": {"a": 1.0}}, {}), ({"N": {"a": 1.0}}, {"M": {"a": 1.0}}),
                 ({"N": {}}, {"N": {}})):
        rep = C.compare_tools(a, b, 2.0)
        assert rep["verdict"] == "fail" and rep["compared"] == 0 and rep["worst"] is None


def test_net_in_both_without_a_common_terminal_fails():
    rep = C.compare_tools({"N": {"a": 1.0}, "M": {"x": 1.0}}, {"N": {"a": 1.0}, "M": {"y": 1.0}}, 2.0)
    assert rep["verdict"] == "fail" and rep["nets_without_common"] == ["M"]


@pytest.mark.parametrize("bad", ["1.0", float("nan"), float("inf"), 0.0, -1.0, None, True, [1.0]])
def test_garbled_figure_raises(bad):
    for a, b in (({"N": {"a": bad}}, {"N": {"a": 1.0}}), ({"N": {"a": 1.0}}, {"N": {"a": bad}})):
        with pytest.raises(ExtractError):
            C.compare_tools(a, b, 2.0)


def test_missing_net_section_raises():
    # the net level missing: terminal -> ohm given where net -> section belongs
    with pytest.raises(ExtractError):
        C.compare_tools({"N": {"a": 1.0}}, {"a": 1.0}, 2.0)
    for bad in (None, [], "N"):
        with pytest.raises(ExtractError):
            C.compare_tools({"N": {"a": 1.0}}, {"N": bad}, 2.0)
        with pytest.raises(ExtractError):
            C.compare_tools(bad, {"N": {"a": 1.0}}, 2.0)


@pytest.mark.parametrize("factor", [2.5, 2.0001, 1.0, 0.5, float("nan"), "2"])
def test_factor_refused(factor):
    with pytest.raises(ValueError):
        C.compare_tools(*_one(1.0), factor)


def test_stated_factor():
    assert 1.0 < C.R_TOOLS_FACTOR <= 2.0
    C.compare_tools(*_one(1.0), C.R_TOOLS_FACTOR)


# ------------------------------------------------ Magic's R from the pin ---
# a chain of three resistors, 1 + 2 + 4 ohm, from node N.n0 (x = 0) to
# Magic's origin node N (x = 3000 Magic units); the terminal node N.t0 hangs
# off the origin end through 0.5 ohm, N.t1 off N.n1 through 0.5 ohm
CHAIN_R = 1.0 + 2.0 + 4.0
RES_EXT = """scale 1000 1 0.5
rnode "N" 0 1 3000 0 0
rnode "N.n0" 0 1 0 0 0
rnode "N.n1" 0 1 1000 0 0
rnode "N.n2" 0 1 2000 0 0
rnode "N.t0" 0 1 3000 500 0
rnode "N.t1" 0 1 1000 500 0
resist "N.n0" "N.n1" 1
resist "N.n1" "N.n2" 2
resist "N.n2" "N" 4
resist "N" "N.t0" 0.5
resist "N.n1" "N.t1" 0.5
"""
RES_SPICE = """* chain
.subckt chain N G S
X0 N.t0 G S S sg13_lv_nmos w=1u l=0.13u
X1 N.t1 G S S sg13_lv_nmos w=1u l=0.13u
R0 N.n0 N.n1 1
R1 N.n1 N.n2 2
R2 N.n2 N 4
R3 N N.t0 0.5
R4 N.n1 N.t1 0.5
.ends
"""
F = 5          # dbu per Magic unit: lscale 0.5 centimicron at a 1 nm dbu


class _Lvs:
    """Stands in for the LVS database: two drains on net N at the terminal nodes."""
    def terminals(self):
        def at(x, y):
            return {0: db.Region(db.Box(x * F - 50, y * F - 50, x * F + 50, y * F + 50))}
        return [("$1", "sg13_lv_nmos", "D", "N", at(3000, 500)),
                ("$2", "sg13_lv_nmos", "D", "N", at(1000, 500))]


def _ext():
    return M.ExtData(lscale=0.5, cscale=1.0, nodes={}, substrate=None, caps=[], devices=[])


def _pin(x0, x1, y0=-200, y1=200):
    return ("Metal5", db.Polygon(db.Box(x0 * F, y0 * F, x1 * F, y1 * F)))


def _run(tmp_path, pins, res_ext=RES_EXT, res_spice=RES_SPICE):
    (tmp_path / "c.res.ext").write_text(res_ext)
    (tmp_path / "c.res.spice").write_text(res_spice)
    return M.magic_pin_r(tmp_path / "c.res.spice", tmp_path / "c.res.ext", {"N": "N"}, _Lvs(), _ext(),
                         {"N": pins})


def test_magic_r_starts_at_the_pin_not_at_the_origin(tmp_path):
    at_pin = _run(tmp_path, [_pin(-100, 100)])["N"]         # the pin around N.n0 only
    at_origin = _run(tmp_path, [_pin(2900, 3100)])["N"]     # a pin around the origin node
    assert at_pin["$1.D"] == pytest.approx(CHAIN_R + 0.5)
    assert at_origin["$1.D"] == pytest.approx(0.5)
    assert at_pin["$1.D"] - at_origin["$1.D"] == pytest.approx(CHAIN_R)
    assert at_pin["$2.D"] == pytest.approx(1.0 + 0.5)


def test_magic_pin_shapes_are_one_source(tmp_path):
    # a pin at each end, shorted: $2 sees 1 ohm in parallel with 2 + 4 ohm
    both = _run(tmp_path, [_pin(-100, 100), _pin(2900, 3100)])["N"]
    assert both["$2.D"] == pytest.approx(1.0 * 6.0 / 7.0 + 0.5)
    assert both["$1.D"] == pytest.approx(0.5)
    # a node on the pin's edge (Magic's port node sits at the port's corner) is in it
    edge = _run(tmp_path, [_pin(0, 200, 0, 200)])["N"]
    assert edge["$1.D"] == pytest.approx(CHAIN_R + 0.5)
    # a pin shape holding two chain nodes shorts the resistor between them
    two = _run(tmp_path, [_pin(-100, 1100, -50, 50)])["N"]
    assert two["$1.D"] == pytest.approx(2.0 + 4.0 + 0.5)


def test_magic_pin_without_a_node_raises(tmp_path):
    with pytest.raises(ExtractError, match="net N"):
        _run(tmp_path, [_pin(400, 600)])
    # every pin shape must hold a node, not only one of them
    with pytest.raises(ExtractError, match="net N"):
        _run(tmp_path, [_pin(-100, 100), _pin(400, 600)])
    with pytest.raises(ExtractError):
        _run(tmp_path, [])


def test_magic_net_without_pin_gets_no_figure(tmp_path):
    (tmp_path / "c.res.ext").write_text(RES_EXT)
    (tmp_path / "c.res.spice").write_text(RES_SPICE)
    got = M.magic_pin_r(tmp_path / "c.res.spice", tmp_path / "c.res.ext", {"N": "N"}, _Lvs(), _ext(), {})
    assert got == {}


@pytest.mark.parametrize("what", ["rnode", "scale", "value", "spice", "empty"])
def test_magic_garbled_inputs_raise(tmp_path, what):
    ext, sp = RES_EXT, RES_SPICE
    if what == "rnode":          # a chain node's position removed
        ext = ext.replace('rnode "N.n2" 0 1 2000 0 0\n', "")
    elif what == "scale":
        ext = ext.replace("scale 1000 1 0.5", "scale 1000 1 0.25")
    elif what == "value":
        sp = sp.replace("R1 N.n1 N.n2 2", "R1 N.n1 N.n2 0")
    elif what == "spice":
        sp = sp.replace(".ends\n", "")
    else:
        ext = ""
    with pytest.raises(ExtractError):
        _run(tmp_path, [_pin(-100, 100)], ext, sp)
