"""The one place that knows the pytest-xdist worker: every DRC, LVS, extraction and ngspice
run made in a fixed folder goes under run_dir(...) = build/run/<worker>/..., so two test
workers never run in, or read from, the same folder. Outside pytest-xdist the worker is
"main". Caches that workers share on purpose under a file lock (build/cache, build/cells,
build/char/cache, build/test_struct, build/block, build/compare/pex) are not run folders.
"""
from __future__ import annotations

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def worker() -> str:
    """The pytest-xdist worker id (gw0, gw1, ...), or "main" outside a worker."""
    return os.environ.get("PYTEST_XDIST_WORKER") or "main"


def run_dir(*parts: str | Path) -> Path:
    """<repo>/build/run/<worker>/<parts> (not created here: the runners make their folders)."""
    return ROOT.joinpath("build", "run", worker(), *map(str, parts))
