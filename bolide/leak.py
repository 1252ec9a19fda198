"""`bolide leak`: standby current of the structures, HPST Q hold under a CE3 split, TSPC lowest clock.

1. Standby current (`standby`): the structure is built (`bolide chain`/`bolide ring`), extracted
   with Magic, and one DC `op` per temperature gives -I(VDD) with the clock stopped (CK = 0:
   masters transparent, slaves hold) and stored data all-0, all-1 or alternating. Every
   latch node gets a `.nodeset` (a bare op finds metastable points, kit-notes). The node
   values come from a transient of the same extracted latch alone (write 0/1, then hold),
   not from this code's guesses. After the op every latch output is checked against the
   intended data ("state" column): a contended or lost state is reported, not hidden.
2. HPST hold (`hpst_hold`): the extracted hpst_latch_1 holding (CLK = 1), N3 and N4 held at
   opposite rails by sources (the split persists), Q starts at its stored value and floats;
   load = the extracted wire capacitance of a chain's slave->master net + the next master's
   input (extracted latch, transparent). Time until Q has moved VDD/2. Reference: kit
   sg13g2_ebufn_2 (kit CDL) disabled, same load.
3. TSPC lowest clock (`tspc_min`): extracted divider, 50 % clock of period T; it counts when Q
   sampled before every rising edge (after two) alternates with rail levels (dmp23_1: MC = 0,
   /2; tspc_dff_1 toggles through a kit sg13g2_inv_1 from Q to D). Bisection on log T between
   a period that counts and one that does not. Reference: kit sg13g2_dfrbp_1 toggling (Q_N -> D)
   counts across a clock stopped for 1 ms (static).
4. Standby with the die's header off, beside no header: bolide/leak_header.py.
"""
from __future__ import annotations

import dataclasses
import fcntl
import math
import os
import re
import time
from pathlib import Path
from string import Template

from bolide.corners import get_corner
from bolide.errors import BolideError
from bolide.sim.spice import BENCH_DIR, read_wrdata, run_ngspice, subckt_ports, to_simulation_netlist
from bolide.workdirs import run_dir

ROOT = Path(__file__).resolve().parents[1]
# structures (built and extracted once, under a file lock: shared by the test workers) and PNGs
WORK = Path(os.environ.get("BOLIDE_LEAK_WORK", ROOT / "build" / "leak"))
RUNS = run_dir("leak")   # cell extractions and ngspice runs: one folder per pytest-xdist worker
CELLS = ROOT / "build" / "cells"
STRUCTURES = {"chain_hpst": "hpst_latch_1", "chain_ferst": "ferst_latch_1", "chain_dice": "dice_latch_1",
              "chain_tmr": "tmr_latch_1", "chain_dlhq": "sg13g2_dlhq_1", "ring_div": None}
PATTERNS = ("all0", "all1", "alt")
STAGES = 8                     # chain stages (CI and report; see reports/leak.md)
RING = (31, 6)                 # ring stages, dividers
TEMPS = (-40, 0, 27, 85, 125)  # the PNG's temperature axis
STATE_TOL = 0.1                # latch output within 10 % of VDD of its rail = state held
TSPC_CELLS = ("tspc_div2_1", "tspc_div2r_1", "dmp23_1", "tspc_dff_1")
TSPC_T_GOOD_NS, TSPC_T_MAX_NS = 2.0, 1.0e6   # 2 ns counts; up to 1 ms searched
TSPC_CYCLES, TSPC_BISECT = 8, 12
HOLD_TSTOP_S = 10e-3
TRF_S = 50e-12


def corner(name: str, temp: float | None = None):
    try:
        c = get_corner(name)
    except ValueError as e:
        raise BolideError(str(e)) from None
    return c if temp is None else dataclasses.replace(c, temp=float(temp))


def _clean(text: str) -> str:
    """Simulation copy with Magic's '/' and '#' node characters made plain."""
    out = []
    for ln in to_simulation_netlist(text).splitlines():
        out.append(ln if ln.lstrip().startswith("*") else ln.replace("/", "_").replace("#", "h"))
    return "\n".join(out) + "\n"


def _nn(net: str) -> str:
    return net.replace("/", "_").replace("#", "h").lower()


def _instances(text: str, top: str) -> list[tuple[str, list[str], str]]:
    """(name, nets, cell) of the X lines of subckt `top` (continuations joined)."""
    from bolide.sim.spice import _logical_lines
    out, inside = [], False
    for ln in _logical_lines(text):
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            inside = t[1].lower() == top.lower()
        elif t[0].lower() == ".ends":
            inside = False
        elif inside and t[0][0] in "xX":
            out.append((t[0], t[1:-1], t[-1]))
    return out


def _ngspice(deck: str, wd: Path, name: str) -> str:
    wd.mkdir(parents=True, exist_ok=True)
    p = wd / f"{name}.spice"
    p.write_text(deck)
    proc = run_ngspice(p, wd)
    log = proc.stdout + proc.stderr
    (wd / f"{name}.log").write_text(log)
    return log


