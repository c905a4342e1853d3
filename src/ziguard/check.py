"""Hold measured figures against the specification's table and print the unmet list.

Results come from bench JSON files ({"rows": {row_id: {corner: value}}}).
Each row of the table is judged over every corner it lists: a missing
corner, a null or a non-finite value fails the row; the worst value is
taken by the row's sense; the row is met only if every corner passes. A row
with `judged_with` (the id of another row) passes a corner only when that
row is also met at the same corner (the specification ties S21 to the supply
current); a tied row with no figure there fails the corner.

CI fails (exit non-zero) when a row recorded met is missed or has no figure,
a bench file is unreadable or garbled, a result names an unknown row or
corner, or a row marked built has no figure. Rows on the unmet list do not
fail CI by themselves; they block a release.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Any

import yaml

HERE = Path(__file__).resolve().parent
TABLE_PATH = HERE / "spec" / "table.yaml"
CORNERS_PATH = HERE / "spec" / "corners.yaml"
REPO = HERE.parents[1]
MET_PATH = REPO / "reports" / "met.json"

KINDS = ("binding", "stretch", "check", "fault", "view", "client", "next_release")
SENSES = ("max", "min", "ratio_within", "within", "bool")
NON_GATING = ("stretch", "next_release")   # printed; do not count against a release
NO_CORNER = "none"                         # a figure that does not depend on a device corner
ROW_KEYS = {"id", "section", "text", "kind", "limit", "unit", "sense", "corners", "bench", "built"}
ROW_OPTIONAL = {"conditions", "notes", "judged_with"}
CHECK_SCHEMA = "ziguard-check/1"
MET_SCHEMA = "ziguard-met/1"


class CheckError(Exception):
    """An input the checker cannot read: the check cannot run, so it fails."""


@dataclass
class Row:
    id: str
    section: str
    text: str
    kind: str
    limit: Any
    unit: str | None
    sense: str
    corners: list[str]
    bench: str | None
    built: bool
    conditions: dict = field(default_factory=dict)
    notes: str = ""
    judged_with: str | None = None      # the row this row is tied to, corner by corner

    @property
    def gating(self) -> bool:
        return self.kind not in NON_GATING


@dataclass
class Table:
    rows: dict[str, Row]
    corners: list[str]          # corner names known to the project (corners.yaml + "none")
    path: str = ""


def _is_num(v: Any) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def load_table(path: str | Path | None = None, corners_path: str | Path | None = None) -> Table:
    """Read and validate the table; any malformed row raises CheckError."""
    path = Path(path) if path else TABLE_PATH
    corners_path = Path(corners_path) if corners_path else CORNERS_PATH
    try:
        doc = yaml.safe_load(path.read_text())
        cdoc = yaml.safe_load(corners_path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise CheckError(f"cannot read the table: {e}") from None
    if not isinstance(cdoc, dict) or not isinstance(cdoc.get("corners"), dict) or not cdoc["corners"]:
        raise CheckError(f"{corners_path}: no corners section")
    known = list(cdoc["corners"]) + [NO_CORNER]
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list) or not doc["rows"]:
        raise CheckError(f"{path}: no rows section")
    rows: dict[str, Row] = {}
    for i, r in enumerate(doc["rows"]):
        where = f"{path.name} row {i}"
        if not isinstance(r, dict):
            raise CheckError(f"{where}: not a mapping")
        missing = ROW_KEYS - set(r)
        extra = set(r) - ROW_KEYS - ROW_OPTIONAL
        if missing or extra:
            raise CheckError(f"{where}: missing {sorted(missing)}, unknown {sorted(extra)}")
        rid = r["id"]
        if not isinstance(rid, str) or not rid or rid in rows:
            raise CheckError(f"{where}: bad or repeated id {rid!r}")
        if r["kind"] not in KINDS:
            raise CheckError(f"{rid}: unknown kind {r['kind']!r}")
        if r["sense"] not in SENSES:
            raise CheckError(f"{rid}: unknown sense {r['sense']!r}")
        if not isinstance(r["built"], bool):
            raise CheckError(f"{rid}: built must be true or false")
        cs = r["corners"]
        if not isinstance(cs, list) or not cs or len(set(cs)) != len(cs):
            raise CheckError(f"{rid}: corners must be a non-empty list without repeats")
        for c in cs:
            if c not in known:
                raise CheckError(f"{rid}: unknown corner {c!r}")
        if NO_CORNER in cs and len(cs) != 1:
            raise CheckError(f"{rid}: corner {NO_CORNER!r} stands alone")
        lim, sense = r["limit"], r["sense"]
        if sense == "bool":
            if lim is not True:
                raise CheckError(f"{rid}: a bool row has limit true")
        elif sense == "within":
            if lim is not None and not (isinstance(lim, list) and len(lim) == 2
                                        and all(_is_num(x) and math.isfinite(x) for x in lim)
                                        and lim[0] < lim[1]):
                raise CheckError(f"{rid}: a within row's limit is [low, high], two finite numbers, "
                                 f"low below high (got {lim!r})")
        elif lim is not None:
            if not _is_num(lim) or not math.isfinite(lim):
                raise CheckError(f"{rid}: limit {lim!r} is not a finite number")
            if sense == "ratio_within" and lim <= 1:
                raise CheckError(f"{rid}: a ratio_within limit is a factor above 1")
        if "judged_with" in r and not (isinstance(r["judged_with"], str) and r["judged_with"]):
            raise CheckError(f"{rid}: judged_with must name a row (got {r['judged_with']!r})")
        rows[rid] = Row(**{k: r[k] for k in ROW_KEYS}, conditions=r.get("conditions") or {},
                        notes=r.get("notes") or "", judged_with=r.get("judged_with"))
    for rid, row in rows.items():
        tie = row.judged_with
        if tie is None:
            continue
        if tie not in rows or tie == rid:
            raise CheckError(f"{rid}: judged_with {tie!r} names no other row of the table")
        if rows[tie].judged_with is not None:
            raise CheckError(f"{rid}: judged_with {tie!r}, which is itself judged with "
                             f"{rows[tie].judged_with!r} (no chains)")
        lost = [c for c in row.corners if c not in rows[tie].corners]
        if lost:
            raise CheckError(f"{rid}: judged_with {tie!r}, which has no corner {lost}")
    return Table(rows=rows, corners=known, path=str(path))


# ---------------------------------------------------------------- judging

@dataclass
class RowVerdict:
    id: str
    kind: str
    text: str
    sense: str
    limit: Any
    unit: str | None
    status: str                 # met | missed | not_built | no_figure
    worst: Any = None
    corner: str | None = None   # the corner of the worst figure
    figures: dict = field(default_factory=dict)
    reasons: list[str] = field(default_factory=list)
    recorded: bool = False      # recorded met in the committed record
    gating: bool = True
    judged_with: str | None = None   # the row this one is tied to, corner by corner


@dataclass
class Verdict:
    design: str
    rows: list[RowVerdict]
    errors: list[str]           # each one fails CI

    @property
    def exit_code(self) -> int:
        return 1 if self.errors else 0

    @property
    def missed(self) -> list[RowVerdict]:
        """(a) gating rows measured and missed."""
        return [r for r in self.rows if r.gating and r.status in ("missed", "no_figure")]

    @property
    def not_built(self) -> list[RowVerdict]:
        """(b) every row with no figure yet, of every kind."""
        return [r for r in self.rows if r.status == "not_built"]

    @property
    def stretch(self) -> list[RowVerdict]:
        """(c) stretch rows, printed with their figures."""
        return [r for r in self.rows if r.kind == "stretch"]

    @property
    def met(self) -> list[RowVerdict]:
        return [r for r in self.rows if r.gating and r.status == "met"]

    @property
    def blocking(self) -> int:
        """Rows on the unmet list that hold a release: gating rows missed or not built
        (stretch rows gate nothing; next-release rows wait for the next release)."""
        return len(self.missed) + sum(1 for r in self.not_built if r.gating)

    def to_json(self) -> dict:
        """Strict JSON: a non-finite figure is written as the string "nan", "inf" or "-inf"."""
        return _strict({"schema": CHECK_SCHEMA, "design": self.design, "exit_code": self.exit_code,
                        "errors": self.errors, "release_blocking_rows": self.blocking,
                        "rows": [asdict(r) for r in self.rows]})


def _strict(x: Any) -> Any:
    if isinstance(x, float) and not math.isfinite(x):
        return str(x)
    if isinstance(x, dict):
        return {k: _strict(v) for k, v in x.items()}
    if isinstance(x, list):
        return [_strict(v) for v in x]
    return x


def _corner_ok(row: Row, v: Any) -> bool:
    lim = row.limit
    if row.sense == "bool":
        return v is True
    if row.sense == "max":
        return v <= lim
    if row.sense == "min":
        return v >= lim
    if row.sense == "within":
        return lim[0] <= v <= lim[1]
    return v > 0 and 1.0 / lim <= v <= lim      # ratio_within


def _badness(row: Row, v: Any) -> float:
    """Larger is worse, for picking the worst corner."""
    if row.sense == "bool":
        return 0.0 if v is True else 1.0
    if row.sense == "max":
        return v
    if row.sense == "min":
        return -v
    if row.sense == "within":                  # distance from the band's centre, in half-widths
        lo, hi = row.limit if row.limit is not None else (v, v)
        return abs(v - (lo + hi) / 2) / ((hi - lo) / 2) if hi > lo else 0.0
    return math.inf if v <= 0 else abs(math.log(v))   # ratio_within: distance from 1


def _judge(row: Row, figs: dict) -> RowVerdict:
    rv = RowVerdict(id=row.id, kind=row.kind, text=row.text, sense=row.sense, limit=row.limit,
                    unit=row.unit, status="met", figures=dict(figs), gating=row.gating)
    good: list[tuple[str, Any]] = []
    for c in row.corners:                       # the table's order decides ties
        if c not in figs or figs[c] is None:
            rv.reasons.append(f"no figure at corner {c}")
            continue
        v = figs[c]
        if row.sense != "bool" and not math.isfinite(v):
            rv.reasons.append(f"non-finite figure {v} at corner {c}")
            continue
        good.append((c, v))
    if good:
        wc, wv = good[0]
        for c, v in good[1:]:
            if _badness(row, v) > _badness(row, wv):
                wc, wv = c, v
        rv.worst, rv.corner = wv, wc
    if row.limit is None:
        rv.reasons.append("the specification states no limit for this row; it cannot be judged")
    else:
        for c, v in good:
            if not _corner_ok(row, v):
                rv.reasons.append(f"corner {c}: {_fmt(v, row.unit)} past the limit")
    if rv.reasons:
        rv.status = "missed"
    return rv


def _value_ok_type(row: Row, v: Any) -> bool:
    if v is None:
        return True                              # judged as a missing figure
    return isinstance(v, bool) if row.sense == "bool" else _is_num(v)


def _tied_corner(row: Row, figs: Any, c: str) -> str | None:
    """Why `row` (the row another is judged with) is not met at corner `c`, or
    None when it is met there."""
    if not isinstance(figs, dict) or figs.get(c) is None:
        return "no figure"
    v = figs[c]
    if not _value_ok_type(row, v):
        return f"figure {v!r} of the wrong type"
    if row.sense != "bool" and not math.isfinite(v):
        return f"non-finite figure {v}"
    if row.limit is None:
        return "no limit stated"
    if not _corner_ok(row, v):
        return f"{_fmt(v, row.unit)} past the limit"
    return None


def _apply_tie(rv: RowVerdict, row: Row, table: Table, results: dict) -> None:
    """A row judged with another fails each corner where the other is not met."""
    tie = table.rows[row.judged_with]
    rv.judged_with = tie.id
    for c in row.corners:
        why = _tied_corner(tie, results.get(tie.id), c)
        if why is not None:
            rv.reasons.append(f"corner {c}: {tie.id} not met at the same corner ({why})")
    if rv.reasons:
        rv.status = "missed"


def check(results: dict, table: Table, met: dict | None = None, design: str = "spine") -> Verdict:
    """Judge `results` ({row_id: {corner: value}}) against `table`.

    `met` is the committed record for this design ({row_id: {...}}); a row in
    it that is missed now, or has no figure, fails CI.
    """
    errors: list[str] = []
    met = met or {}
    if not isinstance(results, dict):
        raise CheckError("results are not a mapping of rows")
    for rid, figs in results.items():
        if rid not in table.rows:
            errors.append(f"result for unknown row {rid!r}")
            continue
        row = table.rows[rid]
        if not isinstance(figs, dict):
            errors.append(f"{rid}: figures are not a mapping of corners")
            continue
        for c, v in figs.items():
            if c not in table.corners:
                errors.append(f"{rid}: unknown corner {c!r}")
            elif c not in row.corners:
                errors.append(f"{rid}: corner {c!r} is not one the table lists for this row {row.corners}")
            elif not _value_ok_type(row, v):
                errors.append(f"{rid}: corner {c}: figure {v!r} is of the wrong type for a {row.sense} row")
    out: list[RowVerdict] = []
    for rid, row in table.rows.items():
        figs = results.get(rid)
        if not isinstance(figs, dict) or not figs:
            rv = RowVerdict(id=rid, kind=row.kind, text=row.text, sense=row.sense, limit=row.limit,
                            unit=row.unit, status="not_built", gating=row.gating)
            if row.built:
                rv.status = "no_figure"
                rv.reasons.append("row marked built but no figure arrived")
                errors.append(f"{rid}: marked built but no figure arrived")
        else:
            clean = {c: v for c, v in figs.items() if c in row.corners and _value_ok_type(row, v)}
            rv = _judge(row, clean)
            if row.judged_with is not None:
                _apply_tie(rv, row, table, results)
        if rid in met:
            rv.recorded = True
            if rv.status == "not_built":
                rv.status = "no_figure"
                rv.reasons.append("recorded met, but no figure arrived")
                errors.append(f"{rid}: recorded met, but no figure arrived")
            elif rv.status != "met":
                errors.append(f"{rid}: recorded met, missed now ({'; '.join(rv.reasons)})")
        out.append(rv)
    for rid in met:
        if rid not in table.rows:
            errors.append(f"the record names row {rid!r}, which the table no longer has")
        elif not table.rows[rid].gating:
            errors.append(f"the record names {rid!r}, a {table.rows[rid].kind} row (only gating rows are recorded)")
    return Verdict(design=design, rows=out, errors=errors)


# ---------------------------------------------------------------- reading inputs

def load_results(paths: list[str | Path], design: str) -> tuple[dict, list[str], list[str]]:
    """Merge bench JSON files from directories (every *.json in each) or files.

    Returns (results, files read, files skipped with why). Raises CheckError
    on an unreadable or garbled file, a figure given twice, a result of
    another design, or no bench file at all."""
    files: list[Path] = []
    for p in paths:
        p = Path(p)
        if p.is_dir():
            files += sorted(p.glob("*.json"))
        elif p.is_file():
            files.append(p)
        else:
            raise CheckError(f"{p}: no such results directory or file")
    results: dict[str, dict] = {}
    read, skipped = [], []
    for f in files:
        try:
            doc = json.loads(f.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
            raise CheckError(f"{f}: unreadable bench file ({e})") from None
        if not isinstance(doc, dict):
            raise CheckError(f"{f}: garbled bench file (not a JSON object)")
        if doc.get("schema") in (CHECK_SCHEMA, MET_SCHEMA):
            skipped.append(f"{f} (the checker's own output)")
            continue
        rows = doc.get("rows")
        if not isinstance(rows, dict):
            raise CheckError(f"{f}: garbled bench file (no 'rows' mapping)")
        if "design" in doc and doc["design"] != design:
            raise CheckError(f"{f}: results of design {doc['design']!r}, not {design!r}")
        for rid, figs in rows.items():
            if not isinstance(figs, dict):
                raise CheckError(f"{f}: garbled bench file (row {rid!r} is not a mapping of corners)")
            have = results.setdefault(rid, {})
            for c, v in figs.items():
                if c in have:
                    raise CheckError(f"{f}: {rid} at {c} given twice")
                have[c] = v
        read.append(f"{f} ({len(rows)} rows)")
    if not read:
        raise CheckError(f"no bench file in {', '.join(map(str, paths))}")
    return results, read, skipped


def load_met(path: str | Path, design: str) -> dict:
    """The committed record of rows once met: {row_id: {...}} for `design`."""
    path = Path(path)
    try:
        doc = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise CheckError(f"{path}: cannot read the record of met rows ({e})") from None
    if not isinstance(doc, dict) or doc.get("schema") != MET_SCHEMA or not isinstance(doc.get("designs"), dict):
        raise CheckError(f"{path}: garbled record of met rows")
    rows = doc["designs"].get(design, {})
    if not isinstance(rows, dict):
        raise CheckError(f"{path}: garbled record for design {design!r}")
    return rows


def candidate_met(path: str | Path, verdict: Verdict) -> dict:
    """The record with this run's met gating rows added (no row is ever removed)."""
    doc = json.loads(Path(path).read_text())
    rows = doc["designs"].setdefault(verdict.design, {})
    for r in verdict.met:
        if r.id not in rows:
            rows[r.id] = {"kind": r.kind, "figure": r.worst, "corner": r.corner, "unit": r.unit}
    return doc


