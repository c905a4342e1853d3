"""Magic's R run on a layout with a dantenna: the dsubckt records given a
"None" substrate token for extresist (signoff.magic.run_magic_r), the count
Magic reports checked against the .ext as written."""
import shutil
import subprocess
from pathlib import Path

import pytest

from ziguard.kit import get_kit
from ziguard.signoff import lvsdb as L
from ziguard.signoff import magic as M

# a dsubckt record as Magic 8.3.629 writes it (no substrate token) and the same with one
AS_WRITTEN = 'device dsubckt dantenna 54500 945 54501 946 w=156 l=156 "a_51758_492#" 0 0 "VSS" 0 0'
WITH_NONE = 'device dsubckt dantenna 54500 945 54501 946 w=156 l=156 "None" "a_51758_492#" 0 0 "VSS" 0 0'
WITH_SUB = 'device dsubckt dantenna 54500 945 54501 946 w=156 l=156 "VSS" "a_51758_492#" 0 0 "VSS" 0 0'
CSUBCKT = 'device csubckt dpantenna 0 0 1 1 w=156 l=156 "None" "A" 0 0 "w_n262_n262#" 0 462400,2720'


@pytest.mark.parametrize("text, n", [(AS_WRITTEN, 1), (WITH_NONE, 0), (WITH_SUB, 0), (CSUBCKT, 0),
                                     (AS_WRITTEN + "\n" + CSUBCKT + "\n" + AS_WRITTEN, 2), ("", 0)])
def test_dsubckt_records_without_substrate(text, n):
    assert M.dsubckt_records_without_substrate(text) == n


@pytest.mark.skipif(shutil.which("tclsh") is None, reason="tclsh not installed")
def test_tcl_step_adds_none_once_and_leaves_other_lines(tmp_path):
    """The Tcl proc Magic runs: "None" before the first node of a dsubckt
    record without a substrate; every other line byte for byte; run twice,
    the second run adds nothing."""
    ext = tmp_path / "c.ext"
    text = "\n".join(["tech ihp-sg13g2", AS_WRITTEN, CSUBCKT, WITH_SUB, 'node "VSS" 0 0 1 2 m1 0 0']) + "\n"
    ext.write_text(text)
    script = tmp_path / "t.tcl"
    script.write_text(M._DSUBCKT_TCL + f"\nzg_dsubckt_substrate {ext}\n")
    out = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=30)
    assert out.returncode == 0, out.stderr
    assert out.stdout.strip() == "zg dsubckt substrate added: 1"
    assert ext.read_text() == text.replace(AS_WRITTEN, WITH_NONE)
    out = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=30)
    assert out.stdout.strip() == "zg dsubckt substrate added: 0"
    assert ext.read_text() == text.replace(AS_WRITTEN, WITH_NONE)


def _fake_magic(monkeypatch, log: str, as_written: str | None):
    """_magic stand-in: exit 0, the R run's outputs, `log` on stdout."""
    class R:
        returncode, stderr = 0, ""
        stdout = log

    def run(kit, workdir, script, timeout):
        for f in ("c.res.ext", "c.res.spice"):
            (workdir / f).write_text("x\n")
        if as_written is not None:
            (workdir / "c.ext.as_written").write_text(as_written)
        return R()
    monkeypatch.setattr(M, "_magic", run)


def test_run_magic_r_count_agrees(tmp_path, monkeypatch):
    _fake_magic(monkeypatch, "zg dsubckt substrate added: 1\n", AS_WRITTEN + "\n")
    (tmp_path / "f.gds").write_bytes(b"")
    runs: list = []
    _, _, n = M.run_magic_r(tmp_path / "f.gds", "c", tmp_path / "w", get_kit(), runs=runs)
    assert n == 1 and runs[-1]["status"] == "ok" and runs[-1]["dsubckt_substrate"] == 1


@pytest.mark.parametrize("said", [0, 2])
def test_run_magic_r_count_one_off_fails(tmp_path, monkeypatch, said):
    _fake_magic(monkeypatch, f"zg dsubckt substrate added: {said}\n", AS_WRITTEN + "\n")
    (tmp_path / "f.gds").write_bytes(b"")
    runs: list = []
    with pytest.raises(L.ExtractError, match="dsubckt substrate step"):
        M.run_magic_r(tmp_path / "f.gds", "c", tmp_path / "w", get_kit(), runs=runs)
    assert runs[-1]["status"] == "output unreadable"


@pytest.mark.parametrize("log", ["", "zg dsubckt substrate added: x\n",
                                 "zg dsubckt substrate added: 1\nzg dsubckt substrate added: 1\n"])
def test_run_magic_r_missing_or_garbled_report_fails(tmp_path, monkeypatch, log):
    _fake_magic(monkeypatch, log, AS_WRITTEN + "\n")
    (tmp_path / "f.gds").write_bytes(b"")
    with pytest.raises(L.ExtractError, match="dsubckt substrate step"):
        M.run_magic_r(tmp_path / "f.gds", "c", tmp_path / "w", get_kit())


def test_run_magic_r_without_the_ext_as_written_fails(tmp_path, monkeypatch):
    _fake_magic(monkeypatch, "zg dsubckt substrate added: 0\n", None)
    (tmp_path / "f.gds").write_bytes(b"")
    with pytest.raises(L.ExtractError, match="wrote no c.ext.as_written"):
        M.run_magic_r(tmp_path / "f.gds", "c", tmp_path / "w", get_kit())


@pytest.mark.flow
def test_magic_r_on_a_lone_dantenna(tmp_path):
    """A kit dantenna PCell with a Metal1 wire to a pin: extresist ran (it
    crashed on this layout before the step) and ext2spice writes the diode
    anode first, as the C run does."""
    import sys
    import os
    import pya  # noqa: F401
    kit = get_kit()
    t = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [t, t + "/pycell4klayout-api/source/python"]
    import sg13g2_pycell_lib  # noqa: F401
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("lone")
    pc = ly.create_cell("dantenna", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
    top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
    m1l, m1p = kit.layer("Metal1"), kit.layer("Metal1.pin")
    m1 = ly.layer(m1l.layer, m1l.datatype)
    b = pya.Region(pc.begin_shapes_rec(m1)).bbox()
    top.shapes(m1).insert(pya.Box(b.left, b.bottom, b.right + 10000, b.top))
    top.shapes(ly.layer(m1p.layer, m1p.datatype)).insert(
        pya.Text("A", pya.Trans(pya.Point(b.right + 9500, b.center().y))))
    top.flatten(-1, True)
    gds = tmp_path / "lone.gds"
    ly.write(str(gds))
    runs: list = []
    _, sp, n = M.run_magic_r(gds, "lone", tmp_path / "r", kit, runs=runs)
    assert n == 1 and runs[-1]["status"] == "ok"
    diodes = [ln.split() for ln in sp.read_text().splitlines() if "dantenna" in ln]
    assert len(diodes) == 1
    assert diodes[0][2].split(".")[0] == "A" and diodes[0][1].split(".")[0] != "A"
