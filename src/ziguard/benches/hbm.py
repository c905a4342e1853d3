"""HBM 1 kV on PAD, PS mode (positive, VSS grounded, VDD floating) and NS mode
(negative, VSS grounded, VDD floating).

The stimulus is the specification's, read from the conditions of the mode's
row in the specification's table (stimulus()): the stress voltage hbm_v and
the tester's hbm_r_ohm and hbm_c_f; the row's `mode` must name the mode run.
The document records it under `stimulus`, with the tester's charge at t = 0
of every run.

The protected gate is PAD, loaded by the stated gate (an sg13_lv_nmos gate,
source/drain/bulk at VSS); L_ESD (ideal, series R for the stated Q at f0)
joins PAD to T. The whole pulse is simulated (the kit notes: judge 1 to 2 us,
not the first peak) and the row is the peak of PAD over all of it: the
largest magnitude of either sign, in both modes (the gate oxide is stressed by
an undershoot as much as by the stress itself).

Each run is checked before its figures are used (a failed check raises BenchError):
- the tester's 100 pF capacitor (node zghbm_a) at t = 0, the first sample of the
  transient, is within 1 % of the stress voltage (the kit notes, ESD behaviour:
  a failed DC start once began the transient at 134 V instead of 1 kV);
- the transient reached its stop time.
Transient settings are those the kit notes found converged: `.options
method=gear reltol=1e-4` with a 0.1 ns maximum step, in both the short and the
full form. At one corner per mode (tt when it is run) the run is repeated with
the maximum step, reltol and vntol ten times tighter (abstol stays at 1e-12 A:
see TRAN); the bench fails when the row moves by more than 2 % between the two.

Per corner the bench also records the peak current through each clamp finger
(a 0 V ammeter in series with its VSS-side terminal, as dut.instrument_clamp
places them) and through each ESD diode instance (a 0 V ammeter in series with
its PAD-side pin, dut.instrument_diodes), and the VDD extremes. In PS the
up-diodes (diodevdd) carry the pulse, in NS the down-diodes (diodevss).
"""
from __future__ import annotations

from pathlib import Path

from ..kit import get_kit
from .common import (BenchError, BenchSettings, Corner, check_ports, control, corner_netlists, dut_file,
                     echo, gate_load_line, instance_line, lesd_lines, model_lines, new_run_dir,
                     read_subckt, result_doc, row_conditions, run_deck, run_parallel,
                     stimulus_record)
from .dut import find_clamp, instrument_clamp, instrument_diodes
from .hbm_source import HBMSource, source_lines, table_source

MODES = {"ps": +1.0, "ns": -1.0}      # PS: PAD zapped positive; NS: negative (VSS grounded)
ROW = {"ps": "hbm_gate_peak_ps", "ns": "hbm_gate_peak_ns"}
UNITS = {"hbm_gate_peak_ps": "V", "hbm_gate_peak_ns": "V", "pad_vmax": "V", "pad_vmin": "V",
         "vdd_vmax": "V", "vdd_vmin": "V", "t_vmax": "V", "t_vmin": "V", "i_src_max": "A",
         "i_src_min": "A", "l_esd": "H", "stress_v": "V", "t_stop": "s", "tester_v0": "V",
         "t_end": "s", "clamp_finger_peak": "A", "diode_peak": "A", "convergence.row_base": "V",
         "convergence.row_tight": "V", "convergence.relative_change": "1"}
T_STOP = {False: 1.5e-6, True: 1.0e-6}    # full / short form; both judge the whole pulse
# Transient settings (the kit notes, ESD behaviour: gear, reltol 1e-4 and a 0.1 ns
# maximum step agreed within 0.01 V with reltol 1e-5 and 0.05 ns). "tight" is the
# convergence check's repeat: maximum step, reltol and vntol ten times tighter.
# abstol stays at ngspice's default 1e-12 A in both: with abstol 1e-13 the tight
# PS run at tt on the spine schematic aborted here ("Timestep too small" at 60 ps,
# on a clamp ammeter's branch), while reltol 1e-5 with vntol 1e-7 ran.
TRAN = {"base": {"max_step": 0.1e-9, "reltol": 1e-4, "abstol": 1e-12, "vntol": 1e-6},
        "tight": {"max_step": 0.01e-9, "reltol": 1e-5, "abstol": 1e-12, "vntol": 1e-7}}
