"""Pre-/post-layout vector simulation with ngspice and the IHP SG13G2 kit models.

run_vectors(cell, netlist_path, corner) reads the .subckt port order from the netlist,
so it works for the hand-written CDL (M devices, converted here to X instances of the
kit's sg13_lv_nmos/pmos subcircuits, w/l/ng kept) and for extracted netlists (Magic or
klayout-pex; X or M device lines, any port order). The deck is written from the
template bolide/sim/benches/vectors.spice into a work dir, ngspice runs in batch mode
there with the kit's .spiceinit and PDK=ihp-sg13g2.

Checking (per vector step, sampled SAMPLE_BEFORE_END before the end of the step):
  '1' : v > 0.8*VDD      '0' : v < 0.2*VDD      anything in between fails
  'x' : not checked
  'p'/'n': a driven 0/1 of unknown phase (bolide/sim/vectors.py: bound on first use)
  'z' : the output is not driven; the 5 fF-loaded node must still hold the last
        driven expected value (charge retention is checked, not skipped). A 'z' with
        no earlier driven value is not checked.
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from bolide.corners import Corner, get_corner
from bolide.errors import BolideError
from bolide.sim.vectors import PhaseBinding, VectorSet, vectors_for
from bolide.workdirs import run_dir

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = Path(__file__).resolve().parent / "benches"
DEFAULT_WORKDIR = run_dir("sim")   # build/run/<worker>/sim: one folder per pytest-xdist worker

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
STEP_NS = 2.0  # length of one vector step
TRF_PS = 50.0  # input rise/fall time
CLOAD_FF = 5.0  # load on every output
SAMPLE_BEFORE_END_NS = 0.05
HI_FRAC, LO_FRAC = 0.8, 0.2


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir() -> Path:
    return pdk_root() / "ihp-sg13g2"


# ----------------------------------------------------------------- netlist handling
def _logical_lines(text: str) -> list[str]:
    """Join SPICE '+' continuation lines."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:].strip()
        else:
            out.append(s)
    return out


def find_subckts(text: str) -> dict[str, list[str]]:
    """Map subckt name (as written) -> port list, for every .subckt in the text."""
    subs: dict[str, list[str]] = {}
    for line in _logical_lines(text):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t]
            subs[tok[1]] = ports
    return subs


def subckt_ports(netlist_text: str, subckt: str) -> tuple[str, list[str]]:
    subs = find_subckts(netlist_text)
    for name, ports in subs.items():
        if name.lower() == subckt.lower():
            return name, ports
    raise ValueError(f"no .subckt {subckt!r} in netlist (found {sorted(subs)})")


def to_simulation_netlist(text: str) -> str:
    """Make a CDL/extracted netlist simulatable: M devices of kit models become X calls.

    Also drops CDL-only trailing '$' comments on device lines. Everything else
    (C/R parasitics, X lines, subckt structure) is kept as written.
    """
    out = []
    for line in _logical_lines(text):
        s = line.strip()
        if not s or s.startswith("*"):
            out.append(line)
            continue
        if " $" in s:
            s = s.split(" $", 1)[0].rstrip()
        tok = s.split()
        if tok[0][0] in "mM" and len(tok) >= 6 and tok[5].lower() in KIT_DEVICES:
            tok[0] = "X" + tok[0]
            tok[5] = tok[5].lower()
            s = " ".join(tok)
        out.append(s)
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------- results
@dataclass
class StepResult:
    index: int
    inputs: dict[str, str]
    expected: dict[str, str]
    volts: dict[str, float]
    got: dict[str, str]
    ok: bool
    comment: str = ""


