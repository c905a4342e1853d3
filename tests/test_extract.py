"""Parasitic extraction at each corner (Magic C, klayout.pex R networks from the pin shapes, Magic R
compared), node mapping, the per-corner post-layout netlists."""
import dataclasses
import json
import re
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ziguard import netlist as N
from ziguard.corners import load_corners, load_extraction_corners
from ziguard.kit import get_kit, um
from ziguard.signoff import extract as X
from ziguard.signoff import lvsdb as L
from ziguard.signoff import magic as M
from ziguard.signoff import rnet as R
from ziguard import stack as S
from ziguard.signoff import postlayout as P
from ziguard.signoff import summary as SUM

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import extract_cell as EC  # noqa: E402

PORTS = ["IN", "G", "D", "VSS"]


def _lvs(gds: Path, spice: Path, run_dir: Path) -> tuple[Path, Path]:
    return EC.lvs(gds, spice, run_dir)


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    d = tmp_path_factory.mktemp("extract_cell")
    gds, sp = EC.write(d)
    cir, lvsdb = _lvs(gds, sp, d / "lvs")
    assert EC.lvs_matches(lvsdb), "test cell does not match LVS"
    return {"dir": d, "gds": gds, "sch": sp, "cir": cir, "lvsdb": lvsdb}


@pytest.fixture(scope="module")
def extracted(cell):
    out = cell["dir"] / "x"
    rep = X.extract(cell["gds"], cell["cir"], cell["lvsdb"], out, EC.CELL, PORTS,
                    corners=load_corners(), extraction_corners=load_extraction_corners())
    return out, rep


# ---------------------------------------------------------------- C -------
@pytest.fixture(scope="module")
def stack():
    return S.kit_stack(get_kit())


def _wire_c(tmp: Path, layer: str, w: float, l: float) -> float:
    kit = get_kit()
    ly = db.Layout()
    ly.dbu = 0.001
    t = ly.create_cell("wire")
    L = kit.layer(layer)
    t.shapes(ly.layer(L.layer, L.datatype)).insert(db.Box(0, 0, um(l), um(w)))
    T = kit.pin_text_layer(layer)
    t.shapes(ly.layer(T.layer, T.datatype)).insert(db.Text("W", db.Trans(db.Vector(um(1), um(w / 2)))))
    ly.write(str(tmp / "w.gds"))
    ext, _ = M.run_magic_c(tmp / "w.gds", "wire", tmp / "m", kit)
    return M.parse_ext(ext.read_text()).nodes["W"].c_af * 1e-18


@pytest.mark.flow
@pytest.mark.parametrize("layer,w,l", [("Metal3", 1.0, 200.0), ("Metal1", 2.0, 200.0)])
def test_wire_c_vs_hand_estimate(tmp_path, stack, layer, w, l):
    c = _wire_c(tmp_path, layer, w, l)
    est = S.wire_cap_estimate(stack, layer, w, l)
    assert est["parallel_plate_F"] < est["with_fringe_F"]
    R.check_ratio(f"{layer} wire C", c, est["with_fringe_F"], 1.5)
    for f in (2.0, 0.5):       # a factor of 2 either way is caught
        with pytest.raises(L.ExtractError):
            R.check_ratio(f"{layer} wire C", c * f, est["with_fringe_F"], 1.5)


def test_check_ratio_edges():
    R.check_ratio("x", 1.49, 1.0, 1.5)
    R.check_ratio("x", 1 / 1.49, 1.0, 1.5)
    for bad in (1.51, 1 / 1.51, 0.0, float("nan")):
        with pytest.raises(L.ExtractError):
            R.check_ratio("x", bad, 1.0, 1.5)


# ---------------------------------------------------------------- R -------
def test_wire_r_vs_sheet_times_squares(stack):
    for layer, w, l in (("Metal3", 1.0, 200.0), ("Metal1", 0.5, 50.0), ("TopMetal2", 4.0, 100.0)):
        r = R.wire_resistance_klayout(stack, layer, w, l)
        est = S.wire_res_estimate(stack, layer, w, l)
        R.check_ratio(f"{layer} wire R", r, est, 1.05)
        with pytest.raises(L.ExtractError):
            R.check_ratio(f"{layer} wire R", 2 * r, est, 1.05)


