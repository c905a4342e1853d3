"""Planted faults that the sign-off must catch, run on every design.

    python3 -m ziguard.signoff.faults GDS SPICE --ports PAD,T,VDD,VSS --run-dir DIR --out rows.json

A fixed list, the same for every design (nothing is drawn at random):
- LVS alone must fail a copy of the SPICE view with one MOS W one grid step
  past the deck's tolerance (up and down: the deck compares MOS W exactly),
  a copy with one diode's area 1.1 % off (the deck's tolerance is 1 %), and a
  copy with the first two ports of the .SUBCKT line swapped, and a copy whose
  .SUBCKT line leaves out its last pin; LVS must still
  pass the diode copies 0.9 % off (inside the tolerance).
- Our own guard-ring rule must fail a copy of the layout with one guard-ring
  segment deleted (the first segment instance of the first guard ring, in
  the layout's cell order).
Each result is a row of the specification's table (True: caught). Exit 1 when
a fault is not caught or a run cannot decide.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from ..cells.guard import side_of
from ..kit import get_kit
from . import lvs as lvsmod
from .own_rules import run_all

WORKERS = 3


def _lvs_case(gds: Path, spice_text: str, name: str, run_dir: Path, top: str, ports: list[str]) -> dict:
    sp = run_dir / f"{name}.spice"
    sp.write_text(spice_text)
    rep = lvsmod.run_lvs(gds, sp, run_dir / name, topcell=top, ports=ports)
    return {"case": name, "verdict": rep.get("verdict"), "reasons": rep.get("reasons", [])[:4]}


def drop_last_pin(spice_text: str, top: str) -> str:
    """Copy of the SPICE view whose top .SUBCKT line leaves out its last pin."""
    sc = lvsmod.subckts(spice_text)[lvsmod.top_subckt(spice_text, top)]
    a, b = sc["line"]
    return lvsmod._replace_line(spice_text, a, b, f".SUBCKT {top} {' '.join(sc['pins'][:-1])}")


def delete_guard_segment(gds: Path, out: Path, top: str) -> str:
    """Copy of the layout with the first guard-ring segment instance removed.
    Returns a description of what was removed."""
    ly = db.Layout()
    ly.read(str(gds))
    victim = None
    for cell in ly.each_cell():
        if cell.name.startswith("zg_guard_ring"):
            victim = next(((cell, i) for i in cell.each_inst() if side_of(i) is not None), None)
            if victim:
                break
    if victim is None:
        raise RuntimeError("no guard-ring segment instance found in the layout")
    cell, inst = victim
    what = f"{side_of(inst)} segment of {cell.name}"
    inst.delete()
    ly.update()
    ly.write(str(out))
    return what


def run_faults(gds: Path, spice: Path, ports: list[str], run_dir: Path, top: str) -> dict:
    run_dir.mkdir(parents=True, exist_ok=False)
    text = spice.read_text()
    damaged = lvsmod.damaged_copies(text, top)
    damaged["pin_dropped"] = drop_last_pin(text, top)
    jobs = [(n, t, "fail") for n, t in damaged.items()]
    jobs += [(n, t, "pass") for n, t in lvsmod.tolerance_inside_copies(text).items()]
    # each LVS run is one process in its own run folder; a few at a time
    with ThreadPoolExecutor(max_workers=max(1, min(WORKERS, os.cpu_count() or 1))) as pool:
        futs = [pool.submit(_lvs_case, gds, t, n, run_dir, top, ports) for n, t, _ in jobs]
        cases = [f.result() for f in futs]
    for c, (_, _, expect) in zip(cases, jobs):
        c["expect"] = expect
    cut = run_dir / "guard_segment_deleted.gds"
    what = delete_guard_segment(gds, cut, top)
    own = run_all(cut, get_kit(), top)
    cases.append({"case": "guard_segment_deleted", "what": what, "expect": "fail",
                  "verdict": "pass" if own.get("pass") else "fail",
                  "reasons": [v.get("reason", "") for c in own.get("checks", []) for v in c.get("violations", [])][:4]})

    def caught(names):
        sel = [c for c in cases if c["case"] in names]
        return bool(sel) and all(c["verdict"] == "fail" for c in sel)

    wl = [n for n in damaged if n.endswith(("_plus_grid", "_minus_grid", "pct"))]
    inside_ok = all(c["verdict"] == "pass" for c in cases if c["expect"] == "pass")
    rows = {
        "fault_wl_past_tolerance": {"none": caught(wl) and inside_ok},
        "fault_ports_swapped": {"none": caught(["ports_swapped", "pin_dropped"])},
        "fault_guard_segment_deleted": {"none": caught(["guard_segment_deleted"])},
    }
    return {"bench": "faults", "design": top, "rows": rows, "cases": cases}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m ziguard.signoff.faults", description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("spice")
    ap.add_argument("--ports", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--topcell", required=True)
    a = ap.parse_args(argv)
    try:
        rep = run_faults(Path(a.gds), Path(a.spice), a.ports.split(","), Path(a.run_dir), a.topcell)
    except Exception as e:  # noqa: BLE001  (any failure to run is a failure)
        print(f"faults: FAIL: cannot run: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text(json.dumps(rep, indent=1))
    bad = 0
    for c in rep["cases"]:
        ok = c["verdict"] == c["expect"]
        bad += not ok
        print(f"fault {c['case']:28s} expected {c['expect']:4s} got {c['verdict']:4s} {'ok' if ok else 'NOT CAUGHT'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
