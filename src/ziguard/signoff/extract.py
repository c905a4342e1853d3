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
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse.linalg import spsolve

from .. import netlist as nlmod
from ..kit import Kit, get_kit

EPS0_F_PER_UM = 8.8541878128e-18
MAGIC_TIMEOUT_S = 600
TRIVIAL_C_F = 1e-17           # an unmapped Magic node above 0.01 fF is a failure
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]   # VIAS[i]: METALS[i] -> METALS[i+1]
# Magic planes (kit tech file) -> the kit metal whose net a tile on that plane belongs to
PLANE_METAL = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
               "metal5": "Metal5", "metal6": "TopMetal1", "metal7": "TopMetal2"}
FRONT_PLANES = {"active", "poly", "well", "dwell"}
# device terminals that connect through the substrate or a well, not a route: no series R
BULK_TERMINALS = {"sg13_lv_nmos": {"B"}, "sg13_lv_pmos": {"B"}, "sg13_hv_nmos": {"B"},
                  "sg13_hv_pmos": {"B"}, "rppd": {"rppd_sub"}, "rsil": {"rsil_sub"},
                  "rhigh": {"rhigh_sub"}, "dantenna": {"A"}, "dpantenna": {"C"}}

# the same, by pin position in the models' (and Magic's) subcircuit pin order
MAGIC_BULK_PINS = {"sg13_lv_nmos": {3}, "sg13_lv_pmos": {3}, "sg13_hv_nmos": {3}, "sg13_hv_pmos": {3},
                   "rppd": {2}, "rsil": {2}, "rhigh": {2}, "dantenna": {0}, "dpantenna": {1}}


class ExtractError(RuntimeError):
    """Extraction cannot give a trustworthy figure."""


# ---------------------------------------------------------------- GDS ----
def flatten_gds(gds: str | Path, out: str | Path, cell: str | None = None) -> str:
    """Write a flat copy of `cell` (default: the single top cell); return its name."""
    ly = db.Layout()
    ly.read(str(gds))
    if cell:
        top = ly.cell(cell)
        if top is None:
            raise ExtractError(f"{gds}: no cell {cell!r}")
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise ExtractError(f"{gds}: {len(tops)} top cells; name one")
        top = tops[0]
    top.flatten(-1, True)
    keep = top.cell_index()
    for c in [c.cell_index() for c in ly.each_cell() if c.cell_index() != keep]:
        if ly.is_valid_cell_index(c):
            ly.delete_cell(c)
    ly.write(str(out))
    return top.name


# ------------------------------------------------------------- Magic -----
def _magic(kit: Kit, workdir: Path, script: str, timeout: int) -> subprocess.CompletedProcess:
    exe = shutil.which("magic")
    if not exe:
        raise ExtractError("magic is not installed")
    if not kit.magicrc.is_file():
        raise ExtractError(f"kit magicrc missing: {kit.magicrc}")
    (workdir / "run.tcl").write_text(script)
    try:
        return subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), "run.tcl"],
                              cwd=workdir, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise ExtractError(f"magic timed out after {timeout} s in {workdir}") from e


def magic_version() -> str:
    exe = shutil.which("magic")
    if not exe:
        raise ExtractError("magic is not installed")
    r = subprocess.run([exe, "--version"], capture_output=True, text=True, timeout=30)
    return r.stdout.strip() or r.stderr.strip()


def without_esd_stripes(flat_gds: Path, cell: str, out: Path, kit: Kit) -> tuple[Path, int]:
    """A copy for Magic's C run with the ESD diodes' PAD stripes' diffusion and
    contacts removed. Magic does not know the ESD diodes, so it would count the
    stripe's junction C as a parasitic of PAD, while the kit's diode model
    holds that junction C already (DEV_A, cj0). The metal over the stripe stays."""
    from .own_rules import _Flat, _stripes
    f = _Flat(flat_gds, kit, cell)
    stripes = db.Region()
    for _form, poly, _holders in _stripes(f):
        stripes.insert(poly)
    ly = f.layout
    for name in ("Activ", "Cont", "pSD", "nSD"):
        li = kit.layer(name)
        idx = ly.find_layer(li.layer, li.datatype)
        if idx is None:
            continue
        r = db.Region(f.top.shapes(idx)) - stripes
        f.top.shapes(idx).clear()
        f.top.shapes(idx).insert(r)
    ly.write(str(out))
    return out, stripes.count()


def magic_run_status(returncode: int | None) -> str:
    """A Magic run's status from its exit code: "ok" (0), "timed out" (None),
    "crashed (signal N[, name])" for a death by signal (negative code, or
    128 + N from a shell), "failed (exit N)" for any other code."""
    import signal
    if returncode is None:
        return "timed out"
    if returncode == 0:
        return "ok"
    sig = -returncode if returncode < 0 else (returncode - 128 if 128 < returncode < 160 else None)
    if sig:
        try:
            name = signal.Signals(sig).name
        except ValueError:
            name = ""
        names = {"SIGSEGV": "segmentation fault", "SIGABRT": "abort", "SIGKILL": "killed",
                 "SIGBUS": "bus error"}
        return f"crashed (signal {sig}" + (f", {names.get(name, name)}" if name else "") + ")"
    return f"failed (exit {returncode})"


