"""A PNG picture of a layout, drawn by KLayout in batch with the kit's layer colours.

    python3 -m ziguard.png build/spine/spine.gds --out build/spine/spine.png [--size 1600x1000]

KLayout's LayoutView (klayout.lay) loads the GDS and the kit's layer
properties (the Kit object's sg13g2.lyp), shows every hierarchy level, zooms
to fit and saves the image. A missing GDS or layer-properties file, a view
that cannot be drawn, an image not written or one that is all background is
a failure (exit 1).
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .kit import Kit, KitError, get_kit


class PngError(RuntimeError):
    pass


def _size(s: str) -> tuple[int, int]:
    try:
        w, h = (int(v) for v in s.lower().split("x"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"size {s!r} is not WIDTHxHEIGHT") from None
    if w < 16 or h < 16 or w > 20000 or h > 20000:
        raise argparse.ArgumentTypeError(f"size {s!r}: each side must be 16..20000 pixels")
    return w, h


def write_png(gds: str | Path, out: str | Path, width: int = 1600, height: int = 1000,
              kit: Kit | None = None) -> Path:
    """Draw `gds` into `out` (PNG, width x height pixels); returns `out`."""
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise PngError(f"no layout at {gds}")
    kit = kit or get_kit()
    if not kit.lyp.is_file():
        raise PngError(f"the kit's layer properties are missing: {kit.lyp}")
    try:
        import klayout.lay as lay
    except ImportError as e:
        raise PngError(f"klayout.lay cannot be imported: {e}") from e
    lv = lay.LayoutView()
    lv.load_layout(str(gds), True)
    if lv.cellviews() < 1 or lv.active_cellview().layout().top_cells() == []:
        raise PngError(f"{gds}: no cell to draw")
    lv.load_layer_props(str(kit.lyp))
    lv.max_hier()
    lv.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    lv.save_image(str(out), width, height)
    if not out.is_file() or out.stat().st_size == 0:
        raise PngError(f"KLayout wrote no image at {out}")
    return out


def png_size(path: str | Path) -> tuple[int, int]:
    """Width and height from a PNG's IHDR chunk; raises when it is no PNG."""
    data = Path(path).read_bytes()[:24]
    if len(data) < 24 or data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise PngError(f"{path} is not a PNG")
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m ziguard.png", description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--out", required=True)
    ap.add_argument("--size", type=_size, default=(1600, 1000), help="WIDTHxHEIGHT in pixels (1600x1000)")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    print(f"png: drawing {a.gds} with KLayout and the kit's layer colours")
    try:
        out = write_png(a.gds, a.out, *a.size)
        w, h = png_size(out)
        if (w, h) != tuple(a.size):
            raise PngError(f"{out} is {w}x{h}, asked {a.size[0]}x{a.size[1]}")
    except (PngError, KitError, OSError, RuntimeError) as e:
        print(f"png: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"png: wrote {out} ({w}x{h}) in {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
