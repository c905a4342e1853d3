"""Magic's C runs read the layout as drawn, ESD stripes included, because the
kit's Magic extraction tech gives diffusion no junction C of its own (the ESD
diode models hold the stripes' junction C). Shown on Magic itself: a p+
stripe in an n-well, contacted only at one end, five times longer, gains far
less C than the junction C the longer diffusion would add (0.85 fF/um2 area
junction C in the kit notes' layer stack: 19 fF for the 22.6 um2 added here).
Also shown: with the stripe's diffusion removed from the copy, the Metal1
over the stripe is counted against the well instead (what the extraction no
longer does)."""
from __future__ import annotations

import klayout.db as db
from ziguard.kit import get_kit, um
from ziguard.route import label
from ziguard.signoff.magic import parse_ext, run_magic_c

W_UM = 1.26                      # the 2kv stripe's width
JUNCTION_F_PER_UM2 = 0.85e-15    # p+ junction C per area (kit notes, layer stack)


def _stripe_gds(path, kit, length_um: float, metal_over: bool, diffusion: bool = True) -> None:
    """A p+ stripe W_UM x length_um in an n-well; contacts and a Metal1 pad at its
    left end only (metal_over: Metal1 along the whole stripe too). Pin text PAD."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("jc")

    def ins(name, b):
        L = kit.layer(name)
        top.shapes(ly.layer(L.layer, L.datatype)).insert(b)
    L, W = um(length_um), um(W_UM)
    s = db.Box(0, 0, L, W)
    if diffusion:
        ins("Activ", s)
        ins("pSD", s.enlarged(um(0.3), um(0.3)))
    ins("NWell", s.enlarged(um(2.0), um(2.0)))
    c = um(0.16)
    m1 = db.Box(0, 0, um(1.0), W) if not metal_over else s
    ins("Metal1", m1)
    if diffusion:
        for y in (um(0.2), um(0.9)):
            ins("Cont", db.Box(um(0.2), y, um(0.2) + c, y + c))
    label(top, kit, "Metal1", "PAD", db.Point(um(0.5), W // 2))
    ly.write(str(path))


def _pad_c(tmp_path, name, **kw) -> float:
    kit = get_kit()
    g = tmp_path / f"{name}.gds"
    _stripe_gds(g, kit, **kw)
    ext, _ = run_magic_c(g, "jc", tmp_path / name, kit)
    e = parse_ext(ext.read_text())
    node = e.nodes.get("PAD")
    assert node is not None, f"Magic wrote no node PAD: {sorted(e.nodes)}"
    return node.c_af * e.cscale * 1e-18 + sum(c * e.cscale * 1e-18 for a, b, c in e.caps if "PAD" in (a, b))


def test_magic_gives_diffusion_no_junction_c(tmp_path):
    short = _pad_c(tmp_path, "short", length_um=5.0, metal_over=False)
    long = _pad_c(tmp_path, "long", length_um=23.0, metal_over=False)
    added_junction = JUNCTION_F_PER_UM2 * W_UM * (23.0 - 5.0)
    # a model of the diffusion's junction would add ~19 fF; Magic adds next to nothing
    assert long - short < 0.05 * added_junction, (short, long, added_junction)


def test_stripe_diffusion_shields_its_own_metal1(tmp_path):
    kept = _pad_c(tmp_path, "kept", length_um=27.0, metal_over=True, diffusion=True)
    removed = _pad_c(tmp_path, "removed", length_um=27.0, metal_over=True, diffusion=False)
    # without the diffusion the stripe's Metal1 is counted against the well: at
    # least its area C (37 aF/um2, kit notes) more
    assert removed - kept > 0.8 * 37e-18 * W_UM * 27.0, (kept, removed)
