"""Characterize one extracted cell at one Liberty corner (delay, slew, power, caps,
leakage, setup/hold, min pulse width) with many-copy ngspice decks.

Conventions (kit Liberty): delay 50 % -> 50 %, slew 20 -> 80 %, an input of slew s is a
linear ramp of s/0.6. Internal energy of an output edge = supply energy in the step
minus C_load*VDD^2 when the output rose (the load's share, which STA adds itself),
split evenly over the outputs that switched. Pin capacitance = charge drawn from the
pin's source over its edge / VDD (smallest slew, smallest load). Leakage = VDD x supply
current at a DC op of each state, the outputs and named internal nodes held at the voltages
a transient that reached the state left them at (run_leakage).
Setup/hold: the data edge is swept around the clock edge (bisection, many copies per
deck); setup is the latest data edge that is still captured firmly (output past 80 % /
below 20 % of VDD at the check time), hold the earliest one after which the old value is
kept firmly. Min pulse width: the shortest clock pulse that still gives the right output.
"""
from __future__ import annotations

import dataclasses
import json
import re
from pathlib import Path
from string import Template

from bolide.corners import Corner, get_corner
from bolide.liberty.bench import (Copy, canonical_netlist, deck_text, digest, node, prepared_netlist, run_deck,
                                  SLEW_HI, SLEW_LO, RAMP_PER_SLEW)
from bolide.liberty.specs import CellSpec, spec
from bolide.errors import BolideError
from bolide.sim.spice import BENCH_DIR, run_ngspice, subckt_ports

# Liberty corners: the kit's names and temperatures (tt is 25 C here, not 27 C)
LIB_CORNERS = {
    "tt": ("typ_1p20V_25C", 25.0),
    "ss": ("slow_1p08V_125C", 125.0),
    "ff": ("fast_1p32V_m40C", -40.0),
}
STEP = 25e-9  # one delay-bench step: longest input ramp (4.2 ns) + slowest output
DEF_SLEW = 0.05e-9  # slew of non-related inputs
# delay/slew tables: reltol 1e-3 put hpst_latch_1 CLKF->Q fall (ff, 0.174 ns, 1 fF) at 43 ps
# against 58 ps on the one-DUT 10 ps-step bench; 1e-4 gives 56 ps for 1.13x the time.
# Time step: a 0.2 ns step cap (tstep) spends most points on settled outputs and still
# put slews 7.9 % and energies 7.1 % off a 20 ps / reltol 1e-5 reference (hpst_latch_1 tt
# CLK bench); a 1 ns cap with truncation-error tolerance trtol 0.5 takes 538 points
# instead of 984 and is within 0.5 % (slew/delay) and 3.1 % (energy) of that reference.
DELAY_RELTOL, DELAY_TRTOL, DELAY_TSTEP = "1e-4", "0.5", 1e-9
LEAK_STEP, LEAK_HOLD = 5e-9, 30e-9
CONSTR_LOAD = 5e-15  # output load in setup/hold/mpw benches
# Constraint sweeps (setup/hold, min pulse width) halve a bracket until it is at most
# CONSTR_REL of the entry it gives (its midpoint) or the sweep's floor resolution, and at
# most its coarsest bracket: a sweep point classified the other way moves an entry by one
# final bracket, and 4 % stays below the 5 % change (x1.05) that the regeneration check
# must see; an entry below 20 floors (12 ps setup/hold, 7 ps pulse width) is resolved to
# the floor only. The coarsest bracket (39 ps setup/hold, 23 ps pulse width) keeps large
# entries as fine as a fixed-width sweep resolved them before.
CONSTR_REL = 0.04
# setup/hold: a 5-point grid (1.25 ns) halved down to at most 4 % or 0.61 ps (1.25 ns / 2^11);
# a seeded item (see _waves) starts from the two points 312.5 ps either side of its prediction
POINTS1 = 5
SH_RES = 5e-9 / 4 / 2 ** 11
SH_COARSEST = 5e-9 / 4 / 2 ** 5
SH_WIN = 5e-9 / 4 / 4
SH_IDX = (0, 2, 3)  # constraint-axis points simulated; index 1 is interpolated (run time)
SH_LO, SH_HI = -3.0e-9, 2.0e-9  # data edge sweep around the clock edge (s)
# a pulse narrower than its ramps peaks short of the rail (bench.Copy.pwl), so with slow
# clock edges the minimum width can exceed the ramp: sweep to 6 ns, 9-point first grid
# (0.75 ns) halved down to at most 4 % or 0.37 ps (0.75 ns / 2^11); seeded slews start from
# the two points 375 ps either side of the prediction
MPW_LO, MPW_HI, MPW_POINTS1 = 0.0, 6.0e-9, 9
MPW_RES = (MPW_HI - MPW_LO) / (MPW_POINTS1 - 1) / 2 ** 11
MPW_COARSEST = (MPW_HI - MPW_LO) / (MPW_POINTS1 - 1) / 2 ** 5
MPW_WIN = (MPW_HI - MPW_LO) / (MPW_POINTS1 - 1) / 2


def lib_corner(name: str) -> Corner:
    try:
        return dataclasses.replace(get_corner(name), temp=LIB_CORNERS[name][1])
    except (KeyError, ValueError):
        raise BolideError(f"unknown corner {name!r}; known: tt, ss, ff") from None


def kit_lib(corner: str) -> Path:
    from bolide.sim.spice import kit_dir
    p = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{LIB_CORNERS[corner][0]}.lib"
    if not p.exists():
        raise BolideError(f"kit Liberty not found: {p}")
    return p


def kit_axes(corner: str = "tt") -> dict[str, list[float]]:
    """Index axes of the kit's own templates (ns / pF)."""
    text = kit_lib(corner).read_text()
    ax = {}
    for tname, key in (("TIMING_DELAY_7x7ds1", "delay"), ("CONSTRAINT_4x4", "constraint")):
        m = re.search(r"template \(" + tname + r"\) \{(.*?)\}", text, re.S)
        if not m:
            raise BolideError(f"template {tname} not in {kit_lib(corner)}")
        idx = re.findall(r'index_(\d) \("([^"]+)"\)', m.group(1))
        for i, vals in idx:
            ax[f"{key}_{i}"] = [float(v) for v in vals.split(",")]
    return ax


