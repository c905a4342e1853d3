"""Wires and via stacks for the router, in integer database units, and the
router's own estimate of every finger's path R.

Rule values are the kit's (its DRC deck's tech JSON), bound to named locals.
Via arrays use the kit's larger array spacing (V1.b1 / Vn.b1) in both
directions and the end-cap enclosure on every side, so any array size is
legal without a case split. Sheet and via resistance are the kit's (its ITF
file). The PAD lanes (plan_lanes, draw_lanes) give every ESD stripe the same
R from the pad; strap_r estimates one power strap from its leaf port to the
Metal5 rail.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .kit import Kit
from .stack import kit_stack

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]  # VIAS[i] joins METALS[i], METALS[i+1]


# The router's path classes: (leaf kind, net, port tag) -> class. Each class
# is a kind of finger terminal that carries ESD current: the up- and
# down-diodes' stripes from the pad, their base rings from their rail, the
# clamp fingers' ballast heads (VDD) and sources (VSS). The dual-diode
# finger's collector rings and outer ring carry none and are no class.
PATH_CLASSES = {
    ("diode", "PAD", "up"): "PAD@up",
    ("diode", "PAD", "down"): "PAD@down",
    ("diode", "VDD", "up"): "VDD@up",
    ("diode", "VSS", "down"): "VSS@down",
    ("clamp", "VDD", ""): "VDD@clamp",
    ("clamp", "VSS", ""): "VSS@clamp",
}
CLASS_ORDER = ["PAD@up", "PAD@down", "VDD@up", "VSS@down", "VDD@clamp", "VSS@clamp"]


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


def via_cuts(kit: Kit, via: str, area: db.Box, margin: int | None = None) -> list[db.Box]:
    """The cuts via_array draws in `area`: `margin` from its edges (default:
    the larger of the two metals' enclosures), centred on the kit's grid;
    none when no cut fits."""
    r = via_rule(kit, via)
    g = kit.rule_dbu("grid")
    enc = max(r.enc_lo, r.enc_hi) if margin is None else margin
    if area.empty() or min(area.width(), area.height()) - 2 * enc < r.size:
        return []
    inner = area.enlarged(-enc, -enc)
    pitch = r.size + r.space
    nx = (inner.width() - r.size) // pitch + 1
    ny = (inner.height() - r.size) // pitch + 1
    x0 = inner.left + ((inner.width() - (nx - 1) * pitch - r.size) // 2) // g * g
    y0 = inner.bottom + ((inner.height() - (ny - 1) * pitch - r.size) // 2) // g * g
    return [db.Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + r.size, y0 + j * pitch + r.size)
            for i in range(nx) for j in range(ny)]


def via_array(cell: db.Cell, kit: Kit, via: str, area: db.Box, margin: int | None = None,
              required: bool = True) -> int:
    """Fill `area` with cuts of `via` (via_cuts). Returns the number of cuts;
    when none fits, raises if `required`, else returns 0."""
    cuts = via_cuts(kit, via, area, margin)
    if not cuts and required:
        raise ValueError(f"{via}: area {area} too small for one cut")
    for b in cuts:
        _ins(cell, kit, via, b)
    return len(cuts)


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


# ------------------------------------------------ PAD: equal-R lanes ------
@dataclass
class Lane:
    """The PAD feed of one diode finger, all TopMetal2 but the stacks: on
    each stripe stack a TopMetal1 plate with TopVia2, a drop up to the
    finger's bar, the bar across the finger's drops, a stub from the bar's
    centre up to the lane, and the lane from the pad's edge to the stub.
    All dbu; `r_est` ohm per stripe stack (the router's estimate, pad edge
    to the stack's Metal2)."""
    finger: str
    stacks: list            # the finger's stripe stack boxes (top coordinates)
    xc: int                 # the stub's centre line (between the finger's stacks)
    length: int = 0         # pad edge to the stub's centre
    width: int = 0          # lane width
    y: int = 0              # lane centre line
    y_bar: int = 0          # bar centre line
    header: int = 0         # run along the header beyond the pad's edge (0: within it)
    cut: int = 0            # TopVia2 on each plate: 0 all, 1 one row, 2 one cut (tv2_area)
    r_fixed: list = None    # per stack: everything but the lane
    r_est: list = None      # per stack: the whole path
    stub_w: int = 0         # the stub's width (0: the feed width)
    tv2_keep: int = 0       # TopVia2 cuts kept on each plate, the first of tv2_area's (0: all of them)


def sheet_and_via_r(kit: Kit) -> tuple[dict, dict]:
    """The kit's metal sheet resistance (ohm/sq) and via resistance (ohm per
    cut), from its ITF file (read by the extraction's stack reader)."""
    st = kit_stack(kit)
    return dict(st.rsq), dict(st.via_r)


def stack_r(kit: Kit, st: db.Box, lo: str, hi: str, via_r: dict) -> float:
    """Series R of the via arrays of via_stack(st, lo, hi) plus TopVia1 in st
    when hi is TopMetal1 (the metal between the cut layers is neglected:
    every level is as large as the stack)."""
    i, j = METALS.index(lo), METALS.index(hi)
    r = 0.0
    for k in range(i, j):
        n = len(via_cuts(kit, VIAS[k], st))
        if n == 0:
            raise ValueError(f"{VIAS[k]}: no cut fits the stack {st}")
        r += via_r[VIAS[k]] / n
    return r


def plate_box(st: db.Box, w: int, g: int) -> db.Box:
    """The TopMetal1 plate (and the drop's foot) on a stripe stack: w wide,
    centred on the stack, as tall as it."""
    sx = (st.left + st.right) // 2
    sx -= sx % g
    return db.Box(sx - w // 2, st.bottom, sx + w // 2, st.top)


class TooNearThePad(ValueError):
    """A finger too near the pad for the same R as the farthest one, with the
    feed as wide as it is: the caller may widen the feed and plan again."""


def tv2_area(kit: Kit, plate: db.Box, cut: int) -> db.Box:
    """Where the TopVia2 cuts of a plate go: the whole plate (cut 0), its
    bottom row (1) or one cut at its bottom left (2). Fewer cuts are the
    router's coarse knob for a finger near the pad (1.1 ohm a cut)."""
    if cut == 0:
        return plate
    c = kit.rule_dbu("TV2_a") + 2 * max(kit.rule_dbu("TV2_c"), kit.rule_dbu("TV2_d"))
    return db.Box(plate.left, plate.bottom, plate.right if cut == 1 else plate.left + c, plate.bottom + c)


def plate_cuts(kit: Kit, ln: Lane, plate: db.Box) -> list[db.Box]:
    """The TopVia2 cuts on one of the finger's plates: tv2_area's, the first
    tv2_keep of them when it is set (the header planner's fine knob: one cut
    of a plate's four is 0.09 ohm of the typical stack)."""
    cuts = via_cuts(kit, "TopVia2", tv2_area(kit, plate, ln.cut))
    return cuts[:ln.tv2_keep] if ln.tv2_keep else cuts


def draw_feed(cell: db.Cell, kit: Kit, ln: Lane, w: int, plate_w: int, out: list) -> db.Box:
    """One finger's feed up to its bar: per stripe the stack (Metal2 ..
    TopMetal1, TopVia1), the TopMetal1 plate with TopVia2 and the TopMetal2
    drop; then the bar across the drops. Appends the drops' and the bar's
    boxes to `out`; returns the bar."""
    g = kit.rule_dbu("grid")
    xs = []
    for st in ln.stacks:
        via_stack(cell, kit, st, "Metal2", "Metal5")
        via_array(cell, kit, "TopVia1", st)
        plate = plate_box(st, plate_w, g)
        _ins(cell, kit, "TopMetal1", plate)
        cuts = plate_cuts(kit, ln, plate)
        if not cuts:
            raise ValueError(f"{ln.finger}: no TopVia2 fits the plate on {st}")
        for c in cuts:
            _ins(cell, kit, "TopVia2", c)
        _ins(cell, kit, "TopMetal2", plate)          # TopVia2's landing, the drop's foot
        foot = plate_box(st, w, g)
        drop = db.Box(foot.left, foot.bottom, foot.right, ln.y_bar + w // 2)
        _ins(cell, kit, "TopMetal2", drop)
        xs.append(foot.center().x)
        out.append([drop.left, drop.bottom, drop.right, drop.top])
    bar = db.Box(min(xs) - w // 2, ln.y_bar - w // 2, max(xs) + w // 2, ln.y_bar + w // 2)
    _ins(cell, kit, "TopMetal2", bar)
    out.append([bar.left, bar.bottom, bar.right, bar.top])
    return bar


def feed_r(kit: Kit, ln: Lane, st: db.Box, w: int, plate_w: int, via_r: dict, r2: float) -> float:
    """The router's estimate of one stripe's feed up to its finger's bar: the
    stack's via arrays, the plate's TopVia2 cuts, the drop and the bar to
    the finger's centre line."""
    g = kit.rule_dbu("grid")
    n_tv2 = len(plate_cuts(kit, ln, plate_box(st, plate_w, g)))
    if n_tv2 == 0:
        raise ValueError(f"{ln.finger}: no TopVia2 fits the plate on {st}")
    sx, sy = (st.left + st.right) // 2, (st.bottom + st.top) // 2
    return (stack_r(kit, st, "Metal2", "TopMetal1", via_r) + via_r["TopVia2"] / n_tv2
            + r2 * (ln.y_bar - sy) / w + r2 * abs(sx - ln.xc) / w)


def plan_lanes(kit: Kit, lanes: list[Lane], x_pe: int, y0: int, w_max: int, w: int,
               pad_h: int, header_w: int, plate_w: int | None = None) -> list[Lane]:
    """Size the lanes so that every stripe's path from the pad edge x_pe has
    the same estimated R. Lanes are stacked from y0 up, the nearest finger's
    lowest: a lane then ends before every farther finger, so no drop crosses
    a lane and the whole feed above the stacks is one metal, TopMetal2 (the
    least C to the rings below). `w` is the plate, drop, bar and stub width.
    Each lane's width is solved from
        Rs(TM2) * length / width + r_fixed = R_target
    with R_target set by the farthest lane at w_max; a lane that would come
    out narrower than the kit's TopMetal2 minimum raises w_max, a lane whose
    fixed part alone passes the target lowers it. The bars' heights follow
    the lanes' widths, so the solution is repeated until the widths stop
    changing. The pad is centred on the lanes; a lane beyond the pad's edge
    starts from a TopMetal2 header of width header_w along that edge, whose
    R up to the lane is part of the lane's fixed R."""
    rsq, via_r = sheet_and_via_r(kit)
    g = kit.rule_dbu("grid")
    tm2_min = kit.rule_dbu("TM2_a")
    sp = kit.rule_dbu("TM2_b")
    # the widest lane: TopMetal2 wider than this needs slits (the kit's Slt.c)
    max_lane_w = kit.rule_dbu("Slt_c") // (2 * g) * 2 * g
    r2 = rsq["TopMetal2"]
    lanes = sorted(lanes, key=lambda ln: ln.xc - x_pe)
    for ln in lanes:
        ln.length = ln.xc - x_pe
        if ln.length <= 0:
            raise ValueError(f"{ln.finger}: finger left of the pad edge")
        ln.width = w_max
    w_start = w_max
    plate_w = plate_w or w

    for _ in range(2000):
        y = y0
        for ln in lanes:
            ln.y = y + ln.width // 2
            ln.y -= ln.y % g
            ln.y_bar = ln.y - ln.width // 2 - sp - w // 2
            ln.y_bar -= ln.y_bar % g
            y = ln.y + ln.width // 2 + sp
        yc = (lanes[0].y - lanes[0].width // 2 + lanes[-1].y + lanes[-1].width // 2) // 2
        for ln in lanes:
            ln.header = max(0, abs(ln.y - yc) - pad_h // 2)
            ln.r_fixed = [feed_r(kit, ln, st, w, plate_w, via_r, r2)
                          + r2 * (ln.y - ln.width // 2 - ln.y_bar) / w        # stub
                          + r2 * ln.header / header_w                         # header
                          for st in ln.stacks]
        fixed = [sum(ln.r_fixed) / len(ln.r_fixed) for ln in lanes]
        target = max(r2 * ln.length / w_max + f for ln, f in zip(lanes, fixed))
        if any(target - f <= 0 for f in fixed):
            w_max = max(tm2_min, int(w_max * 0.8) // (2 * g) * 2 * g)
            continue
        new = [r2 * ln.length / (target - f) for ln, f in zip(lanes, fixed)]
        if min(new) < tm2_min:
            # a lane would be narrower than the kit allows: take TopVia2 cuts
            # from that lane's plates (more fixed R) and start again; when it
            # is down to one cut, widen the farthest lane (a lower target) up
            # to the widest TopMetal2 without slits
            thin = lanes[new.index(min(new))]
            if thin.cut < 2:
                thin.cut += 1
                w_max = w_start
                for ln in lanes:
                    ln.width = w_max
                continue
            if w_max >= max_lane_w:
                raise TooNearThePad(f"PAD lanes: {thin.finger} is too near the pad for the same R as "
                                 f"the farthest finger (one TopVia2, the narrowest lane, the farthest "
                                 f"lane {max_lane_w / 1000} um wide)")
            w_max = min(max_lane_w, int(w_max * tm2_min / min(new)) + 2 * g)
            continue
        # half a step towards the solution (the bars' heights follow the widths)
        if max(new) > max_lane_w:
            # a lane would need slits: narrow the farthest (a higher target)
            w_max = max(tm2_min, int(w_max * 0.9) // (2 * g) * 2 * g)
            continue
        new = [max(tm2_min, round((x + ln.width) / 2 / (2 * g)) * 2 * g) for x, ln in zip(new, lanes)]
        # settled: no width moves by more than one step of the rounding or 0.1 %
        if all(abs(n - ln.width) <= max(2 * g, ln.width // 1000) for n, ln in zip(new, lanes)):
            break
        for n, ln in zip(new, lanes):
            ln.width = n
    else:
        raise ValueError("PAD lanes: the widths did not settle in 2000 rounds")
    for ln in lanes:
        lane_r = r2 * ln.length / ln.width
        ln.r_est = [lane_r + f for f in ln.r_fixed]
    return lanes


@dataclass
class Header:
    """The PAD feed with the pad above the row (pad_place "above"): a
    horizontal TopMetal2 header over the row, from the first finger's stub
    to the last's, under the pad's centre; a neck from the header up into
    the pad, at least the kit's exit length (Pad.fR) tall; the pad above it.
    All dbu."""
    x0: int                 # the header's ends
    x1: int
    y: int                  # its bottom
    h: int                  # its height
    pad_x: int              # the pad's centre line
    pad_w: int              # the pad's width (and the span along the header fed without header R)
    neck_w: int
    neck_h: int

    @property
    def top(self) -> int:
        return self.y + self.h


def plan_header(kit: Kit, lanes: list[Lane], y0: int, header_h: int, w: int, pad_w: int,
                neck_h: int, plate_w: int | None = None) -> tuple[list[Lane], Header]:
    """Size the feed of a pad above the row so that every stripe's path from
    the pad has the same estimated R. Every finger's bar lies just below y0,
    its stub rises from the bar into the header (bottom y0, header_h tall),
    which runs along the row under the pad; the pad is centred on the
    fingers' span. A stripe's path: its stack and plate, the drop, the bar,
    the stub, and the header from the stub to the pad's span (the header
    carries one finger's current in this estimate, as plan_lanes' header
    does; it is taken from the neck's centre line, where the pad's current
    enters the header on average for a finger under the neck and beyond
    what it takes for a finger far out: an upper bound of the header's R).
    The nearer fingers give up TopVia2
    cuts on their plates, one at a time, while that brings their R nearer
    the farthest finger's, and their stubs are narrowed towards it, down to
    the kit's TopMetal2 minimum; what is left stays in the estimate (r_est)
    for the extraction's row to judge.""" 
    rsq, via_r = sheet_and_via_r(kit)
    g = kit.rule_dbu("grid")
    tm2_min = kit.rule_dbu("TM2_a")
    sp = kit.rule_dbu("TM2_b")
    r2 = rsq["TopMetal2"]
    plate_w = plate_w or w
    if not lanes:
        raise ValueError("no diode finger to feed")
    xs = [ln.xc for ln in lanes]
    pad_x = (min(xs) + max(xs)) // 2
    pad_x -= pad_x % g
    y_bar = y0 - sp - w // 2
    y_bar -= y_bar % g
    hdr = Header(min(xs) - w // 2, max(xs) + w // 2, y0, header_h, pad_x, pad_w,
                 min(pad_w, kit.rule_dbu("Slt_c") // (2 * g) * 2 * g), neck_h)
    for ln in lanes:
        ln.y_bar, ln.y, ln.width, ln.stub_w, ln.cut, ln.tv2_keep = y_bar, y0 + header_h // 2, header_h, w, 0, 0
        ln.length = abs(ln.xc - pad_x)
        ln.header = 0

    def fixed(ln):
        ln.r_fixed = [feed_r(kit, ln, st, w, plate_w, via_r, r2) + r2 * ln.length / header_h  # header
                      for st in ln.stacks]
        return sum(ln.r_fixed) / len(ln.r_fixed)

    stub_l = y0 - y_bar
    target = max(fixed(ln) + r2 * stub_l / w for ln in lanes)
    # the nearer fingers give up TopVia2 cuts, one at a time, while that
    # brings them nearer the farthest finger's R
    n_all = len(via_cuts(kit, "TopVia2", tv2_area(kit, plate_box(lanes[0].stacks[0], plate_w, g), 0)))
    for ln in lanes:
        best = (abs(fixed(ln) + r2 * stub_l / w - target), 0)
        for keep in range(n_all - 1, 0, -1):
            ln.tv2_keep = keep
            best = min(best, (abs(fixed(ln) + r2 * stub_l / w - target), keep))
        ln.tv2_keep = best[1]
    rest = [fixed(ln) for ln in lanes]
    for ln, f in zip(lanes, rest):
        x = r2 * stub_l / (target - f) if target > f else w
        ln.stub_w = max(tm2_min, min(w, round(x / (2 * g)) * 2 * g))
        stub = r2 * stub_l / ln.stub_w
        ln.r_est = [r + stub for r in ln.r_fixed]
    return lanes, hdr


def draw_header(cell: db.Cell, kit: Kit, lanes: list[Lane], hdr: Header, w: int, overlap: int,
                plate_w: int | None = None) -> list[list[int]]:
    """Draw what plan_header sized: per stripe the stack (Metal2 .. TopMetal1,
    TopVia1), the TopMetal1 plate with TopVia2 and the TopMetal2 drop; per
    finger the bar and its stub into the header; the header and the neck up
    to the pad's bottom edge, `overlap` into the pad. Returns the shapes'
    boxes for the report."""
    out: list = []
    for ln in lanes:
        draw_feed(cell, kit, ln, w, plate_w or w, out)
        sw = ln.stub_w or w
        stub = db.Box(ln.xc - sw // 2, ln.y_bar, ln.xc + sw // 2, hdr.y)
        _ins(cell, kit, "TopMetal2", stub)
        out.append([stub.left, stub.bottom, stub.right, stub.top])
    head = db.Box(hdr.x0, hdr.y, hdr.x1, hdr.top)
    neck = db.Box(hdr.pad_x - hdr.neck_w // 2, hdr.top - overlap, hdr.pad_x + hdr.neck_w // 2,
                  hdr.top + hdr.neck_h + overlap)
    for b in (head, neck):
        _ins(cell, kit, "TopMetal2", b)
        out.append([b.left, b.bottom, b.right, b.top])
    return out


def pad_bottom(kit: Kit, lanes: list[Lane], pad_h: int) -> int:
    """The pad's bottom edge: the pad centred on the lanes, on the grid."""
    g = kit.rule_dbu("grid")
    y_lo = min(ln.y - ln.width // 2 for ln in lanes)
    y_hi = max(ln.y + ln.width // 2 for ln in lanes)
    y = (y_lo + y_hi) // 2 - pad_h // 2
    return y - y % g


def draw_lanes(cell: db.Cell, kit: Kit, lanes: list[Lane], x_pe: int, w: int,
               overlap: int, header_w: int, pad_h: int, plate_w: int | None = None) -> list[list[int]]:
    """Draw what plan_lanes sized: per stripe the stack (Metal2 .. TopMetal1,
    TopVia1), the TopMetal1 plate with TopVia2 and the TopMetal2 drop; per
    finger the bar, the stub and the lane, `overlap` into the pad's metal
    where it meets it. Returns the shapes' boxes for the report."""
    g = kit.rule_dbu("grid")
    out = []
    pad_lo = pad_bottom(kit, lanes, pad_h)
    pad_hi = pad_lo + pad_h
    for ln in lanes:
        draw_feed(cell, kit, ln, w, plate_w or w, out)
        stub = db.Box(ln.xc - w // 2, ln.y_bar, ln.xc + w // 2, ln.y)
        lane = db.Box(x_pe, ln.y - ln.width // 2, ln.xc + w // 2, ln.y + ln.width // 2)
        for b in (stub, lane):
            _ins(cell, kit, "TopMetal2", b)
            out.append([b.left, b.bottom, b.right, b.top])
        lo, hi = max(lane.bottom, pad_lo), min(lane.top, pad_hi)
        if hi > lo:
            _ins(cell, kit, "TopMetal2", db.Box(x_pe - overlap, lo, x_pe, hi))
    if any(ln.header for ln in lanes):
        lo = min(ln.y - ln.width // 2 for ln in lanes)
        hi = max(ln.y + ln.width // 2 for ln in lanes)
        head = db.Box(x_pe, lo, x_pe + header_w, hi)
        _ins(cell, kit, "TopMetal2", head)
        join = db.Box(x_pe - overlap, max(lo, pad_lo), x_pe, min(hi, pad_hi))
        _ins(cell, kit, "TopMetal2", join)
        out += [[head.left, head.bottom, head.right, head.top], [join.left, join.bottom, join.right, join.top]]
    return out


def strap_r(kit: Kit, port: db.Box, pb: db.Box, strap: db.Box, landing: db.Box,
            rsq: dict, via_r: dict, step: int = 100) -> float:
    """The router's estimate of one power strap, from its leaf port (Metal2,
    taken as one potential) to the Metal5 rail over its landing (the pin,
    one potential): Via2 cuts where the port meets the Metal3 patch, the
    patch and the Metal4 strap as two ladders along the strap (segments of
    `step` dbu), Via3 cuts between them over the patch, Via4 cuts into the
    Metal5 rail over the landing. Every cut is placed as via_cuts draws it.
    The Metal3 rail under the landing is left out (it leads only to other
    straps' landings)."""
    import numpy as np
    y0, y1 = strap.bottom, strap.top
    n = max(1, -(-(y1 - y0) // step))

    def seg(y):
        return min(n - 1, max(0, (y - y0) // step))

    # unknowns: Metal3 patch nodes [0, n), Metal4 strap nodes [n, 2n); port V=1, rail V=0
    from scipy import sparse
    from scipy.sparse.linalg import spsolve
    rows: list[int] = []
    cols: list[int] = []
    vals: list[float] = []
    diag = np.zeros(2 * n)
    I = np.zeros(2 * n)

    def link(a, b, g):
        diag[a] += g
        diag[b] += g
        rows.extend((a, b))
        cols.extend((b, a))
        vals.extend((-g, -g))

    def to_fixed(a, g, v):
        diag[a] += g
        I[a] += g * v

    in_patch = [pb.bottom <= y0 + k * step < pb.top for k in range(n)]
    for k in range(n - 1):
        if in_patch[k] and in_patch[k + 1]:
            link(k, k + 1, pb.width() / (rsq["Metal3"] * step))
        link(n + k, n + k + 1, strap.width() / (rsq["Metal4"] * step))
    pv = port & pb
    for c in via_cuts(kit, "Via2", pv):
        to_fixed(seg(c.center().y), 1.0 / via_r["Via2"], 1.0)
    for c in via_cuts(kit, "Via3", pb):
        k = seg(c.center().y)
        link(k, n + k, 1.0 / via_r["Via3"])
    for c in via_cuts(kit, "Via4", landing):
        to_fixed(n + seg(c.center().y), 1.0 / via_r["Via4"], 0.0)
    diag[diag == 0] = 1.0          # Metal3 nodes outside the patch: no metal, no current
    rows.extend(range(2 * n))
    cols.extend(range(2 * n))
    vals.extend(diag)
    G = sparse.csc_matrix((vals, (rows, cols)), shape=(2 * n, 2 * n))
    v = spsolve(G, I)
    i_in = sum((1.0 - v[seg(c.center().y)]) / via_r["Via2"] for c in via_cuts(kit, "Via2", pv))
    if i_in <= 0:
        raise ValueError(f"strap at {strap}: no current path from its port to the rail")
    return 1.0 / i_in
