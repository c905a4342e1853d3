"""The sign-off summary and the planted-fault stage fail when their inputs are
missing or garbled, and the summary reports what the reports say.

The build folders are made up (tests/cases/signoff_build.py): the extraction
report in the form ziguard.signoff.extract writes it (a section per corner at
its own extraction corner, magic_r, crosscheck, magic_runs, devices) and the
four post-layout netlists with their header lines."""
from __future__ import annotations

import json
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import post_corners  # noqa: E402
import signoff_build as sb  # noqa: E402
from ziguard.signoff import crosscheck, faults, summary  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
EXT = "extract/report.json"
OTHERS = [(c, o) for c in sb.CORNERS for o in sb.CORNERS if o != c]


def reports(tmp_path, **kw):
    return sb.write(tmp_path / "b", **kw)


_edit = sb.edit


def _ext_row(b):
    rows, lines = summary.summarise(b, "spine")
    (verdict,) = [x for x in lines if x.startswith("extraction at each corner's extraction corner")]
    return rows["signoff_extraction"]["none"], verdict, lines


def _cli(b, tmp_path) -> int:
    out = tmp_path / "rows.json"
    rc = summary.main([str(b), "--design", "spine", "--out", str(out)])
    assert out.exists() == (rc == 0)
    return rc


# ---- the valid build ------------------------------------------------------------------------------------

def test_summary_rows_all_met_on_a_valid_build(tmp_path):
    b = reports(tmp_path)
    rows, lines = summary.summarise(b, "spine")
    assert rows == {"signoff_drc": {"none": 0}, "signoff_lvs": {"none": True},
                    "signoff_laid_out_whole": {"none": True}, "signoff_extraction": {"none": True},
                    "extraction_magic_r_as_drawn": {"none": True}, "extraction_r_tools_agree": {"none": True},
                    "view_gds": {"none": True}, "view_spice": {"none": True},
                    "placer_common_centroid": {"none": True}, "router_equal_resistance": {"none": True}}
    assert "extraction at each corner's extraction corner (Magic C, R networks, post-layout netlists): MET" in lines
    assert "two tools' R within the table's factor: MET" in lines
    assert not any("CRASHED" in ln or "NOT MET" in ln for ln in lines), lines
    assert _cli(b, tmp_path) == 0
    assert json.loads((tmp_path / "rows.json").read_text())["rows"] == rows


def test_summary_prints_each_corners_own_section(tmp_path):
    """Each corner's lines carry its own pair and figures (the figures differ
    between the corners, so a section printed under another name shows)."""
    _, lines = summary.summarise(reports(tmp_path), "spine")
    assert "tt: extraction typical (Magic ngspice(), wiring R target column at 27 C)" in lines
    assert "slow: extraction high_rc (Magic ngspice(hrhc), wiring R max column at 125 C)" in lines
    assert "fast: extraction low_rc (Magic ngspice(lrlc), wiring R min column at -40 C)" in lines
    for c, wiring, junction in (("tt", "42.00", "53.20"), ("slow", "45.50", "58.10"), ("fast", "38.50", "49.70")):
        (pad,) = [x for x in lines if x.startswith(f"  {c}: PAD wiring C")]
        assert f"{wiring} fF; ESD junction C" in pad and pad.endswith(f"{junction} fF"), pad
        assert f", {sb.TEMP_C[c]:g} C, " in pad and "tool magic" in pad and "ngspice" in pad
        assert f"  {c}: VDD rail, pin to pin (end to end): {sb.FIGS[c]['ends']['VDD']:.3f} ohm" in lines
        assert f"  {c}: VSS rail, pin to pin (end to end): {sb.FIGS[c]['ends']['VSS']:.3f} ohm" in lines
        (pad_r,) = [x for x in lines if x.startswith(f"  {c}: route R PAD")]
        assert "from its pin shapes (klayout.pex RNetExtractor, contact R included)" in pad_r
        assert pad_r.endswith(f"$1.E {sb.FIGS[c]['route']['PAD']['$1.E']:.3f} ohm"), pad_r


def test_summary_prints_a_crashed_magic_r_run(tmp_path):
    """Magic's R run on the layout as drawn crashed, the copy without
    Recog.diode gave the figures: printed as CRASHED; the extraction row does
    not hang on it, the as-drawn row is missed, the tools' comparison stands."""
    b = reports(tmp_path)
    _edit(b, EXT, sb.magic_r_crashed)
    rows, lines = summary.summarise(b, "spine")
    crashed = [ln for ln in lines if "CRASHED" in ln]
    assert len(crashed) == 1 and crashed[0].startswith("Magic run magic extresist ngspice(): CRASHED")
    assert "segmentation fault" in crashed[0]
    assert sum(ln.startswith("Magic run magic C extraction") and ln.endswith(": ok") for ln in lines) == 3
    assert rows["signoff_extraction"] == {"none": True}
    assert rows["extraction_magic_r_as_drawn"] == {"none": False}
    assert rows["extraction_r_tools_agree"] == {"none": True}


# ---- signoff_extraction ---------------------------------------------------------------------------------

