"""Generator of the extraction test cell (a project-written test input).

Circuit (pins IN, G, D, VSS):
  M1  D G VSS VSS  sg13_lv_nmos w=2u l=0.13u
  R1  IN D         rppd w=0.5u l=2u (bulk: substrate)
  C1  IN VSS       cap_cmim 7u x 7u
  D1  VSS G        dantenna 0.78u x 0.78u
IN reaches R1 and C1 through a long plain Metal3 wire (LONG_WIRE_*), whose R
and C can be computed by hand. A p+ tap ring (Activ, pSD, Cont, Metal1)
around the NMOS carries VSS. Each pin is a box on <metal>.pin with its text
on <metal>.text at the box's centre (as ziguard.compile.pin draws them),
every pin box inside its net's drawn metal (the kit's LVS connects the text,
not the pin shape). The IN pin is a LONG_WIRE_W_UM square of Metal3 past the
wire's far end, so the wire between the landing and the pin's edge is
LONG_WIRE_L_UM long.

    python3 tests/cases/extract_cell.py OUT_DIR   -> OUT_DIR/extract_cell.gds, .spice
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from ziguard.kit import Kit, get_kit, um

CELL = "extract_cell"
LONG_WIRE_LAYER = "Metal3"
LONG_WIRE_W_UM = 1.0
LONG_WIRE_L_UM = 200.0

SCHEMATIC = f"""* extraction test cell (schematic, the form the kit's LVS compares)
.SUBCKT {CELL} IN G D VSS
M1 D G VSS VSS sg13_lv_nmos w=2u l=0.13u
R1 IN D VSS rppd w=0.5u l=2u
C1 IN VSS cap_cmim w=7u l=7u
D1 VSS G dantenna w=0.78u l=0.78u
.ENDS
"""


class _Draw:
    def __init__(self, layout: db.Layout, cell: db.Cell, kit: Kit):
        self.ly, self.cell, self.kit = layout, cell, kit

    def li(self, name: str) -> int:
        l = self.kit.layer(name)
        return self.ly.layer(l.layer, l.datatype)

    def box(self, name: str, b: db.Box) -> db.Box:
        self.cell.shapes(self.li(name)).insert(b)
        return b

    def text(self, metal: str, label: str, x: int, y: int) -> None:
        self.cell.shapes(self.li(f"{metal}.text")).insert(db.Text(label, db.Trans(db.Vector(x, y))))

    def pin(self, metal: str, label: str, b: db.Box) -> db.Box:
        """A pin: box b on <metal>.pin and its text at the box's centre. The box
        must lie inside the metal already drawn here (checked)."""
        m = db.Region(self.cell.begin_shapes_rec(self.li(metal))).merged()
        if not (db.Region(b) - m).is_empty():
            raise ValueError(f"pin {label}: its {metal}.pin box {b} is not inside the drawn {metal}")
        self.box(f"{metal}.pin", b)
        c = b.center()
        self.text(metal, label, c.x, c.y)
        return b

    def vias(self, via: str, b: db.Box, size: int, space: int) -> None:
        """An array of square cuts centred in box b."""
        pitch = size + space
        nx = max(1, (b.width() + space) // pitch)
        ny = max(1, (b.height() + space) // pitch)
        x0 = b.center().x - (nx * pitch - space) // 2
        y0 = b.center().y - (ny * pitch - space) // 2
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(via, db.Box(x, y, x + size, y + size))

    def pin_boxes(self, inst: db.Instance, layer: str) -> list[db.Box]:
        li = self.li(layer)
        out = [s.box.transformed(inst.trans) for s in inst.cell.each_shape(li) if s.is_box()]
        return sorted(out, key=lambda b: (b.left, b.bottom))


def build(kit: Kit | None = None) -> db.Layout:
    kit = kit or get_kit()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    d = _Draw(ly, top, kit)

    # kit rules (um -> dbu), bound to names as the kit's PCell code does
    cnt_a = kit.rule_dbu("Cnt_a")
    cnt_b = kit.rule_dbu("Cnt_b")
    v1_a, v1_b = kit.rule_dbu("V1_a"), kit.rule_dbu("V1_b1")   # b1: arrays of 3x3 and more
    vn_a, vn_b = kit.rule_dbu("Vn_a"), kit.rule_dbu("Vn_b1")
    tv1_a, tv1_b = kit.rule_dbu("TV1_a"), kit.rule_dbu("TV1_b")
    psd_c = kit.rule_dbu("pSD_c")
    gat_enc_cnt = kit.rule_dbu("Cnt_d")
    mn_b = kit.rule_dbu("Mn_b")
    enc = um(0.1)  # generous metal enclosure of every cut

    def place(name, params, x, y):
        c = kit.pcell(ly, name, params)
        return top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Vector(x, y))))

    # ---- NMOS and its p+ tap ring (VSS) ---------------------------------
    mn = place("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}, um(20), um(20))
    sd = d.pin_boxes(mn, "Metal1.pin")          # [S, D]
    gate = d.pin_boxes(mn, "GatPoly.pin")[0]
    act = mn.bbox_per_layer(d.li("Activ"))
    s_m1, d_m1 = sd[0], sd[1]

    ring_w = um(0.6)
    r_in = act.enlarged(um(2.5), um(3.0))
    r_out = r_in.enlarged(ring_w, ring_w)
    ring = db.Region(r_out) - db.Region(r_in)
    top.shapes(d.li("Activ")).insert(ring)
    top.shapes(d.li("pSD")).insert(db.Region(r_out.enlarged(psd_c, psd_c)) - db.Region(r_in.enlarged(-psd_c, -psd_c)))
    top.shapes(d.li("Metal1")).insert(ring)
    for side in (db.Box(r_out.left, r_out.bottom, r_out.right, r_in.bottom),
                 db.Box(r_out.left, r_in.top, r_out.right, r_out.top)):
        d.vias("Cont", side.enlarged(-um(0.7), -um(0.22)), cnt_a, cnt_b)
    for side in (db.Box(r_out.left, r_in.bottom, r_in.left, r_in.top),
                 db.Box(r_in.right, r_in.bottom, r_out.right, r_in.top)):
        d.vias("Cont", side.enlarged(-um(0.22), -um(0.7)), cnt_a, cnt_b)
    vss_pin_y = r_out.center().y

    # source -> left ring side on Metal1
    ym = s_m1.center().y
    d.box("Metal1", db.Box(r_in.left - um(0.1), ym - um(0.15), s_m1.right, ym + um(0.15)))

    # gate: poly pad above the channel, contact, Metal1, Via1, Metal2 (net G)
    pp = db.Box(gate.center().x - um(0.21), gate.top, gate.center().x + um(0.21), gate.top + um(0.42))
    d.box("GatPoly", pp)
    cc = pp.center()
    d.box("Cont", db.Box(cc.x - cnt_a // 2, cc.y - cnt_a // 2, cc.x + cnt_a // 2, cc.y + cnt_a // 2))
    gm1 = d.box("Metal1", db.Box(cc.x - um(0.2), cc.y - um(0.15), cc.x + um(0.2), cc.y + um(1.2)))
    assert gat_enc_cnt <= um(0.13)
    gv = db.Box(gm1.left, gm1.top - um(0.45), gm1.right, gm1.top)
    d.vias("Via1", gv, v1_a, v1_b)
    # Metal2 G: up past the ring, then left to the dantenna
    g_y = r_out.top + um(1.5)
    d.box("Metal2", db.Box(gm1.left, gv.bottom, gm1.right, g_y + um(0.5)))

    # ---- dantenna on G (anode: substrate) -------------------------------
    da = place("dantenna", {"w": "0.78u", "l": "0.78u"}, r_out.left - um(6), g_y - um(3))
    da_m1 = d.pin_boxes(da, "Metal1")[0]
    land = d.box("Metal1", da_m1.enlarged(um(0.0), um(0.0)))
    d.vias("Via1", land.enlarged(-um(0.15), -um(0.15)), v1_a, v1_b)
    d.box("Metal2", db.Box(land.left, land.bottom, land.right, g_y + um(0.5)))
    d.box("Metal2", db.Box(land.left, g_y - um(0.5) + um(0.5), gm1.right, g_y + um(0.5)))
    d.pin("Metal2", "G", db.Box(land.left, g_y - um(0.25), land.right, g_y + um(0.25)))

    # ---- drain: Metal1 down, Via1, Metal2 right (net D) -----------------
    dl = d.box("Metal1", db.Box(d_m1.left, act.bottom - um(0.9), d_m1.left + um(0.5), d_m1.bottom + um(0.3)))
    dv = db.Box(dl.left, dl.bottom, dl.right, dl.bottom + um(0.5))
    d.vias("Via1", dv, v1_a, v1_b)

    # ---- rppd: D at its bottom terminal, IN at its top -------------------
    rp = place("rppd", {"w": "0.5u", "l": "2u"}, r_out.right + um(5), act.bottom)
    t_bot, t_top = sorted(d.pin_boxes(rp, "Metal1.pin"), key=lambda b: b.bottom)
    d.vias("Via1", t_bot, v1_a, v1_b)
    d_y0 = t_bot.bottom
    d.box("Metal2", db.Box(dv.left, min(dv.bottom, d_y0), t_bot.right, min(dv.bottom, d_y0) + um(0.5)))
    d.box("Metal2", db.Box(t_bot.left, min(dv.bottom, d_y0), t_bot.right, t_bot.top))
    d.box("Metal2", db.Box(dv.left, min(dv.bottom, d_y0), dv.right, dv.top))
    d.pin("Metal2", "D", db.Box(t_bot.left, min(dv.bottom, d_y0), t_bot.right, min(dv.bottom, d_y0) + um(0.5)))

    # top terminal: Via1, Metal2, Via2 up to Metal3 (net IN)
    d.vias("Via1", t_top, v1_a, v1_b)
    in_m2 = d.box("Metal2", db.Box(t_top.left, t_top.bottom, t_top.right, t_top.top + um(1.0)))
    in_v2 = db.Box(in_m2.left, in_m2.top - um(0.5), in_m2.right, in_m2.top)
    d.vias("Via2", in_v2, vn_a, vn_b)
    m3_y = in_v2.center().y
    in_m3 = d.box("Metal3", db.Box(in_m2.left, in_v2.bottom, in_m2.right, in_v2.top))

    # ---- cap_cmim: PLUS (TopMetal1) on IN, MINUS (Metal5) on VSS ---------
    cm = place("cmim", {"w": "7u", "l": "7u"}, r_out.right + um(12), r_out.top + um(4))
    m5 = cm.bbox_per_layer(d.li("Metal5"))
    tm1 = cm.bbox_per_layer(d.li("TopMetal1"))
    # TopMetal1 tab left of the plate, TopVia1 onto a Metal5 island, Via4/Via3 to Metal3
    isl = db.Box(m5.left - mn_b - um(2.5), tm1.bottom, m5.left - mn_b - um(0.5), tm1.bottom + um(2.0))
    d.box("TopMetal1", db.Box(isl.left, isl.bottom, tm1.left + um(1.0), isl.top))
    d.box("Metal5", isl)
    d.vias("TopVia1", isl.enlarged(-kit.rule_dbu("TV1_d"), -kit.rule_dbu("TV1_d")), tv1_a, tv1_b)
    d.box("Metal4", isl)
    d.vias("Via4", isl.enlarged(-enc, -enc), vn_a, vn_b)
    d.vias("Via3", isl.enlarged(-enc, -enc), vn_a, vn_b)
    d.box("Metal3", isl)
    # Metal3 from the rppd's IN landing to the island
    d.box("Metal3", db.Box(in_m3.left, in_m3.bottom, isl.left + um(0.5), in_m3.top))
    d.box("Metal3", db.Box(isl.left, in_m3.bottom, isl.left + um(0.5), isl.bottom))
    # Metal5 bottom plate: tab to the right, stack down to Metal1, Metal1 back to the ring
    bt = db.Box(m5.right, m5.bottom, m5.right + um(2.0), m5.bottom + um(2.0))
    d.box("Metal5", bt)
    for lay in ("Metal4", "Metal3", "Metal2", "Metal1"):
        d.box(lay, bt)
    for via in ("Via4", "Via3", "Via2"):
        d.vias(via, bt.enlarged(-enc, -enc), vn_a, vn_b)
    d.vias("Via1", bt.enlarged(-enc, -enc), v1_a, v1_b)
    vss_y = r_out.top + um(2.8)
    d.box("Metal1", db.Box(bt.left, vss_y, bt.right, bt.bottom))
    d.box("Metal1", db.Box(r_out.right - ring_w, r_out.top - um(0.1), bt.right, vss_y + um(0.6)) )
    d.box("Metal1", db.Box(r_out.right - ring_w, r_out.top - um(0.1), r_out.right, vss_y + um(0.6)))

    # ---- the long plain Metal3 wire: from the IN landing to the IN pin ---
    wl, ww = um(LONG_WIRE_L_UM), um(LONG_WIRE_W_UM)
    x0 = in_m3.right
    wy = in_m3.bottom - um(6.0)
    d.box("Metal3", db.Box(in_m3.left, wy, in_m3.right, in_m3.top))
    wire = d.box("Metal3", db.Box(x0, wy, x0 + wl, wy + ww))
    in_pin = d.box("Metal3", db.Box(wire.right, wy, wire.right + ww, wy + ww))
    d.pin("Metal3", "IN", in_pin)
    # VSS: on the tap ring's left side, a ring-wide box centred where its text was
    d.pin("Metal1", "VSS", db.Box(r_out.left, vss_pin_y - ring_w // 2, r_out.left + ring_w,
                                  vss_pin_y + ring_w // 2))
    return ly


def write(out_dir: str | Path, kit: Kit | None = None) -> tuple[Path, Path]:
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    ly = build(kit)
    gds = out / f"{CELL}.gds"
    ly.write(str(gds))
    sp = out / f"{CELL}.spice"
    sp.write_text(SCHEMATIC)
    return gds, sp


def lvs(gds: Path, spice: Path, run_dir: Path) -> tuple[Path, Path]:
    """The kit's LVS (deep) of gds against spice in a fresh run_dir; returns the
    extracted netlist and the .lvsdb (a missing one raises; the caller judges
    the match)."""
    kit = get_kit()
    if Path(run_dir).exists():
        raise FileExistsError(f"run folder {run_dir} exists: use a fresh one")
    py = os.environ.get("PYTHON_EXE", sys.executable)
    subprocess.run([py, str(kit.run_lvs), f"--layout={gds}", f"--netlist={spice}",
                    f"--run_dir={run_dir}", "--run_mode=deep"], capture_output=True, timeout=600)
    cir, lvsdb = Path(run_dir) / f"{Path(gds).stem}_extracted.cir", Path(run_dir) / f"{Path(gds).stem}.lvsdb"
    if not (cir.is_file() and lvsdb.is_file()):
        raise FileNotFoundError(f"LVS in {run_dir} wrote no extracted netlist or database")
    return cir, lvsdb


def lvs_matches(lvsdb: Path) -> bool:
    """Every circuit pair of the .lvsdb's cross-reference is a Match (an empty
    cross-reference is not)."""
    import klayout.db as kdb
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    pairs = list(l2n.xref().each_circuit_pair())
    return bool(pairs) and all(str(p.status()) == "Match" for p in pairs)


if __name__ == "__main__":
    g, s = write(sys.argv[1] if len(sys.argv) > 1 else ".")
    print(g, s)
