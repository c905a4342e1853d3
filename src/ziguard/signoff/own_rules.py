"""Layout rules of our own, which the kit's DRC and LVS do not hold.

ZG.esd_stripe_area: every ESD diode stripe (the PAD-side diffusion under
  Recog.esd: p+ in NWell for diodevdd, n+ in p-substrate for diodevss) is
  the model's rectangle: the width and length whose area and perimeter are
  DEV_A and DEV_P of the kit's ESD model file divided by the stripes in its
  base ring, both on the kit grid, so held exactly. The kit's LVS does not
  compare the stripe size (kit notes, LVS).
ZG.guard_ring_closed: every device region (each Recog.esd area, each ESD
  stripe, each MOS gate = GatPoly over Activ) lies in the opening of a closed
  guard ring (a tap Activ polygon with a hole: p+ under pSD outside NWell, or
  n+ without pSD inside NWell; its Metal1 also closed around the device; no
  point of it further than the kit's LU_d from a contact), and every tap
  Activ polygon that touches a Recog.esd area is itself closed. Besides,
  every ring a leaf declares (each dual-diode finger's base and collector
  rings and outer ring, each clamp, trigger and detector ring; the
  declaration rides on the ring's placement) is whole on each layer it is
  drawn in: Activ, its implant (pSD, or NWell for an n ring), Metal1 and its
  contact row. A gap of one grid step in any of them is a violation naming
  the ring, its leaf and the layer.
ZG.pad_clear: the PAD net on the upper metals and never over or under a clamp
  finger or the detector (issue "The use-case-1 network", item 3). The PAD
  net is traced by connectivity from its pin text (TopMetal2.text) through
  TopMetal2 .. Metal1 and their vias; none of its shapes, on any metal, may
  overlap the bounding box of a zg_clamp_*, zg_trigger_* or zg_detector_*
  instance, and it must reach an ESD stripe (a Cont on its Metal1 over one).
  No PAD text, no clamp or detector instance, or no stripe reached: undecided.

All three read the flattened layout (the declared rings also the hierarchy
that carries their declarations). A check that cannot decide (missing or
unreadable GDS, no top cell, nothing to check) returns pass False with an
'error' entry; the CLI exits 2 then, 1 on a violation, 0 on a pass.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path
from typing import Any

import klayout.db as db

from ..cells.diode import esd_model_params, stripe_size
from ..cells.guard import declared_rings
from ..kit import Kit, KitError, get_kit

RULE_STRIPE = "ZG.esd_stripe_area"
RULE_RING = "ZG.guard_ring_closed"
RULE_PAD = "ZG.pad_clear"
PAD_NET = "PAD"
PIN_METAL = "TopMetal2"                 # the PAD pin text: TopMetal2.text
PAD_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PAD_VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]   # PAD_VIAS[i]: PAD_METALS[i], [i+1]
CLEAR_OF = {"zg_clamp_": "clamp", "zg_trigger_": "trigger", "zg_detector_": "detector"}


class Undecided(RuntimeError):
    """The check cannot reach a verdict."""


# ---- reading ------------------------------------------------------------------
class _Flat:
    """Flattened layer regions of one top cell (dbu of the file)."""

    def __init__(self, gds_path: str | Path, kit: Kit, topcell: str | None):
        p = Path(gds_path)
        if not p.is_file():
            raise Undecided(f"GDS not found: {p}")
        ly = db.Layout()
        try:
            ly.read(str(p))
        except Exception as e:  # noqa: BLE001  (klayout raises RuntimeError)
            raise Undecided(f"cannot read {p}: {e}") from e
        if topcell:
            top = ly.cell(topcell)
            if top is None:
                raise Undecided(f"no cell {topcell!r} in {p}")
        else:
            tops = list(ly.top_cells())
            if len(tops) != 1:
                raise Undecided(f"{p}: {len(tops)} top cells; name one with topcell")
            top = tops[0]
        self.layout, self.top, self.kit = ly, top, kit
        self.dbu = ly.dbu
        self._cache: dict[str, db.Region] = {}

    def region(self, name: str) -> db.Region:
        if name not in self._cache:
            li = self.kit.layer(name)
            idx = self.layout.find_layer(li.layer, li.datatype)
            r = db.Region() if idx is None else db.Region(self.top.begin_shapes_rec(idx))
            self._cache[name] = r.merged()
        return self._cache[name]

    def um(self, v: float) -> float:
        return round(v * self.dbu, 6)

    def where(self, b: db.Box) -> list[float]:
        return [self.um(b.left), self.um(b.bottom), self.um(b.right), self.um(b.top)]

    def dbu_of(self, um_value: float) -> int:
        return int(round(um_value / self.dbu))


def _polys(r: db.Region) -> list[db.Polygon]:
    return list(r.each_merged())


def _regions(r: db.Region) -> list[db.Region]:
    return [db.Region(p) for p in r.each_merged()]


def _holes(poly: db.Polygon) -> list[db.Region]:
    return [db.Region(db.Polygon(list(poly.each_point_hole(i)))) for i in range(poly.holes())]


# ---- ZG.esd_stripe_area ---------------------------------------------------------
def _stripes(f: _Flat) -> list[tuple[str, db.Polygon, list[db.Polygon]]]:
    """(form, stripe polygon, base ring polygons whose extents hold it)."""
    act, psd, nw, recog = (f.region(n) for n in ("Activ", "pSD", "NWell", "Recog.esd"))
    pact = act & psd
    nact = act - psd
    out = []
    # emitter (the PAD stripe) and base (the ring around it), as the kit's LVS derives them
    forms = {
        "diodevdd": (pact & nw & recog, nact & nw & recog),
        "diodevss": ((nact - nw) & recog, (pact - nw) & recog),
    }
    for form, (emit, base) in forms.items():
        bases = _polys(base)
        for s in _polys(emit):
            sb = s.bbox()
            holders = [b for b in bases if b.bbox().contains(sb.p1) and b.bbox().contains(sb.p2)
                       and b.bbox() != sb]
            out.append((form, s, holders))
    return out


def _drawn_in(f: _Flat, layer: str, where: db.Box) -> str:
    """The name of the cell whose `layer` shapes draw the region at `where`
    (top coordinates); several names joined by ', '."""
    li = f.kit.layer(layer)
    idx = f.layout.find_layer(li.layer, li.datatype)
    if idx is None:
        return "?"
    names = []
    it = db.RecursiveShapeIterator(f.layout, f.top, idx, where, True)
    while not it.at_end():
        if it.shape().polygon.transformed(it.trans()).bbox().overlaps(where) and it.cell().name not in names:
            names.append(it.cell().name)
        it.next()
    return ", ".join(names) or "?"


def check_esd_stripes(gds_path: str | Path, kit: Kit | None = None,
                      topcell: str | None = None) -> dict[str, Any]:
    """Hold every ESD diode stripe to the model's drawn width and length.

    The model's stripe is the rectangle of its area DEV_A and perimeter DEV_P
    per stripe (ziguard.cells.diode.stripe_size, on the kit grid): one grid
    step longer, shorter, wider or narrower, at either end, is a violation
    that names the stripe and the cell that draws it.
    Returns {"rule", "gds", "topcell", "stripes": n, "violations": [{"where":
    [x1,y1,x2,y2] um, "form", "model", "cell", "stripe", "width_um",
    "length_um", "expected_width_um", "expected_length_um", "area_um2",
    "expected_um2", "reason"}], "pass": bool} and "error" when it cannot decide."""
    rep: dict[str, Any] = {"rule": RULE_STRIPE, "gds": str(gds_path), "topcell": topcell,
                           "stripes": 0, "violations": [], "pass": False}
    try:
        kit = kit or get_kit()
        f = _Flat(gds_path, kit, topcell)
        rep["topcell"] = f.top.name
        found = _stripes(f)
        recog = _regions(f.region("Recog.esd"))
        rep["stripes"] = len(found)
        if not found:
            raise Undecided("no ESD diode stripe found" +
                            (" although Recog.esd exists" if recog else " (no Recog.esd)"))
        g = kit.rule_dbu("grid")
        viol = rep["violations"]
        for form, s, holders in found:
            sb = s.bbox()
            cell = _drawn_in(f, "Activ", sb)
            # stripes sharing this stripe's base ring decide 2kv (one) or 4kv (two)
            if len(holders) != 1:
                viol.append({"where": f.where(sb), "form": form, "model": None, "cell": cell,
                             "stripe": f"{form} stripe in {cell}",
                             "reason": f"{form} stripe in {cell} held by {len(holders)} base rings, not one"})
                continue
            hb = holders[0].bbox()
            mates = sorted((s2.bbox() for fm, s2, _ in found if fm == form and hb.contains(s2.bbox().p1)
                            and hb.contains(s2.bbox().p2)), key=lambda b: (b.left, b.bottom))
            k = len(mates)
            if k not in (1, 2):
                viol.append({"where": f.where(sb), "form": form, "model": None, "cell": cell,
                             "stripe": f"{form} stripe in {cell}",
                             "reason": f"{k} {form} stripes in one base ring in {cell}: no ESD model"})
                continue
            model = f"{form}_{'2kv' if k == 1 else '4kv'}"
            ew, el = stripe_size(kit, k, form)
            name = f"{model} stripe {mates.index(sb) + 1} of {k} in cell {cell}"
            w, l = min(sb.width(), sb.height()), max(sb.width(), sb.height())
            bad = []
            if not s.is_box():
                bad.append(f"not a rectangle ({s.num_points()} points)")
            for what, got, want in (("width", w, ew), ("length", l, el)):
                if got != want:
                    bad.append(f"{what} {f.um(got)} um, the model's {f.um(want)} um "
                               f"({(got - want) / g:+.0f} grid steps)")
            if bad:
                prm = esd_model_params(kit, model)
                viol.append({"where": f.where(sb), "form": form, "model": model, "cell": cell, "stripe": name,
                             "width_um": f.um(w), "length_um": f.um(l),
                             "expected_width_um": f.um(ew), "expected_length_um": f.um(el),
                             "area_um2": round(s.area() * f.dbu * f.dbu, 6), "expected_um2": prm["DEV_A"] / k,
                             "reason": f"{name} at {f.where(sb)} um: " + "; ".join(bad)})
        # each Recog.esd area holds at least one stripe
        all_s = db.Region([s for _, s, _ in found])
        for r in recog:
            if (all_s & r).is_empty():
                viol.append({"where": f.where(r.bbox()), "form": None, "model": None,
                             "cell": _drawn_in(f, "Recog.esd", r.bbox()),
                             "reason": "Recog.esd area without an ESD stripe"})
        rep["pass"] = not viol
    except (Undecided, KitError, OSError) as e:
        rep["error"] = str(e)
        rep["pass"] = False
    return rep


# ---- ZG.guard_ring_closed -------------------------------------------------------
def _tap_rings(f: _Flat) -> tuple[list[tuple[str, db.Polygon]], list[tuple[str, db.Polygon]]]:
    """(closed tap rings, open tap polygons) as (kind, polygon)."""
    act, psd, nw = f.region("Activ"), f.region("pSD"), f.region("NWell")
    closed, opened = [], []
    for poly in _polys(act):
        r = db.Region(poly)
        if (r - psd).is_empty() and (r & nw).is_empty():
            kind = "p"
        elif (r & psd).is_empty() and (r - nw).is_empty():
            kind = "n"
        else:
            continue
        (closed if poly.holes() else opened).append((kind, poly))
    return closed, opened


def _far_from_contacts(ring: db.Region, cont: db.Region, reach: int) -> bool:
    """Whether some point of `ring` lies further than `reach` from every contact.
    The ring's own contacts decide almost every ring; only where they leave a
    gap are the other contacts near that gap (within twice the reach) added.
    Same verdict as ring - cont.sized(reach), without sizing (and merging)
    every contact of the layout."""
    left = ring - cont.interacting(ring).sized(reach)
    if left.is_empty():
        return False
    near = cont & left.sized(2 * reach)
    return not (left - near.sized(reach)).is_empty()


def _enclosing_ring(f: _Flat, dev: db.Region, rings, m1: db.Region, cont: db.Region,
                    reach: int, cache: dict | None = None) -> tuple[bool, str]:
    """Whether a closed tap ring around `dev` qualifies; the reason if not.
    `cache` keeps per-ring results (Metal1 on the ring, contact reach) across devices."""
    cache = {} if cache is None else cache
    reason = "no closed guard ring around it"
    for i, (kind, poly) in enumerate(rings):
        if ("holes", i) not in cache:
            cache[("holes", i)] = _holes(poly)
        for hole in cache[("holes", i)]:
            if not (dev - hole).is_empty():
                continue
            ring = db.Region(poly)
            if ("m1", i) not in cache:
                m1_ring = (m1 & ring).merged()
                cache[("m1", i)] = [h for p in _polys(m1_ring) for h in _holes(p)]
            m1_ok = any((dev - h).is_empty() for h in cache[("m1", i)])
            if not m1_ok:
                reason = f"{kind} ring around it has no closed Metal1"
                continue
            if ("far", i) not in cache:
                cache[("far", i)] = _far_from_contacts(ring, cont, reach)
            if cache[("far", i)]:
                reason = f"{kind} ring around it has Activ further than {f.um(reach)} um from a contact"
                continue
            return True, ""
    return False, reason


def _own(f: _Flat, cell: db.Cell, layer: str, cache: dict) -> db.Region:
    """The `layer` shapes drawn under `cell` (its own coordinates), unmerged."""
    key = (cell.cell_index(), layer)
    if key not in cache:
        li = f.kit.layer(layer)
        idx = f.layout.find_layer(li.layer, li.datatype)
        cache[key] = db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx))
    return cache[key]


def _gap_text(f: _Flat, missing: db.Region) -> str:
    """The extent of a gap: its bounding box's sides in um."""
    b = missing.bbox()
    return f"{f.um(b.width())} x {f.um(b.height())} um"


