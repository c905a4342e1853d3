"""The planted-fault stage judges the cause: a fault counts as caught only when
its gate fails for that fault, and a gate run that cannot decide (a time-out,
a crash, an unreadable layout or report, a damaged copy that cannot be made)
is undecided, never caught, and fails the stage. Kit runs use the small test
cell of tests/cases/signoff_cell.py (a few seconds per LVS run)."""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import signoff_cell  # noqa: E402

from ziguard.kit import get_kit  # noqa: E402
from ziguard.signoff import faults, lvs  # noqa: E402
from ziguard.signoff.own_rules import RULE_PAD, RULE_RING  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PORTS = signoff_cell.PORTS
TOP = "signoff_cell"


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    return signoff_cell.build_cell(tmp_path_factory.mktemp("fault_cell"))


@pytest.fixture(scope="module")
def damaged(cell):
    return lvs.damaged_copies(Path(cell["spice"]).read_text())


def _garbage_gds(path: Path) -> Path:
    path.write_bytes(b"this is not a GDS file\n" * 8)
    return path


def _bad_spec(tmp_path: Path) -> Path:
    """A copy of the spine's design file that the compiler refuses (a gate
    length under the kit's minimum): the mis-sized copy cannot be compiled."""
    bad = tmp_path / "spine.yaml"                # named as its design, as the compiler asks
    text = (ROOT / "designs" / "spine.yaml").read_text()
    new = text.replace("  l_um: 0.13\n  ng: 20", "  l_um: 0.125\n  ng: 20", 1)
    assert new != text
    bad.write_text(new)
    return bad


# ---------------------------------------------------------------------------
# LVS cases

@pytest.mark.flow
def test_lvs_case_caught_for_its_own_cause(cell, damaged, tmp_path):
    c = faults._lvs_case(Path(cell["gds"]), damaged["mos_w_plus_grid"], "mos_w_plus_grid", tmp_path, TOP, PORTS)
    assert c["gate"] == "fail" and c["verdict"] == "fail" and faults.case_ok(c), c
    assert "device parameter mismatch" in c["cause_kinds"] and c["expect_cause"] == ["device parameter mismatch"]
    assert " W 2 (layout) vs 2.005 (schematic)" in c["cause"]
    c = faults._lvs_case(Path(cell["gds"]), damaged["ports_swapped"], "ports_swapped", tmp_path, TOP, PORTS)
    assert c["verdict"] == "fail" and c["cause_kinds"] == ["port order mismatch"], c
    assert "Port mismatch" in c["cause"]


@pytest.mark.flow
def test_lvs_case_failing_for_another_cause_is_not_caught(cell, damaged, tmp_path):
    # the swapped-ports copy judged as the W fault: LVS fails, but for the
    # port order, not for the device's W: not this fault caught
    c = faults._lvs_case(Path(cell["gds"]), damaged["ports_swapped"], "mos_w_plus_grid", tmp_path, TOP, PORTS)
    assert c["gate"] == "fail" and c["cause_kinds"] == ["port order mismatch"]
    assert c["verdict"] == "pass" and not faults.case_ok(c)
    rows = faults.judge_rows([c], ["mos_w_plus_grid"])
    assert rows["fault_wl_past_tolerance"] == {"none": False}
    assert faults.print_cases({"cases": [c]}) == 1


@pytest.mark.flow
def test_lvs_case_timed_out_is_undecided(cell, damaged, tmp_path, capsys):
    c = faults._lvs_case(Path(cell["gds"]), damaged["mos_w_plus_grid"], "mos_w_plus_grid", tmp_path, TOP, PORTS,
                         timeout_s=0.5)
    assert c["gate"] == "undecided" and c["verdict"] == "pass" and not faults.case_ok(c), c
    assert c["cause"].startswith("undecided") and "timed out" in c["cause"]
    # a copy that must match, undecided, is no match either
    inside = lvs.tolerance_inside_copies(Path(cell["spice"]).read_text())["diode_area_plus_0.9pct"]
    p = faults._lvs_case(Path(cell["gds"]), inside, "diode_area_plus_0.9pct", tmp_path, TOP, PORTS,
                         expect="pass", timeout_s=0.5)
    assert p["gate"] == "undecided" and p["verdict"] == "fail" and not faults.case_ok(p)
    assert faults.judge_rows([c, p], ["mos_w_plus_grid"])["fault_wl_past_tolerance"] == {"none": False}
    assert faults.print_cases({"cases": [c, p]}) == 1
    assert capsys.readouterr().out.count("UNDECIDED") == 2


