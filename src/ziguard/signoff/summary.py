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
- signoff_extraction is True only when Magic gave the C and R it was asked
  for: the Magic C run's record says ok, the C section is Magic's and holds
  figures, the PAD wiring C is Magic's; a Magic extresist run's record says
  ok, Magic's R figures are not empty and each of them is the figure the
  report uses for its terminal; the device list is not empty; the
  post-layout netlist exists. A Magic run that crashed is printed as
  CRASHED, whatever a later run gave. Terminals whose route R came from the
  second tool (klayout.pex) are printed by net with the reason, read from the
  report: an ESD diode terminal (Magic does not recognise the ESD diodes), an
  antenna diode when extresist ran without Recog.diode, a net on which
  Magic's network has no resistor, or a terminal it has no node at.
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
MAGIC_R_TOOL = "magic extresist"
SECOND_R_TOOL = "klayout.pex RNetExtractor"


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


def pad_c_lines(sec) -> list[str]:
    """The extraction report's PAD section in words: wiring C (Magic) apart from
    the ESD junction C (kit model). A section without its figures fails."""
    try:
        w, j = sec["wiring"], sec["junction"]
        net = sec["net"]
        line = (f"{net} wiring C (tool {w['tool']}; {net} to ground plus couplings, no ESD diffusion): "
                f"{w['total_F'] * 1e15:.2f} fF; ESD junction C (tool {j['tool']}; "
                f"{j['reverse_bias_V']:g} V reverse, {j['f_Hz']:g} Hz, {j['count']}): "
                f"{j['total_F'] * 1e15:.2f} fF")
    except (KeyError, TypeError, ValueError) as e:
        raise SummaryError(f"extract report: pad_c section lacks {e}") from None
    return [line]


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


def _terminal_class(ext: dict, term: str) -> str | None:
    dev = term.rsplit(".", 1)[0]
    d = (ext.get("devices") or {}).get(dev)
    return d.get("class") if isinstance(d, dict) else None


def second_tool_reason(ext: dict, net: str, term: str) -> str:
    """Why a terminal's route R came from the second tool, from what the
    extraction report holds."""
    res = ext.get("resistance") or {}
    mag = res.get("magic_ohm") or {}
    status = str(res.get("magic_extresist", ""))
    cls = (_terminal_class(ext, term) or "").lower()
    if cls.startswith(("diodevdd", "diodevss")):
        return ("ESD diode terminal: Magic does not recognise the kit's ESD diodes, so its extresist has "
                "no device terminal there")
    if not mag:
        return f"no Magic extresist figure at all (extresist: {status or 'no status'})"
    if cls in ("dantenna", "dpantenna") and "Recog.diode" in status:
        return ("antenna diode terminal: Magic's extresist ran with the Recog.diode layer removed, so the "
                "antenna diode is no device there")
    if net not in mag:
        return "Magic's extresist network has no resistor on this net"
    return "Magic's extresist network on this net has no node at this terminal"


def magic_lines_and_verdict(ext: dict) -> tuple[bool, list[str], list[str]]:
    """(Magic gave the C and R it was asked for, printed lines, reasons it did not).
    Raises SummaryError when the report lacks the magic_runs section."""
    runs = ext.get("magic_runs")
    if not isinstance(runs, list):
        raise SummaryError("extract report has no 'magic_runs' section (list of Magic runs)")
    lines, why = [], []
    for r in runs:
        st = str(r.get("status"))
        shown = "CRASHED: " + st if st.startswith("crashed") else \
            ("ok" if st == "ok" else "FAILED: " + st)
        lines.append(f"Magic run {r.get('what')}: {shown}" + (f" (log {r.get('log')})" if st != "ok" else ""))
    c_runs = [r for r in runs if r.get("what") == "magic C extraction"]
    r_runs = [r for r in runs if r.get("what") == "magic extresist"]
    if not c_runs or c_runs[-1].get("status") != "ok":
        why.append("no Magic C extraction run that ended ok")
    cap = ext.get("capacitance") or {}
    if cap.get("tool") != "magic":
        why.append(f"the C section is not Magic's (tool {cap.get('tool')!r})")
    if not cap.get("to_ground_F"):
        why.append("the C section holds no figure")
    pad_w = ((ext.get("pad_c") or {}).get("wiring") or {})
    if pad_w.get("tool") != "magic":
        why.append(f"the PAD wiring C is not Magic's (tool {pad_w.get('tool')!r})")
    res = ext.get("resistance") or {}
    mag, used, tools = res.get("magic_ohm") or {}, res.get("ohm") or {}, res.get("tool_per_terminal") or {}
    if not r_runs:
        why.append("Magic extresist was not run (R was asked of Magic)")
    elif not any(r.get("status") == "ok" for r in r_runs):
        why.append("no Magic extresist run ended ok")
    n_mag = sum(len(v) for v in mag.values() if isinstance(v, dict))
    if n_mag == 0:
        why.append("Magic extresist gave no R figure")
    for net, terms in mag.items():
        for term, v in (terms or {}).items():
            if (tools.get(net) or {}).get(term) != MAGIC_R_TOOL or (used.get(net) or {}).get(term) != v:
                why.append(f"Magic's R {net} -> {term} is not the figure the report uses")
    if not ext.get("devices"):
        why.append("the extraction report lists no device: nothing extracted")
    if not used:
        why.append("the extraction report holds no route R")
    lines.append(f"route R from Magic extresist ({res.get('magic_extresist', 'no status')}): "
                 f"{n_mag} terminal(s) on " + (", ".join(sorted(mag)) or "no net"))
    second: dict[str, dict[str, list[str]]] = {}
    for net, terms in sorted(tools.items()):
        for term, tool in sorted((terms or {}).items()):
            if tool != MAGIC_R_TOOL:
                second.setdefault(f"{tool}; {second_tool_reason(ext, net, term)}", {}) \
                    .setdefault(net, []).append(term)
    for key, nets in sorted(second.items()):
        tool, reason = key.split("; ", 1)
        lines.append(f"route R from the second tool ({tool}), not Magic - {reason}: " +
                     "; ".join(f"{n}: {', '.join(t)}" for n, t in sorted(nets.items())))
    return not why, lines, why


