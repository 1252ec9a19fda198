"""Many-copy ngspice transient decks for characterization.

One deck holds N copies of the extracted cell. Each copy has its own supply source
(so its energy can be integrated), its own input sources (its own slews and edge
times) and its own output loads. The measurements are ngspice `.meas` lines with
literal numbers (kit-notes: `{param}` in .meas failed), read back from stdout.
Template: bolide/sim/benches/char_tran.spice.
"""
from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from bolide.corners import Corner
from bolide.errors import BolideError
from bolide.sim.spice import BENCH_DIR, _logical_lines, run_ngspice, subckt_ports, to_simulation_netlist

SLEW_LO, SLEW_HI = 0.2, 0.8  # slew thresholds (fraction of VDD), as the kit Liberty
RAMP_PER_SLEW = 1.0 / (SLEW_HI - SLEW_LO)  # a linear 0-100 % ramp is slew/0.6 long


@dataclass
class Copy:
    """One DUT copy: initial input values, input events and output loads."""
    init: dict[str, int]
    events: list[tuple[float, str, int, float]] = field(default_factory=list)  # (t50 s, pin, value, slew s)
    loads: dict[str, float] = field(default_factory=dict)  # output pin -> F

    def pwl(self, pin: str, vdd: float) -> str:
        v = self.init[pin] * vdd
        pts = [(0.0, v)]
        for t50, p, val, slew in sorted((e for e in self.events if e[1] == pin), key=lambda e: e[0]):
            ramp = slew * RAMP_PER_SLEW
            t0 = t50 - ramp / 2
            new = val * vdd
            if len(pts) > 1 and t0 < pts[-1][0]:
                # the edge starts before the previous ramp has ended (a pulse narrower
                # than its ramps): both ramps keep their slopes and meet in a peak
                # short of the rail, so the 50 % points stay t50 of each edge
                (ta, va), (tb, vb) = pts[-2], pts[-1]
                s1 = (vb - va) / (tb - ta)
                s2 = (new - v) / ramp
                tx = (v - va + s1 * ta - s2 * t0) / (s1 - s2)
                pts[-1] = (tx, va + s1 * (tx - ta))
                pts.append((t0 + ramp, new))
                v = new
                continue
            t0 = max(t0, pts[-1][0] + 1e-13)
            pts.append((t0, v))
            v = new
            pts.append((t0 + ramp, v))
        return " ".join(f"{t:.6e} {x:.4f}" for t, x in pts)


def node(pin: str, k: int) -> str:
    return f"{pin.lower()}_{k}"


def canonical_netlist(text: str) -> str:
    """Magic writes the same parasitics in a different order (and numbering) each run, and
    a coupling capacitor's two nodes either way round (seen: "C1 CLKF CLK 0.20787f", next
    run "C7 CLK CLKF 0.20787f"): the sorted element lines without their names, the two
    nodes of a C or R sorted (the characterization cache's key)."""
    lines = []
    for ln in text.splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0][0] in "CcRr" and len(t) >= 4:
            t = [t[0], *sorted(t[1:3]), *t[3:]]
        lines.append(" ".join(t[1:]) if t[0][0] in "CcRrXxMm" else " ".join(t))
    return "\n".join(sorted(lines))


def _element_key(tok: list[str]) -> tuple[str, str]:
    """(letter, the line without its name, a C's or R's two nodes sorted)."""
    if tok[0][0] in "CcRr" and len(tok) >= 4:
        tok = [tok[0], *sorted(tok[1:3]), *tok[3:]]
    return tok[0][0].upper(), " ".join(tok[1:])


