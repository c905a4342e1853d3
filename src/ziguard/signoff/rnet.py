"""klayout.pex RNetExtractor networks on the nets of the kit's LVS: the metal
stack as its technology, a net's metals and vias, ports at pin shapes and
at device terminals' contacts or plates, and effective resistance.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse.linalg import spsolve

from ..stack import METALS, VIAS, Stack
from .lvsdb import BULK_TERMINALS, PART_MARGIN, ExtractError, LvsDb, pin_tiles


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



CONT_BOTTOM = "Cont.bottom"      # the device side of each contact: a port, one node per cut


def rx_tech(stack: Stack):
    """klayout.pex's technology for the metal stack: each metal a conductor
    (sheet R, square counting), each via a cut between its two metals (R per
    cut times its area), and the contact: a cut (the stack's contact R per
    cut times its area) between each contact's own bottom (CONT_BOTTOM, the
    terminal side, where device ports sit) and Metal1. Returns (tech,
    {layer name: its id in the tech})."""
    import klayout.pex as pex
    tech = pex.RExtractorTech()
    lid = {n: i for i, n in enumerate(METALS + VIAS + [CONT_BOTTOM, "Cont"], start=1)}
    for m in METALS + [CONT_BOTTOM]:
        c = pex.RExtractorTechConductor()
        # a contact's bottom is one port node per cut: its sheet R never enters a path
        c.layer, c.resistance = lid[m], stack.rsq[m] if m in stack.rsq else stack.rsq["Metal1"]
        c.algorithm = pex.Algorithm.SquareCounting
        tech.add_conductor(c)
    for i, v in enumerate(VIAS):
        tv = pex.RExtractorTechVia()
        tv.cut_layer, tv.bottom_conductor, tv.top_conductor = lid[v], lid[METALS[i]], lid[METALS[i + 1]]
        tv.resistance = stack.via_r[v] * stack.via_area[v]     # ohm * um2
        tech.add_via(tv)
    tv = pex.RExtractorTechVia()
    tv.cut_layer, tv.bottom_conductor, tv.top_conductor = lid["Cont"], lid[CONT_BOTTOM], lid["Metal1"]
    tv.resistance = stack.cont_r * stack.cont_area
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


@dataclass
class Network:
    """A net's extracted R network reduced onto its ports: `ports` the
    port keys ("pin:0", "pin:1", ... in the order of the pin shapes, then
    device terminals "<device>.<terminal>" or, for a device drawn in several
    instances, "<device>.<terminal>@<instance>"), `resistors` (a, b, ohm)
    between ports, `alias` a port whose contacts are another's (the same
    diffusion) -> that port, `nodes` the extractor's node count."""
    net: str
    ports: list[str]
    resistors: list[tuple[str, str, float]]
    alias: dict[str, str]
    nodes: int

    def pins(self) -> list[str]:
        return [k for k in self.ports if k.startswith("pin:")]

    def r(self, src: list[str], dst: list[str]) -> float:
        """Effective R from the ports `src` (shorted) to the ports `dst`
        (shorted), every other port open."""
        return r_eff(self.resistors, {self.alias.get(s, s) for s in src}, {self.alias.get(d, d) for d in dst})

    def of_terminal(self, key: str) -> list[str]:
        """The ports of device terminal `key` ("<device>.<terminal>"): its own,
        or its parts' in each instance ("<key>@<instance>")."""
        return [k for k in self.ports + list(self.alias) if k == key or k.startswith(key + "@")]

    def as_dict(self) -> dict:
        return {"net": self.net, "ports": self.ports, "resistors": [list(r) for r in self.resistors],
                "alias": self.alias, "nodes": self.nodes}

    @classmethod
    def from_dict(cls, d: dict) -> "Network":
        try:
            res = [(str(a), str(b), float(r)) for a, b, r in d["resistors"]]
            return cls(str(d["net"]), [str(p) for p in d["ports"]], res,
                       {str(k): str(v) for k, v in d["alias"].items()}, int(d["nodes"]))
        except (KeyError, TypeError, ValueError, AttributeError) as e:
            raise ExtractError(f"network section garbled: {e!r}") from None


# a reduced conductance below this share of the network's largest is left out
# (its current is that share of the strongest path's or less)
KRON_FLOOR = 1e-9


