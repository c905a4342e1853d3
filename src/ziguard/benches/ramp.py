"""Supply ramp: VDD from 0 to 1.2 V in 1 us (the specification's figures, the
same at every corner), PAD held at 0 V DC with the gate load on it and L_ESD
to T as in operation. The row is the peak of the summed clamp current: a 0 V
ammeter in series with the VSS-side terminal of each clamp device (see dut.py).
The total supply current peak goes to aux.
"""
from __future__ import annotations

from pathlib import Path

from ..kit import get_kit
from .common import (BenchSettings, Corner, check_ports, control, dut_file, echo, gate_load_line,
                     instance_line, lesd_lines, model_lines, new_run_dir, read_subckt, result_doc,
                     run_deck, run_parallel)
from .dut import find_clamp, instrument_clamp

BENCH = "ramp"
ROW = "ramp_clamp_peak"
RAMP_V = 1.2        # the specification's supply ramp: 0 to 1.2 V ...
RAMP_T = 1e-6       # ... in 1 us
T_STOP = {False: 2e-6, True: 1.2e-6}
MAX_STEP = {False: 2e-9, True: 5e-9}
UNITS = {ROW: "A", "supply_peak": "A", "clamp_at_ramp_end": "A", "vg_at_ramp_end": "V",
         "vg_max": "V", "clamp_w_total": "m", "t_stop": "s"}


def deck(sub, ammeters: list[str], gate_net: str, corner: Corner, s: BenchSettings, l_esd: float,
         short: bool, kit) -> tuple[str, list[str]]:
    isum = " + ".join(f"i(v.xdut.{a})" for a in ammeters)
    g = f"v(xdut.{gate_net.lower()})"
    text = "\n".join([
        f"* supply ramp 0 to {RAMP_V:g} V in {RAMP_T:g} s, corner {corner.name}",
        model_lines(kit, corner),
        ".include dut.spice",
        f"Vzgdd vdd 0 pwl(0 0 {RAMP_T:g} {RAMP_V:g} {T_STOP[short]:g} {RAMP_V:g})",
        "Vzgpad pad 0 0",
        instance_line(sub, "Xdut", {"PAD": "pad", "T": "t", "VDD": "vdd", "VSS": "0"}),
        gate_load_line(s, "pad", "0"),
        lesd_lines(s, l_esd, "pad", "t"),
        control([
            f"tran 1n {T_STOP[short]:g} 0 {MAX_STEP[short]:g}",
            f"let iclamp = {isum}",
            "let isup = -i(vzgdd)",
            "meas tran iclamp_pk max iclamp",
            "meas tran isup_pk max isup",
            f"meas tran iclamp_end find iclamp at={RAMP_T:g}",
            f"meas tran vg_end find {g} at={RAMP_T:g}",
            f"meas tran vg_max max {g}",
            echo("iclamp_pk"), echo("isup_pk"), echo("iclamp_end"), echo("vg_end"), echo("vg_max"),
        ]),
    ])
    return text, ["iclamp_pk", "isup_pk", "iclamp_end", "vg_end", "vg_max"]


def run_corner(netlist, subckt: str, corner: Corner, s: BenchSettings, l_esd: float, run_root,
               short: bool) -> dict:
    kit = get_kit()
    sub = read_subckt(netlist, subckt)
    check_ports(sub)
    info = find_clamp(sub)
    body, ammeters = instrument_clamp(sub, info)
    text, notes = dut_file(sub, kit, body=body, tran=True)
    d, expect = deck(sub, ammeters, info.gate_net, corner, s, l_esd, short, kit)
    r = run_deck(d, new_run_dir(run_root, f"{BENCH}_{corner.name}"), expect, kit=kit,
                 files={"dut.spice": text})
    v = r.values
    return {"row": v["iclamp_pk"], "supply_peak": v["isup_pk"], "clamp_at_ramp_end": v["iclamp_end"],
            "vg_at_ramp_end": v["vg_end"], "vg_max": v["vg_max"], "clamp_w_total": info.w_total,
            "clamp_devices": [d.name for d in info.devices], "gate_net": info.gate_net,
            "run_dir": str(r.run_dir), **notes}


def run(netlist, subckt: str, s: BenchSettings, corners: list[Corner], l_esd: float, out_root,
        short: bool = False, workers: int = 2, l_esd_source: str = "") -> dict:
    jobs = {c.name: (lambda c=c: run_corner(netlist, subckt, c, s, l_esd, Path(out_root) / "runs", short))
            for c in corners}
    res = run_parallel(jobs, workers)
    rows = {ROW: {c: res[c]["row"] for c in res}}
    aux = {k: {c: res[c][k] for c in res}
           for k in ("supply_peak", "clamp_at_ramp_end", "vg_at_ramp_end", "vg_max")}
    first = next(iter(res.values()))
    aux.update({"clamp_devices": first["clamp_devices"], "clamp_w_total": first["clamp_w_total"],
                "clamp_gate_net": first["gate_net"], "ramp_v": RAMP_V, "ramp_t": RAMP_T,
                "t_stop": T_STOP[short], "l_esd": l_esd, "l_esd_source": l_esd_source,
                "run_dirs": {c: res[c]["run_dir"] for c in res}})
    dropped = {c: res[c].get("dantenna_tt_dropped", 0) for c in res}
    if any(dropped.values()):
        aux["substitutions"] = ("dantenna instances simulated with the kit's model less its area "
                                f"diode's transit time tt; count per corner: {dropped}")
    return result_doc(BENCH, s.design, netlist, rows, aux, UNITS, short=short)
