"""The HBM source of the benches and a bench that characterises it alone.

Circuit (the kit notes, ESD behaviour): 100 pF charged to the stress voltage,
an ideal switch closing at t = 0, 1 pF stray from the switch node to ground,
1.5 kOhm and 7.5 uH in series to the zapped pin, 10 pF stray across the pin
and the return. The charge is set by `.ic` with the switch open, so the
device under test starts from its own unpowered operating point.

The tester's capacitor and resistor (100 pF, 1.5 kOhm) and the stress voltage
(1 kV) are the specification's: they are read from the conditions of the HBM
rows of the specification's table (hbm_c_f, hbm_r_ohm, hbm_v), never typed
here. The series inductor, the strays and the switch are the kit notes' source
model; the specification states none of them.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..kit import get_kit
from .common import BenchError, control, echo, new_run_dir, row_conditions, run_deck

HBM_ROW = "hbm_gate_peak_ps"   # the row whose conditions give the source alone (the NS row states the same)


@dataclass(frozen=True)
class HBMSource:
    c_f: float              # the tester's capacitor: the table's hbm_c_f
    r_ohm: float            # its series resistor: the table's hbm_r_ohm
    l_h: float = 7.5e-6     # series inductor (kit notes' source model)
    cs_f: float = 1e-12     # stray at the switch node
    ct_f: float = 10e-12    # stray across the zapped pin and its return
    r_on: float = 0.1       # closed switch
    r_off: float = 1e12     # open switch

    def as_dict(self) -> dict:
        return asdict(self)


def table_source(row: str = HBM_ROW, table=None) -> HBMSource:
    """The source with the tester's C and R of `row` in the specification's table."""
    c = row_conditions(row, ("hbm_c_f", "hbm_r_ohm"), table)
    c_f = c["hbm_c_f"]
    r_ohm = c["hbm_r_ohm"]
    if not (c_f > 0 and r_ohm > 0):
        raise BenchError(f"row {row}: tester C {c_f} F and R {r_ohm} Ohm must be positive")
    return HBMSource(c_f=c_f, r_ohm=r_ohm)


def table_stress_v(row: str = HBM_ROW, table=None) -> float:
    """The stress voltage (magnitude) of `row` in the specification's table."""
    v = row_conditions(row, ("hbm_v",), table)["hbm_v"]
    if not v > 0:
        raise BenchError(f"row {row}: stress voltage {v} V must be positive")
    return v


def __getattr__(name: str):
    # SOURCE: the table's source, read from the table each time it is asked for
    if name == "SOURCE":
        return table_source()
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def source_lines(v: float, pin: str, ret: str = "0", src: HBMSource | None = None,
                 prefix: str = "zghbm") -> str:
    """Netlist lines of the charged source discharging into `pin` (return `ret`);
    `src` None: the table's source (table_source())."""
    src = src if src is not None else table_source()
    p = prefix
    return "\n".join([
        f"* HBM source: {src.c_f:g} F charged to {v:g} V, {src.r_ohm:g} Ohm, {src.l_h:g} H",
        f"C{p} {p}_a {ret} {src.c_f:g}",
        f"S{p} {p}_a {p}_b {p}_ctl 0 {p}_sw",
        f".model {p}_sw sw vt=0.5 vh=0.1 ron={src.r_on:g} roff={src.r_off:g}",
        f"V{p}ctl {p}_ctl 0 pwl(0 0 0.1n 1)",
        f"C{p}s {p}_b {ret} {src.cs_f:g}",
        f"R{p} {p}_b {p}_c {src.r_ohm:g}",
        f"L{p} {p}_c {pin} {src.l_h:g}",
        f"C{p}t {pin} {ret} {src.ct_f:g}",
        f".ic v({p}_a)={v:g}",
    ])


# ---- the standard's waveform limits -----------------------------------------
# ANSI/ESDA/JEDEC JS-001, Human Body Model (HBM) - Component Level, waveform
# specification table, at 1000 V. The standard itself was not read here: these
# values are as a tester maker's published HBM parameters summarise it (found
# with the search tool): into a short, Ips 0.67 A +/- 10 %, rise 2 to 10 ns,
# decay (pulse width) 150 +/- 20 ns, ringing under 15 % of Ips; into 500 Ohm,
# Ipr 375 to 550 mA and rise 5 to 25 ns. No decay limit into 500 Ohm was found.
JS001_1KV = {
    "short": {"ipk_a": (0.67 * 0.9, 0.67 * 1.1), "t_rise_s": (2e-9, 10e-9),
              "t_decay_s": (130e-9, 170e-9), "ringing": (0.0, 0.15)},
    "500": {"ipk_a": (0.375, 0.55), "t_rise_s": (5e-9, 25e-9)},
}


def js001_failures(fig: dict, load: str) -> list[str]:
    """The figures of `characterise` held against the limits above, scaled to the
    stress voltage for currents. Returns the list of failed limits (empty = pass);
    a missing figure is a failure."""
    lim = JS001_1KV[load]
    out = []
    scale = abs(fig.get("v", float("nan"))) / 1000.0
    for k, (lo, hi) in lim.items():
        if k == "ringing":
            ipk, imin = fig.get("ipk_a"), fig.get("i_min_a")
            x = None if ipk is None or imin is None else max(0.0, -imin) / ipk
        else:
            x = fig.get(k)
        if x is None or not math.isfinite(x):
            out.append(f"{k}: missing")
            continue
        if k == "ipk_a":
            lo, hi = lo * scale, hi * scale
        if not (lo <= x <= hi):
            out.append(f"{k} {x:.4g} outside [{lo:.4g}, {hi:.4g}]")
    return out


