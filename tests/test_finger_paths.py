"""Each finger's own terminals in the post-layout netlist (a device the kit's
LVS combined from several fingers is split by the extraction report's
`splits` section, one line per instance with its m, each part's terminals
ports of their own in the nets' networks), and the planted
router faults: a copy of the router with one finger's strap narrowed, on each
terminal class, must fail row router_equal_resistance for that class."""
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ziguard.kit import get_kit
from ziguard.route import CLASS_ORDER
from ziguard.signoff import postlayout as P

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "router_faults"

CIR = """* two ESD diode fingers the kit's LVS combined, and one clamp finger
.SUBCKT net VSS VDD PAD G
D$1 VSS VDD PAD diodevdd_2kv m={m}
M$2 VSS G VDD VSS sg13_lv_nmos L=0.13u W=10u AS=1p AD=1p PS=12u PD=12u
.ENDS net
"""
PORTS = ["VSS", "VDD", "PAD", "G"]


def _nw(net, res):
    """A network whose ports are pin:0 and every other end of its resistors."""
    ports = ["pin:0"] + sorted({x for a, b, _ in res for x in (a, b)} - {"pin:0"})
    return {"net": net, "ports": ports, "resistors": [list(r) for r in res], "alias": {}, "nodes": 20}


def _report(parts=None):
    """The report as signoff.extract writes it for the cell of CIR: device $1
    split by the report's `splits` section into its parts per instance
    (default D0 and D1, one stripe each), each part's terminals a port of
    its own in its net's network ("$1.E@D0" ...); the clamp $2 in one piece."""
    parts = parts or {"D0": 1, "D1": 1}
    pad, vdd, vss = [], [], []
    for k, f in enumerate(sorted(parts)):
        pad.append(("pin:0", f"$1.E@{f}", 2.0 + 0.2 * k))
        vdd.append(("pin:0", f"$1.B@{f}", 0.6 + 0.2 * k))
        vss.append(("pin:0", f"$1.C@{f}", 0.5 + 0.05 * k))
    vdd.append(("pin:0", "$2.D", 0.9))
    vss.append(("pin:0", "$2.S", 0.7))
    return {
        "corners": {"tt": {
            "extraction": {"extraction": "typical", "magic_style": "ngspice()", "column": "target",
                           "wiring_temp_c": "27"},
            "capacitance": {"ground_net": "VSS", "to_ground_F": {}, "coupling_F": {}},
            "networks": {"PAD": _nw("PAD", pad), "VDD": _nw("VDD", vdd), "VSS": _nw("VSS", vss)},
        }},
        "devices": {"$1": {"class": "diodevdd_2kv", "terminals": {"C": "VSS", "B": "VDD", "E": "PAD"}},
                    "$2": {"class": "sg13_lv_nmos", "terminals": {"S": "VSS", "G": "G", "D": "VDD", "B": "VSS"}}},
        "splits": {"$1": dict(parts)},
        "unported": [],
    }


def _write(tmp_path, rep, m=2):
    cir = tmp_path / "x.cir"
    cir.write_text(CIR.format(m=m))
    return P.build_postlayout(cir, rep, tmp_path / "p.spice", "net", PORTS, "tt", "both")


def _r_lines(text):
    return sorted(tuple(ln.split()[1:]) for ln in text.splitlines() if ln.startswith(P.WIRING_PREFIX))


