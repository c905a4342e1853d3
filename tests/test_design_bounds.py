"""The design file's bounds: every numeric field of it has a lower and an upper
bound, checked when the file is loaded, before anything is drawn or written.
A bad design file gets one line on stderr naming the field with its block,
the value as written and the bound; the compile exits 1 and writes nothing.
The design's name must be its file's name (make compiles
designs/$(DESIGN).yaml and expects build/$(DESIGN)/$(DESIGN).gds)."""
from __future__ import annotations

import dataclasses
import os
import subprocess
import sys
import typing
from pathlib import Path

import pytest
import yaml

from ziguard import compile as zc
from ziguard.cells.base import ParamError, bound_of, fmt_limit, validate

ROOT = Path(__file__).resolve().parents[1]
LNA = ROOT / "designs" / "lna_input.yaml"

# the design file's blocks and the classes that check them ("" is the top level)
BLOCKS = [("", zc.NetworkSpec), ("diode_finger", zc.DiodeSpec), ("clamp_finger", zc.ClampFingerParams),
          ("trigger", zc.TriggerParams), ("detector", zc.DetectorParams), ("pad", zc.PadParams),
          ("bench", zc.BenchSpec), ("bench.gate_load", zc.GateLoadSpec)]
# fields of a class that the design file may not hold (the network's pad has no tab)
NOT_IN_THE_FILE = {("pad", "tab_w_um"), ("pad", "tab_l_um")}


def _numeric(cls) -> list[str]:
    hints = typing.get_type_hints(cls)
    return [f.name for f in dataclasses.fields(cls) if hints[f.name] in (int, float)]


FIELDS = [(block, name) for block, cls in BLOCKS for name in _numeric(cls)
          if (block, name) not in NOT_IN_THE_FILE]
CLASS = dict(BLOCKS)

# other fields a bound needs to be reached (the checks across fields: a gate
# finger no narrower than the drawing's narrowest, the rppd's length for
# r_ohm at r_w_um, the plates' C for c_f over c_plates) and to be drawn (one
# gate finger needs a gate longer than 0.13 um for the Via1 on its gate bar,
# the trigger's a gate long enough for its three straps; a hundred gate
# fingers make a device wider than 10 um, whose fingers must be longer; a
# clamp gate finger is at most 30 um long, the kit's Slt.c).
# The compile of lna_input with each field at each bound, with these, drew.
WITH = {
    ("clamp_finger", "w_um", "lo"): {"clamp_finger.ng": 1, "clamp_finger.l_um": 0.3},
    ("clamp_finger", "w_um", "hi"): {"clamp_finger.ng": 100},
    ("clamp_finger", "ng", "lo"): {"clamp_finger.w_um": 20.0, "clamp_finger.l_um": 0.3},
    ("trigger", "w_um", "lo"): {"trigger.ng": 1, "trigger.l_um": 1.5},
    ("trigger", "ng", "lo"): {"trigger.l_um": 1.5},
    ("trigger", "ng", "hi"): {"trigger.w_um": 100.0},
    ("detector", "inv_wp_um", "lo"): {"detector.inv_ngp": 1, "detector.inv_l_um": 0.3},
    ("detector", "inv_wn_um", "lo"): {"detector.inv_ngn": 1, "detector.inv_l_um": 0.3},
    ("detector", "inv_ngp", "lo"): {"detector.inv_l_um": 0.3},
    ("detector", "inv_ngn", "lo"): {"detector.inv_l_um": 0.3},
    ("detector", "inv_ngp", "hi"): {"detector.inv_wp_um": 100.0},
    ("detector", "inv_ngn", "hi"): {"detector.inv_wn_um": 100.0},
    ("detector", "r_ohm", "lo"): {"detector.r_w_um": 10.0},
    ("detector", "r_ohm", "hi"): {"detector.r_w_um": 0.5},
    ("detector", "c_f", "lo"): {"detector.c_plates": 1},
    ("detector", "c_f", "hi"): {"detector.c_plates": 8},
    ("detector", "c_plates", "lo"): {"detector.c_f": 5e-12},
    ("bench.gate_load", "w_um", "lo"): {"bench.gate_load.ng": 1},
}


