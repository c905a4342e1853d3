"""What every ngspice bench shares: corners, each corner's own post-layout
netlist (its header checked against the corner's extraction pair), the
design's bench settings, the device-under-test subcircuit, the kit's model
libraries, one ngspice run in its own folder, and the parser of its tagged
measurement lines.

A run that crashes, times out, prints an error or lacks a measurement raises
BenchError; no figure is ever filled in with a zero.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import yaml

from .. import corners as _corners
from ..corners import Corner, CornerError, ExtractionCorner
from ..kit import Kit, get_kit
from ..signoff.postlayout import FEEDS, HEADER, PostLayoutError, read_header

PORTS = ("PAD", "T", "VDD", "VSS")
TAG = "ZGMEAS"
DEFAULT_TIMEOUT_S = 900  # one ngspice run; generous (a full HBM run takes seconds)
CORNERS_YAML = _corners.CORNERS_YAML
TABLE_YAML = Path(__file__).resolve().parent.parent / "spec" / "table.yaml"


class BenchError(RuntimeError):
    """A bench could not produce its figure."""


# ---- corners and design settings -------------------------------------------
# Corner and the corners file's reader are ziguard.corners'; the benches keep
# their names here and raise BenchError for a bad corners file.
def load_corners(path: str | Path | None = None) -> dict[str, Corner]:
    """The corners of src/ziguard/spec/corners.yaml, in its `order`, their
    extraction pairs checked (ziguard.corners.load_corners)."""
    try:
        return _corners.load_corners(path)
    except CornerError as e:
        raise BenchError(str(e)) from None


def load_extraction_corners(path: str | Path | None = None) -> dict[str, ExtractionCorner]:
    """The extraction corners of corners.yaml by name (ziguard.corners)."""
    try:
        return _corners.load_extraction_corners(path)
    except CornerError as e:
        raise BenchError(str(e)) from None


def select_corners(names: list[str] | None, path: str | Path | None = None) -> list[Corner]:
    allc = load_corners(path)
    if not names:
        return list(allc.values())
    unknown = [n for n in names if n not in allc]
    if unknown:
        raise BenchError(f"unknown corner(s) {unknown}; known: {list(allc)}")
    return [allc[n] for n in names]


# ---- each corner's own post-layout netlist ------------------------------------
# The extraction writes <extract dir>/<subckt>.<corner>.post.spice per corner
# (and <subckt>.tt.one_end.post.spice, the supply joined at one end of each
# rail), each starting with one header line:
#   * ziguard post-layout netlist: corner=slow extraction=high_rc magic_style=ngspice(hrhc) column=max wiring_temp_c=125 feed=both
POST_HEADER = HEADER


def post_netlist_path(extract_dir: str | Path, subckt: str, corner: str, feed: str = "both") -> Path:
    """<extract_dir>/<subckt>.<corner>.post.spice (feed both) or
    <extract_dir>/<subckt>.<corner>.one_end.post.spice (feed one_end)."""
    if feed not in FEEDS:
        raise BenchError(f"unknown feed {feed!r}; known: {FEEDS}")
    mid = corner if feed == "both" else f"{corner}.{feed}"
    return Path(extract_dir) / f"{subckt}.{mid}.post.spice"


def read_post_header(netlist: str | Path) -> dict:
    """The header fields of a post-layout netlist's first line
    (signoff.postlayout.read_header: wiring_temp_c a float); a missing,
    garbled or incomplete header raises BenchError."""
    try:
        return read_header(netlist)
    except PostLayoutError as e:
        raise BenchError(str(e)) from None


def check_post_header(h: dict, corner: Corner, ext: ExtractionCorner, feed: str, where) -> None:
    """Fail unless the header `h` names `corner`, its extraction corner `ext`
    (name, Magic style and column), the corner's temperature as the wiring's
    and the feed `feed`."""
    want = {"corner": corner.name, "extraction": ext.name, "magic_style": ext.magic_style,
            "column": ext.column, "feed": feed}
    bad = [f"{k}={h[k]} (corners.yaml: {v})" for k, v in want.items() if h[k] != v]
    if h["wiring_temp_c"] != corner.temp_c:
        bad.append(f"wiring_temp_c={h['wiring_temp_c']:g} (the corner's temp_c: {corner.temp_c:g})")
    if bad:
        raise BenchError(f"{where}: header does not match corner {corner.name} paired with extraction "
                         f"corner {ext.name}: {'; '.join(bad)}")


def corner_netlist(extract_dir: str | Path, subckt: str, corner: Corner | str, feed: str = "both",
                   corners_path: str | Path | None = None) -> tuple[Path, dict]:
    """The post-layout netlist of `corner` in `extract_dir` and its header:
    (path, header fields). Fails (BenchError) when the file is missing, its
    header is missing or garbled, names another corner, or names an
    extraction corner other than the corner's pair in the corners file
    (`corners_path`, default corners.yaml), or another feed."""
    allc = load_corners(corners_path)
    name = corner if isinstance(corner, str) else corner.name
    if name not in allc:
        raise BenchError(f"unknown corner {name!r}; known: {list(allc)}")
    c = allc[name]
    if not isinstance(corner, str) and corner != c:
        raise BenchError(f"corner {name} given as {corner}, the corners file has {c}")
    ext = load_extraction_corners(corners_path)[c.extraction]
    p = post_netlist_path(extract_dir, subckt, name, feed)
    h = read_post_header(p)
    check_post_header(h, c, ext, feed, p)
    return p, h


def corner_netlists(extract_dir: str | Path, subckt: str, corners: list[Corner],
                    corners_path: str | Path | None = None) -> dict[str, tuple[Path, dict]]:
    """corner_netlist for each of `corners`, before any simulation:
    {corner: (path, header)}. Every failure is named."""
    ed = Path(extract_dir)
    if not ed.is_dir():
        raise BenchError(f"extraction folder not found: {ed}")
    out, errors = {}, []
    for c in corners:
        try:
            out[c.name] = corner_netlist(ed, subckt, c, corners_path=corners_path)
        except BenchError as e:
            errors.append(str(e))
    if errors:
        raise BenchError("; ".join(errors))
    return out


def netlists_record(netlists: dict[str, tuple[Path, dict]]) -> dict:
    """The `netlists` section of a bench document: {corner: {"path", "header"}}."""
    return {c: {"path": str(p), "header": dict(h)} for c, (p, h) in netlists.items()}


@dataclass(frozen=True)
class GateLoad:
    w_um: float
    l_um: float
    ng: int


@dataclass(frozen=True)
class BenchSettings:
    """The `bench` section of a design YAML, plus the design's name."""
    design: str
    gate_load: GateLoad
    pad_bias_v: float
    f0_hz: float
    lesd_q: float

    @property
    def w0(self) -> float:
        return 2.0 * math.pi * self.f0_hz


