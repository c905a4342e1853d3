"""Run one make stage's command, saying what it does and how long it took.

    python3 -m ziguard.stage "kit DRC" -- python3 -m ziguard.signoff.drc ...

Prints `== <what>: <command>` before and `== <what>: done in <s> s` (or
`FAILED (exit <n>) after <s> s`) after, and exits with the command's own
status, so a failing command still fails the recipe. A command that cannot
be started is a failure (exit 127), never a pass.
"""
from __future__ import annotations

import shlex
import subprocess
import sys
import time


def run(what: str, cmd: list[str]) -> int:
    if not cmd:
        print(f"== {what}: FAILED: no command given", file=sys.stderr, flush=True)
        return 2
    print(f"== {what}: {shlex.join(cmd)}", flush=True)
    t0 = time.monotonic()
    try:
        rc = subprocess.call(cmd)
    except OSError as e:
        print(f"== {what}: FAILED: cannot start {cmd[0]}: {e}", file=sys.stderr, flush=True)
        return 127
    dt = time.monotonic() - t0
    if rc == 0:
        print(f"== {what}: done in {dt:.1f} s", flush=True)
    else:
        print(f"== {what}: FAILED (exit {rc}) after {dt:.1f} s", file=sys.stderr, flush=True)
    # a signal kills the child with a negative code: keep it a failure
    return rc if 0 <= rc < 256 else 128 + (-rc if rc < 0 else 1)


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 2 or argv[1] != "--":
        print('usage: python3 -m ziguard.stage "what" -- command [args...]', file=sys.stderr)
        return 2
    return run(argv[0], argv[2:])


if __name__ == "__main__":
    sys.exit(main())
