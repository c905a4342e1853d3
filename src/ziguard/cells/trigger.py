"""The trigger PMOS M_T: one sg13_lv_pmos between T and G (source/drain),
gate X, bulk VDD. Its NWell is tied to VDD by an n+ guard ring in NWell."""
from __future__ import annotations

import json
from dataclasses import dataclass
from typing import ClassVar

import klayout.db as db

from ..kit import Kit, get_kit, um
from .base import (Leaf, bounded, box, check_gate_finger, gate_finger_min_um, pcell_limit,
                   shapes, validate)
from .clamp import _bt, fmt_um, leaf_from_props, m2_pad, place_mos, ring_around, snap_um


@dataclass
class TriggerParams:
    BLOCK: ClassVar[str] = "trigger"
    # total gate width: from one gate finger of the narrowest the drawing
    # wires (and the kit PCell's pmos_minW) to the compiler's 500 um, over
    # ten times the use-case network's 40 um (M_T only pulls the clamp gates)
    w_um: float = bounded(10.0, gate_finger_min_um("pmos"), 500.0,
                          "one gate finger of the drawing's narrowest .. the compiler's bound")
    # gate length: the kit PCell's range (pmos_minL .. pmos_maxL)
    l_um: float = bounded(0.13, pcell_limit("pmos_minL"), pcell_limit("pmos_maxL"),
                          "the kit's pmos PCell, pmos_minL .. pmos_maxL")
    # gate fingers: the kit PCell's range (up to pmos_maxNG)
    ng: int = bounded(2, 1, pcell_limit("pmos_maxNG", 1), "the kit's pmos PCell, up to pmos_maxNG", unit="")
    # width of the Metal1 bus on the T strips, with the T port's Via1 array
    # on it: the compiler's 0.3 um (one Via1 with its endcaps, 0.29 um by the
    # kit's V1.a and V1.c1, on a 10 nm step) up to the kit's wide-Metal1
    # width M1.f
    t_bus_um: float = bounded(0.6, 0.3, "M1_f_w", "the compiler's bound .. the kit's wide-Metal1 width of rule M1.f")

    def check(self, kit: Kit | None = None) -> None:
        check_gate_finger(self.BLOCK, "w_um", self.w_um, "ng", self.ng,
                          gate_finger_min_um("pmos")(kit or get_kit()))


def _grid_check(p: TriggerParams, kit: Kit) -> None:
    if abs(snap_um(p.w_um / p.ng, kit) * p.ng - p.w_um) > 1e-6 or abs(snap_um(p.l_um, kit) - p.l_um) > 1e-9:
        raise ValueError("trigger_pmos: finger width or length not on the kit grid")


def nominal_values(params: dict, kit: Kit | None = None) -> dict:
    p = validate(TriggerParams, params)
    return {"w_um": p.w_um, "l_um": p.l_um, "ng": p.ng}


def _devices(p: TriggerParams) -> list[str]:
    return [f"M1 T X G VDD sg13_lv_pmos w={fmt_um(p.w_um)} l={fmt_um(p.l_um)} ng={p.ng}"]


def trigger_pmos(layout: db.Layout, kit: Kit, params: dict) -> Leaf:
    """M_T. Ports (Metal2): T (strip bus, below), G (band over the device),
    X (gate bar, above), VDD (pad on the n ring, left)."""
    p = validate(TriggerParams, params)
    _grid_check(p, kit)
    name = f"zg_trigger_W{um(p.w_um)}_L{um(p.l_um)}_NG{p.ng}_B{um(p.t_bus_um)}"
    cell = layout.cell(name)
    if cell is not None:
        return leaf_from_props(cell, _devices(p), [])
    cell = layout.create_cell(name)
    m1_b = kit.rule_dbu("M1_b")
    pad_w, margin = 1500, 1000
    mos = place_mos(cell, kit, "pmos", p.w_um, p.l_um, p.ng, (0, 0), um(p.t_bus_um))
    t_m2 = box(mos.a_m1.left, mos.a_m1.bottom, mos.a_m1.right, mos.a_m1.top)
    m2_pad(cell, kit, t_m2)
    # VDD pad left of the device, joined to the ring's Metal1 below
    gap = max(m1_b, kit.rule_dbu("Mn_b")) + 400
    act = mos.activ
    pad = box(act.left - gap - pad_w, act.bottom, act.left - gap, act.bottom + min(act.height(), 2000))
    content = db.Box(mos.bbox) + pad
    op, ring_m1 = ring_around(layout, kit, cell, content, "n", margin, "trigger")
    rw = min(b.height() for b in ring_m1 if b.width() > b.height())
    vdd = m2_pad(cell, kit, pad)
    shapes(cell, kit, "Metal1").insert(box(op.left - rw // 2, pad.bottom, pad.right, pad.top))
    cell.set_property("zg_ports", json.dumps({
        "T": [list(_bt(t_m2))], "G": [list(_bt(mos.b_m2))], "X": [list(_bt(mos.gate_m2))],
        "VDD": [list(_bt(vdd))]}))
    return leaf_from_props(cell, _devices(p), [])
