"""The table against the specification's own text (the fixture copy of the
ziguard specification), and the corners against those the issue "The spine"
fixes. Every condition (the benches' stimuli) is a quantity of its row's text,
or of the specification's words that the row's notes quote for it."""
import math
import re
from pathlib import Path

import pytest
import yaml

from ziguard import check as ck

ROOT = Path(__file__).resolve().parents[1]
SPEC = (ROOT / "tests" / "fixtures" / "ziguard-specification.md").read_text()
SPEC_FLAT = " ".join(SPEC.split())
CORNERS_DOC = yaml.safe_load((ROOT / "src" / "ziguard" / "spec" / "corners.yaml").read_text())

UNITS = {  # unit in the specification's text -> (factor to SI, SI unit)
    "kV": (1e3, "V"), "V": (1.0, "V"), "mA": (1e-3, "A"), "nA": (1e-9, "A"),
    "us": (1e-6, "s"), "ns": (1e-9, "s"), "minutes": (60.0, "s"),
    "fF": (1e-15, "F"), "pF": (1e-12, "F"), "GHz": (1e9, "Hz"),
    "kOhm": (1e3, "Ohm"), "dB": (1.0, "dB"), "%": (0.01, "1"),
}
WORDS = {"zero": (0.0, "count"), "twentyfold": (20.0, "1"), "half": (0.5, "1")}
SUFFIX = {"_v": "V", "_s": "s", "_f": "F", "_ohm": "Ohm", "_hz": "Hz", "_a": "A"}
QUOTE = re.compile(r'condition (\w+): "([^"]+)"')
# a condition that the specification leaves open and an issue sets, quoted from
# that issue (its text is a fixture): 'condition K, set by the issue "TITLE": "WORDS"'
ISSUE_QUOTE = re.compile(r'condition (\w+), set by the issue "([^"]+)": "([^"]+)"')
ISSUES = {" ".join(t.split("\n", 1)[0].lstrip("# ").split()): " ".join(t.split())
          for t in (f.read_text() for f in (ROOT / "tests" / "fixtures").glob("issue-*.md"))}
NUM = r"-?\d+(?:\.\d+)?"
QTY = re.compile(rf"(?<![\w.\-])({NUM})(?:\s+to\s+({NUM}))?\s*(kV|V|mA|nA|us|ns|minutes|fF|pF|GHz|kOhm|dB|%)(?!\w)")
FACTOR = re.compile(rf"factor (?:of|\(at most) ({NUM})\)?")


def quantities(text: str) -> list[tuple[float, str]]:
    """Every quantity in a piece of the specification's text, in SI; a number
    the parser cannot place raises."""
    text = re.sub(r"\(\d+\) to \(\d+\)", " ", text)          # equation numbers
    out = []
    for m in FACTOR.finditer(text):
        out.append((float(m.group(1)), "1"))
    text = FACTOR.sub(" ", text)
    for m in QTY.finditer(text):
        k, u = UNITS[m.group(3)]
        out += [(float(g) * k, u) for g in (m.group(1), m.group(2)) if g is not None]
    rest = QTY.sub(" ", text)
    stray = re.findall(rf"(?<![\w.\-]){NUM}", rest)
    assert not stray, f"unplaced number(s) {stray} in {text!r}"
    for w, q in WORDS.items():
        out += [q] * len(re.findall(rf"\b{w}\b", text, flags=re.I))
    return out


def quoted(row) -> dict[str, str]:
    """{condition key: the specification's words} that the row's notes quote for
    conditions its own text does not state."""
    out = {}
    for k, words in QUOTE.findall(row.notes):
        assert k not in out, (row.id, k)
        out[k] = words
    for k, _, _ in ISSUE_QUOTE.findall(row.notes):
        assert k not in out, (row.id, k)
        out[k] = None
    return out


