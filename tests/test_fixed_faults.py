"""The stripe-size and ring-gap faults of the faults stage, and the fixed cases
(tests/cases/survivors.yaml: the survivors of a random draw of planted
faults, rebuilt by the same edits on the current layout), on the spine as
compiled now. Each is a deliberate layout fault planted in a copy written to a
temporary folder; each must fail its own rule for its own damage."""
from __future__ import annotations

import json
from pathlib import Path

import pytest
import yaml

from ziguard import check as ck
from ziguard.compile import build, load_spec, write_views
from ziguard.signoff import faults
from ziguard.signoff.own_rules import RULE_RING, RULE_STRIPE, check_esd_stripes, check_guard_rings

ROOT = Path(__file__).resolve().parents[1]
FIXED = ROOT / "tests" / "cases" / "survivors.yaml"


@pytest.fixture(scope="module")
def spine(tmp_path_factory):
    out = tmp_path_factory.mktemp("spine")
    write_views(build(load_spec(ROOT / "designs" / "spine.yaml")), out)
    return out / "spine.gds"


def test_the_intact_spine_passes_both_rules(spine, kit):
    # every ring declared by the leaves, its contacts as declared (a count
    # taken by Region.count() on the leaf's cell once read 132 for 82 drawn)
    r = check_guard_rings(spine, kit)
    assert r["pass"], r["violations"][:3]
    assert r["declared_by_role"] == {"clamp": 2, "diodevdd.base": 2, "diodevdd.collector": 2,
                                     "diodevss.base": 2, "diodevss.collector": 2, "diode.outer": 2,
                                     "trigger": 1, "detector.nmos": 1, "detector.pmos": 1}
    assert check_esd_stripes(spine, kit)["pass"]


def test_every_stripe_and_ring_gap_case_is_caught_on_the_spine(spine, tmp_path, kit):
    cases = faults.stripe_cases() + faults.ring_gap_cases(kit.rule_dbu("grid"))
    assert len(cases) == 16 + 36
    got = [faults.run_damage_case(c, spine, tmp_path, "spine") for c in cases]
    missed = [(c["case"], c["gate"], c["cause"]) for c in got if not faults.case_ok(c)]
    assert not missed, missed
    for c in got:
        assert c["rule"] == (RULE_STRIPE if c["case"].startswith("stripe_") else RULE_RING)
    rows = faults.judge_rows(got, [])
    assert rows["fault_stripe_size"] == {"none": True} and rows["fault_ring_gap"] == {"none": True}
    # one ring case fewer: the row has fewer cases than the fixed list and fails
    assert faults.judge_rows(got[:-1], [])["fault_ring_gap"] == {"none": False}
    assert faults.judge_rows(got[1:], [])["fault_stripe_size"] == {"none": False}


@pytest.mark.parametrize("case", [c["name"] for c in faults.load_fixed_cases(FIXED)])
def test_fixed_case_fails_its_gate_for_its_own_cause(spine, tmp_path, case):
    c = next(x for x in faults.load_fixed_cases(FIXED) if x["name"] == case)
    got = faults.run_damage_case(c, spine, tmp_path, "spine")
    assert got["gate"] == "fail" and faults.case_ok(got), got
    if c["damage"] == "stripe_edge":
        # the draw's edits: on the spine as compiled now, the same edges as the issue gives
        assert f"({c['steps']:+d} grid steps)" in got["cause"] and "length" in got["cause"]
        assert f"zg_{c['form']}_2kv_g600_w1200_r480" in got["cause"]
    else:
        assert "diodevdd.base ring" in got["cause"] and ("Metal1 gap" in got["cause"] or "contact" in got["cause"])


def test_the_survivors_edits_are_the_issue_s(spine, tmp_path):
    # the stripes' top edges in top-cell coordinates after each edit, as the issue gives them
    want = {"survivor_vss_stripe_long": 33.82, "survivor_vss_stripe_short": 33.66,
            "survivor_vdd_stripe_short": 33.455}
    for c in faults.load_fixed_cases(FIXED):
        if c["damage"] != "stripe_edge":
            continue
        got = faults.run_damage_case(c, spine, tmp_path, "spine")
        assert f", {want[c['name']]}] um" in got["cause"], got["cause"]


def test_fixed_cases_and_their_rows_agree():
    table = ck.load_table(ROOT / "src" / "ziguard" / "spec" / "table.yaml")
    names = [c["name"] for c in faults.load_fixed_cases(FIXED)]
    assert len(names) == 4
    rows = sorted(r for r in table.rows if r.startswith("fault_survivor_"))
    assert rows == sorted(f"fault_{n}" for n in names)
    for r in rows + ["fault_stripe_size", "fault_ring_gap"]:
        row = table.rows[r]
        assert row.kind == "fault" and row.bench == "ziguard.signoff.faults" and row.built, r


