"""The two extraction tools' route R of the same terminals, compared: a gate.

Both tools take every R of a pin net from the net's declared pin shapes
(klayout.pex RNetExtractor through signoff.rnet, Magic extresist through
signoff.magic.magic_pin_r). compare_tools judges each terminal that both
report: the ratio first / second must lie within [1/factor, factor].
"""
from __future__ import annotations

import math

from .lvsdb import ExtractError

# The factor the extraction's comparison uses. The two tools model the same
# metal differently: Magic's extresist cuts a net into tiles with a node at
# tile corners and via arrays, and merges resistors below its tolerance
# (tolerance 10); klayout.pex counts squares on a mesh of the drawn polygons
# and spreads a via's R over its cut area. Figures of the same terminal from
# the same pin shapes agree well inside this factor; a factor past it means
# one tool's network or its reference point is wrong.
R_TOOLS_FACTOR = 2.0
MAX_FACTOR = 2.0
# A terminal whose figures from both tools are below this is listed, not
# judged: at a few hundredths of an ohm the figure is that of the contact
# and via arrays at the two ends (a 9 ohm via cut is 0.05 ohm in an array of
# 180 cuts), whose split into per-cut resistors between tile corners (Magic)
# or into cut areas (klayout.pex) sets the ratio more than the route does.
# The least route R of lna_input's terminals is about 0.36 ohm, seven times
# this floor.
R_FLOOR_OHM = 0.05


def _figure(tool: str, net: str, term, v) -> float:
    if not isinstance(term, str):
        raise ExtractError(f"{tool}: net {net}: terminal key {term!r} is not a name")
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ExtractError(f"{tool}: {net} {term}: figure {v!r} is not a number")
    v = float(v)
    if not math.isfinite(v) or v <= 0:
        raise ExtractError(f"{tool}: {net} {term}: figure {v!r} ohm is not a positive finite R")
    return v


def _sections(tool: str, figs) -> dict[str, dict[str, float]]:
    if not isinstance(figs, dict):
        raise ExtractError(f"{tool}: figures are a {type(figs).__name__}, not {{net: {{terminal: ohm}}}}")
    out: dict[str, dict[str, float]] = {}
    for net, sec in figs.items():
        if not isinstance(net, str):
            raise ExtractError(f"{tool}: net key {net!r} is not a name")
        if not isinstance(sec, dict):
            raise ExtractError(f"{tool}: net {net}: section is a {type(sec).__name__}, not "
                               "{terminal: ohm}")
        out[net] = {t: _figure(tool, net, t, v) for t, v in sec.items()}
    return out


def compare_tools(first: dict, second: dict, factor: float, floor: float = R_FLOOR_OHM,
                  names: tuple[str, str] = ("first", "second")) -> dict:
    """Compare two tools' figures {net: {terminal: ohm}} terminal by terminal.

    For every terminal present in both, ratio = first / second. The verdict
    is "pass" when every judged ratio lies within [1/factor, factor] and at
    least one terminal was judged; nothing judged is a "fail" (a row with
    nothing to judge fails), and so is a net present in both tools with no
    terminal in both (the tools then name its terminals differently). A
    terminal whose two figures are both below `floor` is listed under
    below_floor and not judged. Terminals (and nets) present in one tool only
    are listed, not judged.

    A figure that is not a number, NaN, infinite, zero or negative, or a
    section that is not {terminal: ohm}, raises ExtractError. `factor` must
    be a number above 1 and at most MAX_FACTOR, `floor` a number from 0 to
    below 1 ohm, else ValueError.

    Returns {"verdict", "factor", "floor_ohm", "compared" (count judged),
    "worst" ({"net", "terminal", "first", "second", "ratio"} of the largest
    |log ratio|, or None), "outside" (those past the factor), "below_floor",
    "only_first", "only_second" (lists of "net terminal"), "nets_without_common",
    "ratios" ({net: {terminal: ratio}}), "lines" (to print)}."""
    for what, v in (("factor", factor), ("floor", floor)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"{what} {v!r} is not a finite number")
    if not (1.0 < factor <= MAX_FACTOR):
        raise ValueError(f"factor {factor} is outside (1, {MAX_FACTOR:g}]")
    if not (0.0 <= floor < 1.0):
        raise ValueError(f"floor {floor} ohm is outside [0, 1)")
    a, b = _sections(names[0], first), _sections(names[1], second)
    judged: list[tuple[str, str, float, float, float]] = []
    below, only_a, only_b, no_common = [], [], [], []
    for net in sorted(set(a) | set(b)):
        ta, tb = a.get(net, {}), b.get(net, {})
        only_a += [f"{net} {t}" for t in sorted(set(ta) - set(tb))]
        only_b += [f"{net} {t}" for t in sorted(set(tb) - set(ta))]
        common = sorted(set(ta) & set(tb))
        if net in a and net in b and not common:
            no_common.append(net)
        for t in common:
            va, vb = ta[t], tb[t]
            if va < floor and vb < floor:
                below.append(f"{net} {t}")
                continue
            judged.append((net, t, va, vb, va / vb))
    lo, hi = 1.0 / factor, factor
    outside = [j for j in judged if not (lo <= j[4] <= hi)]
    worst = None
    if judged:
        w = max(judged, key=lambda j: abs(math.log(j[4])))
        worst = {"net": w[0], "terminal": w[1], "first": w[2], "second": w[3], "ratio": w[4]}
    ok = bool(judged) and not outside and not no_common
    ratios: dict[str, dict[str, float]] = {}
    for net, t, _, _, r in judged:
        ratios.setdefault(net, {})[t] = r
    n1, n2 = names
    head = (f"R of the two tools from the pin shapes ({n1} / {n2}): {len(judged)} terminal(s) judged "
            f"within [{lo:.3g}, {hi:.3g}]: {'pass' if ok else 'FAIL'}")
    lines = [head]
    if worst is not None:
        lines.append(f"  worst: {worst['net']} {worst['terminal']}: {n1} {worst['first']:.4g} ohm, "
                     f"{n2} {worst['second']:.4g} ohm, ratio {worst['ratio']:.3g}")
    else:
        lines.append("  nothing judged: no terminal with a figure from both tools")
    for net, t, va, vb, r in outside:
        lines.append(f"  past the factor: {net} {t}: {n1} {va:.4g} ohm, {n2} {vb:.4g} ohm, ratio {r:.3g}")
    if no_common:
        lines.append(f"  nets in both tools with no terminal in both: {', '.join(no_common)}")
    if below:
        lines.append(f"  not judged, both below {floor:g} ohm: {', '.join(below)}")
    if only_a:
        lines.append(f"  only in {n1} (not judged): {', '.join(only_a)}")
    if only_b:
        lines.append(f"  only in {n2} (not judged): {', '.join(only_b)}")
    return {"verdict": "pass" if ok else "fail", "factor": factor, "floor_ohm": floor,
            "compared": len(judged), "worst": worst,
            "outside": [{"net": n, "terminal": t, "first": va, "second": vb, "ratio": r}
                        for n, t, va, vb, r in outside],
            "below_floor": below, "only_first": only_a, "only_second": only_b,
            "nets_without_common": no_common, "ratios": ratios, "lines": lines}
