"""The committed figures report (ziguard.report) from a made-up finished build
(tests/cases/signoff_build.py, plus check.json and bench files whose
`netlists` section names each corner's post-layout netlist and header)."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import post_corners  # noqa: E402
import signoff_build as sb  # noqa: E402
from ziguard import report  # noqa: E402

EXT = "extract/report.json"


def _netlists(b: Path) -> dict:
    """The `netlists` section a bench writes: {corner: {path, header}}, the
    header's wiring_temp_c a number (as the benches read it)."""
    out = {}
    for c in sb.CORNERS:
        h = dict(post_corners.FIELDS[c], feed="both")
        h["wiring_temp_c"] = float(h["wiring_temp_c"])
        out[c] = {"path": str(b / "extract" / post_corners.name("x", c)), "header": h}
    return out


def _build(tmp_path):
    b = sb.write(tmp_path / "build", design="x")
    (b / "bench").mkdir()
    rows = [{"id": "cesd", "kind": "binding", "sense": "max", "limit": 2.5e-13, "unit": "F",
             "status": "met", "figures": {"tt": 2.3e-13, "slow": 2.4e-13, "fast": 2.2e-13}},
            {"id": "signoff_drc", "kind": "check", "sense": "max", "limit": 0, "unit": "count",
             "status": "met", "figures": {"none": 0}},
            {"id": "sweep_finger_sharing", "kind": "check", "sense": "max", "limit": 0.2, "unit": "1",
             "status": "met", "figures": {"slow": 0.02, "tt": 0.01, "fast": 0.03}},
            {"id": "view_lef", "kind": "view", "sense": "bool", "limit": True, "unit": None,
             "status": "not_built", "figures": {}}]
    (b / "check.json").write_text(json.dumps({"rows": rows}))
    sb.edit(b, EXT, lambda d: d["notes"].append(
        "Magic extresist on the layout as drawn failed: magic extresist exited -11 "
        "(segmentation fault) (log build/x/extract/magic_r.log)"))
    nl = _netlists(b)
    (b / "bench" / "cesd.json").write_text(json.dumps({
        "bench": "cesd", "design": "x", "netlists": nl, "rows": {},
        "aux": {"c_mt": {"tt": 2e-14}, "l_eq": {"tt": 1.8e-8}, "l_esd": {"tt": 2e-7}}}))
    (b / "bench" / "hbm_ps.json").write_text(json.dumps({"bench": "hbm_ps", "design": "x", "netlists": nl,
                                                        "rows": {}}))
    (b / "bench" / "tau.json").write_text(json.dumps({"bench": "tau", "design": "x", "netlist": "x.spice",
                                                     "rows": {}}))
    return b


def _section(text: str, corner: str) -> str:
    """The Extraction section's part of one corner: from its heading to the next."""
    (head,) = [ln for ln in text.splitlines() if ln.startswith(f"### {corner}: ")]
    part = text[text.index(head):]
    return part[:part.index("\n### ", 1)]


def test_report_figures_and_no_log_paths(tmp_path):
    text = report.render(_build(tmp_path), "x", "make DESIGN=x")
    assert "| row | kind | limit | tt (typical) | slow (high_rc) | fast (low_rc) | status |" in text
    assert "| cesd | binding | <= 250.0 fF | 230.0 fF | 240.0 fF | 220.0 fF | met |" in text
    assert "100.0 x 50.0 um" in text and "40.0 %" in text
    assert "Not built yet (1, on the unmet list): view_lef." in text
    # a row with a figure per corner: each corner's, in the table's order, a ratio without a unit
    assert "- sweep_finger_sharing (check): tt 0.01, slow 0.02, fast 0.03, met" in text
    assert "- signoff_drc (check): 0, met" in text
    # the note stays, the run's log path (not committed) does not
    assert "magic extresist exited -11 (segmentation fault)" in text
    assert "magic_r.log" not in text and "(log " not in text


def test_report_names_each_columns_netlist_under_the_table(tmp_path):
    text = report.render(_build(tmp_path), "x", "make DESIGN=x")
    (ln,) = [x for x in text.splitlines() if x.startswith("Each column's benches read")]
    assert ("tt x.tt.post.spice (extraction typical: Magic ngspice(), wiring R from the target column at 27 C); "
            "slow x.slow.post.spice (extraction high_rc: Magic ngspice(hrhc), wiring R from the max column at "
            "125 C); fast x.fast.post.spice (extraction low_rc: Magic ngspice(lrlc), wiring R from the min "
            "column at -40 C).") in ln


