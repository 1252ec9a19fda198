"""Separate-supply check of the die: KLayout connectivity of the metal stack only.

Nets are built from Metal1..TopMetal2 and the vias between them (no diffusion, so a
transistor's source and drain stay apart and an IO cell's ESD diodes do not join nets).
For every structure, the net at its VDD landing (a point on Metal3) must
  - differ from every other structure's VDD net, and
  - touch exactly one bond pad, its own supply pad VDD_<NAME> (without a header), or none
    at all with a header (the header's drain side; its source side then holds the pad).
The bond pads are probed at their centres on TopMetal2.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bolide.errors import BolideError
from bolide.tech import layer

STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


@dataclass
class SupplyResult:
    ok: bool
    rows: list = field(default_factory=list)     # (structure, own pad, pads on its net, shared with)
    problems: list = field(default_factory=list)


def _nets(ly: db.Layout, top: db.Cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regs = {}
    for n in STACK:
        li = ly.find_layer(*layer(n))
        regs[n] = l2n.make_layer(li, n) if li is not None else l2n.make_layer(n)
    for n in STACK:
        l2n.connect(regs[n])
    for i in range(1, len(STACK) - 1, 2):
        l2n.connect(regs[STACK[i - 1]], regs[STACK[i]])
        l2n.connect(regs[STACK[i]], regs[STACK[i + 1]])
    l2n.extract_netlist()
    return l2n, regs


def _key(net) -> tuple | None:
    if net is None:
        return None
    return (net.circuit().name, net.cluster_id)


def check_supplies(gds: str | Path, topcell: str, probes: dict, pads: dict,
                   header: bool = False) -> SupplyResult:
    """probes: structure -> (x, y) um on its VDD Metal3 landing; pads: pad name -> (x, y) um
    of its bond pad centre."""
    gds = Path(gds)
    if not gds.is_file():
        raise BolideError(f"layout file not found: {gds}")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)
    if top is None:
        raise BolideError(f"top cell {topcell} not in {gds}")
    l2n, regs = _nets(ly, top)

    def probe(lay, xy):
        return _key(l2n.probe_net(regs[lay], db.DPoint(*xy)))

    pad_net = {p: probe("TopMetal2", xy) for p, xy in pads.items()}
    vdd_net = {s: probe("Metal3", xy) for s, xy in probes.items()}
    res = SupplyResult(ok=True)
    for s, net in vdd_net.items():
        if net is None:
            res.problems.append(f"{s}: no Metal3 at its VDD probe point")
            continue
        on_net = sorted(p for p, n in pad_net.items() if n == net)
        shared = sorted(o for o, n in vdd_net.items() if o != s and n == net)
        want = [] if header else [f"VDD_{s}"]
        if on_net != want:
            res.problems.append(f"{s}: VDD net reaches pads {on_net or 'none'}, expected {want or 'none'}")
        if shared:
            res.problems.append(f"{s}: VDD net shared with {', '.join(shared)}")
        res.rows.append((s, f"VDD_{s}", on_net, shared))
    if header:
        # the pad side of each header must still hold its own pad alone
        for s in probes:
            n = pad_net.get(f"VDD_{s}")
            others = sorted(p for p, m in pad_net.items() if m == n and p != f"VDD_{s}")
            if others:
                res.problems.append(f"{s}: pad VDD_{s} shares its net with {others}")
    res.ok = not res.problems
    return res
