"""The kit's layer stack: heights (the kit's 2.5D view), oxide permittivity
and sheet and via resistance (the kit's ITF file), as the router and the
extraction both read them, and hand estimates of a lone wire's R and C.

Wiring R at the extraction corners: the SG13G2 Process Specification's
min / target / max sheet resistance of each metal and resistance of each via
and contact (sections 2.13 and 2.14) with the metals' temperature coefficients
(section 2.13, Attachment A.af), read from the kit's copy of that document
(corner_stack); and the R of each variant of the kit's Magic extraction style
(magic_variant_r).
"""
from __future__ import annotations

import functools
import math
import re
import types
from dataclasses import dataclass
from pathlib import Path

from .kit import Kit, KitError

EPS0_F_PER_UM = 8.8541878128e-18
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]   # VIAS[i]: METALS[i] -> METALS[i+1]
ITF_DIFF_CONT = "ContIntActiv"          # the ITF's via from Activ to Metal1


class StackError(KitError):
    """The kit's files do not give the layer stack."""


@dataclass(frozen=True)
class Stack:
    """Layer heights (kit 2.5D view), oxide permittivity and via/contact cut
    areas (kit ITF file), sheet/via/contact resistance (the ITF's typical
    values, or a process specification column at a temperature: `column`,
    `temp_c`)."""
    z: dict[str, tuple[float, float]]        # name -> (zstart um, height um)
    rsq: dict[str, float]                    # conductor -> ohm/sq
    via_r: dict[str, float]                  # via -> ohm per cut
    via_area: dict[str, float]               # via -> um2 per cut
    er: float
    cont_r: float                            # ohm per diffusion contact (Activ to Metal1)
    cont_area: float                         # um2 per diffusion contact cut
    column: str = "itf"                      # "itf" (kit_stack) or "min" / "target" / "max"
    temp_c: float | None = None              # None: the ITF's values, which state no temperature


def kit_stack(kit: Kit) -> Stack:
    """The typical stack of the kit's ITF file (sg13g2_typ.itf): heights from the
    kit's 2.5D view, RPSQ per conductor, RPV and AREA per via, the diffusion
    contact (ITF via ContIntActiv) as cont_r / cont_area. column "itf" and
    temp_c None: the ITF states no temperature; its metal and via values equal
    the process specification's target column, which that document gives at
    T0 = 300 K (27 C, section 1.2)."""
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
    for n in VIAS + [ITF_DIFF_CONT]:
        if n not in via_r:
            raise StackError(f"the kit's ITF file gives no RPV/AREA for via {n}")
    return Stack(z, rsq, via_r, via_a, ers[0],
                 cont_r=via_r[ITF_DIFF_CONT], cont_area=via_a[ITF_DIFF_CONT])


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


# ---- wiring R at the extraction corners ----------------------------------
KELVIN = 273.15                          # K at 0 C
COLUMNS = ("min", "target", "max")       # the process specification's columns
PROCESS_SPEC_PDF = ("libs.doc", "doc", "SG13G2_os_process_spec.pdf")     # under the kit root
MAGIC_EXTRACT_TECH = ("magic", "ihp-sg13g2-extract.tech")                # under libs.tech
# Parameter names of the SG13G2 Process Specification, sections 2.13 and 2.14
PS_SHEET_ROWS = dict(zip(METALS, ["RSMET1", "RSMET2", "RSMET3", "RSMET4", "RSMET5", "RSTM1", "RSTM2"]))
PS_TC1_ROWS = {m: "TC1" + r for m, r in PS_SHEET_ROWS.items()}
PS_VIA_ROWS = dict(zip(VIAS, ["RVIA1", "RVIA2", "RVIA3", "RVIA4", "RTV1", "RTV2"]))
PS_CONT_ROW = "RCM1NSD"                  # Metal1 to silicide on nSD-Activ: the diffusion contact
PS_POLY_CONT_ROW = "RCM1NPLY"            # Metal1 to silicide on GatPoly (n+)

_NUM = r"(-?\d+(?:\.\d+)?)(?![\w.])"     # a number that is a whole token
_OHM = "(?:W|\u03a9|\u2126)"             # the document's Ohm sign (pypdf renders its Symbol-font glyph as "W")