@pytest.mark.parametrize("corner,other", OTHERS)
def test_extraction_row_one_corner_at_another_corners_pair(tmp_path, corner, other):
    """One corner's section names another corner's extraction pair, the other
    two corners are right: missed, and the reason names that corner only."""
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["corners"][corner].__setitem__("extraction", dict(sb.PAIRS[other])))
    met, verdict, _ = _ext_row(b)
    assert met is False
    assert f"corner {corner}: extracted at another corner" in verdict
    assert all(f"corner {c}:" not in verdict for c in sb.CORNERS if c != corner), verdict


@pytest.mark.parametrize("corner,other", OTHERS)
@pytest.mark.parametrize("key", ["extraction", "magic_style", "column", "wiring_temp_c"])
def test_extraction_row_one_term_of_the_pair_from_another_corner(tmp_path, corner, other, key):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["corners"][corner]["extraction"].__setitem__(key, sb.PAIRS[other][key]))
    met, verdict, _ = _ext_row(b)
    assert met is False and f"corner {corner}: extracted at another corner: {key} " in verdict, verdict


@pytest.mark.parametrize("corner", sb.CORNERS)
@pytest.mark.parametrize("step", [-1.0, 1.0, -0.001, 0.001])
def test_extraction_row_wiring_temperature_just_off_either_side(tmp_path, corner, step):
    b = reports(tmp_path)
    t = sb.TEMP_C[corner] + step
    _edit(b, EXT, lambda d: d["corners"][corner]["extraction"].__setitem__("wiring_temp_c", f"{t:g}"))
    met, verdict, _ = _ext_row(b)
    assert met is False and f"corner {corner}: extracted at another corner: wiring_temp_c" in verdict


@pytest.mark.parametrize("corner", sb.CORNERS)
def test_extraction_row_wiring_temperature_the_same_number_in_another_form(tmp_path, corner):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["corners"][corner]["extraction"].__setitem__(
        "wiring_temp_c", f"{sb.TEMP_C[corner]:.1f}"))
    assert _ext_row(b)[0] is True


@pytest.mark.parametrize("bad", ["hot", None, "", "nan C"])
def test_extraction_row_garbled_wiring_temperature(tmp_path, bad):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["corners"]["slow"]["extraction"].__setitem__("wiring_temp_c", bad))
    met, verdict, _ = _ext_row(b)
    assert met is False and "corner slow: extracted at another corner: wiring_temp_c" in verdict


@pytest.mark.parametrize("corner", sb.CORNERS)
@pytest.mark.parametrize("key", sb.PAIR_KEYS)
def test_extraction_row_a_pair_field_removed(tmp_path, corner, key):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["corners"][corner]["extraction"].pop(key))
    met, verdict, _ = _ext_row(b)
    assert met is False and f"corner {corner}: extracted at another corner" in verdict


@pytest.mark.parametrize("corner,other", OTHERS)
def test_extraction_row_ext_file_names_another_style(tmp_path, corner, other):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["corners"][corner].__setitem__("magic_style_in_ext", sb.STYLES[other]))
    met, verdict, _ = _ext_row(b)
    assert met is False
    assert f"corner {corner}: Magic's .ext names style '{sb.STYLES[other]}', not {sb.STYLES[corner]}" in verdict


@pytest.mark.parametrize("corner", sb.CORNERS)
def test_extraction_row_ext_style_missing(tmp_path, corner):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["corners"][corner].pop("magic_style_in_ext"))
    met, verdict, _ = _ext_row(b)
    assert met is False and f"corner {corner}: Magic's .ext names style None" in verdict


def _c_run(d, corner):
    (r,) = [r for r in d["magic_runs"] if r["what"] == "magic C extraction" and r["style"] == sb.STYLES[corner]]
    return r


@pytest.mark.parametrize("corner", sb.CORNERS)
@pytest.mark.parametrize("status,shown", [("crashed (signal 11, segmentation fault)", "CRASHED"),
                                          ("timed out", "FAILED"), ("output unreadable", "FAILED")])
def test_extraction_row_magic_c_run_at_one_style_not_ok(tmp_path, corner, status, shown):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: _c_run(d, corner).update(status=status, exit_code=-11))
    met, verdict, lines = _ext_row(b)
    assert met is False
    assert f"corner {corner}: no Magic C run at {sb.STYLES[corner]} that ended ok" in verdict
    assert all(f"corner {c}: no Magic C run" not in verdict for c in sb.CORNERS if c != corner)
    (ln,) = [x for x in lines if x.startswith(f"Magic run magic C extraction {sb.STYLES[corner]}:")]
    assert f": {shown}: {status}" in ln and "(log " in ln


@pytest.mark.parametrize("corner,other", OTHERS)
def test_extraction_row_magic_c_run_at_another_style(tmp_path, corner, other):
    """The corner's C run was made at another corner's style: two runs at one
    style, none at the corner's."""
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: _c_run(d, corner).__setitem__("style", sb.STYLES[other]))
    met, verdict, _ = _ext_row(b)
    assert met is False and f"corner {corner}: no Magic C run at {sb.STYLES[corner]} that ended ok" in verdict