# ----------------------------------------------------------------- delay benches
def _bench_copies(sp: CellSpec, b, slews, loads, vdd):
    """Copies (slew x load) and their events for one delay bench."""
    copies, grid = [], []
    for i1, s in enumerate(slews):
        for i2, c in enumerate(loads):
            cp = Copy(dict(b.steps[0]), loads={o: c * 1e-12 for o in sp.outputs})
            for i in range(1, len(b.steps)):
                t = i * STEP
                for p, v in b.steps[i].items():
                    if v == b.steps[i - 1][p]:
                        continue
                    if p == b.related or p in b.pair:
                        sl = s * 1e-9
                        cp.events.append((t + sl * RAMP_PER_SLEW / 2, p, v, sl))
                    else:
                        cp.events.append((t + DEF_SLEW * RAMP_PER_SLEW / 2, p, v, DEF_SLEW))
            copies.append(cp)
            grid.append((i1, i2))
    return copies, grid


def _bench_meas(sp, b, copies, vdd):
    m = []
    half, lo, hi = vdd / 2, SLEW_LO * vdd, SLEW_HI * vdd
    outs = sorted({a.output for a in b.arcs})
    for k, cp in enumerate(copies):
        for i in range(len(b.steps)):
            t0, t1 = i * STEP, (i + 1) * STEP
            for o in outs:
                m.append(f".meas tran m_v_{k}_{i}_{o} FIND v({node(o, k)}) AT={t1 - 0.1e-9:.6e}")
            if i == 0 or b.steps[i][b.related] == b.steps[i - 1][b.related]:
                if k == 0:  # pin charge of the other switching pins
                    for p in b.steps[i]:
                        if i > 0 and b.steps[i][p] != b.steps[i - 1][p]:
                            m.append(f".meas tran m_q_{k}_{i}_{p} INTEG i(v{p.lower()}_{k}) FROM={t0:.6e} TO={t1:.6e}")
                continue
            r = node(b.related, k)
            for o in outs:
                on = node(o, k)
                m.append(f".meas tran m_dr_{k}_{i}_{o} TRIG v({r}) VAL={half} TD={t0:.6e} CROSS=1 "
                         f"TARG v({on}) VAL={half} TD={t0:.6e} RISE=1")
                m.append(f".meas tran m_df_{k}_{i}_{o} TRIG v({r}) VAL={half} TD={t0:.6e} CROSS=1 "
                         f"TARG v({on}) VAL={half} TD={t0:.6e} FALL=1")
                m.append(f".meas tran m_tr_{k}_{i}_{o} TRIG v({on}) VAL={lo} TD={t0:.6e} RISE=1 "
                         f"TARG v({on}) VAL={hi} TD={t0:.6e} RISE=1")
                m.append(f".meas tran m_tf_{k}_{i}_{o} TRIG v({on}) VAL={hi} TD={t0:.6e} FALL=1 "
                         f"TARG v({on}) VAL={lo} TD={t0:.6e} FALL=1")
            m.append(f".meas tran m_e_{k}_{i} INTEG i(vvdd_{k}) FROM={t0:.6e} TO={t1:.6e}")
            if k == 0:
                for p in b.steps[i]:
                    if b.steps[i][p] != b.steps[i - 1][p]:
                        m.append(f".meas tran m_q_{k}_{i}_{p} INTEG i(v{p.lower()}_{k}) FROM={t0:.6e} TO={t1:.6e}")
    return m


def _level(v, vdd):
    return 1 if v > SLEW_HI * vdd else 0 if v < SLEW_LO * vdd else None


def _switch_pattern(r, k, n_steps, outs, vdd):
    """Per step and output: did the output change level (None: not settled)."""
    pat = []
    for i in range(1, n_steps):
        for o in outs:
            before = _level(r.get(f"m_v_{k}_{i - 1}_{o}".lower(), vdd / 2), vdd)
            after = _level(r.get(f"m_v_{k}_{i}_{o}".lower(), vdd / 2), vdd)
            pat.append(None if before is None or after is None else before != after)
    return pat


def _working_rows(rows, n2, n_steps, outs, vdd) -> int:
    """Number of leading slew rows in which every copy switches its outputs at the same
    steps as the fastest-slew, smallest-load copy: a row where the cell miscounts (seen:
    dmp23_1 at ff with a 1.26 ns clock edge stops dividing, with 2.5 ns it toggles on
    both edges) gives no table values, whatever edges it happens to show."""
    ref = _switch_pattern(rows[0], 0, n_steps, outs, vdd)
    for i1, r in enumerate(rows):
        if any(_switch_pattern(r, k, n_steps, outs, vdd) != ref for k in range(n2)):
            return i1
    return len(rows)


