"""Parasitic extraction at each corner's own extraction corner.

Flow (`extract()`): flatten the GDS in KLayout; read the kit's LVS database
(nets, devices, terminal shapes) and the declared pin shapes. For each corner
of corners.yaml, its extraction corner (tt: typical; slow: Magic's high-R
high-C variant, the process specification's max sheet and via R at the
corner's temperature; fast: the low-R low-C variant, min R at its
temperature):
- Magic C (`extract style ngspice(<variant>)`, coupling caps, `ext2spice
  cthresh 0`) on the layout as drawn, each Magic node mapped onto an LVS
  net; the PAD net's wiring C apart from the ESD diodes'
  junction C at the corner's temperature (signoff.junction);
- every net's R network, klayout.pex RNetExtractor with that corner's stack
  (ziguard.stack.corner_stack), reduced onto its pin shapes and device
  terminals (signoff.rnet); the route R of each terminal from its net's pin
  shapes and each rail's R from end to end.
Magic extresist runs once, at the typical style, on the layout as drawn; its
end is recorded (a crash is a crash: row magic_r_as_drawn). Where it crashes,
a run without the Recog.diode layer gives Magic's figures for the comparison
of the two tools only. Both tools' R of each terminal is taken from the
net's pin shapes (signoff.crosscheck compares them). The router's finger
paths (signoff.paths) come from the typical stack. Any crash of a step that
gives a figure, a missing output, an unparsed record or an unmapped node
with more than a trivial C raises ExtractError.

CLI:
  python3 -m ziguard.signoff.extract GDS --lvs-report lvs/report.json --out-dir DIR \
      --subckt NAME --ports PAD,T,VDD,VSS [--spec designs/NAME.yaml] [--compile-json compile.json]
writes DIR/report.json and, for each corner C, DIR/NAME.C.post.spice, and
DIR/NAME.tt.one_end.post.spice (the supply joined at one end of each rail).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import klayout.db as db

from .. import netlist as nlmod
from ..corners import Corner, CornerError, ExtractionCorner, load_corners, load_extraction_corners
from ..kit import Kit, KitError, get_kit
from ..stack import corner_stack, kit_stack
from .crosscheck import R_TOOLS_FACTOR, compare_tools
from .junction import pad_c_section
from .lvsdb import ExtractError, LvsDb, flatten_gds, pin_shapes
from .magic import (DSUBCKT_NOTE, TRIVIAL_C_F, magic_pin_r, magic_type_planes, magic_version,
                    map_capacitance, parse_ext, run_magic_c, run_magic_r)
from .rnet import Network, net_networks

MAGIC_R_STYLE = "ngspice()"      # Magic's R run: the typical variant, compared with the second tool's typical
ONE_END = "tt"                   # the corner whose one-end-fed netlist is written (a sensitivity)


def ext_style(text: str) -> str:
    """The `style` record of a Magic .ext file; none raises."""
    m = re.search(r"^style\s+(\S+)\s*$", text, re.M)
    if not m:
        raise ExtractError(".ext has no style record")
    return m.group(1)


def _corner_section(kit: Kit, corner: Corner, ec: ExtractionCorner, cap: dict, networks: dict[str, Network],
                    pad_c: dict | None, style_seen: str) -> dict:
    """One corner's section of the report: its extraction corner, Magic's C,
    the PAD C split, each net's network, each terminal's route R from its
    net's pin shapes and each multi-pin net's R between its first and last
    pin (a rail end to end)."""
    route: dict[str, dict[str, float]] = {}
    ends: dict[str, float] = {}
    for net, nw in networks.items():
        pins = nw.pins()
        if not pins:
            continue
        seen = set()
        for k in nw.ports + list(nw.alias):
            if k.startswith("pin:"):
                continue
            term = k.split("@", 1)[0]
            if term in seen:
                continue
            seen.add(term)
            route.setdefault(net, {})[term] = nw.r(pins, nw.of_terminal(term))
        if len(pins) > 1:
            ends[net] = nw.r([pins[0]], [pins[-1]])
    return {
        "extraction": {"extraction": ec.name, "magic_style": ec.magic_style, "column": ec.column,
                       "wiring_temp_c": f"{corner.temp_c:g}"},
        "magic_style_in_ext": style_seen,
        "capacitance": cap,
        **({"pad_c": pad_c} if pad_c is not None else {}),
        "networks": {net: nw.as_dict() for net, nw in sorted(networks.items())},
        "route_ohm": route,
        "rail_end_to_end_ohm": ends,
        "route_what": "klayout.pex RNetExtractor with the corner's stack (the process specification's "
                      f"{ec.column} column at {corner.temp_c:g} C; contact R included): effective R from "
                      "all of the net's pin shapes (shorted) to the device terminal's ports (shorted), "
                      "every other port open",
    }


def extract(gds: str | Path, lvs_netlist: str | Path, lvsdb: str | Path, out_dir: str | Path,
            subckt: str, ports: list[str], kit: Kit | None = None, ground_net: str | None = None,
            magic_r: bool = True, trivial_f: float = TRIVIAL_C_F, pad_net: str | None = None,
            pad_bias_v: float | None = None, f0_hz: float | None = None,
            compile_info: dict | None = None, corners: dict[str, Corner] | None = None,
            extraction_corners: dict[str, ExtractionCorner] | None = None) -> dict:
    """Run the whole extraction and write out_dir/report.json; returns the report.
    `corners` (default: corners.yaml) each get a section under `corners`.
    With `pad_net` (and the pad bias and frequency) each corner gains `pad_c`:
    that net's wiring C from Magic apart from the ESD diodes' junction C.
    With `compile_info` (the compile stage's compile.json) the report gains
    `paths` (signoff.paths, the router's row) and the ESD devices that the
    kit's LVS combined across fingers are split by finger."""
    kit = kit or get_kit()
    try:
        corners = corners if corners is not None else load_corners()
        extraction_corners = extraction_corners if extraction_corners is not None else load_extraction_corners()
    except CornerError as e:
        raise ExtractError(f"corners: {e}") from None
    for c in corners.values():
        if c.extraction not in extraction_corners:
            raise ExtractError(f"corner {c.name}: unknown extraction corner {c.extraction!r}")
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    work = out / "work"
    work.mkdir(exist_ok=True)
    for f in (gds, lvs_netlist, lvsdb):
        if not Path(f).is_file():
            raise ExtractError(f"input missing: {f}")
    lvs_nl = nlmod.parse(Path(lvs_netlist).read_text())
    sc = lvs_nl.subckt(subckt)
    missing = [p for p in ports if p not in sc.ports]
    if missing:
        raise ExtractError(f"ports {missing} not in the LVS netlist's {subckt} ({sc.ports})")
    if pad_net is not None:
        if pad_net not in ports:
            raise ExtractError(f"pad net {pad_net} is not one of the ports {ports}")
        if pad_bias_v is None or f0_hz is None:
            raise ExtractError("the PAD C section needs the pad bias and the frequency")
    ground = ground_net or ("VSS" if "VSS" in ports else None)
    if ground is None:
        raise ExtractError("no ground net: pass ground_net (VSS is not a port)")
    flat = work / "flat.gds"
    cell = flatten_gds(gds, flat, subckt)
    lvs = LvsDb(lvsdb, flat, kit, subckt)
    pins = pin_shapes(flat, kit)
    for p in ports:
        if p not in pins:
            raise ExtractError(f"port {p} has no declared pin shape in the layout")
    notes: list[str] = []
    import klayout
    tools = {"magic": magic_version(), "klayout": getattr(klayout, "__version__", ""),
             "magic_rcfile": str(kit.magicrc)}
    instances = (compile_info or {}).get("instances")

    # Magic's C runs read the layout as drawn, ESD stripes included: the kit's
    # Magic tech gives diffusion no area or perimeter C to the substrate or a
    # well (the ESD diode models hold the stripes' junction C, DEV_A and cj0),
    # and the stripe's diffusion is what lies under its own Metal1: without
    # it, Magic would count that Metal1 against the substrate or well
    # instead of its own stripe (about 9 fF more PAD C on lna_input)
    notes.append("Magic's C runs read the layout as drawn: the kit's Magic tech holds no junction C of "
                 "diffusion (the ESD diode models hold the stripes' junction C), and each stripe's "
                 "diffusion shields its own Metal1 from the substrate or well")
    magic_runs: list[dict] = []
    types = magic_type_planes(kit)
    c_by_style: dict[str, tuple[dict, dict, str]] = {}
    sections: dict[str, dict] = {}
    unported: set[str] = set()
    splits: dict = {}
    for name, corner in corners.items():
        ec = extraction_corners[corner.extraction]
        if ec.magic_style not in c_by_style:
            wd = work / f"magic_c_{re.sub(r'[^A-Za-z0-9]', '_', ec.magic_style)}"
            ext_path, _ = run_magic_c(flat, cell, wd, kit, runs=magic_runs, style=ec.magic_style)
            magic_runs[-1]["style"] = ec.magic_style
            text = ext_path.read_text()
            seen = ext_style(text)
            if seen != ec.magic_style:
                raise ExtractError(f"Magic's C run asked for style {ec.magic_style} wrote {seen}")
            cap, cnotes, node_map = map_capacitance(parse_ext(text), lvs, types, ground, trivial_f)
            notes += [f"{ec.magic_style}: {n}" for n in cnotes]
            c_by_style[ec.magic_style] = (cap, node_map, seen)
        cap, _, seen = c_by_style[ec.magic_style]
        pad_c = None
        if pad_net is not None:
            pad_c = pad_c_section(cap, sc, kit, pad_net, pad_bias_v, f0_hz, work / f"esd_junction_{name}",
                                  corner.temp_c)
        try:
            stack = corner_stack(kit, ec.column, corner.temp_c)
        except KitError as e:
            raise ExtractError(f"corner {name}: the layer stack: {e}") from None
        networks, whynot, splits = net_networks(lvs, pins, stack, instances)
        unported |= set(whynot)
        sections[name] = _corner_section(kit, corner, ec, cap, networks, pad_c, seen)
    for key in sorted(unported):
        notes.append(f"no port for {key}: no contact or plate of the terminal found on the net; it "
                     "connects to its net's lead node without a resistor")

    # Magic's R: one run at the typical style on the layout as drawn
    magic_r_sec = {"style": MAGIC_R_STYLE, "as_drawn": "not run", "figures_from": None, "ohm": {}}
    if magic_r:
        typ_map = c_by_style.get(MAGIC_R_STYLE)
        if typ_map is None:
            raise ExtractError(f"no corner is extracted at {MAGIC_R_STYLE}, the style of Magic's R run")
        node_map = typ_map[1]
        ext_typ = parse_ext((work / f"magic_c_{re.sub(r'[^A-Za-z0-9]', '_', MAGIC_R_STYLE)}"
                             / f"{cell}.ext").read_text())

        def magic_r_from_pins(g: Path, wd: Path) -> dict:
            rx, rsp, n_dsub = run_magic_r(g, cell, wd, kit, runs=magic_runs, style=MAGIC_R_STYLE)
            if n_dsub:
                notes.append(f"{wd.name}: {DSUBCKT_NOTE} ({n_dsub} record(s))")
            try:
                return magic_pin_r(rsp, rx, node_map, lvs, ext_typ, pins)
            except ExtractError as e:
                if magic_runs and magic_runs[-1]["status"] == "ok":
                    magic_runs[-1].update(status="output unreadable", error=str(e))
                raise

        try:
            magic_r_sec["ohm"] = magic_r_from_pins(flat, work / "magic_r")
            magic_r_sec.update(as_drawn="ok", figures_from="the layout as drawn")
        except ExtractError as e:
            magic_r_sec["as_drawn"] = magic_runs[-1]["status"] if magic_runs else f"failed: {e}"
            notes.append(f"Magic extresist on the layout as drawn: {magic_r_sec['as_drawn']} ({e})")
            L = kit.layer("Recog.diode")
            ly = db.Layout()
            ly.read(str(flat))
            li = ly.find_layer(L.layer, L.datatype)
            if li is not None:
                ly.clear_layer(li)
                nodiode = work / "flat_no_recog_diode.gds"
                ly.write(str(nodiode))
                try:
                    magic_r_sec["ohm"] = magic_r_from_pins(nodiode, work / "magic_r_nodiode")
                    magic_r_sec["figures_from"] = ("a copy without the Recog.diode layer, for the "
                                                   "comparison of the two tools only")
                except ExtractError as e2:
                    notes.append(f"Magic extresist without Recog.diode failed too: {e2}")
    # the two tools from the same reference: the pin shapes, typical sheet and via R
    tt_name = next((n for n, c in corners.items() if extraction_corners[c.extraction].magic_style
                    == MAGIC_R_STYLE), None)
    if tt_name is None:
        raise ExtractError(f"no corner is extracted at {MAGIC_R_STYLE}, the style of Magic's R run")
    if magic_r_sec["ohm"]:
        kl = {net: dict(d) for net, d in sections[tt_name]["route_ohm"].items()}
        cross = compare_tools(kl, magic_r_sec["ohm"], R_TOOLS_FACTOR,
                              names=(f"klayout.pex at {tt_name}", "Magic extresist"))
    else:
        cross = {"verdict": "fail", "compared": 0, "factor": R_TOOLS_FACTOR,
                 "lines": [f"two-tool R comparison: NOT MET: nothing compared (Magic's R run: "
                           f"{magic_r_sec['as_drawn']}; no Magic figure)"]}
    report = {
        "cell": cell,
        "ports": ports,
        "corners": sections,
        "pins": {net: [[metal, list(_box(p.bbox()))] for metal, p in lst] for net, lst in sorted(pins.items())},
        "splits": splits,
        "unported": sorted(unported),
        "magic_r": magic_r_sec,
        "crosscheck": cross,
        "tools": tools,
        "magic_runs": magic_runs,
        "devices": _device_table(lvs),
        "inputs": {"gds": str(gds), "lvs_netlist": str(lvs_netlist), "lvsdb": str(lvsdb)},
        "notes": notes,
    }
    if compile_info is not None:
        from .paths import PATHS_WHAT, finger_paths
        try:
            inst, router = compile_info["instances"], compile_info["paths"]
            rails = compile_info.get("rails_um")
        except (KeyError, TypeError) as e:
            raise ExtractError(f"compile.json lacks {e}") from None
        report["paths"] = {**finger_paths(lvs, flat, kit_stack(kit), kit, inst, router, rails),
                           "what": PATHS_WHAT}
    (out / "report.json").write_text(json.dumps(report, indent=1))
    return report


def _box(b: db.Box) -> tuple[float, float, float, float]:
    return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)


def _device_table(lvs: "LvsDb") -> dict:
    """Each LVS device by its name in the .lvsdb: class and terminal -> net. The
    post-layout step matches these to the extracted netlist's lines, whose
    device numbers differ from the .lvsdb's."""
    out: dict[str, dict] = {}
    for dname, cls, tname, tnet, _ in lvs.terminals():
        d = out.setdefault(dname, {"class": cls, "terminals": {}})
        d["terminals"][tname] = tnet
    return out


def post_netlists(lvs_netlist: str | Path, report: dict, out_dir: str | Path, subckt: str,
                  ports: list[str]) -> list[Path]:
    """The post-layout netlist of each corner of the report (feed both), and
    the one-end-fed one of ONE_END; returns their paths."""
    from .postlayout import build_postlayout
    out = Path(out_dir)
    written = []
    for name in report["corners"]:
        f = out / f"{subckt}.{name}.post.spice"
        build_postlayout(lvs_netlist, report, f, subckt, ports, name, "both")
        written.append(f)
    if ONE_END not in report["corners"]:
        raise ExtractError(f"no corner {ONE_END} for the one-end-fed netlist")
    f = out / f"{subckt}.{ONE_END}.one_end.post.spice"
    build_postlayout(lvs_netlist, report, f, subckt, ports, ONE_END, "one_end")
    written.append(f)
    return written


def summary_lines(rep: dict) -> list[str]:
    """Per corner: its extraction corner, the PAD wiring C, the rails' R end to
    end; the Magic R run's end and the two tools' comparison."""
    out = []
    for name, sec in rep["corners"].items():
        e = sec["extraction"]
        line = (f"{name}: extraction {e['extraction']} (Magic {e['magic_style']}; wiring R "
                f"{e['column']} column at {e['wiring_temp_c']} C)")
        if "pad_c" in sec:
            w, j = sec["pad_c"]["wiring"], sec["pad_c"]["junction"]
            line += (f"; PAD wiring C {w['total_F'] * 1e15:.2f} fF (Magic), ESD junction C "
                     f"{j['total_F'] * 1e15:.2f} fF (ngspice, {j['temp_C']:g} C)")
        for net, r in sorted(sec["rail_end_to_end_ohm"].items()):
            line += f"; {net} rail end to end {r:.3g} ohm"
        out.append(line)
    m = rep["magic_r"]
    out.append(f"Magic extresist on the layout as drawn: {m['as_drawn']}"
               + (f"; Magic's R figures from {m['figures_from']}" if m["figures_from"] else ""))
    out += rep["crosscheck"]["lines"]
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m ziguard.signoff.extract", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("--lvs-report", help="the LVS sign-off report (JSON): gives the extracted netlist and .lvsdb")
    ap.add_argument("--lvs-netlist")
    ap.add_argument("--lvsdb")
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--ports", required=True, help="comma-separated, in subcircuit order")
    ap.add_argument("--ground", default=None, help="net for C to substrate (default VSS)")
    ap.add_argument("--no-magic-r", action="store_true", help="skip Magic extresist (said in the report)")
    ap.add_argument("--compile-json", help="the compile stage's compile.json: adds each finger's path "
                                           "R (the router's classes) and splits the ESD devices by finger")
    ap.add_argument("--spec", help="the design file: adds the PAD net's wiring C apart from the ESD "
                                   "diodes' junction C at its bench.pad_bias_v and bench.f0_hz")
    a = ap.parse_args(argv)
    ports = [p for p in a.ports.split(",") if p]
    pad = {}
    if a.spec:
        try:
            import yaml
            bench = (yaml.safe_load(Path(a.spec).read_text()) or {}).get("bench") or {}
            pad = {"pad_net": "PAD", "pad_bias_v": float(bench["pad_bias_v"]), "f0_hz": float(bench["f0_hz"])}
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as e:
            print(f"extract: FAIL: cannot read the pad bias and f0 from {a.spec}: {e!r}", file=sys.stderr)
            return 1
    if a.lvs_report:
        try:
            lr = json.loads(Path(a.lvs_report).read_text())
            if lr.get("verdict") != "pass":
                raise ExtractError(f"LVS report {a.lvs_report} has no passing verdict")
            a.lvs_netlist = a.lvs_netlist or lr["extracted_netlist"]
            a.lvsdb = a.lvsdb or lr["block"]["lvsdb"]
        except (OSError, ValueError, KeyError, TypeError, ExtractError) as e:
            print(f"extract: FAIL: cannot use LVS report: {e}", file=sys.stderr)
            return 1
    if not a.lvs_netlist or not a.lvsdb:
        print("extract: FAIL: need --lvs-report or both --lvs-netlist and --lvsdb", file=sys.stderr)
        return 1
    try:
        from .postlayout import PostLayoutError
        cinfo = None
        if a.compile_json:
            try:
                cinfo = json.loads(Path(a.compile_json).read_text())
            except ValueError as e:
                raise ExtractError(f"cannot read {a.compile_json}: {e}") from None
        rep = extract(a.gds, a.lvs_netlist, a.lvsdb, a.out_dir, a.subckt, ports,
                      ground_net=a.ground, magic_r=not a.no_magic_r, compile_info=cinfo, **pad)
        written = post_netlists(a.lvs_netlist, rep, a.out_dir, a.subckt, ports)
    except (ExtractError, PostLayoutError, nlmod.NetlistError, OSError) as e:
        print(f"extract: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"extract: wrote {Path(a.out_dir) / 'report.json'} and " + ", ".join(p.name for p in written))
    for line in summary_lines(rep):
        print(f"  {line}")
    if "paths" in rep:
        from .paths import summary_lines as path_lines
        for line in path_lines(rep["paths"]):
            print(f"  {line}")
    for n in rep["notes"]:
        print(f"  note: {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