def _declared_ring_violations(f: _Flat) -> tuple[list[dict[str, Any]], dict[str, int]]:
    """Every ring a leaf declares (guard.RING_PROP on its placement), held to
    its declaration on each layer it is drawn in, by the ring's own shapes:
    Activ and Metal1 cover the whole annulus; the implant covers it with the
    kit's enclosure (p: pSD by pSD_c1; n: NWell by NW_e, over the opening too
    for a 'fill' well) and no foreign implant lies on it (p: no NWell; n: no
    pSD, which would make its n+ p+); the contact row holds the declared
    number of contacts, each on the annulus. A placement of a guard_ring cell
    without a declaration is a violation too. Returns (violations, rings
    judged by role)."""
    kit = f.kit
    try:
        decls, bare = declared_rings(f.layout, f.top)
    except ValueError as e:
        raise Undecided(str(e)) from e
    psd_c1, nw_e = kit.rule_dbu("pSD_c1"), kit.rule_dbu("NW_e")
    psd_all, nw_all = f.region("pSD"), f.region("NWell")
    cache: dict = {}
    viol: list[dict[str, Any]] = []
    by_role: dict[str, int] = {}
    for decl, t, path, rcell in decls:
        by_role[decl.role] = by_role.get(decl.role, 0) + 1
        leaf = path[-1]
        o, i = decl.outer(), decl.inner()
        ann = (db.Region(o) - db.Region(i)).transformed(t)
        here = f.where(o.transformed(t))

        def v(layer: str, missing: db.Region | None, why: str) -> None:
            where = f.where(missing.bbox()) if missing is not None else here
            viol.append({"where": where, "device": "declared_ring", "ring": decl.role, "layer": layer,
                         "cell": leaf, "ring_cell": rcell.name, "ring_box": here,
                         "reason": f"{decl.role} ring ({decl.kind}) of {leaf} at {here} um: {why}"})
        for layer in ("Activ", "Metal1"):
            miss = ann - _own(f, rcell, layer, cache).transformed(t)
            if not miss.is_empty():
                v(layer, miss, f"{layer} gap of {_gap_text(f, miss)} at {f.where(miss.bbox())} um")
        if decl.kind == "p":
            need = db.Region(o.enlarged(psd_c1, psd_c1)) - db.Region(i.enlarged(-psd_c1, -psd_c1))
            imp, foreign, fname = "pSD", nw_all, "NWell"
        else:
            inner = db.Region() if decl.well == "fill" else db.Region(i.enlarged(-nw_e, -nw_e))
            need = db.Region(o.enlarged(nw_e, nw_e)) - inner
            imp, foreign, fname = "NWell", psd_all, "pSD"
        miss = need.transformed(t) - _own(f, rcell, imp, cache).transformed(t)
        if not miss.is_empty():
            v(imp, miss, f"{imp} gap of {_gap_text(f, miss)} at {f.where(miss.bbox())} um")
        bad = ann & foreign
        if not bad.is_empty():
            v(fname, bad, f"{fname} on the ring ({_gap_text(f, bad)} at {f.where(bad.bbox())} um)")
        conts = _own(f, rcell, "Cont", cache).transformed(t)
        on = conts.inside(ann).count()
        if on != decl.conts or conts.count() != decl.conts:
            v("Cont", None, f"contact row holds {on} contacts on the ring ({conts.count()} drawn), "
                            f"declared {decl.conts}")
    for name, t, path in bare:
        b = f.layout.cell(name).bbox().transformed(t)
        viol.append({"where": f.where(b), "device": "declared_ring", "ring": None, "layer": None,
                     "cell": path[-1], "ring_cell": name, "ring_box": f.where(b),
                     "reason": f"guard ring {name} placed in {path[-1]} without a declaration"})
    return viol, by_role