V0_TOL = 0.01            # the tester's charge at t = 0: within 1 % of the stress voltage
CONV_TOL = 0.02          # the row may move by at most 2 % under the tight settings
T_STOP_TOL = 1e-9        # relative: the last time point is t_stop within this


def stimulus(mode: str, table=None) -> dict:
    """The stimulus of `mode`'s row in the specification's table: {"row", "mode",
    "hbm_v" (magnitude), "stress_v" (signed), "source" (HBMSource with the row's
    hbm_c_f and hbm_r_ohm)}. A row whose `mode` is not this mode fails."""
    if mode not in MODES:
        raise BenchError(f"unknown HBM mode {mode!r}")
    row = ROW[mode]
    c = row_conditions(row, ("mode", "hbm_v"), table)
    if c["mode"].lower() != mode:
        raise BenchError(f"table row {row} is for mode {c['mode']!r}, not {mode.upper()}")
    hbm_v = c["hbm_v"]
    if not hbm_v > 0:
        raise BenchError(f"table row {row}: stress voltage {hbm_v} V must be positive")
    return {"row": row, "mode": c["mode"], "hbm_v": hbm_v, "stress_v": MODES[mode] * hbm_v,
            "source": table_source(row, table)}


def check_start(v0: float, stress_v: float) -> None:
    """Fail when the tester's capacitor starts more than 1 % off the stress voltage
    (sign included)."""
    if not (abs(stress_v) > 0 and abs(v0 - stress_v) <= V0_TOL * abs(stress_v)):
        raise BenchError(f"HBM tester at t = 0 holds {v0:.6g} V, not the stress voltage "
                         f"{stress_v:g} V within {V0_TOL:.0%}: the DC start failed")


def check_reached(t_end: float, t_stop: float) -> None:
    if not t_end >= t_stop * (1 - T_STOP_TOL):
        raise BenchError(f"transient ended at {t_end:.6g} s, before its stop time {t_stop:g} s")


def relative_change(a: float, b: float) -> float:
    """|a - b| over the smaller magnitude: the same in both orders, and the
    larger of the two one-sided relative changes."""
    lo = min(abs(a), abs(b))
    if not lo > 0:
        return float("inf")
    return abs(a - b) / lo


def check_convergence(base: float, tight: float) -> float:
    """The row's relative change under the tight settings; fails above 2 %."""
    d = relative_change(base, tight)
    if not d <= CONV_TOL:
        raise BenchError(f"HBM row moves {d:.2%} (from {base:.6g} to {tight:.6g}) when the "
                         f"time step and tolerances are ten times tighter (limit {CONV_TOL:.0%})")
    return d


def finger_peaks(values: dict, fingers: list[dict]) -> dict:
    """Per finger (clamp device or ESD diode): the extremes of its ammeter's current
    and the peak, the largest magnitude of either sign."""
    out = {}
    for f in fingers:
        hi, lo = values[f"{f['meas']}_max"], values[f"{f['meas']}_min"]
        if hi < lo:
            raise BenchError(f"{f['name']}: maximum {hi} below minimum {lo}: measurements swapped")
        out[f["name"]] = {"kind": f["kind"], "i_max": hi, "i_min": lo, "peak": max(abs(hi), abs(lo)),
                          "m": f.get("m", 1)}
    return out


def gate_peak(mode: str, vmax: float, vmin: float) -> float:
    """The row value: the largest magnitude PAD reaches, of either sign."""
    if mode not in MODES:
        raise BenchError(f"unknown HBM mode {mode!r}")
    if vmax < vmin:
        raise BenchError(f"maximum {vmax} below minimum {vmin}: measurements swapped")
    return max(abs(vmax), abs(vmin))


