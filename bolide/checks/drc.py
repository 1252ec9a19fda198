"""Run the kit's KLayout DRC (run_drc.py) and read its report.

The kit deck is run as shipped: no waivers, no disabled rules or tables. By default
``--no_density`` is passed (density is a chip-level check, meaningless on a
cell or a small array); ``density=True`` runs the density table too (the filled die,
bolide/checks/density.py).
"""
from __future__ import annotations

import re
import subprocess
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from bolide.errors import BolideError
from bolide.kit import Kit, get_kit

# Options that would switch rules off or hide violations: refused.
_FORBIDDEN_ARGS = ("--disable_extra_rules", "--no_feol", "--no_beol", "--no_offgrid",
                   "--no_angle", "--no_recommended", "--table", "--density_only",
                   "--antenna_only", "--no_forbidden", "--no_pin")


@dataclass
class DrcResult:
    errors: dict[str, int] = field(default_factory=dict)  # rule -> violation count (rules with >0 only)
    total: int = 0
    seconds: float = 0.0
    report: Path | None = None
    log: Path | None = None
    returncode: int = 0

    @property
    def clean(self) -> bool:
        return self.total == 0


def _clean_name(text: str | None) -> str:
    return (text or "").strip().strip("'\"")


def parse_lyrdb(path: str | Path) -> dict[str, int]:
    """Count items per category in a KLayout report database; returns only categories with items."""
    path = Path(path)
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as exc:
        raise BolideError(f"cannot read DRC report {path}: {exc}") from None
    counts: dict[str, int] = {}
    items = root.find("items")
    if items is None:
        return counts
    for item in items.findall("item"):
        cat = _clean_name(item.findtext("category"))
        # Sub-categories are written as 'parent'.'child': keep the full path as the rule name.
        cat = ".".join(_clean_name(p) for p in cat.split("'.'")) if "'.'" in cat else cat
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def _find_report(run_dir: Path, gds: Path, topcell: str) -> Path:
    full = run_dir / f"{gds.stem}_{topcell}_full.lyrdb"
    if full.is_file():
        return full
    reports = sorted(run_dir.glob("*.lyrdb"))
    if len(reports) == 1:
        return reports[0]
    raise BolideError(f"DRC produced no single report in {run_dir} (found {len(reports)} .lyrdb files)")


TABLES = {"main": "KLayout DRC run for tables 'main' completed",
          "sg13g2_maximal": "KLayout DRC run for maximum ruleSet completed"}
DENSITY_TABLE = {"density": "KLayout DRC run for density table completed"}


def _completed_tables(run_dir: Path, gds: Path, topcell: str,
                      tables: dict[str, str] = TABLES) -> tuple[Path, dict[str, int]] | None:
    """Verdict from the per-table reports when run_drc.py stopped before merging them.
    Seen here: KLayout 0.30.8 segfaults while freeing its deep shape store *after* the
    maximal table has completed and written its report (exit 11), and run_drc.py then
    raises without writing the _full report. Every table the kit runs must have logged its
    completion and written its report; otherwise there is no verdict."""
    errors: dict[str, int] = {}
    for table, done in tables.items():
        rdb = run_dir / f"{gds.stem}_{topcell}_{table}.lyrdb"
        lg = run_dir / f"{gds.stem}_{topcell}_{table}.log"
        if not (rdb.is_file() and lg.is_file() and done in lg.read_text(errors="replace")):
            return None
        for k, v in parse_lyrdb(rdb).items():
            errors[k] = errors.get(k, 0) + v
    return run_dir / f"{gds.stem}_{topcell}_main.lyrdb", errors


