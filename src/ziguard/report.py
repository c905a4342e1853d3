"""A short committed report of one design's figures, from a finished flow run.

    python3 -m ziguard.report build/spine --design spine --out reports/spine.md

Reads only what the flow wrote under the build folder (check.json, the
sign-off rows, the extraction report, the bench files) and names the run that
made every figure: the command, the corners and the commit it ran on. Each
corner's column names the post-layout netlist its benches read (the bench
files' `netlists` section) and its extraction corner; the Extraction section
prints each corner's own section of the extraction report, Magic's R run on
the layout as drawn and the two tools' comparison. A missing or garbled part
of these inputs ends the run (SystemExit), never a row or figure left out.
"""
from __future__ import annotations

import argparse
import datetime as dt
import json
import re
import subprocess
import sys
from pathlib import Path


def _read(p: Path) -> dict:
    try:
        return json.loads(p.read_text())
    except (OSError, ValueError) as e:
        raise SystemExit(f"report: cannot read {p}: {e}")


def _commit() -> str:
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                           check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return h + (" with uncommitted changes" if dirty else "")


def _fmt(v, unit) -> str:
    if isinstance(v, bool) or v is None:
        return str(v).lower()
    if unit == "F":
        return f"{v * 1e15:.1f} fF"
    if unit == "A":
        return f"{v * 1e3:.3g} mA" if abs(v) >= 1e-3 else f"{v * 1e6:.3g} uA"
    if unit == "V":
        return f"{v:.2f} V"
    if unit == "1":
        return f"{v:.3g}"          # a ratio
    return f"{v:g}" + (f" {unit}" if unit and unit != "count" else "")


CORNERS = ("tt", "slow", "fast")
PIN_NETS = ("PAD", "VDD", "VSS", "T")
PAIR_KEYS = ("extraction", "magic_style", "column", "wiring_temp_c")
ROUTE_TOOL = "klayout.pex RNetExtractor, from the net's pin shapes, contact R included"


def _fail(msg: str):
    raise SystemExit(f"report: {msg}")


def _netlists(build: Path) -> dict[str, dict]:
    """Each corner's post-layout netlist as the benches read it: the
    `netlists` section of bench/cesd.json ({corner: {"path", "header"}}).
    Every other bench file with a `netlists` section must name the same file
    and header for each corner it ran. A missing section or corner, a header
    that names another corner or feed, or two benches on different netlists
    of one corner fails."""
    cesd = _read(build / "bench" / "cesd.json")
    nl = cesd.get("netlists")
    if not isinstance(nl, dict):
        _fail(f"{build / 'bench' / 'cesd.json'} has no `netlists` section (the corners' post-layout netlists)")
    for c in CORNERS:
        rec = nl.get(c)
        if not isinstance(rec, dict) or not isinstance(rec.get("header"), dict) or not rec.get("path"):
            _fail(f"bench/cesd.json names no post-layout netlist with its header for corner {c}")
        h = rec["header"]
        if h.get("corner") != c or h.get("feed") != "both":
            _fail(f"bench/cesd.json: corner {c}'s netlist {rec['path']} has the header of corner "
                  f"{h.get('corner')!r}, feed {h.get('feed')!r}")
    for f in sorted((build / "bench").glob("*.json")):
        other = _read(f).get("netlists")
        if f.name == "cesd.json" or other is None:
            continue
        if not isinstance(other, dict):
            _fail(f"{f}: `netlists` is not a mapping of corners")
        for c, rec in other.items():
            if c in nl and rec != nl[c]:
                _fail(f"{f.name} ran corner {c} on {rec}, cesd.json on {nl[c]}: the table's column {c} "
                      "would mix two netlists")
    return {c: nl[c] for c in CORNERS}


def _same_pair(c: str, header: dict, sec: dict) -> None:
    """The bench netlist's header and the extraction report's section of
    corner c name the same extraction corner (name, Magic style, column,
    wiring temperature)."""
    e = sec["extraction"]
    off = [k for k in PAIR_KEYS[:3] if header.get(k) != e[k]]
    try:
        if float(header.get("wiring_temp_c")) != float(e["wiring_temp_c"]):
            off.append("wiring_temp_c")
    except (TypeError, ValueError):
        off.append("wiring_temp_c")
    if off:
        _fail(f"corner {c}: the benches' netlist header names " +
              ", ".join(f"{k} {header.get(k)!r}" for k in off) + "; the extraction report's section "
              + ", ".join(f"{k} {e.get(k)!r}" for k in off))


def _pair_words(e: dict) -> str:
    return (f"extraction {e['extraction']}: Magic {e['magic_style']}, wiring R from the {e['column']} "
            f"column at {float(e['wiring_temp_c']):g} C")


