"""Faults made by code in copies of real layouts, so that CI proves its checks can fail.

Each function edits a klayout.db layout in place (the caller writes it to build/); no
damaged GDS is ever stored. The faults:
  cut_m1_space          one Metal1 shape moved to 0.10 um from a neighbour (M1.b is 0.18)
  remove_single_gate_contact  the only Cont on a gate poly erased (gate left floating)
  swap_labels           two pin labels exchanged (e.g. D and CLK): the wiring is now wrong
"""
from __future__ import annotations

import klayout.db as db

from bolide.tech import layer, rule


def _li(lay: db.Layout, name: str) -> int:
    return lay.layer(*layer(name))


def cut_m1_space(lay: db.Layout, cell: db.Cell, leave_um: float = 0.10) -> None:
    """Move one Metal1 polygon toward a facing neighbour, leaving `leave_um` (M1.b is 0.18).

    The cell's Metal1 is first replaced by its merged polygons (same geometry, so the
    intact DRC verdict is unchanged); then one polygon is shifted along x or y.
    """
    li = _li(lay, "Metal1")
    leave = int(round(leave_um / lay.dbu))
    reach = int(round(0.6 / lay.dbu))
    merged = db.Region(cell.begin_shapes_rec(li)).merged()
    cell.shapes(li).clear()
    polys = list(merged.each())
    for p in polys:
        cell.shapes(li).insert(p)
    for ep in merged.space_check(reach).each():
        e1, e2 = ep.first, ep.second
        if e1.dx() == 0 and e2.dx() == 0:
            gap = abs(e2.p1.x - e1.p1.x)
            step = db.Vector((1 if e2.p1.x > e1.p1.x else -1) * (gap - leave), 0)
        elif e1.dy() == 0 and e2.dy() == 0:
            gap = abs(e2.p1.y - e1.p1.y)
            step = db.Vector(0, (1 if e2.p1.y > e1.p1.y else -1) * (gap - leave))
        else:
            continue
        if gap <= leave:
            continue
        for s in cell.shapes(li).each():
            if any(e.contains(e1.p1) and e.contains(e1.p2) for e in s.polygon.each_edge()):
                s.transform(db.Trans(step))
                return
    raise ValueError("no facing Metal1 pair found")


def remove_single_gate_contact(lay: db.Layout, cell: db.Cell) -> None:
    """Erase the only Cont on a gate poly that has exactly one (not over Activ)."""
    cont_li, poly_li, act_li = (_li(lay, n) for n in ("Cont", "GatPoly", "Activ"))
    polys = db.Region(cell.begin_shapes_rec(poly_li)).merged()
    act = db.Region(cell.begin_shapes_rec(act_li))
    for poly in polys.each():
        pr = db.Region(poly)
        hits = [s for s in cell.shapes(cont_li).each()
                if db.Region(s.polygon).interacting(pr).not_interacting(act).count() == 1]
        if len(hits) == 1:
            cell.shapes(cont_li).erase(hits[0])
            return
    raise ValueError("no gate with a single contact found")


def swap_labels(lay: db.Layout, cell: db.Cell, a: str, b: str) -> int:
    """Exchange the text of labels `a` and `b` on every text layer; returns labels changed."""
    n = 0
    for li in lay.layer_indexes():
        for s in cell.shapes(li).each():
            if s.is_text() and s.text_string in (a, b):
                s.text_string = b if s.text_string == a else a
                n += 1
    if not n:
        raise ValueError(f"no labels {a!r} or {b!r} found")
    return n
