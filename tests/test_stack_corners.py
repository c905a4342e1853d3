"""Wiring R at the extraction corners (ziguard.stack): the process
specification's columns and temperature coefficients as read from the kit's
copy of that document, checked against figures quoted from it, against the
kit's typical ITF stack and against the kit's Magic extraction variants."""
import math
import re

import pytest

from ziguard import stack as S
from ziguard.kit import get_kit

# SG13G2 Process Specification Rev. 1.2, section 2.13: sheet resistance
# min / target / max, mOhm/sq (rows RSMET1..RSMET5, RSTM1, RSTM2)
SHEET_MOHM = {
    "Metal1": (85, 110, 135),
    "Metal2": (73, 88, 103),
    "Metal3": (73, 88, 103),
    "Metal4": (73, 88, 103),
    "Metal5": (73, 88, 103),
    "TopMetal1": (15, 18, 21),
    "TopMetal2": (7.5, 11, 14.5),
}
# same section: TC1RSMET1..5, TC1RSTM1, TC1RSTM2, ppm/K
TC1_PPM = {"Metal1": 3400, "Metal2": 3500, "Metal3": 3500, "Metal4": 3500, "Metal5": 3500,
           "TopMetal1": 3700, "TopMetal2": 3800}
# section 2.14: ohm per via (RVIA1..RVIA4, RTV1, RTV2) and per contact
VIA_OHM = {"Via1": (5, 9, 20), "Via2": (5, 9, 20), "Via3": (5, 9, 20), "Via4": (5, 9, 20),
           "TopVia1": (1, 2.2, 4), "TopVia2": (0.5, 1.1, 2.2)}
CONT_NSD_OHM = (8, 17, 22)        # RCM1NSD
CONT_NPLY_OHM = (8, 15, 20)       # RCM1NPLY
# Attachment A.af: T0 = 300 K, measured over -40 C to 125 C
T0_K = 300.0
T_RANGE_C = (-40.0, 125.0)

COL = {"min": 0, "target": 1, "max": 2}
# the kit's Magic extraction tech file states its TopMetal2 corner values are
# rounded to integer mOhm/sq ("actually 14.5, but must be integer"): 0.5 mOhm/sq
# on that layer only (1e-12 of float slack)
TM2_MAGIC_TOL = 0.5e-3 + 1e-12


def _expected_rsq(metal: str, column: str, temp_c: float) -> float:
    """Independent of the module: R(T) = R(T0) [1 + TC1 (T - T0)], T in K."""
    return SHEET_MOHM[metal][COL[column]] * 1e-3 * (1 + TC1_PPM[metal] * 1e-6 * (temp_c + 273.15 - T0_K))


@pytest.fixture(scope="module")
def kit():
    return get_kit()


@pytest.fixture(scope="module")
def pdf(kit):
    return kit.root / "libs.doc" / "doc" / "SG13G2_os_process_spec.pdf"


@pytest.fixture(scope="module")
def text(pdf):
    return S._pdf_text(pdf)


@pytest.fixture(scope="module")
def magic_text(kit):
    return (kit.tech / "magic" / "ihp-sg13g2-extract.tech").read_text()


# ---------------------------------------------------- process specification
def test_process_spec_figures(kit):
    ps = S.kit_process_spec(kit)
    assert set(ps["rsq"]) == set(S.METALS) and set(ps["via_r"]) == set(S.VIAS)
    for m, cols in SHEET_MOHM.items():
        assert ps["rsq"][m] == pytest.approx(tuple(x * 1e-3 for x in cols), rel=1e-12), m
        assert ps["tc1"][m] == pytest.approx(TC1_PPM[m] * 1e-6, rel=1e-12), m
    for v, cols in VIA_OHM.items():
        assert ps["via_r"][v] == pytest.approx(cols, rel=1e-12), v
    assert ps["cont_r"] == pytest.approx(CONT_NSD_OHM, rel=1e-12)
    assert ps["poly_cont_r"] == pytest.approx(CONT_NPLY_OHM, rel=1e-12)
    assert ps["t0_k"] == T0_K
    assert ps["t_range_c"] == T_RANGE_C


def test_process_spec_read_once(kit, pdf):
    assert S.process_spec(pdf) is S.kit_process_spec(kit)


def test_typical_column_is_the_itf(kit):
    ps, st = S.kit_process_spec(kit), S.kit_stack(kit)
    for m in S.METALS:
        assert ps["rsq"][m][1] == pytest.approx(st.rsq[m], rel=1e-9), m
    for v in S.VIAS:
        assert ps["via_r"][v][1] == pytest.approx(st.via_r[v], rel=1e-9), v
    assert ps["cont_r"][1] == pytest.approx(st.cont_r, rel=1e-9)
    assert ps["cont_r"][1] == pytest.approx(st.via_r["ContIntActiv"], rel=1e-9)
    assert ps["poly_cont_r"][1] == pytest.approx(st.via_r["Cont"], rel=1e-9)
    assert st.cont_area == st.via_area["ContIntActiv"] > 0
    assert st.column == "itf" and st.temp_c is None