def _corner_lines(c: str, sec: dict, who) -> list[str]:
    """One corner's part of the Extraction section."""
    e = sec["extraction"]
    lines = [f"### {c}: {_pair_words(e)}", "",
             f"Magic's .ext of this corner's C run names style {sec['magic_style_in_ext']}.", ""]
    pc, cap = sec["pad_c"], sec["capacitance"]
    w, j = pc["wiring"], pc["junction"]
    count = ", ".join(f"{m} x{n}" for m, n in sorted(j["count"].items()))
    lines += [f"{pc['net']} net: wiring and pad metal C {w['total_F'] * 1e15:.1f} fF ({w['tool']}: {w['what']}); "
              f"ESD diodes' junction C {j['total_F'] * 1e15:.1f} fF at {j['reverse_bias_V']:g} V reverse, "
              f"{j['f_Hz'] / 1e9:g} GHz and {j['temp_C']:g} C ({j['tool']}; {count}).", ""]
    lines += [f"Capacitance ({cap['tool']}), to {cap['ground_net']}: " +
              ", ".join(f"{n} {v * 1e15:.1f} fF" for n, v in sorted(cap["to_ground_F"].items())) +
              "; coupling: " + (", ".join(f"{p} {v * 1e15:.1f} fF" for p, v in sorted(cap["coupling_F"].items()))
                                or "none") + ".", ""]
    route = sec["route_ohm"]
    lines += [f"Route R of each pin net's device terminals ({ROUTE_TOOL}); in the extraction's words: "
              f"{sec['route_what']}.", ""]
    for net in [n for n in PIN_NETS if n in route] + sorted(set(route) - set(PIN_NETS)):
        for k, v in sorted(route[net].items()):
            lines.append(f"- {net} -> {who(k)}: {v:.3f} ohm")
    ends = sec["rail_end_to_end_ohm"]
    lines += ["", "Rails end to end, pin to pin (klayout.pex RNetExtractor with the corner's stack: the "
              "effective R between the net's first and last pin shape from the left, every other port "
              "open): " +
              (", ".join(f"{n} {v:.3f} ohm" for n, v in sorted(ends.items())) or "no net with two pin shapes")
              + ".", ""]
    return lines


def _magic_r_lines(ext: dict) -> list[str]:
    m, runs = ext["magic_r"], ext["magic_runs"]
    n = sum(len(v) for v in m["ohm"].values())
    lines = ["### Magic's R on the layout as drawn", "",
             f"Magic extresist (style {m['style']}) on the layout as drawn: {m['as_drawn']}; "
             + (f"{n} route R figure(s), from {m['figures_from']}." if m["figures_from"] else "no figure."),
             "",
             "Magic runs, in the order run: " + "; ".join(
                 " ".join(x for x in (r["what"], r.get("style")) if x) + f": {r['status']}" for r in runs) + ".",
             ""]
    return lines


def _tools_lines(ext: dict) -> list[str]:
    x = ext["crosscheck"]
    lines = ["### The two tools' route R", ""]
    lines += [f"- {ln.strip()}" for ln in x["lines"]]
    w = x["worst"]
    lines.append("")
    if w:
        lines.append(f"Worst terminal: {w['net']} {w['terminal']}: klayout.pex RNetExtractor {w['first']:.4g} "
                     f"ohm, Magic extresist {w['second']:.4g} ohm (ratio {w['ratio']:.3g}; verdict "
                     f"{x['verdict']} at factor {x['factor']:g}, {x['compared']} terminal(s) judged).")
    else:
        lines.append(f"No terminal with a figure from both tools: verdict {x['verdict']}.")
    return lines + [""]


