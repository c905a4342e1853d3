"""What every leaf cell returns, and the parameter check every leaf uses."""
from __future__ import annotations

import dataclasses
import inspect
import math
import re
from dataclasses import dataclass, field
from typing import Any, Callable, Union, get_type_hints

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


# ---------------------------------------------------------------- parameters
#
# Every numeric parameter of a leaf (and of the design file's blocks) carries
# its bound in its dataclass field's metadata (`bounded`), next to the field,
# with its reason. validate() checks each value against it when the
# parameters are read, before anything is drawn: a leaf called directly and
# the design file's loader check the same bounds.


class ParamError(ValueError):
    """A parameter that is unknown, missing, of the wrong kind or outside its
    bound. The message is one line naming the field with its block
    (`clamp_finger.w_um`), the value as written and the bound."""


class ParamTypeError(ParamError, TypeError):
    """A value of the wrong kind: text, true/false or a fraction where a
    number or a whole number belongs, or a list where a block belongs."""


Limit = Union[float, str, Callable[[Kit], float]]


@dataclass(frozen=True)
class Bound:
    """The bound of one numeric parameter: `lo` .. `hi` in `unit`. Each limit
    is a number (a bound of this compiler's), the name of a kit rule (read by
    Kit.rule) or a function of the kit (a limit of a kit PCell, or a size the
    drawing needs, computed from the kit's rules). `why` says in a few words
    what sets the bound; it goes into the error message. `zero`, if set,
    admits 0 as well, meaning what it says. A number written as text (YAML
    1.1 reads 1e6 so) is refused with the form that YAML reads as a number."""
    lo: Limit
    hi: Limit
    why: str
    unit: str = "um"
    zero: str = ""

    def limits(self, kit: Kit | None = None) -> tuple[float, float]:
        """(lo, hi) as numbers; the kit (default: get_kit()) is read only if
        a limit comes from it."""
        if kit is None and any(not isinstance(x, (int, float)) for x in (self.lo, self.hi)):
            from ..kit import get_kit
            kit = get_kit()
        return _limit(self.lo, kit), _limit(self.hi, kit)


def _limit(x: Limit, kit: Kit | None) -> float:
    if isinstance(x, str):
        return kit.rule(x)
    if callable(x):
        return float(x(kit))
    return float(x)


def bounded(default: Any, lo: Limit, hi: Limit, why: str, unit: str = "um", zero: str = ""):
    """A dataclass field with its bound (Bound); `default` dataclasses.MISSING
    for a parameter that must be given."""
    meta = {"bound": Bound(lo, hi, why, unit, zero)}
    if default is dataclasses.MISSING:
        return field(metadata=meta)
    return field(default=default, metadata=meta)


def bound_of(cls: type, name: str) -> Bound | None:
    """The Bound of field `name` of dataclass `cls`, or None."""
    for f in dataclasses.fields(cls):
        if f.name == name:
            return f.metadata.get("bound")
    return None


def pcell_limit(key: str, scale: float = 1e6) -> Callable[[Kit], float]:
    """A limit of a kit PCell: `key` of the kit's PCell technology table
    (techParams), in um (scale 1e6, from metres) or as it stands (scale 1)."""
    def get(kit: Kit) -> float:
        from .clamp import eng, techparams
        return float(f"{eng(techparams(kit)[key]) * scale:.12g}")     # 0.15u * 1e6: 0.15, not 0.15000000000000002
    get.__qualname__ = f"pcell_limit({key!r})"
    return get


def gate_finger_min_um(kind: str) -> Callable[[Kit], float]:
    """The narrowest gate finger (um) a leaf draws: the kit PCell's
    <kind>_minW, and the drawing's own smallest (clamp.min_finger_dbu: one
    Via1 with its endcaps in the drain band)."""
    def get(kit: Kit) -> float:
        from .clamp import min_finger_dbu
        return max(pcell_limit(f"{kind}_minW")(kit), min_finger_dbu(kit) / 1000.0)
    return get


def check_gate_finger(block: str, w: str, w_um: float, ng: str, n: int, lo: float, hi: float | None = None,
                      why: str = "the drawing's narrowest, one Via1 in the drain band", why_hi: str = "") -> None:
    """One gate finger, `w_um` over `n` fingers (fields `w` and `ng` of
    `block`), at least `lo` um (and at most `hi`, if given); ParamError, one line."""
    wf = w_um / n
    head = f"{block}.{w} = {fmt_num(w_um)} over {block}.{ng} = {n} is {wf:.6g} um a gate finger"
    if wf < lo - 1e-9:
        raise ParamError(f"{head}: too short; a gate finger must be at least {fmt_num(lo)} um ({why})")
    if hi is not None and wf > hi + 1e-9:
        raise ParamError(f"{head}: too long; a gate finger must be at most {fmt_num(hi)} um ({why_hi})")


