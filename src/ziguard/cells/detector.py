"""The RC detector: an rppd of about r_ohm from VDD to X, cap_cmim plates
from X (top plate, TopMetal1) to VSS (bottom plate, Metal5), an inverter
X -> G (sg13_lv_pmos from VDD, sg13_lv_nmos from VSS), and a small dantenna
diode on X (anode on the substrate, VSS) that clears the antenna rule Ant.b.

Floor plan (y up): the capacitor plates side by side on top; under their
bottom edge a Metal2 VSS rail (stacks down from each bottom plate) and,
below the plates, a Metal2 X rail (TopMetal1 feeds down to it); the device
row below: inverter nmos in a p ring, inverter pmos in an n ring, the rppd
turned on its side, the dantenna."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from typing import ClassVar

import klayout.db as db

from ..kit import Kit, KitError, get_kit, um
from .base import (Leaf, ParamError, bounded, box, check_gate_finger, fmt_num, gate_finger_min_um,
                   pcell_limit, shapes, validate)
from .clamp import (_bt, eng, fmt_um, leaf_from_props, m2_pad, place_mos, ring_around,
                    rppd_l_for, rppd_r, snap_um, techparams, via_stack)


@dataclass
class DetectorParams:
    BLOCK: ClassVar[str] = "detector"
    R_W_MAX_UM: ClassVar[float] = 10.0     # the compiler's widest rppd (r_w_um)
    C_PLATES_MAX: ClassVar[int] = 8        # the compiler's most cap_cmim plates (c_plates)
    # the compiler's smallest plate: a plate under about 5.4 um a side (45 fF)
    # leaves its X feed no room beside the VSS drop (rc_detector)
    C_PLATE_MIN_F: ClassVar[float] = 50e-15
    # the rppd's R: what the kit's rppd PCell draws, by its formula (rppd_r):
    # its shortest (rppd_minL) at the widest r_w_um .. its longest (rppd_maxL)
    # at its narrowest (rppd_minW); check() holds r_ohm and r_w_um together
    # to a length in that range
    r_ohm: float = bounded(10000.0, lambda kit: rppd_r(kit, DetectorParams.R_W_MAX_UM,
                                                       pcell_limit("rppd_minL")(kit)),
                           lambda kit: rppd_r(kit, pcell_limit("rppd_minW")(kit), pcell_limit("rppd_maxL")(kit)),
                           "the kit's rppd PCell, rppd_minL .. rppd_maxL long, by its formula", unit="ohm")
    # the plates' C: one plate of the compiler's smallest (C_PLATE_MIN_F) ..
    # C_PLATES_MAX plates of the kit PCell's largest C (cmim_maxC);
    # check_plates() holds c_f and c_plates together to plates in that range
    c_f: float = bounded(10.0e-12, C_PLATE_MIN_F,
                         lambda kit: DetectorParams.C_PLATES_MAX * pcell_limit("cmim_maxC", 1)(kit),
                         "a plate of the compiler's smallest .. 8 plates of the kit's cap_cmim PCell's "
                         "largest, cmim_maxC", unit="F")
    # cap_cmim plates in parallel, side by side: the compiler's 8 (64 pF at the
    # kit PCell's 8 pF a plate, a detector about 0.6 mm long)
    c_plates: int = bounded(2, 1, C_PLATES_MAX, "the compiler's bound", unit="")
    # the inverter's gate widths: one gate finger of the drawing's narrowest
    # (and the kit PCell's minimum W) .. the compiler's 100 um (it drives the
    # clamp gates; the use-case network's is 6 um)
    inv_wp_um: float = bounded(20.0, gate_finger_min_um("pmos"), 100.0,
                               "one gate finger of the drawing's narrowest .. the compiler's bound")
    inv_wn_um: float = bounded(10.0, gate_finger_min_um("nmos"), 100.0,
                               "one gate finger of the drawing's narrowest .. the compiler's bound")
    # gate length of both: the kit PCells' range
    inv_l_um: float = bounded(0.13, lambda kit: max(pcell_limit("nmos_minL")(kit), pcell_limit("pmos_minL")(kit)),
                              lambda kit: min(pcell_limit("nmos_maxL")(kit), pcell_limit("pmos_maxL")(kit)),
                              "the kit's nmos and pmos PCells, minL .. maxL")
    # gate fingers of the inverter pmos and nmos: the kit PCells' range
    inv_ngp: int = bounded(4, 1, pcell_limit("pmos_maxNG", 1), "the kit's pmos PCell, up to pmos_maxNG", unit="")
    inv_ngn: int = bounded(2, 1, pcell_limit("nmos_maxNG", 1), "the kit's nmos PCell, up to nmos_maxNG", unit="")
    # rppd width: the kit PCell's narrowest (rppd_minW) .. R_W_MAX_UM
    r_w_um: float = bounded(1.0, pcell_limit("rppd_minW"), R_W_MAX_UM,
                            "the kit's rppd PCell rppd_minW .. the compiler's bound")
    # dantenna side (square): the kit PCell's smallest (dantenna_minW) .. the
    # compiler's 5 um (40 times the default's area; the diode only clears
    # the antenna rule Ant.b on X)
    ant_w_um: float = bounded(0.78, pcell_limit("dantenna_minW"), 5.0,
                              "the kit's dantenna PCell dantenna_minW .. the compiler's bound")

    def check(self, kit: Kit | None = None) -> None:
        kit = kit or get_kit()
        b = self.BLOCK
        check_gate_finger(b, "inv_wp_um", self.inv_wp_um, "inv_ngp", self.inv_ngp, gate_finger_min_um("pmos")(kit))
        check_gate_finger(b, "inv_wn_um", self.inv_wn_um, "inv_ngn", self.inv_ngn, gate_finger_min_um("nmos")(kit))
        # the rppd's length for r_ohm at r_w_um, as sizes() draws it
        lmin, lmax = pcell_limit("rppd_minL")(kit), pcell_limit("rppd_maxL")(kit)
        rl = snap_um(rppd_l_for(kit, self.r_ohm, self.r_w_um), kit)
        if not lmin <= rl <= lmax:
            raise ParamError(f"{b}.r_ohm = {fmt_num(self.r_ohm)} at {b}.r_w_um = {fmt_num(self.r_w_um)} is an rppd "
                             f"{rl:.6g} um long; the kit's rppd PCell takes {fmt_num(lmin)} .. {fmt_num(lmax)} um "
                             "(rppd_minL .. rppd_maxL): change r_w_um or r_ohm")

    def check_plates(self, kit: Kit | None = None) -> None:
        """Each plate's C: the kit PCell's cmim_maxC at most, the compiler's
        C_PLATE_MIN_F at least (so its side is above the kit PCell's
        cmim_minLW too), its area at most the specification of rule MIM.g.
        The design file's loader checks it; drawn, sizes() holds the kit's
        limits."""
        kit = kit or get_kit()
        b = self.BLOCK
        tp = techparams(kit)
        side = snap_um(cmim_side_for(kit, self.c_f / self.c_plates), kit)
        cmax, smin = eng(tp["cmim_maxC"]), pcell_limit("cmim_minLW")(kit)
        per = f"{b}.c_f = {self.c_f:.6g} F over {b}.c_plates = {self.c_plates} is "
        if cmim_c(kit, side, side) > cmax * (1 + 1e-9):
            raise ParamError(per + f"{self.c_f / self.c_plates * 1e12:.4g} pF per plate, above the kit's cap_cmim "
                             f"PCell's {cmax * 1e12:g} pF (cmim_maxC): use more c_plates")
        if side * side > kit.rule("Mim_g"):
            raise ParamError(per + f"a plate of {side * side:.0f} um2, above the specification of rule MIM.g "
                             f"({kit.rule('Mim_g'):g} um2): use more c_plates")
        if side < smin - 1e-9:
            raise ParamError(per + f"a plate {side:g} um on a side, under the kit's cap_cmim PCell's "
                             f"{fmt_num(smin)} um (cmim_minLW): use fewer c_plates")
        if self.c_f / self.c_plates < self.C_PLATE_MIN_F * (1 - 1e-9):
            raise ParamError(per + f"{self.c_f / self.c_plates * 1e15:.4g} fF per plate, under the compiler's "
                             f"{self.C_PLATE_MIN_F * 1e15:g} fF (the plate's X feed beside the VSS drop): "
                             "use fewer c_plates")


# ----------------------------------------------------------------------------
# sizes by the kit PCells' formulas


def cmim_c(kit: Kit, w_um: float, l_um: float) -> float:
    """cap_cmim capacitance (F) by the kit PCell's formula (CbCapCalc 'C')."""
    tp = techparams(kit)
    ca = eng(tp["cmim_caspec"]) * 1e-12     # F/um2
    cp = eng(tp["cmim_cpspec"]) * 1e-6      # F/um
    lwd = eng(tp["cmim_lwd"]) * 1e6         # um
    le, we = l_um + lwd, w_um + lwd
    return le * we * ca + 2.0 * (le + we) * cp


