"""Tests of the checker: senses just past and just inside each limit, one corner
failing among three, worst values in both orders, missing and non-finite
figures, garbled inputs, the record of met rows, and the unmet list."""
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ziguard import check as ck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "slow", "fast"]


@pytest.fixture(scope="module")
def small():
    return ck.load_table(CASES / "check_table.yaml")


@pytest.fixture(scope="module")
def table():
    return ck.load_table()


UNBUILT = None


def unbuilt_table_path(tmp_path_factory=None) -> Path:
    """A copy of the real table with every row marked not built, so these
    tests of the checker do not depend on what the project has built so far."""
    global UNBUILT
    if UNBUILT is None:
        import tempfile
        d = Path(tempfile.mkdtemp(prefix="zg-table-"))
        text = (ROOT / "src" / "ziguard" / "spec" / "table.yaml").read_text()
        assert "built: true" in text or "built: false" in text
        UNBUILT = d / "table.yaml"
        UNBUILT.write_text(text.replace("built: true", "built: false"))
    return UNBUILT


@pytest.fixture(scope="module")
def unbuilt():
    return ck.load_table(unbuilt_table_path())


def row_of(v, rid):
    return next(r for r in v.rows if r.id == rid)


def three(x):
    return {c: x for c in CORNERS}


def past(row, side="high"):
    """A figure just past the row's limit (side: high or low, for ratio rows)."""
    lim = row.limit
    if row.sense == "max":
        return math.nextafter(lim, math.inf)
    if row.sense == "min":
        return math.nextafter(lim, -math.inf)
    if row.sense == "within":
        return math.nextafter(lim[1], math.inf) if side == "high" else math.nextafter(lim[0], -math.inf)
    return math.nextafter(lim, math.inf) if side == "high" else math.nextafter(1.0 / lim, 0.0)


def inside(row, side="high"):
    lim = row.limit
    if row.sense == "max":
        return math.nextafter(lim, -math.inf)
    if row.sense == "min":
        return math.nextafter(lim, math.inf)
    if row.sense == "within":
        return math.nextafter(lim[1], -math.inf) if side == "high" else math.nextafter(lim[0], math.inf)
    return math.nextafter(lim, 0.0) if side == "high" else math.nextafter(1.0 / lim, math.inf)


# ---------------------------------------------------------------- each sense, both sides

@pytest.mark.parametrize("rid,side", [("t_max", "high"), ("t_min", "low"),
                                      ("t_ratio", "high"), ("t_ratio", "low")])
def test_just_past_fails_just_inside_passes(small, rid, side):
    row = small.rows[rid]
    v = ck.check({rid: three(past(row, side))}, small)
    assert row_of(v, rid).status == "missed"
    v = ck.check({rid: three(inside(row, side))}, small)
    assert row_of(v, rid).status == "met"
    v = ck.check({rid: three(row.limit if side == "high" else
                             (row.limit if row.sense != "ratio_within" else 1.0 / row.limit))}, small)
    assert row_of(v, rid).status == "met"          # at the limit is within it


def test_bool_sense(small):
    assert row_of(ck.check({"t_bool": three(True)}, small), "t_bool").status == "met"
    assert row_of(ck.check({"t_bool": three(False)}, small), "t_bool").status == "missed"


def with_tie(table, rid, figs):
    """Results of row `rid` with, for a row judged with another, that row met
    (just inside its limit) at every corner."""
    out = {rid: figs}
    tie = table.rows[rid].judged_with
    if tie is not None:
        out[tie] = {c: inside(table.rows[tie]) for c in table.rows[tie].corners}
    return out


def test_every_numeric_row_of_the_table_just_past_and_inside(table):
    judged = 0
    for row in table.rows.values():
        if row.sense == "bool" or row.limit is None:
            continue
        sides = ["high", "low"] if row.sense in ("ratio_within", "within") else ["high"]
        for side in sides:
            figs = {c: past(row, side) for c in row.corners}
            assert row_of(ck.check(with_tie(table, row.id, figs), table), row.id).status == "missed", (row.id, side)
            figs = {c: inside(row, side) for c in row.corners}
            assert row_of(ck.check(with_tie(table, row.id, figs), table), row.id).status == "met", (row.id, side)
        judged += 1
    assert judged >= 15


