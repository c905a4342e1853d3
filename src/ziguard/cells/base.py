"""What every leaf cell returns, and the parameter check every leaf uses."""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field
from typing import Any, get_type_hints

import klayout.db as db

from ..kit import Kit


@dataclass
class Port:
    """A named terminal of a leaf: a shape on a metal layer (dbu, cell coordinates)."""
    name: str
    layer: str          # kit layer name, e.g. "Metal2"
    box: db.Box
    tag: str = ""       # which part of the leaf the shape belongs to (the dual-diode
                        # finger: "up", "down", "outer"); the router's path classes use it


@dataclass
class Leaf:
    """A drawn leaf cell with named ports and the devices it holds.

    `devices` are SPICE lines in the form the kit's LVS compares, written
    with port names and internal net names of this leaf. The compile step
    renames nets when it tiles leaves into a network.
    """
    cell: db.Cell
    ports: dict[str, list[Port]] = field(default_factory=dict)
    devices: list[str] = field(default_factory=list)
    internal_nets: list[str] = field(default_factory=list)

    def add_port(self, name: str, layer: str, box: db.Box, tag: str = "") -> None:
        self.ports.setdefault(name, []).append(Port(name, layer, box, tag))

    def port(self, name: str) -> Port:
        """The first shape of port `name`."""
        try:
            return self.ports[name][0]
        except (KeyError, IndexError):
            raise KeyError(f"{self.cell.name}: no port {name!r}") from None


def validate(cls: type, params: dict[str, Any] | None):
    """Build the dataclass `cls` from `params`, rejecting unknown names and
    values of the wrong type. Each leaf declares its parameters this way."""
    params = dict(params or {})
    names = {f.name for f in dataclasses.fields(cls)}
    unknown = sorted(set(params) - names)
    if unknown:
        raise ValueError(f"{cls.__name__}: unknown parameter(s) {unknown}")
    hints = get_type_hints(cls)
    for k, v in params.items():
        t = hints[k]
        if t is float and isinstance(v, int) and not isinstance(v, bool):
            params[k] = float(v)
            continue
        if t in (int, float, str, bool) and (not isinstance(v, t) or (t is int and isinstance(v, bool))):
            raise TypeError(f"{cls.__name__}.{k}: expected {t.__name__}, got {type(v).__name__}")
    obj = cls(**params)
    check = getattr(obj, "check", None)
    if check:
        check()
    return obj


def shapes(cell: db.Cell, kit: Kit, layer: str) -> db.Shapes:
    """The shapes container of `cell` on the kit layer `layer`."""
    ly = cell.layout()
    li = kit.layer(layer)
    return cell.shapes(ly.layer(li.layer, li.datatype))


def box(x1: int, y1: int, x2: int, y2: int) -> db.Box:
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