def issue_quoted(row) -> dict[str, tuple[str, str]]:
    """{condition key: (issue title, the issue's words)} for conditions the
    specification leaves open and an issue sets."""
    return {k: (title, words) for k, title, words in ISSUE_QUOTE.findall(row.notes)}


def unit_of(key: str) -> str:
    return next((u for s, u in SUFFIX.items() if key.endswith(s)), "1")


def condition_quantities(key, value) -> list[tuple[float, str]]:
    return [(float(x), unit_of(key)) for x in (value if isinstance(value, list) else [value])]


def expected(row) -> list[tuple[float, str]]:
    """The quantities the row's own text must state: its limit and every
    condition that its notes do not quote from elsewhere in the specification."""
    out = []
    q = quoted(row)
    if row.sense == "within" and row.limit is not None:
        # a band around the text's value: its centre is the quantity the text states
        out.append(((row.limit[0] + row.limit[1]) / 2, row.unit))
    elif row.sense != "bool" and row.limit is not None:
        out.append((float(row.limit), row.unit))
    for k, v in row.conditions.items():
        if isinstance(v, str) or k in q:
            continue
        out += condition_quantities(k, v)
    return out


def quoted_failures(row) -> list[str]:
    """Each quoted condition against the words it quotes: the words are the
    specification's and state exactly the condition's value(s) in its unit."""
    out = []
    for k, (title, words) in issue_quoted(row).items():
        text = ISSUES.get(" ".join(title.split()))
        if text is None:
            out.append(f"{row.id}: {k}: no issue {title!r} among the fixtures")
        elif k not in row.conditions:
            out.append(f"{row.id}: notes quote condition {k}, which the row does not have")
        elif " ".join(words.split()) not in text:
            out.append(f"{row.id}: {k}: {words!r} is not the words of the issue {title!r}")
        elif not same(quantities(words), condition_quantities(k, row.conditions[k])):
            out.append(f"{row.id}: {k} = {row.conditions[k]!r} is not what {words!r} states")
    for k, words in quoted(row).items():
        if words is None:
            continue
        if k not in row.conditions:
            out.append(f"{row.id}: notes quote condition {k}, which the row does not have")
            continue
        if " ".join(words.split()) not in SPEC_FLAT:
            out.append(f"{row.id}: {k}: {words!r} is not the specification's words")
            continue
        if not same(quantities(words), condition_quantities(k, row.conditions[k])):
            out.append(f"{row.id}: {k} = {row.conditions[k]!r} is not what {words!r} states")
    return out


def same(a, b):
    a, b = sorted(a, key=lambda q: (q[1], q[0])), sorted(b, key=lambda q: (q[1], q[0]))
    return len(a) == len(b) and all(u == w and math.isclose(x, y, rel_tol=1e-9, abs_tol=0.0)
                                    for (x, u), (y, w) in zip(a, b))


@pytest.fixture(scope="module")
def table():
    return ck.load_table()


def test_quantity_parser_on_known_phrases():
    assert quantities("at or below 5.0 V peak under a 1 kV HBM pulse (1.5 kOhm, 100 pF)") == \
        [(5.0, "V"), (1000.0, "V"), (1500.0, "Ohm"), (pytest.approx(1e-10), "F")]
    assert quantities("S11 is at or below -10 dB over 2.4 to 2.5 GHz") == \
        [(-10.0, "dB"), (pytest.approx(2.4e9), "Hz"), (pytest.approx(2.5e9), "Hz")]
    with pytest.raises(AssertionError):
        quantities("within 7 fingers")


def test_every_row_text_is_the_specification_s_words(table):
    for row in table.rows.values():
        for frag in row.text.split(" ... "):
            assert " ".join(frag.split()) in SPEC_FLAT, (row.id, frag)