@pytest.mark.parametrize("corner", sb.CORNERS)
def test_extraction_row_magic_c_run_missing(tmp_path, corner):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["magic_runs"].remove(_c_run(d, corner)))
    met, verdict, _ = _ext_row(b)
    assert met is False and f"corner {corner}: no Magic C run at {sb.STYLES[corner]}" in verdict


@pytest.mark.parametrize("corner", sb.CORNERS)
@pytest.mark.parametrize("damage,why", [
    (lambda s: s["capacitance"].__setitem__("tool", "klayout"), "the C section is not Magic's"),
    (lambda s: s["capacitance"].__setitem__("to_ground_F", {}), "the C section is not Magic's or holds no figure"),
    (lambda s: s.pop("capacitance"), "the C section is not Magic's"),
    (lambda s: s["pad_c"]["wiring"].__setitem__("tool", "estimate"), "the PAD wiring C is not Magic's"),
    (lambda s: s.pop("pad_c"), "the PAD wiring C is not Magic's (tool None)"),
    (lambda s: s.__setitem__("networks", {}), "no R network"),
    (lambda s: s.pop("networks"), "no R network"),
])
def test_extraction_row_each_corners_c_and_r(tmp_path, corner, damage, why):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: damage(d["corners"][corner]))
    met, verdict, _ = _ext_row(b)
    assert met is False and f"corner {corner}: {why}" in verdict, verdict


@pytest.mark.parametrize("corner", sb.CORNERS)
def test_extraction_row_a_corners_section_missing(tmp_path, corner):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["corners"].pop(corner))
    met, verdict, _ = _ext_row(b)
    assert met is False and f"corner {corner}: no section in the extraction report" in verdict


def _netlist(b, corner, feed="both"):
    return b / "extract" / post_corners.name("spine", corner, feed)


@pytest.mark.parametrize("corner", sb.CORNERS)
@pytest.mark.parametrize("how", ["missing", "empty", "no header"])
def test_extraction_row_post_netlist_missing_or_without_header(tmp_path, corner, how):
    b = reports(tmp_path)
    f = _netlist(b, corner)
    if how == "missing":
        f.unlink()
    elif how == "empty":
        f.write_text("")
    else:
        f.write_text(sb.NETLIST.format(d="spine"))
    met, verdict, _ = _ext_row(b)
    assert met is False
    assert f"corner {corner}: no post-layout netlist spine.{corner}.post.spice with its header" in verdict


@pytest.mark.parametrize("corner,other", OTHERS)
@pytest.mark.parametrize("field", ["corner", "extraction"])
def test_extraction_row_post_netlist_header_names_another_corner(tmp_path, corner, other, field):
    b = reports(tmp_path)
    f = _netlist(b, corner)
    body = f.read_text().split("\n", 1)[1]
    f.write_text(post_corners.header(corner, "both", **{field: post_corners.FIELDS[other][field]}) + "\n" + body)
    met, verdict, _ = _ext_row(b)
    assert met is False and f"corner {corner}: spine.{corner}.post.spice names {field}" in verdict, verdict


@pytest.mark.parametrize("corner", sb.CORNERS)
def test_extraction_row_post_netlist_header_names_the_one_end_feed(tmp_path, corner):
    b = reports(tmp_path)
    f = _netlist(b, corner)
    body = f.read_text().split("\n", 1)[1]
    f.write_text(post_corners.header(corner, "one_end") + "\n" + body)
    met, verdict, _ = _ext_row(b)
    assert met is False and "feed 'one_end'" in verdict


@pytest.mark.parametrize("corner", sb.CORNERS)
@pytest.mark.parametrize("field", ["magic_style", "column", "wiring_temp_c"])
def test_extraction_row_post_netlist_header_names_another_corners_stack(tmp_path, corner, field):
    other = next(o for o in sb.CORNERS if o != corner)
    b = reports(tmp_path)
    f = _netlist(b, corner)
    body = f.read_text().split("\n", 1)[1]
    f.write_text(post_corners.header(corner, "both", **{field: post_corners.FIELDS[other][field]}) + "\n" + body)
    assert _ext_row(b)[0] is False


def test_extraction_row_post_netlist_header_with_a_repeated_key(tmp_path):
    b = reports(tmp_path)
    f = _netlist(b, "slow")
    body = f.read_text().split("\n", 1)[1]
    f.write_text(post_corners.header("tt", "both") + " corner=slow extraction=high_rc\n" + body)
    assert _ext_row(b)[0] is False


@pytest.mark.parametrize("how", ["missing", "empty", "no header", "feed both", "corner slow", "corner fast"])
def test_extraction_row_needs_the_one_end_netlist(tmp_path, how):
    b = reports(tmp_path)
    f = _netlist(b, "tt", "one_end")
    body = f.read_text().split("\n", 1)[1]
    if how == "missing":
        f.unlink()
    elif how == "empty":
        f.write_text("")
    elif how == "no header":
        f.write_text(body)
    elif how == "feed both":
        f.write_text(post_corners.header("tt", "both") + "\n" + body)
    else:
        c = how.split()[1]
        f.write_text(post_corners.header(c, "one_end") + "\n" + body)
    met, verdict, _ = _ext_row(b)
    assert met is False and "no one-end-fed tt netlist spine.tt.one_end.post.spice with its header" in verdict


