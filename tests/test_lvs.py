"""LVS sign-off wrapper: the verdict reader, the port-order wrapper, the
damaged copies that LVS alone must fail, and garbled inputs. Kit runs use the
small test cell of tests/cases/signoff_cell.py."""
from __future__ import annotations

import json
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import signoff_cell  # noqa: E402

from ziguard.kit import get_kit  # noqa: E402
from ziguard.signoff import lvs  # noqa: E402

PORTS = signoff_cell.PORTS


@pytest.fixture(scope="session")
def cell(tmp_path_factory):
    return signoff_cell.build_cell(tmp_path_factory.mktemp("lvs_cell"))


@pytest.fixture(scope="session")
def clean_run(cell, tmp_path_factory):
    base = tmp_path_factory.mktemp("lvs_clean")
    out = base / "report.json"
    rc = lvs.main([cell["gds"], cell["spice"], "--run-dir", str(base / "run"),
                   "--ports", ",".join(cell["ports"]), "--out", str(out)])
    return {"rc": rc, "report": json.loads(out.read_text()), "run_dir": base / "run", "out": out,
            "cell": cell}


def _write(tmp_path, name, text) -> Path:
    p = tmp_path / f"{name}.spice"
    p.write_text(text)
    return p


# ---------------------------------------------------------------------------
# the undamaged cell

@pytest.mark.flow
def test_clean_cell_passes(clean_run):
    rep = clean_run["report"]
    assert clean_run["rc"] == 0
    assert rep["verdict"] == "pass", rep["reasons"]
    assert rep["block"]["match"] and rep["wrapper"]["match"]
    (c,) = rep["block"]["circuits"]
    assert c["status"] == "Match"
    assert c["devices"]["layout"] == {"dantenna": 1, "rppd": 1, "sg13_lv_nmos": 1}
    assert sorted(c["pins"]["layout"]) == sorted(PORTS)
    assert Path(rep["extracted_netlist"]).is_file()
    assert ".SUBCKT" in Path(rep["extracted_netlist"]).read_text()
    assert "exactly" in rep["compared_by_kit_deck"] and "1 %" in rep["compared_by_kit_deck"]
    assert [v["port"] for v in rep["wrapper"]["labels"].values()] == PORTS
    assert rep["causes"] == [] and rep["cause_kinds"] == [] and rep["cause"] == "match"


# ---------------------------------------------------------------------------
# damaged copies: LVS alone must fail each

def test_damaged_copies_content(cell):
    text = Path(cell["spice"]).read_text()
    d = lvs.damaged_copies(text)
    assert set(d) == {"mos_w_plus_grid", "mos_w_minus_grid", "diode_area_plus_1.1pct",
                      "diode_area_minus_1.1pct", "ports_swapped"}
    assert "w=2.005u" in d["mos_w_plus_grid"] and "w=1.995u" in d["mos_w_minus_grid"]
    assert "w=0.78858u l=0.78u" in d["diode_area_plus_1.1pct"]
    assert "w=0.77142u l=0.78u" in d["diode_area_minus_1.1pct"]
    assert d["ports_swapped"].splitlines()[0] == ".SUBCKT signoff_cell OUT IN G VSS"
    for name, t in d.items():       # exactly one line differs from the original
        diff = [a for a, b in zip(text.splitlines(), t.splitlines()) if a != b]
        assert len(diff) == 1, name
    inside = lvs.tolerance_inside_copies(text)
    assert "w=0.78702u" in inside["diode_area_plus_0.9pct"]
    assert "w=0.77298u" in inside["diode_area_minus_0.9pct"]


def test_damaged_copies_other_forms():
    # ESD diodes without a compared size give no diode copy; A= is scaled when given;
    # continuation lines are joined; the top subcircuit is the one not instanced
    text = (".SUBCKT leaf a b\nD1 a b dantenna A=1p\n+ P=4u\n.ENDS\n"
            ".SUBCKT top PAD T VDD VSS\nD1 VDD PAD VSS diodevdd_2kv\nX1 PAD T leaf\n"
            "M1 T VDD VSS VSS sg13_lv_nmos W=10u L=0.13u\n.ENDS\n")
    d = lvs.damaged_copies(text, grid_um=0.005)
    assert "W=10.005u" in d["mos_w_plus_grid"]
    assert "A=1.011p P=4u" in d["diode_area_plus_1.1pct"]
    assert ".SUBCKT top T PAD VDD VSS" in d["ports_swapped"]
    d2 = lvs.damaged_copies(".SUBCKT top PAD VSS\nD1 VSS PAD VSS diodevss_2kv\n"
                            "R1 PAD VSS VSS rppd w=0.5u l=2u\n.ENDS\n", grid_um=0.005)
    assert set(d2) == {"res_w_plus_grid", "res_w_minus_grid", "ports_swapped"}
    with pytest.raises(lvs.SignoffError):
        lvs.damaged_copies(".SUBCKT top A\nR1 A 0 rppd w=1u l=1u\n.ENDS\n", grid_um=0.005)