# ---- waveform figures (numpy, on the sampled current) ----------------------
def _cross(t: np.ndarray, y: np.ndarray, level: float, i0: int, i1: int) -> float:
    """Linear interpolation of the crossing of `level` between samples i0 and i1."""
    if y[i1] == y[i0]:
        return float(t[i1])
    return float(t[i0] + (level - y[i0]) * (t[i1] - t[i0]) / (y[i1] - y[i0]))


def peak(t, i) -> tuple[float, float]:
    """(peak value, its time) of a positive pulse: the maximum, never the minimum."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    if t.size < 3 or t.size != i.size:
        raise BenchError("waveform too short or ragged")
    k = int(np.argmax(i))
    if not i[k] > 0:
        raise BenchError("waveform has no positive peak")
    return float(i[k]), float(t[k])


def rise_time(t, i) -> float:
    """10 % to 90 % of the peak, on the first rising edge before the peak."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    ipk, _ = peak(t, i)
    kpk = int(np.argmax(i))
    out = []
    for frac in (0.1, 0.9):
        lvl = frac * ipk
        above = np.nonzero(i[: kpk + 1] >= lvl)[0]
        if above.size == 0 or above[0] == 0:
            raise BenchError(f"no rising crossing of {frac:.0%} before the peak")
        k = int(above[0])
        out.append(_cross(t, i, lvl, k - 1, k))
    if out[1] <= out[0]:
        raise BenchError("rise time not positive")
    return out[1] - out[0]


def decay_time(t, i) -> float:
    """Peak to the last fall through 36.8 % of the peak after it."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    ipk, tpk = peak(t, i)
    kpk = int(np.argmax(i))
    lvl = math.exp(-1.0) * ipk
    seg = i[kpk:]
    below = np.nonzero((seg[:-1] >= lvl) & (seg[1:] < lvl))[0]
    if below.size == 0:
        raise BenchError("the pulse never falls to 36.8 % of its peak")
    k = kpk + int(below[-1])
    return _cross(t, i, lvl, k, k + 1) - tpk


def rlc_peak(v: float, r: float, l: float, c: float) -> float:
    """Peak current of a capacitor C at V discharging into series R and L
    (overdamped, closed form): an independent figure for the strays-free source."""
    a = r / (2 * l)
    w2 = a * a - 1.0 / (l * c)
    if w2 <= 0:
        raise ValueError("not overdamped")
    s = math.sqrt(w2)
    s1, s2 = -a + s, -a - s
    tp = math.log(s2 / s1) / (s1 - s2)
    return v / (l * (s1 - s2)) * (math.exp(s1 * tp) - math.exp(s2 * tp))


# ---- the bench: the source alone into a load ---------------------------------
def characterise_deck(load_ohm: float, v: float | None = None, t_stop: float = 1e-6,
                      src: HBMSource | None = None, table=None) -> tuple[str, float, HBMSource]:
    """(deck, stress voltage, source) of `characterise`: `v` None is the table's
    stress voltage, `src` None the table's source."""
    v = v if v is not None else table_stress_v(HBM_ROW, table)
    src = src if src is not None else table_source(HBM_ROW, table)
    deck = "\n".join([
        f"* HBM source into {load_ohm:g} Ohm",
        source_lines(v, "zgpin", src=src),
        f"Rload zgpin zgm {load_ohm:g}",
        "Vmeas zgm 0 0",
        control([
            f"tran 0.05n {t_stop:g} 0 0.1n",
            "meas tran ipk max i(vmeas)",
            echo("ipk"),
            "wrdata current.txt i(vmeas)",
        ]),
    ])
    return deck, v, src


def characterise(load_ohm: float, v: float | None = None, run_root: str | Path = "build/hbm_source",
                 t_stop: float = 1e-6, src: HBMSource | None = None, timeout_s: float = 300,
                 table=None) -> dict:
    """Simulate the source into a resistor (a short is 1 mOhm) and return the
    peak current, rise time and decay time measured on its waveform. `v` None
    is the table's stress voltage, `src` None the table's source."""
    kit = get_kit()
    run_dir = new_run_dir(Path(run_root), f"load{load_ohm:g}")
    deck, v, src = characterise_deck(load_ohm, v, t_stop, src, table)
    res = run_deck(deck, run_dir, ["ipk"], kit=kit, timeout_s=timeout_s)
    f = run_dir / "current.txt"
    if not f.is_file():
        raise BenchError(f"no waveform written in {run_dir}")
    data = np.loadtxt(f)
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 10:
        raise BenchError(f"waveform file {f} garbled")
    t, i = data[:, 0], data[:, 1]
    ipk, tpk = peak(t, i)
    return {"load_ohm": load_ohm, "v": v, "ipk_a": ipk, "ipk_meas_a": res.values["ipk"],
            "t_peak_s": tpk, "t_rise_s": rise_time(t, i), "t_decay_s": decay_time(t, i),
            "i_min_a": float(i.min()), "run_dir": str(run_dir), "source": src.as_dict()}
