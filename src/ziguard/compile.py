"""Compile a network spec file into an in-memory design, then write its views.

    python3 -m ziguard.compile designs/spine.yaml --out build/spine

Floor plan: one row of fingers in common-centroid order (clamp C and
dual-diode D fingers), then the trigger PMOS and the RC detector; below the
row a channel of horizontal Metal3 tracks for G, X and T and the VDD and VSS
rails (Metal3 with Metal5 over it). Every leaf port (Metal2) but PAD is
reached from above: a Via2/Metal3/Via3 patch on the port and a vertical
Metal4 strap down to its net's track; straps of different nets in one leaf
get disjoint x intervals. PAD goes up instead: a short via stack at the
centre of each ESD stripe, a TopMetal1 plate with TopVia2, and TopMetal2
above: a drop per stripe and a bar across the finger's two drops. With the
pad left of the row (pad_place "left") a stub from each bar rises to the
finger's own lane, which runs from the pad's edge; with the pad above the row
(pad_place "above", centred on the diode fingers) each stub rises into one
header under the pad, and a neck joins the header to the pad. Either way the
PAD metal lies above the clamp fingers, never over one.

The router gives every finger the same path R (route.PATH_CLASSES): the PAD
lanes are sized so that each stripe's path from the pad is the same
(route.plan_lanes), or the stubs into the header narrowed towards the
farthest finger's R (route.plan_header), and each finger of a kind gets the same straps to the
VDD and VSS rails, so its path to its rail is its own straps. The VDD and
VSS pins are squares at both ends of each rail (Metal5.pin), where the
chip's supply rails abut; the rail between them is the cell's own wiring,
extracted as drawn. The router's estimate of each path
(kit sheet and via R) goes to compile.json under `paths`, with the port
shapes of each class; the extraction stage proves it (signoff.paths).
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import MISSING, dataclass, field
from pathlib import Path
from typing import ClassVar

import klayout.db as db
import yaml

from .cells.base import Leaf, ParamError, bounded, check_bounds, check_gate_finger, pcell_limit, validate
from .cells.clamp import ClampFingerParams, clamp_finger
from .cells.detector import DetectorParams, rc_detector
from .cells.diode import DualDiodeParams, dual_diode_finger, stripe_size
from .cells.guard import min_width as min_ring_width
from .cells.pad import PadParams, rf_pad
from .cells.trigger import TriggerParams, trigger_pmos
from .kit import Kit, KitError, get_kit, um
from .netlist_writer import rename_device, write_subckt
from .place import centroid_order
from .route import (PATH_CLASSES, Lane, TooNearThePad, _ins, draw_header, draw_lanes, pad_bottom,
                    plan_header, plan_lanes, sheet_and_via_r, strap_r, via_array)

# ---------------------------------------------------------------- spec file
#
# Every numeric field of the design file has its bound next to it (bounded,
# read by cells.base.validate) with what sets it: a kit rule or a kit PCell's
# limit (read from the kit), or this compiler's own bound, stated as such.
# load_spec checks them all before anything is drawn or written.


@dataclass
class DiodeSpec:
    BLOCK: ClassVar[str] = "diode_finger"
    # Activ width of the diode rings; 0: two contact rows. At least what
    # keeps the two diodes' NWells the kit's NW.b1 apart across the leaf's
    # pair gap (1 um; the up-diode's collector ring, NW.f beyond its NWell
    # with its pSD.c1, lies between them), and one contact row (Cnt.a with
    # Cnt.c); at most the widest whose Via1 array stays within the three
    # columns of rule V1.b1 (the leaf does not space larger arrays by V1.b1)
    ring_width_um: float = bounded(
        0.0, lambda kit: round(max(min_ring_width(kit) / 1000.0, kit.rule("NW_b1") - kit.rule("NW_f")
                                   - kit.rule("pSD_c1") - DualDiodeParams().pair_gap / 1000.0), 6),
        lambda kit: round(2 * kit.rule("V1_c1") + (kit.rule("V1_b1_nr") + 1) * kit.rule("V1_a")
                          + kit.rule("V1_b1_nr") * kit.rule("V1_b") - kit.rule("grid"), 6),
        "the kit's NW.b1 across the pair gap .. three Via1 columns of rule V1.b1", zero="two contact rows")
    # Metal2 at each stripe's centre; 0: the whole stripe. At least the
    # compiler's 2 um, the shortest PAD via stack (pad_stack_um) that stands on
    # it; at most the stripe's length (from the kit's ESD model, DEV_A and
    # DEV_P of diodevdd_2kv)
    stripe_m2_um: float = bounded(0.0, 2.0, lambda kit: stripe_size(kit, 1)[1] / 1000.0,
                                  "the compiler's bound .. the stripe's length by the kit's ESD model",
                                  zero="the whole stripe")
    # stripe Activ to its base ring Activ; 0: the leaf's default. At least
    # the kit's Activ space (Act.b) and the pSD edge between them (pSD.c with
    # pSD.d1, pSD.c1 with pSD.d), as the leaf checks; at most the compiler's
    # 5 um (2.5 times the use-case network's 2 um: more row for less PAD C)
    stripe_gap_um: float = bounded(0.0, lambda kit: max(kit.rule("Act_b"), kit.rule("pSD_c") + kit.rule("pSD_d1"),
                                                        kit.rule("pSD_c1") + kit.rule("pSD_d")), 5.0,
                                   "the kit's Act.b and pSD edge .. the compiler's bound",
                                   zero="the leaf's default")


# The compiler's own bounds on the finger counts, checked before any drawing.
# Diode fingers load the RF pad: one dual-diode finger (diodevdd_2kv plus
# diodevss_2kv) holds about 53 fF of junction C at 0.5 V reverse bias (the
# kit's ESD models by ngspice at 2.44 GHz, 25.3 + 27.9 fF), so 16 fingers are
# about 0.85 pF, over three times the specification's 250 fF C_ESD row; more
# is no RF-pad network (16 spine diode fingers: about 0.4 mm of row). Clamp
# fingers do not load the pad: 64 spine fingers of 200 um are 12.8 mm of clamp
# gate, several times what one pad's 2 kV HBM clamp needs, in a row of about
# 2.9 mm (43 um per finger plus the 3 um gap; 64 clamp and 16 diode fingers
# compile in about 10 s); more only makes a GDS nobody would tape out.
MAX_DIODE_FINGERS = 16
# The PAD feed above each stripe: TopVia2 cuts across its TopMetal1 plate (two:
# 2 x 2 cuts, 0.28 ohm; one column costs 0.28 ohm more a stripe), and the
# TopMetal2 drop, bar and stub at the kit's TopMetal2 minimum width or this
# (wider ones gave the default network more PAD C for a few mohm; the lanes
# over the row, not these, set most of the feed's C)
LANDING_CUTS = 2
FEED_W_UM = 2.0
MAX_CLAMP_FINGERS = 64
PAD_PLACES = ("left", "above")


@dataclass
class NetworkSpec:
    BLOCK: ClassVar[str] = ""           # the design file's top level
    design: str
    kit: str
    pins: list
    diode_fingers: int = bounded(1, 1, MAX_DIODE_FINGERS, "the compiler's bound", unit="")
    clamp_fingers: int = bounded(2, 1, MAX_CLAMP_FINGERS, "the compiler's bound", unit="")
    diode_finger: dict = field(default_factory=dict)
    clamp_finger: dict = field(default_factory=dict)
    trigger: dict = field(default_factory=dict)
    detector: dict = field(default_factory=dict)
    pad: dict = field(default_factory=dict)
    bench: dict = field(default_factory=dict)
    # VDD and VSS tracks under the row (they carry the ESD current): at least
    # the compiler's 2 um; at most the kit's slit width Slt.c (Metal3 and
    # Metal5 wider need slits, which the compiler does not draw: 60 um rails
    # failed Slt.c.M3 and Slt.c.M5 in the kit's DRC)
    rail_width_um: float = bounded(8.0, 2.0, "Slt_c", "the compiler's bound .. the kit's slit width Slt.c")
    # the widest PAD lane (the farthest diode finger's), TopMetal2: the
    # compiler's bounds, 3 .. 20 um. The router sizes the nearer lanes to the
    # same path R and holds every lane under the kit's slit width Slt.c;
    # from a farthest lane of 25 um on, the use-case network's lanes found
    # no such widths (24 um did)
    pad_bus_um: float = bounded(8.0, 3.0, 20.0, "the compiler's bound")
    # length of the PAD via stack at each stripe's centre: the compiler's
    # bounds, 2 .. 40 um (a stack longer than the stripe is the stripe)
    pad_stack_um: float = bounded(6.0, 2.0, 40.0, "the compiler's bound")
    # where the pad sits: "left" of the row, each diode finger fed by its own
    # lane from the pad's edge (route.plan_lanes: equal R for rows of any
    # length); "above" the row's diode fingers, each finger's stub rising
    # into one header under the pad (route.plan_header: the shortest PAD
    # net, for rows whose header R stays under the router's spread)
    pad_place: str = "left"

    def check(self, kit: Kit | None = None) -> None:
        check_bounds(self, kit)
        if self.pad_place not in PAD_PLACES:
            raise ParamError(f"pad_place = {self.pad_place!r} is not one of {', '.join(PAD_PLACES)}")
        if self.pins != ["PAD", "T", "VDD", "VSS"]:
            raise ParamError(f"pins = {self.pins} must be PAD, T, VDD, VSS in that order")
        if not isinstance(self.design, str) or not self.design.isidentifier():
            raise ParamError(f"design = {self.design!r} is not a name (letters, digits and _, "
                             "not starting with a digit)")


@dataclass
class GateLoadSpec:
    """bench.gate_load: the stated gate load on PAD, an sg13_lv_nmos instance
    in the benches (not drawn)."""
    BLOCK: ClassVar[str] = "bench.gate_load"
    # the kit PCell's narrowest gate finger (nmos_minW) .. the compiler's
    # 1000 um (an LNA input device's gate; the designs state 50 um)
    w_um: float = bounded(MISSING, pcell_limit("nmos_minW"), 1000.0,
                          "the kit's nmos PCell nmos_minW .. the compiler's bound")
    # the kit PCell's range
    l_um: float = bounded(MISSING, pcell_limit("nmos_minL"), pcell_limit("nmos_maxL"),
                          "the kit's nmos PCell, nmos_minL .. nmos_maxL")
    ng: int = bounded(MISSING, 1, pcell_limit("nmos_maxNG", 1), "the kit's nmos PCell, up to nmos_maxNG",
                      unit="")

    def check(self, kit: Kit | None = None) -> None:
        check_gate_finger(self.BLOCK, "w_um", self.w_um, "ng", self.ng, pcell_limit("nmos_minW")(kit or get_kit()),
                          why="the kit's nmos PCell's nmos_minW")


def _lowest_vdd(kit: Kit | None) -> float:
    """The lowest VDD of the benches' corners (benches.common.load_corners)."""
    from .benches.common import BenchError, load_corners
    try:
        return min(c.vdd_v for c in load_corners().values())
    except BenchError as e:
        raise ValueError(f"bench.pad_bias_v: its bound, the corners' lowest VDD, cannot be read: {e}") from None


