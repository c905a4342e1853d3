"""The clamp current-sharing bench (ziguard.benches.sharing): rows
sweep_finger_sharing and sweep_sharing_mc.

Without ngspice: the figure on unequal finger currents in both orders, two bugs
planted in copies of the module (largest and smallest swapped; the worst Monte
Carlo sample taken as the least), one corner just past the limit on either
term while the others pass, fewer than two fingers, a missing corner, missing
and garbled HBM results, the fixed seeds recorded per sample, identical samples,
samples that fail the HBM bench's run checks.

With ngspice (marked flow, kept short): the kit's mismatch sections vary each
device kind and a seed reproduces its sample; a two-sample Monte Carlo on the
hand-written spine schematic, and the same with a copy of the module that drops
`mc_source` (its samples come out identical and must fail); the CLI with a
garbled hbm_ps.json.
"""
from __future__ import annotations

import copy
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import planted  # noqa: E402
import post_corners  # noqa: E402
from ziguard import check as ck
from ziguard.benches import __main__ as cli
from ziguard.benches import common, hbm, sharing
from ziguard.benches.common import BenchError
from ziguard.kit import get_kit

ROOT = Path(__file__).resolve().parents[1]
SPINE = ROOT / "tests" / "cases" / "bench_spine_schematic.spice"
SPINE_YAML = ROOT / "designs" / "spine.yaml"
CORNERS = ["tt", "slow", "fast"]
LIMIT = 0.2


# =============================== helpers ===========================================
def _fingers(peaks: dict[str, float], diodes: dict[str, tuple[str, float, int]] | None = None) -> dict:
    out = {n: {"kind": "clamp", "i_max": p, "i_min": 0.0, "peak": p, "m": 1} for n, p in peaks.items()}
    for n, (kind, p, m) in (diodes or {}).items():
        out[n] = {"kind": kind, "i_max": p, "i_min": 0.0, "peak": p, "m": m}
    return out


def _hbm_doc(mode: str, per_corner: dict[str, dict], netlists: dict | None = None, design="spine") -> dict:
    """An HBM bench document with the given clamp finger peaks per corner (the
    fields the sharing bench reads, as hbm.doc writes them); `netlists` its
    per-corner netlist records (common.netlists_record)."""
    fingers = {c: _fingers(p) for c, p in per_corner.items()}
    if netlists is None:
        netlists = {c: {"path": f"x.{c}.post.spice", "header": {}} for c in per_corner}
    return {"bench": f"hbm_{mode}", "design": design, "netlists": netlists,
            "rows": {hbm.ROW[mode]: {c: 4.0 for c in per_corner}},
            "aux": {"fingers": fingers,
                    "clamp_finger_peak": {c: dict(p) for c, p in per_corner.items()},
                    "stress_v": 1000.0 * hbm.MODES[mode], "l_esd": 1e-7}}


def _verdict(rows: dict, rid: str):
    table = ck.load_table()
    v = ck.check(rows, table)
    return next(r for r in v.rows if r.id == rid)


def _planted_copy(tmp_path: Path, name: str, header: str, edits: list[tuple[str, str]]):
    """A copy of sharing.py with `edits` (old, new: each old text found exactly once)
    and `header` as its first lines, imported as a module of ziguard.benches (so
    its relative imports resolve) without replacing the real module."""
    src = Path(sharing.__file__).read_text()
    for old, new in edits:
        assert src.count(old) == 1, old
        src = src.replace(old, new)
    assert header.startswith("# DELIBERATE TEST BUG")
    f = tmp_path / f"{name}.py"
    f.write_text(header + src)
    return planted.load_copy(f, f"ziguard.benches._planted_{name}")


# =============================== the figure =========================================
def _figure_failures(mod) -> list[str]:
    """The figure's checks on unequal finger currents, in both orders; returns
    what failed (empty: all held). Run on the module and on planted copies."""
    bad = []
    cases = [({"a": 0.10, "b": 0.125}, 0.25, "b", "a"),
             ({"b": 0.125, "a": 0.10}, 0.25, "b", "a"),
             ({"a": 0.15, "b": 0.10, "c": 0.12}, 0.5, "a", "b"),
             ({"c": 0.12, "b": 0.10, "a": 0.15}, 0.5, "a", "b"),
             ({"a": 0.2, "b": 0.2}, 0.0, None, None)]
    for peaks, want, hi, lo in cases:
        got = mod.spread(peaks)
        if not math.isclose(got, want, rel_tol=1e-12, abs_tol=1e-15):
            bad.append(f"spread({peaks}) = {got}, want {want}")
        j = mod.judged(peaks)
        if hi and (j.get("largest"), j.get("smallest")) != (hi, lo):
            bad.append(f"judged({peaks}) names largest {j.get('largest')} smallest {j.get('smallest')}")
    return bad