def deck(sub, corner: Corner, s: BenchSettings, mode: str, l_esd: float, stress_v: float,
         short: bool, kit, fingers: list[dict] = (), tight: bool = False,
         src: HBMSource | None = None) -> tuple[str, list[str]]:
    """The deck of one run; `fingers` are ammeters inside the DUT copy
    ({"name", "kind", "meas", "ammeter"}), `tight` the convergence check's settings,
    `src` the source (None: the mode's row's, stimulus())."""
    v = MODES[mode] * abs(stress_v)
    src = src if src is not None else stimulus(mode)["source"]
    tr = TRAN["tight" if tight else "base"]
    meas = []
    probes = [("pad", "v(pad)"), ("vdd", "v(vdd)"), ("t", "v(t)"), ("isrc", "i(lzghbm)")]
    probes += [(f["meas"], f"i(v.xdut.{f['ammeter']})") for f in fingers]
    for name, expr in probes:
        meas += [f"meas tran {name}_max max {expr}", f"meas tran {name}_min min {expr}",
                 echo(f"{name}_max"), echo(f"{name}_min")]
    meas += [echo("v0", "v(zghbm_a)[0]"), echo("t_end", "time[length(time)-1]")]
    text = "\n".join([
        f"* HBM {mode.upper()} {v:g} V, corner {corner.name}, {'tight' if tight else 'base'} settings",
        model_lines(kit, corner),
        f".options method=gear reltol={tr['reltol']:g} abstol={tr['abstol']:g} vntol={tr['vntol']:g}",
        ".include dut.spice",
        source_lines(v, "pad", "0", src),
        instance_line(sub, "Xdut", {"PAD": "pad", "T": "t", "VDD": "vdd", "VSS": "0"}),
        gate_load_line(s, "pad", "0"),
        lesd_lines(s, l_esd, "pad", "t"),
        control([f"tran {tr['max_step']:g} {T_STOP[short]:g} 0 {tr['max_step']:g}", *meas]),
    ])
    expect = [f"{n}_{k}" for n, _ in probes for k in ("max", "min")] + ["v0", "t_end"]
    return text, expect


def instrumented(sub) -> tuple[list[str], list[dict], dict]:
    """The DUT body with ammeters on each clamp finger and each ESD diode."""
    info = find_clamp(sub)
    body, cl = instrument_clamp(sub, info)
    body, diodes, di = instrument_diodes(body)
    fingers = [{"name": d.name, "kind": "clamp", "meas": f"cl{k}", "ammeter": am}
               for k, (d, am) in enumerate(zip(info.devices, cl))]
    fingers += [{"name": d.name, "kind": f"diode_{d.direction}", "meas": f"di{k}", "ammeter": am,
                 "m": d.m} for k, (d, am) in enumerate(zip(diodes, di))]
    return body, fingers, {"clamp_gate_net": info.gate_net, "clamp_w_total": info.w_total}


def figures(values: dict, mode: str, stress_v: float, short: bool, fingers: list[dict]) -> dict:
    """Check the run (tester charge at t = 0, stop time reached) and return its figures."""
    v = values
    check_start(v["v0"], MODES[mode] * abs(stress_v))
    check_reached(v["t_end"], T_STOP[short])
    return {"row": gate_peak(mode, v["pad_max"], v["pad_min"]), "pad_vmax": v["pad_max"],
            "pad_vmin": v["pad_min"], "vdd_vmax": v["vdd_max"], "vdd_vmin": v["vdd_min"],
            "t_vmax": v["t_max"], "t_vmin": v["t_min"], "i_src_max": v["isrc_max"],
            "i_src_min": v["isrc_min"], "tester_v0": v["v0"], "t_end": v["t_end"],
            "fingers": finger_peaks(v, fingers)}


