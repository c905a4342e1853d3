"""The ballasted clamp finger: one sg13_lv_nmos whose drain reaches VDD
through an rppd ballast; source and bulk on VSS; gate G. A p+ guard ring
(tied to VSS) surrounds the finger.

This module also holds the drawing helpers the trigger and detector leaves
share (MOS wiring, via arrays and stacks, pin test cells). All geometry is
in integer database units; rule values come from the kit's tech JSON.
"""
from __future__ import annotations

import functools
import json
from dataclasses import dataclass
from typing import ClassVar

import klayout.db as db

from .. import route
from ..kit import Kit, KitError, get_kit, um
from .base import (Leaf, bounded, box, check_gate_finger, gate_finger_min_um, pcell_limit,
                   shapes, validate)

# ----------------------------------------------------------------------------
# kit PCell technology parameters (the table the kit's PCell code reads)


@functools.lru_cache(maxsize=4)
def _techparams_file(path: str) -> dict:
    try:
        data = json.loads(open(path).read())
    except (OSError, ValueError) as e:
        raise KitError(f"cannot read the kit's PCell tech parameters: {e}") from e
    tp = data.get("techParams")
    if not isinstance(tp, dict) or not tp:
        raise KitError("no techParams in the kit's PCell tech parameters")
    return tp