def test_figure_on_unequal_currents_in_both_orders():
    assert _figure_failures(sharing) == []
    # the strict reading: over the smallest, not the mean (0.1111) nor the largest (0.2)
    assert sharing.spread({"a": 0.10, "b": 0.125}) == pytest.approx(0.25)


PLANTS = {
    "minmax": ("# DELIBERATE TEST BUG, planted by tests/test_sharing.py in a temporary copy:\n"
               "# the sharing figure with the largest and smallest finger swapped.\n",
               [("    lo, hi = min(vals), max(vals)\n", "    lo, hi = max(vals), min(vals)\n")]),
    "over_largest": ("# DELIBERATE TEST BUG, planted by tests/test_sharing.py in a temporary copy:\n"
                     "# the sharing figure divided by the largest peak instead of the smallest.\n",
                     [("    return (hi - lo) / lo\n", "    return (hi - lo) / hi\n")]),
}


@pytest.mark.parametrize("plant", sorted(PLANTS))
def test_planted_figure_bugs_are_caught(tmp_path, plant):
    header, edits = PLANTS[plant]
    mod = _planted_copy(tmp_path, plant, header, edits)
    assert _figure_failures(mod) != []
    # and why it matters: 25 % spread must miss the row, the buggy copy's figure passes it
    doc = _hbm_doc("ps", {c: {"a": 0.10, "b": 0.125} for c in CORNERS})
    good, _, _ = sharing.corner_rows(doc, CORNERS)
    bad, _, _ = mod.corner_rows(doc, CORNERS)
    assert _verdict({sharing.ROW: good}, sharing.ROW).status == "missed"
    assert _verdict({sharing.ROW: bad}, sharing.ROW).status == "met"


# =============================== one corner past the limit ===========================
@pytest.mark.parametrize("bad_corner", CORNERS)
@pytest.mark.parametrize("term", ["largest_up", "smallest_down"])
def test_one_corner_just_past_the_limit_fails_the_rest_pass(bad_corner, term):
    base = 0.15
    inside = {"a": base, "b": base * (1 + LIMIT * (1 - 1e-3)), "c": base * 1.05}
    per = {}
    for c in CORNERS:
        p = dict(inside)
        if c == bad_corner:
            if term == "largest_up":         # the largest finger carries a little more
                p["b"] = base * (1 + LIMIT * (1 + 1e-3))
            else:                            # the smallest carries a little less
                p["a"] = p["b"] / (1 + LIMIT * (1 + 1e-3))
        per[c] = p
    rows, det, reasons = sharing.corner_rows(_hbm_doc("ps", per), CORNERS)
    assert reasons == []
    assert rows[bad_corner] == pytest.approx(LIMIT * (1 + 1e-3), rel=1e-9)
    for c in CORNERS:
        if c != bad_corner:
            assert rows[c] == pytest.approx(LIMIT * (1 - 1e-3), rel=1e-9)
    rv = _verdict({sharing.ROW: rows}, sharing.ROW)
    assert rv.status == "missed" and rv.corner == bad_corner
    assert [r for r in rv.reasons if "past the limit" in r] == [f"corner {bad_corner}: "
                                                                 f"{rows[bad_corner]:.4g} past the limit"]
    # the same corner just inside: met
    rows[bad_corner] = LIMIT * (1 - 1e-3)
    assert _verdict({sharing.ROW: rows}, sharing.ROW).status == "met"


def test_mc_row_just_past_and_just_inside():
    assert _verdict({sharing.ROW_MC: {"tt": LIMIT * (1 + 1e-3)}}, sharing.ROW_MC).status == "missed"
    assert _verdict({sharing.ROW_MC: {"tt": LIMIT * (1 - 1e-3)}}, sharing.ROW_MC).status == "met"
    assert _verdict({sharing.ROW_MC: {"tt": None}}, sharing.ROW_MC).status == "missed"