def _magic_batch(flat_gds: Path, cell: str, workdir: Path, kit: Kit, steps: str, what: str,
                 log: str, outputs: list[str], timeout: int, runs: list | None = None) -> list[Path]:
    """One Magic batch run on a copy of the flat layout: load the cell, run
    `steps`, quit. Raises when Magic exits non-zero (a crash named as such),
    times out or an expected output is missing or empty; returns the outputs'
    paths. With `runs`, appends a record of the run whatever its outcome:
    {"what", "workdir", "log", "exit_code", "status": "ok" | "crashed (...)" |
    "failed (...)" | "timed out" | "no output", "error"}."""
    workdir.mkdir(parents=True, exist_ok=True)
    rec = {"what": what, "workdir": str(workdir), "log": str(workdir / log), "exit_code": None,
           "status": "not started", "error": None}
    if runs is not None:
        runs.append(rec)
    try:
        shutil.copy(flat_gds, workdir / "flat.gds")
        script = f"gds read flat.gds\nload {cell}\nselect top cell\n{steps}\nquit -noprompt\n"
        try:
            r = _magic(kit, workdir, script, timeout)
        except ExtractError as e:
            rec["status"] = "timed out" if "timed out" in str(e) else "failed (not started)"
            raise
        rec["exit_code"] = r.returncode
        rec["status"] = magic_run_status(r.returncode)
        (workdir / log).write_text(r.stdout + r.stderr)
        if r.returncode != 0:
            raise ExtractError(f"{what} exited {r.returncode}: {rec['status']} (log {workdir / log})")
        paths = [workdir / f for f in outputs]
        for f in paths:
            if not f.is_file() or f.stat().st_size == 0:
                rec["status"] = "no output"
                raise ExtractError(f"{what} wrote no {f.name} (log {workdir / log})")
        return paths
    except Exception as e:
        rec["error"] = str(e)
        if rec["status"] in ("not started", "ok"):
            rec["status"] = f"failed ({type(e).__name__})"
        raise


def run_magic_c(flat_gds: Path, cell: str, workdir: Path, kit: Kit,
                timeout: int = MAGIC_TIMEOUT_S, runs: list | None = None) -> tuple[Path, Path]:
    """Magic C extraction with coupling caps; returns (.ext, ext2spice netlist).
    With `runs`, the run's record is appended (_magic_batch)."""
    steps = f"""extract do local
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {cell}.magic.spice"""
    ext, sp = _magic_batch(flat_gds, cell, workdir, kit, steps, "magic C extraction", "magic_c.log",
                           [f"{cell}.ext", f"{cell}.magic.spice"], timeout, runs)
    return ext, sp


def run_magic_r(flat_gds: Path, cell: str, workdir: Path, kit: Kit,
                timeout: int = MAGIC_TIMEOUT_S, runs: list | None = None) -> tuple[Path, Path, int]:
    """Magic extresist; returns (.res.ext, netlist with R, exit code). Raises on a
    crash. With `runs`, the run's record is appended (_magic_batch)."""
    steps = f"""extract do local
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {cell}.res.spice"""
    rx, sp = _magic_batch(flat_gds, cell, workdir, kit, steps, "magic extresist", "magic_r.log",
                          [f"{cell}.res.ext", f"{cell}.res.spice"], timeout, runs)
    return rx, sp, 0


# ------------------------------------------------------- .ext reading -----
@dataclass
class ExtNode:
    name: str
    c_af: float
    x: int
    y: int
    type: str


@dataclass
class ExtDevice:
    kind: str
    model: str
    names: list[str]            # quoted node names in record order


@dataclass
class ExtData:
    lscale: float               # centimicrons per Magic unit
    cscale: float
    nodes: dict[str, ExtNode]
    substrate: ExtNode | None
    caps: list[tuple[str, str, float]]
    devices: list[ExtDevice]
    equiv: list[tuple[str, str]] = field(default_factory=list)

    def point_dbu(self, n: ExtNode, dbu: float = 0.001) -> tuple[int, int]:
        f = self.lscale * 0.01 / dbu
        return int(round(n.x * f)), int(round(n.y * f))


_KNOWN_RECORDS = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters",
                  "attr", "port", "killnode", "subcap", "distance", "resist", "abstract"}


def parse_ext(text: str) -> ExtData:
    """Read a flat Magic .ext file. An unknown record raises."""
    nodes: dict[str, ExtNode] = {}
    sub = None
    caps, devs, equiv = [], [], []
    lscale = cscale = None
    for i, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        tok = _ext_tokens(s)
        rec = tok[0]
        try:
            if rec == "scale":
                cscale, lscale = float(tok[2]), float(tok[3])
            elif rec in ("node", "substrate"):
                n = ExtNode(tok[1], float(tok[3]), int(tok[4]), int(tok[5]), tok[6])
                if rec == "substrate":
                    sub = n
                nodes[n.name] = n
            elif rec == "cap":
                caps.append((tok[1], tok[2], float(tok[3])))
            elif rec == "equiv":
                equiv.append((tok[1], tok[2]))
            elif rec == "device":
                names = [t[1:-1] for t in re.findall(r'"[^"]*"', s)]
                devs.append(ExtDevice(tok[1], tok[2], names))
            elif rec in ("use", "merge"):
                raise ExtractError(f".ext line {i}: '{rec}' record: the layout was not flat")
            elif rec in ("fet",):
                raise ExtractError(f".ext line {i}: old-style fet record not handled")
            elif rec not in _KNOWN_RECORDS:
                raise ExtractError(f".ext line {i}: unknown record {rec!r}")
        except (IndexError, ValueError) as e:
            raise ExtractError(f".ext line {i}: cannot read {s[:80]!r}: {e}") from e
    if lscale is None:
        raise ExtractError(".ext has no scale record")
    if not nodes:
        raise ExtractError(".ext has no nodes")
    return ExtData(lscale, cscale, nodes, sub, caps, devs, equiv)


def _ext_tokens(s: str) -> list[str]:
    return [t[1:-1] if t.startswith('"') else t for t in re.findall(r'"[^"]*"|\S+', s)]


def magic_type_planes(kit: Kit) -> dict[str, str]:
    """Every Magic tile type name and alias of the kit's tech file -> its plane."""
    tech = kit.magicrc.parent / "ihp-sg13g2.tech"
    if not tech.is_file():
        raise ExtractError(f"kit Magic tech file missing: {tech}")
    out: dict[str, str] = {}
    inside = False
    for line in tech.read_text(errors="replace").splitlines():
        s = line.strip()
        if s == "types":
            inside = True
            continue
        if inside and s == "end":
            break
        if inside and s and not s.startswith("#"):
            plane, names = s.lstrip("-").split(None, 1)
            for n in names.split(","):
                out[n.strip()] = plane
    if not out:
        raise ExtractError(f"no types section in {tech}")
    return out


