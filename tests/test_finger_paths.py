"""Each finger's own path R in the post-layout netlist (a device the kit's LVS
combined from several fingers is written once per finger), and the planted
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
D$1 VSS VDD PAD diodevdd_2kv m=2
M$2 VSS G VDD VSS sg13_lv_nmos L=0.13u W=10u AS=1p AD=1p PS=12u PD=12u
.ENDS net
"""


def _report():
    return {
        "capacitance": {"ground_net": "VSS", "to_ground_F": {}, "coupling_F": {}},
        "resistance": {"ohm": {"VSS": {"$1.C": 0.5, "$2.S": 0.7}, "VDD": {"$2.D": 0.9}}},
        "devices": {"$1": {"class": "diodevdd_2kv", "terminals": {"C": "VSS", "B": "VDD", "E": "PAD"}},
                    "$2": {"class": "sg13_lv_nmos", "terminals": {"S": "VSS", "G": "G", "D": "VDD", "B": "VSS"}}},
        "paths": {"terminal_ohm": {"PAD@up": {"D0": 2.0, "D1": 2.2}, "VDD@up": {"D0": 0.6, "D1": 0.8},
                                   "VSS@clamp": {"C0": 0.3}},
                  "devices": {"$1": {"D0": {"m": 1, "terminals": {"E": "PAD@up", "B": "VDD@up"}},
                                     "D1": {"m": 1, "terminals": {"E": "PAD@up", "B": "VDD@up"}}},
                              "$2": {"C0": {"m": 1, "terminals": {"S": "VSS@clamp"}}}}},
    }


def _r_lines(text):
    return sorted(tuple(ln.split()[1:]) for ln in text.splitlines() if ln.startswith("Rpar"))


def test_combined_device_is_written_per_finger_with_its_paths(tmp_path):
    cir = tmp_path / "x.cir"
    cir.write_text(CIR)
    out = P.build_postlayout(cir, _report(), tmp_path / "p.spice", "net", ["VSS", "VDD", "PAD", "G"])
    diodes = [ln for ln in out.splitlines() if "diodevdd_2kv" in ln]
    assert len(diodes) == 2 and all(ln.rstrip().endswith("m=1") for ln in diodes)
    assert _r_lines(out) == sorted([
        ("VSS", "VSS__n_1_C", "0.5"),                         # the collector ring: the shared star
        ("PAD", "PAD__n_1_D0_E", "2"), ("VDD", "VDD__n_1_D0_B", "0.6"),
        ("PAD", "PAD__n_1_D1_E", "2.2"), ("VDD", "VDD__n_1_D1_B", "0.8"),
        ("VSS", "VSS__n_2_C0_S", "0.3"),                      # the class path, not the star's 0.7
        ("VDD", "VDD__n_2_D", "0.9"),
    ])
    # each finger's nodes are its own: the two stripes never share a node
    assert "PAD__n_1_D0_E" in diodes[0] + diodes[1] and "PAD__n_1_D1_E" in diodes[0] + diodes[1]


@pytest.mark.parametrize("garble", ["m", "path", "zero", "section"])
def test_bad_finger_paths_fail(tmp_path, garble):
    cir = tmp_path / "x.cir"
    cir.write_text(CIR)
    rep = _report()
    if garble == "m":                      # parts per finger do not add up to the device's m
        rep["paths"]["devices"]["$1"]["D1"]["m"] = 2
    elif garble == "path":                 # a finger without its path R
        del rep["paths"]["terminal_ohm"]["PAD@up"]["D1"]
    elif garble == "zero":
        rep["paths"]["terminal_ohm"]["VDD@up"]["D0"] = 0.0
    else:
        del rep["paths"]["terminal_ohm"]
    with pytest.raises(P.PostLayoutError):
        P.build_postlayout(cir, rep, tmp_path / "p.spice", "net", ["VSS", "VDD", "PAD", "G"])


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
    paths extracted and judged."""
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
            "p = finger_paths(lvs, o / 'flat.gds', kit_stack(kit), kit, c['instances'], c['paths'])\n"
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
