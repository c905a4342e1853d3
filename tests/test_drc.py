"""DRC sign-off wrapper: the verdict reader, garbled inputs, and kit DRC runs
on the small test cell of tests/cases/signoff_cell.py."""
from __future__ import annotations

import json
import re
import shutil
import sys
from pathlib import Path

import klayout.rdb as rdb
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import signoff_cell  # noqa: E402

from ziguard.kit import get_kit  # noqa: E402
from ziguard.signoff import drc  # noqa: E402


# ---------------------------------------------------------------------------
# fixtures: one clean kit DRC run through the CLI, reused by the garbling tests

@pytest.fixture(scope="session")
def cell(tmp_path_factory):
    return signoff_cell.build_cell(tmp_path_factory.mktemp("drc_cell"))


@pytest.fixture(scope="session")
def clean_run(cell, tmp_path_factory):
    base = tmp_path_factory.mktemp("drc_clean")
    out = base / "report.json"
    rc = drc.main([cell["gds"], "--run-dir", str(base / "run"), "--out", str(out)])
    return {"rc": rc, "report": json.loads(out.read_text()), "run_dir": base / "run",
            "out": out, "cell": cell}


def _copy_run(clean_run, tmp_path) -> Path:
    dst = tmp_path / "run"
    shutil.copytree(clean_run["run_dir"], dst)
    return dst


def _judge(run_dir, clean_run, exit_code=0, topcell=None):
    cell = clean_run["cell"]
    return drc.judge_drc_run(run_dir, cell["gds"], topcell or cell["topcell"], exit_code)


def _lyrdb(run_dir: Path) -> Path:
    (f,) = list(run_dir.glob("*.lyrdb"))
    return f


# ---------------------------------------------------------------------------
# kit runs

@pytest.mark.flow
def test_clean_cell_passes(clean_run):
    rep = clean_run["report"]
    assert clean_run["rc"] == 0
    assert rep["verdict"] == "pass", rep["reasons"]
    assert rep["total"] == 0 and rep["violations"] == {}
    assert rep["exit_code"] == 0
    # the report names what ran and what did not
    assert "M1.b" in rep["rules_run"] and "LU.b" in rep["rules_run"]
    assert "MIM.gR" in rep["rules_run"]           # only in the deck log: it writes when it fires
    decks = {n["deck"]: n for n in rep["not_run"]}
    assert "AFil.g" in decks["density"]["rules"] and "M1.j" in decks["density"]["rules"]
    assert "density" in decks["density"]["why"]
    assert "antenna" in decks                       # antenna=False by default
    chip = " ".join(c["rules"] for c in rep["chip_level_rules_run_on_block"])
    assert "Seal.a_Activ" in chip and "MIM.gR" in chip
    txt = clean_run["out"].with_suffix(".txt").read_text()
    assert "verdict: PASS" in txt and "Not run:" in txt
    assert rep["undecided"] == [] and rep["cause"] == {"kind": "clean", "rules": [], "text": "clean: no violation"}


@pytest.mark.flow
def test_spacing_just_past_limit_fails(cell, tmp_path):
    kit = get_kit()
    m1_b = kit.rule_dbu("M1_b")
    grid = kit.rule_dbu("grid")
    bad = tmp_path / "spacing_bad.gds"
    signoff_cell.plant_m1_spacing(cell["gds"], bad, m1_b - grid)
    out = tmp_path / "r.json"
    rc = drc.main([str(bad), "--run-dir", str(tmp_path / "run"), "--out", str(out)])
    rep = json.loads(out.read_text())
    assert rc != 0
    assert rep["verdict"] == "fail"
    assert rep["violations"] == {"M1.b": 1}
    assert rep["exit_code"] == 1
    # the cause names the rule; the violation count is no undecided reason
    assert rep["undecided"] == []
    assert rep["cause"]["kind"] == "violations" and rep["cause"]["rules"] == ["M1.b"]
    assert "M1.b 1" in rep["cause"]["text"]


