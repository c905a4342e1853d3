"""The benches' stimuli held to the specification's table.

Every stimulus the benches put into their ngspice decks (HBM 1 kV, 100 pF,
1.5 kOhm in PS and NS; the supply ramp 0 to 1.2 V in 1 us; C_ESD at 2.44 GHz
and over 2.4 to 2.5 GHz; the leakage supply of 1.2 V) is read back from the
deck each bench builds (its `prepare`, the code path its runs take, without
ngspice) and compared with the conditions of the specification's table
(src/ziguard/spec/table.yaml). tests/test_spec_table.py holds those conditions
to the specification's own words.

The check is shown to fail: on a copy of each bench module with one stimulus
typed into the code (a patch applied to a copy whose first lines say it is a
deliberate test bug), and on a copy of the table with one condition changed
(the table's own tests fail on it, and the benches carry the changed value
into their decks, so they read the table). A table copy with a condition
removed or garbled makes the benches fail, never fall back to a value.
"""
import functools
import math
import re
import sys
from pathlib import Path

import pytest
import yaml

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import planted  # noqa: E402
import post_corners  # noqa: E402
import test_spec_table as spec_tests
from ziguard import check as ck
from ziguard.benches import cesd, common, hbm, hbm_source, leakage, ramp
from ziguard.benches.common import BenchError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "src" / "ziguard" / "spec" / "table.yaml"
NETLIST = ROOT / "tests" / "cases" / "bench_spine_schematic.spice"
SETTINGS = common.load_design(ROOT / "designs" / "spine.yaml")
TT = common.select_corners(["tt"])[0]
L_ESD = 100e-9
SIGN = {"PS": +1.0, "NS": -1.0}       # PS: PAD zapped positive (VSS grounded); NS: negative
MODULES = {"hbm": hbm, "hbm_source": hbm_source, "ramp": ramp, "cesd": cesd, "leakage": leakage}


# ---- what each bench puts into its deck -------------------------------------------------
def _num(pattern: str, text: str) -> list[float]:
    m = re.search(pattern, text, re.M)
    assert m, f"no {pattern!r} in the deck"
    return [float(g) for g in m.groups()]


def _source(deck: str) -> dict:
    (v,) = _num(r"^\.ic v\(zghbm_a\)=(\S+)$", deck)
    (c,) = _num(r"^Czghbm zghbm_a 0 (\S+)$", deck)
    (r,) = _num(r"^Rzghbm zghbm_b zghbm_c (\S+)$", deck)
    return {"stress_v": v, "c_f": c, "r_ohm": r}


def probe_hbm(mode):
    def probe(m, table):
        p = m["hbm"].prepare(NETLIST, "spine", TT, SETTINGS, mode, L_ESD, True, table=table)
        return _source(p["deck"])
    return probe


def probe_source(m, table):
    deck, _v, _src = m["hbm_source"].characterise_deck(1e-3, table=table)
    return _source(deck)


def probe_ramp(m, table):
    d = m["ramp"].prepare(NETLIST, "spine", TT, SETTINGS, L_ESD, True, table=table)["deck"]
    a, t, b, _ts, b2 = _num(r"^Vzgdd vdd 0 pwl\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)$", d)
    assert b2 == b
    (at,) = _num(r"^meas tran vdd_end find v\(vdd\) at=(\S+)$", d)
    return {"from_v": a, "to_v": b, "t_s": t, "meas_at_s": at}


def probe_cesd(m, table):
    d = m["cesd"].prepare(NETLIST, "spine", TT, SETTINGS, False, table=table)["deck"]
    acs = [(int(n), float(a), float(b)) for n, a, b in re.findall(r"^ac lin (\d+) (\S+) (\S+)$", d, re.M)]
    assert [n for n, _a, _b in acs][:1] == [1] and len(acs) == 2, acs     # the f0 point, then the band
    (_n, f0, f0b), (_n2, lo, hi) = acs
    assert f0 == f0b
    return {"f0_hz": f0, "band_hz": [lo, hi]}


def probe_leakage(m, table):
    d = m["leakage"].prepare(NETLIST, "spine", TT, SETTINGS, L_ESD, table=table)["deck"]
    (v,) = _num(r"^Vzgdd vdd 0 (\S+)$", d)
    return {"vdd_v": v}