def test_limits_and_conditions_are_the_quantities_of_the_text(table):
    for row in table.rows.values():
        got = quantities(row.text)
        assert same(got, expected(row)), (row.id, got, expected(row))
        for k, v in row.conditions.items():
            if isinstance(v, str):
                assert re.search(rf"\b{re.escape(v)}\b", row.text), (row.id, k, v)
        assert quoted_failures(row) == [], row.id


def test_quoted_conditions_and_their_checks():
    # the rows whose conditions come from words outside their own text
    t = ck.load_table()
    assert quoted(t.rows["cesd"]) == {"f0_hz": "a single-stage cascode LNA at 2.44 GHz"}
    assert quoted(t.rows["clamp_leakage"]) == {"vdd_v": "with sg13_lv devices at 1.2 V"}
    # a quoted value changed, quoted words that are not the specification's, a quote
    # of a condition the row lacks, and a condition neither stated nor quoted: each fails
    import dataclasses
    row = t.rows["cesd"]
    bad = [dataclasses.replace(row, conditions={"f0_hz": 2.45e9}),
           dataclasses.replace(row, notes=row.notes.replace("2.44 GHz", "2.45 GHz")),
           dataclasses.replace(row, conditions={})]
    for b in bad:
        assert quoted_failures(b), b
    unquoted = dataclasses.replace(row, notes="")
    assert not same(quantities(unquoted.text), expected(unquoted))


def test_conditions_an_issue_sets_are_quoted_from_it():
    """router_equal_resistance: the specification states no tolerance; both
    limits are quoted from the issue that sets them (a fixture). A value
    changed, the words changed, an unknown issue or a quoted key the row
    lacks: each fails."""
    import dataclasses
    row = ck.load_table().rows["router_equal_resistance"]
    q = issue_quoted(row)
    assert set(q) == {"spread_max", "estimate_within"}
    assert row.conditions == {"spread_max": 0.05, "estimate_within": 0.10}
    assert quoted_failures(row) == []
    bad = [dataclasses.replace(row, conditions={**row.conditions, "spread_max": 0.06}),
           dataclasses.replace(row, conditions={**row.conditions, "estimate_within": 0.2}),
           dataclasses.replace(row, notes=row.notes.replace("at most 5 %", "at most 6 %")),
           dataclasses.replace(row, notes=row.notes.replace("Equal path resistance", "Equal path R")),
           dataclasses.replace(row, conditions={"estimate_within": 0.10})]
    for b in bad:
        assert quoted_failures(b), b.conditions


def find(pattern):
    m = re.search(pattern, SPEC_FLAT)
    assert m, f"the specification has no {pattern!r}"
    return [float(g) for g in m.groups()]