def test_r_eff_series_parallel():
    e = [("a", "m", 10.0), ("m", "b", 20.0), ("a", "b", 30.0)]
    assert R.r_eff(e, {"a"}, {"b"}) == pytest.approx(15.0)
    with pytest.raises(L.ExtractError):
        R.r_eff([("a", "m", 1.0), ("x", "b", 1.0)], {"a"}, {"b"})


# ----------------------------------------------------------- .ext parsing --
EXT_OK = """timestamp 1
version 8.3
tech ihp-sg13g2
scale 1000 1 0.5
node "A" 1 1000 0 0 m1 0 0
substrate "VSS" 0 0 1 1 ppd 0 0
cap "A" "VSS" 10
"""


def test_parse_ext_and_garbles():
    e = M.parse_ext(EXT_OK)
    assert e.nodes["A"].c_af == 1000 and e.substrate.name == "VSS" and e.lscale == 0.5
    for bad in (EXT_OK + "bogus 1 2\n", EXT_OK + "use sub sub_0 1 0 0 0 1 0\n",
                EXT_OK.replace("scale 1000 1 0.5\n", ""), EXT_OK.replace('1 1000 0 0 m1', '1 x 0 0 m1'), ""):
        with pytest.raises(L.ExtractError):
            M.parse_ext(bad)


def test_missing_magic_output_raises(tmp_path, monkeypatch):
    class R:
        returncode, stdout, stderr = 0, "", ""
    monkeypatch.setattr(M, "_magic", lambda *a, **k: R())
    (tmp_path / "f.gds").write_bytes(b"")
    with pytest.raises(L.ExtractError, match="wrote no"):
        M.run_magic_c(tmp_path / "f.gds", "c", tmp_path / "w", get_kit())
    R.returncode = -11
    with pytest.raises(L.ExtractError, match="segmentation"):
        M.run_magic_r(tmp_path / "f.gds", "c", tmp_path / "w2", get_kit())


def test_missing_magic_binary_raises(monkeypatch):
    monkeypatch.setattr(M.shutil, "which", lambda n: None)
    with pytest.raises(L.ExtractError, match="not installed"):
        M.magic_version()


# ---------------------------------------------------------- the test cell --
# device names in the kit's LVS database of the test cell (C1, R1, D1, M1 of the schematic)
MIM, RPPD, ANT, MOS = "$1", "$2", "$3", "$4"
RPPD_W_M = 0.5e-6          # the test cell's rppd (tests/cases/extract_cell.py)
# the kit's rppd model: the contacts' share of its head R, which postsim=1
# takes out (rz = rzspec/w - (postsim>0) rqrc/w), read from the model file
RQRC_OHM_M = float(re.search(r"\.subckt rppd .*?\+rqrc=([0-9.eE+-]+)",
                             (get_kit().models / "resistors_mod.lib").read_text(), re.S).group(1))
ROUTES = {"IN": {f"{MIM}.mim_top", f"{RPPD}.rppd_2"}, "G": {f"{ANT}.C", f"{MOS}.G"},
          "D": {f"{RPPD}.rppd_1", f"{MOS}.D"}, "VSS": {f"{MIM}.mim_btm", f"{MOS}.S"}}
PIN_METAL = {"IN": "Metal3", "G": "Metal2", "D": "Metal2", "VSS": "Metal1"}


def _corner_stack(name):
    c = load_corners()[name]
    ec = load_extraction_corners()[c.extraction]
    return S.corner_stack(get_kit(), ec.column, c.temp_c)


