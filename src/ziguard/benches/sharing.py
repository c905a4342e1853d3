"""Clamp finger current sharing under HBM PS: rows sweep_finger_sharing and
sweep_sharing_mc (the specification, Use cases, 2: "In an extracted HBM
simulation, current shared across the clamp fingers stays within 20%"; CI:
"a short fixed-seed Monte Carlo where matching matters").

The figure (both rows) is (largest - smallest) / smallest of the clamp
fingers' peak currents: the strict reading of "within 20 %", every finger
within 20 % of the weakest one. A finger's peak current is what the HBM bench
records for it (hbm.py: the largest magnitude of either sign through a 0 V
ammeter in series with the finger's VSS-side terminal).

sweep_finger_sharing, per corner: read from the HBM PS bench's result
(hbm_ps.json, aux.fingers; the fingers of kind "clamp"), which ran each
corner's own post-layout netlist (<subckt>.<corner>.post.spice in the
extraction folder, common.corner_netlists) at tt, slow and fast. No new
simulation. The HBM results must name the same per-corner netlists, headers
included, as this bench finds in the extraction folder.

sweep_sharing_mc, at tt: a Monte Carlo of device mismatch on tt's
post-layout netlist (<subckt>.tt.post.spice), HBM PS, the deck of hbm.deck
with the corner's MOS, resistor and capacitor sections swapped for the kit's
mismatch sections
(cornerMOSlv mos_tt_mismatch, cornerRES res_typ_mismatch, cornerCAP
cap_typ_mismatch). Per sample the deck's control block sets the sample's seed
and re-reads the circuit (`setseed N` then `mc_source`, the kit notes' way to a
reproducible Monte Carlo). The seeds are the fixed list MC_SEEDS: the first 8
in the short form, all 64 in the full form. Not varied: the ESD diodes
(sg13g2_esd.lib) and the antenna diode (diodes.lib), for which the kit has no
statistical or mismatch section (its dio_tt_stat varies only the Schottky
diode), and the extracted wiring resistors and capacitors (plain R and C
elements, which no kit section varies). Each sample passes
the HBM bench's own run checks (hbm.figures: the tester's charge at t = 0
within 1 % of the stress voltage, the stop time reached); the samples must
differ from one another (the mismatch took effect); the first seed is run a
second time in its own ngspice process and must give the same currents (the
samples are fixed by their seeds: without `mc_source` the mismatch comes from
the circuit as ngspice first read it, before `setseed`, and two such runs of
one seed differed here). Any failed check fails the bench. The samples run
with the HBM bench's base transient settings (hbm.TRAN), whose convergence the
HBM bench checks at tt on the same netlist with the nominal models; no sample
is repeated with the tight settings: on the spine schematic every such repeat
with the mismatch sections aborted ("Timestep too small" at 60 ps, on a clamp
ammeter's branch) or ran past the 900 s time-out (seen here, seeds 1 to 8).

Rows fail (a null figure, with the reason in aux.reasons) where there is
nothing to judge: fewer than two clamp fingers, a finger with no current, a
corner missing from the HBM result. A missing or garbled HBM result fails the
bench.

Printed beside the rows, gating nothing: the ESD diode stripes' sharing, the
up-stripes (diode_up) in PS from hbm_ps.json and the down-stripes (diode_down)
in NS from hbm_ns.json, per stripe (an instance's peak over its m), with the
same figure where there are two or more instances; and the clamp fingers'
figure at tt with the supply joined at one end of each rail only
(aux.one_end_sensitivity): one HBM PS run (hbm.run_corner, the HBM bench's
deck and run checks, at the HBM PS result's stress and L_ESD) on
<subckt>.tt.one_end.post.spice, whose header must name tt, tt's extraction
corner and feed one_end. A sensitivity: it gates no row. That netlist
missing or its header wrong fails the bench (the extraction always writes
it); a figure that cannot be formed (fewer than two fingers) is recorded with
its reason.
"""
from __future__ import annotations

import dataclasses
import json
import math
import re
from pathlib import Path

