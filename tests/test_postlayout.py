"""Post-layout vectors: build each cell, extract it with Magic, run its vectors in ngspice.

Every cell of bolide.cells.NAMES at tt (1.2 V 27 C) and ss (1.08 V 125 C). A failing
cell is a FAIL. Build and extraction go to the worker's run folder
build/run/<worker>/test_post/<cell>/ once per cell and worker process (no other worker
writes there); the test simulates a private copy of the extracted netlist.
One line per test (cell, corner, caps, extract/sim seconds, verdict) is appended to
build/test_post/summary.tsv.
"""
from __future__ import annotations

import shutil
import time
from pathlib import Path

import pytest

from bolide.cells import NAMES
from bolide.cli import write_cell
from bolide.extract import extract_magic, parasitic_caps, repaired_ports
from bolide.sim.spice import run_vectors
from bolide.workdirs import run_dir

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "build" / "test_post"   # summary.tsv, one line per test of every worker
RUNS = run_dir("test_post")          # builds and Magic extractions of this worker
_done: dict[str, tuple[Path, float]] = {}  # cell -> (netlist, build+extract seconds)


def _extracted(cell: str) -> tuple[Path, float]:
    if cell in _done:
        return _done[cell]
    out = RUNS / cell
    t0 = time.time()
    write_cell(cell, out)
    net = extract_magic(out / f"{cell}.gds", cell, out / "magic")
    _done[cell] = (net, time.time() - t0)
    return _done[cell]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", NAMES)
def test_postlayout_vectors(cell, corner, tmp_path):
    net, t_ext = _extracted(cell)
    local = tmp_path / net.name
    shutil.copyfile(net, local)
    fixed = repaired_ports(net.parent, cell)
    ncap = parasitic_caps(local)
    assert ncap > 0, "Magic wrote no parasitic capacitors"
    res = run_vectors(cell, local, corner, workdir=tmp_path / "sim")
    POST.mkdir(parents=True, exist_ok=True)
    with open(POST / "summary.tsv", "a") as f:
        f.write(f"{cell}\t{corner}\tcaps={ncap}\tbuild+extract={t_ext:.2f}s\t"
                f"sim={res.runtime_s:.2f}s\tports_made={','.join(fixed) or '-'}\t"
                f"{'PASS' if res.passed else 'FAIL'}\n")
    assert res.passed, res.table() + f"\n{res.error}\n" + res.log[-2000:]