@pytest.mark.flow
def test_report_sections(extracted):
    out, rep = extracted
    assert json.loads((out / "report.json").read_text()) == rep
    for k in ("corners", "pins", "splits", "unported", "magic_r", "crosscheck", "magic_runs", "devices",
              "tools", "notes"):
        assert k in rep, k
    assert list(rep["corners"]) == list(load_corners())
    assert rep["splits"] == {} and rep["unported"] == []
    assert {d["class"] for d in rep["devices"].values()} == {"cap_cmim", "rppd", "dantenna", "sg13_lv_nmos"}
    for name, sec in rep["corners"].items():
        for k in ("extraction", "magic_style_in_ext", "capacitance", "networks", "route_ohm",
                  "rail_end_to_end_ohm"):
            assert k in sec, (name, k)
        c = sec["capacitance"]["to_ground_F"]
        assert set(c) == {"IN", "G", "D"}, name
        # IN carries the 200 um Metal3 wire: at least its hand estimate / 1.5
        est = S.wire_cap_estimate(S.kit_stack(get_kit()), "Metal3", EC.LONG_WIRE_W_UM, EC.LONG_WIRE_L_UM)
        assert c["IN"] > est["with_fringe_F"] / 1.5, name
        # every non-bulk terminal has a route R from its net's pin; no bulk terminal has one
        route = sec["route_ohm"]
        assert {n: set(v) for n, v in route.items()} == ROUTES, name
        assert all(v > 0 for d in route.values() for v in d.values())
        # the IN route holds the long wire: at least sheet x squares at the corner's own stack
        wire = S.wire_res_estimate(_corner_stack(name), "Metal3", EC.LONG_WIRE_W_UM, EC.LONG_WIRE_L_UM)
        assert route["IN"][f"{RPPD}.rppd_2"] > wire, name
        assert route["IN"][f"{MIM}.mim_top"] > wire, name
        # one pin per net: no rail end to end
        assert sec["rail_end_to_end_ohm"] == {}, name
        assert "contact R included" in sec["route_what"]


@pytest.mark.flow
def test_each_corner_at_its_own_extraction_corner(extracted):
    """The section names its pair from corners.yaml and the .ext's style is it;
    R and C follow the pairs: slow (max column, 125 C, hrhc) above tt above fast
    (min column, -40 C, lrlc) on every terminal and every net's C."""
    _, rep = extracted
    cs, ecs = load_corners(), load_extraction_corners()
    for name, sec in rep["corners"].items():
        ec = ecs[cs[name].extraction]
        assert sec["extraction"] == {"extraction": ec.name, "magic_style": ec.magic_style, "column": ec.column,
                                     "wiring_temp_c": f"{cs[name].temp_c:g}"}
        assert sec["magic_style_in_ext"] == ec.magic_style
    runs = [r for r in rep["magic_runs"] if r["what"] == "magic C extraction"]
    assert sorted(r["style"] for r in runs) == sorted(e.magic_style for e in ecs.values())
    assert all(r["status"] == "ok" for r in runs)
    slow, tt, fast = (rep["corners"][n] for n in ("slow", "tt", "fast"))
    for net, terms in ROUTES.items():
        for t in terms:
            r = [c["route_ohm"][net][t] for c in (slow, tt, fast)]
            assert r[0] > r[1] > r[2], (net, t, r)
    for net in ("IN", "G", "D"):
        c = [x["capacitance"]["to_ground_F"][net] for x in (slow, tt, fast)]
        assert c[0] > c[1] > c[2], (net, c)


@pytest.mark.flow
def test_networks_give_the_route_figures(extracted):
    """Each corner's route R is the network's effective R from the net's pin
    port to the terminal's ports, the other ports open; every network has its
    pin as port pin:0 and each terminal of ROUTES as a port."""
    _, rep = extracted
    for name, sec in rep["corners"].items():
        assert set(sec["networks"]) == set(ROUTES)
        for net, d in sec["networks"].items():
            nw = R.Network.from_dict(d)
            assert nw.net == net and nw.pins() == ["pin:0"] and nw.alias == {}
            assert set(nw.ports) == {"pin:0"} | ROUTES[net], (name, net, nw.ports)
            assert nw.resistors and all(r > 0 for _, _, r in nw.resistors)
            assert nw.nodes > len(nw.ports)
            for t in ROUTES[net]:
                own = R.r_eff(nw.resistors, {"pin:0"}, {t})
                assert sec["route_ohm"][net][t] == pytest.approx(own, rel=1e-9), (name, net, t)