def run_delay_bench(sp, b, net, corner, ax, wd):
    slews, loads = ax["delay_1"], ax["delay_2"]
    vdd = corner.vdd
    copies, grid = _bench_copies(sp, b, slews, loads, vdd)
    n1, n2 = len(slews), len(loads)
    rows = []  # one deck per input slew: its copies share their input edge times
    for i1 in range(n1):
        row = copies[i1 * n2:(i1 + 1) * n2]
        text = deck_text(sp.name, net, corner, row, _bench_meas(sp, b, row, vdd), STEP * len(b.steps),
                         tstep=DELAY_TSTEP, reltol=DELAY_RELTOL, trtol=DELAY_TRTOL)
        rows.append(run_deck(text, wd, f"{sp.name}_{corner.name}_{b.name}_{i1}"))
    tables = {}  # (output, edge) -> {"delay": 2D, "slew": 2D, "energy": 2D}
    caps: dict[tuple[str, str], list[float]] = {}
    outs = sorted({a.output for a in b.arcs})
    n_ok = _working_rows(rows, n2, len(b.steps), outs, vdd)
    for k, (i1, i2) in enumerate(grid):
        if i1 >= n_ok:
            continue
        r, k = rows[i1], i2  # measurement names use the copy's index in its row deck
        for i in range(1, len(b.steps)):
            if i1 == 0 and k == 0:
                for p in b.steps[i]:
                    q = r.get(f"m_q_{k}_{i}_{p}".lower())
                    if q is not None and b.steps[i][p] != b.steps[i - 1][p]:
                        caps.setdefault((p, "rise" if b.steps[i][p] else "fall"), []).append(abs(q) / vdd)
            if b.steps[i][b.related] == b.steps[i - 1][b.related]:
                continue
            switched = []
            for o in outs:
                before = _level(r.get(f"m_v_{k}_{i - 1}_{o}".lower(), vdd / 2), vdd)
                after = _level(r.get(f"m_v_{k}_{i}_{o}".lower(), vdd / 2), vdd)
                if before is None or after is None or before == after:
                    continue
                switched.append((o, "rise" if after else "fall"))
            if not switched:
                continue
            e = -vdd * r.get(f"m_e_{k}_{i}", 0.0)
            for o, edge in switched:
                if edge == "rise":
                    e -= copies[i1 * n2 + k].loads[o] * vdd * vdd
            for o, edge in switched:
                d = r.get(f"m_d{edge[0]}_{k}_{i}_{o}".lower())
                t = r.get(f"m_t{edge[0]}_{k}_{i}_{o}".lower())
                tb = tables.setdefault((o, edge), {q: [[None] * n2 for _ in range(n1)]
                                                   for q in ("delay", "slew", "energy")})
                if tb["delay"][i1][i2] is not None or d is None or t is None:
                    continue
                tb["delay"][i1][i2] = d * 1e9
                tb["slew"][i1][i2] = t * 1e9
                tb["energy"][i1][i2] = e / len(switched) * 1e12
    res, limit = {}, None
    for a in b.arcs:
        for edge in a.only:
            tb = tables.get((a.output, edge))
            full = [i for i in range(n1) if tb and all(v is not None for v in tb["delay"][i])]
            if tb is None or len(full) < 2 or full != list(range(len(full))):
                raise BolideError(f"{sp.name} {corner.name}: arc {a.related}->{a.output} {edge}: "
                                  f"no complete table (see {wd})")
            if len(full) < n1:
                # the cell does not work with the slowest input edges (TSPC with a slow
                # clock): the pin gets max_transition = last slew that works, and the rows
                # beyond it repeat that last working row so the table stays 7x7 (STA flags
                # any use beyond max_transition; an extrapolated trend went negative)
                limit = min(limit or 1e9, slews[len(full) - 1])
                for q in ("delay", "slew", "energy"):
                    t = tb[q]
                    for i in range(len(full), n1):
                        t[i] = list(t[len(full) - 1])
            res[f"{a.related}>{a.output}>{edge}"] = tb
    if limit is not None:
        res["max_transition"] = {p: limit for p in (b.related,) + tuple(b.pair)}
    return res, caps


# ----------------------------------------------------------------- leakage
def _leak_when(sp, final, outs):
    terms = [(p if v else f"!{p}") for p, v in final.items()]
    if sp.stateful:
        terms += [(o if v else f"!{o}") for o, v in outs.items()]
    return "&".join(terms)


def _named_nodes(text: str, cell: str) -> list[str]:
    """Internal nets of the extracted cell that carry a layout label (Magic names the
    others a_X_Y#): storage and output nodes."""
    _, ports = subckt_ports(text, cell)
    nets, inside = set(), False
    for ln in text.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            inside = t[1].lower() == cell.lower()
        elif t[0].lower() == ".ends":
            inside = False
        elif inside and t[0][0] in "XxMm":
            nets.update(t[1:5])
        elif inside and t[0][0] in "CcRr":
            nets.update(t[1:3])
    return sorted(n for n in nets if "#" not in n and n not in ports and n != "0")


def _hold_netlist(net: Path, cell: str, held: list[str], wd: Path) -> tuple[Path, str]:
    """Copy of the simulation netlist whose cell has `held` as extra ports."""
    text = net.read_text()
    name, ports = subckt_ports(text, cell)
    out, inside = [], False
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt" and t[1].lower() == cell.lower():
            ln = f".subckt {name}_hold {' '.join(ports + held)}"
        out.append(ln)
    f = wd / f"{cell}_hold.spice"
    f.write_text("\n".join(out) + "\n")
    return f.resolve(), f"{name}_hold"


HOLD_R = 10e6  # ohm: holds a floating node (100 pA of leakage moves it 1 mV) and barely
# loads a driven one (on-resistance ~10 kohm: 0.1 % of its voltage)


def _hold(tag: str, n: str, v: float, vdd: float) -> list[str]:
    """A node held through HOLD_R at v clamped to the rails (a floating node pushed past a
    rail by a coupled edge is not a static state)."""
    v = min(max(v, 0.0), vdd)
    return [f"Vh{tag} hs{tag} 0 {v:.6g}", f"Rh{tag} hs{tag} {n} {HOLD_R:g}"]