@dataclass
class SimResult:
    cell: str
    corner: str
    passed: bool
    steps: list[StepResult] = field(default_factory=list)
    deck: Path | None = None
    log: str = ""
    runtime_s: float = 0.0
    error: str = ""

    def table(self) -> str:
        if not self.steps:
            return f"{self.cell} {self.corner}: no steps ({self.error})"
        ins = list(self.steps[0].inputs)
        outs = list(self.steps[0].expected)
        head = f"{'step':>4}  " + " ".join(ins) + "  | " + "  ".join(
            f"{o}:exp got volts" for o in outs) + "  verdict"
        lines = [f"{self.cell} @ {self.corner}: {'PASS' if self.passed else 'FAIL'}", head]
        for s in self.steps:
            cols = "  ".join(
                f"{o}:{s.expected[o]:>3} {s.got[o]:>3} {s.volts[o]:6.3f}" for o in outs)
            ivals = " ".join(s.inputs[i].rjust(len(i)) for i in ins)
            lines.append(f"{s.index:>4}  {ivals}  | {cols}  {'ok' if s.ok else 'FAIL'}"
                         + (f"  # {s.comment}" if s.comment else ""))
        return "\n".join(lines)

    def __bool__(self) -> bool:  # truthiness = pass
        return self.passed


# ----------------------------------------------------------------- deck
def _pwl(values: list[str], vdd: float, step: float, trf: float) -> str:
    pts = [(0.0, float(values[0]) * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t0 = k * step
            pts.append((t0, float(values[k - 1]) * vdd))
            pts.append((t0 + trf, float(values[k]) * vdd))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)


def _node(pin: str) -> str:
    return pin.lower()


def build_deck(vs: VectorSet, netlist: Path, subckt: str, ports: list[str], corner: Corner,
               outfile: Path, step_ns: float = STEP_NS, template: str = "vectors.spice") -> str:
    step = step_ns * 1e-9
    trf = TRF_PS * 1e-12
    pins_in = {p.lower(): p for p in vs.inputs}
    pins_out = {p.lower(): p for p in vs.outputs}
    dut_nodes = []
    for port in ports:
        pl = port.lower()
        if pl in ("vdd", "vss") or pl in pins_in or pl in pins_out:
            dut_nodes.append(_node(pl))
        else:
            # extra port (e.g. a substrate/well pin written by an extractor): tie by name
            if pl in ("vpw", "sub", "gnd", "vsub", "substrate", "bulk"):
                dut_nodes.append("vss")
            elif pl in ("vnw", "nwell"):
                dut_nodes.append("vdd")
            else:
                raise ValueError(f"subckt port {port!r} is neither a vector pin nor a supply")
    missing = [p for p in list(vs.inputs) + list(vs.outputs) if p.lower() not in
               {q.lower() for q in ports}]
    if missing:
        raise ValueError(f"pins {missing} of the vectors are not ports of {subckt}")
    sources = []
    for pin in vs.inputs:
        vals = [s.inputs[pin] for s in vs.steps]
        sources.append(f"V{pin.lower()} {_node(pin)} 0 PWL({_pwl(vals, corner.vdd, step, trf)})")
    loads = [f"Cload_{p.lower()} {_node(p)} 0 {CLOAD_FF}f" for p in vs.outputs]
    probes = " ".join(f"v({_node(p)})" for p in list(vs.outputs) + list(vs.inputs))
    tpl = Template((BENCH_DIR / template).read_text())
    return tpl.substitute(
        cell=vs.cell, corner=corner.name, trf_ps=f"{TRF_PS:g}", cload_ff=f"{CLOAD_FF:g}",
        lib_line=corner.lib_line, netlist=str(netlist), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", sources="\n".join(sources), loads="\n".join(loads),
        dut_nodes=" ".join(dut_nodes), subckt=subckt, tstep="5p",
        tstop=f"{len(vs.steps) * step:.6e}", outfile=str(outfile), probes=probes,
    )


def read_wrdata(path: Path) -> tuple[list[str], list[list[float]]]:
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()]
    return names, rows


def sample(times: list[float], vals: list[float], t: float) -> float:
    import bisect
    i = bisect.bisect_left(times, t)
    if i <= 0:
        return vals[0]
    if i >= len(times):
        return vals[-1]
    t0, t1 = times[i - 1], times[i]
    if t1 == t0:
        return vals[i]
    return vals[i - 1] + (vals[i] - vals[i - 1]) * (t - t0) / (t1 - t0)