from ..kit import get_kit
from . import hbm
from .common import (BenchError, BenchSettings, Corner, check_ports, corner_netlist, corner_netlists,
                     dut_file, netlists_record, new_run_dir, read_subckt, result_doc, run_deck,
                     run_parallel, select_corners)

BENCH = "sharing"
ROW = "sweep_finger_sharing"
ROW_MC = "sweep_sharing_mc"
UNITS = {ROW: "1", ROW_MC: "1", "peak": "A", "figure": "1"}
READING = ("(largest - smallest) / smallest of the clamp fingers' peak currents under HBM PS "
           "(the strict reading of 'within 20 %': every finger within 20 % of the weakest)")
MC_CORNER = "tt"
# The Monte Carlo's seeds: a fixed list, one per sample, the same on every run.
MC_SEEDS = tuple(range(1, 65))
MC_SAMPLES = {True: 8, False: 64}          # short form / full form
MC_SECTIONS = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
NOT_VARIED = ("the ESD diodes (sg13g2_esd.lib) and the antenna diode (diodes.lib): the kit has no "
              "statistical or mismatch section for them (cornerDIO's dio_tt_stat varies only the Schottky "
              "diode); the extracted wiring resistors and capacitors (plain R and C elements)")


class Undefined(ValueError):
    """The sharing figure has nothing to judge (a row then fails)."""


# ---- the figure ------------------------------------------------------------------
def spread(peaks: dict[str, float]) -> float:
    """(largest - smallest) / smallest of the peak currents `peaks` ({finger: A}).
    Raises Undefined for fewer than two fingers or a smallest peak of zero, and
    BenchError for a value that is not a finite non-negative number."""
    vals = list(peaks.values())
    for n, v in peaks.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise BenchError(f"finger {n}: peak current {v!r} is not a finite non-negative number")
    if len(vals) < 2:
        raise Undefined(f"{len(vals)} finger(s): fewer than two to compare")
    lo, hi = min(vals), max(vals)
    if not lo > 0:
        raise Undefined("the smallest finger peak is 0 A: the figure is unbounded")
    return (hi - lo) / lo


def judged(peaks: dict[str, float]) -> dict:
    """The figure of one set of finger peaks with its largest and smallest
    fingers, or a null figure with the reason."""
    try:
        f = spread(peaks)
    except Undefined as e:
        return {"figure": None, "reason": str(e), "fingers": dict(peaks)}
    lo = min(peaks, key=peaks.get)
    hi = max(peaks, key=peaks.get)
    return {"figure": f, "largest": hi, "smallest": lo, "fingers": dict(peaks)}


# ---- reading the HBM bench's results ---------------------------------------------
def load_hbm(src, mode: str) -> dict:
    """The HBM bench's document for `mode` ("ps" or "ns"), from a path (its
    JSON file) or from the document itself; raises BenchError when the file is
    missing, unreadable or garbled (no per-corner fingers, a finger without a
    kind, a numeric peak or a stripe count)."""
    name = f"hbm_{mode}"
    if isinstance(src, (str, Path)):
        p = Path(src)
        try:
            doc = json.loads(p.read_text())
        except FileNotFoundError:
            raise BenchError(f"{name} result missing: {p}") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
            raise BenchError(f"{name} result unreadable: {p}: {e}") from None
        where = str(p)
    else:
        doc, where = src, f"{name} document"
    if not isinstance(doc, dict) or doc.get("bench") != name:
        raise BenchError(f"{where}: garbled (not the {name} bench's result)")
    aux = doc.get("aux")
    fingers = aux.get("fingers") if isinstance(aux, dict) else None
    if not isinstance(fingers, dict):
        raise BenchError(f"{where}: garbled (no aux.fingers)")
    for c, fs in fingers.items():
        if not isinstance(fs, dict):
            raise BenchError(f"{where}: garbled (aux.fingers.{c} is not a mapping)")
        for n, f in fs.items():
            if not (isinstance(f, dict) and isinstance(f.get("kind"), str)
                    and isinstance(f.get("peak"), (int, float)) and not isinstance(f.get("peak"), bool)
                    and math.isfinite(f["peak"]) and f["peak"] >= 0
                    and isinstance(f.get("m", 1), int) and f.get("m", 1) >= 1):
                raise BenchError(f"{where}: garbled finger {n} at {c}: {f!r}")
    # the per-corner clamp peaks the bench also lists must be the same figures
    cfp = aux.get("clamp_finger_peak")
    if cfp is not None:
        for c, fs in fingers.items():
            mine = {n: f["peak"] for n, f in fs.items() if f["kind"] == "clamp"}
            if not isinstance(cfp, dict) or cfp.get(c) != mine:
                raise BenchError(f"{where}: garbled (aux.clamp_finger_peak at {c} disagrees with aux.fingers)")
    return doc


