"""Guard-ring segments and rings, drawn from Activ, pSD, Cont and Metal1.

The kit's tap PCells are not used. In SG13G2 n+ is Activ not covered by
pSD (the kit's LVS derives nactiv = Activ not pSD, and its ntap1 PCell draws
no implant), so an 'n' tap is Activ + Cont + Metal1 inside NWell, and a 'p'
tap is Activ + pSD + Cont + Metal1.

All geometry in integer database units; rule values from the kit's tech JSON.
"""
from __future__ import annotations

import json
from dataclasses import dataclass

import klayout.db as db

from ..kit import Kit
from .base import Leaf, box, shapes, validate

KINDS = ("p", "n")


def _grid(kit: Kit) -> int:
    return kit.rule_dbu("grid")


def _snap_down(v: int, g: int) -> int:
    return (v // g) * g


def min_width(kit: Kit) -> int:
    """Smallest Activ width that holds one contact row with the kit's Activ enclosure."""
    cont_w = kit.rule_dbu("Cnt_a")
    act_enc = kit.rule_dbu("Cnt_c")
    return cont_w + 2 * act_enc


def cont_row(kit: Kit, start: int, stop: int, margin0: int, margin1: int) -> list[tuple[int, int]]:
    """Contact positions (lower edges) along [start, stop] at the kit's pitch,
    keeping `margin0`/`margin1` from the ends, centred on the grid."""
    cont_w = kit.rule_dbu("Cnt_a")
    cont_sp = kit.rule_dbu("Cnt_b")
    pitch = cont_w + cont_sp
    g = _grid(kit)
    avail = (stop - margin1) - (start + margin0)
    if avail < cont_w:
        return []
    n = (avail - cont_w) // pitch + 1
    used = (n - 1) * pitch + cont_w
    first = start + margin0 + _snap_down((avail - used) // 2, g)
    return [(first + i * pitch, first + i * pitch + cont_w) for i in range(n)]


@dataclass
class GuardSegmentParams:
    kind: str = "p"          # 'p': p+ tap in p-substrate; 'n': n+ tap in NWell
    length: int = 0          # dbu, along the segment
    width: int = 0           # dbu, Activ width; 0 means the smallest for one contact row
    horizontal: bool = True
    end_margin: int = -1     # dbu from each segment end to the contact row; -1 means Cnt_c

    def check(self) -> None:
        if self.kind not in KINDS:
            raise ValueError(f"guard_segment: kind must be one of {KINDS}, got {self.kind!r}")
        if self.length <= 0:
            raise ValueError("guard_segment: length must be > 0")
        if self.width < 0:
            raise ValueError("guard_segment: width must be >= 0")
        if self.end_margin < -1:
            raise ValueError("guard_segment: end_margin must be >= 0 (or -1 for the default)")


def guard_segment(layout: db.Layout, kit: Kit, params: dict) -> Leaf:
    """One straight tap segment; Activ from (0,0) to (length,width) if horizontal,
    else (0,0) to (width,length). Port 'TAP' on Metal1."""
    p = validate(GuardSegmentParams, params)
    g = _grid(kit)
    act_enc = kit.rule_dbu("Cnt_c")
    wmin = min_width(kit)
    width = p.width or wmin
    if width < wmin:
        raise ValueError(f"guard_segment: width {width} dbu below the one-contact minimum {wmin}")
    if p.length < wmin:
        raise ValueError(f"guard_segment: length {p.length} dbu below the one-contact minimum {wmin}")
    if width % g or p.length % g:
        raise ValueError(f"guard_segment: width and length must be on the kit grid ({g} dbu)")
    margin = act_enc if p.end_margin < 0 else max(p.end_margin, act_enc)

    name = f"zg_guard_seg_{p.kind}_{'h' if p.horizontal else 'v'}_L{p.length}_W{width}_M{margin}"
    L, W = p.length, width

    def xy(a0: int, b0: int, a1: int, b1: int) -> db.Box:
        # a: along the segment, b: across it
        return box(a0, b0, a1, b1) if p.horizontal else box(b0, a0, b1, a1)

    act = xy(0, 0, L, W)
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        shapes(cell, kit, "Activ").insert(act)
        # contact rows across the width, rows along the length
        rows_b = cont_row(kit, 0, W, act_enc, act_enc)
        rows_a = cont_row(kit, 0, L, margin, margin)
        if not rows_a or not rows_b:
            raise ValueError(f"guard_segment: no contact fits in {L} x {W} dbu")
        cs = shapes(cell, kit, "Cont")
        for a0, a1 in rows_a:
            for b0, b1 in rows_b:
                cs.insert(xy(a0, b0, a1, b1))
        # Metal1 over the whole Activ: covers every contact with the Activ
        # enclosure Cnt_c, which is more than the Metal1 endcap M1_c1.
        shapes(cell, kit, "Metal1").insert(act)
        if p.kind == "p":
            psd_enc = kit.rule_dbu("pSD_c1")      # pSD enclosure of P+Activ in PWell
            shapes(cell, kit, "pSD").insert(act.enlarged(psd_enc, psd_enc))
        else:
            nw_enc = kit.rule_dbu("NW_e")         # NWell enclosure of an NWell tie
            shapes(cell, kit, "NWell").insert(act.enlarged(nw_enc, nw_enc))
    leaf = Leaf(cell)
    leaf.add_port("TAP", "Metal1", act)
    return leaf


@dataclass
class GuardRingParams:
    kind: str = "p"
    inner_w: int = 0         # dbu, clear opening (0,0)-(inner_w,inner_h)
    inner_h: int = 0
    width: int = 0           # dbu, Activ width; 0 means the smallest for one contact row
    fill_well: bool = True   # kind 'n': NWell over ring and opening; False: an NWell ring only

    def check(self) -> None:
        if self.kind not in KINDS:
            raise ValueError(f"guard_ring: kind must be one of {KINDS}, got {self.kind!r}")
        if self.inner_w <= 0 or self.inner_h <= 0:
            raise ValueError("guard_ring: inner_w and inner_h must be > 0")
        if self.width < 0:
            raise ValueError("guard_ring: width must be >= 0")


SIDES = ("bottom", "top", "left", "right")
# Each segment instance of a ring carries its side name under this property
# key; an integer key, since GDS keeps only integer-keyed properties.
SIDE_PROP = 1
# Each placement of a ring in a leaf carries the leaf's declaration of that
# ring under this key (RingDecl.to_prop): the own rule ZG.guard_ring_closed
# holds the drawn ring to it on every layer.
RING_PROP = 2
# The rings the leaves declare, by role. Each dual-diode finger declares the
# base and collector ring of each device and the outer ring around both; the
# clamp finger, the trigger and the detector's two inverter halves one each.
RING_ROLES = ("diodevdd.base", "diodevdd.collector", "diodevss.base", "diodevss.collector",
              "diode.outer", "clamp", "trigger", "detector.nmos", "detector.pmos")


@dataclass(frozen=True)
class RingDecl:
    """What a leaf declares of one guard ring it places: its role, kind, the
    opening (0,0)-(inner_w,inner_h) and Activ width in the ring's own
    coordinates, its well ('fill': NWell over ring and opening; 'ring': an
    NWell ring only; '' for a p ring), and the number of contacts in its row."""
    role: str
    kind: str
    inner_w: int
    inner_h: int
    width: int
    well: str
    conts: int

    def inner(self) -> db.Box:
        return db.Box(0, 0, self.inner_w, self.inner_h)

    def outer(self) -> db.Box:
        return db.Box(-self.width, -self.width, self.inner_w + self.width, self.inner_h + self.width)

    def to_prop(self) -> str:
        return json.dumps({"role": self.role, "kind": self.kind, "in": [self.inner_w, self.inner_h],
                           "w": self.width, "well": self.well, "cont": self.conts}, separators=(",", ":"))

    @staticmethod
    def from_prop(text: str) -> "RingDecl":
        """The declaration stored on a ring placement; ValueError when garbled."""
        try:
            d = json.loads(text)
            decl = RingDecl(str(d["role"]), str(d["kind"]), int(d["in"][0]), int(d["in"][1]),
                            int(d["w"]), str(d["well"]), int(d["cont"]))
        except (TypeError, ValueError, KeyError, IndexError) as e:
            raise ValueError(f"garbled ring declaration {text!r}: {e}") from e
        if decl.role not in RING_ROLES or decl.kind not in KINDS or decl.well not in ("fill", "ring", ""):
            raise ValueError(f"ring declaration {text!r}: unknown role, kind or well")
        if min(decl.inner_w, decl.inner_h, decl.width, decl.conts) <= 0:
            raise ValueError(f"ring declaration {text!r}: sizes and contacts must be > 0")
        return decl


def side_of(inst: db.Instance) -> str | None:
    """The side name a guard_ring gave this segment instance, if any."""
    v = inst.property(SIDE_PROP)
    return v if v in SIDES else None


def guard_ring(layout: db.Layout, kit: Kit, params: dict) -> Leaf:
    """A closed tap ring around the opening (0,0)-(inner_w,inner_h).

    Four segment instances: bottom and top run the full outer width and own
    the corners; left and right fill between them, their Activ abutting so
    the Activ, implant and Metal1 merge into one closed ring. For kind 'n'
    NWell covers the whole outer box so a device inside shares the well,
    unless fill_well is False: then the segments' own NWell forms a closed
    NWell ring (the form a diodevss needs around p-substrate).
    Port 'TAP': the Metal1 of each side."""
    p = validate(GuardRingParams, params)
    g = _grid(kit)
    act_space = kit.rule_dbu("Act_b")
    width = p.width or min_width(kit)
    if p.inner_w % g or p.inner_h % g:
        raise ValueError(f"guard_ring: inner_w and inner_h must be on the kit grid ({g} dbu)")
    if p.inner_w < act_space or p.inner_h < act_space:
        raise ValueError(f"guard_ring: opening below the Activ space {act_space} dbu")
    iw, ih, w = p.inner_w, p.inner_h, width

    fill = p.kind == "n" and p.fill_well
    name = f"zg_guard_ring_{p.kind}{'f' if fill else ''}_{iw}x{ih}_W{w}"
    cell = layout.cell(name)
    # The side segments' first contact must clear the corner contacts of the
    # horizontal segments by Cnt_b, measured across the abutment.
    side_margin = max(kit.rule_dbu("Cnt_c"), kit.rule_dbu("Cnt_b") - kit.rule_dbu("Cnt_c"))
    side_margin += (-side_margin) % g
    hseg = guard_segment(layout, kit, {"kind": p.kind, "length": iw + 2 * w, "width": w,
                                       "horizontal": True})
    vseg = guard_segment(layout, kit, {"kind": p.kind, "length": ih, "width": w,
                                       "horizontal": False, "end_margin": side_margin})
    places = {
        "bottom": (hseg, db.Vector(-w, -w)),
        "top": (hseg, db.Vector(-w, ih)),
        "left": (vseg, db.Vector(-w, 0)),
        "right": (vseg, db.Vector(iw, 0)),
    }
    if cell is None:
        cell = layout.create_cell(name)
        for side in SIDES:
            seg, v = places[side]
            inst = cell.insert(db.CellInstArray(seg.cell.cell_index(), db.Trans(v)))
            inst.set_property(SIDE_PROP, side)
        if fill:
            nw_enc = kit.rule_dbu("NW_e")
            shapes(cell, kit, "NWell").insert(box(-w - nw_enc, -w - nw_enc,
                                                  iw + w + nw_enc, ih + w + nw_enc))
        # what ring_decl reads (in memory: a leaf's declaration, not a GDS property)
        cell.set_property("zg_ring", json.dumps([p.kind, ("fill" if fill else "ring") if p.kind == "n" else "",
                                                 iw, ih, w]))
    leaf = Leaf(cell)
    for side in SIDES:
        seg, v = places[side]
        leaf.add_port("TAP", "Metal1", seg.port("TAP").box.moved(v))
    return leaf


def ring_decl(leaf: Leaf, kit: Kit, role: str) -> RingDecl:
    """The declaration of the guard_ring `leaf` in the role `role`: kind,
    well, opening and width as guard_ring drew them (kept on the cell in
    memory), the contact count from its contacts."""
    if role not in RING_ROLES:
        raise ValueError(f"guard ring role {role!r} is not one of {RING_ROLES}")
    drawn = leaf.cell.property("zg_ring")
    if drawn is None:
        raise ValueError(f"{leaf.cell.name} is not a guard_ring cell")
    kind, well, iw, ih, w = json.loads(drawn)
    ly = leaf.cell.layout()
    li = kit.layer("Cont")
    idx = ly.find_layer(li.layer, li.datatype)
    # counted by walking the shapes: Region.count() of a region on the cell's
    # own shapes counted a segment's contacts once per placement of that
    # segment in the whole layout (32 for 16 in a segment placed twice)
    conts = 0
    if idx is not None:
        it = leaf.cell.begin_shapes_rec(idx)
        while not it.at_end():
            conts += 1
            it.next()
    return RingDecl(role, kind, iw, ih, w, well, conts)


def place_ring(cell: db.Cell, kit: Kit, ring: Leaf, at: db.Vector, role: str) -> db.Instance:
    """Place the guard_ring `ring` in `cell` at `at`, declared in role `role`
    (the declaration is stored on the instance, RING_PROP)."""
    inst = cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans(at)))
    inst.set_property(RING_PROP, ring_decl(ring, kit, role).to_prop())
    return inst


