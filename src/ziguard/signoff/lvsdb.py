"""The kit's KLayout LVS result as the extraction reads it: the flattened
layout, the .lvsdb's nets, devices and terminal shapes, the kit's layers
identified in it by geometry, and the pin texts.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from ..kit import Kit
from ..stack import METALS, VIAS

# Magic planes (kit tech file) -> the kit metal whose net a tile on that plane belongs to
PLANE_METAL = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
               "metal5": "Metal5", "metal6": "TopMetal1", "metal7": "TopMetal2"}
FRONT_PLANES = {"active", "poly", "well", "dwell"}
# device terminals that connect through the substrate or a well, not a route: no series R
BULK_TERMINALS = {"sg13_lv_nmos": {"B"}, "sg13_lv_pmos": {"B"}, "sg13_hv_nmos": {"B"},
                  "sg13_hv_pmos": {"B"}, "rppd": {"rppd_sub"}, "rsil": {"rsil_sub"},
                  "rhigh": {"rhigh_sub"}, "dantenna": {"A"}, "dpantenna": {"C"}}


class ExtractError(RuntimeError):
    """Extraction cannot give a trustworthy figure."""


def flatten_gds(gds: str | Path, out: str | Path, cell: str | None = None) -> str:
    """Write a flat copy of `cell` (default: the single top cell); return its name."""
    ly = db.Layout()
    ly.read(str(gds))
    if cell:
        top = ly.cell(cell)
        if top is None:
            raise ExtractError(f"{gds}: no cell {cell!r}")
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise ExtractError(f"{gds}: {len(tops)} top cells; name one")
        top = tops[0]
    top.flatten(-1, True)
    keep = top.cell_index()
    for c in [c.cell_index() for c in ly.each_cell() if c.cell_index() != keep]:
        if ly.is_valid_cell_index(c):
            ly.delete_cell(c)
    ly.write(str(out))
    return top.name




class LvsDb:
    """The kit's LVS result: nets, devices, and layers found by geometry."""

    def __init__(self, lvsdb: str | Path, flat_gds: str | Path, kit: Kit, cell: str | None = None):
        self.path = Path(lvsdb)
        if not self.path.is_file():
            raise ExtractError(f"LVS database missing: {lvsdb}")
        self.l2n = db.LayoutVsSchematic()
        try:
            self.l2n.read(str(self.path))
        except Exception as e:  # noqa: BLE001
            raise ExtractError(f"cannot read {lvsdb}: {e}") from e
        nl = self.l2n.netlist()
        tops = [c for c in nl.each_circuit_top_down()]
        if not tops:
            raise ExtractError(f"{lvsdb}: empty netlist")
        self.circuit = nl.circuit_by_name(cell) if cell else tops[0]
        if self.circuit is None:
            raise ExtractError(f"{lvsdb}: no circuit {cell!r}")
        if any(True for _ in self.circuit.each_subcircuit()):
            raise ExtractError(f"{lvsdb}: the top circuit holds subcircuits; run LVS on the "
                               "flattened layout (flatten_gds) so every device is in one circuit")
        self.kit = kit
        self.conn = self._connections(self.path.read_text(errors="replace"))
        self.layers = self._identify(flat_gds)
        for _, cls, tname, _, shapes in self.terminals():
            if tname in BULK_TERMINALS.get(cls, ()):
                self.bulk_layers |= set(shapes)

    @staticmethod
    def _connections(text: str) -> dict[str, set[str]]:
        out: dict[str, set[str]] = {}
        head = text.split("\n X(", 1)[0]
        for m in re.finditer(r"^ C\(([^)]*)\)", head, re.M):
            names = m.group(1).split()
            out.setdefault(names[0], set()).update(names[1:])
        if not out:
            raise ExtractError(f"{'LVS database'}: no connectivity records")
        return out

    def _identify(self, flat_gds) -> dict[str, int]:
        g = db.Layout()
        g.read(str(flat_gds))
        gt = g.top_cells()[0]
        top = self.l2n.internal_top_cell()
        regs = {}
        for li in self.l2n.layer_indexes():
            r = db.Region(top.begin_shapes_rec(li))
            r.merge()
            if not r.is_empty():
                regs[self.l2n.layer_name(li)] = r
        found: dict[str, int] = {}
        byname = {self.l2n.layer_name(li): li for li in self.l2n.layer_indexes()}
        for name in ["Cont", *METALS, *VIAS]:
            L = self.kit.layer(name)
            r = db.Region(gt.begin_shapes_rec(g.layer(L.layer, L.datatype)))
            try:
                P = self.kit.layer(f"{name}.pin")
                r += db.Region(gt.begin_shapes_rec(g.layer(P.layer, P.datatype)))
            except Exception:  # noqa: BLE001  (no pin purpose for vias)
                pass
            r.merge()
            if r.is_empty():
                continue
            cands = [n for n, rr in regs.items() if (rr ^ r).is_empty()]
            if name in VIAS and len(cands) > 1:
                i = VIAS.index(name)
                lo, hi = found.get(METALS[i]), found.get(METALS[i + 1])
                lon = self.l2n.layer_name(lo) if lo is not None else None
                hin = self.l2n.layer_name(hi) if hi is not None else None
                cands = [c for c in cands if lon in self.conn.get(c, ()) and hin in self.conn.get(c, ())]
            if len(cands) != 1:
                raise ExtractError(f"cannot identify layer {name} in the LVS database ({cands})")
            found[name] = byname[cands[0]]
        if "Metal1" not in found or "Cont" not in found:
            raise ExtractError("LVS database has no Metal1 or Cont geometry")
        cont = self.l2n.layer_name(found["Cont"])
        stop = {self.l2n.layer_name(li) for li in found.values()}
        front, todo = set(), [cont]
        while todo:
            for n in self.conn.get(todo.pop(), set()):
                if n not in stop and n not in front:
                    front.add(n)
                    todo.append(n)
        self.front = [byname[n] for n in sorted(front) if n in byname]
        self.bulk_layers = set()
        return found

    def _front_by_area(self) -> list[int]:
        if not hasattr(self, "_front_sorted"):
            self._front_sorted = sorted(self.front, key=lambda li: self.region(li).area())
        return self._front_sorted

    def region(self, li: int) -> db.Region:
        return self.l2n.layer_by_index(li)

    def probe(self, x: int, y: int, plane: str | None) -> str | None:
        """The LVS net at (x, y) dbu on the layer(s) of a Magic plane; None if none.
        Several different nets at one point raise."""
        if plane in PLANE_METAL:
            li = self.layers.get(PLANE_METAL[plane])
            cands = [li] if li is not None else []
        elif plane in FRONT_PLANES:
            # front-end layers overlap (diffusion inside a well inside the
            # substrate): the smallest layer that holds the point names the node
            for li in self._front_by_area():
                n = self.l2n.probe_net(self.region(li), db.Point(x, y))
                if n is not None:
                    return n.expanded_name()
            return None
        else:
            cands = list(self.layers.values()) + self.front
        nets = set()
        for li in cands:
            n = self.l2n.probe_net(self.region(li), db.Point(x, y))
            if n is not None:
                nets.add(n.expanded_name())
        if len(nets) > 1:
            raise ExtractError(f"point ({x},{y}) on {plane}: several LVS nets {sorted(nets)}")
        return nets.pop() if nets else None

    def net(self, name: str) -> db.Net:
        n = self.circuit.net_by_name(name)
        if n is None:
            raise ExtractError(f"LVS has no net {name!r}")
        return n

    def net_region(self, net: db.Net, li: int) -> db.Region:
        return self.l2n.shapes_of_net(net, self.region(li), True)

    def pins(self) -> list[str]:
        return [p.name() for p in self.circuit.each_pin()]

    def terminals(self):
        """(device name, class, terminal name, net name, {layer index: Region}).

        A device that the kit's LVS combined from several drawn ones (parallel
        ESD stripes written with m=N, the gate fingers of one MOS) gets the
        terminal layers' shapes of every one of them: shapes_of_terminal gives
        the first drawn part's only; the others are each combined abstract's
        cell, placed by the device's and the abstract's transformations. Where
        one part's shapes on a layer hold several terminals (a MOS's source and
        drain diffusion), the port finder keeps only the net's own contacts."""
        out = []
        for dname, cls, tname, net, parts in self.terminal_parts():
            shapes = {li: r.dup() for li, r in parts[0][1].items()}
            for _box, more in parts[1:]:
                for li, r in more.items():
                    shapes[li].insert(r)
            out.append((dname, cls, tname, net, shapes))
        return out


    def terminal_parts(self):
        """(device name, class, terminal name, net name, [(part box, {layer index: Region})]):
        each drawn part of a device on its own. The first part's shapes are
        the terminal's own (shapes_of_terminal); a part the kit's LVS combined
        into the device holds its abstract cell's shapes on the same layers,
        which may include another terminal's on a shared layer (the port
        finder keeps only the net's own contacts). The part box is the
        abstract cell's bounding box where it is placed."""
        ly = self.l2n.internal_layout()
        out = []
        for net in self.circuit.each_net():
            for tr in net.each_terminal():
                d = tr.device()
                own = {li: r.dup() for li, r in self.l2n.shapes_of_terminal(tr).items()}
                first = ly.cell(d.device_abstract.cell_index()).bbox().transformed(db.ICplxTrans(d.trans, ly.dbu))
                parts = [(first, own)]
                for ca in d.each_combined_abstract():
                    cell = ly.cell(ca.device_abstract.cell_index())
                    t = db.ICplxTrans(d.trans * ca.trans, ly.dbu)
                    parts.append((cell.bbox().transformed(t),
                                  {li: db.Region(cell.begin_shapes_rec(li)).transformed(t) for li in own}))
                out.append((d.expanded_name(), d.device_class().name, tr.terminal_def().name,
                            net.expanded_name(), parts))
        return out