@pytest.mark.flow
def test_lvs_case_on_an_unreadable_layout_is_undecided(cell, tmp_path):
    gds = _garbage_gds(tmp_path / f"{TOP}.gds")
    c = faults._lvs_case(gds, Path(cell["spice"]).read_text(), "net_shorted", tmp_path, TOP, PORTS)
    assert c["gate"] == "undecided" and c["verdict"] == "pass" and not faults.case_ok(c), c
    assert faults.judge_rows([c], [])["fault_net_shorted"] == {"none": False}


@pytest.mark.parametrize("rep,gate", [
    ({"verdict": "pass", "causes": [], "cause_kinds": []}, "pass"),
    ({"verdict": "fail", "causes": [{"kind": "net mismatch", "text": "n"}], "cause_kinds": ["net mismatch"]},
     "fail"),
    # an undecided part makes the whole run undecided, whatever else it found
    ({"verdict": "fail", "causes": [{"kind": "net mismatch", "text": "n"},
                                    {"kind": "undecided", "part": "wrapper", "text": "timed out"}],
      "cause_kinds": ["net mismatch", "undecided"]}, "undecided"),
    ({"verdict": "fail", "causes": [], "cause_kinds": []}, "undecided"),             # a failure without a cause
    ({"verdict": "pass", "causes": [{"kind": "net mismatch", "text": "n"}], "cause_kinds": ["net mismatch"]},
     "undecided"),                                                                   # a pass with a cause
    ({"verdict": "fail", "reasons": ["x"]}, "undecided"),                            # no causes section
    ({}, "undecided"),
])
def test_lvs_gate_reading(rep, gate):
    assert faults.lvs_gate(rep)[0] == gate


def test_every_lvs_fault_has_its_causes_written_down():
    # each LVS fault case the stage plants names the causes that count, all
    # of them kinds the LVS reader gives, none of them undecided or unknown
    text = (".SUBCKT top PAD T VDD VSS\nD1 VSS T dantenna w=1u l=1u\n"
            "M1 T VDD VSS VSS sg13_lv_nmos W=10u L=0.13u\nR1 T VDD VSS rppd w=1u l=2u\n.ENDS\n")
    names = set(lvs.damaged_copies(text, grid_um=0.005)) | {"pin_dropped", "device_missized", "net_shorted",
                                                             "net_opened", "res_w_plus_grid", "res_w_minus_grid"}
    for n in names:
        want = faults.LVS_EXPECT_CAUSE[n]
        assert want and set(want) <= set(lvs.CAUSE_KINDS) - {"undecided", "mismatch of unknown cause"}, n


# ---------------------------------------------------------------------------
# the DRC case

@pytest.mark.flow
def test_drc_case_caught_only_when_it_names_the_rule(cell, tmp_path):
    kit = get_kit()
    bad = tmp_path / f"{TOP}.gds"
    signoff_cell.plant_m1_spacing(cell["gds"], bad, kit.rule_dbu("M1_b") - kit.rule_dbu("grid"))
    c = faults._drc_case(bad, tmp_path / "m1", TOP, "M1.b")
    assert c["gate"] == "fail" and c["verdict"] == "fail" and faults.case_ok(c), c
    assert c["rules_failed"] == ["M1.b"] and "M1.b 1" in c["cause"]
    # the same copy judged for a rule it does not break: the DRC fails, for another rule
    c = faults._drc_case(bad, tmp_path / "m3", TOP, "M3.b")
    assert c["gate"] == "fail" and c["verdict"] == "pass" and not faults.case_ok(c), c
    assert faults.judge_rows([c], [])["fault_spacing_cut"] == {"none": False}


@pytest.mark.flow
def test_drc_case_timed_out_is_undecided(cell, tmp_path):
    c = faults._drc_case(Path(cell["gds"]), tmp_path / "run", TOP, "M1.b", timeout_s=0.5)
    assert c["gate"] == "undecided" and c["verdict"] == "pass" and not faults.case_ok(c), c
    assert c["cause"].startswith("undecided") and "timed out" in c["cause"]
    assert faults.print_cases({"cases": [c]}) == 1


@pytest.mark.flow
def test_drc_case_on_an_unreadable_layout_is_undecided(tmp_path):
    gds = _garbage_gds(tmp_path / f"{TOP}.gds")
    c = faults._drc_case(gds, tmp_path / "run", TOP, "M3.b")
    assert c["gate"] == "undecided" and c["verdict"] == "pass" and not faults.case_ok(c), c
    assert c["rules_failed"] == []


# ---------------------------------------------------------------------------
# the own-rule cases

@pytest.mark.parametrize("rule,instance,areas", [(RULE_RING, None, [[0, 0, 10, 10]]), (RULE_PAD, "C0", None)])
def test_own_case_on_an_unreadable_layout_is_undecided(tmp_path, rule, instance, areas):
    gds = _garbage_gds(tmp_path / "x.gds")
    c = faults._own_case("case", "garbage", gds, TOP, rule, instance, areas)
    assert c["gate"] == "undecided" and c["verdict"] == "pass" and not faults.case_ok(c), c
    assert "undecided" in c["cause"]
    assert faults.print_cases({"cases": [c]}) == 1