def techparams(kit: Kit) -> dict:
    """The kit's PCell technology table (sg13g2_pycell_lib/sg13g2_tech.json)."""
    return _techparams_file(str(kit.klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"))


def eng(x: str | float) -> float:
    """A kit engineering string ('35e-6', '0.5u', '1.5m', '40p') as a float."""
    if isinstance(x, (int, float)):
        return float(x)
    s = str(x).strip()
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}
    if s and s[-1] in mult:
        return float(s[:-1]) * mult[s[-1]]
    return float(s)


def rppd_r(kit: Kit, w_um: float, l_um: float, b: int = 0, ps_um: float | None = None) -> float:
    """rppd resistance (ohm) by the kit PCell's formula (CbResCalc 'R')."""
    tp = techparams(kit)
    rspec = eng(tp["rppdG2_rspec"])
    rzspec = eng(tp["rppd_rzspec"]) * 1e6          # ohm*um
    lwd = eng(tp["rppdG2_lwd"]) * 1e6              # um
    kappa = eng(tp["rppd_kappa"])
    ps = eng(tp["rppd_defPS"]) * 1e6 if ps_um is None else ps_um
    weff = w_um + lwd
    return l_um / weff * (b + 1) * rspec + (2.0 / kappa * weff + ps) * b / weff * rspec + 2.0 / w_um * rzspec


def rppd_l_for(kit: Kit, r_ohm: float, w_um: float) -> float:
    """rppd length (um, b=0) for resistance r_ohm, by the PCell's formula (CbResCalc 'l')."""
    tp = techparams(kit)
    rspec = eng(tp["rppdG2_rspec"])
    rzspec = eng(tp["rppd_rzspec"]) * 1e6
    lwd = eng(tp["rppdG2_lwd"]) * 1e6
    weff = w_um + lwd
    return (weff * r_ohm - 2.0 * weff / w_um * rzspec) / rspec


def snap_um(x_um: float, kit: Kit) -> float:
    """Round a length in um to the kit grid."""
    g = kit.rule_dbu("grid")
    return int(round(um(x_um) / g)) * g / 1000.0


def fmt_um(x_um: float) -> str:
    """A length in um as a SPICE/PCell string ('0.13u'), exact to 1 nm."""
    s = f"{x_um:.3f}".rstrip("0").rstrip(".")
    return f"{s}u"


# ----------------------------------------------------------------------------
# vias



def via_rules(kit: Kit, via: str) -> tuple[int, int, int, int]:
    """(size, array space, lower-metal enclosure, upper-metal enclosure) in dbu,
    as the router uses them (ziguard.route.via_rule)."""
    r = route.via_rule(kit, via)
    return (r.size, r.space, r.enc_lo, r.enc_hi)


def via_array(cell: db.Cell, kit: Kit, via: str, b: db.Box, margin: int) -> int:
    """Fill box `b` with `via` cuts, keeping `margin` from its edges, centred,
    on the grid. Returns the number of cuts (0 if none fits)."""
    return route.via_array(cell, kit, via, b, margin=margin, required=False)


via_stack = route.via_stack


# ----------------------------------------------------------------------------
# MOS wiring


BAND_INSET = 100    # dbu, Metal2 band inside the Activ's ends


def min_finger_dbu(kit: Kit) -> int:
    """Smallest finger width (dbu) this drawing style wires: one Via1 with its
    Metal2 endcaps inside the band."""
    return 2 * BAND_INSET + kit.rule_dbu("V1_a") + 2 * kit.rule_dbu("Vn_c1")


@dataclass
class MosWiring:
    """Where a wired MOS put its terminals (cell coordinates, dbu)."""
    activ: db.Box       # the device's Activ
    gate_m2: db.Box     # Metal2 bar over the gate contacts (above the device)
    gate_m1: db.Box     # Metal1 bar over the gate contacts
    b_m2: db.Box        # Metal2 band over the odd strips' vias
    a_m1: db.Box        # Metal1 bus joining the even strips (below the device)
    bbox: db.Box        # everything drawn here


def place_mos(cell: db.Cell, kit: Kit, kind: str, w_um: float, l_um: float, ng: int,
              origin: tuple[int, int], a_bus_w: int, a_bus_x: tuple[int, int] | None = None) -> MosWiring:
    """Instance a kit nmos/pmos PCell with its Activ's lower left at `origin`
    and wire it: even source/drain strips (0, 2, ...) run down to a Metal1 bus
    ('A', width a_bus_w, spanning a_bus_x or the device); odd strips carry a
    Via1 column into a Metal2 band ('B') over the device; the gate fingers
    join in a poly bar above the device, contacted to Metal1 and up to a
    Metal2 bar. Strips alternate source/drain, and MOS source and drain are
    interchangeable in the kit's LVS."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(kind)
    ly = cell.layout()
    pc = kit.pcell(ly, kind, {"w": fmt_um(w_um), "l": fmt_um(l_um), "ng": str(ng)})
    li = lambda n: ly.layer(kit.layer(n).layer, kit.layer(n).datatype)  # noqa: E731
    act = db.Region(pc.begin_shapes_rec(li("Activ"))).bbox()
    t = db.Trans(db.Vector(origin[0] - act.left, origin[1] - act.bottom))
    cell.insert(db.CellInstArray(pc.cell_index(), t))
    act = act.transformed(t)
    H, x0 = act.height(), act.left
    y0 = act.bottom
    strips = sorted((b.bbox().transformed(t) for b in db.Region(pc.begin_shapes_rec(li("Metal1"))).each_merged()),
                    key=lambda b: b.left)
    fingers = sorted((p.bbox().transformed(t) for p in db.Region(pc.begin_shapes_rec(li("GatPoly"))).each_merged()),
                     key=lambda b: b.left)
    if len(strips) != ng + 1 or len(fingers) != ng:
        raise KitError(f"{kind} PCell: expected {ng + 1} strips and {ng} gates, got {len(strips)}/{len(fingers)}")

    m1, m2, poly, cont = (shapes(cell, kit, n) for n in ("Metal1", "Metal2", "GatPoly", "Cont"))
    cnt_a, cnt_b = kit.rule_dbu("Cnt_a"), kit.rule_dbu("Cnt_b")
    cnt_d, cnt_e = kit.rule_dbu("Cnt_d"), kit.rule_dbu("Cnt_e")
    m1_b, m1_c1 = kit.rule_dbu("M1_b"), kit.rule_dbu("M1_c1")
    v1_a, v1_b, v1_c, v1_c1 = (kit.rule_dbu(n) for n in ("V1_a", "V1_b", "V1_c", "V1_c1"))
    mn_c1 = kit.rule_dbu("Vn_c1")
    g = kit.rule_dbu("grid")
    top = y0 + H

    # gate: contacts clear of Activ (Cnt_e) and the Metal1 bar clear of the strips (M1_b)
    m1g_h = 2 * max(v1_a // 2 + v1_c1, cnt_a // 2 + m1_c1) + 2 * g * 10      # 0.39 um with margin
    cy0 = top + max(cnt_e, m1_b + (m1g_h - cnt_a) // 2) + 100
    cy1 = cy0 + cnt_a
    yc = (cy0 + cy1) // 2
    gbar = box(fingers[0].left, cy0 - cnt_d, fingers[-1].right, cy1 + cnt_d)
    poly.insert(gbar)
    for f in fingers:
        poly.insert(box(f.left, f.top - 10, f.right, gbar.top))
    gm1 = box(gbar.left, yc - m1g_h // 2, gbar.right, yc + m1g_h // 2)
    m1.insert(gm1)
    # contact row along the poly bar
    n = (gbar.width() - 2 * cnt_d - cnt_a) // (cnt_a + cnt_b) + 1
    used = (n - 1) * (cnt_a + cnt_b) + cnt_a
    cx = gbar.left + cnt_d + ((gbar.width() - 2 * cnt_d - used) // 2) // g * g
    for i in range(n):
        cont.insert(db.Box(cx + i * (cnt_a + cnt_b), cy0, cx + i * (cnt_a + cnt_b) + cnt_a, cy1))
    if via_array(cell, kit, "Via1", gm1, max(v1_c1, mn_c1)) == 0:
        raise ValueError(f"place_mos: no Via1 fits on the gate bar of a {kind} with ng={ng}"
                         f" (bar {gm1.width()} dbu wide): use more gate fingers")
    gm2 = box(min(gm1.left, x0), gm1.bottom - 100, max(gm1.right, act.right), gm1.top + 100)
    m2.insert(gm2)

    # odd strips: widened Metal1 and a Via1 column, Metal2 band over the device
    bw = v1_a + 2 * max(v1_c, 20)
    # a band wider than Mn_f_w keeps the wide-metal space Mn_f to the gate bar
    wide = act.width() > kit.rule_dbu("Mn_f_w")
    band = box(x0, y0 + BAND_INSET, act.right,
               min(top - BAND_INSET, gm2.bottom - kit.rule_dbu("Mn_f")) if wide else top - BAND_INSET)
    if band.height() < v1_a + 2 * mn_c1:
        raise ValueError(f"place_mos: finger width {H} dbu too short for the drain Via1 column"
                         f" (drawing style minimum {min_finger_dbu(kit)} dbu, more if the device is wider"
                         f" than {kit.rule('Mn_f_w')} um)")
    for k, s in enumerate(strips):
        if k % 2 == 1:
            xc = (s.left + s.right) // 2
            col = box(xc - bw // 2, band.bottom, xc + bw // 2, band.top)
            m1.insert(col)
            # one column: space V1_b suffices (no array of more than 3 columns)
            pitch = v1_a + v1_b
            avail = band.height() - 2 * mn_c1
            nv = (avail - v1_a) // pitch + 1
            vy = band.bottom + mn_c1 + ((avail - ((nv - 1) * pitch + v1_a)) // 2) // g * g
            for j in range(nv):
                shapes(cell, kit, "Via1").insert(box(xc - v1_a // 2, vy + j * pitch, xc + v1_a // 2, vy + j * pitch + v1_a))
    m2.insert(band)

    # even strips: down to the Metal1 bus
    a_gap = max(m1_b, 500)
    ax = a_bus_x or (x0, act.right)
    abus = box(ax[0], y0 - a_gap - a_bus_w, ax[1], y0 - a_gap)
    m1.insert(abus)
    for k, s in enumerate(strips):
        if k % 2 == 0:
            m1.insert(box(s.left, abus.bottom, s.right, s.top))
    bb = db.Box(act)
    for b in (gbar, gm1, gm2, band, abus):
        bb += b
    bb += pc.bbox().transformed(t)
    return MosWiring(activ=act, gate_m2=gm2, gate_m1=gm1, b_m2=band, a_m1=abus, bbox=bb)


def m2_pad(cell: db.Cell, kit: Kit, m1_box: db.Box) -> db.Box:
    """Metal1 + Via1 array + Metal2 over `m1_box`; returns the Metal2 box."""
    shapes(cell, kit, "Metal1").insert(m1_box)
    shapes(cell, kit, "Metal2").insert(m1_box)
    _, _, e1, e2 = via_rules(kit, "Via1")
    if via_array(cell, kit, "Via1", m1_box, max(e1, e2)) == 0:
        raise ValueError(f"m2_pad: no Via1 fits in {m1_box}")
    return m1_box


def ring_around(layout: db.Layout, kit: Kit, cell: db.Cell, content: db.Box, kind: str,
                margin: int, role: str) -> tuple[db.Box, list[db.Box]]:
    """Put a guard ring around `content` with `margin` clearance, declared in
    role `role` (guard.RING_ROLES); returns (opening box, ring Metal1 boxes)
    in cell coordinates."""
    from .guard import guard_ring, place_ring
    g = kit.rule_dbu("grid")
    op = content.enlarged(margin, margin)
    op = box(op.left // g * g, op.bottom // g * g, -(-op.right // g) * g, -(-op.top // g) * g)
    ring = guard_ring(layout, kit, {"kind": kind, "inner_w": op.width(), "inner_h": op.height()})
    v = db.Vector(op.left, op.bottom)
    place_ring(cell, kit, ring, v, role)
    return op, [p.box.moved(v) for p in ring.ports["TAP"]]


# ----------------------------------------------------------------------------
# the clamp finger


@dataclass
class ClampFingerParams:
    BLOCK: ClassVar[str] = "clamp_finger"
    # total gate width: from one gate finger of the narrowest the drawing
    # wires (and the kit PCell's nmos_minW) to the compiler's 2000 um: one
    # finger with more gate than the use-case network's four together (1600
    # um); more clamp is more fingers (MAX_CLAMP_FINGERS)
    w_um: float = bounded(200.0, gate_finger_min_um("nmos"), 2000.0,
                          "one gate finger of the drawing's narrowest .. the compiler's bound")
    # gate length: the kit PCell's range (nmos_minL .. nmos_maxL)
    l_um: float = bounded(0.13, pcell_limit("nmos_minL"), pcell_limit("nmos_maxL"),
                          "the kit's nmos PCell, nmos_minL .. nmos_maxL")
    # gate fingers: the kit PCell's range (up to nmos_maxNG)
    ng: int = bounded(20, 1, pcell_limit("nmos_maxNG", 1), "the kit's nmos PCell, up to nmos_maxNG", unit="")
    # rppd ballast in the drain, from VDD: from the kit PCell's narrowest
    # (rppd_minW) to the compiler's 100 um, 2.5 times the widest a design
    # used (40 um), whose ballast lies along the row under the finger
    ballast_w_um: float = bounded(20.0, pcell_limit("rppd_minW"), 100.0,
                                  "the kit's rppd PCell rppd_minW .. the compiler's bound")
    # from the kit PCell's shortest (rppd_minL) to the compiler's 20 um: at
    # 30 um wide already about 175 ohm (the kit PCell's formula), a ballast
    # the clamp's ESD current could not pass
    ballast_l_um: float = bounded(0.5, pcell_limit("rppd_minL"), 20.0,
                                  "the kit's rppd PCell rppd_minL .. the compiler's bound")
    # width of the Metal1 drain bus (drains to the ballast): the compiler's
    # 0.3 um (one Via1 with its endcaps, 0.29 um by the kit's V1.a and V1.c1,
    # on a 10 nm step) up to the kit's wide-Metal1 width M1.f (wider metal
    # needs more space than the finger keeps)
    drain_bus_um: float = bounded(2.0, 0.3, "M1_f_w",
                                  "the compiler's bound .. the kit's wide-Metal1 width of rule M1.f")
    # 1, or 2: two rppd of ballast_w_um in parallel, folded under each other
    # (the two forms the drawing knows)
    ballast_segments: int = bounded(1, 1, 2, "the two forms the drawing knows: one rppd or two folded",
                                    unit="")

    def check(self, kit: Kit | None = None) -> None:
        kit = kit or get_kit()
        # the VSS band of Metal2 over the device is the gate finger's length
        # tall and reaches over the guard ring on both sides (at least the
        # ballast's width): a finger longer than the kit's slit width Slt.c
        # made it need slits (Slt.c.M2 in the kit's DRC, 100 um fingers)
        check_gate_finger(self.BLOCK, "w_um", self.w_um, "ng", self.ng, gate_finger_min_um("nmos")(kit),
                          kit.rule("Slt_c"), why_hi="the kit's slit width Slt.c: the VSS band of Metal2 over "
                          "it would need slits")


def _fix(p: ClampFingerParams, kit: Kit) -> ClampFingerParams:
    """Reject lengths off the kit grid (W per finger included)."""
    wf = snap_um(p.w_um / p.ng, kit)
    if abs(wf * p.ng - p.w_um) > 1e-6:
        raise ValueError(f"clamp_finger: w_um/ng = {p.w_um / p.ng} um is not on the kit grid")
    for v in (p.l_um, p.ballast_w_um, p.ballast_l_um, p.drain_bus_um):
        if abs(snap_um(v, kit) - v) > 1e-9:
            raise ValueError(f"clamp_finger: {v} um is not on the kit grid")
    return p


def nominal_values(params: dict, kit: Kit | None = None) -> dict:
    """Ballast resistance by the kit PCell's formula, and the device sizes."""
    from ..kit import get_kit
    kit = kit or get_kit()
    p = validate(ClampFingerParams, params)
    return {"ballast_r_ohm": rppd_r(kit, p.ballast_w_um, p.ballast_l_um) / p.ballast_segments,
            "ballast_segments": p.ballast_segments, "w_um": p.w_um, "l_um": p.l_um, "ng": p.ng}


def clamp_finger(layout: db.Layout, kit: Kit, params: dict) -> Leaf:
    """One ballasted clamp finger. Ports (Metal2): VDD, VSS, G. Internal net D.

    Floor plan (y up): the gate bar on top; the device, whose source strips
    carry Via1 columns into a Metal2 band over the whole device (VSS, the
    port the ESD current leaves by; it reaches over the p+ guard ring on both
    sides and ties the ring there); under the device a Metal1 drain bus that
    abuts the top terminal of the rppd ballast along the ballast's width;
    the ballast's bottom terminal under Metal2 is the VDD port. With
    ballast_segments 2 a second rppd, mirrored, sits under the first: the
    two VDD terminals face each other and form the VDD port, and the second
    one's D terminal reaches the drain bus by Metal1 bars on both sides (half
    the row length of one rppd twice as wide)."""
    p = _fix(validate(ClampFingerParams, params), kit)
    name = (f"zg_clamp_W{um(p.w_um)}_L{um(p.l_um)}_NG{p.ng}"
            f"_RW{um(p.ballast_w_um)}_RL{um(p.ballast_l_um)}_D{um(p.drain_bus_um)}"
            + (f"_S{p.ballast_segments}" if p.ballast_segments > 1 else ""))
    cell = layout.cell(name)
    if cell is not None:
        return _clamp_leaf(cell, kit, p)
    cell = layout.create_cell(name)
    m1_b = kit.rule_dbu("M1_b")
    margin = 1000                                # content to guard-ring opening

    # the rppd ballast first, to know its width
    ly = layout
    rc = kit.pcell(ly, "rppd", {"w": fmt_um(p.ballast_w_um), "l": fmt_um(p.ballast_l_um)})
    li = lambda n: ly.layer(kit.layer(n).layer, kit.layer(n).datatype)  # noqa: E731
    rterms = sorted((b.bbox() for b in db.Region(rc.begin_shapes_rec(li("Metal1"))).each_merged()),
                    key=lambda b: b.bottom)
    if len(rterms) != 2:
        raise KitError("rppd PCell: expected two Metal1 terminals")
    rbb = rc.bbox()
    half_r = rbb.width() // 2

    # the MOS at the origin; the 'A' strips (drains) run down to the bus
    mos = place_mos(cell, kit, "nmos", p.w_um, p.l_um, p.ng, (0, 0), um(p.drain_bus_um))
    wa = mos.activ.width()
    xc = wa // 2
    bus = mos.a_m1
    # the bus spans the ballast too, so the ballast's top terminal abuts it
    xl = min(xc - half_r, bus.left)
    xr = max(xc + half_r, bus.right)
    # rppd under the bus, its top terminal M1_b+ below it and joined by Metal1
    ty = bus.bottom - max(m1_b, 600) - rterms[1].top
    tx = xc - (rbb.left + rbb.right) // 2
    rt = db.Trans(db.Vector(tx, ty))
    cell.insert(db.CellInstArray(rc.cell_index(), rt))
    r_top, r_bot = rterms[1].transformed(rt), rterms[0].transformed(rt)
    r_bb = rbb.transformed(rt)
    m1 = shapes(cell, kit, "Metal1")
    m2 = shapes(cell, kit, "Metal2")
    _, _, e1, e2 = via_rules(kit, "Via1")
    if p.ballast_segments == 2:
        # a second rppd mirrored under the first: their VDD terminals face
        # each other across `seg_gap`, its D terminal at the bottom reaches
        # the drain bus by Metal1 bars outside both rppd on the left and right
        seg_gap = 1000
        bar_w = max(um(p.drain_bus_um), kit.rule_dbu("M1_a"))
        # mirrored (y -> -y), its top edge seg_gap under the first rppd
        rt2 = db.Trans(db.Vector(tx, r_bb.bottom - seg_gap + rbb.bottom)) * db.Trans(db.Trans.M0)
        cell.insert(db.CellInstArray(rc.cell_index(), rt2))
        t2 = sorted((t.transformed(rt2) for t in rterms), key=lambda b: b.bottom)
        r2_d, r2_v = t2[0], t2[1]                    # bottom (D), top (VDD)
        r2_bb = rbb.transformed(rt2)
        if r2_v.top >= r_bot.bottom:
            raise KitError("clamp_finger: the folded ballast's terminals overlap")
        bl = box(r_bb.left - m1_b - bar_w, r2_d.bottom, r_bb.left - m1_b, bus.bottom)
        br = box(r_bb.right + m1_b, r2_d.bottom, r_bb.right + m1_b + bar_w, bus.bottom)
        for b in (bl, br):
            m1.insert(b)
        m1.insert(box(bl.left, r2_d.bottom, br.right, r2_d.top))
        xl, xr = min(xl, bl.left), max(xr, br.right)
        # VDD: both VDD terminals and the gap between them, Metal1 and Metal2
        vdd = box(r2_v.left, r2_v.bottom, r2_v.right, r_bot.top)
        m1.insert(vdd)
        for t in (r_bot, r2_v):
            if via_array(cell, kit, "Via1", t, max(e1, e2)) == 0:
                raise ValueError("clamp_finger: no Via1 fits on the rppd terminal")
        m2.insert(vdd)
        r_bb = r_bb + r2_bb + bl + br
    else:
        if via_array(cell, kit, "Via1", r_bot, max(e1, e2)) == 0:
            raise ValueError("clamp_finger: no Via1 fits on the rppd terminal")
        # VDD: the rppd's bottom terminal, with Metal2 widened downward (the
        # ballast current runs along it to the straps)
        vdd = box(r_bot.left, r_bot.bottom - 2000, r_bot.right, r_bot.top)
        m2.insert(vdd)
    m1.insert(box(xl, bus.bottom, xr, bus.top))
    m1.insert(box(r_top.left, r_top.bottom, r_top.right, bus.bottom))

    content = db.Box(mos.bbox) + r_bb + vdd + box(xl, bus.bottom, xr, bus.top)
    op, ring_m1 = ring_around(layout, kit, cell, content, "p", margin, "clamp")
    # VSS: the source band, carried over the ring's Metal1 on both sides with
    # Via1 arrays there (the ring is the finger's bulk tie)
    rw = min(min(b.width(), b.height()) for b in ring_m1)
    band = mos.b_m2
    vss = box(op.left - rw, band.bottom, op.right + rw, band.top)
    m2.insert(vss)
    for side in (box(op.left - rw, band.bottom, op.left, band.top),
                 box(op.right, band.bottom, op.right + rw, band.top)):
        if via_array(cell, kit, "Via1", side, max(e1, e2)) == 0:
            raise ValueError("clamp_finger: no Via1 fits where the VSS band meets the guard ring")
    cell.set_property("zg_ports", json.dumps({
        "VDD": [list(_bt(vdd))], "VSS": [list(_bt(vss))], "G": [list(_bt(mos.gate_m2))]}))
    return _clamp_leaf(cell, kit, p)


def _bt(b: db.Box) -> tuple[int, int, int, int]:
    return (b.left, b.bottom, b.right, b.top)


def leaf_from_props(cell: db.Cell, devices: list[str], internal: list[str]) -> Leaf:
    """Rebuild a Leaf from the port boxes stored on the cell (so a cached cell
    gives the same ports)."""
    leaf = Leaf(cell, devices=devices, internal_nets=internal)
    for name, bs in json.loads(cell.property("zg_ports")).items():
        for b in bs:
            leaf.add_port(name, "Metal2", db.Box(*b))
    return leaf


def _clamp_leaf(cell: db.Cell, kit: Kit, p: ClampFingerParams) -> Leaf:
    devices = [f"M1 D G VSS VSS sg13_lv_nmos w={fmt_um(p.w_um)} l={fmt_um(p.l_um)} ng={p.ng}"]
    devices += [f"R{k + 1} VDD D VSS rppd w={fmt_um(p.ballast_w_um)} l={fmt_um(p.ballast_l_um)}"
                for k in range(p.ballast_segments)]
    return leaf_from_props(cell, devices, ["D"])
