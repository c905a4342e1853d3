"""Kit data, read from the kit's own files under $PDK_ROOT.

Layer numbers come from the kit's KLayout layer properties (sg13g2.lyp),
rule values from the tech JSON that the kit's DRC deck reads
(rule_decks/sg13g2_tech_default.json). Nothing here is typed by hand.
"""
from __future__ import annotations

import functools
import gc
import json
import os
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

KIT_NAME = "ihp-sg13g2"
DBU = 0.001  # um per database unit; the kit's grid (rule "grid") is 5 dbu


class KitError(RuntimeError):
    """The kit, or a file of it, cannot be found or read."""


@dataclass(frozen=True)
class Layer:
    name: str      # e.g. "Metal1.drawing"
    layer: int
    datatype: int

    def info(self) -> db.LayerInfo:
        return db.LayerInfo(self.layer, self.datatype)


class Kit:
    """One process kit on this machine."""

    def __init__(self, name: str = KIT_NAME, pdk_root: str | None = None):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError(f"kit {name!r} not found under {root}")
        self.tech = self.root / "libs.tech"
        self.klayout = self.tech / "klayout"
        self.lyp = self.klayout / "tech" / "sg13g2.lyp"
        self.rules_json = self.klayout / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
        self.run_drc = self.klayout / "tech" / "drc" / "run_drc.py"
        self.run_lvs = self.klayout / "tech" / "lvs" / "run_lvs.py"
        self.ngspice = self.tech / "ngspice"
        self.spiceinit = self.ngspice / ".spiceinit"
        self.models = self.ngspice / "models"
        self.magicrc = self.tech / "magic" / "ihp-sg13g2.magicrc"
        for f in (self.lyp, self.rules_json):
            if not f.is_file():
                raise KitError(f"kit file missing: {f}")

    # ---- layers ---------------------------------------------------------
    @functools.cached_property
    def layers(self) -> dict[str, Layer]:
        """Every named layer of the kit's layer properties file."""
        try:
            tree = ET.parse(self.lyp)
        except ET.ParseError as e:
            raise KitError(f"cannot parse {self.lyp}: {e}") from e
        out: dict[str, Layer] = {}
        for props in tree.iter("properties"):
            name = props.findtext("name")
            src = props.findtext("source")
            if not name or not src or "/" not in src:
                continue
            ld = src.split("@")[0]
            lnum, dt = ld.split("/")
            out[name.strip()] = Layer(name.strip(), int(lnum), int(dt))
        if not out:
            raise KitError(f"no layers in {self.lyp}")
        return out

    def layer(self, name: str) -> Layer:
        """'Metal1' means 'Metal1.drawing'; 'Metal1.pin' and 'Recog.esd' as named."""
        key = name if "." in name else f"{name}.drawing"
        try:
            return self.layers[key]
        except KeyError:
            raise KitError(f"layer {name!r} is not in the kit's layer properties") from None

    def pin_text_layer(self, metal: str) -> Layer:
        """The layer the kit's LVS reads pin text from (<metal>.text, datatype 25)."""
        return self.layer(f"{metal}.text")

    # ---- rules ----------------------------------------------------------
    @functools.cached_property
    def rules(self) -> dict[str, float]:
        try:
            data = json.loads(self.rules_json.read_text())
        except (OSError, ValueError) as e:
            raise KitError(f"cannot read {self.rules_json}: {e}") from e
        rules = data.get("drc_rules")
        if not isinstance(rules, dict) or not rules:
            raise KitError(f"no drc_rules in {self.rules_json}")
        return rules

    def rule(self, name: str) -> float:
        """A rule value in um (or the unit the kit gives), as the DRC deck reads it."""
        try:
            return float(self.rules[name])
        except KeyError:
            raise KitError(f"rule {name!r} not in the kit's tech JSON") from None

    def rule_dbu(self, name: str) -> int:
        """A length rule in integer database units."""
        return um(self.rule(name))

    # ---- PCells ---------------------------------------------------------
    @functools.cached_property
    def pcell_lib(self) -> db.Library:
        paths = [self.klayout / "python",
                 self.klayout / "python" / "pycell4klayout-api" / "source" / "python"]
        for p in paths:
            if str(p) not in sys.path:
                sys.path.append(str(p))
        # The kit's library writes each PCell module, preprocessed, to
        # <tempdir>/<module>_pre.py, imports it and deletes it: two processes
        # loading it at once under one tempdir take each other's files (a
        # FileNotFoundError for ntap1_code.py was seen with three compiles in
        # parallel). Each process loads it from a tempdir of its own.
        import shutil
        import tempfile
        own = tempfile.mkdtemp(prefix="ziguard-pcell-")
        before = tempfile.tempdir
        tempfile.tempdir = own
        try:
            import pya  # noqa: F401  (the kit's PCell code imports it)
            import sg13g2_pycell_lib  # noqa: F401
        except BaseException as e:  # noqa: BLE001  (the kit's loader calls sys.exit on an error)
            raise KitError(f"cannot load the kit's PCell library: {e!r}") from e
        finally:
            tempfile.tempdir = before
            shutil.rmtree(own, ignore_errors=True)
        lib = db.Library.library_by_name("SG13_dev")
        if lib is None:
            raise KitError("PCell library SG13_dev not registered")
        return lib

    def pcell(self, layout: db.Layout, name: str, params: dict[str, str]) -> db.Cell:
        """A kit PCell (primitive device) in `layout`. Unknown parameter names are
        an error here, since the kit's PCell silently falls back to its default."""
        lib = self.pcell_lib
        decl = lib.layout().pcell_declaration(name)
        if decl is None:
            raise KitError(f"kit has no PCell {name!r}")
        known = {p.name for p in decl.get_parameters()}
        unknown = set(params) - known
        if unknown:
            raise ValueError(f"PCell {name}: unknown parameters {sorted(unknown)}")
        # Python's cyclic garbage collector stays off while the kit's PCell code
        # produces the cell: in the faults stage's process a collection during
        # a cap_cmim's production once left the kit's PyCellContext holding a
        # destroyed cell ("Object has been destroyed already in Cell.layout",
        # then a segmentation fault). Old layouts are collected first.
        was_enabled = gc.isenabled()
        gc.collect()
        gc.disable()
        try:
            cell = layout.create_cell(name, "SG13_dev", params)
        finally:
            if was_enabled:
                gc.enable()
        if cell is None:
            raise KitError(f"PCell {name} could not be built with {params}")
        return cell


def um(x: float) -> int:
    """Micrometres to integer database units (1 nm)."""
    return int(round(x / DBU))


@functools.lru_cache(maxsize=4)
def get_kit(name: str = KIT_NAME) -> Kit:
    return Kit(name)
