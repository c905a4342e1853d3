"""The kit's layer stack: heights (the kit's 2.5D view), oxide permittivity
and sheet and via resistance (the kit's ITF file), as the router and the
extraction both read them, and hand estimates of a lone wire's R and C.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from .kit import Kit, KitError

EPS0_F_PER_UM = 8.8541878128e-18
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]   # VIAS[i]: METALS[i] -> METALS[i+1]


class StackError(KitError):
    """The kit's files do not give the layer stack."""


@dataclass(frozen=True)
class Stack:
    """Layer heights (kit 2.5D view) and sheet/via resistance (kit ITF file)."""
    z: dict[str, tuple[float, float]]        # name -> (zstart um, height um)
    rsq: dict[str, float]                    # conductor -> ohm/sq
    via_r: dict[str, float]                  # via -> ohm per cut
    via_area: dict[str, float]               # via -> um2 per cut
    er: float


def kit_stack(kit: Kit) -> Stack:
    d25 = kit.klayout / "tech" / "d25" / "sg13g2_beol.lyd25"
    itf = kit.tech / "parasitics" / "itf" / "sg13g2_typ.itf"
    for f in (d25, itf):
        if not f.is_file():
            raise StackError(f"kit file missing: {f}")
    z = {m.group(1): (float(m.group(2)), float(m.group(3))) for m in re.finditer(
        r'z\(\s*\w+\s*,\s*name:\s*"([^"]+)"\s*,\s*zstart:\s*([\d.]+)\s*,\s*height:\s*([\d.]+)',
        d25.read_text())}
    t = itf.read_text()
    rsq = {m.group(1): float(m.group(2)) for m in re.finditer(
        r"CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ=([\d.eE+-]+)", t)}
    via_r, via_a = {}, {}
    for m in re.finditer(r"VIA\s+(\w+)\s*\{([^}]*)\}", t):
        a = re.search(r"AREA=([\d.eE+-]+)", m.group(2))
        r = re.search(r"RPV=([\d.eE+-]+)", m.group(2))
        if a and r:
            via_r[m.group(1)] = float(r.group(1))
            via_a[m.group(1)] = float(a.group(1))
    ers = [float(x) for x in re.findall(r"DIELECTRIC\s+ox\w*\s*\{[^}]*ER=([\d.]+)", t)]
    if not z or not rsq or not via_r or not ers:
        raise StackError("cannot read the layer stack from the kit's d25/ITF files")
    if len(set(ers)) != 1:
        raise StackError(f"oxide permittivities differ in the ITF ({sorted(set(ers))})")
    for n in METALS:
        if n not in z or n not in rsq:
            raise StackError(f"layer stack lacks {n}")
    return Stack(z, rsq, via_r, via_a, ers[0])


def wire_cap_estimate(stack: Stack, layer: str, w_um: float, l_um: float) -> dict:
    """C of a lone straight wire over the substrate: parallel plate plus fringe
    (Sakurai-Tamaru line over a ground plane), height and thickness from the kit's
    2.5D stack, permittivity from the kit's ITF."""
    h, t = stack.z[layer]
    eps = stack.er * EPS0_F_PER_UM
    pp = eps * w_um * l_um / h
    st = eps * l_um * (1.15 * (w_um / h) + 2.80 * (t / h) ** 0.222)
    return {"parallel_plate_F": pp, "with_fringe_F": st, "h_um": h, "t_um": t, "er": stack.er}


def wire_res_estimate(stack: Stack, layer: str, w_um: float, l_um: float) -> float:
    return stack.rsq[layer] * l_um / w_um