def _pdf_text(path: Path) -> str:
    """The text of every page of a PDF file (pypdf), pages joined by newlines."""
    if not path.is_file():
        raise StackError(f"kit file missing: {path}")
    from pypdf import PdfReader
    try:
        return "\n".join(p.extract_text() or "" for p in PdfReader(str(path)).pages)
    except Exception as e:          # pypdf raises its own error types on a damaged file
        raise StackError(f"cannot read {path}: {e}") from e


def _section(text: str, key: str, nxt: str) -> str:
    """The body of the document's section `key`, from its heading line (the key
    and a title without dots; the table of contents' lines carry dot leaders) to
    the heading line of section `nxt`."""
    def heading(k: str) -> re.Match:
        hs = list(re.finditer(rf"^{re.escape(k)}[ \t]+[^\n.]+$", text, re.M))
        if len(hs) != 1:
            raise StackError(f"process specification: {len(hs)} headings of section {k} (one expected)")
        return hs[0]
    a, b = heading(key), heading(nxt)
    if b.start() < a.end():
        raise StackError(f"process specification: section {nxt} precedes section {key}")
    return text[a.end():b.start()]


def _row(sec: str, where: str, name: str, unit: str, n: int) -> tuple[float, ...]:
    """The n figures of the one table row `name` (unit `unit`, a regex) of a section."""
    pat = rf"(?<!\w){name}[ \t]+{unit}" + rf"[ \t]+{_NUM}" * n + r"(?![ \t]+-?\d)"
    ms = list(re.finditer(pat, sec))
    if len(ms) != 1:
        raise StackError(f"process specification {where}: {len(ms)} readable rows {name} "
                         f"with {n} figure(s) (one expected)")
    return tuple(float(x) for x in ms[0].groups())


def _min_tgt_max(sec: str, where: str, name: str, unit: str, scale: float) -> tuple[float, float, float]:
    lo, tgt, hi = (x * scale for x in _row(sec, where, name, unit, 3))
    if not lo <= tgt <= hi:
        raise StackError(f"process specification {where}: {name} min/target/max "
                         f"{lo:g}/{tgt:g}/{hi:g} not in order")
    return lo, tgt, hi


def parse_process_spec(text: str) -> types.MappingProxyType:
    """The wiring figures of the SG13G2 Process Specification's text:
    rsq {metal: (min, target, max) ohm/sq} (section 2.13, rows RSMET1..5, RSTM1,
    RSTM2, mOhm/sq), tc1 {metal: 1/K} (section 2.13, TC1RSMET1..5, TC1RSTM1/2,
    ppm/K; the document gives no TC2 for metals: a TC2 row is an error), via_r
    {via: (min, target, max) ohm} (section 2.14, RVIA1..4, RTV1, RTV2), cont_r
    (RCM1NSD) and poly_cont_r (RCM1NPLY) (min, target, max) ohm per contact,
    t0_k and t_range_c (Attachment A.af: R(T) = R(T0) [1 + TC1 (T - T0)], the
    range of temperature it was measured over, C). A row missing, duplicated,
    with a figure that does not parse or figures out of order raises StackError."""
    s213 = _section(text, "2.13", "2.14")
    s214 = _section(text, "2.14", "2.15")
    saf = _section(text, "A.af", "A.ag")
    w213, w214 = "section 2.13", "section 2.14"
    rsq = {m: _min_tgt_max(s213, w213, r, f"m{_OHM}", 1e-3) for m, r in PS_SHEET_ROWS.items()}
    if re.search(r"(?<!\w)TC2RS(?:MET|TM)\d", s213):
        raise StackError("process specification section 2.13: a TC2 of metal sheet resistance, "
                         "which this reader does not apply")
    tc1 = {m: _row(s213, w213, r, r"ppm/K", 1)[0] * 1e-6 for m, r in PS_TC1_ROWS.items()}
    via_r = {v: _min_tgt_max(s214, w214, r, rf"{_OHM}/VIA", 1.0) for v, r in PS_VIA_ROWS.items()}
    cont_r = _min_tgt_max(s214, w214, PS_CONT_ROW, rf"{_OHM}/CNT", 1.0)
    poly_cont_r = _min_tgt_max(s214, w214, PS_POLY_CONT_ROW, rf"{_OHM}/CNT", 1.0)
    if not re.search(r"R\(T\)\s*=\s*R\(T0\)\s*\*\s*\[\s*1\s*\+\s*TC1\s*\*\s*\(\s*T\s*[-\u2013]\s*T0\s*\)", saf):
        raise StackError("process specification Attachment A.af: no formula R(T) = R(T0) * [1 + TC1 * (T - T0) ...")
    t0 = re.findall(r"(?<!\w)T0\s*=\s*(\d+(?:\.\d+)?)\s*K(?!\w)", saf)
    if len(t0) != 1:
        raise StackError(f"process specification Attachment A.af: {len(t0)} readable T0 = ... K (one expected)")
    rng = re.findall(r"range\s+" + _NUM + r"\s*\u00b0\s*C\s+to\s+" + _NUM + r"\s*\u00b0\s*C", saf)
    if len(rng) != 1 or not float(rng[0][0]) < float(rng[0][1]):
        raise StackError("process specification Attachment A.af: no readable temperature range")
    P = types.MappingProxyType
    return P({"rsq": P(rsq), "tc1": P(tc1), "via_r": P(via_r), "cont_r": cont_r,
              "poly_cont_r": poly_cont_r, "t0_k": float(t0[0]),
              "t_range_c": (float(rng[0][0]), float(rng[0][1]))})