def _design() -> dict:
    return yaml.safe_load(LNA.read_text())


def _set(d: dict, path: str, v) -> None:
    *head, last = path.split(".")
    for k in head:
        d = d[k]
    d[last] = v


def _write(tmp_path: Path, d: dict) -> Path:
    p = tmp_path / f"{d['design']}.yaml"
    p.write_text(yaml.safe_dump(d, sort_keys=False))
    return p


def _as_written(v) -> str:
    """A value as yaml.safe_dump writes it in a mapping."""
    return yaml.safe_dump({"v": v}).split(":", 1)[1].strip()


def _where(block: str, name: str) -> str:
    return f"{block}.{name}" if block else name


def _range(b, lo: float, hi: float) -> str:
    return f"{fmt_limit(lo, up=True)} .. {fmt_limit(hi, up=False)}" + (f" {b.unit}" if b.unit else "")


def _step(kit, b, whole: bool, at: float) -> float:
    """The smallest step past a bound that matters: one kit grid step for a
    length, one for a count, one part in a million (one mV for a voltage)
    for the rest."""
    if whole:
        return 1
    if b.unit == "um":
        return kit.rule("grid")
    if b.unit == "V":
        return 1e-3
    return abs(at) * 1e-6


def _cli(path: Path, out: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "ziguard.compile", str(path), "--out", str(out)],
                          capture_output=True, text=True, timeout=300,
                          env={**os.environ, "PYTHONPATH": str(ROOT / "src"), "OMP_NUM_THREADS": "1"})


def _refused(stdout: str, stderr: str, rc: int, out: Path) -> str:
    """The compile refused: exit 1, nothing on stdout, nothing written, one
    line on stderr (no traceback). Returns that line."""
    assert rc == 1, stderr
    assert stdout == ""
    assert not out.exists()
    lines = stderr.splitlines()
    assert len(lines) == 1, stderr
    assert "Traceback" not in stderr
    return lines[0]


# ---- the three cases of the issue, through the compiler's command line ------------

def test_exponent_without_a_point_is_text(tmp_path, kit):
    """`w_um: 1e6`: YAML 1.1 reads it as text; the line names the field, the
    text and the bound, and how to write the number."""
    p = tmp_path / "lna_input.yaml"
    text = LNA.read_text()
    new = text.replace("  w_um: 400.0 ", "  w_um: 1e6 ", 1)
    assert new != text
    p.write_text(new)
    r = _cli(p, tmp_path / "out")
    line = _refused(r.stdout, r.stderr, r.returncode, tmp_path / "out")
    b = bound_of(zc.ClampFingerParams, "w_um")
    assert line.startswith(f"{p}: clamp_finger.w_um = '1e6' is text, not a number")
    assert "write 1.0e+6" in line and f"a number in {_range(b, *b.limits(kit))}" in line


def test_design_name_other_than_the_file_name(tmp_path):
    """A design file whose `design:` is not its file's name would compile into
    other files than make expects: refused, naming both."""
    p = tmp_path / "lna.yaml"
    p.write_text(LNA.read_text())
    r = _cli(p, tmp_path / "out")
    line = _refused(r.stdout, r.stderr, r.returncode, tmp_path / "out")
    assert line.startswith(f"{p}: design = lna_input is not the design file's name lna")
    assert "lna_input.gds" in line and "lna.gds" in line


@pytest.mark.parametrize("written", ["1.0e+12", "1.0e12"])
def test_r_ohm_past_the_kit_rppd(tmp_path, kit, written):
    """`r_ohm: 1.0e12`, as a number (1.0e+12) or as YAML 1.1 reads it (text):
    refused when the file is loaded, naming r_ohm and the kit rppd's range,
    not inside the rppd PCell."""
    p = tmp_path / "lna_input.yaml"
    text = LNA.read_text()
    new = text.replace("r_ohm: 10000.0", f"r_ohm: {written}", 1)
    assert new != text
    p.write_text(new)
    r = _cli(p, tmp_path / "out")
    line = _refused(r.stdout, r.stderr, r.returncode, tmp_path / "out")
    b = bound_of(zc.DetectorParams, "r_ohm")
    rng = _range(b, *b.limits(kit))
    if written == "1.0e+12":
        assert line == f"{p}: detector.r_ohm = 1.0e+12 is outside {rng} ({b.why})"
    else:
        assert line.startswith(f"{p}: detector.r_ohm = '1.0e12' is text, not a number")
        assert "write 1.0e+12" in line and rng in line