# --------------------------------------------------------- LVS database ---
class LvsDb:
    """The kit's LVS result: nets, devices, and layers found by geometry."""

    def __init__(self, lvsdb: str | Path, flat_gds: str | Path, kit: Kit, cell: str | None = None):
        self.path = Path(lvsdb)
        if not self.path.is_file():
            raise ExtractError(f"LVS database missing: {lvsdb}")
        self.l2n = db.LayoutVsSchematic()
        try:
            self.l2n.read(str(self.path))
        except Exception as e:  # noqa: BLE001
            raise ExtractError(f"cannot read {lvsdb}: {e}") from e
        nl = self.l2n.netlist()
        tops = [c for c in nl.each_circuit_top_down()]
        if not tops:
            raise ExtractError(f"{lvsdb}: empty netlist")
        self.circuit = nl.circuit_by_name(cell) if cell else tops[0]
        if self.circuit is None:
            raise ExtractError(f"{lvsdb}: no circuit {cell!r}")
        if any(True for _ in self.circuit.each_subcircuit()):
            raise ExtractError(f"{lvsdb}: the top circuit holds subcircuits; run LVS on the "
                               "flattened layout (flatten_gds) so every device is in one circuit")
        self.kit = kit
        self.conn = self._connections(self.path.read_text(errors="replace"))
        self.layers = self._identify(flat_gds)
        for _, cls, tname, _, shapes in self.terminals():
            if tname in BULK_TERMINALS.get(cls, ()):
                self.bulk_layers |= set(shapes)

    @staticmethod
    def _connections(text: str) -> dict[str, set[str]]:
        out: dict[str, set[str]] = {}
        head = text.split("\n X(", 1)[0]
        for m in re.finditer(r"^ C\(([^)]*)\)", head, re.M):
            names = m.group(1).split()
            out.setdefault(names[0], set()).update(names[1:])
        if not out:
            raise ExtractError(f"{'LVS database'}: no connectivity records")
        return out

    def _identify(self, flat_gds) -> dict[str, int]:
        g = db.Layout()
        g.read(str(flat_gds))
        gt = g.top_cells()[0]
        top = self.l2n.internal_top_cell()
        regs = {}
        for li in self.l2n.layer_indexes():
            r = db.Region(top.begin_shapes_rec(li))
            r.merge()
            if not r.is_empty():
                regs[self.l2n.layer_name(li)] = r
        found: dict[str, int] = {}
        byname = {self.l2n.layer_name(li): li for li in self.l2n.layer_indexes()}
        for name in ["Cont", *METALS, *VIAS]:
            L = self.kit.layer(name)
            r = db.Region(gt.begin_shapes_rec(g.layer(L.layer, L.datatype)))
            try:
                P = self.kit.layer(f"{name}.pin")
                r += db.Region(gt.begin_shapes_rec(g.layer(P.layer, P.datatype)))
            except Exception:  # noqa: BLE001  (no pin purpose for vias)
                pass
            r.merge()
            if r.is_empty():
                continue
            cands = [n for n, rr in regs.items() if (rr ^ r).is_empty()]
            if name in VIAS and len(cands) > 1:
                i = VIAS.index(name)
                lo, hi = found.get(METALS[i]), found.get(METALS[i + 1])
                lon = self.l2n.layer_name(lo) if lo is not None else None
                hin = self.l2n.layer_name(hi) if hi is not None else None
                cands = [c for c in cands if lon in self.conn.get(c, ()) and hin in self.conn.get(c, ())]
            if len(cands) != 1:
                raise ExtractError(f"cannot identify layer {name} in the LVS database ({cands})")
            found[name] = byname[cands[0]]
        if "Metal1" not in found or "Cont" not in found:
            raise ExtractError("LVS database has no Metal1 or Cont geometry")
        cont = self.l2n.layer_name(found["Cont"])
        stop = {self.l2n.layer_name(li) for li in found.values()}
        front, todo = set(), [cont]
        while todo:
            for n in self.conn.get(todo.pop(), set()):
                if n not in stop and n not in front:
                    front.add(n)
                    todo.append(n)
        self.front = [byname[n] for n in sorted(front) if n in byname]
        self.bulk_layers = set()
        return found

    def _front_by_area(self) -> list[int]:
        if not hasattr(self, "_front_sorted"):
            self._front_sorted = sorted(self.front, key=lambda li: self.region(li).area())
        return self._front_sorted

    def region(self, li: int) -> db.Region:
        return self.l2n.layer_by_index(li)

    def probe(self, x: int, y: int, plane: str | None) -> str | None:
        """The LVS net at (x, y) dbu on the layer(s) of a Magic plane; None if none.
        Several different nets at one point raise."""
        if plane in PLANE_METAL:
            li = self.layers.get(PLANE_METAL[plane])
            cands = [li] if li is not None else []
        elif plane in FRONT_PLANES:
            # front-end layers overlap (diffusion inside a well inside the
            # substrate): the smallest layer that holds the point names the node
            for li in self._front_by_area():
                n = self.l2n.probe_net(self.region(li), db.Point(x, y))
                if n is not None:
                    return n.expanded_name()
            return None
        else:
            cands = list(self.layers.values()) + self.front
        nets = set()
        for li in cands:
            n = self.l2n.probe_net(self.region(li), db.Point(x, y))
            if n is not None:
                nets.add(n.expanded_name())
        if len(nets) > 1:
            raise ExtractError(f"point ({x},{y}) on {plane}: several LVS nets {sorted(nets)}")
        return nets.pop() if nets else None

    def net(self, name: str) -> db.Net:
        n = self.circuit.net_by_name(name)
        if n is None:
            raise ExtractError(f"LVS has no net {name!r}")
        return n

    def net_region(self, net: db.Net, li: int) -> db.Region:
        return self.l2n.shapes_of_net(net, self.region(li), True)

    def pins(self) -> list[str]:
        return [p.name() for p in self.circuit.each_pin()]

    def terminals(self):
        """(device name, class, terminal name, net name, {layer index: Region}).

        A device that the kit's LVS combined from several drawn ones (parallel
        ESD stripes written with m=N, the gate fingers of one MOS) gets the
        terminal layers' shapes of every one of them: shapes_of_terminal gives
        the first drawn part's only; the others are each combined abstract's
        cell, placed by the device's and the abstract's transformations. Where
        one part's shapes on a layer hold several terminals (a MOS's source and
        drain diffusion), the port finder keeps only the net's own contacts."""
        ly = self.l2n.internal_layout()
        out = []
        for net in self.circuit.each_net():
            for tr in net.each_terminal():
                d = tr.device()
                shapes = {li: r.dup() for li, r in self.l2n.shapes_of_terminal(tr).items()}
                for ca in d.each_combined_abstract():
                    cell = ly.cell(ca.device_abstract.cell_index())
                    t = db.ICplxTrans(d.trans * ca.trans, ly.dbu)
                    for li in list(shapes):
                        shapes[li].insert(db.Region(cell.begin_shapes_rec(li)).transformed(t))
                out.append((d.expanded_name(), d.device_class().name, tr.terminal_def().name,
                            net.expanded_name(), shapes))
        return out