def test_combined_device_is_written_per_finger_with_its_own_ports(tmp_path):
    out = _write(tmp_path, _report())
    diodes = sorted(ln.split() for ln in out.splitlines() if "diodevdd_2kv" in ln)
    # one line per part, named by its instance, each with its m; the model's node order is B E C
    assert [d[0] for d in diodes] == ["XDn_1_D0", "XDn_1_D1"]
    assert all(d[-1] == "m=1" for d in diodes)
    assert diodes[0][1:4] == ["VDD___1_B_D0", "PAD___1_E_D0", "VSS___1_C_D0"]
    assert diodes[1][1:4] == ["VDD___1_B_D1", "PAD___1_E_D1", "VSS___1_C_D1"]
    # each finger's terminal nodes are its own and each is joined to the pin by its own network R
    assert _r_lines(out) == sorted([
        ("PAD", "PAD___1_E_D0", "2"), ("PAD", "PAD___1_E_D1", "2.2"),
        ("VDD", "VDD___1_B_D0", "0.6"), ("VDD", "VDD___1_B_D1", "0.8"), ("VDD", "VDD___2_D", "0.9"),
        ("VSS", "VSS___1_C_D0", "0.5"), ("VSS", "VSS___1_C_D1", "0.55"), ("VSS", "VSS___2_S", "0.7"),
    ])
    # the clamp in one piece on its own terminal nodes, its bulk on the VSS port
    mos = next(ln.split() for ln in out.splitlines() if "sg13_lv_nmos" in ln)
    assert mos[:5] == ["XMn_2", "VDD___2_D", "G", "VSS___2_S", "VSS"]


@pytest.mark.parametrize("m,parts", [(2, {"D0": 1, "D1": 1}), (3, {"D0": 2, "D1": 1}),
                                     (5, {"D0": 1, "D1": 3, "D2": 1})])
def test_parts_m_sum_to_the_combined_device(tmp_path, m, parts):
    out = _write(tmp_path, _report(parts), m=m)
    got = {ln.split()[0]: int(ln.split()[-1].split("=")[1]) for ln in out.splitlines() if "diodevdd_2kv" in ln}
    assert got == {f"XDn_1_{f}": n for f, n in parts.items()}
    assert sum(got.values()) == m


@pytest.mark.parametrize("garble,match", [("m_high", "parts per instance"), ("m_low", "parts per instance"),
                                          ("port", r"PAD:\$1\.E@D1"), ("splits", r"PAD:\$1\.E'"),
                                          ("splits_type", "not a mapping"), ("zero", "0.0 ohm")])
def test_bad_finger_parts_fail(tmp_path, garble, match):
    rep, m = _report(), 2
    if garble == "m_high":                 # the parts add up past the device's m
        rep["splits"]["$1"]["D1"] = 2
    elif garble == "m_low":                # ... or short of it
        m = 3
    elif garble == "port":                 # a finger without its own port in the PAD network
        nw = rep["corners"]["tt"]["networks"]["PAD"]
        nw["ports"].remove("$1.E@D1")
        nw["resistors"] = [r for r in nw["resistors"] if "$1.E@D1" not in r[:2]]
    elif garble == "splits":               # no split: the combined device's own ports are missing
        del rep["splits"]
    elif garble == "splits_type":
        rep["splits"] = [["$1", "D0", 1]]
    else:
        rep["corners"]["tt"]["networks"]["VDD"]["resistors"][0][2] = 0.0
    with pytest.raises(P.PostLayoutError, match=match):
        _write(tmp_path, rep, m=m)


def test_a_finger_port_with_its_reason_is_written_on_the_pin_net(tmp_path):
    """A finger's terminal the extraction found no contact for, with the
    reason in the report's unported list: the line stays, on the net's node."""
    rep = _report()
    nw = rep["corners"]["tt"]["networks"]["PAD"]
    nw["ports"].remove("$1.E@D1")
    nw["resistors"] = [r for r in nw["resistors"] if "$1.E@D1" not in r[:2]]
    rep["unported"] = ["PAD:$1.E@D1"]
    out = _write(tmp_path, rep)
    d1 = next(ln.split() for ln in out.splitlines() if ln.startswith("XDn_1_D1"))
    assert d1[1:4] == ["VDD___1_B_D1", "PAD", "VSS___1_C_D1"]


# ------------------------------------------------- planted router faults --
# class -> the patch file that narrows one finger's strap of that class
FAULTS = {k: CASES / f"narrow_{k.replace('@', '_').lower()}.patch" for k in CLASS_ORDER}