def canonical_order(text: str) -> str:
    """The netlist with every subcircuit's C, R and X lines sorted by their content and
    renamed in that order (C1.., R1.., XM1..), comments dropped: two Magic extractions of
    one layout differ only in order, names and a coupling capacitor's node order, and
    ngspice's sums follow the element order (tables regenerated from two extractions
    differed by up to 0.34 %), so the simulated deck is the same for both."""
    out: list[str] = []
    body: list[tuple[tuple[str, str], list[str]]] = []
    inside = False
    for ln in _logical_lines(text):
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            inside, body = True, []
            out.append(" ".join(tok))
        elif head == ".ends":
            count: dict[str, int] = {}
            for (letter, rest), _ in sorted(body, key=lambda e: e[0]):
                count[letter] = count.get(letter, 0) + 1
                name = f"XM{count[letter]}" if letter == "X" else f"{letter}{count[letter]}"
                out.append(f"{name} {rest}")
            out.append(" ".join(tok))
            inside = False
        elif inside and tok[0][0] in "CcRrXx":
            body.append((_element_key(tok), tok))
        elif inside:
            raise BolideError(f"netlist line not a C, R or X element inside a .subckt: {ln.strip()[:60]}")
        else:
            out.append(" ".join(tok))
    if inside:
        raise BolideError("netlist ends inside a .subckt (no .ends)")
    return "\n".join(out) + "\n"


def prepared_netlist(netlist: Path, workdir: Path) -> Path:
    """Simulation copy of the extracted netlist: M lines of kit devices as X calls, the
    elements in canonical order (canonical_order)."""
    out = workdir / f"{netlist.stem}_sim.spice"
    out.write_text(canonical_order(to_simulation_netlist(netlist.read_text())))
    return out.resolve()


def deck_text(cell: str, netlist: Path, corner: Corner, copies: list[Copy],
              meas: list[str], tstop: float, tstep: float = 0.2e-9, reltol: str = "1e-3",
              trtol: str = "7") -> str:
    _, ports = subckt_ports(netlist.read_text(), cell)
    lines = []
    for k, c in enumerate(copies):
        lines.append(f"Vvdd_{k} vdd_{k} 0 {corner.vdd:g}")
        for pin in c.init:
            lines.append(f"V{pin.lower()}_{k} {node(pin, k)} 0 PWL({c.pwl(pin, corner.vdd)})")
        for pin, cap in c.loads.items():
            lines.append(f"Cl{pin.lower()}_{k} {node(pin, k)} 0 {cap:.6e}")
        dn = []
        for p in ports:
            pl = p.lower()
            if pl == "vdd":
                dn.append(f"vdd_{k}")
            elif pl == "vss":
                dn.append("vss")
            elif p in c.init or p in c.loads:
                dn.append(node(p, k))
            else:
                raise BolideError(f"{cell}: port {p} is neither a bench pin nor a supply")
        lines.append(f"X{k} {' '.join(dn)} {cell}")
    body = "\n".join(lines) + "\n" + "\n".join(meas)
    tpl = Template((BENCH_DIR / "char_tran.spice").read_text())
    return tpl.substitute(cell=cell, corner=corner.name, ncopies=len(copies),
                          lib_line=corner.lib_line, netlist=str(netlist), temp=f"{corner.temp:g}",
                          reltol=reltol, trtol=trtol, copies=body, tstep=f"{tstep:.3e}", tstop=f"{tstop:.6e}")


_MEAS_RE = re.compile(r"^\s*(m_\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def run_deck(text: str, workdir: Path, name: str) -> dict[str, float]:
    """Run one deck; return {meas name: value}; failed measurements are absent."""
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.spice"
    # gear first; where it stops with "timestep too small" (seen on dice_latch_1 with
    # both clocks switching), the same deck again with trapezoidal integration
    for attempt in (text, text.replace("method=gear", "method=trap")):
        deck.write_text(attempt)
        proc = run_ngspice(deck, workdir)
        log = proc.stdout + proc.stderr
        (workdir / f"{name}.log").write_text(log)
        if "timestep too small" not in log.lower():
            break
    res = {m.group(1).lower(): float(m.group(2)) for m in _MEAS_RE.finditer(proc.stdout)}
    if not res:
        tail = [ln for ln in log.splitlines() if ln.strip()][-1:] or ["no output"]
        raise BolideError(f"ngspice gave no measurements for {name} ({tail[0]}); see {workdir / name}.log")
    return res


def digest(*parts: str | bytes) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(p if isinstance(p, bytes) else p.encode())
        h.update(b"\0")
    return h.hexdigest()[:20]