def kron_reduce(net: str, edges: list[tuple[int, int, float]], groups: dict[str, set]) -> Network:
    """The network of `edges` (node, node, ohm) reduced onto `groups` (port
    key -> its nodes, shorted): the Schur complement of the nodal conductance
    matrix on the ports (exact at DC; every reduced conductance is positive).
    Ports that share a node are one (the later an alias of the earlier). A
    port on no edge, or ports in pieces of the net that no metal joins,
    raise ExtractError; an element of infinite ohm is an open and is left
    out, one of zero, negative or no number raises."""
    from scipy.sparse.csgraph import connected_components
    from scipy.sparse.linalg import splu
    keys = list(groups)
    owner: dict = {}
    alias: dict[str, str] = {}
    for k in keys:
        for n in groups[k]:
            o = owner.get(n)
            if o is None:
                owner[n] = k
            elif o != k and k not in alias:
                alias[k] = alias.get(o, o)
    ports = [k for k in keys if k not in alias]
    for k in ports:
        if not groups[k]:
            raise ExtractError(f"net {net}: port {k} has no node")
    idx: dict = {}
    for i, k in enumerate(ports):
        idx[("port", k)] = i
    nid: dict = {}

    def node(n) -> int:
        k = owner.get(n)
        if k is not None:
            return idx[("port", alias.get(k, k))]
        if n not in nid:
            nid[n] = len(ports) + len(nid)
        return nid[n]

    rows, cols, vals = [], [], []
    for a, b, r in edges:
        ia, ib = node(a), node(b)
        if ia == ib:
            continue
        if r == math.inf:
            continue            # an open (klayout.pex writes one where two shapes meet at a point)
        if not (r > 0 and math.isfinite(r)):
            raise ExtractError(f"net {net}: an extracted resistor of {r} ohm")
        g = 1.0 / r
        rows += [ia, ib, ia, ib]
        cols += [ia, ib, ib, ia]
        vals += [g, g, -g, -g]
    n = len(ports) + len(nid)
    G = sparse.csr_matrix((vals, (rows, cols)), shape=(n, n))
    ncomp, lab = connected_components(G, directed=False)
    comp_of_ports = {int(lab[i]) for i in range(len(ports))}
    if len(comp_of_ports) > 1:
        pieces: dict[int, list[str]] = {}
        for i, k in enumerate(ports):
            pieces.setdefault(int(lab[i]), []).append(k)
        raise ExtractError(f"net {net}: ports in {len(pieces)} pieces that no metal joins: "
                           + "; ".join(str(sorted(v)[:6]) for v in pieces.values()))
    keep = np.flatnonzero(lab == lab[0]) if n else np.array([], dtype=int)
    P = np.arange(len(ports))
    I = np.array([i for i in keep if i >= len(ports)], dtype=int)
    Gc = G.tocsc()
    Gpp = Gc[P][:, P].toarray()
    if len(I):
        Gii = Gc[I][:, I].tocsc()
        Gip = Gc[I][:, P].toarray()
        X = splu(Gii).solve(Gip)
        Gred = Gpp - Gc[P][:, I].toarray() @ X
    else:
        Gred = Gpp
    if not np.all(np.isfinite(Gred)):
        raise ExtractError(f"net {net}: the reduction gave no finite conductances")
    off = -Gred.copy()
    np.fill_diagonal(off, 0.0)
    gmax = off.max() if off.size else 0.0
    res = []
    for i in range(len(ports)):
        for j in range(i + 1, len(ports)):
            g = 0.5 * (off[i, j] + off[j, i])
            if g > KRON_FLOOR * gmax:
                res.append((ports[i], ports[j], 1.0 / g))
    if len(ports) > 1 and not res:
        raise ExtractError(f"net {net}: no conductance between its {len(ports)} ports")
    return Network(net, ports, res, alias, n)


def _pin_order(items: list[tuple[str, db.Polygon]]) -> list[tuple[str, db.Polygon]]:
    return sorted(items, key=lambda mp: (mp[1].bbox().left, mp[1].bbox().bottom))