# ------------------------------------------------------ C mapping ---------
def map_capacitance(ext: ExtData, lvs: LvsDb, types: dict[str, str], ground_net: str,
                    trivial_f: float = TRIVIAL_C_F) -> tuple[dict, list[str], dict[str, str]]:
    """Magic node C and coupling onto LVS nets. Returns (section, notes, node map)."""
    notes: list[str] = []
    pins = set(lvs.pins())
    # resistor bodies: Magic node of an rsubckt record between its two terminals
    bodies: dict[str, tuple[str, str]] = {}
    for d in ext.devices:
        if d.kind == "rsubckt" and len(d.names) >= 4:
            bodies[d.names[1]] = (d.names[2], d.names[3])
    alias = {}
    for a, b in ext.equiv:
        alias[b] = a
    mapping: dict[str, str] = {}
    unmapped: list[str] = []
    for name, n in ext.nodes.items():
        if name in bodies:
            continue
        if name in pins:
            mapping[name] = name
            continue
        if ext.substrate is not None and name == ext.substrate.name:
            if name in pins and name != ground_net:
                raise ExtractError(f"Magic's substrate node is pin {name}, not the ground net {ground_net}")
            mapping[name] = ground_net
            continue
        x, y = ext.point_dbu(n)
        plane = types.get(n.type)
        if plane is None:
            raise ExtractError(f"Magic node {name}: tile type {n.type!r} not in the kit's tech file")
        got = lvs.probe(x + 2, y + 2, plane)
        if got is None:
            unmapped.append(name)
        else:
            mapping[name] = got

    def net_of(magic_name: str) -> list[tuple[str, float]]:
        """LVS net(s) and weight for a Magic node name; resistor bodies split half/half."""
        magic_name = alias.get(magic_name, magic_name)
        if magic_name in bodies:
            a, b = bodies[magic_name]
            return [(mapping.get(a, "?" + a), 0.5), (mapping.get(b, "?" + b), 0.5)]
        return [(mapping.get(magic_name, "?" + magic_name), 1.0)]

    scale = ext.cscale * 1e-18     # .ext capacitance unit: attofarads x cscale
    ground: dict[str, float] = {}
    coupling: dict[str, float] = {}
    lost = 0.0
    sub_name = ext.substrate.name if ext.substrate else None
    for name, n in ext.nodes.items():
        if name == sub_name:
            continue
        c = n.c_af * scale
        for net, w in net_of(name):
            if net.startswith("?"):
                if c * w > trivial_f:
                    raise ExtractError(f"Magic node {name} ({c * 1e15:.4g} fF) maps onto no LVS net")
                lost += c * w
                continue
            if net != ground_net:
                ground[net] = ground.get(net, 0.0) + c * w
    for a, b, caf in ext.caps:
        c = caf * scale
        for na, wa in net_of(a):
            for nb, wb in net_of(b):
                cc = c * wa * wb
                if na.startswith("?") or nb.startswith("?"):
                    if cc > trivial_f:
                        raise ExtractError(f"coupling {a}-{b} ({cc * 1e15:.4g} fF) maps onto no LVS net")
                    lost += cc
                    continue
                if na == nb:
                    continue
                if nb == ground_net:
                    ground[na] = ground.get(na, 0.0) + cc
                elif na == ground_net:
                    ground[nb] = ground.get(nb, 0.0) + cc
                else:
                    key = "|".join(sorted((na, nb)))
                    coupling[key] = coupling.get(key, 0.0) + cc
    if unmapped:
        notes.append(f"Magic nodes on no LVS net, each below {trivial_f * 1e15:g} fF, dropped: "
                     f"{sorted(unmapped)} ({lost * 1e15:.4g} fF in all)")
    if bodies:
        notes.append("Magic resistor-body nodes (the rppd body) have their C split half to each "
                     f"resistor terminal: {sorted(bodies)}")
    section = {"ground_net": ground_net,
               "to_ground_F": {k: ground[k] for k in sorted(ground)},
               "coupling_F": {k: coupling[k] for k in sorted(coupling)},
               "tool": "magic",
               "method": "extract all with coupling caps; ext2spice cthresh 0; node C to the "
                         f"substrate node ({sub_name}) taken as C to {ground_net}"}
    return section, notes, {**mapping, **{b: "body" for b in bodies}}