def test_named_rows_at_their_limits(table):
    # the specification's figures, one step past and inside
    cases = {"hbm_gate_peak_ps": (5.0001, 4.9999), "hbm_gate_peak_ns": (5.0001, 4.9999),
             "ramp_clamp_peak": (2.0001e-3, 1.9999e-3), "cesd": (250.01e-15, 249.99e-15),
             "lna_s11": (-9.999, -10.001), "lna_nf": (3.5001, 3.4999),
             "lna_s21": (11.999, 12.001), "lna_supply_current": (4.0001e-3, 3.9999e-3),
             "clamp_leakage": (100.01e-9, 99.99e-9)}
    for rid, (bad, good) in cases.items():
        assert row_of(ck.check(with_tie(table, rid, three(bad)), table), rid).status == "missed", rid
        assert row_of(ck.check(with_tie(table, rid, three(good)), table), rid).status == "met", rid


# ---------------------------------------------------------------- one corner of three fails

@pytest.mark.parametrize("bad_corner", CORNERS)
@pytest.mark.parametrize("rid,side", [("t_max", "high"), ("t_min", "low"),
                                      ("t_ratio", "high"), ("t_ratio", "low")])
def test_single_corner_past_the_limit_fails_the_row(small, rid, side, bad_corner):
    row = small.rows[rid]
    figs = {c: inside(row, side) for c in CORNERS}
    figs[bad_corner] = past(row, side)
    rv = row_of(ck.check({rid: figs}, small), rid)
    assert rv.status == "missed"
    assert rv.corner == bad_corner
    assert rv.worst == figs[bad_corner]
    assert len(rv.reasons) == 1 and bad_corner in rv.reasons[0]


@pytest.mark.parametrize("bad_corner", CORNERS)
def test_single_false_corner_fails_a_bool_row(small, bad_corner):
    figs = three(True)
    figs[bad_corner] = False
    rv = row_of(ck.check({"t_bool": figs}, small), "t_bool")
    assert rv.status == "missed" and rv.corner == bad_corner and rv.worst is False


# ---------------------------------------------------------------- worst value, both orders

@pytest.mark.parametrize("rid,a,b,worst", [("t_max", 3.0, 4.0, 4.0), ("t_min", 13.0, 14.0, 13.0),
                                           ("t_ratio", 1.2, 0.7, 0.7), ("t_ratio", 0.9, 1.3, 1.3)])
def test_worst_taken_the_same_in_both_orders(small, rid, a, b, worst):
    for x, y in ((a, b), (b, a)):
        figs = {"tt": x, "slow": y, "fast": x}
        rv = row_of(ck.check({rid: figs}, small), rid)
        assert rv.worst == worst
        assert rv.corner == ("slow" if y == worst else "tt")
        # insertion order of the results does not matter either
        rev = dict(reversed(list(figs.items())))
        rv2 = row_of(ck.check({rid: rev}, small), rid)
        assert (rv2.worst, rv2.corner) == (rv.worst, rv.corner)


def test_min_and_max_not_swapped(small):
    # a max row's worst is its largest figure, a min row's its least
    v = ck.check({"t_max": {"tt": 1.0, "slow": 2.0, "fast": 1.5},
                  "t_min": {"tt": 20.0, "slow": 13.0, "fast": 15.0}}, small)
    assert (row_of(v, "t_max").worst, row_of(v, "t_max").corner) == (2.0, "slow")
    assert (row_of(v, "t_min").worst, row_of(v, "t_min").corner) == (13.0, "slow")


# ---------------------------------------------------------------- missing and non-finite

@pytest.mark.parametrize("gone", CORNERS)
def test_missing_corner_fails(small, gone):
    figs = three(1.0)
    del figs[gone]
    rv = row_of(ck.check({"t_max": figs}, small), "t_max")
    assert rv.status == "missed" and any(gone in r for r in rv.reasons)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf"), None])