def cmim_side_for(kit: Kit, c_f: float) -> float:
    """Side (um) of a square cap_cmim of capacitance c_f (CbCapCalc 'lw')."""
    tp = techparams(kit)
    ca = eng(tp["cmim_caspec"]) * 1e-12
    cp = eng(tp["cmim_cpspec"]) * 1e-6
    lwd = eng(tp["cmim_lwd"]) * 1e6
    return -2.0 * cp / ca + math.sqrt(4.0 * cp * cp / (ca * ca) + c_f / ca) - lwd


def sizes(kit: Kit, p: DetectorParams) -> dict:
    """Drawn sizes and the R and C they give by the kit PCells' formulas."""
    tp = techparams(kit)
    side = snap_um(cmim_side_for(kit, p.c_f / p.c_plates), kit)
    c_plate = cmim_c(kit, side, side)
    cmax = eng(tp["cmim_maxC"])
    if c_plate > cmax * (1 + 1e-9):
        raise ValueError(f"rc_detector: {c_plate * 1e12:.3f} pF per plate above the kit PCell's {cmax * 1e12:g} pF:"
                         " use more c_plates")
    area = side * side
    if area > kit.rule("Mim_g"):
        raise ValueError(f"rc_detector: plate area {area:.0f} um2 above the specification of rule MIM.g"
                         f" ({kit.rule('Mim_g'):g} um2): use more c_plates")
    rw = p.r_w_um
    rl = snap_um(rppd_l_for(kit, p.r_ohm, rw), kit)
    if rl < eng(tp["rppd_minL"]) * 1e6:
        raise ValueError("rc_detector: rppd length below the kit minimum")
    r = rppd_r(kit, rw, rl)
    return {"cap_side_um": side, "c_plate_f": c_plate, "c_f": c_plate * p.c_plates,
            "r_w_um": rw, "r_l_um": rl, "r_ohm": r, "tau_s": r * c_plate * p.c_plates}


