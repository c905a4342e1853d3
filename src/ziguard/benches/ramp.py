"""Supply ramp: VDD from 0 to 1.2 V in 1 us (the specification's figures, the
same at every corner, read from the conditions of row ramp_clamp_peak in the
specification's table: ramp_from_v, ramp_to_v, ramp_s), PAD held at 0 V DC with the gate load on it and L_ESD
to T as in operation. The row is the peak of the current the whole clamp
circuit draws from the supply: the VDD source's current (detector, inverter,
clamp devices and everything else on VDD), the stricter reading of "the clamp
draws". The clamp devices' own summed current (a 0 V ammeter in series with the
VSS-side terminal of each clamp device, see dut.py), its peak and its value at
the ramp's end (a figure: the clamp should be off there) go to aux.

Each run is checked (a failed check raises BenchError): V(vdd) is the ramp's
start (0 V) at t = 0 and its end (1.2 V) at the ramp's end (1 us), each within
1 mV, and the transient reached its stop time. The document records the
stimulus and these checked values under `stimulus`.
"""
from __future__ import annotations

from pathlib import Path

from ..kit import get_kit
from .common import (BenchError, BenchSettings, Corner, check_ports, control, corner_netlists, dut_file, echo,
                     gate_load_line, instance_line, lesd_lines, model_lines, new_run_dir, read_subckt,
                     result_doc, row_conditions, run_deck, run_parallel, stimulus_record)
from .dut import find_clamp, instrument_clamp

BENCH = "ramp"
ROW = "ramp_clamp_peak"
T_STOP = {False: 2e-6, True: 1.2e-6}
MAX_STEP = {False: 2e-9, True: 5e-9}
UNITS = {ROW: "A", "clamp_devices_peak": "A", "clamp_at_ramp_end": "A", "supply_at_ramp_end": "A",
         "vg_at_ramp_end": "V", "vg_max": "V", "vdd_at_0": "V", "vdd_at_ramp_end": "V",
         "clamp_w_total": "m", "t_stop": "s", "t_end": "s"}
V_TOL = 1e-3        # the stimulus: V(vdd) at t = 0 and at the ramp's end, each within 1 mV
T_STOP_TOL = 1e-9   # relative: the last time point is t_stop within this


def stimulus(table=None) -> dict:
    """The ramp of row ramp_clamp_peak in the specification's table:
    {"row", "ramp_from_v", "ramp_to_v", "ramp_s"}. A ramp that does not rise, or
    that ends after a form's stop time, fails."""
    c = row_conditions(ROW, ("ramp_from_v", "ramp_to_v", "ramp_s"), table)
    from_v = c["ramp_from_v"]
    to_v = c["ramp_to_v"]
    ramp_s = c["ramp_s"]
    if not (ramp_s > 0 and to_v > from_v):
        raise BenchError(f"table row {ROW}: ramp {from_v} V to {to_v} V in {ramp_s} s does not rise")
    late = [k for k, ts in T_STOP.items() if not ts > ramp_s]
    if late:
        raise BenchError(f"table row {ROW}: the ramp's {ramp_s:g} s ends after the stop time "
                         f"{[T_STOP[k] for k in late]} s")
    return {"row": ROW, "ramp_from_v": from_v, "ramp_to_v": to_v, "ramp_s": ramp_s}


def check_stimulus(v0: float, v_end: float, t_end: float, t_stop: float, stim: dict | None = None) -> None:
    """Fail unless the ramp starts and ends at the table's voltages (1 mV each)
    and the transient reached its stop time. `stim` None: stimulus()."""
    st = stim if stim is not None else stimulus()
    v_a, v_b, t_b = st["ramp_from_v"], st["ramp_to_v"], st["ramp_s"]
    if not abs(v0 - v_a) <= V_TOL:
        raise BenchError(f"V(vdd) at t = 0 is {v0:.6g} V, not {v_a:g} V within {V_TOL * 1e3:g} mV")
    if not abs(v_end - v_b) <= V_TOL:
        raise BenchError(f"V(vdd) at the ramp's end ({t_b:g} s) is {v_end:.6g} V, not {v_b:g} V "
                         f"within {V_TOL * 1e3:g} mV")
    if not t_end >= t_stop * (1 - T_STOP_TOL):
        raise BenchError(f"transient ended at {t_end:.6g} s, before its stop time {t_stop:g} s")


def deck(sub, ammeters: list[str], gate_net: str, corner: Corner, s: BenchSettings, l_esd: float,
         short: bool, kit, stim: dict | None = None) -> tuple[str, list[str]]:
    """The deck of one run; `stim` None: stimulus()."""
    st = stim if stim is not None else stimulus()
    v_a, v_b, t_b = st["ramp_from_v"], st["ramp_to_v"], st["ramp_s"]
    isum = " + ".join(f"i(v.xdut.{a})" for a in ammeters)
    g = f"v(xdut.{gate_net.lower()})"
    text = "\n".join([
        f"* supply ramp {v_a:g} to {v_b:g} V in {t_b:g} s, corner {corner.name}",
        model_lines(kit, corner),
        ".include dut.spice",
        f"Vzgdd vdd 0 pwl(0 {v_a:g} {t_b:g} {v_b:g} {T_STOP[short]:g} {v_b:g})",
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
            f"meas tran iclamp_end find iclamp at={t_b:g}",
            f"meas tran vg_end find {g} at={t_b:g}",
            f"meas tran vg_max max {g}",
            f"meas tran isup_end find isup at={t_b:g}",
            f"meas tran vdd_end find v(vdd) at={t_b:g}",
            echo("iclamp_pk"), echo("isup_pk"), echo("iclamp_end"), echo("vg_end"), echo("vg_max"),
            echo("isup_end"), echo("vdd_end"), echo("vdd_0", "v(vdd)[0]"),
            echo("t_end", "time[length(time)-1]"),
        ]),
    ])
    return text, ["iclamp_pk", "isup_pk", "iclamp_end", "vg_end", "vg_max", "isup_end", "vdd_end",
                  "vdd_0", "t_end"]


