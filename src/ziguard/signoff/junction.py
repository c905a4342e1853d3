"""The PAD net's C: its wiring C from Magic's mapped C section apart from the
ESD diodes' junction C, simulated by ngspice on the kit's ESD models.
"""
from __future__ import annotations

import math
from pathlib import Path

from .. import netlist as nlmod
from ..kit import Kit
from .lvsdb import ExtractError

ESD_STRIPES = {"diodevdd_2kv": 1, "diodevss_2kv": 1, "diodevdd_4kv": 2, "diodevss_4kv": 2}


def pad_wiring_c(cap: dict, net: str = "PAD") -> dict:
    """The `net`'s total C from Magic's mapped C section: its C to the ground net
    plus every coupling C that involves it. The kit's Magic tech gives
    diffusion no junction C (the ESD diode models hold it), so this is the
    wiring and pad metal. A section without `net`
    (no figure to ground) or with a figure that is no finite number fails."""
    try:
        ground = cap["to_ground_F"]
        coupling = cap["coupling_F"]
        gnet = cap["ground_net"]
    except (KeyError, TypeError) as e:
        raise ExtractError(f"capacitance section lacks {e}") from None
    if net not in ground:
        raise ExtractError(f"Magic's C section has no figure for net {net}")
    terms: dict[str, float] = {f"{net}|{gnet}": ground[net]}
    for pair, c in coupling.items():
        ends = pair.split("|")
        if len(ends) != 2:
            raise ExtractError(f"coupling key {pair!r} is not two nets")
        if net in ends:
            terms[pair] = c
    for k, c in terms.items():
        if not isinstance(c, (int, float)) or isinstance(c, bool) or not math.isfinite(c) or c < 0:
            raise ExtractError(f"C {k} = {c!r} is not a finite, non-negative number")
    return {"net": net, "total_F": sum(terms.values()), "parts_F": terms, "tool": "magic",
            "what": f"{net} to {gnet} plus every coupling involving {net}, Magic's run on the layout "
                    "as drawn (the kit's Magic tech holds no junction C of diffusion): wiring and pad metal"}


def esd_on_net(sc, net: str = "PAD") -> dict[str, int]:
    """ESD diodes (diodevdd/diodevss) of the LVS netlist's subcircuit whose PAD
    terminal is `net`, counted by model (the m multiplier included). The kit's
    LVS writes them in C B E order; PAD is E (the third node) for both kinds."""
    out: dict[str, int] = {}
    for el in sc.elements:
        model = (el.model or "").lower()
        if not model.startswith(("diodevdd", "diodevss")):
            continue
        if model not in ESD_STRIPES:
            raise ExtractError(f"{el.name}: ESD model {model} has no stripe count here")
        if len(el.nodes) != 3:
            raise ExtractError(f"{el.name}: {model} with {len(el.nodes)} nodes, expected 3")
        if el.nodes[2] != net:
            continue
        m = el.params.get("m", "1")
        try:
            mv = nlmod.value(m)
        except nlmod.NetlistError as e:
            raise ExtractError(f"{el.name}: multiplier {m!r}: {e}") from None
        if mv != int(mv) or mv < 1:
            raise ExtractError(f"{el.name}: multiplier {m!r} is not a positive integer")
        out[model] = out.get(model, 0) + int(mv)
    return out


def esd_junction_c(kit: Kit, models: list[str], reverse_v: float, f_hz: float, run_dir: Path,
                   temp_c: float = 27.0) -> dict[str, float]:
    """Each ESD model's C seen at its PAD terminal, by one ngspice .ac run of one
    device of each model from the kit's sg13g2_esd.lib with its PAD junction at
    `reverse_v` reverse bias, at `temp_c`: C = Im(I_PAD) / (2 pi f)."""
    from ..benches.common import BenchError, control, echo, run_deck
    lib = kit.models / "sg13g2_esd.lib"
    if not lib.is_file():
        raise ExtractError(f"kit model file missing: {lib}")
    if not models:
        raise ExtractError("no ESD model to simulate")
    lines = [f"* ESD diodes' junction C at {reverse_v:g} V reverse bias, {f_hz:g} Hz, {temp_c:g} C",
             f".include {lib}", f".temp {temp_c:g}"]
    ctl = [f"ac lin 1 {f_hz:g} {f_hz:g}"]
    keys = []
    for i, model in enumerate(sorted(models)):
        up = model.startswith("diodevdd")
        # pins VDD PAD VSS; diodevdd: PAD anode, VDD cathode; diodevss: VSS anode, PAD cathode.
        # VDD sits at the reverse bias in both, so the VSS-VDD substrate diode is reverse too.
        pad_dc = 0.0 if up else reverse_v
        lines += [f"Vzgp{i} p{i} 0 dc {pad_dc:g} ac 1", f"Vzgd{i} d{i} 0 {reverse_v:g}",
                  f"Xzg{i} d{i} p{i} 0 {model}"]
        ctl.append(echo(f"c{i}", f"imag(-i(vzgp{i})) / (2 * pi * frequency)"))
        keys.append((model, f"c{i}"))
    deck = "\n".join(lines) + "\n" + control(["op"] + ctl) + "\n"
    try:
        res = run_deck(deck, run_dir, [k for _, k in keys], kit=kit, timeout_s=120)
    except BenchError as e:
        raise ExtractError(f"ngspice run of the ESD diodes failed: {e}") from None
    out = {}
    for model, k in keys:
        c = res.values[k]
        if not (math.isfinite(c) and c > 0):
            raise ExtractError(f"ngspice gave {model} a junction C of {c!r}")
        out[model] = c
    return out


def pad_c_section(cap: dict, sc, kit: Kit, net: str, reverse_v: float, f_hz: float, run_dir: Path,
                  temp_c: float = 27.0) -> dict:
    """The PAD net's wiring C (Magic) apart from the ESD diodes' junction C (kit
    model, ngspice at `temp_c`)."""
    wiring = pad_wiring_c(cap, net)
    counts = esd_on_net(sc, net)
    if not counts:
        raise ExtractError(f"no ESD diode (diodevdd/diodevss) has its PAD terminal on net {net}")
    per = esd_junction_c(kit, list(counts), reverse_v, f_hz, run_dir, temp_c)
    total = sum(per[m] * n for m, n in counts.items())
    return {
        "net": net,
        "wiring": wiring,
        "junction": {"total_F": total, "per_device_F": per, "count": counts,
                     "stripes": sum(ESD_STRIPES[m] * n for m, n in counts.items()),
                     "reverse_bias_V": reverse_v, "f_Hz": f_hz, "temp_C": temp_c,
                     "tool": "ngspice .ac on the kit's ESD models (sg13g2_esd.lib)",
                     "what": "count of ESD diodes on the net x each model's C at its PAD terminal"},
    }


