"""SPICE netlists in the kit's LVS form, and their ngspice form.

`parse(text)` reads the form the kit's KLayout LVS compares and extracts
(M lines with W L AS AD PS PD, R for rppd, C for cap_cmim, D for dantenna and
the ESD diodes, X for subcircuits). `to_ngspice(netlist)` writes the form the
kit's ngspice models need: every kit device is a subcircuit there, so each
device becomes an X line with the model's pin order and parameter names.

The kit's KLayout LVS writes an extracted ESD diode as a D line in C B E
order; the models are subcircuits (VDD PAD VSS): diodevdd is B E C and
diodevss is C E B (the kit's LVS reader maps D VDD PAD VSS onto those
terminals). An unknown device, model, parameter or line is an error.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .kit import Kit, get_kit


class NetlistError(ValueError):
    """A netlist line that cannot be read or converted."""


# Device models the LVS form may hold: element letter -> model -> node count.
KNOWN_MODELS: dict[str, dict[str, int]] = {
    "M": {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4},
    "R": {"rppd": 3, "rsil": 3, "rhigh": 3},
    "C": {"cap_cmim": 2},
    "D": {"dantenna": 2, "dpantenna": 2,
          "diodevdd_2kv": 3, "diodevdd_4kv": 3, "diodevss_2kv": 3, "diodevss_4kv": 3},
}

# ESD diode D-line node order (as the kit's LVS writes it) -> model pin order.
# Extracted: n0 n1 n2 = C B E.  diodevdd (VDD PAD VSS) = B E C; diodevss = C E B.
ESD_ORDER = {"diodevdd": (1, 2, 0), "diodevss": (0, 2, 1)}

_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
       "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)$", re.I)


def value(s: str) -> float:
    """A SPICE number with an optional scale suffix ('0.68p', '2u', '1meg')."""
    m = _NUM.match(s.strip())
    if not m:
        raise NetlistError(f"not a number: {s!r}")
    v = float(m.group(1))
    if m.group(2):
        v *= _SI[m.group(2).lower()]
    return v


def is_number(s: str) -> bool:
    try:
        value(s)
        return True
    except NetlistError:
        return False


def fmt(v: float) -> str:
    return f"{v:.6g}"


@dataclass
class Element:
    """One element line. kind is the SPICE letter (M R C D X, or L V I for plain parts)."""
    name: str
    kind: str
    nodes: list[str]
    model: str | None                      # device model or subcircuit name; None for plain R/C/L
    params: dict[str, str] = field(default_factory=dict)   # keys lower case
    value: str | None = None               # plain R/C/L value
    line: int = 0


@dataclass
class Subckt:
    name: str
    ports: list[str]
    elements: list[Element] = field(default_factory=list)
    params: dict[str, str] = field(default_factory=dict)


@dataclass
class Netlist:
    subckts: dict[str, Subckt] = field(default_factory=dict)
    top: list[Element] = field(default_factory=list)    # elements outside any .SUBCKT
    title: str = ""

    def subckt(self, name: str) -> Subckt:
        for k, v in self.subckts.items():
            if k.lower() == name.lower():
                return v
        raise NetlistError(f"no subcircuit {name!r} (have {sorted(self.subckts)})")


def _lines(text: str):
    """Logical lines (continuations joined) with their first line number."""
    cur, start = None, 0
    for i, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if cur is None:
                raise NetlistError(f"line {i}: continuation without a line")
            cur += " " + s[1:].strip()
            continue
        if cur is not None:
            yield start, cur
        cur, start = s, i
    if cur is not None:
        yield start, cur


def _split_params(tokens: list[str], lineno: int) -> tuple[list[str], dict[str, str]]:
    pos, params = [], {}
    # join "a = b" forms
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    for t in joined.split():
        if "=" in t:
            k, v = t.split("=", 1)
            if not k or not v:
                raise NetlistError(f"line {lineno}: bad parameter {t!r}")
            params[k.lower()] = v
        else:
            if params:
                raise NetlistError(f"line {lineno}: positional token {t!r} after parameters")
            pos.append(t)
    return pos, params


def parse(text: str) -> Netlist:
    """Read a netlist in the kit's LVS form. Unknown lines and devices raise."""
    nl = Netlist()
    cur: Subckt | None = None
    for lineno, line in _lines(text):
        # inline comments: ';' always, ' $ ' (ngspice style)
        line = re.split(r"\s;|\s\$\s", line)[0].strip()
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise NetlistError(f"line {lineno}: nested .SUBCKT")
            if len(tok) < 2:
                raise NetlistError(f"line {lineno}: .SUBCKT without a name")
            ports, params = _split_params(tok[2:], lineno)
            ports = [p for p in ports if p.lower() != "params:"]
            cur = Subckt(tok[1], ports, params=params)
            if tok[1] in nl.subckts:
                raise NetlistError(f"line {lineno}: subcircuit {tok[1]} defined twice")
            nl.subckts[tok[1]] = cur
            continue
        if head == ".ends":
            if cur is None:
                raise NetlistError(f"line {lineno}: .ENDS without .SUBCKT")
            cur = None
            continue
        if head == ".end":
            break
        if head.startswith("."):
            raise NetlistError(f"line {lineno}: unsupported control line {tok[0]!r}")
        el = _element(tok, lineno)
        (cur.elements if cur is not None else nl.top).append(el)
    if cur is not None:
        raise NetlistError(f"subcircuit {cur.name} has no .ENDS")
    if not nl.subckts and not nl.top:
        raise NetlistError("empty netlist")
    return nl