# ---- every numeric field, at and just past each bound -------------------------------

@pytest.mark.parametrize("side", ["lo", "hi"])
@pytest.mark.parametrize("block,name", FIELDS, ids=[_where(b, n) for b, n in FIELDS])
def test_each_bound_loads_and_one_step_past_it_fails(tmp_path, kit, capsys, block, name, side):
    cls = CLASS[block]
    b = bound_of(cls, name)
    whole = typing.get_type_hints(cls)[name] is int
    lo, hi = b.limits(kit)
    at = lo if side == "lo" else hi
    at = int(at) if whole else at
    where = _where(block, name)
    d = _design()
    for k, v in WITH.get((block, name, side), {}).items():
        _set(d, k, v)
    # the bound itself loads, as written
    _set(d, where, at)
    ok = tmp_path / "ok"
    ok.mkdir()
    spec = zc.load_spec(_write(ok, d))
    got = spec
    for k in where.split(".")[:-1]:
        got = got[k] if isinstance(got, dict) else getattr(got, k)
    got = got[name] if isinstance(got, dict) else getattr(got, name)
    assert got == at
    # one step past it fails, with its one line, and nothing written
    past = at - _step(kit, b, whole, at) if side == "lo" else at + _step(kit, b, whole, at)
    _set(d, where, past)
    bad = tmp_path / "bad"
    bad.mkdir()
    p = _write(bad, d)
    rc = zc.main([str(p), "--out", str(bad / "out")])
    cap = capsys.readouterr()
    line = _refused(cap.out, cap.err, rc, bad / "out")
    assert line.startswith(f"{p}: {where} = {_as_written(past)} ")
    assert _range(b, lo, hi) in line and b.why in line


@pytest.mark.parametrize("block,name", [(b, n) for b, n in FIELDS if bound_of(CLASS[b], n).zero],
                         ids=lambda x: x)
def test_zero_means_the_default_and_loads(tmp_path, block, name):
    d = _design()
    _set(d, _where(block, name), 0.0)
    spec = zc.load_spec(_write(tmp_path, d))
    assert getattr(spec, block)[name] == 0.0


def test_every_numeric_field_has_a_bound(kit):
    """The numeric fields of the design file's classes, each with a bound that
    says what sets it and whose lower limit is not above its upper one."""
    unbounded = []
    for block, cls in BLOCKS:
        for name in _numeric(cls):
            b = bound_of(cls, name)
            if b is None:
                unbounded.append(_where(block, name))
                continue
            lo, hi = b.limits(kit)
            assert lo <= hi and b.why, (block, name, lo, hi)
    assert not unbounded, f"numeric fields without a bound: {unbounded}"
    # the lists hold every block's fields (not empty by accident)
    for f in (("", "clamp_fingers"), ("diode_finger", "stripe_gap_um"), ("clamp_finger", "ballast_segments"),
              ("trigger", "t_bus_um"), ("detector", "r_ohm"), ("pad", "size_um"), ("bench", "f0_hz"),
              ("bench.gate_load", "ng")):
        assert f in FIELDS, f


# ---- what else a new user might write -----------------------------------------------

def test_unknown_key_names_its_block_in_one_line(tmp_path, capsys):
    d = _design()
    d["clamp_finger"]["gate_colour"] = 1
    p = _write(tmp_path, d)
    rc = zc.main([str(p), "--out", str(tmp_path / "out")])
    cap = capsys.readouterr()
    line = _refused(cap.out, cap.err, rc, tmp_path / "out")
    assert line.startswith(f"{p}: clamp_finger: unknown parameter(s) ['gate_colour']")