def _labels(flat_gds: Path, kit: Kit) -> list[tuple[str, str, db.Point]]:
    ly = db.Layout()
    ly.read(str(flat_gds))
    top = ly.top_cells()[0]
    out = []
    for m in METALS:
        L = kit.pin_text_layer(m)
        li = ly.find_layer(L.layer, L.datatype)
        if li is None:
            continue
        for s in top.each_shape(li):
            if s.is_text():
                out.append((s.text_string, m, s.text_pos))
    return out


def pin_shapes(flat_gds: Path, kit: Kit) -> dict[str, list[tuple[str, db.Polygon]]]:
    """Each pin text's net -> the <metal>.pin shapes under its text, as
    (metal, polygon). A pin text with no pin shape under it raises."""
    ly = db.Layout()
    ly.read(str(flat_gds))
    top = ly.top_cells()[0]
    out: dict[str, list[tuple[str, db.Polygon]]] = {}
    for name, metal, p in _labels(flat_gds, kit):
        L = kit.layer(f"{metal}.pin")
        li = ly.find_layer(L.layer, L.datatype)
        hits = []
        if li is not None:
            r = db.Region(top.begin_shapes_rec(li)).merged()
            hits = [poly for poly in r.each() if poly.inside(p) or
                    db.Region(poly).interacting(db.Region(db.Box(p, p).enlarged(1, 1))).count()]
        if not hits:
            raise ExtractError(f"pin {name}: no {metal}.pin shape under its text at {p}")
        out.setdefault(name, []).extend((metal, h) for h in hits)
    return out


# a terminal's contacts lie within this of its device's drawn part (the rppd's
# head contacts sit just past the resistor body the kit's LVS takes as the device)
PART_MARGIN = 1000
PIN_TILE = 500       # dbu: the pin shape is cut in strips this wide, all one node


def pin_tiles(poly: db.Polygon) -> list[db.Polygon]:
    """The pin shape as strips across its longer side. RNetExtractor makes one
    node of a polygon port, at one place in it, not an equipotential: a rail's
    pin as one port would put the rail's own R in every path. Strips, all in
    the pin's node group, make the whole shape one node (a finger's path then
    starts where its strap meets the rail)."""
    b = poly.bbox()
    r = db.Region(poly)
    out = []
    if b.width() >= b.height():
        cuts = [db.Box(x, b.bottom, min(x + PIN_TILE, b.right), b.top) for x in range(b.left, b.right, PIN_TILE)]
    else:
        cuts = [db.Box(b.left, y, b.right, min(y + PIN_TILE, b.top)) for y in range(b.bottom, b.top, PIN_TILE)]
    for c in cuts:
        out += [p for p in (r & db.Region(c)).each()]
    return out
