"""Porosity and pin access of a cell, read from its LEF as the block router reads it.

The project's blocks lay the kit's own routing tracks (tech.tracks(), the kit's tracks.info,
which agrees with its tech LEF): Metal2 vertical on the 0.48 um site pitch, Metal3
horizontal on 0.42 um, a ninth of the 3.78 um row, both from the die origin. ORFS puts the
core on the site grid, so every placement of a cell meets the tracks at the same place;
the counts below take the worst over the offsets a cell can meet (one with these tracks).

- landings of a pin: via positions on the pin at least one cut pitch apart (0.41 um, cut
  size plus spacing), each a place where a Via1 fits on its Metal1 as described below, or a
  Via2 (Via3) on its own Metal2 (Metal3), with the same sizes and spacings; a pin wants two, so
  that the router can still reach it when a neighbour takes one.
- access tracks of a pin: Metal2 tracks on which the router can drop a Via1 onto the pin
  (any of the tech LEF's four Via1 shapes, centre on the pin's Metal1, its Metal1 enclosure
  0.18 um from every other net's Metal1, its Metal2 landing 0.21 um from every other
  net's Metal2, its cut 0.22 um from the cell's own cuts), or on which the pin's own Metal2
  lies. These are the pin's on-grid access points, one per track.
- blocked tracks: Metal2 (Metal3) tracks over the cell on which a minimum-width wire would
  come within spacing of the cell's own Metal2 (Metal3): all of it, pins included, since
  a wire of another net can use neither.
"""
from __future__ import annotations

import re

import klayout.db as db

from .. import tech
from ..tech import DBU
from .lefcheck import rects_by_layer

SITE, ROW = (int(round(v / DBU)) for v in tech.site())                          # nm
M2_OFFSET, M2_PITCH = (int(round(v / DBU)) for v in tech.tracks()[("Metal2", "X")])
M3_OFFSET, M3_PITCH = (int(round(v / DBU)) for v in tech.tracks()[("Metal3", "Y")])
M1_SPACE, M2_SPACE, M3_SPACE, V1_SPACE = 180, 210, 210, 220
M2_WIDTH, M3_WIDTH = 200, 200
VIA1 = [((145, 105), (145, 100)), ((145, 105), (100, 145)),     # Via1_XX, Via1_XY
        ((105, 145), (145, 100)), ((105, 145), (100, 145))]     # Via1_YX, Via1_YY
CUT_HALF = 95
SUPPLIES = ("VDD", "VSS")


def _offsets(offset: int, pitch: int, step: int) -> list[int]:
    """Track offsets (nm, relative to the cell origin) a cell on a `step` grid can meet."""
    return sorted({(offset - k * step) % pitch for k in range(pitch)})


def _region(text: str) -> dict[str, db.Region]:
    return {k: v.merged() for k, v in rects_by_layer(text).items()}


def read_macro(lef_text: str, name: str) -> dict:
    """{'width','height','pins': {pin: {layer: Region}}, 'obs': {layer: Region}}."""
    m = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}", lef_text, re.S | re.M)
    if not m:
        raise KeyError(name)
    body = m.group(1)
    w, h = (int(round(float(v) / DBU)) for v in re.search(r"SIZE (\S+) BY (\S+)", body).groups())
    pins = {p: _region(t) for t, p in re.findall(r"(  PIN (\S+)\n.*?  END \2\n)", body, re.S)}
    obs = _region(body[body.index("  OBS"):]) if "  OBS" in body else {}
    return {"width": w, "height": h, "pins": pins, "obs": obs}


def macros(lef_text: str) -> list[str]:
    return re.findall(r"^MACRO (\S+)", lef_text, re.M)


def _others(mac: dict, pin: str, layer: str) -> db.Region:
    r = mac["obs"].get(layer, db.Region()).dup()
    for p, shapes in mac["pins"].items():
        if p != pin:
            r += shapes.get(layer, db.Region())
    return r.merged()