def test_non_finite_or_null_fails(small, bad):
    for rid in ("t_max", "t_min", "t_ratio"):
        figs = three(small.rows[rid].limit)
        figs["slow"] = bad
        assert row_of(ck.check({rid: figs}, small), rid).status == "missed"


def test_ratio_of_zero_or_negative_fails(small):
    for bad in (0.0, -1.0):
        figs = three(1.0)
        figs["fast"] = bad
        assert row_of(ck.check({"t_ratio": figs}, small), "t_ratio").status == "missed"


def test_wrong_type_is_an_error(small):
    v = ck.check({"t_max": {"tt": "4.0", "slow": 1.0, "fast": 1.0}}, small)
    assert v.exit_code != 0 and row_of(v, "t_max").status == "missed"
    v = ck.check({"t_max": three(True)}, small)             # a bool is not a number
    assert v.exit_code != 0
    v = ck.check({"t_bool": three(1)}, small)                # a number is not a bool
    assert v.exit_code != 0


def test_row_without_a_limit_cannot_pass(small):
    rv = row_of(ck.check({"t_nolimit": {"none": 1.0}}, small), "t_nolimit")
    assert rv.status == "missed"


def test_unknown_row_and_corner_are_errors(small):
    assert ck.check({"t_nosuch": three(1.0)}, small).exit_code != 0
    assert ck.check({"t_max": {"tt": 1.0, "slow": 1.0, "fast": 1.0, "typical": 1.0}}, small).exit_code != 0
    # a known corner the row does not list
    assert ck.check({"t_nolimit": {"tt": 1.0}}, small).exit_code != 0


def test_built_row_without_figure_fails(small):
    t = ck.load_table(CASES / "check_table.yaml")
    t.rows["t_max"].built = True
    v = ck.check({}, t)
    assert v.exit_code != 0 and row_of(v, "t_max").status == "no_figure"


# ---------------------------------------------------------------- the unmet list

def test_unmet_list_holds_not_built_rows_and_missed_rows(small):
    v = ck.check({"t_max": three(6.0), "t_min": three(13.0), "t_stretch": three(1e-6)}, small)
    assert v.exit_code == 0                      # unrecorded misses and stretch rows do not fail CI
    assert [r.id for r in v.missed] == ["t_max"]
    assert {r.id for r in v.not_built} == {"t_ratio", "t_bool", "t_nolimit", "t_next"}
    assert [r.id for r in v.met] == ["t_min"]
    assert row_of(v, "t_stretch").status == "missed" and not row_of(v, "t_stretch").gating
    # t_max missed, three gating rows not built; stretch and next-release rows not counted
    assert v.blocking == 4
    text = ck.render(v, small.corners)
    assert "unmet list (a) measured and missed: 1" in text
    assert "unmet list (b) not built yet: 4" in text
    assert "  t_next [next_release] not built" in text
    assert "release: blocked (4 rows on the unmet list; 1 next-release rows listed, not counted)" in text
    assert "t_stretch [stretch] missed: worst 1e-06 A at tt" in text


def test_real_table_every_row_listed_when_nothing_is_built(unbuilt):
    table = unbuilt
    v = ck.check({}, table)
    assert v.exit_code == 0
    assert {r.id for r in v.not_built} == set(table.rows)
    text = ck.render(v, table.corners)
    for rid in table.rows:
        assert f"  {rid} [" in text


# ---------------------------------------------------------------- the CLI: files, record, exit codes

def write(path, doc):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(doc if isinstance(doc, str) else json.dumps(doc))
    return path


def empty_record(tmp_path):
    return write(tmp_path / "met.json", {"schema": "ziguard-met/1", "designs": {}})


def run(tmp_path, *results, record=False, met=None, extra=()):
    met = met or (tmp_path / "met.json")
    argv = [str(r) for r in results] + ["--design", "spine", "--met", str(met),
                                         "--candidate", str(tmp_path / "cand" / "met.json"),
                                         "--table", str(unbuilt_table_path()), *extra]
    if record:
        argv.append("--record")
    return ck.main(argv)


