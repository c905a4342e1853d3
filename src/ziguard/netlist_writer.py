"""The SPICE view that LVS compares against: a flat .SUBCKT of the devices
of every tiled leaf, nets renamed from leaf port names to network nets."""
from __future__ import annotations

import re

# Model names as the kit's LVS writes and compares them.
MODELS = {
    "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "dantenna", "dpantenna",
    "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv",
}


def split_device(line: str) -> tuple[str, list[str], str, list[str]]:
    """'M1 d g s b sg13_lv_nmos w=1u l=1u' -> ('M1', [d, g, s, b], model, params)."""
    toks = line.split()
    if len(toks) < 3:
        raise ValueError(f"not a device line: {line!r}")
    for i, t in enumerate(toks[1:], start=1):
        if t.lower() in MODELS:
            return toks[0], toks[1:i], t, toks[i + 1:]
    raise ValueError(f"no known model in device line: {line!r}")


def rename_device(line: str, prefix: str, netmap: dict[str, str]) -> str:
    """Prefix the instance name and map each node through `netmap`; nodes not
    in the map are internal and get the prefix too."""
    name, nodes, model, params = split_device(line)
    new_nodes = [netmap.get(n, f"{prefix}_{n}") for n in nodes]
    return " ".join([f"{name[0]}{prefix}_{name[1:] or 'X'}", *new_nodes, model, *params])


def write_subckt(name: str, pins: list[str], devices: list[str], header: str = "") -> str:
    for p in pins:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", p):
            raise ValueError(f"bad pin name {p!r}")
    out = []
    if header:
        out += [f"* {ln}" for ln in header.splitlines()]
    out.append(f".SUBCKT {name} {' '.join(pins)}")
    out += devices
    out.append(f".ENDS {name}")
    return "\n".join(out) + "\n"