@pytest.mark.parametrize("rule", [RULE_RING, RULE_PAD])
def test_own_case_with_nothing_to_check_is_undecided(tmp_path, rule):
    ly = db.Layout()
    ly.create_cell(TOP)
    gds = tmp_path / "empty.gds"
    ly.write(str(gds))
    c = faults._own_case("case", "empty", gds, TOP, rule)
    assert c["gate"] == "undecided" and not faults.case_ok(c), c


def test_inside_a_ring_area():
    assert faults._inside([1, 1, 2, 2], [[0, 0, 10, 10]])
    assert faults._inside([0, 0, 10, 10], [[0, 0, 10, 10]])
    assert not faults._inside([9, 9, 11, 11], [[0, 0, 10, 10]])
    assert not faults._inside([1, 1, 2, 2], [])
    assert not faults._inside(None, [[0, 0, 10, 10]])


# ---------------------------------------------------------------------------
# the mis-sized compile, and the whole stage

def test_missized_compile_that_fails_is_undecided(tmp_path):
    what, why = faults._planted("device_missized", faults.missized_layout, _bad_spec(tmp_path),
                                tmp_path / "m.gds")
    assert what is None and "could not be made" in why
    c = faults.undecided_case("device_missized", "fail", "not planted", why,
                              faults.LVS_EXPECT_CAUSE["device_missized"])
    assert c["gate"] == "undecided" and not faults.case_ok(c)
    assert faults.judge_rows([c], [])["fault_device_missized"] == {"none": False}


@pytest.mark.flow
def test_faults_stage_fails_on_undecided_cases(cell, tmp_path, capsys):
    """The whole stage on the small cell, with a design file that does not
    compile: the schematic faults are judged by their causes and caught; the
    mis-sized compile fails, and the cell has none of the shapes the other
    layout faults damage (no VDD/VSS Metal3 tracks, no TopVia2, no Metal3, no
    guard-ring cell, no PAD text, no ESD stripe, no declared ring): each of
    those is an undecided case, its row False, and the stage exits 1 with the
    report written."""
    out = tmp_path / "faults.json"
    rc = faults.main([cell["gds"], cell["spice"], "--ports", ",".join(PORTS), "--run-dir", str(tmp_path / "run"),
                      "--out", str(out), "--topcell", TOP, "--spec", str(_bad_spec(tmp_path)),
                      "--fixed-cases", str(ROOT / "tests" / "cases" / "survivors.yaml")])
    assert rc == 1
    rep = json.loads(out.read_text())
    by = {c["case"]: c for c in rep["cases"]}
    for n in ("device_missized", "net_shorted", "net_opened", "spacing_cut", "guard_segment_deleted",
              "pad_over_clamp"):
        assert by[n]["gate"] == "undecided" and by[n]["verdict"] == "pass", by[n]
        assert by[n]["cause"].startswith("undecided") and by[n]["expect_cause"], by[n]
    for n in ("mos_w_plus_grid", "mos_w_minus_grid", "diode_area_plus_1.1pct", "diode_area_minus_1.1pct"):
        assert by[n]["verdict"] == "fail" and "device parameter mismatch" in by[n]["cause_kinds"], by[n]
    assert by["ports_swapped"]["cause_kinds"] == ["port order mismatch"]
    assert by["pin_dropped"]["verdict"] == "fail" and "pin mismatch" in by["pin_dropped"]["cause_kinds"]
    for n in ("diode_area_plus_0.9pct", "diode_area_minus_0.9pct"):
        assert by[n]["gate"] == "pass" and by[n]["cause"] == "match"
    rows = {k: v["none"] for k, v in rep["rows"].items()}
    assert rows["fault_wl_past_tolerance"] and rows["fault_ports_swapped"]
    for k in ("fault_device_missized", "fault_net_shorted", "fault_net_opened", "fault_spacing_cut",
              "fault_guard_segment_deleted", "fault_pad_over_clamp", "fault_stripe_size", "fault_ring_gap",
              "fault_survivor_vss_stripe_long", "fault_survivor_base_ring_open"):
        assert rows[k] is False, k
    own = [c for c in rep["cases"] if c["case"].startswith(("stripe_", "ring_", "survivor_"))]
    assert len(own) == 16 + 36 + 4 and all(c["gate"] == "undecided" for c in own)
    printed = capsys.readouterr().out
    assert printed.count("UNDECIDED") == 6 + 16 + 36 + 4