def run_leakage(sp, net, corner, wd):
    """Leakage per state. A short transient brings each copy into its state (as the cell
    would get there); then a DC op of the same state with the outputs and the named internal
    nodes held (through HOLD_R) at the transient's end voltages gives the supply current. Averaging the
    transient itself gave negative values where a node floats (celem2clk_1 with Y not driven:
    its charge flows back during the window) and crowbar current where a dynamic node sat
    mid-rail only because the window was short."""
    copies, seqs = [], []
    for pre in sp.leak_presets:
        for f in sp.leak_finals:
            seq = list(pre) + [f]
            cp = Copy(dict(seq[0]), loads={o: CONSTR_LOAD for o in sp.outputs})
            for i in range(1, len(seq)):
                for p, v in seq[i].items():
                    if v != seq[i - 1][p]:
                        cp.events.append((i * LEAK_STEP + DEF_SLEW, p, v, DEF_SLEW))
            copies.append(cp)
            seqs.append(seq)
    tend = (max(len(s) for s in seqs) - 1) * LEAK_STEP + LEAK_HOLD
    named = _named_nodes(net.read_text(), sp.name)
    meas = []
    for k in range(len(copies)):
        for o in sp.outputs:
            meas.append(f".meas tran m_v_{k}_{o} FIND v({node(o, k)}) AT={tend:.6e}")
        for n in named:
            meas.append(f".meas tran m_n_{k}_{n} FIND v(x{k}.{n}) AT={tend:.6e}")
    r = run_deck(deck_text(sp.name, net, corner, copies, meas, tend + 1e-9, tstep=1e-9),
                 wd, f"{sp.name}_{corner.name}_leak")
    hnet, hname = _hold_netlist(net, sp.name, named, wd)
    _, ports = subckt_ports(net.read_text(), sp.name)
    lines, prints, keep = [], [], []
    for k, seq in enumerate(seqs):
        outs = {o: _level(r[f"m_v_{k}_{o}".lower()], corner.vdd) for o in sp.outputs}
        if sp.stateful and any(v is None for v in outs.values()):
            continue  # output not at a level (floating midway): no `when` can name it
        keep.append((k, _leak_when(sp, seq[-1], outs)))
        lines.append(f"Vvdd_{k} vdd_{k} 0 {corner.vdd:g}")
        conn = []
        for p in ports:
            if p.lower() == "vdd":
                conn.append(f"vdd_{k}")
            elif p.lower() == "vss":
                conn.append("vss")
            elif p in seq[-1]:
                lines.append(f"V{p.lower()}_{k} {node(p, k)} 0 {seq[-1][p] * corner.vdd:g}")
                conn.append(node(p, k))
            else:  # an output: held like the named nodes
                lines += _hold(f"{p.lower()}_{k}", node(p, k), r[f"m_v_{k}_{p}".lower()], corner.vdd)
                conn.append(node(p, k))
        for n in named:
            lines += _hold(f"{k}_{n}", f"h{k}_{n}", r[f"m_n_{k}_{n}".lower()], corner.vdd)
            conn.append(f"h{k}_{n}")
        lines.append(f"X{k} {' '.join(conn)} {hname}")
        prints.append(f"print i(vvdd_{k})")
    text = Template((BENCH_DIR / "char_leak_op.spice").read_text()).substitute(
        cell=sp.name, corner=corner.name, ncopies=len(keep), lib_line=corner.lib_line,
        netlist=str(hnet), temp=f"{corner.temp:g}", copies="\n".join(lines), prints="\n".join(prints))
    deck = wd / f"{sp.name}_{corner.name}_leakop.spice"
    deck.write_text(text)
    proc = run_ngspice(deck, wd)
    log = proc.stdout + proc.stderr
    (wd / f"{sp.name}_{corner.name}_leakop.log").write_text(log)
    cur = {int(m.group(1)): float(m.group(2))
           for m in re.finditer(r"^i\(vvdd_(\d+)\)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    if len(cur) != len(keep):
        raise BolideError(f"{sp.name} {corner.name}: leakage op gave {len(cur)} of {len(keep)} currents; see {deck}")
    states: dict[str, list[float]] = {}
    for k, when in keep:
        states.setdefault(when, []).append(-cur[k] * corner.vdd * 1e12)
    return {w: sum(v) / len(v) for w, v in states.items()}


# ----------------------------------------------------------------- constraints
_T_CONSTR = 4e-9 + 2 * 2.6e-9 * RAMP_PER_SLEW  # one phase of a constraint bench


def _dmp_clock(k: int):
    """dmp23_1 constraint bench clock: rising edges at (j + 0.5) T for j < k (DEF_SLEW),
    falling half a period later; the tested edge is edge k, at (k + 0.5) T."""
    T = _T_CONSTR
    ev = []
    for j in range(k):
        ev += [((j + 0.5) * T, "CLK", 1, DEF_SLEW), ((j + 1) * T, "CLK", 0, DEF_SLEW)]
    return ev, (k + 0.5) * T


DMP_EDGES = 8  # clock edges of the dmp23_1 phase finder


def _dmp_edge(sp, net, corner, wd, mc_old: int) -> int:
    """dmp23_1 has no reset and starts where the DC op puts it: run the clock with MC held at
    its old value and return the first edge k >= 2 whose state before it is Q1=0, Q2=1 (Q was
    1 before edge k-1 and is 0 before edge k; Q2 takes Q1 at every edge): the edge where MC
    decides the next Q1."""
    ev, _ = _dmp_clock(DMP_EDGES)
    cp = Copy({"CLK": 0, "MC": mc_old}, events=ev, loads={"Q": CONSTR_LOAD})
    before = [(j + 0.5) * _T_CONSTR - 0.5e-9 for j in range(DMP_EDGES)]
    v = _q_at(sp, net, corner, wd, f"{sp.name}_{corner.name}_dmpphase{mc_old}", [cp], [before])[0]
    lv = [_level(x, corner.vdd) for x in v]
    for k in range(2, DMP_EDGES):
        if lv[k - 1] == 1 and lv[k] == 0:
            return k
    raise BolideError(f"{sp.name} {corner.name}: no Q1=0/Q2=1 state with MC={mc_old} (Q before edges {lv}); see {wd}")


def _new_level(sp, rise: bool) -> int:
    """Output level when the new value of the constraint pin is captured."""
    if sp.constraint == "dmp_mc":  # MC rising captured keeps Q1 = 0; MC falling gives Q1 = 1
        return 0 if rise else 1
    return 1 if rise else 0


def _constraint_copy(sp, kind, rise, x, s_d, s_c, vdd, k_edge: int = 0):
    """Copy for setup/hold (kind 'latch'/'dff'/'dmp_mc'): data edge at Tc + x; returns copy, t_check."""
    a, n = (0, 1) if rise else (1, 0)  # old and new data
    T = _T_CONSTR
    tc = 2 * T
    if kind == "dmp_mc":
        ev, tc = _dmp_clock(k_edge)
        cp = Copy({"CLK": 0, "MC": a}, events=ev, loads={"Q": CONSTR_LOAD})
        cp.events += [(tc, "CLK", 1, s_c), (tc + x, "MC", n, s_d)]
        return cp, tc + T / 2 - 0.5e-9   # before the falling edge (TSPC output stable)
    if kind == "latch":
        cp = Copy({"D": a, "CLK": 0, "CLKF": 1}, loads={"Q": CONSTR_LOAD})
        cp.events += [(tc, "CLK", 1, s_c), (tc, "CLKF", 0, s_c)]
        cp.events.append((tc + x, "D", n, s_d))
    else:  # dff: capture old at T, clock low, edge at tc
        cp = Copy({"D": a, "CLK": 0}, loads={"Q": CONSTR_LOAD})
        cp.events += [(T / 2, "CLK", 1, DEF_SLEW), (T, "CLK", 0, DEF_SLEW), (tc, "CLK", 1, s_c)]
        cp.events.append((tc + x, "D", n, s_d))
    return cp, tc + T


def _sh_split(sp, k_edge: int, slew_max: float) -> float:
    """Split time of a setup/hold copy (_q_at): before the earliest start of the tested
    clock edge or data edge (x >= SH_LO, slews up to slew_max s), 0.5 ns margin."""
    tc = _dmp_clock(k_edge)[1] if sp.constraint == "dmp_mc" else 2 * _T_CONSTR
    return tc + SH_LO - slew_max * RAMP_PER_SLEW / 2 - 0.5e-9


def _brackets(seen: dict, it: int, lo: float, hi: float):
    """Setup-side and hold-side brackets of one item from its classified points."""
    xs = sorted((x, c) for (i, x), c in seen.items() if i == it)
    news = [x for x, c in xs if c == "new"]
    olds = [x for x, c in xs if c == "old"]
    a_s = max(news) if news else lo
    b_s = min([x for x, c in xs if x > a_s] or [hi])
    b_h = min(olds) if olds else hi
    a_h = max([x for x, c in xs if x < b_h] or [lo])
    return (a_s, b_s), (a_h, b_h)


def _refine(classify, n_items, lo, hi, res, coarsest, first=POINTS1, seeds=None, win=0.0, rel=CONSTR_REL):
    """Bracket two boundaries per item along x in [lo, hi] by rounds of many-copy decks,
    halving every bracket until it is at most `coarsest` wide and at most `res` wide or
    `rel` of the absolute value of its midpoint (the entry it gives).

    classify(list of (item, x)) -> {(item, x): 'new' | 'old' | 'mid'}: 'new' for early x,
    'old' for late x. An item starts from a `first`-point grid over [lo, hi], or, given a
    seed g (seeds[item], a prediction from a neighbouring slew), from the two points
    g -/+ win; a boundary outside that window is still bracketed (by lo or hi) and halved
    down like any other. Returns per item (x_new, x_old): the last x still 'new' and the
    first x already 'old', each the midpoint of its final bracket. Points shared by both
    brackets are simulated once, so a narrow window costs one bracket per round."""
    seeds = seeds or {}
    grid = [lo + (hi - lo) * j / (first - 1) for j in range(first)]
    pts = []
    for it in range(n_items):
        if it in seeds:
            pts += [(it, min(max(seeds[it] + d, lo), hi)) for d in (-win, win)]
        else:
            pts += [(it, x) for x in grid]
    seen = dict(classify(sorted(set(pts))))
    for _ in range(40):
        brs = [_brackets(seen, it, lo, hi) for it in range(n_items)]
        pts = sorted({(it, (a + b) / 2) for it, br in enumerate(brs) for a, b in br
                      if b - a > min(coarsest, max(res, rel * abs(a + b) / 2)) * (1 + 1e-9)})
        if not pts:
            return [((s[0] + s[1]) / 2, (h[0] + h[1]) / 2) for s, h in brs]
        seen.update(classify(pts))
    raise BolideError("constraint sweep did not converge")


def _waves(keys: list, lane, pos, solve, known: dict | None = None) -> dict:
    """Solve items in waves along one slew axis: keys grouped by `lane(key)` (the other
    axes) and ordered by `pos(key)` (slew, ns). The first point of each lane is swept over
    the whole range (unless `known` holds it); the next is seeded by the previous result,
    later ones by a straight line through the previous two. solve(keys, seeds) -> {key:
    (x_new, x_old)}, seeds {key: predicted centre}. Returns known + solved."""
    lanes: dict = {}
    for k in keys:
        lanes.setdefault(lane(k), []).append(k)
    for v in lanes.values():
        v.sort(key=pos)
    out: dict = dict(known or {})
    for w in range(max(len(v) for v in lanes.values())):
        wave, seeds = [], {}
        for v in lanes.values():
            if w >= len(v) or v[w] in out:
                continue
            k = v[w]
            wave.append(k)
            mid = [sum(out[p]) / 2 for p in v[:w]]
            if w == 1:
                seeds[k] = mid[0]
            elif w >= 2:
                x0, x1, x2 = pos(v[w - 2]), pos(v[w - 1]), pos(k)
                seeds[k] = mid[-1] + (mid[-1] - mid[-2]) * (x2 - x1) / (x1 - x0)
        if wave:
            out.update(solve(wave, seeds))
    return out


# pass/fail decks (setup/hold, min pulse width): a latch near its decision point follows
# the integration error. hpst_latch_1 tt, D rising with a 2.5 ns edge, fastest clock: the
# setup boundary came out 0.75 ns at reltol 1e-3 (ngspice's trtol 7), 0.85-0.90 ns at 1e-4
# with trtol 0.5, and 0.90-0.95 ns at 1e-5 with trtol 0.5 as with 1e-5 / trtol 0.1 / 20 ps
# steps (converged); 1e-5 / 0.5 costs about 1.2x the loose setting
CONSTR_RELTOL, CONSTR_TRTOL = "1e-5", "0.5"
CHUNK = 6  # copies per constraint deck: every copy has its own edge times, and ngspice
# steps all copies at every copy's breakpoints, so big decks cost ~N^2; small decks ~N


def _q_at(sp, net, corner, wd, name, copies, times, t_split=None, saved=None):
    """Run copies in CHUNK-sized decks; return per copy [v(Q) at each of its times].

    With `t_split` (s; one for all copies or a list, one per copy), every copy starts from
    a saved state: the events before t_split (each ramp finished by then) are the copy's
    prefix, the rest start after it. Copies with the same split, initial levels, prefix
    and loads share one prefix run (cached in `saved`), which simulates one copy up to
    t_split and measures every node of the cell there (and v(Q) at any asked time before
    it); each copy then runs from t_split on, its nodes set to those voltages with .ic
    and its later events shifted by -t_split. A flip-flop's or prescaler's bench spends
    most of its time points clocking the cell into the tested state; that is simulated
    once per prefix instead of once per copy."""
    if t_split is None:
        return _run_chunks(sp, net, corner, wd, name, copies, times, {})
    saved = {} if saved is None else saved
    splits = t_split if isinstance(t_split, list) else [t_split] * len(copies)
    posts, ics, out_idx = [], [], []
    early: dict[int, dict[int, float]] = {}
    for c, (cp, ts, t_split) in enumerate(zip(copies, times, splits)):
        pre = sorted(e for e in cp.events if e[0] < t_split)
        for t50, pin, _, slew in cp.events:
            half = slew * RAMP_PER_SLEW / 2
            if (t50 < t_split and t50 + half > t_split) or (t50 >= t_split and t50 - half < t_split):
                raise BolideError(f"{name}: the {pin} edge at {t50 * 1e9:.3f} ns crosses the split at "
                                  f"{t_split * 1e9:.3f} ns")
        key = (t_split, tuple(sorted(cp.init.items())), tuple(pre), tuple(sorted(cp.loads.items())))
        want = sorted({t for t in ts if t < t_split})
        st = saved.get(key)
        if st is None or any(t not in st["early"] for t in want):
            st = _prefix_state(sp, net, corner, wd, f"{name}_prefix{len(saved)}", cp.init, pre, cp.loads,
                               t_split, sorted(set(want) | set(st["early"] if st else ())))
            saved[key] = st
        levels = dict(cp.init)
        for _, pin, val, _ in pre:
            levels[pin] = val
        k = len(posts)
        posts.append(Copy(levels, [(t - t_split, p, v, s) for t, p, v, s in cp.events if t >= t_split],
                          dict(cp.loads)))
        ics.append(st["nodes"])
        early[c] = {i: st["early"][t] for i, t in enumerate(ts) if t < t_split}
        out_idx.append([t - t_split for t in ts if t >= t_split])
    late = _run_chunks(sp, net, corner, wd, name, posts, out_idx, dict(enumerate(ics)))
    out = []
    for c, ts in enumerate(times):
        it = iter(late[c])
        out.append([early[c][i] if i in early[c] else next(it) for i in range(len(ts))])
    return out


def _run_chunks(sp, net, corner, wd, name, copies, times, ics):
    """The copies in CHUNK-sized decks; `ics` {copy index: {node: V}} gives a copy's
    starting node voltages (node: a cell-internal node name, or an output pin)."""
    out = []
    for j in range(0, len(copies), CHUNK):
        cps, tms = copies[j:j + CHUNK], times[j:j + CHUNK]
        meas = [f".meas tran m_v_{k}_{i} FIND v({node('Q', k)}) AT={t:.6e}"
                for k, ts in enumerate(tms) for i, t in enumerate(ts)]
        for k in range(len(cps)):
            if j + k in ics:
                meas.append(".ic " + " ".join(
                    f"v({node(n, k) if n in sp.outputs else f'x{k}.{n}'})={v:.9g}"
                    for n, v in sorted(ics[j + k].items())))
        tstop = max(max(ts) for ts in tms if ts) + 1e-9
        r = run_deck(deck_text(sp.name, net, corner, cps, meas, tstop, tstep=1e-9, reltol=CONSTR_RELTOL,
                               trtol=CONSTR_TRTOL), wd, f"{name}_{j // CHUNK}")
        out += [[r[f"m_v_{k}_{i}"] for i in range(len(ts))] for k, ts in enumerate(tms)]
    return out


def _cell_nodes(net: Path, cell: str) -> list[str]:
    """The nodes inside the cell's subcircuit that are not its ports (C, R and MOS X lines)."""
    ports = set(subckt_ports(net.read_text(), cell)[1])
    nodes: set[str] = set()
    inside = False
    for ln in net.read_text().splitlines():
        tok = ln.split()
        if not tok:
            continue
        head = tok[0].lower()
        if head == ".subckt":
            inside = tok[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "cr":
            nodes.update(tok[1:3])
        elif inside and head[0] == "x":
            n = next(i for i, x in enumerate(tok) if "=" in x) if any("=" in x for x in tok) else len(tok)
            nodes.update(tok[1:n - 1])
    return sorted(nodes - ports - {"0"})


def _prefix_state(sp, net, corner, wd, name, init, events, loads, t_split, early_times):
    """One copy run to t_split: {'nodes': {cell-internal node or output pin: V at t_split},
    'early': {t: v(Q) at t}} for the asked times before t_split."""
    inner = _cell_nodes(net, sp.name)
    probes = [(n, f"v(x0.{n})") for n in inner] + [(o, f"v({node(o, 0)})") for o in sp.outputs]
    meas = [f".meas tran m_n{i} FIND {expr} AT={t_split:.9e}" for i, (_, expr) in enumerate(probes)]
    meas += [f".meas tran m_e{i} FIND v({node('Q', 0)}) AT={t:.6e}" for i, t in enumerate(early_times)]
    r = run_deck(deck_text(sp.name, net, corner, [Copy(dict(init), list(events), dict(loads))], meas,
                           t_split + 1e-12, tstep=1e-9, reltol=CONSTR_RELTOL, trtol=CONSTR_TRTOL), wd, name)
    missing = [expr for i, (_, expr) in enumerate(probes) if f"m_n{i}" not in r]
    if missing:
        raise BolideError(f"{name}: no voltage for {', '.join(missing[:3])} at the split; see {wd / name}.log")
    return {"nodes": {n: r[f"m_n{i}"] for i, (n, _) in enumerate(probes)},
            "early": {t: r[f"m_e{i}"] for i, t in enumerate(early_times)}}


def run_setup_hold(sp, net, corner, ax, wd, clk_limit: float | None = None, saved_state: bool = True):
    """Setup and hold tables (ns) for both data edges, rows data slew, columns clock slew.
    Clock slews beyond the clock pin's max_transition (`clk_limit`, ns: the cell does not
    count there) are not simulated: their columns repeat the last working one, as the
    delay tables do (dmp23_1 at ff gave sweep-range ends, -3 / 2 ns, with a 2.5 ns clock)."""
    vdd = corner.vdd
    sl = [s * 1e-9 for s in ax["constraint_1"]]
    ok = [i for i, x in enumerate(ax["constraint_1"]) if clk_limit is None or x <= clk_limit + 1e-9]
    clk_idx = sorted({i for i in SH_IDX if i in ok} | {ok[-1]})
    items = [(rise, i1, i2) for rise in (True, False) for i1 in SH_IDX for i2 in clk_idx]
    rnd = [0]
    saved: dict = {}   # prefix states (_q_at), shared by every round of this cell-corner
    k_edge = {}
    if sp.constraint == "dmp_mc":
        k_edge = {True: _dmp_edge(sp, net, corner, wd, 0), False: _dmp_edge(sp, net, corner, wd, 1)}

    def solve(keys, seeds):
        def classify(pts):
            copies, tck = [], []
            for it, x in pts:
                rise, i1, i2 = keys[it]
                cp, tc = _constraint_copy(sp, sp.constraint, rise, x, sl[i1], sl[i2], vdd, k_edge.get(rise, 0))
                copies.append(cp)
                tck.append([tc])
            rnd[0] += 1
            splits = [_sh_split(sp, k_edge.get(keys[it][0], 0), max(sl)) for it, _ in pts] if saved_state else None
            v = _q_at(sp, net, corner, wd, f"{sp.name}_{corner.name}_setuphold{rnd[0]}", copies, tck,
                      splits, saved)
            out = {}
            for k, (it, x) in enumerate(pts):
                lv = _level(v[k][0], vdd)
                new = _new_level(sp, keys[it][0])
                out[(it, x)] = "new" if lv == new else "old" if lv == 1 - new else "mid"
            return out
        seeds_i = {keys.index(k): g for k, g in seeds.items()}
        return dict(zip(keys, _refine(classify, len(keys), SH_LO, SH_HI, SH_RES, SH_COARSEST, seeds=seeds_i, win=SH_WIN)))

    # the fastest-clock column along the data slew (only its fastest-data point is swept
    # over the whole range), then every row along the clock slew from that column
    c0 = [k for k in items if k[2] == clk_idx[0]]
    res = _waves(c0, lambda k: k[0], lambda k: ax["constraint_1"][k[1]], solve)
    res = _waves(items, lambda k: (k[0], k[1]), lambda k: ax["constraint_1"][k[2]], solve, res)
    out = {}
    for key in items:
        rise, i1, i2 = key
        e = "rise" if rise else "fall"
        for which, v in (("setup", -res[key][0]), ("hold", res[key][1])):
            tab = out.setdefault(f"{which}_{e}", [[None] * len(sl) for _ in sl])
            tab[i1][i2] = v * 1e9
    for tab in out.values():  # fill the points not simulated: linear in slew, rows then columns
        for row in tab:
            _fill(row, ax["constraint_1"])
            for j in range(ok[-1] + 1, len(sl)):
                row[j] = row[ok[-1]]
        for j in range(len(sl)):
            col = [tab[i][j] for i in range(len(sl))]
            _fill(col, ax["constraint_1"])
            for i in range(len(sl)):
                tab[i][j] = col[i]
    return out


def _fill(v: list, ax: list[float]) -> None:
    """Linear interpolation of the None entries of v between known neighbours on axis ax."""
    known = [i for i, x in enumerate(v) if x is not None]
    if len(known) < 2:
        return
    for i, x in enumerate(v):
        if x is None and known[0] < i < known[-1]:
            a = max(k for k in known if k < i)
            b = min(k for k in known if k > i)
            v[i] = v[a] + (v[b] - v[a]) * (ax[i] - ax[a]) / (ax[b] - ax[a])


def _mpw_copy(sp, kind, w, s, vdd):
    """Copy with one clock pulse of width w (50 %-50 %, a triangle where w is shorter than
    the ramps). Returns copy, t_check, t_ref, expected Q: a latch must show Q = 1 at
    t_check; a flip-flop or divider must show at t_check the opposite of Q at t_ref
    (just before the tested edge)."""
    T = _T_CONSTR
    if sp.mpw == "latch":  # transparent (CLK low) pulse carries D=1 to Q (Q=0 before)
        cp = Copy({"D": 0, "CLK": 0, "CLKF": 1}, loads={"Q": CONSTR_LOAD})
        cp.events += [(T / 2, "CLK", 1, DEF_SLEW), (T / 2, "CLKF", 0, DEF_SLEW), (T, "D", 1, DEF_SLEW)]
        t0 = 2 * T
        cp.events += [(t0, "CLK", 0, s), (t0, "CLKF", 1, s), (t0 + w, "CLK", 1, s), (t0 + w, "CLKF", 0, s)]
        return cp, t0 + w + T, None, 1
    init = {p: 0 for p in sp.inputs}
    if "RESET_B" in init:
        init["RESET_B"] = 1
    cp = Copy(init, loads={"Q": CONSTR_LOAD})
    for j in range(3):  # settle: 3 slow clock periods
        cp.events += [((2 * j + 0.5) * T / 2, "CLK", 1, DEF_SLEW), ((2 * j + 1.5) * T / 2, "CLK", 0, DEF_SLEW)]
    t0 = 4 * T
    if kind == "high":  # the tested edge rises at t0, stays high for w, falls
        if "D" in init:
            cp.events.append((3.2 * T, "D", 1, DEF_SLEW))  # Q=0 now; the tested edge must load 1
        cp.events += [(t0, "CLK", 1, s), (t0 + w, "CLK", 0, s)]
        return cp, t0 + w + T, t0 - s * RAMP_PER_SLEW / 2 - 0.2e-9, None
    # low pulse: rise (Q settles), long high, fall, low for w, rise (the tested edge)
    if "D" in init:  # the first edge loads 1, the tested edge must load 0
        cp.events += [(3.2 * T, "D", 1, DEF_SLEW), (t0 + T / 4, "D", 0, DEF_SLEW)]
    cp.events += [(t0, "CLK", 1, DEF_SLEW), (t0 + T, "CLK", 0, s), (t0 + T + w, "CLK", 1, s)]
    return cp, t0 + T + w + T, t0 + T / 2, None


def _mpw_split(sp, kind: str, slew_max: float) -> float:
    """Split time of a min-pulse-width copy (_q_at): before the earliest start of the
    tested clock edge (slews up to slew_max s), 0.5 ns margin."""
    T = _T_CONSTR
    t_edge = 2 * T if sp.mpw == "latch" else (4 * T if kind == "high" else 5 * T)
    return t_edge - slew_max * RAMP_PER_SLEW / 2 - 0.5e-9


def run_mpw(sp, net, corner, ax, wd, clk_limit: float | None = None, saved_state: bool = True):
    """Minimum pulse width (ns) per clock slew: 'low' (and 'high' for flip-flops).
    Clock slews beyond the clock's max_transition (`clk_limit`, ns) are not simulated and
    repeat the last working slew's value, as the delay and setup/hold tables do."""
    vdd = corner.vdd
    sl = [s * 1e-9 for s in ax["constraint_1"]]
    ok = [i for i, x in enumerate(ax["constraint_1"]) if clk_limit is None or x <= clk_limit + 1e-9]
    kinds = ["low"] if sp.mpw == "latch" else ["high", "low"]
    items = [(kind, i) for kind in kinds for i in ok]
    rnd = [0]
    saved: dict = {}   # prefix states (_q_at), shared by every round of this cell-corner

    def solve(keys, seeds):
        def classify(pts):
            copies, tck, exp = [], [], []
            for it, w in pts:
                kind, i = keys[it]
                cp, tc, tref, e = _mpw_copy(sp, kind, w, sl[i], vdd)
                copies.append(cp)
                tck.append([tc] if tref is None else [tc, tref])
                exp.append(e)
            rnd[0] += 1
            splits = [_mpw_split(sp, keys[it][0], max(sl)) for it, _ in pts] if saved_state else None
            v = _q_at(sp, net, corner, wd, f"{sp.name}_{corner.name}_mpw{rnd[0]}", copies, tck,
                      splits, saved)
            out = {}
            for k, p in enumerate(pts):
                lv = _level(v[k][0], vdd)
                if exp[k] is not None:
                    good = lv == exp[k]
                else:  # flip-flop, divider: the tested edge must change Q
                    b = _level(v[k][1], vdd)
                    good = b is not None and lv is not None and lv != b
                out[p] = "old" if good else "new"  # pass for long pulses
            return out
        seeds_i = {keys.index(k): g for k, g in seeds.items()}
        return dict(zip(keys, _refine(classify, len(keys), MPW_LO, MPW_HI, MPW_RES, MPW_COARSEST, first=MPW_POINTS1,
                                      seeds=seeds_i, win=MPW_WIN)))

    res = _waves(items, lambda k: k[0], lambda k: ax["constraint_1"][k[1]], solve)
    out = {}
    for kind, i in items:
        w = res[(kind, i)][1]
        if w > MPW_HI - (MPW_HI - MPW_LO) / (MPW_POINTS1 - 1):
            # no width in the sweep passed: that is not a pulse width (it was 2.49 ns
            # for the dividers at ff with 2.5 ns edges, beyond max_transition)
            raise BolideError(f"{sp.name} {corner.name}: no {kind} clock pulse up to "
                              f"{MPW_HI * 1e9:g} ns works at clock slew {sl[i] * 1e9:g} ns (see {wd})")
        out.setdefault(kind, [None] * len(sl))[i] = w * 1e9
    for row in out.values():
        for j in range(ok[-1] + 1, len(sl)):
            row[j] = row[ok[-1]]
    return out


# ----------------------------------------------------------------- one cell, one corner
CHAR_VERSION = "2"


def cache_key(net: Path, corner: Corner, ax: dict) -> str:
    here = Path(__file__).resolve().parent
    srcs = [(here / f).read_bytes() for f in ("char.py", "bench.py", "specs.py")]
    tpls = [(here.parent / "sim" / "benches" / f).read_bytes() for f in ("char_tran.spice", "char_leak_op.spice")]
    return digest(canonical_netlist(net.read_text()), *tpls, *srcs, repr(corner), json.dumps(ax), CHAR_VERSION)


def characterize(cell: str, netlist: Path, corner_name: str, workdir: Path, cache_dir: Path | None = None,
                 saved_state: bool = True) -> dict:
    corner = lib_corner(corner_name)
    ax = kit_axes(corner_name)
    sp = spec(cell)
    netlist = Path(netlist)
    key = cache_key(netlist, corner, ax) + ("" if saved_state else "_fullprefix")
    if cache_dir is not None:
        cf = Path(cache_dir) / f"{cell}_{corner_name}_{key}.json"
        if cf.exists():
            d = json.loads(cf.read_text())
            d["cached"] = True
            return d
    wd = Path(workdir) / f"{cell}_{corner_name}"
    wd.mkdir(parents=True, exist_ok=True)
    net = prepared_netlist(netlist, wd)
    arcs, caps, max_tr = {}, {}, {}
    for b in spec(cell).benches:
        res, c = run_delay_bench(sp, b, net, corner, ax, wd)
        for p, v in res.pop("max_transition", {}).items():
            max_tr[p] = min(v, max_tr.get(p, v))
        arcs.update(res)
        for k, v in c.items():
            caps.setdefault(f"{k[0]}>{k[1]}", []).extend(v)
    d = {"cell": cell, "corner": corner_name, "vdd": corner.vdd, "temp": corner.temp, "axes": ax,
         "arcs": arcs, "caps": {k: sum(v) / len(v) for k, v in caps.items()},
         "leakage": run_leakage(sp, net, corner, wd), "max_transition": max_tr}
    if sp.constraint:
        clk_lim = [v for p, v in max_tr.items() if p in sp.clocks]
        d["setup_hold"] = run_setup_hold(sp, net, corner, ax, wd, min(clk_lim) if clk_lim else None, saved_state)
    if sp.mpw:
        clk_lim = [v for p, v in max_tr.items() if p in sp.clocks]
        d["mpw"] = run_mpw(sp, net, corner, ax, wd, min(clk_lim) if clk_lim else None, saved_state)
    if cache_dir is not None:
        Path(cache_dir).mkdir(parents=True, exist_ok=True)
        tmp = cf.with_suffix(".tmp")
        tmp.write_text(json.dumps(d))
        tmp.replace(cf)
    d["cached"] = False
    return d