def clamp_peaks(doc: dict, corner: str) -> dict[str, float] | None:
    """{clamp finger: peak A} at `corner`; None when the corner is missing."""
    fs = doc["aux"]["fingers"].get(corner)
    if fs is None:
        return None
    return {n: f["peak"] for n, f in fs.items() if f["kind"] == "clamp"}


def stripe_sharing(fingers: dict, kind: str) -> dict:
    """The ESD diode stripes of `kind` (diode_up or diode_down) at one corner:
    per instance its peak and m, per stripe peak / m, and the figure over the
    instances where there are two or more. Printed, gating nothing."""
    devs = {n: f for n, f in fingers.items() if f["kind"] == kind}
    per = {n: f["peak"] / f.get("m", 1) for n, f in devs.items()}
    out = {"instances": {n: {"peak": f["peak"], "m": f.get("m", 1)} for n, f in devs.items()},
           "per_stripe": per, "figure": None}
    if not devs:
        out["text"] = f"no {kind} device"
    elif len(devs) == 1:
        n, f = next(iter(devs.items()))
        out["text"] = f"one device (m={f.get('m', 1)}): no per-stripe sharing to print"
    else:
        j = judged(per)
        out["figure"] = j["figure"]
        out["text"] = (f"{len(devs)} devices, per stripe: figure {j['figure']:.4g}" if j["figure"] is not None
                       else f"{len(devs)} devices: {j['reason']}")
    return out


def corner_rows(ps: dict, corners: list[str]) -> tuple[dict, dict, list[str]]:
    """sweep_finger_sharing per corner from the HBM PS document: ({corner: figure or
    None}, {corner: details}, reasons for the null figures)."""
    rows, det, reasons = {}, {}, []
    for c in corners:
        pk = clamp_peaks(ps, c)
        if pk is None:
            rows[c] = None
            reasons.append(f"{ROW} at {c}: no HBM PS result at this corner")
            det[c] = {"figure": None, "reason": "no HBM PS result at this corner"}
            continue
        j = judged(pk)
        rows[c] = j["figure"]
        if j["figure"] is None:
            reasons.append(f"{ROW} at {c}: {j['reason']}")
        det[c] = j
    return rows, det, reasons


def diode_rows(ps: dict, ns: dict, corners: list[str]) -> dict:
    out = {"ps_up": {}, "ns_down": {}}
    for key, doc, kind in (("ps_up", ps, "diode_up"), ("ns_down", ns, "diode_down")):
        for c in corners:
            fs = doc["aux"]["fingers"].get(c)
            out[key][c] = (stripe_sharing(fs, kind) if fs is not None
                           else {"figure": None, "text": f"no HBM {key[:2].upper()} result at {c}"})
    return out


# ---- the Monte Carlo ---------------------------------------------------------------
def mc_seeds(short: bool) -> list[int]:
    return list(MC_SEEDS[:MC_SAMPLES[short]])


def mc_corner(base: Corner, kit=None) -> tuple[Corner, dict]:
    """`base` with its MOS, resistor and capacitor sections swapped for the kit's
    mismatch sections (<section>_mismatch); each must exist in its corner file."""
    kit = kit or get_kit()
    secs = {"mos": f"{base.mos}_mismatch", "res": f"{base.res}_mismatch", "cap": f"{base.cap}_mismatch"}
    for k, sec in secs.items():
        f = kit.models / MC_SECTIONS[k]
        try:
            text = f.read_text()
        except OSError as e:
            raise BenchError(f"kit corner file unreadable: {f}: {e}") from None
        if not re.search(rf"^\s*\.lib\s+{re.escape(sec)}\s*$", text, re.I | re.M):
            raise BenchError(f"{f.name} has no section {sec}: no mismatch for the {k} devices")
    return (dataclasses.replace(base, mos=secs["mos"], res=secs["res"], cap=secs["cap"]),
            {k: f"{MC_SECTIONS[k]} {v}" for k, v in secs.items()})