# =============================== nothing to judge ====================================
def test_fewer_than_two_fingers_or_a_dead_finger_fails():
    per = {"tt": {"a": 0.1}, "slow": {}, "fast": {"a": 0.0, "b": 0.1}}
    rows, det, reasons = sharing.corner_rows(_hbm_doc("ps", per), CORNERS)
    assert rows == {"tt": None, "slow": None, "fast": None}
    assert len(reasons) == 3 and "fewer than two" in reasons[0] and "0 A" in reasons[2]
    rv = _verdict({sharing.ROW: rows}, sharing.ROW)
    assert rv.status == "missed" and len(rv.reasons) == 3
    with pytest.raises(sharing.Undefined):
        sharing.spread({"a": 0.1})
    with pytest.raises(BenchError):
        sharing.spread({"a": 0.1, "b": float("nan")})
    with pytest.raises(BenchError):
        sharing.spread({"a": 0.1, "b": -0.1})


def test_missing_corner_fails():
    per = {"tt": {"a": 0.1, "b": 0.11}, "fast": {"a": 0.1, "b": 0.11}}
    rows, _, reasons = sharing.corner_rows(_hbm_doc("ps", per), CORNERS)
    assert rows["slow"] is None and reasons == [f"{sharing.ROW} at slow: no HBM PS result at this corner"]
    rv = _verdict({sharing.ROW: rows}, sharing.ROW)
    assert rv.status == "missed" and "no figure at corner slow" in rv.reasons


# =============================== the HBM results as input ===========================
def _garbles():
    ok = _hbm_doc("ps", {c: {"a": 0.1, "b": 0.11} for c in CORNERS})
    out = {}
    d = copy.deepcopy(ok); d["bench"] = "hbm_ns"; out["other bench"] = d
    d = copy.deepcopy(ok); del d["aux"]["fingers"]; out["no fingers"] = d
    d = copy.deepcopy(ok); d["aux"]["fingers"]["tt"]["a"]["peak"] = "0.1"; out["peak a string"] = d
    d = copy.deepcopy(ok); d["aux"]["fingers"]["tt"]["a"]["peak"] = float("nan"); out["peak nan"] = d
    d = copy.deepcopy(ok); d["aux"]["fingers"]["tt"]["a"]["peak"] = -0.1; out["peak negative"] = d
    d = copy.deepcopy(ok); del d["aux"]["fingers"]["tt"]["a"]["kind"]; out["no kind"] = d
    d = copy.deepcopy(ok); d["aux"]["fingers"]["tt"]["a"]["m"] = 0; out["m zero"] = d
    d = copy.deepcopy(ok); d["aux"]["fingers"]["tt"] = [1, 2]; out["corner a list"] = d
    d = copy.deepcopy(ok); d["aux"]["clamp_finger_peak"]["tt"]["a"] = 0.2; out["two figures disagree"] = d
    return ok, out


def test_garbled_or_missing_hbm_results_fail(tmp_path):
    ok, garbled = _garbles()
    assert sharing.load_hbm(ok, "ps") is ok
    for why, d in garbled.items():
        with pytest.raises(BenchError, match="garbled"):
            sharing.load_hbm(d, "ps")
        f = tmp_path / f"{why.replace(' ', '_')}.json"
        f.write_text(json.dumps(d))
        with pytest.raises(BenchError, match="garbled"):
            sharing.load_hbm(f, "ps")
    with pytest.raises(BenchError, match="missing"):
        sharing.load_hbm(tmp_path / "none.json", "ps")
    for k, text in enumerate(["", "{not json", "[1, 2]", "null", json.dumps(ok)[:-5]]):
        f = tmp_path / f"bad{k}.json"
        f.write_text(text)
        with pytest.raises(BenchError, match="unreadable|garbled"):
            sharing.load_hbm(f, "ps")


def _extract(tmp_path, **kw):
    """An extraction folder of spine copies (tests/cases/post_corners.py) and its
    per-corner netlist records as the HBM bench writes them."""
    ext = post_corners.write(tmp_path / "extract", **kw)
    nl = common.corner_netlists(ext, "spine", common.select_corners(CORNERS))
    return ext, common.netlists_record(nl)


