"""Liberty views (lib/liberty/*.lib): regenerated = committed, an arc re-simulated on its
own bench, a halved delay caught, OpenSTA reads them and times a path through each
cell, pin lists agree across Liberty, CDL, Verilog and LEF.

Tolerance for "regenerated = committed" (numbers, not text): ngspice is deterministic,
so a rerun on this machine gives the same numbers; the tolerance covers another
machine's floating point: delay, slew, energy, capacitance, leakage within 1 % or
0.001 (ns / pJ / pF / pW); setup, hold and min pulse width within 0.04 ns (one step of
the final sweep bracket, 1.25 ns / 2^5).
"""
from __future__ import annotations

import hashlib
import os
import random
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from bolide.cells import NAMES
from bolide.liberty.check import interp, lib_arc, simulate_arc
from bolide.liberty.parse import parse, scalars, timing_tables
from bolide.liberty.run import cell_area, characterize_one, extracted, heaviest_first
from bolide.liberty.specs import spec
from bolide.liberty.writer import lib_filename, library
from bolide.sim.spice import subckt_ports

ROOT = Path(__file__).resolve().parents[1]
LIBDIR = ROOT / "lib" / "liberty"
CORNERS = ["tt", "ss", "ff"]
REL, ABS, CONSTR_ABS = 0.01, 1e-3, 0.04
ARC_TOL = 0.10


def _lib(c: str):
    return parse((LIBDIR / lib_filename(c)).read_text())


def _close(a: float, b: float, abs_tol: float) -> bool:
    return abs(a - b) <= max(abs_tol, REL * max(abs(a), abs(b)))


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["ss", "tt", "ff"])
@pytest.mark.parametrize("cell", heaviest_first(NAMES))
def test_regenerated_equals_committed(cell, corner, tmp_path):
    """Every cell at every corner is extracted and characterized afresh (one test per
    cell and corner) and its Liberty cell group compared with the committed one."""
    t0 = time.time()
    d = characterize_one(cell, corner, tmp_path)
    print(f"{cell} {corner}: {time.time() - t0:.1f} s{' (cached)' if d['cached'] else ''}")
    new = parse(library(corner, [d], {cell: cell_area(cell)}))
    bad = _differences(new, _lib(corner), cell)
    assert not bad, f"{cell} {corner}: {len(bad)} numbers differ from lib/liberty, first: {bad[:5]}"


def _differences(new, old, cell: str) -> list:
    """Numbers of `cell` that differ between two parsed libraries beyond the tolerances;
    a different set of arcs, pins or leakage states is one difference."""
    tn, to = _only(timing_tables(new), [cell]), _only(timing_tables(old), [cell])
    if set(tn) != set(to):
        return [("arcs", set(tn) ^ set(to))]
    bad = []
    for k in to:
        tol = CONSTR_ABS if ("setup" in k[3] or "hold" in k[3] or "pulse" in k[3]) else ABS
        for ra, rb in zip(tn[k], to[k]):
            for a, b in zip(ra, rb):
                if not _close(a, b, tol):
                    bad.append((k, a, b))
    sn, so = _only(scalars(new), [cell]), _only(scalars(old), [cell])
    if set(sn) != set(so):
        return bad + [("pins/states", set(sn) ^ set(so))]
    for k in so:
        if not _close(sn[k], so[k], ABS):
            bad.append((k, sn[k], so[k]))
    return bad


@pytest.mark.parametrize("what", ["delay", "setup", "leakage"])
def test_regeneration_compare_catches_a_changed_number(what):
    """The comparison of the regeneration test finds one number moved by 3 % (delay,
    leakage) or 0.05 ns (setup) in a copy of the committed tt library, and nothing in the
    untouched copy."""
    old = _lib("tt")
    cell = "hpst_latch_1"
    assert _differences(_lib("tt"), old, cell) == []
    new = _lib("tt")
    c = new.sub("cell", cell)[0]
    if what == "leakage":
        lp = c.sub("leakage_power")[0]
        lp.attrs["value"] = str(float(lp.one("value")) * 1.03)
    else:
        want = "cell_rise" if what == "delay" else "rise_constraint"
        tab = next(g for p in c.sub("pin") for t in p.sub("timing") for g in t.groups
                   if g.type == want and (what == "delay" or "setup" in t.one("timing_type")))
        rows = tab.numbers("values")
        rows[1][1] = rows[1][1] * 1.03 if what == "delay" else rows[1][1] + 0.05
        tab.attrs["values"] = [[", ".join(str(v) for v in r) for r in rows]]
    assert _differences(new, old, cell), f"a changed {what} was not found"


