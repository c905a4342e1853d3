"""C_ESD and C_MT at f0 by AC analysis, and L_ESD from the reference paper's
equations (1) to (3) (A 56-67 GHz Low-Noise Amplifier with 5.1-dB NF and
2.5-kV HBM ESD Protection in 65-nm CMOS, Section II.A).

Two copies of the DUT in one deck, each with its own supplies:
- A: VDD at the corner's VDD, VSS 0, PAD driven (DC pad bias, AC 1 V), T open
  (the L_ESD branch excluded): C_ESD = Im(Y_PAD) / (2 pi f).
- B: PAD held at the pad bias (AC ground), T driven (DC pad bias, since T sits
  on PAD through L_ESD in operation; AC 1 V): C_MT = Im(Y_T) / (2 pi f).
L_eq = 1 / (w0^2 C_ESD) (eq. 1); L_ESD = L_eq + 1 / (w0^2 C_MT) (eq. 2).

The frequency f0 (2.44 GHz) and the band of the full form (2.4 to 2.5 GHz) are
the specification's, read from the specification's table (stimulus(): f0_hz of
row cesd, band_hz of row lna_s11); the design's bench.f0_hz must equal f0, or
the bench fails. The specification states no bias for C_ESD: the pad's DC bias
is the design's bench.pad_bias_v and VDD the corner's supply. The document
records all of them under `stimulus`.
"""
from __future__ import annotations

import math
from pathlib import Path

from ..kit import get_kit
from .common import (BenchError, BenchSettings, Corner, check_ports, control, corner_netlists, dut_file, echo,
                     instance_line, model_lines, new_run_dir, read_subckt, result_doc, row_conditions,
                     run_deck, run_parallel, stimulus_record)

BENCH = "cesd"
ROW = "cesd"
BAND_ROW = "lna_s11"      # the band of the full form: the S11 row's
BAND_POINTS = 21
UNITS = {"cesd": "F", "c_mt": "F", "l_eq": "H", "l_esd": "H", "cesd_band_min": "F",
         "cesd_band_max": "F"}


def stimulus(table=None) -> dict:
    """{"row", "f0_hz", "band_row", "band_hz"} from the specification's table."""
    f0_hz = row_conditions(ROW, ("f0_hz",), table)["f0_hz"]
    band_hz = row_conditions(BAND_ROW, ("band_hz",), table)["band_hz"]
    if not f0_hz > 0:
        raise BenchError(f"table row {ROW}: f0 {f0_hz} Hz must be positive")
    if not (isinstance(band_hz, list) and len(band_hz) == 2 and 0 < band_hz[0] < band_hz[1]):
        raise BenchError(f"table row {BAND_ROW}: band {band_hz} is not [low, high] in Hz")
    return {"row": ROW, "f0_hz": f0_hz, "band_row": BAND_ROW, "band_hz": band_hz}


def check_f0(s: BenchSettings, stim: dict) -> None:
    """The design's f0 (its L_ESD's Q and equations (1) to (3)) must be the table's."""
    if not math.isclose(s.f0_hz, stim["f0_hz"], rel_tol=1e-12):
        raise BenchError(f"design {s.design}: bench.f0_hz {s.f0_hz:g} Hz is not the specification's "
                         f"{stim['f0_hz']:g} Hz (table row {stim['row']})")


def deck(sub, corner: Corner, s: BenchSettings, short: bool, kit, stim: dict | None = None
         ) -> tuple[str, list[str]]:
    """The deck of one run; `stim` None: stimulus()."""
    st = stim if stim is not None else stimulus()
    check_f0(s, st)
    f0 = st["f0_hz"]
    f_lo, f_hi = st["band_hz"]
    ctl = [
        f"ac lin 1 {f0:g} {f0:g}",
        "let cesd = imag(-i(vzgpada)) / (2 * pi * frequency)",
        "let cmt = imag(-i(vzgtb)) / (2 * pi * frequency)",
        "let gpad = real(-i(vzgpada))",
        echo("cesd"), echo("cmt"), echo("gpad"),
    ]
    expect = ["cesd", "cmt", "gpad"]
    if not short:
        ctl += [
            f"ac lin {BAND_POINTS} {f_lo:g} {f_hi:g}",
            "let cband = imag(-i(vzgpada)) / (2 * pi * frequency)",
            "let cbmax = vecmax(cband)", "let cbmin = vecmin(cband)",
            echo("cband_max", "cbmax"), echo("cband_min", "cbmin"),
        ]
        expect += ["cband_max", "cband_min"]
    v = corner.vdd_v
    text = "\n".join([
        f"* C_ESD / C_MT bench, corner {corner.name}",
        model_lines(kit, corner),
        ".include dut.spice",
        "* copy A: PAD driven, T open",
        f"Vzgdda vdda 0 {v:g}",
        f"Vzgpada pada 0 dc {s.pad_bias_v:g} ac 1",
        instance_line(sub, "Xduta", {"PAD": "pada", "T": "ta", "VDD": "vdda", "VSS": "0"}),
        "* copy B: PAD AC-grounded, T driven",
        f"Vzgddb vddb 0 {v:g}",
        f"Vzgpadb padb 0 {s.pad_bias_v:g}",
        f"Vzgtb tb 0 dc {s.pad_bias_v:g} ac 1",
        instance_line(sub, "Xdutb", {"PAD": "padb", "T": "tb", "VDD": "vddb", "VSS": "0"}),
        control(["op"] + ctl),
    ])
    return text, expect


