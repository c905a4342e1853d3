"""Small test cells for the DRC and LVS sign-off tests, built from kit PCells.

`build_cell(out_dir)` writes signoff_cell.gds and signoff_cell.spice: one
sg13_lv_nmos (w=2u, ng=2), one rppd in its drain, one dantenna on the gate,
a p+ tap ring drawn from Activ, pSD, Cont and Metal1, Metal1/Metal2 wiring and
pin text on <metal>.text. Pins, in this order: IN, OUT, G, VSS.

`build_pair(out_dir)` writes a two-level layout (signoff_pair) holding the cell
above and a second leaf (signoff_res, one rppd), for checks where one circuit
of several mismatches.

Both return {"gds", "spice", "topcell", "ports"}. The tests call these; the
same tests can later be pointed at a compiled network by returning its files
in the same shape.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ziguard.kit import get_kit, um

PORTS = ["IN", "OUT", "G", "VSS"]

NMOS = {"w": "2u", "l": "0.13u", "ng": "2"}
RPPD = {"w": "0.5u", "l": "2u"}
DANT = {"w": "0.78u", "l": "0.78u"}


def _layer(ly, kit, name):
    li = kit.layer(name)
    return ly.layer(li.layer, li.datatype)


def _rect(cell, ly, kit, name, x1, y1, x2, y2):
    cell.shapes(_layer(ly, kit, name)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def _label(cell, ly, kit, metal, text, x, y):
    cell.shapes(_layer(ly, kit, f"{metal}.text")).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def _tap_ring(cell, ly, kit, inner: db.Box, width: int):
    """A closed p+ substrate tie: Activ + pSD + Cont + Metal1, around `inner`."""
    cnt_a = kit.rule_dbu("Cnt_a")     # contact size
    cnt_b = kit.rule_dbu("Cnt_b")     # contact space
    psd_enc = kit.rule_dbu("pSD_c1")  # pSD enclosure of p+ Activ
    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)
    cell.shapes(_layer(ly, kit, "Activ")).insert(ring)
    cell.shapes(_layer(ly, kit, "Metal1")).insert(ring)
    psd = db.Region(outer.enlarged(psd_enc, psd_enc)) - db.Region(inner.enlarged(-psd_enc, -psd_enc))
    cell.shapes(_layer(ly, kit, "pSD")).insert(psd)
    pitch = cnt_a + cnt_b
    off = (width - cnt_a) // 2
    cont = _layer(ly, kit, "Cont")
    # bottom and top rows, then left and right columns (corners left to the rows)
    for y in (outer.bottom + off, inner.top + off):
        x = outer.left + off
        while x + cnt_a <= outer.right - off:
            cell.shapes(cont).insert(db.Box(x, y, x + cnt_a, y + cnt_a))
            x += pitch
    for x in (outer.left + off, inner.right + off):
        y = inner.bottom + cnt_b
        while y + cnt_a <= inner.top - cnt_b:
            cell.shapes(cont).insert(db.Box(x, y, x + cnt_a, y + cnt_a))
            y += pitch
    return outer


def _draw_cell(ly, kit, name="signoff_cell") -> db.Cell:
    top = ly.create_cell(name)
    cnt_a = kit.rule_dbu("Cnt_a")
    cnt_d = kit.rule_dbu("Cnt_d")     # GatPoly enclosure of Cont
    m1_c1 = kit.rule_dbu("M1_c1")     # Metal1 endcap enclosure of Cont
    v1_a = kit.rule_dbu("V1_a")       # Via1 size
    v1_c1 = kit.rule_dbu("V1_c1")     # Metal1 endcap enclosure of Via1
    vn_c1 = kit.rule_dbu("Vn_c1")     # Metal2 endcap enclosure of Via1

    # nmos at the origin: Activ 0..1.32 x 0..1.0 um; S at x 0.07-0.23 and
    # 1.09-1.25, D at 0.58-0.74, gates at 0.34-0.47 and 0.85-0.98 (PCell geometry)
    nm = kit.pcell(ly, "nmos", NMOS)
    top.insert(db.CellInstArray(nm.cell_index(), db.Trans()))
    nb = nm.bbox()
    gate_top = nb.top                                    # poly end above Activ
    # gate strap: poly bar over both gate ends with one contact to Metal1
    gx = (nb.left + nb.right) // 2 - cnt_a // 2
    gy = gate_top + um(0.07)
    _rect(top, ly, kit, "GatPoly", um(0.34), gate_top - um(0.08), um(0.98), gy + cnt_a + cnt_d)
    _rect(top, ly, kit, "Cont", gx, gy, gx + cnt_a, gy + cnt_a)
    g_m1 = db.Box(um(0.40), gy - m1_c1, um(0.92), gy + cnt_a + m1_c1)
    _rect(top, ly, kit, "Metal1", g_m1.left, g_m1.bottom, g_m1.right, g_m1.top)

    # sources tied down to the tap ring (VSS) on Metal1
    _rect(top, ly, kit, "Metal1", um(0.07), um(-0.40), um(1.25), um(-0.22))
    _rect(top, ly, kit, "Metal1", um(1.09), um(-0.40), um(1.25), 0)
    _rect(top, ly, kit, "Metal1", um(0.07), um(-1.50), um(0.23), 0)

    # rppd to the right; its lower head at the drain's Via1 height
    rp = kit.pcell(ly, "rppd", RPPD)
    rp_off = db.Vector(um(2.5), um(0.8))
    top.insert(db.CellInstArray(rp.cell_index(), db.Trans(rp_off)))
    heads = sorted((b.moved(rp_off) for b in db.Region(rp.begin_shapes_rec(_layer(ly, kit, "Metal1"))).each()),
                   key=lambda p: p.bbox().bottom)
    low, high = heads[0].bbox(), heads[-1].bbox()

    # drain -> rppd lower head on Metal2
    vy = (low.bottom + low.top) // 2 - v1_a // 2
    dx = um(0.66) - v1_a // 2
    _rect(top, ly, kit, "Metal1", dx - um(0.02), vy - v1_c1, dx + v1_a + um(0.02), vy + v1_a + v1_c1)
    _rect(top, ly, kit, "Via1", dx, vy, dx + v1_a, vy + v1_a)
    rx = (low.left + low.right) // 2 - v1_a // 2
    _rect(top, ly, kit, "Via1", rx, vy, rx + v1_a, vy + v1_a)
    m2 = db.Box(dx - vn_c1, vy - vn_c1, low.right, vy + v1_a + vn_c1)
    _rect(top, ly, kit, "Metal2", m2.left, m2.bottom, m2.right, m2.top)

    # dantenna on the gate net, left of the nmos; Metal1 widened to enclose its contacts
    da = kit.pcell(ly, "dantenna", DANT)
    da_off = db.Vector(um(-1.6), um(1.0))
    top.insert(db.CellInstArray(da.cell_index(), db.Trans(da_off)))
    dc = db.Region(da.begin_shapes_rec(_layer(ly, kit, "Cont"))).bbox().moved(da_off)
    _rect(top, ly, kit, "Metal1", dc.left - m1_c1, dc.bottom - m1_c1, dc.right + m1_c1, dc.top + m1_c1)
    _rect(top, ly, kit, "Metal1", dc.right, g_m1.bottom, g_m1.right, g_m1.top)

    # tap ring (VSS) around everything
    inner = top.bbox().enlarged(um(1.0), um(1.0))
    inner = db.Box(inner.left, um(-1.5), inner.right, inner.top)
    ring = _tap_ring(top, ly, kit, inner, um(0.5))

    _label(top, ly, kit, "Metal1", "IN", high.center().x, high.center().y)
    _label(top, ly, kit, "Metal2", "OUT", (m2.left + m2.right) // 2, m2.center().y)
    _label(top, ly, kit, "Metal1", "G", g_m1.center().x, g_m1.center().y)
    _label(top, ly, kit, "Metal1", "VSS", ring.center().x, ring.bottom + um(0.25))
    return top


def cell_spice(name="signoff_cell", ports=None) -> str:
    """The schematic of the cell in the form the kit's LVS compares."""
    p = ports or PORTS
    return (f".SUBCKT {name} {' '.join(p)}\n"
            f"M1 OUT G VSS VSS sg13_lv_nmos w={NMOS['w']} l={NMOS['l']}\n"
            f"R1 IN OUT VSS rppd w={RPPD['w']} l={RPPD['l']}\n"
            f"D1 VSS G dantenna w={DANT['w']} l={DANT['l']}\n"
            f".ENDS {name}\n")