@pytest.mark.flow
def test_pins_section_is_the_drawn_pin_shapes(extracted):
    _, rep = extracted
    assert set(rep["pins"]) == set(PORTS)
    for net, shapes in rep["pins"].items():
        assert len(shapes) == 1 and shapes[0][0] == PIN_METAL[net], (net, shapes)
    # the IN pin is the LONG_WIRE_W_UM square past the wire's far end
    l, b, r, t = rep["pins"]["IN"][0][1]
    assert r - l == pytest.approx(EC.LONG_WIRE_W_UM) and t - b == pytest.approx(EC.LONG_WIRE_W_UM)


@pytest.mark.flow
def test_magic_r_and_the_two_tools(extracted):
    """What the two-tool comparison does on the test cell: Magic extresist
    runs on the layout as drawn, its dantenna's dsubckt record given a "None"
    substrate for extresist (signoff.magic.run_magic_r), and its figures agree
    with the tt corner's klayout figures within the factor on all 8 terminals,
    the dantenna's cathode on G included."""
    _, rep = extracted
    m = rep["magic_r"]
    assert m["style"] == X.MAGIC_R_STYLE
    r_runs = [r for r in rep["magic_runs"] if r["what"] == "magic extresist"]
    assert len(r_runs) == 1 and r_runs[0]["status"] == "ok" and r_runs[0]["dsubckt_substrate"] == 1
    assert m["as_drawn"] == "ok" and m["figures_from"] == "the layout as drawn"
    assert any(M.DSUBCKT_NOTE in n for n in rep["notes"])
    assert {n: set(v) for n, v in m["ohm"].items()} == ROUTES
    cross = rep["crosscheck"]
    assert cross["verdict"] == "pass" and cross["compared"] == 8
    assert cross["only_first"] == [] and cross["outside"] == []
    tt = rep["corners"]["tt"]["route_ohm"]
    for net, d in cross["ratios"].items():
        for t, ratio in d.items():
            assert ratio == pytest.approx(tt[net][t] / m["ohm"][net][t], rel=1e-9)
            assert 1 / 2.0 <= ratio <= 2.0


@pytest.mark.flow
def test_a_pin_text_without_its_pin_shape_fails(cell, tmp_path):
    """The same layout without IN's Metal3.pin box (its text kept): no
    extraction (lvsdb.pin_shapes raises); the kit's LVS connects the text,
    not the pin box, so the LVS database still stands for the copy."""
    kit = get_kit()
    ly = db.Layout()
    ly.read(str(cell["gds"]))
    P_ = kit.layer("Metal3.pin")
    li = ly.find_layer(P_.layer, P_.datatype)
    assert li is not None
    ly.clear_layer(li)
    gds = tmp_path / f"{EC.CELL}.gds"
    ly.write(str(gds))
    with pytest.raises(L.ExtractError, match="pin IN: no Metal3.pin shape"):
        X.extract(gds, cell["cir"], cell["lvsdb"], tmp_path / "x", EC.CELL, PORTS)


@pytest.mark.flow
def test_corner_on_unknown_extraction_corner_fails(cell, tmp_path):
    cs, ecs = load_corners(), load_extraction_corners()
    bad = {"tt": dataclasses.replace(cs["tt"], extraction="nosuch")}
    with pytest.raises(L.ExtractError, match="unknown extraction corner"):
        X.extract(cell["gds"], cell["cir"], cell["lvsdb"], tmp_path / "x", EC.CELL, PORTS,
                  corners=bad, extraction_corners=ecs)


