"""Metal stacks for structure-level wiring: rectangles on several metals joined by via arrays.

Via sizes, spaces and enclosures come from the kit rules (V1/Vn for Via1-Via4, TV1 for
TopVia1); arrays always use the array spacing (V*.b1) so their size never matters.
"""
from __future__ import annotations

import klayout.db as db

from bolide.devices import L, box
from bolide.tech import nm, rule

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def _via_rule(v: str) -> tuple[float, float, float]:
    """(size, array space, enclosure by both metals) of a via layer."""
    if v == "Via1":
        return rule("V1_a"), rule("V1_b1"), max(rule("V1_c1"), rule("Vn_c1"))
    if v == "TopVia1":
        return rule("TV1_a"), rule("TV1_b"), max(rule("TV1_c"), rule("TV1_d"))
    return rule("Vn_a"), rule("Vn_b1"), rule("Vn_c1")


def via_array(cell: db.Cell, via: str, x1, y1, x2, y2, ex: float | None = None) -> int:
    """Fill the overlap x1..x2, y1..y2 (um) of two metals with `via`, centred; returns the count.
    `ex` overrides the x enclosure (a vertical strip: side enclosure, endcaps in y)."""
    a, s, e = _via_rule(via)
    w, h = (x2 - x1) - 2 * (e if ex is None else ex), (y2 - y1) - 2 * e
    nx, ny = int((w + s + 1e-9) // (a + s)), int((h + s + 1e-9) // (a + s))
    if nx < 1 or ny < 1:
        raise ValueError(f"{via}: {x2 - x1:.3f} x {y2 - y1:.3f} um holds no via")
    sx = nx * a + (nx - 1) * s
    sy = ny * a + (ny - 1) * s
    x0 = round(((x1 + x2) / 2 - sx / 2) / 0.005) * 0.005
    y0 = round(((y1 + y2) / 2 - sy / 2) / 0.005) * 0.005
    li = L(cell.layout(), via)
    for i in range(nx):
        for j in range(ny):
            cx, cy = x0 + i * (a + s), y0 + j * (a + s)
            cell.shapes(li).insert(box(cx, cy, cx + a, cy + a))
    return nx * ny


def stack(cell: db.Cell, x1, y1, x2, y2, lo: str, hi: str) -> None:
    """The same rectangle on every metal from `lo` to `hi`, joined by via arrays."""
    i, j = METALS.index(lo), METALS.index(hi)
    for k in range(i, j + 1):
        cell.shapes(L(cell.layout(), METALS[k])).insert(box(x1, y1, x2, y2))
        if k < j:
            via_array(cell, VIAS[k], x1, y1, x2, y2)


def label(cell: db.Cell, metal: str, text: str, x, y) -> None:
    """Net name on the metal's text purpose (the kit LVS reads .text labels)."""
    cell.shapes(L(cell.layout(), f"{metal}.text")).insert(db.Text(text, db.Trans(nm(x), nm(y))))