def test_the_specification_s_figures(table):
    R = table.rows
    v, kv, kohm, pf = find(r"stays at or below (\d+(?:\.\d+)?) V peak under a (\d+(?:\.\d+)?) kV HBM pulse \((\d+(?:\.\d+)?) kOhm, (\d+(?:\.\d+)?) pF\)")
    assert (v, kv, kohm, pf) == (5.0, 1.0, 1.5, 100.0)
    for rid in ("hbm_gate_peak_ps", "hbm_gate_peak_ns"):
        assert R[rid].limit == v and R[rid].sense == "max" and R[rid].unit == "V"
        c = R[rid].conditions
        assert (c["hbm_v"], c["hbm_r_ohm"]) == (kv * 1e3, kohm * 1e3)
        assert math.isclose(c["hbm_c_f"], pf * 1e-12)
    assert R["hbm_gate_peak_ps"].conditions["mode"] == "PS" and R["hbm_gate_peak_ns"].conditions["mode"] == "NS"
    ma, v0, v1, us = find(r"at most (\d+(?:\.\d+)?) mA peak during a (\d+(?:\.\d+)?) to (\d+(?:\.\d+)?) V supply ramp of (\d+(?:\.\d+)?) us")
    assert (ma, v0, v1, us) == (2.0, 0.0, 1.2, 1.0)
    r = R["ramp_clamp_peak"]
    assert math.isclose(r.limit, ma * 1e-3) and r.sense == "max" and r.unit == "A"
    assert (r.conditions["ramp_from_v"], r.conditions["ramp_to_v"]) == (v0, v1)
    assert math.isclose(r.conditions["ramp_s"], us * 1e-6)
    (ff,) = find(r"C_ESD, pad included, is at most (\d+(?:\.\d+)?) fF")
    assert ff == 250.0 and math.isclose(R["cesd"].limit, 250e-15) and R["cesd"].sense == "max"
    db, f0, f1 = find(r"S11 is at or below (-\d+(?:\.\d+)?) dB over (\d+(?:\.\d+)?) to (\d+(?:\.\d+)?) GHz")
    assert (db, f0, f1) == (-10.0, 2.4, 2.5)
    assert R["lna_s11"].limit == db and R["lna_s11"].sense == "max"
    assert [x / 1e9 for x in R["lna_s11"].conditions["band_hz"]] == pytest.approx([f0, f1], rel=1e-12)
    (nf,) = find(r"NF is at most (\d+(?:\.\d+)?) dB")
    assert nf == 3.5 and R["lna_nf"].limit == nf and R["lna_nf"].sense == "max"
    s21, ima = find(r"S21 is at least (\d+(?:\.\d+)?) dB, at no more than (\d+(?:\.\d+)?) mA")
    assert (s21, ima) == (12.0, 4.0)
    assert R["lna_s21"].limit == s21 and R["lna_s21"].sense == "min"
    assert math.isclose(R["lna_supply_current"].limit, ima * 1e-3) and R["lna_supply_current"].sense == "max"
    rise, width = find(r"with (\d+(?:\.\d+)?) ns rise and (\d+(?:\.\d+)?) ns width")
    assert (rise, width) == (10.0, 100.0)
    c = R["tlp_clamp_triggers"].conditions
    assert math.isclose(c["rise_s"], rise * 1e-9) and math.isclose(c["width_s"], width * 1e-9)
    (kv2,) = find(r"survives (\d+(?:\.\d+)?) kV HBM")
    assert kv2 == 2.0 and R["hbm_2kv_survives"].conditions["hbm_v"] == kv2 * 1e3
    (na,) = find(r"clamp leakage is at most (\d+(?:\.\d+)?) nA")
    assert na == 100.0 and math.isclose(R["clamp_leakage"].limit, na * 1e-9)
    (dnf,) = find(r"NF rises by at most (\d+(?:\.\d+)?) dB")
    assert dnf == 0.5 and R["nf_rise"].limit == dnf
    (settle,) = find(r"bias settles within (\d+(?:\.\d+)?) us")
    assert settle == 1.0 and math.isclose(R["lna_bias_settle"].limit, settle * 1e-6)
    (fac,) = find(r"within a factor of (\d+(?:\.\d+)?)")
    assert fac == 1.5 and R["sweep_cesd_vs_plate"].limit == fac
    assert R["sweep_cesd_vs_plate"].sense == "ratio_within"
    (pct,) = find(r"clamp fingers stays within (\d+(?:\.\d+)?)%")
    assert pct == 20.0
    for rid in ("sweep_finger_sharing", "sweep_sharing_mc"):
        assert math.isclose(R[rid].limit, pct / 100) and R[rid].sense == "max"
    (mins,) = find(r"ends within (\d+(?:\.\d+)?) minutes")
    assert R["ci_runtime"].limit == mins * 60


