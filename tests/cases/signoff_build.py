"""A finished sign-off build folder, made up, for the tests of the sign-off
summary (ziguard.signoff.summary) and of the figures report (ziguard.report).

`write(root, design)` writes root/<design>/ with what the sign-off stages
write: compile.json, drc/report.json, own_rules/report.json,
lvs/report.json, extract/report.json (a section per corner tt, slow, fast,
each at its own extraction corner; magic_r; crosscheck; magic_runs; devices;
paths) and the four post-layout netlists with their header lines
(tests/cases/post_corners.py), plus the GDS and SPICE views. Every row of the
summary is met on it.

The extraction pairs are literals (post_corners.FIELDS: tt typical / target /
ngspice() at 27 C, slow high_rc / max / ngspice(hrhc) at 125 C, fast low_rc /
min / ngspice(lrlc) at -40 C); tests/test_corner_pairs.py holds corners.yaml
to the same values. Each corner's figures differ from the others' (FIGS), so
a section printed under another corner's name shows.
"""
from __future__ import annotations

import copy
import json
from pathlib import Path

import post_corners

CORNERS = post_corners.CORNERS
PAIR_KEYS = ("extraction", "magic_style", "column", "wiring_temp_c")
# each corner's extraction section as the extraction writes it (wiring_temp_c a string)
PAIRS = {c: {k: post_corners.FIELDS[c][k] for k in PAIR_KEYS} for c in CORNERS}
TEMP_C = {"tt": 27.0, "slow": 125.0, "fast": -40.0}
STYLES = {c: PAIRS[c]["magic_style"] for c in CORNERS}

# per corner: PAD wiring C and ESD junction C (F), PAD C to ground (F), each
# pin net's route R per terminal and each rail's R end to end (ohm)
FIGS = {
    "tt": {"wiring_F": 4.2e-14, "junction_F": 5.32e-14, "pad_gnd_F": 3.0e-14,
           "route": {"PAD": {"$1.E": 1.5}, "VDD": {"$1.C": 0.9, "$2.S": 0.8}, "VSS": {"$1.B": 0.4}},
           "ends": {"VDD": 0.61, "VSS": 0.52}},
    "slow": {"wiring_F": 4.55e-14, "junction_F": 5.81e-14, "pad_gnd_F": 3.3e-14,
             "route": {"PAD": {"$1.E": 2.1}, "VDD": {"$1.C": 1.3, "$2.S": 1.2}, "VSS": {"$1.B": 0.6}},
             "ends": {"VDD": 0.93, "VSS": 0.77}},
    "fast": {"wiring_F": 3.85e-14, "junction_F": 4.97e-14, "pad_gnd_F": 2.7e-14,
             "route": {"PAD": {"$1.E": 1.1}, "VDD": {"$1.C": 0.66, "$2.S": 0.58}, "VSS": {"$1.B": 0.29}},
             "ends": {"VDD": 0.44, "VSS": 0.37}},
}
# Magic extresist's figures on the layout as drawn (terminals of tt's route R)
MAGIC_OHM = {"PAD": {"$1.E": 1.2}, "VDD": {"$1.C": 1.0, "$2.S": 0.7}}
R_FACTOR = 2.0
DEVICES = {"$1": {"class": "diodevdd_2kv", "terminals": {"E": "PAD", "C": "VDD", "B": "VSS"}},
           "$2": {"class": "sg13_lv_nmos", "terminals": {"S": "VDD", "G": "T", "D": "VSS", "B": "VSS"}}}
ROUTE_WHAT = ("klayout.pex RNetExtractor with the corner's stack (the process specification's {col} column "
              "at {t} C; contact R included): effective R from all of the net's pin shapes (shorted) to the "
              "device terminal's ports (shorted), every other port open")
NETLIST = ".subckt {d} PAD T VDD VSS\n.ends {d}\n"


def _network(net: str, route: dict) -> dict:
    terms = sorted(route)
    ports = ["pin:0", "pin:1"] + terms
    res = [["pin:0", "pin:1", 0.5]] + [["pin:0", t, v] for t, v in sorted(route.items())]
    return {"net": net, "ports": ports, "resistors": res, "alias": {}, "nodes": 10}


def corner_section(c: str) -> dict:
    f = FIGS[c]
    cap = {"ground_net": "VSS", "tool": "magic",
           "to_ground_F": {"PAD": f["pad_gnd_F"], "VDD": 4.0e-13, "T": 2.0e-15},
           "coupling_F": {"PAD|VDD": f["wiring_F"] - f["pad_gnd_F"]}}
    return {
        "extraction": dict(PAIRS[c]),
        "magic_style_in_ext": STYLES[c],
        "capacitance": cap,
        "pad_c": {"net": "PAD",
                  "wiring": {"net": "PAD", "total_F": f["wiring_F"], "tool": "magic",
                             "parts_F": {"PAD|VSS": f["pad_gnd_F"], "PAD|VDD": f["wiring_F"] - f["pad_gnd_F"]},
                             "what": "PAD to VSS plus every coupling involving PAD, Magic's run on the layout "
                                     "as drawn (the kit's Magic tech holds no junction C of diffusion): wiring "
                                     "and pad metal"},
                  "junction": {"total_F": f["junction_F"], "per_device_F": {"diodevdd_2kv": f["junction_F"]},
                               "count": {"diodevdd_2kv": 1}, "stripes": 1, "reverse_bias_V": 0.5,
                               "f_Hz": 2.44e9, "temp_C": TEMP_C[c],
                               "tool": "ngspice .ac on the kit's ESD models (sg13g2_esd.lib)",
                               "what": "count of ESD diodes on the net x each model's C at its PAD terminal"}},
        "networks": {net: _network(net, r) for net, r in sorted(f["route"].items())},
        "route_ohm": copy.deepcopy(f["route"]),
        "rail_end_to_end_ohm": dict(f["ends"]),
        "route_what": ROUTE_WHAT.format(col=PAIRS[c]["column"], t=PAIRS[c]["wiring_temp_c"]),
    }


