"""klayout.pex RNetExtractor networks on the nets of the kit's LVS: the metal
stack as its technology, a net's metals and vias, ports at pin shapes and
at device terminals' contacts or plates, and effective resistance.
"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse.linalg import spsolve

from ..kit import Kit
from ..stack import METALS, VIAS, Stack
from .lvsdb import BULK_TERMINALS, ExtractError, LvsDb, _labels


def r_eff(edges: list[tuple[object, object, float]], src: set, dst: set) -> float:
    """Effective resistance between node sets src and dst (each set shorted), other nodes open."""
    if src & dst:
        return 0.0
    idx: dict = {}

    def node(n):
        if n in src:
            n = "__src__"
        elif n in dst:
            n = "__dst__"
        return idx.setdefault(n, len(idx))

    e = [(node(a), node(b), r) for a, b, r in edges]
    s, t = idx.get("__src__"), idx.get("__dst__")
    if s is None or t is None:
        raise ExtractError("R network does not hold both ends")
    # connected component of s
    adj: dict[int, set[int]] = {}
    for a, b, _ in e:
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)
    comp, stack = {s}, [s]
    while stack:
        for m in adj.get(stack.pop(), ()):
            if m not in comp:
                comp.add(m)
                stack.append(m)
    if t not in comp:
        raise ExtractError("R network: the terminal is not connected to the pin")
    order = sorted(comp)
    pos = {n: i for i, n in enumerate(order)}
    # sparse nodal analysis: the node t grounded, 1 A into s; R = v(s)
    rows, cols, vals = [], [], []
    for a, b, r in e:
        if a in pos and b in pos and a != b:
            g = 1.0 / max(r, 1e-9)
            ia, ib = pos[a], pos[b]
            rows += [ia, ib, ia, ib]
            cols += [ia, ib, ib, ia]
            vals += [g, g, -g, -g]
    n = len(order)
    G = sparse.csc_matrix((vals, (rows, cols)), shape=(n, n))
    keep = np.array([i for i in range(n) if order[i] != t])
    Gr = G[keep][:, keep].tocsc()
    I = np.zeros(len(keep))
    k = int(np.searchsorted(keep, pos[s]))
    I[k] = 1.0
    v = spsolve(Gr, I)
    if not np.all(np.isfinite(v)):
        raise ExtractError("R network: singular conductance matrix")
    return float(v[k])



def rx_tech(stack: Stack):
    """klayout.pex's technology for the metal stack: each metal a conductor
    (sheet R, square counting), each via a cut between its two metals (R per
    cut times its area). Returns (tech, {layer name: its id in the tech})."""
    import klayout.pex as pex
    tech = pex.RExtractorTech()
    lid = {n: i for i, n in enumerate(METALS + VIAS, start=1)}
    for m in METALS:
        c = pex.RExtractorTechConductor()
        c.layer, c.resistance = lid[m], stack.rsq[m]
        c.algorithm = pex.Algorithm.SquareCounting
        tech.add_conductor(c)
    for i, v in enumerate(VIAS):
        tv = pex.RExtractorTechVia()
        tv.cut_layer, tv.bottom_conductor, tv.top_conductor = lid[v], lid[METALS[i]], lid[METALS[i + 1]]
        tv.resistance = stack.via_r[v] * stack.via_area[v]     # ohm * um2
        tech.add_via(tv)
    return tech, lid


def net_geo(lvs: LvsDb, netobj, lid: dict) -> dict:
    """The net's metals and vias as the kit's LVS found them, merged, by their
    id in rx_tech's technology."""
    geo = {}
    for n in METALS + VIAS:
        if n in lvs.layers:
            r = lvs.net_region(netobj, lvs.layers[n])
            if not r.is_empty():
                geo[lid[n]] = r.merged()
    return geo


def klayout_star(lvs: LvsDb, flat_gds: Path, stack: Stack, kit: Kit,
                 nets: list[str] | None = None) -> tuple[dict, dict[str, str]]:
    """Star R per net with klayout.pex RNetExtractor: ports at the pin label and at the
    contacts (or plate) of each device terminal. Returns (figures, why-not notes)."""
    import klayout.pex as pex
    tech, lid = rx_tech(stack)
    labels = _labels(flat_gds, kit)
    terms = lvs.terminals()
    figures: dict[str, dict[str, float]] = {}
    whynot: dict[str, str] = {}
    cont_li = lvs.layers["Cont"]
    for netobj in lvs.circuit.each_net():
        name = netobj.expanded_name()
        if nets is not None and name not in nets:
            continue
        geo = net_geo(lvs, netobj, lid)
        if lid["Metal1"] not in geo and not geo:
            continue
        cont = lvs.net_region(netobj, cont_li)
        ports: list[tuple[str, int, list[db.Polygon]]] = []
        for dname, cls, tname, tnet, shapes in terms:
            if tnet != name or tname in BULK_TERMINALS.get(cls, ()):
                continue
            key = f"{dname}.{tname}"
            tr = db.Region()
            for r in shapes.values():
                tr += r
            polys, layer = _terminal_port(lvs, netobj, tr, cont, geo, lid, set(shapes),
                                          tname.lower().endswith("top"))
            if not polys:
                whynot[f"{name}:{key}"] = "no contact or plate of the terminal found on the net"
                continue
            ports.append((key, layer, polys))
        if not ports:
            continue
        pin = [(m, p) for (lab, m, p) in labels if lab == name]
        vports: dict[int, list[db.Point]] = {}
        pports: dict[int, list[db.Polygon]] = {}
        tags: dict[tuple[str, int, int], str] = {}
        if pin:
            m, p = pin[0]
            if lid[m] not in geo or not geo[lid[m]].interacting(db.Region(db.Box(p, p).enlarged(1, 1))).count():
                raise ExtractError(f"pin label {name} is not on its net's {m}")
            vports.setdefault(lid[m], []).append(p)
            tags[("v", lid[m], 0)] = "__pin__"
            center = "__pin__"
        else:
            center = ports[0][0]
        for key, layer, polys in ports:
            for poly in polys:
                lst = pports.setdefault(layer, [])
                tags[("p", layer, len(lst))] = key
                lst.append(poly)
        rx = pex.RNetExtractor(0.001)
        nw = rx.extract(tech, geo, vports, pports)
        edges, groups = [], {}
        for e in nw.each_element():
            edges.append((e.a().object_id(), e.b().object_id(), e.resistance()))
        for nd in nw.each_node():
            t = nd.type()
            if t == pex.RNodeType.VertexPort:
                tag = tags.get(("v", nd.layer(), nd.port_index()))
            elif t == pex.RNodeType.PolygonPort:
                tag = tags.get(("p", nd.layer(), nd.port_index()))
            else:
                continue
            if tag:
                groups.setdefault(tag, set()).add(nd.object_id())
        if center not in groups:
            raise ExtractError(f"RNetExtractor gave no node for the centre of net {name}")
        for key, _, _ in ports:
            if key == center:
                figures.setdefault(name, {})[key] = 0.0
                continue
            if key not in groups:
                raise ExtractError(f"RNetExtractor gave no node for {key} on net {name}")
            try:
                figures.setdefault(name, {})[key] = r_eff(edges, groups[center], groups[key])
            except ExtractError as e:
                raise ExtractError(f"net {name}, terminal {key}: {e}") from None
    return figures, whynot