def prepare(netlist, subckt: str, corner: Corner, s: BenchSettings, mode: str, l_esd: float,
            short: bool, stress_v: float | None = None, tight: bool = False, table=None) -> dict:
    """Everything of one run but ngspice: {"deck", "expect", "dut", "fingers", "cinfo",
    "notes", "stress_v", "stim", "kit"}. `stress_v` None is the table's (stimulus())."""
    kit = get_kit()
    stim = stimulus(mode, table)
    v = stim["stress_v"] if stress_v is None else MODES[mode] * abs(stress_v)
    sub = read_subckt(netlist, subckt)
    check_ports(sub)
    body, fingers, cinfo = instrumented(sub)
    text, notes = dut_file(sub, kit, body=body, tran=True)
    d, expect = deck(sub, corner, s, mode, l_esd, v, short, kit, fingers, tight, stim["source"])
    return {"deck": d, "expect": expect, "dut": text, "fingers": fingers, "cinfo": cinfo,
            "notes": notes, "stress_v": v, "stim": stim, "kit": kit}


def run_corner(netlist, subckt: str, corner: Corner, s: BenchSettings, mode: str, l_esd: float,
               run_root, short: bool, stress_v: float | None = None, tight: bool = False,
               table=None) -> dict:
    """One run; `stress_v` None is the table's stress voltage for the mode."""
    p = prepare(netlist, subckt, corner, s, mode, l_esd, short, stress_v, tight, table)
    label = f"hbm_{mode}_{corner.name}{'_tight' if tight else ''}"
    r = run_deck(p["deck"], new_run_dir(run_root, label), p["expect"], kit=p["kit"],
                 files={"dut.spice": p["dut"]})
    out = figures(r.values, mode, p["stress_v"], short, p["fingers"])
    out.update({"run_dir": str(r.run_dir), **p["cinfo"], **p["notes"]})
    return out


def check_corner(corners: list[Corner]) -> Corner:
    """The corner of the convergence check: tt when it is run, else the first."""
    return next((c for c in corners if c.name == "tt"), corners[0])


def run(extract_dir, subckt: str, s: BenchSettings, corners: list[Corner], l_esd: float, out_root,
        mode: str, short: bool = False, workers: int = 2, stress_v: float | None = None,
        l_esd_source: str = "", table=None) -> dict:
    """The mode's row at every corner, at the table's stimulus, each corner on
    its own post-layout netlist in `extract_dir` (common.corner_netlists:
    <subckt>.<corner>.post.spice). `stress_v`, if given, must be the table's
    (this writes the row's figure)."""
    if mode not in MODES:
        raise BenchError(f"unknown HBM mode {mode!r}")
    if not corners:
        raise BenchError("no corner to run")
    stim = stimulus(mode, table)
    if stress_v is not None and abs(stress_v) != stim["hbm_v"]:
        raise BenchError(f"row {stim['row']} is judged at the table's {stim['hbm_v']:g} V; "
                         f"asked for {stress_v:g} V")
    stress_v = stim["hbm_v"]
    nl = corner_netlists(extract_dir, subckt, corners)
    root = Path(out_root) / "runs"
    cc = check_corner(corners)
    jobs = {c.name: (lambda c=c: run_corner(nl[c.name][0], subckt, c, s, mode, l_esd, root, short, stress_v,
                                            table=table))
            for c in corners}
    jobs["tight"] = lambda: run_corner(nl[cc.name][0], subckt, cc, s, mode, l_esd, root, short, stress_v,
                                       tight=True, table=table)
    res = run_parallel(jobs, workers)
    tight = res.pop("tight")
    base = res[cc.name]["row"]
    change = check_convergence(base, tight["row"])
    conv = {"corner": cc.name, "row_base": base, "row_tight": tight["row"], "relative_change": change,
            "limit": CONV_TOL, "base": TRAN["base"], "tight": TRAN["tight"],
            "run_dir_tight": tight["run_dir"]}
    return doc(mode, s, nl, res, l_esd, short, stress_v, l_esd_source, conv, stim, table)