def test_extraction_row_one_end_netlist_at_another_extraction(tmp_path):
    b = reports(tmp_path)
    f = _netlist(b, "tt", "one_end")
    body = f.read_text().split("\n", 1)[1]
    f.write_text(post_corners.header("tt", "one_end", **{k: post_corners.FIELDS["slow"][k] for k in
                                                         ("extraction", "magic_style", "column",
                                                          "wiring_temp_c")}) + "\n" + body)
    assert _ext_row(b)[0] is False


def test_extraction_row_needs_devices(tmp_path):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d.__setitem__("devices", {}))
    met, verdict, _ = _ext_row(b)
    assert met is False and "lists no device: nothing extracted" in verdict


@pytest.mark.parametrize("key", ["corners", "magic_runs", "devices", "magic_r", "crosscheck"])
def test_summary_fails_on_a_removed_extraction_section(tmp_path, key):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d.pop(key))
    with pytest.raises(summary.SummaryError, match=key):
        summary.summarise(b, "spine")
    assert _cli(b, tmp_path) == 1


@pytest.mark.parametrize("damage", [
    lambda d: d.__setitem__("corners", [d["corners"]["tt"]]),
    lambda d: d.__setitem__("corners", None),
    lambda d: d.__setitem__("magic_runs", {"C": d["magic_runs"][0]}),
    lambda d: d.__setitem__("magic_runs", None),
])
def test_summary_fails_on_a_garbled_corners_or_runs_section(tmp_path, damage):
    b = reports(tmp_path)
    _edit(b, EXT, damage)
    with pytest.raises(summary.SummaryError, match="garbled"):
        summary.summarise(b, "spine")
    assert _cli(b, tmp_path) == 1


@pytest.mark.parametrize("damage", [
    lambda d: d["magic_runs"].append("magic C extraction ok"),
    lambda d: d["corners"]["slow"].__setitem__("extraction", "high_rc"),
    lambda d: d["corners"]["slow"]["rail_end_to_end_ohm"].__setitem__("VDD", "0.9 ohm"),
    lambda d: d["corners"]["slow"]["route_ohm"].__setitem__("PAD", 2.1),
], ids=["run-not-a-record", "pair-not-a-record", "rail-R-not-a-number", "route-R-not-per-terminal"])
def test_summary_fails_on_garbled_parts_with_a_summary_error(tmp_path, damage):
    b = reports(tmp_path)
    _edit(b, EXT, damage)
    with pytest.raises(summary.SummaryError):
        summary.summarise(b, "spine")


@pytest.mark.parametrize("drop", ["wiring", "junction", "net"])
def test_summary_fails_on_a_garbled_pad_c_section(tmp_path, drop):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["corners"]["fast"]["pad_c"].pop(drop))
    with pytest.raises(summary.SummaryError, match="pad_c"):
        summary.summarise(b, "spine")
    assert _cli(b, tmp_path) == 1


# ---- extraction_magic_r_as_drawn ------------------------------------------------------------------------

def _magic_r_row(b):
    rows, lines = summary.summarise(b, "spine")
    (ln,) = [x for x in lines if x.startswith("Magic extresist on the layout as drawn:")]
    return rows["extraction_magic_r_as_drawn"]["none"], ln


def test_magic_r_row_ok_with_figures_from_the_layout_as_drawn_is_met(tmp_path):
    met, ln = _magic_r_row(reports(tmp_path))
    assert met is True
    assert ln == "Magic extresist on the layout as drawn: ok; 3 figure(s) from the layout as drawn: MET"


def test_magic_r_row_one_figure_is_met(tmp_path):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["magic_r"].__setitem__("ohm", {"VDD": {"$2.S": 0.7}}))
    met, ln = _magic_r_row(b)
    assert met is True and "1 figure(s)" in ln


def test_magic_r_row_crashed_with_figures_from_the_copy_is_not_met(tmp_path):
    b = reports(tmp_path)
    _edit(b, EXT, sb.magic_r_crashed)
    met, ln = _magic_r_row(b)
    assert met is False
    assert ln.startswith("Magic extresist on the layout as drawn: crashed (signal 11, segmentation fault); "
                         "3 figure(s) from a copy without the Recog.diode layer") and ln.endswith("NOT MET")


@pytest.mark.parametrize("ohm", [{}, {"PAD": {}, "VDD": {}}, None])
def test_magic_r_row_ok_without_figures_is_not_met(tmp_path, ohm):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["magic_r"].__setitem__("ohm", ohm))
    met, ln = _magic_r_row(b)
    assert met is False and "0 figure(s)" in ln and ln.endswith("NOT MET")


@pytest.mark.parametrize("field,value", [
    ("figures_from", "a copy without the Recog.diode layer, for the comparison of the two tools only"),
    ("figures_from", None),
    ("as_drawn", "not run"),
    ("as_drawn", "timed out"),
    ("as_drawn", None),
])
def test_magic_r_row_each_term(tmp_path, field, value):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["magic_r"].__setitem__(field, value))
    assert _magic_r_row(b)[0] is False