def l_from_c(cesd: float, c_mt: float, w0: float) -> tuple[float, float]:
    """(L_eq, L_ESD) of equations (1) and (2)."""
    l_eq = 1.0 / (w0 * w0 * cesd)
    return l_eq, l_eq + 1.0 / (w0 * w0 * c_mt)


def prepare(netlist, subckt: str, corner: Corner, s: BenchSettings, short: bool, table=None) -> dict:
    """Everything of one run but ngspice: {"deck", "expect", "dut", "notes", "stim", "kit"}."""
    kit = get_kit()
    stim = stimulus(table)
    check_f0(s, stim)
    sub = read_subckt(netlist, subckt)
    check_ports(sub)
    text, notes = dut_file(sub, kit)
    d, expect = deck(sub, corner, s, short, kit, stim)
    return {"deck": d, "expect": expect, "dut": text, "notes": notes, "stim": stim, "kit": kit}


def run_corner(netlist, subckt: str, corner: Corner, s: BenchSettings, run_root, short: bool,
               table=None) -> dict:
    p = prepare(netlist, subckt, corner, s, short, table)
    r = run_deck(p["deck"], new_run_dir(run_root, f"{BENCH}_{corner.name}"), p["expect"], kit=p["kit"],
                 files={"dut.spice": p["dut"]})
    notes = p["notes"]
    v = r.values
    if not (v["cesd"] > 0 and v["cmt"] > 0):
        raise BenchError(f"non-positive capacitance from the AC run: C_ESD {v['cesd']}, "
                         f"C_MT {v['cmt']} ({r.run_dir})")
    l_eq, l_esd = l_from_c(v["cesd"], v["cmt"], 2.0 * math.pi * p["stim"]["f0_hz"])
    out = {"cesd": v["cesd"], "c_mt": v["cmt"], "l_eq": l_eq, "l_esd": l_esd,
           "g_pad": v["gpad"], "run_dir": str(r.run_dir), **notes}
    if not short:
        out["cesd_band_max"] = v["cband_max"]
        out["cesd_band_min"] = v["cband_min"]
    return out


def run(extract_dir, subckt: str, s: BenchSettings, corners: list[Corner], out_root, short: bool = False,
        workers: int = 2, table=None) -> dict:
    """The rows at every corner, each on its own post-layout netlist in
    `extract_dir` (common.corner_netlists: <subckt>.<corner>.post.spice)."""
    stim = stimulus(table)
    check_f0(s, stim)
    nl = corner_netlists(extract_dir, subckt, corners)
    jobs = {c.name: (lambda c=c: run_corner(nl[c.name][0], subckt, c, s, Path(out_root) / "runs", short, table))
            for c in corners}
    res = run_parallel(jobs, workers)
    rows = {"cesd": {c: res[c]["cesd"] for c in res}}
    aux = {k: {c: res[c][k] for c in res} for k in ("c_mt", "l_eq", "l_esd", "g_pad")}
    if not short:
        for k in ("cesd_band_max", "cesd_band_min"):
            aux[k] = {c: res[c][k] for c in res}
    aux["f0_hz"] = stim["f0_hz"]
    aux["pad_bias_v"] = s.pad_bias_v
    aux["method"] = ("AC at f0, C = Im(Y)/(2 pi f); C_ESD with T open, C_MT with PAD AC-grounded; "
                     "L_eq = 1/(w0^2 C_ESD), L_ESD = L_eq + 1/(w0^2 C_MT) (reference paper, II.A, eq. 1-3)")
    aux["run_dirs"] = {c: res[c]["run_dir"] for c in res}
    conds = {ROW: {"f0_hz": stim["f0_hz"]}}
    if not short:
        conds[BAND_ROW] = {"band_hz": stim["band_hz"]}
    st = stimulus_record(ROW, conds, table,
                         bench={"pad_bias_v": s.pad_bias_v, "pad_bias_source": "the design's bench.pad_bias_v "
                                "(the specification states no bias for C_ESD)",
                                "vdd_v": {c.name: c.vdd_v for c in corners}, "ac_v": 1.0,
                                "band_points": BAND_POINTS if not short else None})
    return result_doc(BENCH, s.design, nl, rows, aux, UNITS, short=short, stimulus=st)
