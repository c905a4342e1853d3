"""The sign-off stage's figures as rows of the specification's table.

    python3 -m ziguard.signoff.summary BUILD_DIR --design NAME --out rows.json

Reads only the reports the sign-off stages wrote under BUILD_DIR (compile.json,
drc/report.json, own_rules/report.json, lvs/report.json, extract/report.json)
and prints them in short. A missing or unreadable report is a failure (exit 1),
never a row left out.

No row passes on nothing:
- signoff_drc has no figure (so it is missed) when the DRC report lists no
  rule it ran;
- signoff_lvs is False unless the block's cross-reference holds the top
  circuit with devices extracted on both sides, and the port-order wrapper's
  run holds circuits too;
- signoff_laid_out_whole also needs every own rule (ZG.esd_stripe_area,
  ZG.guard_ring_closed, ZG.pad_clear) in its report, decided, each with a
  count of what it checked above zero;
- signoff_extraction is True only when every corner of corners.yaml was
  extracted at its own extraction corner: a Magic C run at that corner's
  style ended ok and its .ext names the style, the corner's C section and
  PAD wiring C are Magic's with figures, it has R networks, and its
  post-layout netlist's header names the corner and its pair (and the
  one-end-fed tt netlist exists); the device list is not empty. A Magic run
  that crashed is printed as CRASHED.
- extraction_magic_r_as_drawn is True only when Magic's extresist on the
  layout as drawn ended ok with figures (a run on a copy with a layer
  removed never meets it);
- extraction_r_tools_agree is True only when the extraction's comparison of
  the two tools' R (each from the pin shapes) judged terminals and passed, at
  the factor of the table's row;
- view_gds and view_spice need a non-empty file and the LVS row.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from ..place import centroid
from .own_rules import RULE_PAD, RULE_RING, RULE_STRIPE

# what each own rule counts as checked (its report's fields); zero or missing
# means the rule judged nothing
OWN_RULE_SUBJECTS = {RULE_STRIPE: ("stripes",), RULE_RING: ("devices", "declared"), RULE_PAD: ("instances", "stripes_reached")}


class SummaryError(RuntimeError):
    pass


def _read(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise SummaryError(f"cannot read {path}: {e}") from e
    if not isinstance(data, dict):
        raise SummaryError(f"{path} is not a JSON object")
    return data


def common_centroid(names) -> tuple[bool, str]:
    """The placer row: both kinds' centroids within half a pitch of the row's
    centre. Fewer than two fingers of a kind leave nothing to judge: False.
    Names are the compile report's instance names (C0, D1, ...); any other
    entry is an error, not a row."""
    if not isinstance(names, list) or not all(isinstance(n, str) and n[:1] in ("C", "D") for n in names):
        raise SummaryError(f"compile report: finger order {names!r} is not a list of C<n>/D<n> names")
    order = [n[0] for n in names]
    few = [k for k in ("C", "D") if order.count(k) < 2]
    if few:
        return False, "fewer than two fingers of kind " + ", ".join(few) + ": nothing to judge"
    mid = (len(order) - 1) / 2
    off = {k: centroid(order, k) - mid for k in ("C", "D")}
    ok = all(abs(v) <= 0.5 for v in off.values())
    return ok, ", ".join(f"{k} centroid {v:+.2f} pitch from the centre" for k, v in off.items()) + \
        " (limit 0.5)"


def drc_judged(drc: dict) -> tuple[bool, str]:
    rules = drc.get("rules_run")
    if not isinstance(rules, list) or not rules:
        return False, "the DRC report lists no rule it ran: nothing judged"
    return True, f"{len(rules)} rules run"


def lvs_judged(lvs: dict) -> tuple[bool, str]:
    """Whether the LVS report compared something: the block's top circuit with
    devices on both sides, and circuits in the wrapper run."""
    block, wrap = lvs.get("block"), lvs.get("wrapper")
    if not isinstance(block, dict) or not block.get("circuits"):
        return False, "the LVS report has no block cross-reference: nothing compared"
    top = (lvs.get("topcell") or "").lower()
    tops = [c for c in block["circuits"] if isinstance(c, dict) and (c.get("layout") or "").lower() == top]
    if not tops:
        return False, f"the block cross-reference has no circuit {lvs.get('topcell')!r}"
    devs = tops[0].get("devices") or {}
    n_lay = sum((devs.get("layout") or {}).values())
    n_sch = sum((devs.get("schematic") or {}).values())
    if n_lay <= 0 or n_sch <= 0:
        return False, f"the top circuit has {n_lay} layout and {n_sch} schematic device(s): nothing compared"
    if not isinstance(wrap, dict) or not wrap.get("circuits"):
        return False, "the LVS report has no port-order wrapper cross-reference"
    return True, f"{n_lay} devices compared"


def own_judged(own: dict) -> tuple[bool, list[str]]:
    """Every own rule in the report, decided, with something checked."""
    checks = own.get("checks")
    if not isinstance(checks, list) or not checks:
        return False, ["own rules: the report holds no check: nothing judged"]
    ok, lines = True, []
    by = {c.get("rule"): c for c in checks if isinstance(c, dict)}
    for rule, keys in OWN_RULE_SUBJECTS.items():
        c = by.get(rule)
        if c is None:
            ok = False
            lines.append(f"own rule {rule}: not in the report")
            continue
        if "error" in c:
            ok = False
            lines.append(f"own rule {rule}: undecided: {c['error']}")
            continue
        counts = {k: c.get(k) for k in keys}
        bad = [k for k, v in counts.items() if not isinstance(v, int) or isinstance(v, bool) or v <= 0]
        if bad:
            ok = False
            lines.append(f"own rule {rule}: nothing judged ({', '.join(f'{k} {counts[k]}' for k in bad)})")
    return ok, lines


def pad_c_line(sec) -> str:
    """One corner's PAD section in words: wiring C (Magic) apart from the ESD
    junction C (kit model). A section without its figures fails."""
    try:
        w, j = sec["wiring"], sec["junction"]
        net = sec["net"]
        return (f"{net} wiring C (tool {w['tool']}; {net} to ground plus couplings, no junction C) "
                f"{w['total_F'] * 1e15:.2f} fF; ESD junction C (tool {j['tool']}; {j['reverse_bias_V']:g} V "
                f"reverse, {j['f_Hz']:g} Hz, {j['temp_C']:g} C, {j['count']}) {j['total_F'] * 1e15:.2f} fF")
    except (KeyError, TypeError, ValueError) as e:
        raise SummaryError(f"extract report: pad_c section lacks {e}") from None


def netlist_header(path: Path) -> dict | None:
    """The header fields of a post-layout netlist (postlayout.read_header);
    None when the file or its header is missing, garbled or incomplete."""
    from .postlayout import PostLayoutError, read_header
    try:
        return read_header(path)
    except PostLayoutError:
        return None


def _header_off(h: dict, corner: str, c, ec, feed: str) -> list[str]:
    """What a post-layout netlist's header says that its corner's pair does not."""
    want = {"corner": corner, "extraction": ec.name, "magic_style": ec.magic_style, "column": ec.column,
            "feed": feed}
    off = [f"{k} {h.get(k)!r} (not {v!r})" for k, v in want.items() if h.get(k) != v]
    try:
        if float(h.get("wiring_temp_c")) != c.temp_c:
            raise ValueError
    except (TypeError, ValueError):
        off.append(f"wiring_temp_c {h.get('wiring_temp_c')!r} (not {c.temp_c:g})")
    return off


def extraction_judged(ext: dict, build: Path, design: str, corners=None,
                      extraction_corners=None) -> tuple[bool, list[str], list[str]]:
    """See _extraction_judged; a garbled part of the report raises SummaryError."""
    try:
        return _extraction_judged(ext, build, design, corners, extraction_corners)
    except (AttributeError, TypeError, ValueError, KeyError) as e:
        raise SummaryError(f"extract report: a corner section or Magic run record is garbled: {e!r}") from None


def _extraction_judged(ext: dict, build: Path, design: str, corners=None,
                       extraction_corners=None) -> tuple[bool, list[str], list[str]]:
    """Row signoff_extraction: every corner of corners.yaml extracted at its
    own extraction corner: a Magic C run at that corner's style that ended ok
    and whose .ext names that style, Magic's C section and PAD wiring C with
    figures, the corner's R networks, and its post-layout netlist whose
    header names the corner and its pair (and the one-end-fed tt netlist).
    Returns (met, lines, reasons it is not). A report without its corners,
    magic_runs or devices section raises SummaryError."""
    from ..corners import CornerError, load_corners, load_extraction_corners
    try:
        corners = corners if corners is not None else load_corners()
        extraction_corners = extraction_corners if extraction_corners is not None else load_extraction_corners()
    except CornerError as e:
        raise SummaryError(f"corners: {e}") from None
    for k in ("corners", "magic_runs", "devices"):
        if k not in ext:
            raise SummaryError(f"extract report has no {k!r} section")
    secs, runs = ext["corners"], ext["magic_runs"]
    if not isinstance(secs, dict) or not isinstance(runs, list):
        raise SummaryError("extract report: corners or magic_runs section garbled")
    lines, why = [], []
    for r in runs:
        st = str(r.get("status"))
        shown = "CRASHED: " + st if st.startswith("crashed") else ("ok" if st == "ok" else "FAILED: " + st)
        lines.append(f"Magic run {r.get('what')}" + (f" {r['style']}" if r.get("style") else "") + f": {shown}"
                     + (f" (log {r.get('log')})" if st != "ok" else ""))
    for name, c in corners.items():
        ec = extraction_corners[c.extraction]
        sec = secs.get(name)
        if not isinstance(sec, dict):
            why.append(f"corner {name}: no section in the extraction report")
            continue
        want = {"extraction": ec.name, "magic_style": ec.magic_style, "column": ec.column}
        got = sec.get("extraction") or {}
        off = [f"{k} {got.get(k)!r} (corners.yaml: {v!r})" for k, v in want.items() if got.get(k) != v]
        try:
            if float(got.get("wiring_temp_c")) != c.temp_c:
                off.append(f"wiring_temp_c {got.get('wiring_temp_c')!r} (corner: {c.temp_c:g})")
        except (TypeError, ValueError):
            off.append(f"wiring_temp_c {got.get('wiring_temp_c')!r} is no temperature")
        if off:
            why.append(f"corner {name}: extracted at another corner: " + ", ".join(off))
        if sec.get("magic_style_in_ext") != ec.magic_style:
            why.append(f"corner {name}: Magic's .ext names style {sec.get('magic_style_in_ext')!r}, "
                       f"not {ec.magic_style}")
        ok_runs = [r for r in runs if r.get("what") == "magic C extraction" and r.get("style") == ec.magic_style
                   and r.get("status") == "ok"]
        if not ok_runs:
            why.append(f"corner {name}: no Magic C run at {ec.magic_style} that ended ok")
        cap = sec.get("capacitance") or {}
        if cap.get("tool") != "magic" or not cap.get("to_ground_F"):
            why.append(f"corner {name}: the C section is not Magic's or holds no figure")
        pad_w = ((sec.get("pad_c") or {}).get("wiring") or {})
        if pad_w.get("tool") != "magic":
            why.append(f"corner {name}: the PAD wiring C is not Magic's (tool {pad_w.get('tool')!r})")
        if not sec.get("networks"):
            why.append(f"corner {name}: no R network")
        f = build / "extract" / f"{design}.{name}.post.spice"
        h = netlist_header(f)
        if h is None:
            why.append(f"corner {name}: no post-layout netlist {f.name} with its header")
        elif _header_off(h, name, c, ec, "both"):
            why.append(f"corner {name}: {f.name} names " + ", ".join(_header_off(h, name, c, ec, "both")))
        if not sec.get("route_ohm"):
            why.append(f"corner {name}: no route R from the pin shapes")
        for net in ("VDD", "VSS"):
            if net in (sec.get("networks") or {}) and net not in (sec.get("rail_end_to_end_ohm") or {}):
                why.append(f"corner {name}: no end-to-end R of the {net} rail")
        lines.append(f"{name}: extraction {got.get('extraction')} (Magic {got.get('magic_style')}, wiring R "
                     f"{got.get('column')} column at {got.get('wiring_temp_c')} C)")
        if "pad_c" in sec:
            lines.append(f"  {name}: " + pad_c_line(sec["pad_c"]))
        for net, r in sorted((sec.get("rail_end_to_end_ohm") or {}).items()):
            lines.append(f"  {name}: {net} rail, pin to pin (end to end): {r:.3f} ohm")
        for net, figs in sorted((sec.get("route_ohm") or {}).items()):
            lines.append(f"  {name}: route R {net}, from its pin shapes (klayout.pex RNetExtractor, contact R "
                         "included): " + ", ".join(f"{k} {v:.3f}" for k, v in sorted(figs.items())) + " ohm")
    one = build / "extract" / f"{design}.tt.one_end.post.spice"
    h = netlist_header(one)
    if h is None or h.get("feed") != "one_end" or h.get("corner") != "tt":
        why.append(f"no one-end-fed tt netlist {one.name} with its header")
    elif "tt" in corners and _header_off(h, "tt", corners["tt"], extraction_corners[corners["tt"].extraction],
                                         "one_end"):
        why.append(f"{one.name} names " + ", ".join(_header_off(h, "tt", corners["tt"],
                                                              extraction_corners[corners["tt"].extraction],
                                                              "one_end")))
    if not ext["devices"]:
        why.append("the extraction report lists no device: nothing extracted")
    return not why, lines, why


def magic_r_judged(ext: dict) -> tuple[bool, list[str]]:
    """Row extraction_magic_r_as_drawn: Magic's extresist on the layout as
    drawn ended ok and gave route R figures. A run on a copy with a layer
    removed never meets it."""
    m = ext.get("magic_r")
    if not isinstance(m, dict):
        raise SummaryError("extract report has no 'magic_r' section")
    ohm = m.get("ohm") or {}
    if not isinstance(ohm, dict) or not all(isinstance(v, dict) for v in ohm.values()):
        raise SummaryError("extract report: magic_r.ohm is not {net: {terminal: ohm}}")
    n = sum(len(v) for v in ohm.values())
    ok = m.get("as_drawn") == "ok" and m.get("figures_from") == "the layout as drawn" and n > 0
    line = (f"Magic extresist on the layout as drawn: {m.get('as_drawn')}; {n} figure(s)"
            + (f" from {m.get('figures_from')}" if m.get("figures_from") else "")
            + (": MET" if ok else ": NOT MET"))
    return ok, [line]


def tools_judged(ext: dict, table=None) -> tuple[bool, list[str]]:
    """Row extraction_r_tools_agree: the extraction's comparison of the two
    tools passed, at the factor of the table's row (condition factor)."""
    from ..check import load_table
    row = (table or load_table()).rows["extraction_r_tools_agree"]
    try:
        factor = float(row.conditions["factor"])
    except (KeyError, TypeError, ValueError) as e:
        raise SummaryError(f"table row extraction_r_tools_agree: no factor {e}") from None
    cross = ext.get("crosscheck")
    if not isinstance(cross, dict) or "verdict" not in cross or "lines" not in cross:
        raise SummaryError("extract report has no 'crosscheck' section with a verdict")
    lines = [str(x) for x in cross["lines"]]
    if cross.get("factor") != factor:
        return False, lines + [f"the comparison used factor {cross.get('factor')!r}, the table's row {factor:g}"
                               ": NOT MET"]
    n = cross.get("compared")
    if isinstance(n, bool) or not isinstance(n, int):
        raise SummaryError(f"extract report: crosscheck.compared {n!r} is not a count")
    ok = cross["verdict"] == "pass" and n > 0
    return ok, lines


