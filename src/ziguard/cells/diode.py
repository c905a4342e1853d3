"""The dual-diode finger: one up-diode (PAD -> VDD) and one down-diode (VSS -> PAD).

Drawn here with klayout.db, in the two forms the kit's LVS recognises as ESD
diodes (its ESD derivations: emitter, base ring and collector ring under
Recog.esd, each ring's extents holding exactly one emitter for the 2kv form
and two for the 4kv form):

- diodevdd: p+ stripe(s) (PAD) in NWell, ringed by an n+ NWell tie (VDD) in
  the same NWell, ringed by a p+ substrate ring (VSS) outside the NWell;
- diodevss: n+ stripe(s) (PAD) in p-substrate, ringed by a p+ ring (VSS),
  ringed by an n+ tie in a closed NWell ring (VDD). The deck excludes n+
  in an NWell without a hole, so the NWell must be a ring.

The rings are guard_ring/guard_segment cells. Each device has its own rings:
a collector ring shared by two devices extracts no device (kit notes, LVS).
The stripe size is the model's: DEV_A and DEV_P of the kit's ESD model file
give the stripe's width and length. Metal1 is taken up through Via1 to Metal2;
nothing is drawn on Metal3 or above. By default a further p+ guard ring (VSS)
surrounds both devices outside their Recog.esd areas; the kit's LVS still
extracted both devices with it (tests/test_diode.py runs both forms).
"""
from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import Kit, KitError
from .base import Leaf, box, shapes, validate
from .guard import cont_row, guard_ring, guard_segment, place_ring

ESD_LIB = "sg13g2_esd.lib"


@functools.lru_cache(maxsize=8)
def _esd_params_cached(path: str) -> dict[str, dict[str, float]]:
    text = Path(path).read_text()
    out: dict[str, dict[str, float]] = {}
    cur = None
    for line in text.splitlines():
        s = line.strip()
        m = re.match(r"\.subckt\s+(\S+)", s, re.I)
        if m:
            cur = m.group(1).lower()
            out[cur] = {}
            continue
        if s.lower().startswith(".ends"):
            cur = None
            continue
        if cur and s.lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", s[len(".param"):]):
                out[cur][k] = float(v)
    return out


def esd_model_params(kit: Kit, model: str) -> dict[str, float]:
    """The .param values (DEV_A, DEV_P, sub_A, sub_P, ...) of one ESD subcircuit
    in the kit's ESD model file."""
    path = kit.models / ESD_LIB
    if not path.is_file():
        raise KitError(f"kit ESD model file missing: {path}")
    params = _esd_params_cached(str(path)).get(model.lower())
    if not params or "DEV_A" not in params or "DEV_P" not in params:
        raise KitError(f"no DEV_A/DEV_P for {model} in {path}")
    return params


def stripe_size(kit: Kit, stripes: int = 1, form: str = "diodevdd") -> tuple[int, int]:
    """(width, length) in dbu of one stripe of `form` (diodevdd or diodevss)
    with `stripes` stripes in its base ring, from the model's area and
    perimeter per stripe: w + l = P/2, w * l = A; the smaller root is the
    width. Snapped to the kit grid."""
    if form not in ("diodevdd", "diodevss") or stripes not in (1, 2):
        raise ValueError(f"stripe_size: no ESD model {form} with {stripes} stripes")
    model = f"{form}_{'2kv' if stripes == 1 else '4kv'}"
    prm = esd_model_params(kit, model)
    a = prm["DEV_A"] / stripes
    p = prm["DEV_P"] / stripes
    half = p / 2.0
    disc = half * half - 4.0 * a
    if disc < 0:
        raise KitError(f"{model}: DEV_A {a} and DEV_P {p} describe no rectangle")
    w_um = (half - math.sqrt(disc)) / 2.0
    l_um = a / w_um
    g = kit.rule_dbu("grid")
    snap = lambda v: int(round(v * 1000.0 / g)) * g  # noqa: E731
    return snap(w_um), snap(l_um)


