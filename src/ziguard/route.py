"""Wires and via stacks for the router, in integer database units.

Rule values are the kit's (its DRC deck's tech JSON), bound to named locals.
Via arrays use the kit's larger array spacing (V1.b1 / Vn.b1) in both
directions and the end-cap enclosure on every side, so any array size is
legal without a case split.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .kit import Kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]  # VIAS[i] joins METALS[i], METALS[i+1]


@dataclass(frozen=True)
class ViaRule:
    size: int       # square cut edge
    space: int      # cut to cut
    enc_lo: int     # enclosure by the lower metal
    enc_hi: int     # enclosure by the upper metal


def via_rule(kit: Kit, via: str) -> ViaRule:
    """The kit's rules for one via layer, in dbu."""
    if via == "Via1":
        size = kit.rule_dbu("V1_a")
        space = kit.rule_dbu("V1_b1")
        enc_m1 = kit.rule_dbu("V1_c1")       # Metal1 end-cap enclosure of Via1
        enc_m2 = kit.rule_dbu("Vn_c1")       # Metal2 end-cap enclosure of Via1 (M2.c1 uses Vn)
        return ViaRule(size, space, enc_m1, enc_m2)
    if via in ("Via2", "Via3", "Via4"):
        size = kit.rule_dbu("Vn_a")
        space = kit.rule_dbu("Vn_b1")
        enc = kit.rule_dbu("Vn_c1")
        return ViaRule(size, space, enc, enc)
    if via == "TopVia1":
        size = kit.rule_dbu("TV1_a")
        space = kit.rule_dbu("TV1_b")
        enc_m5 = kit.rule_dbu("TV1_c")
        enc_tm1 = kit.rule_dbu("TV1_d")
        return ViaRule(size, space, enc_m5, enc_tm1)
    if via == "TopVia2":
        size = kit.rule_dbu("TV2_a")
        space = kit.rule_dbu("TV2_b")
        enc_tm1 = kit.rule_dbu("TV2_c")
        enc_tm2 = kit.rule_dbu("TV2_d")
        return ViaRule(size, space, enc_tm1, enc_tm2)
    raise ValueError(f"unknown via layer {via!r}")


def metal_min_width(kit: Kit, metal: str) -> int:
    names = {"Metal1": "M1_a", "TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}
    return kit.rule_dbu(names.get(metal, "Mn_a"))


def _ins(cell: db.Cell, kit: Kit, layer: str, b: db.Box) -> None:
    li = kit.layer(layer)
    cell.shapes(cell.layout().layer(li.layer, li.datatype)).insert(b)


def via_array(cell: db.Cell, kit: Kit, via: str, area: db.Box, margin: int | None = None,
              required: bool = True) -> int:
    """Fill `area` with cuts of `via`, `margin` from its edges (default: the
    larger of the two metals' enclosures), centred on the kit's grid. Returns
    the number of cuts; when none fits, raises if `required`, else returns 0."""
    r = via_rule(kit, via)
    g = kit.rule_dbu("grid")
    enc = max(r.enc_lo, r.enc_hi) if margin is None else margin
    inner = area.enlarged(-enc, -enc)
    if inner.width() < r.size or inner.height() < r.size:
        if required:
            raise ValueError(f"{via}: area {area} too small for one cut")
        return 0
    pitch = r.size + r.space
    nx = (inner.width() - r.size) // pitch + 1
    ny = (inner.height() - r.size) // pitch + 1
    x0 = inner.left + ((inner.width() - (nx - 1) * pitch - r.size) // 2) // g * g
    y0 = inner.bottom + ((inner.height() - (ny - 1) * pitch - r.size) // 2) // g * g
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * pitch
            y = y0 + j * pitch
            _ins(cell, kit, via, db.Box(x, y, x + r.size, y + r.size))
    return nx * ny


def via_stack(cell: db.Cell, kit: Kit, area: db.Box, lo: str, hi: str) -> None:
    """Metal on every layer from `lo` to `hi` over `area`, with via arrays
    between each pair. `area` must hold at least one cut of every via."""
    i, j = METALS.index(lo), METALS.index(hi)
    if i >= j:
        raise ValueError(f"via_stack: {hi} must be above {lo}")
    for k in range(i, j + 1):
        _ins(cell, kit, METALS[k], area)
    for k in range(i, j):
        via_array(cell, kit, VIAS[k], area)


def wire(cell: db.Cell, kit: Kit, metal: str, b: db.Box) -> None:
    if min(b.width(), b.height()) < metal_min_width(kit, metal):
        raise ValueError(f"{metal} wire {b} narrower than the kit's minimum")
    _ins(cell, kit, metal, b)


def label(cell: db.Cell, kit: Kit, metal: str, text: str, at: db.Point) -> None:
    """A pin label where the kit's LVS reads it (<metal>.text)."""
    li = kit.pin_text_layer(metal)
    cell.shapes(cell.layout().layer(li.layer, li.datatype)).insert(db.Text(text, db.Trans(at)))