def check_guard_rings(gds_path: str | Path, kit: Kit | None = None,
                      topcell: str | None = None) -> dict[str, Any]:
    """Every device region in the opening of a closed guard ring, and every
    ring a leaf declares whole on each of its layers (_declared_ring_violations).

    Returns {"rule", "gds", "topcell", "devices": n, "rings": n (closed tap
    rings found), "declared": n, "declared_by_role": {role: n},
    "violations": [{"where": [x1,y1,x2,y2] um, "device", "reason"; for a
    declared ring also "ring" (its role), "layer", "cell" (the leaf that
    declared it), "ring_cell", "ring_box"}], "pass": bool} and "error" when
    it cannot decide (no device, no declared ring, a garbled declaration)."""
    rep: dict[str, Any] = {"rule": RULE_RING, "gds": str(gds_path), "topcell": topcell,
                           "devices": 0, "rings": 0, "violations": [], "pass": False}
    try:
        kit = kit or get_kit()
        f = _Flat(gds_path, kit, topcell)
        rep["topcell"] = f.top.name
        act, gat, recog = f.region("Activ"), f.region("GatPoly"), f.region("Recog.esd")
        m1, cont = f.region("Metal1"), f.region("Cont")
        reach = kit.rule_dbu("LU_d")
        devices: list[tuple[str, db.Region]] = []
        devices += [("esd_area", r) for r in _regions(recog)]
        devices += [(f"{form}_stripe", db.Region(s)) for form, s, _ in _stripes(f)]
        devices += [("mos_gate", r) for r in _regions(gat & act)]
        rep["devices"] = len(devices)
        if not devices:
            raise Undecided("no device region (Recog.esd, ESD stripe or MOS gate) found")
        closed, opened = _tap_rings(f)
        rep["rings"] = len(closed)
        viol = rep["violations"]
        dv, by_role = _declared_ring_violations(f)
        rep["declared"] = sum(by_role.values())
        rep["declared_by_role"] = by_role
        viol += dv
        cache: dict = {}
        for name, dev in devices:
            ok, why = _enclosing_ring(f, dev, closed, m1, cont, reach, cache)
            if not ok:
                viol.append({"where": f.where(dev.bbox()), "device": name, "reason": why})
        for kind, poly in opened:
            if not db.Region(poly).interacting(recog).is_empty():
                viol.append({"where": f.where(poly.bbox()), "device": "esd_ring",
                             "reason": f"open {kind} tap ring in a Recog.esd area"})
        if not viol and not by_role:
            # rings drawn, but none a leaf declared: the declared part has nothing to judge
            raise Undecided("no ring declared by a leaf (guard.RING_PROP on a ring placement)")
        rep["pass"] = not viol
    except (Undecided, KitError, OSError) as e:
        rep["error"] = str(e)
        rep["pass"] = False
    return rep