@dataclass
class DualDiodeParams:
    stripes: int = 1          # 1: the 2kv form; 2: the 4kv form (two stripes in one ring)
    gap: int = 600            # dbu, stripe Activ to its base ring Activ
    ring_width: int = 0       # dbu, Activ width of every ring; 0: two contact rows
    ring_gap: int = 0         # dbu, base ring Activ to collector ring Activ; 0: the rule minimum
    pair_gap: int = 1000      # dbu, between the two devices' Recog.esd boxes
    outer_ring: bool = True   # an extra p+ guard ring (VSS) around both, outside Recog.esd
    stripe_m2: int = 0        # dbu, length of the Metal2 (and Via1) at each stripe's centre; 0: all of it

    def check(self) -> None:
        if self.stripes not in (1, 2):
            raise ValueError(f"dual_diode_finger: stripes must be 1 or 2, got {self.stripes}")
        for n in ("gap", "ring_width", "ring_gap", "pair_gap", "stripe_m2"):
            if getattr(self, n) < 0:
                raise ValueError(f"dual_diode_finger: {n} must be >= 0")


def _via1_array(kit: Kit, cell: db.Cell, r: db.Box, end0: int | None = None,
                end1: int | None = None) -> int:
    """Via1 in the Metal1 box `r` (long axis = the box's longer side), keeping
    the Metal1 endcap V1_c1 on every side (end0/end1 along the long axis if
    given). Returns the number of vias."""
    v = kit.rule_dbu("V1_a")
    sp = kit.rule_dbu("V1_b")
    enc = kit.rule_dbu("V1_c1")
    vert = r.height() >= r.width()
    a0, a1 = (r.bottom, r.top) if vert else (r.left, r.right)
    b0, b1 = (r.left, r.right) if vert else (r.bottom, r.top)
    rows_b = _row(kit, b0, b1, enc, enc, v, sp)
    ncols = len(rows_b)
    if ncols > 3:
        raise ValueError("via array wider than three columns: rule V1.b1 not handled")
    rows_a = _row(kit, a0, a1, enc if end0 is None else end0, enc if end1 is None else end1, v, sp)
    vs = shapes(cell, kit, "Via1")
    for x0, x1 in rows_a:
        for y0, y1 in rows_b:
            vs.insert(box(y0, x0, y1, x1) if vert else box(x0, y0, x1, y1))
    return len(rows_a) * ncols


