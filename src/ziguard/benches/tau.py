"""The RC detector's time constant as drawn (check row detector_tau).

Reads the design's SPICE view (the compile stage's output, the subcircuit named
as the design), finds the detector node X: the one net that an rppd joins to
VDD and that is the top plate (first pin, PLUS) of a cap_cmim. R is that rppd
(every rppd between VDD and X, in parallel), C the cap_cmim plates whose top
plate is on X. Both are computed by ngspice from the drawn W and L with the
kit's res_typ and cap_typ libraries at 27 C, on those devices alone: R as
V / I at the operating point with 10 mV across it (X and the resistor's
substrate pin at 0), C as Im(I) / (2 pi f V) at 1 MHz. The figure is tau = R C.

No rppd from VDD to a cap_cmim top plate, or more than one such net, fails the
bench (BenchError): the detector cannot be named.

The specification ("Use cases", 1): "R near 10 kOhm and C near 10 pF, so tau =
0.1 us"; the issue "The use-case-1 network" asks tau within 10 % of 0.1 us.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..kit import get_kit
from .common import BenchError, control, echo, new_run_dir, read_subckt, result_doc, run_deck, stimulus_record

BENCH = "tau"
ROW = "detector_tau"
CORNER = "none"          # a figure of the drawn sizes at typical R and C
RES_LIB, CAP_LIB, TEMP_C = "res_typ", "cap_typ", 27.0
V_R = 0.01               # volts across the resistor for R = V / I
F_C = 1e6                # hertz for C = Im(I) / (2 pi f)
UNITS = {ROW: "s", "r_ohm": "Ohm", "c_f": "F", "v_r": "V", "f_c": "Hz", "temp_c": "C"}


def _devices(body: list[str]) -> list[tuple[str, list[str], str, list[str]]]:
    """(name, nodes, model, parameter tokens) of every R, C or X line."""
    out = []
    for s in body:
        s2 = re.sub(r"\s*=\s*", "=", s.strip())
        toks = s2.split()
        if not toks or toks[0][0] in "*;." or toks[0][0].upper() not in "RCX":
            continue
        pos = [t for t in toks[1:] if "=" not in t]
        params = [t for t in toks[1:] if "=" in t]
        if len(pos) < 3:
            continue                      # a plain two-node R or C with a value: not a kit device
        out.append((toks[0], pos[:-1], pos[-1].lower(), params))
    return out


def find_detector(view: str | Path, design: str) -> dict:
    """The detector's net, its rppd(s) and its cap_cmim plates in the SPICE view."""
    sub = read_subckt(view, design)
    vdd = next((q for q in sub.ports if q.upper() == "VDD"), None)
    if vdd is None:
        raise BenchError(f"{view}: subcircuit {design} has no VDD port")
    devs = _devices(sub.body)
    rppd = [d for d in devs if d[2] == "rppd"]
    cmim = [d for d in devs if d[2] == "cap_cmim"]
    for name, nodes, model, _ in rppd + cmim:
        need = 3 if model == "rppd" else 2
        if len(nodes) != need:
            raise BenchError(f"{view}: {name} ({model}) has {len(nodes)} nodes, not {need}")
    tops = {d[1][0].upper() for d in cmim}
    cands: dict[str, list] = {}
    for d in rppd:
        a, b = d[1][0].upper(), d[1][1].upper()
        if vdd.upper() in (a, b) and a != b:
            other = b if a == vdd.upper() else a
            if other in tops:
                cands.setdefault(other, []).append(d)
    if not cands:
        raise BenchError(f"{view}: no rppd joins VDD to a cap_cmim top plate: no RC detector found "
                         f"({len(rppd)} rppd, {len(cmim)} cap_cmim in {design})")
    if len(cands) > 1:
        raise BenchError(f"{view}: {len(cands)} candidate detectors (rppd from VDD to a cap_cmim top "
                         f"plate on nets {sorted(cands)}): the detector cannot be named")
    x, rs = next(iter(cands.items()))
    cs = [d for d in cmim if d[1][0].upper() == x]
    return {"x": x, "resistors": rs, "capacitors": cs}


def deck(det: dict, kit) -> tuple[str, list[str]]:
    m = kit.models
    for f in ("cornerRES.lib", "cornerCAP.lib"):
        if not (m / f).is_file():
            raise BenchError(f"kit model file missing: {m / f}")
    lines = [f"* detector R and C as drawn: {RES_LIB}, {CAP_LIB}, {TEMP_C:g} C",
             f".lib {m / 'cornerRES.lib'} {RES_LIB}", f".lib {m / 'cornerCAP.lib'} {CAP_LIB}",
             f".temp {TEMP_C:g}", f"Vzgr zgr 0 {V_R:g}", "Vzgrx zgx 0 0",
             f"Vzgc zgc 0 dc 0 ac 1"]
    for k, (name, _nodes, _m, params) in enumerate(det["resistors"]):
        lines.append(f"Xzgr{k} zgr zgx 0 rppd {' '.join(params)}   $ {name}")
    for k, (name, _nodes, _m, params) in enumerate(det["capacitors"]):
        lines.append(f"Xzgc{k} zgc 0 cap_cmim {' '.join(params)}   $ {name}")
    lines.append(control(["op", echo("r", f"{V_R:g}/i(vzgrx)"),
                          f"ac lin 1 {F_C:g} {F_C:g}",
                          echo("c", "imag(-i(vzgc))/(2*pi*frequency)")]))
    return "\n".join(lines), ["r", "c"]


def figures(r: float, c: float) -> dict:
    if not (r > 0 and c > 0):
        raise BenchError(f"detector R {r} Ohm or C {c} F not positive")
    return {"tau": r * c, "r_ohm": r, "c_f": c}


def run(view: str | Path, design: str, out_root) -> dict:
    kit = get_kit()
    det = find_detector(view, design)
    d, expect = deck(det, kit)
    res = run_deck(d, new_run_dir(Path(out_root) / "runs", BENCH), expect, kit=kit)
    f = figures(res.values["r"], res.values["c"])
    aux = {"r_ohm": f["r_ohm"], "c_f": f["c_f"], "x_net": det["x"],
           "resistors": [x[0] for x in det["resistors"]], "capacitors": [x[0] for x in det["capacitors"]],
           "libraries": f"{RES_LIB}, {CAP_LIB}", "temp_c": TEMP_C, "v_r": V_R, "f_c": F_C,
           "run_dir": str(res.run_dir),
           "method": "ngspice on the detector's devices alone: R = V/I at the operating point, "
                     "C = Im(I)/(2 pi f V) from an .ac point; tau = R C"}
    st = stimulus_record(ROW, {}, bench={"v_r": V_R, "f_c": F_C, "temp_c": TEMP_C,
                                         "libraries": f"{RES_LIB}, {CAP_LIB}",
                                         "note": "the specification fixes no stimulus for tau; these are "
                                                 "the bench's own measurement settings"})
    return result_doc(BENCH, design, view, {ROW: {CORNER: f["tau"]}}, aux, UNITS, stimulus=st)
