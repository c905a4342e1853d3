"""HBM 1 kV on PAD, PS mode (positive, VSS grounded, VDD floating) and NS mode
(negative, VSS grounded, VDD floating).

The protected gate is PAD, loaded by the stated gate (an sg13_lv_nmos gate,
source/drain/bulk at VSS); L_ESD (ideal, series R for the stated Q at f0)
joins PAD to T. The whole pulse is simulated (the kit notes: judge 1 to 2 us,
not the first peak) and the row is the peak of PAD over all of it: the
largest magnitude of either sign, in both modes (the gate oxide is stressed by
an undershoot as much as by the stress itself).
"""
from __future__ import annotations

from pathlib import Path

from ..kit import get_kit
from .common import (BenchError, BenchSettings, Corner, check_ports, control, dut_file, echo,
                     gate_load_line, instance_line, lesd_lines, model_lines, new_run_dir,
                     read_subckt, result_doc, run_deck, run_parallel)
from .hbm_source import source_lines

MODES = {"ps": +1.0, "ns": -1.0}
ROW = {"ps": "hbm_gate_peak_ps", "ns": "hbm_gate_peak_ns"}
UNITS = {"hbm_gate_peak_ps": "V", "hbm_gate_peak_ns": "V", "pad_vmax": "V", "pad_vmin": "V",
         "vdd_vmax": "V", "vdd_vmin": "V", "t_vmax": "V", "t_vmin": "V", "i_src_max": "A",
         "i_src_min": "A", "l_esd": "H", "stress_v": "V", "t_stop": "s"}
T_STOP = {False: 1.5e-6, True: 1.0e-6}    # full / short form; both judge the whole pulse
MAX_STEP = {False: 0.5e-9, True: 1e-9}


def gate_peak(mode: str, vmax: float, vmin: float) -> float:
    """The row value: the largest magnitude PAD reaches, of either sign."""
    if mode not in MODES:
        raise BenchError(f"unknown HBM mode {mode!r}")
    if vmax < vmin:
        raise BenchError(f"maximum {vmax} below minimum {vmin}: measurements swapped")
    return max(abs(vmax), abs(vmin))


def deck(sub, corner: Corner, s: BenchSettings, mode: str, l_esd: float, stress_v: float,
         short: bool, kit) -> tuple[str, list[str]]:
    v = MODES[mode] * abs(stress_v)
    meas = []
    for name, expr in (("pad", "v(pad)"), ("vdd", "v(vdd)"), ("t", "v(t)"), ("isrc", "i(lzghbm)")):
        meas += [f"meas tran {name}_max max {expr}", f"meas tran {name}_min min {expr}",
                 echo(f"{name}_max"), echo(f"{name}_min")]
    text = "\n".join([
        f"* HBM {mode.upper()} {v:g} V, corner {corner.name}",
        model_lines(kit, corner),
        ".include dut.spice",
        source_lines(v, "pad", "0"),
        instance_line(sub, "Xdut", {"PAD": "pad", "T": "t", "VDD": "vdd", "VSS": "0"}),
        gate_load_line(s, "pad", "0"),
        lesd_lines(s, l_esd, "pad", "t"),
        control([f"tran 0.1n {T_STOP[short]:g} 0 {MAX_STEP[short]:g}", *meas]),
    ])
    expect = [f"{n}_{k}" for n in ("pad", "vdd", "t", "isrc") for k in ("max", "min")]
    return text, expect


def run_corner(netlist, subckt: str, corner: Corner, s: BenchSettings, mode: str, l_esd: float,
               run_root, short: bool, stress_v: float = 1000.0) -> dict:
    kit = get_kit()
    sub = read_subckt(netlist, subckt)
    check_ports(sub)
    text, notes = dut_file(sub, kit, tran=True)
    d, expect = deck(sub, corner, s, mode, l_esd, stress_v, short, kit)
    r = run_deck(d, new_run_dir(run_root, f"hbm_{mode}_{corner.name}"), expect, kit=kit,
                 files={"dut.spice": text})
    v = r.values
    return {"row": gate_peak(mode, v["pad_max"], v["pad_min"]), "pad_vmax": v["pad_max"],
            "pad_vmin": v["pad_min"], "vdd_vmax": v["vdd_max"], "vdd_vmin": v["vdd_min"],
            "t_vmax": v["t_max"], "t_vmin": v["t_min"], "i_src_max": v["isrc_max"],
            "i_src_min": v["isrc_min"], "run_dir": str(r.run_dir), **notes}


def run(netlist, subckt: str, s: BenchSettings, corners: list[Corner], l_esd: float, out_root,
        mode: str, short: bool = False, workers: int = 2, stress_v: float = 1000.0,
        l_esd_source: str = "") -> dict:
    if mode not in MODES:
        raise BenchError(f"unknown HBM mode {mode!r}")
    jobs = {c.name: (lambda c=c: run_corner(netlist, subckt, c, s, mode, l_esd,
                                            Path(out_root) / "runs", short, stress_v))
            for c in corners}
    res = run_parallel(jobs, workers)
    return doc(mode, s, netlist, res, l_esd, short, stress_v, l_esd_source)


def doc(mode, s, netlist, res, l_esd, short, stress_v, l_esd_source=""):
    rows = {ROW[mode]: {c: res[c]["row"] for c in res}}
    keys = ("pad_vmax", "pad_vmin", "vdd_vmax", "vdd_vmin", "t_vmax", "t_vmin", "i_src_max", "i_src_min")
    aux = {k: {c: res[c][k] for c in res} for k in keys}
    aux.update({"l_esd": l_esd, "l_esd_source": l_esd_source, "lesd_q": s.lesd_q,
                "stress_v": MODES[mode] * abs(stress_v), "t_stop": T_STOP[short],
                "gate_load": vars(s.gate_load),
                "source": "100 pF, 1.5 kOhm, 7.5 uH, strays 1 pF and 10 pF (kit notes, ESD behaviour)",
                "run_dirs": {c: res[c]["run_dir"] for c in res}})
    dropped = {c: res[c].get("dantenna_tt_dropped", 0) for c in res}
    if any(dropped.values()):
        aux["substitutions"] = ("dantenna instances simulated with the kit's model less its area "
                                "diode's transit time tt (ngspice stalls with it); count per corner: "
                                f"{dropped}")
    return result_doc(f"hbm_{mode}", s.design, netlist, rows, aux, UNITS, short=short)
