"""Parasitic extraction (Magic C, Magic/KLayout R), node mapping, post-layout netlist."""
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ziguard import netlist as N
from ziguard.kit import get_kit, um
from ziguard.signoff import extract as X
from ziguard.signoff import lvsdb as L
from ziguard.signoff import magic as M
from ziguard.signoff import rnet as R
from ziguard import stack as S
from ziguard.signoff import postlayout as P

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import extract_cell as EC  # noqa: E402

PORTS = ["IN", "G", "D", "VSS"]


def _lvs(gds: Path, spice: Path, run_dir: Path) -> tuple[Path, Path]:
    kit = get_kit()
    py = os.environ.get("PYTHON_EXE", sys.executable)
    subprocess.run([py, str(kit.run_lvs), f"--layout={gds}", f"--netlist={spice}",
                    f"--run_dir={run_dir}", "--run_mode=deep"], capture_output=True, timeout=600)
    cir, lvsdb = run_dir / f"{gds.stem}_extracted.cir", run_dir / f"{gds.stem}.lvsdb"
    assert cir.is_file() and lvsdb.is_file(), "LVS wrote no extracted netlist or database"
    return cir, lvsdb


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    d = tmp_path_factory.mktemp("extract_cell")
    gds, sp = EC.write(d)
    cir, lvsdb = _lvs(gds, sp, d / "lvs")
    l = db.LayoutVsSchematic()
    l.read(str(lvsdb))
    xr = l.xref()
    pairs = list(xr.each_circuit_pair())
    assert pairs and all(str(p.status()) == "Match" for p in pairs), "test cell does not match LVS"
    return {"dir": d, "gds": gds, "sch": sp, "cir": cir, "lvsdb": lvsdb}


@pytest.fixture(scope="module")
def extracted(cell):
    out = cell["dir"] / "x"
    rep = X.extract(cell["gds"], cell["cir"], cell["lvsdb"], out, EC.CELL, PORTS)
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
@pytest.mark.flow
def test_report_sections(extracted):
    out, rep = extracted
    assert json.loads((out / "report.json").read_text()) == rep
    for k in ("capacitance", "resistance", "tools", "notes"):
        assert k in rep
    c = rep["capacitance"]["to_ground_F"]
    assert set(c) == {"IN", "G", "D"}
    # IN carries the 200 um Metal3 wire: at least its hand estimate / 1.5
    est = S.wire_cap_estimate(S.kit_stack(get_kit()), "Metal3", EC.LONG_WIRE_W_UM, EC.LONG_WIRE_L_UM)
    assert c["IN"] > est["with_fringe_F"] / 1.5
    ohm = rep["resistance"]["ohm"]
    # every non-bulk terminal has a figure and a tool
    assert set(ohm["IN"]) == {"$1.mim_top", "$2.rppd_2"}
    assert set(ohm["G"]) == {"$3.C", "$4.G"} and set(ohm["D"]) == {"$2.rppd_1", "$4.D"}
    assert "$4.B" not in ohm.get("VSS", {})
    # the IN route holds the long wire: at least sheet x squares
    kl = rep["resistance"]["klayout_ohm"]["IN"]["$2.rppd_2"]
    assert kl > S.wire_res_estimate(S.kit_stack(get_kit()), "Metal3", EC.LONG_WIRE_W_UM, EC.LONG_WIRE_L_UM)
    assert rep["resistance"]["tool_per_terminal"]["G"]["$3.C"] == "klayout.pex RNetExtractor"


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


@pytest.mark.flow
def test_cli_writes_report_and_postlayout(cell, tmp_path):
    r = subprocess.run([sys.executable, "-m", "ziguard.signoff.extract", str(cell["gds"]),
                        "--lvs-netlist", str(cell["cir"]), "--lvsdb", str(cell["lvsdb"]),
                        "--out-dir", str(tmp_path / "o"), "--subckt", EC.CELL, "--ports", ",".join(PORTS)],
                       capture_output=True, text=True, env=dict(os.environ, PYTHONPATH="src"))
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "o" / "report.json").is_file()
    assert (tmp_path / "o" / f"{EC.CELL}.post.spice").read_text().startswith("* post-layout")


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
    out, rep = extracted
    post = P.build_postlayout(cell["cir"], out / "report.json", tmp_path / "post.spice", EC.CELL, PORTS)
    sch = N.to_ngspice(N.parse(EC.SCHEMATIC), mos_order="dgsb")
    r_sch = P.run_ngspice(_bench(sch), tmp_path / "sch")
    r_post = P.run_ngspice(_bench(post), tmp_path / "post")
    # DC: the rppd current path gains the IN and D star resistors in series
    i_s, i_p = abs(_val(r_sch, "i(vin)")), abs(_val(r_post, "i(vin)"))
    ohm = rep["resistance"]["ohm"]
    d_r = ohm["IN"]["$2.rppd_2"] + ohm["D"]["$2.rppd_1"]
    assert 0.6 / i_p - 0.6 / i_s == pytest.approx(d_r, rel=0.1)
    # AC at 100 MHz: the input gains IN's C to ground plus its coupling to D (AC ground)
    w = 2 * 3.141592653589793 * 1e8
    d_c = (abs(_val(r_post, "imag(i(vin))")) - abs(_val(r_sch, "imag(i(vin))"))) / w
    cap = rep["capacitance"]
    pred = cap["to_ground_F"]["IN"] + cap["coupling_F"].get("D|IN", 0.0)
    assert d_c == pytest.approx(pred, rel=0.05)


@pytest.mark.flow
def test_postlayout_rejects_bad_report(cell, extracted, tmp_path):
    out, rep = extracted
    bad = json.loads(json.dumps(rep))
    del bad["capacitance"]
    with pytest.raises(P.PostLayoutError):
        P.build_postlayout(cell["cir"], bad, tmp_path / "p.spice", EC.CELL, PORTS)
    bad = json.loads(json.dumps(rep))
    bad["resistance"]["ohm"]["IN"]["$9.X"] = 1.0
    with pytest.raises(P.PostLayoutError):
        P.build_postlayout(cell["cir"], bad, tmp_path / "p.spice", EC.CELL, PORTS)
    with pytest.raises(P.PostLayoutError):
        P.build_postlayout(cell["cir"], rep, tmp_path / "p.spice", EC.CELL, ["IN", "G", "D"])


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