@pytest.fixture(scope="session")
def damaged(cell):
    return lvs.damaged_copies(Path(cell["spice"]).read_text())


@pytest.mark.flow
@pytest.mark.parametrize("name", ["mos_w_plus_grid", "mos_w_minus_grid",
                                  "diode_area_plus_1.1pct", "diode_area_minus_1.1pct"])
def test_size_just_past_tolerance_fails(cell, damaged, name, tmp_path):
    sp = _write(tmp_path, name, damaged[name])
    rep = lvs.run_lvs(cell["gds"], sp, tmp_path / "run", ports=PORTS)
    assert rep["verdict"] == "fail"
    assert not rep["block"]["match"]
    (c,) = rep["block"]["circuits"]
    assert c["status"] == "NoMatch" and c["devices_unmatched"]
    # the cause, read from the cross-reference: the sized device's parameter,
    # both values named; nothing undecided
    assert "device parameter mismatch" in rep["cause_kinds"] and "undecided" not in rep["cause_kinds"]
    par = "W" if name.startswith("mos") else "A"
    hit = [x for x in rep["causes"] if x["part"] == "block" and x["kind"] == "device parameter mismatch"]
    assert hit and f" {par} " in hit[0]["text"] and "(layout) vs" in hit[0]["text"], hit


@pytest.mark.flow
@pytest.mark.parametrize("name", ["diode_area_plus_0.9pct", "diode_area_minus_0.9pct"])
def test_size_just_inside_tolerance_passes(cell, name, tmp_path):
    text = lvs.tolerance_inside_copies(Path(cell["spice"]).read_text())[name]
    rep = lvs.run_lvs(cell["gds"], _write(tmp_path, name, text), tmp_path / "run", ports=PORTS)
    assert rep["verdict"] == "pass", rep["reasons"]
    assert rep["causes"] == [] and rep["cause"] == "match"


@pytest.mark.flow
def test_ports_swapped_fails_by_wrapper(cell, damaged, tmp_path):
    sp = _write(tmp_path, "swapped", damaged["ports_swapped"])
    out = tmp_path / "r.json"
    rc = lvs.main([cell["gds"], str(sp), "--run-dir", str(tmp_path / "run"),
                   "--ports", ",".join(PORTS), "--out", str(out)])
    rep = json.loads(out.read_text())
    assert rc != 0 and rep["verdict"] == "fail"
    # the kit's LVS alone matches pins by name: the block run still matches ...
    assert rep["block"]["match"]
    # ... and the wrapper run names the swap; its circuit status stays Match,
    # the failure is only in the cross-reference log
    assert not rep["wrapper"]["match"]
    msgs = [m["text"] for c in rep["wrapper"]["circuits"] for m in c["messages"]]
    assert any("Port mismatch" in m and "P1" in m for m in msgs)
    # the cause: a port order mismatch of the wrapper, and nothing else
    assert rep["cause_kinds"] == ["port order mismatch"], rep["causes"]
    assert all(x["part"] == "wrapper" for x in rep["causes"])


# ---------------------------------------------------------------------------
# garbled inputs that need a kit run

@pytest.mark.flow
def test_empty_layout_fails(cell, tmp_path):
    ly = db.Layout()
    ly.create_cell(cell["topcell"])
    gds = tmp_path / f"{cell['topcell']}.gds"
    ly.write(str(gds))
    rep = lvs.run_lvs(gds, cell["spice"], tmp_path / "run", ports=PORTS)
    assert rep["verdict"] == "fail"
    assert any("empty cross-reference" in r for r in rep["block"]["reasons"])
    # nothing compared: undecided, not a mismatch
    assert [x["kind"] for x in rep["block"]["causes"]] == ["undecided"]


