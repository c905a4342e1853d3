"""Magic on the flattened layout: its batch runs (C with coupling, extresist)
with a record of how each ended, the reader of its .ext file, the mapping
of its C onto the nets of the kit's LVS, and the route R of its extresist
network from each pin net's declared pin shapes (magic_pin_r).
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import netlist as nlmod
from ..kit import Kit
from .lvsdb import BULK_TERMINALS, ExtractError, LvsDb
from .rnet import r_eff

MAGIC_TIMEOUT_S = 600
TRIVIAL_C_F = 1e-17           # an unmapped Magic node above 0.01 fF is a failure
# the same as BULK_TERMINALS, by pin position in the models' (and Magic's) subcircuit pin order
MAGIC_BULK_PINS = {"sg13_lv_nmos": {3}, "sg13_lv_pmos": {3}, "sg13_hv_nmos": {3}, "sg13_hv_pmos": {3},
                   "rppd": {2}, "rsil": {2}, "rhigh": {2}, "dantenna": {0}, "dpantenna": {1}}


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
                timeout: int = MAGIC_TIMEOUT_S, runs: list | None = None,
                style: str = "ngspice()") -> tuple[Path, Path]:
    """Magic C extraction with coupling caps; returns (.ext, ext2spice netlist).
    With `runs`, the run's record is appended (_magic_batch)."""
    steps = f"""extract style {style}
extract do local
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {cell}.magic.spice"""
    ext, sp = _magic_batch(flat_gds, cell, workdir, kit, steps, "magic C extraction", "magic_c.log",
                           [f"{cell}.ext", f"{cell}.magic.spice"], timeout, runs)
    return ext, sp


# Magic 8.3.629's extresist reads the .ext itself (resis/ResReadExt.c,
# ResReadDevice) and takes the first node after a device record's parameters
# as the substrate, unless it is "None". Its extractor writes dsubckt records
# (the kit's dantenna, `device dsubcircuit` in ihp-sg13g2-extract.tech) with
# no substrate token, so extresist took the cathode for the substrate and the
# next token ("0", a terminal length) for a node name, found no such node and
# dereferenced NULL (SIGSEGV in ResNodeAddDevice). csubckt records (cap_cmim,
# dpantenna) carry "None" and read as meant. extresist is given a copy of the
# .ext whose dsubckt records have the "None" token; the original goes back
# before ext2spice, whose reader takes dsubckt records as written.
DSUBCKT_NOTE = ("extresist read a copy of the .ext whose dsubckt records (dantenna) carry a \"None\" "
                "substrate token (Magic 8.3.629's extresist reader takes the first node as the "
                "substrate and crashed on the record as written); ext2spice read the .ext as written")
_DSUBCKT_TCL = r"""proc zg_dsubckt_substrate {path} {
    set f [open $path r]; set lines [split [read $f] "\n"]; close $f
    set n 0; set out {}
    foreach l $lines {
        if {[string match "device dsubckt *" $l]} {
            set toks [regexp -all -inline {"[^"]*"|[^ \t]+} $l]
            set i 7
            while {$i < [llength $toks] && ([string first = [lindex $toks $i]] >= 0
                    || [string is integer -strict [lindex $toks $i]])} { incr i }
            if {$i < [llength $toks] && ([llength $toks] - $i) % 3 == 0} {
                set l [join [linsert $toks $i {"None"}] " "]
                incr n
            }
        }
        lappend out $l
    }
    set f [open $path w]; puts -nonewline $f [join $out "\n"]; close $f
    puts "zg dsubckt substrate added: $n"
}"""
_DSUBCKT_DONE = re.compile(r"^zg dsubckt substrate added: (\d+)$", re.M)


def dsubckt_records_without_substrate(ext_text: str) -> int:
    """dsubckt device records of a .ext whose node fields come in whole
    (node, length, attributes) triples, i.e. with no substrate token."""
    n = 0
    for line in ext_text.splitlines():
        if not line.startswith("device dsubckt "):
            continue
        toks = _ext_tokens(line)
        i = 7
        while i < len(toks) and ("=" in toks[i] or re.fullmatch(r"-?\d+", toks[i])):
            i += 1
        if i < len(toks) and (len(toks) - i) % 3 == 0:
            n += 1
    return n