def load_design(path: str | Path) -> BenchSettings:
    p = Path(path)
    try:
        data = yaml.safe_load(p.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise BenchError(f"cannot read design file {p}: {e}") from e
    try:
        b = data["bench"]
        gl = b["gate_load"]
        s = BenchSettings(
            design=str(data["design"]),
            gate_load=GateLoad(float(gl["w_um"]), float(gl["l_um"]), int(gl["ng"])),
            pad_bias_v=float(b["pad_bias_v"]),
            f0_hz=float(b["f0_hz"]),
            lesd_q=float(b["lesd_q"]),
        )
    except (KeyError, TypeError, ValueError) as e:
        raise BenchError(f"design file {p}: bench section incomplete: {e}") from e
    if not (s.f0_hz > 0 and s.lesd_q > 0 and s.gate_load.w_um > 0 and s.gate_load.l_um > 0
            and s.gate_load.ng >= 1):
        raise BenchError(f"design file {p}: bench values out of range: {s}")
    return s


# ---- the stimuli: the specification's table -----------------------------------
_TABLES: dict = {}      # (table text, corners text) -> the loaded table


def _read_table(p: Path):
    """The table at `p` by the checker's loader; parsed once per content of the
    table and corners files (a changed file is read again)."""
    from ..check import CORNERS_PATH, CheckError, load_table
    try:
        key = (p.read_text(), Path(CORNERS_PATH).read_text())
    except OSError as e:
        raise BenchError(f"cannot read the specification's table {p}: {e}") from None
    if key not in _TABLES:
        try:
            _TABLES[key] = load_table(p)
        except CheckError as e:
            raise BenchError(f"cannot read the specification's table {p}: {e}") from None
    return _TABLES[key]


def row_conditions(row_id: str, keys: tuple[str, ...] | list[str],
                   table: str | Path | None = None) -> dict:
    """The stimulus the specification's table fixes for row `row_id`: the values
    of `keys` in the row's `conditions` (src/ziguard/spec/table.yaml, read and
    validated by the checker's own loader, ziguard.check.load_table; `table`
    names another copy). Every bench reads its stimuli here. A missing table,
    row or key, or a value that is not a finite number (a non-empty list of
    them for a band, a string for `mode`), raises BenchError: no stimulus is
    ever filled in with a default."""
    p = Path(table) if table else TABLE_YAML
    t = _read_table(p)
    row = t.rows.get(row_id)
    if row is None:
        raise BenchError(f"{p}: no row {row_id!r}")
    out: dict = {}
    for k in keys:
        if k not in row.conditions:
            raise BenchError(f"{p}: row {row_id} has no condition {k!r} "
                             f"(its conditions: {sorted(row.conditions) or 'none'})")
        v = row.conditions[k]
        if k == "mode":
            if not isinstance(v, str) or not v:
                raise BenchError(f"{p}: row {row_id}: condition mode is {v!r}, not a name")
            out[k] = v
            continue
        vals = v if isinstance(v, list) else [v]
        if not vals or not all(isinstance(x, (int, float)) and not isinstance(x, bool)
                               and math.isfinite(x) for x in vals):
            raise BenchError(f"{p}: row {row_id}: condition {k} is {v!r}, not a finite number")
        out[k] = [float(x) for x in v] if isinstance(v, list) else float(v)
    return out


def stimulus_record(row_id: str, conditions: dict, table: str | Path | None = None,
                    bench: dict | None = None, checked: dict | None = None) -> dict:
    """The `stimulus` section of a bench document for its row `row_id`: the
    table's conditions the bench used (`conditions`, {table row: {key: value}}),
    the bench's own settings that the specification does not fix (`bench`), and
    the stimulus as measured in each run (`checked`)."""
    return {"table": str(Path(table) if table else TABLE_YAML), "row": row_id,
            "conditions": dict(conditions), "bench": dict(bench or {}), "checked": dict(checked or {})}


# ---- the device under test --------------------------------------------------
@dataclass
class Subckt:
    """One subcircuit of a netlist file, as logical lines (continuations joined)."""
    name: str
    ports: list[str]
    body: list[str]                      # logical lines between .subckt and .ends
    file_text: str                       # the whole file
    span: tuple[int, int] = (0, 0)       # physical line range [start, end] of the block

    def render(self, name: str | None = None, ports: list[str] | None = None,
               body: list[str] | None = None) -> str:
        n = name or self.name
        return "\n".join([f".subckt {n} {' '.join(ports or self.ports)}",
                          *(body if body is not None else self.body), f".ends {n}"])

    def file_with(self, block: str) -> str:
        """The whole file with this subcircuit's block replaced by `block`."""
        lines = self.file_text.splitlines()
        a, b = self.span
        return "\n".join(lines[:a] + block.splitlines() + lines[b + 1:]) + "\n"


def _logical_lines(lines: list[str]) -> list[tuple[int, str]]:
    out: list[tuple[int, str]] = []
    for i, raw in enumerate(lines):
        s = raw.rstrip()
        if s.startswith("+"):
            if not out:
                raise BenchError(f"netlist line {i + 1}: continuation with nothing before it")
            j, prev = out[-1]
            out[-1] = (j, prev + " " + s[1:].strip())
        else:
            out.append((i, s))
    return out


def read_subckt(netlist: str | Path, name: str) -> Subckt:
    p = Path(netlist)
    if not p.is_file():
        raise BenchError(f"netlist not found: {p}")
    text = p.read_text()
    lines = text.splitlines()
    logical = _logical_lines(lines)
    start = None
    body: list[str] = []
    ports: list[str] = []
    for i, s in logical:
        toks = s.split()
        if not toks:
            continue
        head = toks[0].lower()
        if start is None:
            if head == ".subckt" and len(toks) >= 2 and toks[1].lower() == name.lower():
                start = i
                ports = [t for t in toks[2:] if "=" not in t]
        else:
            if head == ".ends":
                return Subckt(name, ports, body, text, (start, i))
            if head == ".subckt":
                raise BenchError(f"{p}: nested .subckt inside {name}")
            body.append(s)
    if start is None:
        raise BenchError(f"{p}: no subcircuit named {name!r}")
    raise BenchError(f"{p}: subcircuit {name!r} has no .ends")


def check_ports(sub: Subckt) -> None:
    have = [q.upper() for q in sub.ports]
    missing = [q for q in PORTS if q not in have]
    if missing:
        raise BenchError(f"subcircuit {sub.name} lacks port(s) {missing} (has {sub.ports})")


def instance_line(sub: Subckt, inst: str, conn: dict[str, str], name: str | None = None) -> str:
    """An X-line for `sub`, connecting its ports by name (any order in the file)."""
    nodes = []
    for q in sub.ports:
        key = q.upper()
        if key not in conn:
            raise BenchError(f"no connection given for port {q} of {sub.name}")
        nodes.append(conn[key])
    return f"{inst} {' '.join(nodes)} {name or sub.name}"


# ---- kit models --------------------------------------------------------------
def model_lines(kit: Kit, corner: Corner) -> str:
    m = kit.models
    for f in ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerDIO.lib", "sg13g2_esd.lib"):
        if not (m / f).is_file():
            raise BenchError(f"kit model file missing: {m / f}")
    # cornerDIO's dio_tt includes diodes.lib (dantenna) and sg13g2_esd.lib (the ESD
    # diodes, which have no corners); dio_ss/ff move only the Schottky diode.
    return "\n".join([
        f".lib {m / 'cornerMOSlv.lib'} {corner.mos}",
        f".lib {m / 'cornerRES.lib'} {corner.res}",
        f".lib {m / 'cornerCAP.lib'} {corner.cap}",
        f".lib {m / 'cornerDIO.lib'} dio_tt",
        f".temp {corner.temp_c:g}",
    ])


def _kit_model_block(kit: Kit, libfile: str, pattern: str) -> str:
    text = (kit.models / libfile).read_text()
    m = re.search(pattern, text, re.S | re.I | re.M)
    if not m:
        raise BenchError(f"{libfile}: cannot find {pattern!r}")
    return m.group(0)


TRAN_DANTENNA = "zg_dantenna_tran"


def tran_dantenna_lines(kit: Kit) -> str:
    """The kit's dantenna subcircuit and models, read from diodes.lib, with the area
    diode's transit time tt set to 0. With tt, bv and rs together, ngspice 45
    stalled at femtosecond steps a few ns into an HBM pulse (seen on this
    machine); reverse-biased, the dropped diffusion charge tt*I is negligible."""
    sub = _kit_model_block(kit, "diodes.lib", r"^\.subckt dantenna .*?^\.ends dantenna")
    out = []
    for mname in ("darea", "dperim", "dcorner"):
        mod = _kit_model_block(kit, "diodes.lib", rf"^\.MODEL {mname} D \(.*?\)")
        mod = re.sub(rf"^\.MODEL {mname}", f".MODEL zg_{mname}_tran", mod, flags=re.I)
        mod = re.sub(r"\btt\s*=\s*[-+0-9.eE]+", "tt=0", mod)
        out.append(mod)
    sub = re.sub(r"^\.subckt dantenna", f".subckt {TRAN_DANTENNA}", sub, flags=re.I | re.M)
    sub = re.sub(r"^\.ends dantenna", f".ends {TRAN_DANTENNA}", sub, flags=re.I | re.M)
    for mname in ("darea", "dperim", "dcorner"):
        sub = re.sub(rf"\b{mname}\b", f"zg_{mname}_tran", sub)
    return "\n".join(out + [sub])


def swap_dantenna(body: list[str]) -> tuple[list[str], int]:
    """Point every dantenna instance of a subcircuit body at the transient copy."""
    n = 0
    out = []
    for s in body:
        toks = s.split()
        if toks and toks[0][:1].upper() == "X":
            idx = [k for k, t in enumerate(toks) if "=" not in t]
            if idx and toks[idx[-1]].lower() == "dantenna":
                toks[idx[-1]] = TRAN_DANTENNA
                s = " ".join(toks)
                n += 1
        out.append(s)
    return out, n


# ---- one ngspice run ---------------------------------------------------------
@dataclass
class RunResult:
    values: dict[str, float]
    run_dir: Path
    log: str
    extra: dict = field(default_factory=dict)


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ERR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|\bfailed!|doAnalyses:|"
                  r"timestep too small|singular matrix|no such vector|can't find model|"
                  r"unknown subckt|could not find", re.I | re.M)


