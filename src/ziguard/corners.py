"""The corners of src/ziguard/spec/corners.yaml and their extraction pairs.

A corner (`Corner`) names the kit's device corner sections, its temperature
and supply, and the extraction corner its post-layout netlist is extracted at
(`extraction`, a key of the file's `extraction_corners`). An extraction
corner (`ExtractionCorner`) names Magic's extraction style with its variant
(`magic_style`, for example "ngspice(hrhc)") and the column of the process
specification's sheet and via resistance it stands for (`column`: min, target
or max).

`check_pairs` holds the pairing: every corner names a known extraction
corner; the corner on the typical MOS section (mos_tt) is extracted on the
target column with the typical style (no variant); the slow MOS corner
(mos_ss) on the max column with the high-R high-C variant (hrhc); the fast
MOS corner (mos_ff) on the min column with the low-R low-C variant (lrlc).
A corner on any other MOS section has no pairing rule and fails.
`load_corners` calls it, so no bench reads corners whose pairs do not hold.
Every failure raises CornerError.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

CORNERS_YAML = Path(__file__).resolve().parent / "spec" / "corners.yaml"
COLUMNS = ("min", "target", "max")
# The pairing rule per MOS section: (the process specification's column, the
# Magic variant). hrhc: high R and high C; lrlc: low R and low C; "": the
# typical style ngspice().
PAIR_RULES = {"mos_tt": ("target", ""), "mos_ss": ("max", "hrhc"), "mos_ff": ("min", "lrlc")}
_STYLE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\(([A-Za-z0-9_]*)\)")


class CornerError(RuntimeError):
    """The corners file is unreadable, incomplete, or its pairs do not hold."""


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    temp_c: float
    vdd_v: float
    extraction: str


@dataclass(frozen=True)
class ExtractionCorner:
    name: str
    magic_style: str
    column: str

    @property
    def style(self) -> str:
        """The style's name without its variant ("ngspice")."""
        return split_style(self.magic_style)[0]

    @property
    def variant(self) -> str:
        """The variant in the parentheses ("hrhc"; "" for the typical style)."""
        return split_style(self.magic_style)[1]


def split_style(magic_style: str) -> tuple[str, str]:
    """("ngspice", "hrhc") of "ngspice(hrhc)"; a string of another form fails."""
    m = _STYLE.fullmatch(magic_style.strip()) if isinstance(magic_style, str) else None
    if not m:
        raise CornerError(f"Magic extraction style {magic_style!r} is not of the form style(variant)")
    return m.group(1), m.group(2)


def _read(path: str | Path | None) -> tuple[Path, dict]:
    p = Path(path) if path else CORNERS_YAML
    try:
        data = yaml.safe_load(p.read_text())
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as e:
        raise CornerError(f"cannot read corners file {p}: {e}") from None
    if not isinstance(data, dict):
        raise CornerError(f"corners file {p} is not a mapping")
    return p, data


def _extraction_corners(p: Path, data: dict) -> dict[str, ExtractionCorner]:
    sec = data.get("extraction_corners")
    if not isinstance(sec, dict) or not sec:
        raise CornerError(f"corners file {p}: no extraction_corners section")
    out = {}
    for name, e in sec.items():
        if not isinstance(e, dict) or set(e) != {"magic_style", "column"}:
            raise CornerError(f"corners file {p}: extraction corner {name!r} must have exactly "
                              f"magic_style and column, has {e!r}")
        style, column = e["magic_style"], e["column"]
        if not isinstance(style, str) or not isinstance(column, str):
            raise CornerError(f"corners file {p}: extraction corner {name!r}: magic_style and column "
                              "must be strings")
        if column not in COLUMNS:
            raise CornerError(f"corners file {p}: extraction corner {name!r}: column {column!r} is "
                              f"none of {COLUMNS}")
        split_style(style)
        out[str(name)] = ExtractionCorner(str(name), style.strip(), column)
    return out


def load_extraction_corners(path: str | Path | None = None) -> dict[str, ExtractionCorner]:
    """The extraction corners of the corners file (default corners.yaml), by name."""
    p, data = _read(path)
    return _extraction_corners(p, data)


def _corners(p: Path, data: dict) -> dict[str, Corner]:
    order, sec = data.get("order"), data.get("corners")
    if not isinstance(sec, dict) or not sec:
        raise CornerError(f"corners file {p}: no corners section")
    if not isinstance(order, list) or not order or len(set(map(str, order))) != len(order):
        raise CornerError(f"corners file {p}: order must be a non-empty list without repeats")
    if set(map(str, order)) != set(map(str, sec)):
        raise CornerError(f"corners file {p}: order {order} does not list the corners {list(sec)}")
    out = {}
    for name in order:
        c = sec[name]
        try:
            corner = Corner(str(name), str(c["mos"]), str(c["res"]), str(c["cap"]),
                            float(c["temp_c"]), float(c["vdd_v"]), str(c["extraction"]))
        except (KeyError, TypeError, ValueError) as e:
            raise CornerError(f"corners file {p}: corner {name!r} lacks a field or has a bad one: "
                              f"{e}") from None
        if not (math.isfinite(corner.temp_c) and math.isfinite(corner.vdd_v) and corner.vdd_v > 0):
            raise CornerError(f"corners file {p}: corner {name!r}: temp_c {corner.temp_c} or vdd_v "
                              f"{corner.vdd_v} is not a finite number (vdd_v positive)")
        out[str(name)] = corner
    return out


def check_pairs(corners: dict[str, Corner], extraction_corners: dict[str, ExtractionCorner]) -> None:
    """Raise CornerError unless every corner names a known extraction corner and
    each MOS corner is paired as PAIR_RULES states (mos_tt: target column,
    typical style; mos_ss: max column, variant hrhc; mos_ff: min column,
    variant lrlc). A corner on a MOS section with no rule fails."""
    errors = []
    for c in corners.values():
        e = extraction_corners.get(c.extraction)
        if e is None:
            errors.append(f"corner {c.name} names extraction corner {c.extraction!r}, not one of "
                          f"{sorted(extraction_corners)}")
            continue
        rule = PAIR_RULES.get(c.mos)
        if rule is None:
            errors.append(f"corner {c.name}: MOS section {c.mos!r} has no extraction pairing rule "
                          f"(rules for {sorted(PAIR_RULES)})")
            continue
        column, variant = rule
        if e.column != column:
            errors.append(f"corner {c.name} ({c.mos}) is paired with extraction corner {e.name} on the "
                          f"{e.column} column; {c.mos} pairs with the {column} column")
        if e.variant != variant:
            want = f"variant ({variant})" if variant else "the typical style (no variant)"
            errors.append(f"corner {c.name} ({c.mos}) is paired with extraction corner {e.name}, Magic "
                          f"style {e.magic_style}; {c.mos} pairs with {want}")
    if errors:
        raise CornerError("; ".join(errors))


def load_corners(path: str | Path | None = None) -> dict[str, Corner]:
    """The corners of the corners file (default corners.yaml), in its `order`,
    after check_pairs against the file's extraction corners."""
    p, data = _read(path)
    corners = _corners(p, data)
    ecs = _extraction_corners(p, data)
    try:
        check_pairs(corners, ecs)
    except CornerError as e:
        raise CornerError(f"corners file {p}: {e}") from None
    return corners