# ------------------------------------------------------ R: effective ------
def r_eff(edges: list[tuple[object, object, float]], src: set, dst: set) -> float:
    """Effective resistance between node sets src and dst (each set shorted), other nodes open."""
    if src & dst:
        return 0.0
    idx: dict = {}

    def node(n):
        if n in src:
            n = "__src__"
        elif n in dst:
            n = "__dst__"
        return idx.setdefault(n, len(idx))

    e = [(node(a), node(b), r) for a, b, r in edges]
    s, t = idx.get("__src__"), idx.get("__dst__")
    if s is None or t is None:
        raise ExtractError("R network does not hold both ends")
    # connected component of s
    adj: dict[int, set[int]] = {}
    for a, b, _ in e:
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)
    comp, stack = {s}, [s]
    while stack:
        for m in adj.get(stack.pop(), ()):
            if m not in comp:
                comp.add(m)
                stack.append(m)
    if t not in comp:
        raise ExtractError("R network: the terminal is not connected to the pin")
    order = sorted(comp)
    pos = {n: i for i, n in enumerate(order)}
    # sparse nodal analysis: the node t grounded, 1 A into s; R = v(s)
    rows, cols, vals = [], [], []
    for a, b, r in e:
        if a in pos and b in pos and a != b:
            g = 1.0 / max(r, 1e-9)
            ia, ib = pos[a], pos[b]
            rows += [ia, ib, ia, ib]
            cols += [ia, ib, ib, ia]
            vals += [g, g, -g, -g]
    n = len(order)
    G = sparse.csc_matrix((vals, (rows, cols)), shape=(n, n))
    keep = np.array([i for i in range(n) if order[i] != t])
    Gr = G[keep][:, keep].tocsc()
    I = np.zeros(len(keep))
    k = int(np.searchsorted(keep, pos[s]))
    I[k] = 1.0
    v = spsolve(Gr, I)
    if not np.all(np.isfinite(v)):
        raise ExtractError("R network: singular conductance matrix")
    return float(v[k])


# ------------------------------------------------------ R: Magic ----------
def magic_star(res_spice: Path, res_ext: Path, node_map: dict[str, str], lvs: LvsDb,
               ext: ExtData) -> dict[str, dict[str, float]]:
    """Star R per LVS net from Magic's extresist network: pin node -> each terminal node."""
    net = nlmod.parse(res_spice.read_text())
    sc = next(iter(net.subckts.values()))
    pos: dict[str, tuple[int, int]] = {}
    f = ext.lscale * 0.01 / 0.001
    for line in res_ext.read_text().splitlines():
        t = _ext_tokens(line.strip()) if line.strip() else []
        if t and t[0] == "rnode":
            pos[t[1]] = (int(round(int(t[4]) * f)), int(round(int(t[5]) * f)))
    edges: dict[str, list] = {}
    for el in sc.elements:
        if el.kind == "R" and el.model is None:
            base = el.nodes[0].split(".")[0]
            edges.setdefault(base, []).append((el.nodes[0], el.nodes[1], nlmod.value(el.value)))
    terms = lvs.terminals()
    found: dict[str, list[tuple[str, str]]] = {}      # magic base net -> [(node, lvs terminal)]
    for el in sc.elements:
        if el.kind != "X":
            continue
        bulk = MAGIC_BULK_PINS.get(el.model or "", set())
        for k, node in enumerate(el.nodes):
            if "." not in node or k in bulk:
                continue
            base = node.split(".")[0]
            lnet = node_map.get(base)
            if lnet is None or lnet == "body" or base not in edges:
                continue
            if node not in pos:
                raise ExtractError(f"Magic terminal node {node} has no position in {res_ext.name}")
            x, y = pos[node]
            best, bd = None, None
            for dname, cls, tname, tnet, shapes in terms:
                if tnet != lnet or cls != el.model or tname in BULK_TERMINALS.get(cls, ()):
                    continue
                dist = min(_dist(r, x, y) for r in shapes.values())
                if bd is None or dist < bd:
                    best, bd = f"{dname}.{tname}", dist
            if best is not None:      # None: a bulk terminal
                found.setdefault(base, []).append((node, best))
    out: dict[str, dict[str, float]] = {}
    for base, lst in found.items():
        nodes = {a for a, _, _ in edges[base]} | {b for _, b, _ in edges[base]}
        center = base if base in nodes else lst[0][0]
        lnet = node_map[base]
        # a terminal Magic splits in several places (a multi-finger device's
        # source strips) is one terminal: its Magic nodes are shorted together
        by_key: dict[str, set[str]] = {}
        for node, key in lst:
            by_key.setdefault(key, set()).add(node)
        for key, tnodes in by_key.items():
            out.setdefault(lnet, {})[key] = r_eff(edges[base], {center}, tnodes)
    return out


def _dist(r: db.Region, x: int, y: int) -> float:
    b = r.bbox()
    dx = max(b.left - x, 0, x - b.right)
    dy = max(b.bottom - y, 0, y - b.top)
    return math.hypot(dx, dy)


# ------------------------------------------------------ R: KLayout --------
@dataclass(frozen=True)
class Stack:
    """Layer heights (kit 2.5D view) and sheet/via resistance (kit ITF file)."""
    z: dict[str, tuple[float, float]]        # name -> (zstart um, height um)
    rsq: dict[str, float]                    # conductor -> ohm/sq
    via_r: dict[str, float]                  # via -> ohm per cut
    via_area: dict[str, float]               # via -> um2 per cut
    er: float


