"""The layout picture (ziguard.png) and the make stage wrapper (ziguard.stage)."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ziguard import png, stage
from ziguard.cells.base import shapes

ROOT = Path(__file__).resolve().parents[1]
ENV = {**os.environ, "PYTHONPATH": str(ROOT / "src")}


def _small_gds(tmp_path, kit) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("small")
    shapes(top, kit, "Metal1").insert(db.Box(0, 0, 20000, 5000))
    shapes(top, kit, "Metal2").insert(db.Box(5000, -5000, 10000, 15000))
    shapes(top, kit, "Activ").insert(db.Box(12000, 8000, 18000, 14000))
    p = tmp_path / "small.gds"
    ly.write(str(p))
    return p


def test_png_of_a_small_layout(tmp_path, kit):
    import klayout.lay as lay
    gds = _small_gds(tmp_path, kit)
    out = tmp_path / "small.png"
    p = subprocess.run([sys.executable, "-m", "ziguard.png", str(gds), "--out", str(out), "--size", "320x200"],
                       capture_output=True, text=True, env=ENV, timeout=120)
    assert p.returncode == 0, p.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.png_size(out) == (320, 200)
    # read back by an independent PNG reader: the asked size, and not blank
    pb = lay.PixelBuffer.read_png(str(out))
    assert (pb.width(), pb.height()) == (320, 200)
    bg = pb.pixel(0, 0)
    differ = sum(1 for x in range(0, 320, 4) for y in range(0, 200, 4) if pb.pixel(x, y) != bg)
    assert differ > 100, differ          # drawn shapes fill much of a zoom-to-fit view


def test_png_fails_without_a_gds(tmp_path):
    out = tmp_path / "x.png"
    p = subprocess.run([sys.executable, "-m", "ziguard.png", str(tmp_path / "none.gds"), "--out", str(out)],
                       capture_output=True, text=True, env=ENV, timeout=120)
    assert p.returncode == 1 and "FAIL" in p.stderr and not out.exists()


def test_png_fails_when_no_image_is_written(tmp_path, kit, monkeypatch):
    import klayout.lay as lay
    gds = _small_gds(tmp_path, kit)
    monkeypatch.setattr(lay.LayoutView, "save_image", lambda self, *a: None)
    with pytest.raises(png.PngError, match="no image"):
        png.write_png(gds, tmp_path / "y.png", 100, 100, kit)


def test_png_size_rejects_a_non_png(tmp_path):
    f = tmp_path / "f.png"
    f.write_bytes(b"GIF89a" + b"\0" * 30)
    with pytest.raises(png.PngError):
        png.png_size(f)


def test_stage_keeps_the_exit_status_and_prints_the_time(capfd):
    assert stage.main(["ok", "--", sys.executable, "-c", "pass"]) == 0
    out = capfd.readouterr()
    assert "== ok: " in out.out and "done in" in out.out
    assert stage.main(["bad", "--", sys.executable, "-c", "import sys; sys.exit(3)"]) == 3
    out = capfd.readouterr()
    assert "FAILED (exit 3)" in out.err
    assert stage.main(["missing", "--", str(Path("/nonexistent/zg-tool"))]) == 127
    assert stage.main(["no command", "--"]) != 0
    assert stage.main(["no separator", "true"]) != 0


def test_make_recipe_fails_when_its_command_fails(tmp_path):
    """Through make itself: a failing command under $(STAGE) fails the recipe."""
    mk = tmp_path / "Makefile"
    mk.write_text(f"STAGE = {sys.executable} -m ziguard.stage\n"
                  "all:\n\t$(STAGE) \"failing step\" -- false\n\ttouch after\n")
    p = subprocess.run(["make", "-f", str(mk), "-C", str(tmp_path)], capture_output=True, text=True,
                       env=ENV, timeout=60)
    assert p.returncode != 0 and not (tmp_path / "after").exists()
    assert "== failing step" in p.stdout