@pytest.mark.flow
def test_spacing_at_limit_passes(cell, tmp_path):
    kit = get_kit()
    ok = tmp_path / "spacing_ok.gds"
    signoff_cell.plant_m1_spacing(cell["gds"], ok, kit.rule_dbu("M1_b"))
    rep = drc.run_drc(ok, tmp_path / "run")
    assert rep["verdict"] == "pass", rep["reasons"]


@pytest.mark.flow
def test_antenna_deck_run_and_its_finish_line(cell, tmp_path):
    rep = drc.run_drc(cell["gds"], tmp_path / "run", antenna=True)
    assert rep["verdict"] == "pass", rep["reasons"]
    assert "Ant.b_Metal1" in rep["rules_run"]
    assert "antenna" not in [n["deck"] for n in rep["not_run"]]
    # the antenna deck has no completion line of its own: without the runner's
    # "Completed running Antenna checks." line the run is not shown finished
    (log,) = list((tmp_path / "run").glob("drc_run_*.log"))
    log.write_text(log.read_text().replace("Completed running Antenna checks.", ""))
    got = drc.judge_drc_run(tmp_path / "run", cell["gds"], cell["topcell"], 0, antenna=True)
    assert any("antenna.log has no completion line" in r for r in got["reasons"])


@pytest.mark.flow
def test_timeout_fails(cell, tmp_path):
    rep = drc.run_drc(cell["gds"], tmp_path / "run", timeout_s=0.5)
    assert rep["verdict"] == "fail"
    assert any("timed out" in r for r in rep["reasons"])
    assert rep["cause"]["kind"] == "undecided" and rep["cause"]["rules"] == []
    assert "timed out" in rep["cause"]["text"]


# ---------------------------------------------------------------------------
# garbled copies of the clean run, judged without running the kit again

@pytest.mark.flow
def test_judge_clean_copy_passes(clean_run, tmp_path):
    got = _judge(_copy_run(clean_run, tmp_path), clean_run)
    assert got["reasons"] == [] and got["total"] == 0


@pytest.mark.flow
def test_missing_lyrdb_fails(clean_run, tmp_path):
    run = _copy_run(clean_run, tmp_path)
    _lyrdb(run).unlink()
    got = _judge(run, clean_run)
    assert got["reasons"] and got["total"] is None
    assert got["undecided"] == got["reasons"]