def _row(kit: Kit, start: int, stop: int, m0: int, m1: int, size: int, space: int):
    g = kit.rule_dbu("grid")
    pitch = size + space
    avail = (stop - m1) - (start + m0)
    if avail < size:
        return []
    n = (avail - size) // pitch + 1
    used = (n - 1) * pitch + size
    first = start + m0 + ((avail - used) // 2 // g) * g
    return [(first + i * pitch, first + i * pitch + size) for i in range(n)]


def _m2_part(kit: Kit, r: db.Box, m2_len: int) -> db.Box:
    """The part of stripe `r` that carries Metal2: its middle `m2_len` (all of
    it when 0 or longer than the stripe), on the kit grid."""
    if not m2_len or m2_len >= r.height():
        return db.Box(r)
    g = kit.rule_dbu("grid")
    yc = (r.bottom + r.top) // 2
    y0 = yc - m2_len // 2
    y0 -= y0 % g
    return db.Box(r.left, y0, r.right, y0 + m2_len)


def _stripe(kit: Kit, cell: db.Cell, r: db.Box, ptype: bool, in_nwell: bool, m2_len: int = 0) -> None:
    """One PAD stripe: Activ (+ pSD for p+), a contact array, Metal1 over all
    of it, Via1 and Metal2 over its middle `m2_len` (all of it when 0): the
    PAD metal above Metal1 stays short, away from the rings beside it."""
    cnt_enc = kit.rule_dbu("Cnt_c")
    shapes(cell, kit, "Activ").insert(r)
    if ptype:
        psd_enc = kit.rule_dbu("pSD_c") if in_nwell else kit.rule_dbu("pSD_c1")
        shapes(cell, kit, "pSD").insert(r.enlarged(psd_enc, psd_enc))
    cs = shapes(cell, kit, "Cont")
    for x0, x1 in cont_row(kit, r.left, r.right, cnt_enc, cnt_enc):
        for y0, y1 in cont_row(kit, r.bottom, r.top, cnt_enc, cnt_enc):
            cs.insert(box(x0, y0, x1, y1))
    shapes(cell, kit, "Metal1").insert(r)
    m2 = _m2_part(kit, r, m2_len)
    if _via1_array(kit, cell, m2) == 0:
        raise ValueError("no Via1 fits on the stripe")
    shapes(cell, kit, "Metal2").insert(m2)


def _ring_metal2(kit: Kit, cell: db.Cell, ring: Leaf, at: db.Vector) -> list[db.Box]:
    """Via1 and Metal2 over each side of a ring placed at `at`; the Metal2 boxes."""
    enc = kit.rule_dbu("V1_c1")
    g = kit.rule_dbu("grid")
    # left/right sides abut the full-width top/bottom sides: their end vias
    # clear the corner vias by V1_b across the abutment
    side_end = max(enc, kit.rule_dbu("V1_b") - enc)
    side_end += (-side_end) % g
    out = []
    for i, port in enumerate(ring.ports["TAP"]):
        r = port.box.moved(at)
        is_side = i >= 2          # guard_ring port order: bottom, top, left, right
        if is_side:
            n = _via1_array(kit, cell, r, side_end, side_end)
        else:
            n = _via1_array(kit, cell, r)
        if n == 0:
            raise ValueError("no Via1 fits on a ring side")
        shapes(cell, kit, "Metal2").insert(r)
        out.append(r)
    return out


def _ring_width(kit: Kit, p: DualDiodeParams) -> int:
    if p.ring_width:
        return p.ring_width
    return 2 * kit.rule_dbu("Cnt_a") + kit.rule_dbu("Cnt_b") + 2 * kit.rule_dbu("Cnt_c")


def _device(layout: db.Layout, kit: Kit, p: DualDiodeParams, up: bool) -> tuple[db.Cell, dict]:
    """One ESD diode cell. up=True: diodevdd form; False: diodevss form.
    Returns the cell and {'PAD'|'VDD'|'VSS': [Metal2 boxes]} in its coordinates
    (origin at the lower-left of the first stripe)."""
    g = kit.rule_dbu("grid")
    sw, sl = stripe_size(kit, p.stripes, "diodevdd" if up else "diodevss")
    rw = _ring_width(kit, p)
    gap = p.gap
    act_b = kit.rule_dbu("Act_b")
    nw_e = kit.rule_dbu("NW_e")
    nw_f = kit.rule_dbu("NW_f")
    # stripe to base ring: Activ space, and the pSD edge between them
    # (up: pSD.c enclosure of the p+ stripe + pSD.d1 to the n+ ring;
    #  down: pSD.c1 enclosure of the p+ ring + pSD.d to the n+ stripe)
    psd_part = (kit.rule_dbu("pSD_c") + kit.rule_dbu("pSD_d1")) if up else \
        (kit.rule_dbu("pSD_c1") + kit.rule_dbu("pSD_d"))
    min_gap = max(act_b, psd_part)
    if gap < min_gap:
        raise ValueError(f"dual_diode_finger: gap {gap} dbu below {min_gap}")
    # base ring to collector ring: the NWell edge lies between them
    # (NWell enclosure of the n+ ring + NWell space to the p+ ring, NW.f)
    ring_min = nw_e + nw_f
    ring_gap = p.ring_gap or ring_min
    ring_gap += (-ring_gap) % g
    if ring_gap < ring_min:
        raise ValueError(f"dual_diode_finger: ring_gap {ring_gap} dbu below {ring_min}")
    for v in (gap, rw, ring_gap, p.pair_gap, p.stripe_m2):
        if v % g:
            raise ValueError(f"dual_diode_finger: dimensions must be on the kit grid ({g} dbu)")

    model = ("diodevdd" if up else "diodevss") + ("_2kv" if p.stripes == 1 else "_4kv")
    name = f"zg_{model}_g{gap}_w{rw}_r{ring_gap}" + (f"_m{p.stripe_m2}" if p.stripe_m2 else "")
    base_kind, coll_kind = ("n", "p") if up else ("p", "n")

    # stripes at x = 0 and, for two stripes, beyond a middle base bar
    xs = [0] if p.stripes == 1 else [0, sw + 2 * gap + rw]
    inner_w = xs[-1] + sw + 2 * gap
    inner_h = sl + 2 * gap
    base_at = db.Vector(-gap, -gap)
    base = guard_ring(layout, kit, {"kind": base_kind, "inner_w": inner_w, "inner_h": inner_h,
                                    "width": rw})
    coll_at = db.Vector(-gap - rw - ring_gap, -gap - rw - ring_gap)
    coll = guard_ring(layout, kit, {"kind": coll_kind, "inner_w": inner_w + 2 * rw + 2 * ring_gap,
                                    "inner_h": inner_h + 2 * rw + 2 * ring_gap, "width": rw,
                                    "fill_well": False})
    nets: dict[str, list[db.Box]] = {}
    cell = layout.cell(name)
    fresh = cell is None
    if fresh:
        cell = layout.create_cell(name)
        form = "diodevdd" if up else "diodevss"
        place_ring(cell, kit, base, base_at, f"{form}.base")
        place_ring(cell, kit, coll, coll_at, f"{form}.collector")
    base_m2 = _ring_metal2(kit, cell, base, base_at) if fresh else \
        [pt.box.moved(base_at) for pt in base.ports["TAP"]]
    coll_m2 = _ring_metal2(kit, cell, coll, coll_at) if fresh else \
        [pt.box.moved(coll_at) for pt in coll.ports["TAP"]]
    mid_m2 = []
    if p.stripes == 2:
        # a base bar between the stripes, abutting the base ring's top and bottom
        bar = guard_segment(layout, kit, {"kind": base_kind, "length": inner_h, "width": rw,
                                          "horizontal": False,
                                          "end_margin": max(kit.rule_dbu("Cnt_c"),
                                                            kit.rule_dbu("Cnt_b") - kit.rule_dbu("Cnt_c"))})
        bar_at = db.Vector(sw + gap, -gap)
        r = bar.port("TAP").box.moved(bar_at)
        if fresh:
            cell.insert(db.CellInstArray(bar.cell.cell_index(), db.Trans(bar_at)))
            enc = kit.rule_dbu("V1_c1")
            side_end = max(enc, kit.rule_dbu("V1_b") - enc)
            side_end += (-side_end) % g
            _via1_array(kit, cell, r, side_end, side_end)
            shapes(cell, kit, "Metal2").insert(r)
        mid_m2.append(r)
    stripe_boxes = [db.Box(x, 0, x + sw, sl) for x in xs]
    if fresh:
        for r in stripe_boxes:
            _stripe(kit, cell, r, ptype=up, in_nwell=up, m2_len=p.stripe_m2)
        outer = coll.cell.bbox().moved(coll_at)
        shapes(cell, kit, "Recog.esd").insert(outer)
    nets["PAD"] = [_m2_part(kit, r, p.stripe_m2) for r in stripe_boxes]
    if up:
        nets["VDD"] = base_m2 + mid_m2
        nets["VSS"] = coll_m2
    else:
        nets["VSS"] = base_m2 + mid_m2
        nets["VDD"] = coll_m2
    return cell, nets


def pair_gap_min(kit: Kit, up_cell: db.Cell, outer_ring: bool) -> int:
    """Smallest gap between the two devices' boxes (the up-diode's box ends in
    its collector's pSD, the down-diode's in its NWell ring): the two NWells
    NW_b1 apart (they are separate nets until routed); with an outer ring also
    its pSD pSD_b from the up-diode's pSD and its Activ NW_f from the NWell."""
    ly = up_cell.layout()
    li = kit.layer("NWell")
    idx = ly.find_layer(li.layer, li.datatype)
    nw = db.Region(up_cell.begin_shapes_rec(idx)).bbox() if idx is not None else None
    if nw is None or nw.empty():
        raise ValueError("up-diode cell without NWell")
    need = kit.rule_dbu("NW_b1") - (up_cell.bbox().right - nw.right)
    if outer_ring:
        need = max(need, kit.rule_dbu("pSD_b") + kit.rule_dbu("pSD_c1"), kit.rule_dbu("NW_f"))
    g = kit.rule_dbu("grid")
    return max(need + (-need) % g, g)


def dual_diode_finger(layout: db.Layout, kit: Kit, params: dict | None = None) -> Leaf:
    """One diodevdd and one diodevss side by side, each in its own rings.

    Ports 'PAD', 'VDD', 'VSS': Metal2 rectangles (the stripes' Metal2 and each
    ring side's Metal2). PAD stripes sit inside closed Metal2 rings, so the
    router reaches them from Metal3 through Via2.
    Devices: 'D1 VDD PAD VSS diodevdd_2kv' and 'D2 VDD PAD VSS diodevss_2kv'
    (the _4kv models for two stripes)."""
    p = validate(DualDiodeParams, params)
    up_cell, up_nets = _device(layout, kit, p, up=True)
    dn_cell, dn_nets = _device(layout, kit, p, up=False)
    kv = "2kv" if p.stripes == 1 else "4kv"
    name = (f"zg_dual_diode_{kv}_g{p.gap}_w{_ring_width(kit, p)}_r{p.ring_gap}_p{p.pair_gap}"
            + (f"_m{p.stripe_m2}" if p.stripe_m2 else ""))
    ub = up_cell.bbox()
    db_ = dn_cell.bbox()
    gmin = pair_gap_min(kit, up_cell, p.outer_ring)
    if p.pair_gap < gmin:
        raise ValueError(f"dual_diode_finger: pair_gap {p.pair_gap} dbu below {gmin}")
    # up-diode with its outer box at the origin; down-diode to its right
    up_at = db.Vector(-ub.left, -ub.bottom)
    dn_at = db.Vector(ub.width() + p.pair_gap - db_.left, -db_.bottom)
    if p.outer_ring:
        name += "_o"
    cell = layout.cell(name)
    fresh = cell is None
    if fresh:
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(up_cell.cell_index(), db.Trans(up_at)))
        cell.insert(db.CellInstArray(dn_cell.cell_index(), db.Trans(dn_at)))
    leaf = Leaf(cell)
    if p.outer_ring:
        inner = db.Box(0, 0, ub.width() + p.pair_gap + db_.width(), max(ub.height(), db_.height()))
        inner = inner.enlarged(p.pair_gap, p.pair_gap)
        ring = guard_ring(layout, kit, {"kind": "p", "inner_w": inner.width(),
                                        "inner_h": inner.height(), "width": _ring_width(kit, p)})
        at = db.Vector(inner.left, inner.bottom)
        if fresh:
            place_ring(cell, kit, ring, at, "diode.outer")
            boxes = _ring_metal2(kit, cell, ring, at)
        else:
            boxes = [pt.box.moved(at) for pt in ring.ports["TAP"]]
        for b in boxes:
            leaf.add_port("VSS", "Metal2", b, "outer")
    for nets, at, tag in ((up_nets, up_at, "up"), (dn_nets, dn_at, "down")):
        for net, boxes in nets.items():
            for b in boxes:
                leaf.add_port(net, "Metal2", b.moved(at), tag)
    leaf.devices = [f"D1 VDD PAD VSS diodevdd_{kv}", f"D2 VDD PAD VSS diodevss_{kv}"]
    return leaf


