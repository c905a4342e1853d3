"""The corner-extraction pairs (src/ziguard/spec/corners.yaml, ziguard.corners)
and the benches' per-corner post-layout netlists (benches.common.corner_netlist).

Without ngspice: the pairs are the issue's (tt typical / target, slow high_rc /
max / ngspice(hrhc) at 125 C, fast low_rc / min / ngspice(lrlc) at -40 C); the
variants exist in the kit's Magic extraction tech file and their Metal1 and
Via1 resistances are the SG13G2 Process Specification Rev. 1.2 column each
pair names; planted copies of corners.yaml with a wrong pair fail to load; a
missing, header-less, garbled or foreign per-corner netlist fails every bench
at one corner while the others are right; the Makefile's bench rule reads the
per-corner netlists.

With ngspice (marked flow): the cesd bench on per-corner netlists whose PAD
capacitors differ (+20 fF at slow, -20 fF at fast) in both orders: C_ESD
follows each corner's own netlist, swapped files fail on their headers, and
swapped contents with their headers fixed flip the order.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest
import yaml

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import post_corners  # noqa: E402
from ziguard import check as ck
from ziguard import corners as zc
from ziguard.benches import cesd, common, hbm, leakage, ramp, sharing
from ziguard.benches.common import BenchError
from ziguard.kit import get_kit

ROOT = Path(__file__).resolve().parents[1]
CORNERS_YAML = ROOT / "src" / "ziguard" / "spec" / "corners.yaml"
SETTINGS = common.load_design(ROOT / "designs" / "spine.yaml")
NAMES = ["tt", "slow", "fast"]

# The issue's pairs: corner -> (extraction corner, Magic style, column, temp_c)
ISSUE = {"tt": ("typical", "ngspice()", "target", 27),
         "slow": ("high_rc", "ngspice(hrhc)", "max", 125),
         "fast": ("low_rc", "ngspice(lrlc)", "min", -40)}
# SG13G2 Process Specification Rev. 1.2, section 2.13 (Metal1 sheet resistance,
# mOhm/sq) and section 2.14 (Via1 resistance, Ohm): min / target / max
SPEC_M1_MOHM = {"min": 85, "target": 110, "max": 135}
SPEC_VIA1_OHM = {"min": 5, "target": 9, "max": 20}


# =============================== the pairs in corners.yaml ==========================
def test_pairs_are_the_issue_s():
    doc = yaml.safe_load(CORNERS_YAML.read_text())
    cs, es = zc.load_corners(), zc.load_extraction_corners()
    assert list(cs) == NAMES and set(es) == {"typical", "high_rc", "low_rc"}
    for c, (ext, style, column, temp) in ISSUE.items():
        assert doc["corners"][c]["extraction"] == ext and cs[c].extraction == ext, c
        assert doc["extraction_corners"][ext] == {"magic_style": style, "column": column}, c
        assert (es[ext].magic_style, es[ext].column) == (style, column), c
        assert cs[c].temp_c == temp and doc["corners"][c]["temp_c"] == temp, c
    assert (cs["tt"].mos, cs["slow"].mos, cs["fast"].mos) == ("mos_tt", "mos_ss", "mos_ff")
    # the benches' names for the same corners
    assert common.load_corners() == cs and common.Corner is zc.Corner


def test_corners_file_comments_cite_the_documents():
    text = CORNERS_YAML.read_text()
    assert "SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.14" in text
    assert "Attachment A.af" in text and "ihp-sg13g2-extract.tech" in text
    assert "all three are simulated on the one post-layout netlist" not in text


def _magic_style_blocks() -> tuple[list[str], list[tuple[set[str] | None, str]]]:
    """The `style ngspice` section of the kit's Magic extraction tech file: its
    declared variants and its lines, each with the variant set it applies to
    (None: every variant)."""
    tech = get_kit().tech / "magic" / "ihp-sg13g2-extract.tech"
    lines = tech.read_text().splitlines()
    start = next(i for i, l in enumerate(lines) if re.match(r"\s*style\s+ngspice\s+variants\s", l))
    declared = re.findall(r"\(([^)]*)\)", lines[start])
    out, cur = [], None
    for l in lines[start + 1:]:
        s = l.strip()
        if re.match(r"style\s", s) or s == "end":
            break
        m = re.match(r"variants\s+(.*)$", s)
        if m:
            cur = None if m.group(1).strip() == "*" else set(re.findall(r"\(([^)]*)\)", m.group(1)))
            continue
        out.append((cur, s))
    return declared, out


def _value(blocks, variant: str, pattern: str) -> float:
    vals = [float(m.group(1)) for vs, s in blocks if vs is None or variant in vs
            for m in [re.fullmatch(pattern, s)] if m]
    assert len(vals) == 1, (variant, pattern, vals)
    return vals[0]


def test_variants_exist_in_the_kit_s_magic_tech_and_carry_the_column_s_resistance():
    declared, blocks = _magic_style_blocks()
    assert {"", "hrhc", "lrlc"} <= set(declared), declared
    for ext in zc.load_extraction_corners().values():
        assert ext.style == "ngspice" and ext.variant in declared, ext
        # Magic's resist is mOhm/sq, its via contact mOhm per cut
        m1 = _value(blocks, ext.variant, r"resist\s+\(allm1\)/metal1\s+(\d+)")
        v1 = _value(blocks, ext.variant, r"contact\s+via1\s+(\d+)")
        assert m1 == SPEC_M1_MOHM[ext.column], ext
        assert v1 == SPEC_VIA1_OHM[ext.column] * 1000, ext
    # and the nokit variant is no variant of the file
    assert "nokit" not in declared


def _planted(tmp_path: Path, why: str, edit) -> Path:
    """A copy of corners.yaml edited by `edit(doc)`, its first line saying it is a
    deliberate test bug."""
    doc = yaml.safe_load(CORNERS_YAML.read_text())
    edit(doc)
    p = tmp_path / "corners.yaml"
    p.write_text(f"# DELIBERATE TEST BUG, planted by tests/test_corner_pairs.py in a copy of\n"
                 f"# src/ziguard/spec/corners.yaml: {why}.\n" + yaml.safe_dump(doc, sort_keys=False))
    return p


def _set(path: str, value):
    def edit(doc):
        d = doc
        keys = path.split(".")
        for k in keys[:-1]:
            d = d[k]
        if value is KeyError:
            del d[keys[-1]]
        else:
            d[keys[-1]] = value
    return edit


PLANTS = {
    "slow paired with the typical extraction": _set("corners.slow.extraction", "typical"),
    "fast paired with high_rc": _set("corners.fast.extraction", "high_rc"),
    "tt paired with low_rc": _set("corners.tt.extraction", "low_rc"),
    "an unknown extraction name": _set("corners.slow.extraction", "nokit"),
    "slow and fast trade extractions": lambda d: (_set("corners.slow.extraction", "low_rc")(d),
                                                  _set("corners.fast.extraction", "high_rc")(d)),
    "high_rc on the min column": _set("extraction_corners.high_rc.column", "min"),
    "low_rc on the max column": _set("extraction_corners.low_rc.column", "max"),
    "typical on the max column": _set("extraction_corners.typical.column", "max"),
    "high_rc with the high-R low-C variant": _set("extraction_corners.high_rc.magic_style", "ngspice(hrlc)"),
    "low_rc with the low-R high-C variant": _set("extraction_corners.low_rc.magic_style", "ngspice(lrhc)"),
    "typical with the hrhc variant": _set("extraction_corners.typical.magic_style", "ngspice(hrhc)"),
    "a garbled Magic style": _set("extraction_corners.high_rc.magic_style", "ngspice hrhc"),
    "a column none of min, target, max": _set("extraction_corners.low_rc.column", "typ"),
    "no extraction_corners section": _set("extraction_corners", KeyError),
    "a corner without its extraction": _set("corners.fast.extraction", KeyError),
    "a MOS corner with no pairing rule": _set("corners.tt.mos", "mos_sf"),
    "an extraction corner with an extra field": _set("extraction_corners.typical.temp_c", 27),
}


@pytest.mark.parametrize("why", sorted(PLANTS))
def test_a_wrong_pair_fails_to_load(tmp_path, why):
    p = _planted(tmp_path, why, PLANTS[why])
    assert p.read_text().startswith("# DELIBERATE TEST BUG")
    with pytest.raises(zc.CornerError):
        zc.load_corners(p)
    with pytest.raises(BenchError):              # the benches' name for the same failure
        common.load_corners(p)
    with pytest.raises(BenchError):
        common.select_corners(["tt"], p)
    zc.load_corners()                            # the file itself still loads


def test_check_pairs_directly_in_both_orders():
    cs, es = zc.load_corners(), zc.load_extraction_corners()
    zc.check_pairs(cs, es)
    # the high and low extraction corners given to the wrong MOS corners, either way round
    for slow_ext, fast_ext in (("low_rc", "high_rc"), ("high_rc", "high_rc"), ("low_rc", "low_rc"),
                               ("typical", "low_rc"), ("high_rc", "typical")):
        bad = dict(cs, slow=zc.Corner(**{**vars(cs["slow"]), "extraction": slow_ext}),
                   fast=zc.Corner(**{**vars(cs["fast"]), "extraction": fast_ext}))
        with pytest.raises(zc.CornerError):
            zc.check_pairs(bad, es)
    with pytest.raises(zc.CornerError, match="not of the form"):
        zc.split_style("ngspice")
    assert zc.split_style("ngspice()") == ("ngspice", "")


def test_missing_or_garbled_corners_file_fails(tmp_path):
    with pytest.raises(zc.CornerError):
        zc.load_corners(tmp_path / "none.yaml")
    for k, text in enumerate(["", "[1, 2]", "corners: {tt: 1}\norder: [tt]\n", "{not yaml"]):
        p = tmp_path / f"c{k}.yaml"
        p.write_text(text)
        with pytest.raises(zc.CornerError):
            zc.load_corners(p)


def test_the_checker_still_reads_the_corners_file():
    t = ck.load_table()
    assert t.corners == NAMES + [ck.NO_CORNER]


def test_makefile_bench_rule_reads_the_per_corner_netlists():
    mk = (ROOT / "Makefile").read_text()
    posts = re.search(r"^POSTS\s*:=\s*(.*)$", mk, re.M).group(1)
    assert posts == ("$(foreach c,tt slow fast,$(B)/extract/$(DESIGN).$(c).post.spice) "
                     "$(B)/extract/$(DESIGN).tt.one_end.post.spice")
    assert "tt slow fast" in posts and list(zc.load_corners()) == ["tt", "slow", "fast"]
    rule = re.search(r"^\$\(BENCH\) &:(.*)\n((?:\t.*\n)+)", mk, re.M)
    assert "$(POSTS)" in rule.group(1).split() and "$(POST)" not in rule.group(1).split()
    assert "-m ziguard.benches $(B)/extract --subckt $(DESIGN)" in rule.group(2)


# =============================== the per-corner netlists' headers ====================
def test_header_read_and_checked(tmp_path):
    ext = post_corners.write(tmp_path / "x")
    for c in NAMES:
        p, h = common.corner_netlist(ext, "spine", c)
        assert p == ext / f"spine.{c}.post.spice"
        ext_name, style, column, temp = ISSUE[c]
        assert h == {"corner": c, "extraction": ext_name, "magic_style": style, "column": column,
                     "wiring_temp_c": float(temp), "feed": "both"}
    p, h = common.corner_netlist(ext, "spine", "tt", feed="one_end")
    assert p == ext / "spine.tt.one_end.post.spice" and h["feed"] == "one_end"


GARBLED = {
    "no header": "",
    "another first line": "* post-layout netlist of spine",
    "a token without =": post_corners.header("slow") + " hrhc",
    "an empty value": post_corners.header("slow", column=""),
    "a field twice": post_corners.header("slow") + " corner=slow",
    "no corner": post_corners.header("slow", corner=None),
    "no extraction": post_corners.header("slow", extraction=None),
    "no magic_style": post_corners.header("slow", magic_style=None),
    "no column": post_corners.header("slow", column=None),
    "no wiring_temp_c": post_corners.header("slow", wiring_temp_c=None),
    "no feed": post_corners.header("slow", feed=None),
    "wiring_temp_c not a number": post_corners.header("slow", wiring_temp_c="hot"),
    "wiring_temp_c nan": post_corners.header("slow", wiring_temp_c="nan"),
    "an unknown feed": post_corners.header("slow", feed="left"),
}


@pytest.mark.parametrize("why", sorted(GARBLED))
def test_a_missing_or_garbled_header_fails(tmp_path, why):
    ext = post_corners.write(tmp_path / "x", headers={"slow": GARBLED[why]})
    with pytest.raises(BenchError, match="spine.slow.post.spice"):
        common.corner_netlist(ext, "spine", "slow")
    for c in ("tt", "fast"):                   # the other corners are right
        common.corner_netlist(ext, "spine", c)


WRONG = {
    "names tt": post_corners.header("tt"),
    "names fast": post_corners.header("fast"),
    "the typical extraction": post_corners.header("slow", extraction="typical"),
    "the low_rc extraction": post_corners.header("slow", extraction="low_rc"),
    "another Magic style": post_corners.header("slow", magic_style="ngspice(lrlc)"),
    "the typical style": post_corners.header("slow", magic_style="ngspice()"),
    "the min column": post_corners.header("slow", column="min"),
    "the target column": post_corners.header("slow", column="target"),
    "wiring at 125.01 C": post_corners.header("slow", wiring_temp_c="125.01"),
    "wiring at 124.99 C": post_corners.header("slow", wiring_temp_c="124.99"),
    "wiring at 27 C": post_corners.header("slow", wiring_temp_c="27"),
    "the one-end feed": post_corners.header("slow", feed="one_end"),
}


@pytest.mark.parametrize("why", sorted(WRONG))
def test_a_header_of_another_corner_or_extraction_fails(tmp_path, why):
    ext = post_corners.write(tmp_path / "x", headers={"slow": WRONG[why]})
    with pytest.raises(BenchError, match="header does not match corner slow"):
        common.corner_netlist(ext, "spine", "slow")
    # just inside: the same temperature written another way
    ext2 = post_corners.write(tmp_path / "y", headers={"slow": post_corners.header("slow", wiring_temp_c="125.0")})
    assert common.corner_netlist(ext2, "spine", "slow")[1]["wiring_temp_c"] == 125.0


def _bench_runs(ext, corners):
    """Each bench's run() on `ext`, up to its first ngspice run: every one looks
    up all its corners' netlists first."""
    s, l_esd = SETTINGS, 100e-9
    return {
        "cesd": lambda: cesd.run(ext, "spine", s, corners, ext / "o", True),
        "hbm_ps": lambda: hbm.run(ext, "spine", s, corners, l_esd, ext / "o", "ps", True),
        "hbm_ns": lambda: hbm.run(ext, "spine", s, corners, l_esd, ext / "o", "ns", True),
        "ramp": lambda: ramp.run(ext, "spine", s, corners, l_esd, ext / "o", True),
        "leakage": lambda: leakage.run(ext, "spine", s, corners, l_esd, ext / "o"),
        "sharing": lambda: sharing.run(ext, "spine", s, corners, ext / "o", True, mc=False, one_end=False),
    }


