"""Run the block (flow/block) through OpenROAD-flow-scripts, then kit DRC and LVS on its GDS.

    python -m bolide.block.flow [--cores N] [--skip-flow]

Everything is written under build/block (ORFS WORK_HOME = build/block/orfs).
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from bolide.errors import BolideError

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "flow" / "block"
OUT = ROOT / "build" / "block"
CELLS = ROOT / "build" / "cells"
DESIGN = "bolide_block"
LIB_FILES = ("bolide_tt_1p20V_25C.lib", "bolide_ss_1p08V_125C.lib", "bolide_ff_1p32V_m40C.lib")


def liberty_dir() -> Path:
    """The one switch: lib/liberty once it holds all three corners, else a placeholder under build/."""
    real = ROOT / "lib" / "liberty"
    if all((real / f).is_file() for f in LIB_FILES):
        return real
    from bolide.block.placeholder_lib import write_all
    print("block: lib/liberty not there yet: using a placeholder Liberty (no timing) under build/block",
          flush=True)
    ph = OUT / "placeholder_lib"
    write_all(CELLS / "bolide.lef", ph)
    return ph


def results() -> Path:
    return OUT / "orfs" / "results" / "ihp-sg13g2" / DESIGN / "base"


def ensure_cells():
    # always: `bolide build` is cached by source hash (well under a second when nothing
    # changed) and rewrites bolide.lef; a GDS rebuilt alone beside an older bolide.lef gave
    # the router pins traced from the old pin shapes (DRT-0073 on dice_latch_1's CLKF)
    print(f"block: building cells into {CELLS}", flush=True)
    subprocess.run([sys.executable, "-m", "bolide.cli", "build", "--out", str(CELLS)], cwd=ROOT,
                   check=True, env={**os.environ, "PYTHONPATH": str(ROOT)})


def run_flow(cores: int) -> float:
    from bolide.block.pinlef import write_block_lef
    ensure_cells()
    write_block_lef(CELLS, OUT / "bolide_block.lef")
    lib = liberty_dir()
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not Path(flow_home, "Makefile").is_file():
        raise BolideError(f"ORFS not found at FLOW_HOME={flow_home}")
    work = OUT / "orfs"
    shutil.rmtree(work, ignore_errors=True)   # ORFS does not track LEF/GDS/Liberty changes: start clean
    work.mkdir(parents=True, exist_ok=True)
    env = {**os.environ, "TMPDIR": "/tmp"}   # yosys-abc hangs with a long TMPDIR (kit-notes)
    cmd = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={BLOCK / 'config.mk'}",
           f"WORK_HOME={work}", f"BOLIDE_ROOT={ROOT}", f"BOLIDE_LIB_DIR={lib}", f"NUM_CORES={cores}"]
    log = OUT / "orfs.log"
    t0 = time.monotonic()
    with open(log, "w") as fh:
        p = subprocess.Popen(cmd, cwd=work, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in p.stdout:
            fh.write(line)
            if line.startswith("Running ") or "ERROR" in line:
                print(f"  [{time.monotonic() - t0:6.0f} s] {line.rstrip()}", flush=True)
        rc = p.wait()
    if rc != 0:
        raise BolideError(f"ORFS failed (exit {rc}); see {log}")
    return time.monotonic() - t0


def write_cdl(out: Path | None = None) -> Path:
    from bolide import cells
    from bolide.block.cdl import to_cdl
    from bolide.kit import get_kit
    cdls = [ROOT / "schematics" / f"{n}.cdl" for n in cells.NAMES] + [get_kit().stdcell_cdl]
    return to_cdl(results() / "6_final.v", cdls, out or OUT / f"{DESIGN}.cdl")


def check(cores: int) -> dict:
    from bolide.checks.drc import run_drc
    from bolide.checks.lvs import run_lvs
    gds = results() / "6_final.gds"
    if not gds.is_file():
        raise BolideError(f"no routed GDS at {gds}: run the flow first")
    cdl = write_cdl()
    print("block: kit DRC (--no_density)", flush=True)
    drc = run_drc(gds, DESIGN, OUT / "drc", [f"--mp={cores}"], run_mode="deep")
    print("block: kit LVS (deep)", flush=True)
    lvs = run_lvs(gds, cdl, DESIGN, OUT / "lvs", deep=True)
    return {"drc": drc, "lvs": lvs, "cdl": cdl}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m bolide.block.flow")
    ap.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", 2)))
    ap.add_argument("--skip-flow", action="store_true", help="only DRC/LVS on the last routed result")
    a = ap.parse_args(argv)
    try:
        t_flow = 0.0 if a.skip_flow else run_flow(a.cores)
        r = check(a.cores)
    except BolideError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    drc, lvs = r["drc"], r["lvs"]
    print(f"\n{'step':<8}{'result':<40}{'seconds':>8}")
    print(f"{'flow':<8}{'routed' if not a.skip_flow else 'skipped':<40}{t_flow:>8.0f}")
    drc_txt = "0 errors" if drc.clean else f"{drc.total} errors: " + ", ".join(f"{k} {v}" for k, v in drc.errors.items())
    print(f"{'DRC':<8}{drc_txt[:40]:<40}{drc.seconds:>8.0f}")
    print(f"{'LVS':<8}{('match' if lvs.match else 'MISMATCH ' + lvs.reason)[:40]:<40}{lvs.seconds:>8.0f}")
    return 0 if drc.clean and lvs.match else 1


if __name__ == "__main__":
    sys.exit(main())