# ---- ZG.pad_clear ---------------------------------------------------------------
def _pad_net(f: _Flat, net: str = PAD_NET) -> tuple[dict[str, db.Region], int]:
    """Every shape of net `net` on each metal (merged polygons, top coordinates),
    traced by connectivity from its pin text on TopMetal2.text through the
    metals and vias down to Metal1. Returns ({metal: region}, pin texts)."""
    li = f.kit.pin_text_layer(PIN_METAL)
    idx = f.layout.find_layer(li.layer, li.datatype)
    texts = db.Texts() if idx is None else db.Texts(f.top.begin_shapes_rec(idx))
    pins = texts.with_text(net, False)
    if pins.is_empty():
        raise Undecided(f"no {net} pin text on {li.name}")
    metals = {m: f.region(m) for m in PAD_METALS}
    vias = {v: f.region(v) for v in PAD_VIAS}
    found = {m: db.Region() for m in PAD_METALS}
    found[PIN_METAL] = metals[PIN_METAL].interacting(pins)
    if found[PIN_METAL].is_empty():
        raise Undecided(f"the {net} pin text lies on no {PIN_METAL} shape")
    # flood fill, alternately down and up the stack, until no metal polygon joins
    counts = None
    while counts != [found[m].count() for m in PAD_METALS]:
        counts = [found[m].count() for m in PAD_METALS]
        for i in list(reversed(range(len(PAD_VIAS)))) + list(range(len(PAD_VIAS))):
            lo, hi = PAD_METALS[i], PAD_METALS[i + 1]
            cuts = vias[PAD_VIAS[i]]
            cuts = cuts.interacting(found[lo]) + cuts.interacting(found[hi])
            if cuts.is_empty():
                continue
            for m in (lo, hi):
                more = metals[m].interacting(cuts)
                if more.count() != found[m].count():
                    found[m] = (found[m] + more).merged()
    return found, pins.count()