def _only(tables: dict, cells: list[str]) -> dict:
    return {k: v for k, v in tables.items() if k[0] in cells}


def _pick(seed: int):
    rng = random.Random(seed)
    cell = rng.choice(NAMES)
    sp = spec(cell)
    arcs = [(a, e) for b in sp.benches for a in b.arcs for e in a.only]
    arc, edge = rng.choice(arcs)
    corner = rng.choice(CORNERS)
    return cell, arc, edge, corner, rng


def _spot_check(lib, cell, arc, edge, corner, rng, workdir):
    ax1, ax2, tab = lib_arc(lib, cell, arc.output, arc.related, f"cell_{edge}")
    # a table point (not between points: bilinear interpolation of exactly simulated grid
    # values is itself 11 % below the simulation at hpst_latch_1 CLKF->Q fall, ff, 0.2196 ns,
    # 10.9 fF, so an off-grid check would measure the kit's axes, not our table)
    i, j = rng.randrange(0, 4), rng.randrange(0, 5)
    slew, load = ax1[i], ax2[j]
    want = interp(ax1, ax2, tab, slew, load)
    got = simulate_arc(cell, extracted(cell), corner, arc.related, arc.output, edge, slew, load, workdir)
    return slew, load, want, got


def arc_seed() -> int:
    """A fixed seed from the committed Liberty's content: the same files pick the same arc,
    every regenerated library a new one. BOLIDE_ARC_SEED overrides (printed either way)."""
    if "BOLIDE_ARC_SEED" in os.environ:
        return int(os.environ["BOLIDE_ARC_SEED"])
    h = hashlib.sha256()
    for c in CORNERS:
        h.update((LIBDIR / lib_filename(c)).read_bytes())
    return int(h.hexdigest()[:8], 16)


def test_one_arc_resimulated(tmp_path):
    seed = arc_seed()
    cell, arc, edge, corner, rng = _pick(seed)
    print(f"arc seed {seed}: {cell} {arc.related}->{arc.output} {edge} at {corner}")
    slew, load, want, got = _spot_check(_lib(corner), cell, arc, edge, corner, rng, tmp_path)
    print(f"slew {slew:.4f} ns load {load:.4f} pF: table {want:.4f} ns, direct bench {got:.4f} ns")
    assert abs(got - want) <= ARC_TOL * got, f"seed {seed}: table {want:.4f} vs simulated {got:.4f} ns"


def test_halved_delay_is_caught(tmp_path):
    seed = arc_seed()
    cell, arc, edge, corner, rng = _pick(seed)
    print(f"arc seed {seed}: {cell} {arc.related}->{arc.output} {edge} at {corner}, delay halved")
    text = (LIBDIR / lib_filename(corner)).read_text()
    lib = parse(text)
    c = lib.sub("cell", cell)[0]
    for t in c.sub("pin", arc.output)[0].sub("timing"):
        if t.one("related_pin") == arc.related:
            tab = t.sub(f"cell_{edge}")[0]
            tab.attrs["values"] = [[", ".join(str(v / 2) for v in row) for row in tab.numbers("values")]]
    slew, load, want, got = _spot_check(lib, cell, arc, edge, corner, rng, tmp_path)
    print(f"damaged table {want:.4f} ns, direct bench {got:.4f} ns")
    assert abs(got - want) > ARC_TOL * got, "a halved delay passed the 10 % check"


def _sta(script: str, tmp_path: Path) -> str:
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) not on PATH", pytrace=False)
    f = tmp_path / "s.tcl"
    f.write_text(script)
    p = subprocess.run(["sta", "-no_init", "-exit", str(f)], capture_output=True, text=True)
    return p.stdout + p.stderr


def test_sta_reads_every_liberty_without_warnings(tmp_path):
    for c in CORNERS:
        out = _sta(f"read_liberty {LIBDIR / lib_filename(c)}\n", tmp_path)
        assert not re.search(r"warning|error", out, re.I), f"{c}:\n{out}"


