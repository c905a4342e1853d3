"""The extraction report's PAD section: the PAD net's wiring C from Magic apart
from the ESD diodes' junction C from the kit's models (ngspice)."""
from __future__ import annotations

import re

import pytest

from ziguard import netlist as N
from ziguard.signoff import extract as X
from ziguard.signoff import junction as J
from ziguard.signoff import lvsdb as L
from ziguard.signoff import magic as M

# A made-up Magic .ext: PAD's metal (node PAD), a piece of it Magic names
# otherwise (a_1, probed onto PAD), VDD and the substrate VSS. Units: aF x 1.
EXT = """timestamp 1
version 8.3
tech ihp-sg13g2
scale 1000 1 0.5
node "PAD" 1 20000 0 0 m1 0 0
node "a_1" 1 3000 10 10 m1 0 0
node "VDD" 1 7000 20 20 m1 0 0
substrate "VSS" 0 0 1 1 ppd 0 0
cap "PAD" "VSS" 1000
cap "PAD" "VDD" 4000
cap "a_1" "VDD" 500
cap "VDD" "VSS" 9000
"""


class _Lvs:
    """Pins PAD, VDD, VSS; every other node probes onto PAD."""
    circuit = type("C", (), {"each_net": lambda self: iter(())})()

    def pins(self):
        return ["PAD", "VDD", "VSS"]

    def probe(self, x, y, plane):
        return "PAD"


def _section(ext_text):
    sec, _, _ = M.map_capacitance(M.parse_ext(ext_text), _Lvs(), {"m1": "metal1", "ppd": "active"}, "VSS")
    return sec


def test_pad_wiring_c_from_a_made_up_magic_report():
    got = J.pad_wiring_c(_section(EXT), "PAD")
    # by hand: PAD node 20000 + a_1 node 3000 + PAD-VSS 1000 to ground; PAD-VDD 4000 + a_1-VDD 500 coupling
    expect = (20000 + 3000 + 1000 + 4000 + 500) * 1e-18
    assert got["total_F"] == pytest.approx(expect, rel=1e-12)
    assert got["parts_F"]["PAD|VSS"] == pytest.approx(24000e-18)
    assert got["parts_F"]["PAD|VDD"] == pytest.approx(4500e-18)
    assert got["tool"] == "magic"


def test_a_report_without_pad_fails():
    no_pad = EXT.replace('"PAD"', '"VDD2"')

    class Lvs(_Lvs):
        def pins(self):
            return ["VDD2", "VDD", "VSS"]

        def probe(self, x, y, plane):
            return "VDD"
    sec, _, _ = M.map_capacitance(M.parse_ext(no_pad), Lvs(), {"m1": "metal1", "ppd": "active"}, "VSS")
    with pytest.raises(L.ExtractError, match="PAD"):
        J.pad_wiring_c(sec, "PAD")
    with pytest.raises(L.ExtractError):
        J.pad_wiring_c({"to_ground_F": {"PAD": 1e-15}}, "PAD")          # no coupling section
    with pytest.raises(L.ExtractError, match="finite"):
        J.pad_wiring_c({"ground_net": "VSS", "to_ground_F": {"PAD": float("nan")}, "coupling_F": {}}, "PAD")
    with pytest.raises(L.ExtractError, match="two nets"):
        J.pad_wiring_c({"ground_net": "VSS", "to_ground_F": {"PAD": 1e-15}, "coupling_F": {"PAD": 1e-15}}, "PAD")


LVS_NET = """.SUBCKT spine PAD T VDD VSS
D$1 VDD VSS PAD diodevss_2kv m=1
D$2 VSS VDD PAD diodevdd_2kv m=1
D$3 VDD VSS PAD diodevss_2kv m=2
D$4 VSS VDD T diodevdd_2kv m=1
D$5 VSS G dantenna A=0.6084p P=3.12u m=1
.ENDS spine
"""


def test_esd_diodes_on_pad_are_counted():
    sc = N.parse(LVS_NET).subckt("spine")
    assert J.esd_on_net(sc, "PAD") == {"diodevss_2kv": 3, "diodevdd_2kv": 1}
    assert J.esd_on_net(sc, "T") == {"diodevdd_2kv": 1}
    bad = N.parse(LVS_NET.replace("m=2", "m=1.5")).subckt("spine")
    with pytest.raises(L.ExtractError, match="multiplier"):
        J.esd_on_net(bad, "PAD")