def run_magic_r(flat_gds: Path, cell: str, workdir: Path, kit: Kit,
                timeout: int = MAGIC_TIMEOUT_S, runs: list | None = None,
                style: str = "ngspice()") -> tuple[Path, Path, int]:
    """Magic extresist on the layout as drawn; returns (.res.ext, netlist with
    R, number of dsubckt records given a "None" substrate for extresist, see
    DSUBCKT_NOTE). Raises on a crash, or when the count Magic reports differs
    from the count read back from the .ext as written. With `runs`, the run's
    record is appended (_magic_batch) with that count as "dsubckt_substrate"."""
    steps = f"""extract style {style}
extract do local
extract all
ext2sim labels on
ext2sim
{_DSUBCKT_TCL}
file copy -force {cell}.ext {cell}.ext.as_written
zg_dsubckt_substrate {cell}.ext
extresist tolerance 10
extresist all
file copy -force {cell}.ext {cell}.ext.for_extresist
file copy -force {cell}.ext.as_written {cell}.ext
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {cell}.res.spice"""
    outputs = [f"{cell}.res.ext", f"{cell}.res.spice", f"{cell}.ext.as_written"]
    rx, sp, _ = _magic_batch(flat_gds, cell, workdir, kit, steps, "magic extresist", "magic_r.log",
                             outputs, timeout, runs)
    said = _DSUBCKT_DONE.findall((workdir / "magic_r.log").read_text())
    want = dsubckt_records_without_substrate((workdir / f"{cell}.ext.as_written").read_text())
    if len(said) != 1 or int(said[0]) != want:
        err = (f"magic extresist: the dsubckt substrate step reported {said or 'nothing'}, "
               f"the .ext as written holds {want} such record(s) (log {workdir / 'magic_r.log'})")
        if runs is not None:
            runs[-1].update(status="output unreadable", error=err)
        raise ExtractError(err)
    if runs is not None:
        runs[-1]["dsubckt_substrate"] = want
    return rx, sp, want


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



