"""Load a planted copy of a product module (a deliberate test bug written to a
file by a test) under a name of its own, without leaving it in sys.modules."""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path


def load_copy(path: Path, name: str):
    """The module in file `path`, imported as `name` (a sub-name of the
    package it copies, so its relative imports resolve)."""
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    try:
        spec.loader.exec_module(mod)
    finally:
        del sys.modules[name]
    return mod