def parse_measurements(text: str, expect: list[str]) -> dict[str, float]:
    """Read `ZGMEAS name value` lines. Every expected name must appear exactly once
    with a finite number; a tagged line that does not parse is an error."""
    got: dict[str, float] = {}
    for line in text.splitlines():
        if not line.startswith(TAG):
            continue
        toks = line.split()
        if len(toks) != 3 or not re.fullmatch(_NUM, toks[2]):
            raise BenchError(f"unparsed measurement line: {line!r}")
        name = toks[1].lower()
        if name in got:
            raise BenchError(f"measurement {name} printed twice")
        v = float(toks[2])
        if not math.isfinite(v):
            raise BenchError(f"measurement {name} is not finite: {toks[2]}")
        got[name] = v
    missing = [e for e in expect if e.lower() not in got]
    if missing:
        raise BenchError(f"no measurement for {missing}")
    return got


def check_log(text: str) -> None:
    m = _ERR.search(text)
    if m:
        a = text.rfind("\n", 0, m.start()) + 1
        b = text.find("\n", m.end())
        raise BenchError(f"ngspice reported: {text[a:b if b > 0 else None].strip()!r}")


def echo(name: str, expr: str | None = None) -> str:
    """Control lines printing one tagged value: `expr` (default: the vector
    `name`) evaluated into a scalar vector first."""
    if expr is None:
        return f"echo {TAG} {name} $&{name}"
    return f"let zge_{name} = {expr}\necho {TAG} {name} $&zge_{name}"