@dataclass
class BenchSpec:
    """bench: what the benches read of the design file (benches.common
    load_design), checked here when the file is loaded."""
    BLOCK: ClassVar[str] = "bench"
    gate_load: dict
    # DC bias of PAD in the C_ESD bench: between the rails at every corner
    # (0 .. the lowest VDD of the specification's corners), where neither
    # ESD diode conducts
    pad_bias_v: float = bounded(MISSING, 0.0, _lowest_vdd, "VSS .. the lowest VDD of the specification's corners",
                                unit="V")
    # the compiler's bounds, 100 MHz .. 100 GHz, an RF input's band (the
    # C_ESD bench then holds it to the specification's f0)
    f0_hz: float = bounded(MISSING, 1e8, 1e11, "the compiler's bound", unit="Hz")
    # Q of the ideal bench inductor L_ESD at f0: the compiler's bounds, 1 ..
    # 1000 (an on-chip inductor's Q is about 10; 1000 is all but ideal)
    lesd_q: float = bounded(MISSING, 1.0, 1000.0, "the compiler's bound", unit="")


# the blocks of the design file each leaf's parameter class checks
BLOCKS = (("diode_finger", DiodeSpec), ("clamp_finger", ClampFingerParams), ("trigger", TriggerParams),
          ("detector", DetectorParams), ("pad", PadParams))


