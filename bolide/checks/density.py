"""Density of the die: the kit's filler, then the kit DRC *with* density (issue 8).

    python -m bolide.checks.density [--gds build/chip/bolide_die.gds] [--top bolide_die]
                                    [--out build/chip_density] [--threads 3]   (make chip-density)

1. The kit's own tech/scripts/filler.py, run where it lies with the `klayout` binary in batch
   mode (it runs the kit's sg13g2_filler_{ActGatP,Metal,TopMetal}.lym macros, which find
   themselves through $PDK_ROOT/$PDK): Activ/GatPoly, Metal1-5 and TopMetal1/2 fill (X/22)
   inside the seal ring, written to OUT/<name>_filled.gds.
2. The kit DRC of the filled die, deep, every table the kit runs by default plus density.
Nothing is waived or switched off; the filler's output is not edited.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from bolide.checks.drc import DrcResult, run_drc
from bolide.errors import BolideError
from bolide.kit import KIT_NAME, get_kit

ROOT = Path(__file__).resolve().parents[2]


@dataclass
class DensityRun:
    filled: Path
    fill_seconds: float
    drc: DrcResult
    densities: dict[str, str]     # layer -> the density line the kit deck logged


def fill(gds: Path, out: Path, timeout: float = 3600) -> float:
    """Run the kit filler on ``gds`` into ``out``; returns the seconds it took."""
    kit = get_kit()
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise BolideError(f"layout file not found: {gds} (build it with `bolide chip --no-checks`)")
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)              # never report an old fill
    kpath = kit.klayout_dir
    script = kpath / "tech" / "scripts" / "filler.py"
    if not script.is_file():
        raise BolideError(f"kit filler script not found: {script}")
    # The script reads $PDK_ROOT/$PDK for its macros; the shell here has PDK=sky130A.
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root), PDK=KIT_NAME, KLAYOUT_PATH=str(kpath))
    cmd = ["klayout", "-n", "sg13g2", "-zz", "-r", str(script), "-rd", f"output_file={out}", str(gds)]
    log = out.with_suffix(".filler.log")
    t0 = time.monotonic()
    try:
        with open(log, "w") as fh:
            p = subprocess.run(cmd, env=env, stdout=fh, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise BolideError("klayout binary not found on PATH (needed for the kit's filler)") from None
    except subprocess.TimeoutExpired:
        raise BolideError(f"kit filler timed out after {timeout} s (log: {log})") from None
    if p.returncode != 0 or not out.is_file():
        raise BolideError(f"kit filler failed (exit {p.returncode}), no {out.name}; see {log}")
    return time.monotonic() - t0


def densities(run_dir: Path) -> dict[str, str]:
    """Global density per layer as the kit density deck logged it ('47.57% [Min = 35.00%, ...]')."""
    out = {}
    for lg in Path(run_dir).glob("*_density.log"):
        for m in re.finditer(r":\s*(\w+)\s+Density %\s*=\s*(.+)$", lg.read_text(errors="replace"), re.M):
            out[m.group(1)] = " ".join(m.group(2).split())
    return out


def run(gds: Path, top: str, out: Path, threads: int = 3) -> DensityRun:
    out = Path(out)
    filled = out / f"{Path(gds).stem}_filled.gds"
    secs = fill(gds, filled)
    r = run_drc(filled, top, out / "drc", run_mode="deep", density=True, threads=threads)
    return DensityRun(filled, secs, r, densities(out / "drc"))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bolide.checks.density",
                                 description="kit filler + kit DRC with density on the die")
    ap.add_argument("--gds", default=str(ROOT / "build" / "chip" / "bolide_die.gds"))
    ap.add_argument("--top", default="bolide_die")
    ap.add_argument("--out", default=str(ROOT / "build" / "chip_density"))
    ap.add_argument("--threads", type=int, default=3)
    a = ap.parse_args(argv)
    try:
        if a.threads < 1:
            raise BolideError(f"--threads must be at least 1, not {a.threads}")
        r = run(Path(a.gds), a.top, Path(a.out), a.threads)
    except BolideError as e:
        print(f"bolide: error: {e}", file=sys.stderr)
        return 2
    print(f"filler: {r.fill_seconds:.0f} s -> {r.filled}")
    for layer, d in r.densities.items():
        print(f"  {layer:10s} {d}")
    d = r.drc
    print(f"kit DRC with density (deep, {a.threads} threads): {d.total} errors, {d.seconds:.0f} s "
          f"(exit {d.returncode}; report {d.report})")
    if d.returncode:   # KLayout's known crash after the last table: see drc._completed_tables
        print("  (run_drc.py exited non-zero after every table had completed; verdict from the per-table reports)")
    for rule, n in sorted(d.errors.items()):
        print(f"  {rule}: {n}")
    print(f"total: {r.fill_seconds + d.seconds:.0f} s")
    return 0 if d.clean else 1


if __name__ == "__main__":
    sys.exit(main())