def test_run_fails_before_any_simulation_on_missing_or_foreign_results(tmp_path):
    s = common.load_design(SPINE_YAML)
    cs = common.select_corners(CORNERS)
    ext, rec = _extract(tmp_path)
    out = tmp_path / "o"
    out.mkdir()
    with pytest.raises(BenchError, match="hbm_ps result missing"):
        sharing.run(ext, "spine", s, cs, out, True)
    ps = _hbm_doc("ps", {c: {"a": 0.1, "b": 0.11} for c in CORNERS}, netlists=rec)
    ns = _hbm_doc("ns", {c: {"a": 0.0, "b": 0.0} for c in CORNERS}, netlists=rec)
    (out / "hbm_ps.json").write_text(json.dumps(ps))
    with pytest.raises(BenchError, match="hbm_ns result missing"):
        sharing.run(ext, "spine", s, cs, out, True)
    # an HBM result of other netlists: another path at one corner, another header,
    # none named at all
    other = copy.deepcopy(ps)
    other["netlists"]["slow"]["path"] = str(tmp_path / "other.spice")
    with pytest.raises(BenchError, match="hbm_ps result at slow is of netlist"):
        sharing.run(ext, "spine", s, cs, out, True, hbm_ps=other, hbm_ns=ns, mc=False, one_end=False)
    other = copy.deepcopy(ns)
    other["netlists"]["fast"]["header"]["column"] = "max"
    with pytest.raises(BenchError, match="hbm_ns result at fast is of netlist"):
        sharing.run(ext, "spine", s, cs, out, True, hbm_ps=ps, hbm_ns=other, mc=False, one_end=False)
    other = {k: v for k, v in ps.items() if k != "netlists"}
    with pytest.raises(BenchError, match="names no per-corner netlists"):
        sharing.run(ext, "spine", s, cs, out, True, hbm_ps=other, hbm_ns=ns, mc=False, one_end=False)
    with pytest.raises(BenchError, match="design"):
        sharing.run(ext, "spine", s, cs, out, True, hbm_ps=dict(ps, design="nokit"), hbm_ns=ns,
                    mc=False, one_end=False)
    d = sharing.run(ext, "spine", s, cs, out, True, hbm_ps=ps, hbm_ns=ns, mc=False, one_end=False)
    assert d["rows"] == {sharing.ROW: {c: pytest.approx(0.1) for c in CORNERS}}
    assert d["netlists"] == rec
    oe = d["aux"]["one_end_sensitivity"]
    assert oe["figure"] is None and Path(oe["netlist"]) == ext / "spine.tt.one_end.post.spice"
    assert oe["header"]["feed"] == "one_end" and oe["header"]["corner"] == "tt"


@pytest.mark.parametrize("why", ["missing", "no header", "feed both", "names slow", "extraction high_rc"])
def test_a_missing_or_wrong_one_end_netlist_fails_the_bench(tmp_path, why):
    # the extraction always writes the one-end netlist: without it, or with a header
    # that is not tt's one-end one, the bench fails before any simulation
    s = common.load_design(SPINE_YAML)
    cs = common.select_corners(CORNERS)
    headers = {"no header": "", "feed both": post_corners.header("tt", "both"),
               "names slow": post_corners.header("slow", "one_end"),
               "extraction high_rc": post_corners.header("tt", "one_end", extraction="high_rc")}
    ext, rec = _extract(tmp_path, headers={"one_end": headers[why]} if why in headers else None)
    if why == "missing":
        (ext / "spine.tt.one_end.post.spice").unlink()
    ps = _hbm_doc("ps", {c: {"a": 0.1, "b": 0.11} for c in CORNERS}, netlists=rec)
    ns = _hbm_doc("ns", {c: {"a": 0.0, "b": 0.0} for c in CORNERS}, netlists=rec)
    with pytest.raises(BenchError, match="spine.tt.one_end.post.spice"):
        sharing.run(ext, "spine", s, cs, tmp_path, True, hbm_ps=ps, hbm_ns=ns, mc=False, one_end=False)


