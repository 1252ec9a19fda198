"""bolide: one command line for the library.

  bolide cell NAME --out DIR      GDS, CDL, LEF, Verilog of one cell
  bolide build --out DIR          every cell, plus the library LEF
  bolide area                     reports/area.md: widths beside sg13g2_dlhq_1
  bolide list                     the cells
  bolide compare [--corner tt ss] [--jobs 2]   reports/compare.md beside sg13g2_dlhq_1 / dfrbp_1
  bolide extract [--engine magic|kpex] CELL    parasitic netlist into build/extract/ENGINE/CELL
  bolide chain --cell C --stages N   shift-register chain in rows (GDS, CDL, Verilog, bench)
  bolide ring --stages N --divide K  ring oscillator + TSPC dividers + output buffer
  bolide seu --cell C --node N    SEU charge sweep (Qcrit per storage node); --report: reports/seu.md
  bolide chip [--out DIR] [--header hv]   padded test die: DRC, core LVS, separate-supply check
  bolide lib [--corner C] [--cells ...] [--jobs N] [--out DIR]   Liberty (characterized after extraction)
Errors are one line on stderr and a non-zero exit; nothing already built is removed.
"""
from __future__ import annotations

import argparse
import os
import shutil
import sys
from pathlib import Path

from . import cells
from .errors import BolideError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "schematics"
VERILOG = ROOT / "verilog"


CACHE = ROOT / "build" / "cache"
LAYOUT_MODULES = ("cellgen.py", "devices.py", "tech.py", "sizing.py", "kit.py", "errors.py",
                  "views/lef.py")


def _source_key(name: str) -> str:
    """Hash of everything a cell's views are made from (the generator code, the plan,
    the CDL and Verilog), so an unchanged cell is not routed again within a run."""
    import hashlib
    h = hashlib.sha256()
    pkg = Path(__file__).resolve().parent
    # only the modules that draw a cell or write its LEF: editing a bench or a report
    # must not force every cell to be routed again
    for f in sorted([*(pkg / m for m in LAYOUT_MODULES), *(pkg / "cells").glob("*.py")]):
        h.update(f.read_bytes())
    for f in (SCHEMATICS / f"{name}.cdl", VERILOG / f"{name}.v"):
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


def cache_entry(name: str) -> Path:
    """Folder of the cached views of `name` for the current sources (may not exist)."""
    return CACHE / f"{name}-{_source_key(name)}"