def fmt_num(v: float) -> str:
    """A number for a message: whole numbers without a fraction, others to six
    significant digits."""
    if isinstance(v, bool):
        return str(v).lower()
    if isinstance(v, int) or (isinstance(v, float) and v.is_integer() and abs(v) < 1e7):
        return str(int(v))
    return f"{v:.6g}"


def bound_text(b: Bound, lo: float, hi: float, whole: bool) -> str:
    """'a number in 0.49 .. 2000 um (why)', as a message says it."""
    kind = "a whole number" if whole else "a number"
    rng = f"{kind} in {_range(b, lo, hi)}"
    if b.zero:
        rng = f"0 ({b.zero}) or {rng}"
    return f"{rng} ({b.why})"


def _range(b: Bound, lo: float, hi: float) -> str:
    return f"{fmt_limit(lo, up=True)} .. {fmt_limit(hi, up=False)}" + (f" {b.unit}" if b.unit else "")


def fmt_limit(v: float, up: bool) -> str:
    """A limit for a message to six significant digits, rounded inwards (a
    lower limit up, an upper one down): the number printed is itself inside."""
    if v == 0 or not math.isfinite(v) or (float(v).is_integer() and abs(v) < 1e7):
        return fmt_num(v)
    q = 10.0 ** (math.floor(math.log10(abs(v))) - 5)
    n = v / q
    n = round(n) if abs(n - round(n)) < 1e-6 else (math.ceil(n) if up else math.floor(n))
    return f"{n * q:.6g}"


def _shown(value: Any, written: str | None) -> str:
    """The value as the file wrote it, else as Python holds it (text quoted)."""
    if isinstance(value, str):
        return repr(written if written is not None else value)
    if written is not None:
        return written
    if value is None:
        return "null"
    if isinstance(value, float):
        if value != 0 and math.isfinite(value) and not 1e-4 <= abs(value) < 1e7:
            m, e = f"{value:.14e}".split("e")
            return f"{m.rstrip('0').rstrip('.')}e{int(e):+d}"
        return f"{value:.1f}" if value.is_integer() else f"{value:.15g}"
    return str(value).lower() if isinstance(value, bool) else repr(value)


_EXP = re.compile(r"([-+]?)(\d*)(?:\.(\d*))?[eE]([-+]?)(\d+)")


def _yaml11_hint(s: str) -> str:
    """For a number in exponent form that YAML 1.1 reads as text ('1e6',
    '2.44e9': a float there needs a point and a signed exponent), the form
    it reads as a number ('1.0e+6')."""
    m = _EXP.fullmatch(s.strip())
    if not m or not (m.group(2) or m.group(3)):
        return ""
    sign, whole, frac, esign, exp = m.groups()
    good = f"{sign}{whole or '0'}.{frac or '0'}e{esign or '+'}{exp}"
    return f" (YAML 1.1 reads {s.strip()} as text; write {good})"


def check_value(where: str, value: Any, b: Bound, whole: bool, kit: Kit | None = None,
                written: str | None = None):
    """`value` of the parameter named `where` checked against its bound `b`;
    returns it as a number (an int for a whole-number parameter, else a
    float). Raises ParamTypeError or ParamError, one line each."""
    lo, hi = b.limits(kit)
    must = bound_text(b, lo, hi, whole)
    shown = _shown(value, written)
    if isinstance(value, str):
        hint = _yaml11_hint(value)
        raise ParamTypeError(f"{where} = {shown} is text, not a number{hint}; it must be {must}")
    if value is None:
        raise ParamTypeError(f"{where} is empty; it must be {must}")
    if isinstance(value, bool):
        raise ParamTypeError(f"{where} = {shown} is true/false, not a number; it must be {must}")
    if not isinstance(value, (int, float)):
        raise ParamTypeError(f"{where} = {shown} is not a number; it must be {must}")
    if whole and not isinstance(value, int):
        raise ParamTypeError(f"{where} = {shown} is not a whole number; it must be {must}")
    value = int(value) if whole else float(value)
    if b.zero and value == 0:
        return value
    # a limit computed from the kit, printed to six digits: one part in 1e9 of it
    if not lo - 1e-9 * abs(lo) <= value <= hi + 1e-9 * abs(hi):          # false for nan too
        if b.zero:
            raise ParamError(f"{where} = {shown} is neither 0 ({b.zero}) nor in {_range(b, lo, hi)} ({b.why})")
        raise ParamError(f"{where} = {shown} is outside {_range(b, lo, hi)} ({b.why})")
    return value