@pytest.mark.parametrize("bad", ["ok", None, ["ok"]])
def test_magic_r_row_garbled_section_fails(tmp_path, bad):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d.__setitem__("magic_r", bad))
    with pytest.raises(summary.SummaryError, match="magic_r"):
        summary.summarise(b, "spine")
    assert _cli(b, tmp_path) == 1


def test_magic_r_row_garbled_figures_fail_with_a_summary_error(tmp_path):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["magic_r"].__setitem__("ohm", [["VDD", "$2.S", 0.7]]))
    with pytest.raises(summary.SummaryError):
        summary.summarise(b, "spine")


# ---- extraction_r_tools_agree ---------------------------------------------------------------------------

def _tools_row(b):
    rows, lines = summary.summarise(b, "spine")
    assert lines.count("two tools' R within the table's factor: " +
                       ("MET" if rows["extraction_r_tools_agree"]["none"] else "NOT MET")) == 1
    return rows["extraction_r_tools_agree"]["none"], lines


def test_table_factor_is_the_factor_in_code():
    from ziguard.check import load_table
    row = load_table().rows["extraction_r_tools_agree"]
    assert float(row.conditions["factor"]) == crosscheck.R_TOOLS_FACTOR


def test_tools_row_pass_is_met_and_prints_the_comparison(tmp_path):
    b = reports(tmp_path)
    met, lines = _tools_row(b)
    assert met is True
    cross = json.loads((b / EXT).read_text())["crosscheck"]
    assert cross["verdict"] == "pass" and cross["compared"] == 3
    i = lines.index(cross["lines"][0])
    assert lines[i:i + len(cross["lines"])] == cross["lines"]
    assert any("worst: PAD $1.E" in ln and "1.5 ohm" in ln and "1.2 ohm" in ln for ln in lines)


@pytest.mark.parametrize("magic_pad,met", [(0.75, True), (0.74, False), (3.0, True), (3.1, False)])
def test_tools_row_at_and_just_past_the_factor_either_side(tmp_path, magic_pad, met):
    """klayout 1.5 ohm at PAD $1.E against Magic 0.75 (ratio 2, the factor)
    and 3.0 (ratio 1/2) is met; 0.74 and 3.1 (just past) are not."""
    b = reports(tmp_path)
    magic = {**sb.MAGIC_OHM, "PAD": {"$1.E": magic_pad}}
    _edit(b, EXT, lambda d: d.__setitem__("crosscheck", sb.crosscheck(sb.FIGS["tt"]["route"], magic)))
    assert _tools_row(b)[0] is met


def test_tools_row_fail_is_not_met(tmp_path):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["crosscheck"].__setitem__("verdict", "fail"))
    assert _tools_row(b)[0] is False


@pytest.mark.parametrize("compared,met", [(0, False), (1, True)])
def test_tools_row_needs_something_compared(tmp_path, compared, met):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["crosscheck"].__setitem__("compared", compared))
    assert _tools_row(b)[0] is met


def test_tools_row_without_a_count_fails_with_a_summary_error(tmp_path):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["crosscheck"].__setitem__("compared", None))
    with pytest.raises(summary.SummaryError):
        summary.summarise(b, "spine")


@pytest.mark.parametrize("factor", [1.5, 1.999, 2.001, 2.5, "2.0", None])
def test_tools_row_at_another_factor_than_the_tables_is_not_met(tmp_path, factor):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["crosscheck"].__setitem__("factor", factor))
    met, lines = _tools_row(b)
    assert met is False
    assert any(ln.startswith(f"the comparison used factor {factor!r}, the table's row 2") for ln in lines)


def test_tools_row_reads_the_factor_from_the_table(tmp_path):
    ext = json.loads((reports(tmp_path) / EXT).read_text())
    table = SimpleNamespace(rows={"extraction_r_tools_agree": SimpleNamespace(conditions={"factor": 2.0})})
    assert summary.tools_judged(ext, table)[0] is True
    table.rows["extraction_r_tools_agree"].conditions["factor"] = 1.5
    ok, lines = summary.tools_judged(ext, table)
    assert ok is False and lines[-1].endswith("NOT MET")
    table.rows["extraction_r_tools_agree"].conditions.pop("factor")
    with pytest.raises(summary.SummaryError, match="no factor"):
        summary.tools_judged(ext, table)


@pytest.mark.parametrize("damage", [lambda c: c.pop("verdict"), lambda c: c.pop("lines")])
def test_tools_row_garbled_comparison_fails(tmp_path, damage):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: damage(d["crosscheck"]))
    with pytest.raises(summary.SummaryError, match="crosscheck"):
        summary.summarise(b, "spine")
    assert _cli(b, tmp_path) == 1


def test_tools_row_garbled_count_fails_with_a_summary_error(tmp_path):
    b = reports(tmp_path)
    _edit(b, EXT, lambda d: d["crosscheck"].__setitem__("compared", "three"))
    with pytest.raises(summary.SummaryError):
        summary.summarise(b, "spine")


