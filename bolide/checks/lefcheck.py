"""LEF against GDS.

- every RECT of a pin's PORT lies on GDS metal of its layer that belongs to the pin's own
  net: the Metal1 carrying the pin's 8/25 label and all metal joined to it through
  Via1/Via2 (traced in the GDS);
- PORTs and OBS together hold exactly the GDS's Metal1-Metal3 and Via1/Via2: nothing
  lost, nothing added;
- SIZE equals the prBoundary.
"""
from __future__ import annotations

import re

import klayout.db as db

from ..tech import DBU, layer

METALS = ("Metal1", "Metal2", "Metal3")
VIAS = ("Via1", "Via2")          # Via1 joins Metal1-Metal2, Via2 Metal2-Metal3


def trace(metal: dict[str, db.Region], via: dict[str, db.Region], seed: db.Region) -> dict[str, db.Region]:
    """All metal connected to ``seed`` (on Metal1) through the vias; per layer."""
    net = {m: db.Region() for m in METALS}
    net["Metal1"] = metal["Metal1"].interacting(seed)
    while True:
        size = sum(r.count() for r in net.values())
        for i, v in enumerate(VIAS):
            lo, hi = METALS[i], METALS[i + 1]
            net[hi] = (net[hi] + metal[hi].interacting(via[v].interacting(net[lo]))).merged()
            net[lo] = (net[lo] + metal[lo].interacting(via[v].interacting(net[hi]))).merged()
        if sum(r.count() for r in net.values()) == size:
            return net


def rects_by_layer(text: str) -> dict[str, db.Region]:
    """The RECTs of a LEF PIN/OBS body, per LAYER."""
    out: dict[str, db.Region] = {}
    lay = None
    for line in text.splitlines():
        m = re.match(r"\s+LAYER (\S+)", line)
        if m:
            lay = m.group(1)
            continue
        m = re.match(r"\s+RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", line)
        if m and lay:
            out.setdefault(lay, db.Region()).insert(db.Box(*[round(float(v) / DBU) for v in m.groups()]))
    return out


def problems(lef_text: str, gds: str, name: str) -> list[str]:
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(name)

    def reg(lname):
        li = ly.find_layer(*layer(lname))
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()

    metal = {m: reg(m) for m in METALS}
    via = {v: reg(v) for v in VIAS}
    texts = db.Texts(top.begin_shapes_rec(ly.layer(*layer("Metal1.text"))))
    pr = reg("prBoundary.boundary").bbox()
    out = []
    m = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", lef_text, re.M | re.S)
    if not m:
        return [f"MACRO {name} not found"]
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not size or (round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)) != (pr.width(), pr.height()):
        out.append("SIZE differs from prBoundary")
    declared = {lname: db.Region() for lname in METALS + VIAS}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", m.group(1), re.M | re.S):
        pin = pm.group(1)
        seed = db.Region()
        for t in texts.each():
            if t.string == pin:
                p = t.position()
                seed.insert(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        net = trace(metal, via, seed)
        for lname, rects in rects_by_layer(pm.group(2)).items():
            declared.setdefault(lname, db.Region()).insert(rects)
            for b in rects.each():
                if not (db.Region(b) - net.get(lname, db.Region())).is_empty():
                    bb = b.bbox()
                    out.append(f"pin {pin}: {lname} RECT {bb.left * DBU:.3f} {bb.bottom * DBU:.3f} "
                               f"{bb.right * DBU:.3f} {bb.top * DBU:.3f} is not on the metal of net {pin}")
    obs = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", m.group(1), re.M | re.S)
    if obs:
        for lname, rects in rects_by_layer(obs.group(1)).items():
            declared.setdefault(lname, db.Region()).insert(rects)
    for lname in METALS + VIAS:
        gds_shapes = metal[lname] if lname in metal else via[lname]
        if not (declared[lname].merged() ^ gds_shapes).is_empty():
            out.append(f"{lname}: PORTs and OBS differ from the GDS")
    return out
