"""Reading the device-under-test subcircuit: finding the clamp devices and
putting an ammeter in series with each, on a copy.

Clamp devices: the sg13_lv_nmos instances with one channel terminal on VSS
and the other on VDD, directly or through an rppd (the ballast), whose gate
is on the net of the widest such device's gate. Nets joined by the
post-layout netlist's wiring resistors (named Rpar..., each net's extracted
network) or by other plain resistors of at most `r_merge` ohm count as one
net, so a post-layout netlist is read the same way as the schematic.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..signoff.postlayout import WIRING_PREFIX
from .common import BenchError, Subckt

NMOS_MODELS = ("sg13_lv_nmos",)
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(tok: str) -> float:
    s = tok.strip().strip("'\"{}").lower()
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", s)
    if not m:
        raise BenchError(f"not a number: {tok!r}")
    return float(m.group(1)) * (_SUFFIX[m.group(2)] if m.group(2) else 1.0)


@dataclass
class Device:
    line_no: int          # index in the subcircuit body
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]

    @property
    def w_total(self) -> float:
        if "w" not in self.params:
            raise BenchError(f"{self.name}: no w= parameter")
        w = spice_number(self.params["w"])
        m = spice_number(self.params.get("m", "1"))
        return w * m


def parse_devices(body: list[str]) -> list[Device]:
    out = []
    for k, s in enumerate(body):
        toks = s.split()
        if not toks or toks[0].startswith(("*", ";", ".")):
            continue
        if "=" in s:
            # join "w = 1u" into "w=1u"
            s2 = re.sub(r"\s*=\s*", "=", s)
            toks = s2.split()
        kind = toks[0][0].upper()
        pos = [t for t in toks[1:] if "=" not in t]
        params = {}
        for t in toks[1:]:
            if "=" in t:
                a, b = t.split("=", 1)
                params[a.lower()] = b
        if kind == "X":
            if len(pos) < 2:
                raise BenchError(f"unparsed instance line: {s!r}")
            out.append(Device(k, toks[0], pos[:-1], pos[-1], params))
        elif kind == "M":
            if len(pos) < 5:
                raise BenchError(f"unparsed MOS line: {s!r}")
            out.append(Device(k, toks[0], pos[:4], pos[4], params))
        elif kind in "RCLDV":
            out.append(Device(k, toks[0], pos[:2], " ".join(pos[2:]), params))
        else:
            out.append(Device(k, toks[0], pos, "", params))
    return out


class _Nets:
    def __init__(self):
        self.p: dict[str, str] = {}
        self.orig: dict[str, str] = {}

    def find(self, a: str) -> str:
        self.orig.setdefault(a.upper(), a)
        a = a.upper()
        self.p.setdefault(a, a)
        while self.p[a] != a:
            self.p[a] = self.p[self.p[a]]
            a = self.p[a]
        return a

    def union(self, a: str, b: str) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.p[ra] = rb

    def name(self, root: str) -> str:
        """A readable member of the merged net: the shortest original name."""
        members = [self.orig[k] for k in self.p if self.find(k) == root]
        return min(members, key=lambda m: (len(m), m))


@dataclass
class ClampInfo:
    devices: list[Device]
    vss_side: list[int]        # index into nodes (0 = drain, 2 = source) on VSS
    gate_net: str
    w_total: float


def find_clamp(sub: Subckt, r_merge: float = 100.0) -> ClampInfo:
    devs = parse_devices(sub.body)
    nets = _Nets()
    for d in devs:
        if d.name[0].upper() == "R" and len(d.nodes) == 2 and d.model:
            if d.name.upper().startswith(WIRING_PREFIX.upper()):
                nets.union(d.nodes[0], d.nodes[1])
                continue
            try:
                r = spice_number(d.model.split()[0])
            except BenchError:
                continue
            if r <= r_merge:
                nets.union(d.nodes[0], d.nodes[1])
    vss_port = next((q for q in sub.ports if q.upper() == "VSS"), None)
    if vss_port is None:
        raise BenchError(f"{sub.name}: no VSS port")
    vss = nets.find(vss_port)
    vdd_port = next((q for q in sub.ports if q.upper() == "VDD"), None)
    if vdd_port is None:
        raise BenchError(f"{sub.name}: no VDD port")
    vdd = nets.find(vdd_port)
    # nets one rppd away from VDD (ballasted drains)
    ballasted = {vdd}
    for d in devs:
        if d.model.lower() == "rppd" and len(d.nodes) >= 2:
            a, b = nets.find(d.nodes[0]), nets.find(d.nodes[1])
            if a == vdd:
                ballasted.add(b)
            elif b == vdd:
                ballasted.add(a)
    cands = []
    for d in devs:
        if d.model.lower() not in NMOS_MODELS or len(d.nodes) != 4:
            continue
        dn, g, sn, _b = d.nodes
        on_d, on_s = nets.find(dn) == vss, nets.find(sn) == vss
        if on_d == on_s or nets.find(g) == vss:
            continue
        other = nets.find(sn if on_d else dn)
        if other not in ballasted:
            continue
        cands.append((d, 2 if on_s else 0))
    if not cands:
        raise BenchError(f"{sub.name}: no clamp device (an sg13_lv_nmos between VSS and VDD "
                         "or a ballast rppd from VDD)")
    widest = max(cands, key=lambda c: c[0].w_total)[0]
    gnet = nets.find(widest.nodes[1])
    sel = [(d, side) for d, side in cands if nets.find(d.nodes[1]) == gnet]
    return ClampInfo([d for d, _ in sel], [s for _, s in sel], nets.name(gnet),
                     sum(d.w_total for d, _ in sel))


def instrument_clamp(sub: Subckt, info: ClampInfo, prefix: str = "vzgcl") -> tuple[list[str], list[str]]:
    """A copy of the body with a 0 V source in series with the VSS-side terminal of
    each clamp device. Returns (body, ammeter names); each ammeter's current is
    the current leaving that device's VSS-side terminal."""
    body = list(sub.body)
    names = []
    for k, (d, side) in enumerate(zip(info.devices, info.vss_side)):
        toks = re.sub(r"\s*=\s*", "=", body[d.line_no]).split()
        # node positions among the tokens: the first four non-parameter tokens after the name
        pos = [j for j, t in enumerate(toks) if j > 0 and "=" not in t][:4]
        j = pos[side]
        orig = toks[j]
        new = f"zgcl{k}"
        toks[j] = new
        body[d.line_no] = " ".join(toks)
        am = f"{prefix}{k}"
        body.append(f"{am} {new} {orig} 0")
        names.append(am)
    return body, names