@pytest.mark.parametrize("value,says", [("true", "true/false"), ("2.5", "not a whole number"),
                                        ("", "is empty"), ("[1, 2]", "not a number"), ("twenty", "is text")])
def test_a_count_of_the_wrong_kind(tmp_path, capsys, value, says):
    p = tmp_path / "lna_input.yaml"
    text = LNA.read_text()
    new = text.replace("  ng: 20\n", f"  ng: {value}\n", 1)
    assert new != text
    p.write_text(new)
    rc = zc.main([str(p), "--out", str(tmp_path / "out")])
    cap = capsys.readouterr()
    line = _refused(cap.out, cap.err, rc, tmp_path / "out")
    assert line.startswith(f"{p}: clamp_finger.ng") and says in line and "1 .. 100" in line


def test_a_block_that_is_no_mapping(tmp_path, capsys):
    d = _design()
    d["trigger"] = 5
    p = _write(tmp_path, d)
    rc = zc.main([str(p), "--out", str(tmp_path / "out")])
    cap = capsys.readouterr()
    line = _refused(cap.out, cap.err, rc, tmp_path / "out")
    assert line == f"{p}: trigger = 5 is not a mapping"


def test_a_tab_on_the_network_pad_is_refused_when_loaded(tmp_path):
    d = _design()
    d["pad"]["tab_w_um"] = 10.0
    with pytest.raises(ParamError, match=r"pad\.tab_w_um: the network's pad has no tab"):
        zc.load_spec(_write(tmp_path, d))


@pytest.mark.parametrize("name", ["tab_w_um", "tab_l_um"])
def test_pad_tab_bounds_of_the_leaf(kit, name):
    """The pad leaf's tab (not part of a design file) is bounded all the same."""
    b = bound_of(zc.PadParams, name)
    lo, hi = b.limits(kit)
    assert getattr(validate(zc.PadParams, {"size_um": 100.0, name: lo}), name) == lo
    assert getattr(validate(zc.PadParams, {"size_um": 100.0, name: hi}), name) == hi
    for past in (lo - kit.rule("grid"), hi + kit.rule("grid")):
        with pytest.raises(ParamError, match=f"pad.{name} = "):
            validate(zc.PadParams, {"size_um": 100.0, name: past})


def test_an_unsigned_exponent_is_text_in_every_block(tmp_path):
    """YAML 1.1 reads 2.44e9 as text: refused in the bench block as in every
    other, with the form it reads as a number; both design files write 2.44e+9."""
    text = LNA.read_text()
    assert "f0_hz: 2.44e+9" in text
    p = tmp_path / "lna_input.yaml"
    p.write_text(text)
    assert zc.load_spec(p).bench["f0_hz"] == 2.44e9
    p.write_text(text.replace("f0_hz: 2.44e+9", "f0_hz: 2.44e9"))
    with pytest.raises(ParamError, match=r"bench\.f0_hz = '2\.44e9' is text, not a number \(YAML 1\.1 reads "
                                         r"2\.44e9 as text; write 2\.44e\+9\)"):
        zc.load_spec(p)
    p.write_text(text.replace("f0_hz: 2.44e+9", "f0_hz: 2.44 GHz"))
    with pytest.raises(ParamError, match=r"bench\.f0_hz = '2\.44 GHz' is text, not a number"):
        zc.load_spec(p)


def test_a_missing_bench_value_is_named(tmp_path):
    d = _design()
    del d["bench"]["lesd_q"]
    with pytest.raises(ParamError, match=r"bench\.lesd_q is missing; it must be a number in 1 \.\. 1000"):
        zc.load_spec(_write(tmp_path, d))


def test_leaf_called_directly_checks_the_same_bound(kit):
    """The leaves' own validate (called by each leaf function) checks the
    bounds the design file's loader checks."""
    with pytest.raises(ParamError, match=r"detector\.r_ohm = 1e\+12 is outside"):
        validate(zc.DetectorParams, {"r_ohm": 1e12})
    with pytest.raises(ParamError, match=r"clamp_finger\.w_um = 2000\.005 is outside"):
        validate(zc.ClampFingerParams, {"w_um": 2000.005})