FAULTS = {"missing": None, "no header": "", "garbled": "* ziguard post-layout netlist: corner",
          "another corner": "other"}


@pytest.mark.parametrize("fault", sorted(FAULTS))
@pytest.mark.parametrize("bad", NAMES)
@pytest.mark.parametrize("bench", ["cesd", "hbm_ps", "hbm_ns", "ramp", "leakage", "sharing"])
def test_one_corner_s_netlist_wrong_fails_every_bench(tmp_path, bench, bad, fault):
    # one corner's netlist missing or wrong, the other two right: the bench fails,
    # naming that corner's file, before any simulation (no run folder is made)
    other = NAMES[(NAMES.index(bad) + 1) % 3]
    h = FAULTS[fault] if fault != "another corner" else post_corners.header(other)
    ext = post_corners.write(tmp_path / "x", headers={bad: h} if h is not None else None)
    if fault == "missing":
        (ext / f"spine.{bad}.post.spice").unlink()
    with pytest.raises(BenchError, match=rf"spine\.{bad}\.post\.spice") as e:
        _bench_runs(ext, common.select_corners(NAMES))[bench]()
    for c in NAMES:
        if c != bad:
            assert f"spine.{c}.post.spice" not in str(e.value)
    assert not (ext / "o" / "runs").exists()