# ---- the other rows -------------------------------------------------------------------------------------

def test_drc_row_with_no_rule_run_has_no_figure(tmp_path):
    for i, damage in enumerate((lambda d: d.__setitem__("rules_run", []), lambda d: d.pop("rules_run"))):
        b = reports(tmp_path / str(i))
        _edit(b, "drc/report.json", damage)
        rows, lines = summary.summarise(b, "spine")
        assert rows["signoff_drc"] == {"none": None}       # no figure: the checker counts it missed
        assert any("NO FIGURE" in ln for ln in lines)


@pytest.mark.parametrize("damage", [
    lambda d: d["block"].__setitem__("circuits", []),
    lambda d: d.__setitem__("block", None),
    lambda d: d["block"]["circuits"][0]["devices"].__setitem__("layout", {}),
    lambda d: d["block"]["circuits"][0]["devices"].__setitem__("schematic", {}),
    lambda d: d["block"]["circuits"][0].__setitem__("layout", "other"),
    lambda d: d["wrapper"].__setitem__("circuits", []),
    lambda d: d.__setitem__("wrapper", None),
])
def test_lvs_row_with_nothing_compared_is_false(tmp_path, damage):
    b = reports(tmp_path)
    _edit(b, "lvs/report.json", damage)
    rows, lines = summary.summarise(b, "spine")
    assert rows["signoff_lvs"] == {"none": False}
    assert rows["signoff_laid_out_whole"] == {"none": False}
    assert rows["view_gds"] == {"none": False} and rows["view_spice"] == {"none": False}
    assert any("NOT JUDGED" in ln for ln in lines)


@pytest.mark.parametrize("damage,why", [
    (lambda d: d.__setitem__("checks", []), "holds no check"),
    (lambda d: d.pop("checks"), "holds no check"),
    (lambda d: d["checks"].pop(1), "ZG.guard_ring_closed: not in the report"),
    (lambda d: d["checks"][0].__setitem__("stripes", 0), "ZG.esd_stripe_area: nothing judged"),
    (lambda d: d["checks"][1].pop("devices"), "ZG.guard_ring_closed: nothing judged"),
    (lambda d: d["checks"][1].__setitem__("declared", 0), "ZG.guard_ring_closed: nothing judged"),
    (lambda d: d["checks"][2].__setitem__("stripes_reached", 0), "ZG.pad_clear: nothing judged"),
    (lambda d: d["checks"][2].__setitem__("error", "no PAD text"), "ZG.pad_clear: undecided"),
])
def test_laid_out_whole_row_needs_every_own_rule_judging_something(tmp_path, damage, why):
    b = reports(tmp_path)
    _edit(b, "own_rules/report.json", damage)
    rows, lines = summary.summarise(b, "spine")
    assert rows["signoff_laid_out_whole"] == {"none": False}
    assert rows["signoff_lvs"] == {"none": True}
    assert any(why in ln for ln in lines), lines


def test_view_rows_need_non_empty_files(tmp_path):
    b = reports(tmp_path)
    (b / "spine.gds").write_bytes(b"")
    rows, _ = summary.summarise(b, "spine")
    assert rows["view_gds"] == {"none": False} and rows["view_spice"] == {"none": True}


def test_summary_counts_violations_and_lvs_fail(tmp_path):
    rows, _ = summary.summarise(reports(tmp_path, drc_total=1, drc_verdict="fail", lvs="fail"), "spine")
    assert rows["signoff_drc"] == {"none": 1}
    assert rows["signoff_lvs"] == {"none": False}
    assert rows["view_gds"] == {"none": False}


def test_summary_off_centre_order_is_false(tmp_path):
    rows, _ = summary.summarise(reports(tmp_path, order=("C0", "C1", "D0", "D1")), "spine")
    assert rows["placer_common_centroid"] == {"none": False}


def _offset(order, kind):
    """Independent: mean slot of `kind` minus the row's centre, in pitches."""
    pos = [i for i, n in enumerate(order) if n.startswith(kind)]
    return sum(pos) / len(pos) - (len(order) - 1) / 2


@pytest.mark.parametrize("order", [("C0", "D0", "D1"),          # one clamp finger
                                   ("C0", "D0", "C1"),          # one diode finger
                                   ("C0", "C1"),                # no diode finger
                                   ("D0", "D1"),                # no clamp finger
                                   ("C0", "C1", "C2", "D0")])   # one diode, centroid far off
def test_centroid_row_with_nothing_to_judge_is_false(tmp_path, order):
    rows, lines = summary.summarise(reports(tmp_path, order=order), "spine")
    assert rows["placer_common_centroid"] == {"none": False}
    assert any("nothing to judge" in ln for ln in lines)


def test_centroid_row_palindrome_is_true(tmp_path):
    order = ("C0", "D0", "C1", "C2", "D1", "C3")        # centroid_order(4, 2)
    assert _offset(order, "C") == 0 and _offset(order, "D") == 0
    rows, _ = summary.summarise(reports(tmp_path, order=order), "spine")
    assert rows["placer_common_centroid"] == {"none": True}