def run_deck(deck: str, run_dir: Path, expect: list[str], *, kit: Kit | None = None,
             timeout_s: float = DEFAULT_TIMEOUT_S, files: dict[str, str] | None = None,
             ngspice: str = "ngspice") -> RunResult:
    """Write `deck` (and `files`) into the fresh folder `run_dir`, run ngspice
    in batch there with the kit's .spiceinit, and return the tagged measurements."""
    kit = kit or get_kit()
    run_dir = Path(run_dir)
    if run_dir.exists() and any(run_dir.iterdir()):
        raise BenchError(f"run folder {run_dir} is not empty (one run per folder)")
    run_dir.mkdir(parents=True, exist_ok=True)
    if not kit.spiceinit.is_file():
        raise BenchError(f"kit .spiceinit missing: {kit.spiceinit}")
    shutil.copy(kit.spiceinit, run_dir / ".spiceinit")
    for fname, text in (files or {}).items():
        (run_dir / fname).write_text(text)
    (run_dir / "deck.sp").write_text(deck)
    exe = shutil.which(ngspice)
    if exe is None:
        raise BenchError(f"{ngspice} not found on PATH")
    env = dict(os.environ, PDK=kit.name, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run([exe, "-b", "deck.sp"], cwd=run_dir, env=env, text=True,
                              capture_output=True, timeout=timeout_s, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as e:
        (run_dir / "run.log").write_text(f"TIMEOUT after {timeout_s} s\n{e.stdout or ''}{e.stderr or ''}")
        raise BenchError(f"ngspice timed out after {timeout_s} s in {run_dir}") from None
    log = proc.stdout + "\n--- stderr ---\n" + proc.stderr
    (run_dir / "run.log").write_text(log)
    if proc.returncode != 0:
        raise BenchError(f"ngspice exited {proc.returncode} in {run_dir}: {proc.stderr.strip()[-400:]}")
    check_log(log)
    return RunResult(parse_measurements(proc.stdout, expect), run_dir, log)


def new_run_dir(root: Path, label: str) -> Path:
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{label}_", dir=root))


def control(lines: list[str]) -> str:
    return "\n".join([".control", "set num_threads=1", "setseed 1", *lines, ".endc", ".end"])


# ---- several runs in parallel ------------------------------------------------
def run_parallel(jobs: dict[str, Callable[[], object]], workers: int) -> dict[str, object]:
    """Run independent jobs (each starts its own ngspice process) with at most
    `workers` at once. Raises BenchError naming every job that failed."""
    if workers < 1:
        raise BenchError("workers must be at least 1")
    results: dict[str, object] = {}
    errors: dict[str, str] = {}
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        for k, fu in futs.items():
            try:
                results[k] = fu.result()
            except Exception as e:  # noqa: BLE001 (collected and re-raised)
                errors[k] = f"{type(e).__name__}: {e}"
    if errors:
        raise BenchError("; ".join(f"{k}: {v}" for k, v in errors.items()))
    return results


def result_doc(bench: str, design: str, netlist, rows: dict, aux: dict,
               units: dict, **extra) -> dict:
    """A bench document. `netlist`: the per-corner lookups of corner_netlists
    ({corner: (path, header)}, written as `netlists`, netlists_record) or one
    file (written as `netlist`: the tau bench's SPICE view)."""
    doc = {"bench": bench, "design": design}
    if isinstance(netlist, dict):
        doc["netlists"] = netlists_record(netlist)
    else:
        doc["netlist"] = str(netlist)
    doc.update({"rows": rows, "aux": aux, "units": units})
    doc.update(extra)
    return doc


def dut_file(sub: Subckt, kit: Kit, *, body: list[str] | None = None, tran: bool = False) -> tuple[str, dict]:
    """The netlist file to include in a deck: the file with the DUT block rewritten
    (`body`), and for transient runs the dantenna instances pointed at the copy
    without transit time. Returns (text, notes)."""
    b = list(body if body is not None else sub.body)
    notes: dict = {}
    extra = ""
    if tran:
        b, n = swap_dantenna(b)
        if n:
            extra = "\n" + tran_dantenna_lines(kit) + "\n"
            notes["dantenna_tt_dropped"] = n
    return sub.file_with(sub.render(body=b)) + extra, notes


def gate_load_line(s: BenchSettings, gate: str = "pad", ref: str = "0") -> str:
    g = s.gate_load
    return (f"Xzggl {ref} {gate} {ref} {ref} sg13_lv_nmos w={g.w_um:g}u l={g.l_um:g}u ng={g.ng}"
            )


def lesd_lines(s: BenchSettings, l_esd: float, a: str = "pad", b: str = "t") -> str:
    if not (l_esd > 0 and math.isfinite(l_esd)):
        raise BenchError(f"L_ESD must be a positive number, got {l_esd}")
    r = s.w0 * l_esd / s.lesd_q
    return "\n".join([f"Lzgesd {a} zglesd {l_esd:.6g}", f"Rzgesd zglesd {b} {r:.6g}"])