def test_report_prints_each_corners_extraction(tmp_path):
    text = report.render(_build(tmp_path), "x", "make DESIGN=x")
    tt = _section(text, "tt")
    assert tt.startswith("### tt: extraction typical: Magic ngspice(), wiring R from the target column at 27 C")
    # the wiring C's own words (the extraction's), not the report's
    assert ("PAD net: wiring and pad metal C 42.0 fF (magic: PAD to VSS plus every coupling involving PAD, "
            "Magic's run on the layout as drawn") in tt
    assert ("ESD diodes' junction C 53.2 fF at 0.5 V reverse, 2.44 GHz and 27 C (ngspice .ac on the kit's ESD "
            "models (sg13g2_esd.lib); diodevdd_2kv x1)") in tt
    # the reference point of the route R, as the extraction states it
    assert "(klayout.pex RNetExtractor, from the net's pin shapes, contact R included)" in tt
    assert "effective R from all of the net's pin shapes (shorted) to the device terminal's ports" in tt
    assert "- PAD -> $1.E (diodevdd_2kv terminal E; device on PAD VDD VSS): 1.500 ohm" in tt
    assert "- VDD -> $2.S (sg13_lv_nmos terminal S; device on T VDD VSS): 0.800 ohm" in tt
    assert "Rails end to end, pin to pin" in tt and "VDD 0.610 ohm, VSS 0.520 ohm." in tt
    assert "Capacitance (magic), to VSS: PAD 30.0 fF, T 2.0 fF, VDD 400.0 fF; coupling: PAD|VDD 12.0 fF." in tt


@pytest.mark.parametrize("corner,other", [("slow", "fast"), ("fast", "slow")])
def test_report_prints_the_corners_own_section(tmp_path, corner, other):
    """slow's part shows slow's pair and figures and none of fast's, and the
    other way round: the printed sections are not swapped."""
    text = report.render(_build(tmp_path), "x", "make DESIGN=x")
    part = _section(text, corner)
    mine, theirs = sb.FIGS[corner], sb.FIGS[other]
    assert part.startswith(f"### {corner}: extraction {sb.PAIRS[corner]['extraction']}: "
                           f"Magic {sb.PAIRS[corner]['magic_style']}, wiring R from the "
                           f"{sb.PAIRS[corner]['column']} column at {sb.TEMP_C[corner]:g} C")
    for figs, present in ((mine, True), (theirs, False)):
        assert (f"wiring and pad metal C {figs['wiring_F'] * 1e15:.1f} fF" in part) is present
        assert (f"junction C {figs['junction_F'] * 1e15:.1f} fF" in part) is present
        assert (f"): {figs['route']['PAD']['$1.E']:.3f} ohm" in part) is present
        assert (f"VDD {figs['ends']['VDD']:.3f} ohm" in part) is present
    assert f"GHz and {sb.TEMP_C[corner]:g} C" in part and f"GHz and {sb.TEMP_C[other]:g} C" not in part
    assert f"names style {sb.STYLES[corner]}." in part


def test_report_refuses_extraction_sections_swapped_against_the_benches_netlists(tmp_path):
    """The extraction report's slow and fast sections swapped: each names the
    other's extraction corner, which the benches' netlist headers do not."""
    b = _build(tmp_path)

    def swap(d):
        d["corners"]["slow"], d["corners"]["fast"] = d["corners"]["fast"], d["corners"]["slow"]
    sb.edit(b, EXT, swap)
    with pytest.raises(SystemExit, match="corner slow: the benches' netlist header names extraction 'high_rc'"):
        report.render(b, "x", "make DESIGN=x")


def test_report_prints_magic_r_and_the_two_tools(tmp_path):
    text = report.render(_build(tmp_path), "x", "make DESIGN=x")
    assert ("Magic extresist (style ngspice()) on the layout as drawn: ok; 3 route R figure(s), from the "
            "layout as drawn.") in text
    assert ("Magic runs, in the order run: magic C extraction ngspice(): ok; magic C extraction ngspice(hrhc): "
            "ok; magic C extraction ngspice(lrlc): ok; magic extresist ngspice(): ok.") in text
    assert ("- R of the two tools from the pin shapes (klayout.pex at tt / Magic extresist): 3 terminal(s) "
            "judged within [0.5, 2]: pass") in text
    assert "- worst: PAD $1.E: klayout.pex at tt 1.5 ohm, Magic extresist 1.2 ohm, ratio 1.25" in text
    # klayout 1.5 ohm, Magic 1.2 ohm at PAD $1.E: the figures stay with their tools
    assert ("Worst terminal: PAD $1.E: klayout.pex RNetExtractor 1.5 ohm, Magic extresist 1.2 ohm (ratio 1.25; "
            "verdict pass at factor 2, 3 terminal(s) judged).") in text