def _element(tok: list[str], lineno: int) -> Element:
    tok = [re.sub(r"\\(.)", r"\1", t) for t in tok]     # KLayout escapes '$' in names as '\$'
    name = tok[0]
    kind = name[0].upper()
    pos, params = _split_params(tok[1:], lineno)
    if kind == "X":
        if len(pos) < 2:
            raise NetlistError(f"line {lineno}: {name}: X line needs nodes and a subcircuit")
        return Element(name, "X", pos[:-1], pos[-1], params, line=lineno)
    if kind in ("R", "C", "L") and len(pos) == 3 and is_number(pos[2]):
        return Element(name, kind, pos[:2], None, params, value=pos[2], line=lineno)
    if kind in ("V", "I") and len(pos) >= 2:
        return Element(name, kind, pos[:2], None, params, value=" ".join(pos[2:]) or None, line=lineno)
    if kind not in KNOWN_MODELS:
        raise NetlistError(f"line {lineno}: unknown device {name!r}")
    if len(pos) < 2:
        raise NetlistError(f"line {lineno}: {name}: no model")
    model = pos[-1]
    nodes = pos[:-1]
    want = KNOWN_MODELS[kind].get(model.lower())
    if want is None:
        raise NetlistError(f"line {lineno}: {name}: unknown model {model!r} for a {kind} line")
    if len(nodes) != want:
        raise NetlistError(f"line {lineno}: {name}: {model} needs {want} nodes, has {len(nodes)}")
    return Element(name, kind, nodes, model.lower(), params, line=lineno)


# ---- the kit's model subcircuits ---------------------------------------
@dataclass(frozen=True)
class ModelSubckt:
    name: str
    pins: tuple[str, ...]
    params: frozenset[str]
    source: str


def kit_model_subckts(kit: Kit | None = None) -> dict[str, ModelSubckt]:
    """Every .subckt in the kit's ngspice model files: pins and parameter names."""
    kit = kit or get_kit()
    out: dict[str, ModelSubckt] = {}
    files = sorted(Path(kit.models).glob("*.lib"))
    if not files:
        raise NetlistError(f"no model files under {kit.models}")
    for f in files:
        if "mismatch" in f.name or "stat" in f.name:
            continue
        lines = list(_lines(f.read_text(errors="replace")))
        for i, (_, ln) in enumerate(lines):
            t = ln.split()
            if t[0].lower() != ".subckt":
                continue
            pins, params = [], set()
            for x in t[2:]:
                if "=" in x or x.lower() == "params:":
                    break
                pins.append(x)
            params |= {m.lower() for m in re.findall(r"(\w+)\s*=", " ".join(t[2:]))}
            for _, nxt in lines[i + 1:]:
                nt = nxt.split()
                if nt[0].lower() in (".param", ".params"):
                    params |= {m.lower() for m in re.findall(r"(\w+)\s*=", nxt)}
                else:
                    break
            name = t[1].lower()
            if name not in out:
                out[name] = ModelSubckt(name, tuple(pins), frozenset(params), f.name)
    return out


def ngspice_name(name: str) -> str:
    """A net or instance name ngspice reads safely ('$' starts comments there)."""
    s = name.replace("$", "n_").replace("[", "_").replace("]", "_").replace("/", "_")
    if not re.match(r"^[A-Za-z0-9_.:#<>+-]+$", s):
        raise NetlistError(f"name {name!r} cannot be written for ngspice")
    return s


# parameters each kit device keeps (LVS name -> model name); 'drop' lists
# parameters that the model fixes or derives, checked where they can be.
_KEEP = {
    "M": {"w", "l", "as", "ad", "ps", "pd", "m", "ng", "rfmode"},
    "rppd": {"w", "l", "ps", "b", "m"},
    "rsil": {"w", "l", "ps", "b", "m"},
    "rhigh": {"w", "l", "ps", "b", "m"},
    "cap_cmim": {"w", "l", "m"},
}