@pytest.mark.flow
def test_truncated_lyrdb_fails(clean_run, tmp_path):
    run = _copy_run(clean_run, tmp_path)
    f = _lyrdb(run)
    data = f.read_bytes()
    f.write_bytes(data[: len(data) // 2])
    got = _judge(run, clean_run)
    assert any("does not parse" in r for r in got["reasons"])


@pytest.mark.flow
def test_lyrdb_with_one_violation_fails(clean_run, tmp_path):
    run = _copy_run(clean_run, tmp_path)
    f = _lyrdb(run)
    r = rdb.ReportDatabase("x")
    r.load(str(f))
    cat = next(c for c in r.each_category() if c.name() == "M1.b")
    c = r.cell_by_qname(clean_run["cell"]["topcell"]) or r.create_cell(clean_run["cell"]["topcell"])
    r.create_item(c.rdb_id(), cat.rdb_id())
    r.save(str(f))
    got = _judge(run, clean_run, exit_code=1)
    assert got["total"] == 1 and got["violations"] == {"M1.b": 1}
    assert got["reasons"] and got["undecided"] == []
    assert drc.drc_cause({**got, "verdict": "fail"})["rules"] == ["M1.b"]
    # the same report with the kit's exit code 0 is inconsistent: also a failure,
    # and undecided: the rule it names is not a cause to count
    got0 = _judge(run, clean_run, exit_code=0)
    assert any("exit code 0 with violations" in r for r in got0["reasons"])
    assert any("exit code 0 with violations" in r for r in got0["undecided"])
    c0 = drc.drc_cause({**got0, "verdict": "fail"})
    assert c0["kind"] == "undecided" and c0["rules"] == []


@pytest.mark.flow
def test_deck_log_without_completion_fails(clean_run, tmp_path):
    run = _copy_run(clean_run, tmp_path)
    (log,) = list(run.glob("*_main.log"))
    log.write_text(re.sub(r".*completed in.*\n", "", log.read_text()))
    got = _judge(run, clean_run)
    assert any("no completion line" in r for r in got["reasons"])


@pytest.mark.flow
def test_missing_deck_log_fails(clean_run, tmp_path):
    run = _copy_run(clean_run, tmp_path)
    (log,) = list(run.glob("*_sg13g2_maximal.log"))
    log.unlink()
    got = _judge(run, clean_run)
    assert any("missing" in r for r in got["reasons"])


@pytest.mark.flow
def test_runner_log_unfinished_fails(clean_run, tmp_path):
    run = _copy_run(clean_run, tmp_path)
    (log,) = list(run.glob("drc_run_*.log"))
    log.write_text("\n".join(ln for ln in log.read_text().splitlines() if "Total DRC Run time" not in ln))
    got = _judge(run, clean_run)
    assert any("did not finish" in r for r in got["reasons"])


@pytest.mark.flow
def test_runner_log_error_line_fails(clean_run, tmp_path):
    run = _copy_run(clean_run, tmp_path)
    (log,) = list(run.glob("drc_run_*.log"))
    log.write_text(log.read_text() + "17-Dec-2026 07:13:08 | ERROR   | Error parsing 'x.lyrdb': junk. Skipping.\n")
    got = _judge(run, clean_run)
    assert any("runner log error" in r for r in got["reasons"])
    assert drc.drc_cause({**got, "verdict": "fail"})["kind"] == "undecided"


@pytest.mark.flow
def test_exit_code_sides(clean_run, tmp_path):
    run = _copy_run(clean_run, tmp_path)
    assert _judge(run, clean_run, exit_code=0)["reasons"] == []
    assert _judge(run, clean_run, exit_code=1)["undecided"]      # crash with a clean report
    assert _judge(run, clean_run, exit_code=None)["undecided"]   # never finished


@pytest.mark.flow
def test_report_for_another_cell_fails(clean_run, tmp_path):
    run = _copy_run(clean_run, tmp_path)
    got = _judge(run, clean_run, topcell="othercell")
    assert got["reasons"] and got["undecided"]


# ---------------------------------------------------------------------------
# no kit run needed

def test_reused_run_dir_refused(cell, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "old.log").write_text("PASS\n")
    rep = drc.run_drc(cell["gds"], run)
    assert rep["verdict"] == "fail"
    assert any("not empty" in r for r in rep["reasons"])
    assert sorted(p.name for p in run.iterdir()) == ["old.log"]   # nothing was run there


def test_no_gds_fails(tmp_path):
    rep = drc.run_drc(tmp_path / "missing.gds", tmp_path / "run")
    assert rep["verdict"] == "fail"
    assert any("does not exist" in r for r in rep["reasons"])
    assert rep["cause"]["kind"] == "undecided" and "does not exist" in rep["cause"]["text"]


def test_cli_no_gds_exits_nonzero(tmp_path):
    rc = drc.main([str(tmp_path / "missing.gds"), "--run-dir", str(tmp_path / "run"),
                   "--out", str(tmp_path / "r.json")])
    assert rc != 0
    assert json.loads((tmp_path / "r.json").read_text())["verdict"] == "fail"


def test_missing_tool_fails(cell, tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    rep = drc.run_drc(cell["gds"], tmp_path / "run")
    assert rep["verdict"] == "fail"
    assert any("PYTHON_EXE" in r for r in rep["reasons"])


@pytest.mark.parametrize("rep,kind", [
    ({"undecided": [], "total": 0, "violations": {}, "verdict": "pass"}, "clean"),
    ({"undecided": [], "total": 2, "violations": {"M3.b": 1, "M1.b": 1}, "verdict": "fail"}, "violations"),
    # a report that cannot be judged is never clean nor a named rule
    ({"undecided": ["kit DRC timed out after 1 s"], "total": None, "violations": {}, "verdict": "fail"},
     "undecided"),
    ({"undecided": ["runner log error"], "total": 1, "violations": {"M3.b": 1}, "verdict": "fail"}, "undecided"),
    ({"total": 1, "violations": {"M3.b": 1}, "verdict": "fail"}, "undecided"),         # no undecided list
    ({"undecided": [], "total": None, "violations": {}, "verdict": "fail"}, "undecided"),
    ({"undecided": [], "total": "1", "violations": {"M3.b": 1}, "verdict": "fail"}, "undecided"),
    ({"undecided": [], "total": 2, "violations": {"M3.b": 1}, "verdict": "fail"}, "undecided"),
    ({"undecided": [], "total": 0, "violations": {}, "verdict": "fail"}, "undecided"),
])
def test_drc_cause(rep, kind):
    got = drc.drc_cause(rep)
    assert got["kind"] == kind
    assert got["rules"] == (["M1.b", "M3.b"] if kind == "violations" else [])


def _synthetic_rdb(path: Path, cats: list[str], items: dict[str, int], top="x"):
    r = rdb.ReportDatabase("t")
    r.top_cell_name = top
    c = r.create_cell(top)
    for name in cats:
        cat = r.create_category(name)
        for _ in range(items.get(name, 0)):
            r.create_item(c.rdb_id(), cat.rdb_id())
    r.save(str(path))


def test_read_lyrdb_counts(tmp_path):
    f = tmp_path / "a.lyrdb"
    _synthetic_rdb(f, ["M1.b", "M2.a", "Cnt.a"], {"M1.b": 1})
    got = drc.read_lyrdb(f)
    assert got["total"] == 1 and got["violations"] == {"M1.b": 1}
    assert got["rules_run"] == ["Cnt.a", "M1.b", "M2.a"]
    _synthetic_rdb(f, ["M1.b", "M2.a"], {})
    assert drc.read_lyrdb(f)["total"] == 0


def test_read_lyrdb_missing_truncated_empty(tmp_path):
    with pytest.raises(drc.SignoffError):
        drc.read_lyrdb(tmp_path / "none.lyrdb")
    f = tmp_path / "t.lyrdb"
    _synthetic_rdb(f, ["M1.b"], {"M1.b": 2})
    text = f.read_text()
    f.write_text(text[: len(text) // 2])
    with pytest.raises(drc.SignoffError):
        drc.read_lyrdb(f)
    _synthetic_rdb(f, [], {})
    with pytest.raises(drc.SignoffError, match="no rules"):
        drc.read_lyrdb(f)


def test_not_run_section_read_from_kit_decks(tmp_path):
    kit = get_kit()
    nr = drc.not_run_section(kit.run_drc.parent, extra_rules=True, antenna=False)
    dens = nr[0]
    assert dens["deck"] == "density"
    for rule in ("AFil.g", "GFil.g", "M1.j", "M1.k", "TM1.c", "TM2.c", "LBE.i"):
        assert rule in dens["rules"].split(", ")
    assert [n["deck"] for n in nr] == ["density", "antenna"]
    assert [n["deck"] for n in drc.not_run_section(kit.run_drc.parent, True, True)] == ["density"]
    # a kit folder without the density deck: the section cannot be written, a failure
    (tmp_path / "rule_decks").mkdir()
    with pytest.raises(drc.SignoffError):
        drc.not_run_section(tmp_path, True, True)


def test_chip_level_patterns():
    got = drc.chip_level_rules_run(["Seal.a_Activ", "Pad.d", "Pad.dR", "Pad.d1R", "Padc.d",
                                    "MIM.gR", "MIM.g", "npn13G2.bR", "npn13G2.a", "M1.b"])
    flat = [r for c in got for r in c["rules"].split(", ")]
    assert set(flat) == {"Seal.a_Activ", "Pad.d", "Pad.dR", "Padc.d", "MIM.gR", "npn13G2.bR"}