def test_diode_stripes_printed_one_device_or_several_in_both_orders():
    one = _fingers({"a": 0.1, "b": 0.1}, {"XD": ("diode_up", 0.6, 3)})
    r = sharing.stripe_sharing(one, "diode_up")
    assert r["figure"] is None and r["text"] == "one device (m=3): no per-stripe sharing to print"
    for order in ([("D1", 0.2), ("D2", 0.25)], [("D2", 0.25), ("D1", 0.2)]):
        f = _fingers({}, {n: ("diode_down", p, 1) for n, p in order})
        r = sharing.stripe_sharing(f, "diode_down")
        assert r["figure"] == pytest.approx(0.25)
    # per stripe: two instances of m=2 and m=1 carrying 0.4 and 0.2 A share equally
    f = _fingers({}, {"D1": ("diode_up", 0.4, 2), "D2": ("diode_up", 0.2, 1)})
    assert sharing.stripe_sharing(f, "diode_up")["figure"] == pytest.approx(0.0)
    assert sharing.stripe_sharing(f, "diode_down")["text"] == "no diode_down device"


# =============================== the Monte Carlo without ngspice =====================
def test_seeds_are_a_fixed_list_and_the_source_draws_none():
    assert isinstance(sharing.MC_SEEDS, tuple) and len(sharing.MC_SEEDS) == 64
    assert len(set(sharing.MC_SEEDS)) == 64 and all(isinstance(x, int) and x >= 1 for x in sharing.MC_SEEDS)
    assert sharing.mc_seeds(True) == list(sharing.MC_SEEDS[:8]) == sharing.mc_seeds(True)
    assert sharing.mc_seeds(False) == list(sharing.MC_SEEDS)
    text = Path(sharing.__file__).read_text()
    assert not re.search(r"^\s*(import|from)\s+(random|secrets|time|uuid|subprocess)\b", text, re.M)
    assert "hash(" not in text and "git" not in text


def _fake_sample(figs: dict[int, float], same: bool = False, reproduce: bool = True):
    def run_sample(netlist, subckt, corner, s, l_esd, stress_v, root, short, seed, tag=""):
        f = figs[seed] + (1e-3 if tag and not reproduce else 0.0)
        pk = {"a": 0.1, "b": 0.1 * (1 + f)} if not same else {"a": 0.1, "b": 0.11}
        return {"seed": seed, "figure": sharing.spread(pk), "reason": None, "largest": "b",
                "smallest": "a", "clamp_finger_peak": pk, "run_dir": f"fake{seed}{tag}",
                "corner_mos": corner.mos}
    return run_sample


def test_mc_records_each_seed_and_takes_the_worst_in_both_orders(monkeypatch, tmp_path):
    s = common.load_design(SPINE_YAML)
    for figs in ({3: 0.1, 5: 0.3, 7: 0.2}, {3: 0.2, 5: 0.3, 7: 0.1}, {7: 0.1, 5: 0.3, 3: 0.2}):
        monkeypatch.setattr(sharing, "run_sample", _fake_sample(figs))
        seeds = list(figs)
        m = sharing.run_mc(SPINE, "spine", s, 1e-7, 1000.0, tmp_path, True, 1, seeds)
        assert m["seeds"] == seeds and [x["seed"] for x in m["samples"]] == seeds
        assert {x["corner_mos"] for x in m["samples"]} == {"mos_tt_mismatch"}
        assert m["worst"]["seed"] == 5 and m["worst"]["figure"] == pytest.approx(0.3)
        assert m["worst"]["index"] == seeds.index(5)
        assert "convergence" not in m and m["tran"]["max_step"] == hbm.TRAN["base"]["max_step"]
        assert m["reproduced"]["seed"] == seeds[0]
    with pytest.raises(BenchError, match="repeat"):
        sharing.run_mc(SPINE, "spine", s, 1e-7, 1000.0, tmp_path, True, 1, [3, 3])


def test_worst_sample_planted_least_is_caught(tmp_path):
    mod = _planted_copy(tmp_path, "least", "# DELIBERATE TEST BUG, planted by tests/test_sharing.py in a "
                        "temporary copy:\n# the worst Monte Carlo sample taken as the one with the least "
                        "figure.\n", [('        if smp["figure"] > w["figure"]:\n',
                                       '        if smp["figure"] < w["figure"]:\n')])
    for figs in ([0.1, 0.3, 0.2], [0.2, 0.3, 0.1], [0.3, 0.1, 0.2], [0.1, 0.2, 0.3]):
        smp = [{"seed": k + 1, "figure": f} for k, f in enumerate(figs)]
        assert sharing.worst_sample(smp)["figure"] == 0.3
        assert mod.worst_sample(smp)["figure"] == 0.1
    assert sharing.worst_sample([{"seed": 1, "figure": 0.1}, {"seed": 2, "figure": None}]) is None


