"""The sign-off stage's figures as rows of the specification's table.

    python3 -m ziguard.signoff.summary BUILD_DIR --design NAME --out rows.json

Reads only the reports the sign-off stages wrote under BUILD_DIR (compile.json,
drc/report.json, own_rules/report.json, lvs/report.json, extract/report.json)
and prints them in short. A missing or unreadable report is a failure (exit 1),
never a row left out.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from ..place import centroid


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
    lvs_ok = lvs["verdict"] == "pass"
    centred, why = common_centroid(comp["order"])
    rows = {
        "signoff_drc": {"none": drc["total"]},
        "signoff_lvs": {"none": lvs_ok},
        "signoff_laid_out_whole": {"none": lvs_ok and own["pass"] is True},
        "signoff_extraction": {"none": post.is_file() and post.stat().st_size > 0},
        "view_gds": {"none": (build / f"{design}.gds").is_file() and lvs_ok},
        "view_spice": {"none": (build / f"{design}.spice").is_file() and lvs_ok},
        "placer_common_centroid": {"none": centred},
    }
    lines = [
        f"DRC (kit deck, main + extra + antenna rules): {drc['verdict'].upper()}, {drc['total']} violation(s)",
        f"own rules (ZG.esd_stripe_area, ZG.guard_ring_closed): {'PASS' if own['pass'] else 'FAIL'}",
        f"LVS (kit deck, deep, plus port-order wrapper): {lvs['verdict'].upper()}",
        f"finger order: {' '.join(comp['order'])} (common centroid: {centred}: {why})",
    ]
    lines += pad_c_lines(ext["pad_c"])
    cap = ext["capacitance"]
    lines.append("extracted C (Magic), to " + cap.get("ground_net", "?") + ": " +
                 ", ".join(f"{n} {c * 1e15:.2f} fF" for n, c in sorted(cap.get("to_ground_F", {}).items())))
    lines.append("extracted coupling C (Magic): " +
                 ", ".join(f"{p} {c * 1e15:.2f} fF" for p, c in sorted(cap.get("coupling_F", {}).items())))
    res = ext["resistance"]
    for net in ("PAD", "VDD", "VSS", "T"):
        figs = res.get("ohm", {}).get(net, {})
        if figs:
            tools = {res.get("tool_per_terminal", {}).get(net, {}).get(k, "?") for k in figs} \
                if isinstance(res.get("tool_per_terminal", {}).get(net), dict) else {"see report"}
            lines.append(f"route R {net} pin -> terminals ({', '.join(sorted(map(str, tools)))}): " +
                         ", ".join(f"{k} {v:.2f}" for k, v in sorted(figs.items())) + " ohm")
    return rows, lines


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
