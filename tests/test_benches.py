"""The ngspice benches: parsing and failure handling without ngspice, then the
benches on the hand-written spine schematic (tests/cases/bench_spine_schematic.spice)
checked against independent figures: hand formulas from the kit's model
files, and separate small simulations. The benches read an extraction folder
with one netlist per corner; here it holds copies of the schematic with the
extraction's header line (tests/cases/post_corners.py)."""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import post_corners  # noqa: E402
from ziguard.benches import __main__ as cli
from ziguard.benches import cesd, common, dut, hbm, leakage, ramp, tau
from ziguard.benches.common import BenchError
from ziguard.kit import get_kit

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "bench_spine_schematic.spice"
DESIGN = ROOT / "designs" / "spine.yaml"
SETTINGS = common.load_design(DESIGN)
TT = common.select_corners(["tt"])[0]


# =============================== no simulator ===================================
def test_parse_measurements_by_name():
    out = "noise\nZGMEAS a 1.5e-3\nZGMEAS B -2\n"
    assert common.parse_measurements(out, ["a", "b"]) == {"a": 1.5e-3, "b": -2.0}


@pytest.mark.parametrize("text", [
    "ZGMEAS a 1\n",                       # b missing
    "ZGMEAS a 1\nZGMEAS b\n",             # empty value (a failed meas echoes nothing)
    "ZGMEAS a 1\nZGMEAS b $&b\n",         # unexpanded
    "ZGMEAS a 1\nZGMEAS b nan\n",         # not finite
    "ZGMEAS a 1\nZGMEAS b 2\nZGMEAS a 3\n",  # twice
    "",                                    # no measurement at all
])
def test_garbled_measurements_raise(text):
    with pytest.raises(BenchError):
        common.parse_measurements(text, ["a", "b"])


@pytest.mark.parametrize("log", ["Error: no such vector v(x)", "meas tran x max v(a) failed!",
                                 "doAnalyses: TRAN:  Timestep too small", "Error: unknown subckt: xx"])
def test_error_lines_raise(log):
    with pytest.raises(BenchError):
        common.check_log("ok\n" + log + "\nmore\n")


def test_read_subckt_and_ports(tmp_path):
    sub = common.read_subckt(NETLIST, "spine")
    assert [p.upper() for p in sub.ports] == ["PAD", "T", "VDD", "VSS"]
    common.check_ports(sub)
    with pytest.raises(BenchError):
        common.read_subckt(tmp_path / "missing.spice", "spine")
    with pytest.raises(BenchError):
        common.read_subckt(NETLIST, "nosuchcell")
    f = tmp_path / "noport.spice"
    f.write_text(".subckt spine PAD VDD VSS\nR1 PAD VSS 1\n.ends spine\n")
    with pytest.raises(BenchError):
        common.check_ports(common.read_subckt(f, "spine"))
    f.write_text(".subckt spine PAD T VDD VSS\nR1 PAD VSS 1\n")
    with pytest.raises(BenchError):
        common.read_subckt(f, "spine")


def test_instance_connects_ports_by_name(tmp_path):
    f = tmp_path / "order.spice"
    f.write_text(".subckt cell VSS PAD VDD T\nR1 PAD VSS 1\n.ends cell\n")
    sub = common.read_subckt(f, "cell")
    line = common.instance_line(sub, "X1", {"PAD": "p", "T": "t", "VDD": "v", "VSS": "0"})
    assert line == "X1 0 p v t cell"


def test_design_and_corner_inputs(tmp_path):
    assert SETTINGS.f0_hz == 2.44e9 and SETTINGS.pad_bias_v == 0.5 and SETTINGS.lesd_q == 10.0
    bad = tmp_path / "bad.yaml"
    bad.write_text("design: x\nbench: {pad_bias_v: 0.5}\n")
    with pytest.raises(BenchError):
        common.load_design(bad)
    with pytest.raises(BenchError):
        common.load_design(tmp_path / "missing.yaml")
    with pytest.raises(BenchError):
        common.select_corners(["tt", "nokit_corner"])
    names = [c.name for c in common.select_corners(None)]
    assert names == ["tt", "slow", "fast"]
    cs = common.load_corners()
    assert (cs["slow"].temp_c, cs["slow"].vdd_v, cs["fast"].temp_c, cs["fast"].vdd_v) == (125, 1.08, -40, 1.32)
    assert [cs[c].extraction for c in ("tt", "slow", "fast")] == ["typical", "high_rc", "low_rc"]
    with pytest.raises(BenchError):                       # a bad corners file is a BenchError here
        common.load_corners(tmp_path / "missing.yaml")


def test_gate_peak_takes_the_right_extreme_in_both_orders():
    # the largest magnitude of either sign, in both modes; unequal extremes in
    # both orders, so taking the smaller one (min for max) fails
    for mode in ("ps", "ns"):
        assert hbm.gate_peak(mode, 6.0, -1.0) == 6.0
        assert hbm.gate_peak(mode, 1.0, -6.0) == 6.0
        assert hbm.gate_peak(mode, 2.0, 0.5) == 2.0
        assert hbm.gate_peak(mode, -0.5, -2.0) == 2.0
    with pytest.raises(BenchError):
        hbm.gate_peak("pd", 1.0, -1.0)
    with pytest.raises(BenchError):
        hbm.gate_peak("ps", -1.0, 1.0)


def test_spice_numbers():
    assert dut.spice_number("200u") == pytest.approx(2e-4)
    assert dut.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert dut.spice_number("10.2f") == pytest.approx(1.02e-14)
    assert dut.spice_number("3e-6") == pytest.approx(3e-6)
    with pytest.raises(BenchError):
        dut.spice_number("abc")


def test_find_clamp_on_schematic():
    info = dut.find_clamp(common.read_subckt(NETLIST, "spine"))
    assert sorted(d.name for d in info.devices) == ["XMC1", "XMC2"]
    assert info.gate_net == "G"
    assert info.w_total == pytest.approx(400e-6)


STAR = """.subckt post PAD T VDD VSS
XM1 D1 G_1 VSS_1 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XM2 VSS_2 G_2 D2 VSS sg13_lv_nmos w=100u l=0.13u ng=10 m=2
XM3 GX X VSS_3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4 GX X VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
R1 VSS VSS_1 0.2
R2 VSS VSS_2 0.3
R3 VSS VSS_3 0.4
R4 GX G_1 1.5
R5 GX G_2 2.5
XR6 VDD_W D1 VSS rppd w=20u l=0.5u
XR7 VDD D2_W VSS rppd w=20u l=0.5u
R8 VDD VDD_W 0.1
R9 D2_W D2 0.2
C1 PAD VSS 10f
.ends post
"""