def _prints(log: str) -> dict[str, list[float]]:
    vals: dict[str, list[float]] = {}
    for m in re.finditer(r"^([\w().\-]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        vals.setdefault(m.group(1).lower(), []).append(float(m.group(2)))
    return vals


def _tpl(tpl_name: str, **kw) -> str:
    return Template((BENCH_DIR / tpl_name).read_text()).substitute(**kw)


# ----------------------------------------------------------------- building and extraction
def _ensure_cell(cell: str) -> Path:
    gds = CELLS / f"{cell}.gds"
    if not gds.exists():
        from bolide.cli import write_cell
        print(f"  building {cell}", flush=True)
        write_cell(cell, CELLS)
    return gds


def extracted_cell(cell: str) -> Path:
    from bolide.extract import extract_magic
    out = RUNS / "cells" / cell / f"{cell}_pex.spice"
    gds = _ensure_cell(cell)
    if not out.exists() or out.stat().st_mtime < gds.stat().st_mtime:
        extract_magic(gds, cell, out.parent)
    return out


def extracted_structure(key: str, stages: int = STAGES) -> tuple[Path, str]:
    """Magic extraction of a structure (built into build/leak/struct first, once); (netlist, top)."""
    from bolide.cli import _build_structure
    from bolide.extract import extract_magic
    from bolide.structures import chain, ring
    if key not in STRUCTURES:
        raise BolideError(f"unknown structure {key!r}; choose one of {', '.join(STRUCTURES)}")
    if key == "ring_div":
        st, tag = ring.describe(*RING), f"ring_div_{RING[0]}_{RING[1]}"
    else:
        st, tag = chain.describe(STRUCTURES[key], stages), f"{key}_{stages}"
    out = WORK / "struct" / tag
    gds = out / f"{st.name}.gds"
    pex = out / "pex" / f"{st.name}_pex.spice"
    out.mkdir(parents=True, exist_ok=True)
    with open(WORK / "struct" / f"{tag}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)      # another test worker waits for this build
        if not gds.exists():
            print(f"  building {tag}", flush=True)
            _build_structure(st, out, CELLS)
        if not pex.exists() or pex.stat().st_mtime < gds.stat().st_mtime:
            extract_magic(gds, st.name, out / "pex")
    return pex, st.name


# ----------------------------------------------------------------- 1. standby current
def _latch_roles(ports: list[str]) -> dict[str, str]:
    return {p: p.upper() for p in ports if p.upper() in ("D", "Q", "CLK", "CLKF", "GATE", "VDD", "VSS")}


def latch_states(netlist_text: str, cell: str, c, wd: Path) -> dict[tuple[str, int], dict[str, float]]:
    """Node voltages of the extracted latch `cell` (as in the structure netlist) after writing
    0/1 transparent ('T'), holding it ('H'), holding with D flipped ('HX'): {(mode, bit): {port: volts}}."""
    name, ports = subckt_ports(netlist_text, cell)
    roles = _latch_roles(ports)
    inner = [p for p in ports if p not in roles]
    res = {}
    for bit in (0, 1):
        nodes = []
        for p in ports:
            r = roles.get(p)
            nodes.append({"VDD": "vdd", "VSS": "0"}.get(r, r.lower()) if r else f"n_{_nn(p)}")
        v, tr = c.vdd, TRF_S
        # transparent 0..5 ns, closing edge at 5 ns; hold until 10 ns
        opn = f"PWL(0 {v} 5n {v} {5e-9 + tr:.3e} 0)"       # GATE / CLKF: 1 -> 0
        cls = f"PWL(0 0 5n 0 {5e-9 + tr:.3e} {v})"          # CLK: 0 -> 1
        probes = ["v(q)"] + [f"v(n_{_nn(p)})" for p in inner]
        deck = _tpl("leak_state.spice", lib_line=c.lib_line, netlist=(wd / "cell_sim.spice").resolve(),
                    temp=f"{c.temp:g}", vdd=f"{v:g}", d=f"PWL(0 {bit * v:g} 10n {bit * v:g} {10e-9 + tr:.3e} {(1 - bit) * v:g})", clk=cls, clkf=opn, gate=opn,
                    nodes=" ".join(nodes), subckt=name, outfile=(wd / f"state{bit}.dat").resolve(),
                    probes=" ".join(probes))
        wd.mkdir(parents=True, exist_ok=True)
        (wd / "cell_sim.spice").write_text(_clean(netlist_text))
        _ngspice(deck, wd, f"state{bit}")
        f = wd / f"state{bit}.dat"
        if not f.exists():
            raise BolideError(f"ngspice gave no latch states for {cell}; see {wd}")
        names, rows = read_wrdata(f)
        t = [r[0] for r in rows]
        for mode, ts in (("T", 4.9e-9), ("H", 9.9e-9), ("HX", 14.9e-9)):   # HX: D flipped in hold
            k = min(range(len(t)), key=lambda i: abs(t[i] - ts))
            vals = {}
            for p in inner + ["Q"]:
                col = names.index("v(q)" if p == "Q" else f"v(n_{_nn(p)})")
                vals[p] = rows[k][col]
            res[(mode, bit)] = vals
    return res


def _bits(pattern: str, n: int) -> list[int]:
    return {"all0": [0] * n, "all1": [1] * n, "alt": [i % 2 for i in range(n)]}[pattern]


def standby(key: str, corner_name: str, temps: tuple[float, ...] | None = None,
            stages: int = STAGES) -> list[dict]:
    """Standby current rows: one per (pattern, temperature)."""
    c0 = corner(corner_name)
    temps = temps or (c0.temp,)
    pex, top = extracted_structure(key, stages)
    text = pex.read_text()
    wd = RUNS / f"{key}_{stages}" / c0.name
    wd.mkdir(parents=True, exist_ok=True)
    sim = wd / "struct_sim.spice"
    sim.write_text(_clean(text))
    _, tports = subckt_ports(text, top)
    insts = _instances(text, top)
    cell = STRUCTURES[key]
    clk_val = {}
    for _, nets, cname in insts:                     # clkspl_1 outputs with CK = 0
        if cname == "clkspl_1":
            _, cp = subckt_ports(text, cname)
            for p, n in zip(cp, nets):
                if p.upper() in ("CLK", "CLKF"):
                    clk_val[_nn(n)] = 0 if p.upper() == "CLK" else 1
    rows = []
    if cell is None:        # ring: EN = 0 stops it (RING = 1); dividers' DC state is their standby
        drive = {"en": 0.0}
        patterns = [("stopped", {}, [])]
    else:
        states = latch_states(text, cell, c0, wd / "cell")
        _, lp = subckt_ports(text, cell)
        latches = [(nm, dict(zip(lp, nets))) for nm, nets, cn in insts if cn == cell]
        by_d = {_nn(m[_port(lp, "D")]): (nm, m) for nm, m in latches}
        order, net = [], "d"
        while net in by_d and len(order) < len(latches):
            order.append(by_d[net])
            net = _nn(by_d[net][1][_port(lp, "Q")])
        if len(order) != len(latches):
            raise BolideError(f"{key}: could not follow D -> Q through {len(latches)} latches")
        nhold = sum(1 for _, m in order if not _transparent(m, lp, clk_val))
        patterns = []
        for pat in PATTERNS:
            b = _bits(pat, nhold)
            dval = 1 - b[0] if pat == "alt" else b[0]
            nodeset, expect, prev, j = {}, [], dval, 0
            for nm, m in order:
                if _transparent(m, lp, clk_val):
                    q, mode = prev, "T"
                else:
                    q, mode = b[j], "H" if b[j] == prev else "HX"
                    j += 1
                for p, v in states[(mode, q)].items():
                    nodeset[_nn(m[_port(lp, "Q")] if p == "Q" else m[p])] = v
                expect.append((_nn(m[_port(lp, "Q")]), q))
                prev = q
            patterns.append((pat, nodeset, expect, dval))
    for item in patterns:
        pat, nodeset, expect = item[:3]
        drive = {"d": item[3] * c0.vdd, "ck": 0.0} if cell else {"en": 0.0}
        dut = " ".join(p.lower() for p in tports)
        srcs = "\n".join(f"V{n} {n} 0 {v:g}" for n, v in drive.items())
        outer = {p.lower() for p in tports}
        nm = lambda n: n if n in outer else f"xdut.{n}"      # noqa: E731 (ports are outer nodes)
        ns = "\n".join(f".nodeset v({nm(n)})={v:.4f}" for n, v in nodeset.items())
        ops = ""
        for i, t in enumerate(temps):
            ops += f"option temp={t:g}\nop\nlet ileak_{i} = -i(vvdd)\nprint ileak_{i}\n"
            ops += "".join(f"print v({nm(q)})\n" for q, _ in expect)
        deck = _tpl("leak_op.spice", name=top, corner=c0.name, lib_line=c0.lib_line, netlist=sim.resolve(),
                    temp=f"{temps[0]:g}", vdd=f"{c0.vdd:g}", sources=srcs, nodesets=ns, dut_nodes=dut,
                    subckt=top, ops=ops)
        t0 = time.time()
        log = _ngspice(deck, wd, f"op_{pat}")
        vals = _prints(log)
        for i, t in enumerate(temps):
            cur = vals.get(f"ileak_{i}")
            if not cur:
                raise BolideError(f"ngspice op failed for {key} {pat} at {c0.name}; see {wd}/op_{pat}.log")
            bad = 0
            for q, bit in expect:
                v = vals.get(f"v({nm(q)})", [None] * len(temps))[i]
                if v is None or abs(v - bit * c0.vdd) > STATE_TOL * c0.vdd:
                    bad += 1
            rows.append(dict(structure=key, stages=stages if cell else None, corner=c0.name, vdd=c0.vdd,
                             temp=t, pattern=pat, current_a=cur[0], latches=len(expect),
                             state_lost=bad, seconds=round(time.time() - t0, 2)))
    return rows


def _port(ports: list[str], role: str) -> str:
    for p in ports:
        if p.upper() == role:
            return p
    raise BolideError(f"latch has no {role} port ({' '.join(ports)})")


def _transparent(m: dict[str, str], lp: list[str], clk_val: dict[str, int]) -> bool:
    for p in lp:
        if p.upper() == "GATE":
            return clk_val.get(_nn(m[p]), 1) == 1 if _nn(m[p]) != "ck" else False
        if p.upper() == "CLK":
            return clk_val[_nn(m[p])] == 0
    raise BolideError("latch has neither CLK nor GATE")


def ceiling(key: str, c) -> float:
    """Upper bound on standby current: every device of the extracted structure leaking as an
    off device with the full supply across it (per-um off current of the kit model, W = 1 um,
    Vgs = 0, Vds = VDD, same corner and temperature), summed over widths."""
    pex, top = extracted_structure(key)
    wn = wp = 0.0
    mult = _mult(pex.read_text(), top)
    from bolide.sim.spice import _logical_lines
    cur = None
    for ln in _logical_lines(pex.read_text()):
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            cur = t[1]
        for tok in t:
            if tok.lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
                w = next(float(x[2:].rstrip("u")) for x in t if x.lower().startswith("w="))
                if tok.lower().endswith("nmos"):
                    wn += w * mult.get(cur, 0)
                else:
                    wp += w * mult.get(cur, 0)
    ioffn, ioffp = ioff_per_um(c)
    return wn * ioffn + wp * ioffp


def ioff_per_um(c) -> tuple[float, float]:
    """Off current (A per um of W) of the kit NMOS and PMOS, Vgs = 0, |Vds| = VDD."""
    wd = RUNS / "ioff"
    deck = _tpl("leak_ioff.spice", lib_line=c.lib_line, temp=f"{c.temp:g}", vdd=f"{c.vdd:g}")
    v = _prints(_ngspice(deck, wd, f"ioff_{c.name}_{c.temp:g}"))
    if "ioffn" not in v:
        raise BolideError(f"off-current deck failed; see {wd}")
    return v["ioffn"][0], v["ioffp"][0]


def _mult(text: str, top: str) -> dict[str, int]:
    """How many times each subckt occurs in `top` (flattened)."""
    cnt: dict[str, int] = {}

    def walk(name, k):
        cnt[name] = cnt.get(name, 0) + k
        for _, _, cell in _instances(text, name):
            walk(cell, k)
    walk(top, 1)
    return cnt


# ----------------------------------------------------------------- 2. HPST hold
def _sum_caps(text: str, net: str) -> float:
    tot = 0.0
    for ln in text.splitlines():
        t = ln.split()
        if len(t) >= 4 and t[0][:1] in "cC" and net in (t[1], t[2]):
            v = t[3].lower()
            scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}.get(v[-1], 1.0)
            tot += float(v.rstrip("fap")) * scale if v[-1] in "fap" else float(v)
    return tot


def hpst_hold(corner_name: str, temp: float | None = None) -> list[dict]:
    c = corner(corner_name, temp)
    pex, top = extracted_structure("chain_hpst", 2)
    stext = pex.read_text()
    # a slave -> master net inside the chain: the Q of a latch that is the D of another
    _, lp = subckt_ports(stext, "hpst_latch_1")
    insts = [dict(zip(lp, n)) for _, n, cn in _instances(stext, top) if cn == "hpst_latch_1"]
    ds = {m[_port(lp, "D")] for m in insts}
    qnet = next(m[_port(lp, "Q")] for m in insts if m[_port(lp, "Q")] in ds)
    cwire = _sum_caps(stext, qnet)
    cellnet = extracted_cell("hpst_latch_1")
    ctext = cellnet.read_text()
    wd = RUNS / "hold" / f"{c.name}_{c.temp:g}"
    wd.mkdir(parents=True, exist_ok=True)
    from bolide.kit import get_kit
    kcdl = wd / "kit_sim.spice"
    kcdl.write_text(to_simulation_netlist(_kit_cdl_text(get_kit())))
    # N3 and N4 are internal nets of the standalone extraction: make them ports of the copy
    name, cp = subckt_ports(ctext, "hpst_latch_1")
    extra = [n for n in ("N3", "N4") if n not in cp]
    sim = re.sub(r"^(\.subckt\s+hpst_latch_1\b[^\n]*)", lambda m: m.group(1) + " " + " ".join(extra),
                 _clean(ctext), count=1, flags=re.M | re.I)
    (wd / "hpst_sim.spice").write_text(sim)
    cp = cp + extra

    def hp(inst, conn):
        return f"X{inst} " + " ".join(conn.get(p.upper(), f"{inst}_{_nn(p)}") for p in cp) + f" {name}"
    load = hp("load", {"D": "q", "CLK": "0", "CLKF": "vdd", "Q": "lq", "VDD": "vdd", "VSS": "0"})
    rows = []
    for q0 in (1, 0):
        for n3 in (1, 0):
            dut = hp("dut", {"D": "dn", "CLK": "vdd", "CLKF": "0", "Q": "q", "VDD": "vdd", "VSS": "0",
                             "N3": "n3", "N4": "n4"})
            rows.append(_hold_run(c, wd, f"hpst_q{q0}_n3{n3}", dut, load, cwire, q0,
                                  extra=f"Vn3 n3 0 {n3 * c.vdd:g}\nVn4 n4 0 {(1 - n3) * c.vdd:g}\n"
                                        f"Vdn dn 0 {(1 - q0) * c.vdd:g}", ref=False))
        ref = f"Xref q a vdd vdd 0 sg13g2_ebufn_2\nVa a 0 {(1 - q0) * c.vdd:g}"
        rows.append(_hold_run(c, wd, f"ebufn_q{q0}", ref, load, cwire, q0, extra="", ref=True))
    return rows


def _kit_cdl_text(kit) -> str:
    p = kit.stdcell_dir / "cdl" / "sg13g2_stdcell.cdl"
    if not p.exists():
        raise BolideError(f"no kit CDL {p}")
    return p.read_text()


def _hold_run(c, wd, tag, dut, load, cwire, q0, extra, ref) -> dict:
    deck = _tpl("leak_hold.spice", lib_line=c.lib_line, hpst=(wd / "hpst_sim.spice").resolve(),
                kit=(wd / "kit_sim.spice").resolve(), temp=f"{c.temp:g}", vdd=f"{c.vdd:g}",
                dut=dut, load=load, cwire=f"{cwire:.4e}", extra=extra, q0=f"{q0 * c.vdd:g}",
                tstop=f"{HOLD_TSTOP_S:.3e}", tprint=f"{HOLD_TSTOP_S / 1e4:.3e}",
                tmax=f"{HOLD_TSTOP_S / 200:.3e}", outfile=(wd / f"{tag}.dat").resolve())
    t0 = time.time()
    _ngspice(deck, wd, tag)
    f = wd / f"{tag}.dat"
    if not f.exists():
        raise BolideError(f"ngspice gave no data for hold bench {tag}; see {wd}")
    names, rows = read_wrdata(f)
    th = None
    half = c.vdd / 2
    for a, b in zip(rows, rows[1:]):
        if (a[1] - half) * (b[1] - half) <= 0 and a[1] != b[1]:
            th = a[0] + (half - a[1]) * (b[0] - a[0]) / (b[1] - a[1])
            break
    return dict(bench="sg13g2_ebufn_2 disabled" if ref else "hpst_latch_1 N3/N4 split",
                case=tag, corner=c.name, vdd=c.vdd, temp=c.temp, q0=q0, cwire_f=cwire,
                hold_s=th, tstop_s=HOLD_TSTOP_S, v_end=rows[-1][1], seconds=round(time.time() - t0, 2))


# ----------------------------------------------------------------- 3. TSPC lowest clock
def _tspc_deck(cell: str, c, wd: Path, clock: str, tstop: float, tstep: float, ref: bool = False,
               tmax: float | None = None) -> Path:
    """Write and run the divider bench; ngspice's default largest step is tstep, so a stopped
    clock gets its own `tmax` (the PWL/PULSE corners are breakpoints either way)."""
    from bolide.kit import get_kit
    (wd / "kit_sim.spice").write_text(to_simulation_netlist(_kit_cdl_text(get_kit())))
    out = wd / "tspc.dat"
    out.unlink(missing_ok=True)
    if ref:
        dut = "Xdut q qn clk qn rb vdd 0 sg13g2_dfrbp_1\nVrb rb 0 PWL(0 0 1n 0 1.05n " + f"{c.vdd:g})"
        inc = ""
    else:
        text = extracted_cell(cell).read_text()
        (wd / "cell_sim.spice").write_text(_clean(text))
        name, cp = subckt_ports(text, cell)
        conn = {"CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "0", "RESET_B": "vdd", "MC": "0", "D": "d"}
        dut = "Xdut " + " ".join(conn.get(p.upper(), f"i_{_nn(p)}") for p in cp) + f" {name}"
        if cell == "tspc_dff_1":
            dut += "\nXinv d q vdd 0 sg13g2_inv_1"
        inc = f".include {(wd / 'cell_sim.spice').resolve()}"
    deck = _tpl("leak_tspc.spice", lib_line=c.lib_line, inc=inc, kit=(wd / "kit_sim.spice").resolve(),
                temp=f"{c.temp:g}", vdd=f"{c.vdd:g}", clock=clock, dut=dut, tstep=f"{tstep:.4e}", 
                tstop=f"{tstop:.12e}", tmax=f"{tmax or tstep:.4e}", outfile=out.resolve())
    _ngspice(deck, wd, "tspc")
    return out


def _counts(out: Path, c, edges: list[float], skip: int = 2) -> bool:
    """Q sampled just before each rising clock edge alternates at rail levels."""
    if not out.exists():
        return False
    names, rows = read_wrdata(out)
    import bisect
    t = [r[0] for r in rows]
    seq = []
    for e in edges:
        k = max(0, min(bisect.bisect_left(t, e) - 1, len(rows) - 1))
        v = rows[k][names.index("v(q)")]
        seq.append(1 if v > 0.8 * c.vdd else 0 if v < 0.2 * c.vdd else None)
    s = seq[skip:]
    return None not in s and all(a != b for a, b in zip(s, s[1:]))


def tspc_counts(cell: str, c, period_s: float, wd: Path) -> bool:
    wd.mkdir(parents=True, exist_ok=True)
    t0 = 0.5 * period_s
    # full precision: a rounded period moves later edges past the sampling points
    clock = f"PULSE(0 {c.vdd:g} {t0:.12e} {TRF_S:.3e} {TRF_S:.3e} {period_s / 2 - TRF_S:.12e} {period_s:.12e})"
    tstop = t0 + TSPC_CYCLES * period_s
    out = _tspc_deck(cell, c, wd, clock, tstop, period_s / 400, tmax=period_s / 40)
    edges = [t0 + k * period_s - 1e-12 for k in range(1, TSPC_CYCLES + 1)]
    return _counts(out, c, edges)


def tspc_min(cell: str, corner_name: str, temp: float | None = 125.0) -> dict:
    """Longest clock period (lowest rate) at which `cell` still divides, by bisection."""
    if cell not in TSPC_CELLS:
        raise BolideError(f"unknown TSPC cell {cell!r}; choose one of {', '.join(TSPC_CELLS)}")
    c = corner(corner_name, temp)
    wd = RUNS / "tspc" / f"{cell}_{c.name}_{c.temp:g}"
    t0 = time.time()
    lo, hi = TSPC_T_GOOD_NS * 1e-9, TSPC_T_MAX_NS * 1e-9
    if not tspc_counts(cell, c, lo, wd):
        return dict(cell=cell, corner=c.name, vdd=c.vdd, temp=c.temp, t_max_s=None, f_min_hz=None,
                    note=f"does not count at {TSPC_T_GOOD_NS} ns", seconds=round(time.time() - t0, 1))
    if tspc_counts(cell, c, hi, wd):
        return dict(cell=cell, corner=c.name, vdd=c.vdd, temp=c.temp, t_max_s=hi, f_min_hz=1 / hi,
                    note=f"counts at the longest period tried ({hi:g} s)", seconds=round(time.time() - t0, 1))
    for _ in range(TSPC_BISECT):
        mid = math.sqrt(lo * hi)
        if tspc_counts(cell, c, mid, wd):
            lo = mid
        else:
            hi = mid
    return dict(cell=cell, corner=c.name, vdd=c.vdd, temp=c.temp, t_max_s=lo, f_min_hz=1 / lo,
                fails_at_s=hi, note=f"counts at T = {lo:.3g} s, fails at {hi:.3g} s",
                seconds=round(time.time() - t0, 1))


def dfrbp_static(corner_name: str, temp: float | None = 125.0, pause_s: float = 1e-3) -> dict:
    """Kit sg13g2_dfrbp_1 toggling at 10 ns, with the clock stopped low for `pause_s` mid-run."""
    c = corner(corner_name, temp)
    wd = RUNS / "tspc" / f"dfrbp_{c.name}_{c.temp:g}"
    wd.mkdir(parents=True, exist_ok=True)
    T, n = 10e-9, 6
    pts, edges, t = [(0.0, 0.0)], [], 2e-9
    for k in range(2 * n):
        if k == n:
            t += pause_s
        pts += [(t, 0.0), (t + TRF_S, c.vdd), (t + T / 2, c.vdd), (t + T / 2 + TRF_S, 0.0)]
        edges.append(t - 1e-12)
        t += T
    clock = "PWL(" + " ".join(f"{a:.12e} {b:g}" for a, b in pts) + ")"
    out = _tspc_deck("sg13g2_dfrbp_1", c, wd, clock, t + T, T / 400, ref=True, tmax=pause_s / 100)
    ok = _counts(out, c, edges + [t - 1e-12])
    return dict(cell="sg13g2_dfrbp_1", corner=c.name, vdd=c.vdd, temp=c.temp, pause_s=pause_s, counts=ok)


STOP_TIMES = (1e-6, 10e-6, 100e-6, 1e-3, 10e-3)   # sampling times of a stopped clock (s)


def tspc_stopped(cell: str, corner_name: str, temp: float | None, level: int) -> dict:
    """Supply current of a TSPC divider whose clock stops at `level` (0/1) after two cycles,
    sampled over a 10 ms stop, beside the DC operating point with the clock held there. The
    ring_div standby row is a DC op; this shows whether a real stop ends where the op is."""
    if cell not in TSPC_CELLS:
        raise BolideError(f"unknown TSPC cell {cell!r}; choose one of {', '.join(TSPC_CELLS)}")
    c = corner(corner_name, temp)
    wd = RUNS / "tspc_stop" / f"{cell}_{c.name}_{c.temp:g}_{level}"
    wd.mkdir(parents=True, exist_ok=True)
    text = extracted_cell(cell).read_text()
    (wd / "cell_sim.spice").write_text(_clean(text))
    name, cp = subckt_ports(text, cell)

    def nodes(k):
        conn = {"CLK": f"clk{k}", "Q": f"q{k}", "VDD": f"vdd{k}", "VSS": "0", "RESET_B": f"vdd{k}", "MC": "0", "D": "0"}  # D of tspc_dff_1 tied low
        return " ".join(conn.get(p.upper(), f"i{k}_{_nn(p)}") for p in cp)
    meas = "\n".join(f"meas tran i_{k} find it at={t:g}" for k, t in enumerate(STOP_TIMES))
    tstop = STOP_TIMES[-1]
    deck = _tpl("leak_tspc_stop.spice", cell=cell, level=level, lib_line=c.lib_line,
                netlist=(wd / "cell_sim.spice").resolve(), temp=f"{c.temp:g}", vdd=f"{c.vdd:g}",
                vstop=f"{level * c.vdd:g}", tran_nodes=nodes("t"), op_nodes=nodes("o"), subckt=name,
                tstop=f"{tstop:g}", tmax=f"{tstop / 500:g}", meas=meas)
    t0 = time.time()
    log = _ngspice(deck, wd, "stop")
    if "timestep too small" in log.lower():   # seen: dmp23_1 stopped high at ss (node S11)
        log = _ngspice(deck.replace("method=gear", "method=trap"), wd, "stop")
    vals = _prints(log)
    tran = [vals.get(f"i_{k}", [None])[0] for k in range(len(STOP_TIMES))]
    op = vals.get("io", [None])[0]
    if op is None:
        raise BolideError(f"ngspice failed for {cell} stopped at {level} ({c.name}); see {wd}/stop.log")
    m = re.search(r"timestep too small; time = ([-+0-9.eE]+)", log, re.I)
    if m is None and None in tran:
        m = re.search(r"(\S.*aborted.*)", log)
    note = ""
    if m:
        try:
            note = f"transient stopped at {float(m.group(1)):.3g} s (timestep too small)"
        except ValueError:
            note = f"transient stopped ({m.group(1).strip()})"
    return dict(cell=cell, corner=c.name, vdd=c.vdd, temp=c.temp, level=level, times_s=list(STOP_TIMES),
                tran_a=tran, op_a=op, note=note, seconds=round(time.time() - t0, 1))


# ----------------------------------------------------------------- report and plot
def _fmt_a(a: float) -> str:
    for unit, s in (("mA", 1e-3), ("uA", 1e-6), ("nA", 1e-9), ("pA", 1e-12), ("fA", 1e-15)):
        if abs(a) >= s:
            return f"{a / s:.3g} {unit}"
    return f"{a:.3g} A"


def _fmt_t(t) -> str:
    if t is None:
        return "n/a"
    for unit, s in (("s", 1), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if abs(t) >= s:
            return f"{t / s:.3g} {unit}"
    return f"{t:.3g} s"


def run_all(out_md: Path, progress=print) -> Path:
    """Every measurement at tt/ss/ff and 27/125 C; reports/leak.md and build/leak/*.png."""
    lines = ["# Standby leakage, HPST hold, TSPC lowest clock (`bolide leak`)", "",
             "Generated by `bolide leak` (bolide/leak.py); all numbers from Magic extractions and the kit",
             f"ngspice models. Corners: process section and supply of bolide/corners.py (tt 1.2 V, ss 1.08 V,",
             "ff 1.32 V), at the temperature stated in each row.", "",
             f"## 1. Standby current of the structure's own VDD",
             "", f"Chains of {STAGES} stages (clkspl_1 + master + slave each; the report uses {STAGES}, not 64, "
             "for run time), ring_div 31 stages / 6 dividers. Clock stopped low (CK = 0: masters",
             "transparent, slaves hold), D at the pattern's preceding bit; DC op with `.nodeset` on every latch",
             "node (values from a transient of the extracted latch). `state lost` = latch outputs farther than",
             "10 % VDD from the intended rail after the op. Ceiling: every device leaking as an off device with",
             "VDD across it (kit model, same corner/temperature), summed over widths.", "",
             "| structure | corner | T C | pattern | I(VDD) | state lost | ceiling |", "|---|---|---:|---|---:|---:|---:|"]
    curves: dict[str, dict[str, list]] = {}
    for key in STRUCTURES:
        for cn in ("tt", "ss", "ff"):
            try:
                rows = standby(key, cn, temps=(27.0, 125.0))
            except BolideError as e:
                lines.append(f"| {key} | {cn} | | | not measured: {e} | | |")
                progress(f"  {key} {cn}: {e}")
                break
            for r in rows:
                ceil = ceiling(key, corner(cn, r["temp"]))
                lines.append(f"| {key} | {cn} {r['vdd']:g} V | {r['temp']:g} | {r['pattern']} | "
                             f"{_fmt_a(r['current_a'])} | {r['state_lost']}/{r['latches']} | {_fmt_a(ceil)} |")
                progress(f"  {key} {cn} {r['temp']:g} C {r['pattern']}: {_fmt_a(r['current_a'])} "
                         f"lost {r['state_lost']}/{r['latches']}")
    lines += ["", "ring_div is above its ceiling: the ceiling assumes every device fully off, but in the DC op",
              "(EN = 0, the ring stopped with RING = 1) the dynamic node S2 of a tspc_div2_1 whose clock is",
              "high settles at an intermediate voltage and its gates conduct through. The table below checks",
              "that a real stop ends there: one extracted divider, clocked for two cycles, then its clock",
              "stopped low or high for 10 ms (transient), beside the DC op with the clock held at that level.",
              "", "| cell | corner | T C | clock stopped | I at 1 us | 10 us | 100 us | 1 ms | 10 ms | DC op | note |",
              "|---|---|---:|---|---:|---:|---:|---:|---:|---:|---|"]
    for cn in ("ss", "ff", "tt"):
        for temp in (125.0,):
            for cell in TSPC_CELLS:
                for level in (0, 1):
                    r = tspc_stopped(cell, cn, temp, level)
                    lines.append(f"| {cell} | {cn} {r['vdd']:g} V | {temp:g} | {'high' if level else 'low'} | "
                                 + " | ".join(_fmt_a(a) if a is not None else "n/a" for a in r["tran_a"])
                                 + f" | {_fmt_a(r['op_a'])} | {r['note']} |")
                    progress(f"  stop {cell} {cn} {temp:g} {level}: op {_fmt_a(r['op_a'])} {r['note']}")
    lines += ["", "Where the transient runs to 10 ms, a stopped divider ends at the DC op's current (tests assert",
              "it for tspc_div2_1 at ss 125 C); with the clock high that is a crowbar current reached within",
              "about 10 us at 125 C, so the ring_div rows are the standby of a ring stopped for long. Where",
              "ngspice stopped (note column) the 10 ms value is n/a and the DC op stands alone.",
              "Stopping the dividers with every clock low (e.g. tspc_div2r_1 held in reset, so each Q = 0)",
              "avoids it."]
    # temperature sweep at tt for the plot
    for key in STRUCTURES:
        try:
            rows = standby(key, "tt", temps=TEMPS)
        except BolideError:
            continue
        for r in rows:
            curves.setdefault(key, {}).setdefault(r["pattern"], []).append((r["temp"], r["current_a"]))
    pngs = []
    from bolide.plot import line_plot
    for key, pats in curves.items():
        p = WORK / f"standby_{key}.png"
        line_plot(p, pats, f"{key}: standby I(VDD) vs T, tt 1.2 V", "T (C)", "I (A)", logy=True)
        pngs.append(p)
    lines += ["", "Plots (tt 1.2 V, " + ", ".join(f"{t} C" for t in TEMPS) + "): " +
              ", ".join(f"`{p.relative_to(ROOT)}`" for p in pngs), ""]
    lines += ["## 2. HPST Q hold with N3 and N4 split (clock stopped)", "",
              "hpst_latch_1 (extracted) holding (CLK = VDD, CLKF = 0), N3 and N4 held at opposite rails by",
              "sources, D at the opposite of the stored value; Q starts at the stored value. Load: extracted wire",
              "of a slave->master net of chain_hpst (all its capacitances, grounded) + the next master's input",
              "(extracted hpst_latch_1, transparent). Hold = time until Q has moved VDD/2 (n/a: not within the",
              "run). Reference: kit sg13g2_ebufn_2 (kit CDL), TE_B = VDD, A at the opposite value, same load.", "",
              "| bench | case | corner | T C | C wire | hold | V(Q) at end |", "|---|---|---|---:|---:|---:|---:|"]
    for cn in ("ss", "ff", "tt"):
        for temp in (125.0, 27.0):
            for r in hpst_hold(cn, temp):
                lines.append(f"| {r['bench']} | {r['case']} | {cn} {r['vdd']:g} V | {r['temp']:g} | "
                             f"{r['cwire_f'] * 1e15:.2f} fF | {_fmt_t(r['hold_s'])} (run {_fmt_t(r['tstop_s'])}) | {r['v_end']:.3f} V |")
                progress(f"  hold {cn} {temp:g} {r['case']}: {_fmt_t(r['hold_s'])}")
    lines += ["", "## 3. Lowest clock rate of the TSPC dividers", "",
              f"Extracted cell, 50 % clock, {TSPC_CYCLES} cycles; counts = Q before each rising edge (after two)",
              "alternates at rail levels (0.2/0.8 VDD). dmp23_1 with MC = 0 (/2); tspc_div2r_1 RESET_B = VDD;",
              "tspc_dff_1 toggles through kit sg13g2_inv_1 (Q -> D). Bisection on log T from 2 ns (counts) to",
              f"1 ms, {TSPC_BISECT} steps.", "",
              "| cell | corner | T C | longest period that counts | lowest rate | note |", "|---|---|---:|---:|---:|---|"]
    for cn in ("ss", "ff", "tt"):
        for temp in (125.0, 27.0):
            for cell in TSPC_CELLS:
                r = tspc_min(cell, cn, temp)
                f = f"{r['f_min_hz'] / 1e3:.3g} kHz" if r["f_min_hz"] else "n/a"
                lines.append(f"| {cell} | {cn} {r['vdd']:g} V | {r['temp']:g} | {_fmt_t(r['t_max_s'])} | {f} | {r['note']} |")
                progress(f"  tspc {cell} {cn} {temp:g}: {_fmt_t(r['t_max_s'])}")
            r = dfrbp_static(cn, temp)
            lines.append(f"| sg13g2_dfrbp_1 (reference) | {cn} {r['vdd']:g} V | {r['temp']:g} | static | DC | "
                         f"10 ns clock stopped low for 1 ms mid-run: {'counts' if r['counts'] else 'FAILS'} |")
    from bolide.leak_header import report_lines
    lines += report_lines(progress)
    out_md.write_text("\n".join(lines) + "\n")
    return out_md
