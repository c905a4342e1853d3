"""An extraction folder for the benches' tests: per-corner copies of a small
DUT netlist (tests/cases/bench_spine_schematic.spice by default), each with
the header line the extraction writes, as the extraction writes them:
<folder>/<subckt>.<corner>.post.spice for tt, slow and fast, and
<folder>/<subckt>.tt.one_end.post.spice.

The header fields are literals here, not read from corners.yaml: the pairs
the issue fixes (tt typical / target / ngspice(), slow high_rc / max /
ngspice(hrhc) at 125 C, fast low_rc / min / ngspice(lrlc) at -40 C);
tests/test_corner_pairs.py holds corners.yaml to the same values.
"""
from __future__ import annotations

from pathlib import Path

SPINE = Path(__file__).resolve().parent / "bench_spine_schematic.spice"
CORNERS = ("tt", "slow", "fast")
FIELDS = {
    "tt": {"corner": "tt", "extraction": "typical", "magic_style": "ngspice()", "column": "target",
           "wiring_temp_c": "27"},
    "slow": {"corner": "slow", "extraction": "high_rc", "magic_style": "ngspice(hrhc)", "column": "max",
             "wiring_temp_c": "125"},
    "fast": {"corner": "fast", "extraction": "low_rc", "magic_style": "ngspice(lrlc)", "column": "min",
             "wiring_temp_c": "-40"},
}
PREFIX = "* ziguard post-layout netlist:"


def header(which: str, /, feed: str | None = "both", **over) -> str:
    """The header line of corner `which`'s netlist; `feed` and `over` replace
    fields (a value of None drops the field)."""
    f = dict(FIELDS[which], feed=feed)
    f.update(over)
    return PREFIX + " " + " ".join(f"{k}={v}" for k, v in f.items() if v is not None)


def name(subckt: str, corner: str, feed: str = "both") -> str:
    return f"{subckt}.{corner}.post.spice" if feed == "both" else f"{subckt}.{corner}.{feed}.post.spice"


def write(folder: str | Path, text: str | None = None, subckt: str = "spine",
          texts: dict[str, str] | None = None, headers: dict[str, str] | None = None) -> Path:
    """Write the four netlists into `folder` (created). `text`: the DUT netlist
    for every file (default: the spine schematic); `texts`: per file key (a
    corner, or "one_end") another text; `headers`: per file key another header
    line ("" writes none). Returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    base = text if text is not None else SPINE.read_text()
    files = {c: (c, "both") for c in CORNERS}
    files["one_end"] = ("tt", "one_end")
    for key, (corner, feed) in files.items():
        h = (headers or {}).get(key, header(corner, feed))
        body = (texts or {}).get(key, base)
        (folder / name(subckt, corner, feed)).write_text((h + "\n" if h else "") + body)
    return folder