def test_find_clamp_through_wire_resistor_stars(tmp_path):
    f = tmp_path / "star.spice"
    f.write_text(STAR)
    sub = common.read_subckt(f, "post")
    info = dut.find_clamp(sub)
    assert sorted(d.name for d in info.devices) == ["XM1", "XM2"]
    assert info.w_total == pytest.approx(300e-6)        # m=2 counted
    assert info.gate_net == "GX"
    body, am = dut.instrument_clamp(sub, info)
    # the ammeter sits on the VSS-side terminal: source of XM1, drain of XM2
    assert "XM1 D1 G_1 zgcl0 VSS" in "\n".join(body)
    assert "XM2 zgcl1 G_2 D2 VSS" in "\n".join(body)
    assert f"{am[0]} zgcl0 VSS_1 0" in body and f"{am[1]} zgcl1 VSS_2 0" in body


def test_no_clamp_raises(tmp_path):
    f = tmp_path / "noclamp.spice"
    f.write_text(".subckt c PAD T VDD VSS\nR1 PAD VSS 1\n.ends c\n")
    with pytest.raises(BenchError):
        dut.find_clamp(common.read_subckt(f, "c"))
    # without the clamp fingers the inverter's nmos (drain on G, not on VDD) is not taken
    f.write_text(re.sub(r"^XMC\d.*$", "", NETLIST.read_text(), flags=re.M))
    with pytest.raises(BenchError, match="no clamp device"):
        dut.find_clamp(common.read_subckt(f, "spine"))


def test_l_esd_equations():
    w0 = SETTINGS.w0
    l_eq, l_esd = cesd.l_from_c(60e-15, 5e-15, w0)
    assert l_eq == pytest.approx(1 / (w0 ** 2 * 60e-15))
    # L_ESD - 1/(w0^2 C_MT) = L_eq (equation 2), and L_eq resonates C_ESD at f0 (equation 1)
    assert l_esd - 1 / (w0 ** 2 * 5e-15) == pytest.approx(l_eq)
    assert 1 / (2 * math.pi * math.sqrt(l_eq * 60e-15)) == pytest.approx(SETTINGS.f0_hz)
    # a larger capacitance needs a smaller inductor (sense)
    assert cesd.l_from_c(120e-15, 5e-15, w0)[0] < l_eq


def test_lesd_series_r_from_q():
    lines = common.lesd_lines(SETTINGS, 100e-9)
    r = float(re.search(r"Rzgesd \S+ \S+ (\S+)", lines).group(1))
    assert r == pytest.approx(SETTINGS.w0 * 100e-9 / SETTINGS.lesd_q, rel=1e-5)
    for bad in (0.0, -1e-9, float("nan")):
        with pytest.raises(BenchError):
            common.lesd_lines(SETTINGS, bad)


def test_parallel_failure_names_the_job():
    def bad():
        raise BenchError("boom")
    with pytest.raises(BenchError, match="slow: BenchError: boom"):
        common.run_parallel({"tt": lambda: 1, "slow": bad}, 2)


def test_tran_dantenna_copy_reads_the_kit():
    text = common.tran_dantenna_lines(get_kit())
    assert ".subckt zg_dantenna_tran" in text and "tt=0" in text
    assert "zg_darea_tran" in text and re.search(r"tt=7", text) is None


# =============================== ngspice runs ===================================
def _run_deck(tmp_path, deck, expect, **kw):
    return common.run_deck(deck, tmp_path / "run", expect, **kw)


@pytest.mark.flow
def test_deck_without_measurement_raises(tmp_path):
    deck = "* nothing\nR1 a 0 1\nV1 a 0 1\n" + common.control(["op", "echo hello"])
    with pytest.raises(BenchError, match="no measurement"):
        _run_deck(tmp_path, deck, ["x"])


@pytest.mark.flow
def test_missing_simulator_and_timeout_raise(tmp_path):
    deck = "* t\nR1 a 0 1\nV1 a 0 1\n" + common.control(["op", common.echo("i1", "-i(v1)")])
    with pytest.raises(BenchError, match="not found"):
        common.run_deck(deck, tmp_path / "a", ["i1"], ngspice="ngspice-nokit")
    with pytest.raises(BenchError, match="timed out"):
        common.run_deck(deck, tmp_path / "b", ["i1"], timeout_s=1e-3)
    r = common.run_deck(deck, tmp_path / "c", ["i1"])
    assert r.values["i1"] == pytest.approx(1.0)
    with pytest.raises(BenchError, match="not empty"):
        common.run_deck(deck, tmp_path / "c", ["i1"])          # one run per folder


@pytest.mark.flow
def test_meas_extremes_in_both_orders(tmp_path):
    # the max/min measurements the benches use, on waveforms with the large
    # excursion first and last
    for k, pwl in enumerate(["0 0 1n 3 2n -1 3n 0", "0 0 1n -1 2n 3 3n 0"]):
        deck = "\n".join([f"* order {k}", f"V1 a 0 pwl({pwl})", "R1 a 0 1",
                          common.control(["tran 0.01n 3n", "meas tran vmx max v(a)",
                                          "meas tran vmn min v(a)", common.echo("vmx"),
                                          common.echo("vmn")])])
        v = common.run_deck(deck, tmp_path / f"r{k}", ["vmx", "vmn"]).values
        assert v["vmx"] == pytest.approx(3.0, rel=1e-3) and v["vmn"] == pytest.approx(-1.0, rel=1e-3)
        assert hbm.gate_peak("ps", v["vmx"], v["vmn"]) == pytest.approx(3.0, rel=1e-3)
        assert hbm.gate_peak("ns", v["vmx"], v["vmn"]) == pytest.approx(3.0, rel=1e-3)


@pytest.mark.flow
def test_crashing_netlist_raises(tmp_path):
    f = tmp_path / "crash.spice"
    f.write_text(NETLIST.read_text().replace("CPAD PAD VSS 10.2f", "XBAD PAD VSS nosuchmodel_nokit"))
    with pytest.raises(BenchError):
        cesd.run_corner(f, "spine", TT, SETTINGS, tmp_path / "runs", True)
    with pytest.raises(BenchError):
        hbm.run_corner(f, "spine", TT, SETTINGS, "ps", 100e-9, tmp_path / "runs", True)


