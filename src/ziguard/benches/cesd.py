"""C_ESD and C_MT at f0 by AC analysis, and L_ESD from the reference paper's
equations (1) to (3) (A 56-67 GHz Low-Noise Amplifier with 5.1-dB NF and
2.5-kV HBM ESD Protection in 65-nm CMOS, Section II.A).

Two copies of the DUT in one deck, each with its own supplies:
- A: VDD at the corner's VDD, VSS 0, PAD driven (DC pad bias, AC 1 V), T open
  (the L_ESD branch excluded): C_ESD = Im(Y_PAD) / (2 pi f).
- B: PAD held at the pad bias (AC ground), T driven (DC pad bias, since T sits
  on PAD through L_ESD in operation; AC 1 V): C_MT = Im(Y_T) / (2 pi f).
L_eq = 1 / (w0^2 C_ESD) (eq. 1); L_ESD = L_eq + 1 / (w0^2 C_MT) (eq. 2).
"""
from __future__ import annotations

from pathlib import Path

from ..kit import get_kit
from .common import (BenchError, BenchSettings, Corner, check_ports, control, dut_file, echo, instance_line,
                     model_lines, new_run_dir, read_subckt, result_doc, run_deck, run_parallel)

BENCH = "cesd"
UNITS = {"cesd": "F", "c_mt": "F", "l_eq": "H", "l_esd": "H", "cesd_band_min": "F",
         "cesd_band_max": "F"}


def deck(sub, corner: Corner, s: BenchSettings, short: bool, kit) -> tuple[str, list[str]]:
    f0 = s.f0_hz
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
            "ac lin 21 2.4e9 2.5e9",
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


def run_corner(netlist, subckt: str, corner: Corner, s: BenchSettings, run_root, short: bool) -> dict:
    kit = get_kit()
    sub = read_subckt(netlist, subckt)
    check_ports(sub)
    text, notes = dut_file(sub, kit)
    d, expect = deck(sub, corner, s, short, kit)
    r = run_deck(d, new_run_dir(run_root, f"{BENCH}_{corner.name}"), expect, kit=kit,
                 files={"dut.spice": text})
    v = r.values
    if not (v["cesd"] > 0 and v["cmt"] > 0):
        raise BenchError(f"non-positive capacitance from the AC run: C_ESD {v['cesd']}, "
                         f"C_MT {v['cmt']} ({r.run_dir})")
    l_eq, l_esd = l_from_c(v["cesd"], v["cmt"], s.w0)
    out = {"cesd": v["cesd"], "c_mt": v["cmt"], "l_eq": l_eq, "l_esd": l_esd,
           "g_pad": v["gpad"], "run_dir": str(r.run_dir), **notes}
    if not short:
        out["cesd_band_max"] = v["cband_max"]
        out["cesd_band_min"] = v["cband_min"]
    return out


def run(netlist, subckt: str, s: BenchSettings, corners: list[Corner], out_root, short: bool = False,
        workers: int = 2) -> dict:
    jobs = {c.name: (lambda c=c: run_corner(netlist, subckt, c, s, Path(out_root) / "runs", short))
            for c in corners}
    res = run_parallel(jobs, workers)
    rows = {"cesd": {c: res[c]["cesd"] for c in res}}
    aux = {k: {c: res[c][k] for c in res} for k in ("c_mt", "l_eq", "l_esd", "g_pad")}
    if not short:
        for k in ("cesd_band_max", "cesd_band_min"):
            aux[k] = {c: res[c][k] for c in res}
    aux["f0_hz"] = s.f0_hz
    aux["pad_bias_v"] = s.pad_bias_v
    aux["method"] = ("AC at f0, C = Im(Y)/(2 pi f); C_ESD with T open, C_MT with PAD AC-grounded; "
                     "L_eq = 1/(w0^2 C_ESD), L_ESD = L_eq + 1/(w0^2 C_MT) (reference paper, II.A, eq. 1-3)")
    aux["run_dirs"] = {c: res[c]["run_dir"] for c in res}
    return result_doc(BENCH, s.design, netlist, rows, aux, UNITS, short=short)