PROBES = {"hbm_ps": probe_hbm("ps"), "hbm_ns": probe_hbm("ns"), "hbm_source": probe_source,
          "ramp": probe_ramp, "cesd": probe_cesd, "leakage": probe_leakage}

# (probe, quantity in its deck, table row, condition key): every stimulus in the benches' decks
STIMULI = [
    *[(pr, q, row, k) for pr, row in (("hbm_ps", "hbm_gate_peak_ps"), ("hbm_ns", "hbm_gate_peak_ns"),
                                      ("hbm_source", "hbm_gate_peak_ps"))
      for q, k in (("stress_v", "hbm_v"), ("c_f", "hbm_c_f"), ("r_ohm", "hbm_r_ohm"))],
    ("ramp", "from_v", "ramp_clamp_peak", "ramp_from_v"),
    ("ramp", "to_v", "ramp_clamp_peak", "ramp_to_v"),
    ("ramp", "t_s", "ramp_clamp_peak", "ramp_s"),
    ("ramp", "meas_at_s", "ramp_clamp_peak", "ramp_s"),
    ("cesd", "f0_hz", "cesd", "f0_hz"),
    ("cesd", "band_hz", "lna_s11", "band_hz"),
    ("leakage", "vdd_v", "clamp_leakage", "vdd_v"),
]


@functools.lru_cache(maxsize=None)
def _table() -> ck.Table:
    return ck.load_table(TABLE)


def want(row, key) -> float | list[float]:
    """The value the table (read by the checker's loader, not the benches') states."""
    r = _table().rows[row]
    v = r.conditions[key]
    if key == "hbm_v":
        return SIGN[r.conditions["mode"]] * v
    return v


def _close(a, b) -> bool:
    a, b = (a if isinstance(a, list) else [a]), (b if isinstance(b, list) else [b])
    return len(a) == len(b) and all(math.isclose(x, y, rel_tol=1e-9, abs_tol=1e-15) for x, y in zip(a, b))


def held(mods: dict | None = None, table=None) -> list[str]:
    """The check: each stimulus in each bench's deck against the table's value.
    `mods` replaces bench modules (copies), `table` is the table the benches
    are given to read. Returns the mismatches (empty: every stimulus held)."""
    m = dict(MODULES, **(mods or {}))
    out = []
    got = {}
    for name, probe in PROBES.items():
        try:
            got[name] = probe(m, table)
        except BenchError as e:
            out.append(f"{name}: the bench failed: {e}")
    for pr, q, row, key in STIMULI:
        if pr not in got:
            continue
        if q not in got[pr]:
            out.append(f"{pr}: no {q} in its deck")
        elif not _close(got[pr][q], want(row, key)):
            out.append(f"{pr}.{q}: the deck has {got[pr][q]}, the table's {row}.{key} is {want(row, key)}")
    return out


def test_every_stimulus_is_the_table_s():
    assert held() == []
    # and the values are the specification's, as the specification's table states them
    assert want("hbm_gate_peak_ps", "hbm_v") == 1000.0 and want("hbm_gate_peak_ns", "hbm_v") == -1000.0
    assert want("hbm_gate_peak_ps", "hbm_r_ohm") == 1500.0
    assert math.isclose(want("hbm_gate_peak_ps", "hbm_c_f"), 100e-12)
    assert (want("ramp_clamp_peak", "ramp_from_v"), want("ramp_clamp_peak", "ramp_to_v")) == (0.0, 1.2)
    assert math.isclose(want("ramp_clamp_peak", "ramp_s"), 1e-6)
    assert math.isclose(want("cesd", "f0_hz"), 2.44e9) and want("clamp_leakage", "vdd_v") == 1.2
    assert _close(want("lna_s11", "band_hz"), [2.4e9, 2.5e9])


def test_every_probe_quantity_is_compared():
    got = {name: set(probe(MODULES, None)) for name, probe in PROBES.items()}
    listed = {}
    for pr, q, _row, _key in STIMULI:
        listed.setdefault(pr, set()).add(q)
    assert got == listed