def net_networks(lvs: LvsDb, pins: dict, stack: Stack, instances: list[dict] | None = None,
                 nets: list[str] | None = None) -> tuple[dict[str, Network], dict[str, str], dict]:
    """Every net's R network, klayout.pex RNetExtractor on the net's metals and
    vias as the kit's LVS found them (the stack's sheet, via and contact R),
    reduced onto its ports: each of its declared pin shapes (`pins`,
    lvsdb.pin_shapes) a port of its own, cut in strips that are one node;
    each device terminal on the net a port at the bottom of its contacts (so
    the contact R is in the path; poly contacts, of a MOS gate or a
    resistor's head, take the stack's diffusion-contact R too; the
    post-layout netlist sets the resistors' postsim=1, which takes the
    contact share out of their model's head R) or at its plate (MIM); a device that the
    kit's LVS combined from parts in several instances of compile.json's
    `instances` (the ESD stripes of several diode fingers) one port per
    instance. Substrate and well terminals (MOS bulk, resistor body tie,
    antenna anode) are no ports. Returns ({net: Network}, {"net:terminal":
    why it has no port}, {device: {instance: parts}} for the devices split by
    instance)."""
    import klayout.pex as pex
    tech, lid = rx_tech(stack)
    boxes = [(i["name"], db.Box(*(round(v * 1000) for v in i["bbox_um"]))) for i in (instances or [])]

    def instance_of(b: db.Box) -> str:
        c = b.center()
        return next((name for name, box in boxes if box.contains(c)), "")

    parts = lvs.terminal_parts()
    splits: dict[str, dict[str, int]] = {}
    for dname, _cls, _t, _n, plist in parts:
        cnt: dict[str, int] = {}
        for box, _ in plist:
            f = instance_of(box)
            cnt[f] = cnt.get(f, 0) + 1
        if len(cnt) > 1:
            splits[dname] = cnt
    out: dict[str, Network] = {}
    whynot: dict[str, str] = {}
    cont_li = lvs.layers["Cont"]
    for netobj in lvs.circuit.each_net():
        name = netobj.expanded_name()
        if nets is not None and name not in nets:
            continue
        geo = net_geo(lvs, netobj, lid)
        if not geo:
            continue
        cont = lvs.net_region(netobj, cont_li)
        groups: dict[str, list[tuple[int, db.Polygon]]] = {}
        for i, (metal, poly) in enumerate(_pin_order(pins.get(name, []))):
            if lid[metal] not in geo or not geo[lid[metal]].interacting(db.Region(poly)).count():
                raise ExtractError(f"pin shape {i} of {name} on {metal} is not on the net's metal")
            groups[f"pin:{i}"] = [(lid[metal], tp) for tp in pin_tiles(poly)]
        contacts = db.Region()
        for dname, cls, tname, tnet, plist in parts:
            if tnet != name or tname in BULK_TERMINALS.get(cls, ()):
                continue
            split = dname in splits
            for box, shapes in plist:
                key = f"{dname}.{tname}" + (f"@{instance_of(box)}" if split else "")
                tr = db.Region()
                for r in shapes.values():
                    tr += r
                polys, layer = _terminal_port(lvs, netobj, tr, cont, geo, lid, set(shapes),
                                              tname.lower().endswith("top"))
                if len(plist) > 1:
                    own = box.enlarged(PART_MARGIN, PART_MARGIN)
                    polys = [p for p in polys if own.contains(p.bbox().center())]
                if layer == lid["Metal1"]:
                    layer = lid[CONT_BOTTOM]
                    for p in polys:
                        contacts.insert(p)
                groups.setdefault(key, [])
                seen = {(lay, p) for lay, p in groups[key]}
                groups[key] += [(layer, p) for p in polys if (layer, p) not in seen]
        for key in [k for k, v in groups.items() if not v]:
            whynot[f"{name}:{key}"] = "no contact or plate of the terminal found on the net"
            del groups[key]
        if len(groups) < 2:
            continue
        if not contacts.is_empty():
            contacts.merge()
            geo[lid[CONT_BOTTOM]] = contacts
            geo[lid["Cont"]] = contacts
        pports: dict[int, list[db.Polygon]] = {}
        tags: dict[tuple[int, int], str] = {}
        for key, items in groups.items():
            for layer, poly in items:
                lst = pports.setdefault(layer, [])
                tags[(layer, len(lst))] = key
                lst.append(poly)
        nw = pex.RNetExtractor(0.001).extract(tech, geo, {}, pports)
        edges = [(e.a().object_id(), e.b().object_id(), e.resistance()) for e in nw.each_element()]
        nodes: dict[str, set] = {k: set() for k in groups}
        for nd in nw.each_node():
            if nd.type() == pex.RNodeType.PolygonPort:
                tag = tags.get((nd.layer(), nd.port_index()))
                if tag:
                    nodes[tag].add(nd.object_id())
        missing = [k for k, v in nodes.items() if not v]
        if missing:
            raise ExtractError(f"RNetExtractor gave no node for {missing} on net {name}")
        out[name] = kron_reduce(name, edges, nodes)
    return out, whynot, splits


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
    # the terminal's own island and one step along the LVS connectivity, never
    # through substrate or well layers: the rppd head slab -> its poly head;
    # an ESD diode's terminal (a 1 um marker the kit's deck draws on its
    # stripe or ring) -> the whole stripe or ring diffusion, all of whose
    # contacts carry its current
    grown = tr.sized(1)
    island = db.Region()
    for li in tr_layers:
        island += lvs.net_region(net, li).interacting(grown)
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