def seed_deck(deck: str, seed: int) -> str:
    """The deck with its control block's one `setseed` line set to `seed` and
    followed by `mc_source` (the circuit re-read with the sample's random numbers)."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise BenchError(f"seed {seed!r} is not a positive integer")
    ctl = deck.lower().find("\n.control")
    lines = re.findall(r"^setseed\s+\S+\s*$", deck[ctl:] if ctl >= 0 else "", re.M | re.I)
    if ctl < 0 or len(lines) != 1 or len(re.findall(r"^setseed\b", deck, re.M | re.I)) != 1:
        raise BenchError("the HBM deck has no control block with exactly one setseed line")
    out = re.sub(r"^setseed\s+\S+\s*$", f"setseed {seed}\nmc_source", deck, count=1, flags=re.M | re.I)
    return out


def sample_figures(values: dict, seed: int, stress_v: float, short: bool, fingers: list[dict]) -> dict:
    """One sample's run checked as the HBM bench checks its runs (hbm.figures: the
    tester's charge at t = 0, the stop time reached), and its sharing figures."""
    f = hbm.figures(values, "ps", stress_v, short, fingers)
    pk = {n: x["peak"] for n, x in f["fingers"].items() if x["kind"] == "clamp"}
    j = judged(pk)
    return {"seed": seed, "figure": j["figure"], "reason": j.get("reason"), "largest": j.get("largest"),
            "smallest": j.get("smallest"), "clamp_finger_peak": pk,
            "diode_up": stripe_sharing(f["fingers"], "diode_up"),
            "tester_v0": f["tester_v0"], "t_end": f["t_end"], "row_hbm_gate_peak_ps": f["row"]}


def run_sample(netlist, subckt: str, corner: Corner, s: BenchSettings, l_esd: float, stress_v: float,
               run_root, short: bool, seed: int, tag: str = "") -> dict:
    kit = get_kit()
    sub = read_subckt(netlist, subckt)
    check_ports(sub)
    body, fingers, _ = hbm.instrumented(sub)
    text, _ = dut_file(sub, kit, body=body, tran=True)
    d, expect = hbm.deck(sub, corner, s, "ps", l_esd, stress_v, short, kit, fingers)
    d = seed_deck(d, seed)
    label = f"sharing_mc_s{seed}{tag}"
    r = run_deck(d, new_run_dir(run_root, label), expect, kit=kit, files={"dut.spice": text})
    out = sample_figures(r.values, seed, stress_v, short, fingers)
    out["run_dir"] = str(r.run_dir)
    return out


def check_distinct(samples: list[dict]) -> None:
    """Fail unless every two samples (different seeds) gave different clamp finger
    currents: identical samples mean the mismatch took no effect."""
    seen: dict[tuple, int] = {}
    for smp in samples:
        key = tuple(sorted(smp["clamp_finger_peak"].items()))
        if key in seen:
            raise BenchError(f"Monte Carlo samples with seeds {seen[key]} and {smp['seed']} gave identical "
                             "clamp finger currents: the mismatch took no effect")
        seen[key] = smp["seed"]
    if len(samples) < 2:
        raise BenchError(f"{len(samples)} Monte Carlo sample(s): cannot show the mismatch took effect")


def check_reproduced(sample: dict, repeat: dict) -> None:
    """Fail unless a second run of a sample's seed, in its own ngspice process,
    gave the same clamp finger currents: without it the mismatch could come from
    ngspice's own start-up seed (the circuit as first read, before `setseed`),
    which differs from run to run, and the Monte Carlo would not be fixed-seed."""
    if sample["seed"] != repeat["seed"]:
        raise BenchError(f"repeat of seed {repeat['seed']} compared with the sample of seed {sample['seed']}")
    if sample["clamp_finger_peak"] != repeat["clamp_finger_peak"]:
        raise BenchError(f"Monte Carlo seed {sample['seed']} did not reproduce its sample in a second run "
                         f"({sample['clamp_finger_peak']} vs {repeat['clamp_finger_peak']}): the samples "
                         "are not fixed by their seeds")


