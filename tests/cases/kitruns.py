"""Kit DRC and LVS for the leaf-cell tests, through the product's own sign-off
modules (ziguard.signoff.drc and .lvs), so the tests and the flow judge a run
with one reader. A run that cannot be judged raises; it is never a pass."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ziguard.signoff import drc as drcmod
from ziguard.signoff import lvs as lvsmod


class RunError(RuntimeError):
    """A kit run that did not finish or cannot be read."""


def drc_counts(gds: Path, run_dir: Path, antenna: bool = False, timeout: int = 900) -> dict[str, int]:
    """{rule: count} of a fresh kit DRC run (main and extra rules, no density)."""
    if not Path(gds).is_file():
        raise FileNotFoundError(gds)
    if Path(run_dir).exists():
        raise FileExistsError(f"run folder {run_dir} exists: use a fresh one")
    rep = drcmod.run_drc(gds, run_dir, extra_rules=True, antenna=antenna, timeout_s=timeout)
    counts = dict(rep.get("violations") or {})
    if rep["verdict"] != "pass" and not counts:
        raise RunError("DRC could not be judged: " + "; ".join(rep.get("reasons", [])))
    return counts


def lvs_check(gds: Path, spice: Path, run_dir: Path, timeout: int = 900) -> dict:
    """A fresh kit LVS run (deep), judged by ziguard.signoff.lvs's reader (every
    circuit Match, no error entry, every pin on both sides, a device extracted).
    Returns {"match", "reasons", "circuits", "devices"}; `devices` lists the
    extracted devices as (name, class, {param: value}, [terminal nets])."""
    for f in (gds, spice):
        if not Path(f).is_file():
            raise FileNotFoundError(f)
    if Path(run_dir).exists():
        raise FileExistsError(f"run folder {run_dir} exists: use a fresh one")
    top = lvsmod.top_subckt(Path(spice).read_text())
    res = lvsmod.kit_lvs(Path(gds), Path(spice), Path(run_dir), top, timeout)
    lvsdb = res.get("lvsdb")
    devices = []
    if lvsdb and Path(lvsdb).is_file():
        l2n = db.LayoutVsSchematic()
        l2n.read(str(lvsdb))
        nl = l2n.netlist()
        for c in (nl.each_circuit() if nl is not None else []):
            for d in c.each_device():
                dc = d.device_class()
                ps = {pd.name: d.parameter(pd.id()) for pd in dc.parameter_definitions()}
                nets = [d.net_for_terminal(t.id()) for t in dc.terminal_definitions()]
                devices.append((d.expanded_name(), dc.name, ps,
                                [n.expanded_name() if n else None for n in nets]))
    return {"match": bool(res.get("match")), "reasons": res.get("reasons", []),
            "circuits": {c["layout"] or c["schematic"]: c["status"] for c in res.get("circuits", [])},
            "devices": devices}


def lvs_fail_kinds(gds, spice, run_dir) -> list[str]:
    """The kinds of cause (ziguard.signoff.lvs.CAUSE_KINDS) of a fresh kit LVS
    run that must fail, read from its .lvsdb by the product's reader. A match,
    or a run with no cause, fails the test."""
    top = lvsmod.top_subckt(Path(spice).read_text())
    r = lvsmod.kit_lvs(Path(gds), Path(spice), Path(run_dir), top, 900)
    kinds = lvsmod.cause_kinds(r["causes"])
    print("LVS causes:", kinds)
    assert not r["match"] and kinds, r
    return kinds
