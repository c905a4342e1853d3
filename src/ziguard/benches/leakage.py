"""Clamp leakage (a stretch row): DC operating point at VDD 1.2 V (the
condition vdd_v of row clamp_leakage in the specification's table: the
specification's supply of its sg13_lv devices) and the corner's temperature,
PAD at the pad bias with the gate load and L_ESD to T
as in operation. The row is the current into VDD; the clamp devices' own
current (ammeters as in the ramp bench) and the current into VDD at the
corner's VDD go to aux, with the clamp gate voltage at 1.2 V (`gate_v`, a
figure: a gate above about 0.3 V at DC means the network latched on).

Each run is checked (a failed check raises BenchError): ngspice's log must show
no failed operating point (a fallback to the pseudo-transient operating point,
source stepping failed, iteration limit, no convergence), and the solved V(vdd) and V(pad) must be the applied 1.2 V and
pad bias within 1 mV. The document records the stimulus and these solved
values under `stimulus`.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..kit import get_kit
from .common import (BenchError, BenchSettings, Corner, check_ports, control, corner_netlists, dut_file, echo,
                     gate_load_line, instance_line, lesd_lines, model_lines, new_run_dir, read_subckt,
                     result_doc, row_conditions, run_deck, run_parallel, stimulus_record)
from .dut import find_clamp, instrument_clamp

BENCH = "leakage"
ROW = "clamp_leakage"
UNITS = {ROW: "A", "clamp_devices_current": "A", "ivdd_at_corner_vdd": "A", "vdd_v": "V", "gate_v": "V"}
V_TOL = 1e-3
_OP_FAIL = re.compile(r"transient op started|source stepping failed|iteration limit|no convergence|"
                      r"op simulation\(s\) aborted|operating point failed|could not converge", re.I)


def stimulus(table=None) -> dict:
    """{"row", "vdd_v"}: the supply of row clamp_leakage in the specification's table."""
    vdd_v = row_conditions(ROW, ("vdd_v",), table)["vdd_v"]
    if not vdd_v > 0:
        raise BenchError(f"table row {ROW}: supply {vdd_v} V must be positive")
    return {"row": ROW, "vdd_v": vdd_v}


def check_op(log: str) -> None:
    """Fail when ngspice's log shows the operating point did not converge by Newton
    iteration (with gmin or source stepping). "Transient op started" means ngspice
    fell back to its pseudo-transient operating point: with the DC iteration
    limit cut to 2 and stepping off (a planted copy of this deck, run here) it
    reported "finished successfully" and a supply current of 21 uA where the
    converged figure is 26 nA, so that fallback is counted as a failure."""
    m = _OP_FAIL.search(log)
    if m:
        a = log.rfind("\n", 0, m.start()) + 1
        b = log.find("\n", m.end())
        raise BenchError(f"DC operating point did not converge: {log[a:b if b > 0 else None].strip()!r}")


def check_bias(vdd: float, pad: float, pad_bias: float, stim: dict | None = None) -> None:
    """V(vdd) the table's supply and V(pad) the pad bias, each within 1 mV; `stim` None: stimulus()."""
    vdd_v = (stim if stim is not None else stimulus())["vdd_v"]
    if not abs(vdd - vdd_v) <= V_TOL:
        raise BenchError(f"V(vdd) at the operating point is {vdd:.6g} V, not {vdd_v:g} V within 1 mV")
    if not abs(pad - pad_bias) <= V_TOL:
        raise BenchError(f"V(pad) at the operating point is {pad:.6g} V, not {pad_bias:g} V within 1 mV")


def deck(sub, ammeters, corner: Corner, s: BenchSettings, l_esd: float, kit,
         gate_net: str = "g", stim: dict | None = None) -> tuple[str, list[str]]:
    """The deck of one run; `stim` None: stimulus()."""
    vdd_v = (stim if stim is not None else stimulus())["vdd_v"]
    isum = " + ".join(f"i(v.xdut.{a})" for a in ammeters)
    text = "\n".join([
        f"* clamp leakage at {vdd_v:g} V, corner {corner.name}",
        model_lines(kit, corner),
        ".include dut.spice",
        f"Vzgdd vdd 0 {vdd_v:g}",
        f"Vzgpad pad 0 {s.pad_bias_v:g}",
        instance_line(sub, "Xdut", {"PAD": "pad", "T": "t", "VDD": "vdd", "VSS": "0"}),
        gate_load_line(s, "pad", "0"),
        lesd_lines(s, l_esd, "pad", "t"),
        control([
            "op",
            echo("ivdd", "-i(vzgdd)"),
            echo("iclamp", isum),
            echo("gate_v", f"v(xdut.{gate_net.lower()})"),
            echo("vdd_op", "v(vdd)"),
            echo("pad_op", "v(pad)"),
            f"alter vzgdd dc = {corner.vdd_v:g}",
            "op",
            echo("ivdd_corner", "-i(vzgdd)"),
        ]),
    ])
    return text, ["ivdd", "iclamp", "gate_v", "vdd_op", "pad_op", "ivdd_corner"]


