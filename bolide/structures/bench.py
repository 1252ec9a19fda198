"""Post-layout benches of the structures: Magic extraction + ngspice, and iverilog.

Chain: a pseudo-random pattern of 2N bits (fixed LFSR seed, so it has 0->1, 1->0, runs
and isolated bits) is shifted in at D, one bit per CK period; bit j is applied before
rising edge j and must appear at Q after rising edge j+N-1, i.e. it is read just before
edge j+N. Every one of the 2N bits is checked (Q > 0.8 VDD or < 0.2 VDD).

Ring: EN rises after a stopped start; the ring period is the mean spacing of RING's
rising 50 % crossings after the first SETTLE ones, the divided period that of DIVK (and OUT);
the check is |T_div / (T_ring * 2^K) - 1| <= RATIO_TOL.
"""
from __future__ import annotations

import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from bolide.corners import get_corner
from bolide.errors import BolideError
from bolide.sim.spice import (BENCH_DIR, read_wrdata, run_ngspice, subckt_ports, to_simulation_netlist)

HI_FRAC, LO_FRAC = 0.8, 0.2
TRF_PS = 50.0
CLOAD_FF = 5.0
# clock period per corner: hpst_latch_1 chains lose 0s at ss with 2 ns (5 of 8 bits) and
# 3 ns (3 of 8) post-layout and shift at 4 ns; tt shifts at 2 ns (README, structures)
CHAIN_PERIOD_NS = {"tt": 2.0, "ss": 4.0, "ff": 2.0}
CHAIN_T0_NS = 1.0
RATIO_TOL = 0.01      # divided period vs ring period x 2^K (cycle averaging; see docstring)
SETTLE = 3            # ring periods skipped after enable
ROOT = Path(__file__).resolve().parents[2]
VERILOG = ROOT / "verilog"


@dataclass(frozen=True)
class Steps:
    """ngspice step control of a bench (template fields): `.tran tstep tstop 0 tmax`,
    `.options method=gear reltol trtol klu`."""
    tstep: str           # print step (ngspice starts at a tenth of it)
    tmax: str            # largest internal step
    reltol: str = "1e-3"
    trtol: str = "7"     # ngspice default: truncation error may exceed the tolerance 7x

    def fields(self) -> dict[str, str]:
        return {"tstep": self.tstep, "tmax": self.tmax, "reltol": self.reltol, "trtol": self.trtol}


# Ring: some stage of the 31 is always switching, so ngspice's step sits at the cap all the
# run and the cap alone sets the error (at a 5 ps or 4 ps cap, reltol 1e-4 or 1e-2 and trtol 1
# change the frequency by < 0.03 %). Gear-2 makes the ring slow by about 830 (tmax / T)^2,
# at tt and ss alike (Magic extraction, 98 ns runs against a 1 ps cap, reltol 1e-4: tt
# T = 2.457 ns: 10 ps -1.36 %, 5 ps -0.35 %, 4 ps -0.22 %, 2 ps -0.04 %; ss T = 3.927 ns:
# 10 ps -0.54 %, 8 ps -0.35 %, 6 ps -0.19 %, 5 ps -0.13 %). A step left to the truncation
# error does no better (50 ps cap, trtol 0.1: 17300 points, -0.41 %; 5 ps cap: 19700
# points, -0.35 %). So the cap follows the period, T / 600: -0.23 % at tt and ss in the
# full run (0.3 % budget), 144k points at any corner (5 ps: 118k tt, 189k ss).
RING_STEPS_PER_PERIOD = 600
RING_PRE_STEPS = Steps("5p", "5p")      # the short first run only sizes tstop and the cap
# Chain: the latches switch only near the clock and data edges (source breakpoints), so the
# truncation error may choose the step: 100 ps cap, trtol 1. The 4-stage chains (hpst, tmr,
# ferst, dice, dice+buf_4, dlhq; tt and ss) against a 2 ps cap, reltol 1e-4: the same 8 bits,
# Q samples within 2.2 mV, Q edges within 30 ps; 660-1080 points instead of 2650 (tt) and
# 5050 (ss) at the former 10 ps cap. (trtol 7: 470-720 points, Q edges up to 61 ps off.)
CHAIN_STEPS = Steps("100p", "100p", reltol="1e-3", trtol="1")