@pytest.mark.flow
def test_missing_pin_label_fails(cell, tmp_path):
    # one port's text removed, the others kept: the circuit status stays Match,
    # only the cross-reference log has the port mismatch
    kit = get_kit()
    ly = db.Layout()
    ly.read(cell["gds"])
    li = kit.pin_text_layer("Metal1")
    shapes = ly.top_cell().shapes(ly.layer(li.layer, li.datatype))
    for s in list(shapes.each()):
        if s.text.string == "G":
            shapes.erase(s)
    gds = tmp_path / f"{cell['topcell']}.gds"
    ly.write(str(gds))
    rep = lvs.run_lvs(gds, cell["spice"], tmp_path / "run", ports=PORTS)
    assert rep["verdict"] == "fail"
    (c,) = rep["block"]["circuits"]
    assert c["status"] == "Match"
    assert any("Port mismatch" in m["text"] for m in c["messages"])
    assert not rep["block"]["match"]
    assert "no pin label" in rep["wrapper"]["reasons"][0]
    # the cause: a pin mismatch in the block (the log's port entry) and in the
    # wrapper's set-up (a port without a label), nothing undecided
    assert rep["cause_kinds"] == ["pin mismatch"], rep["causes"]
    assert {x["part"] for x in rep["causes"]} == {"block", "wrapper"}


@pytest.mark.flow
def test_one_circuit_of_several_mismatches(tmp_path):
    pair = signoff_cell.build_pair(tmp_path / "pair")
    ok = lvs.kit_lvs(Path(pair["gds"]), Path(pair["spice"]), tmp_path / "ok", pair["topcell"], 300)
    assert ok["match"], ok["reasons"]
    assert {c["layout"]: c["status"] for c in ok["circuits"]} == {
        "signoff_cell": "Match", "signoff_res": "Match", "signoff_pair": "Match"}
    bad_sp = _write(tmp_path, "pair_bad", signoff_cell.pair_spice(res_l="1.005u"))
    bad = lvs.kit_lvs(Path(pair["gds"]), bad_sp, tmp_path / "bad", pair["topcell"], 300)
    st = {c["layout"]: c["status"] for c in bad["circuits"]}
    assert st["signoff_cell"] == "Match" and st["signoff_res"] == "NoMatch"
    assert not bad["match"]
    assert any("signoff_res" in r for r in bad["reasons"])
    # the cause: the rppd's l in signoff_res, the one circuit that differs
    par = [x for x in bad["causes"] if x["kind"] == "device parameter mismatch"]
    assert par and all(x["circuit"] == "signoff_res" for x in par), bad["causes"]
    assert " l 1 (layout) vs 1.005 (schematic)" in par[0]["text"], par
    assert "undecided" not in lvs.cause_kinds(bad["causes"])


@pytest.mark.flow
def test_timeout_fails(cell, tmp_path):
    rep = lvs.run_lvs(cell["gds"], cell["spice"], tmp_path / "run", ports=PORTS, timeout_s=0.5)
    assert rep["verdict"] == "fail"
    assert any("timed out" in r for r in rep["reasons"])
    assert "undecided" in rep["cause_kinds"] and "timed out" in rep["cause"]


# garbled copies of the clean run, judged without running the kit again

def _copy_block(clean_run, tmp_path) -> Path:
    dst = tmp_path / "block"
    shutil.copytree(clean_run["run_dir"] / "block", dst)
    return dst


@pytest.mark.flow
def test_judge_clean_copy_passes(clean_run, tmp_path):
    run = _copy_block(clean_run, tmp_path)
    got = lvs.judge_lvs_run(run, clean_run["cell"]["gds"], clean_run["cell"]["topcell"], 0)
    assert got["match"], got["reasons"]
    assert got["causes"] == []