def test_sta_reports_a_path_through_each_cell(tmp_path):
    from bolide.liberty.char import kit_lib
    insts = {"celem2_1": "u_celem", "celem2clk_1": "u_celemclk", "maj3_1": "u_maj", "clkspl_1": "u_clkspl",
             "hpst_latch_1": "u_hpst", "ferst_latch_1": "u_ferst", "dice_latch_1": "u_dice",
             "tmr_latch_1": "u_tmr", "tspc_dff_1": "u_dff", "tspc_div2_1": "u_div2",
             "tspc_div2r_1": "u_div2r", "dmp23_1": "u_dmp"}
    assert set(insts) == set(NAMES)
    s = [f"read_liberty {kit_lib('tt')}", f"read_liberty {LIBDIR / lib_filename('tt')}",
         f"read_verilog {ROOT / 'tests' / 'cases' / 'sta_top.v'}", "link_design bolide_sta_top",
         "create_clock -name clk -period 10 [get_ports clk]",
         "set_input_delay 0.5 -clock clk [get_ports {rst_b a b c d mc}]",
         "set_output_delay 0.5 -clock clk [all_outputs]", "set_load 0.005 [all_outputs]"]
    for cell, inst in insts.items():
        out = spec(cell).outputs[0]
        s.append(f'puts "@@ {cell}"')
        s.append(f"report_checks -through [get_pins {inst}/{out}] -unconstrained -format end")
    out = _sta("\n".join(s) + "\n", tmp_path)
    parts = out.split("@@ ")[1:]
    assert len(parts) == len(insts), out
    for part in parts:
        cell = part.split()[0]
        assert re.search(r"\b(MET|VIOLATED)\b", part) and "No paths" not in part, f"{cell}: no path\n{part}"


def _lef_pins(cell: str) -> set[str]:
    t = (ROOT / "lib" / "lef" / f"{cell}.lef").read_text()
    return set(re.findall(r"^\s*PIN\s+(\S+)", t, re.M))


def _verilog_ports(cell: str) -> set[str]:
    t = (ROOT / "verilog" / f"{cell}.v").read_text()
    m = re.search(r"module\s+" + cell + r"\s*\(([^)]*)\)", t)
    return {p.strip() for p in m.group(1).split(",")}


@pytest.mark.parametrize("corner", CORNERS)
def test_pin_lists_agree(corner):
    lib = _lib(corner)
    assert sorted(c.args[0] for c in lib.sub("cell")) == sorted(NAMES)
    for cell in NAMES:
        lpins = {p.args[0] for p in lib.sub("cell", cell)[0].sub("pin")}
        cdl = set(subckt_ports((ROOT / "schematics" / f"{cell}.cdl").read_text(), cell)[1]) - {"VDD", "VSS"}
        lef = _lef_pins(cell) - {"VDD", "VSS"}
        assert lpins == cdl == _verilog_ports(cell) == lef, (cell, lpins, cdl, _verilog_ports(cell), lef)


def _crossings(pwl: str, level: float) -> list[float]:
    v = [float(x) for x in pwl.split()]
    pts = list(zip(v[0::2], v[1::2]))
    out = []
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if (va - level) * (vb - level) < 0:
            out.append(ta + (level - va) * (tb - ta) / (vb - va))
    return out


@pytest.mark.parametrize("width_ns", [0.0, 0.1, 0.5, 2.0])
def test_narrow_pulse_keeps_its_50_percent_width(width_ns):
    """A clock pulse narrower than its 1 ns-slew ramps must still cross 50 % at both edge
    times (min pulse width is measured 50 %-50 %), with slopes of the table slew."""
    from bolide.liberty.bench import Copy
    t1 = 10e-9
    cp = Copy({"CLK": 0}, events=[(t1, "CLK", 1, 1e-9), (t1 + width_ns * 1e-9, "CLK", 0, 1e-9)])
    wave = cp.pwl("CLK", 1.2)
    cr = _crossings(wave, 0.6)
    if width_ns == 0:
        assert cr == []  # peaks at exactly 50 %: no real pulse
        return
    assert len(cr) == 2
    assert cr[0] == pytest.approx(t1, abs=1e-13)
    assert cr[1] - cr[0] == pytest.approx(width_ns * 1e-9, abs=1e-13)


def test_cache_key_ignores_magic_reordering():
    """Magic names, orders and turns coupling capacitors differently from run to run; the
    characterization cache must not see that as a new cell (it did: a miss re-simulated
    hpst_latch_1), but must see a changed value."""
    from bolide.liberty.char import canonical_netlist
    a = "* x\nC1 CLKF CLK 0.20787f\nC2 D VSS 0.1f\nX0 Q D VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
    b = "* y\nX7 Q D VDD VDD sg13_lv_pmos w=1u l=0.13u\nC9 VSS D 0.1f\nC3 CLK CLKF 0.20787f\n"
    c = b.replace("0.20787f", "0.20788f")
    assert canonical_netlist(a) == canonical_netlist(b)
    assert canonical_netlist(a) != canonical_netlist(c)
