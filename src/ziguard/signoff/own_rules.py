"""Layout rules of our own, which the kit's DRC and LVS do not hold.

ZG.esd_stripe_area: every ESD diode stripe (the PAD-side diffusion under
  Recog.esd: p+ in NWell for diodevdd, n+ in p-substrate for diodevss) has
  the model's area and perimeter per stripe, DEV_A and DEV_P of the kit's ESD
  model file divided by the stripes in its base ring, within TOLERANCE. The
  kit's LVS does not compare the stripe size (kit notes, LVS).
ZG.guard_ring_closed: every device region (each Recog.esd area, each ESD
  stripe, each MOS gate = GatPoly over Activ) lies in the opening of a closed
  guard ring (a tap Activ polygon with a hole: p+ under pSD outside NWell, or
  n+ without pSD inside NWell; its Metal1 also closed around the device; no
  point of it further than the kit's LU_d from a contact), and every tap
  Activ polygon that touches a Recog.esd area is itself closed.

Both read the flattened layout. A check that cannot decide (missing or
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

from ..cells.diode import esd_model_params
from ..kit import Kit, KitError, get_kit

TOLERANCE = 0.005          # relative, on stripe area and perimeter
RULE_STRIPE = "ZG.esd_stripe_area"
RULE_RING = "ZG.guard_ring_closed"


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


def check_esd_stripes(gds_path: str | Path, kit: Kit | None = None,
                      topcell: str | None = None, tolerance: float = TOLERANCE) -> dict[str, Any]:
    """Hold every ESD diode stripe to the model's area (and perimeter) per stripe.

    Returns {"rule", "gds", "topcell", "tolerance", "stripes": n,
    "violations": [{"where": [x1,y1,x2,y2] um, "form", "model", "area_um2",
    "expected_um2", "perimeter_um", "expected_perimeter_um", "reason"}],
    "pass": bool} and "error" when it cannot decide."""
    rep: dict[str, Any] = {"rule": RULE_STRIPE, "gds": str(gds_path), "topcell": topcell,
                           "tolerance": tolerance, "stripes": 0, "violations": [], "pass": False}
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
        viol = rep["violations"]
        for form, s, holders in found:
            # stripes sharing this stripe's base ring decide 2kv (one) or 4kv (two)
            if len(holders) != 1:
                viol.append({"where": f.where(s.bbox()), "form": form, "model": None,
                             "reason": f"stripe held by {len(holders)} base rings, not one"})
                continue
            hb = holders[0].bbox()
            k = sum(1 for fm, s2, _ in found if fm == form and hb.contains(s2.bbox().p1)
                    and hb.contains(s2.bbox().p2))
            if k not in (1, 2):
                viol.append({"where": f.where(s.bbox()), "form": form, "model": None,
                             "reason": f"{k} stripes in one base ring: no ESD model"})
                continue
            model = f"{form}_{'2kv' if k == 1 else '4kv'}"
            prm = esd_model_params(kit, model)
            exp_a = prm["DEV_A"] / k
            exp_p = prm["DEV_P"] / k
            area = s.area() * f.dbu * f.dbu
            per = s.perimeter() * f.dbu
            bad = []
            if abs(area - exp_a) > tolerance * exp_a:
                bad.append(f"area {area:.4f} um2 off {exp_a} by more than {tolerance:.2%}")
            if abs(per - exp_p) > tolerance * exp_p:
                bad.append(f"perimeter {per:.4f} um off {exp_p} by more than {tolerance:.2%}")
            if bad:
                viol.append({"where": f.where(s.bbox()), "form": form, "model": model,
                             "area_um2": round(area, 6), "expected_um2": exp_a,
                             "perimeter_um": round(per, 6), "expected_perimeter_um": exp_p,
                             "reason": "; ".join(bad)})
        # each Recog.esd area holds at least one stripe
        all_s = db.Region([s for _, s, _ in found])
        for r in recog:
            if (all_s & r).is_empty():
                viol.append({"where": f.where(r.bbox()), "form": None, "model": None,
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


def _enclosing_ring(f: _Flat, dev: db.Region, rings, m1: db.Region, cont: db.Region,
                    reach: int) -> tuple[bool, str]:
    """Whether a closed tap ring around `dev` qualifies; the reason if not."""
    reason = "no closed guard ring around it"
    for kind, poly in rings:
        for hole in _holes(poly):
            if not (dev - hole).is_empty():
                continue
            ring = db.Region(poly)
            m1_ring = (m1 & ring).merged()
            m1_ok = any((dev - h).is_empty() for p in _polys(m1_ring) for h in _holes(p))
            if not m1_ok:
                reason = f"{kind} ring around it has no closed Metal1"
                continue
            if not (ring - cont.sized(reach)).is_empty():
                reason = f"{kind} ring around it has Activ further than {f.um(reach)} um from a contact"
                continue
            return True, ""
    return False, reason


def check_guard_rings(gds_path: str | Path, kit: Kit | None = None,
                      topcell: str | None = None) -> dict[str, Any]:
    """Every device region in the opening of a closed guard ring.

    Returns {"rule", "gds", "topcell", "devices": n, "rings": n,
    "violations": [{"where": [x1,y1,x2,y2] um, "device", "reason"}],
    "pass": bool} and "error" when it cannot decide."""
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
        for name, dev in devices:
            ok, why = _enclosing_ring(f, dev, closed, m1, cont, reach)
            if not ok:
                viol.append({"where": f.where(dev.bbox()), "device": name, "reason": why})
        for kind, poly in opened:
            if not db.Region(poly).interacting(recog).is_empty():
                viol.append({"where": f.where(poly.bbox()), "device": "esd_ring",
                             "reason": f"open {kind} tap ring in a Recog.esd area"})
        rep["pass"] = not viol
    except (Undecided, KitError, OSError) as e:
        rep["error"] = str(e)
        rep["pass"] = False
    return rep


# ---- CLI --------------------------------------------------------------------------
def run_all(gds: str | Path, kit: Kit | None = None, topcell: str | None = None) -> dict[str, Any]:
    checks = [check_esd_stripes(gds, kit, topcell), check_guard_rings(gds, kit, topcell)]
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