def convert(el: Element, models: dict[str, ModelSubckt], mos_order: str = "sgdb") -> str:
    """One kit device element as an ngspice X line. mos_order is the node order of M
    lines: 'sgdb' as the kit's LVS writes extracted devices, 'dgsb' as SPICE schematics."""
    if el.kind in ("R", "C", "L", "V", "I") and el.model is None:
        extra = " ".join(f"{k}={v}" for k, v in el.params.items())
        val = el.value or ""
        return " ".join(x for x in (ngspice_name(el.name), *map(ngspice_name, el.nodes), val, extra) if x)
    if el.kind == "X":
        return " ".join(["X" + ngspice_name(el.name[1:]) if el.name[0] in "xX" else "X" + ngspice_name(el.name),
                         *map(ngspice_name, el.nodes), el.model,
                         *(f"{k}={v}" for k, v in el.params.items())])
    model = el.model or ""
    ms = models.get(model)
    if ms is None:
        raise NetlistError(f"{el.name}: the kit's ngspice models have no subcircuit {model!r}")
    nodes = list(el.nodes)
    params: dict[str, str] = {}
    p = dict(el.params)
    if el.kind == "M":
        keep = _KEEP["M"]
        if mos_order == "sgdb":     # the kit's LVS writes S G D B (AS/PS with S); models are d g s b
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
        elif mos_order != "dgsb":
            raise NetlistError(f"mos_order {mos_order!r}: use 'sgdb' or 'dgsb'")
    elif model in _KEEP:
        keep = _KEEP[model]
    elif model in ("dantenna", "dpantenna"):
        keep = {"m"}
        if "a" not in p or "p" not in p:
            if "w" in p and "l" in p:
                params["w"], params["l"] = p.pop("w"), p.pop("l")
            else:
                raise NetlistError(f"{el.name}: {model} needs A and P (or W and L)")
        else:
            a, per = value(p.pop("a")) * 1e12, value(p.pop("p")) * 1e6   # um2, um
            s = per / 2.0
            disc = s * s - 4.0 * a
            if disc < -1e-6 * s * s:
                raise NetlistError(f"{el.name}: {model} A={a} um2, P={per} um is not a rectangle")
            r = math.sqrt(max(disc, 0.0))
            w, l = (s + r) / 2.0, (s - r) / 2.0
            params["w"], params["l"] = f"{fmt(w)}u", f"{fmt(l)}u"
    elif model.startswith(("diodevdd", "diodevss")):
        keep = {"m"}
        p.pop("a", None)   # the model's stripe area is fixed (sg13g2_esd.lib)
        p.pop("p", None)
        order = ESD_ORDER["diodevdd" if model.startswith("diodevdd") else "diodevss"]
        nodes = [el.nodes[i] for i in order]
    else:
        raise NetlistError(f"{el.name}: no conversion for model {model!r}")
    if model == "cap_cmim":
        a, per = p.pop("a", None), p.pop("p", None)
        if a is not None and "w" in p and "l" in p:
            w, l = value(p["w"]), value(p["l"])
            if abs(value(a) - w * l) > 0.01 * w * l:
                raise NetlistError(f"{el.name}: cap_cmim A={a} disagrees with w*l")
            if per is not None and abs(value(per) - 2 * (w + l)) > 0.01 * 2 * (w + l):
                raise NetlistError(f"{el.name}: cap_cmim P={per} disagrees with 2(w+l)")
    for k, v in p.items():
        if k not in keep:
            raise NetlistError(f"{el.name}: parameter {k}={v} has no place in model {model}")
        if k not in ms.params and k != "m":
            raise NetlistError(f"{el.name}: model {model} ({ms.source}) has no parameter {k}")
        params[k] = v
    if len(nodes) != len(ms.pins):
        raise NetlistError(f"{el.name}: {model} has pins {ms.pins}, line has {len(nodes)} nodes")
    name = "X" + ngspice_name(el.name)
    return " ".join([name, *map(ngspice_name, nodes), model, *(f"{k}={v}" for k, v in params.items())])


def to_ngspice(netlist: Netlist, kit: Kit | None = None,
               models: dict[str, ModelSubckt] | None = None, mos_order: str = "sgdb") -> str:
    """The netlist with every kit device as an X line in the models' pin order."""
    models = models if models is not None else kit_model_subckts(kit)
    out = [f"* {netlist.title or 'converted for ngspice'}"]
    for sc in netlist.subckts.values():
        out.append(".subckt " + " ".join([sc.name, *map(ngspice_name, sc.ports)]))
        for el in sc.elements:
            out.append(convert(el, models, mos_order))
        out.append(".ends " + sc.name)
    for el in netlist.top:
        out.append(convert(el, models, mos_order))
    return "\n".join(out) + "\n"


def flatten(netlist: Netlist, top: str) -> Subckt:
    """The subcircuit `top` with every X instance of a defined subcircuit expanded
    (instance path joined with '/'); X lines to undefined subcircuits raise."""
    root = netlist.subckt(top)

    def expand(sc: Subckt, netmap: dict[str, str], prefix: str, depth: int) -> list[Element]:
        if depth > 50:
            raise NetlistError("subcircuit recursion")
        out = []
        for el in sc.elements:
            nodes = [netmap.get(n, f"{prefix}{n}" if prefix else n) for n in el.nodes]
            if el.kind == "X":
                child = netlist.subckt(el.model)
                if len(child.ports) != len(el.nodes):
                    raise NetlistError(f"{el.name}: {child.name} has {len(child.ports)} ports")
                out += expand(child, dict(zip(child.ports, nodes)), f"{prefix}{el.name}/", depth + 1)
            else:
                out.append(Element(f"{el.kind}{prefix}{el.name}" if prefix else el.name, el.kind,
                                   nodes, el.model, dict(el.params), el.value, el.line))
        return out

    return Subckt(root.name, list(root.ports), expand(root, {p: p for p in root.ports}, "", 0))
