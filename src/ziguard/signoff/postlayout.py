"""The post-layout netlist: LVS-extracted devices (ngspice form) plus the
extracted route R and parasitic C.

R is written as a star per net: one series resistor from the net's pin (or,
for a net without a pin, from a node named after the net) to each device
terminal that has an extracted figure, each the effective resistance from
the pin to that terminal with the other terminals open. A finger's terminal
of a path class (the report's `paths` section: the diode stripes from PAD,
their base rings from their rail, the clamp fingers' ballast heads and
sources) gets its own finger's path R instead, and a device the kit's LVS
combined from several fingers (the ESD diodes, m=N) is written once per
finger, so that each finger's current can be seen in simulation. Terminals without a
figure (substrate and well ties) connect to the net directly. C to ground goes
to the report's ground net; coupling C between two nets is written between them.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import netlist as nlmod
from ..kit import Kit, get_kit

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


def build_postlayout(lvs_extracted_netlist: str | Path, extract_report: str | Path | dict,
                     out_path: str | Path, subckt: str, ports: list[str],
                     kit: Kit | None = None) -> str:
    """Write one ngspice subcircuit `subckt` with pins `ports` (in that order) to out_path."""
    kit = kit or get_kit()
    text = Path(lvs_extracted_netlist).read_text()
    nl = nlmod.parse(text)
    flat = nlmod.flatten(nl, subckt)
    rep = extract_report if isinstance(extract_report, dict) else json.loads(Path(extract_report).read_text())
    for sec in ("capacitance", "resistance"):
        if sec not in rep:
            raise PostLayoutError(f"extract report has no {sec!r} section")
    cap, res = rep["capacitance"], rep["resistance"]
    for k in ("ground_net", "to_ground_F", "coupling_F"):
        if k not in cap:
            raise PostLayoutError(f"capacitance section lacks {k!r}")
    if "ohm" not in res:
        raise PostLayoutError("resistance section lacks 'ohm'")
    missing = [p for p in ports if p not in flat.ports]
    if missing or len(set(ports)) != len(ports):
        raise PostLayoutError(f"ports {ports} do not match the LVS subcircuit's {flat.ports}")
    if set(flat.ports) - set(ports):
        raise PostLayoutError(f"LVS subcircuit pins {sorted(set(flat.ports) - set(ports))} not in ports")
    nets_in = {n for el in flat.elements for n in el.nodes} | set(flat.ports)
    ohm: dict[str, dict[str, float]] = res["ohm"]
    where = {key: net for net, d in ohm.items() for key in d}
    for net in ohm:
        if net not in nets_in:
            raise PostLayoutError(f"report R net {net!r} is not in the LVS netlist")
    models = nlmod.kit_model_subckts(kit)
    lines = [f"* post-layout netlist of {subckt}: LVS-extracted devices, extracted route R "
             "(a star per net: pin -> each device terminal), extracted C",
             ".subckt " + " ".join([subckt, *map(nlmod.ngspice_name, ports)])]
    used: set[str] = set()
    rlines: list[str] = []
    devtab = rep.get("devices")
    if not isinstance(devtab, dict) or not devtab:
        raise PostLayoutError("extract report has no 'devices' table")
    free = dict(devtab)
    paths = rep.get("paths")
    if paths is not None:
        for k in ("terminal_ohm", "devices"):
            if not isinstance(paths.get(k), dict):
                raise PostLayoutError(f"extract report's paths section lacks {k!r}")
    pdev = paths["devices"] if paths else {}
    for el in flat.elements:
        names = _terminals(el)
        if len(names) != len(el.nodes):
            raise PostLayoutError(f"{el.name}: {len(el.nodes)} nodes, terminals {names}")
        dev = _match_device(el, names, free)
        nodes = list(el.nodes)
        fingers = pdev.get(dev, {})
        for i, (node, tname) in enumerate(zip(el.nodes, names)):
            key = f"{dev}.{tname}"
            if fingers and any(tname in f["terminals"] for f in fingers.values()):
                used.add(key)           # a finger path: written per finger below
                continue
            if key not in where:
                continue
            if where[key] != node:
                raise PostLayoutError(f"report puts {key} on {where[key]}, the netlist on {node}")
            r = float(ohm[node][key])
            if not (r >= 0.0):
                raise PostLayoutError(f"R {key} = {r}")
            if r == 0.0:
                continue
            new = f"{node}__{dev}_{tname}"
            nodes[i] = new
            used.add(key)
            rlines.append(f"Rpar{len(rlines)} {nlmod.ngspice_name(node)} {nlmod.ngspice_name(new)} {r:.6g}")
        if not fingers:
            lines.append(nlmod.convert(nlmod.Element(el.name, el.kind, nodes, el.model, el.params,
                                                     el.value, el.line), models))
            continue
        lines += _finger_lines(el, dev, names, nodes, fingers, paths["terminal_ohm"], rlines, models)
    unused = [k for k in where if k not in used and ohm[where[k]][k] != 0.0]
    if unused:
        raise PostLayoutError(f"report R terminals not in the netlist: {sorted(unused)}")
    lines += rlines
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


def _finger_lines(el: nlmod.Element, dev: str, names: list[str], nodes: list[str], fingers: dict,
                  term_ohm: dict, rlines: list[str], models) -> list[str]:
    """A device with finger terminals: its class terminals each through their
    own finger's path R (one resistor per finger path, from the pin); a
    device the kit's LVS combined from parts in several fingers (m=N) is
    written once per finger with that finger's m."""
    m_all = int(float(el.params.get("m", "1")))
    if len(fingers) > 1 and sum(f["m"] for f in fingers.values()) != m_all:
        raise PostLayoutError(f"{el.name} ({dev}): m={m_all}, parts per finger "
                              f"{ {k: f['m'] for k, f in fingers.items()} }")
    out = []
    for finger, info in sorted(fingers.items()):
        fn = list(nodes)
        for i, tname in enumerate(names):
            klass = info["terminals"].get(tname)
            if klass is None:
                continue
            try:
                r = float(term_ohm[klass][finger])
            except (KeyError, TypeError, ValueError):
                raise PostLayoutError(f"no path R of {klass} for finger {finger} ({dev}.{tname})") from None
            if not r > 0.0:
                raise PostLayoutError(f"path R of {klass} for finger {finger} is {r}")
            new = f"{el.nodes[i]}__{dev}_{finger}_{tname}"
            fn[i] = new
            rlines.append(f"Rpar{len(rlines)} {nlmod.ngspice_name(el.nodes[i])} {nlmod.ngspice_name(new)} "
                          f"{r:.6g}")
        params = dict(el.params)
        name = el.name
        if len(fingers) > 1:
            params["m"] = str(info["m"])
            name = f"{el.name}_{finger}"
        out.append(nlmod.convert(nlmod.Element(name, el.kind, fn, el.model, params, el.value, el.line),
                                 models))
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