def _terminal_port(lvs: LvsDb, net, tr: db.Region, cont: db.Region, geo: dict, lid: dict,
                   tr_layers: set[int], top_plate: bool):
    """Polygons where a device terminal enters the metal stack: its plate on a metal
    (MIM plates), else the net's contacts on the terminal's diffusion/poly island."""
    if not any(li in lvs.front for li in tr_layers):
        # a plate terminal (MIM): the top plate on the highest metal over it, the bottom on the lowest
        for m in (reversed(METALS) if top_plate else METALS):
            r = geo.get(lid[m])
            if r is not None:
                hit = r & tr
                if not hit.is_empty():
                    return _polys(hit.decompose_convex()), lid[m]
        return [], 0
    # the terminal's own island, then one step along the LVS connectivity (the rppd
    # head slab -> its poly head), never through substrate or well layers
    grown = tr.sized(1)
    c = db.Region()
    island = db.Region()
    for li in tr_layers:
        island += lvs.net_region(net, li).interacting(grown)
    c = cont.interacting(island)
    if c.is_empty():
        names = {lvs.l2n.layer_name(li) for li in tr_layers}
        near = set()
        for n in names:
            near |= lvs.conn.get(n, set())
        idx = {lvs.l2n.layer_name(li): li for li in lvs.l2n.layer_indexes()}
        for n in sorted(near - names):
            li = idx.get(n)
            if li is None or li in lvs.bulk_layers or li not in lvs.front:
                continue
            island += lvs.net_region(net, li).interacting(grown)
        c = cont.interacting(island)
    m1 = geo.get(lid["Metal1"])
    if c.is_empty() or m1 is None:
        return [], 0
    return _polys((c & m1).each()), lid["Metal1"]


def _polys(items) -> list[db.Polygon]:
    out = []
    for p in items:
        if isinstance(p, db.Polygon):
            out.append(p)
        elif isinstance(p, db.Shape):
            out.append(p.polygon)
        elif isinstance(p, db.SimplePolygon):
            out.append(db.Polygon(p))
        else:
            raise ExtractError(f"unexpected port geometry {type(p).__name__}")
    return out



def check_ratio(name: str, got: float, expect: float, factor: float) -> float:
    """got/expect must lie within [1/factor, factor]; a zero or NaN fails."""
    if not (got > 0 and expect > 0) or math.isnan(got) or math.isnan(expect):
        raise ExtractError(f"{name}: cannot compare {got} with {expect}")
    r = got / expect
    if not (1.0 / factor <= r <= factor):
        raise ExtractError(f"{name}: {got:.4g} vs estimate {expect:.4g} (ratio {r:.3g}, "
                           f"allowed {1 / factor:.3g}..{factor:.3g})")
    return r




def wire_resistance_klayout(stack: Stack, layer: str, w_um: float, l_um: float) -> float:
    """klayout.pex RNetExtractor on a lone straight wire, ports across both ends."""
    import klayout.pex as pex
    from ..kit import um
    tech = pex.RExtractorTech()
    c = pex.RExtractorTechConductor()
    c.layer, c.resistance = 1, stack.rsq[layer]
    c.algorithm = pex.Algorithm.SquareCounting
    tech.add_conductor(c)
    w, l = um(w_um), um(l_um)
    geo = {1: db.Region(db.Box(0, 0, l, w))}
    ports = {1: [db.Polygon(db.Box(0, 0, 1, w)), db.Polygon(db.Box(l - 1, 0, l, w))]}
    nw = pex.RNetExtractor(0.001).extract(tech, geo, {}, ports)
    edges, g = [], {0: set(), 1: set()}
    for e in nw.each_element():
        edges.append((e.a().object_id(), e.b().object_id(), e.resistance()))
    for nd in nw.each_node():
        if nd.type() == pex.RNodeType.PolygonPort:
            g[nd.port_index()].add(nd.object_id())
    return r_eff(edges, g[0], g[1])