@pytest.mark.flow
def test_magic_r_needs_a_typical_corner(cell, tmp_path):
    """Only the slow corner: its section is written, but Magic's R run (typical
    style) has no corner to be compared with: the extraction fails."""
    cs, ecs = load_corners(), load_extraction_corners()
    with pytest.raises(L.ExtractError, match="style of Magic's R run"):
        X.extract(cell["gds"], cell["cir"], cell["lvsdb"], tmp_path / "x", EC.CELL, PORTS,
                  corners={"slow": cs["slow"]}, extraction_corners=ecs)
    # without Magic's R run: the tt corner alone, and the comparison not met (nothing compared)
    rep = X.extract(cell["gds"], cell["cir"], cell["lvsdb"], tmp_path / "y", EC.CELL, PORTS,
                    corners={"tt": cs["tt"]}, extraction_corners=ecs, magic_r=False)
    assert list(rep["corners"]) == ["tt"] and rep["magic_r"]["as_drawn"] == "not run"
    assert rep["magic_r"]["ohm"] == {}
    assert rep["crosscheck"]["verdict"] == "fail" and rep["crosscheck"]["compared"] == 0
    assert not any(r["what"] == "magic extresist" for r in rep["magic_runs"])


class _FakeLvs:
    """Stands in for the LVS database: no pins, no nets, probing finds `found`."""
    def __init__(self, found=None):
        self.found = found
        self.circuit = type("C", (), {"each_net": lambda self: iter(())})()

    def pins(self):
        return []

    def probe(self, x, y, plane):
        return self.found


def test_unmapped_node_with_c_fails():
    types = {"m1": "metal1", "ppd": "active"}
    with pytest.raises(L.ExtractError, match="maps onto no LVS net"):
        M.map_capacitance(M.parse_ext(EXT_OK), _FakeLvs(), types, "VSS")
    # just below the trivial limit: dropped, and said in the notes
    small = EXT_OK.replace('"A" 1 1000', '"A" 1 9').replace('"VSS" 10', '"VSS" 0.5')
    sec, notes, _ = M.map_capacitance(M.parse_ext(small), _FakeLvs(), types, "VSS")
    assert sec["to_ground_F"] == {} and any("dropped" in n for n in notes)
    # just above it: fails
    big = EXT_OK.replace('"A" 1 1000', '"A" 1 11').replace('"VSS" 10', '"VSS" 0.5')
    with pytest.raises(L.ExtractError):
        M.map_capacitance(M.parse_ext(big), _FakeLvs(), types, "VSS")
    # probed onto net N: node C and its coupling to the substrate both go to ground
    sec, _, m = M.map_capacitance(M.parse_ext(EXT_OK), _FakeLvs("N"), types, "VSS")
    assert m["A"] == "N" and sec["to_ground_F"]["N"] == pytest.approx(1010e-18, rel=1e-9)


def test_substrate_is_ground():
    ext = M.parse_ext(EXT_OK.replace('substrate "VSS"', 'substrate "G"'))
    sec, _, m = M.map_capacitance(ext, _FakeLvs("N"), {"m1": "metal1"}, "VSS")
    assert m["G"] == "VSS" and sec["to_ground_F"]["N"] == pytest.approx(1010e-18, rel=1e-9)


def test_unknown_tile_type_fails():
    with pytest.raises(L.ExtractError, match="tile type"):
        M.map_capacitance(M.parse_ext(EXT_OK), _FakeLvs("N"), {}, "VSS")


@pytest.mark.flow
def test_cli_fails_on_missing_input(cell, tmp_path):
    r = subprocess.run([sys.executable, "-m", "ziguard.signoff.extract", str(cell["gds"]),
                        "--lvs-netlist", str(tmp_path / "none.cir"), "--lvsdb", str(cell["lvsdb"]),
                        "--out-dir", str(tmp_path / "o"), "--subckt", EC.CELL, "--ports", ",".join(PORTS)],
                       capture_output=True, text=True, env=dict(os.environ, PYTHONPATH="src"))
    assert r.returncode != 0 and "FAIL" in r.stderr
    assert not (tmp_path / "o" / "report.json").exists()