def test_identical_samples_fail(monkeypatch, tmp_path):
    same = [{"seed": 1, "clamp_finger_peak": {"a": 0.1, "b": 0.11}},
            {"seed": 2, "clamp_finger_peak": {"b": 0.11, "a": 0.1}}]
    with pytest.raises(BenchError, match="identical"):
        sharing.check_distinct(same)
    with pytest.raises(BenchError, match="cannot show"):
        sharing.check_distinct(same[:1])
    sharing.check_distinct([same[0], {"seed": 2, "clamp_finger_peak": {"a": 0.1, "b": 0.1100001}}])
    s = common.load_design(SPINE_YAML)
    monkeypatch.setattr(sharing, "run_sample", _fake_sample({1: 0, 2: 0}, same=True))
    with pytest.raises(BenchError, match="seeds 1 and 2 gave identical"):
        sharing.run_mc(SPINE, "spine", s, 1e-7, 1000.0, tmp_path, True, 1, [1, 2])


def test_a_seed_that_does_not_reproduce_its_sample_fails(monkeypatch, tmp_path):
    a = {"seed": 3, "clamp_finger_peak": {"a": 0.1, "b": 0.11}}
    sharing.check_reproduced(a, copy.deepcopy(a))
    with pytest.raises(BenchError, match="did not reproduce"):
        sharing.check_reproduced(a, {"seed": 3, "clamp_finger_peak": {"a": 0.1, "b": 0.1100001}})
    with pytest.raises(BenchError, match="repeat of seed 4"):
        sharing.check_reproduced(a, {"seed": 4, "clamp_finger_peak": {"a": 0.1, "b": 0.11}})
    s = common.load_design(SPINE_YAML)
    monkeypatch.setattr(sharing, "run_sample", _fake_sample({3: 0.1, 5: 0.2}, reproduce=False))
    with pytest.raises(BenchError, match="seed 3 did not reproduce"):
        sharing.run_mc(SPINE, "spine", s, 1e-7, 1000.0, tmp_path, True, 1, [3, 5])


def test_sample_must_pass_the_hbm_run_checks():
    fingers = [{"name": "XMC1", "kind": "clamp", "meas": "cl0"}, {"name": "XMC2", "kind": "clamp", "meas": "cl1"}]
    v = {"pad_max": 4.0, "pad_min": -0.1, "vdd_max": 3.0, "vdd_min": 0.0, "t_max": 4.0, "t_min": 0.0,
         "isrc_max": 0.6, "isrc_min": 0.0, "v0": 1000.0, "t_end": hbm.T_STOP[True],
         "cl0_max": 0.30, "cl0_min": 0.0, "cl1_max": 0.33, "cl1_min": 0.0}
    r = sharing.sample_figures(v, 4, 1000.0, True, fingers)
    assert r["seed"] == 4 and r["figure"] == pytest.approx(0.1) and r["largest"] == "XMC2"
    with pytest.raises(BenchError, match="DC start failed"):
        sharing.sample_figures(dict(v, v0=134.0), 4, 1000.0, True, fingers)
    with pytest.raises(BenchError, match="before its stop time"):
        sharing.sample_figures(dict(v, t_end=hbm.T_STOP[True] / 2), 4, 1000.0, True, fingers)
    with pytest.raises(KeyError):
        sharing.sample_figures({k: x for k, x in v.items() if k != "cl1_max"}, 4, 1000.0, True, fingers)