def test_the_specification_s_stimuli_outside_the_rows_own_words(table):
    # the conditions the benches read that the row's own text does not state, and
    # the tie of S21 to the supply current
    R = table.rows
    (ghz,) = find(r"single-stage cascode LNA at (\d+(?:\.\d+)?) GHz")
    assert ghz == 2.44
    for rid in ("cesd", "client_lna_laid_out"):
        assert math.isclose(R[rid].conditions["f0_hz"], ghz * 1e9, rel_tol=1e-12), rid
    (vdd,) = find(r"with sg13_lv devices at (\d+(?:\.\d+)?) V")
    assert vdd == 1.2 and R["clamp_leakage"].conditions["vdd_v"] == vdd
    s21, ima = find(r"S21 is at least (\d+(?:\.\d+)?) dB, at no more than (\d+(?:\.\d+)?) mA from the supply")
    assert math.isclose(R["lna_s21"].conditions["supply_current_max_a"], ima * 1e-3, rel_tol=1e-12)
    assert R["lna_s21"].conditions["supply_current_max_a"] == R["lna_supply_current"].limit
    assert R["lna_s21"].judged_with == "lna_supply_current" and R["lna_supply_current"].judged_with is None
    assert not R["lna_s21"].built and not R["lna_supply_current"].built
    # no other row is tied (the specification ties only S21)
    assert [r.id for r in R.values() if r.judged_with] == ["lna_s21"]


def test_every_listed_item_of_the_specification_has_a_row(table):
    texts = " || ".join(" ".join(r.text.split()) for r in table.rows.values())

    def bullets(after):
        block = SPEC.split(after, 1)[1].split("\n\n", 1)[1] if after.endswith(":\n") else SPEC.split(after, 1)[1]
        return [l[2:].strip().rstrip(";.") for l in block.split("\n\n")[0].splitlines() if l.startswith("- ")]

    uc1 = bullets("Acceptance is the binding table, met after extraction at tt and at two extreme corners:")
    stretch = bullets("Stretch rows:")
    faults = bullets("Planted faults, each a patch applied to a copy:")
    assert (len(uc1), len(stretch), len(faults)) == (6, 5, 4)
    for b in uc1[:5] + stretch + faults:
        assert b in texts, b
    # the last binding bullet carries two rows: S21 and the supply current
    assert "S21 is at least 12 dB" in texts and "at no more than 4 mA from the supply" in texts
    nxt = re.search(r"Next release: (.+?)\.\n", SPEC).group(1)
    for item in re.split(r", and |, ", nxt):
        assert item in texts, item
    for item in ("GDS built by make", "SPICE", "LEF", "a Verilog-A model compiled by OpenVAF", "a datasheet"):
        assert any(r.text == item for r in table.rows.values() if r.kind == "view"), item
    for item in ("a key device mis-sized", "a spacing cut", "one device's W or L just past the setup's tolerance",
                 "two ports swapped in the subcircuit line"):
        assert any(r.text == item for r in table.rows.values() if r.kind == "fault"), item
    faults_net = [r.id for r in table.rows.values() if r.text == "a net shorted or opened in the layout"]
    assert sorted(faults_net) == ["fault_net_opened", "fault_net_shorted"]


def test_kinds_senses_units_and_fixed_ids(table):
    R = table.rows
    for rid in ("hbm_gate_peak_ps", "hbm_gate_peak_ns", "ramp_clamp_peak", "cesd", "clamp_leakage"):
        assert rid in R
    assert sum(1 for r in R.values() if r.kind == "binding") == 8
    assert sum(1 for r in R.values() if r.kind == "stretch") == 5
    assert sum(1 for r in R.values() if r.kind == "next_release") == 3
    assert sum(1 for r in R.values() if r.kind == "fault") == 17
    for r in R.values():
        assert r.unit in (None, "V", "A", "F", "dB", "s", "Hz", "1", "count"), r.id
        assert (r.unit is None) == (r.sense == "bool"), r.id
        assert isinstance(r.built, bool), r.id
        if r.limit is None:
            assert "states no" in r.notes and "cannot be judged" in r.notes, r.id


def test_use_case_1_and_stretch_rows_at_tt_and_two_extreme_corners(table):
    for r in table.rows.values():
        if r.kind in ("binding", "stretch"):
            assert r.corners == ["tt", "slow", "fast"], r.id


