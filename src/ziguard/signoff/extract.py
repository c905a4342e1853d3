"""Parasitic extraction: Magic for C (and R where its extresist runs),
klayout.pex RNetExtractor for route R where Magic gives no figure, and the
mapping of Magic's nodes onto the nets of the kit's KLayout LVS.

Flow (`extract()`): flatten the GDS in KLayout; Magic `extract all` with
coupling caps and `ext2spice cthresh 0`; read the .ext; map each Magic node
onto an LVS net (pins by name, other nodes by probing the LVS database at the
node's point on the layer of its tile type); Magic `extresist` (retried
without the Recog.diode layer when it crashes, which the kit notes record
whenever dantenna is present); klayout.pex RNetExtractor on every net with
ports at the pin label and at each device terminal's contacts; a star of
series resistors per net (pin -> each device terminal, effective resistance
with the other terminals open). Any crash, missing output, unparsed record or
unmapped node with more than a trivial C raises ExtractError.

CLI:
  python3 -m ziguard.signoff.extract GDS --lvs-netlist X_extracted.cir \
      --lvsdb X.lvsdb --out-dir DIR --subckt NAME --ports PAD,T,VDD,VSS
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from .. import netlist as nlmod
from ..kit import Kit, get_kit
from ..stack import kit_stack
from .junction import pad_c_section
from .lvsdb import ExtractError, LvsDb, flatten_gds
from .magic import (TRIVIAL_C_F, magic_type_planes, magic_version, magic_star, map_capacitance,
                    parse_ext, run_magic_c, run_magic_r, without_esd_stripes)
from .rnet import klayout_star


def extract(gds: str | Path, lvs_netlist: str | Path, lvsdb: str | Path, out_dir: str | Path,
            subckt: str, ports: list[str], kit: Kit | None = None, ground_net: str | None = None,
            magic_r: bool = True, trivial_f: float = TRIVIAL_C_F, pad_net: str | None = None,
            pad_bias_v: float | None = None, f0_hz: float | None = None,
            compile_info: dict | None = None) -> dict:
    """Run the whole extraction and write out_dir/report.json; returns the report.
    With `pad_net` (and the pad bias and frequency) the report gains a section
    `pad_c`: that net's wiring C from Magic apart from the ESD diodes' junction C.
    With `compile_info` (the compile stage's compile.json) it gains `paths`:
    each finger's path R per class (signoff.paths), which the post-layout
    netlist uses for those terminals."""
    kit = kit or get_kit()
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    work = out / "work"
    work.mkdir(exist_ok=True)
    for f in (gds, lvs_netlist, lvsdb):
        if not Path(f).is_file():
            raise ExtractError(f"input missing: {f}")
    # the LVS netlist must parse, and hold the subcircuit and ports asked for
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
    notes: list[str] = []
    tools = {"magic": magic_version(), "klayout": db.__version__ if hasattr(db, "__version__") else "",
             "magic_rcfile": str(kit.magicrc)}
    import klayout
    tools["klayout"] = getattr(klayout, "__version__", tools["klayout"])

    flat_c, n_stripes = without_esd_stripes(flat, cell, work / "flat_magic_c.gds", kit)
    # every Magic run, with its status (ok, crashed, failed, timed out, no or
    # unreadable output), goes into the report's magic_runs
    magic_runs: list[dict] = []
    ext_path, _ = run_magic_c(flat_c, cell, work / "magic_c", kit, runs=magic_runs)
    ext = parse_ext(ext_path.read_text())
    types = magic_type_planes(kit)
    cap, cnotes, node_map = map_capacitance(ext, lvs, types, ground, trivial_f)
    notes += cnotes
    notes.append(f"Magic's C run reads a copy without the diffusion and contacts of the {n_stripes} ESD "
                 "PAD stripe(s): the kit's ESD diode models hold that junction C (DEV_A, cj0), so it is "
                 "not counted again as a parasitic")
    esd = [d for d in sc.elements if (d.model or "").startswith(("diodevdd", "diodevss"))]
    if esd and n_stripes == 0:
        raise ExtractError("the LVS netlist has ESD diodes but no ESD stripe was found to keep "
                           "out of Magic's C run")
    pad_c = None
    if pad_net is not None:
        pad_c = pad_c_section(cap, sc, kit, pad_net, pad_bias_v, f0_hz, work / "esd_junction")

    stack = kit_stack(kit)
    kfig, whynot = klayout_star(lvs, flat, stack, kit)
    mfig: dict[str, dict[str, float]] = {}
    magic_status = "not run"

    def magic_r_star(gds: Path, workdir: Path) -> dict:
        """One Magic extresist run and its star; a run that exited 0 but whose
        output could not be read is recorded so (it gave no figure)."""
        rx, rsp, _ = run_magic_r(gds, cell, workdir, kit, runs=magic_runs)
        try:
            return magic_star(rsp, rx, node_map, lvs, ext)
        except ExtractError as e:
            if magic_runs and magic_runs[-1]["status"] == "ok":
                magic_runs[-1].update(status="output unreadable", error=str(e))
            raise

    if magic_r:
        try:
            mfig = magic_r_star(flat, work / "magic_r")
            magic_status = "ran on the layout as drawn"
        except ExtractError as e:
            first = magic_runs[-1]["status"] if magic_runs else "failed"
            notes.append(f"Magic extresist on the layout as drawn failed: {e}")
            L = kit.layer("Recog.diode")
            ly = db.Layout()
            ly.read(str(flat))
            li = ly.find_layer(L.layer, L.datatype)
            if li is not None:
                ly.clear_layer(li)
                nodiode = work / "flat_no_recog_diode.gds"
                ly.write(str(nodiode))
                try:
                    mfig = magic_r_star(nodiode, work / "magic_r_nodiode")
                    magic_status = (f"ran with the Recog.diode layer removed (on the layout as drawn: "
                                    f"{first}); antenna diodes are then no devices there")
                except ExtractError as e2:
                    notes.append(f"Magic extresist without Recog.diode failed too: {e2}")
                    again = magic_runs[-1]["status"] if magic_runs else "failed"
                    magic_status = f"failed: on the layout as drawn {first}; without Recog.diode {again}"
            else:
                magic_status = f"failed: on the layout as drawn {first}; no Recog.diode layer to remove"
    resistance: dict[str, dict] = {}
    source: dict[str, dict[str, str]] = {}
    for net in sorted(set(kfig) | set(mfig)):
        for term in sorted(set(kfig.get(net, {})) | set(mfig.get(net, {}))):
            if term in mfig.get(net, {}):
                v, tool = mfig[net][term], "magic extresist"
            else:
                v, tool = kfig[net][term], "klayout.pex RNetExtractor"
            resistance.setdefault(net, {})[term] = v
            source.setdefault(net, {})[term] = tool
    for key, why in sorted(whynot.items()):
        net, term = key.split(":", 1)
        if term not in resistance.get(net, {}):
            notes.append(f"no route R for {term} on {net}: {why}; it connects without a resistor")
    why_r = ("Magic extresist where it ran and reported the terminal; klayout.pex RNetExtractor "
             "(metal and via sheet/cut resistance from the kit's ITF, ports at the pin label and "
             "at each terminal's contacts or plate) for every other terminal: Magic crashes with "
             "dantenna present and does not recognise the ESD diodes, so it has no terminal "
             "there. Substrate/well terminals (MOS bulk, resistor body tie, antenna anode) get "
             "no series R. One star per net: pin -> each device terminal, each the effective "
             "resistance with the other terminals open.")
    report = {
        "cell": cell,
        "ports": ports,
        "capacitance": cap,
        **({"pad_c": pad_c} if pad_c is not None else {}),
        "resistance": {"ohm": resistance, "tool_per_terminal": source,
                       "klayout_ohm": kfig, "magic_ohm": mfig,
                       "magic_extresist": magic_status, "why": why_r},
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
        except (KeyError, TypeError) as e:
            raise ExtractError(f"compile.json lacks {e}") from None
        report["paths"] = {**finger_paths(lvs, flat, stack, kit, inst, router), "what": PATHS_WHAT}
    for net in sorted(set(kfig) & set(mfig)):
        for term in sorted(set(kfig[net]) & set(mfig[net])):
            a, b = kfig[net][term], mfig[net][term]
            if max(a, b) > 1.0 and max(a, b) > 2 * max(min(a, b), 1e-3):
                notes.append(f"R {net}->{term}: magic {b:.3g} ohm vs klayout {a:.3g} ohm differ by more than 2x")
    (out / "report.json").write_text(json.dumps(report, indent=1))
    return report


def _device_table(lvs: "LvsDb") -> dict:
    """Each LVS device by its name in the .lvsdb: class and terminal -> net. The
    post-layout step matches these to the extracted netlist's lines, whose
    device numbers differ from the .lvsdb's."""
    out: dict[str, dict] = {}
    for dname, cls, tname, tnet, _ in lvs.terminals():
        d = out.setdefault(dname, {"class": cls, "terminals": {}})
        d["terminals"][tname] = tnet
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
                                           "R (the router's classes) and the post-layout netlist uses it")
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
        from .postlayout import build_postlayout
        cinfo = None
        if a.compile_json:
            try:
                cinfo = json.loads(Path(a.compile_json).read_text())
            except ValueError as e:
                raise ExtractError(f"cannot read {a.compile_json}: {e}") from None
        rep = extract(a.gds, a.lvs_netlist, a.lvsdb, a.out_dir, a.subckt, ports,
                      ground_net=a.ground, magic_r=not a.no_magic_r, compile_info=cinfo, **pad)
        post = Path(a.out_dir) / f"{a.subckt}.post.spice"
        build_postlayout(a.lvs_netlist, Path(a.out_dir) / "report.json", post, a.subckt, ports)
    except (ExtractError, nlmod.NetlistError, OSError) as e:
        print(f"extract: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"extract: wrote {Path(a.out_dir) / 'report.json'} and {post}")
    if "pad_c" in rep:
        w, j = rep["pad_c"]["wiring"], rep["pad_c"]["junction"]
        print(f"  {rep['pad_c']['net']}: wiring C {w['total_F'] * 1e15:.2f} fF (Magic); ESD junction C "
              f"{j['total_F'] * 1e15:.2f} fF ({j['tool']}, {j['count']})")
    if "paths" in rep:
        from .paths import summary_lines
        for line in summary_lines(rep["paths"]):
            print(f"  {line}")
    for n in rep["notes"]:
        print(f"  note: {n}")
    return 0




if __name__ == "__main__":
    sys.exit(main())