def kit_stack(kit: Kit) -> Stack:
    d25 = kit.klayout / "tech" / "d25" / "sg13g2_beol.lyd25"
    itf = kit.tech / "parasitics" / "itf" / "sg13g2_typ.itf"
    for f in (d25, itf):
        if not f.is_file():
            raise ExtractError(f"kit file missing: {f}")
    z = {m.group(1): (float(m.group(2)), float(m.group(3))) for m in re.finditer(
        r'z\(\s*\w+\s*,\s*name:\s*"([^"]+)"\s*,\s*zstart:\s*([\d.]+)\s*,\s*height:\s*([\d.]+)',
        d25.read_text())}
    t = itf.read_text()
    rsq = {m.group(1): float(m.group(2)) for m in re.finditer(
        r"CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ=([\d.eE+-]+)", t)}
    via_r, via_a = {}, {}
    for m in re.finditer(r"VIA\s+(\w+)\s*\{([^}]*)\}", t):
        a = re.search(r"AREA=([\d.eE+-]+)", m.group(2))
        r = re.search(r"RPV=([\d.eE+-]+)", m.group(2))
        if a and r:
            via_r[m.group(1)] = float(r.group(1))
            via_a[m.group(1)] = float(a.group(1))
    ers = [float(x) for x in re.findall(r"DIELECTRIC\s+ox\w*\s*\{[^}]*ER=([\d.]+)", t)]
    if not z or not rsq or not via_r or not ers:
        raise ExtractError("cannot read the layer stack from the kit's d25/ITF files")
    if len(set(ers)) != 1:
        raise ExtractError(f"oxide permittivities differ in the ITF ({sorted(set(ers))})")
    for n in METALS:
        if n not in z or n not in rsq:
            raise ExtractError(f"layer stack lacks {n}")
    return Stack(z, rsq, via_r, via_a, ers[0])


def rx_tech(stack: Stack):
    """klayout.pex's technology for the metal stack: each metal a conductor
    (sheet R, square counting), each via a cut between its two metals (R per
    cut times its area). Returns (tech, {layer name: its id in the tech})."""
    import klayout.pex as pex
    tech = pex.RExtractorTech()
    lid = {n: i for i, n in enumerate(METALS + VIAS, start=1)}
    for m in METALS:
        c = pex.RExtractorTechConductor()
        c.layer, c.resistance = lid[m], stack.rsq[m]
        c.algorithm = pex.Algorithm.SquareCounting
        tech.add_conductor(c)
    for i, v in enumerate(VIAS):
        tv = pex.RExtractorTechVia()
        tv.cut_layer, tv.bottom_conductor, tv.top_conductor = lid[v], lid[METALS[i]], lid[METALS[i + 1]]
        tv.resistance = stack.via_r[v] * stack.via_area[v]     # ohm * um2
        tech.add_via(tv)
    return tech, lid


def net_geo(lvs: LvsDb, netobj, lid: dict) -> dict:
    """The net's metals and vias as the kit's LVS found them, merged, by their
    id in rx_tech's technology."""
    geo = {}
    for n in METALS + VIAS:
        if n in lvs.layers:
            r = lvs.net_region(netobj, lvs.layers[n])
            if not r.is_empty():
                geo[lid[n]] = r.merged()
    return geo


def klayout_star(lvs: LvsDb, flat_gds: Path, stack: Stack, kit: Kit,
                 nets: list[str] | None = None) -> tuple[dict, dict[str, str]]:
    """Star R per net with klayout.pex RNetExtractor: ports at the pin label and at the
    contacts (or plate) of each device terminal. Returns (figures, why-not notes)."""
    import klayout.pex as pex
    tech, lid = rx_tech(stack)
    labels = _labels(flat_gds, kit)
    terms = lvs.terminals()
    figures: dict[str, dict[str, float]] = {}
    whynot: dict[str, str] = {}
    cont_li = lvs.layers["Cont"]
    for netobj in lvs.circuit.each_net():
        name = netobj.expanded_name()
        if nets is not None and name not in nets:
            continue
        geo = net_geo(lvs, netobj, lid)
        if lid["Metal1"] not in geo and not geo:
            continue
        cont = lvs.net_region(netobj, cont_li)
        ports: list[tuple[str, int, list[db.Polygon]]] = []
        for dname, cls, tname, tnet, shapes in terms:
            if tnet != name or tname in BULK_TERMINALS.get(cls, ()):
                continue
            key = f"{dname}.{tname}"
            tr = db.Region()
            for r in shapes.values():
                tr += r
            polys, layer = _terminal_port(lvs, netobj, tr, cont, geo, lid, set(shapes),
                                          tname.lower().endswith("top"))
            if not polys:
                whynot[f"{name}:{key}"] = "no contact or plate of the terminal found on the net"
                continue
            ports.append((key, layer, polys))
        if not ports:
            continue
        pin = [(m, p) for (lab, m, p) in labels if lab == name]
        vports: dict[int, list[db.Point]] = {}
        pports: dict[int, list[db.Polygon]] = {}
        tags: dict[tuple[str, int, int], str] = {}
        if pin:
            m, p = pin[0]
            if lid[m] not in geo or not geo[lid[m]].interacting(db.Region(db.Box(p, p).enlarged(1, 1))).count():
                raise ExtractError(f"pin label {name} is not on its net's {m}")
            vports.setdefault(lid[m], []).append(p)
            tags[("v", lid[m], 0)] = "__pin__"
            center = "__pin__"
        else:
            center = ports[0][0]
        for key, layer, polys in ports:
            for poly in polys:
                lst = pports.setdefault(layer, [])
                tags[("p", layer, len(lst))] = key
                lst.append(poly)
        rx = pex.RNetExtractor(0.001)
        nw = rx.extract(tech, geo, vports, pports)
        edges, groups = [], {}
        for e in nw.each_element():
            edges.append((e.a().object_id(), e.b().object_id(), e.resistance()))
        for nd in nw.each_node():
            t = nd.type()
            if t == pex.RNodeType.VertexPort:
                tag = tags.get(("v", nd.layer(), nd.port_index()))
            elif t == pex.RNodeType.PolygonPort:
                tag = tags.get(("p", nd.layer(), nd.port_index()))
            else:
                continue
            if tag:
                groups.setdefault(tag, set()).add(nd.object_id())
        if center not in groups:
            raise ExtractError(f"RNetExtractor gave no node for the centre of net {name}")
        for key, _, _ in ports:
            if key == center:
                figures.setdefault(name, {})[key] = 0.0
                continue
            if key not in groups:
                raise ExtractError(f"RNetExtractor gave no node for {key} on net {name}")
            try:
                figures.setdefault(name, {})[key] = r_eff(edges, groups[center], groups[key])
            except ExtractError as e:
                raise ExtractError(f"net {name}, terminal {key}: {e}") from None
    return figures, whynot


