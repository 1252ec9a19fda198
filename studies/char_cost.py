"""Benchmark (not a test): characterization cost of a fixed set of cells at tt with every
constraint copy simulated from t = 0 (the former method) and with copies started from a
saved prefix state (bolide's method), in the same run, one cell-corner at a time on one
core. Prints per cell: ngspice CPU seconds (children of this process), ngspice decks,
time points (ngspice's "No. of Data Rows", summed over the decks), and the ratios new/old;
and whether the two tables agree within the regeneration check's tolerances.

    taskset -c 0 .venv/bin/python studies/char_cost.py [CELL ...]

No cache is read or written; runs go to build/study/char_cost/.
"""
from __future__ import annotations

import re
import resource
import shutil
import sys
from pathlib import Path

from bolide.cells import NAMES
from bolide.errors import BolideError
from bolide.liberty import diff
from bolide.liberty.char import characterize
from bolide.liberty.parse import parse
from bolide.liberty.pincap import missing_caps
from bolide.liberty.run import cell_area, extracted
from bolide.liberty.writer import library

CELLS = ["celem2_1", "hpst_latch_1", "tspc_dff_1", "tspc_div2_1", "dmp23_1"]
OUT = Path(__file__).resolve().parents[1] / "build" / "study" / "char_cost"


def _cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _counts(wd: Path) -> tuple[int, int]:
    logs = list(wd.rglob("*.log"))
    rows = sum(int(m.group(1)) for f in logs for m in re.finditer(r"No\. of Data Rows : (\d+)", f.read_text()))
    return len(logs), rows


def one(cell: str, saved: bool) -> tuple[float, int, int, dict]:
    wd = OUT / f"{cell}_{'saved' if saved else 'full'}"
    shutil.rmtree(wd, ignore_errors=True)
    c0 = _cpu()
    net = extracted(cell)
    d = characterize(cell, net, "tt", wd, None, saved_state=saved)
    d["caps"].update(missing_caps(d, net, wd))   # as `bolide lib` does (dmp23_1's MC)
    decks, rows = _counts(wd)
    return _cpu() - c0, decks, rows, d


def main(cells: list[str]) -> int:
    for c in cells:
        if c not in NAMES:
            print(f"char_cost: unknown cell {c!r}", file=sys.stderr)
            return 2
    print(f"{'cell':<16}{'CPU s old':>10}{'new':>8}{'ratio':>7}{'decks old':>11}{'new':>6}"
          f"{'points old':>12}{'new':>9}{'ratio':>7}  tables")
    for c in cells:
        try:
            old, new = one(c, False), one(c, True)
        except BolideError as e:
            print(f"char_cost: {c}: {e}", file=sys.stderr)
            return 2
        libs = [parse(library("tt", [x[3]], {c: cell_area(c)})) for x in (old, new)]
        bad = diff.differences(*libs)
        print(f"{c:<16}{old[0]:>10.1f}{new[0]:>8.1f}{new[0] / old[0]:>7.2f}{old[1]:>11}{new[1]:>6}"
              f"{old[2]:>12}{new[2]:>9}{new[2] / old[2]:>7.2f}  "
              f"{'agree' if not bad else f'{len(bad)} differ, first: {bad[0]}'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or CELLS))