def _clear_of(f: _Flat) -> list[dict[str, Any]]:
    """Instances of the clamp circuit's cells (any depth), each as {"instance":
    its name in the compiler's row order (C<k>: k-th clamp finger from the
    left; MT; DET), "cell", "kind", "box" (top coordinates, dbu)}."""
    found: list[tuple[str, str, db.Box]] = []
    it = f.top.begin_instances_rec()
    while not it.at_end():
        cell = it.inst_cell()
        kind = next((k for p, k in CLEAR_OF.items() if cell.name.startswith(p)), None)
        inside = any(f.layout.cell(e.cell_inst().cell_index).name.startswith(tuple(CLEAR_OF))
                     for e in it.path())
        if kind and not inside:
            found.append((kind, cell.name, cell.bbox().transformed(it.trans() * it.inst_trans())))
        it.next()
    out = []
    for kind, tag in (("clamp", "C"), ("trigger", "MT"), ("detector", "DET")):
        mine = sorted((x for x in found if x[0] == kind), key=lambda x: (x[2].left, x[2].bottom))
        for k, (_, name, box) in enumerate(mine):
            label = f"{tag}{k}" if kind == "clamp" or len(mine) > 1 else tag
            out.append({"instance": label, "cell": name, "kind": kind, "box": box})
    return out