def _terminal_port(lvs: LvsDb, net, tr: db.Region, cont: db.Region, geo: dict, lid: dict,
                   tr_layers: set[int], top_plate: bool):
    """Polygons where a device terminal enters the metal stack: its plate on a metal
    (MIM plates), else the net's contacts on the terminal's diffusion/poly island."""
    if not any(li in lvs.front for li in tr_layers):
        # a plate terminal (MIM): the top plate on the highest metal over it, the bottom on the lowest
        for m in (reversed(METALS) if top_plate else METALS):
            r = geo.get(lid[m])
            if r is not None:
                hit = r & tr
                if not hit.is_empty():
                    return _polys(hit.decompose_convex()), lid[m]
        return [], 0
    # the terminal's own island, then one step along the LVS connectivity (the rppd
    # head slab -> its poly head), never through substrate or well layers
    grown = tr.sized(1)
    c = db.Region()
    island = db.Region()
    for li in tr_layers:
        island += lvs.net_region(net, li).interacting(grown)
    c = cont.interacting(island)
    if c.is_empty():
        names = {lvs.l2n.layer_name(li) for li in tr_layers}
        near = set()
        for n in names:
            near |= lvs.conn.get(n, set())
        idx = {lvs.l2n.layer_name(li): li for li in lvs.l2n.layer_indexes()}
        for n in sorted(near - names):
            li = idx.get(n)
            if li is None or li in lvs.bulk_layers or li not in lvs.front:
                continue
            island += lvs.net_region(net, li).interacting(grown)
        c = cont.interacting(island)
    m1 = geo.get(lid["Metal1"])
    if c.is_empty() or m1 is None:
        return [], 0
    return _polys((c & m1).each()), lid["Metal1"]


def _polys(items) -> list[db.Polygon]:
    out = []
    for p in items:
        if isinstance(p, db.Polygon):
            out.append(p)
        elif isinstance(p, db.Shape):
            out.append(p.polygon)
        elif isinstance(p, db.SimplePolygon):
            out.append(db.Polygon(p))
        else:
            raise ExtractError(f"unexpected port geometry {type(p).__name__}")
    return out


def _labels(flat_gds: Path, kit: Kit) -> list[tuple[str, str, db.Point]]:
    ly = db.Layout()
    ly.read(str(flat_gds))
    top = ly.top_cells()[0]
    out = []
    for m in METALS:
        L = kit.pin_text_layer(m)
        li = ly.find_layer(L.layer, L.datatype)
        if li is None:
            continue
        for s in top.each_shape(li):
            if s.is_text():
                out.append((s.text_string, m, s.text_pos))
    return out


# ------------------------------------------------------ hand estimates ----
def wire_cap_estimate(stack: Stack, layer: str, w_um: float, l_um: float) -> dict:
    """C of a lone straight wire over the substrate: parallel plate plus fringe
    (Sakurai-Tamaru line over a ground plane), height and thickness from the kit's
    2.5D stack, permittivity from the kit's ITF."""
    h, t = stack.z[layer]
    eps = stack.er * EPS0_F_PER_UM
    pp = eps * w_um * l_um / h
    st = eps * l_um * (1.15 * (w_um / h) + 2.80 * (t / h) ** 0.222)
    return {"parallel_plate_F": pp, "with_fringe_F": st, "h_um": h, "t_um": t, "er": stack.er}


def wire_res_estimate(stack: Stack, layer: str, w_um: float, l_um: float) -> float:
    return stack.rsq[layer] * l_um / w_um


def check_ratio(name: str, got: float, expect: float, factor: float) -> float:
    """got/expect must lie within [1/factor, factor]; a zero or NaN fails."""
    if not (got > 0 and expect > 0) or math.isnan(got) or math.isnan(expect):
        raise ExtractError(f"{name}: cannot compare {got} with {expect}")
    r = got / expect
    if not (1.0 / factor <= r <= factor):
        raise ExtractError(f"{name}: {got:.4g} vs estimate {expect:.4g} (ratio {r:.3g}, "
                           f"allowed {1 / factor:.3g}..{factor:.3g})")
    return r


# ------------------------------------------------------ PAD: wiring C vs junction C
ESD_STRIPES = {"diodevdd_2kv": 1, "diodevss_2kv": 1, "diodevdd_4kv": 2, "diodevss_4kv": 2}


def pad_wiring_c(cap: dict, net: str = "PAD") -> dict:
    """The `net`'s total C from Magic's mapped C section: its C to the ground net
    plus every coupling C that involves it. Magic's run omits the ESD stripes'
    diffusion, so this is the wiring and pad metal. A section without `net`
    (no figure to ground) or with a figure that is no finite number fails."""
    try:
        ground = cap["to_ground_F"]
        coupling = cap["coupling_F"]
        gnet = cap["ground_net"]
    except (KeyError, TypeError) as e:
        raise ExtractError(f"capacitance section lacks {e}") from None
    if net not in ground:
        raise ExtractError(f"Magic's C section has no figure for net {net}")
    terms: dict[str, float] = {f"{net}|{gnet}": ground[net]}
    for pair, c in coupling.items():
        ends = pair.split("|")
        if len(ends) != 2:
            raise ExtractError(f"coupling key {pair!r} is not two nets")
        if net in ends:
            terms[pair] = c
    for k, c in terms.items():
        if not isinstance(c, (int, float)) or isinstance(c, bool) or not math.isfinite(c) or c < 0:
            raise ExtractError(f"C {k} = {c!r} is not a finite, non-negative number")
    return {"net": net, "total_F": sum(terms.values()), "parts_F": terms, "tool": "magic",
            "what": f"{net} to {gnet} plus every coupling involving {net}, Magic's run without "
                    "the ESD stripes' diffusion: wiring and pad metal"}