def summarise(build: Path, design: str) -> tuple[dict, list[str]]:
    comp = _read(build / "compile.json")
    drc = _read(build / "drc" / "report.json")
    own = _read(build / "own_rules" / "report.json")
    lvs = _read(build / "lvs" / "report.json")
    ext = _read(build / "extract" / "report.json")
    for k, d, where in (("total", drc, "drc"), ("verdict", drc, "drc"), ("verdict", lvs, "lvs"),
                        ("pass", own, "own_rules"), ("corners", ext, "extract"), ("order", comp, "compile")):
        if k not in d:
            raise SummaryError(f"{where} report has no {k!r} section")
    if not isinstance(drc["total"], int):
        raise SummaryError("drc report: total is not a count")
    if drc["verdict"] != "pass" and drc["total"] == 0:
        raise SummaryError("drc report: verdict fail with no violation counted (the run did not finish)")
    drc_ok, drc_why = drc_judged(drc)
    lvs_cmp, lvs_why = lvs_judged(lvs)
    lvs_ok = lvs["verdict"] == "pass" and lvs_cmp
    own_ok, own_lines = own_judged(own)
    centred, why = common_centroid(comp["order"])
    ext_ok, ext_lines, ext_why = extraction_judged(ext, build, design)
    magic_r_ok, magic_r_lines = magic_r_judged(ext)
    tools_ok, tools_lines = tools_judged(ext)

    def nonempty(f: Path) -> bool:
        return f.is_file() and f.stat().st_size > 0
    rows = {
        "signoff_drc": {"none": drc["total"] if drc_ok else None},
        "signoff_lvs": {"none": lvs_ok},
        "signoff_laid_out_whole": {"none": lvs_ok and own["pass"] is True and own_ok},
        "signoff_extraction": {"none": ext_ok},
        "extraction_magic_r_as_drawn": {"none": magic_r_ok},
        "extraction_r_tools_agree": {"none": tools_ok},
        "view_gds": {"none": nonempty(build / f"{design}.gds") and lvs_ok},
        "view_spice": {"none": nonempty(build / f"{design}.spice") and lvs_ok},
        "placer_common_centroid": {"none": centred},
    }
    router_ok, router_lines = router_judged(ext)
    rows["router_equal_resistance"] = {"none": router_ok}
    rules = ", ".join(c.get("rule", "?") for c in own.get("checks", []) if isinstance(c, dict)) or "none"
    lines = [
        f"DRC (kit deck, main + extra + antenna rules): {drc['verdict'].upper()}, {drc['total']} violation(s)"
        + ("" if drc_ok else f"; NO FIGURE: {drc_why}"),
        f"own rules ({rules}): {'PASS' if own['pass'] else 'FAIL'}",
        *own_lines,
        f"LVS (kit deck, deep, plus port-order wrapper): {lvs['verdict'].upper()}"
        + ("" if lvs_cmp else f"; NOT JUDGED: {lvs_why}"),
        f"finger order: {' '.join(comp['order'])} (common centroid: {centred}: {why})",
    ]
    lines += ext_lines
    lines.append("extraction at each corner's extraction corner (Magic C, R networks, post-layout netlists): "
                 + ("MET" if ext_ok else "NOT MET: " + "; ".join(ext_why)))
    lines += magic_r_lines
    lines += tools_lines
    lines.append("two tools' R within the table's factor: " + ("MET" if tools_ok else "NOT MET"))
    lines += router_lines
    return rows, lines