def bench(tmp_path, name, rows, design="spine", sub="r"):
    return write(tmp_path / sub / f"{name}.json", {"bench": name, "design": design, "rows": rows})


def test_recorded_met_row_missed_later_fails_ci(tmp_path, capsys):
    empty_record(tmp_path)
    bench(tmp_path, "hbm", {"hbm_gate_peak_ns": three(3.0)})
    assert run(tmp_path, tmp_path / "r", record=True) == 0
    rec = json.loads((tmp_path / "met.json").read_text())
    assert "hbm_gate_peak_ns" in rec["designs"]["spine"]
    # the same figures again still pass
    assert run(tmp_path, tmp_path / "r") == 0
    # one corner just past the limit now fails CI
    bench(tmp_path, "hbm", {"hbm_gate_peak_ns": {"tt": 3.0, "slow": math.nextafter(5.0, 6.0), "fast": 3.0}})
    capsys.readouterr()
    assert run(tmp_path, tmp_path / "r") == 1
    out = capsys.readouterr().out
    assert "hbm_gate_peak_ns: recorded met, missed now" in out and "exit: 1" in out


def test_recorded_met_row_without_figure_fails_ci(tmp_path):
    write(tmp_path / "met.json", {"schema": "ziguard-met/1", "designs": {"spine": {
        "cesd": {"kind": "binding", "figure": 1e-13, "corner": "tt", "unit": "F"}}}})
    bench(tmp_path, "hbm", {"hbm_gate_peak_ns": three(3.0)})
    assert run(tmp_path, tmp_path / "r") == 1
    # and with one corner missing
    bench(tmp_path, "cesd", {"cesd": {"tt": 1e-13, "slow": 1e-13}})
    assert run(tmp_path, tmp_path / "r") == 1
    bench(tmp_path, "cesd", {"cesd": three(1e-13)})
    assert run(tmp_path, tmp_path / "r") == 0


def test_record_refused_when_the_check_fails(tmp_path):
    write(tmp_path / "met.json", {"schema": "ziguard-met/1", "designs": {"spine": {
        "cesd": {"kind": "binding", "figure": 1e-13, "corner": "tt", "unit": "F"}}}})
    before = (tmp_path / "met.json").read_text()
    bench(tmp_path, "hbm", {"hbm_gate_peak_ns": three(3.0)})
    assert run(tmp_path, tmp_path / "r", record=True) == 1
    assert (tmp_path / "met.json").read_text() == before


def test_missed_binding_row_not_recorded_does_not_fail_ci(tmp_path, capsys):
    empty_record(tmp_path)
    bench(tmp_path, "hbm", {"hbm_gate_peak_ps": three(7.0)})
    assert run(tmp_path, tmp_path / "r") == 0
    out = capsys.readouterr().out
    assert "hbm_gate_peak_ps [binding] missed: worst 7 V at tt" in out
    assert "release: blocked (" in out


@pytest.mark.parametrize("text", [
    '{"rows": {"cesd": {"tt": 1e-13,',                     # truncated
    '',                                                    # empty file
    '[1, 2]',                                              # not an object
    '{"bench": "cesd"}',                                   # no rows
    '{"rows": [1]}',                                       # rows not a mapping
    '{"rows": {"cesd": 1e-13}}',                           # row not a mapping of corners
    '{"design": "other", "rows": {"cesd": {"tt": 1e-13}}}',  # another design's figures
])
def test_garbled_bench_file_fails(tmp_path, text, capsys):
    empty_record(tmp_path)
    bench(tmp_path, "hbm", {"hbm_gate_peak_ns": three(3.0)})
    write(tmp_path / "r" / "cesd.json", text)
    assert run(tmp_path, tmp_path / "r") == 2
    assert "error (fails CI)" in capsys.readouterr().out