def test_seed_deck_and_mismatch_sections():
    deck = "* x\nR1 a 0 1\n" + common.control(["op"])
    d = sharing.seed_deck(deck, 17)
    assert re.search(r"^setseed 17\nmc_source\n", d, re.M) and d.count("setseed") == 1
    for bad in ("* x\nR1 a 0 1\n.end\n", deck.replace("setseed 1\n", "setseed 1\nsetseed 2\n")):
        with pytest.raises(BenchError, match="setseed"):
            sharing.seed_deck(bad, 17)
    for seed in (0, -3, True, 1.5):
        with pytest.raises(BenchError, match="seed"):
            sharing.seed_deck(deck, seed)
    tt = common.select_corners(["tt"])[0]
    c, secs = sharing.mc_corner(tt)
    assert (c.mos, c.res, c.cap) == ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch")
    assert (c.temp_c, c.vdd_v) == (tt.temp_c, tt.vdd_v)
    assert c.extraction == tt.extraction and c.name == tt.name
    nokit = dataclasses.replace(tt, mos="mos_nokit")
    with pytest.raises(BenchError, match="no section mos_nokit_mismatch"):
        sharing.mc_corner(nokit)


def test_registered_after_the_hbm_benches_and_in_the_makefile():
    b = cli.BENCHES
    assert "sharing" in b and b.index("sharing") > max(b.index("hbm_ps"), b.index("hbm_ns"))
    line = next(l for l in (ROOT / "Makefile").read_text().splitlines() if l.startswith("BENCHES "))
    assert "sharing" in line.split(":=", 1)[1].split()
    t = ck.load_table()
    for rid in (sharing.ROW, sharing.ROW_MC):
        r = t.rows[rid]
        assert r.built and r.bench == "ziguard.benches.sharing" and r.limit == LIMIT and r.sense == "max"
        assert "(largest - smallest) / smallest" in r.notes
    assert t.rows[sharing.ROW].corners == CORNERS and t.rows[sharing.ROW_MC].corners == ["tt"]


# =============================== ngspice runs ========================================
MISMATCH_DECK = """* the kit's mismatch sections on one device of each kind
{models}
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
XR1 d r 0 rppd w=0.5u l=2u
XC1 c 0 cap_cmim w=5u l=5u
Vd r 0 1.0
Vg g 0 0.8
Vc c 0 pwl(0 0 1u 1)
{control}"""


@pytest.mark.flow
def test_mismatch_sections_vary_each_device_and_a_seed_reproduces(tmp_path):
    kit = get_kit()
    corner, _ = sharing.mc_corner(common.select_corners(["tt"])[0], kit)
    ctl = common.control(["tran 10n 1u", "meas tran idd find i(vd) at=1u", "meas tran icc find i(vc) at=1u",
                          common.echo("idd"), common.echo("icc")])
    deck = MISMATCH_DECK.format(models=common.model_lines(kit, corner), control=ctl)
    got = {}
    for label, seed in (("a", 5), ("b", 5), ("c", 6)):
        d = sharing.seed_deck(deck, seed)
        got[label] = common.run_deck(d, tmp_path / label, ["idd", "icc"], kit=kit).values
    assert got["a"] == got["b"]
    assert got["a"]["idd"] != got["c"]["idd"] and got["a"]["icc"] != got["c"]["icc"]
    # the branches carry what they should: the MOS through its rppd, and C dV/dt of a
    # 25 um2 plate at 1.5 fF/um2 (the kit notes' MIM figure, perimeter ignored) at 1 V/us
    assert abs(got["a"]["idd"]) > 1e-6
    assert abs(got["a"]["icc"]) == pytest.approx(25 * 1.5e-15 * 1e6, rel=0.1)


def _spine_mc(mod, tmp_path, seeds):
    s = common.load_design(SPINE_YAML)
    return mod.run_mc(SPINE, "spine", s, 100e-9, 1000.0, tmp_path, True, 2, seeds)