def doc(mode, s, netlists, res, l_esd, short, stress_v, l_esd_source="", conv=None, stim=None,
        table=None):
    stim = stim if stim is not None else stimulus(mode, table)
    src = stim["source"]
    rows = {ROW[mode]: {c: res[c]["row"] for c in res}}
    keys = ("pad_vmax", "pad_vmin", "vdd_vmax", "vdd_vmin", "t_vmax", "t_vmin", "i_src_max", "i_src_min",
            "tester_v0", "t_end")
    aux = {k: {c: res[c][k] for c in res} for k in keys}
    aux["clamp_finger_peak"] = {c: {n: f["peak"] for n, f in res[c]["fingers"].items() if f["kind"] == "clamp"}
                                for c in res}
    aux["diode_peak"] = {c: {n: f["peak"] for n, f in res[c]["fingers"].items() if f["kind"] != "clamp"}
                         for c in res}
    aux["fingers"] = {c: res[c]["fingers"] for c in res}
    aux["carrying_diodes"] = "diode_up (diodevdd)" if mode == "ps" else "diode_down (diodevss)"
    aux["finger_current_sense"] = ("clamp: current leaving the device's VSS-side terminal; diode: "
                                   "current from the PAD net into the diode's PAD pin; peak = largest "
                                   "magnitude of either sign")
    if conv is not None:
        aux["convergence"] = conv
    aux["tran"] = {"method": "gear", **TRAN["base"]}
    aux.update({"l_esd": l_esd, "l_esd_source": l_esd_source, "lesd_q": s.lesd_q,
                "stress_v": MODES[mode] * abs(stress_v), "t_stop": T_STOP[short],
                "gate_load": vars(s.gate_load),
                "source": src.as_dict(),
                "run_dirs": {c: res[c]["run_dir"] for c in res}})
    dropped = {c: res[c].get("dantenna_tt_dropped", 0) for c in res}
    if any(dropped.values()):
        aux["substitutions"] = ("dantenna instances simulated with the kit's model less its area "
                                "diode's transit time tt (ngspice stalls with it); count per corner: "
                                f"{dropped}")
    st = stimulus_record(stim["row"], {stim["row"]: {"mode": stim["mode"], "hbm_v": stim["hbm_v"],
                                                      "hbm_r_ohm": src.r_ohm, "hbm_c_f": src.c_f}},
                         table, bench={"stress_v": stim["stress_v"], "source": src.as_dict(),
                                       "source_model": "C charged to stress_v, ideal switch closing at "
                                                       "t = 0, stray cs_f at the switch node, R and series "
                                                       "l_h, stray ct_f across the pin (kit notes, ESD "
                                                       "behaviour); the specification states only R and C"},
                         checked={"tester_v0": aux["tester_v0"], "tester_v0_tol": V0_TOL})
    return result_doc(f"hbm_{mode}", s.design, netlists, rows, aux, UNITS, short=short, stimulus=st)


def summary_lines(d: dict) -> list[str]:
    """Short stdout lines of an HBM document: per corner the clamp fingers', the
    ESD diodes' peak currents and the VDD extremes; then the convergence check."""
    a = d["aux"]
    out = []
    for c in a["fingers"]:
        cl = ", ".join(f"{n} {i:.3g}" for n, i in a["clamp_finger_peak"][c].items()) or "none"
        ms = {n: f.get("m", 1) for n, f in a["fingers"][c].items()}
        di = ", ".join(f"{n} {i:.3g}" + (f" (m={ms[n]} stripes in one instance: {i / ms[n]:.3g} each "
                                         "if they share equally)" if ms.get(n, 1) > 1 else "")
                       for n, i in a["diode_peak"][c].items()) or "none"
        out.append(f"{d['bench']}: {c}: clamp fingers peak A: {cl}")
        out.append(f"{d['bench']}: {c}: ESD diodes peak A: {di}")
        out.append(f"{d['bench']}: {c}: VDD max {a['vdd_vmax'][c]:.4g} V, min {a['vdd_vmin'][c]:.4g} V; "
                   f"tester at t=0 {a['tester_v0'][c]:.6g} V")
    cv = a.get("convergence")
    if cv:
        out.append(f"{d['bench']}: convergence at {cv['corner']}: {cv['row_base']:.4g} V vs tight "
                   f"{cv['row_tight']:.4g} V ({cv['relative_change']:.2%}, limit {cv['limit']:.0%})")
    return out