def read_rnodes(res_ext: Path, ext: ExtData, dbu: float = 0.001) -> dict[str, list[tuple[int, int]]]:
    """Each rnode of Magic's .res.ext -> its positions in dbu (a name written
    more than once, as a net's port nodes are, keeps every position; ext2spice
    makes them one node). The file's own scale record, where it has one, must
    agree with the .ext's. An rnode record that does not parse raises."""
    pos: dict[str, list[tuple[int, int]]] = {}
    lscale = ext.lscale
    for i, line in enumerate(res_ext.read_text().splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        t = _ext_tokens(s)
        try:
            if t[0] == "scale":
                if float(t[3]) != ext.lscale:
                    raise ExtractError(f"{res_ext.name}: length scale {t[3]} differs from the .ext's "
                                       f"{ext.lscale:g}")
                lscale = float(t[3])
            elif t[0] == "rnode":
                f = lscale * 0.01 / dbu
                pos.setdefault(t[1], []).append((int(round(int(t[4]) * f)), int(round(int(t[5]) * f))))
        except (IndexError, ValueError) as e:
            raise ExtractError(f"{res_ext.name} line {i}: cannot read {s[:80]!r}: {e}") from e
    if not pos:
        raise ExtractError(f"{res_ext.name} has no rnode records")
    return pos


def pin_source(net: str, nodes: set[str], pos: dict[str, list[tuple[int, int]]],
               pins: list[tuple[str, db.Polygon]]) -> set[str]:
    """The nodes of a net's Magic network that lie inside or on the edge of
    any of the net's declared pin shapes (all of them one source). Every pin
    shape must hold at least one node, else ExtractError names the net and
    the shape: a pin shape Magic put no node in would leave that pin out of
    the source, and a figure from anywhere else would be undecided."""
    if not pins:
        raise ExtractError(f"net {net}: no declared pin shape")
    src: set[str] = set()
    for metal, poly in pins:
        hit = {n for n in nodes if n in pos and any(poly.inside(db.Point(x, y)) for x, y in pos[n])}
        if not hit:
            raise ExtractError(f"net {net}: no node of Magic's extresist network lies in its {metal}.pin "
                               f"shape {poly.bbox()}")
        src |= hit
    return src


def magic_pin_r(res_spice: Path, res_ext: Path, node_map: dict[str, str], lvs: LvsDb,
                ext: ExtData, pins: dict[str, list[tuple[str, db.Polygon]]]) -> dict[str, dict[str, float]]:
    """Route R of each device terminal of each pin net from Magic's extresist
    network, taken from the net's declared pin shapes (`pins`, as
    lvsdb.pin_shapes gives them: net -> [(metal, polygon)]).

    The source is the set of the network's nodes (the .res.ext's rnode
    records, their positions in dbu) that lie inside or on the edge of any of
    the net's pin shapes, all shorted together; each terminal's R is the
    effective resistance from that source to the terminal's nodes (a terminal
    Magic splits in several places, such as a multi-finger device's source
    strips, is one terminal: its nodes shorted together), every other
    terminal open (rnet.r_eff).

    What Magic writes (Magic 8.3.629, extresist tolerance 10): for each port
    of a net, a pin shape with its pin text, an rnode named as the net at a
    point of that shape, on its edge or inside (seen: the lower-left corner
    on lna_input's rails, pad and T track; the text's point or an edge on
    the extraction test cell's pins); ext2spice makes the equal names one
    node, so Magic itself joins a net's ports. A net's network therefore has
    a node in each of its pin shapes: on the test cell's 1 um pins only that
    one; on lna_input's 10 um Metal5 rail-end squares 52 to 105 nodes each
    (the rail's tiles and the via arrays under it), the 40 um pad's two. An
    rnode record carries no layer (Magic writes its type field as 0), so
    inside is judged in the plane of the layout: a node of the net under the
    pin shape on a lower metal (the bottom of a via array under the pin) is
    in the source too, which leaves that array's R out of the figure. On
    lna_input with a square at each rail end this source gave figures 0.02
    to 0.29 ohm (at most 5 %) below those from Magic's port nodes alone.

    A pin shape holding no node of the net's network raises ExtractError
    naming the net (pin_source): Magic did not take the shape as a port, and
    neither its origin node nor a node near the shape stands in for it. The
    resistor segments' crossings of the pin shape are not used instead: a
    .res.ext resistor has no geometry, only its two nodes' points.

    A net without a declared pin shape gets no figure here: Magic's figures
    are used only for the comparison with the second tool, which takes every
    R from the pin shapes. Substrate and well terminals (MAGIC_BULK_PINS) get
    no figure."""
    try:
        net = nlmod.parse(res_spice.read_text())
    except nlmod.NetlistError as e:
        raise ExtractError(f"{res_spice.name}: {e}") from None
    if len(net.subckts) != 1:
        raise ExtractError(f"{res_spice.name}: {len(net.subckts)} subcircuits, expected one")
    sc = next(iter(net.subckts.values()))
    pos = read_rnodes(res_ext, ext)
    edges: dict[str, list] = {}
    for el in sc.elements:
        if el.kind == "R" and el.model is None:
            base = el.nodes[0].split(".")[0]
            if el.nodes[1].split(".")[0] != base:
                raise ExtractError(f"{res_spice.name}: resistor {el.name} joins two Magic nets "
                                   f"({el.nodes[0]}, {el.nodes[1]})")
            try:
                r = nlmod.value(el.value)
            except (nlmod.NetlistError, ValueError) as e:
                raise ExtractError(f"{res_spice.name}: resistor {el.name}: {e}") from None
            if not (math.isfinite(r) and r > 0):
                raise ExtractError(f"{res_spice.name}: resistor {el.name} of {r} ohm")
            edges.setdefault(base, []).append((el.nodes[0], el.nodes[1], r))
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
            if lnet is None or lnet not in pins or base not in edges:
                continue
            if node not in pos:
                raise ExtractError(f"Magic terminal node {node} has no position in {res_ext.name}")
            best, bd = None, None
            for dname, cls, tname, tnet, shapes in terms:
                if tnet != lnet or cls != el.model or tname in BULK_TERMINALS.get(cls, ()):
                    continue
                dist = min(_dist(r, x, y) for r in shapes.values() for x, y in pos[node])
                if bd is None or dist < bd:
                    best, bd = f"{dname}.{tname}", dist
            if best is not None:      # None: a bulk terminal
                found.setdefault(base, []).append((node, best))
    out: dict[str, dict[str, float]] = {}
    for base, lst in sorted(found.items()):
        lnet = node_map[base]
        nodes = {a for a, _, _ in edges[base]} | {b for _, b, _ in edges[base]}
        missing = sorted(n for n in nodes if n not in pos)
        if missing:
            raise ExtractError(f"net {lnet}: Magic nodes without a position in {res_ext.name}: "
                               f"{missing[:5]}")
        src = pin_source(lnet, nodes, pos, pins[lnet])
        by_key: dict[str, set[str]] = {}
        for node, key in lst:
            by_key.setdefault(key, set()).add(node)
        for key, tnodes in sorted(by_key.items()):
            try:
                out.setdefault(lnet, {})[key] = r_eff(edges[base], src, tnodes)
            except ExtractError as e:
                raise ExtractError(f"net {lnet}, terminal {key}: {e}") from None
    return out


def _dist(r: db.Region, x: int, y: int) -> float:
    b = r.bbox()
    dx = max(b.left - x, 0, x - b.right)
    dy = max(b.bottom - y, 0, y - b.top)
    return math.hypot(dx, dy)