def worst_sample(samples: list[dict]) -> dict | None:
    """The sample with the largest figure (the first on a tie); None when any
    sample has no figure (the row then fails)."""
    if not samples or any(smp["figure"] is None for smp in samples):
        return None
    w = samples[0]
    for smp in samples[1:]:
        if smp["figure"] > w["figure"]:
            w = smp
    return w


def run_mc(netlist, subckt: str, s: BenchSettings, l_esd: float, stress_v: float, out_root,
           short: bool, workers: int = 2, seeds: list[int] | None = None) -> dict:
    """The Monte Carlo at tt: one run per seed and a second run of the first seed,
    then the checks (samples differ, the first seed reproduced)."""
    seeds = list(seeds if seeds is not None else mc_seeds(short))
    if len(set(seeds)) != len(seeds):
        raise BenchError(f"Monte Carlo seeds repeat: {seeds}")
    base = select_corners([MC_CORNER])[0]
    corner, sections = mc_corner(base)
    root = Path(out_root) / "runs"
    jobs = {str(sd): (lambda sd=sd: run_sample(netlist, subckt, corner, s, l_esd, stress_v, root, short, sd))
            for sd in seeds}
    if seeds:
        jobs["repeat"] = lambda: run_sample(netlist, subckt, corner, s, l_esd, stress_v, root, short, seeds[0],
                                            tag="_repeat")
    res = run_parallel(jobs, workers)
    samples = [res[str(sd)] for sd in seeds]
    check_distinct(samples)
    check_reproduced(samples[0], res["repeat"])
    w = worst_sample(samples)
    mc = {"corner": MC_CORNER, "sections": sections, "not_varied": NOT_VARIED, "short": short,
          "n": len(samples), "seeds": seeds, "seed_method": "setseed <seed> then mc_source, per sample",
          "samples": samples, "distinct": True,
          "reproduced": {"seed": seeds[0], "run_dir": res["repeat"].get("run_dir")},
          "tran": {"method": "gear", **hbm.TRAN["base"],
                   "convergence": "the HBM bench's check at tt (same netlist and settings, nominal "
                                  "models); no Monte Carlo sample is repeated with the tight settings"}}
    if w is None:
        bad = next(smp for smp in samples if smp["figure"] is None)
        mc["worst"] = None
        mc["reason"] = f"sample with seed {bad['seed']}: {bad['reason']}"
        return mc
    mc["worst"] = {"seed": w["seed"], "index": samples.index(w), "figure": w["figure"],
                   "largest": w["largest"], "smallest": w["smallest"]}
    return mc


# ---- the bench -----------------------------------------------------------------------
def _stress(ps: dict) -> float:
    v = ps["aux"].get("stress_v")
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not (math.isfinite(v) and v > 0):
        raise BenchError(f"hbm_ps result: garbled stress voltage {v!r} (a PS stress is positive)")
    return float(v)


def _l_esd(ps: dict) -> float:
    v = ps["aux"].get("l_esd")
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not (math.isfinite(v) and v > 0):
        raise BenchError(f"hbm_ps result: garbled L_ESD {v!r}")
    return float(v)


def check_same_netlists(doc: dict, nl: dict[str, tuple[Path, dict]]) -> None:
    """Fail unless the HBM document `doc` names, at each corner of `nl` it has a
    result or a netlist for, the same netlist (path and header) as `nl`
    ({corner: (path, header)}, common.corner_netlists)."""
    rec = doc.get("netlists")
    if not isinstance(rec, dict):
        raise BenchError(f"{doc['bench']} result names no per-corner netlists (no `netlists` mapping)")
    mine = netlists_record(nl)
    for c, want in mine.items():
        if c not in rec and c not in doc["aux"]["fingers"]:
            continue
        got = rec.get(c)
        if not (isinstance(got, dict) and isinstance(got.get("path"), str)
                and Path(got["path"]).resolve() == Path(want["path"]).resolve()
                and got.get("header") == want["header"]):
            raise BenchError(f"{doc['bench']} result at {c} is of netlist {got!r}, not {want!r}")