def test_every_class_has_a_planted_fault_and_each_says_so():
    for klass, patch in FAULTS.items():
        head = patch.read_text().splitlines()[:2]
        assert any("deliberate test bug" in ln.lower() for ln in head), patch.name


def _run(cmd, cwd, env, timeout=900):
    r = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)
    assert r.returncode == 0, f"{' '.join(map(str, cmd))}: {r.stdout[-2000:]}{r.stderr[-2000:]}"
    return r


def _planted(klass: str, tmp: Path) -> tuple[bool, list[str]]:
    """The spine compiled by a copy of the project's source with the class's
    patch applied, signed off by the project's own (unpatched) LVS, and its
    paths extracted and judged as the extraction does (signoff.extract):
    each rail's whole Metal5 box (compile.json's rails_um) the reference of
    its net's paths, not the pin squares at the rail's ends."""
    src = tmp / "src"
    shutil.copytree(ROOT / "src", src, ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(FAULTS[klass])],
                       cwd=tmp, capture_output=True, text=True)
    assert r.returncode == 0, f"{FAULTS[klass].name} does not apply: {r.stdout}{r.stderr}"
    env = dict(os.environ, PYTHONPATH=str(src), OMP_NUM_THREADS="1")
    out = tmp / "b"
    _run([sys.executable, "-m", "ziguard.compile", str(ROOT / "designs" / "spine.yaml"), "--out", str(out)],
         ROOT, env)
    env_main = dict(os.environ, PYTHONPATH=str(ROOT / "src"), OMP_NUM_THREADS="1")
    _run([sys.executable, "-m", "ziguard.signoff.lvs", str(out / "spine.gds"), str(out / "spine.spice"),
          "--run-dir", str(out / "lvs" / "run"), "--ports", "PAD,T,VDD,VSS", "--out", str(out / "lvs.json")],
         ROOT, env_main)
    code = ("import json, sys\n"
            "from pathlib import Path\n"
            "from ziguard.kit import get_kit\n"
            "from ziguard.signoff.lvsdb import flatten_gds, LvsDb\n"
            "from ziguard.stack import kit_stack\n"
            "from ziguard.signoff.paths import finger_paths, router_verdict\n"
            "from ziguard.check import load_table\n"
            "o = Path(sys.argv[1]); kit = get_kit()\n"
            "lr = json.loads((o / 'lvs.json').read_text())\n"
            "flatten_gds(o / 'spine.gds', o / 'flat.gds', 'spine')\n"
            "lvs = LvsDb(lr['block']['lvsdb'], o / 'flat.gds', kit, 'spine')\n"
            "c = json.loads((o / 'compile.json').read_text())\n"
            "p = finger_paths(lvs, o / 'flat.gds', kit_stack(kit), kit, c['instances'], c['paths'],\n"
            "                 c['rails_um'])\n"
            "cond = load_table().rows['router_equal_resistance'].conditions\n"
            "ok, lines = router_verdict(p, cond['spread_max'], cond['estimate_within'])\n"
            "print(json.dumps({'ok': ok, 'lines': lines}))\n")
    r = _run([sys.executable, "-c", code, str(out)], ROOT, env_main)
    res = json.loads(r.stdout.strip().splitlines()[-1])
    return res["ok"], res["lines"]


@pytest.mark.flow
def test_a_narrowed_strap_fails_the_row_on_each_class(tmp_path):
    """Each planted copy: the row is not met, and the class named NOT MET is
    the planted one (its terminal or port spread past the limit); every other
    class stays met. Three copies at a time, one process each."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        futs = {k: pool.submit(_planted, k, tmp_path / k.replace("@", "_")) for k in CLASS_ORDER}
        res = {k: f.result() for k, f in futs.items()}
    for klass, (ok, lines) in res.items():
        assert not ok, (klass, lines)
        bad = [ln.strip() for ln in lines[1:] if "NOT MET" in ln]
        assert bad and all(ln.startswith(klass) for ln in bad), (klass, bad)
        assert "spread" in bad[0], (klass, bad)