@pytest.mark.flow
def test_cli_missing_netlist_fails(tmp_path):
    # no extraction folder at all; then a folder without tt's netlist
    args = ["--subckt", "spine", "--design-yaml", str(DESIGN), "--corners", "tt", "--short"]
    r = subprocess.run([sys.executable, "-m", "ziguard.benches", str(tmp_path / "none"), *args,
                        "--out", str(tmp_path / "o")], capture_output=True, text=True, env=_env(), cwd=ROOT)
    assert r.returncode != 0 and "extraction folder not found" in r.stderr
    assert not list((tmp_path / "o").glob("*.json")) if (tmp_path / "o").exists() else True
    ext = post_corners.write(tmp_path / "x")
    (ext / "spine.tt.post.spice").unlink()
    r = subprocess.run([sys.executable, "-m", "ziguard.benches", str(ext), *args, "--out", str(tmp_path / "o2"),
                        "--benches", "cesd"], capture_output=True, text=True, env=_env(), cwd=ROOT)
    assert r.returncode != 0 and "spine.tt.post.spice" in r.stderr
    assert not (tmp_path / "o2" / "cesd.json").exists()
    assert "post-layout netlist not found" in (tmp_path / "o2" / "cesd.error.txt").read_text()


def _env():
    import os
    return dict(os.environ, PYTHONPATH=str(ROOT / "src"))


@pytest.mark.flow
def test_cli_one_failing_bench_fails_the_run(tmp_path):
    # a netlist with no clamp device: cesd and HBM run, ramp and leakage cannot
    txt = NETLIST.read_text()
    txt = re.sub(r"^XMC\d.*$", "", txt, flags=re.M)
    ext = post_corners.write(tmp_path / "x", txt)
    r = subprocess.run([sys.executable, "-m", "ziguard.benches", str(ext), "--subckt", "spine",
                        "--design-yaml", str(DESIGN), "--out", str(tmp_path / "o"), "--corners", "tt",
                        "--short"], capture_output=True, text=True, env=_env(), cwd=ROOT)
    assert r.returncode != 0
    assert (tmp_path / "o" / "cesd.json").is_file()
    assert not (tmp_path / "o" / "ramp.json").exists()
    assert (tmp_path / "o" / "ramp.error.txt").is_file()


# ---- the short form of every bench on the spine schematic, all three corners ----
@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("benches")
    ext = post_corners.write(tmp_path_factory.mktemp("extract"))
    r = subprocess.run([sys.executable, "-m", "ziguard.benches", str(ext), "--subckt", "spine",
                        "--design-yaml", str(DESIGN), "--out", str(out), "--short", "--workers", "2",
                        "--spice-view", str(NETLIST)],
                       capture_output=True, text=True, env=_env(), cwd=ROOT, timeout=900)
    assert r.returncode == 0, r.stderr
    docs = {b: json.loads((out / f"{b}.json").read_text()) for b in cli.BENCHES}
    docs["_stdout"] = r.stdout
    docs["_extract"] = ext
    return docs


@pytest.mark.flow
def test_short_run_json_shape(short_run):
    rows = {"cesd": "cesd", "hbm_ps": "hbm_gate_peak_ps", "hbm_ns": "hbm_gate_peak_ns",
            "ramp": "ramp_clamp_peak", "leakage": "clamp_leakage"}
    ext = short_run["_extract"]
    for b, row in [*rows.items(), ("sharing", "sweep_finger_sharing")]:
        # each corner ran on its own netlist, whose header the document records
        d = short_run[b]
        assert d["bench"] == b and d["design"] == "spine" and "netlist" not in d
        assert set(d["netlists"]) == {"tt", "slow", "fast"}, b
        for c, rec in d["netlists"].items():
            assert Path(rec["path"]) == ext / f"spine.{c}.post.spice", (b, c)
            h = post_corners.FIELDS[c]
            assert rec["header"] == {**h, "wiring_temp_c": float(h["wiring_temp_c"]), "feed": "both"}, (b, c)
        if b == "sharing":
            continue
        assert set(d["rows"]) == {row}
        assert set(d["rows"][row]) == {"tt", "slow", "fast"}
        assert all(math.isfinite(v) for v in d["rows"][row].values())
        assert row in d["units"]
    assert set(short_run["tau"]["rows"]) == {"detector_tau"}
    assert set(short_run["tau"]["rows"]["detector_tau"]) == {"none"}
    for k in ("c_mt", "l_eq", "l_esd"):
        assert set(short_run["cesd"]["aux"][k]) == {"tt", "slow", "fast"}
    # the HBM and ramp benches used the L_ESD of the cesd bench at tt
    l_tt = short_run["cesd"]["aux"]["l_esd"]["tt"]
    for b in ("hbm_ps", "hbm_ns", "ramp", "leakage"):
        assert short_run[b]["aux"]["l_esd"] == pytest.approx(l_tt)


@pytest.mark.flow
def test_short_run_one_end_sensitivity(short_run):
    # the sharing bench's one-end run reads <subckt>.tt.one_end.post.spice; here its
    # content is the same schematic as tt's netlist, so its clamp finger currents
    # are the HBM PS bench's at tt (the same deck) and its figure theirs
    oe = short_run["sharing"]["aux"]["one_end_sensitivity"]
    assert Path(oe["netlist"]) == short_run["_extract"] / "spine.tt.one_end.post.spice"
    assert oe["header"]["feed"] == "one_end" and oe["header"]["corner"] == "tt"
    ps = short_run["hbm_ps"]["aux"]["clamp_finger_peak"]["tt"]
    assert set(oe["clamp_finger_peak"]) == set(ps) == {"XMC1", "XMC2"}
    for n, i in ps.items():
        assert oe["clamp_finger_peak"][n] == pytest.approx(i, rel=1e-6)
    assert oe["figure"] == pytest.approx(short_run["sharing"]["rows"]["sweep_finger_sharing"]["tt"], abs=1e-6)
    assert "sweep_finger_sharing" in short_run["sharing"]["rows"] and len(short_run["sharing"]["rows"]) == 2
    assert "sharing: supply joined at one end of each rail (sensitivity, not judged): tt" in short_run["_stdout"]