def test_centroid_row_at_and_past_half_a_pitch(tmp_path):
    # the limit itself: the diode centroid exactly half a pitch off passes
    at = ("C0", "D0", "C1", "C2", "C3", "D1")
    assert _offset(at, "D") == pytest.approx(0.5)
    rows, _ = summary.summarise(reports(tmp_path / "a", order=at), "spine")
    assert rows["placer_common_centroid"] == {"none": True}
    at3 = ("C0", "D0", "C1", "C2", "D1", "C3", "C4", "D2")           # diodes in slots 1, 4, 7
    assert _offset(at3, "D") == pytest.approx(0.5)
    rows, _ = summary.summarise(reports(tmp_path / "c", order=at3), "spine")
    assert rows["placer_common_centroid"] == {"none": True}
    # one slot further (three diodes: a third of a pitch per slot) fails
    past = ("C0", "C1", "D0", "C2", "D1", "C3", "C4", "D2")          # diodes in slots 2, 4, 7
    assert _offset(past, "D") == pytest.approx(0.5 + 1 / 3)
    rows, _ = summary.summarise(reports(tmp_path / "b", order=past), "spine")
    assert rows["placer_common_centroid"] == {"none": False}


def test_centroid_row_planted_in_a_copy_of_compile_json(tmp_path):
    """A real compile.json (4 clamp, 2 diode fingers), its order edited so the
    diode centroid is one pitch off: the row turns False."""
    from ziguard import compile as zc
    s = zc.load_spec(ROOT / "designs" / "spine.yaml")
    s.clamp_fingers, s.diode_fingers = 4, 2
    info = zc.write_views(zc.build(s), tmp_path / "real")
    b = reports(tmp_path, order=info["order"])
    rows, _ = summary.summarise(b, "spine")
    assert rows["placer_common_centroid"] == {"none": True}, info["order"]
    comp = json.loads((tmp_path / "real" / "compile.json").read_text())
    order = list(comp["order"])
    # the last diode finger to the row's end, the first one slot to the right
    d = [i for i, n in enumerate(order) if n.startswith("D")]
    order.append(order.pop(d[-1]))
    order[d[0]], order[d[0] + 1] = order[d[0] + 1], order[d[0]]
    assert abs(_offset(order, "D")) > 0.5
    comp["order"] = order
    (b / "compile.json").write_text(json.dumps(comp))
    rows, _ = summary.summarise(b, "spine")
    assert rows["placer_common_centroid"] == {"none": False}


def test_centroid_row_garbled_order_fails(tmp_path):
    for bad in (("C0", "X1"), "C0 D0", ("C0", 3)):
        b = reports(tmp_path / str(len(str(bad))), order=("C0",))
        comp = json.loads((b / "compile.json").read_text())
        comp["order"] = list(bad) if isinstance(bad, tuple) else bad
        (b / "compile.json").write_text(json.dumps(comp))
        with pytest.raises(summary.SummaryError, match="order"):
            summary.summarise(b, "spine")



@pytest.mark.parametrize("victim", ["compile.json", "drc/report.json", "own_rules/report.json",
                                    "lvs/report.json", "extract/report.json"])
def test_summary_fails_on_a_missing_report(tmp_path, victim):
    b = reports(tmp_path)
    (b / victim).unlink()
    with pytest.raises(summary.SummaryError):
        summary.summarise(b, "spine")
    assert _cli(b, tmp_path) == 1


@pytest.mark.parametrize("victim,key", [("drc/report.json", "total"), ("lvs/report.json", "verdict"),
                                        ("own_rules/report.json", "pass"), ("compile.json", "order"),
                                        ("extract/report.json", "corners")])
def test_summary_fails_on_a_missing_section(tmp_path, victim, key):
    b = reports(tmp_path)
    _edit(b, victim, lambda d: d.pop(key))
    with pytest.raises(summary.SummaryError, match=key):
        summary.summarise(b, "spine")
    assert _cli(b, tmp_path) == 1


def test_summary_fails_on_garbled_json_and_unfinished_drc(tmp_path):
    b = reports(tmp_path)
    (b / "lvs" / "report.json").write_text('{"verdict": "pa')
    with pytest.raises(summary.SummaryError):
        summary.summarise(b, "spine")
    (b / "lvs" / "report.json").write_text('["verdict"]')
    with pytest.raises(summary.SummaryError, match="not a JSON object"):
        summary.summarise(b, "spine")
    (b / EXT).write_text('{"corners": ')
    with pytest.raises(summary.SummaryError):
        summary.summarise(b, "spine")
    b = reports(tmp_path / "2", drc_total=0, drc_verdict="fail")
    with pytest.raises(summary.SummaryError, match="did not finish"):
        summary.summarise(b, "spine")
    assert summary.main([str(b), "--design", "spine", "--out", str(tmp_path / "o.json")]) == 1


def test_faults_cli_fails_without_inputs(tmp_path):
    rc = faults.main([str(tmp_path / "no.gds"), str(tmp_path / "no.spice"), "--ports", "PAD,T,VDD,VSS",
                      "--run-dir", str(tmp_path / "run"), "--out", str(tmp_path / "o.json"), "--topcell", "spine",
                      "--spec", str(ROOT / "designs" / "spine.yaml"),
                      "--fixed-cases", str(ROOT / "tests" / "cases" / "survivors.yaml")])
    assert rc == 1 and not (tmp_path / "o.json").exists()


