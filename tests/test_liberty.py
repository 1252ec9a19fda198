"""Liberty views (lib/liberty/*.lib): regenerated = committed, entry by entry; one delay
arc per cell (the fixed list tests/cases/spot_arcs.csv, the same table point at every
corner) re-simulated on its own bench within 10 % of its table, and a copy of the table
with that entry halved or moved 11 % caught; OpenSTA reads them and times a path through
each cell, pin lists agree across Liberty, CDL, Verilog and LEF.

"Regenerated = committed" is bolide.liberty.diff.differences: every group and attribute,
numbers within the tolerance of their kind (the characterizer's resolution, measured in
reports/liberty_reproduction.md); tests/test_liberty_diff.py checks that comparison on
damaged copies.
"""
from __future__ import annotations

import csv
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from bolide.cells import NAMES
from bolide.errors import BolideError
from bolide.liberty.check import lib_arc, simulate_arc
from bolide.liberty.diff import differences
from bolide.liberty.parse import parse
from bolide.liberty.run import cell_area, characterize_one, extracted, heaviest_first
from bolide.liberty.specs import spec
from bolide.liberty.writer import lib_filename, library
from bolide.sim.spice import subckt_ports

ROOT = Path(__file__).resolve().parents[1]
LIBDIR = ROOT / "lib" / "liberty"
SPOT_ARCS = ROOT / "tests" / "cases" / "spot_arcs.csv"
CORNERS = ["tt", "ss", "ff"]
ARC_TOL = 0.10


def _lib(c: str):
    return parse((LIBDIR / lib_filename(c)).read_text())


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
    bad = differences(_lib(corner), new, [cell])
    assert not bad, f"{cell} {corner}: {len(bad)} entries differ from lib/liberty, first: " + \
        "; ".join(str(b) for b in bad[:3])