def summarise(build: Path, design: str) -> tuple[dict, list[str]]:
    comp = _read(build / "compile.json")
    drc = _read(build / "drc" / "report.json")
    own = _read(build / "own_rules" / "report.json")
    lvs = _read(build / "lvs" / "report.json")
    ext = _read(build / "extract" / "report.json")
    post = build / "extract" / f"{design}.post.spice"
    for k, d, where in (("total", drc, "drc"), ("verdict", drc, "drc"), ("verdict", lvs, "lvs"),
                        ("pass", own, "own_rules"), ("capacitance", ext, "extract"),
                        ("resistance", ext, "extract"), ("pad_c", ext, "extract"), ("order", comp, "compile")):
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
    magic_ok, magic_lines, magic_why = magic_lines_and_verdict(ext)
    post_ok = post.is_file() and post.stat().st_size > 0
    if not post_ok:
        magic_why.append(f"no post-layout netlist {post.name}")

    def nonempty(f: Path) -> bool:
        return f.is_file() and f.stat().st_size > 0
    rows = {
        "signoff_drc": {"none": drc["total"] if drc_ok else None},
        "signoff_lvs": {"none": lvs_ok},
        "signoff_laid_out_whole": {"none": lvs_ok and own["pass"] is True and own_ok},
        "signoff_extraction": {"none": magic_ok and post_ok},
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
    lines += pad_c_lines(ext["pad_c"])
    cap = ext["capacitance"]
    lines.append("extracted C (Magic), to " + cap.get("ground_net", "?") + ": " +
                 ", ".join(f"{n} {c * 1e15:.2f} fF" for n, c in sorted(cap.get("to_ground_F", {}).items())))
    lines.append("extracted coupling C (Magic): " +
                 ", ".join(f"{p} {c * 1e15:.2f} fF" for p, c in sorted(cap.get("coupling_F", {}).items())))
    lines += magic_lines
    lines.append("extraction (Magic C and R): " + ("MET" if rows["signoff_extraction"]["none"] else
                                                   "NOT MET: " + "; ".join(magic_why)))
    res = ext["resistance"]
    fingers = ext.get("paths", {}).get("devices", {}) if isinstance(ext.get("paths"), dict) else {}
    for net in ("PAD", "VDD", "VSS", "T"):
        figs = res.get("ohm", {}).get(net, {})
        if figs:
            tools = {res.get("tool_per_terminal", {}).get(net, {}).get(k, "?") for k in figs} \
                if isinstance(res.get("tool_per_terminal", {}).get(net), dict) else {"see report"}
            lines.append(f"route R {net} pin text -> terminals ({', '.join(sorted(map(str, tools)))}): " +
                         ", ".join(f"{k} {v:.2f}" + (" (finger path used)" if _finger_term(fingers, k) else "")
                                   for k, v in sorted(figs.items())) + " ohm")
    if fingers:
        lines.append("post-layout netlist: each finger's terminal of a path class (marked above) takes "
                     "its own path R, pin shape -> that finger's contacts, from the second tool "
                     "(klayout.pex RNetExtractor; the lines below), not Magic: Magic's extresist starts "
                     "at the pin text's point, not the pin shape along the rail or pad, and has no "
                     "terminal at the ESD diodes; a device the kit's LVS combined from several fingers "
                     "is written once per finger; every other terminal takes the star R above")
    lines += router_lines
    return rows, lines


def _finger_term(fingers: dict, key: str) -> bool:
    """Whether the report's terminal key 'device.terminal' is a finger path."""
    dev, _, term = key.partition(".")
    return any(term in f.get("terminals", {}) for f in fingers.get(dev, {}).values())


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