# ---------------------------------------------------- Magic's variants
@pytest.mark.parametrize("variant,column", [("", "target"), ("hrhc", "max"), ("hrlc", "max"),
                                            ("lrhc", "min"), ("lrlc", "min")])
def test_magic_variants_hold_the_columns(kit, variant, column):
    mg = S.magic_variant_r(kit, variant)
    i = COL[column]
    for m in S.METALS:
        want = SHEET_MOHM[m][i] * 1e-3
        tol = TM2_MAGIC_TOL if m == "TopMetal2" else 1e-12
        assert abs(mg["rsq"][m] - want) <= tol, (variant, m, mg["rsq"][m], want)
    for v in S.VIAS:
        assert mg["via_r"][v] == pytest.approx(VIA_OHM[v][i], rel=1e-12), (variant, v)
    assert mg["cont_r"] == pytest.approx(CONT_NSD_OHM[i], rel=1e-12)
    assert mg["pc_r"] == pytest.approx(CONT_NPLY_OHM[i], rel=1e-12)


@pytest.mark.parametrize("variant", ["hrxx", "HRHC", "nominal", "typ", "hrhc "])
def test_unknown_variant(kit, variant):
    with pytest.raises(S.StackError):
        S.magic_variant_r(kit, variant)


def _sub1(pat: str, rep: str, text: str) -> str:
    out, n = re.subn(pat, rep, text, count=1, flags=re.M)
    assert n == 1, pat
    return out


@pytest.mark.parametrize("pat,rep,variant", [
    (r"^ contact via3\s+20000\n", "", "hrhc"),                                   # a line removed
    (r"^( resist \(allm2\)/metal2\s+)103", r"\g<1>1O3", "hrlc"),                 # a value garbled
    (r"^( resist \(allm1\)/metal1\s+110)\n", r"\1\n resist (allm1)/metal1 111\n", ""),  # given twice
    (r"^( contact via1\s+5000)\n", r"\1 0.1\n", "lrlc"),                         # a third argument
    (r"^( resist \(allm7\)/metal7\s+)11\n", r"\g<1>0\n", ""),                    # zero
    (r"^ style ngspice variants .*\n", "", ""),                                  # no style line
])
def test_magic_garbled(magic_text, pat, rep, variant):
    assert S.parse_magic_variant_r(magic_text, variant)["variant"] == variant
    with pytest.raises(S.StackError):
        S.parse_magic_variant_r(_sub1(pat, rep, magic_text), variant)


# ---------------------------------------------------- corner stacks
def test_corner_values(kit):
    st = S.corner_stack(kit, "max", 125)
    assert st.rsq["TopMetal2"] == pytest.approx(14.5e-3 * (1 + 3800e-6 * (398.15 - 300)), rel=1e-12)
    st = S.corner_stack(kit, "min", -40)
    assert st.rsq["Metal1"] == pytest.approx(85e-3 * (1 + 3400e-6 * (233.15 - 300)), rel=1e-12)


def test_corner_every_metal_and_order(kit):
    hot, typ, cold = S.corner_stack(kit, "max", 125), S.corner_stack(kit, "target", 27), \
        S.corner_stack(kit, "min", -40)
    for m in S.METALS:
        assert hot.rsq[m] == pytest.approx(_expected_rsq(m, "max", 125), rel=1e-12), m
        assert typ.rsq[m] == pytest.approx(_expected_rsq(m, "target", 27), rel=1e-12), m
        assert cold.rsq[m] == pytest.approx(_expected_rsq(m, "min", -40), rel=1e-12), m
        assert hot.rsq[m] > typ.rsq[m] > cold.rsq[m], m
    # same column, other temperature: metals move with TC1 in both directions
    for m in S.METALS:
        assert S.corner_stack(kit, "max", -40).rsq[m] < hot.rsq[m]
        assert S.corner_stack(kit, "min", 125).rsq[m] > cold.rsq[m]


def test_corner_target_at_t0_is_the_itf(kit):
    st, itf = S.corner_stack(kit, "target", T0_K - 273.15), S.kit_stack(kit)
    for m in S.METALS:
        assert st.rsq[m] == pytest.approx(itf.rsq[m], rel=1e-12), m


@pytest.mark.parametrize("column", ["min", "target", "max"])
def test_corner_vias_contacts_geometry(kit, column):
    itf = S.kit_stack(kit)
    a, b = S.corner_stack(kit, column, -40), S.corner_stack(kit, column, 125)
    i = COL[column]
    for v in S.VIAS:
        # no temperature coefficient for vias in the document: none applied
        assert a.via_r[v] == b.via_r[v] == pytest.approx(VIA_OHM[v][i], rel=1e-12), v
        assert a.via_area[v] == itf.via_area[v]
    assert a.cont_r == b.cont_r == pytest.approx(CONT_NSD_OHM[i], rel=1e-12)
    assert a.cont_area == itf.cont_area
    assert a.z == itf.z and a.er == itf.er
    assert (a.column, a.temp_c, b.temp_c) == (column, -40.0, 125.0)
    assert set(a.rsq) == set(S.METALS) and set(a.via_r) == set(S.VIAS)