def check_bounds(obj: Any, kit: Kit | None = None, written: dict | None = None) -> None:
    """Every bounded field of the dataclass instance `obj` within its bound
    (for an instance not built by validate, e.g. by dataclasses.replace)."""
    block = getattr(obj, "BLOCK", type(obj).__name__)
    hints = get_type_hints(type(obj))
    for f in dataclasses.fields(obj):
        b = f.metadata.get("bound")
        if b is not None:
            check_value(_where(block, f.name), getattr(obj, f.name), b, hints[f.name] is int, kit,
                        (written or {}).get(f.name))


def _where(block: str, name: str) -> str:
    return f"{block}.{name}" if block else name


def validate(cls: type, params: dict[str, Any] | None, kit: Kit | None = None,
             written: dict | None = None, block: str | None = None):
    """Build the dataclass `cls` from `params`, rejecting unknown names, values
    of the wrong type and numbers outside their bounds (Bound, in the field's
    metadata), then run the class's own check (with the kit, if it takes
    one). Each leaf declares its parameters this way. `written` maps names to
    the values' text as the design file wrote them (for the messages);
    `block` names the block in them (default: the class's BLOCK). The kit
    (default: get_kit(), read only if a bound needs it) gives the bounds
    that come from it. Raises ParamError (or ParamTypeError), one line."""
    block = getattr(cls, "BLOCK", cls.__name__) if block is None else block
    written = written if isinstance(written, dict) else {}
    if params is None:
        params = {}
    if not isinstance(params, dict):
        raise ParamTypeError(f"{block or 'the design file'} = {_shown(params, None)} is not a mapping "
                             "of parameter names to values")
    params = dict(params)
    fields = {f.name: f for f in dataclasses.fields(cls)}
    unknown = sorted(str(k) for k in params if k not in fields)
    if unknown:
        where = f"{block}: " if block else ""
        raise ParamError(f"{where}unknown parameter(s) {unknown} (known: {', '.join(fields)})")
    missing = [n for n, f in fields.items() if n not in params and f.default is dataclasses.MISSING
               and f.default_factory is dataclasses.MISSING]
    hints = get_type_hints(cls)
    if missing:
        n = missing[0]
        b = fields[n].metadata.get("bound")
        need = f"; it must be {bound_text(b, *b.limits(kit), hints[n] is int)}" if b else ""
        raise ParamError(f"{_where(block, n)} is missing{need}")
    for k, v in params.items():
        t = hints[k]
        where = _where(block, k)
        b = fields[k].metadata.get("bound")
        if b is not None:
            params[k] = check_value(where, v, b, t is int, kit, written.get(k))
            continue
        if t is dict and v is None:
            params[k] = {}
            continue
        if t in (str, bool, dict, list) and not isinstance(v, t):
            what = {str: "text", bool: "true or false", dict: "a mapping", list: "a list"}[t]
            raise ParamTypeError(f"{where} = {_shown(v, written.get(k) if not isinstance(v, (dict, list)) else None)}"
                                 f" is not {what}")
        if t in (int, float) and (isinstance(v, bool) or not isinstance(v, (int, float))
                                  or (t is int and not isinstance(v, int))):
            raise ParamTypeError(f"{where} = {_shown(v, written.get(k))}: expected {t.__name__}")
        if t is float:
            params[k] = float(v)
    obj = cls(**params)
    check = getattr(obj, "check", None)
    if check:
        if "kit" in inspect.signature(check).parameters:
            check(kit=kit)
        else:
            check()
    return obj


def shapes(cell: db.Cell, kit: Kit, layer: str) -> db.Shapes:
    """The shapes container of `cell` on the kit layer `layer`."""
    ly = cell.layout()
    li = kit.layer(layer)
    return cell.shapes(ly.layer(li.layer, li.datatype))


def box(x1: int, y1: int, x2: int, y2: int) -> db.Box:
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