@functools.lru_cache(maxsize=None)
def process_spec(path: Path) -> types.MappingProxyType:
    """parse_process_spec of the PDF at `path`, read once per process."""
    return parse_process_spec(_pdf_text(Path(path)))


def kit_process_spec(kit: Kit) -> types.MappingProxyType:
    """The kit's SG13G2 Process Specification, read (process_spec)."""
    return process_spec(kit.root.joinpath(*PROCESS_SPEC_PDF))


def corner_stack(kit: Kit, column: str, temp_c: float) -> Stack:
    """The stack at an extraction corner: heights, er and cut areas as kit_stack
    (the kit's 2.5D view and ITF file); metal sheet R of the process
    specification's `column` ("min", "target" or "max", section 2.13) times
    1 + TC1 (T - T0), T = temp_c + 273.15 K, T0 and the formula from its
    Attachment A.af; via R and diffusion-contact R (RCM1NSD) of the same column
    (section 2.14) with no temperature factor: the document gives no temperature
    coefficient for vias and contacts, so none is applied. temp_c must lie in
    the range A.af states the coefficients were measured over (-40 to 125 C,
    ends included). rsq holds the metals only and via_r / via_area the vias
    only (the ITF's GatPoly, Activ and poly contact have no corner here)."""
    if column not in COLUMNS:
        raise StackError(f"unknown process specification column {column!r} (one of {', '.join(COLUMNS)})")
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
        raise StackError(f"temperature {temp_c!r} is not a finite number of degrees C")
    ps = kit_process_spec(kit)
    lo, hi = ps["t_range_c"]
    if not lo <= temp_c <= hi:
        raise StackError(f"temperature {temp_c} C outside {lo:g} to {hi:g} C, the range of the process "
                         f"specification's temperature coefficients (Attachment A.af)")
    base = kit_stack(kit)
    i = COLUMNS.index(column)
    dT = temp_c + KELVIN - ps["t0_k"]
    rsq = {m: ps["rsq"][m][i] * (1.0 + ps["tc1"][m] * dT) for m in METALS}
    via_r = {v: ps["via_r"][v][i] for v in VIAS}
    return Stack(dict(base.z), rsq, via_r, {v: base.via_area[v] for v in VIAS}, base.er,
                 cont_r=ps["cont_r"][i], cont_area=base.cont_area, column=column, temp_c=float(temp_c))