def test_non_utf8_bench_file_fails(tmp_path):
    empty_record(tmp_path)
    (tmp_path / "r").mkdir()
    (tmp_path / "r" / "x.json").write_bytes(b"\xff\xfe\x00garbage")
    assert run(tmp_path, tmp_path / "r") == 2


def test_unknown_row_or_corner_in_a_bench_file_fails(tmp_path):
    empty_record(tmp_path)
    bench(tmp_path, "x", {"hbm_gate_peak": three(3.0)})
    assert run(tmp_path, tmp_path / "r") == 1
    bench(tmp_path, "x", {"hbm_gate_peak_ns": {"tt": 3.0, "slow": 3.0, "fast": 3.0, "ss": 3.0}})
    assert run(tmp_path, tmp_path / "r") == 1


def test_figure_given_twice_fails(tmp_path):
    empty_record(tmp_path)
    bench(tmp_path, "a", {"cesd": three(1e-13)})
    bench(tmp_path, "b", {"cesd": {"tt": 1e-13}})
    assert run(tmp_path, tmp_path / "r") == 2


def test_no_bench_file_or_no_directory_fails(tmp_path):
    empty_record(tmp_path)
    (tmp_path / "r").mkdir()
    assert run(tmp_path, tmp_path / "r") == 2
    assert run(tmp_path, tmp_path / "nosuch") == 2


@pytest.mark.parametrize("text", [None, "{", '{"designs": {}}', '{"schema": "ziguard-met/1", "designs": []}'])
def test_missing_or_garbled_record_fails(tmp_path, text):
    if text is not None:
        write(tmp_path / "met.json", text)
    bench(tmp_path, "hbm", {"hbm_gate_peak_ns": three(3.0)})
    assert run(tmp_path, tmp_path / "r") == 2


def test_record_naming_a_stretch_or_unknown_row_fails(tmp_path):
    bench(tmp_path, "hbm", {"hbm_gate_peak_ns": three(3.0), "clamp_leakage": three(1e-9)})
    for rid in ("clamp_leakage", "no_such_row"):
        write(tmp_path / "met.json", {"schema": "ziguard-met/1", "designs": {"spine": {rid: {}}}})
        assert run(tmp_path, tmp_path / "r") == 1


def test_own_outputs_are_skipped_by_name_and_said(tmp_path, capsys):
    empty_record(tmp_path)
    bench(tmp_path, "hbm", {"hbm_gate_peak_ns": three(3.0)})
    assert run(tmp_path, tmp_path / "r", extra=["--out", str(tmp_path / "r" / "check.json")]) == 0
    capsys.readouterr()
    assert run(tmp_path, tmp_path / "r") == 0
    assert "skipped: " in capsys.readouterr().out


@pytest.mark.parametrize("broken", [
    "rows: []\n",
    "rows:\n  - {id: a, section: s, text: t, kind: binding, limit: 1.0, unit: V, sense: max, corners: [tt], bench: null}\n",
    "rows:\n  - {id: a, section: s, text: t, kind: vital, limit: 1.0, unit: V, sense: max, corners: [tt], bench: null, built: false}\n",
    "rows:\n  - {id: a, section: s, text: t, kind: binding, limit: 1.0, unit: V, sense: most, corners: [tt], bench: null, built: false}\n",
    "rows:\n  - {id: a, section: s, text: t, kind: binding, limit: 1.0, unit: V, sense: max, corners: [typical], bench: null, built: false}\n",
    "rows:\n  - {id: a, section: s, text: t, kind: binding, limit: .nan, unit: V, sense: max, corners: [tt], bench: null, built: false}\n",
    "rows:\n  - {id: a, section: s, text: t, kind: check, limit: 0.5, unit: '1', sense: ratio_within, corners: [tt], bench: null, built: false}\n",
    "rows:\n  - {id: a, section: s, text: t, kind: check, limit: false, unit: null, sense: bool, corners: [tt], bench: null, built: false}\n",
    "rows:\n  - {id: a, section: s, text: t, kind: binding, limit: 1.0, unit: V, sense: max, corners: [tt], bench: null, built: false, tolerance: 2}\n",
    "rows: [\n",
])
def test_garbled_table_fails(tmp_path, broken):
    p = write(tmp_path / "t.yaml", broken)
    with pytest.raises(ck.CheckError):
        ck.load_table(p)


