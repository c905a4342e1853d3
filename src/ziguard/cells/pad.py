"""RF pads. The top-metal-only form: a square of TopMetal2 with the kit's pad
opening layers (Passiv opening, dfpad marker) and a TopMetal2 tab that
carries the connection out of the opening, so no TopVia2 sits under the
opening (kit rule Pad.kR). The stacked form is a later issue."""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

import klayout.db as db

from ..kit import Kit, um
from .base import Leaf, ParamError, bounded, fmt_num, shapes, validate

FORMS = ("top_metal",)          # "stacked" is on the unmet list, not built


@dataclass
class PadParams:
    BLOCK: ClassVar[str] = "pad"
    form: str = "top_metal"
    # TopMetal2 edge: at least the kit's recommended smallest pad opening
    # (Pad.aR) inside the TopMetal2 enclosure of the Passiv opening (Pas.c) on
    # both sides; at most the compiler's 100 um (the pad's C grows with its
    # area: 10.2 fF at 40 um by the kit notes, section "Models"; six times
    # the area at 100 um)
    size_um: float = bounded(40.0, lambda kit: kit.rule("Pad_aR") + 2 * kit.rule("Pas_c"), 100.0,
                             "the kit's Pad.aR opening inside Pas.c .. the compiler's bound")
    # width of the connection tab: at least the kit's TopMetal2 width TM2.a
    # and one TopVia2 (TV2.a) with its enclosure (TV2.d); at most the
    # compiler's 100 um (check(): no wider than the pad)
    tab_w_um: float = bounded(10.0, lambda kit: max(kit.rule("TM2_a"), kit.rule("TV2_a") + 2 * kit.rule("TV2_d")),
                              100.0, "the kit's TM2.a and one TopVia2 with TV2.d .. the compiler's bound")
    # length of the tab beyond the pad edge; 0: no tab (the network's router
    # feeds the pad along its edge). At most the compiler's 100 um
    tab_l_um: float = bounded(12.0, 0.0, 100.0, "0, no tab .. the compiler's bound")

    def check(self, kit: Kit | None = None) -> None:
        if self.form not in FORMS:
            raise ParamError(f"{self.BLOCK}.form = {self.form!r}: this pad form is not built (built: "
                             f"{', '.join(FORMS)})")
        if self.tab_w_um > self.size_um:
            raise ParamError(f"{self.BLOCK}.tab_w_um = {fmt_num(self.tab_w_um)} is wider than {self.BLOCK}.size_um = "
                             f"{fmt_num(self.size_um)}: a tab no wider than the pad")


def rf_pad(layout: db.Layout, kit: Kit, params: dict | None = None) -> Leaf:
    """Pad centred at the origin; tab to the right (+x). Port PAD on TopMetal2
    is the tab's far end; without a tab, the pad's right edge strip."""
    p = validate(PadParams, params)
    pas_enc = kit.rule_dbu("Pas_c")         # TopMetal2 enclosure of the Passiv opening
    pad_min = kit.rule_dbu("Pad_aR")        # recommended smallest pad opening
    tm2_min = kit.rule_dbu("TM2_a")
    tv2_size = kit.rule_dbu("TV2_a")
    tv2_enc = kit.rule_dbu("TV2_d")
    s = um(p.size_um)
    tab_w, tab_l = um(p.tab_w_um), um(p.tab_l_um)
    if s - 2 * pas_enc < pad_min:
        raise ValueError(f"pad of {p.size_um} um leaves an opening under the kit's Pad.aR")
    if tab_w < max(tm2_min, tv2_size + 2 * tv2_enc):
        raise ValueError("tab too narrow for one TopVia2")
    name = f"zg_pad_{p.form}_{s}" + (f"_t{tab_w}x{tab_l}" if tab_l else "")
    cell = layout.cell(name) or layout.create_cell(name)
    cell.clear()
    h = s // 2
    metal = db.Box(-h, -h, h, h)
    shapes(cell, kit, "TopMetal2").insert(metal)
    shapes(cell, kit, "dfpad").insert(metal)
    shapes(cell, kit, "Passiv").insert(metal.enlarged(-pas_enc, -pas_enc))
    leaf = Leaf(cell)
    if tab_l:
        tab = db.Box(h, -tab_w // 2, h + tab_l, tab_w // 2)
        shapes(cell, kit, "TopMetal2").insert(tab)
        land = db.Box(h + tab_l - tab_w, -tab_w // 2, h + tab_l, tab_w // 2)
    else:
        land = db.Box(h - tab_w, -h, h, h)       # the pad's right edge strip
    leaf.add_port("PAD", "TopMetal2", land)
    return leaf