def check_pad_clear(gds_path: str | Path, kit: Kit | None = None,
                    topcell: str | None = None, net: str = PAD_NET) -> dict[str, Any]:
    """The PAD net never over or under a clamp finger, the trigger or the detector.

    The PAD net is traced from its pin text (TopMetal2.text) through TopMetal2
    .. Metal1 and their vias; any of its shapes on any metal that overlaps the
    bounding box of a zg_clamp_*, zg_trigger_* or zg_detector_* instance is a
    violation. The net must reach an ESD stripe (a contact on its Metal1 on
    the PAD-side diffusion under Recog.esd). Returns {"rule", "gds",
    "topcell", "net", "pin_texts", "shapes": {metal: n}, "instances": n,
    "stripes": n, "stripes_reached": n, "violations": [{"layer", "instance",
    "cell", "instance_box": [x1,y1,x2,y2] um, "where": [...] um (the
    overlap's extent), "overlap_um2", "reason"}], "pass": bool} and "error"
    when it cannot decide (no pin text, no clamp or detector instance, no
    stripe reached)."""
    rep: dict[str, Any] = {"rule": RULE_PAD, "gds": str(gds_path), "topcell": topcell, "net": net,
                           "pin_texts": 0, "shapes": {}, "instances": 0, "stripes": 0,
                           "stripes_reached": 0, "violations": [], "pass": False}
    try:
        kit = kit or get_kit()
        f = _Flat(gds_path, kit, topcell)
        rep["topcell"] = f.top.name
        insts = _clear_of(f)
        rep["instances"] = len(insts)
        if not any(i["kind"] in ("clamp", "detector") for i in insts):
            raise Undecided("no clamp finger or detector instance (cells "
                            + ", ".join(f"{p}*" for p in CLEAR_OF) + ")")
        found, rep["pin_texts"] = _pad_net(f, net)
        rep["shapes"] = {m: r.count() for m, r in found.items()}
        stripes = db.Region([s for _, s, _ in _stripes(f)])
        rep["stripes"] = stripes.count()
        cuts = f.region("Cont").interacting(found["Metal1"])
        rep["stripes_reached"] = stripes.interacting(cuts).count()
        if rep["stripes_reached"] == 0:
            raise Undecided(f"the {net} net reaches no ESD stripe ({rep['stripes']} in the layout)")
        viol = rep["violations"]
        for m in PAD_METALS:
            if found[m].is_empty():
                continue
            for inst in insts:
                over = found[m] & db.Region(inst["box"])
                area = over.area()
                if area <= 0:
                    continue
                a_um2 = round(area * f.dbu * f.dbu, 6)
                viol.append({"layer": m, "instance": inst["instance"], "cell": inst["cell"],
                             "instance_box": f.where(inst["box"]), "where": f.where(over.bbox()),
                             "overlap_um2": a_um2,
                             "reason": f"{net} net on {m} over {inst['kind']} {inst['instance']} "
                                       f"({inst['cell']}): {a_um2} um2"})
        rep["pass"] = not viol
    except (Undecided, KitError, OSError) as e:
        rep["error"] = str(e)
        rep["pass"] = False
    return rep