def parse_magic_variant_r(text: str, variant: str, source: str = "Magic extraction tech file") -> dict:
    """Sheet and cut R of one variant of the `extract` section's `ngspice` style
    of a Magic tech file's text: every `resist (allmN)/metalN` and `contact
    viaN | alldiffcont | pc` line of the `variants (...)` blocks that hold the
    variant (`variants *` holds all; lines before the first `variants` line too),
    mOhm/sq and mOhm per cut, returned in ohm: {"variant", "rsq" {metal: ohm/sq},
    "via_r" {via: ohm}, "cont_r" (alldiffcont), "pc_r" (pc)}; metalN is
    METALS[N-1] (metal6 TopMetal1, metal7 TopMetal2), viaN is VIAS[N-1]. A variant
    the style does not declare, a line that does not parse, a value given twice
    differently or one missing raises StackError."""
    lines = text.splitlines()
    a = next((i for i, l in enumerate(lines) if l.split("#", 1)[0].strip() == "extract"), None)
    if a is None:
        raise StackError(f"{source}: no extract section")
    b = next((i for i in range(a + 1, len(lines)) if lines[i].split("#", 1)[0].strip() == "end"), None)
    if b is None:
        raise StackError(f"{source}: extract section has no end")
    body = [l.split("#", 1)[0].strip() for l in lines[a + 1:b]]
    styles = [i for i, t in enumerate(body) if re.match(r"style\s", t)]
    ngs = [i for i in styles if re.match(r"style\s+ngspice(\s|$)", body[i])]
    if len(ngs) != 1:
        raise StackError(f"{source}: {len(ngs)} extract styles ngspice (one expected)")
    s0 = ngs[0]
    s1 = next((i for i in styles if i > s0), len(body))
    m = re.fullmatch(r"style\s+ngspice\s+variants\s+(\S+)", body[s0])
    declared = re.findall(r"\(([^()]*)\)", m.group(1)) if m else []
    if variant not in declared:
        raise StackError(f"{source}: style ngspice has no variant {variant!r} "
                         f"(declared: {', '.join(repr(v) for v in declared)})")
    active, got = True, {}
    for t in body[s0 + 1:s1]:
        tok = t.split()
        if not tok:
            continue
        if tok[0] == "variants":
            spec = t[len("variants"):].strip()
            active = spec == "*" or variant in re.findall(r"\(([^()]*)\)", spec)
            continue
        if not active or tok[0] not in ("resist", "contact") or len(tok) < 2:
            continue
        mm = re.fullmatch(r"\(allm(\d+)\)/metal(\d+)", tok[1])
        if tok[0] == "resist" and mm:
            if mm.group(1) != mm.group(2):
                raise StackError(f"{source}: cannot read {t!r} (allm and metal numbers differ)")
            key = f"metal{mm.group(1)}"
        elif tok[0] == "contact" and re.fullmatch(r"via\d+|alldiffcont|pc", tok[1]):
            key = tok[1]
        else:
            continue
        if len(tok) != 3:
            raise StackError(f"{source}: cannot read {t!r} (one value expected)")
        try:
            val = float(tok[2])
        except ValueError:
            raise StackError(f"{source}: cannot read {t!r}") from None
        if not math.isfinite(val) or val <= 0:
            raise StackError(f"{source}: {t!r} is not a positive resistance")
        if key in got and got[key] != val:
            raise StackError(f"{source}: variant {variant!r} gives {key} twice ({got[key]:g}, {val:g})")
        got[key] = val
    want = ([f"metal{k}" for k in range(1, len(METALS) + 1)]
            + [f"via{k}" for k in range(1, len(VIAS) + 1)] + ["alldiffcont", "pc"])
    missing = [k for k in want if k not in got]
    extra = [k for k in got if k not in want]
    if missing or extra:
        raise StackError(f"{source}: variant {variant!r} "
                         + (f"lacks {', '.join(missing)}" if missing else f"has unknown {', '.join(extra)}"))
    return {"variant": variant,
            "rsq": {mt: got[f"metal{k}"] * 1e-3 for k, mt in enumerate(METALS, start=1)},
            "via_r": {v: got[f"via{k}"] * 1e-3 for k, v in enumerate(VIAS, start=1)},
            "cont_r": got["alldiffcont"] * 1e-3, "pc_r": got["pc"] * 1e-3}


def magic_variant_r(kit: Kit, variant: str) -> dict:
    """parse_magic_variant_r of the kit's Magic extraction tech file
    (ihp-sg13g2-extract.tech); variant "" is the nominal style, "hrhc", "lrhc",
    "hrlc", "lrlc" its corners."""
    f = kit.tech.joinpath(*MAGIC_EXTRACT_TECH)
    if not f.is_file():
        raise StackError(f"kit file missing: {f}")
    return parse_magic_variant_r(f.read_text(), variant, source=str(f))