# ---- (b) copies of the bench modules with one stimulus typed in ---------------------------
HBM = "hbm_ps hbm_ns"
# (module, the line as it is, the line in the copy, the probes that must catch it)
BENCH_BUGS = [
    ("hbm", 'hbm_v = c["hbm_v"]', "hbm_v = 1100.0", HBM),
    ("hbm", 'MODES = {"ps": +1.0, "ns": -1.0}', 'MODES = {"ps": -1.0, "ns": +1.0}', HBM),
    ("hbm_source", 'c_f = c["hbm_c_f"]', "c_f = 1.1e-10", "hbm_source"),
    ("hbm_source", 'r_ohm = c["hbm_r_ohm"]', "r_ohm = 1650.0", "hbm_source"),
    ("hbm_source", "v = v if v is not None else table_stress_v(HBM_ROW, table)",
     "v = v if v is not None else 1100.0", "hbm_source"),
    ("ramp", 'from_v = c["ramp_from_v"]', "from_v = 0.1", "ramp"),
    ("ramp", 'to_v = c["ramp_to_v"]', "to_v = 1.32", "ramp"),
    ("ramp", 'ramp_s = c["ramp_s"]', "ramp_s = 1.1e-6", "ramp"),
    ("cesd", 'f0_hz = row_conditions(ROW, ("f0_hz",), table)["f0_hz"]', "f0_hz = 2.45e9", "cesd"),
    ("cesd", 'band_hz = row_conditions(BAND_ROW, ("band_hz",), table)["band_hz"]',
     "band_hz = [2.4e9, 2.6e9]", "cesd"),
    ("leakage", 'vdd_v = row_conditions(ROW, ("vdd_v",), table)["vdd_v"]', "vdd_v = 1.32", "leakage"),
]


def bug_copy(tmp_path: Path, k: int, mod: str, old: str, new: str):
    """A copy of ziguard/benches/<mod>.py with `old` replaced by `new`, imported
    as a module of the benches package (its relative imports resolve there)."""
    src = Path(MODULES[mod].__file__).read_text()
    assert src.count(old) == 1, f"{mod}.py no longer has {old!r} once: update the patch"
    line = next(l for l in src.splitlines() if old in l)
    indent = line[: len(line) - len(line.lstrip())]
    text = ("# DELIBERATE TEST BUG, planted by tests/test_stimuli.py in a copy of\n"
            f"# ziguard/benches/{mod}.py: the line {old!r} is replaced by {new!r},\n"
            "# a stimulus typed into the bench instead of read from the specification's table.\n"
            + src.replace(line, f"{indent}{new}  # deliberate test bug: typed, not read from the table"))
    f = tmp_path / f"zg_bug_{mod}_{k}.py"
    f.write_text(text)
    return planted.load_copy(f, f"ziguard.benches._zg_bug_{mod}_{k}"), text


@pytest.mark.parametrize("k", range(len(BENCH_BUGS)),
                         ids=[f"{m}:{new}" for m, _o, new, _p in BENCH_BUGS])
def test_a_stimulus_typed_into_a_bench_copy_fails_the_check(tmp_path, k):
    mod, old, new, probe = BENCH_BUGS[k]
    copy, text = bug_copy(tmp_path, k, mod, old, new)
    assert text.splitlines()[0].startswith("# DELIBERATE TEST BUG")
    bad = held({mod: copy})
    assert bad, f"the check passed a copy of {mod}.py with {new!r}"
    assert {b.split(":")[0].split(".")[0] for b in bad} == set(probe.split()), bad
    assert held() == []                         # the real modules still pass


# ---- (b) copies of the table with one condition changed ------------------------------------
TABLE_CASES = sorted({(row, key) for _p, _q, row, key in STIMULI}
                     | {("hbm_gate_peak_ps", "mode"), ("hbm_gate_peak_ns", "mode")})
PROBES_OF = {row: {pr for pr, _q, r, _k in STIMULI if r == row} for _p, _q, row, _k in STIMULI}


def changed(v):
    if isinstance(v, str):
        return {"PS": "NS", "NS": "PS"}[v]
    if isinstance(v, list):
        return [v[0], v[1] * 1.04]
    return v * 1.1 if v != 0 else 0.1


def table_copy(tmp_path: Path, row: str, key: str, how: str) -> Path:
    """A copy of the table with one condition of one row changed, removed or garbled."""
    doc = yaml.safe_load(TABLE.read_text())
    r = next(x for x in doc["rows"] if x["id"] == row)
    old = r["conditions"][key]
    if how == "changed":
        r["conditions"][key] = changed(old)
    elif how == "removed":
        del r["conditions"][key]
    else:
        r["conditions"][key] = "1 kV"
    p = tmp_path / f"table_{row}_{key}_{how}.yaml"
    p.write_text(f"# DELIBERATE TEST BUG, planted by tests/test_stimuli.py in a copy of the\n"
                 f"# specification's table: row {row}, condition {key} {how} (was {old!r}).\n"
                 + yaml.safe_dump(doc, sort_keys=False))
    return p