def ring_steps(period_ps: float) -> Steps:
    """Step cap T / RING_STEPS_PER_PERIOD for a ring of period `period_ps`."""
    h = f"{period_ps / RING_STEPS_PER_PERIOD:.3g}p"
    return Steps(h, h)


def pattern(nbits: int, seed: int = 0b1011011) -> list[int]:
    """Bits of a 7-bit maximal LFSR (x^7 + x^6 + 1), fixed seed."""
    s, out = seed, []
    for _ in range(nbits):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append(s & 1)
        s = ((s << 1) | b) & 0x7F
    return out


def _dut_nodes(ports: list[str], known: set[str]) -> str:
    nodes = []
    for p in ports:
        pl = p.lower()
        if pl in known or pl in ("vdd", "vss"):
            nodes.append(pl)
        else:
            raise BolideError(f"extracted port {p} is neither a structure pin nor a supply")
    return " ".join(nodes)


@dataclass
class ChainResult:
    name: str
    corner: str
    stages: int
    passed: bool
    bits: int = 0
    errors: list[tuple[int, int, float]] = field(default_factory=list)   # (bit, expected, volts)
    seconds: float = 0.0
    deck: Path | None = None

    def line(self) -> str:
        return (f"{self.name} {self.stages} stages @ {self.corner}: {self.bits} bits, "
                f"{len(self.errors)} wrong -> {'PASS' if self.passed else 'FAIL'} ({self.seconds:.0f} s)")


def run_chain(netlist: Path, subckt: str, stages: int, corner: str, workdir: Path,
              period_ns: float | None = None, nbits: int | None = None,
              write_only: bool = False, steps: Steps | None = None) -> ChainResult | Path:
    """Shift 2N bits through the chain at a corner; `write_only` writes the deck and returns its path."""
    c = get_corner(corner)
    period_ns = period_ns or CHAIN_PERIOD_NS[c.name]
    nbits = nbits or 2 * stages
    bits = pattern(nbits)
    workdir.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    name, ports = subckt_ports(text, subckt)
    sim = workdir / f"{subckt}_sim.spice"
    sim.write_text(to_simulation_netlist(text))
    T, t0, trf = period_ns * 1e-9, CHAIN_T0_NS * 1e-9, TRF_PS * 1e-12
    # bit j is set at the falling edge before rising edge j (rising edge j at t0 + j*T)
    pts = [(0.0, bits[0] * c.vdd)]
    for j in range(1, nbits):
        tf = t0 + (j - 1) * T + T / 2
        pts += [(tf, bits[j - 1] * c.vdd), (tf + trf, bits[j] * c.vdd)]
    edges = nbits + stages
    tstop = t0 + edges * T
    out = workdir / "chain.dat"
    out.unlink(missing_ok=True)
    deck = Template((BENCH_DIR / "chain.spice").read_text()).substitute(
        name=subckt, corner=c.name, period_ns=f"{period_ns:g}", trf_ps=f"{TRF_PS:g}",
        t0_ns=f"{CHAIN_T0_NS:g}", cload_ff=f"{CLOAD_FF:g}", lib_line=c.lib_line, netlist=sim.resolve(),
        temp=f"{c.temp:g}", vdd=f"{c.vdd:g}", t0_s=f"{t0:.6e}", trf_s=f"{trf:.6e}",
        high_s=f"{T / 2 - trf:.6e}", period_s=f"{T:.6e}",
        d_pwl=" ".join(f"{t:.6e} {v:.4f}" for t, v in pts),
        dut_nodes=_dut_nodes(ports, {"d", "ck", "q"}), subckt=name, tstop=f"{tstop:.6e}",
        outfile=out.resolve(), **(steps or CHAIN_STEPS).fields())
    dp = workdir / "chain_tb.spice"
    dp.write_text(deck)
    if write_only:
        return dp
    t = time.time()
    proc = run_ngspice(dp, workdir)
    res = ChainResult(subckt, c.name, stages, False, nbits, deck=dp, seconds=time.time() - t)
    (workdir / "ngspice.log").write_text(proc.stdout + proc.stderr)
    if not out.exists():
        raise BolideError(f"ngspice gave no data for {subckt} at {c.name}; see {workdir / 'ngspice.log'}")
    names, rows = read_wrdata(out)
    iq = [n.lower() for n in names].index("v(q)")
    times = [r[0] for r in rows]
    import bisect
    for j, b in enumerate(bits):
        ts = t0 + (j + stages) * T - 0.05 * T         # just before rising edge j+N
        k = min(bisect.bisect_left(times, ts), len(rows) - 1)
        v = rows[k][iq]
        got = 1 if v > HI_FRAC * c.vdd else 0 if v < LO_FRAC * c.vdd else None
        if got != b:
            res.errors.append((j, b, v))
    res.passed = not res.errors
    return res


