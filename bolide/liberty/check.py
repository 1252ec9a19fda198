"""Spot check of a Liberty arc: one DUT, one (slew, load) point, its own deck.

The deck is written here from bolide/sim/benches/arc_check.spice (not the many-copy
table bench): one DUT, a kit-model corner, PWL inputs, `.meas` of the first output edge
of the asked direction after each related-pin edge. The Liberty side is read with
bolide.liberty.parse and interpolated bilinearly on its own index axes.
"""
from __future__ import annotations

import re
from pathlib import Path
from string import Template

from bolide.liberty.char import DEF_SLEW, STEP, lib_corner
from bolide.liberty.parse import Group
from bolide.liberty.specs import spec
from bolide.sim.spice import BENCH_DIR, run_ngspice, subckt_ports, to_simulation_netlist


def interp(ax1: list[float], ax2: list[float], tab: list[list[float]], x: float, y: float) -> float:
    def seg(ax, v):
        for i in range(len(ax) - 1):
            if v <= ax[i + 1] or i == len(ax) - 2:
                return i, (v - ax[i]) / (ax[i + 1] - ax[i])
    i, fx = seg(ax1, x)
    j, fy = seg(ax2, y)
    a = tab[i][j] * (1 - fy) + tab[i][j + 1] * fy
    b = tab[i + 1][j] * (1 - fy) + tab[i + 1][j + 1] * fy
    return a * (1 - fx) + b * fx


def lib_arc(lib: Group, cell: str, output: str, related: str, table: str) -> tuple[list, list, list]:
    c = lib.sub("cell", cell)[0]
    p = c.sub("pin", output)[0]
    for t in p.sub("timing"):
        if t.one("related_pin") == related:
            tab = t.sub(table)[0]
            return tab.numbers("index_1")[0], tab.numbers("index_2")[0], tab.numbers("values")
    raise KeyError(f"{cell}: no {table} {related}->{output}")


def simulate_arc(cell: str, netlist: Path, corner: str, related: str, output: str, edge: str,
                 slew_ns: float, load_pf: float, workdir: Path) -> float:
    """Delay (ns) of the first `edge` output transition after a related-pin edge."""
    c = lib_corner(corner)
    sp = spec(cell)
    bench = next(b for b in sp.benches if any(a.related == related and a.output == output for a in b.arcs)
                 or (related in b.pair and any(a.output == output for a in b.arcs)))
    drive = bench.related
    workdir.mkdir(parents=True, exist_ok=True)
    net = workdir / f"{cell}_check.spice"
    text = to_simulation_netlist(Path(netlist).read_text())
    net.write_text(text)
    _, ports = subckt_ports(text, cell)
    vdd = c.vdd
    src = []
    for pin in sp.inputs:
        v0 = bench.steps[0][pin] * vdd
        pts = [f"0 {v0:.4f}"]
        for i in range(1, len(bench.steps)):
            if bench.steps[i][pin] == bench.steps[i - 1][pin]:
                continue
            s = slew_ns * 1e-9 if pin == drive or pin in bench.pair else DEF_SLEW
            ramp = s / 0.6
            v1 = bench.steps[i][pin] * vdd
            pts.append(f"{i * STEP:.6e} {v0:.4f} {i * STEP + ramp:.6e} {v1:.4f}")
            v0 = v1
        src.append(f"V{pin} {pin.lower()} 0 PWL({' '.join(pts)})")
    loads = "\n".join(f"C{o} {o.lower()} 0 {load_pf}p" for o in sp.outputs)
    dut = " ".join("vdd" if p.lower() == "vdd" else "0" if p.lower() == "vss" else p.lower() for p in ports)
    meas = []
    word = "RISE" if edge == "rise" else "FALL"
    for i in range(1, len(bench.steps)):
        if bench.steps[i][drive] != bench.steps[i - 1][drive]:
            t0 = i * STEP
            meas.append(f".meas tran m_{i} TRIG v({drive.lower()}) VAL={vdd / 2} TD={t0:.6e} CROSS=1 "
                        f"TARG v({output.lower()}) VAL={vdd / 2} TD={t0:.6e} {word}=1")
            meas.append(f".meas tran m_b{i} FIND v({output.lower()}) AT={t0:.6e}")
    deck = Template((BENCH_DIR / "arc_check.spice").read_text()).substitute(
        cell=cell, corner=corner, lib_line=c.lib_line, netlist=str(net.resolve()), temp=f"{c.temp:g}",
        vdd=f"{vdd:g}", sources="\n".join(src), loads=loads, dut=dut, tstop=f"{STEP * len(bench.steps):.6e}",
        meas="\n".join(meas))
    (workdir / "arc_check.spice").write_text(deck)
    proc = run_ngspice(workdir / "arc_check.spice", workdir)
    (workdir / "arc_check.log").write_text(proc.stdout + proc.stderr)
    got = {m.group(1): float(m.group(2)) for m in re.finditer(r"^\s*m_(b?\d+)\s*=\s*([-+0-9.eE]+)", proc.stdout, re.M)}
    for i in range(1, len(bench.steps)):
        d, before = got.get(str(i)), got.get(f"b{i}")
        if d is None or before is None or d > STEP:
            continue
        was_low = before < vdd / 2
        if (edge == "rise") == was_low:  # the output started on the other side of 50 %
            return d * 1e9
    raise RuntimeError(f"{cell} {corner}: no {edge} edge of {output} after {related} (see {workdir})")