# ---- CLI --------------------------------------------------------------------------
CHECKS = {RULE_STRIPE: check_esd_stripes, RULE_RING: check_guard_rings, RULE_PAD: check_pad_clear}


def run_all(gds: str | Path, kit: Kit | None = None, topcell: str | None = None,
            rules: list[str] | None = None) -> dict[str, Any]:
    """The own rules (all, or those named in `rules`) on one layout."""
    unknown = sorted(set(rules or []) - set(CHECKS))
    if unknown:
        raise ValueError(f"unknown own rule(s) {unknown}")
    checks = [CHECKS[r](gds, kit, topcell) for r in (rules or CHECKS)]
    return {"gds": str(gds), "checks": checks,
            "undecided": [c["rule"] for c in checks if "error" in c],
            "pass": all(c["pass"] for c in checks)}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m ziguard.signoff.own_rules",
                                 description="ziguard's own layout rules")
    ap.add_argument("gds")
    ap.add_argument("--topcell")
    ap.add_argument("--out", help="JSON report path")
    a = ap.parse_args(argv)
    try:
        rep = run_all(a.gds, None, a.topcell)
    except Exception as e:  # noqa: BLE001  (a crash is never a pass)
        rep = {"gds": a.gds, "checks": [], "undecided": ["all"], "pass": False, "error": repr(e)}
    text = json.dumps(rep, indent=1)
    if a.out:
        Path(a.out).write_text(text + "\n")
    for c in rep["checks"]:
        state = "PASS" if c["pass"] else ("UNDECIDED" if "error" in c else "FAIL")
        print(f"{c['rule']}: {state} ({len(c['violations'])} violations)"
              + (f" error: {c['error']}" if "error" in c else ""))
    if rep["undecided"]:
        return 2
    return 0 if rep["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
