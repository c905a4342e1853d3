"""Kit data: what the code uses is what the kit's own files say."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from ziguard.kit import Kit, KitError, um

ROOT = Path(__file__).resolve().parents[1]


def map_file_layers(kit) -> dict[tuple[str, str], tuple[int, int]]:
    """The kit's stream layer map (sg13g2.map): (name, purpose) -> (layer, datatype)."""
    out = {}
    for line in (kit.klayout / "tech" / "sg13g2.map").read_text().splitlines():
        t = line.split()
        if len(t) == 4 and not line.startswith("#") and t[2].isdigit() and t[3].isdigit():
            out[(t[0], t[1])] = (int(t[2]), int(t[3]))
    assert out, "the kit's layer map has no entries"
    return out


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def test_routing_layers_match_the_kit_layer_map(kit):
    m = map_file_layers(kit)
    for name in METALS:
        L = kit.layer(name)
        assert (L.layer, L.datatype) == m[(name, "NET,SPNET,PIN,LEFPIN,VIA")], name
    for name in VIAS:
        L = kit.layer(name)
        assert (L.layer, L.datatype) == m[(name, "VIA")], name


def test_pin_text_layers_match_the_kit_layer_map(kit):
    # the map's NAME rows give the text layer LVS reads pins from
    m = map_file_layers(kit)
    for name in METALS:
        L = kit.pin_text_layer(name)
        assert (L.layer, L.datatype) == m[("NAME", f"{name}/PIN")], name


def test_front_end_layers_match_the_layer_properties_file(kit):
    # layers the map does not hold are read from the kit's .lyp; check a few
    # against the raw XML text of that file
    text = kit.lyp.read_text()
    for name in ("Activ.drawing", "pSD.drawing", "NWell.drawing", "Cont.drawing", "GatPoly.drawing",
                 "Recog.esd", "Recog.diode", "Passiv.drawing", "dfpad.drawing", "MIM.drawing"):
        L = kit.layers[name]
        pat = rf"<name>{re.escape(name)}</name>\s*<source>{L.layer}/{L.datatype}(@1)?</source>"
        assert re.search(pat, text), name


def test_rules_are_the_drc_decks_values(kit):
    deck = json.loads(kit.rules_json.read_text())["drc_rules"]
    pcell = json.loads((kit.klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").read_text())["techParams"]
    for name in ("M1_a", "M1_b", "Mn_a", "Mn_b", "Mn_e", "Mn_e_w", "V1_a", "V1_b1", "V1_c1", "Vn_a", "Vn_b1",
                 "Vn_c1", "TV1_a", "TV1_b", "TV1_c", "TV1_d", "TV2_a", "TV2_b", "TV2_c", "TV2_d", "TM2_a",
                 "Pas_c", "Pad_aR", "Pad_d1R", "Cnt_a", "Cnt_b", "Cnt_c", "grid"):
        assert kit.rule(name) == pytest.approx(float(deck[name])), name
        assert kit.rule_dbu(name) == um(float(deck[name])), name
        if name in pcell:
            # the PCell library's copy of the rule agrees with the DRC deck's
            assert float(pcell[name]) == pytest.approx(float(deck[name])), name


def test_unknown_layer_and_rule_are_errors(kit):
    with pytest.raises(KitError):
        kit.layer("Metal9")
    with pytest.raises(KitError):
        kit.rule("M9_z")


def test_a_kit_not_on_this_machine_is_an_error():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_pcell_unknown_parameter_is_an_error(kit):
    import klayout.db as db
    ly = db.Layout()
    with pytest.raises(ValueError, match="unknown parameters"):
        kit.pcell(ly, "nmos", {"w": "1u", "widht": "2u"})


def test_no_layer_number_is_typed_in_the_source():
    # layers come from kit.layer(); a literal LayerInfo or layer(8, 0) in the
    # package would be typed kit data
    pat = re.compile(r"LayerInfo\(\s*\d|\.layer\(\s*\d+\s*,\s*\d+\s*\)")
    hits = []
    for p in (ROOT / "src" / "ziguard").rglob("*.py"):
        for i, line in enumerate(p.read_text().splitlines(), 1):
            if pat.search(line):
                hits.append(f"{p.relative_to(ROOT)}:{i}: {line.strip()}")
    assert not hits, hits