# ---------------------------------------------------------------- printing

def _fmt(v: Any, unit: str | None) -> str:
    if isinstance(v, bool) or v is None:
        return str(v).lower() if isinstance(v, bool) else "none"
    s = f"{v:.4g}"
    return f"{s} {unit}" if unit and unit != "1" else s


def _limit(rv: RowVerdict) -> str:
    if rv.limit is None:
        return "no limit stated"
    if rv.sense == "bool":
        return "must be true"
    if rv.sense == "ratio_within":
        return f"within a factor of {rv.limit:g}"
    if rv.sense == "within":
        return f"within {_fmt(rv.limit[0], rv.unit)} to {_fmt(rv.limit[1], rv.unit)}"
    return f"{'<=' if rv.sense == 'max' else '>='} {_fmt(rv.limit, rv.unit)}"


def _line(rv: RowVerdict, corners_order: list[str]) -> list[str]:
    head = f"  {rv.id} [{rv.kind}]"
    if rv.status == "not_built":
        return [f"{head} not built: {rv.text}"]
    figs = ", ".join(f"{c} {_fmt(rv.figures[c], rv.unit)}" for c in corners_order if c in rv.figures)
    worst = "no figure" if rv.corner is None else f"worst {_fmt(rv.worst, rv.unit)} at {rv.corner}"
    lines = [f"{head} {rv.status}: {worst}; limit {_limit(rv)}; {figs or '-'}"]
    lines += [f"      {why}" for why in rv.reasons]
    return lines