def _model_params(text, name):
    m = re.search(rf"\.MODEL {name} D \((.*?)\)", text, re.S | re.I)
    return {k.lower(): float(v) for k, v in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", m.group(1))}


def _esd_models():
    kit = get_kit()
    text = (kit.models / "sg13g2_esd.lib").read_text()
    area = float(re.search(r"\.subckt diodevdd_2kv.*?DEV_A=([0-9.]+)", text, re.S).group(1))
    area_ss = float(re.search(r"\.subckt diodevss_2kv.*?DEV_A=([0-9.]+)", text, re.S).group(1))
    return _model_params(text, "diodevdd_mod"), _model_params(text, "diodevss_mod"), area, area_ss


@pytest.mark.flow
def test_cesd_against_junction_formula(short_run):
    # Hand formula: the two ESD diodes' depletion capacitance cj0*A/(1+Vr/vj)^m at
    # the bias (up-diode reversed by VDD - PAD, down-diode by PAD - 0) plus the
    # schematic's pad capacitor. The gate load is not part of C_ESD. tt, 27 C.
    up, dn, a_up, a_dn = _esd_models()
    vdd, vpad = TT.vdd_v, SETTINGS.pad_bias_v
    c_up = up["cj0"] * a_up / (1 + (vdd - vpad) / up["vj"]) ** up["m"]
    c_dn = dn["cj0"] * a_dn / (1 + vpad / dn["vj"]) ** dn["m"]
    c_pad = 10.2e-15
    hand = c_up + c_dn + c_pad
    assert short_run["cesd"]["rows"]["cesd"]["tt"] == pytest.approx(hand, rel=0.05)


@pytest.mark.flow
def test_cmt_against_bare_device(tmp_path, short_run):
    # C_MT again from a separate deck holding only M_T (as in the schematic: d=T,
    # g at VDD (detector node settled high), s at G (held low by the inverter), b=VDD).
    kit = get_kit()
    deck = "\n".join(["* bare M_T", common.model_lines(kit, TT), f"Vd vdd 0 {TT.vdd_v}",
                      f"Vt t 0 dc {SETTINGS.pad_bias_v} ac 1",
                      "XM t vdd 0 vdd sg13_lv_pmos w=10u l=0.13u ng=2",
                      common.control([f"ac lin 1 {SETTINGS.f0_hz} {SETTINGS.f0_hz}",
                                      common.echo("c", "imag(-i(vt))/(2*pi*frequency)")])])
    c = common.run_deck(deck, tmp_path / "r", ["c"], kit=kit).values["c"]
    assert short_run["cesd"]["aux"]["c_mt"]["tt"] == pytest.approx(c, rel=0.05)
    # and L_ESD is the equations' value from the reported capacitances
    w0 = SETTINGS.w0
    a = short_run["cesd"]["aux"]
    cc = short_run["cesd"]["rows"]["cesd"]["tt"]
    assert a["l_esd"]["tt"] == pytest.approx(1 / (w0 ** 2 * cc) + 1 / (w0 ** 2 * a["c_mt"]["tt"]), rel=1e-6)


@pytest.mark.flow
def test_hbm_ns_against_diode_drop_plus_ir(short_run):
    # NS: the source current leaves PAD through the down-diode (VSS -> PAD). Hand
    # figure at the source's peak current I: I*rs/A plus the junction drop of the
    # level-1 model with its knee current (I = Id/(1+sqrt(Id/IKF)), Id = IS(e^(V/nVt)-1)).
    _, dn, _, a = _esd_models()
    for corner in ("tt",):
        i = -short_run["hbm_ns"]["aux"]["i_src_min"][corner]
        ikf, is_ = dn["ikf"] * a, dn["is"] * a
        y = (i / math.sqrt(ikf) + math.sqrt(i * i / ikf + 4 * i)) / 2
        vt = 1.380649e-23 * 300.15 / 1.602176634e-19
        vj = dn["n"] * vt * math.log(y * y / is_ + 1)
        hand = vj + i * dn["rs"] / a
        assert short_run["hbm_ns"]["rows"]["hbm_gate_peak_ns"][corner] == pytest.approx(hand, rel=0.10)


@pytest.mark.flow
def test_hbm_source_current_and_sense(short_run):
    for c in ("tt", "slow", "fast"):
        ps, ns = short_run["hbm_ps"]["aux"], short_run["hbm_ns"]["aux"]
        # the source delivers about V/R (0.67 A) into the network, with its sign
        assert ps["i_src_max"][c] == pytest.approx(0.6, rel=0.15)
        assert ns["i_src_min"][c] == pytest.approx(-0.6, rel=0.15)
        # PS: PAD sits one up-diode drop (plus I*rs) above the floating VDD
        assert ps["pad_vmax"][c] > ps["vdd_vmax"][c] > 0
        assert short_run["hbm_ps"]["rows"]["hbm_gate_peak_ps"][c] == ps["pad_vmax"][c]
        assert short_run["hbm_ns"]["rows"]["hbm_gate_peak_ns"][c] == -ns["pad_vmin"][c] > 0


RES_NET = """.subckt rnet PAD T VDD VSS
R1 PAD VSS 5
R2 VDD VSS 1k
R3 T VSS 1meg
XMC VDD VDD VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends rnet
"""


@pytest.mark.flow
def test_hbm_on_resistor_against_i_times_r(tmp_path):
    # PAD = I*R for a 5 Ohm network: both modes, both signs, against the source's peak
    f = tmp_path / "rnet.spice"
    f.write_text(RES_NET)
    for mode in ("ps", "ns"):
        r = hbm.run_corner(f, "rnet", TT, SETTINGS, mode, 100e-9, tmp_path / "runs", True)
        i = r["i_src_max"] if mode == "ps" else -r["i_src_min"]
        assert r["row"] == pytest.approx(5.0 * i, rel=0.10)
        assert r["row"] == pytest.approx(5.0 * 1000 / 1500, rel=0.15)


@pytest.mark.flow
def test_ramp_against_second_measurements(short_run, tmp_path):
    rp, lk = short_run["ramp"], short_run["leakage"]
    assert rp["aux"]["clamp_devices"] == ["XMC1", "XMC2"]
    for c in ("tt", "slow", "fast"):
        peak = rp["rows"]["ramp_clamp_peak"][c]
        end = rp["aux"]["clamp_at_ramp_end"][c]
        # the row is the supply's peak: not below the clamp devices' own peak,
        # which is not below their current at the ramp's end
        assert peak >= rp["aux"]["clamp_devices_peak"][c] >= end > 0
        # at the ramp's end the clamp sits at 1.2 V with its gate low: the DC leakage
        # bench measures the same devices at the same bias
        assert end == pytest.approx(lk["aux"]["clamp_devices_current"][c], rel=0.3)
        # the supply peak is at least the detector capacitor's charging current C dV/dt
        # (10 pF * 1.2 V / 1 us = 12 uA) plus the clamp, and not twice that
        cdvdt = 10e-12 * 1.2 / 1e-6
        assert cdvdt * 0.9 < peak < 2 * cdvdt + rp["aux"]["clamp_devices_peak"][c]


@pytest.mark.flow
def test_ramp_half_the_clamp_halves_the_current(tmp_path):
    # one clamp finger removed: the summed clamp current roughly halves (a bench
    # that measured one device, or double-counted, would not show this)
    f = tmp_path / "half.spice"
    f.write_text(re.sub(r"^XMC2 .*$", "", NETLIST.read_text(), flags=re.M))
    full = ramp.run_corner(NETLIST, "spine", TT, SETTINGS, 100e-9, tmp_path / "a", True)
    half = ramp.run_corner(f, "spine", TT, SETTINGS, 100e-9, tmp_path / "b", True)
    assert half["clamp_w_total"] == pytest.approx(full["clamp_w_total"] / 2)
    assert 0.35 < half["clamp_devices_peak"] / full["clamp_devices_peak"] < 0.65


@pytest.mark.flow
def test_ramp_ammeter_against_hand_wired_ammeter(tmp_path):
    # the same ramp deck on a netlist wired by hand with one 0 V source carrying
    # both clamp sources: its current must equal the bench's summed ammeters
    kit = get_kit()
    txt = NETLIST.read_text()
    txt = txt.replace("XMC1 DB1 G VSS VSS", "XMC1 DB1 G CS VSS").replace("XMC2 DB2 G VSS VSS", "XMC2 DB2 G CS VSS")
    txt = txt.replace("CPAD PAD VSS 10.2f", "CPAD PAD VSS 10.2f\nVCS CS VSS 0")
    f = tmp_path / "wired.spice"
    f.write_text(txt)
    sub = common.read_subckt(f, "spine")
    text, _ = common.dut_file(sub, kit, tran=True)
    deck, _ = ramp.deck(sub, ["vcs"], "G", TT, SETTINGS, 100e-9, True, kit)
    hand = common.run_deck(deck, tmp_path / "r", ["iclamp_pk"], kit=kit,
                           files={"dut.spice": text}).values["iclamp_pk"]
    bench = ramp.run_corner(NETLIST, "spine", TT, SETTINGS, 100e-9, tmp_path / "b", True)
    assert bench["clamp_devices_peak"] == pytest.approx(hand, rel=0.01)


@pytest.mark.flow
def test_leakage_against_bare_clamp_device(tmp_path, short_run):
    # the clamp devices' current at 1.2 V with the gate at 0, from a bare 400 um device
    kit = get_kit()
    deck = "\n".join(["* bare clamp", common.model_lines(kit, TT), "Vd d 0 1.2",
                      "XM d 0 0 0 sg13_lv_nmos w=400u l=0.13u ng=40",
                      common.control(["op", common.echo("i", "-i(vd)")])])
    i = common.run_deck(deck, tmp_path / "r", ["i"], kit=kit).values["i"]
    lk = short_run["leakage"]
    assert lk["aux"]["clamp_devices_current"]["tt"] == pytest.approx(i, rel=0.3)
    # the row (all current into VDD) holds the clamp's share and is not far above it
    row = lk["rows"]["clamp_leakage"]["tt"]
    assert lk["aux"]["clamp_devices_current"]["tt"] <= row < 3 * i
    # hotter is leakier: the 125 C corner above the -40 C one
    assert lk["rows"]["clamp_leakage"]["slow"] > lk["rows"]["clamp_leakage"]["fast"]


@pytest.mark.flow
def test_cesd_full_form_band(tmp_path):
    # the full form also sweeps 2.4-2.5 GHz: its max and min bracket the f0 value
    r = cesd.run_corner(NETLIST, "spine", TT, SETTINGS, tmp_path / "runs", False)
    assert r["cesd_band_min"] <= r["cesd"] <= r["cesd_band_max"]
    assert r["cesd_band_max"] < 1.05 * r["cesd_band_min"]     # junctions: flat over the band


@pytest.mark.flow
def test_hbm_ps_pad_above_vdd_by_at_most_a_diode_at_full_current(short_run):
    # PS: PAD - VDD is the up-diode's drop; it cannot exceed the drop at the
    # source's peak current (I*rs/A plus a junction drop well under 1.5 V)
    up, _, a, _ = _esd_models()
    for c in ("tt", "slow", "fast"):
        ps = short_run["hbm_ps"]["aux"]
        bound = ps["i_src_max"][c] * up["rs"] / a + 1.5
        assert 0 < ps["pad_vmax"][c] - ps["vdd_vmax"][c] < bound


@pytest.mark.flow
def test_ramp_on_a_star_wired_copy(tmp_path):
    # the schematic with wire resistors added as an extraction writes them (a star
    # per net: the clamp sources and gates reach VSS and G through a few ohms):
    # the bench still finds both clamp devices, and the current barely moves
    txt = NETLIST.read_text()
    txt = txt.replace("XMC1 DB1 G VSS VSS", "XMC1 DB1 G__1 VSS__1 VSS")
    txt = txt.replace("XMC2 DB2 G VSS VSS", "XMC2 DB2 G__2 VSS__2 VSS")
    txt = txt.replace("CPAD PAD VSS 10.2f", "CPAD PAD VSS 10.2f\nRw1 VSS VSS__1 5\nRw2 VSS VSS__2 6\n"
                      "Rw3 G G__1 40\nRw4 G G__2 35")
    f = tmp_path / "star.spice"
    f.write_text(txt)
    star = ramp.run_corner(f, "spine", TT, SETTINGS, 100e-9, tmp_path / "a", True)
    base = ramp.run_corner(NETLIST, "spine", TT, SETTINGS, 100e-9, tmp_path / "b", True)
    assert star["clamp_devices"] == ["XMC1", "XMC2"] and star["gate_net"] == "G"
    assert star["row"] == pytest.approx(base["row"], rel=0.3)


# =============================== the use-case-1 network: checks of each bench ===========
def test_hbm_tester_start_within_one_percent_both_sides_and_signs():
    for v in (1000.0, -1000.0):
        hbm.check_start(v, v)
        hbm.check_start(v * 1.0099, v)
        hbm.check_start(v * 0.9901, v)
        for bad in (v * 1.0101, v * 0.9899, 0.134 * v, -v, 0.0):
            with pytest.raises(BenchError):
                hbm.check_start(bad, v)


def test_hbm_stop_time_reached():
    hbm.check_reached(1e-6, 1e-6)
    for bad in (0.999e-6, 6e-11):
        with pytest.raises(BenchError):
            hbm.check_reached(bad, 1e-6)


@pytest.mark.parametrize("a,b,ok", [(1.0, 1.021, False), (1.021, 1.0, False),
                                    (1.0, 1.019, True), (1.019, 1.0, True),
                                    (4.0, 4.0, True), (-1.0, -1.021, False), (0.0, 1.0, False)])
def test_hbm_convergence_comparison_both_orders(a, b, ok):
    assert hbm.relative_change(a, b) == hbm.relative_change(b, a)
    if ok:
        assert hbm.check_convergence(a, b) <= 0.02
    else:
        with pytest.raises(BenchError):
            hbm.check_convergence(a, b)


def test_finger_peaks_on_unequal_currents_in_both_orders():
    fingers = [{"name": "XA", "kind": "clamp", "meas": "cl0"}, {"name": "XB", "kind": "clamp", "meas": "cl1"},
               {"name": "XD", "kind": "diode_down", "meas": "di0"}]
    for a, b in ((0.3, 0.1), (0.1, 0.3)):
        v = {"cl0_max": a, "cl0_min": -0.01, "cl1_max": b, "cl1_min": 0.0,
             "di0_max": 1e-4, "di0_min": -0.6}
        f = hbm.finger_peaks(v, fingers)
        assert (f["XA"]["peak"], f["XB"]["peak"]) == (a, b)
        assert f["XD"]["peak"] == 0.6 and f["XD"]["i_min"] == -0.6 and f["XD"]["i_max"] == 1e-4
    with pytest.raises(BenchError):           # swapped extremes
        hbm.finger_peaks({"cl0_max": -1.0, "cl0_min": 1.0}, fingers[:1])
    with pytest.raises(KeyError):             # a missing measurement is no zero
        hbm.finger_peaks({"cl0_max": 1.0}, fingers[:1])


def test_esd_diode_ammeters_on_the_pad_side_pin(tmp_path):
    sub = common.read_subckt(NETLIST, "spine")
    body, diodes, names = dut.instrument_diodes(sub.body)
    assert [(d.name, d.direction, d.pad_node) for d in diodes] == [("XDUP", "up", "PAD"), ("XDDN", "down", "PAD")]
    assert "XDUP VDD zgdi0 VSS diodevdd_2kv" in body and "XDDN VDD zgdi1 VSS diodevss_2kv" in body
    assert f"{names[0]} PAD zgdi0 0" in body and f"{names[1]} PAD zgdi1 0" in body
    # the 4kv forms and a post-layout line with parameters; D lines are not ngspice's form
    b2, d2, _ = dut.instrument_diodes(["X1 vdd_1 pad_3 vss diodevss_4kv m=2", "D1 VDD PAD VSS diodevdd_2kv"])
    assert [d.name for d in d2] == ["X1"] and b2[0] == "X1 vdd_1 zgdi0 vss diodevss_4kv m=2"
    with pytest.raises(BenchError):
        dut.instrument_diodes(["X1 PAD VSS diodevdd_2kv"])


def test_ramp_stimulus_check_both_sides():
    ramp.check_stimulus(0.0, 1.2, 1.2e-6, 1.2e-6)
    ramp.check_stimulus(0.00099, 1.20099, 1.2e-6, 1.2e-6)
    ramp.check_stimulus(-0.00099, 1.19901, 1.2e-6, 1.2e-6)
    for v0, ve, te in ((0.00101, 1.2, 1.2e-6), (-0.00101, 1.2, 1.2e-6), (0.0, 1.20101, 1.2e-6),
                       (0.0, 1.19899, 1.2e-6), (0.0, 1.1, 1.2e-6), (0.0, 1.2, 1.1e-6)):
        with pytest.raises(BenchError):
            ramp.check_stimulus(v0, ve, te, 1.2e-6)


@pytest.mark.parametrize("log", ["Note: Transient op started\nNote: Transient op finished successfully",
                                 "Warning: source stepping failed", "doAnalyses: iteration limit reached",
                                 "op simulation(s) aborted"])
def test_leakage_failed_operating_point_logs_fail(log):
    with pytest.raises(BenchError):
        leakage.check_op("ok\n" + log + "\n")


def test_leakage_bias_check_both_sides():
    leakage.check_bias(1.2, 0.5, 0.5)
    leakage.check_bias(1.20099, 0.49901, 0.5)
    for vdd, pad in ((1.20101, 0.5), (1.19899, 0.5), (1.2, 0.50101), (1.2, 0.49899), (0.0, 0.5)):
        with pytest.raises(BenchError):
            leakage.check_bias(vdd, pad, 0.5)


# ---- tau: finding the detector ----------------------------------------------------
VIEW = """.SUBCKT spine PAD T VDD VSS
MC0_1 C0_D G VSS VSS sg13_lv_nmos w=200u l=0.13u ng=20
RC0_1 VDD C0_D VSS rppd w=40u l=0.5u
DD0_1 VDD PAD VSS diodevdd_2kv
RDET_1 VDD X VSS rppd w=1u l={l}u
CDET_1 X VSS cap_cmim w=57.67u l=57.67u
CDET_2 X VSS cap_cmim w=57.67u l=57.67u
MDET_1 G X VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
{extra}
.ENDS spine
"""


def _view(tmp_path, name, l="38.42", extra=""):
    f = tmp_path / f"{name}.spice"
    f.write_text(VIEW.format(l=l, extra=extra))
    return f


def test_tau_finds_the_detector_in_both_spellings(tmp_path):
    d = tau.find_detector(_view(tmp_path, "v"), "spine")
    assert d["x"] == "X" and [r[0] for r in d["resistors"]] == ["RDET_1"]
    assert [c[0] for c in d["capacitors"]] == ["CDET_1", "CDET_2"]
    d = tau.find_detector(NETLIST, "spine")          # X lines, the schematic's spelling
    assert [r[0] for r in d["resistors"]] == ["XRD"] and [c[0] for c in d["capacitors"]] == ["XCD1", "XCD2"]


def test_tau_no_detector_or_two_detectors_fail_clearly(tmp_path):
    nor = tmp_path / "nor.spice"
    nor.write_text(VIEW.format(l="38.42", extra="").replace("RDET_1 VDD X VSS rppd", "RDET_1 VDD X2 VSS rppd"))
    with pytest.raises(BenchError, match="no rppd joins VDD to a cap_cmim top plate"):
        tau.find_detector(nor, "spine")
    two = _view(tmp_path, "two", extra="RDET_2 VDD Y VSS rppd w=1u l=20u\nCDET_3 Y VSS cap_cmim w=20u l=20u")
    with pytest.raises(BenchError, match="2 candidate detectors"):
        tau.find_detector(two, "spine")
    with pytest.raises(BenchError):
        tau.find_detector(tmp_path / "missing.spice", "spine")
    with pytest.raises(BenchError):
        tau.find_detector(_view(tmp_path, "v"), "nosuchdesign")
    with pytest.raises(BenchError):
        tau.figures(0.0, 1e-11)


def test_tau_row_judged_within_its_band():
    from ziguard import check as ck
    t = ck.load_table()
    for x, status in ((0.0899e-6, "missed"), (0.1101e-6, "missed"), (0.0901e-6, "met"), (0.1099e-6, "met")):
        rv = next(r for r in ck.check({"detector_tau": {"none": x}}, t).rows if r.id == "detector_tau")
        assert rv.status == status, x


@pytest.mark.flow
def test_tau_against_pcell_formulas(tmp_path):
    # Independent figure: the kit PCells' technology-table formulas (cells/clamp.py
    # rppd_r, cells/detector.py cmim_c). ngspice's R is 0.6 % below the PCell's
    # (seen here), so 1 % for R, 0.5 % for C; a factor of 2 or a lost plate fails.
    from ziguard.cells.clamp import rppd_r
    from ziguard.cells.detector import cmim_c
    kit = get_kit()
    d = tau.run(_view(tmp_path, "v"), "spine", tmp_path / "o")
    r_hand, c_hand = rppd_r(kit, 1.0, 38.42), 2 * cmim_c(kit, 57.67, 57.67)
    assert d["aux"]["r_ohm"] == pytest.approx(r_hand, rel=0.01)
    assert d["aux"]["c_f"] == pytest.approx(c_hand, rel=0.005)
    assert d["rows"]["detector_tau"]["none"] == pytest.approx(r_hand * c_hand, rel=0.015)
    assert d["rows"]["detector_tau"]["none"] == pytest.approx(d["aux"]["r_ohm"] * d["aux"]["c_f"], rel=1e-9)


@pytest.mark.flow
def test_tau_views_just_past_and_inside_the_band(tmp_path):
    # R is affine in the drawn L: two runs fix the line, then views at 0.0899,
    # 0.0901, 0.1099 and 0.1101 us are drawn and measured by the bench itself
    from ziguard import check as ck
    t = ck.load_table()
    l1, l2 = 30.0, 45.0
    t1 = tau.run(_view(tmp_path, "a"  , l=f"{l1}"), "spine", tmp_path / "o")["rows"]["detector_tau"]["none"]
    t2 = tau.run(_view(tmp_path, "b", l=f"{l2}"), "spine", tmp_path / "o")["rows"]["detector_tau"]["none"]
    for target, status in ((0.0899e-6, "missed"), (0.0901e-6, "met"), (0.1099e-6, "met"), (0.1101e-6, "missed")):
        l = l1 + (target - t1) * (l2 - l1) / (t2 - t1)
        d = tau.run(_view(tmp_path, f"t{target:.4g}", l=f"{l:.6f}"), "spine", tmp_path / "o")
        got = d["rows"]["detector_tau"]["none"]
        assert got == pytest.approx(target, rel=2e-4)
        rv = next(r for r in ck.check(d["rows"], t).rows if r.id == "detector_tau")
        assert rv.status == status, (target, got)


def _hbm_deck(mode="ps"):
    kit = get_kit()
    sub = common.read_subckt(NETLIST, "spine")
    body, fingers, _ = hbm.instrumented(sub)
    text, _ = common.dut_file(sub, kit, body=body, tran=True)
    d, expect = hbm.deck(sub, TT, SETTINGS, mode, 100e-9, 1000.0, True, kit, fingers)
    return kit, text, d, expect, fingers


@pytest.mark.flow
def test_hbm_tester_at_134_v_fails_and_at_1000_v_passes(tmp_path):
    # the failure the kit notes saw, planted in a copy of the deck text: the
    # tester's capacitor starts at 134 V instead of 1 kV
    kit, text, d, expect, fingers = _hbm_deck("ps")
    assert ".ic v(zghbm_a)=1000" in d
    for v0, fails in ((134, True), (1000, False)):
        dd = d.replace(".ic v(zghbm_a)=1000", f".ic v(zghbm_a)={v0}")
        r = common.run_deck(dd, tmp_path / f"r{v0}", expect, kit=kit, files={"dut.spice": text})
        assert r.values["v0"] == pytest.approx(v0, rel=1e-6)
        if fails:
            with pytest.raises(BenchError, match="DC start failed"):
                hbm.figures(r.values, "ps", 1000.0, True, fingers)
        else:
            assert hbm.figures(r.values, "ps", 1000.0, True, fingers)["tester_v0"] == pytest.approx(1000.0)


@pytest.mark.flow
def test_hbm_finger_currents_against_the_source_current(short_run):
    # independent figure: the tester's own current i(L) at its peak. PS: it all
    # enters the up-diodes and leaves through the clamp fingers; NS: it all
    # leaves through the down-diodes (VDD barely moves, the kit notes)
    for c in ("tt", "slow", "fast"):
        ps, ns = short_run["hbm_ps"]["aux"], short_run["hbm_ns"]["aux"]
        isrc = ps["i_src_max"][c]
        up = sum(i for n, i in ps["diode_peak"][c].items() if ps["fingers"][c][n]["kind"] == "diode_up")
        assert up == pytest.approx(isrc, rel=0.03)
        assert sum(ps["clamp_finger_peak"][c].values()) == pytest.approx(isrc, rel=0.05)
        dn = sum(i for n, i in ns["diode_peak"][c].items() if ns["fingers"][c][n]["kind"] == "diode_down")
        assert dn == pytest.approx(-ns["i_src_min"][c], rel=0.03)
        assert ns["fingers"][c]["XDDN"]["i_min"] < 0 < ps["fingers"][c]["XDUP"]["i_max"]
        assert sum(ns["clamp_finger_peak"][c].values()) < 0.01 * dn
    for b in ("hbm_ps", "hbm_ns"):
        cv = short_run[b]["aux"]["convergence"]
        assert cv["corner"] == "tt" and cv["row_base"] == short_run[b]["rows"][hbm.ROW[b[-2:]]]["tt"]
        assert cv["relative_change"] <= 0.02 and cv["tight"]["max_step"] == pytest.approx(cv["base"]["max_step"] / 10)
        assert cv["tight"]["reltol"] == pytest.approx(cv["base"]["reltol"] / 10)
        assert cv["tight"]["vntol"] == pytest.approx(cv["base"]["vntol"] / 10)
        assert all(v == pytest.approx(1000.0 * hbm.MODES[b[-2:]]) for v in short_run[b]["aux"]["tester_v0"].values())
    out = short_run["_stdout"]
    assert "hbm_ps: tt: clamp fingers peak A: XMC1" in out and "hbm_ns: tt: ESD diodes peak A: XDUP" in out


def _spine_ramp_deck():
    """The ramp deck of the spine schematic at tt, with the clamp ammeters:
    (kit, DUT file text, deck, expected measurements)."""
    kit = get_kit()
    sub = common.read_subckt(NETLIST, "spine")
    info = dut.find_clamp(sub)
    body, am = dut.instrument_clamp(sub, info)
    text, _ = common.dut_file(sub, kit, body=body, tran=True)
    d, expect = ramp.deck(sub, am, info.gate_net, TT, SETTINGS, 100e-9, True, kit)
    return kit, text, d, expect


@pytest.mark.flow
def test_ramp_row_is_the_supply_current_against_a_hand_wired_ammeter(tmp_path):
    # a copy of the deck with a 0 V source wired by hand between the ramp source
    # and VDD: its peak current must equal the row (sign and scale included)
    kit, text, d, expect = _spine_ramp_deck()
    assert "Vzgdd vdd 0 pwl" in d
    d = d.replace("Vzgdd vdd 0 pwl", "Vhand zgsrc vdd 0\nVzgdd zgsrc 0 pwl")
    d = d.replace("meas tran isup_pk max isup", "meas tran isup_pk max isup\nmeas tran ihand max i(vhand)\n"
                  + common.echo("ihand"))
    hand = common.run_deck(d, tmp_path / "r", expect + ["ihand"], kit=kit,
                           files={"dut.spice": text}).values["ihand"]
    bench = ramp.run_corner(NETLIST, "spine", TT, SETTINGS, 100e-9, tmp_path / "b", True)
    assert bench["row"] == pytest.approx(hand, rel=0.01)
    assert bench["row"] > 5 * bench["clamp_devices_peak"]      # the detector's C dV/dt is in it


@pytest.mark.flow
def test_ramp_ending_at_1v1_fails(tmp_path):
    kit, text, d, expect = _spine_ramp_deck()
    st = ramp.stimulus()
    old = f"pwl(0 {st['ramp_from_v']:g} {st['ramp_s']:g} {st['ramp_to_v']:g} "
    assert old in d
    d = d.replace(old, f"pwl(0 {st['ramp_from_v']:g} {st['ramp_s']:g} 1.1 ")
    r = common.run_deck(d, tmp_path / "r", expect, kit=kit, files={"dut.spice": text})
    assert r.values["vdd_end"] == pytest.approx(1.1, abs=1e-4)
    with pytest.raises(BenchError, match="ramp's end"):
        ramp.figures(r.values, True)


@pytest.mark.flow
def test_short_run_records_the_table_s_stimulus(short_run):
    # each bench document names the table's row and conditions it ran with (read
    # here by the checker's loader), and the stimulus as measured in each run
    from ziguard import check as ck
    R = ck.load_table().rows
    want = {"hbm_ps": ("hbm_gate_peak_ps", {"hbm_gate_peak_ps": ("mode", "hbm_v", "hbm_r_ohm", "hbm_c_f")}),
            "hbm_ns": ("hbm_gate_peak_ns", {"hbm_gate_peak_ns": ("mode", "hbm_v", "hbm_r_ohm", "hbm_c_f")}),
            "ramp": ("ramp_clamp_peak", {"ramp_clamp_peak": ("ramp_from_v", "ramp_to_v", "ramp_s")}),
            "cesd": ("cesd", {"cesd": ("f0_hz",)}),        # the short form: no band sweep
            "leakage": ("clamp_leakage", {"clamp_leakage": ("vdd_v",)}),
            "tau": ("detector_tau", {})}
    for b, (row, conds) in want.items():
        st = short_run[b]["stimulus"]
        assert st["row"] == row and set(short_run[b]["rows"]) == {row}, b
        assert st["conditions"] == {r: {k: R[r].conditions[k] for k in ks} for r, ks in conds.items()}, b
    corners = {"tt", "slow", "fast"}
    for b in ("hbm_ps", "hbm_ns"):
        v = R[hbm.ROW[b[-2:]]].conditions["hbm_v"] * hbm.MODES[b[-2:]]
        ch = short_run[b]["stimulus"]["checked"]["tester_v0"]
        assert set(ch) == corners and all(x == pytest.approx(v, rel=0.01) for x in ch.values())
    ch = short_run["ramp"]["stimulus"]["checked"]
    c = R["ramp_clamp_peak"].conditions
    assert all(abs(x - c["ramp_from_v"]) <= 1e-3 for x in ch["vdd_at_0"].values()) and set(ch["vdd_at_0"]) == corners
    assert all(abs(x - c["ramp_to_v"]) <= 1e-3 for x in ch["vdd_at_ramp_end"].values())
    ch = short_run["leakage"]["stimulus"]["checked"]
    assert set(ch["vdd_op"]) == corners
    assert all(abs(x - R["clamp_leakage"].conditions["vdd_v"]) <= 1e-3 for x in ch["vdd_op"].values())
    assert short_run["cesd"]["stimulus"]["bench"]["pad_bias_v"] == SETTINGS.pad_bias_v


@pytest.mark.flow
def test_leakage_failed_operating_point_fails_and_gate_is_recorded(tmp_path, short_run):
    # planted in a copy of the deck: the DC iteration limit cut to 2 and stepping
    # off; ngspice falls back to its pseudo-transient op and reports success
    kit = get_kit()
    sub = common.read_subckt(NETLIST, "spine")
    info = dut.find_clamp(sub)
    body, am = dut.instrument_clamp(sub, info)
    text, _ = common.dut_file(sub, kit, body=body)
    d, expect = leakage.deck(sub, am, TT, SETTINGS, 100e-9, kit, info.gate_net)
    d = d.replace(".include dut.spice", ".include dut.spice\n.options itl1=2 gminsteps=0 srcsteps=0 noopiter")
    r = common.run_deck(d, tmp_path / "r", expect, kit=kit, files={"dut.spice": text})
    with pytest.raises(BenchError, match="did not converge"):
        leakage.figures(r.values, r.log, SETTINGS)
    g = short_run["leakage"]["aux"]["gate_v"]
    assert set(g) == {"tt", "slow", "fast"} and all(abs(v) < 0.3 for v in g.values())