def test_faults_refuse_a_used_run_dir(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(FileExistsError):
        faults.run_faults(tmp_path / "x.gds", tmp_path / "x.spice", ["A"], tmp_path / "run", "spine")


def test_guard_segment_deletion_needs_a_ring(tmp_path):
    ly = db.Layout()
    ly.create_cell("spine")
    ly.write(str(tmp_path / "empty.gds"))
    with pytest.raises(RuntimeError, match="no guard-ring segment"):
        faults.delete_guard_segment(tmp_path / "empty.gds", tmp_path / "cut.gds", "spine")


def test_drop_last_pin():
    text = "* x\n.SUBCKT spine PAD T VDD VSS\nR1 PAD T 1\n.ENDS spine\n"
    out = faults.drop_last_pin(text, "spine")
    assert ".SUBCKT spine PAD T VDD\n" in out and "R1 PAD T 1" in out


def _top_with(tmp_path, kit, metal_boxes=(), labels=()):
    from ziguard.cells.base import shapes
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("spine")
    for layer, b in metal_boxes:
        shapes(top, kit, layer).insert(b)
    for layer, text, x, y in labels:
        shapes(top, kit, layer).insert(db.Text(text, db.Trans(db.Vector(x, y))))
    p = tmp_path / "in.gds"
    ly.write(str(p))
    return p


def test_spacing_cut_is_one_grid_step_under_the_rule(tmp_path):
    from ziguard.kit import get_kit
    from ziguard.cells.base import shapes
    kit = get_kit()
    gds = _top_with(tmp_path, kit, [("Metal3", db.Box(0, 0, 10000, 2000))])
    what, rule = faults.spacing_cut_layout(gds, tmp_path / "cut.gds", "spine")
    assert rule == "M3.b"
    ly = db.Layout()
    ly.read(str(tmp_path / "cut.gds"))
    boxes = sorted((s.box for s in shapes(ly.cell("spine"), kit, "Metal3").each()), key=lambda b: b.bottom)
    assert len(boxes) == 2
    assert boxes[1].bottom - boxes[0].top == kit.rule_dbu("Mn_b") - kit.rule_dbu("grid")


def test_short_and_open_need_their_shapes(tmp_path):
    from ziguard.kit import get_kit
    kit = get_kit()
    gds = _top_with(tmp_path, kit, [("Metal3", db.Box(0, 0, 10000, 2000))])
    with pytest.raises(RuntimeError, match="label"):
        faults.shorted_layout(gds, tmp_path / "s.gds", "spine")
    with pytest.raises(RuntimeError, match="TopVia2"):
        faults.opened_layout(gds, tmp_path / "o.gds", "spine")
    with pytest.raises(RuntimeError, match="no cell"):
        faults.opened_layout(gds, tmp_path / "o.gds", "nocell")


def test_short_bridges_the_two_tracks(tmp_path):
    from ziguard.kit import get_kit
    from ziguard.cells.base import shapes
    kit = get_kit()
    gds = _top_with(tmp_path, kit, [("Metal3", db.Box(0, 0, 10000, 2000)), ("Metal3", db.Box(0, 3000, 10000, 5000))],
                    [("Metal5.text", "VSS", 500, 1000), ("Metal5.text", "VDD", 500, 4000)])
    faults.shorted_layout(gds, tmp_path / "s.gds", "spine")
    ly = db.Layout()
    ly.read(str(tmp_path / "s.gds"))
    r = db.Region(shapes(ly.cell("spine"), kit, "Metal3"))
    assert r.merged().count() == 1          # one piece of metal: VDD and VSS shorted


def test_missized_copy_is_compiled_one_grid_step_wider(tmp_path):
    """The mis-sized device fault: the design compiled again (in its own
    process) with each clamp gate finger one grid step wider."""
    from ziguard.signoff.faults import missized_layout
    spine = Path(__file__).resolve().parents[1] / "designs" / "spine.yaml"
    what = missized_layout(spine, tmp_path / "m.gds")
    ly = db.Layout()
    ly.read(str(tmp_path / "m.gds"))
    names = [c.name for c in ly.each_cell() if c.name.startswith("zg_clamp_")]
    assert ly.top_cell().name == "spine"
    assert names and all(n.startswith("zg_clamp_W200100_") for n in names), names   # 200 um + 20 x 5 nm (the grid)
    assert "200.1 um" in what


def test_missized_copy_that_cannot_compile_raises(tmp_path):
    from ziguard.signoff.faults import missized_layout
    bad = tmp_path / "spine.yaml"                # named as its design, as the compiler asks
    text = (Path(__file__).resolve().parents[1] / "designs" / "spine.yaml").read_text()
    bad.write_text(text.replace("  l_um: 0.13\n  ng: 20", "  l_um: 0.125\n  ng: 20", 1))
    with pytest.raises(Exception):
        missized_layout(bad, tmp_path / "m.gds")