@pytest.mark.flow
def test_truncated_lvsdb_fails(clean_run, tmp_path):
    run = _copy_block(clean_run, tmp_path)
    (f,) = list(run.glob("*.lvsdb"))
    text = f.read_text()
    f.write_text(text[: len(text) * 2 // 3])
    got = lvs.read_lvsdb(f, clean_run["cell"]["topcell"])
    assert not got["match"] and got["reasons"]
    assert lvs.cause_kinds(got["causes"]) == ["undecided"]
    got = lvs.judge_lvs_run(run, clean_run["cell"]["gds"], clean_run["cell"]["topcell"], 0)
    assert not got["match"]
    assert lvs.cause_kinds(got["causes"]) == ["undecided"]


@pytest.mark.flow
def test_missing_lvsdb_fails(clean_run, tmp_path):
    run = _copy_block(clean_run, tmp_path)
    for f in run.glob("*.lvsdb"):
        f.unlink()
    got = lvs.judge_lvs_run(run, clean_run["cell"]["gds"], clean_run["cell"]["topcell"], 0)
    assert not got["match"] and any("missing" in r for r in got["reasons"])
    assert lvs.cause_kinds(got["causes"]) == ["undecided"]


@pytest.mark.flow
def test_lvsdb_with_one_error_entry_fails(clean_run, tmp_path):
    # the only change: one error entry in the circuit's cross-reference log
    run = _copy_block(clean_run, tmp_path)
    (f,) = list(run.glob("*.lvsdb"))
    text = f.read_text()
    new, n = re.subn(r"(\nZ\(\n X\([^\n]*\n)", r"\1   L(\n    M(E B('Port mismatch \\'X\\' vs. \\'G\\''))\n   )\n",
                     text, count=1)
    assert n == 1
    f.write_text(new)
    got = lvs.read_lvsdb(f, clean_run["cell"]["topcell"])
    assert [c["status"] for c in got["circuits"]] == ["Match"]
    assert not got["match"] and any("Port mismatch" in r for r in got["reasons"])
    # in the block's own circuit a port entry is a pin mismatch (the wrapper's
    # circuit would make it a port order mismatch)
    assert [x["kind"] for x in got["causes"]] == ["pin mismatch"]
    # a warning entry instead is reported, not failed
    f.write_text(new.replace("M(E B(", "M(W B("))
    got = lvs.read_lvsdb(f, clean_run["cell"]["topcell"])
    assert got["match"] and got["messages"] and got["causes"] == []


@pytest.mark.flow
def test_deck_log_sides(clean_run, tmp_path):
    run = _copy_block(clean_run, tmp_path)
    cell = clean_run["cell"]
    (log,) = [p for p in run.glob("*.log") if not p.name.startswith("lvs_run_")]
    orig = log.read_text()
    def undecided(code):
        got = lvs.judge_lvs_run(run, cell["gds"], cell["topcell"], code)
        return not got["match"] and lvs.cause_kinds(got["causes"]) == ["undecided"]
    log.write_text(orig.replace("LVS Total Run time", "LVS run"))
    assert undecided(0)
    log.write_text(orig.replace("Congratulations! Netlists match.", "ERROR : Netlists don't match"))
    assert undecided(0)           # the log and the database disagree
    log.write_text(orig)
    assert lvs.judge_lvs_run(run, cell["gds"], cell["topcell"], 0)["match"]
    assert undecided(1)
    assert undecided(None)
    # the extracted netlist is part of the report: without it, a failure
    for p in run.glob("*_extracted.cir"):
        p.unlink()
    assert undecided(0)


# ---------------------------------------------------------------------------
# no kit run needed

def test_reused_run_dir_refused(cell, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "old.log").write_text("INFO : Congratulations! Netlists match.\n")
    rep = lvs.run_lvs(cell["gds"], cell["spice"], run, ports=PORTS)
    assert rep["verdict"] == "fail"
    assert any("not empty" in r for r in rep["reasons"])
    assert rep["cause_kinds"] == ["undecided"]
    assert sorted(p.name for p in run.iterdir()) == ["old.log"]


def test_no_gds_fails(cell, tmp_path):
    rep = lvs.run_lvs(tmp_path / "none.gds", cell["spice"], tmp_path / "run", ports=PORTS)
    assert rep["verdict"] == "fail" and any("does not exist" in r for r in rep["reasons"])
    assert rep["cause_kinds"] == ["undecided"]
    rc = lvs.main([str(tmp_path / "none.gds"), cell["spice"], "--run-dir", str(tmp_path / "run2"),
                   "--ports", ",".join(PORTS), "--out", str(tmp_path / "r.json")])
    assert rc != 0


def test_no_spice_fails(cell, tmp_path):
    rep = lvs.run_lvs(cell["gds"], tmp_path / "none.spice", tmp_path / "run", ports=PORTS)
    assert rep["verdict"] == "fail" and any("does not exist" in r for r in rep["reasons"])


def test_no_port_order_fails(cell, tmp_path):
    rep = lvs.run_lvs(cell["gds"], cell["spice"], tmp_path / "run", ports=None)
    assert rep["verdict"] == "fail" and any("pin order" in r for r in rep["reasons"])
    assert rep["cause_kinds"] == ["undecided"]


def test_missing_tool_fails(cell, tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    rep = lvs.run_lvs(cell["gds"], cell["spice"], tmp_path / "run", ports=PORTS)
    assert rep["verdict"] == "fail" and any("PYTHON_EXE" in r for r in rep["reasons"])
    assert rep["cause_kinds"] == ["undecided"] and "PYTHON_EXE" in rep["cause"]


def test_wrapper_refuses_bad_inputs(cell, tmp_path):
    text = Path(cell["spice"]).read_text()
    w = lvs.make_wrapper(Path(cell["gds"]), text, cell["topcell"], PORTS, tmp_path / "w")
    wsp = Path(w["spice"]).read_text()
    assert f"X1 P1 P2 P3 P4 {cell['topcell']}" in wsp
    assert list(w["labels"]) == ["P1", "P2", "P3", "P4"]
    with pytest.raises(lvs.PinOrderError, match="no pin label"):
        lvs.make_wrapper(Path(cell["gds"]), text, cell["topcell"], PORTS + ["NOPE"], tmp_path / "w2")
    with pytest.raises(lvs.PinOrderError, match="pins"):
        lvs.make_wrapper(Path(cell["gds"]), text, cell["topcell"], PORTS[:3], tmp_path / "w3")
    # a wrapper that cannot be built for another reason is no pin mismatch
    with pytest.raises(lvs.SignoffError, match="no .SUBCKT") as e:
        lvs.make_wrapper(Path(cell["gds"]), text.replace("signoff_cell", "other"), cell["topcell"],
                         PORTS, tmp_path / "w4")
    assert not isinstance(e.value, lvs.PinOrderError)


def test_xref_log_reader():
    text = ("#%lvsdb-klayout\nJ(\n)\nZ(\n X(a A 1\n  L(\n   M(E B('Port mismatch \\'$3\\' vs. \\'G\\''))\n"
            "   M(W B('just a warning'))\n  )\n  Z(\n   N(1 1 1)\n  )\n )\n)\n")
    got = lvs.xref_log(text)
    assert got["a"][0] == {"severity": "error", "text": "Port mismatch '$3' vs. 'G'"}
    assert got["a"][1]["severity"] == "warning"
    with pytest.raises(lvs.SignoffError):
        lvs.xref_log(text[:-4])           # truncated: an open bracket
    with pytest.raises(lvs.SignoffError):
        lvs.xref_log("#%lvsdb-klayout\nJ(\n)\n")  # no cross-reference section


def test_read_lvsdb_missing_and_garbage(tmp_path):
    got = lvs.read_lvsdb(tmp_path / "none.lvsdb")
    assert not got["match"] and lvs.cause_kinds(got["causes"]) == ["undecided"]
    f = tmp_path / "g.lvsdb"
    f.write_text("#%lvsdb-klayout\nZ(\n)\n")
    got = lvs.read_lvsdb(f)
    assert not got["match"] and lvs.cause_kinds(got["causes"]) == ["undecided"]


@pytest.mark.parametrize("text,wrapper,kind", [
    ("Port mismatch 'P1' vs. 'P2'", True, "port order mismatch"),
    ("Port mismatch 'G' vs. 'X'", False, "pin mismatch"),
    ("Net $4 is not matching any net from reference netlist", False, "net mismatch"),
    ("Net $4 is not matching any net from reference netlist", True, "net mismatch"),
    ("Device count differs", False, "device mismatch"),
    ("something else went wrong", False, "mismatch of unknown cause"),
])
def test_log_entry_causes(text, wrapper, kind):
    assert lvs._log_cause(text, "c", wrapper)["kind"] == kind


def test_parent_not_compared_entry_is_no_cause_of_its_own():
    t = ("Circuits top_zgwrap and TOP_ZGWRAP could not be compared because the following "
         "subcircuits failed to compare:\n  A: top\n  B: TOP")
    assert lvs._log_cause(t, "top_zgwrap", True) is None


def test_cause_text_and_kinds():
    causes = [{"part": "wrapper", "kind": "net mismatch", "circuit": "a", "text": "net X / Y: Mismatch"},
              {"part": "block", "kind": "device parameter mismatch", "circuit": "a", "text": "W 1 vs 2"}]
    assert lvs.cause_kinds(causes) == ["device parameter mismatch", "net mismatch"]   # CAUSE_KINDS order
    t = lvs.cause_text({"causes": causes, "verdict": "fail"})
    assert t.startswith("device parameter mismatch: block: W 1 vs 2 | net mismatch: wrapper: ")
    assert lvs.cause_text({"causes": [], "verdict": "pass"}) == "match"
    # a failed report without a cause, or without the section, is undecided, never a match
    assert lvs.cause_text({"causes": [], "verdict": "fail"}).startswith("undecided")
    assert lvs.cause_text({"verdict": "fail"}).startswith("undecided")
    with pytest.raises(ValueError):
        lvs._cause("no such kind", None, "x")


def test_spice_values():
    assert lvs.spice_value("2u") == (pytest.approx(2e-6), "u")
    assert lvs.spice_value("0.5") == (0.5, "")
    assert lvs.spice_value("1meg")[0] == pytest.approx(1e6)
    with pytest.raises(lvs.SignoffError):
        lvs.spice_value("abc")
