"""The trigger PMOS M_T: one sg13_lv_pmos between T and G (source/drain),
gate X, bulk VDD. Its NWell is tied to VDD by an n+ guard ring in NWell."""
from __future__ import annotations

import json
from dataclasses import dataclass

import klayout.db as db

from ..kit import Kit, um
from .base import Leaf, box, shapes, validate
from .clamp import _bt, fmt_um, leaf_from_props, m2_pad, place_mos, ring_around, snap_um


@dataclass
class TriggerParams:
    w_um: float = 10.0       # total gate width
    l_um: float = 0.13
    ng: int = 2
    t_bus_um: float = 0.6    # width of the Metal1 bus on the T strips

    def check(self) -> None:
        if self.ng < 1:
            raise ValueError("trigger_pmos: ng must be >= 1")
        if self.w_um / self.ng < 0.15:
            raise ValueError("trigger_pmos: finger width below 0.15 um")
        if self.l_um < 0.13:
            raise ValueError("trigger_pmos: l_um below 0.13 um")
        if self.t_bus_um < 0.3:
            raise ValueError("trigger_pmos: t_bus_um below 0.3 um")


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
    op, ring_m1 = ring_around(layout, kit, cell, content, "n", margin)
    rw = min(b.height() for b in ring_m1 if b.width() > b.height())
    vdd = m2_pad(cell, kit, pad)
    shapes(cell, kit, "Metal1").insert(box(op.left - rw // 2, pad.bottom, pad.right, pad.top))
    cell.set_property("zg_ports", json.dumps({
        "T": [list(_bt(t_m2))], "G": [list(_bt(mos.b_m2))], "X": [list(_bt(mos.gate_m2))],
        "VDD": [list(_bt(vdd))]}))
    return leaf_from_props(cell, _devices(p), [])
