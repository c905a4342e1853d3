"""The post-layout netlist of one corner: the LVS-extracted devices (ngspice
form) with each net's extracted R network and the C of that corner's
extraction.

Every net with metal enters as its extracted resistor network (signoff.rnet:
klayout.pex RNetExtractor reduced onto its ports), with a node at each of
its declared pin shapes and at each device terminal on it; the rails are
such networks too, so no net is an ideal node inside the cell. The pins are
where the supply joins: with feed "both" every pin shape of a net is the
subcircuit's port (VDD and VSS joined at both ends of each rail, where the
chip's rails abut); with feed "one_end" only a net's first pin shape (the
leftmost) is, and the others are inner nodes: a sensitivity of the supply
joined at one end. A device the kit's LVS combined from parts in several
instances (the ESD stripes of several diode fingers, m=N) is written once per
instance with its own terminals, so each finger's current can be seen.
Substrate and well terminals (MOS bulk, resistor body tie) connect to their
net's lead node (its port; for a net without a pin its first terminal). C to
ground and coupling C are the corner's Magic figures, each at its net's lead
node. The file's first line names the corner, its extraction corner and the
feed (`HEADER`).
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import netlist as nlmod
from ..kit import Kit, get_kit
from .lvsdb import BULK_TERMINALS

# position of each LVS terminal in the kit's extracted lines (KLayout writes the
# device class's terminals in id order: MOS4 S G D B)
TERMINAL_ORDER = {
    "M": ["S", "G", "D", "B"],
    "rppd": ["rppd_1", "rppd_2", "rppd_sub"], "rsil": ["rsil_1", "rsil_2", "rsil_sub"],
    "rhigh": ["rhigh_1", "rhigh_2", "rhigh_sub"],
    "cap_cmim": ["mim_top", "mim_btm"],
    "dantenna": ["A", "C"], "dpantenna": ["A", "C"],
    "diodevdd": ["C", "B", "E"], "diodevss": ["C", "B", "E"],
}
MODEL_LIBS = [("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
              ("cornerCAP.lib", "cap_typ"), ("cornerDIO.lib", "dio_tt")]


class PostLayoutError(RuntimeError):
    pass


def _terminals(el: nlmod.Element) -> list[str]:
    if el.kind == "M":
        return TERMINAL_ORDER["M"]
    m = el.model or ""
    for k, v in TERMINAL_ORDER.items():
        if m == k or m.startswith(k + "_"):
            return v
    raise PostLayoutError(f"{el.name}: no terminal order for model {m!r}")


def _match_device(el: nlmod.Element, names: list[str], free: dict) -> str:
    """The .lvsdb device of a netlist line: same class and the same net on every
    terminal. Parallel twins (same nets) are taken in order; each is used once."""
    want = dict(zip(names, el.nodes))
    cls = (el.model or "").lower()
    for dname, d in list(free.items()):
        t = {k: nlmod.ngspice_name(v) for k, v in d["terminals"].items()}
        if d["class"].lower() == cls and all(nlmod.ngspice_name(want[k]) == t.get(k, nlmod.ngspice_name(want[k]))
                                             for k in want) and set(t) <= set(want):
            del free[dname]
            return dname
    raise PostLayoutError(f"{el.name} ({cls} {want}): no device of the extract report matches")


HEADER = "* ziguard post-layout netlist:"
# resistors whose kit model takes the contacts' share out of its head R with
# postsim=1 (rz = rzspec/w - rqrc/w, resistors_mod.lib), for an extraction
# that holds the contacts: the networks here hold every contact's R
POSTSIM_MODELS = ("rppd", "rsil", "rhigh")
WIRING_PREFIX = "Rpar"      # the name of every extracted wiring resistor (the benches read nets by it)


HEADER_KEYS = ("corner", "extraction", "magic_style", "column", "wiring_temp_c", "feed")
FEEDS = ("both", "one_end")


def read_header(netlist: str | Path) -> dict:
    """The header fields of a post-layout netlist's first line ({key: value},
    wiring_temp_c as a float). A missing file, a first line that is not the
    header, a token that is not key=value, a repeated or empty key or value, a
    missing field of HEADER_KEYS, a wiring_temp_c that is not a finite number
    or a feed other than FEEDS raises PostLayoutError (the benches and the sign-off rows read it). Keys beyond HEADER_KEYS are
    kept as they are."""
    p = Path(netlist)
    try:
        with p.open() as f:
            first = f.readline().rstrip("\r\n")
    except FileNotFoundError:
        raise PostLayoutError(f"post-layout netlist not found: {p}") from None
    except (OSError, UnicodeDecodeError) as e:
        raise PostLayoutError(f"post-layout netlist unreadable: {p}: {e}") from None
    if not first.startswith(HEADER):
        raise PostLayoutError(f"{p}: no header: the first line is {first[:120]!r}, not {HEADER!r} "
                         "followed by key=value fields")
    out: dict = {}
    for tok in first[len(HEADER):].split():
        k, eq, v = tok.partition("=")
        if not eq or not k or not v:
            raise PostLayoutError(f"{p}: garbled header: token {tok!r} is not key=value")
        if k in out:
            raise PostLayoutError(f"{p}: garbled header: {k} given twice")
        out[k] = v
    missing = [k for k in HEADER_KEYS if k not in out]
    if missing:
        raise PostLayoutError(f"{p}: garbled header: no {', '.join(missing)}")
    try:
        t = float(out["wiring_temp_c"])
    except ValueError:
        t = float("nan")
    if not math.isfinite(t):
        raise PostLayoutError(f"{p}: garbled header: wiring_temp_c={out['wiring_temp_c']!r} is not a number")
    out["wiring_temp_c"] = t
    if out["feed"] not in FEEDS:
        raise PostLayoutError(f"{p}: garbled header: feed={out['feed']!r}, not one of {FEEDS}")
    return out


def header_line(info: dict) -> str:
    """The first line: HEADER and key=value tokens (corner, extraction,
    magic_style, column, wiring_temp_c, feed)."""
    for k, v in info.items():
        if not str(v) or " " in str(v) or "=" in str(k):
            raise PostLayoutError(f"header field {k}={v!r} has no single-token value")
    return HEADER + " " + " ".join(f"{k}={v}" for k, v in info.items())


def _safe(key: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", key)


def build_postlayout(lvs_extracted_netlist: str | Path, extract_report: str | Path | dict,
                     out_path: str | Path, subckt: str, ports: list[str], corner: str,
                     feed: str = "both", kit: Kit | None = None) -> str:
    """Write one ngspice subcircuit `subckt` with pins `ports` (in that order)
    for `corner` of the extraction report to out_path; returns the text."""
    from .rnet import Network
    kit = kit or get_kit()
    if feed not in ("both", "one_end"):
        raise PostLayoutError(f"feed {feed!r} is neither both nor one_end")
    nl = nlmod.parse(Path(lvs_extracted_netlist).read_text())
    flat = nlmod.flatten(nl, subckt)
    rep = extract_report if isinstance(extract_report, dict) else json.loads(Path(extract_report).read_text())
    try:
        sec = rep["corners"][corner]
        cap, nets_sec, head = sec["capacitance"], sec["networks"], dict(sec["extraction"])
    except (KeyError, TypeError) as e:
        raise PostLayoutError(f"extract report has no corner {corner!r} with capacitance, networks "
                              f"and extraction ({e!r})") from None
    for k in ("ground_net", "to_ground_F", "coupling_F"):
        if k not in cap:
            raise PostLayoutError(f"capacitance section of {corner} lacks {k!r}")
    missing = [p for p in ports if p not in flat.ports]
    if missing or len(set(ports)) != len(ports):
        raise PostLayoutError(f"ports {ports} do not match the LVS subcircuit's {flat.ports}")
    if set(flat.ports) - set(ports):
        raise PostLayoutError(f"LVS subcircuit pins {sorted(set(flat.ports) - set(ports))} not in ports")
    nets_in = {n for el in flat.elements for n in el.nodes} | set(flat.ports)
    try:
        networks = {net: Network.from_dict(d) for net, d in nets_sec.items()}
    except Exception as e:  # noqa: BLE001
        raise PostLayoutError(f"networks of {corner}: {e}") from None
    for net in networks:
        if net not in nets_in:
            raise PostLayoutError(f"network of net {net!r} is not in the LVS netlist")
    devtab = rep.get("devices")
    if not isinstance(devtab, dict) or not devtab:
        raise PostLayoutError("extract report has no 'devices' table")
    splits = rep.get("splits", {})
    if not isinstance(splits, dict):
        raise PostLayoutError("extract report's splits section is not a mapping")
    free = dict(devtab)

    def node_of(net: str, key: str) -> str | None:
        nw = networks.get(net)
        if nw is None:
            return net
        k = nw.alias.get(key, key)
        if k not in nw.ports:
            return None
        pins = nw.pins()
        if k in pins:
            return net if (feed == "both" or k == pins[0]) else f"{net}__{_safe(k)}"
        if not pins and k == nw.ports[0]:
            return net
        return f"{net}__{_safe(k)}"

    models = nlmod.kit_model_subckts(kit)
    lines = [header_line({"corner": corner, **head, "feed": feed}),
             f"* {subckt}: LVS-extracted devices, each net's extracted R network (klayout.pex "
             "RNetExtractor, reduced onto its pins and device terminals), the corner's Magic C",
             ".subckt " + " ".join([subckt, *map(nlmod.ngspice_name, ports)])]
    unported: list[str] = []
    for el in flat.elements:
        names = _terminals(el)
        if len(names) != len(el.nodes):
            raise PostLayoutError(f"{el.name}: {len(el.nodes)} nodes, terminals {names}")
        dev = _match_device(el, names, free)
        cls = devtab[dev]["class"]
        parts = splits.get(dev)
        copies = [(None, el.params.get("m"))] if not parts else sorted(parts.items())
        if parts:
            m_all = int(float(el.params.get("m", "1")))
            if sum(parts.values()) != m_all:
                raise PostLayoutError(f"{el.name} ({dev}): m={m_all}, parts per instance {parts}")
        for inst, m in copies:
            nodes = []
            for node, tname in zip(el.nodes, names):
                if tname in BULK_TERMINALS.get(cls, ()):
                    nodes.append(node)
                    continue
                key = f"{dev}.{tname}" + (f"@{inst}" if inst is not None else "")
                got = node_of(node, key)
                if got is None:
                    unported.append(f"{node}:{key}")
                    got = node
                nodes.append(got)
            params = dict(el.params)
            name = el.name
            if inst is not None:
                params["m"] = str(m)
                name = f"{el.name}_{_safe(inst) or 'top'}"
            line = nlmod.convert(nlmod.Element(name, el.kind, nodes, el.model, params, el.value, el.line),
                                 models)
            if cls in POSTSIM_MODELS:
                if "postsim" not in models[cls].params:
                    raise PostLayoutError(f"{el.name}: the kit's {cls} model has no postsim parameter")
                line += " postsim=1"
            lines.append(line)
    known = set(rep.get("unported", []))
    stray = sorted(set(unported) - known)
    if stray:
        raise PostLayoutError(f"device terminals with no port in their net's network and no reason "
                              f"in the report: {stray}")
    k = 0
    for net, nw in sorted(networks.items()):
        for a, b, r in nw.resistors:
            na, nb = node_of(net, a), node_of(net, b)
            if na is None or nb is None:
                raise PostLayoutError(f"network of {net}: resistor between unknown ports {a}, {b}")
            if na == nb:
                continue
            if not (r > 0 and math.isfinite(r)):
                raise PostLayoutError(f"network of {net}: resistor {a}-{b} of {r} ohm")
            lines.append(f"{WIRING_PREFIX}{k} {nlmod.ngspice_name(na)} {nlmod.ngspice_name(nb)} {r:.6g}")
            k += 1
    gnd = cap["ground_net"]
    if gnd not in nets_in:
        raise PostLayoutError(f"ground net {gnd!r} is not in the LVS netlist")
    k = 0
    for net, c in cap["to_ground_F"].items():
        if net not in nets_in:
            raise PostLayoutError(f"C net {net!r} is not in the LVS netlist")
        if c > 0:
            lines.append(f"Cpar{k} {nlmod.ngspice_name(net)} {nlmod.ngspice_name(gnd)} {c:.6g}")
            k += 1
    for pair, c in cap["coupling_F"].items():
        a, b = pair.split("|")
        for n in (a, b):
            if n not in nets_in:
                raise PostLayoutError(f"C net {n!r} is not in the LVS netlist")
        if c > 0:
            lines.append(f"Cpar{k} {nlmod.ngspice_name(a)} {nlmod.ngspice_name(b)} {c:.6g}")
            k += 1
    lines.append(f".ends {subckt}")
    out = "\n".join(lines) + "\n"
    Path(out_path).write_text(out)
    return out


# ------------------------------------------------------------- ngspice ---
def model_lib_lines(kit: Kit | None = None) -> str:
    kit = kit or get_kit()
    out = []
    for f, sec in MODEL_LIBS:
        p = kit.models / f
        if not p.is_file():
            raise PostLayoutError(f"kit model file missing: {p}")
        if not re.search(rf"^\.lib\s+{sec}\b", p.read_text(errors="replace"), re.M | re.I):
            raise PostLayoutError(f"{f} has no section {sec}")
        out.append(f".lib {f} {sec}")
    return "\n".join(out) + "\n"


def run_ngspice(deck: str, workdir: str | Path, kit: Kit | None = None, timeout: int = 300) -> str:
    """Run a batch deck beside a copy of the kit's .spiceinit; returns stdout.
    A missing ngspice, a non-zero exit, an error line or a time-out raises."""
    kit = kit or get_kit()
    exe = shutil.which("ngspice")
    if not exe:
        raise PostLayoutError("ngspice is not installed")
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, wd / ".spiceinit")
    (wd / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root.parent))
    try:
        r = subprocess.run([exe, "-b", "deck.sp"], cwd=wd, env=env, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise PostLayoutError(f"ngspice timed out after {timeout} s") from e
    (wd / "ngspice.log").write_text(r.stdout + r.stderr)
    bad = [l for l in (r.stdout + r.stderr).splitlines()
           if re.search(r"\berror\b|fatal|unknown subckt|could not find", l, re.I)
           and "no error" not in l.lower()]
    if r.returncode != 0 or bad:
        raise PostLayoutError(f"ngspice failed (exit {r.returncode}): {bad[:5]}")
    return r.stdout