@pytest.mark.flow
def test_cli_writes_report_and_postlayout(cell, tmp_path):
    r = subprocess.run([sys.executable, "-m", "ziguard.signoff.extract", str(cell["gds"]),
                        "--lvs-netlist", str(cell["cir"]), "--lvsdb", str(cell["lvsdb"]),
                        "--out-dir", str(tmp_path / "o"), "--subckt", EC.CELL, "--ports", ",".join(PORTS)],
                       capture_output=True, text=True, env=dict(os.environ, PYTHONPATH="src"))
    assert r.returncode == 0, r.stderr
    o = tmp_path / "o"
    rep = json.loads((o / "report.json").read_text())
    cs, ecs = load_corners(), load_extraction_corners()
    assert list(rep["corners"]) == list(cs)
    for name, c in cs.items():
        h = SUM.netlist_header(o / f"{EC.CELL}.{name}.post.spice")
        ec = ecs[c.extraction]
        assert h == {"corner": name, "extraction": ec.name, "magic_style": ec.magic_style, "column": ec.column,
                     "wiring_temp_c": c.temp_c, "feed": "both"}, (name, h)
    h = SUM.netlist_header(o / f"{EC.CELL}.{X.ONE_END}.one_end.post.spice")
    assert h is not None and h["corner"] == X.ONE_END and h["feed"] == "one_end"
    assert sorted(p.name for p in o.glob("*.post.spice")) == sorted(
        [f"{EC.CELL}.{n}.post.spice" for n in cs] + [f"{EC.CELL}.{X.ONE_END}.one_end.post.spice"])
    for name in cs:
        assert any(ln.strip().startswith(f"{name}: extraction") for ln in r.stdout.splitlines()), name


# ------------------------------------------------------------ post-layout --
def _bench(net: str) -> str:
    return f"""* bench
{P.model_lib_lines()}
{net}
X1 in g d 0 {EC.CELL}
VIN in 0 dc 1.2 ac 1
VG g 0 dc 1.2
VD d 0 dc 0.6
.control
set num_threads=1
op
print i(VIN)
ac lin 1 1e8 1e8
print imag(i(VIN))
.endc
.end
"""


def _val(out: str, key: str) -> float:
    for l in out.splitlines():
        if l.strip().lower().startswith(key):
            return float(l.split("=")[1])
    raise AssertionError(f"{key} not in ngspice output")


@pytest.mark.flow
def test_postlayout_simulates_and_differs_as_predicted(cell, extracted, tmp_path):
    """Each corner's post-layout netlist against the schematic in ngspice (the
    same model sections for both).
    DC: the rppd current path gains the IN and D networks' R from the pin to
    the rppd's terminals in series.
    AC at 100 MHz (D and G AC ground): the input gains IN's C to ground plus
    its coupling to D, less what the IN network's shared R takes: the rppd's
    (real) current i_r = 1 V / R_path lowers the MIM's top plate by
    i_r * r_x, and the MIM's current lowers the rppd's end by the same
    transfer R r_x (reciprocity), so the imaginary input current falls by
    2 * C_in * r_x / R_path, with r_x = (R(pin, mim) + R(pin, rppd) -
    R(mim, rppd)) / 2 from the network and C_in the schematic's input C.
    The corner's Magic C alone (the netlist with and without its Cpar lines)
    is exactly IN's C to ground plus its coupling to D. Each corner's figures
    are its own (slow above tt above fast, kept apart by more than the
    tolerance)."""
    out, rep = extracted
    sch = N.to_ngspice(N.parse(EC.SCHEMATIC), mos_order="dgsb")
    r_sch = P.run_ngspice(_bench(sch), tmp_path / "sch")
    i_s = abs(_val(r_sch, "i(vin)"))
    w = 2 * 3.141592653589793 * 1e8
    c_in = abs(_val(r_sch, "imag(i(vin))")) / w
    seen = {}
    for name in rep["corners"]:
        post = P.build_postlayout(cell["cir"], out / "report.json", tmp_path / f"{name}.spice", EC.CELL, PORTS,
                                  name, "both")
        assert post.startswith(P.HEADER) and f"corner={name} " in post.splitlines()[0]
        r_post = P.run_ngspice(_bench(post), tmp_path / f"post_{name}")
        i_p = abs(_val(r_post, "i(vin)"))
        sec = rep["corners"][name]
        route = sec["route_ohm"]
        d_r = route["IN"][f"{RPPD}.rppd_2"] + route["D"][f"{RPPD}.rppd_1"]
        # postsim=1 takes the contacts' share out of the rppd model's two heads
        # (rqrc / w each), which the networks hold instead
        assert 0.6 / i_p - 0.6 / i_s == pytest.approx(d_r - 2 * RQRC_OHM_M / RPPD_W_M, rel=0.01), name
        cap = sec["capacitance"]
        c_mag = cap["to_ground_F"]["IN"] + cap["coupling_F"].get("D|IN", 0.0)
        nw = R.Network.from_dict(sec["networks"]["IN"])
        pin, mim, rp = ["pin:0"], [f"{MIM}.mim_top"], [f"{RPPD}.rppd_2"]
        r_x = (nw.r(pin, mim) + nw.r(pin, rp) - nw.r(mim, rp)) / 2
        assert r_x > 0
        d_c = abs(_val(r_post, "imag(i(vin))")) / w - c_in
        assert d_c == pytest.approx(c_mag - 2 * c_in * r_x / (0.6 / i_p), rel=0.01, abs=0), name
        no_c = "\n".join(ln for ln in post.splitlines() if not ln.startswith("Cpar"))
        c_no = abs(_val(P.run_ngspice(_bench(no_c), tmp_path / f"noc_{name}"), "imag(i(vin))")) / w
        assert c_in + d_c - c_no == pytest.approx(c_mag, rel=1e-3, abs=0), name
        seen[name] = d_r
    assert seen["slow"] > 1.1 * seen["tt"] > 1.21 * seen["fast"]