def build_cell(out_dir, name="signoff_cell") -> dict:
    kit = get_kit()
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    top = _draw_cell(ly, kit, name)
    # keep only the drawn cell tree (the PCell library proxies are flattened into static cells)
    gds = out / f"{name}.gds"
    ly.write(str(gds))
    spice = out / f"{name}.spice"
    spice.write_text(cell_spice(name))
    return {"gds": str(gds), "spice": str(spice), "topcell": top.name, "ports": list(PORTS)}


RES2 = {"w": "0.5u", "l": "1u"}


def _draw_res(ly, kit, name="signoff_res") -> db.Cell:
    """A second leaf: one rppd with Metal1 pins A, B and a tap ring (SUB)."""
    c = ly.create_cell(name)
    rp = kit.pcell(ly, "rppd", RES2)
    c.insert(db.CellInstArray(rp.cell_index(), db.Trans()))
    heads = sorted((p.bbox() for p in db.Region(rp.begin_shapes_rec(_layer(ly, kit, "Metal1"))).each()),
                   key=lambda b: b.bottom)
    ring = _tap_ring(c, ly, kit, c.bbox().enlarged(um(1.0), um(1.0)), um(0.5))
    _label(c, ly, kit, "Metal1", "A", heads[0].center().x, heads[0].center().y)
    _label(c, ly, kit, "Metal1", "B", heads[-1].center().x, heads[-1].center().y)
    _label(c, ly, kit, "Metal1", "SUB", ring.center().x, ring.bottom + um(0.25))
    return c


