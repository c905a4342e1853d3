"""netlist.py: the kit's LVS form -> ngspice form."""
import pytest

from ziguard import netlist as N

# lines as the kit's KLayout LVS wrote them for the extraction test cell and the
# dual-diode test cell (run here, 2026-12-17)
EXTRACTED = r"""* Extracted by KLayout with SG13G2 LVS runset
.SUBCKT extract_cell VSS D IN G
C$1 IN VSS cap_cmim w=7u l=7u A=49p P=28u m=1
R$2 D IN VSS rppd w=0.5u l=2u ps=0u b=0 m=1
D$3 VSS G dantenna A=0.6084p P=3.12u m=1
M$4 VSS G D VSS sg13_lv_nmos L=0.13u W=2u AS=0.68p AD=0.68p PS=4.68u PD=4.68u
+ rfmode=0
M$5 \$I1 G \$I2 VSS sg13_lv_nmos L=0.13u W=1u AS=0.34p AD=0.19p PS=2.68u PD=1.38u
.ENDS extract_cell
"""
ESD = """.SUBCKT zg_diode_test VDD PAD VSS
D$1 VDD VSS PAD diodevss_2kv m=1
D$2 VSS VDD PAD diodevdd_2kv m=1
.ENDS zg_diode_test
"""


@pytest.fixture(scope="module")
def models():
    return N.kit_model_subckts()


def line(text, name, models, **kw):
    out = N.to_ngspice(N.parse(text), models=models, **kw)
    return next(l for l in out.splitlines() if l.startswith("X" + N.ngspice_name(name)))


def test_model_pins_read_from_kit(models):
    assert models["sg13_lv_nmos"].pins == ("d", "g", "s", "b")
    assert models["rppd"].pins == ("1", "2", "bn")
    assert models["cap_cmim"].pins == ("PLUS", "MINUS")
    assert models["dantenna"].pins == ("1", "2")
    assert models["diodevdd_2kv"].pins == ("VDD", "PAD", "VSS")


def test_mos_sgdb_to_dgsb(models):
    l = line(EXTRACTED, "M$5", models).split()
    # extracted S G D B with AS on S; ngspice d g s b keeps AS with the source
    assert l[1:5] == ["n_I2", "G", "n_I1", "VSS"]
    assert "as=0.34p" in l and "ad=0.19p" in l and l[5] == "sg13_lv_nmos"


def test_mos_schematic_order(models):
    l = line(".SUBCKT a d g s\nM1 d g s s sg13_lv_nmos w=2u l=0.13u\n.ENDS\n", "M1", models,
             mos_order="dgsb").split()
    assert l[1:5] == ["d", "g", "s", "s"]


def test_rppd(models):
    assert line(EXTRACTED, "R$2", models).split()[1:5] == ["D", "IN", "VSS", "rppd"]


def test_cmim_drops_checked_area(models):
    l = line(EXTRACTED, "C$1", models)
    assert l.split()[1:4] == ["IN", "VSS", "cap_cmim"] and "A=" not in l.upper().replace("CAP", "")
    bad = EXTRACTED.replace("A=49p", "A=60p")
    with pytest.raises(N.NetlistError):
        N.to_ngspice(N.parse(bad), models=models)


def test_dantenna_area_perimeter_to_w_l(models):
    l = line(EXTRACTED, "D$3", models).split()
    assert l[1:4] == ["VSS", "G", "dantenna"]
    w = float(next(t for t in l if t.startswith("w="))[2:-1])
    ln = float(next(t for t in l if t.startswith("l="))[2:-1])
    assert w == pytest.approx(0.78, rel=1e-4) and ln == pytest.approx(0.78, rel=1e-4)
    # 2 x 0.5 um: A 1p, P 5u
    l = line(EXTRACTED.replace("A=0.6084p P=3.12u", "A=1p P=5u"), "D$3", models).split()
    assert {t for t in l if t[:2] in ("w=", "l=")} == {"w=2u", "l=0.5u"}
    with pytest.raises(N.NetlistError):   # no rectangle has A 1 um2 and P 1 um
        N.to_ngspice(N.parse(EXTRACTED.replace("A=0.6084p P=3.12u", "A=1p P=1u")), models=models)


def test_esd_diodes_to_vdd_pad_vss(models):
    for name in ("D$1", "D$2"):
        assert line(ESD, name, models).split()[1:4] == ["VDD", "PAD", "VSS"]


def test_esd_order_each_model_differs(models):
    # a swapped table would be caught: same nets, other extracted order
    l = line(ESD.replace("D$2 VSS VDD PAD", "D$2 VDD VSS PAD"), "D$2", models).split()
    assert l[1:4] == ["VSS", "PAD", "VDD"]


@pytest.mark.parametrize("bad", [
    "Q1 a b c npn13G2\n",                              # unknown device
    "M1 a b c d nfet_unknown w=1u l=1u\n",             # unknown model
    "M1 a b c sg13_lv_nmos w=1u l=1u\n",               # too few nodes
    "R1 a b w=1u sub rppd\n",                          # positional after parameter
    ".option foo\n",                                   # unparsed control line
])
def test_bad_lines_raise(bad, models):
    text = ".SUBCKT t a b c d\n" + bad + ".ENDS\n"
    with pytest.raises(N.NetlistError):
        N.to_ngspice(N.parse(text), models=models)


def test_continuation_without_a_line_raises():
    with pytest.raises(N.NetlistError):
        N.parse("+ w=1u\n.SUBCKT t a\n.ENDS\n")


def test_unknown_parameter_raises(models):
    with pytest.raises(N.NetlistError):
        N.to_ngspice(N.parse(EXTRACTED.replace("ps=0u", "ps=0u foo=1")), models=models)


def test_missing_ends_and_empty_raise():
    with pytest.raises(N.NetlistError):
        N.parse(".SUBCKT a x\nR1 x y 1\n")
    with pytest.raises(N.NetlistError):
        N.parse("* nothing\n")


def test_flatten_expands_instances():
    nl = N.parse(".SUBCKT leaf a b\nR1 a b 10\n.ENDS\n.SUBCKT top p q\nX1 p m leaf\nX2 m q leaf\n.ENDS\n")
    f = N.flatten(nl, "top")
    assert [(e.name, e.nodes) for e in f.elements] == [("RX1/R1", ["p", "m"]), ("RX2/R1", ["m", "q"])]
    with pytest.raises(N.NetlistError):
        N.flatten(N.parse(".SUBCKT top p\nX1 p nothere\n.ENDS\n"), "top")