def _written(node: yaml.Node | None):
    """The design file's scalars as written (their text), nested as in the
    file; sequences are left out."""
    if isinstance(node, yaml.MappingNode):
        return {k.value: _written(v) for k, v in node.value if isinstance(k, yaml.ScalarNode)}
    if isinstance(node, yaml.ScalarNode):
        return node.value
    return None


def _one_line(e: BaseException) -> str:
    return " ".join(str(e).split())


def load_spec(path: str | Path) -> NetworkSpec:
    """The design file at `path`, every field checked against its bound and
    its design name against the file's name, before anything is drawn.
    Raises ValueError (ParamError), TypeError (ParamTypeError) or KitError,
    each with a one-line message that starts with the file's path."""
    p = Path(path)
    try:
        text = p.read_text()
        data = yaml.safe_load(text)
        written = _written(yaml.compose(text, Loader=yaml.SafeLoader))
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as e:
        raise ValueError(f"{p}: cannot read the design file: {_one_line(e)}") from None
    if not isinstance(data, dict):
        raise ValueError(f"{p}: cannot read the design file: not a mapping of keys to values")
    written = written if isinstance(written, dict) else {}
    try:
        spec = validate(NetworkSpec, data, written=written)
        # the Makefile compiles designs/$(DESIGN).yaml into build/$(DESIGN) and
        # expects build/$(DESIGN)/$(DESIGN).gds: the design is named as its file
        if spec.design != p.stem:
            raise ParamError(f"design = {spec.design} is not the design file's name {p.stem}: the compile "
                             f"writes {spec.design}.gds where make DESIGN={p.stem} expects {p.stem}.gds; "
                             f"write design: {p.stem}, or name the file {spec.design}.yaml")
        tab = sorted(str(k) for k in spec.pad if str(k).startswith("tab_"))
        if tab:
            raise ParamError(f"pad.{tab[0]}: the network's pad has no tab (the PAD lanes start at its edge); "
                             "leave tab_w_um and tab_l_um out")
        for name, cls in BLOCKS:
            params = validate(cls, getattr(spec, name), written=written.get(name), block=name)
            if name == "detector":
                params.check_plates()       # the plates' C, which the leaf checks when it draws
        if spec.bench or "bench" in data:
            bw = written.get("bench") if isinstance(written.get("bench"), dict) else {}
            b = validate(BenchSpec, spec.bench, written=bw)
            validate(GateLoadSpec, b.gate_load, written=bw.get("gate_load"))
    except (ValueError, TypeError, KitError) as e:
        raise _with_path(e, p) from None
    return spec


