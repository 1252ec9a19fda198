"""Stage times: at the end of every run, a table of wall time and summed test time per
test module (one module = one CI stage), also written to build/stage_times.md."""
from __future__ import annotations

import os
import time
from pathlib import Path

_STAGES: dict[str, list[float]] = {}   # module -> [first start, last stop, summed seconds, tests]
_T0 = time.time()


def pytest_configure(config):
    """Start time of the run, shared with the xdist workers (they inherit the environment):
    a cache entry made after it was built from source within this run."""
    if not hasattr(config, "workerinput"):
        os.environ.setdefault("BOLIDE_RUN_T0", str(time.time()))


# Modules whose single tests run for minutes go first, so that CI's two workers end on
# the many short tests instead of one waiting for the other's ring or die DRC; a module's
# tests stay together (module fixtures are built once per worker).
FIRST = ["test_structures.py", "test_chip.py", "test_block.py", "test_liberty.py"]
LONGEST = ["test_ring_divides_postlayout"]       # first within its module (the ring: minutes)


def pytest_collection_modifyitems(config, items):
    def rank(item):
        name = item.nodeid.split("::", 1)[0].rsplit("/", 1)[-1]
        first = FIRST.index(name) if name in FIRST else len(FIRST)
        return first, not any(t in item.nodeid for t in LONGEST)
    items.sort(key=rank)          # stable: collection order within a module and among the rest


def pytest_runtest_logreport(report):
    mod = report.nodeid.split("::", 1)[0]
    start = getattr(report, "start", None) or time.time()
    stop = getattr(report, "stop", None) or time.time()
    s = _STAGES.setdefault(mod, [start, stop, 0.0, 0])
    s[0], s[1] = min(s[0], start), max(s[1], stop)
    s[2] += report.duration
    if report.when == "call":
        s[3] += 1


def pytest_terminal_summary(terminalreporter):
    # the counts as a plain closing line, which `make test` prints after the unmet list
    st = terminalreporter.stats
    passed = sum(1 for r in st.get("passed", []) if getattr(r, "when", "call") == "call")
    failed = len(st.get("failed", [])) + len(st.get("error", []))
    res = Path(__file__).resolve().parents[1] / "build" / "test_result.txt"
    res.parent.mkdir(parents=True, exist_ok=True)
    res.write_text(f"tests: {passed} passed, {failed} failed\n")
    if not _STAGES:
        return
    lines = ["| stage (test module) | tests | wall s | summed s |", "|---|---:|---:|---:|"]
    for mod, (a, b, tot, n) in sorted(_STAGES.items(), key=lambda kv: kv[1][0]):
        lines.append(f"| {mod} | {n} | {b - a:.0f} | {tot:.0f} |")
    lines.append(f"| whole run | {sum(s[3] for s in _STAGES.values())} | {time.time() - _T0:.0f} | "
                 f"{sum(s[2] for s in _STAGES.values()):.0f} |")
    text = "\n".join(lines) + "\n"
    terminalreporter.write_sep("=", "stage times")
    terminalreporter.write(text)
    out = Path(__file__).resolve().parents[1] / "build" / "stage_times.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