@dataclass
class RingResult:
    corner: str
    divide: int
    ring_period_ns: float
    div_period_ns: float
    out_period_ns: float
    ratio: float                 # div_period / (ring_period * 2^K)
    passed: bool
    seconds: float = 0.0

    def line(self) -> str:
        return (f"ring @ {self.corner}: ring {1e3 / self.ring_period_ns:.1f} MHz "
                f"({self.ring_period_ns * 1e3:.1f} ps), /2^{self.divide} {1e3 / self.div_period_ns:.3f} MHz, "
                f"OUT {1e3 / self.out_period_ns:.3f} MHz, ratio {self.ratio:.4f} "
                f"-> {'PASS' if self.passed else 'FAIL'} ({self.seconds:.0f} s)")


def _rises(times, vals, level):
    out = []
    for i in range(1, len(vals)):
        if vals[i - 1] < level <= vals[i]:
            t = times[i - 1] + (level - vals[i - 1]) * (times[i] - times[i - 1]) / (vals[i] - vals[i - 1])
            out.append(t)
    return out


def _period(edges: list[float], skip: int) -> float:
    e = edges[skip:]
    if len(e) < 2:
        raise BolideError(f"too few edges ({len(edges)}) to measure a period")
    return (e[-1] - e[0]) / (len(e) - 1)


def ring_period(netlist: Path, subckt: str, corner: str, workdir: Path, periods: int = 12,
                steps: Steps | None = None) -> float:
    """Ring period (ns) from a short run (`periods` at a pessimistic 3 ns guess), no dividers checked."""
    r = run_ring(netlist, subckt, 0, corner, workdir, est_ring_ps=3000.0 * periods / 8, div_periods=1,
                 probes_k=0, steps=steps or RING_PRE_STEPS)
    return r.ring_period_ns


def run_ring(netlist: Path, subckt: str, divide: int, corner: str, workdir: Path,
             est_ring_ps: float | None = None, div_periods: int = 2,
             write_only: bool = False, probes_k: int | None = None,
             steps: Steps | None = None) -> RingResult | Path:
    """Enable the ring and measure RING and DIVK periods; `write_only` writes the deck only.

    Without `est_ring_ps` a short first run measures the ring period, so the long run
    lasts just SETTLE + (div_periods + 1.5) * 2^K ring periods. Without `steps` the step cap
    is that period (or `est_ring_ps`) / RING_STEPS_PER_PERIOD."""
    period_ps = None
    if est_ring_ps is None and not write_only:
        period_ps = 1e3 * ring_period(netlist, subckt, corner, Path(workdir) / "pre")
        est_ring_ps = 1.05 * period_ps
    est_ring_ps = est_ring_ps or 1500.0
    steps = steps or ring_steps(period_ps or est_ring_ps)
    c = get_corner(corner)
    workdir.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    name, ports = subckt_ports(text, subckt)
    sim = workdir / f"{subckt}_sim.spice"
    sim.write_text(to_simulation_netlist(text))
    ten = 1e-9
    # long enough for SETTLE + div_periods + 1 periods of DIVK at a pessimistic ring period
    tstop = ten + (SETTLE + 1 + (div_periods + 1.5) * 2 ** divide) * est_ring_ps * 1e-12
    out = workdir / "ring.dat"
    out.unlink(missing_ok=True)
    pk = divide if probes_k is None else probes_k
    probes = ["v(en)", "v(xdut.ring)"] + [f"v(xdut.div{k})" for k in range(1, pk + 1)] + ["v(out)"]
    deck = Template((BENCH_DIR / "ring.spice").read_text()).substitute(
        name=subckt, corner=c.name, ten_ns="1", ten_s=f"{ten:.6e}", ten_end_s=f"{ten + 50e-12:.6e}",
        cload_ff=f"{CLOAD_FF:g}", lib_line=c.lib_line, netlist=sim.resolve(), temp=f"{c.temp:g}",
        vdd=f"{c.vdd:g}", dut_nodes=_dut_nodes(ports, {"en", "out"}), subckt=name,
        tstop=f"{tstop:.6e}", outfile=out.resolve(), probes=" ".join(probes), **steps.fields())
    dp = workdir / "ring_tb.spice"
    dp.write_text(deck)
    if write_only:
        return dp
    t = time.time()
    proc = run_ngspice(dp, workdir)
    secs = time.time() - t
    (workdir / "ngspice.log").write_text(proc.stdout + proc.stderr)
    if not out.exists():
        raise BolideError(f"ngspice gave no data for {subckt} at {c.name}; see {workdir / 'ngspice.log'}")
    names, rows = read_wrdata(out)
    col = {n.lower(): i for i, n in enumerate(names)}
    times = [r[0] for r in rows]
    level = c.vdd / 2
    ring_edges = _rises(times, [r[col["v(xdut.ring)"]] for r in rows], level)
    tr = _period(ring_edges, SETTLE)
    if probes_k == 0:          # period-only run
        return RingResult(c.name, 0, tr * 1e9, tr * 1e9, tr * 1e9, 1.0, True, secs)
    last = f"v(xdut.div{divide})" if divide else "v(xdut.ring)"
    div_edges = _rises(times, [r[col[last]] for r in rows], level)
    out_edges = _rises(times, [r[col["v(out)"]] for r in rows], level)
    td = _period(div_edges, 1 if divide else SETTLE)
    to = _period(out_edges, 1 if divide else SETTLE)
    ratio = td / (tr * 2 ** divide)
    ok = abs(ratio - 1) <= RATIO_TOL and abs(to / td - 1) <= RATIO_TOL
    return RingResult(c.name, divide, tr * 1e9, td * 1e9, to * 1e9, ratio, ok, secs)