def router_judged(ext: dict, table=None) -> tuple[bool, list[str]]:
    """Row router_equal_resistance from the extraction report's paths, with the
    row's limits read from the specification's table."""
    from ..check import load_table
    from .paths import router_verdict
    row = (table or load_table()).rows["router_equal_resistance"]
    try:
        spread_max = float(row.conditions["spread_max"])
        within = float(row.conditions["estimate_within"])
    except (KeyError, TypeError, ValueError) as e:
        raise SummaryError(f"table row router_equal_resistance: no limit {e}") from None
    if not isinstance(ext.get("paths"), dict):
        return False, ["router_equal_resistance: NOT MET: the extraction report has no paths section"]
    try:
        return router_verdict(ext["paths"], spread_max, within)
    except (ValueError, KeyError, TypeError, ArithmeticError, RuntimeError) as e:
        return False, [f"router_equal_resistance: NOT MET: cannot judge the paths: {e}"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m ziguard.signoff.summary", description=__doc__.splitlines()[0])
    ap.add_argument("build")
    ap.add_argument("--design", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        rows, lines = summarise(Path(a.build), a.design)
    except SummaryError as e:
        print(f"summary: FAIL: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text(json.dumps({"bench": "signoff", "design": a.design, "rows": rows}, indent=1))
    for ln in lines:
        print(ln)
    return 0


if __name__ == "__main__":
    sys.exit(main())