def test_corner_via_order(kit):
    hi, lo = S.corner_stack(kit, "max", 27), S.corner_stack(kit, "min", 27)
    for v in S.VIAS:
        assert hi.via_r[v] > S.corner_stack(kit, "target", 27).via_r[v] > lo.via_r[v], v
    assert hi.cont_r > lo.cont_r


@pytest.mark.parametrize("t", [T_RANGE_C[0], T_RANGE_C[1]])
def test_temperature_range_ends_pass(kit, t):
    assert S.corner_stack(kit, "target", t).temp_c == t


@pytest.mark.parametrize("t", [T_RANGE_C[0] - 0.01, T_RANGE_C[1] + 0.01, math.nan, math.inf, "27", True])
def test_temperature_outside_or_not_a_number(kit, t):
    with pytest.raises(S.StackError):
        S.corner_stack(kit, "target", t)


@pytest.mark.parametrize("column", ["typ", "Max", "", "itf", "tt"])
def test_unknown_column(kit, column):
    with pytest.raises(S.StackError):
        S.corner_stack(kit, column, 27)


# ---------------------------------------------------- garbled document text
GARBLE = [
    (r"^Metal3 Sheet Resistance RSMET3 .*\n", ""),                      # row removed
    (r"(RSMET3 mW 73 88 )103", r"\g<1>1O3"),                             # figure garbled
    (r"(RSMET1 )mW", r"\1W"),                                            # unit changed
    (r"(RSTM2 mW )7\.5 11 14\.5", r"\g<1>14.5 11 7.5"),                  # min and max swapped
    (r"(RSMET1 mW 85 110 135)", r"\1 140"),                              # a fourth figure
    (r"(TC1RSTM2 ppm/K )3800", r"\1"),                                   # TC figure removed
    (r"(TC1RSMET4 ppm/K 3500 A\.af)", r"\1\nTC2RSMET4 ppm/K2 0.1"),      # a TC2 appears
    (r"^(Metal2 . Metal1 RVIA1 .*\n)", r"\1\1"),                         # row given twice
    (r"^.*RTV1 .*\n", ""),                                               # via row removed
    (r"^on nSD-Activ RCM1NSD .*\n", ""),                                 # contact row removed
    (r"(RCM1NSD )W/CNT", r"\1W/VIA"),                                    # contact unit changed
    (r"^2\.14 Contact & Via Resistances\n", ""),                         # heading removed
    (r"(Temperature coefficients TC1 and TC2; )T0 = 300K", r"\1"),       # A.af T0 removed
    (r"(Temperature coefficients TC1 and TC2; T0 = )300K", r"\g<1>3OOK"),  # A.af T0 garbled
    (r"^R\(T\) = R\(T0\) \* \[1 \+ TC1.*\n", ""),                        # A.af formula removed
    (r"(R as a function of temperature in the range )-40", r"\g<1>minus 40"),  # range garbled
]


def test_intact_text_parses(text):
    assert S.parse_process_spec(text)["t0_k"] == T0_K


@pytest.mark.parametrize("pat,rep", GARBLE)
def test_garbled_text_raises(text, pat, rep):
    with pytest.raises(S.StackError):
        S.parse_process_spec(_sub1(pat, rep, text))


@pytest.mark.parametrize("row,ok", [("7.5 14.5 14.5", True), ("7.5 14.51 14.5", False),
                                    ("7.5 7.5 14.5", True), ("7.5 7.49 14.5", False)])
def test_column_order_gate(text, row, ok):
    t = _sub1(r"(RSTM2 mW )7\.5 11 14\.5", rf"\g<1>{row}", text)
    if ok:
        assert S.parse_process_spec(t)["rsq"]["TopMetal2"][1] == float(row.split()[1]) * 1e-3
    else:
        with pytest.raises(S.StackError):
            S.parse_process_spec(t)


@pytest.fixture
def fresh_cache():
    S.process_spec.cache_clear()
    yield
    S.process_spec.cache_clear()


def test_garbled_reader_fails_corner_stack(kit, text, monkeypatch, fresh_cache):
    monkeypatch.setattr(S, "_pdf_text", lambda path: _sub1(r"^.*RSMET5 .*\n", "", text))
    with pytest.raises(S.StackError):
        S.corner_stack(kit, "max", 125)


def test_missing_pdf(tmp_path, fresh_cache):
    with pytest.raises(S.StackError):
        S.process_spec(tmp_path / "absent.pdf")
    bad = tmp_path / "bad.pdf"
    bad.write_bytes(b"not a pdf")
    with pytest.raises(S.StackError):
        S.process_spec(bad)