def esd_on_net(sc, net: str = "PAD") -> dict[str, int]:
    """ESD diodes (diodevdd/diodevss) of the LVS netlist's subcircuit whose PAD
    terminal is `net`, counted by model (the m multiplier included). The kit's
    LVS writes them in C B E order; PAD is E (the third node) for both kinds."""
    out: dict[str, int] = {}
    for el in sc.elements:
        model = (el.model or "").lower()
        if not model.startswith(("diodevdd", "diodevss")):
            continue
        if model not in ESD_STRIPES:
            raise ExtractError(f"{el.name}: ESD model {model} has no stripe count here")
        if len(el.nodes) != 3:
            raise ExtractError(f"{el.name}: {model} with {len(el.nodes)} nodes, expected 3")
        if el.nodes[2] != net:
            continue
        m = el.params.get("m", "1")
        try:
            mv = nlmod.value(m)
        except nlmod.NetlistError as e:
            raise ExtractError(f"{el.name}: multiplier {m!r}: {e}") from None
        if mv != int(mv) or mv < 1:
            raise ExtractError(f"{el.name}: multiplier {m!r} is not a positive integer")
        out[model] = out.get(model, 0) + int(mv)
    return out


def esd_junction_c(kit: Kit, models: list[str], reverse_v: float, f_hz: float, run_dir: Path) -> dict[str, float]:
    """Each ESD model's C seen at its PAD terminal, by one ngspice .ac run of one
    device of each model from the kit's sg13g2_esd.lib with its PAD junction at
    `reverse_v` reverse bias: C = Im(I_PAD) / (2 pi f)."""
    from ..benches.common import BenchError, control, echo, run_deck
    lib = kit.models / "sg13g2_esd.lib"
    if not lib.is_file():
        raise ExtractError(f"kit model file missing: {lib}")
    if not models:
        raise ExtractError("no ESD model to simulate")
    lines = [f"* ESD diodes' junction C at {reverse_v:g} V reverse bias, {f_hz:g} Hz", f".include {lib}"]
    ctl = [f"ac lin 1 {f_hz:g} {f_hz:g}"]
    keys = []
    for i, model in enumerate(sorted(models)):
        up = model.startswith("diodevdd")
        # pins VDD PAD VSS; diodevdd: PAD anode, VDD cathode; diodevss: VSS anode, PAD cathode.
        # VDD sits at the reverse bias in both, so the VSS-VDD substrate diode is reverse too.
        pad_dc = 0.0 if up else reverse_v
        lines += [f"Vzgp{i} p{i} 0 dc {pad_dc:g} ac 1", f"Vzgd{i} d{i} 0 {reverse_v:g}",
                  f"Xzg{i} d{i} p{i} 0 {model}"]
        ctl.append(echo(f"c{i}", f"imag(-i(vzgp{i})) / (2 * pi * frequency)"))
        keys.append((model, f"c{i}"))
    deck = "\n".join(lines) + "\n" + control(["op"] + ctl) + "\n"
    try:
        res = run_deck(deck, run_dir, [k for _, k in keys], kit=kit, timeout_s=120)
    except BenchError as e:
        raise ExtractError(f"ngspice run of the ESD diodes failed: {e}") from None
    out = {}
    for model, k in keys:
        c = res.values[k]
        if not (math.isfinite(c) and c > 0):
            raise ExtractError(f"ngspice gave {model} a junction C of {c!r}")
        out[model] = c
    return out


def pad_c_section(cap: dict, sc, kit: Kit, net: str, reverse_v: float, f_hz: float, run_dir: Path) -> dict:
    """The PAD net's wiring C (Magic) apart from the ESD diodes' junction C (kit model, ngspice)."""
    wiring = pad_wiring_c(cap, net)
    counts = esd_on_net(sc, net)
    if not counts:
        raise ExtractError(f"no ESD diode (diodevdd/diodevss) has its PAD terminal on net {net}")
    per = esd_junction_c(kit, list(counts), reverse_v, f_hz, run_dir)
    total = sum(per[m] * n for m, n in counts.items())
    return {
        "net": net,
        "wiring": wiring,
        "junction": {"total_F": total, "per_device_F": per, "count": counts,
                     "stripes": sum(ESD_STRIPES[m] * n for m, n in counts.items()),
                     "reverse_bias_V": reverse_v, "f_Hz": f_hz,
                     "tool": "ngspice .ac on the kit's ESD models (sg13g2_esd.lib)",
                     "what": "count of ESD diodes on the net x each model's C at its PAD terminal"},
    }


# ------------------------------------------------------ top level ---------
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



def wire_resistance_klayout(stack: Stack, layer: str, w_um: float, l_um: float) -> float:
    """klayout.pex RNetExtractor on a lone straight wire, ports across both ends."""
    import klayout.pex as pex
    from ..kit import um
    tech = pex.RExtractorTech()
    c = pex.RExtractorTechConductor()
    c.layer, c.resistance = 1, stack.rsq[layer]
    c.algorithm = pex.Algorithm.SquareCounting
    tech.add_conductor(c)
    w, l = um(w_um), um(l_um)
    geo = {1: db.Region(db.Box(0, 0, l, w))}
    ports = {1: [db.Polygon(db.Box(0, 0, 1, w)), db.Polygon(db.Box(l - 1, 0, l, w))]}
    nw = pex.RNetExtractor(0.001).extract(tech, geo, {}, ports)
    edges, g = [], {0: set(), 1: set()}
    for e in nw.each_element():
        edges.append((e.a().object_id(), e.b().object_id(), e.resistance()))
    for nd in nw.each_node():
        if nd.type() == pex.RNodeType.PolygonPort:
            g[nd.port_index()].add(nd.object_id())
    return r_eff(edges, g[0], g[1])


if __name__ == "__main__":
    sys.exit(main())
