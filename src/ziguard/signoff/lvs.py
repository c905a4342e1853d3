"""LVS sign-off: the kit's KLayout LVS on the block, and on a port-order wrapper.

Each run calls the kit's runner (libs.tech/klayout/tech/lvs/run_lvs.py,
--run_mode=deep) in a fresh folder. The runner exits 0 whether or not the
netlists match, so the verdict is read from the .lvsdb: every circuit pair of
the cross-reference has status Match, no error entry is in the cross-reference
log (a missing top-level port shows only there), the cross-reference is not
empty, and the deck's log shows the run finished.

The kit's LVS matches top-level pins by name, so a schematic whose .SUBCKT
line lists two pins in swapped order still matches. The wrapper check catches
that: a layout wrapper cell instances the block and puts its own pin text
P1..Pn on the block's pin labels (same layer, same place), in the design's
pin order; the schematic wrapper instances the block subcircuit by position
with P1..Pn. When the block's .SUBCKT order differs from the design's pin
order, the block still matches (pins by name) and the wrapper's nets still
match by topology, but the kit deck's strict port check writes
"Port mismatch 'P1' vs. 'P2'" as an error entry in the wrapper circuit's
cross-reference log while the circuit status stays Match (seen on this
machine with the kit's deck) - so the log entries are part of the verdict.
Pass needs both runs to match.

What the kit's deck compares, read from its device classes and seen on this
machine (kit notes, LVS section): pins by name; MOS, rppd and cap_cmim
parameters exactly; diode A and P within 1 %; the ESD diodes' stripe size not
at all.

Every run also says why it failed, as a list of causes ({"kind", "circuit",
"text"}; run_lvs adds "part": block or wrapper), read from the .lvsdb's
cross-reference (klayout's pair status per device, net and pin, and the log
entries) and from the run itself. The kinds (CAUSE_KINDS):
- "device parameter mismatch": a device pair matched by topology whose
  compared (primary) parameters differ: klayout's status MatchWithWarning on
  a pair with both sides; or the one device of a class klayout left unpaired
  on each side of a circuit, when a compared parameter of the two differs
  (a lone device one grid step off is left unpaired so); the text names the
  parameters and both values;
- "device mismatch": any other device on one side only, a device pair in
  status Mismatch, or a different count of a device class on the two sides;
- "net mismatch": a net pair in status Mismatch or NoMatch, or a net on one
  side only (MatchWithWarning, the "ambiguous group" of a clean run, is not
  one), and the log's "Net ... is not matching any net" and "shorting" entries;
- "pin mismatch": the circuit's pin names differ between the sides, a pin
  pair not in status Match, a "Port mismatch" log entry in the block's own
  circuits, and, for the wrapper, a .SUBCKT line whose pin count differs
  from the design's pin order or a port without a pin label (PinOrderError);
- "port order mismatch": a "Port mismatch" log entry in the port-order
  wrapper's circuit (the block, compared by position, has its pins in
  another order than the design's);
- "mismatch of unknown cause": a failed comparison that none of the above
  explains (an error entry of another text, a circuit in status NoMatch with
  no failing pair);
- "undecided": the run cannot be judged - missing, unreadable or truncated
  .lvsdb, an empty cross-reference, no device extracted, the top cell not
  compared, the runner timed out or exited non-zero, its log missing or
  unfinished, log and database disagreeing, no extracted netlist, a crash of
  this reader or the wrapper's set-up.
A passing run has no cause; a failing run always has at least one.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import klayout.db as db

from ..kit import get_kit
from .drc import SignoffError, _fresh_dir, _python_exe, run_tool, top_cell_of, write_report

DEFAULT_TIMEOUT_S = 900
WRAP_SUFFIX = "_zgwrap"
KIT_COMPARES = ("pins by name (top level); MOS (W, L), rppd (w, l) and cap_cmim (w, l) parameters "
                "exactly; diode A and P within 1 %; ESD diode stripe size not compared "
                "(kit deck device classes; kit notes, LVS section)")
PIN_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CAUSE_KINDS = ("device parameter mismatch", "device mismatch", "net mismatch", "pin mismatch",
               "port order mismatch", "mismatch of unknown cause", "undecided")


class PinOrderError(SignoffError):
    """The wrapper cannot be built because the block's pins do not fit the
    design's pin order (a pin count that differs, a port without a pin label):
    a pin mismatch found before any run, not a check that could not run."""


# ---------------------------------------------------------------------------
# the .lvsdb cross-reference log (not reachable through klayout's Python API)

_TOK = re.compile(r"'(?:[^'\\]|\\.)*'|\(|\)|[^\s()']+")


def _parse_sexpr(text: str):
    """The lvsdb text as nested [name, children] lists. Raises on unbalanced text."""
    toks = _TOK.findall(text)
    pos = 0

    def seq():
        nonlocal pos
        out = []
        while pos < len(toks):
            t = toks[pos]
            if t == ")":
                pos += 1
                return out
            if t == "(":
                pos += 1
                out.append([None, seq()])
                continue
            pos += 1
            if pos < len(toks) and toks[pos] == "(":
                pos += 1
                out.append([t, seq()])
            else:
                out.append(t)
        raise SignoffError("lvsdb text ends inside an open bracket (truncated?)")

    toks.append(")")  # close the implicit top level
    tree = seq()
    if pos != len(toks):
        raise SignoffError("lvsdb text has an unmatched closing bracket")
    return tree


def _unquote(s: str) -> str:
    if len(s) >= 2 and s[0] == "'" and s[-1] == "'":
        return re.sub(r"\\(.)", lambda m: {"n": "\n", "t": "\t"}.get(m.group(1), m.group(1)), s[1:-1])
    return s


def xref_log(text: str) -> dict[str, list[dict]]:
    """Log entries of the cross-reference section, per layout circuit name
    ('' for entries outside any circuit): [{"severity", "text"}]."""
    tree = _parse_sexpr(text)
    xrefs = [n for n in tree if isinstance(n, list) and n[0] in ("Z", "xref")]
    if not xrefs:
        raise SignoffError("lvsdb has no cross-reference section")
    sev = {"E": "error", "W": "warning", "I": "info"}
    out: dict[str, list[dict]] = {}

    def entries(node_children, key):
        for n in node_children:
            if isinstance(n, list) and n[0] in ("L", "log"):
                for m in n[1]:
                    if isinstance(m, list) and m[0] in ("M", "entry"):
                        words = [w for w in m[1] if isinstance(w, str)]
                        s = sev.get(words[0], words[0]) if words else "unknown"
                        texts = [_unquote(w) for d in m[1] if isinstance(d, list) and d[0] in ("B", "description")
                                 for w in d[1] if isinstance(w, str)]
                        out.setdefault(key, []).append({"severity": s, "text": " ".join(texts)})

    for z in xrefs:
        entries(z[1], "")
        for x in z[1]:
            if isinstance(x, list) and x[0] in ("X", "circuit"):
                names = [w for w in x[1] if isinstance(w, str)]
                key = _unquote(names[0]) if names else "?"
                entries(x[1], key)
    return out


# ---------------------------------------------------------------------------
# verdict reader

def _dev_counts(circuit) -> dict[str, int]:
    out: dict[str, int] = {}
    if circuit is None:
        return out
    for d in circuit.each_device():
        n = d.device_class().name
        out[n] = out.get(n, 0) + 1
    return dict(sorted(out.items()))


def _name(obj, attr="name"):
    if obj is None:
        return None
    v = getattr(obj, attr)
    return v() if callable(v) else v


def _cause(kind: str, circuit, text: str) -> dict:
    if kind not in CAUSE_KINDS:
        raise ValueError(f"unknown LVS cause kind {kind!r}")
    return {"kind": kind, "circuit": circuit, "text": text}


def _primary_params(d) -> dict[str, float]:
    return {pd.name: d.parameter(pd.id()) for pd in d.device_class().parameter_definitions()
            if pd.is_primary}


def _device_pair_cause(f, s, status: str, circuit) -> dict:
    """The cause of one device pair not in status Match (f: layout, s: schematic)."""
    if f is None or s is None:
        side = "layout" if s is None else "schematic"
        d = f if s is None else s
        return _cause("device mismatch", circuit,
                      f"device {d.expanded_name()} ({d.device_class().name}) only in the {side}")
    fc, sc = f.device_class().name, s.device_class().name
    if fc.lower() != sc.lower():
        return _cause("device mismatch", circuit,
                      f"device {f.expanded_name()} / {s.expanded_name()}: class {fc} vs {sc}")
    if status == "Mismatch":
        return _cause("device mismatch", circuit,
                      f"device {f.expanded_name()} / {s.expanded_name()} ({fc}) in status Mismatch")
    a, b = _primary_params(f), _primary_params(s)
    diff = [f"{k} {a[k]:.8g} (layout) vs {b[k]:.8g} (schematic)" for k in a
            if k in b and not math.isclose(a[k], b[k], rel_tol=1e-9, abs_tol=1e-15)]
    return _cause("device parameter mismatch", circuit,
                  f"device {f.expanded_name()} / {s.expanded_name()} ({fc}): "
                  + (", ".join(diff) if diff else f"status {status}, no compared parameter value differs"))


def _lonely_causes(lonely: dict[str, tuple[list, list]], circuit) -> list[dict]:
    """Causes of devices klayout left unpaired. When a class has exactly one
    unpaired device on each side and a compared parameter differs between the
    two, klayout did not pair them because of that parameter (seen with a
    lone device one grid step off): a device parameter mismatch, both values
    named. Every other unpaired device is a device mismatch."""
    out = []
    for _cls, (lay, sch) in sorted(lonely.items()):
        if len(lay) == 1 and len(sch) == 1:
            f, s = lay[0], sch[0]
            a, b = _primary_params(f), _primary_params(s)
            diff = [f"{k} {a[k]:.8g} (layout) vs {b[k]:.8g} (schematic)" for k in a
                    if k in b and not math.isclose(a[k], b[k], rel_tol=1e-9, abs_tol=1e-15)]
            if diff:
                out.append(_cause("device parameter mismatch", circuit,
                                  f"device {f.expanded_name()} / {s.expanded_name()} ({f.device_class().name}), "
                                  f"left unpaired, the only unpaired ones of their class: " + ", ".join(diff)))
                continue
        out += [_device_pair_cause(d, None, "Mismatch", circuit) for d in lay]
        out += [_device_pair_cause(None, d, "Mismatch", circuit) for d in sch]
    return out


def _log_cause(text: str, circuit, wrapper: bool) -> dict | None:
    """The cause an error entry of the cross-reference log names; None for an
    entry that only says a parent circuit was not compared because one of its
    subcircuits failed (that subcircuit's own entries give the cause)."""
    low = text.lower()
    if "could not be compared because" in low and "failed to compare" in low:
        return None
    if "port mismatch" in low:
        return _cause("port order mismatch" if wrapper else "pin mismatch", circuit, text)
    if "shorting" in low or re.search(r"\bnets?\b", low):
        return _cause("net mismatch", circuit, text)
    if re.search(r"\b(pin|port)s?\b", low):
        return _cause("pin mismatch", circuit, text)
    if re.search(r"\bdevices?\b", low):
        return _cause("device mismatch", circuit, text)
    return _cause("mismatch of unknown cause", circuit, text)


def cause_kinds(causes) -> list[str]:
    """The kinds of a list of causes, each once, in CAUSE_KINDS order."""
    got = {c.get("kind") for c in causes or []}
    return [k for k in CAUSE_KINDS if k in got]


def cause_text(rep: dict, limit: int = 4) -> str:
    """A run's causes in one line: "match", or each kind with its first texts."""
    causes = rep.get("causes")
    if causes is None:
        return "undecided: the report has no causes"
    if not causes:
        return "match" if rep.get("match") or rep.get("verdict") == "pass" else \
            "undecided: a failed run with no cause"
    parts = []
    for k in cause_kinds(causes):
        texts = [(f"{c['part']}: " if c.get("part") else "") + c["text"] for c in causes if c["kind"] == k]
        more = f" (+{len(texts) - limit} more)" if len(texts) > limit else ""
        parts.append(f"{k}: " + "; ".join(texts[:limit]) + more)
    return " | ".join(parts)


def read_lvsdb(path, topcell: str | None = None) -> dict:
    """Read an .lvsdb and decide. Returns {"match", "reasons", "causes",
    "circuits", "messages"}. A missing, unreadable or truncated file, an empty
    cross-reference, a circuit pair not in status Match, or an error entry in
    the log is a failure; "causes" classifies it (module docstring)."""
    path = Path(path)
    res = {"lvsdb": str(path), "match": False, "reasons": [], "causes": [], "circuits": [], "messages": {}}
    reasons, causes = res["reasons"], res["causes"]

    def undecided(text: str, circuit=None):
        reasons.append(text)
        causes.append(_cause("undecided", circuit, text))
    try:
        if not path.is_file():
            raise SignoffError(f"LVS database {path} is missing")
        text = path.read_text(errors="replace")
        msgs = xref_log(text)
        res["messages"] = msgs
        lvs = db.LayoutVsSchematic()
        try:
            lvs.read(str(path))
        except Exception as e:  # noqa: BLE001
            raise SignoffError(f"LVS database {path} does not parse: {e}") from e
        x = lvs.xref()
        if x is None or x.circuit_count() == 0:
            raise SignoffError("empty cross-reference: nothing was compared")
        st = db.NetlistCrossReference
        names = {st.Match: "Match", st.NoMatch: "NoMatch", st.Skipped: "Skipped",
                 st.MatchWithWarning: "MatchWithWarning", st.Mismatch: "Mismatch", st.None_: "None"}
        total_lay_dev = 0
        for cp in x.each_circuit_pair():
            a, b = cp.first(), cp.second()
            cname = _name(a) or _name(b)
            wrapper = bool(cname) and cname.lower().endswith(WRAP_SUFFIX)
            mine: list[dict] = []
            c = {"layout": _name(a), "schematic": _name(b), "status": names.get(cp.status(), str(cp.status())),
                 "devices": {"layout": _dev_counts(a), "schematic": _dev_counts(b)},
                 # net counts come from the net pairs: iterating a circuit's nets
                 # read from an .lvsdb crashed klayout 0.30.12 at teardown here
                 "nets": {"layout": None, "schematic": None, "unmatched": []},
                 "pins": {"layout": sorted(_name(p) or "" for p in a.each_pin()) if a else [],
                          "schematic": sorted(_name(p) or "" for p in b.each_pin()) if b else [],
                          "unmatched": []},
                 "devices_unmatched": []}
            total_lay_dev += sum(c["devices"]["layout"].values())
            if a is not None and b is not None:
                n_a = n_b = 0
                for npair in x.each_net_pair(cp):
                    n_a += npair.first() is not None
                    n_b += npair.second() is not None
                    if npair.status() != st.Match:
                        nf, ns = _name(npair.first()), _name(npair.second())
                        nst = names.get(npair.status(), "?")
                        c["nets"]["unmatched"].append([nf, ns, nst])
                        # MatchWithWarning with both sides: the "ambiguous group"
                        # of nets a clean run also has, not a mismatch
                        if nf is None or ns is None or npair.status() in (st.Mismatch, st.NoMatch):
                            mine.append(_cause("net mismatch", cname,
                                               f"net {nf} / {ns}: {nst}" if nf and ns else
                                               f"net {nf or ns} only in the {'layout' if nf else 'schematic'}"))
                c["nets"]["layout"], c["nets"]["schematic"] = n_a, n_b
                for ppair in x.each_pin_pair(cp):
                    if ppair.status() != st.Match:
                        pf, pn = _name(ppair.first()), _name(ppair.second())
                        c["pins"]["unmatched"].append([pf, pn, names.get(ppair.status(), "?")])
                        mine.append(_cause("pin mismatch", cname,
                                           f"pin {pf} / {pn}: {names.get(ppair.status(), '?')}"))
                lonely: dict[str, tuple[list, list]] = {}     # class -> (layout only, schematic only)
                for dpair in x.each_device_pair(cp):
                    if dpair.status() != st.Match:
                        f, s = dpair.first(), dpair.second()
                        dst = names.get(dpair.status(), "?")
                        c["devices_unmatched"].append([
                            f.expanded_name() if f else None, s.expanded_name() if s else None, dst])
                        if (f is None) != (s is None):
                            d = f or s
                            lonely.setdefault(d.device_class().name.lower(), ([], []))[0 if s is None else 1] \
                                .append(d)
                        else:
                            mine.append(_device_pair_cause(f, s, dst, cname))
                mine += _lonely_causes(lonely, cname)
                cl = {k.lower(): v for k, v in c["devices"]["layout"].items()}
                cs = {k.lower(): v for k, v in c["devices"]["schematic"].items()}
                for k in sorted(set(cl) | set(cs)):
                    if cl.get(k, 0) != cs.get(k, 0):
                        mine.append(_cause("device mismatch", cname, f"{k}: {cl.get(k, 0)} in the layout, "
                                                                     f"{cs.get(k, 0)} in the schematic"))
            c["messages"] = msgs.get(c["layout"] or "", []) if c["layout"] else []
            for m in c["messages"]:
                if m["severity"] == "error" and (lc := _log_cause(m["text"], cname, wrapper)) is not None:
                    mine.append(lc)
            res["circuits"].append(c)
            # a pin on one side only: KLayout still said Match for a top-level
            # .SUBCKT line that left out a pin the layout has
            if a is not None and b is not None:
                pl = {p.upper() for p in c["pins"]["layout"]}
                ps = {p.upper() for p in c["pins"]["schematic"]}
                if pl != ps:
                    reasons.append(f"circuit {c['layout']!r}: pins differ: layout only {sorted(pl - ps)}, "
                                   f"schematic only {sorted(ps - pl)}")
                    mine.append(_cause("pin mismatch", cname, f"pins differ: layout only {sorted(pl - ps)}, "
                                                              f"schematic only {sorted(ps - pl)}"))
                for f, s_, stt in c["pins"]["unmatched"]:
                    reasons.append(f"circuit {c['layout']!r}: pin {f!r} / {s_!r} {stt}")
            elif cp.status() != st.Skipped:
                side = "layout" if b is None else "schematic"
                mine.append(_cause("mismatch of unknown cause", cname, f"circuit {cname!r} only in the {side}"))
            if cp.status() != st.Match:
                reasons.append(f"circuit {c['layout']!r} / {c['schematic']!r}: status {c['status']}")
                if not mine and cp.status() != st.Skipped:
                    mine.append(_cause("mismatch of unknown cause", cname,
                                       f"circuit status {c['status']} with no failing device, net or pin pair"))
            causes.extend(mine)
        for key, entries in msgs.items():
            for m in entries:
                if m["severity"] == "error":
                    reasons.append(f"LVS error in {key or 'cross-reference'}: {m['text']}")
                    # outside any circuit: not classified per circuit above
                    if not key and (lc := _log_cause(m["text"], None, False)) is not None:
                        causes.append(lc)
        if total_lay_dev == 0:
            undecided("no device was extracted from the layout")
        if topcell is not None:
            tops = [c for c in res["circuits"] if (c["layout"] or "").lower() == topcell.lower()]
            if not tops:
                undecided(f"top cell {topcell!r} is not in the cross-reference")
            elif tops[0]["schematic"] is None:
                undecided(f"top cell {topcell!r} has no schematic counterpart")
    except SignoffError as e:
        undecided(str(e))
    except Exception as e:  # noqa: BLE001  a reader crash is a failure
        undecided(f"LVS reader crashed: {type(e).__name__}: {e}")
    _settle(res)
    return res


def _settle(res: dict) -> None:
    """match from the reasons; a failure always has a cause, a match none."""
    res["match"] = not res["reasons"]
    if res["match"]:
        res["causes"] = []
    elif not res["causes"]:
        res["causes"].append(_cause("mismatch of unknown cause", None, "; ".join(res["reasons"])[:500]))


# ---------------------------------------------------------------------------
# one kit LVS run

def _kit_stem(path: Path) -> str:
    return os.path.basename(str(path)).split(".")[0]  # as the kit's runner names its outputs


def judge_lvs_run(run_dir, gds, topcell: str, exit_code: int | None) -> dict:
    """Read a finished kit LVS run folder and decide: the .lvsdb verdict
    (read_lvsdb), the runner's exit code, the deck log's finish and outcome
    lines, and the extracted netlist. Returns read_lvsdb's fields plus "log",
    "extracted_netlist"; "match" is True only if every check holds."""
    run_dir = Path(run_dir)
    stem = _kit_stem(Path(gds))
    lvsdb, log, cir = run_dir / f"{stem}.lvsdb", run_dir / f"{stem}.log", run_dir / f"{stem}_extracted.cir"
    out = read_lvsdb(lvsdb, topcell)
    out["log"] = str(log)
    out["extracted_netlist"] = str(cir) if cir.is_file() else None
    reasons, causes = out["reasons"], out["causes"]
    db_match = out["match"]

    def undecided(text: str):
        reasons.append(text)
        causes.append(_cause("undecided", None, text))
    if exit_code is None:
        undecided("kit LVS did not finish (timed out or was not run)")
    elif exit_code != 0:
        undecided(f"kit LVS exited {exit_code}: the run failed")
    if not log.is_file():
        undecided(f"deck log {log.name} missing")
    else:
        lt = log.read_text(errors="replace")
        if "LVS Total Run time" not in lt:
            undecided(f"deck log {log.name} does not show the run finished")
        said_match, said_fail = "Netlists match" in lt, "Netlists don't match" in lt
        if not (said_match or said_fail):
            undecided(f"deck log {log.name} has no comparison outcome")
        elif said_fail and db_match:
            undecided("deck log says the netlists don't match; the database reader found no failure")
    if out["extracted_netlist"] is None:
        undecided("no extracted netlist written")
    _settle(out)
    return out


def kit_lvs(gds: Path, spice: Path, run_dir: Path, topcell: str, timeout_s: float) -> dict:
    """One run of the kit's LVS in the fresh folder `run_dir`, then judge_lvs_run."""
    kit = get_kit()
    _fresh_dir(run_dir)
    if not kit.run_lvs.is_file():
        raise SignoffError(f"kit LVS runner {kit.run_lvs} missing")
    if not Path(gds).is_file():
        raise SignoffError(f"layout {gds} does not exist")
    if not Path(spice).is_file():
        raise SignoffError(f"schematic {spice} does not exist")
    cmd = [_python_exe(), str(kit.run_lvs), f"--layout={gds}", f"--netlist={spice}",
           f"--run_dir={run_dir}", "--run_mode=deep", f"--topcell={topcell}"]
    rc, _ = run_tool(cmd, run_dir, timeout_s, run_dir / "zg_lvs_tool.out")
    out = {"gds": str(gds), "spice": str(spice), "topcell": topcell, "run_dir": str(run_dir),
           "command": " ".join(cmd), "exit_code": rc}
    got = judge_lvs_run(run_dir, gds, topcell, rc)
    if rc is None:
        got["reasons"].insert(0, f"kit LVS timed out after {timeout_s} s")
        got["causes"].insert(0, _cause("undecided", None, f"kit LVS timed out after {timeout_s} s"))
    out.update(got)
    return out


# ---------------------------------------------------------------------------
# schematic helpers

def _logical_lines(text: str) -> list[tuple[int, int, str]]:
    """(first, last physical line index, joined text) for each SPICE line."""
    phys = text.splitlines()
    out: list[tuple[int, int, str]] = []
    for i, ln in enumerate(phys):
        if ln.startswith("+") and out:
            a, _, t = out[-1]
            out[-1] = (a, i, t + " " + ln[1:].strip())
        else:
            out.append((i, i, ln))
    return out


def _replace_line(text: str, first: int, last: int, new: str) -> str:
    phys = text.splitlines()
    phys[first:last + 1] = [new]
    return "\n".join(phys) + ("\n" if text.endswith("\n") else "")


def subckts(text: str) -> dict[str, dict]:
    """.SUBCKT name -> {"pins": [...], "line": (first, last), "instantiated": bool}."""
    out: dict[str, dict] = {}
    used: set[str] = set()
    for a, b, ln in _logical_lines(text):
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and len(w) >= 2:
            pins = [p for p in w[2:] if "=" not in p]
            out[w[1]] = {"pins": pins, "line": (a, b)}
        elif w[0][0] in "xX":
            args = [p for p in w[1:] if "=" not in p]
            if args:
                used.add(args[-1].lower())
    for k, v in out.items():
        v["instantiated"] = k.lower() in used
    return out


def top_subckt(text: str, topcell: str | None = None) -> str:
    sc = subckts(text)
    if topcell is not None:
        for k in sc:
            if k.lower() == topcell.lower():
                return k
        raise SignoffError(f"schematic has no .SUBCKT {topcell}")
    tops = [k for k, v in sc.items() if not v["instantiated"]]
    if len(tops) != 1:
        raise SignoffError(f"schematic has {len(tops)} top subcircuits; name one")
    return tops[0]


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?([a-z]*)$", re.I)


def spice_value(s: str) -> tuple[float, str]:
    """SPICE number -> (value in SI, the suffix it was written with)."""
    m = _NUM.match(s.strip())
    if not m:
        raise SignoffError(f"not a SPICE number: {s!r}")
    suf = (m.group(2) or "").lower()
    return float(m.group(1)) * _SUFFIX.get(suf, 1.0), suf


def _fmt(value_si: float, suf: str) -> str:
    return f"{value_si / _SUFFIX.get(suf, 1.0):.10g}{suf}"


def _set_param(line: str, name: str, fn) -> str | None:
    """`line` with parameter `name` (case-insensitive) replaced by fn(value_si) in
    the same unit; None when the line has no such parameter."""
    pat = re.compile(rf"(?<![\w$])({name})\s*=\s*(\S+)", re.I)
    m = pat.search(line)
    if not m:
        return None
    v, suf = spice_value(m.group(2))
    return line[:m.start()] + f"{m.group(1)}={_fmt(fn(v), suf)}" + line[m.end():]


def _find_device(text: str, kind: str):
    """First device line of a kind: 'mos' (M-line with w=), 'res' (R-line with w=),
    'diode' (D-line with w= and l=, or A=)."""
    for a, b, ln in _logical_lines(text):
        w = ln.split()
        if not w or w[0].startswith(("*", ".")):
            continue
        low = ln.lower()
        c = w[0][0].lower()
        if kind == "mos" and c == "m" and re.search(r"\bw\s*=", low):
            return a, b, ln
        if kind == "res" and c == "r" and re.search(r"\bw\s*=", low):
            return a, b, ln
        if kind == "diode" and c == "d" and (re.search(r"\ba\s*=", low) or
                                             (re.search(r"\bw\s*=", low) and re.search(r"\bl\s*=", low))):
            return a, b, ln
    return None


def _diode_scaled(ln: str, factor: float) -> str:
    """Diode area times `factor`: A= if given, else w (l kept)."""
    new = _set_param(ln, "a", lambda v: v * factor)
    return new if new is not None else _set_param(ln, "w", lambda v: v * factor)


def damaged_copies(spice_text: str, topcell: str | None = None, grid_um: float | None = None) -> dict[str, str]:
    """Copies of a schematic that the kit's LVS alone must fail:
    - one MOS W one grid step up and one down (compared exactly; if there is no
      MOS, the first resistor's w);
    - one diode's area +1.1 % and -1.1 % (tolerance 1 %), when a diode with a
      compared size (w/l or A) is present;
    - the first two pins of the top .SUBCKT line swapped.
    """
    grid = (grid_um if grid_um is not None else get_kit().rule("grid")) * 1e-6
    out: dict[str, str] = {}
    for kind in ("mos", "res"):
        hit = _find_device(spice_text, kind)
        if hit:
            a, b, ln = hit
            out[f"{kind}_w_plus_grid"] = _replace_line(spice_text, a, b, _set_param(ln, "w", lambda v: v + grid))
            out[f"{kind}_w_minus_grid"] = _replace_line(spice_text, a, b, _set_param(ln, "w", lambda v: v - grid))
            break
    hit = _find_device(spice_text, "diode")
    if hit:
        a, b, ln = hit
        out["diode_area_plus_1.1pct"] = _replace_line(spice_text, a, b, _diode_scaled(ln, 1.011))
        out["diode_area_minus_1.1pct"] = _replace_line(spice_text, a, b, _diode_scaled(ln, 0.989))
    top = top_subckt(spice_text, topcell)
    sc = subckts(spice_text)[top]
    if len(sc["pins"]) < 2:
        raise SignoffError(f".SUBCKT {top} has fewer than two pins: no swap possible")
    pins = list(sc["pins"])
    pins[0], pins[1] = pins[1], pins[0]
    a, b = sc["line"]
    out["ports_swapped"] = _replace_line(spice_text, a, b, f".SUBCKT {top} {' '.join(pins)}")
    return out


def tolerance_inside_copies(spice_text: str) -> dict[str, str]:
    """Copies just inside the deck's diode tolerance (area +0.9 % and -0.9 %),
    which LVS must still match; empty when no diode with a compared size."""
    hit = _find_device(spice_text, "diode")
    if not hit:
        return {}
    a, b, ln = hit
    return {"diode_area_plus_0.9pct": _replace_line(spice_text, a, b, _diode_scaled(ln, 1.009)),
            "diode_area_minus_0.9pct": _replace_line(spice_text, a, b, _diode_scaled(ln, 0.991))}


# ---------------------------------------------------------------------------
# the port-order wrapper

def make_wrapper(gds: Path, spice_text: str, topcell: str, ports: list[str], out_dir: Path) -> dict:
    """Write the wrapper layout and schematic. Raises PinOrderError when a port
    has no pin label in the block's top cell or the pin counts differ, and
    SignoffError when the wrapper cannot be built for another reason."""
    kit = get_kit()
    ly = db.Layout()
    ly.read(str(gds))
    block = ly.cell(topcell)
    if block is None:
        raise SignoffError(f"layout has no cell {topcell!r}")
    text_layers = []
    for m in PIN_METALS:
        li = kit.pin_text_layer(m)
        idx = ly.find_layer(li.layer, li.datatype)
        if idx is not None and idx >= 0:
            text_layers.append((li, idx))
    labels: dict[str, tuple] = {}
    for li, idx in text_layers:
        for s in block.shapes(idx).each():
            if s.is_text() and s.text.string not in labels:
                labels[s.text.string] = (li, s.text.trans)
    missing = [p for p in ports if p not in labels]
    if missing:
        raise PinOrderError(f"no pin label on a <metal>.text layer of {topcell} for port(s) {missing}")
    top = top_subckt(spice_text, topcell)
    n_pins = len(subckts(spice_text)[top]["pins"])
    if n_pins != len(ports):
        raise PinOrderError(f".SUBCKT {top} has {n_pins} pins, the design's pin order {len(ports)}")
    wname = topcell + WRAP_SUFFIX
    if ly.cell(wname) is not None:
        raise SignoffError(f"layout already has a cell named {wname}")
    w = ly.create_cell(wname)
    w.insert(db.CellInstArray(block.cell_index(), db.Trans()))
    placed = {}
    for i, p in enumerate(ports, 1):
        li, tr = labels[p]
        w.shapes(ly.layer(li.layer, li.datatype)).insert(db.Text(f"P{i}", db.Trans(tr.disp)))
        placed[f"P{i}"] = {"port": p, "layer": li.name, "x_um": tr.disp.x * ly.dbu, "y_um": tr.disp.y * ly.dbu}
    out_dir.mkdir(parents=True, exist_ok=True)
    wgds = out_dir / f"{wname}.gds"
    ly.write(str(wgds), db.SaveLayoutOptions())
    body = [ln for ln in spice_text.splitlines()]
    end = [i for i, ln in enumerate(body) if ln.strip().lower() == ".end"]
    pnames = " ".join(f"P{i}" for i in range(1, len(ports) + 1))
    wrap = [f"* port-order wrapper: P1..P{len(ports)} are {', '.join(ports)} in this order",
            f".SUBCKT {wname} {pnames}", f"X1 {pnames} {top}", f".ENDS {wname}"]
    if end:
        body[end[-1]:end[-1]] = wrap
    else:
        body += wrap
    wsp = out_dir / f"{wname}.spice"
    wsp.write_text("\n".join(body) + "\n")
    return {"gds": str(wgds), "spice": str(wsp), "topcell": wname, "labels": placed}


# ---------------------------------------------------------------------------

def run_lvs(gds, spice, run_dir, topcell=None, ports=None, timeout_s: float = DEFAULT_TIMEOUT_S) -> dict:
    """Block LVS and port-order wrapper LVS in the fresh folder `run_dir`
    (sub-folders block/, wrapper_in/, wrapper/). Never raises for a failed
    check: the report says "fail" and why."""
    t0 = time.time()
    gds, spice = Path(gds).resolve(), Path(spice).resolve()
    rep: dict = {"tool": "kit KLayout LVS (run_lvs.py --run_mode=deep)", "gds": str(gds), "spice": str(spice),
                 "topcell": topcell, "ports": list(ports) if ports else None,
                 "run_dir": str(Path(run_dir).resolve()), "compared_by_kit_deck": KIT_COMPARES,
                 "port_order_check": ("LVS of a wrapper that instances the block by position with pins "
                                      "P1..Pn placed on the block's pin labels in the design's pin order"),
                 "block": None, "wrapper": None, "extracted_netlist": None,
                 "verdict": "fail", "reasons": [], "causes": [], "cause_kinds": [], "cause": None,
                 "runtime_s": None}
    reasons, causes = rep["reasons"], rep["causes"]
    try:
        run_dir = _fresh_dir(Path(run_dir)).resolve()
        if not gds.is_file():
            raise SignoffError(f"layout {gds} does not exist")
        if not spice.is_file():
            raise SignoffError(f"schematic {spice} does not exist")
        if not ports:
            raise SignoffError("no design pin order given: the port-order wrapper check cannot run")
        if topcell is None:
            topcell = top_cell_of(gds)
        rep["topcell"] = topcell
        block = kit_lvs(gds, spice, run_dir / "block", topcell, timeout_s)
        rep["block"] = block
        rep["extracted_netlist"] = block.get("extracted_netlist")
        reasons += [f"block: {r}" for r in block["reasons"]]
        causes += [{"part": "block", **c} for c in block["causes"]]
        try:
            w = make_wrapper(gds, spice.read_text(), topcell, list(ports), run_dir / "wrapper_in")
            wrep = kit_lvs(Path(w["gds"]), Path(w["spice"]), run_dir / "wrapper", w["topcell"], timeout_s)
            wrep["labels"] = w["labels"]
            rep["wrapper"] = wrep
            reasons += [f"wrapper: {r}" for r in wrep["reasons"]]
            causes += [{"part": "wrapper", **c} for c in wrep["causes"]]
        except SignoffError as e:
            kind = "pin mismatch" if isinstance(e, PinOrderError) else "undecided"
            rep["wrapper"] = {"match": False, "reasons": [str(e)], "causes": [_cause(kind, None, str(e))]}
            reasons.append(f"wrapper: {e}")
            causes.append({"part": "wrapper", **_cause(kind, None, str(e))})
    except SignoffError as e:
        reasons.append(str(e))
        causes.append(_cause("undecided", None, str(e)))
    except Exception as e:  # noqa: BLE001
        reasons.append(f"LVS sign-off crashed: {type(e).__name__}: {e}")
        causes.append(_cause("undecided", None, f"LVS sign-off crashed: {type(e).__name__}: {e}"))
    ok = (not reasons and rep["block"] is not None and rep["block"].get("match")
          and rep["wrapper"] is not None and rep["wrapper"].get("match"))
    rep["verdict"] = "pass" if ok else "fail"
    if ok:
        causes.clear()
    elif not causes:
        causes.append(_cause("mismatch of unknown cause", None, "; ".join(reasons)[:500] or "no reason"))
    rep["cause_kinds"] = cause_kinds(causes)
    rep["cause"] = cause_text(rep)
    rep["runtime_s"] = round(time.time() - t0, 2)
    return rep


def text_report(rep: dict) -> str:
    lines = [f"LVS sign-off of {rep['topcell']} ({rep['gds']} vs {rep['spice']})",
             f"tool: {rep['tool']}; run time {rep['runtime_s']} s",
             f"compared by the kit's deck: {rep['compared_by_kit_deck']}",
             f"port order: {rep['port_order_check']}; pins {rep['ports']}",
             f"verdict: {rep['verdict'].upper()}",
             f"cause: {rep.get('cause')}"]
    for part in ("block", "wrapper"):
        r = rep.get(part)
        if not r:
            lines.append(f"{part}: not run")
            continue
        lines.append(f"{part}: {'MATCH' if r.get('match') else 'NO MATCH'}")
        for c in r.get("circuits", []):
            lines.append(f"  circuit {c['layout']} / {c['schematic']}: {c['status']}; devices layout "
                         f"{c['devices']['layout']} schematic {c['devices']['schematic']}; nets "
                         f"{c['nets']['layout']}/{c['nets']['schematic']}; pins {c['pins']['layout']}")
            for m in c.get("messages", []):
                lines.append(f"    {m['severity']}: {m['text']}")
    for r in rep["reasons"]:
        lines.append(f"reason: {r}")
    lines.append(f"extracted netlist: {rep['extracted_netlist']}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m ziguard.signoff.lvs",
                                 description="Kit LVS sign-off of one block, with a port-order check")
    ap.add_argument("gds")
    ap.add_argument("spice")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--ports", required=True, help="the design's pin order, comma separated")
    ap.add_argument("--out", required=True, help="JSON report path")
    ap.add_argument("--topcell")
    ap.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT_S)
    a = ap.parse_args(argv)
    ports = [p.strip() for p in a.ports.split(",") if p.strip()]
    rep = run_lvs(a.gds, a.spice, a.run_dir, topcell=a.topcell, ports=ports, timeout_s=a.timeout)
    return write_report(rep, Path(a.out), text_report(rep))


if __name__ == "__main__":
    sys.exit(main())