def figures(v: dict, log: str, s: BenchSettings, stim: dict | None = None) -> dict:
    check_op(log)
    check_bias(v["vdd_op"], v["pad_op"], s.pad_bias_v, stim)
    return {"row": v["ivdd"], "clamp_devices_current": v["iclamp"], "gate_v": v["gate_v"],
            "ivdd_at_corner_vdd": v["ivdd_corner"], "vdd_op": v["vdd_op"], "pad_op": v["pad_op"]}


def prepare(netlist, subckt: str, corner: Corner, s: BenchSettings, l_esd: float, table=None) -> dict:
    """Everything of one run but ngspice: {"deck", "expect", "dut", "info", "stim", "kit"}."""
    kit = get_kit()
    stim = stimulus(table)
    sub = read_subckt(netlist, subckt)
    check_ports(sub)
    info = find_clamp(sub)
    body, ammeters = instrument_clamp(sub, info)
    text, _notes = dut_file(sub, kit, body=body)
    d, expect = deck(sub, ammeters, corner, s, l_esd, kit, info.gate_net, stim)
    return {"deck": d, "expect": expect, "dut": text, "info": info, "stim": stim, "kit": kit}


def run_corner(netlist, subckt: str, corner: Corner, s: BenchSettings, l_esd: float, run_root,
               table=None) -> dict:
    p = prepare(netlist, subckt, corner, s, l_esd, table)
    r = run_deck(p["deck"], new_run_dir(run_root, f"{BENCH}_{corner.name}"), p["expect"], kit=p["kit"],
                 files={"dut.spice": p["dut"]})
    return {**figures(r.values, r.log, s, p["stim"]), "gate_net": p["info"].gate_net,
            "run_dir": str(r.run_dir)}


def run(extract_dir, subckt: str, s: BenchSettings, corners: list[Corner], l_esd: float, out_root,
        workers: int = 2, short: bool = False, l_esd_source: str = "", table=None) -> dict:
    """The row at every corner, each on its own post-layout netlist in
    `extract_dir` (common.corner_netlists: <subckt>.<corner>.post.spice)."""
    stim = stimulus(table)
    nl = corner_netlists(extract_dir, subckt, corners)
    jobs = {c.name: (lambda c=c: run_corner(nl[c.name][0], subckt, c, s, l_esd, Path(out_root) / "runs", table))
            for c in corners}
    res = run_parallel(jobs, workers)
    rows = {ROW: {c: res[c]["row"] for c in res}}
    aux = {k: {c: res[c][k] for c in res} for k in ("clamp_devices_current", "ivdd_at_corner_vdd", "gate_v")}
    aux.update({"vdd_v": stim["vdd_v"], "pad_bias_v": s.pad_bias_v, "l_esd": l_esd,
                "l_esd_source": l_esd_source, "run_dirs": {c: res[c]["run_dir"] for c in res},
                "note": "row = all current into VDD (diodes, detector, inverter and clamp); "
                        "clamp_devices_current = the clamp devices' own channel current"})
    st = stimulus_record(ROW, {ROW: {"vdd_v": stim["vdd_v"]}}, table,
                         bench={"pad_bias_v": s.pad_bias_v, "pad_bias_source": "the design's bench.pad_bias_v",
                                "corner_vdd_v": {c.name: c.vdd_v for c in corners}},
                         checked={"vdd_op": {c: res[c]["vdd_op"] for c in res},
                                  "pad_op": {c: res[c]["pad_op"] for c in res}, "tol_v": V_TOL})
    return result_doc(BENCH, s.design, nl, rows, aux, UNITS, short=short, stimulus=st)