def declared_rings(layout: db.Layout, top: db.Cell):
    """Every declared ring placement under `top`, and every placement of a
    guard_ring cell that carries no declaration. Returns (declared, undeclared):
    declared as (declaration, the ring's transformation into top coordinates,
    the cell names from the top down to the leaf that declared it, the ring
    cell); undeclared as (the ring cell's name, its transformation, the cell
    names down to its parent). ValueError on a garbled declaration."""
    out, bare = [], []

    def walk(cell: db.Cell, t: db.ICplxTrans, path: list[str]) -> None:
        for inst in cell.each_inst():
            child = layout.cell(inst.cell_index)
            v = inst.property(RING_PROP)
            for tr in inst.cell_inst.each_cplx_trans():
                if v is not None:
                    out.append((RingDecl.from_prop(v), t * tr, path + [cell.name], child))
                elif child.name.startswith("zg_guard_ring_"):
                    bare.append((child.name, t * tr, path + [cell.name]))
                elif not child.is_leaf():
                    walk(child, t * tr, path + [cell.name])
    walk(top, db.ICplxTrans(), [])
    return out, bare


def outer_box(kit: Kit, inner_w: int, inner_h: int, width: int = 0) -> db.Box:
    """The Activ outer box of a guard_ring with these parameters (ring coordinates)."""
    w = width or min_width(kit)
    return box(-w, -w, inner_w + w, inner_h + w)
