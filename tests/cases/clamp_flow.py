"""Test-cell builder and kit DRC/LVS runners for the leaf-cell tests
(clamp, trigger, detector). A leaf goes into a top cell with pin text on
<metal>.text over each port, and a schematic .SUBCKT of its devices.

A check that cannot run raises FlowError: a missing tool or report, a
crash, a time-out or an empty cross-reference is never a pass."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from ziguard.cells.base import Leaf, shapes  # noqa: E402
from ziguard.kit import Kit  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
import kitruns  # noqa: E402


class FlowError(RuntimeError):
    """A kit tool could not run or its report could not be read."""


def test_cell(kit: Kit, build, params: dict, top: str) -> tuple[db.Layout, Leaf, db.Cell]:
    """Build a leaf with `build(layout, kit, params)` and wrap it in `top`
    with pin text over the first shape of each port."""
    ly = db.Layout()
    ly.dbu = 0.001
    leaf = build(ly, kit, params)
    tc = ly.create_cell(top)
    tc.insert(db.CellInstArray(leaf.cell.cell_index(), db.Trans()))
    for name, ports in leaf.ports.items():
        p = ports[0]
        shapes(tc, kit, f"{p.layer}.text").insert(db.Text(name, db.Trans(p.box.center())))
    return ly, leaf, tc


def schematic(leaf: Leaf, top: str, pins: list[str]) -> str:
    return "\n".join([f".SUBCKT {top} {' '.join(pins)}", *leaf.devices, ".ENDS", ""])


def write_case(kit: Kit, build, params: dict, top: str, pins: list[str], run: Path,
               schematic_text: str | None = None) -> tuple[Path, Path, Leaf, db.Layout]:
    run.mkdir(parents=True, exist_ok=True)
    ly, leaf, tc = test_cell(kit, build, params, top)
    gds = run / f"{top}.gds"
    ly.write(str(gds))
    sp = run / f"{top}.spice"
    sp.write_text(schematic_text if schematic_text is not None else schematic(leaf, top, pins))
    return gds, sp, leaf, ly


def run_drc(kit: Kit, gds: Path, run_dir: Path, antenna: bool = False, timeout: int = 900) -> dict[str, int]:
    """Kit DRC main + extra rules, no density, judged by ziguard.signoff.drc.
    Returns {rule: count} of violations."""
    try:
        return kitruns.drc_counts(gds, run_dir, antenna=antenna, timeout=timeout)
    except (OSError, kitruns.RunError) as e:
        raise FlowError(str(e)) from e


def run_lvs(kit: Kit, gds: Path, spice: Path, run_dir: Path, timeout: int = 900) -> dict:
    """Kit LVS (deep), judged by ziguard.signoff.lvs's reader. Returns
    {'match', 'circuits', 'reasons', 'devices': [(name, class, params, nets)]}."""
    try:
        return kitruns.lvs_check(gds, spice, run_dir, timeout)
    except (OSError, kitruns.RunError) as e:
        raise FlowError(str(e)) from e


# ---------------------------------------------------------------------------
# helpers the leaf tests share

def spine_section(name: str) -> dict:
    """One section of designs/spine.yaml, as leaf parameters."""
    import yaml
    data = yaml.safe_load((ROOT / "designs" / "spine.yaml").read_text())
    return dict(data[name])


def lvs_verdict(kit: Kit, gds: Path, spice: Path, run_dir: Path) -> bool:
    """True only for a clean match; a run that cannot complete is a failure."""
    try:
        return run_lvs(kit, gds, spice, run_dir)["match"]
    except FlowError:
        return False


def pcell_text(cell: db.Cell, kit: Kit, prefix: str) -> str:
    """The first TEXT.drawing label under `cell` starting with `prefix`."""
    ly = cell.layout()
    li = ly.layer(kit.layer("TEXT").layer, kit.layer("TEXT").datatype)
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text() and s.text_string.startswith(prefix):
            return s.text_string
        it.next()
    raise AssertionError(f"no TEXT label {prefix!r} under {cell.name}")


def check_ports(leaf: Leaf, kit: Kit, names: list[str]) -> None:
    """Every port named, on Metal2, inside the cell and over drawn Metal2."""
    assert sorted(leaf.ports) == sorted(names)
    ly = leaf.cell.layout()
    m2 = kit.layer("Metal2")
    reg = db.Region(leaf.cell.begin_shapes_rec(ly.layer(m2.layer, m2.datatype))).merged()
    for name, ports in leaf.ports.items():
        assert ports, name
        for p in ports:
            assert p.layer == "Metal2", (name, p.layer)
            assert leaf.cell.bbox().contains(p.box.p1) and leaf.cell.bbox().contains(p.box.p2)
            assert (db.Region(p.box) - reg).is_empty(), f"port {name} not covered by Metal2"
    # no Metal3 or above outside via stacks is checked per leaf by its test


def _beside(anchor: db.Box, side: str, gap: int, size: int) -> db.Box:
    c = anchor.center()
    if side == "left":
        return db.Box(anchor.left - gap - size, c.y - size // 2, anchor.left - gap, c.y + size // 2)
    if side == "right":
        return db.Box(anchor.right + gap, c.y - size // 2, anchor.right + gap + size, c.y + size // 2)
    if side == "below":
        return db.Box(c.x - size // 2, anchor.bottom - gap - size, c.x + size // 2, anchor.bottom - gap)
    if side == "above":
        return db.Box(c.x - size // 2, anchor.top + gap, c.x + size // 2, anchor.top + gap + size)
    raise ValueError(side)


def planted_m2_spacing(kit: Kit, gds: Path, out: Path, top: str, fail_at: tuple[db.Box, str],
                       pass_at: tuple[db.Box, str]) -> Path:
    """A copy of `gds` with a Metal2 box one grid step closer than the Metal2
    space rule to one port (must be flagged) and one exactly at the rule
    beside another (must not be)."""
    ly = db.Layout()
    ly.read(str(gds))
    tc = ly.cell(top)
    sp = kit.rule_dbu("Mn_b")
    g = kit.rule_dbu("grid")
    s = shapes(tc, kit, "Metal2")
    s.insert(_beside(fail_at[0], fail_at[1], sp - g, 500))
    s.insert(_beside(pass_at[0], pass_at[1], sp, 500))
    ly.write(str(out))
    return out


def without_instances(gds: Path, out: Path, pcell_name: str) -> Path:
    """A copy of `gds` with every instance of kit PCell `pcell_name` deleted."""
    ly = db.Layout()
    ly.read(str(gds))
    for c in ly.each_cell():
        for inst in list(c.each_inst()):
            if inst.cell.basic_name() == pcell_name or inst.cell.name.startswith(pcell_name):
                inst.delete()
    ly.write(str(out))
    return out


def with_line(spice: Path, out: Path, old: str, new: str) -> Path:
    text = spice.read_text()
    if old not in text:
        raise AssertionError(f"{old!r} not in the schematic")
    out.write_text(text.replace(old, new))
    return out