def run_ngspice(deck_path: Path, workdir: Path) -> subprocess.CompletedProcess:
    spiceinit = kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    # ngspice evaluates devices on 2 OpenMP threads unless told otherwise (OMP_NUM_THREADS
    # is not read): 5.78 s CPU on one thread against 6.92 s on two for the same deck. Our
    # runs are already parallel (pool jobs, pytest workers), so one thread each, unless
    # BOLIDE_NGSPICE_THREADS asks for more (a lone long run on an idle machine)
    threads = os.environ.get("BOLIDE_NGSPICE_THREADS", "1")
    if not threads.isdigit() or int(threads) < 1:
        raise BolideError(f"BOLIDE_NGSPICE_THREADS={threads!r}: give a positive integer")
    (workdir / ".spiceinit").write_text(spiceinit.read_text() + f"\nset num_threads={int(threads)}\n")
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("PDK_ROOT", str(pdk_root()))
    return subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, env=env,
                          capture_output=True, text=True)


def run_vectors(cell: str, netlist_path: str | Path, corner: str | Corner = "tt",
                subckt: str | None = None, workdir: str | Path | None = None,
                vectors: VectorSet | None = None, step_ns: float = STEP_NS,
                tag: str = "") -> SimResult:
    """Simulate the cell's vectors on a netlist at a corner; return a SimResult."""
    c = get_corner(corner)
    vs = vectors if vectors is not None else vectors_for(cell)
    netlist_path = Path(netlist_path)
    text = netlist_path.read_text()
    name, ports = subckt_ports(text, subckt or cell)
    wd = Path(workdir) if workdir else DEFAULT_WORKDIR / f"{cell}{tag}_{c.name}"
    wd.mkdir(parents=True, exist_ok=True)
    sim_net = wd / f"{cell}_sim.spice"
    sim_net.write_text(f"* simulation copy of {netlist_path}\n" + to_simulation_netlist(text))
    outfile = wd / "vectors.dat"
    if outfile.exists():
        outfile.unlink()
    deck = build_deck(vs, sim_net.resolve(), name, ports, c, outfile.resolve(), step_ns)
    deck_path = wd / "vectors_tb.spice"
    deck_path.write_text(deck)
    t0 = time.time()
    proc = run_ngspice(deck_path, wd)
    runtime = time.time() - t0
    log = proc.stdout + proc.stderr
    (wd / "ngspice.log").write_text(log)
    res = SimResult(cell, c.name, False, deck=deck_path, log=log, runtime_s=runtime)
    if not outfile.exists():
        res.error = f"ngspice produced no data (rc={proc.returncode})"
        return res
    names, rows = read_wrdata(outfile)
    times = [r[0] for r in rows]
    col = {n.lower(): i for i, n in enumerate(names)}
    hi, lo = HI_FRAC * c.vdd, LO_FRAC * c.vdd
    step = step_ns * 1e-9
    last_driven: dict[str, str] = {}
    phase = PhaseBinding()
    all_ok = True
    for s in vs.steps:
        t = (s.index + 1) * step - SAMPLE_BEFORE_END_NS * 1e-9
        volts, got, ok = {}, {}, True
        for o in vs.outputs:
            v = sample(times, [r[col[f"v({_node(o)})"]] for r in rows], t)
            g = "1" if v > hi else "0" if v < lo else "?"
            volts[o], got[o] = v, g
            exp = phase.resolve(s.outputs[o], g)
            if exp in ("0", "1") or exp == "p-unbound":
                ok &= g == exp
                last_driven[o] = exp
            elif exp == "z" and o in last_driven:
                ok &= g == last_driven[o]
        all_ok &= ok
        res.steps.append(StepResult(s.index, dict(s.inputs), dict(s.outputs), volts, got, ok,
                                    s.comment))
    res.passed = all_ok
    return res


def measure_edges(dat: Path, signal: str, level: float, t_after: float = 0.0) -> list[tuple[float, str]]:
    """Crossing times of v(signal) through level (rise/fall), from a wrdata file."""
    names, rows = read_wrdata(dat)
    i = [n.lower() for n in names].index(f"v({signal.lower()})")
    out = []
    for a, b in zip(rows, rows[1:]):
        if a[0] < t_after:
            continue
        va, vb = a[i], b[i]
        if (va - level) * (vb - level) < 0:
            t = a[0] + (level - va) * (b[0] - a[0]) / (vb - va)
            out.append((t, "rise" if vb > va else "fall"))
    return out