def via_centres(mac: dict, pin: str, lower: str = "Metal1") -> db.Region:
    """Where a via centre may sit on `pin`'s `lower` metal: a Via1 on its Metal1 or a Via2 on
    its own Metal2 (union over the four via shapes; Via2 takes Via1's sizes and spacings)."""
    upper, cut = {"Metal1": ("Metal2", "Via1"), "Metal2": ("Metal3", "Via2"), "Metal3": ("Metal4", "Via3")}[lower]
    own = mac["pins"][pin].get(lower, db.Region())
    lo, up = _others(mac, pin, lower), _others(mac, pin, upper)
    cuts = mac["obs"].get(cut, db.Region())
    s_lo = M1_SPACE if lower == "Metal1" else M2_SPACE      # Metal2-4 share the Metaln rules
    out = db.Region()
    for (ex1, ey1), (ex2, ey2) in VIA1:
        ok = own.dup()
        # the enclosure's box exactly (sharp corners), then the spacing as the deck measures
        # it (Euclidean; corners cut at 90 degrees, a little on the safe side)
        ok -= lo.sized(ex1, ey1, 5).sized(s_lo - 1, 2)
        ok -= up.sized(ex2, ey2, 5).sized(M2_SPACE - 1, 2)
        ok -= cuts.sized(CUT_HALF, CUT_HALF, 5).sized(V1_SPACE - 1, 2)
        out += ok
    return out.merged()


def landings(mac: dict, pin: str, cap: int = 9) -> int:
    """Via1 positions on `pin` at least one cut pitch apart (greedy on a 10 nm grid)."""
    pitch = 2 * CUT_HALF + V1_SPACE
    taken: list[tuple[int, int]] = []
    polys = [p for lower in ("Metal1", "Metal2", "Metal3") for p in via_centres(mac, pin, lower).each()]
    for poly in sorted(polys, key=lambda p: (p.bbox().left, p.bbox().bottom)):
        b = poly.bbox()
        for x in range(b.left, b.right + 1, 10):
            for y in range(b.bottom, b.top + 1, 10):
                if any(max(abs(x - tx), abs(y - ty)) < pitch for tx, ty in taken):
                    continue
                if poly.inside(db.Point(x, y)):
                    taken.append((x, y))
                    if len(taken) >= cap:
                        return cap
    return len(taken)


def access_tracks(mac: dict, pin: str) -> int:
    """Fewest Metal2 tracks that reach `pin`, over the cell's placements on the tracks."""
    centres = via_centres(mac, pin)
    own2 = mac["pins"][pin].get("Metal2", db.Region())
    worst = None
    for off in _offsets(M2_OFFSET, M2_PITCH, SITE):
        n = 0
        for x in range(off, mac["width"] + 1, M2_PITCH):
            line = db.Region(db.Box(x - 1, -10 ** 6, x + 1, 10 ** 6))
            if not (centres & line).is_empty() or not (own2 & line).is_empty():
                n += 1
        worst = n if worst is None else min(worst, n)
    return worst or 0


def blocked_tracks(mac: dict, layer: str) -> tuple[int, int]:
    """(most blocked, tracks over the cell) for Metal2 (vertical) or Metal3 (horizontal)."""
    metal = db.Region()
    for shapes in mac["pins"].values():
        metal += shapes.get(layer, db.Region())
    metal += mac["obs"].get(layer, db.Region())
    metal.merge()
    vertical = layer == "Metal2"
    offset, pitch, step, span, half = (
        (M2_OFFSET, M2_PITCH, SITE, mac["width"], M2_WIDTH // 2 + M2_SPACE) if vertical
        else (M3_OFFSET, M3_PITCH, ROW, mac["height"], M3_WIDTH // 2 + M3_SPACE))
    most, total = 0, 0
    for off in _offsets(offset, pitch, step):
        blocked = tracks = 0
        for t in range(off, span, pitch):
            tracks += 1
            box = (db.Box(t - half + 1, 0, t + half - 1, mac["height"]) if vertical
                   else db.Box(0, t - half + 1, mac["width"], t + half - 1))
            if not (metal & db.Region(box)).is_empty():
                blocked += 1
        if blocked >= most:
            most, total = blocked, tracks
    return most, total


def area(mac: dict, layer: str) -> float:
    """um2 of the cell's metal on `layer` (pins and OBS)."""
    r = mac["obs"].get(layer, db.Region()).dup()
    for p, shapes in mac["pins"].items():
        if p not in SUPPLIES:
            r += shapes.get(layer, db.Region())
    return r.merged().area() * DBU * DBU


def cell_table(lef_text: str, name: str) -> dict:
    mac = read_macro(lef_text, name)
    pins = {p: (landings(mac, p), access_tracks(mac, p)) for p in mac["pins"] if p not in SUPPLIES}
    return {"m2_area": area(mac, "Metal2"), "m3_area": area(mac, "Metal3"),
            "m2_blocked": blocked_tracks(mac, "Metal2"), "m3_blocked": blocked_tracks(mac, "Metal3"),
            "access": pins}
