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
- Our own rule ZG.pad_clear must fail a copy with a TopMetal2 PAD strap drawn
  across the clamp finger nearest the PAD pin, joined to the PAD bus, and
  name that finger.
  Each own-rule case counts as caught only when its own rule fails (with a
  violation, not undecided), whatever the other rules say.
- LVS must fail a layout with a key device mis-sized (the design compiled
  again with each clamp finger's gate fingers one grid step wider), a layout
  with the VDD and VSS tracks shorted by a Metal3 bridge, and a layout with the
  pad opened from the network (its TopVia2 cuts removed).
- The kit's DRC must fail a layout with a Metal3 spacing cut one grid step
  under the rule (a Metal3 bar under the lowest Metal3 shape of the top cell),
  and name that rule.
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

from ..cells.base import shapes
from ..cells.guard import side_of
from ..kit import get_kit
from . import drc as drcmod
from . import lvs as lvsmod
from .own_rules import RULE_PAD, RULE_RING, run_all

WORKERS = 3


def _lvs_case(gds: Path, spice_text: str, name: str, run_dir: Path, top: str, ports: list[str]) -> dict:
    sp = run_dir / f"{name}.spice"
    sp.write_text(spice_text)
    rep = lvsmod.run_lvs(gds, sp, run_dir / name, topcell=top, ports=ports)
    return {"case": name, "verdict": rep.get("verdict"), "reasons": rep.get("reasons", [])[:4]}


def _read(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise RuntimeError(f"no cell {top!r} in {gds}")
    return ly, cell


def _label_box(cell: db.Cell, metal: str, net: str) -> db.Box:
    """The top cell's `metal` shape under the pin label `net`."""
    kit = get_kit()
    at = None
    for sh in shapes(cell, kit, f"{metal}.text").each():
        if sh.is_text() and sh.text.string == net:
            at = sh.text.trans.disp
    if at is None:
        raise RuntimeError(f"no {net} label on {metal}")
    for sh in shapes(cell, kit, metal).each():
        if sh.box is not None and sh.is_box() and sh.box.contains(db.Point(at.x, at.y)):
            return sh.box
    raise RuntimeError(f"no {metal} box under the {net} label")


def missized_layout(spec_path: Path, out: Path) -> str:
    """The design compiled again with the clamp fingers' gates one grid step
    wider per gate finger (the key device of the clamp), written to `out`.
    The compile runs as its own process (python3 -m ziguard.compile on a copy
    of the spec file beside `out`): in the faults stage's process the kit's
    PCell library once crashed producing a cap_cmim ("Object has been destroyed
    already in Cell.layout", then a segmentation fault), after the stage's
    other klayout work; a fresh process holds no such state."""
    import subprocess

    import yaml

    from ..compile import load_spec
    spec = load_spec(spec_path)
    grid = get_kit().rule("grid")
    data = yaml.safe_load(Path(spec_path).read_text())
    cf = dict(data.get("clamp_finger") or {})
    ng = int(cf.get("ng", 1))
    cf["w_um"] = round(float(cf["w_um"]) + ng * grid, 6)
    data["clamp_finger"] = cf
    work = out.parent / f"{out.stem}_compile"
    work.mkdir(parents=True, exist_ok=False)
    spec_copy = work / "spec.yaml"
    spec_copy.write_text(yaml.safe_dump(data, sort_keys=False))
    src = str(Path(__file__).resolve().parents[2])
    env = dict(os.environ, PYTHONPATH=src + (os.pathsep + os.environ["PYTHONPATH"]
                                             if os.environ.get("PYTHONPATH") else ""))
    r = subprocess.run([sys.executable, "-m", "ziguard.compile", str(spec_copy), "--out", str(work)],
                       capture_output=True, text=True, env=env, timeout=900, stdin=subprocess.DEVNULL)
    built = work / f"{spec.design}.gds"
    if r.returncode != 0 or not built.is_file():
        raise RuntimeError(f"the mis-sized copy did not compile (exit {r.returncode}): "
                           f"{(r.stderr or r.stdout).strip()[-400:]}")
    built.replace(out)
    return f"clamp finger W {cf['w_um']} um ({ng} gate fingers, one grid step each)"


def shorted_layout(gds: Path, out: Path, top: str) -> str:
    """A Metal3 bridge across the gap between the VDD and VSS tracks."""
    ly, cell = _read(gds, top)
    a, b = _label_box(cell, "Metal3", "VDD"), _label_box(cell, "Metal3", "VSS")
    lo, hi = (a, b) if a.top <= b.bottom else (b, a)
    x1 = max(lo.left, hi.left)
    bridge = db.Box(x1, lo.top - 100, x1 + 1000, hi.bottom + 100)
    shapes(cell, get_kit(), "Metal3").insert(bridge)
    ly.write(str(out))
    return f"Metal3 bridge {bridge} between VDD and VSS"


def opened_layout(gds: Path, out: Path, top: str) -> str:
    """The pad's TopVia2 cuts (the only ones in the top cell) removed."""
    ly, cell = _read(gds, top)
    sh = shapes(cell, get_kit(), "TopVia2")
    n = sh.size()
    if n == 0:
        raise RuntimeError("no TopVia2 in the top cell to remove")
    sh.clear()
    ly.write(str(out))
    return f"{n} TopVia2 cuts removed: the pad is opened from the network"


def spacing_cut_layout(gds: Path, out: Path, top: str) -> tuple[str, str]:
    """A Metal3 bar one grid step closer than rule Mn_b under the lowest Metal3
    shape of the top cell. Returns (description, the rule DRC must name)."""
    kit = get_kit()
    ly, cell = _read(gds, top)
    m3 = shapes(cell, kit, "Metal3")
    boxes = [s.box for s in m3.each() if s.is_box()]
    if not boxes:
        raise RuntimeError("no Metal3 box in the top cell")
    low = min(boxes, key=lambda b: b.bottom)
    gap = kit.rule_dbu("Mn_b") - kit.rule_dbu("grid")
    bar = db.Box(low.left, low.bottom - gap - 1000, low.right, low.bottom - gap)
    m3.insert(bar)
    ly.write(str(out))
    return f"Metal3 bar {gap} dbu under {low}", "M3.b"


def _drc_case(gds: Path, run_dir: Path, top: str, rule: str) -> dict:
    rep = drcmod.run_drc(gds, run_dir, topcell=top, extra_rules=True, antenna=False)
    got = rep.get("violations") or {}
    caught = rep["verdict"] == "fail" and rule in got
    return {"verdict": "fail" if caught else "pass", "reasons": [f"{k}: {v}" for k, v in got.items()][:4]}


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


def pad_over_clamp_layout(gds: Path, out: Path, top: str) -> tuple[str, str]:
    """Copy of the layout with a TopMetal2 strap from the PAD bus (the top
    cell's TopMetal2 box nearest the PAD pin text, the widest of equals) down
    across the whole height of the clamp finger nearest that text. Returns
    (description, the clamp's name as ZG.pad_clear gives it: C<k>, the k-th
    clamp finger from the left)."""
    kit = get_kit()
    ly, cell = _read(gds, top)
    at = next((sh.text.trans.disp for sh in shapes(cell, kit, "TopMetal2.text").each()
               if sh.is_text() and sh.text.string == "PAD"), None)
    if at is None:
        raise RuntimeError("no PAD label on TopMetal2")

    def gap(b: db.Box) -> int:
        return max(b.left - at.x, at.x - b.right, 0) + max(b.bottom - at.y, at.y - b.top, 0)
    boxes = [sh.box for sh in shapes(cell, kit, "TopMetal2").each() if sh.is_box()]
    if not boxes:
        raise RuntimeError("no TopMetal2 box (the PAD bus) in the top cell")
    bus = min(boxes, key=lambda b: (gap(b), -b.width()))
    clamps = sorted((i.bbox() for i in cell.each_inst()
                     if ly.cell(i.cell_index).name.startswith("zg_clamp_")),
                    key=lambda b: (b.left, b.bottom))
    if not clamps:
        raise RuntimeError("no clamp finger instance (zg_clamp_*) in the top cell")
    k, near = min(enumerate(clamps), key=lambda kb: (max(kb[1].left - at.x, at.x - kb[1].right, 0),
                                                      abs(kb[1].center().x - at.x)))
    g = kit.rule_dbu("grid")
    w = max(2 * kit.rule_dbu("TM2_a"), 2000)
    xc = near.center().x - near.center().x % g
    y1, y2 = min(near.bottom, bus.bottom), max(near.top, bus.top)
    strap = db.Box(xc - w // 2, y1, xc + w // 2, y2)
    shapes(cell, kit, "TopMetal2").insert(strap)
    ly.write(str(out))
    return f"TopMetal2 PAD strap {strap} from the PAD bus {bus} across clamp finger C{k} {near}", f"C{k}"


def _own_case(name: str, what: str, gds: Path, top: str, rule: str, instance: str | None = None) -> dict:
    """Our own rules on a damaged copy: caught ("fail") only when `rule` fails
    with a violation (naming `instance`, if given); another rule failing, or
    `rule` undecided, is not this fault caught."""
    own = run_all(gds, get_kit(), top)
    mine = next((c for c in own.get("checks", []) if c.get("rule") == rule), {})
    viol = mine.get("violations", [])
    hit = [v for v in viol if instance is None or v.get("instance") == instance]
    caught = mine.get("pass") is False and "error" not in mine and bool(hit)
    return {"case": name, "what": what, "expect": "fail", "rule": rule,
            "verdict": "fail" if caught else "pass",
            "cause": (f"{rule}: " + hit[0].get("reason", "")) if caught else
                     (f"{rule} undecided: {mine['error']}" if "error" in mine else f"{rule} did not fail"),
            "reasons": [f"{c.get('rule')}: {v.get('reason', '')}" for c in own.get("checks", [])
                        for v in c.get("violations", [])][:4]
                       + [f"{c.get('rule')}: undecided: {c['error']}" for c in own.get("checks", [])
                          if "error" in c][:2]}


def run_faults(gds: Path, spice: Path, ports: list[str], run_dir: Path, top: str,
               spec: Path | None = None) -> dict:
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
    # layout faults: LVS against the design's own SPICE view, and one DRC case
    if spec is None:
        raise RuntimeError("no spec file: the mis-sized device case needs it")
    lay = {"device_missized": missized_layout(spec, run_dir / "device_missized.gds"),
           "net_shorted": shorted_layout(gds, run_dir / "net_shorted.gds", top),
           "net_opened": opened_layout(gds, run_dir / "net_opened.gds", top)}
    what_sp, rule = spacing_cut_layout(gds, run_dir / "spacing_cut.gds", top)
    with ThreadPoolExecutor(max_workers=max(1, min(WORKERS, os.cpu_count() or 1))) as pool:
        futs = {n: pool.submit(_lvs_case, run_dir / f"{n}.gds", text, n, run_dir, top, ports) for n in lay}
        fdrc = pool.submit(_drc_case, run_dir / "spacing_cut.gds", run_dir / "spacing_cut_drc", top, rule)
        for n, f in futs.items():
            c = f.result()
            c.update({"expect": "fail", "what": lay[n]})
            cases.append(c)
        c = fdrc.result()
        c.update({"case": "spacing_cut", "expect": "fail", "what": f"{what_sp}; DRC must name {rule}"})
        cases.append(c)
    cut = run_dir / "guard_segment_deleted.gds"
    what = delete_guard_segment(gds, cut, top)
    cases.append(_own_case("guard_segment_deleted", what, cut, top, RULE_RING))
    over = run_dir / "pad_over_clamp.gds"
    what, victim = pad_over_clamp_layout(gds, over, top)
    cases.append(_own_case("pad_over_clamp", what, over, top, RULE_PAD, victim))

    def caught(names):
        sel = [c for c in cases if c["case"] in names]
        return bool(sel) and all(c["verdict"] == "fail" for c in sel)

    wl = [n for n in damaged if n.endswith(("_plus_grid", "_minus_grid", "pct"))]
    inside_ok = all(c["verdict"] == "pass" for c in cases if c["expect"] == "pass")
    rows = {
        "fault_wl_past_tolerance": {"none": caught(wl) and inside_ok},
        "fault_ports_swapped": {"none": caught(["ports_swapped", "pin_dropped"])},
        "fault_guard_segment_deleted": {"none": caught(["guard_segment_deleted"])},
        "fault_pad_over_clamp": {"none": caught(["pad_over_clamp"])},
        "fault_device_missized": {"none": caught(["device_missized"])},
        "fault_net_shorted": {"none": caught(["net_shorted"])},
        "fault_net_opened": {"none": caught(["net_opened"])},
        "fault_spacing_cut": {"none": caught(["spacing_cut"])},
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
    ap.add_argument("--spec", required=True, help="the design's spec file (the mis-sized copy is compiled from it)")
    a = ap.parse_args(argv)
    try:
        rep = run_faults(Path(a.gds), Path(a.spice), a.ports.split(","), Path(a.run_dir), a.topcell,
                         Path(a.spec))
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