def _via2_fill(kit: Kit, cell: db.Cell, r: db.Box) -> int:
    """Via2 array inside `r` (the overlap of a Metal2 and a Metal3 shape),
    keeping the endcap enclosure Vn_c1 on every side."""
    v, sp, enc = kit.rule_dbu("Vn_a"), kit.rule_dbu("Vn_b"), kit.rule_dbu("Vn_c1")
    cols = _row(kit, r.left, r.right, enc, enc, v, sp)
    rows = _row(kit, r.bottom, r.top, enc, enc, v, sp)
    if len(cols) > 3 and len(rows) > 3:
        cols = cols[:3]           # stay out of rule Vn.b1 (arrays above 3 x 3)
    vs = shapes(cell, kit, "Via2")
    for x0, x1 in cols:
        for y0, y1 in rows:
            vs.insert(box(x0, y0, x1, y1))
    return len(cols) * len(rows)


def dual_diode_test_cell(layout: db.Layout, kit: Kit, params: dict | None = None,
                         name: str = "zg_diode_test", strap_w: int = 2000) -> tuple[db.Cell, str]:
    """A stand-alone wrapper for checking the finger alone in the kit's DRC and
    LVS: the finger, one horizontal Metal3 strap per net (PAD, VDD, VSS) with
    Via2 onto that net's vertical Metal2 ports, and pin text on Metal3.text.
    Returns the cell and its schematic (.SUBCKT name PAD VDD VSS)."""
    leaf = dual_diode_finger(layout, kit, params)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(leaf.cell.cell_index(), db.Trans()))
    bb = leaf.cell.bbox()
    m3 = shapes(top, kit, "Metal3")
    txt = kit.pin_text_layer("Metal3")
    tl = layout.layer(txt.layer, txt.datatype)
    g = kit.rule_dbu("grid")
    for i, net in enumerate(("VDD", "PAD", "VSS")):
        yc = bb.bottom + bb.height() * (i + 1) // 4
        yc -= yc % g
        strap = box(bb.left, yc - strap_w // 2, bb.right, yc + strap_w // 2)
        m3.insert(strap)
        n = 0
        for port in leaf.ports[net]:
            pb = port.box
            if pb.height() <= pb.width():
                continue          # only the vertical Metal2 boxes cross the strap fully
            ov = pb & strap
            if not ov.empty() and ov.height() == strap.height():
                n += _via2_fill(kit, top, ov)
        if n == 0:
            raise ValueError(f"dual_diode_test_cell: no Via2 for {net}")
        top.shapes(tl).insert(db.Text(net, db.Trans(db.Vector(strap.left + strap_w // 2, yc))))
    spice = (f".SUBCKT {name} PAD VDD VSS\n" + "\n".join(leaf.devices) + f"\n.ENDS {name}\n")
    return top, spice