def _spot_rows() -> dict[str, dict]:
    """tests/cases/spot_arcs.csv: {cell: {cell, related, output, edge, i, j}}, one row per cell."""
    lines = [ln for ln in SPOT_ARCS.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    rows = {}
    for r in csv.DictReader(lines):
        if r["cell"] in rows or r["cell"] not in NAMES or r["edge"] not in ("rise", "fall"):
            raise ValueError(f"{SPOT_ARCS.name}: bad or repeated row {r}")
        rows[r["cell"]] = dict(r, i=int(r["i"]), j=int(r["j"]))
    return rows


def _table_point(lib, row: dict) -> tuple[float, float, float]:
    """(slew ns, load pF, delay ns) of the row's table point, read through lib_arc. A grid
    point, not between points: bilinear interpolation of exactly simulated grid values is
    itself 11 % below the simulation at hpst_latch_1 CLKF->Q fall, ff, 0.2196 ns, 10.9 fF,
    so an off-grid check would measure the kit's axes, not our table."""
    ax1, ax2, tab = lib_arc(lib, row["cell"], row["output"], row["related"], f"cell_{row['edge']}")
    i, j = row["i"], row["j"]
    return ax1[i], ax2[j], tab[i][j]


def _with_entry(text: str, row: dict, value: float):
    """The Liberty `text` parsed, with the one table entry of `row` set to `value` (the
    timing group lib_arc reads: the first with that related pin)."""
    lib = parse(text)
    pin = lib.sub("cell", row["cell"])[0].sub("pin", row["output"])[0]
    t = next(t for t in pin.sub("timing") if t.one("related_pin") == row["related"])
    tab = t.sub(f"cell_{row['edge']}")[0]
    vals = tab.numbers("values")
    vals[row["i"]][row["j"]] = value
    tab.attrs["values"] = [[", ".join(repr(v) for v in r) for r in vals]]
    return lib


def _within(want: float, got: float) -> bool:
    """The spot check's verdict: table delay `want` within ARC_TOL of the simulated `got`."""
    return abs(got - want) <= ARC_TOL * got


# The damaged copies move the entry relative to the simulated delay, not to the table
# value: |entry - got| is then exactly 50 %, 11 % or 9 % of got, so each verdict is
# certain whatever the (small) residual between the committed table and the simulation
# (measured on all 36 cases: the table 0.01-0.38 % below the simulation, +0.01 % once).
DAMAGE = [("halved", 0.5, False), ("+11 %", 1.11, False), ("-11 %", 0.89, False),
          ("+9 %", 1.09, True), ("-9 %", 0.91, True)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", NAMES)
def test_spot_arc(cell, corner, tmp_path):
    """The cell's arc of tests/cases/spot_arcs.csv, re-simulated on a single-DUT deck of its
    own at the row's table point, is within 10 % of the committed table; the same judge
    rejects copies of the library with that entry halved or moved 11 % and accepts it
    moved 9 %."""
    row = _spot_rows()[cell]
    text = (LIBDIR / lib_filename(corner)).read_text()
    slew, load, want = _table_point(parse(text), row)
    got = simulate_arc(cell, extracted(cell), corner, row["related"], row["output"], row["edge"],
                       slew, load, tmp_path)
    arc = (f"{cell} {row['related']}->{row['output']} {row['edge']} {corner} "
           f"[{row['i']}][{row['j']}] (slew {slew} ns, load {load} pF)")
    print(f"{arc}: table {want:.5f} ns, simulated {got:.5f} ns, residual {100 * (want - got) / got:+.2f} %")
    bad = [] if _within(want, got) else [f"table {want:.5f} vs simulated {got:.5f} ns: not within 10 %"]
    for name, f, passes in DAMAGE:
        _, _, entry = _table_point(_with_entry(text, row, got * f), row)
        if _within(entry, got) != passes:
            bad.append(f"entry {name} ({entry:.5f} ns) {'failed' if passes else 'passed'} the 10 % check")
    assert not bad, f"{arc}: " + "; ".join(bad)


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
             "tspc_div2r_1": "u_div2r", "dmp23_1": "u_dmp",
             "quatro_latch_1": "u_quatro", "quatro_cc_latch_1": "u_quatro_cc"}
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
    from bolide.liberty.bench import canonical_netlist
    a = "* x\nC1 CLKF CLK 0.20787f\nC2 D VSS 0.1f\nX0 Q D VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
    b = "* y\nX7 Q D VDD VDD sg13_lv_pmos w=1u l=0.13u\nC9 VSS D 0.1f\nC3 CLK CLKF 0.20787f\n"
    c = b.replace("0.20787f", "0.20788f")
    assert canonical_netlist(a) == canonical_netlist(b)
    assert canonical_netlist(a) != canonical_netlist(c)


def test_simulated_netlist_is_the_same_for_two_magic_orders():
    """The netlist ngspice reads (bench.canonical_order) is one text for two extractions that
    differ only in element order, names and a capacitor's node order, and keeps every
    element and value; a changed value is a changed text; a stray line is a one-line error."""
    from bolide.liberty.bench import canonical_order
    head, ends = ".subckt c A Q VDD VSS\n", ".ends\n"
    a = head + "X0 Q A VDD VDD sg13_lv_pmos w=1u l=0.13u\nC1 A Q 0.2f\nC2 Q VSS 0.1f\nX1 Q A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n" + ends
    b = head + "C7 VSS Q 0.1f\nX9 Q A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nC3 Q A 0.2f\nX4 Q A VDD VDD sg13_lv_pmos w=1u l=0.13u\n" + ends
    ca = canonical_order(a)
    assert ca == canonical_order(b)
    names = [ln.split()[0] for ln in ca.splitlines()[1:-1]]
    assert sorted(names) == ["C1", "C2", "XM1", "XM2"]
    assert sorted(" ".join(ln.split()[1:]) for ln in ca.splitlines()[1:-1]) == sorted(
        ["A Q 0.2f", "Q VSS 0.1f", "Q A VDD VDD sg13_lv_pmos w=1u l=0.13u", "Q A VSS VSS sg13_lv_nmos w=0.5u l=0.13u"])
    assert canonical_order(a.replace("0.1f", "0.11f")) != ca
    with pytest.raises(BolideError, match="not a C, R or X"):
        canonical_order(a.replace("C2 Q", "V2 Q"))
    with pytest.raises(BolideError, match="no .ends"):
        canonical_order(head + "C1 A Q 1f\n")


@pytest.mark.parametrize("kind", ["high", "low"])
def test_saved_prefix_state_gives_the_full_run(kind, tmp_path):
    """A min-pulse-width copy of tspc_div2_1 (tt) started from the saved state at its split
    time (.ic of every cell node, char._q_at) shows the same Q, at the check time and at the
    reference time, as the same copy simulated from t = 0 (within 1 mV), for a pulse that
    works and one too narrow to; a split that cuts through an edge is an error."""
    import bolide.liberty.char as ch
    from bolide.liberty.bench import prepared_netlist
    sp, corner = spec("tspc_div2_1"), ch.lib_corner("tt")
    net = prepared_netlist(extracted("tspc_div2_1"), tmp_path)
    slew = 0.51636e-9
    split = ch._mpw_split(sp, kind, 2.5074e-9)
    copies, times = [], []
    for w in (0.01e-9, 1.0e-9):
        cp, tc, tref, _ = ch._mpw_copy(sp, kind, w, slew, corner.vdd)
        copies.append(cp)
        times.append([tc, tref])
    full = ch._q_at(sp, net, corner, tmp_path, "full", copies, times)
    saved: dict = {}
    part = ch._q_at(sp, net, corner, tmp_path, "part", copies, times, split, saved)
    assert len(saved) == 1, "both copies share one prefix"
    for f, p in zip(full, part):
        assert all(abs(a - b) < 1e-3 for a, b in zip(f, p)), (full, part)
    narrow, wide = full
    assert abs(narrow[0] - narrow[1]) < 0.5 * corner.vdd < abs(wide[0] - wide[1]), full  # fails, works
    with pytest.raises(BolideError, match="crosses the split"):   # into the tested edge's ramp
        ch._q_at(sp, net, corner, tmp_path, "bad", copies[:1], times[:1], split + 2.3e-9, {})