@pytest.mark.flow
def test_postlayout_nets_are_networks_and_one_end_equals_both_here(cell, extracted, tmp_path):
    """Every net's terminals on nodes of their own joined by the network's
    resistors; each net has one pin, so the one-end-fed netlist differs from
    the both-fed one in its header only."""
    out, rep = extracted
    both = P.build_postlayout(cell["cir"], rep, tmp_path / "b.spice", EC.CELL, PORTS, "tt", "both")
    one = P.build_postlayout(cell["cir"], rep, tmp_path / "o.spice", EC.CELL, PORTS, "tt", "one_end")
    assert both.splitlines()[0].endswith("feed=both") and one.splitlines()[0].endswith("feed=one_end")
    assert both.splitlines()[1:] == one.splitlines()[1:]
    rlines = [ln.split() for ln in both.splitlines() if ln.startswith(P.WIRING_PREFIX)]
    nws = {n: R.Network.from_dict(d) for n, d in rep["corners"]["tt"]["networks"].items()}
    assert len(rlines) == sum(len(nw.resistors) for nw in nws.values())
    for net, nw in nws.items():
        for t in ROUTES[net]:
            node = f"{net}__{t.replace('$', '_').replace('.', '_')}"
            # the written resistors give the network's route R from the pin (the port node)
            edges = [(a, b, float(r)) for _, a, b, r in rlines]
            assert R.r_eff(edges, {net}, {node}) == pytest.approx(
                rep["corners"]["tt"]["route_ohm"][net][t], rel=1e-5), (net, t)
    # the device lines use the terminal nodes, never the net itself, except the bulk terminals
    mos = next(ln for ln in both.splitlines() if ln.startswith("XMn_4"))
    assert mos.split()[1:5] == ["D___4_D", "G___4_G", "VSS___4_S", "VSS"]


@pytest.mark.flow
def test_postlayout_rejects_bad_report(cell, extracted, tmp_path):
    out, rep = extracted

    def fails(bad, ports=PORTS, corner="tt", feed="both", match=None):
        with pytest.raises(P.PostLayoutError, match=match):
            P.build_postlayout(cell["cir"], bad, tmp_path / "p.spice", EC.CELL, ports, corner, feed)

    def copy():
        return json.loads(json.dumps(rep))

    bad = copy()
    del bad["corners"]["tt"]["capacitance"]
    fails(bad)
    fails(rep, corner="typical")                          # no such corner
    fails(rep, feed="middle")
    bad = copy()                                          # a resistor to a port the network lacks
    bad["corners"]["tt"]["networks"]["IN"]["resistors"].append(["pin:0", "$9.X", 1.0])
    fails(bad, match="unknown ports")
    bad = copy()                                          # a terminal with no port and no reason
    nw = bad["corners"]["tt"]["networks"]["IN"]
    nw["ports"].remove(f"{RPPD}.rppd_2")
    nw["resistors"] = [r for r in nw["resistors"] if f"{RPPD}.rppd_2" not in r[:2]]
    fails(bad, match="no port")
    bad = copy()                                          # a garbled network section
    bad["corners"]["tt"]["networks"]["D"]["resistors"] = [["pin:0", "x"]]
    fails(bad, match="garbled")
    bad = copy()
    bad["corners"]["tt"]["networks"]["D"]["resistors"][0][2] = 0.0
    fails(bad, match="ohm")
    bad = copy()
    bad["corners"]["tt"]["networks"]["NOPE"] = dict(bad["corners"]["tt"]["networks"]["D"], net="NOPE")
    fails(bad, match="not in the LVS netlist")
    fails(rep, ports=["IN", "G", "D"])