def pair_spice(res_l=None) -> str:
    return (cell_spice("signoff_cell")
            + ".SUBCKT signoff_res A B SUB\n"
            + f"R1 A B SUB rppd w={RES2['w']} l={res_l or RES2['l']}\n"
            + ".ENDS signoff_res\n"
            + ".SUBCKT signoff_pair IN OUT G VSS A B\n"
            + "X1 IN OUT G VSS signoff_cell\n"
            + "X2 A B VSS signoff_res\n"
            + ".ENDS signoff_pair\n")


def build_pair(out_dir) -> dict:
    """signoff_pair: signoff_cell and signoff_res side by side, pins brought up by
    labels in the top cell on the leaves' pin shapes."""
    kit = get_kit()
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    a = _draw_cell(ly, kit, "signoff_cell")
    b = _draw_res(ly, kit, "signoff_res")
    top = ly.create_cell("signoff_pair")
    top.insert(db.CellInstArray(a.cell_index(), db.Trans()))
    shift = db.Vector(a.bbox().right + um(3.0) - b.bbox().left, 0)
    top.insert(db.CellInstArray(b.cell_index(), db.Trans(shift)))
    # the substrate joins both tap rings: one top pin VSS, no separate SUB
    for cell, t in ((a, db.Trans()), (b, db.Trans(shift))):
        for metal in ("Metal1", "Metal2"):
            for s in cell.shapes(_layer(ly, kit, f"{metal}.text")).each():
                if s.text.string == "SUB":
                    continue
                p = t * s.text.trans.disp.to_p()
                _label(top, ly, kit, metal, s.text.string, p.x, p.y)
    gds = out / "signoff_pair.gds"
    ly.write(str(gds))
    spice = out / "signoff_pair.spice"
    spice.write_text(pair_spice())
    return {"gds": str(gds), "spice": str(spice), "topcell": "signoff_pair",
            "ports": ["IN", "OUT", "G", "VSS", "A", "B"]}


if __name__ == "__main__":
    import sys
    print(build_cell(sys.argv[1] if len(sys.argv) > 1 else "."))


def plant_m1_spacing(src_gds, dst_gds, gap_dbu: int) -> None:
    """Deliberate DRC fault for a test, on a copy: a free Metal1 box placed
    `gap_dbu` inside the tap ring's inner left edge (the Metal1 spacing rule
    M1.b fails when gap_dbu is below the kit's value)."""
    kit = get_kit()
    ly = db.Layout()
    ly.read(str(src_gds))
    top = ly.top_cell()
    m1 = _layer(ly, kit, "Metal1")
    rings = [p for p in db.Region(top.shapes(m1)).merged().each() if p.holes() > 0]
    if len(rings) != 1:
        raise RuntimeError(f"expected one Metal1 ring in {src_gds}, found {len(rings)}")
    inner_left = min(pt.x for pt in rings[0].each_point_hole(0))
    y0 = um(0.2)
    _rect(top, ly, kit, "Metal1", inner_left + gap_dbu, y0, inner_left + gap_dbu + um(0.5), y0 + um(0.5))
    ly.write(str(dst_gds))