def one_end_run(netlist: Path, header: dict, subckt: str, s: BenchSettings, l_esd: float, stress_v: float,
                out_root, short: bool, ps: dict | None = None) -> dict:
    """The clamp fingers' figure at tt on the one-end netlist: one HBM PS run
    (hbm.run_corner, its run checks included); the figure of the HBM PS
    result at tt (both ends) beside it when `ps` has one. Gates nothing."""
    tt = select_corners([MC_CORNER])[0]
    r = hbm.run_corner(netlist, subckt, tt, s, "ps", l_esd, Path(out_root) / "runs", short, stress_v)
    pk = {n: f["peak"] for n, f in r["fingers"].items() if f["kind"] == "clamp"}
    j = judged(pk)
    both = clamp_peaks(ps, MC_CORNER) if ps is not None else None
    return {"corner": MC_CORNER, "netlist": str(netlist), "header": dict(header), "figure": j["figure"],
            "reason": j.get("reason"), "largest": j.get("largest"), "smallest": j.get("smallest"),
            "clamp_finger_peak": pk, "both_ends_figure": judged(both)["figure"] if both is not None else None,
            "hbm_gate_peak_ps": r["row"], "tester_v0": r["tester_v0"], "run_dir": r["run_dir"],
            "gates": "nothing (a sensitivity: the supply joined at one end of each rail only)"}


def run(extract_dir, subckt: str, s: BenchSettings, corners: list[Corner], out_root, short: bool = False,
        workers: int = 2, hbm_ps=None, hbm_ns=None, mc: bool = True, seeds: list[int] | None = None,
        one_end: bool = True) -> dict:
    """Both rows and the one-end sensitivity. `extract_dir`: the extraction
    folder with each corner's post-layout netlist (common.corner_netlists) and
    tt's one-end netlist; all are looked up, their headers checked, before any
    simulation. `hbm_ps` / `hbm_ns`: the HBM documents or their JSON files
    (default: hbm_ps.json and hbm_ns.json in `out_root`), which must name the
    same per-corner netlists. The Monte Carlo runs on tt's netlist; `mc` and
    `one_end` False leave the Monte Carlo and the one-end run out."""
    out_root = Path(out_root)
    nl = corner_netlists(extract_dir, subckt, corners)
    tt_nl = nl[MC_CORNER] if MC_CORNER in nl else corner_netlist(extract_dir, subckt, MC_CORNER)
    oe_path, oe_header = corner_netlist(extract_dir, subckt, MC_CORNER, feed="one_end")
    ps = load_hbm(hbm_ps if hbm_ps is not None else out_root / "hbm_ps.json", "ps")
    ns = load_hbm(hbm_ns if hbm_ns is not None else out_root / "hbm_ns.json", "ns")
    for d in (ps, ns):
        check_same_netlists(d, {**nl, MC_CORNER: tt_nl})
        if d.get("design") != s.design:
            raise BenchError(f"{d['bench']} result is of design {d.get('design')!r}, not {s.design!r}")
    names = [c.name for c in corners]
    rows, det, reasons = corner_rows(ps, names)
    aux = {"reading": READING, "corners": det, "diode_sharing": diode_rows(ps, ns, names),
           "inputs": {"hbm_ps": "the HBM PS bench's result (aux.fingers, kind clamp)",
                      "hbm_ns": "the HBM NS bench's result (aux.fingers, kind diode_down)"},
           "finger_current_sense": ps["aux"].get("finger_current_sense")}
    out_rows = {ROW: rows}
    if mc:
        stress_v, l_esd = _stress(ps), _l_esd(ps)
        tt = clamp_peaks(ps, MC_CORNER)
        if tt is not None and len(tt) < 2:
            m = {"worst": None, "reason": f"{len(tt)} clamp finger(s) in the HBM PS result at {MC_CORNER}: "
                                          "fewer than two to compare; not run", "seeds": [], "samples": []}
        else:
            m = run_mc(tt_nl[0], subckt, s, l_esd, stress_v, out_root, short, workers, seeds)
        m.update({"l_esd": l_esd, "stress_v": stress_v})
        aux["mc"] = m
        out_rows[ROW_MC] = {MC_CORNER: m["worst"]["figure"] if m["worst"] else None}
        if m["worst"] is None:
            reasons.append(f"{ROW_MC} at {MC_CORNER}: {m['reason']}")
    if one_end:
        aux["one_end_sensitivity"] = one_end_run(oe_path, oe_header, subckt, s, _l_esd(ps), _stress(ps), out_root,
                                                 short, ps)
    else:
        aux["one_end_sensitivity"] = {"corner": MC_CORNER, "netlist": str(oe_path), "header": dict(oe_header),
                                      "figure": None, "reason": "not run (one_end=False)"}
    aux["reasons"] = reasons
    return result_doc(BENCH, s.design, nl, out_rows, aux, UNITS, short=short)


