"""Clamp leakage (a stretch row): DC operating point at VDD 1.2 V and the
corner's temperature, PAD at the pad bias with the gate load and L_ESD to T
as in operation. The row is the current into VDD; the clamp devices' own
current (ammeters as in the ramp bench) and the current into VDD at the
corner's VDD go to aux.
"""
from __future__ import annotations

from pathlib import Path

from ..kit import get_kit
from .common import (BenchSettings, Corner, check_ports, control, dut_file, echo, gate_load_line,
                     instance_line, lesd_lines, model_lines, new_run_dir, read_subckt, result_doc,
                     run_deck, run_parallel)
from .dut import find_clamp, instrument_clamp

BENCH = "leakage"
ROW = "clamp_leakage"
VDD_V = 1.2
UNITS = {ROW: "A", "clamp_devices_current": "A", "ivdd_at_corner_vdd": "A", "vdd_v": "V"}


def deck(sub, ammeters, corner: Corner, s: BenchSettings, l_esd: float, kit) -> tuple[str, list[str]]:
    isum = " + ".join(f"i(v.xdut.{a})" for a in ammeters)
    text = "\n".join([
        f"* clamp leakage at {VDD_V:g} V, corner {corner.name}",
        model_lines(kit, corner),
        ".include dut.spice",
        f"Vzgdd vdd 0 {VDD_V:g}",
        f"Vzgpad pad 0 {s.pad_bias_v:g}",
        instance_line(sub, "Xdut", {"PAD": "pad", "T": "t", "VDD": "vdd", "VSS": "0"}),
        gate_load_line(s, "pad", "0"),
        lesd_lines(s, l_esd, "pad", "t"),
        control([
            "op",
            echo("ivdd", "-i(vzgdd)"),
            echo("iclamp", isum),
            f"alter vzgdd dc = {corner.vdd_v:g}",
            "op",
            echo("ivdd_corner", "-i(vzgdd)"),
        ]),
    ])
    return text, ["ivdd", "iclamp", "ivdd_corner"]


def run_corner(netlist, subckt: str, corner: Corner, s: BenchSettings, l_esd: float, run_root) -> dict:
    kit = get_kit()
    sub = read_subckt(netlist, subckt)
    check_ports(sub)
    info = find_clamp(sub)
    body, ammeters = instrument_clamp(sub, info)
    text, notes = dut_file(sub, kit, body=body)
    d, expect = deck(sub, ammeters, corner, s, l_esd, kit)
    r = run_deck(d, new_run_dir(run_root, f"{BENCH}_{corner.name}"), expect, kit=kit,
                 files={"dut.spice": text})
    v = r.values
    return {"row": v["ivdd"], "clamp_devices_current": v["iclamp"],
            "ivdd_at_corner_vdd": v["ivdd_corner"], "run_dir": str(r.run_dir)}


def run(netlist, subckt: str, s: BenchSettings, corners: list[Corner], l_esd: float, out_root,
        workers: int = 2, short: bool = False, l_esd_source: str = "") -> dict:
    jobs = {c.name: (lambda c=c: run_corner(netlist, subckt, c, s, l_esd, Path(out_root) / "runs"))
            for c in corners}
    res = run_parallel(jobs, workers)
    rows = {ROW: {c: res[c]["row"] for c in res}}
    aux = {k: {c: res[c][k] for c in res} for k in ("clamp_devices_current", "ivdd_at_corner_vdd")}
    aux.update({"vdd_v": VDD_V, "pad_bias_v": s.pad_bias_v, "l_esd": l_esd,
                "l_esd_source": l_esd_source, "run_dirs": {c: res[c]["run_dir"] for c in res},
                "note": "row = all current into VDD (diodes, detector, inverter and clamp); "
                        "clamp_devices_current = the clamp devices' own channel current"})
    return result_doc(BENCH, s.design, netlist, rows, aux, UNITS, short=short)