def test_run_ngspice_error_raises(tmp_path):
    with pytest.raises(P.PostLayoutError):
        P.run_ngspice("* bad\nX1 a b nosuchsubckt\n.op\n.end\n", tmp_path)


# ------------------------------------------- devices the LVS combined -------
@pytest.mark.flow
def test_combined_esd_devices_keep_every_stripe_as_a_port(tmp_path):
    """Three dual-diode fingers side by side on shared Metal3 straps: the kit's
    LVS writes each diode kind as one device with m=3. LvsDb.terminals() must
    give that device's PAD terminal on all three stripes (the first drawn one
    only would make the route R one stripe's); the stripes' places come
    independently from the leaf's ports and the instances' offsets."""
    from ziguard.cells.diode import dual_diode_finger, dual_diode_test_cell
    kit = get_kit()
    ly = db.Layout()
    ly.dbu = 0.001
    one, spice1 = dual_diode_test_cell(ly, kit, {}, name="zg_x1")
    pitch = one.bbox().width()
    top = ly.create_cell("zg_x3")
    for k in range(3):
        top.insert(db.CellInstArray(one.cell_index(), db.Trans(db.Vector(k * pitch, 0))))
    top.flatten(True)
    gds = tmp_path / "zg_x3.gds"
    out = db.Layout()
    out.dbu = 0.001
    t = out.create_cell("zg_x3")
    t.copy_tree(top)
    out.write(str(gds))
    leaf = dual_diode_finger(db.Layout(), kit, {})
    devs = [ln for ln in spice1.splitlines() if ln.startswith("D")]
    sp = tmp_path / "zg_x3.spice"
    sp.write_text(".SUBCKT zg_x3 PAD VDD VSS\n" + "\n".join(
        f"{d.split()[0]}_{k} {' '.join(d.split()[1:])}" for k in range(3) for d in devs) + "\n.ENDS\n")
    cir, lvsdb = _lvs(gds, sp, tmp_path / "lvs")
    # terminals() alone, on the LVS database (the layer identification that
    # LvsDb's constructor also does is tested on the extraction test cell)
    lvs = L.LvsDb.__new__(L.LvsDb)
    lvs.l2n = db.LayoutVsSchematic()
    lvs.l2n.read(str(lvsdb))
    lvs.circuit = lvs.l2n.netlist().circuit_by_name("zg_x3")
    assert lvs.circuit is not None
    esd = [t_ for t_ in lvs.terminals() if t_[1].startswith("diodev") and t_[2] == "E"]
    assert {t_[1] for t_ in esd} == {"diodevdd_2kv", "diodevss_2kv"}
    want = sorted((p.box.center().x + k * pitch) for k in range(3) for p in leaf.ports["PAD"])
    got = []
    for _, cls, _, net, shapes in esd:
        assert net == "PAD"
        polys = [p for r in shapes.values() for p in r.each()]
        assert len(polys) == 3, (cls, len(polys))
        got += [p.bbox().center().x for p in polys]
    # each port sits on its own stripe (within the stripe's half width)
    half = min(p.box.width() for p in leaf.ports["PAD"]) // 2
    got.sort()
    assert len(got) == len(want) and all(abs(g - w) <= half for g, w in zip(got, want)), (got, want)