def render(build: Path, design: str, command: str) -> str:
    check = _read(build / "check.json")
    ext = _read(build / "extract" / "report.json")
    cesd = _read(build / "bench" / "cesd.json")
    nl = _netlists(build)
    secs = ext.get("corners")
    if not isinstance(secs, dict) or any(not isinstance(secs.get(c), dict) for c in CORNERS):
        _fail(f"{build / 'extract' / 'report.json'} has no section for each of the corners {', '.join(CORNERS)}")
    try:
        for c in CORNERS:
            _same_pair(c, nl[c]["header"], secs[c])
        heads = {c: f"{c} ({secs[c]['extraction']['extraction']})" for c in CORNERS}
    except (KeyError, TypeError) as e:
        _fail(f"extraction report: a corner's extraction section lacks {e}")
    lines = [f"# {design}: figures of one flow run", "",
             f"Run: `{command}` on commit {_commit()}, {dt.date.today().isoformat()}; benches in their short "
             "form, each corner on its own post-layout netlist (LVS-extracted devices with the R and C "
             "extracted at the corner's extraction corner) at the corners tt, slow (mos_ss, res_wcs, "
             "cap_wcs, 125 C, 1.08 V) and fast (mos_ff, res_bcs, cap_bcs, -40 C, 1.32 V). The ESD diode "
             "models have no corners: they are the same at every corner. HBM figures come from a stated "
             "model (100 pF, 1.5 kOhm, 7.5 uH, 1 pF and 10 pF strays; the kit's device models: the ESD "
             "diode models hold reverse breakdown, about 11.8 V for diodevdd and 11.3 V for diodevss with a "
             "10 V substrate diode, the MOS models no breakdown and no model snapback; kit notes, ESD "
             "behaviour), not from silicon.", "",
             "## The specification's rows", "",
             "| row | kind | limit | " + " | ".join(heads[c] for c in CORNERS) + " | status |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for r in check["rows"]:
        figs = r.get("figures") or {}
        if r["kind"] not in ("binding", "stretch") or not figs:
            continue
        lim = ("<= " if r["sense"] == "max" else ">= ") + _fmt(r["limit"], r["unit"])
        lines.append(f"| {r['id']} | {r['kind']} | {lim} | " +
                     " | ".join(_fmt(figs.get(c), r["unit"]) for c in CORNERS) +
                     f" | {r['status']} |")
    lines += ["", "Each column's benches read that corner's own post-layout netlist, by its header line: " +
              "; ".join(f"{c} {Path(nl[c]['path']).name} ({_pair_words(nl[c]['header'])})" for c in CORNERS)
              + ".", ""]
    lines += ["Other rows measured in the run:", ""]
    for r in check["rows"]:
        figs = r.get("figures") or {}
        if r["kind"] in ("binding", "stretch") or not figs:
            continue
        if set(figs) == {"none"}:
            fig = _fmt(figs["none"], r["unit"])
        else:                  # a figure per corner: each, in the table's corner order
            fig = ", ".join(f"{c} {_fmt(figs[c], r['unit'])}" for c in CORNERS if c in figs)
        lines.append(f"- {r['id']} ({r['kind']}): {fig}, {r['status']}")
    nb = [r["id"] for r in check["rows"] if r["status"] == "not_built"]
    lines += ["", f"Not built yet ({len(nb)}, on the unmet list): " + ", ".join(nb) + ".", "",
              "## Extraction", ""]
    comp = _read(build / "compile.json")
    bb, share = comp["bbox_um"], comp["area_share"]
    lines.append(f"Floor plan: bounding box {bb[2] - bb[0]:.1f} x {bb[3] - bb[1]:.1f} um; the leaf cells cover "
                 f"{share['share'] * 100:.1f} % of it ({share['cells_um2']:.0f} of {share['bbox_um2']:.0f} um2).")
    lines += ["", "Each corner is extracted at its own extraction corner (corners.yaml): Magic's C at the "
              "corner's extraction style, each net's R network by klayout.pex RNetExtractor with the "
              "process specification's sheet and via R of the corner's column at the corner's temperature.", ""]
    devs = ext.get("devices", {})

    def who(key: str) -> str:
        """'$4.E' -> '$4.E (diodevss_2kv terminal E; device on PAD VDD VSS)': the LVS device's class and nets."""
        name, _, term = key.partition(".")
        d = devs.get(name)
        if not d:
            return key
        nets = " ".join(sorted(set(d.get("terminals", {}).values())))
        return f"{key} ({d.get('class', '?')} terminal {term}; device on {nets})"
    try:
        for c in CORNERS:
            lines += _corner_lines(c, secs[c], who)
        lines += _magic_r_lines(ext)
        lines += _tools_lines(ext)
    except (KeyError, TypeError, AttributeError, ValueError) as e:
        _fail(f"extraction report {build / 'extract' / 'report.json'}: a section lacks or garbles {e}")
    notes = ext.get("notes", [])
    if notes:
        lines += ["Notes of the extraction:", ""]
    for n in notes:
        # the run's own log files are not committed: their paths stay out of the report
        lines.append("- " + re.sub(r"\s*\(log [^)]*\)", "", n))
    aux = cesd.get("aux", {})
    lines += ["", "## L_ESD", "",
              "Sized by the reference paper's equations (1) to (3) (A 56-67 GHz Low-Noise Amplifier with "
              "5.1-dB NF and 2.5-kV HBM ESD Protection in 65-nm CMOS, Section II.A) from C_ESD and C_MT "
              f"measured in the same run at tt: C_MT {aux.get('c_mt', {}).get('tt', float('nan')) * 1e15:.2f} fF, "
              f"L_eq {aux.get('l_eq', {}).get('tt', float('nan')) * 1e9:.1f} nH, "
              f"L_ESD {aux.get('l_esd', {}).get('tt', float('nan')) * 1e9:.1f} nH (an ideal bench inductor "
              "with the stated Q, outside the laid-out cell).", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m ziguard.report", description=__doc__.splitlines()[0])
    ap.add_argument("build")
    ap.add_argument("--design", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--command", default=None, help="the command that made the build (default: make DESIGN=<design>)")
    a = ap.parse_args(argv)
    Path(a.out).write_text(render(Path(a.build), a.design, a.command or f"make DESIGN={a.design}"))
    print(f"report: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
