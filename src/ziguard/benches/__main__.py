"""python3 -m ziguard.benches EXTRACT_DIR --subckt NAME --design-yaml designs/spine.yaml --out DIR
--spice-view build/<design>/<design>.spice [--corners tt,slow,fast] [--short] [--workers N]

EXTRACT_DIR is the extraction folder: each corner's bench reads that corner's
own post-layout netlist there, EXTRACT_DIR/NAME.<corner>.post.spice, and
fails when it is missing or its header line is missing, garbled, or names
another corner or another extraction corner than the corner's pair in
corners.yaml (common.corner_netlist). Each bench's JSON records the netlist
and header of every corner under `netlists`.

Writes DIR/<bench>.json for cesd, hbm_ps, hbm_ns, ramp, leakage, tau and
sharing; exits non-zero if any bench failed (its file is then not written; the
reason goes to DIR/<bench>.error.txt and stderr). The tau bench reads the
design's SPICE view (--spice-view, the subcircuit named as the design), not
the extraction; without --spice-view it fails. L_ESD comes from the cesd bench
at tt (tt's netlist). The sharing bench runs last: it reads the HBM PS and NS
results of this run (or, when hbm_ps/hbm_ns are not among the benches run,
DIR/hbm_ps.json and DIR/hbm_ns.json), runs its Monte Carlo on tt's netlist,
and its one-end sensitivity on EXTRACT_DIR/NAME.tt.one_end.post.spice.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import cesd, hbm, leakage, ramp, sharing, tau
from .common import BenchError, corner_netlist, load_design, select_corners

BENCHES = ("cesd", "hbm_ps", "hbm_ns", "ramp", "leakage", "tau", "sharing")


def run_all(extract_dir, subckt, design_yaml, out, corners=None, short=False, workers=2,
            benches=BENCHES, spice_view=None) -> tuple[dict, dict]:
    """Run the benches on the per-corner netlists in `extract_dir`; returns
    ({bench: doc}, {bench: error text})."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    s = load_design(design_yaml)
    cs = select_corners(corners)
    if not Path(extract_dir).is_dir():
        raise BenchError(f"extraction folder not found: {extract_dir}")
    extract_dir = Path(extract_dir)
    docs: dict = {}
    errors: dict = {}
    # L_ESD is a design value: from C_ESD and C_MT at tt (equations (1) to (3)),
    # used at every corner by the benches that hold L_ESD.
    l_esd = None
    l_src = ""
    try:
        names = [c.name for c in cs]
        docs["cesd"] = cesd.run(extract_dir, subckt, s, cs, out, short, workers)
        if "tt" in names:
            l_esd = docs["cesd"]["aux"]["l_esd"]["tt"]
        else:
            tt_netlist, _ = corner_netlist(extract_dir, subckt, "tt")
            l_esd = cesd.run_corner(tt_netlist, subckt, select_corners(["tt"])[0], s, out / "runs",
                                    short)["l_esd"]
        l_src = f"cesd bench at tt, on {subckt}.tt.post.spice (equations (1) to (3))"
    except Exception as e:  # noqa: BLE001
        errors["cesd"] = f"{type(e).__name__}: {e}"
    for b in benches:
        if b in ("cesd", "sharing"):
            continue
        if b == "tau":
            try:
                if not spice_view:
                    raise BenchError("no SPICE view given (--spice-view)")
                docs[b] = tau.run(spice_view, s.design, out)
            except Exception as e:  # noqa: BLE001
                errors[b] = f"{type(e).__name__}: {e}"
            continue
        if l_esd is None:
            errors[b] = "not run: L_ESD unknown because the cesd bench failed"
            continue
        try:
            if b in ("hbm_ps", "hbm_ns"):
                docs[b] = hbm.run(extract_dir, subckt, s, cs, l_esd, out, b[-2:], short, workers,
                                  l_esd_source=l_src)
            elif b == "ramp":
                docs[b] = ramp.run(extract_dir, subckt, s, cs, l_esd, out, short, workers, l_esd_source=l_src)
            elif b == "leakage":
                docs[b] = leakage.run(extract_dir, subckt, s, cs, l_esd, out, workers, short, l_esd_source=l_src)
            else:
                errors[b] = f"unknown bench {b}"
        except Exception as e:  # noqa: BLE001
            errors[b] = f"{type(e).__name__}: {e}"
    if "sharing" in benches:
        # after hbm_ps and hbm_ns, whatever the order asked: their results of this
        # run when they ran in it, else their files in `out`
        try:
            src = {}
            for h in ("hbm_ps", "hbm_ns"):
                if h in benches:
                    if h not in docs or h in errors:
                        raise sharing.BenchError(f"not run: the {h} bench failed")
                    src[h] = docs[h]
                else:
                    src[h] = out / f"{h}.json"
            docs["sharing"] = sharing.run(extract_dir, subckt, s, cs, out, short, workers,
                                          hbm_ps=src["hbm_ps"], hbm_ns=src["hbm_ns"])
        except Exception as e:  # noqa: BLE001
            errors["sharing"] = f"{type(e).__name__}: {e}"
    for b in benches:
        f = out / f"{b}.json"
        ef = out / f"{b}.error.txt"
        for stale in (f, ef):
            if stale.exists():
                stale.unlink()
        if b in docs and b not in errors:
            f.write_text(json.dumps(docs[b], indent=1) + "\n")
        else:
            ef.write_text(errors.get(b, "no result") + "\n")
    return docs, errors


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m ziguard.benches", description=__doc__.split("\n\n")[0])
    ap.add_argument("extract_dir", help="the extraction folder with <subckt>.<corner>.post.spice per corner "
                    "and <subckt>.tt.one_end.post.spice")
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--design-yaml", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--corners", default="tt,slow,fast")
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--benches", default=",".join(BENCHES))
    ap.add_argument("--spice-view", default=None,
                    help="the design's SPICE view (build/<design>/<design>.spice) for the tau bench")
    a = ap.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c]
    benches = tuple(b for b in a.benches.split(",") if b)
    bad = [b for b in benches if b not in BENCHES]
    if bad or not benches:
        print(f"unknown bench(es) {bad}; known: {BENCHES}", file=sys.stderr)
        return 2
    try:
        docs, errors = run_all(a.extract_dir, a.subckt, a.design_yaml, a.out, corners, a.short,
                               a.workers, benches, a.spice_view)
    except Exception as e:  # noqa: BLE001
        print(f"benches: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    for b in benches:
        if b in errors:
            print(f"{b}: FAILED: {errors[b]}", file=sys.stderr)
        else:
            for row, vals in docs[b]["rows"].items():
                print(f"{b}: {row}: " + ", ".join(f"{c} {'none' if v is None else f'{v:.4g}'}"
                                                  for c, v in vals.items()))
            if b in ("hbm_ps", "hbm_ns"):
                for line in hbm.summary_lines(docs[b]):
                    print(line)
            elif b == "tau":
                ax = docs[b]["aux"]
                print(f"tau: R {ax['r_ohm']:.5g} Ohm ({', '.join(ax['resistors'])}), C {ax['c_f']:.5g} F "
                      f"({', '.join(ax['capacitors'])}), node {ax['x_net']}")
            elif b == "ramp":
                ax = docs[b]["aux"]
                print("ramp: clamp devices peak A: " + ", ".join(f"{c} {v:.4g}" for c, v in ax["clamp_devices_peak"].items())
                      + "; at the ramp's end: " + ", ".join(f"{c} {v:.3g}" for c, v in ax["clamp_at_ramp_end"].items()))
            elif b == "leakage":
                ax = docs[b]["aux"]
                print("leakage: clamp gate V: " + ", ".join(f"{c} {v:.3g}" for c, v in ax["gate_v"].items()))
            elif b == "sharing":
                for line in sharing.summary_lines(docs[b]):
                    print(line)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