def _model(kit, name):
    text = (kit.models / "sg13g2_esd.lib").read_text()
    m = re.search(rf"^\.MODEL {name} D \((.*?)\)", text, re.M | re.I)
    return {k.lower(): float(v) for k, v in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", m.group(1))}


def _dev_a(kit, sub):
    text = (kit.models / "sg13g2_esd.lib").read_text()
    m = re.search(rf"^\.subckt {sub}\b.*?DEV_A\s*=\s*([0-9.eE+-]+)", text, re.M | re.S | re.I)
    return float(m.group(1))


def test_junction_c_against_the_model_parameters(kit, tmp_path):
    """ngspice's figure against cj0 x area x (1 + V/vj)^-m with the series rs
    folded in (Im Y of rs in series with C), all read from the kit's file."""
    got = J.esd_junction_c(kit, ["diodevdd_2kv", "diodevss_2kv"], 0.5, 2.44e9, tmp_path / "r")
    import math
    w = 2 * math.pi * 2.44e9
    for sub, mod in (("diodevdd_2kv", "diodevdd_mod"), ("diodevss_2kv", "diodevss_mod")):
        p = _model(kit, mod)
        a = _dev_a(kit, sub)
        c = p["cj0"] * a * (1 + 0.5 / p["vj"]) ** (-p["m"])
        rs = p["rs"] / a
        c_eff = c / (1 + (w * rs * c) ** 2)
        assert got[sub] == pytest.approx(c_eff, rel=0.02), (sub, got[sub], c, c_eff)


def test_pad_c_section_sums_count_times_model(kit, tmp_path):
    sc = N.parse(LVS_NET).subckt("spine")
    sec = J.pad_c_section(_section(EXT), sc, kit, "PAD", 0.5, 2.44e9, tmp_path / "r")
    j = sec["junction"]
    assert j["total_F"] == pytest.approx(3 * j["per_device_F"]["diodevss_2kv"] + j["per_device_F"]["diodevdd_2kv"])
    assert j["stripes"] == 4 and "ngspice" in j["tool"] and sec["wiring"]["tool"] == "magic"
    with pytest.raises(L.ExtractError, match="no ESD diode"):
        J.pad_c_section(_section(EXT), N.parse(LVS_NET).subckt("spine"), kit, "VDD", 0.5, 2.44e9, tmp_path / "r2")


def test_junction_c_fails_without_the_model_file(kit, tmp_path, monkeypatch):
    from ziguard.kit import Kit
    monkeypatch.setattr(Kit, "models", property(lambda self: tmp_path / "nomodels"), raising=False)
    with pytest.raises(L.ExtractError, match="missing"):
        J.esd_junction_c(kit, ["diodevdd_2kv"], 0.5, 2.44e9, tmp_path / "r")


def test_extract_cli_fails_on_a_spec_without_the_pad_bias(tmp_path, capsys):
    spec = tmp_path / "s.yaml"
    spec.write_text("design: x\nbench: {f0_hz: 2.44e9}\n")
    rc = X.main([str(tmp_path / "x.gds"), "--lvs-netlist", "a", "--lvsdb", "b", "--out-dir", str(tmp_path / "o"),
                 "--subckt", "x", "--ports", "PAD,T,VDD,VSS", "--spec", str(spec)])
    assert rc == 1 and "pad_bias_v" in capsys.readouterr().err


def test_extract_refuses_a_pad_net_that_is_no_port(tmp_path):
    for f in ("g.gds", "n.cir", "d.lvsdb"):
        (tmp_path / f).write_text("x")
    (tmp_path / "n.cir").write_text(".SUBCKT x A B\n.ENDS x\n")
    with pytest.raises(L.ExtractError, match="pad net PAD"):
        X.extract(tmp_path / "g.gds", tmp_path / "n.cir", tmp_path / "d.lvsdb", tmp_path / "o", "x", ["A", "B"],
                  pad_net="PAD", pad_bias_v=0.5, f0_hz=2.44e9)