def write_cell(name: str, out: Path, cache: bool = True) -> dict:
    """Generate one cell's views into `out`; returns the generator's info."""
    import pickle

    plan_spec = cells.plan(name)
    for src in (SCHEMATICS / f"{name}.cdl", VERILOG / f"{name}.v"):
        if not src.exists():
            raise BolideError(f"missing source view: {src}")
    out.mkdir(parents=True, exist_ok=True)
    cdir = cache_entry(name)
    if not cache:
        return _draw(name, plan_spec, out, None)
    import fcntl
    CACHE.mkdir(parents=True, exist_ok=True)
    # one drawing per cell and source state: a second process asking for the same cell
    # (another test worker, the block flow) waits for the first and copies its result
    with open(CACHE / f".{cdir.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (cdir / "info.pickle").exists():
            for ext in ("gds", "lef", "cdl", "v"):
                _copy_whole(cdir / f"{name}.{ext}", out / f"{name}.{ext}")
            return pickle.loads((cdir / "info.pickle").read_bytes())
        return _draw(name, plan_spec, out, cdir)


def _copy_whole(src: Path, dst: Path):
    """Copy, then rename into place: a reader of `dst` (another worker building a
    structure from build/cells) never sees a half-written file."""
    tmp = dst.with_name(f".{dst.name}.{os.getpid()}.tmp")
    shutil.copyfile(src, tmp)
    tmp.replace(dst)


def _draw(name: str, plan_spec, out: Path, cdir: Path | None) -> dict:
    """Draw the cell into `out`; with `cdir`, also store the views there (the cache)."""
    import pickle
    from .cellgen import build
    from .views.lef import lef_library, write_lef

    ly, cell, info = build(plan_spec)
    opt = __import__("klayout.db", fromlist=["SaveLayoutOptions"]).SaveLayoutOptions()
    opt.write_context_info = False
    tmp = out / f".{name}.gds.tmp"
    ly.write(str(tmp), opt)
    tmp.replace(out / f"{name}.gds")          # replace only when complete
    lef = write_lef(name, info, plan_spec.inputs, plan_spec.outputs)
    tmp = out / f".{name}.lef.tmp"
    tmp.write_text(lef_library([lef]))
    tmp.replace(out / f"{name}.lef")
    info["lef_macro"] = lef
    _copy_whole(SCHEMATICS / f"{name}.cdl", out / f"{name}.cdl")
    _copy_whole(VERILOG / f"{name}.v", out / f"{name}.v")
    info = {k: v for k, v in info.items() if k in ("width", "height", "transistors", "margin_slots", "lef_macro")}
    if cdir is not None:
        import os
        import tempfile
        tmp = Path(tempfile.mkdtemp(dir=CACHE))
        for ext in ("gds", "lef", "cdl", "v"):
            shutil.copyfile(out / f"{name}.{ext}", tmp / f"{name}.{ext}")
        (tmp / "info.pickle").write_bytes(pickle.dumps(info))
        try:
            os.rename(tmp, cdir)          # first writer wins; others drop their copy
        except OSError:
            shutil.rmtree(tmp, ignore_errors=True)
    return info


def cmd_cell(a):
    info = write_cell(a.name, Path(a.out))
    print(f"{a.name}: {info['width']:.2f} x {info['height']:.2f} um "
          f"({round(info['width'] / 0.48)} sites), {info['transistors']} transistors -> {a.out}")


def cmd_build(a):
    from .views.lef import lef_library
    out = Path(a.out)
    names = a.cells or cells.NAMES
    macros = []
    print(f"{'cell':<16}{'sites':>6}{'width um':>10}{'devices':>9}")
    for i, n in enumerate(names, 1):
        info = write_cell(n, out)
        macros.append(info["lef_macro"])
        print(f"{n:<16}{round(info['width'] / 0.48):>6}{info['width']:>10.2f}{info['transistors']:>9}"
              f"   [{i}/{len(names)}]", flush=True)
    tmp = out / f"bolide.lef.{os.getpid()}"   # replaced in one step: other runs may be reading it
    tmp.write_text(lef_library(macros))
    tmp.replace(out / "bolide.lef")
    if a.lib:
        lib = Path(a.lib)
        lib.mkdir(parents=True, exist_ok=True)
        for n, m in zip(names, macros):
            (lib / f"{n}.lef").write_text(lef_library([m]))


def cmd_area(a):
    from .cellgen import build
    from .reports.area import write
    widths = {}
    for i, n in enumerate(cells.NAMES, 1):
        print(f"  [{i}/{len(cells.NAMES)}] {n}", file=sys.stderr, flush=True)
        widths[n] = build(cells.plan(n))[2]["width"]
    print(write(Path(a.out), widths), end="")


def cmd_porosity(a):
    from .reports.porosity import write
    text = write(Path(a.out), ROOT / "lib" / "lef", Path(a.before) if a.before else None,
                 Path(a.block_logs) if a.block_logs else None, Path(a.before_logs) if a.before_logs else None,
                 a.pin_access)
    print(text, end="")


def cmd_compare(a):
    from .reports.compare import write
    text, png = write(a.corner, a.jobs, a.engine, Path(a.out))
    print(text, end="")
    print(f"wrote {a.out} and {png}")


def cmd_extract(a):
    from .extract import extract, kpex_exe
    from .kit import get_kit
    from .reports.compare import extracted
    if a.engine == "kpex":
        kpex_exe(install=a.install_kpex)
    if a.name.startswith("sg13g2_"):
        net = extracted(a.name, a.engine)
    else:
        cells.plan(a.name)                      # unknown cell -> one-line error
        out = ROOT / "build" / "cells"
        write_cell(a.name, out)                 # from build/cache when the sources are unchanged
        net = extract(a.engine, out / f"{a.name}.gds", a.name,
                      ROOT / "build" / "extract" / a.engine / a.name, cdl=out / f"{a.name}.cdl")
    from .extract import parasitic_caps
    print(f"{a.name}: {a.engine}: {parasitic_caps(net)} capacitors -> {net}")
def _ensure_cells(st, cell_dir: Path):
    """Build the bolide cells a structure uses when build/cells lacks them."""
    for n in sorted({i.cell for i in st.instances() if not i.cell.startswith("sg13g2_")}):
        if not (cell_dir / f"{n}.gds").exists():
            print(f"  building {n} -> {cell_dir}", flush=True)
            write_cell(n, cell_dir)


def _build_structure(st, out: Path, cell_dir: Path) -> dict:
    from .structures import rows
    _ensure_cells(st, cell_dir)
    info = rows.build(st, out, cell_dir)
    print(f"{'structure':<12}{'rows':>5}{'cells':>7}{'width um':>10}{'height um':>11}")
    print(f"{st.name:<12}{info['rows']:>5}{info['instances']:>7}{info['width_um']:>10.2f}{info['height_um']:>11.2f}")
    return info


def cmd_chain(a):
    from .structures import bench, chain
    if a.buffer and a.buffer not in chain.BUFFERS:
        raise BolideError(f"--buffer must be one of {', '.join(chain.BUFFERS)}")
    st = chain.describe(a.cell, a.stages, a.row_stages, a.buffer)
    _check_corners(a.simulate)
    out = Path(a.out or f"build/structures/{st.name}_{a.stages}")
    info = _build_structure(st, out, Path(a.cells))
    deck = bench.run_chain(info["cdl"], st.name, a.stages, "tt", out / "bench", write_only=True)
    for k in ("gds", "cdl", "v"):
        print(f"  {k:<4}{info[k]}")
    print(f"  bench {deck} (on the CDL; tests run it on the Magic extraction)")
    _simulate(a.simulate, info, st.name, out,
              lambda net, co, wd: bench.run_chain(net, st.name, a.stages, co, wd))


def _check_corners(corners):
    """An unknown corner fails before any work."""
    from .corners import get_corner
    for co in corners or ():
        try:
            get_corner(co)
        except ValueError as e:
            raise BolideError(f"--simulate: {e}") from None


def _simulate(corners, info, name, out: Path, run):
    """Magic extraction of the structure, then its bench at each corner; a failing bench is
    a one-line error (exit 2)."""
    if not corners:
        return
    from .extract import extract_magic
    print(f"  extracting {name} with Magic ...", flush=True)
    net = extract_magic(info["gds"], name, out / "pex")
    failed = []
    for co in corners:
        print(f"  simulating at {co} ...", flush=True)
        r = run(net, co, out / f"sim_{co}")
        print(f"  {co}: {r.line()}", flush=True)
        if not r.passed:
            failed.append(co)
    if failed:
        raise BolideError(f"{name}: the extracted bench fails at {', '.join(failed)}")


def cmd_ring(a):
    from .structures import bench, ring
    st = ring.describe(a.stages, a.divide)
    _check_corners(a.simulate)
    out = Path(a.out or f"build/structures/{st.name}_{a.stages}_{a.divide}")
    info = _build_structure(st, out, Path(a.cells))
    deck = bench.run_ring(info["cdl"], st.name, a.divide, "tt", out / "bench", write_only=True)
    for k in ("gds", "cdl", "v"):
        print(f"  {k:<4}{info[k]}")
    print(f"  bench {deck} (on the CDL; tests run it on the Magic extraction)")
    _simulate(a.simulate, info, st.name, out,
              lambda net, co, wd: bench.run_ring(net, st.name, a.divide, co, wd))


def cmd_seu(a):
    import json
    from . import seu
    if a.report:
        print(seu.write_report(Path(a.out), tuple(a.corners.split(",")), a.jobs, a.qmax,
                               log=lambda m: print(m, file=sys.stderr, flush=True)), end="")
        return
    if not a.cell:
        raise BolideError("seu: --cell is required (or --report)")
    nodes = seu.check_nodes(a.cell, a.node)
    seu.corner_at(a.corner, a.temp)
    if not a.qmax > 0:
        raise BolideError(f"seu: --qmax must be positive, got {a.qmax}")
    res = seu.run_many([(a.cell, n, a.corner) for n in nodes], a.jobs, a.qmax,
                       log=lambda m: print(m, file=sys.stderr, flush=True), temp=a.temp)
    if a.json:
        for r in res:
            print(json.dumps(r.json()))
    else:
        print(seu.table(res))
def cmd_chip(a):
    import json
    import time
    import klayout.db as db
    from .checks.supply import check_supplies
    from .structures import chip
    out = Path(a.out)
    cells_dir = out / "cells"
    needed = chip.needed_cells(a.stages)
    print(f"[1/5] cells: {len(needed)} into {cells_dir}", flush=True)
    for n in needed:
        write_cell(n, cells_dir)
    print("[2/5] die: pad ring, seal ring, structures", flush=True)
    die = chip.build_die(out, cells_dir, header=a.header, stages=a.stages)
    gds = out / f"{die.top.name}.gds"
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    die.layout.write(str(gds), opt)
    meta = {"top": die.top.name, "core": die.core.name, "header": a.header,
            "width": die.width, "height": die.height,
            "probes": {k: [p.x, p.y] for k, p in die.probes.items()},
            "pads": {n: [bc.x, bc.y] for n, _, _, bc, _ in die.pads}}
    (out / f"{die.top.name}.json").write_text(json.dumps(meta, indent=1))
    cdl = chip.core_cdl(die, SCHEMATICS, out / f"{die.core.name}.cdl")
    pads = Path(a.pads)
    pads.parent.mkdir(parents=True, exist_ok=True)
    pads.write_text(chip.pads_md(die))
    print(f"  die {die.width:.0f} x {die.height:.0f} um, {len(die.pads)} pads -> {gds}, {pads}", flush=True)
    if a.picture:
        from .reports.picture import render
        print(f"  picture -> {render(gds, a.picture)}")
    if a.header == "hv":
        from .sim.header_leak import measure
        print("  header_hv beside a thin-oxide PMOS of the same W (L 0.13 um), ngspice op:")
        print(f"  {'corner':<8}{'T C':>6}{'Ioff hv':>11}{'Ioff lv':>11}{'Ron hv':>9}{'Ron lv':>9}")
        for c, t in (("tt", None), ("ss", 125.0), ("ff", 125.0)):
            m = measure(c, t, workdir=out / "sim" / f"header_{c}")
            print(f"  {c:<8}{m['temp']:>6.0f}{m['ioff_hv'] * 1e9:>9.3f}nA{m['ioff_lv'] * 1e9:>9.3f}nA"
                  f"{m['ron_hv']:>8.0f}R{m['ron_lv']:>8.0f}R")
    print("[3/5] separate-supply check (metal connectivity)", flush=True)
    t0 = time.monotonic()
    r = check_supplies(gds, die.top.name, meta["probes"], meta["pads"], header=bool(a.header))
    print(f"{'structure':<10}{'pad':<12}{'pads on VDD net':<20}shared with")
    for s, pad, on, shared in r.rows:
        print(f"{s:<10}{pad:<12}{','.join(on) or '-':<20}{','.join(shared) or '-'}")
    print(f"  {'PASS' if r.ok else 'FAIL'} ({time.monotonic() - t0:.1f} s)", flush=True)
    failed = [] if r.ok else ["supply: " + "; ".join(r.problems)]
    if a.no_checks:
        print("[4/5] [5/5] kit DRC / LVS skipped (--no-checks)")
    else:
        from .checks.drc import run_drc
        from .checks.lvs import run_lvs
        print("[4/5] kit DRC --no_density, deep mode (several minutes)", flush=True)
        d = run_drc(gds, die.top.name, out / "drc", run_mode="deep")
        print(f"  DRC {d.total} errors ({d.seconds:.0f} s) {d.errors or ''}", flush=True)
        if d.total:
            failed.append(f"DRC {d.total} errors")
        print("[5/5] kit LVS of the core (deep) against the generated CDL", flush=True)
        lv = run_lvs(gds, cdl, die.core.name, out / "lvs", deep=True)
        print(f"  LVS {'match' if lv.match else 'MISMATCH ' + lv.reason} ({lv.seconds:.0f} s)", flush=True)
        if not lv.match:
            failed.append("LVS mismatch")
    if failed:
        raise BolideError("chip: " + "; ".join(failed))
def cmd_leak(a):
    import json
    from . import leak
    if a.structure is None:
        out = leak.run_all(Path(a.out), progress=lambda m: print(m, flush=True))
        print(f"wrote {out}")
        return
    c = leak.corner(a.corner, a.temp)
    rows = leak.standby(a.structure, a.corner, temps=(c.temp,))
    from .leak_header import HEADERS, header_off
    res = {"standby": rows, "header_off": [r for k in HEADERS for r in header_off(a.structure, a.corner, k, (c.temp,))]}
    if a.structure == "chain_hpst":
        res["hpst_hold"] = leak.hpst_hold(a.corner, c.temp)
    if a.structure == "ring_div":
        res["tspc_min"] = [leak.tspc_min(n, a.corner, c.temp) for n in leak.TSPC_CELLS]
        res["dfrbp_static"] = leak.dfrbp_static(a.corner, c.temp)
    if a.json:
        print(json.dumps(res, indent=1))
        return
    print(f"{'structure':<12}{'corner':>7}{'T C':>6}{'pattern':>9}{'I(VDD)':>12}{'state lost':>12}")
    for r in rows:
        print(f"{r['structure']:<12}{r['corner']:>7}{r['temp']:>6g}{r['pattern']:>9}"
              f"{leak._fmt_a(r['current_a']):>12}{r['state_lost']:>9}/{r['latches']}")
    for r in res["header_off"]:
        print(f"{r['structure']:<12}{r['corner']:>7}{r['temp']:>6g}  {r['header']} header off (SLEEP high): "
              f"I(pad) {leak._fmt_a(r['current_a'])}, VDDS {r['vdds'] * 1e3:.1f} mV")
    for r in res.get("hpst_hold", []):
        print(f"hold {r['bench']:<28}{r['case']:<14}{leak._fmt_t(r['hold_s']):>10}")
    for r in res.get("tspc_min", []):
        print(f"tspc {r['cell']:<14} longest period {leak._fmt_t(r['t_max_s']):>10}  {r['note']}")
    if "dfrbp_static" in res:
        print(f"sg13g2_dfrbp_1 with a 1 ms stopped clock: {'counts' if res['dfrbp_static']['counts'] else 'FAILS'}")


def cmd_unmet(a):
    from . import unmet
    path = Path(a.list) if a.list else unmet.LIST
    print(unmet.table(path), end="")
    n = len(unmet.rows(path))
    if a.release and n:
        raise BolideError(f"release refused: {n} unmet figure{'s' * (n > 1)} in {path}")


def cmd_libdiff(a):
    from .liberty import diff
    from .liberty.parse import parse
    libs = []
    for f in (a.old, a.new):
        if not Path(f).is_file():
            raise BolideError(f"no Liberty file {f}")
        libs.append(parse(Path(f).read_text()))
    cells_ = a.cell or None
    stats = diff.largest(*libs, cells_)
    print(f"{'kind':<12}{'numbers':>9}{'changed':>9}{'largest':>12}{'largest rel':>13}  {'tolerance':<34}{'beyond':>7}")
    for k, s in stats.items():
        unit = " ps" if k in ("setup/hold", "pulse width") else ""
        big = f"{s.largest_abs * (1000 if unit else 1):.4g}{unit}"
        print(f"{k:<12}{s.numbers:>9}{s.changed:>9}{big:>12}{s.largest_rel * 100:>12.4g}%  "
              f"{diff.tolerance_text(k):<34}{s.beyond:>7}")
    bad = diff.differences(*libs, cells_)
    for d in bad[:a.show]:
        print(f"  {d}")
    if bad:
        raise BolideError(f"{len(bad)} difference{'s' * (len(bad) > 1)} beyond tolerance "
                          f"({len(bad) - min(len(bad), a.show)} not shown)")
    print("no differences beyond tolerance")


def cmd_resolution(a):
    from .liberty import diff
    from .liberty.char import LIB_CORNERS
    from .liberty.parse import parse
    from .liberty.writer import lib_filename
    libs = {}
    for c in LIB_CORNERS:
        f = Path(a.libdir) / lib_filename(c)
        if not f.is_file():
            raise BolideError(f"no Liberty file {f}")
        libs[c] = parse(f.read_text())
    text = diff.resolution_report(libs)
    Path(a.out).write_text(text)
    n = {c: len(diff.unresolved(lib)) for c, lib in libs.items()}
    print(f"{'corner':<8}{'entries below resolution':>26}")
    for c, k in n.items():
        print(f"{c:<8}{k:>26}")
    print(f"wrote {a.out}")


def main(argv=None):
    p = argparse.ArgumentParser(prog="bolide", description="hardened latches and dividers for IHP SG13G2")
    sub = p.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("cell", help="write GDS, CDL, LEF and Verilog of one cell")
    c.add_argument("name")
    c.add_argument("--out", default="build/cells")
    c.set_defaults(fn=cmd_cell)
    b = sub.add_parser("build", help="write every cell and the library LEF")
    b.add_argument("--out", default="build/cells")
    b.add_argument("--lib", default=None, help="also write per-cell LEF here (the committed lib/lef)")
    b.add_argument("cells", nargs="*")
    b.set_defaults(fn=cmd_build)
    ar = sub.add_parser("area", help="write reports/area.md (widths beside sg13g2_dlhq_1)")
    ar.add_argument("--out", default=str(ROOT / "reports" / "area.md"))
    ar.set_defaults(fn=cmd_area)
    po = sub.add_parser("porosity", help="reports/porosity.md: metal, blocked tracks and pin landings per cell")
    po.add_argument("--out", default="reports/porosity.md")
    po.add_argument("--before", help="a LEF of earlier views, shown beside today's")
    po.add_argument("--block-logs", help="ORFS log folder of a dense-block run (router pin-access times)")
    po.add_argument("--before-logs", help="the same for the run with the --before views")
    po.add_argument("--pin-access", type=int, default=0, metavar="JOBS",
                    help="also time TritonRoute's pin access per cell (minutes per latch), JOBS at once")
    po.set_defaults(fn=cmd_porosity)
    co = sub.add_parser("compare", help="reports/compare.md: latches beside sg13g2_dlhq_1, "
                        "dividers beside a sg13g2_dfrbp_1 divide-by-2; PNG under build/compare")
    co.add_argument("--corner", nargs="+", default=["tt", "ss"], choices=["tt", "ss", "ff"])
    co.add_argument("--jobs", type=int, default=2)
    co.add_argument("--engine", default="magic", choices=["magic", "kpex"])
    co.add_argument("--out", default=str(ROOT / "reports" / "compare.md"))
    co.set_defaults(fn=cmd_compare)
    ex = sub.add_parser("extract", help="parasitic extraction of one cell (own or sg13g2_ kit cell)")
    ex.add_argument("name")
    ex.add_argument("--engine", default="magic", choices=["magic", "kpex"])
    ex.add_argument("--install-kpex", action="store_true",
                    help="create build/kpex-venv and pip install klayout-pex if missing")
    ex.set_defaults(fn=cmd_extract)
    ch = sub.add_parser("chain", help="master-slave shift register of one latch in rows")
    ch.add_argument("--cell", required=True, help="hpst_latch_1, ferst_latch_1, dice_latch_1, tmr_latch_1, "
                    "quatro_latch_1, quatro_cc_latch_1 or sg13g2_dlhq_1")
    ch.add_argument("--stages", type=int, required=True)
    ch.add_argument("--row-stages", type=int, default=8, help="stages per row (default 8)")
    ch.add_argument("--buffer", default=None, help="kit buffer after every latch (sg13g2_buf_1); "
                    "the die's DICE chain uses sg13g2_buf_4 (see bolide/structures/chain.py)")
    ch.add_argument("--out", default=None, help="default build/structures/chain_NAME_N")
    ch.add_argument("--cells", default="build/cells", help="where the bolide cells are (built if missing)")
    ch.add_argument("--simulate", nargs="+", default=None, metavar="CORNER",
                    help="extract with Magic and run the shift bench at these corners (tt ss ff)")
    ch.set_defaults(fn=cmd_chain)
    rg = sub.add_parser("ring", help="ring oscillator with enable, K tspc_div2_1, output buffer")
    rg.add_argument("--stages", type=int, required=True, help="odd number of inverting stages")
    rg.add_argument("--divide", type=int, required=True, help="number of tspc_div2_1 in series")
    rg.add_argument("--out", default=None, help="default build/structures/ring_div_N_K")
    rg.add_argument("--cells", default="build/cells")
    rg.add_argument("--simulate", nargs="+", default=None, metavar="CORNER",
                    help="extract with Magic and run the ring/divider bench at these corners")
    rg.set_defaults(fn=cmd_ring)
    s = sub.add_parser("seu", help="SEU charge sweep: Qcrit per storage node of a latch")
    s.add_argument("--cell")
    s.add_argument("--node", default="all", help="storage node, a pair A+B, or all")
    s.add_argument("--corner", default="tt")
    s.add_argument("--temp", type=float, default=None, help="override the corner's temperature (C)")
    s.add_argument("--qmax", type=float, default=1000.0, help="largest charge swept (fC)")
    s.add_argument("--json", action="store_true", help="one JSON object per node and stored value")
    s.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs")
    s.add_argument("--report", action="store_true", help="write reports/seu.md (all latches, corners)")
    s.add_argument("--corners", default="tt,ss,ff", help="corners of --report")
    s.add_argument("--out", default=str(ROOT / "reports" / "seu.md"))
    s.set_defaults(fn=cmd_seu)
    ch = sub.add_parser("chip", help="padded test die: sg13g2_io ring, seal ring, a supply pad per structure")
    ch.add_argument("--out", default="build/chip")
    ch.add_argument("--header", choices=["hv"], default=None,
                    help="hv: a thick-oxide sg13_hv_pmos header between each supply pad and its structure")
    ch.add_argument("--pads", default=str(ROOT / "reports" / "pads.md"), help="where to write the pad table")
    ch.add_argument("--picture", default=None, help="also render the die to this PNG")
    ch.add_argument("--no-checks", action="store_true", help="skip kit DRC and LVS (build and supply check only)")
    ch.add_argument("--stages", type=int, default=None,
                    help=f"chain length (default {64}, the request's); a smaller die for quick checks only")
    ch.set_defaults(fn=cmd_chip)
    lb = sub.add_parser("lib", help="characterize after Magic extraction; write Liberty per corner")
    lb.add_argument("--corner", default="all", choices=["tt", "ss", "ff", "all"])
    lb.add_argument("--cells", nargs="*", default=None)
    lb.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (capped at the CPU count)")
    lb.add_argument("--out", default=str(ROOT / "lib" / "liberty"))
    lb.set_defaults(fn=lambda a: __import__("bolide.liberty.run", fromlist=["main_args"]).main_args(a))
    lk = sub.add_parser("leak", help="standby current (also behind the header held off), HPST hold, "
                        "TSPC lowest clock")
    lk.add_argument("--structure", default=None, help="chain_hpst, chain_ferst, chain_dice, chain_tmr, "
                    "chain_dlhq or ring_div; none: all, writes reports/leak.md")
    lk.add_argument("--corner", default="tt")
    lk.add_argument("--temp", type=float, default=None, help="deg C (default: the corner's)")
    lk.add_argument("--json", action="store_true")
    lk.add_argument("--out", default=str(ROOT / "reports" / "leak.md"))
    lk.set_defaults(fn=cmd_leak)
    um = sub.add_parser("unmet", help="print the unmet figures (reports/unmet.md)")
    um.add_argument("--list", default=None, help="another list file (default reports/unmet.md)")
    um.add_argument("--release", action="store_true", help="exit 2 while the list holds a row")
    um.set_defaults(fn=cmd_unmet)
    ld = sub.add_parser("libdiff", help="compare two Liberty files entry by entry (largest change per kind)")
    ld.add_argument("old")
    ld.add_argument("new")
    ld.add_argument("--cell", action="append", help="only this cell (repeat for more); default all")
    ld.add_argument("--show", type=int, default=10, help="differences listed (default 10)")
    ld.set_defaults(fn=cmd_libdiff)
    rs = sub.add_parser("resolution", help="reports/liberty_resolution.md: Liberty entries whose x1.05 "
                        "the regeneration check cannot see")
    rs.add_argument("--libdir", default=str(ROOT / "lib" / "liberty"))
    rs.add_argument("--out", default=str(ROOT / "reports" / "liberty_resolution.md"))
    rs.set_defaults(fn=cmd_resolution)
    l = sub.add_parser("list", help="list the cells")
    l.set_defaults(fn=lambda a: print("\n".join(cells.NAMES)))
    a = p.parse_args(argv)
    try:
        if a.cmd not in ("list", "unmet", "libdiff", "resolution"):
            from .kit import get_kit
            get_kit()              # a missing kit is one line before any work, cached or not
        a.fn(a)
    except BolideError as e:
        print(f"bolide: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("bolide: interrupted", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
