"""DRC sign-off: run the kit's KLayout DRC and read its verdict from the report.

The kit's runner (libs.tech/klayout/tech/drc/run_drc.py) is called with
--mp=1 --density_thr=1 --no_density in a fresh run folder. The verdict is
read from the .lyrdb it writes (klayout.rdb), not from its exit code alone:
pass only if the runner exited 0, every deck's log says it completed, the
runner's log says it finished, the report parses, and it holds no item.

Rules the block run does not judge are written into the report's "not_run"
section, read from the kit's density deck (skipped by --no_density), plus the
antenna and extra-rule decks when they are switched off.

The report's "cause" says why a run failed: {"kind", "rules", "text"} with
kind "violations" (the report parsed, the run finished, and `rules` lists
every rule name with a violation), "clean" (a pass) or "undecided" (the run
timed out, crashed or did not finish, a log or the report is missing or does
not parse, the exit code disagrees with the report, the report is for
another cell; `rules` then empty, whatever the report held). The
"undecided" list holds those reasons alone, apart from the violation count.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from ..kit import get_kit

DEFAULT_TIMEOUT_S = 900

# Rule families that the main and extra decks run on a block, but that hold
# only for a finished chip (kit notes, DRC section): the block run checks them
# against the block alone.
CHIP_LEVEL_FAMILIES = {
    r"[Ss]eal\.": "seal ring rules: a block has no seal ring, so these find no shapes to check",
    r"Pad\.dR?$": "pad to seal ring spacing: no seal ring in a block",
    r"Padc\.d$": "Cu-pillar pad to seal ring spacing: no seal ring in a block",
    r"LBE\.": "localised backside etch: judged on the finished chip",
    r"MIM\.gR$": "total MIM area per chip: the block run sees only the block's own MIM area",
    r"npn13G2[LV]?\.[bc]R$": "npn emitter counts per chip: the block run sees only the block's own npn devices",
}


class SignoffError(RuntimeError):
    """A sign-off check could not run or its output could not be read."""


def _fresh_dir(run_dir: Path) -> Path:
    run_dir = Path(run_dir)
    if run_dir.exists():
        if not run_dir.is_dir():
            raise SignoffError(f"run dir {run_dir} exists and is not a folder")
        if any(run_dir.iterdir()):
            raise SignoffError(f"run dir {run_dir} is not empty: use a fresh folder for every run")
    run_dir.mkdir(parents=True, exist_ok=True)
    return run_dir


def _python_exe() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise SignoffError("PYTHON_EXE is not set: the kit's runners need it")
    if not Path(exe).is_file():
        raise SignoffError(f"PYTHON_EXE {exe} does not exist")
    return exe


def run_tool(cmd: list[str], cwd: Path, timeout_s: float, log: Path) -> tuple[int | None, str]:
    """Run a kit tool in its own process group; returns (exit code or None on
    time-out, combined output). The output is also written to `log`."""
    proc = subprocess.Popen(cmd, cwd=str(cwd), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, start_new_session=True)
    try:
        out, _ = proc.communicate(timeout=timeout_s)
        rc: int | None = proc.returncode
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)  # the group of the process started here
        out, _ = proc.communicate()
        rc = None
    log.write_text(out or "")
    return rc, out or ""


def top_cell_of(gds: Path) -> str:
    ly = db.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise SignoffError(f"{gds}: {len(tops)} top cells; name one with topcell=")
    return tops[0].name


# ---------------------------------------------------------------------------
# reading the kit's decks for the not-run list

def _deck_rule_names(deck: Path) -> list[str]:
    """Rule names a kit DRC deck reports, as the deck's own text gives them
    (a name built in a loop keeps its loop variable as 'n' or '*')."""
    try:
        text = deck.read_text()
    except OSError as e:
        raise SignoffError(f"cannot read the kit deck {deck}: {e}") from e
    names = re.findall(r"Executing rule ([^'\"]+)['\"]", text)
    names += re.findall(r"\.output\(\s*['\"]([^'\"]+)['\"]", text)
    out = []
    for n in names:
        n = re.sub(r"#\{(met_no|metalfiller_no)\}", "n", n.strip())
        n = re.sub(r"#\{[^}]*\}", "*", n)
        if n not in out:
            out.append(n)
    if not out:
        raise SignoffError(f"no rule names found in the kit deck {deck}")
    return out


def not_run_section(drc_dir: Path, extra_rules: bool, antenna: bool) -> list[dict]:
    decks = drc_dir / "rule_decks"
    out = [{
        "deck": "density",
        "rules": ", ".join(_deck_rule_names(decks / "density.drc")),
        "why": ("density and fill rules: run with --no_density, not run on a block; "
                "density and fill are judged on a finished, filled tile"),
    }]
    if not antenna:
        out.append({"deck": "antenna", "rules": ", ".join(_deck_rule_names(decks / "antenna.drc")),
                    "why": "antenna deck not requested in this run (antenna=False)"})
    if not extra_rules:
        n = len(_deck_rule_names(decks / "sg13g2_maximal.drc"))
        out.append({"deck": "sg13g2_maximal", "rules": f"the extra rule deck ({n} rule names)",
                    "why": "extra rules switched off in this run (extra_rules=False)"})
    return out


def chip_level_rules_run(rules_run: list[str]) -> list[dict]:
    out = []
    for pattern, why in CHIP_LEVEL_FAMILIES.items():
        hit = [r for r in rules_run if re.match(pattern, r)]
        if hit:
            out.append({"rules": ", ".join(hit), "why": why})
    return out


# ---------------------------------------------------------------------------
# verdict reader

def read_lyrdb(path: Path) -> dict:
    """Violations per rule from a KLayout report database. Raises SignoffError
    when the file is missing, does not parse or lists no rule at all."""
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"DRC report {path} is missing")
    r = rdb.ReportDatabase("drc")
    try:
        r.load(str(path))
    except Exception as e:  # noqa: BLE001  klayout raises RuntimeError
        raise SignoffError(f"DRC report {path} does not parse: {e}") from e
    cats = {c.rdb_id(): c for c in r.each_category()}
    names = sorted({c.name() for c in cats.values()})
    if not names:
        raise SignoffError(f"DRC report {path} lists no rules: the run did not check anything")
    # the kit runs some rules in both its main and its full deck, and the merged
    # report then holds the same marker twice: count each marker once
    seen: set[tuple[str, str]] = set()
    violations: dict[str, int] = {}
    for item in r.each_item():
        cat = cats.get(item.category_id())
        name = cat.name() if cat else f"category#{item.category_id()}"
        key = (name, ";".join(str(v) for v in item.each_value()))
        if key in seen:
            continue
        seen.add(key)
        violations[name] = violations.get(name, 0) + 1
    return {"topcell": r.top_cell_name, "rules_run": names,
            "violations": dict(sorted(violations.items())), "total": sum(violations.values())}


def _check_logs(run_dir: Path, stem: str, topcell: str, decks: list[str], tool_out: str,
                executed: set | None = None) -> list[str]:
    """Reasons the run logs do not show a finished run (empty list: finished).
    Rule names the deck logs say were executed are added to `executed`."""
    problems = []
    runner_logs = sorted(run_dir.glob("drc_run_*.log"))
    text = runner_logs[-1].read_text(errors="replace") if runner_logs else tool_out
    for deck in decks:
        log = run_dir / f"{stem}_{topcell}_{deck}.log"
        if not log.is_file():
            problems.append(f"deck log {log.name} missing")
            continue
        dtext = log.read_text(errors="replace")
        # the antenna deck writes no completion line of its own; the runner logs
        # "Completed running Antenna checks." once its KLayout process exited 0
        if not (re.search(r"KLayout DRC run for .* completed in", dtext)
                or (deck != "main" and f"Completed running {deck.capitalize()} checks." in text)):
            problems.append(f"deck log {log.name} has no completion line")
        if executed is not None:
            executed.update(re.findall(r"Executing rule (\S+)", dtext))
    if "Total DRC Run time" not in text:
        problems.append("runner log has no 'Total DRC Run time' line: the run did not finish")
    if "DRC Check Passed" not in text and "Violated rules are" not in text:
        problems.append("runner log has neither a pass line nor a list of violated rules")
    # error lines other than the violation summary (e.g. a deck report the runner
    # could not merge and skipped) make the run unreliable
    for ln in text.splitlines():
        if re.search(r"\|\s*(ERROR|CRITICAL)\s*\|", ln) and not re.search(
                r"=====|DRC Check Failed|Violated rules are", ln):
            problems.append(f"runner log error: {ln.split('|', 2)[-1].strip()}")
    return problems


def judge_drc_run(run_dir, gds, topcell: str, exit_code: int | None, tool_out: str = "",
                  extra_rules: bool = True, antenna: bool = False) -> dict:
    """Read a finished kit DRC run folder and decide. Returns the report fields
    violations, total, rules_run, lyrdb, chip_level_rules_run_on_block, reasons
    (empty reasons and total 0: pass) and undecided (the reasons that mean
    the run cannot be judged: every reason but the violation count)."""
    run_dir, gds = Path(run_dir), Path(gds)
    res: dict = {"violations": {}, "total": None, "rules_run": [], "lyrdb": None,
                 "chip_level_rules_run_on_block": [], "reasons": [], "undecided": []}
    reasons = res["reasons"]
    counted = None
    try:
        if exit_code is None:
            raise SignoffError("kit DRC did not finish (timed out or was not run)")
        decks = ["main"] + (["antenna"] if antenna else []) + (["sg13g2_maximal"] if extra_rules else [])
        executed: set = set()
        # the kit names its logs and report after the layout file stem
        reasons += _check_logs(run_dir, gds.stem, topcell, decks, tool_out, executed)
        lyrdbs = sorted(run_dir.glob("*.lyrdb"))
        if len(lyrdbs) != 1:
            raise SignoffError(f"expected one .lyrdb in {run_dir}, found {len(lyrdbs)}")
        res["lyrdb"] = str(lyrdbs[0])
        got = read_lyrdb(lyrdbs[0])
        res["violations"], res["total"] = got["violations"], got["total"]
        # rules in the report, and rules the deck logs name as executed (a rule
        # that writes only when it fires, such as MIM.gR, is only in the log)
        res["rules_run"] = sorted(set(got["rules_run"]) | executed)
        if got["topcell"] != topcell:
            reasons.append(f"report is for cell {got['topcell']!r}, not {topcell!r}")
        res["chip_level_rules_run_on_block"] = chip_level_rules_run(res["rules_run"])
        if got["total"]:
            counted = (f"{got['total']} violation(s) of {len(got['violations'])} rule(s): "
                       + ", ".join(f"{k} {v}" for k, v in got["violations"].items()))
            reasons.append(counted)
            if exit_code != 1:
                reasons.append(f"kit DRC exit code {exit_code} with violations (expected 1)")
        elif exit_code != 0:
            reasons.append(f"kit DRC exit code {exit_code} with an empty report: the run failed")
    except SignoffError as e:
        reasons.append(str(e))
    except Exception as e:  # noqa: BLE001  a crash of the reader is a failure too
        reasons.append(f"DRC reader crashed: {type(e).__name__}: {e}")
    res["undecided"] = [r for r in reasons if r is not counted]
    return res


def drc_cause(rep: dict) -> dict:
    """Why a DRC report failed (module docstring): {"kind": "clean" |
    "violations" | "undecided", "rules": [rule names with a violation],
    "text"}. A report without its undecided list, total or verdict, or whose
    fields disagree, is undecided."""
    und = rep.get("undecided")
    total, viol, verdict = rep.get("total"), rep.get("violations"), rep.get("verdict")
    if not isinstance(und, list):
        return {"kind": "undecided", "rules": [], "text": "undecided: the report has no undecided list"}
    if und:
        return {"kind": "undecided", "rules": [], "text": "undecided: " + "; ".join(map(str, und))}
    if not isinstance(total, int) or isinstance(total, bool) or not isinstance(viol, dict):
        return {"kind": "undecided", "rules": [], "text": "undecided: no violation count in the report"}
    if total != sum(viol.values()):
        return {"kind": "undecided", "rules": [],
                "text": f"undecided: total {total} is not the sum of the rules' counts"}
    if total == 0:
        if verdict != "pass":
            return {"kind": "undecided", "rules": [], "text": "undecided: no violation, yet no pass"}
        return {"kind": "clean", "rules": [], "text": "clean: no violation"}
    rules = sorted(k for k, v in viol.items() if v)
    return {"kind": "violations", "rules": rules,
            "text": "violations: " + ", ".join(f"{k} {viol[k]}" for k in rules)}


def run_drc(gds, run_dir, topcell=None, extra_rules=True, antenna=False,
            timeout_s: float = DEFAULT_TIMEOUT_S) -> dict:
    """Run the kit's DRC on `gds` in the fresh folder `run_dir` and read the
    verdict. Never raises for a failed run: the report says "fail" and why."""
    t0 = time.time()
    gds = Path(gds).resolve()
    report: dict = {
        "tool": "kit KLayout DRC (run_drc.py --mp=1 --density_thr=1 --no_density)",
        "gds": str(gds), "topcell": topcell, "run_dir": str(Path(run_dir).resolve()),
        "extra_rules": extra_rules, "antenna": antenna,
        "violations": {}, "total": None, "rules_run": [], "not_run": [],
        "chip_level_rules_run_on_block": [], "lyrdb": None, "exit_code": None,
        "verdict": "fail", "reasons": [], "undecided": [], "cause": None, "runtime_s": None,
    }
    reasons, undecided = report["reasons"], report["undecided"]
    try:
        run_dir = _fresh_dir(Path(run_dir)).resolve()
        kit = get_kit()
        if not kit.run_drc.is_file():
            raise SignoffError(f"kit DRC runner {kit.run_drc} missing")
        report["not_run"] = not_run_section(kit.run_drc.parent, extra_rules, antenna)
        if not gds.is_file():
            raise SignoffError(f"layout {gds} does not exist")
        if topcell is None:
            topcell = top_cell_of(gds)
        report["topcell"] = topcell
        cmd = [_python_exe(), str(kit.run_drc), f"--path={gds}", f"--run_dir={run_dir}",
               "--mp=1", "--density_thr=1", "--no_density", f"--topcell={topcell}"]
        if not extra_rules:
            cmd.append("--disable_extra_rules")
        if antenna:
            cmd.append("--antenna")
        report["command"] = " ".join(cmd)
        rc, out = run_tool(cmd, run_dir, timeout_s, run_dir / "zg_drc_tool.out")
        report["exit_code"] = rc
        if rc is None:
            raise SignoffError(f"kit DRC timed out after {timeout_s} s")
        got = judge_drc_run(run_dir, gds, topcell, rc, out, extra_rules, antenna)
        reasons += got.pop("reasons")
        undecided += got.pop("undecided")
        report.update(got)
    except SignoffError as e:
        reasons.append(str(e))
        undecided.append(str(e))
    except Exception as e:  # noqa: BLE001  a crash of the wrapper is a failure too
        reasons.append(f"DRC sign-off crashed: {type(e).__name__}: {e}")
        undecided.append(f"DRC sign-off crashed: {type(e).__name__}: {e}")
    report["verdict"] = "pass" if not reasons and report["total"] == 0 else "fail"
    report["cause"] = drc_cause(report)
    report["runtime_s"] = round(time.time() - t0, 2)
    return report


def text_report(rep: dict) -> str:
    lines = [f"DRC sign-off of {rep['topcell']} ({rep['gds']})",
             f"tool: {rep['tool']}; extra rules: {rep['extra_rules']}; antenna deck: {rep['antenna']}",
             f"verdict: {rep['verdict'].upper()}; violations: {rep['total']}; "
             f"rules in report: {len(rep['rules_run'])}; run time {rep['runtime_s']} s",
             f"cause: {(rep.get('cause') or {}).get('text')}"]
    for rule, n in rep["violations"].items():
        lines.append(f"  {rule}: {n}")
    for r in rep["reasons"]:
        lines.append(f"reason: {r}")
    lines.append("Not run:")
    for nr in rep["not_run"]:
        lines.append(f"  [{nr['deck']}] {nr['rules']}\n    why: {nr['why']}")
    if rep["chip_level_rules_run_on_block"]:
        lines.append("Run on the block, though they hold for a finished chip:")
        for c in rep["chip_level_rules_run_on_block"]:
            lines.append(f"  {c['rules']}\n    {c['why']}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m ziguard.signoff.drc",
                                 description="Kit DRC sign-off of one layout")
    ap.add_argument("gds")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--out", required=True, help="JSON report path")
    ap.add_argument("--topcell")
    ap.add_argument("--no-extra-rules", action="store_true")
    ap.add_argument("--antenna", action="store_true")
    ap.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT_S)
    a = ap.parse_args(argv)
    rep = run_drc(a.gds, a.run_dir, topcell=a.topcell, extra_rules=not a.no_extra_rules,
                  antenna=a.antenna, timeout_s=a.timeout)
    return write_report(rep, Path(a.out), text_report(rep))


def write_report(rep: dict, out: Path, txt: str) -> int:
    """A sign-off CLI's ending: the JSON report, its text beside it and on
    stdout; exit code 0 only for a pass."""
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rep, indent=1))
    out.with_suffix(".txt").write_text(txt)
    sys.stdout.write(txt)
    return 0 if rep["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
