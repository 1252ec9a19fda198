"""reports/porosity.md: what each cell leaves the block router, from the committed LEF.

Per cell: Metal2 and Metal3 area, blocked Metal2/Metal3 tracks, and per pin its landings
and access tracks (bolide/checks/porosity.py says how each is counted); the kit's
sg13g2_dlhq_1 and sg13g2_dfrbp_1 from the kit LEF as the reference. A `--before` LEF
(the views of an earlier commit) adds its figures beside today's. The block's router
times come from the last dense-block run's logs (build/block)."""
from __future__ import annotations

import re
from pathlib import Path

from .. import cells
from ..checks import porosity as P
from ..errors import BolideError
from ..tech import STDCELL_LEF, TRACKS, kit_file

ROOT = Path(__file__).resolve().parents[2]
KIT_REFS = ("sg13g2_dlhq_1", "sg13g2_dfrbp_1")


def _pins(acc: dict) -> str:
    return ", ".join(f"{p} {n}/{t}" for p, (n, t) in acc.items())


def _row(name: str, r: dict, width: float) -> str:
    m2b, m2t = r["m2_blocked"]
    m3b, m3t = r["m3_blocked"]
    worst = min((max(n, t) for n, t in r["access"].values()), default=0)
    return (f"| {name} | {width:.2f} | {r['m2_area']:.2f} | {r['m3_area']:.2f} | {m2b}/{m2t} | {m3b}/{m3t} "
            f"| {worst} | {_pins(r['access'])} |")


def table(lef_text: str, names) -> list[str]:
    rows = []
    for n in names:
        mac = P.read_macro(lef_text, n)
        rows.append(_row(n, P.cell_table(lef_text, n), mac["width"] / 1000))
    return rows


def pin_access_seconds(name: str, lef: Path | None) -> str:
    """TritonRoute's pin access of one cell at 14 placements on the kit's tracks, one thread
    (bolide/block/pin_access.tcl): seconds, or 'no access' if the router finds none."""
    import os
    import subprocess
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
    if not platform.is_dir():
        raise BolideError(f"ORFS platform not found: {platform} (set FLOW_HOME)")
    env = {**os.environ, "PLATFORM_DIR": str(platform), "CELL_LEF": str(lef or ""), "MASTER": name,
           "TRACKS_TCL": str(ROOT / "flow" / "block" / "kit_tracks.tcl"), "KIT_TRACKS": str(kit_file(TRACKS))}
    p = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "bolide" / "block" / "pin_access.tcl")],
                       env=env, capture_output=True, text=True)
    if "DRT-0073" in p.stdout:
        return "no access"
    m = re.search(r"^PA \S+ instances \d+ seconds (\S+)", p.stdout, re.M)
    if not m:
        raise BolideError(f"pin access of {name} failed: {(p.stdout + p.stderr).strip().splitlines()[-1:]}")
    return f"{float(m.group(1)):.1f}"


def pin_access_table(lef_dir: Path, before: Path | None, jobs: int) -> list[str]:
    from concurrent.futures import ThreadPoolExecutor
    names = list(cells.NAMES) + list(KIT_REFS)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        now = dict(zip(names, pool.map(lambda n: pin_access_seconds(n, None if n in KIT_REFS else lef_dir / f"{n}.lef"), names)))
        old = dict(zip(cells.NAMES, pool.map(lambda n: pin_access_seconds(n, before), cells.NAMES))) if before else {}
    rows = ["| cell | pin access s, today | before |", "|---|---:|---:|"]
    rows += [f"| {n} | {now[n]} | {old.get(n, '')} |" for n in names]
    return rows


def pin_access_times(log_dir: Path) -> list[str]:
    """The router's pin-access steps of a block run: unique instances, CPU and wall time."""
    out = []
    for step, log in (("global route", "5_1_grt.log"), ("detailed route", "5_2_route.log")):
        f = log_dir / log
        if not f.is_file():
            continue
        text = f.read_text()
        uniq = re.search(r"DRT-0164\] Number of unique instances = (\d+)", text)
        t = re.search(r"DRT-0166\] Complete pin access\.\n.*?cpu time = ([\d:]+), elapsed time = ([\d:]+)", text)
        viol = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)
        if uniq and t:
            out.append(f"| {step} | {uniq.group(1)} | {t.group(1)} | {t.group(2)} "
                       f"| {viol[-1] if viol else ''} |")
    return out


def short_pins(lef_text: str, names=None) -> str:
    """'N of M signal pins': pins with fewer than two access points."""
    n = m = 0
    for name in names or cells.NAMES:
        for lnd, trk in P.cell_table(lef_text, name)["access"].values():
            m += 1
            n += max(lnd, trk) < 2
    return f"{n} of {m} signal pins"


HEAD = ["| cell | width um | Metal2 um2 | Metal3 um2 | Metal2 tracks blocked | Metal3 tracks blocked "
        "| fewest access points | pin landings/access tracks |",
        "|---|---:|---:|---:|---:|---:|---:|---|"]


def write(out: Path, lef_dir: Path, before: Path | None = None, block_logs: Path | None = None,
          before_logs: Path | None = None, pin_access_jobs: int = 0) -> str:
    text = "".join((lef_dir / f"{n}.lef").read_text() for n in cells.NAMES)
    kit = kit_file(STDCELL_LEF).read_text()
    lines = ["# Porosity and pin access", "",
             "What each cell leaves the block router, read from the committed LEF (lib/lef) as the "
             "router reads it (`bolide porosity`; counting rules in bolide/checks/porosity.py). "
             "Tracks are the kit's (tracks.info, as the project's blocks lay them): Metal2 vertical on "
             "the 0.48 um site pitch, Metal3 horizontal on 0.42 um, a ninth of the row, so every "
             "placement of a cell meets them at the same place. "
             "Landings: Via1 positions on the pin, one cut pitch (0.41 um) apart, clear of every other "
             "net; access tracks: Metal2 tracks that reach the pin by such a Via1 or by the pin's own "
             "Metal2, at the worst offset (the router jogs to a landing off its track). A pin's access "
             "points are the larger of the two; the target is two on every pin "
             f"({short_pins(text)} short today).", "",
             "## Today (lib/lef)", ""] + HEAD + table(text, cells.NAMES) + [""]
    lines += ["## Kit reference (sg13g2_stdcell LEF)", ""] + HEAD + table(kit, KIT_REFS) + [""]
    if before is not None:
        bt = before.read_text()
        lines += [f"## Before ({before.stem}: each pin one labelled Metal1 piece, the rest OBS)", ""] + HEAD + \
                 table(bt, [n for n in cells.NAMES if f"MACRO {n}\n" in bt]) + [""]
    for title, logs in ((f"the dense block, {block_logs}", block_logs),
                        (f"the dense block, {before_logs}", before_logs)):
        if logs is not None:
            rows = pin_access_times(logs)
            if rows:
                lines += [f"## Router on {title}", "",
                          "| step | unique instances | pin access CPU | pin access wall | violations at end |",
                          "|---|---:|---:|---:|---:|"] + rows + [""]
    if pin_access_jobs:
        lines += ["## Pin access per cell (`bolide porosity --pin-access N`)", "",
                  "TritonRoute's `pin_access` on one thread, the cell placed 7 times in an N and 7 times "
                  "in an FS row on the kit's tracks (14 instances, 2 of them unique; "
                  "bolide/block/pin_access.tcl); seconds.", ""]
        lines += pin_access_table(lef_dir, before, pin_access_jobs) + [""]
    out.write_text("\n".join(lines))
    return "\n".join(lines)