def crosscheck(first: dict, second: dict, factor: float = R_FACTOR) -> dict:
    from ziguard.signoff.crosscheck import compare_tools
    return compare_tools(first, second, factor, names=("klayout.pex at tt", "Magic extresist"))


def magic_runs() -> list[dict]:
    runs = [{"what": "magic C extraction", "style": STYLES[c], "status": "ok", "exit_code": 0,
             "log": f"w/magic_c_{c}/magic_c.log"} for c in CORNERS]
    runs.append({"what": "magic extresist", "style": STYLES["tt"], "status": "ok", "exit_code": 0,
                 "log": "w/magic_r/magic_r.log"})
    return runs


def router_paths() -> dict:
    from ziguard.route import CLASS_ORDER
    cls = {k: {f"F{i}": 1.0 for i in range(2)} for k in CLASS_ORDER}
    return {"terminal_ohm": copy.deepcopy(cls), "port_ohm": copy.deepcopy(cls), "router_ohm": copy.deepcopy(cls),
            "what": "made up: equal paths"}


def extract_report() -> dict:
    return {
        "cell": "spine",
        "ports": ["PAD", "T", "VDD", "VSS"],
        "corners": {c: corner_section(c) for c in CORNERS},
        "magic_r": {"style": STYLES["tt"], "as_drawn": "ok", "figures_from": "the layout as drawn",
                    "ohm": copy.deepcopy(MAGIC_OHM)},
        "crosscheck": crosscheck(FIGS["tt"]["route"], MAGIC_OHM),
        "magic_runs": magic_runs(),
        "devices": copy.deepcopy(DEVICES),
        "paths": router_paths(),
        "notes": ["Magic's C runs read the layout as drawn: the kit's Magic tech holds no junction C of "
                  "diffusion (the ESD diode models hold the stripes' junction C)"],
    }


def magic_r_crashed(d: dict) -> None:
    """Edit an extraction report: Magic's R run on the layout as drawn crashed,
    the run on the copy without Recog.diode gave the figures."""
    crash = "crashed (signal 11, segmentation fault)"
    d["magic_runs"][-1].update(status=crash, exit_code=-11)
    d["magic_runs"].append({"what": "magic extresist", "style": STYLES["tt"], "status": "ok", "exit_code": 0,
                            "log": "w/magic_r_nodiode/magic_r.log"})
    d["magic_r"].update(as_drawn=crash, figures_from="a copy without the Recog.diode layer, for the "
                                                     "comparison of the two tools only")


def write(root: str | Path, design: str = "spine", order=("C0", "D0", "D1", "C1"), drc_total: int = 0,
          drc_verdict: str = "pass", lvs: str = "pass", own: bool = True) -> Path:
    """Write the build folder root/<design>; returns it."""
    b = Path(root) / design
    for sub in ("drc", "own_rules", "lvs", "extract"):
        (b / sub).mkdir(parents=True, exist_ok=True)
    (b / "compile.json").write_text(json.dumps({
        "order": list(order), "bbox_um": [-10.0, -5.0, 90.0, 45.0],
        "area_share": {"share": 0.4, "cells_um2": 2000.0, "bbox_um2": 5000.0}}))
    (b / "drc" / "report.json").write_text(json.dumps({"total": drc_total, "verdict": drc_verdict,
                                                       "rules_run": ["M1.b", "M3.b"]}))
    (b / "own_rules" / "report.json").write_text(json.dumps({"pass": own, "checks": [
        {"rule": "ZG.esd_stripe_area", "pass": own, "stripes": 2, "violations": []},
        {"rule": "ZG.guard_ring_closed", "pass": own, "devices": 8, "rings": 4, "declared": 4, "violations": []},
        {"rule": "ZG.pad_clear", "pass": own, "instances": 3, "stripes": 2, "stripes_reached": 2,
         "violations": []}]}))
    circ = {"layout": design, "schematic": design.upper(), "status": "Match" if lvs == "pass" else "NoMatch",
            "devices": {"layout": {"sg13_lv_nmos": 2}, "schematic": {"SG13_LV_NMOS": 2}}}
    (b / "lvs" / "report.json").write_text(json.dumps({
        "verdict": lvs, "topcell": design, "block": {"match": lvs == "pass", "circuits": [circ]},
        "wrapper": {"match": lvs == "pass", "circuits": [circ, {"layout": f"{design}_zgwrap", "status": "Match",
                                                                "devices": {"layout": {}, "schematic": {}}}]}}))
    rep = extract_report()
    rep["cell"] = design
    (b / "extract" / "report.json").write_text(json.dumps(rep, indent=1))
    post_corners.write(b / "extract", NETLIST.format(d=design), subckt=design)
    (b / f"{design}.gds").write_bytes(b"x")
    (b / f"{design}.spice").write_text("x")
    return b


def edit(b: Path, rel: str, fn) -> None:
    """Apply fn to the JSON file b/rel and write it back."""
    d = json.loads((b / rel).read_text())
    fn(d)
    (b / rel).write_text(json.dumps(d, indent=1))