def render(v: Verdict, corners_order: list[str], header: list[str] = ()) -> str:
    out = [f"ziguard check: design {v.design}", *header, ""]
    if v.errors:
        out.append(f"errors (each fails CI): {len(v.errors)}")
        out += [f"  - {e}" for e in v.errors]
        out.append("")
    out.append(f"unmet list (a) measured and missed: {len(v.missed)}")
    for r in v.missed:
        out += _line(r, corners_order)
    nb = v.not_built
    out.append(f"unmet list (b) not built yet: {len(nb)}")
    for r in nb:
        out += _line(r, corners_order)
    out.append(f"(c) stretch rows, printed, gating nothing: {len(v.stretch)}")
    for r in v.stretch:
        out += _line(r, corners_order)
    out.append(f"met: {len(v.met)}")
    for r in v.met:
        out += _line(r, corners_order)
    rec = [r for r in v.rows if r.recorded]
    out.append(f"recorded met: {len(rec)}, missed now: {sum(1 for r in rec if r.status != 'met')}")
    nxt = sum(1 for r in nb if r.kind == "next_release")
    if v.blocking:
        out.append(f"release: blocked ({v.blocking} rows on the unmet list"
                   f"{f'; {nxt} next-release rows listed, not counted' if nxt else ''})")
    else:
        out.append("release: not blocked by the table")
    out.append(f"exit: {v.exit_code}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- CLI

def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m ziguard.check", description=__doc__.splitlines()[0])
    ap.add_argument("results", nargs="+", help="bench result directories (every *.json) or files")
    ap.add_argument("--design", required=True)
    ap.add_argument("--record", action="store_true", help="write the candidate record to the committed record")
    ap.add_argument("--out", help="write the verdict as JSON here")
    ap.add_argument("--met", default=str(MET_PATH), help="the committed record of met rows")
    ap.add_argument("--candidate", help="candidate record (default build/<design>/met.json)")
    ap.add_argument("--table", help=argparse.SUPPRESS)
    a = ap.parse_args(argv)
    try:
        table = load_table(a.table)
        met = load_met(a.met, a.design)
        results, read, skipped = load_results(a.results, a.design)
    except CheckError as e:
        print(f"ziguard check: design {a.design}\nerror (fails CI): {e}\n"
              "release: blocked (the check could not run)\nexit: 2")
        return 2
    v = check(results, table, met=met, design=a.design)
    order = list(table.corners)
    header = [f"table: {len(table.rows)} rows; record: {len(met)} rows recorded met",
              *[f"read: {f}" for f in read], *[f"skipped: {f}" for f in skipped]]
    sys.stdout.write(render(v, order, header))
    if a.out:
        Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        Path(a.out).write_text(json.dumps(v.to_json(), indent=1, allow_nan=False) + "\n")
    cand = Path(a.candidate) if a.candidate else REPO / "build" / a.design / "met.json"
    cand.parent.mkdir(parents=True, exist_ok=True)
    doc = candidate_met(a.met, v)
    cand.write_text(json.dumps(doc, indent=1, sort_keys=True) + "\n")
    print(f"candidate record: {cand}")
    if a.record:
        if v.exit_code:
            print("record: refused (the check failed)")
            return v.exit_code
        Path(a.met).write_text(json.dumps(doc, indent=1, sort_keys=True) + "\n")
        print(f"record: {a.met} updated ({len(doc['designs'].get(a.design, {}))} rows for {a.design})")
    return v.exit_code


if __name__ == "__main__":
    sys.exit(main())