def _with_path(e: Exception, p: Path) -> Exception:
    """`e` again, of its own class where that takes one message, its message
    on one line after the design file's path."""
    msg = f"{p}: {_one_line(e)}"
    try:
        return type(e)(msg)
    except Exception:  # noqa: BLE001  (a class that takes other arguments)
        return (TypeError if isinstance(e, TypeError) else KitError if isinstance(e, KitError) else ValueError)(msg)


# ---------------------------------------------------------------- design


@dataclass
class Placed:
    name: str          # instance name, e.g. "C0", "D0", "MT", "DET"
    kind: str
    leaf: Leaf
    trans: db.Trans
    netmap: dict       # leaf port -> network net


@dataclass
class Design:
    spec: NetworkSpec
    kit: Kit
    layout: db.Layout
    top: db.Cell
    placed: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    routes: dict = field(default_factory=dict)   # net -> list of straps (for reports)
    lanes: list = field(default_factory=list)    # the PAD lanes (route.Lane), with their R estimates
    paths: dict = field(default_factory=dict)    # class -> finger -> router's R estimate and port shapes
    rails: dict = field(default_factory=dict)    # VDD, VSS -> the rail's Metal5 box (pins at both ends)

    def spice(self) -> str:
        header = (f"ziguard {self.spec.design}: the SPICE view LVS compares against\n"
                  f"written by ziguard.compile from designs/{self.spec.design}.yaml")
        return write_subckt(self.spec.design, self.spec.pins, self.devices, header)


# Nets that carry ESD current get straps as wide as the port allows.
POWER_NETS = ("PAD", "VDD", "VSS")
NET_ORDER = ["PAD", "T", "X", "G", "VDD", "VSS"]        # strap priority
TRACK_ORDER = ["G", "X", "T", "VDD", "VSS"]             # channel tracks, top down (PAD goes up)