def run_drc(gds_path: str | Path, topcell: str, run_dir: str | Path,
            extra_args: Sequence[str] = (), *, run_mode: str | None = None,
            kit: Kit | None = None,
            density: bool = False, threads: int | None = None) -> DrcResult:
    """Run the kit DRC on ``topcell`` of ``gds_path`` in ``run_dir``; verdict from the merged report.

    ``run_mode='deep'`` (or 'flat') is passed to the deck; large layouts want 'deep'.
    ``density=True`` adds the kit's density table (only meaningful on a filled die).
    ``threads``: the kit's --density_thr, which sets KLayout's threads in every table
    (kit default: all cores).
    """
    kit = kit or get_kit()
    gds = Path(gds_path).resolve()
    if not gds.is_file():
        raise BolideError(f"layout file not found: {gds}")
    for a in extra_args:
        if str(a).split("=")[0] in _FORBIDDEN_ARGS:
            raise BolideError(f"DRC option {a} would disable checks and is not allowed")
    if run_mode not in (None, "deep", "flat"):
        raise BolideError(f"run_mode must be 'deep' or 'flat', not {run_mode!r}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    cmd = [str(kit.python_exe), str(kit.run_drc), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}"]
    if not density:
        cmd.append("--no_density")
    if threads:
        cmd.append(f"--density_thr={int(threads)}")
    if run_mode:
        cmd.append(f"--run_mode={run_mode}")
    cmd += [str(a) for a in extra_args]

    log = run_dir / "bolide_drc.log"
    t0 = time.monotonic()
    for stale in run_dir.glob("*.lyrdb"):  # never judge by an old report
        stale.unlink()
    with open(log, "w") as fh:
        proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=run_dir)
    seconds = time.monotonic() - t0

    from_tables = False
    try:
        report = _find_report(run_dir, gds, topcell)
        errors = parse_lyrdb(report)
    except BolideError:
        tables = _completed_tables(run_dir, gds, topcell,
                                   {**TABLES, **DENSITY_TABLE} if density else TABLES)
        if tables is None:
            raise BolideError(f"DRC run failed (exit {proc.returncode}), no report; see {log}") from None
        report, errors = tables
        from_tables = True
    total = sum(errors.values())
    if total == 0 and proc.returncode != 0 and not from_tables:
        raise BolideError(f"DRC run exited {proc.returncode} with an empty report; see {log}")
    return DrcResult(errors=errors, total=total, seconds=seconds, report=report, log=log,
                     returncode=proc.returncode)


# ----------------------------------------------------------------- many small layouts, one run
# The kit deck costs about 12 s even on a 6-transistor cell (rule set-up, two tables), so
# the per-cell checks place every layout in one top cell, far enough apart that no rule sees
# two of them (latch-up reach is 20 um), run the deck once and give each marker to the
# layout whose box holds it.
BATCH_GAP_UM = 40.0
_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def compose_batch(entries: Sequence[tuple[str, Path, str]], out_gds: Path,
                  top: str = "bolide_drc_batch") -> dict[str, tuple[float, float, float, float]]:
    """Place (label, gds, topcell) entries in one column, BATCH_GAP_UM apart; write out_gds;
    return label -> box (um) that owns the markers of that entry (its extent plus half the gap)."""
    import klayout.db as db
    out = db.Layout()
    out.dbu = 0.001
    topc = out.create_cell(top)
    regions, y = {}, 0.0
    for k, (label, gds, cell) in enumerate(entries):
        src = db.Layout()
        src.read(str(gds))
        if src.cell(cell) is None:
            raise BolideError(f"DRC batch: no cell {cell} in {gds}")
        c = out.create_cell(f"batch{k}_{cell}")
        c.copy_tree(src.cell(cell))
        bb = c.dbbox()
        topc.insert(db.DCellInstArray(c.cell_index(), db.DTrans(-bb.left, y - bb.bottom)))
        h = BATCH_GAP_UM / 2
        regions[label] = (-h, y - h, bb.width() + h, y + bb.height() + h)
        y += bb.height() + BATCH_GAP_UM
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds), opt)
    return regions


def markers_by_region(report: Path, regions: dict[str, tuple[float, float, float, float]]
                      ) -> dict[str, dict[str, int]]:
    """Rule counts per region from a report's marker coordinates; a marker in no region
    counts for every region (it cannot be given to one, so none is clean)."""
    root = ET.parse(report).getroot()
    out: dict[str, dict[str, int]] = {k: {} for k in regions}
    items = root.find("items")
    for item in ([] if items is None else items.findall("item")):
        cat = _clean_name(item.findtext("category"))
        cat = ".".join(_clean_name(p) for p in cat.split("'.'")) if "'.'" in cat else cat
        nums = [float(v) for val in item.iter("value") for v in _NUM.findall((val.text or "").split(":", 1)[-1])]
        xs, ys = nums[0::2], nums[1::2]
        owners = list(regions)
        if xs and ys:
            cx, cy = (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2
            inside = [k for k, (x1, y1, x2, y2) in regions.items() if x1 <= cx <= x2 and y1 <= cy <= y2]
            owners = inside or owners
        for k in owners:
            out[k][cat] = out[k].get(cat, 0) + 1
    return out


def run_drc_batch(entries: Sequence[tuple[str, Path, str]], run_dir: str | Path,
                  run_mode: str = "flat") -> tuple[dict[str, dict[str, int]], DrcResult]:
    """Kit DRC of many layouts in one run: (label -> {rule: count}, the run's result)."""
    run_dir = Path(run_dir)
    gds = run_dir / "bolide_drc_batch.gds"
    regions = compose_batch(entries, gds)
    res = run_drc(gds, "bolide_drc_batch", run_dir / "drc", run_mode=run_mode)
    per = markers_by_region(res.report, regions)
    if sum(sum(v.values()) for v in per.values()) < res.total:
        raise BolideError(f"DRC batch: {res.total} markers but fewer given to layouts ({res.report})")
    return per, res
