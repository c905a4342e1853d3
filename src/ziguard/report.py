"""A short committed report of one design's figures, from a finished flow run.

    python3 -m ziguard.report build/spine --design spine --out reports/spine.md

Reads only what the flow wrote under the build folder (check.json, the
sign-off rows, the extraction report, the bench files) and names the run that
made every figure: the command, the corners and the commit it ran on.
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


def render(build: Path, design: str, command: str) -> str:
    check = _read(build / "check.json")
    ext = _read(build / "extract" / "report.json")
    cesd = _read(build / "bench" / "cesd.json")
    lines = [f"# {design}: figures of one flow run", "",
             f"Run: `{command}` on commit {_commit()}, {dt.date.today().isoformat()}; benches in their short "
             "form on the post-layout netlist (LVS-extracted devices with the extracted R and C) at the "
             "corners tt, slow (mos_ss, res_wcs, cap_wcs, 125 C, 1.08 V) and fast (mos_ff, res_bcs, "
             "cap_bcs, -40 C, 1.32 V). The ESD diode models have no corners: they are the same at every "
             "corner. HBM figures come from a stated model (100 pF, 1.5 kOhm, 7.5 uH, 1 pF and 10 pF "
             "strays; the kit's device models: the ESD diode models hold reverse breakdown, about 11.8 V "
             "for diodevdd and 11.3 V for diodevss with a 10 V substrate diode, the MOS models no "
             "breakdown and no model snapback; kit notes, ESD behaviour), not from silicon.", "",
             "## The specification's rows", "",
             "| row | kind | limit | tt | slow | fast | status |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for r in check["rows"]:
        figs = r.get("figures") or {}
        if r["kind"] not in ("binding", "stretch") or not figs:
            continue
        lim = ("<= " if r["sense"] == "max" else ">= ") + _fmt(r["limit"], r["unit"])
        lines.append(f"| {r['id']} | {r['kind']} | {lim} | " +
                     " | ".join(_fmt(figs.get(c), r["unit"]) for c in ("tt", "slow", "fast")) +
                     f" | {r['status']} |")
    lines += ["", "Other rows measured in the run:", ""]
    for r in check["rows"]:
        figs = r.get("figures") or {}
        if r["kind"] in ("binding", "stretch") or not figs:
            continue
        if set(figs) == {"none"}:
            fig = _fmt(figs["none"], r["unit"])
        else:                  # a figure per corner: each, in the table's corner order
            fig = ", ".join(f"{c} {_fmt(figs[c], r['unit'])}" for c in ("tt", "slow", "fast") if c in figs)
        lines.append(f"- {r['id']} ({r['kind']}): {fig}, {r['status']}")
    nb = [r["id"] for r in check["rows"] if r["status"] == "not_built"]
    lines += ["", f"Not built yet ({len(nb)}, on the unmet list): " + ", ".join(nb) + ".", "",
              "## Extraction", ""]
    comp = _read(build / "compile.json")
    bb, share = comp["bbox_um"], comp["area_share"]
    lines.append(f"Floor plan: bounding box {bb[2] - bb[0]:.1f} x {bb[3] - bb[1]:.1f} um; the leaf cells cover "
                 f"{share['share'] * 100:.1f} % of it ({share['cells_um2']:.0f} of {share['bbox_um2']:.0f} um2).")
    lines.append("")
    pc = ext.get("pad_c")
    if pc:
        w, j = pc["wiring"], pc["junction"]
        lines.append(f"PAD net: wiring and pad metal {w['total_F'] * 1e15:.1f} fF ({w['tool']}); ESD diodes' "
                     f"junction C {j['total_F'] * 1e15:.1f} fF at {j['reverse_bias_V']:g} V reverse and "
                     f"{j['f_Hz'] / 1e9:g} GHz ({j['tool']}; {j['count']}).")
        lines.append("")
    cap = ext["capacitance"]
    lines.append(f"Capacitance ({cap.get('tool', 'Magic')}), to {cap['ground_net']}: " +
                 ", ".join(f"{n} {c * 1e15:.1f} fF" for n, c in sorted(cap["to_ground_F"].items())) +
                 "; coupling: " + ", ".join(f"{p} {c * 1e15:.1f} fF" for p, c in sorted(cap["coupling_F"].items())) + ".")
    res = ext["resistance"]
    lines += ["", "Route resistance, a star per pin net (pin to each device terminal), and the tool that gave it:", ""]
    devs = ext.get("devices", {})

    def who(key: str) -> str:
        """'$4.E' -> '$4.E (diodevss_2kv E, on PAD VDD VSS)': the LVS device's class and nets."""
        name, _, term = key.partition(".")
        d = devs.get(name)
        if not d:
            return key
        nets = " ".join(sorted(set(d.get("terminals", {}).values())))
        return f"{key} ({d.get('class', '?')} terminal {term}; device on {nets})"
    for net in ("PAD", "VDD", "VSS", "T"):
        for k, v in sorted(res["ohm"].get(net, {}).items()):
            tool = res.get("tool_per_terminal", {}).get(net, {})
            tool = tool.get(k, "?") if isinstance(tool, dict) else tool
            lines.append(f"- {net} -> {who(k)}: {v:.2f} ohm ({tool})")
    lines += ["", f"Why: {res.get('why', '')}", ""]
    for n in ext.get("notes", []):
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