def test_module_entry_point(tmp_path):
    empty_record(tmp_path)
    bench(tmp_path, "hbm", {"hbm_gate_peak_ps": three(7.0), "hbm_gate_peak_ns": three(3.0)})
    out = tmp_path / "out" / "check.json"
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    p = subprocess.run([sys.executable, "-m", "ziguard.check", str(tmp_path / "r"), "--design", "spine",
                        "--met", str(tmp_path / "met.json"), "--candidate", str(tmp_path / "cand.json"),
                        "--out", str(out), "--table", str(unbuilt_table_path())], capture_output=True, text=True, env=env, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "release: blocked (" in p.stdout
    doc = json.loads(out.read_text())
    assert doc["exit_code"] == 0 and doc["schema"] == "ziguard-check/1"
    cand = json.loads((tmp_path / "cand.json").read_text())
    assert list(cand["designs"]["spine"]) == ["hbm_gate_peak_ns"]
    # the committed record stays as it was without --record
    assert json.loads((tmp_path / "met.json").read_text())["designs"] == {}


def test_nan_in_a_bench_file_fails_the_row_and_the_verdict_json_stays_strict(tmp_path, capsys):
    empty_record(tmp_path)
    write(tmp_path / "r" / "cesd.json", '{"design": "spine", "rows": {"cesd": {"tt": NaN, "slow": 1e-13, "fast": 1e-13}}}')
    out = tmp_path / "check.json"
    assert run(tmp_path, tmp_path / "r", extra=["--out", str(out)]) == 0
    assert "cesd [binding] missed" in capsys.readouterr().out
    doc = json.loads(out.read_text(), parse_constant=lambda c: pytest.fail(f"non-strict JSON {c}"))
    cesd = next(r for r in doc["rows"] if r["id"] == "cesd")
    assert cesd["status"] == "missed" and cesd["figures"]["tt"] == "nan"


# ---------------------------------------------------------------- the within sense (a band)

WITHIN_TABLE = ("rows:\n  - {id: t_within, section: test, text: 'tau = 0.1 us', kind: check, "
                "limit: [0.09, 0.11], unit: s, sense: within, corners: [tt, slow, fast], bench: null, "
                "built: false}\n")


@pytest.fixture(scope="module")
def within(tmp_path_factory):
    p = tmp_path_factory.mktemp("within") / "t.yaml"
    p.write_text(WITHIN_TABLE)
    return ck.load_table(p)


@pytest.mark.parametrize("side", ["high", "low"])
def test_within_just_past_fails_just_inside_passes(within, side):
    row = within.rows["t_within"]
    assert row_of(ck.check({"t_within": three(past(row, side))}, within), "t_within").status == "missed"
    assert row_of(ck.check({"t_within": three(inside(row, side))}, within), "t_within").status == "met"
    at = row.limit[1] if side == "high" else row.limit[0]
    assert row_of(ck.check({"t_within": three(at)}, within), "t_within").status == "met"
    for x, status in ((0.0899, "missed"), (0.1101, "missed"), (0.0901, "met"), (0.1099, "met")):
        assert row_of(ck.check({"t_within": three(x)}, within), "t_within").status == status, x


@pytest.mark.parametrize("bad_corner", CORNERS)
@pytest.mark.parametrize("side", ["high", "low"])
def test_within_single_corner_past_fails(within, side, bad_corner):
    row = within.rows["t_within"]
    figs = {c: inside(row, side) for c in CORNERS}
    figs[bad_corner] = past(row, side)
    rv = row_of(ck.check({"t_within": figs}, within), "t_within")
    assert rv.status == "missed" and rv.corner == bad_corner and rv.worst == figs[bad_corner]


@pytest.mark.parametrize("a,b,worst", [(0.095, 0.108, 0.108), (0.092, 0.104, 0.092), (0.1, 0.12, 0.12),
                                       (0.08, 0.105, 0.08)])
def test_within_worst_taken_the_same_in_both_orders(within, a, b, worst):
    for x, y in ((a, b), (b, a)):
        figs = {"tt": x, "slow": y, "fast": x}
        rv = row_of(ck.check({"t_within": figs}, within), "t_within")
        assert rv.worst == worst and rv.corner == ("slow" if y == worst else "tt")


@pytest.mark.parametrize("lim", ["0.1", "[0.11, 0.09]", "[0.1, 0.1]", "[0.09]", "[0.09, .nan]", "[0.09, true]",
                                 "[0.09, 0.1, 0.11]"])
def test_within_limit_must_be_a_low_high_pair(tmp_path, lim):
    p = write(tmp_path / "t.yaml", WITHIN_TABLE.replace("[0.09, 0.11]", lim))
    with pytest.raises(ck.CheckError):
        ck.load_table(p)


def test_within_rendered_with_both_limits(within):
    v = ck.check({"t_within": three(0.12)}, within)
    text = ck.render(v, within.corners)
    assert "limit within 0.09 s to 0.11 s" in text and "worst 0.12 s at tt" in text


def test_detector_tau_row(table):
    r = table.rows["detector_tau"]
    assert (r.sense, r.corners, r.unit, r.kind) == ("within", ["none"], "s", "check")
    assert r.limit == [pytest.approx(0.09e-6, rel=1e-12), pytest.approx(0.11e-6, rel=1e-12)]


# ---------------------------------------------------------------- rows judged with another (S21 and the supply current)
S21_OK, S21_PAST = 12.001, math.nextafter(12.0, -math.inf)
I_OK, I_PAST = 3.999e-3, math.nextafter(4.0e-3, math.inf)


def test_s21_is_judged_with_the_supply_current(table):
    assert table.rows["lna_s21"].judged_with == "lna_supply_current"
    both = {"lna_s21": three(S21_OK), "lna_supply_current": three(I_OK)}
    v = ck.check(both, table)
    assert row_of(v, "lna_s21").status == "met" and row_of(v, "lna_supply_current").status == "met"
    assert row_of(v, "lna_s21").judged_with == "lna_supply_current"


@pytest.mark.parametrize("bad_corner", CORNERS)
def test_s21_met_with_the_current_missed_at_one_corner_is_not_met_there(table, bad_corner):
    cur = dict(three(I_OK), **{bad_corner: I_PAST})
    v = ck.check({"lna_s21": three(S21_OK), "lna_supply_current": cur}, table)
    s21 = row_of(v, "lna_s21")
    assert s21.status == "missed" and row_of(v, "lna_supply_current").status == "missed"
    assert s21.reasons == [f"corner {bad_corner}: lna_supply_current not met at the same corner "
                           f"({ck._fmt(I_PAST, 'A')} past the limit)"]
    # the other case: the current met everywhere and S21 just past at that corner
    s = dict(three(S21_OK), **{bad_corner: S21_PAST})
    v = ck.check({"lna_s21": s, "lna_supply_current": three(I_OK)}, table)
    assert row_of(v, "lna_s21").status == "missed" and row_of(v, "lna_supply_current").status == "met"
    assert row_of(v, "lna_s21").corner == bad_corner


@pytest.mark.parametrize("bad_corner", CORNERS)
def test_s21_without_the_current_at_a_corner_is_not_met(table, bad_corner):
    cur = {c: I_OK for c in CORNERS if c != bad_corner}
    v = ck.check({"lna_s21": three(S21_OK), "lna_supply_current": cur}, table)
    assert row_of(v, "lna_s21").status == "missed"
    assert any(bad_corner in r and "no figure" in r for r in row_of(v, "lna_s21").reasons)
    for bad in (None, float("nan")):
        v = ck.check({"lna_s21": three(S21_OK), "lna_supply_current": dict(three(I_OK), **{bad_corner: bad})},
                     table)
        assert row_of(v, "lna_s21").status == "missed", bad
    # the tied row's input removed: no supply-current figure at all
    v = ck.check({"lna_s21": three(S21_OK)}, table)
    s21 = row_of(v, "lna_s21")
    assert s21.status == "missed" and len(s21.reasons) == 3
    assert row_of(v, "lna_supply_current").status == "not_built"
    assert "lna_supply_current not met at the same corner (no figure)" in ck.render(v, table.corners)


def test_without_the_tie_the_same_figures_pass(tmp_path):
    # a copy of the table with lna_s21's judged_with line removed: the figures that
    # fail above pass, so the tie, and nothing else, fails them
    text = (ROOT / "src" / "ziguard" / "spec" / "table.yaml").read_text()
    assert text.count("    judged_with: lna_supply_current\n") == 1
    p = tmp_path / "table.yaml"
    p.write_text(text.replace("    judged_with: lna_supply_current\n", ""))
    untied = ck.load_table(p)
    cur = dict(three(I_OK), slow=I_PAST)
    assert row_of(ck.check({"lna_s21": three(S21_OK), "lna_supply_current": cur}, untied),
                  "lna_s21").status == "met"


TIED = """rows:
  - {id: a, section: s, text: t, kind: binding, limit: 1.0, unit: V, sense: max, corners: [tt, slow, fast], bench: null, built: false, judged_with: b}
  - {id: b, section: s, text: t, kind: binding, limit: 2.0, unit: A, sense: min, corners: [tt, slow, fast], bench: null, built: false}
"""


@pytest.mark.parametrize("order", ["tying row first", "tied row first"])
@pytest.mark.parametrize("bad_corner", CORNERS)
def test_tie_generic_in_both_listing_orders(tmp_path, order, bad_corner):
    lines = TIED.splitlines()
    if order == "tied row first":
        lines = [lines[0], lines[2], lines[1]]
    t = ck.load_table(write(tmp_path / "t.yaml", "\n".join(lines) + "\n"))
    assert t.rows["a"].judged_with == "b"
    assert row_of(ck.check({"a": three(0.5), "b": three(2.5)}, t), "a").status == "met"
    # b (a min row) just below its limit at one corner: a fails there only
    v = ck.check({"a": three(0.5), "b": dict(three(2.5), **{bad_corner: math.nextafter(2.0, 0.0)})}, t)
    assert row_of(v, "a").status == "missed"
    assert [r.split(":")[0] for r in row_of(v, "a").reasons] == [f"corner {bad_corner}"]
    # b at its limit is met, so a is met
    assert row_of(ck.check({"a": three(0.5), "b": dict(three(2.5), **{bad_corner: 2.0})}, t), "a").status == "met"
    # the tie runs one way: b is judged on its own figures
    assert row_of(ck.check({"a": three(1.5), "b": three(2.5)}, t), "b").status == "met"


@pytest.mark.parametrize("tie", ["c", "a", "''", "null", "3"])
def test_tie_naming_no_other_row_is_garbled(tmp_path, tie):
    p = write(tmp_path / "t.yaml", TIED.replace("judged_with: b", f"judged_with: {tie}"))
    with pytest.raises(ck.CheckError, match="judged_with"):
        ck.load_table(p)


def test_tie_chain_or_missing_corner_is_garbled(tmp_path):
    chain = TIED.replace("sense: min, corners: [tt, slow, fast], bench: null, built: false}",
                         "sense: min, corners: [tt, slow, fast], bench: null, built: false, judged_with: a}")
    assert chain.count("judged_with") == 2
    with pytest.raises(ck.CheckError, match="no chains"):
        ck.load_table(write(tmp_path / "chain.yaml", chain))
    fewer = TIED.replace("sense: min, corners: [tt, slow, fast]", "sense: min, corners: [tt, slow]")
    with pytest.raises(ck.CheckError, match="no corner"):
        ck.load_table(write(tmp_path / "fewer.yaml", fewer))