def test_table_corners_are_the_project_s_corners(table):
    for r in table.rows.values():
        for c in r.corners:
            assert c == ck.NO_CORNER or c in CORNERS_DOC["corners"], (r.id, c)


def test_corners_are_those_the_issue_fixes():
    C = CORNERS_DOC["corners"]
    # the issue "The spine": slow mos_ss, res_wcs, cap_wcs, 125 C, 1.08 V; fast mos_ff, res_bcs, cap_bcs, -40 C, 1.32 V
    want = {"tt": ("mos_tt", "res_typ", "cap_typ", 27, 1.2),
            "slow": ("mos_ss", "res_wcs", "cap_wcs", 125, 1.08),
            "fast": ("mos_ff", "res_bcs", "cap_bcs", -40, 1.32)}
    assert set(C) == set(want) and CORNERS_DOC["order"] == ["tt", "slow", "fast"]
    for name, (mos, res, cap, t, vdd) in want.items():
        c = C[name]
        assert (c["mos"], c["res"], c["cap"]) == (mos, res, cap), name
        assert c["temp_c"] == t and math.isclose(c["vdd_v"], vdd), name


def test_every_corner_names_its_extraction():
    for name, c in CORNERS_DOC["corners"].items():
        assert isinstance(c.get("extraction"), str) and c["extraction"].strip(), name
        assert set(c) == {"mos", "res", "cap", "temp_c", "vdd_v", "extraction"}, name


def test_a_changed_limit_is_caught(tmp_path):
    # a copy of the table with one limit moved must fail the comparison with the text
    doc = yaml.safe_load((ROOT / "src" / "ziguard" / "spec" / "table.yaml").read_text())
    for r in doc["rows"]:
        if r["id"] == "cesd":
            r["limit"] = 2.6e-13
    p = tmp_path / "table.yaml"
    p.write_text(yaml.safe_dump(doc))
    t = ck.load_table(p)
    row = t.rows["cesd"]
    assert not same(quantities(row.text), expected(row))


def test_sense_follows_the_specification_s_words(table):
    # "at least" is a floor; "at most", "at or below", "no more than", "within"
    # (a time or a percentage) and "zero errors" are ceilings; "a factor of" is both sides
    for r in table.rows.values():
        if r.sense == "bool" or r.limit is None:
            continue
        t = r.text
        if r.sense == "within":
            # the text states the value ("tau = 0.1 us") and the band's centre is it
            m = re.search(rf"= ({NUM}) (us|ns|V)\b", t)
            assert m, r.id
            k, _u = UNITS[m.group(2)]
            assert math.isclose(sum(r.limit) / 2, float(m.group(1)) * k, rel_tol=1e-9), r.id
            continue
        if "at least" in t:
            want = "min"
        elif "factor of" in t:
            want = "ratio_within"
        elif re.search(r"at most|at or below|no more than|within \d|zero errors", t):
            want = "max"
        else:
            raise AssertionError(f"{r.id}: no word in the text fixes the sense")
        assert r.sense == want, r.id


def test_detector_tau_row_is_the_specification_s_rc(table):
    r_k, c_p, tau_us = find(r"R near (\d+(?:\.\d+)?) kOhm and C near (\d+(?:\.\d+)?) pF, so tau = (\d+(?:\.\d+)?) us")
    assert (r_k, c_p, tau_us) == (10.0, 10.0, 0.1)
    r = table.rows["detector_tau"]
    assert r.sense == "within" and r.unit == "s" and r.corners == ["none"]
    assert math.isclose(r.conditions["r_ohm"], r_k * 1e3) and math.isclose(r.conditions["c_f"], c_p * 1e-12)
    # the issue's band: within 10 % of the specification's tau
    assert math.isclose(r.limit[0], 0.9 * tau_us * 1e-6) and math.isclose(r.limit[1], 1.1 * tau_us * 1e-6)