def _write(tmp_path, data) -> Path:
    p = tmp_path / "cases.yaml"
    p.write_text(data if isinstance(data, str) else yaml.safe_dump(data))
    return p


GOOD = {"name": "x", "damage": "stripe_edge", "form": "diodevdd", "edge": "top", "steps": 1, "why": "w"}


@pytest.mark.parametrize("data", [
    "- [unclosed\n", "just text\n", [], [dict(GOOD, extra=1)], [{k: v for k, v in GOOD.items() if k != "why"}],
    [dict(GOOD, damage="nokit")], [GOOD, GOOD],
    [{"name": "r", "damage": "ring_gap", "role": "clamp", "layers": ["Activ"], "why": "w"}],
])
def test_garbled_fixed_cases_are_refused(tmp_path, data):
    with pytest.raises(ValueError):
        faults.load_fixed_cases(_write(tmp_path, data))


def test_missing_fixed_cases_are_refused(tmp_path):
    with pytest.raises(ValueError):
        faults.load_fixed_cases(tmp_path / "missing.yaml")


def test_faults_cli_needs_the_fixed_cases(tmp_path):
    with pytest.raises(SystemExit) as e:
        faults.main(["a.gds", "a.spice", "--ports", "PAD", "--run-dir", str(tmp_path / "r"),
                     "--out", str(tmp_path / "o.json"), "--topcell", "spine", "--spec", "s.yaml"])
    assert e.value.code == 2


def test_a_damage_that_cannot_be_planted_is_undecided(spine, tmp_path):
    c = {"name": "ring_nokit", "damage": "ring_gap", "role": "clamp", "layers": ["nokit"], "gap_dbu": 5}
    got = faults.run_damage_case(c, spine, tmp_path, "spine")      # no such layer to cut
    assert got["gate"] == "undecided" and not faults.case_ok(got)
    bad = faults.run_damage_case(dict(GOOD, name="s", form="diodevss", steps=1), tmp_path / "missing.gds",
                                 tmp_path, "spine")
    assert bad["gate"] == "undecided" and not faults.case_ok(bad)


def test_the_rule_passing_a_copy_is_not_caught(spine, tmp_path):
    # a "damage" that writes the layout unchanged: the rule passes, the case is not caught
    def unchanged(gds, out, top):
        out.write_bytes(Path(gds).read_bytes())
        return "unchanged copy", {"cell": "zg_diodevss_2kv_g600_w1200_r480", "dimension": "length", "delta_dbu": 5}
    c = faults._planted_own_case("same", RULE_STRIPE, unchanged, (spine, tmp_path / "same.gds", "spine"),
                                 tmp_path / "same.gds", "spine", "x")
    assert c["gate"] == "pass" and c["verdict"] == "pass" and not faults.case_ok(c)


def test_hits_need_the_planted_damage(kit):
    g = kit.rule_dbu("grid")
    v = {"cell": "zg_diodevss_2kv_a", "length_um": 27.785, "expected_length_um": 27.78,
         "width_um": 1.26, "expected_width_um": 1.26}
    want = {"cell": "zg_diodevss_2kv_a", "dimension": "length", "delta_dbu": g}
    assert faults._hits(RULE_STRIPE, [v], want) == [v]
    assert faults._hits(RULE_STRIPE, [v], dict(want, delta_dbu=-g)) == []          # the other sense
    assert faults._hits(RULE_STRIPE, [v], dict(want, dimension="width")) == []      # the other dimension
    assert faults._hits(RULE_STRIPE, [v], dict(want, cell="zg_diodevdd_2kv_a")) == []   # another cell
    r = {"ring": "clamp", "layer": "Activ", "cell": "zg_clamp_x"}
    wr = {"ring": "clamp", "layers": ["Activ"], "cell": "zg_clamp_x"}
    assert faults._hits(RULE_RING, [r], wr) == [r]
    assert faults._hits(RULE_RING, [r], dict(wr, ring="trigger")) == []
    assert faults._hits(RULE_RING, [r], dict(wr, layers=["Metal1"])) == []
    assert faults._hits(RULE_RING, [r], dict(wr, cell="zg_clamp_y")) == []


def test_report_of_the_stage_names_the_new_rows():
    # judge_rows gives every fixed-fault row of the table, False without cases
    rows = faults.judge_rows([], [])
    for r in ("fault_stripe_size", "fault_ring_gap"):
        assert rows[r] == {"none": False}
    fixed = [{"case": n, "fixed": True, "expect": "fail", "gate": "fail", "verdict": "fail"}
             for n in ("survivor_vss_stripe_long",)]
    assert faults.judge_rows(fixed, [])["fault_survivor_vss_stripe_long"] == {"none": True}
    json.dumps(rows)