def spec_failures(table: ck.Table) -> list[str]:
    """The table's own tests (tests/test_spec_table.py) that fail on `table`."""
    out = []
    for name in ("test_limits_and_conditions_are_the_quantities_of_the_text", "test_the_specification_s_figures",
                 "test_the_specification_s_stimuli_outside_the_rows_own_words"):
        try:
            getattr(spec_tests, name)(table)
        except AssertionError:
            out.append(name)
    return out


def test_the_table_s_own_tests_pass_on_the_table():
    assert spec_failures(ck.load_table(TABLE)) == []


@pytest.mark.parametrize("row,key", TABLE_CASES)
def test_a_changed_condition_fails_the_table_s_tests_and_reaches_the_decks(tmp_path, row, key):
    p = table_copy(tmp_path, row, key, "changed")
    assert p.read_text().startswith("# DELIBERATE TEST BUG")
    assert spec_failures(ck.load_table(p)), f"the table's tests passed {row}.{key} changed"
    # the benches given the copy carry the changed value (or fail on it): they read the table
    bad = held(table=p)
    probes = PROBES_OF[row] if key != "mode" else {"hbm_" + row[-2:]}
    assert bad and {b.split(":")[0].split(".")[0] for b in bad} <= probes, bad
    assert {b.split(":")[0].split(".")[0] for b in bad} == probes, bad


@pytest.mark.parametrize("how", ["removed", "garbled"])
@pytest.mark.parametrize("row,key", TABLE_CASES)
def test_a_missing_or_garbled_condition_fails_the_benches(tmp_path, row, key, how):
    p = table_copy(tmp_path, row, key, how)
    bad = held(table=p)
    probes = PROBES_OF[row] if key != "mode" else {"hbm_" + row[-2:]}
    assert {b.split(":")[0] for b in bad} == probes, bad
    assert all("the bench failed" in b for b in bad), bad
    assert all(key in b for b in bad), bad


def test_the_loader_fails_loudly(tmp_path):
    with pytest.raises(BenchError, match="cannot read the specification's table"):
        common.row_conditions("cesd", ("f0_hz",), tmp_path / "none.yaml")
    with pytest.raises(BenchError, match="no row 'nokit_row'"):
        common.row_conditions("nokit_row", ("f0_hz",))
    with pytest.raises(BenchError, match="has no condition 'hbm_v'"):
        common.row_conditions("cesd", ("hbm_v",))
    garbled = tmp_path / "t.yaml"
    garbled.write_text(TABLE.read_text().replace("conditions: {f0_hz: 2.44e+9}", "conditions: {f0_hz: .nan}"))
    assert garbled.read_text() != TABLE.read_text()
    with pytest.raises(BenchError, match="not a finite number"):
        common.row_conditions("cesd", ("f0_hz",), garbled)
    assert common.row_conditions("cesd", ("f0_hz",)) == {"f0_hz": 2.44e9}


def test_hbm_run_refuses_another_stress_for_its_row(tmp_path):
    # hbm.run writes the row's figure: a stress other than the table's fails before any run
    with pytest.raises(BenchError, match="judged at the table's 1000 V"):
        hbm.run(post_corners.write(tmp_path / "x"), "spine", SETTINGS, [TT], L_ESD, tmp_path, "ps",
                stress_v=1100.0)


def test_the_design_s_f0_must_be_the_table_s():
    import dataclasses
    other = dataclasses.replace(SETTINGS, f0_hz=2.45e9)
    with pytest.raises(BenchError, match="not the specification's"):
        cesd.prepare(NETLIST, "spine", TT, other, True)
    cesd.prepare(NETLIST, "spine", TT, SETTINGS, True)


def test_ramp_stop_times_after_the_table_s_ramp(tmp_path):
    # a table whose ramp would end after a form's stop time: the bench fails
    text = TABLE.read_text().replace("ramp_s: 1.0e-6", "ramp_s: 1.5e-6")
    assert text != TABLE.read_text()
    p = tmp_path / "t.yaml"
    p.write_text(text)
    with pytest.raises(BenchError, match="ends after the stop time"):
        ramp.stimulus(p)
