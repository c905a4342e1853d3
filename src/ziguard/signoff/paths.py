"""Path resistance of every finger, by an extraction the router did not make.

klayout.pex RNetExtractor on the flattened GDS, one run per net (PAD, VDD,
VSS): the conductors and vias of the net as the kit's LVS found them, metal
sheet and via cut resistance of the kit's typical stack. Ports: the net's
reference shape (PAD: the pad's TopMetal2, its pin; VDD and VSS: the rail's
whole Metal5 box from compile.json, since the router promises each finger
the same path to the rail; the rail's own R, from the pins at its ends, is
in the post-layout netlist instead) and, per finger, the contacts of the
finger's device terminal on that net (for a device the kit's LVS combined
from several fingers, each finger's own part, told apart by the fingers'
bounding boxes in compile.json). Each path is the effective resistance from
the reference to one finger's terminal with every other finger's terminal
open.

Terminal classes (what a finger conducts in the HBM modes):
  PAD@up     the up-diode's (diodevdd_2kv) stripe, from the pad
  VDD@up     the up-diode's n-well ring (its VDD terminal), from the VDD rail
  PAD@down   the down-diode's (diodevss_2kv) stripe, from the pad
  VSS@down   the down-diode's base ring (its VSS terminal), from the VSS rail
  VDD@clamp  the clamp finger's ballast head on VDD (ballast excluded), from the VDD rail
  VSS@clamp  the clamp finger's sources, from the VSS rail
The outer collector rings (diodevdd on VSS, diodevss on VDD) carry no ESD
current in either mode and are no class.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..kit import Kit
from ..route import CLASS_ORDER
from ..stack import Stack
from .lvsdb import BULK_TERMINALS, PART_MARGIN, ExtractError, LvsDb, pin_shapes, pin_tiles
from .rnet import _terminal_port, net_geo, r_eff, rx_tech

# (instance kind, device class, net) -> class name: the extraction's own
# reading of the router's classes (route.PATH_CLASSES names them by leaf port
# tag; here they are found from the devices the kit's LVS extracted)
CLASSES = {
    ("diode", "diodevdd_2kv", "PAD"): "PAD@up",
    ("diode", "diodevdd_2kv", "VDD"): "VDD@up",
    ("diode", "diodevss_2kv", "PAD"): "PAD@down",
    ("diode", "diodevss_2kv", "VSS"): "VSS@down",
    ("clamp", "rppd", "VDD"): "VDD@clamp",
    ("clamp", "sg13_lv_nmos", "VSS"): "VSS@clamp",
}


def _finger_of(poly: db.Polygon, fingers: list[tuple[str, str, db.Box]]) -> tuple[str, str] | None:
    c = poly.bbox().center()
    for name, kind, box in fingers:
        if box.contains(c):
            return name, kind
    return None


def _paths_from_pin(tech, geo: dict, pin: list[tuple[int, db.Polygon]],
                    groups: dict[tuple[str, str], list[tuple[int, db.Polygon]]], net: str) -> dict:
    """One RNetExtractor run: the pin's polygons (one node) and each group's
    polygons (one node each); returns {group key: effective R from the pin,
    every other group open}."""
    import klayout.pex as pex
    pports: dict[int, list[db.Polygon]] = {}
    tags: dict[tuple[int, int], tuple[str, str]] = {}
    for key, items in [(("__pin__", ""), pin)] + list(groups.items()):
        for layer, poly in items:
            lst = pports.setdefault(layer, [])
            tags[(layer, len(lst))] = key
            lst.append(poly)
    nw = pex.RNetExtractor(0.001).extract(tech, geo, {}, pports)
    edges, nodes = [], {}
    for e in nw.each_element():
        edges.append((e.a().object_id(), e.b().object_id(), e.resistance()))
    for nd in nw.each_node():
        if nd.type() == pex.RNodeType.PolygonPort:
            tag = tags.get((nd.layer(), nd.port_index()))
            if tag:
                nodes.setdefault(tag, set()).add(nd.object_id())
    if not nodes.get(("__pin__", "")):
        raise ExtractError(f"RNetExtractor gave no node for the pin of {net}")
    out = {}
    for key in groups:
        if key not in nodes:
            raise ExtractError(f"RNetExtractor gave no node for {key[1]} ({key[0]}) on {net}")
        try:
            out[key] = r_eff(edges, nodes[("__pin__", "")], nodes[key])
        except ExtractError as e:
            raise ExtractError(f"{key[0]} {key[1]}: {e}") from None
    return out


def part_boxes(lvs: LvsDb) -> dict[str, list[db.Box]]:
    """Each LVS device -> the bounding boxes of its drawn parts (a device the
    kit's LVS combined from several: each of them)."""
    ly = lvs.l2n.internal_layout()
    out: dict[str, list[db.Box]] = {}
    for d in lvs.circuit.each_device():
        parts = [(d.trans, d.device_abstract)]
        parts += [(d.trans * ca.trans, ca.device_abstract) for ca in d.each_combined_abstract()]
        out[d.expanded_name()] = [ly.cell(ab.cell_index()).bbox().transformed(db.ICplxTrans(t, ly.dbu))
                                  for t, ab in parts]
    return out


def device_parts(lvs: LvsDb, fingers: list[tuple[str, str, db.Box]]) -> dict[str, dict[str, int]]:
    """Each LVS device -> {finger: how many of its drawn parts lie in that
    finger}; a device the kit's LVS combined from parts in several fingers
    (the ESD diodes, written with m=N) is split by it in the post-layout
    netlist. Parts outside every finger are counted under ""."""
    out: dict[str, dict[str, int]] = {}
    for dname, boxes in part_boxes(lvs).items():
        cnt: dict[str, int] = {}
        for b in boxes:
            name = next((f for f, _, fb in fingers if fb.contains(b.center())), "")
            cnt[name] = cnt.get(name, 0) + 1
        out[dname] = cnt
    return out


def finger_paths(lvs: LvsDb, flat_gds: Path, stack: Stack, kit: Kit,
                 instances: list[dict], router: dict, rails: dict | None = None) -> dict:
    """Two figures per finger and class, each an effective R from the pin
    with every other finger open:
      terminal  to the contacts of the finger's device terminal (the whole
                path the ESD current takes to the device)
      port      to the finger's port shapes of the class (compile.json's
                `paths`: where the router hands over to the leaf), the part
                the router drew and estimated
    `instances`: compile.json's instance list (name, kind, bbox_um);
    `router`: compile.json's `paths` ({class: {finger: {r_est_ohm, ports_um}}});
    `rails`: compile.json's `rails_um` ({net: [x0, y0, x1, y1]}): a rail's
    whole Metal5 box is the reference of its net's paths (the router's promise
    is the same path to the rail; the pins are at the rail's ends, and the
    rail's own R is in the post-layout netlist, not in these figures). A net
    with no rail is referred to its pin shapes (PAD: the pad).
    Raises when a finger of a class has no path, or a class of the router's
    has no terminal here (or the other way round)."""
    fingers = [(i["name"], i["kind"], db.Box(*(round(v * 1000) for v in i["bbox_um"])))
               for i in instances if i["kind"] in ("clamp", "diode")]
    if not fingers:
        raise ExtractError("compile.json lists no finger instances")
    tech, lid = rx_tech(stack)
    pins = pin_shapes(flat_gds, kit)
    terms = lvs.terminals()
    cont_li = lvs.layers["Cont"]
    nets = sorted({n for (_, _, n) in CLASSES})
    term_r: dict[str, dict[str, float]] = {}
    dev_terms: dict[str, dict[str, dict[str, str]]] = {}    # device -> finger -> terminal -> class
    boxes_of = part_boxes(lvs)
    port_r: dict[str, dict[str, float]] = {}
    contacts: dict[str, dict[str, int]] = {}
    for name in nets:
        netobj = lvs.net(name)
        geo = net_geo(lvs, netobj, lid)
        if rails and name in rails:
            ref = [("Metal5", db.Polygon(db.Box(*(round(v * 1000) for v in rails[name]))))]
        elif name in pins:
            ref = pins[name]
        else:
            raise ExtractError(f"net {name} has no pin shape and no rail")
        pin = []
        for metal, poly in ref:
            if lid[metal] not in geo or not geo[lid[metal]].interacting(db.Region(poly)).count():
                raise ExtractError(f"reference shape of {name} on {metal} is not on the net's metal")
            pin += [(lid[metal], t) for t in pin_tiles(poly)]
        # terminal ports: each finger's contacts of its device terminal on this net
        cont = lvs.net_region(netobj, cont_li)
        groups: dict[tuple[str, str], list] = {}
        for dname, cls, tname, tnet, shapes in terms:
            if tnet != name or tname in BULK_TERMINALS.get(cls, ()):
                continue          # a MOS bulk or a resistor's body tie carries no path
            tr = db.Region()
            for r in shapes.values():
                tr += r
            polys, layer = _terminal_port(lvs, netobj, tr, cont, geo, lid, set(shapes), False)
            own = [b.enlarged(PART_MARGIN, PART_MARGIN) for b in boxes_of[dname]]
            for poly in polys:
                if not any(b.contains(poly.bbox().center()) for b in own):
                    continue          # another device's contact on the same island
                f = _finger_of(poly, fingers)
                klass = CLASSES.get((f[1], cls, name)) if f else None
                if klass:
                    groups.setdefault((klass, f[0]), []).append((layer, poly))
                    dev_terms.setdefault(dname, {}).setdefault(f[0], {})[tname] = klass
        for key, v in _paths_from_pin(tech, geo, pin, groups, name).items():
            term_r.setdefault(key[0], {})[key[1]] = v
            contacts.setdefault(key[0], {})[key[1]] = len(groups[key])
        # port ports: the router's class port shapes on Metal2, each one node
        pgroups: dict[tuple[str, str], list] = {}
        for klass, fs in router.items():
            if not klass.startswith(name + "@"):
                continue
            for finger, v in fs.items():
                for b in v["ports_um"]:
                    box = db.Box(*(round(c * 1000) for c in b))
                    pgroups.setdefault((klass, finger), []).extend(
                        (lid["Metal2"], t) for t in pin_tiles(db.Polygon(box)))
        for key, v in _paths_from_pin(tech, geo, pin, pgroups, name).items():
            port_r.setdefault(key[0], {})[key[1]] = v
    for klass in CLASS_ORDER:
        kind = "clamp" if klass.endswith("@clamp") else "diode"
        names = [f[0] for f in fingers if f[1] == kind]
        for what, got in (("device terminal", term_r.get(klass, {})), ("router's port", port_r.get(klass, {}))):
            missing = [n for n in names if n not in got]
            if names and missing:
                raise ExtractError(f"{klass}: no {what} found for finger(s) {missing}")
    return {"terminal_ohm": {k: term_r[k] for k in CLASS_ORDER if k in term_r},
            "port_ohm": {k: port_r[k] for k in CLASS_ORDER if k in port_r},
            "router_ohm": {k: {f: v["r_est_ohm"] for f, v in router[k].items()}
                           for k in CLASS_ORDER if k in router},
            "contacts": {k: contacts[k] for k in CLASS_ORDER if k in contacts},
            "devices": _devices(lvs, fingers, dev_terms)}


def _devices(lvs: LvsDb, fingers, dev_terms: dict) -> dict:
    """Per LVS device with a class terminal: per finger its number of parts
    (m) and which of its terminals are of which class. A device with parts
    in a finger but no class terminal found there raises."""
    parts = device_parts(lvs, fingers)
    out = {}
    for dname, fs in sorted(dev_terms.items()):
        cnt = parts.get(dname, {})
        if set(cnt) != set(fs):
            raise ExtractError(f"device {dname}: parts in {sorted(cnt)}, class terminals in {sorted(fs)}")
        out[dname] = {f: {"m": cnt[f], "terminals": fs[f]} for f in sorted(fs)}
    return out


PATHS_WHAT = ("Path R per finger and class, klayout.pex RNetExtractor on the flattened layout (metal "
              "sheet and via cut R of the kit's typical stack), from the reference shape (the pad's "
              "TopMetal2 for PAD; for VDD and VSS the rail's whole Metal5 box: the router's promise "
              "is the same path to the rail, whose own R is in the post-layout netlist) with every "
              "other finger open: 'terminal' to the contacts of the finger's device terminal, 'port' "
              "to the finger's port shapes of the class (where the router hands over to the leaf); "
              "'router' is the router's own estimate of the port path (compile.json).")


def spread(values: dict[str, float]) -> float:
    """(largest - smallest) / smallest of a class's paths."""
    if len(values) < 2:
        raise ExtractError(f"fewer than two fingers to compare ({sorted(values)})")
    lo, hi = min(values.values()), max(values.values())
    if not lo > 0:
        raise ExtractError(f"a path of {lo} ohm")
    return (hi - lo) / lo


def summary_lines(paths: dict) -> list[str]:
    out = []
    for klass, v in paths["terminal_ohm"].items():
        rt = paths["router_ohm"].get(klass, {})
        pt = paths["port_ohm"].get(klass, {})
        lo = min(v, key=v.get)
        hi = max(v, key=v.get)
        line = (f"path {klass}: to the terminal {v[lo]:.4g} ({lo}) .. {v[hi]:.4g} ohm ({hi})")
        if len(v) >= 2:
            line += f", spread {spread(v) * 100:.2f} %"
        if pt and rt:
            dev = max(abs(rt[f] / pt[f] - 1) for f in pt if f in rt)
            line += f"; router's estimate of the port path within {dev * 100:.1f} % of the extraction"
        out.append(line)
    return out


def router_verdict(paths: dict, spread_max: float, estimate_within: float) -> tuple[bool, list[str]]:
    """Row router_equal_resistance: met when, in every class, the spread of
    the paths to the terminals and the spread of the paths to the ports are
    each at most spread_max, and the router's estimate of every port path is
    within estimate_within of the extraction (either side). Each class must
    have two fingers or more to compare; a class of the router's without an
    extraction (or the other way round) is not met."""
    ok = True
    lines = []
    for sec in ("terminal_ohm", "port_ohm", "router_ohm"):
        if not isinstance(paths.get(sec), dict) or not paths[sec]:
            return False, [f"router_equal_resistance: NOT MET: no {sec} in the extraction report"]
    classes = set(paths["terminal_ohm"]) | set(paths["port_ohm"]) | set(paths["router_ohm"])
    for klass in [c for c in CLASS_ORDER if c in classes] + sorted(classes - set(CLASS_ORDER)):
        term = paths["terminal_ohm"].get(klass, {})
        port = paths["port_ohm"].get(klass, {})
        est = paths["router_ohm"].get(klass, {})
        why = []
        if not (set(term) == set(port) == set(est)) or len(term) < 2:
            why.append(f"fingers differ or fewer than two: terminal {sorted(term)}, port {sorted(port)}, "
                       f"router {sorted(est)}")
            ok = False
            lines.append(f"  {klass}: NOT MET: " + "; ".join(why))
            continue
        st, sp = spread(term), spread(port)
        devs = {f: est[f] / port[f] - 1 for f in port}
        worst = max(devs, key=lambda f: abs(devs[f]))
        if st > spread_max:
            why.append(f"terminal spread {st * 100:.2f} % > {spread_max * 100:g} %")
        if sp > spread_max:
            why.append(f"port spread {sp * 100:.2f} % > {spread_max * 100:g} %")
        if abs(devs[worst]) > estimate_within:
            why.append(f"router's estimate of {worst} off by {devs[worst] * 100:+.1f} % (limit "
                       f"{estimate_within * 100:g} %)")
        ok = ok and not why
        lo, hi = min(term, key=term.get), max(term, key=term.get)
        lines.append(f"  {klass}: terminal {term[lo]:.4g} ({lo}) .. {term[hi]:.4g} ohm ({hi}), spread "
                     f"{st * 100:.2f} %; port spread {sp * 100:.2f} %; router's estimate at most "
                     f"{devs[worst] * 100:+.1f} % off ({worst})" + (": NOT MET: " + "; ".join(why) if why else ""))
    head = (f"router_equal_resistance (spread at most {spread_max * 100:g} % per class, the router's "
            f"estimate within {estimate_within * 100:g} %): {'MET' if ok else 'NOT MET'}")
    return ok, [head] + lines