def um2_dbu(a_um2: float) -> int:
    """An area in um2 as dbu^2 (1 nm grid), rounded up."""
    return -(-round(a_um2 * 1e6 * 1000) // 1000)


def _track_width(spec: NetworkSpec, net: str) -> int:
    return um(spec.rail_width_um) if net in ("VDD", "VSS") else um(2.0)


def _x_free(intervals: list[tuple[int, int]], lo: int, hi: int) -> list[tuple[int, int]]:
    """Parts of [lo, hi] not covered by `intervals`."""
    out = []
    cur = lo
    for a, b in sorted(intervals):
        if b <= cur:
            continue
        if a >= hi:
            break
        if a > cur:
            out.append((cur, min(a, hi)))
        cur = max(cur, b)
    if cur < hi:
        out.append((cur, hi))
    return out


def plan_straps(kit: Kit, ports: dict[str, list[db.Box]], min_w: int,
                max_w: int, power_nets=POWER_NETS, order=NET_ORDER,
                reserved: list[tuple[str, int, int]] = ()) -> list[tuple[str, db.Box, int, int]]:
    """Choose x intervals for straps within one leaf (leaf coordinates).
    Returns (net, port box, x1, x2) tuples. Pass one gives every net one
    minimum-width strap, leftmost free; pass two widens the power nets'
    straps and adds more on their other port shapes where room is left.
    `reserved` (net, x1, x2) intervals are kept clear of every strap, with
    the kit's space (the PAD stacks that rise from the diode stripes)."""
    taken: list[tuple[str, int, int]] = list(reserved)
    sp_min = kit.rule_dbu("Mn_b")          # Metal3/Metal4 space
    sp_wide = kit.rule_dbu("Mn_e")         # space next to metal wider than Mn_e_w
    wide = kit.rule_dbu("Mn_e_w")

    def blocked(net, w, skip=None):
        out = []
        for t in taken:          # same-net straps too: their via arrays must not merge
            if t != skip:
                sp = sp_wide if max(w, t[2] - t[1]) > wide else sp_min
                out.append((t[1] - sp, t[2] + sp))
        return out

    chosen: list[tuple[str, db.Box, int, int]] = []
    nets = [n for n in order if n in ports] + sorted(n for n in ports if n not in order)
    groups = [(net, g) for net in nets for g in _touching_groups(ports[net])]

    def width_of(g):
        return min(b.width() for b in g)

    # pass one: every group of touching port shapes gets one minimum strap
    for net, g in sorted(groups, key=lambda ng: (nets.index(ng[0]), width_of(ng[1]))):
        placed = False
        for shape in sorted(g, key=lambda b: b.width()):
            for a, b in _x_free(blocked(net, min_w), shape.left, shape.right):
                if b - a >= min_w:
                    taken.append((net, a, a + min_w))
                    chosen.append((net, shape, a, a + min_w))
                    placed = True
                    break
            if placed:
                break
        if not placed:
            raise ValueError(f"no room for a strap of net {net} on port shapes {[str(b) for b in g]}")
    # pass two: move each power strap to the widest free part of its port shape
    # (narrowest shape first) and widen it there
    for i in sorted(range(len(chosen)), key=lambda i: chosen[i][1].width()):
        net, shape, a, b = chosen[i]
        if net not in power_nets:
            continue
        free = [f for f in _x_free(blocked(net, max_w, (net, a, b)), shape.left, shape.right)
                if f[1] - f[0] >= min_w]
        if not free:
            continue
        lo, hi = max(free, key=lambda f: f[1] - f[0])
        hi = min(hi, lo + max_w)
        taken[taken.index((net, a, b))] = (net, lo, hi)
        chosen[i] = (net, shape, lo, hi)
    # pass three: more power straps wherever a port shape has room left
    extra = [(net, b) for net in nets if net in power_nets for b in ports[net]]
    for net, shape in sorted(extra, key=lambda nb: nb[1].width()):
        while True:
            free = [f for f in _x_free(blocked(net, max_w), shape.left, shape.right)
                    if f[1] - f[0] >= min_w]
            if not free:
                break
            a, b = max(free, key=lambda f: f[1] - f[0])
            b = min(b, a + max_w)
            taken.append((net, a, b))
            chosen.append((net, shape, a, b))
    return chosen


def _touching_groups(boxes: list[db.Box]) -> list[list[db.Box]]:
    """Port shapes of one net that touch or overlap form one group (one piece of
    metal in the leaf); each group needs its own strap."""
    groups: list[list[db.Box]] = []
    for b in boxes:
        hit = [g for g in groups if any(b.touches(o) for o in g)]
        merged = [b] + [o for g in hit for o in g]
        groups = [g for g in groups if g not in hit] + [merged]
    return groups


def _pad_stack_box(kit: Kit, stripe: db.Box, spec: NetworkSpec) -> db.Box:
    """The PAD via stack on one stripe (leaf coordinates): the middle
    pad_stack_um of the stripe's Metal2, on the kit grid. The stripe's own
    Metal1 carries the current the rest of its length; a short stack keeps the
    PAD metal of Metal3 .. TopMetal1 off the rings beside it (C_ESD). A stack
    wider than the stripe (more cuts) was tried: about 30 fF more PAD C."""
    g = kit.rule_dbu("grid")
    half = min(um(spec.pad_stack_um), stripe.height()) // 2
    yc = (stripe.bottom + stripe.top) // 2
    yc -= yc % g
    return db.Box(stripe.left, yc - half, stripe.right, yc + half)


def build(spec: NetworkSpec, kit: Kit | None = None) -> Design:
    if spec.kit != "ihp-sg13g2":
        raise KitError(f"kit {spec.kit!r} is not on this machine (this compiler draws for ihp-sg13g2)")
    kit = kit or get_kit(spec.kit)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(spec.design)
    d = Design(spec, kit, ly, top)
    g = kit.rule_dbu("grid")

    gap = um(3.0)
    order = centroid_order(spec.clamp_fingers, spec.diode_fingers)
    row: list[tuple[str, str, Leaf, dict]] = []
    ci = di = 0
    dspec = validate(DiodeSpec, spec.diode_finger)
    dparams = {"ring_width": um(dspec.ring_width_um)} if dspec.ring_width_um else {}
    if dspec.stripe_m2_um:
        dparams["stripe_m2"] = um(dspec.stripe_m2_um)
    if dspec.stripe_gap_um:
        dparams["gap"] = um(dspec.stripe_gap_um)
    for k in order:
        if k == "C":
            row.append((f"C{ci}", "clamp", clamp_finger(ly, kit, spec.clamp_finger),
                        {"VDD": "VDD", "VSS": "VSS", "G": "G"}))
            ci += 1
        else:
            row.append((f"D{di}", "diode", dual_diode_finger(ly, kit, dparams),
                        {"PAD": "PAD", "VDD": "VDD", "VSS": "VSS"}))
            di += 1
    row.append(("MT", "trigger", trigger_pmos(ly, kit, spec.trigger),
                {"T": "T", "G": "G", "X": "X", "VDD": "VDD"}))
    row.append(("DET", "detector", rc_detector(ly, kit, spec.detector),
                {"VDD": "VDD", "VSS": "VSS", "X": "X", "G": "G"}))

    # place the row: bottoms at y = 0, left to right
    x = 0
    for name, kind, leaf, netmap in row:
        bb = leaf.cell.bbox()
        t = db.Trans(db.Vector(x - bb.left, -bb.bottom))
        top.insert(db.CellInstArray(leaf.cell.cell_index(), t))
        d.placed.append(Placed(name, kind, leaf, t, netmap))
        x += bb.width() + gap

    def ins(layer, b):
        _ins(top, kit, layer, b)

    # straps down to the channel: every net but PAD. The PAD stripes are
    # reserved (with the kit's space) for the stacks that take PAD up.
    min_w = um(0.29)       # one Via2/Via3 cut with end-cap enclosure on both sides
    max_w = um(9.9)        # stays under the wide-metal spacing rule (Mn.f, > 10 um)
    straps: list[tuple] = []              # net, Metal3 patch, its Via2 area, instance, port tag, port
    stripes: list[db.Box] = []            # PAD stripes (top coordinates)
    finger_stacks: dict[str, list[tuple[db.Box, str]]] = {}   # diode finger -> its stacks, tags
    class_ports: dict[tuple[str, str], list[db.Box]] = {}    # (class, finger) -> port shapes
    for pl in d.placed:
        ports = {}
        tag_of = {}
        for pname, plist in pl.leaf.ports.items():
            net = pl.netmap.get(pname)
            if net is None:
                raise ValueError(f"{pl.name}: port {pname} has no net")
            for p in plist:
                if p.layer != "Metal2":
                    continue
                ports.setdefault(net, []).append(p.box)
                tag_of[(net, tuple(_box(p.box)))] = p.tag
                klass = PATH_CLASSES.get((pl.kind, net, p.tag))
                if klass and net != "PAD":
                    class_ports.setdefault((klass, pl.name), []).append(p.box.transformed(pl.trans))
        pad_ports = [(_pad_stack_box(kit, b, spec), tag_of[("PAD", tuple(_box(b)))]) for b in ports.pop("PAD", [])]
        reserved = [("PAD", b.left, b.right) for b, _ in pad_ports]
        stripes += [b.transformed(pl.trans) for b, _ in pad_ports]
        if pad_ports:
            finger_stacks[pl.name] = [(b.transformed(pl.trans), t) for b, t in pad_ports]
        for net, shape, a, b in plan_straps(kit, ports, min_w, max_w, reserved=reserved):
            pb = db.Box(a, shape.bottom, b, shape.top).transformed(pl.trans)
            # the patch: a power net's whole port shape (the strap runs in
            # parallel with it); a signal net's at most 6 um, at its bottom
            if net not in POWER_NETS and pb.height() > um(6.0):
                pb = db.Box(pb.left, pb.bottom, pb.right, pb.bottom + um(6.0))
            # the Metal3 patch keeps the kit's minimum area (M3.d): a short
            # port's patch grows down along its own strap
            min_h = -(-um2_dbu(kit.rule("Mn_d")) // pb.width())
            min_h += (-min_h) % g
            pv = pb                     # Via2 only where the port's Metal2 is
            if pb.height() < min_h:
                pb = db.Box(pb.left, pb.top - min_h, pb.right, pb.top)
            straps.append((net, pb, pv, pl, tag_of[(net, tuple(_box(shape)))], shape.transformed(pl.trans)))
    if not stripes:
        raise ValueError("no PAD stripe in the row: nothing for the pad to protect")

    # channel tracks below the row (VDD and VSS sized by rail_width_um)
    nets = [n for n in TRACK_ORDER if any(s[0] == n for s in straps) or n == "T"]
    y = -um(4.0)
    tracks: dict[str, db.Box] = {}
    for net in nets:
        w = _track_width(spec, net)
        xs = [s[1].left for s in straps if s[0] == net] + [s[1].right for s in straps if s[0] == net]
        lo, hi = (min(xs), max(xs)) if xs else (0, um(10))
        tracks[net] = db.Box(lo - um(1.0), y - w, hi + um(1.0), y)
        y -= w + um(1.0)

    for net, tb in tracks.items():
        ins("Metal3", tb)
        if net in ("VDD", "VSS"):
            ins("Metal5", tb)      # the rails twice: Metal5 over Metal3, joined at each own strap
    rsq, via_r = sheet_and_via_r(kit)
    strap_g: dict[tuple[str, str], float] = {}        # (class, finger) -> the straps' conductance
    for net, pb, pv, pl, tag, port in straps:
        tb = tracks[net]
        ins("Metal3", pb)
        via_array(top, kit, "Via2", pv)
        via_array(top, kit, "Via3", pb)
        strap = db.Box(pb.left, tb.bottom, pb.right, pb.top)
        ins("Metal4", strap)
        landing = db.Box(pb.left, tb.bottom, pb.right, tb.top)
        via_array(top, kit, "Via3", landing)
        if net in ("VDD", "VSS"):
            via_array(top, kit, "Via4", landing)
        d.routes.setdefault(net, []).append([pb.left, tb.bottom, pb.right, pb.top])
        klass = PATH_CLASSES.get((pl.kind, net, tag))
        if klass:
            r = strap_r(kit, port, pb, strap, landing, rsq, via_r)
            strap_g[(klass, pl.name)] = strap_g.get((klass, pl.name), 0.0) + 1.0 / r
    for key in class_ports:
        if key not in strap_g:
            raise ValueError(f"{key[1]}: no strap on its {key[0]} port")
        d.paths.setdefault(key[0], {})[key[1]] = {
            "r_est_ohm": 1.0 / strap_g[key], "ports": [_box(b) for b in class_ports[key]]}

    # PAD goes up and over: on each stripe a short stack Metal2 .. TopMetal1
    # and a TopMetal1 plate with TopVia2; above it all TopMetal2: a drop
    # from each plate up to its finger's bar, the bar across the finger's
    # two drops, and a stub from the bar's centre up to the finger's own
    # lane from the pad's edge (pad left of the row, route.plan_lanes: each
    # lane as wide as makes every stripe's path from the pad the same), or
    # up into the header under the pad (pad above the row, route.plan_header).
    # The PAD metal lies above the clamp fingers, never over one.
    n = LANDING_CUTS
    plate_w = 2 * kit.rule_dbu("TV2_d") + n * kit.rule_dbu("TV2_a") + (n - 1) * kit.rule_dbu("TV2_b")
    plate_w = max(plate_w, kit.rule_dbu("TM2_a"))
    plate_w += (-plate_w) % (2 * g)
    feed_w = max(kit.rule_dbu("TM2_a"), um(FEED_W_UM))
    feed_w += (-feed_w) % (2 * g)
    clamp_top = max((p.leaf.cell.bbox().transformed(p.trans).top for p in d.placed
                     if p.kind == "clamp"), default=0)
    tm2_sp = kit.rule_dbu("TM2_b")
    lane_y0 = max(clamp_top + um(3.0), max(s.top for s in stripes) + 2 * tm2_sp + max(feed_w, plate_w))
    lane_y0 += (-lane_y0) % g
    tab = sorted(k for k in spec.pad if k.startswith("tab_"))
    if tab:
        raise ValueError(f"pad: {', '.join(tab)}: the network's pad has no tab (the PAD lanes "
                         "start at its edge)")
    pad = rf_pad(ly, kit, {**spec.pad, "tab_l_um": 0.0})
    pad_metal = pad.cell.bbox()
    pad_clear = um(kit.rule("Pad_d1R")) + um(2.0)     # pad opening to Activ, with margin
    lanes = []
    for pl in d.placed:
        if pl.name in finger_stacks:
            sts = [b for b, _ in finger_stacks[pl.name]]
            xc = (min(st.left for st in sts) + max(st.right for st in sts)) // 2
            lanes.append(Lane(pl.name, sts, xc - xc % g))
    if spec.pad_place == "above":
        pt = _feed_above(d, kit, lanes, lane_y0, feed_w, plate_w, pad_metal, pad_clear)
    else:
        pt = _feed_left(d, kit, lanes, lane_y0, feed_w, plate_w, pad_metal, pad_clear)
    for ln in d.lanes:
        for (st, tag), r in zip(finger_stacks[ln.finger], ln.r_est):
            klass = PATH_CLASSES[("diode", "PAD", tag)]
            d.paths.setdefault(klass, {})[ln.finger] = {"r_est_ohm": r, "ports": [_box(st)]}
    top.insert(db.CellInstArray(pad.cell.cell_index(), pt))
    d.placed.append(Placed("PADCELL", "pad", pad, pt, {"PAD": "PAD"}))

    # pins: text where the kit's LVS reads it, and a pin shape (<metal>.pin)
    # where the chip joins the cell. PAD: the pad's TopMetal2. VDD and VSS:
    # a square of the rail's width at each end of its Metal5 rail, where a
    # supply rail of the chip abuts it (as a pad ring's rails abut from both
    # sides); the rail between them is the cell's own wiring and enters the
    # post-layout netlist as extracted. T: the right end of its own track,
    # no longer than the trigger's straps need.
    pin(top, kit, "TopMetal2", "PAD", pad_metal.transformed(pt))
    for net in ("VDD", "VSS"):
        tb = tracks[net]
        w = tb.height()
        for end in (db.Box(tb.left, tb.bottom, tb.left + w, tb.top), db.Box(tb.right - w, tb.bottom, tb.right, tb.top)):
            pin(top, kit, "Metal5", net, end)
        d.rails[net] = tb
    b = tracks["T"]
    pin(top, kit, "Metal3", "T", db.Box(b.right - um(2.0), b.bottom, b.right, b.top))

    # devices
    for pl in d.placed:
        for line in pl.leaf.devices:
            d.devices.append(rename_device(line, pl.name, pl.netmap))
    return d


def _feed_left(d: Design, kit: Kit, lanes: list, lane_y0: int, feed_w: int, plate_w: int,
               pad_metal: db.Box, pad_clear: int) -> db.Trans:
    """The pad left of the row, each diode finger's own lane from the pad's
    edge (route.plan_lanes); returns the pad's placement."""
    spec, g = d.spec, d.kit.rule_dbu("grid")
    x_pe = -pad_clear                                 # the pad's right edge
    # the header (lanes beyond the pad's edge start from it) at least the
    # kit's TopMetal2 exit length from the pad (Pad.fR) wide
    header_w = max(um(spec.pad_bus_um), um(kit.rule("Pad_fR")) + um(1.0))
    # a long row's far drops (up through the stacked lanes) can take more R
    # than the nearest finger can be given: the feed then widens, step by step
    for k in range(4):
        try:
            planned = plan_lanes(kit, lanes, x_pe, lane_y0, um(spec.pad_bus_um), feed_w,
                                 pad_metal.height(), header_w, plate_w)
            break
        except TooNearThePad:
            if k == 3:
                raise
            feed_w *= 2
            for ln in lanes:
                ln.cut = 0
    d.routes["PAD"] = draw_lanes(d.top, kit, planned, x_pe, feed_w, um(1.0), header_w, pad_metal.height(),
                                 plate_w)
    d.lanes = planned
    py = pad_bottom(kit, planned, pad_metal.height()) - pad_metal.bottom
    return db.Trans(db.Vector(x_pe - pad_metal.right, py))


def _feed_above(d: Design, kit: Kit, lanes: list, lane_y0: int, feed_w: int, plate_w: int,
                pad_metal: db.Box, pad_clear: int) -> db.Trans:
    """The pad above the row, centred on the diode fingers' span: each
    finger's stub rises into a TopMetal2 header under the pad, a neck joins
    the header to the pad's bottom edge (at least the kit's exit length
    Pad.fR tall, and tall enough to hold the pad's opening Pad.d1R plus a
    margin above every cell under it); returns the pad's placement."""
    spec, g = d.spec, d.kit.rule_dbu("grid")
    header_h = um(spec.pad_bus_um)
    neck_h = um(kit.rule("Pad_fR")) + um(1.0)
    planned, hdr = plan_header(kit, lanes, lane_y0, header_h, feed_w, pad_metal.width(), neck_h, plate_w)
    x_lo, x_hi = hdr.pad_x - pad_metal.width() // 2 - pad_clear, hdr.pad_x + pad_metal.width() // 2 + pad_clear
    under = [p.leaf.cell.bbox().transformed(p.trans) for p in d.placed]
    top_under = max((b.top for b in under if b.right > x_lo and b.left < x_hi), default=hdr.top)
    pad_y = max(hdr.top + neck_h, top_under + pad_clear)
    pad_y += (-pad_y) % g
    hdr.neck_h = pad_y - hdr.top
    r_neck = sheet_and_via_r(kit)[0]["TopMetal2"] * hdr.neck_h / hdr.neck_w
    for ln in planned:
        ln.r_est = [r + r_neck for r in ln.r_est]
    d.routes["PAD"] = draw_header(d.top, kit, planned, hdr, feed_w, um(1.0), plate_w)
    d.lanes = planned
    return db.Trans(db.Vector(hdr.pad_x - pad_metal.center().x, pad_y - pad_metal.bottom))


def _box(b: db.Box) -> list[int]:
    return [b.left, b.bottom, b.right, b.top]


def pin(cell: db.Cell, kit: Kit, metal: str, net: str, box: db.Box, at: db.Point | None = None) -> None:
    """A pin: its shape on <metal>.pin and its text (where the kit's LVS reads
    it) at `at`, default the shape's centre."""
    from .route import label
    li = kit.layer(f"{metal}.pin")
    cell.shapes(cell.layout().layer(li.layer, li.datatype)).insert(box)
    label(cell, kit, metal, net, at or box.center())


def area_share(d: Design) -> tuple[float, int, int]:
    """The leaf-cell instances' bounding boxes (everything in d.placed), merged
    so overlaps count once, over the top cell's bounding box. Returns
    (share, cells' area, top bbox area), areas in dbu^2."""
    cells = db.Region()
    for p in d.placed:
        cells.insert(p.leaf.cell.bbox().transformed(p.trans))
    top = d.top.bbox()
    if top.empty() or top.area() == 0:
        raise ValueError(f"{d.spec.design}: the top cell is empty, no area share")
    if cells.is_empty():
        raise ValueError(f"{d.spec.design}: no leaf cell placed, no area share")
    a = cells.merged().area()
    return a / top.area(), a, top.area()


def write_views(d: Design, out: Path) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{d.spec.design}.gds"
    sp = out / f"{d.spec.design}.spice"
    d.layout.write(str(gds))
    sp.write_text(d.spice())
    bb = d.top.bbox()
    share, cells_a, top_a = area_share(d)
    info = {
        "design": d.spec.design,
        "gds": str(gds), "spice": str(sp),
        "bbox_um": [bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000],
        "area_share": {"cells_um2": cells_a * 1e-6, "bbox_um2": top_a * 1e-6, "share": share,
                       "what": "leaf-cell instances' bounding boxes, merged, over the top cell's bounding box"},
        "instances": [{"name": p.name, "kind": p.kind, "cell": p.leaf.cell.name,
                       "at_um": [p.trans.disp.x / 1000, p.trans.disp.y / 1000],
                       "bbox_um": [v / 1000 for v in _box(p.leaf.cell.bbox().transformed(p.trans))]}
                      for p in d.placed],
        "order": [p.name for p in d.placed if p.kind in ("clamp", "diode")],
        "devices": len(d.devices),
        "straps": d.routes,
        "rails_um": {net: [c / 1000 for c in _box(b)] for net, b in d.rails.items()},
        "paths": {k: {f: {"r_est_ohm": v["r_est_ohm"], "ports_um": [[c / 1000 for c in b] for b in v["ports"]]}
                      for f, v in fs.items()} for k, fs in d.paths.items()},
    }
    (out / "compile.json").write_text(json.dumps(info, indent=1))
    return info


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="ziguard.compile", description=__doc__.splitlines()[0])
    ap.add_argument("spec")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        spec = load_spec(a.spec)
    except (ValueError, TypeError, KitError) as e:
        print(_one_line(e), file=sys.stderr)          # starts with the design file's path
        return 1
    try:
        d = build(spec)
        info = write_views(d, Path(a.out))
    except (ValueError, TypeError, KitError) as e:
        print(f"compile: {_one_line(e)}", file=sys.stderr)
        return 1
    print(f"compile: {info['design']}: {info['devices']} devices, order {' '.join(info['order'])}, "
          f"bbox {info['bbox_um']} um, cells {info['area_share']['share'] * 100:.1f} % of it "
          f"-> {info['gds']}, {info['spice']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