def summary_lines(d: dict) -> list[str]:
    """Short stdout lines: per corner the clamp fingers' figure with its largest and
    smallest finger, the diode stripes beside it; the Monte Carlo's worst sample
    and its seed; the reasons of null figures."""
    a = d["aux"]
    out = [f"sharing: figure = {a['reading']}"]
    for c, j in a["corners"].items():
        if j.get("figure") is None:
            out.append(f"sharing: {c}: clamp fingers: no figure ({j.get('reason')})")
        elif j["figure"] == 0:
            out.append(f"sharing: {c}: clamp fingers 0 (all {len(j['fingers'])} equal, "
                       f"{j['fingers'][j['largest']]:.4g} A)")
        else:
            out.append(f"sharing: {c}: clamp fingers {j['figure']:.4g} (largest {j['largest']} "
                       f"{j['fingers'][j['largest']]:.4g} A, smallest {j['smallest']} "
                       f"{j['fingers'][j['smallest']]:.4g} A)")
        ds = a["diode_sharing"]
        out.append(f"sharing: {c}: diode stripes (printed, not gated): PS up-stripes: "
                   f"{ds['ps_up'][c]['text']}; NS down-stripes: {ds['ns_down'][c]['text']}")
    m = a.get("mc")
    if m:
        if m.get("worst"):
            figs = ", ".join(f"{smp['seed']}:{smp['figure']:.4g}" for smp in m["samples"])
            out.append(f"sharing: Monte Carlo at {m['corner']} ({', '.join(m['sections'].values())}), "
                       f"{m['n']} samples (seed:figure): {figs}")
            w = m["worst"]
            out.append(f"sharing: Monte Carlo worst sample: seed {w['seed']} (sample {w['index']}), figure "
                       f"{w['figure']:.4g} (largest {w['largest']}, smallest {w['smallest']})")
            rp = m.get("reproduced")
            if rp:
                out.append(f"sharing: Monte Carlo seed {rp['seed']} run twice: the same clamp finger currents")
            out.append(f"sharing: Monte Carlo not varied: {m['not_varied']}")
        else:
            out.append(f"sharing: Monte Carlo: no figure ({m.get('reason')})")
    oe = a.get("one_end_sensitivity")
    if oe:
        head = (f"sharing: supply joined at one end of each rail (sensitivity, not judged): {oe['corner']} "
                f"({Path(oe['netlist']).name}): ")
        both = oe.get("both_ends_figure")
        tail = "; joined at both ends: " + ("no figure" if both is None else f"{both:.4g}")
        pk = oe.get("clamp_finger_peak", {})
        if oe.get("figure") is None:
            out.append(head + f"clamp fingers: no figure ({oe.get('reason')})")
        elif oe["figure"] == 0:
            out.append(head + f"clamp fingers 0 (all {len(pk)} equal, {pk[oe['largest']]:.4g} A)" + tail)
        else:
            out.append(head + f"clamp fingers {oe['figure']:.4g} (largest {oe['largest']} {pk[oe['largest']]:.4g} A, "
                       f"smallest {oe['smallest']} {pk[oe['smallest']]:.4g} A)" + tail)
    for r in a.get("reasons", []):
        out.append(f"sharing: row fails: {r}")
    return out