def figures(v: dict, short: bool, stim: dict | None = None) -> dict:
    """Check the run's stimulus and stop time, then its figures."""
    check_stimulus(v["vdd_0"], v["vdd_end"], v["t_end"], T_STOP[short], stim)
    return {"row": v["isup_pk"], "clamp_devices_peak": v["iclamp_pk"], "clamp_at_ramp_end": v["iclamp_end"],
            "supply_at_ramp_end": v["isup_end"], "vg_at_ramp_end": v["vg_end"], "vg_max": v["vg_max"],
            "vdd_at_0": v["vdd_0"], "vdd_at_ramp_end": v["vdd_end"], "t_end": v["t_end"]}


def prepare(netlist, subckt: str, corner: Corner, s: BenchSettings, l_esd: float, short: bool,
            table=None) -> dict:
    """Everything of one run but ngspice: {"deck", "expect", "dut", "info", "notes", "stim", "kit"}."""
    kit = get_kit()
    stim = stimulus(table)
    sub = read_subckt(netlist, subckt)
    check_ports(sub)
    info = find_clamp(sub)
    body, ammeters = instrument_clamp(sub, info)
    text, notes = dut_file(sub, kit, body=body, tran=True)
    d, expect = deck(sub, ammeters, info.gate_net, corner, s, l_esd, short, kit, stim)
    return {"deck": d, "expect": expect, "dut": text, "info": info, "notes": notes, "stim": stim,
            "kit": kit}


def run_corner(netlist, subckt: str, corner: Corner, s: BenchSettings, l_esd: float, run_root,
               short: bool, table=None) -> dict:
    p = prepare(netlist, subckt, corner, s, l_esd, short, table)
    info = p["info"]
    r = run_deck(p["deck"], new_run_dir(run_root, f"{BENCH}_{corner.name}"), p["expect"], kit=p["kit"],
                 files={"dut.spice": p["dut"]})
    return {**figures(r.values, short, p["stim"]), "clamp_w_total": info.w_total,
            "clamp_devices": [d.name for d in info.devices], "gate_net": info.gate_net,
            "run_dir": str(r.run_dir), **p["notes"]}


def run(extract_dir, subckt: str, s: BenchSettings, corners: list[Corner], l_esd: float, out_root,
        short: bool = False, workers: int = 2, l_esd_source: str = "", table=None) -> dict:
    """The row at every corner, each on its own post-layout netlist in
    `extract_dir` (common.corner_netlists: <subckt>.<corner>.post.spice)."""
    stim = stimulus(table)
    nl = corner_netlists(extract_dir, subckt, corners)
    jobs = {c.name: (lambda c=c: run_corner(nl[c.name][0], subckt, c, s, l_esd, Path(out_root) / "runs", short,
                                            table))
            for c in corners}
    res = run_parallel(jobs, workers)
    rows = {ROW: {c: res[c]["row"] for c in res}}
    aux = {k: {c: res[c][k] for c in res}
           for k in ("clamp_devices_peak", "clamp_at_ramp_end", "supply_at_ramp_end", "vg_at_ramp_end",
                     "vg_max", "vdd_at_0", "vdd_at_ramp_end", "t_end")}
    first = next(iter(res.values()))
    aux.update({"clamp_devices": first["clamp_devices"], "clamp_w_total": first["clamp_w_total"],
                "clamp_gate_net": first["gate_net"], "ramp_v": stim["ramp_to_v"], "ramp_t": stim["ramp_s"],
                "t_stop": T_STOP[short], "l_esd": l_esd, "l_esd_source": l_esd_source,
                "note": "row = peak current out of the VDD source (the whole clamp circuit); "
                        "clamp_devices_peak = the clamp devices' own summed channel current",
                "run_dirs": {c: res[c]["run_dir"] for c in res}})
    dropped = {c: res[c].get("dantenna_tt_dropped", 0) for c in res}
    if any(dropped.values()):
        aux["substitutions"] = ("dantenna instances simulated with the kit's model less its area "
                                f"diode's transit time tt; count per corner: {dropped}")
    st = stimulus_record(ROW, {ROW: {k: stim[k] for k in ("ramp_from_v", "ramp_to_v", "ramp_s")}}, table,
                         bench={"t_stop": T_STOP[short], "max_step": MAX_STEP[short],
                                "pad": "0 V DC, gate load and L_ESD to T as in operation"},
                         checked={"vdd_at_0": aux["vdd_at_0"], "vdd_at_ramp_end": aux["vdd_at_ramp_end"],
                                  "tol_v": V_TOL})
    return result_doc(BENCH, s.design, nl, rows, aux, UNITS, short=short, stimulus=st)