def test_report_prints_a_crashed_magic_r_run(tmp_path):
    b = _build(tmp_path)
    sb.edit(b, EXT, sb.magic_r_crashed)
    text = report.render(b, "x", "make DESIGN=x")
    assert ("Magic extresist (style ngspice()) on the layout as drawn: crashed (signal 11, segmentation fault); "
            "3 route R figure(s), from a copy without the Recog.diode layer, for the comparison of the two "
            "tools only.") in text
    assert ("magic extresist ngspice(): crashed (signal 11, segmentation fault); magic extresist ngspice(): ok."
            in text)


def test_report_with_nothing_compared(tmp_path):
    b = _build(tmp_path)
    sb.edit(b, EXT, lambda d: d["crosscheck"].update(worst=None, verdict="fail", compared=0))
    text = report.render(b, "x", "make DESIGN=x")
    assert "No terminal with a figure from both tools: verdict fail." in text


@pytest.mark.parametrize("damage,msg", [
    (lambda d: d.pop("netlists"), "no `netlists` section"),
    (lambda d: d["netlists"].pop("slow"), "no post-layout netlist with its header for corner slow"),
    (lambda d: d["netlists"]["fast"].pop("header"), "for corner fast"),
    (lambda d: d["netlists"]["fast"]["header"].__setitem__("corner", "slow"), "has the header of corner 'slow'"),
    (lambda d: d["netlists"]["tt"]["header"].__setitem__("feed", "one_end"), "feed 'one_end'"),
    (lambda d: d["netlists"]["slow"]["header"].__setitem__("column", "target"),
     "corner slow: the benches' netlist header names column 'target'"),
    (lambda d: d["netlists"]["fast"]["header"].__setitem__("wiring_temp_c", 27.0),
     "corner fast: the benches' netlist header names wiring_temp_c 27.0"),
])
def test_report_fails_on_a_missing_or_wrong_netlists_section(tmp_path, damage, msg):
    b = _build(tmp_path)
    for f in ("cesd", "hbm_ps"):           # both benches on the same (wrong) record
        sb.edit(b, f"bench/{f}.json", damage)
    with pytest.raises(SystemExit, match=msg):
        report.render(b, "x", "make DESIGN=x")


def test_report_fails_when_two_benches_ran_a_corner_on_different_netlists(tmp_path):
    b = _build(tmp_path)
    sb.edit(b, "bench/hbm_ps.json", lambda d: d["netlists"]["slow"].__setitem__("path", "other/x.slow.post.spice"))
    with pytest.raises(SystemExit, match="hbm_ps.json ran corner slow"):
        report.render(b, "x", "make DESIGN=x")


@pytest.mark.parametrize("damage", [
    lambda d: d.pop("corners"),
    lambda d: d["corners"].pop("fast"),
    lambda d: d["corners"]["tt"].pop("extraction"),
    lambda d: d["corners"]["slow"].pop("pad_c"),
    lambda d: d["corners"]["slow"].pop("route_ohm"),
    lambda d: d["corners"]["fast"].pop("rail_end_to_end_ohm"),
    lambda d: d["corners"]["fast"]["pad_c"]["junction"].pop("temp_C"),
    lambda d: d["corners"]["tt"]["pad_c"]["wiring"].pop("what"),
    lambda d: d["corners"]["tt"].pop("route_what"),
    lambda d: d.pop("magic_r"),
    lambda d: d.pop("magic_runs"),
    lambda d: d.pop("crosscheck"),
    lambda d: d["crosscheck"].pop("worst"),
])
def test_report_fails_on_a_removed_extraction_section(tmp_path, damage):
    b = _build(tmp_path)
    sb.edit(b, EXT, damage)
    with pytest.raises(SystemExit, match="report: "):
        report.render(b, "x", "make DESIGN=x")


def test_report_command_defaults_to_the_design(tmp_path):
    b = _build(tmp_path)
    out = tmp_path / "r.md"
    assert report.main([str(b), "--design", "x", "--out", str(out)]) == 0
    assert "Run: `make DESIGN=x` on commit" in out.read_text()