@pytest.mark.flow
def test_mc_on_the_spine_schematic_and_a_copy_without_mc_source(tmp_path):
    m = _spine_mc(sharing, tmp_path / "real", [1, 2])
    assert m["seeds"] == [1, 2] and [x["seed"] for x in m["samples"]] == [1, 2] and m["distinct"]
    assert m["sections"]["mos"].endswith("mos_tt_mismatch")
    for x in m["samples"]:
        assert x["tester_v0"] == pytest.approx(1000.0, rel=0.01) and x["t_end"] >= hbm.T_STOP[True] * (1 - 1e-9)
        assert set(x["clamp_finger_peak"]) == {"XMC1", "XMC2"} and 0 <= x["figure"] < 0.2
        assert "setseed {}\nmc_source".format(x["seed"]) in (Path(x["run_dir"]) / "deck.sp").read_text()
    assert m["samples"][0]["clamp_finger_peak"] != m["samples"][1]["clamp_finger_peak"]
    assert m["reproduced"]["seed"] == 1 and Path(m["reproduced"]["run_dir"]).is_dir()
    # the same two seeds with a copy whose decks never re-read the circuit after
    # setseed: the mismatch is then ngspice's start-up draw, and the bench must fail
    # (here the first seed's second run did not reproduce it; were the draws
    # equal, the samples would be identical, which fails as well)
    mod = _planted_copy(tmp_path, "no_mc_source",
                        "# DELIBERATE TEST BUG, planted by tests/test_sharing.py in a temporary copy:\n"
                        "# the seed is set but the circuit is not re-read (no mc_source).\n",
                        [('f"setseed {seed}\\nmc_source"', 'f"setseed {seed}"')])
    with pytest.raises(BenchError, match="did not reproduce|identical"):
        _spine_mc(mod, tmp_path / "planted", [1, 2])


@pytest.mark.flow
def test_cli_with_a_garbled_hbm_ps_result_fails(tmp_path):
    out = tmp_path / "o"
    out.mkdir()
    ext, rec = _extract(tmp_path)
    ns = _hbm_doc("ns", {c: {"a": 0.0, "b": 0.0} for c in CORNERS}, netlists=rec)
    (out / "hbm_ns.json").write_text(json.dumps(ns))
    (out / "hbm_ps.json").write_text('{"bench": "hbm_ps", "aux": {"fingers": ')
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    r = subprocess.run([sys.executable, "-m", "ziguard.benches", str(ext), "--subckt", "spine",
                        "--design-yaml", str(SPINE_YAML), "--out", str(out), "--corners", "tt",
                        "--short", "--benches", "sharing"], capture_output=True, text=True, env=env,
                       cwd=ROOT, timeout=600)
    assert r.returncode != 0
    assert not (out / "sharing.json").exists()
    assert "unreadable" in (out / "sharing.error.txt").read_text()


@pytest.mark.flow
def test_one_end_sensitivity_is_run_on_the_one_end_netlist_and_gates_nothing(tmp_path):
    # the one-end copy has the second clamp finger's source behind 0.5 Ohm (a rail
    # fed from its far end): that finger carries less, and the figure printed for
    # the one-end netlist shows it, while the rows are the HBM PS result's alone
    s = common.load_design(SPINE_YAML)
    cs = common.select_corners(CORNERS)
    one_end = SPINE.read_text().replace("XMC2 DB2 G VSS VSS", "XMC2 DB2 G VSSFAR VSS").replace(
        "CPAD PAD VSS 10.2f", "CPAD PAD VSS 10.2f\nRFAR VSSFAR VSS 0.5")
    assert one_end.count("VSSFAR") == 2
    ext, rec = _extract(tmp_path, texts={"one_end": one_end})
    ps = _hbm_doc("ps", {c: {"XMC1": 0.3, "XMC2": 0.3} for c in CORNERS}, netlists=rec)
    ns = _hbm_doc("ns", {c: {"XMC1": 0.0, "XMC2": 0.0} for c in CORNERS}, netlists=rec)
    d = sharing.run(ext, "spine", s, cs, tmp_path / "o", True, hbm_ps=ps, hbm_ns=ns, mc=False)
    assert d["rows"] == {sharing.ROW: {c: 0.0 for c in CORNERS}}
    oe = d["aux"]["one_end_sensitivity"]
    assert Path(oe["netlist"]) == ext / "spine.tt.one_end.post.spice" and oe["header"]["feed"] == "one_end"
    assert (oe["largest"], oe["smallest"]) == ("XMC1", "XMC2") and oe["figure"] > 0.02
    assert oe["both_ends_figure"] == 0.0 and oe["tester_v0"] == pytest.approx(1000.0, rel=0.01)
    assert "RFAR VSSFAR VSS 0.5" in (Path(oe["run_dir"]) / "dut.spice").read_text()
    lines = [l for l in sharing.summary_lines(d) if "supply joined at one end of each rail (sensitivity, "
             "not judged)" in l]
    assert len(lines) == 1 and f"clamp fingers {oe['figure']:.4g}" in lines[0] and "both ends: 0" in lines[0]