def test_a_missing_extraction_folder_fails(tmp_path):
    with pytest.raises(BenchError, match="extraction folder not found"):
        common.corner_netlists(tmp_path / "none", "spine", common.select_corners(NAMES))


# =============================== unequal extractions, with ngspice ===================
def _pad(c_f: str) -> str:
    text = post_corners.SPINE.read_text()
    assert text.count("CPAD PAD VSS 10.2f") == 1
    return text.replace("CPAD PAD VSS 10.2f", f"CPAD PAD VSS {c_f}")


# the PAD capacitor of each corner's netlist: tt 50 fF, slow +20 fF, fast -20 fF
UNEQUAL = {"tt": _pad("50f"), "slow": _pad("70f"), "fast": _pad("30f")}


def _cesd(tmp_path, name, texts=None, headers=None, base=None):
    ext = post_corners.write(tmp_path / name, base, texts=texts, headers=headers)
    d = cesd.run(ext, "spine", SETTINGS, common.select_corners(NAMES), tmp_path / f"o_{name}", True)
    return d["rows"]["cesd"], d


@pytest.mark.flow
def test_cesd_follows_each_corner_s_own_netlist_in_both_orders(tmp_path):
    # the same netlist at every corner: the device corners alone
    base, _ = _cesd(tmp_path, "base", base=UNEQUAL["tt"])
    # each corner's own netlist: slow +20 fF, fast -20 fF on PAD
    got, doc = _cesd(tmp_path, "unequal", texts=UNEQUAL)
    assert got["slow"] > got["tt"] > got["fast"]
    assert got["slow"] - base["slow"] == pytest.approx(20e-15, rel=0.02)
    assert got["fast"] - base["fast"] == pytest.approx(-20e-15, rel=0.02)
    assert got["tt"] == pytest.approx(base["tt"], rel=1e-6)
    for c in NAMES:
        assert doc["netlists"][c]["header"]["corner"] == c
        assert doc["netlists"][c]["header"]["extraction"] == ISSUE[c][0]
    # the slow and fast files swapped, headers as written: the bench fails on them
    swapped_files = {"slow": UNEQUAL["fast"], "fast": UNEQUAL["slow"]}
    with pytest.raises(BenchError, match="header does not match corner slow") as e:
        _cesd(tmp_path, "swapped_files", texts=swapped_files,
              headers={"slow": post_corners.header("fast"), "fast": post_corners.header("slow")})
    assert "header does not match corner fast" in str(e.value)
    # the contents swapped, headers fixed: the order flips
    flip, _ = _cesd(tmp_path, "swapped_contents", texts={"tt": UNEQUAL["tt"], **swapped_files})
    assert flip["fast"] > flip["tt"] > flip["slow"]
    assert flip["slow"] - base["slow"] == pytest.approx(-20e-15, rel=0.02)
    assert flip["fast"] - base["fast"] == pytest.approx(20e-15, rel=0.02)