# ----------------------------------------------------------------- iverilog
def kit_verilog() -> list[Path]:
    from bolide.kit import get_kit
    d = get_kit().stdcell_dir / "verilog"
    return [d / "sg13g2_stdcell.v", d / "sg13g2_udp.v"]


def run_chain_verilog(struct_v: Path, top: str, cells: list[str], stages: int, workdir: Path,
                      nbits: int | None = None) -> tuple[bool, list[int], list[int]]:
    """Shift the same pattern through the structural netlist with iverilog; (ok, expected, got)."""
    nbits = nbits or 2 * stages
    bits = pattern(nbits)
    workdir.mkdir(parents=True, exist_ok=True)
    tb = ["`timescale 1ns/10ps", "module tb;", "reg D, CK; wire Q; integer j;",
          f"{top} dut (.D(D), .CK(CK), .Q(Q));",
          f"reg [{nbits - 1}:0] pat;", "initial begin",
          f"  pat = {nbits}'b{''.join(str(b) for b in reversed(bits))};",
          "  CK = 0; D = pat[0]; #5;"]
    tb += [f"  for (j = 0; j < {nbits + stages}; j = j + 1) begin",
           f"    if (j >= {stages}) $display(\"BIT %0d %b\", j - {stages}, Q);",
           "    CK = 1; #5; CK = 0;",
           f"    D = (j + 1 < {nbits}) ? pat[j + 1] : 1'b0; #5;",
           "  end", "  $finish;", "end", "endmodule"]
    tbf = workdir / "tb.v"
    tbf.write_text("\n".join(tb) + "\n")
    srcs = [str(tbf), str(struct_v)]
    srcs += [str(VERILOG / f"{c}.v") for c in cells if not c.startswith("sg13g2_")]
    kit = any(c.startswith("sg13g2_") for c in cells)
    if kit:
        srcs += [str(p) for p in kit_verilog()]
    exe = workdir / "tb.vvp"
    if shutil.which("iverilog") is None:
        raise BolideError("iverilog is not on PATH")
    p = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(exe)] + srcs,
                       capture_output=True, text=True)
    if p.returncode:
        raise BolideError(f"iverilog: {p.stderr.strip().splitlines()[0] if p.stderr.strip() else p.returncode}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    got = {}
    for ln in r.stdout.splitlines():
        if ln.startswith("BIT"):
            _, j, v = ln.split()
            got[int(j)] = int(v) if v in "01" else -1
    seq = [got.get(j, -1) for j in range(nbits)]
    return seq == bits, bits, seq
