"""`bolide lib`: extract every cell with Magic, characterize it at each corner in a
process pool (cache under build/char/cache, runs under build/run/<worker>/char), write one
Liberty file per corner."""
from __future__ import annotations

import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from bolide import cells
from bolide.errors import BolideError
from bolide.liberty.char import LIB_CORNERS, characterize
from bolide.liberty.pincap import missing_caps
from bolide.liberty.writer import lib_filename, library
from bolide.workdirs import run_dir

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
CHAR_DIR = BUILD / "char"          # the characterization cache (CHAR_DIR/cache), shared by the workers
CHAR_RUNS = run_dir("char")        # extractions and ngspice runs: one folder per pytest-xdist worker
LEF_DIR = ROOT / "lib" / "lef"
# measured cost order, costliest first (one core per (cell, corner), `bolide lib --corner
# all --jobs 4` on 4 cores, characterizer of commit cdaf406, saved prefix states): dmp23_1
# 134-156 s, tmr 114-121, quatro_cc 90-95, hpst 75-106, quatro 86-90, ferst 79-83, dice
# 73-77, tspc_dff 44-53, tspc_div2r 37-40, tspc_div2 23-26; the pool and CI's two workers
# finish together
_HEAVY = ["dmp23_1", "tmr_latch_1", "quatro_cc_latch_1", "quatro_latch_1", "hpst_latch_1", "ferst_latch_1",
          "dice_latch_1", "tspc_dff_1", "tspc_div2r_1", "tspc_div2_1"]


def heaviest_first(names) -> list[str]:
    return sorted(names, key=lambda n: _HEAVY.index(n) if n in _HEAVY else len(_HEAVY))


def cell_area(cell: str) -> float:
    lef = LEF_DIR / f"{cell}.lef"
    if not lef.exists():
        raise BolideError(f"no LEF {lef} (run `bolide build --lib lib/lef`)")
    m = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef.read_text())
    if not m:
        raise BolideError(f"no SIZE in {lef}")
    return round(float(m.group(1)) * float(m.group(2)), 4)


def extracted(cell: str, cells_dir: Path = BUILD / "cells") -> Path:
    """Magic netlist of the cell as its sources draw it now: written to build/cells first
    (from the cell cache when the sources are unchanged), never a GDS left there by an
    older source state."""
    from bolide.cli import write_cell
    from bolide.extract import extract_magic
    write_cell(cell, cells_dir)
    return extract_magic(cells_dir / f"{cell}.gds", cell, CHAR_RUNS / "extract" / cell)


def characterize_one(cell: str, corner: str, workdir: Path) -> dict:
    """One cell at one corner, extracted into `workdir` (no other run shares that folder)
    and characterized with the shared cache; CI regenerates the library this way, one
    (cell, corner) per test, so both workers stay busy without oversubscribing."""
    from bolide.cli import write_cell
    from bolide.extract import extract_magic
    views = Path(workdir) / "views"
    write_cell(cell, views)             # from the cell cache when this run already drew it
    net = extract_magic(views / f"{cell}.gds", cell, Path(workdir) / "extract")
    d, _ = _job(cell, str(net), corner)
    return d


def _job(cell: str, net: str, corner: str) -> tuple[dict, float]:
    t0 = time.time()
    d = characterize(cell, Path(net), corner, CHAR_RUNS / "work", CHAR_DIR / "cache")
    d["caps"].update(missing_caps(d, Path(net), CHAR_RUNS / "work"))
    return d, time.time() - t0


def run(corners: list[str], names: list[str], jobs: int, out: Path, log=print) -> dict:
    for c in corners:
        if c not in LIB_CORNERS:
            raise BolideError(f"unknown corner {c!r}; known: tt, ss, ff, all")
    for n in names:
        cells.plan(n)  # unknown cell -> BolideError
    t0 = time.time()
    nets = {n: extracted(n) for n in names}
    areas = {n: cell_area(n) for n in names}
    log(f"extracted {len(names)} cells with Magic in {time.time() - t0:.1f} s")
    tasks = [(n, c) for c in corners for n in names]
    # corner by corner (a library is written as soon as its corner is complete),
    # heaviest cells first within a corner
    order = heaviest_first(names)
    tasks.sort(key=lambda t: (corners.index(t[1]), order.index(t[0])))
    results: dict[tuple[str, str], dict] = {}
    written: dict[str, Path] = {}
    failed: list[str] = []
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(_job, n, str(nets[n]), c): (n, c) for n, c in tasks}
        for k, f in enumerate(as_completed(futs), 1):
            n, c = futs[f]
            try:
                d, dt = f.result()
            except Exception as e:  # go on with the others; report all failures at the end
                failed.append(f"{n} {c}: {' '.join(str(e).split())}")
                log(f"  [{k:>2}/{len(tasks)}] {n:<15} {c}  FAILED: {failed[-1]}")
                continue
            results[(n, c)] = d
            log(f"  [{k:>2}/{len(tasks)}] {n:<15} {c}  {dt:6.1f} s{'  (cached)' if d['cached'] else ''}")
            if c not in written and all((m, c) in results for m in names):
                out.mkdir(parents=True, exist_ok=True)
                p = out / lib_filename(c)
                p.write_text(library(c, [results[(m, c)] for m in names], areas))
                written[c] = p
                log(f"  wrote {p} ({time.time() - t0:.0f} s)")
    if failed:
        raise BolideError(f"{len(failed)} characterizations failed: {'; '.join(failed)}")
    wall = time.time() - t0
    log(f"{'corner':<8}{'file':<32}{'cells':>6}{'kB':>8}")
    for c, p in written.items():
        log(f"{c:<8}{p.name:<32}{len(names):>6}{p.stat().st_size / 1024:>8.1f}")
    log(f"wall time {wall:.1f} s with {jobs} jobs")
    return {"files": written, "wall": wall, "results": results}


def main_args(a) -> None:
    corners = list(LIB_CORNERS) if a.corner == "all" else [a.corner]
    names = a.cells or list(cells.NAMES)
    jobs = max(1, min(a.jobs, os.cpu_count() or 1))
    run(corners, names, jobs, Path(a.out), log=lambda s: print(s, flush=True))
    sys.stdout.flush()