def nominal_values(params: dict, kit: Kit | None = None) -> dict:
    from ..kit import get_kit
    kit = kit or get_kit()
    return sizes(kit, validate(DetectorParams, params))


def _devices(kit: Kit, p: DetectorParams) -> list[str]:
    s = sizes(kit, p)
    out = [f"R1 VDD X VSS rppd w={fmt_um(s['r_w_um'])} l={fmt_um(s['r_l_um'])}"]
    for i in range(p.c_plates):
        out.append(f"C{i + 1} X VSS cap_cmim w={fmt_um(s['cap_side_um'])} l={fmt_um(s['cap_side_um'])}")
    out += [f"M1 G X VDD VDD sg13_lv_pmos w={fmt_um(p.inv_wp_um)} l={fmt_um(p.inv_l_um)} ng={p.inv_ngp}",
            f"M2 G X VSS VSS sg13_lv_nmos w={fmt_um(p.inv_wn_um)} l={fmt_um(p.inv_l_um)} ng={p.inv_ngn}",
            f"D1 VSS X dantenna w={fmt_um(p.ant_w_um)} l={fmt_um(p.ant_w_um)}"]
    return out


# ----------------------------------------------------------------------------
# layout


def _inv_half(layout: db.Layout, kit: Kit, kind: str, w_um: float, l_um: float, ng: int,
              diode_um: float = 0.0) -> dict:
    """A MOS in its own guard ring with the source strips tied to the ring
    (p ring for nmos, n ring for pmos). With diode_um > 0 a square dantenna
    sits inside the ring, left of the gate bar, its Metal1 strapped to the
    gate's Metal1 (its anode is the substrate the ring ties). Returns the
    cell and its boxes."""
    name = f"zg_det_{kind}_W{um(w_um)}_L{um(l_um)}_NG{ng}_D{um(diode_um)}"
    cell = layout.cell(name)
    if cell is not None:
        d = json.loads(cell.property("zg_half"))
        out = {k: db.Box(*v) for k, v in d.items() if k != "rw"}
        out.update(cell=cell, rw=d["rw"])
        return out
    cell = layout.create_cell(name)
    ly = layout
    li = lambda n: ly.layer(kit.layer(n).layer, kit.layer(n).datatype)  # noqa: E731
    mos = place_mos(cell, kit, kind, w_um, l_um, ng, (0, 0), 600)
    content = db.Box(mos.bbox)
    if diode_um > 0:
        dc = kit.pcell(ly, "dantenna", {"w": fmt_um(diode_um), "l": fmt_um(diode_um)})
        dbb = dc.bbox()
        gm1 = mos.gate_m1
        dt = db.Trans(db.Vector(mos.activ.left - 1000 - dbb.right, (gm1.bottom + gm1.top) // 2 - (dbb.bottom + dbb.top) // 2))
        cell.insert(db.CellInstArray(dc.cell_index(), dt))
        d_m1 = db.Region(dc.begin_shapes_rec(li("Metal1"))).bbox().transformed(dt)
        # the PCell's Metal1 is flush with its corner contacts: cover them by the endcap M1_c1
        m1_c1 = kit.rule_dbu("M1_c1")
        d_m1e = d_m1.enlarged(m1_c1, m1_c1)
        shapes(cell, kit, "Metal1").insert(d_m1e)
        shapes(cell, kit, "Metal1").insert(box(d_m1e.left, max(d_m1e.bottom, gm1.bottom), gm1.left + 100,
                                               min(d_m1e.top, gm1.top)))
        content += dbb.transformed(dt)
    op, ring_m1 = ring_around(layout, kit, cell, content, "p" if kind == "nmos" else "n", 1000,
                              f"detector.{kind}")
    rw = min(min(b.width(), b.height()) for b in ring_m1)
    bus = mos.a_m1
    shapes(cell, kit, "Metal1").insert(box(op.left - rw // 2, bus.bottom, op.right + rw // 2, bus.top))
    out = {"gate": mos.gate_m2, "band": mos.b_m2, "opening": op, "outer": op.enlarged(rw, rw)}
    cell.set_property("zg_half", json.dumps({**{k: list(_bt(v)) for k, v in out.items()}, "rw": rw}))
    out.update(cell=cell, rw=rw)
    return out


def rc_detector(layout: db.Layout, kit: Kit, params: dict) -> Leaf:
    """The RC detector. Ports (Metal2): VDD, VSS, X, G."""
    p = validate(DetectorParams, params)
    for v in (p.inv_wp_um / p.inv_ngp, p.inv_wn_um / p.inv_ngn, p.inv_l_um, p.r_w_um, p.ant_w_um):
        if abs(snap_um(v, kit) - v) > 1e-6:
            raise ValueError(f"rc_detector: {v} um is not on the kit grid")
    s = sizes(kit, p)
    name = (f"zg_detector_R{round(p.r_ohm)}_C{round(p.c_f * 1e15)}f_N{p.c_plates}_P{um(p.inv_wp_um)}x{p.inv_ngp}"
            f"_N{um(p.inv_wn_um)}x{p.inv_ngn}_L{um(p.inv_l_um)}_RW{um(p.r_w_um)}_A{um(p.ant_w_um)}")
    cell = layout.cell(name)
    if cell is not None:
        return leaf_from_props(cell, _devices(kit, p), [])
    cell = layout.create_cell(name)
    ly = layout
    li = lambda n: ly.layer(kit.layer(n).layer, kit.layer(n).datatype)  # noqa: E731
    M1, M2 = shapes(cell, kit, "Metal1"), shapes(cell, kit, "Metal2")
    stack = 3000          # side of a via-stack landing
    gap = 2000            # between blocks

    # ---- device row (y = 0 at the Activ bottom of both inverter devices)
    hn = _inv_half(ly, kit, "nmos", p.inv_wn_um, p.inv_l_um, p.inv_ngn, p.ant_w_um)
    hp = _inv_half(ly, kit, "pmos", p.inv_wp_um, p.inv_l_um, p.inv_ngp)
    pad_w = 1500
    tn = db.Trans()
    cell.insert(db.CellInstArray(hn["cell"].cell_index(), tn))
    on = hn["outer"].transformed(tn)
    # NWell of the n ring reaches NW_e beyond its Activ; keep `gap` clear of the p ring
    nw_e = kit.rule_dbu("NW_e")
    xp = on.right + gap + nw_e - hp["outer"].left
    tp_ = db.Trans(db.Vector(xp, 0))
    cell.insert(db.CellInstArray(hp["cell"].cell_index(), tp_))
    opn = hp["outer"].transformed(tp_)
    gate_n, gate_p = hn["gate"].transformed(tn), hp["gate"].transformed(tp_)
    band_n, band_p = hn["band"].transformed(tn), hp["band"].transformed(tp_)

    # G: the two drain bands joined over the rings
    gy0, gy1 = max(band_n.bottom, band_p.bottom), min(band_n.top, band_p.top)
    g_m2 = box(band_n.left, gy0, band_p.right, gy1)
    M2.insert(g_m2)

    # VSS pad on a Metal1 tab left of the p ring
    vss_pad = box(on.left - gap - pad_w, on.bottom, on.left - gap, on.bottom + pad_w)
    M1.insert(box(vss_pad.left, vss_pad.bottom, on.left + hn["rw"] // 2, vss_pad.top))
    m2_pad(cell, kit, vss_pad)

    # the rppd, turned on its side, right of the pmos ring; VDD end on the left
    rc = kit.pcell(ly, "rppd", {"w": fmt_um(s["r_w_um"]), "l": fmt_um(s["r_l_um"])})
    rterms = sorted((b.bbox() for b in db.Region(rc.begin_shapes_rec(li("Metal1"))).each_merged()),
                    key=lambda b: b.bottom)
    if len(rterms) != 2:
        raise KitError("rppd PCell: expected two Metal1 terminals")
    rot = db.Trans(db.Trans.R270)          # bottom terminal -> left
    rbb = rc.bbox().transformed(rot)
    ymid = (opn.bottom + opn.top) // 2
    rx = opn.right + gap + nw_e + 2000 - rbb.left
    ry = ymid - (rbb.bottom + rbb.top) // 2
    rt = db.Trans(db.Vector(rx, ry)) * rot
    cell.insert(db.CellInstArray(rc.cell_index(), rt))
    t_a, t_b = (b.transformed(rt) for b in rterms)
    r_left, r_right = (t_a, t_b) if t_a.left < t_b.left else (t_b, t_a)
    r_bb = rc.bbox().transformed(rt)
    # VDD: Metal1 from the n ring to the rppd's left end, with a Metal2 pad on it
    vdd_pad = box(opn.right + gap // 2, ymid - pad_w // 2, opn.right + gap // 2 + pad_w, ymid + pad_w // 2)
    M1.insert(box(opn.right - hp["rw"] // 2, r_left.bottom, r_left.right, r_left.top))
    M1.insert(box(opn.right - hp["rw"] // 2, vdd_pad.bottom, vdd_pad.right, vdd_pad.top))
    m2_pad(cell, kit, vdd_pad)
    # X end: Metal1 pad right of the rppd
    x_pad = box(r_bb.right + gap // 2, ymid - pad_w // 2, r_bb.right + gap // 2 + pad_w, ymid + pad_w // 2)
    M1.insert(box(r_right.left, r_right.bottom, x_pad.right, r_right.top))
    m2_pad(cell, kit, x_pad)
    row = db.Box(on) + opn + r_bb + vss_pad + x_pad

    # ---- X rail and the capacitor plates above the device row
    x_rail_y0 = row.top + gap
    x_rail = box(row.left, x_rail_y0, row.right, x_rail_y0 + stack)     # x range set below
    # gates and the rppd's X end up to the X rail
    for gb in (gate_n, gate_p):
        M2.insert(box(gb.left, gb.bottom, gb.right, x_rail.top))
    M2.insert(box(x_pad.left, x_pad.bottom, x_pad.right, x_rail.top))

    cc = kit.pcell(ly, "cmim", {"w": fmt_um(s["cap_side_um"]), "l": fmt_um(s["cap_side_um"])})
    m5 = db.Region(cc.begin_shapes_rec(li("Metal5"))).bbox()
    tm1 = db.Region(cc.begin_shapes_rec(li("TopMetal1"))).bbox()
    cap_gap = max(gap, kit.rule_dbu("Mim_b"))
    feed_w = stack
    feed_gap = 1500                          # landing to plate Metal5
    cy = x_rail.top - m5.bottom + feed_gap   # Metal5 plate bottom above the X landings
    vss_rail = None
    x_left = None
    for i in range(p.c_plates):
        cx = vss_pad.left + i * (m5.width() + cap_gap) - m5.left
        ct = db.Trans(db.Vector(cx, cy))
        cell.insert(db.CellInstArray(cc.cell_index(), ct))
        pm5, ptm1 = m5.transformed(ct), tm1.transformed(ct)
        # bottom plate: stack down to Metal2 just inside the plate's lower left
        vb = box(pm5.left + 1000, pm5.bottom + 1000, pm5.left + 1000 + stack, pm5.bottom + 1000 + stack)
        via_stack(cell, kit, vb, "Metal2", "Metal5")
        vss_rail = vb if vss_rail is None else vss_rail + vb
        # top plate: a TopMetal1 feed down past the plate to a landing on the X rail
        xc = (ptm1.left + ptm1.right) // 2
        land = box(xc - feed_w // 2, x_rail.bottom, xc + feed_w // 2, x_rail.top)
        via_stack(cell, kit, land, "Metal2", "TopMetal1")
        shapes(cell, kit, "TopMetal1").insert(box(land.left, land.bottom, land.right, ptm1.bottom + feed_w))
        x_left = land.left if x_left is None else x_left
        x_rail = x_rail + land
    # the VSS rail joins the bottom-plate stacks and comes down left of the X rail
    M2.insert(vss_rail)
    M2.insert(box(vss_pad.left, vss_pad.bottom, vss_pad.right, vss_rail.top))
    x_rail = box(min(gate_n.left, x_left), x_rail.bottom, x_rail.right, x_rail.top)
    if x_rail.left < vss_pad.right + kit.rule_dbu("Mn_b"):
        raise ValueError("rc_detector: X rail runs into the VSS drop")
    M2.insert(x_rail)

    cell.set_property("zg_ports", json.dumps({
        "VDD": [list(_bt(vdd_pad))], "VSS": [list(_bt(vss_pad))], "X": [list(_bt(x_pad))],
        "G": [list(_bt(g_m2))]}))
    return leaf_from_props(cell, _devices(kit, p), [])