# ---- the ESD diodes -----------------------------------------------------------
ESD_UP = ("diodevdd_2kv", "diodevdd_4kv")      # PAD -> VDD (carry PS)
ESD_DOWN = ("diodevss_2kv", "diodevss_4kv")    # VSS -> PAD (carry NS)


@dataclass
class DiodeInfo:
    name: str
    model: str
    direction: str       # "up" (diodevdd) or "down" (diodevss)
    pad_node: str        # the net on the instance's PAD-side pin
    m: int = 1           # stripes in the instance (the kit's LVS writes parallel stripes as m=N)


def instrument_diodes(body: list[str], prefix: str = "vzgdi") -> tuple[list[str], list[DiodeInfo], list[str]]:
    """A copy of `body` with a 0 V source in series with the PAD-side pin (the
    second node; the models' pin order is VDD PAD VSS) of every ESD diode
    instance (an X line calling diodevdd_2kv/4kv or diodevss_2kv/4kv).
    Returns (body, diodes, ammeter names); each ammeter's current is the current
    flowing from the PAD net into the diode's PAD pin (positive in PS for an
    up-diode, negative in NS for a down-diode)."""
    out = list(body)
    diodes: list[DiodeInfo] = []
    names: list[str] = []
    for d in parse_devices(body):
        if d.name[0].upper() != "X" or d.model.lower() not in ESD_UP + ESD_DOWN:
            continue
        if len(d.nodes) != 3:
            raise BenchError(f"ESD diode {d.name}: {len(d.nodes)} nodes, the model has 3 (VDD PAD VSS)")
        toks = re.sub(r"\s*=\s*", "=", out[d.line_no]).split()
        pos = [j for j, t in enumerate(toks) if j > 0 and "=" not in t]
        j = pos[1]
        orig = toks[j]
        k = len(diodes)
        toks[j] = f"zgdi{k}"
        out[d.line_no] = " ".join(toks)
        am = f"{prefix}{k}"
        out.append(f"{am} {orig} zgdi{k} 0")
        names.append(am)
        m = spice_number(d.params.get("m", "1"))
        if m < 1 or m != int(m):
            raise BenchError(f"ESD diode {d.name}: m={d.params.get('m')} is no stripe count")
        diodes.append(DiodeInfo(d.name, d.model, "up" if d.model.lower() in ESD_UP else "down", orig, int(m)))
    return out, diodes, names
