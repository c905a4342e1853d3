"""Planted faults that the sign-off must catch, run on every design.

    python3 -m ziguard.signoff.faults GDS SPICE --ports PAD,T,VDD,VSS --topcell TOP --spec SPEC \
        --fixed-cases tests/cases/survivors.yaml --run-dir DIR --out rows.json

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
  pad opened from the ESD stripes (the top cell's TopVia2 cuts, which join
  each stripe's plate to its PAD drop, removed).
- The kit's DRC must fail a layout with a Metal3 spacing cut one grid step
  under the rule (a Metal3 bar under the lowest Metal3 shape of the top cell),
  and name that rule.
- Our own rule ZG.esd_stripe_area must fail each of sixteen copies: the first
  ESD stripe of each form (diodevdd, diodevss) with one edge (top, bottom,
  left, right) one grid step out or in (stripe_cases), and name the damaged
  cell and the dimension off by that step.
- Our own rule ZG.guard_ring_closed must fail each of thirty-six copies: a gap
  of one grid step and one of 2 um across the bottom side of the first ring
  declared in each role (guard.RING_ROLES), in Activ and in Metal1
  (ring_gap_cases), and name that ring's role, its leaf and the layer.
- The fixed cases of --fixed-cases (the survivors of a random draw, kept in
  the tests' cases): the same two damages with the draw's parameters, each
  caught by its rule for its own damage; each is row fault_<name>.
Each result is a row of the specification's table (True: caught). Exit 1 when
a fault is not caught or a run cannot decide.

A fault counts as caught only when its gate fails for that fault. Each case
records what its gate said ("gate": fail, pass or undecided), the cause the
gate gave ("cause") and the causes that count for it ("expect_cause"):
- LVS cases (ziguard.signoff.lvs classifies each failed run's causes from
  the .lvsdb cross-reference and the run itself; block and wrapper runs
  together):
  - one MOS (or resistor) W a grid step off, one diode area 1.1 % off:
    "device parameter mismatch" (the deck compares that parameter);
  - ports swapped in the .SUBCKT line: "port order mismatch" (the
    port-order wrapper's Port mismatch entry; the block alone matches);
  - the last pin dropped from the .SUBCKT line: "pin mismatch";
  - the mis-sized layout: "device parameter mismatch" or "device mismatch"
    (klayout leaves the wider fingers unpaired or pairs them with a warning);
  - the shorted and the opened layout: "net mismatch", "device mismatch" or
    "pin mismatch" (a short merges two pin nets, an open splits one);
  - the copies just inside the diode tolerance expect a match and no cause.
  Other causes, alone, do not count ("mismatch of unknown cause" never does).
- DRC case (the spacing cut): the report must name the rule planted (M3.b)
  among the rules with violations; a violation of another rule alone does
  not count.
- Own-rule cases: the rule planted must fail with a violation - for the
  deleted guard-ring segment, a ZG.guard_ring_closed violation whose place
  lies inside a placement of the ring that lost its segment (the rule names
  the device left without a closed ring, and where, not the segment itself;
  the case ties it to the ring); for the PAD strap, a ZG.pad_clear
  violation naming the clamp finger under it.
- Stripe and ring-gap cases (and the fixed ones): the rule alone runs on the
  copy; caught only by a violation that reports the planted damage (the
  stripe's cell and its width or length off by the planted steps; the ring's
  role, leaf and a layer that was cut).
Undecided: a gate run that crashed, timed out or left a report that cannot
be read (the LVS causes hold "undecided", the DRC cause is "undecided", the
own rule has an error or is missing from its report), or a damaged copy that
could not be made (the mis-sized compile failing, a layout without the shapes
a damage needs). An undecided case is never caught and fails the stage
(exit 1); its row is False. Field "verdict" is what the case counts as:
"fail" only when caught (expect fail) or when the gate did not match (expect
pass), so an undecided case never has the verdict it expects.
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
from .own_rules import RULE_PAD, RULE_RING, RULE_STRIPE, run_all

WORKERS = 3

# the LVS cause kinds that count as each LVS fault caught (module docstring)
_PARAM = ("device parameter mismatch",)
LVS_EXPECT_CAUSE = {
    "mos_w_plus_grid": _PARAM, "mos_w_minus_grid": _PARAM,
    "res_w_plus_grid": _PARAM, "res_w_minus_grid": _PARAM,
    "diode_area_plus_1.1pct": _PARAM, "diode_area_minus_1.1pct": _PARAM,
    "ports_swapped": ("port order mismatch",),
    "pin_dropped": ("pin mismatch",),
    "device_missized": ("device parameter mismatch", "device mismatch"),
    "net_shorted": ("net mismatch", "device mismatch", "pin mismatch"),
    "net_opened": ("net mismatch", "device mismatch", "pin mismatch"),
}


def _verdict(case: dict, caught: bool) -> dict:
    """Fill in "verdict": for expect fail, "fail" only when caught; for
    expect pass, "pass" only when the gate passed."""
    if case["expect"] == "fail":
        case["verdict"] = "fail" if caught and case["gate"] == "fail" else "pass"
    else:
        case["verdict"] = "pass" if case["gate"] == "pass" else "fail"
    return case


def case_ok(case: dict) -> bool:
    """A case holds when it has the verdict it expects and its gate decided."""
    return case.get("gate") in ("fail", "pass") and case.get("verdict") == case.get("expect")


def undecided_case(name: str, expect: str, what: str, why: str, expect_cause=None) -> dict:
    """A case whose damaged copy could not be made or whose gate could not run."""
    return {"case": name, "what": what, "expect": expect, "gate": "undecided", "verdict":
            "pass" if expect == "fail" else "fail", "cause": f"undecided: {why}",
            "expect_cause": list(expect_cause or []), "reasons": [why]}


def lvs_gate(rep: dict) -> tuple[str, list[str], str]:
    """(gate, cause kinds, cause text) of an LVS report: undecided when any
    cause is undecided, the report has no causes, or its fields disagree."""
    kinds = rep.get("cause_kinds")
    causes = rep.get("causes")
    verdict = rep.get("verdict")
    if not isinstance(kinds, list) or not isinstance(causes, list) or verdict not in ("pass", "fail"):
        return "undecided", [], "undecided: the LVS report has no verdict or no causes"
    if "undecided" in kinds:
        return "undecided", kinds, "undecided: " + "; ".join(
            (f"{c.get('part')}: " if c.get("part") else "") + str(c.get("text"))
            for c in causes if c.get("kind") == "undecided")[:600]
    if verdict == "pass":
        if kinds or causes:
            return "undecided", kinds, "undecided: the LVS report passes with a cause"
        return "pass", [], "match"
    if not kinds:
        return "undecided", [], "undecided: the LVS report fails with no cause"
    return "fail", kinds, rep.get("cause") or lvsmod.cause_text(rep)


def _lvs_case(gds: Path, spice_text: str, name: str, run_dir: Path, top: str, ports: list[str],
              expect: str = "fail", timeout_s: float = lvsmod.DEFAULT_TIMEOUT_S) -> dict:
    """One LVS case: caught only when the run fails with a cause that counts
    for `name` (LVS_EXPECT_CAUSE); an expect-pass case must match."""
    sp = run_dir / f"{name}.spice"
    sp.write_text(spice_text)
    rep = lvsmod.run_lvs(gds, sp, run_dir / name, topcell=top, ports=ports, timeout_s=timeout_s)
    gate, kinds, cause = lvs_gate(rep)
    want = list(LVS_EXPECT_CAUSE.get(name, ())) if expect == "fail" else ["match"]
    case = {"case": name, "expect": expect, "gate": gate, "cause": cause, "cause_kinds": kinds,
            "expect_cause": want, "reasons": rep.get("reasons", [])[:4]}
    return _verdict(case, bool(set(kinds) & set(want)))


def _read(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise RuntimeError(f"no cell {top!r} in {gds}")
    return ly, cell


def _label_box(cell: db.Cell, metal: str, net: str, shape_metal: str | None = None) -> db.Box:
    """The top cell's `shape_metal` (default `metal`) shape under the pin label
    `net` on `metal`."""
    kit = get_kit()
    shape_metal = shape_metal or metal
    at = None
    for sh in shapes(cell, kit, f"{metal}.text").each():
        if sh.is_text() and sh.text.string == net:
            at = sh.text.trans.disp
    if at is None:
        raise RuntimeError(f"no {net} label on {metal}")
    for sh in shapes(cell, kit, shape_metal).each():
        if sh.box is not None and sh.is_box() and sh.box.contains(db.Point(at.x, at.y)):
            return sh.box
    raise RuntimeError(f"no {shape_metal} box under the {net} label")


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
    spec_copy = work / f"{spec.design}.yaml"       # named as the design (the compiler holds it to that)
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
    """A Metal3 bridge across the gap between the VDD and VSS tracks (the
    rails' pins are on Metal5, over the Metal3 tracks)."""
    ly, cell = _read(gds, top)
    a, b = _label_box(cell, "Metal5", "VDD", "Metal3"), _label_box(cell, "Metal5", "VSS", "Metal3")
    lo, hi = (a, b) if a.top <= b.bottom else (b, a)
    x1 = max(lo.left, hi.left)
    bridge = db.Box(x1, lo.top - 100, x1 + 1000, hi.bottom + 100)
    shapes(cell, get_kit(), "Metal3").insert(bridge)
    ly.write(str(out))
    return f"Metal3 bridge {bridge} between VDD and VSS"


def opened_layout(gds: Path, out: Path, top: str) -> str:
    """The top cell's TopVia2 cuts removed: they join each ESD stripe's
    TopMetal1 plate to its PAD drop, so the pad is opened from every stripe."""
    ly, cell = _read(gds, top)
    sh = shapes(cell, get_kit(), "TopVia2")
    n = sh.size()
    if n == 0:
        raise RuntimeError("no TopVia2 in the top cell to remove")
    sh.clear()
    ly.write(str(out))
    return f"{n} TopVia2 cuts removed: the pad is opened from every ESD stripe"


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


def _drc_case(gds: Path, run_dir: Path, top: str, rule: str,
              timeout_s: float = drcmod.DEFAULT_TIMEOUT_S) -> dict:
    """The kit's DRC on a damaged copy: caught only when the run is decided
    and names `rule` among the rules with violations."""
    rep = drcmod.run_drc(gds, run_dir, topcell=top, extra_rules=True, antenna=False, timeout_s=timeout_s)
    cause = rep.get("cause") if isinstance(rep.get("cause"), dict) else drcmod.drc_cause(rep)
    kind = cause.get("kind")
    gate = {"violations": "fail", "clean": "pass"}.get(kind, "undecided")
    if gate == "fail" and rep.get("verdict") != "fail":
        gate, cause = "undecided", {"kind": "undecided", "rules": [], "text": "undecided: violations with a pass"}
    got = rep.get("violations") or {}
    case = {"case": "spacing_cut", "gate": gate, "cause": cause.get("text", "undecided: no cause"),
            "rules_failed": cause.get("rules", []),
            "expect_cause": [f"DRC names rule {rule}"], "rule": rule, "expect": "fail",
            "reasons": ([f"{k}: {v}" for k, v in got.items()][:4] if gate != "undecided"
                        else list(rep.get("undecided") or rep.get("reasons") or [])[:4])}
    return _verdict(case, gate == "fail" and rule in cause.get("rules", []))


def drop_last_pin(spice_text: str, top: str) -> str:
    """Copy of the SPICE view whose top .SUBCKT line leaves out its last pin."""
    sc = lvsmod.subckts(spice_text)[lvsmod.top_subckt(spice_text, top)]
    a, b = sc["line"]
    return lvsmod._replace_line(spice_text, a, b, f".SUBCKT {top} {' '.join(sc['pins'][:-1])}")


def _placements(ly: db.Layout, top: db.Cell, target: int) -> list[db.ICplxTrans]:
    """Every placement of cell `target` under `top`, as top-cell transformations."""
    out: list[db.ICplxTrans] = []

    def walk(cell: db.Cell, t: db.ICplxTrans) -> None:
        if cell.cell_index() == target:
            out.append(t)
            return
        for inst in cell.each_inst():
            child = ly.cell(inst.cell_index)
            if child.cell_index() != target and target not in child.called_cells():
                continue
            for tr in inst.cell_inst.each_cplx_trans():
                walk(child, t * tr)
    walk(top, db.ICplxTrans())
    return out


def cut_guard_segment(gds: Path, out: Path, top: str) -> tuple[str, list[list[float]]]:
    """Copy of the layout with the first guard-ring segment instance removed.
    Returns (a description of what was removed, the ring's placements in the
    top cell as [x1, y1, x2, y2] um boxes of the whole ring before the cut)."""
    ly = db.Layout()
    ly.read(str(gds))
    tc = ly.cell(top)
    if tc is None:
        raise RuntimeError(f"no cell {top!r} in {gds}")
    victim = None
    for cell in ly.each_cell():
        if cell.name.startswith("zg_guard_ring"):
            victim = next(((cell, i) for i in cell.each_inst() if side_of(i) is not None), None)
            if victim:
                break
    if victim is None:
        raise RuntimeError("no guard-ring segment instance found in the layout")
    cell, inst = victim
    ring_box, seg_box = cell.bbox(), inst.bbox()
    places = _placements(ly, tc, cell.cell_index())
    if not places:
        raise RuntimeError(f"{cell.name} is not placed under {top}")
    areas = [[round(v * ly.dbu, 4) for v in (b.left, b.bottom, b.right, b.top)]
             for b in (ring_box.transformed(t) for t in places)]
    segs = [seg_box.transformed(t) for t in places]
    what = (f"{side_of(inst)} segment of {cell.name} ({len(places)} placement(s) in {top}; the first at "
            f"{[round(v * ly.dbu, 3) for v in (segs[0].left, segs[0].bottom, segs[0].right, segs[0].top)]} um)")
    inst.delete()
    ly.update()
    ly.write(str(out))
    return what, areas


def delete_guard_segment(gds: Path, out: Path, top: str) -> str:
    """Copy of the layout with the first guard-ring segment instance removed.
    Returns a description of what was removed."""
    return cut_guard_segment(gds, out, top)[0]


def _inside(where, areas, tol_um: float = 0.001) -> bool:
    """Whether the [x1, y1, x2, y2] um box `where` lies in one of `areas`."""
    try:
        x1, y1, x2, y2 = (float(v) for v in where)
    except (TypeError, ValueError):
        return False
    return any(a[0] - tol_um <= x1 and a[1] - tol_um <= y1 and x2 <= a[2] + tol_um and y2 <= a[3] + tol_um
               for a in areas)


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


# ---- stripe-size and ring-gap faults (issue "Survivors of a random fault draw") --
STRIPE_FORMS = ("diodevdd", "diodevss")
STRIPE_EDGES = ("top", "bottom", "left", "right")     # top/bottom: length; left/right: width
RING_GAP_LAYERS = ("Activ", "Metal1")
RING_GAP_UM = 2.0
# the layers a ring-gap damage may cut: those the ring's own cell draws, and
# the leaf's Metal2 and Via1 over the ring (the dual-diode finger's)
RING_CELL_LAYERS = ("Activ", "pSD", "NWell", "Metal1", "Cont")
LEAF_LAYERS = ("Metal2", "Via1")
CUT_LAYERS = ("Cont", "Via1")                          # cuts: removed whole where the gap touches them


def _layer_index(ly: db.Layout, name: str) -> int:
    li = get_kit().layer(name)
    return ly.layer(li.layer, li.datatype)


def stripe_edge_layout(gds: Path, out: Path, top: str, form: str, edge: str, steps: int) -> tuple[str, dict]:
    """Copy of the layout with one edge of the first (leftmost) ESD stripe of
    the `form` device cell moved out by `steps` grid steps (negative: in), in
    the cell, so in every placement of it. Returns (description, what the
    rule must report: {"cell", "dimension", "delta_dbu"})."""
    if form not in STRIPE_FORMS or edge not in STRIPE_EDGES or not steps:
        raise ValueError(f"no stripe damage {form} {edge} {steps}")
    kit = get_kit()
    ly, tc = _read(gds, top)
    g = kit.rule_dbu("grid")
    cells = [c for c in tc.called_cells() if ly.cell(c).name.startswith(f"zg_{form}_")]
    if not cells:
        raise RuntimeError(f"no {form} device cell (zg_{form}_*) under {top}")
    cell = ly.cell(sorted(cells, key=lambda c: ly.cell(c).name)[0])
    act = cell.shapes(_layer_index(ly, "Activ"))
    boxes = sorted((sh for sh in act.each() if sh.is_box()), key=lambda sh: (sh.box.left, sh.box.bottom))
    if not boxes:
        raise RuntimeError(f"no stripe Activ box in {cell.name}")
    sh = boxes[0]
    b = sh.box
    d = steps * g
    nb = {"top": db.Box(b.left, b.bottom, b.right, b.top + d),
          "bottom": db.Box(b.left, b.bottom - d, b.right, b.top),
          "left": db.Box(b.left - d, b.bottom, b.right, b.top),
          "right": db.Box(b.left, b.bottom, b.right + d, b.top)}[edge]
    sh.box = nb
    ly.write(str(out))
    dim = "length" if edge in ("top", "bottom") else "width"
    return (f"{form} stripe's {edge} edge in {cell.name} moved {'out' if steps > 0 else 'in'} by "
            f"{abs(steps)} grid step(s): {dim} {round((nb.height() if dim == 'length' else nb.width()) * ly.dbu, 4)} um"
            f" (drawn {round((b.height() if dim == 'length' else b.width()) * ly.dbu, 4)} um)",
            {"cell": cell.name, "dimension": dim, "delta_dbu": d})


def _cut(cell: db.Cell, idx: int, gap: db.Box, whole: bool) -> int:
    """Cut `gap` out of `cell`'s own shapes on layer `idx`; cuts (whole=True)
    touching the gap are removed whole. Returns how many shapes changed."""
    sh = cell.shapes(idx)
    hit = [x for x in sh.each() if x.polygon is not None and x.polygon.bbox().overlaps(gap)]
    if not hit:
        return 0
    polys = [x.polygon for x in hit]
    for x in hit:
        sh.erase(x)
    if not whole:
        for poly in (db.Region(polys) - db.Region(gap)).each():
            sh.insert(poly)
    return len(hit)


def ring_gap_layout(gds: Path, out: Path, top: str, role: str, layers: list[str], gap_dbu: int) -> tuple[str, dict]:
    """Copy of the layout with a gap `gap_dbu` long cut across the first
    declared ring of `role`, at the middle of its bottom side, on `layers`.
    The ring's cell is made flat first (its segments become its own shapes),
    so the gap is in that ring cell's every placement; Metal2 and Via1 are
    cut in the leaf that placed the ring. Returns (description, what the rule
    must report: {"ring", "layers", "cell", "ring_cell"})."""
    from ..cells.guard import RING_PROP, RingDecl, declared_rings
    bad = sorted(set(layers) - set(RING_CELL_LAYERS) - set(LEAF_LAYERS))
    if bad or not layers or gap_dbu <= 0:
        raise ValueError(f"no ring-gap damage on {layers} of {gap_dbu} dbu")
    kit = get_kit()
    ly, tc = _read(gds, top)
    decls, _ = declared_rings(ly, tc)
    first = next(((d, path, rc) for d, _, path, rc in decls if d.role == role), None)
    if first is None:
        raise RuntimeError(f"no ring declared as {role} under {top}")
    decl, path, rcell = first
    leaf = ly.cell(path[-1])
    at = next((i.cell_inst.cplx_trans for i in leaf.each_inst()
               if i.cell_index == rcell.cell_index() and i.property(RING_PROP) is not None
               and RingDecl.from_prop(i.property(RING_PROP)).role == role), None)
    if at is None:
        raise RuntimeError(f"{leaf.name}: no placement of {rcell.name} as {role}")
    g = kit.rule_dbu("grid")
    reach = max(kit.rule_dbu("pSD_c1"), kit.rule_dbu("NW_e")) + g
    x0 = max(0, (decl.inner_w - gap_dbu) // 2 // g * g)          # the gap centred on the side
    gap = db.Box(x0, -decl.width - reach, x0 + gap_dbu, reach)     # across the bottom side
    rcell.flatten(True)
    changed = {}
    for name in layers:
        idx = _layer_index(ly, name)
        if name in RING_CELL_LAYERS:
            changed[name] = _cut(rcell, idx, gap, name in CUT_LAYERS)
        else:
            changed[name] = _cut(leaf, idx, gap.transformed(at), name in CUT_LAYERS)
    if not any(changed.values()):
        raise RuntimeError(f"nothing of {layers} under the gap {gap} of {rcell.name}")
    ly.write(str(out))
    return (f"{round(gap_dbu * ly.dbu, 4)} um gap across the bottom side of the {role} ring ({rcell.name}, "
            f"placed by {leaf.name}) on {', '.join(f'{k} ({v} shapes cut)' for k, v in changed.items())}",
            {"ring": role, "layers": list(layers), "cell": leaf.name, "ring_cell": rcell.name})


def _hits(rule: str, viol: list[dict], want: dict) -> list[dict]:
    """The violations of `rule` that report the planted damage `want`."""
    if rule == RULE_STRIPE:
        g = get_kit().rule_dbu("grid")
        key = "length_um" if want["dimension"] == "length" else "width_um"
        out = []
        for v in viol:
            if want["cell"] not in str(v.get("cell", "")).split(", ") or v.get(key) is None:
                continue
            delta = round((v[key] - v["expected_" + key]) * 1000 / g) * g
            if delta == want["delta_dbu"]:
                out.append(v)
        return out
    return [v for v in viol if v.get("ring") == want["ring"] and v.get("layer") in want["layers"]
            and v.get("cell") == want["cell"]]


def _planted_own_case(name: str, rule: str, plant, args: tuple, gds_out: Path, top: str,
                      expect_cause: str) -> dict:
    """One stripe or ring damage and its own rule alone: caught only when the
    rule fails with a violation that reports this damage (_hits)."""
    got, why = _planted(name, plant, *args)
    if got is None:
        return undecided_case(name, "fail", "not planted", why, [expect_cause]) | {"rule": rule}
    what, want = got
    return _own_case(name, what, gds_out, top, rule, hit_of=lambda viol: _hits(rule, viol, want),
                     expect_cause=[expect_cause], rules=[rule])


def stripe_cases() -> list[dict]:
    """The fixed stripe-size damages: both forms, each edge, one grid step out and in."""
    return [{"name": f"stripe_{form}_{edge}_{'out' if st > 0 else 'in'}1", "damage": "stripe_edge",
             "form": form, "edge": edge, "steps": st}
            for form in STRIPE_FORMS for edge in STRIPE_EDGES for st in (1, -1)]


def ring_gap_cases(grid_dbu: int) -> list[dict]:
    """The fixed ring-gap damages: every ring role, Activ and Metal1, a gap of
    one grid step and one of RING_GAP_UM."""
    from ..cells.guard import RING_ROLES
    return [{"name": f"ring_{role.replace('.', '_')}_{layer}_{tag}", "damage": "ring_gap", "role": role,
             "layers": [layer], "gap_dbu": gap}
            for role in RING_ROLES for layer in RING_GAP_LAYERS
            for tag, gap in (("grid", grid_dbu), ("2um", int(round(RING_GAP_UM * 1000))))]


FIXED_CASE_KEYS = {"stripe_edge": {"name", "damage", "form", "edge", "steps", "why"},
                   "ring_gap": {"name", "damage", "role", "layers", "gap_um", "why"}}


def load_fixed_cases(path: Path) -> list[dict]:
    """Fixed cases from a YAML list (the survivors of a random draw, in the
    tests' cases): each {name, damage: stripe_edge, form, edge, steps} or
    {name, damage: ring_gap, role, layers, gap_um}, with `why`. Any other key,
    a missing one or an unknown damage is an error."""
    import yaml
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise ValueError(f"cannot read fixed cases {path}: {e}") from e
    if not isinstance(data, list) or not data:
        raise ValueError(f"{path}: expected a non-empty list of cases")
    out = []
    for c in data:
        keys = FIXED_CASE_KEYS.get(c.get("damage")) if isinstance(c, dict) else None
        if keys is None or set(c) != keys:
            raise ValueError(f"{path}: case {c!r} is not one of {sorted(FIXED_CASE_KEYS)} with keys as listed")
        c = dict(c)
        if c["damage"] == "ring_gap":
            c["gap_dbu"] = int(round(float(c.pop("gap_um")) * 1000))
        out.append(c)
    names = [c["name"] for c in out]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: case names repeat")
    return out


def run_damage_case(c: dict, gds: Path, run_dir: Path, top: str) -> dict:
    """One stripe_edge or ring_gap case on a copy of `gds` in `run_dir`."""
    out = run_dir / f"{c['name']}.gds"
    if c["damage"] == "stripe_edge":
        return _planted_own_case(c["name"], RULE_STRIPE, stripe_edge_layout,
                                 (gds, out, top, c["form"], c["edge"], c["steps"]), out, top,
                                 f"{RULE_STRIPE} violation naming the {c['form']} cell and its "
                                 f"{'length' if c['edge'] in ('top', 'bottom') else 'width'} "
                                 f"{c['steps']:+d} grid step(s) off")
    return _planted_own_case(c["name"], RULE_RING, ring_gap_layout,
                             (gds, out, top, c["role"], c["layers"], c["gap_dbu"]), out, top,
                             f"{RULE_RING} violation naming the {c['role']} ring on {' or '.join(c['layers'])}")


def _own_case(name: str, what: str, gds: Path, top: str, rule: str, instance: str | None = None,
              areas: list | None = None, hit_of=None, expect_cause: list | None = None,
              rules: list | None = None) -> dict:
    """Our own rules (all, or `rules`) on a damaged copy: caught ("fail") only
    when `rule` fails with a violation that reports the fault: one naming
    `instance`, if given; lying inside one of the [x1, y1, x2, y2] um
    `areas`, if given; one that `hit_of` (violations -> those that report the
    fault) keeps, if given. Another rule failing, `rule` failing elsewhere, or
    `rule` undecided, is not this fault caught."""
    expect_cause = expect_cause or [f"{rule} violation" + (f" naming {instance}" if instance else "")
                                    + (" inside the ring that lost its segment" if areas is not None else "")]
    try:
        own = run_all(gds, get_kit(), top, rules=rules)
    except Exception as e:  # noqa: BLE001  a crash of the rules is undecided
        return undecided_case(name, "fail", what, f"{rule}: own rules crashed: {type(e).__name__}: {e}",
                              expect_cause) | {"rule": rule}
    mine = next((c for c in own.get("checks", []) if c.get("rule") == rule), None)
    viol = (mine or {}).get("violations", [])
    hit = [v for v in viol if (instance is None or v.get("instance") == instance)
           and (areas is None or _inside(v.get("where"), areas))]
    if hit_of is not None:
        hit = hit_of(hit)
    if mine is None or "error" in mine or not isinstance(mine.get("pass"), bool):
        gate = "undecided"
        cause = (f"{rule} undecided: {mine['error']}" if mine and "error" in mine else
                 f"{rule} undecided: the rule is not in the own-rules report" if mine is None else
                 f"{rule} undecided: no pass field")
    elif mine["pass"] is False:
        gate = "fail"
        if hit:
            at = ""
            if areas is not None and "where" in hit[0]:
                ring = next((a for a in areas if _inside(hit[0]["where"], [a])), None)
                at = f" at {hit[0]['where']} um, inside the cut ring at {ring} um"
            cause = f"{rule}: " + hit[0].get("reason", "") + at
        else:
            cause = (f"{rule} failed elsewhere, not at the fault: "
                     + "; ".join(f"{v.get('reason', '')} at {v.get('where')}" for v in viol[:3]))
    else:
        gate, cause = "pass", f"{rule} did not fail"
    case = {"case": name, "what": what, "expect": "fail", "rule": rule, "gate": gate, "cause": cause,
            "expect_cause": expect_cause,
            "reasons": [f"{c.get('rule')}: {v.get('reason', '')}" for c in own.get("checks", [])
                        for v in c.get("violations", [])][:4]
                       + [f"{c.get('rule')}: undecided: {c['error']}" for c in own.get("checks", [])
                          if "error" in c][:2]}
    if areas is not None:
        case["ring_areas_um"] = areas[:8]
    return _verdict(case, gate == "fail" and bool(hit))


def _planted(name: str, plant, *args):
    """Make one damaged copy; (description, None) or (None, the reason it
    could not be made)."""
    try:
        return plant(*args), None
    except Exception as e:  # noqa: BLE001  a damage that cannot be planted is undecided
        return None, f"the damaged copy could not be made: {type(e).__name__}: {e}"


def judge_rows(cases: list[dict], wl: list[str]) -> dict:
    """The fault rows of the specification's table from the cases: a row is
    True only when it has cases and every one of them is caught (decided,
    with a cause that counts); the W/L row also needs each copy just inside
    the tolerance to match."""
    def caught(names):
        sel = [c for c in cases if c["case"] in names]
        return bool(sel) and len(sel) == len(set(names)) and all(
            c.get("expect") == "fail" and case_ok(c) for c in sel)

    inside = [c for c in cases if c.get("expect") == "pass"]
    inside_ok = all(case_ok(c) for c in inside)
    stripe = [c["name"] for c in stripe_cases()]
    ring = [c["case"] for c in cases if c["case"].startswith("ring_")]
    fixed = {c["case"]: c for c in cases if c.get("fixed")}
    return {
        "fault_stripe_size": {"none": caught(stripe)},
        "fault_ring_gap": {"none": len(ring) == len(ring_gap_cases(1)) and caught(ring)},
        **{f"fault_{n}": {"none": caught([n])} for n in fixed},
        "fault_wl_past_tolerance": {"none": caught(wl) and inside_ok},
        "fault_ports_swapped": {"none": caught(["ports_swapped", "pin_dropped"])},
        "fault_guard_segment_deleted": {"none": caught(["guard_segment_deleted"])},
        "fault_pad_over_clamp": {"none": caught(["pad_over_clamp"])},
        "fault_device_missized": {"none": caught(["device_missized"])},
        "fault_net_shorted": {"none": caught(["net_shorted"])},
        "fault_net_opened": {"none": caught(["net_opened"])},
        "fault_spacing_cut": {"none": caught(["spacing_cut"])},
    }


def run_faults(gds: Path, spice: Path, ports: list[str], run_dir: Path, top: str,
               spec: Path | None = None, fixed_cases: Path | None = None) -> dict:
    fixed = load_fixed_cases(fixed_cases) if fixed_cases is not None else []
    run_dir.mkdir(parents=True, exist_ok=False)
    text = spice.read_text()
    damaged = lvsmod.damaged_copies(text, top)
    damaged["pin_dropped"] = drop_last_pin(text, top)
    jobs = [(n, t, "fail") for n, t in damaged.items()]
    jobs += [(n, t, "pass") for n, t in lvsmod.tolerance_inside_copies(text).items()]
    # each LVS run is one process in its own run folder; a few at a time
    with ThreadPoolExecutor(max_workers=max(1, min(WORKERS, os.cpu_count() or 1))) as pool:
        futs = [pool.submit(_lvs_case, gds, t, n, run_dir, top, ports, e) for n, t, e in jobs]
        cases = [f.result() for f in futs]
    # layout faults: LVS against the design's own SPICE view, and one DRC case;
    # a damage that cannot be planted is an undecided case
    lay: dict[str, str] = {}
    planted = {"device_missized": (lambda: missized_layout(spec, run_dir / "device_missized.gds"))
               if spec is not None else None,
               "net_shorted": lambda: shorted_layout(gds, run_dir / "net_shorted.gds", top),
               "net_opened": lambda: opened_layout(gds, run_dir / "net_opened.gds", top)}
    for n, plant in planted.items():
        if plant is None:
            cases.append(undecided_case(n, "fail", "not planted", "no spec file: the mis-sized device "
                                        "case needs it", LVS_EXPECT_CAUSE[n]))
            continue
        what, why = _planted(n, plant)
        if why:
            cases.append(undecided_case(n, "fail", "not planted", why, LVS_EXPECT_CAUSE[n]))
        else:
            lay[n] = what
    sp_got, why_sp = _planted("spacing_cut", spacing_cut_layout, gds, run_dir / "spacing_cut.gds", top)
    with ThreadPoolExecutor(max_workers=max(1, min(WORKERS, os.cpu_count() or 1))) as pool:
        futs = {n: pool.submit(_lvs_case, run_dir / f"{n}.gds", text, n, run_dir, top, ports) for n in lay}
        fdrc = None
        if sp_got is not None:
            what_sp, rule = sp_got
            fdrc = pool.submit(_drc_case, run_dir / "spacing_cut.gds", run_dir / "spacing_cut_drc", top, rule)
        for n, f in futs.items():
            c = f.result()
            c["what"] = lay[n]
            cases.append(c)
        if fdrc is not None:
            c = fdrc.result()
            c.update({"case": "spacing_cut", "what": f"{what_sp}; DRC must name {rule}"})
            cases.append(c)
        else:
            cases.append(undecided_case("spacing_cut", "fail", "not planted", why_sp, ["DRC names rule M3.b"]))
    cut = run_dir / "guard_segment_deleted.gds"
    got, why = _planted("guard_segment_deleted", cut_guard_segment, gds, cut, top)
    if got is None:
        cases.append(undecided_case("guard_segment_deleted", "fail", "not planted", why,
                                    [f"{RULE_RING} violation inside the ring that lost its segment"]))
    else:
        what, areas = got
        cases.append(_own_case("guard_segment_deleted", what, cut, top, RULE_RING, areas=areas))
    over = run_dir / "pad_over_clamp.gds"
    got, why = _planted("pad_over_clamp", pad_over_clamp_layout, gds, over, top)
    if got is None:
        cases.append(undecided_case("pad_over_clamp", "fail", "not planted", why,
                                    [f"{RULE_PAD} violation naming the clamp finger"]))
    else:
        what, victim = got
        cases.append(_own_case("pad_over_clamp", what, over, top, RULE_PAD, victim))

    # the stripe-size and ring-gap damages, and the fixed cases, each on its own copy
    grid = get_kit().rule_dbu("grid")
    own_dir = run_dir / "own"
    own_dir.mkdir()
    for c in stripe_cases() + ring_gap_cases(grid):
        cases.append(run_damage_case(c, gds, own_dir, top))
    for c in fixed:
        cases.append(run_damage_case(c, gds, own_dir, top) | {"fixed": True, "why": c["why"]})

    wl = [n for n in damaged if n.endswith(("_plus_grid", "_minus_grid", "pct"))]
    return {"bench": "faults", "design": top, "rows": judge_rows(cases, wl), "cases": cases}


def print_cases(rep: dict) -> int:
    """Print each case with its gate and cause; 1 when a case is not caught,
    an expected match failed, or any case is undecided."""
    bad = 0
    for c in rep["cases"]:
        ok = case_ok(c)
        bad += not ok
        state = "ok" if ok else ("UNDECIDED" if c.get("gate") not in ("fail", "pass") else
                                 "NOT CAUGHT" if c.get("expect") == "fail" else "FAILED")
        print(f"fault {c['case']:42s} expected {c['expect']:4s} got {c['verdict']:4s} "
              f"(gate {c.get('gate')}) {state}: {str(c.get('cause'))[:300]}")
        if not ok and c.get("expect") == "fail":
            print(f"      causes that count: {', '.join(c.get('expect_cause') or [])}")
    return 1 if bad else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m ziguard.signoff.faults", description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("spice")
    ap.add_argument("--ports", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--topcell", required=True)
    ap.add_argument("--spec", required=True, help="the design's spec file (the mis-sized copy is compiled from it)")
    ap.add_argument("--fixed-cases", required=True,
                    help="YAML list of fixed stripe and ring damages (the survivors of a random draw)")
    a = ap.parse_args(argv)
    try:
        rep = run_faults(Path(a.gds), Path(a.spice), a.ports.split(","), Path(a.run_dir), a.topcell,
                         Path(a.spec), Path(a.fixed_cases))
    except Exception as e:  # noqa: BLE001  (any failure to run is a failure)
        print(f"faults: FAIL: cannot run: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text(json.dumps(rep, indent=1))
    return print_cases(rep)


if __name__ == "__main__":
    sys.exit(main())
