"""Pin access from above: where a Via3 can reach each logic pin of a cell.

Structures route on Metal4 (vertical stubs) and Metal5 (horizontal tracks) only, above
every cell (our cells use Metal1-3, kit cells Metal1-2). Each pin gets one access point:
a Via3 on a Metal3 shape of the pin's net, or a Metal3 pad + Via2 on its Metal2, or a
Metal2/Metal3 pad stack + Via1/Via2 on its Metal1. Legal centres come from the cell's own
geometry and the kit's rule values (spacing, enclosure), so a pad never comes closer than
the rule to another net. Points of one cell keep a Metal4 pitch apart in x so that their
stubs can run the whole row height; all points keep clear of the cell edge so that stubs
and pads of abutting cells cannot meet.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field

import klayout.db as db

from bolide import tech
from bolide.errors import BolideError

M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
M1_TEXT = (8, 25)


def _nm(um: float) -> int:
    return int(round(um * 1000))


@functools.lru_cache(None)
def R() -> dict[str, int]:
    """Rule values in nm (from the kit's rule JSON)."""
    r = tech.rules()
    via = _nm(r["Vn_a"])
    return dict(via=via, v_space=_nm(r["Vn_b"]), m_space=_nm(r["Mn_b"]), m_width=_nm(r["Mn_a"]),
                enc=_nm(r["Vn_c1"]), enc_side=_nm(r["Vn_c"]), v1_enc=_nm(r["V1_c"]),
                v1_enc1=_nm(r["V1_c1"]), m_area=r["Mn_d"], m1_space=_nm(r["M1_b"]))


# pad around a stacked via: square, big enough for Mn_d (area) and Vn_c1 (enclosure)
def pad_half() -> int:
    side = max(R()["via"] + 2 * R()["enc"], int((R()["m_area"] ** 0.5) * 1000) + 10)
    side += (10 - side % 10) % 10          # on the 10 nm grid so the half is on 5 nm
    return side // 2


# a Via3 centre keeps this far from the row edge: its Metal4 stub (Vn_c1 beyond the via)
# then ends half a Metal4 space inside the row
VIA_Y_MARGIN = 255


def stub_pitch() -> int:
    return R()["m_width"] + R()["m_space"]


@dataclass
class Access:
    pin: str
    x: int            # Via3 centre, cell coordinates (nm, unflipped)
    y: int
    level: int        # 3: on Metal3; 2: Metal3 pad on Metal2; 1: full stack on Metal1
    shapes: dict = field(default_factory=dict)   # (layer, datatype) -> [db.Box] to add


def _region(cell: db.Cell, ld) -> db.Region:
    li = cell.layout().find_layer(*ld)
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()


def _label_point(cell: db.Cell, pin: str) -> db.Point:
    lay = cell.layout()
    li = lay.find_layer(*M1_TEXT)
    if li is not None:
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text() and s.text_string == pin:
                return it.trans() * db.Point(s.text_pos.x, s.text_pos.y)
            it.next()
    raise BolideError(f"cell {cell.name} has no Metal1 label {pin}")


def _net(layers: dict, start: db.Point) -> dict:
    """Shapes of the net through `start` on M1..M3 (connectivity through Via1/Via2)."""
    probe = db.Region(db.Box(start.x - 1, start.y - 1, start.x + 1, start.y + 1))
    net = {M1: layers[M1].interacting(probe), M2: db.Region(), M3: db.Region()}
    if net[M1].is_empty():
        raise BolideError("pin label is not on Metal1")
    while True:
        before = (net[M1].count(), net[M2].count(), net[M3].count())
        v1 = layers[V1].interacting(net[M1]) + layers[V1].interacting(net[M2])
        net[M2] = layers[M2].interacting(v1) | net[M2]
        net[M1] = layers[M1].interacting(v1) | net[M1]
        v2 = layers[V2].interacting(net[M2]) + layers[V2].interacting(net[M3])
        net[M3] = layers[M3].interacting(v2) | net[M3]
        net[M2] = layers[M2].interacting(v2) | net[M2]
        for k in net:
            net[k] = net[k].merged()
        if (net[M1].count(), net[M2].count(), net[M3].count()) == before:
            return net


def _shrink(region: db.Region, dx: int, dy: int) -> db.Region:
    """Erosion by a (2dx x 2dy) box: the centres where such a box fits inside `region`."""
    if region.is_empty():
        return db.Region()
    frame = db.Region(region.bbox().enlarged(2 * dx + 10, 2 * dy + 10))
    # one unit less, so that an exact fit (a 0.29 um trunk) keeps a line of centres;
    # _points takes x strictly inside and y at the middle of the band
    return region - (frame - region).sized(dx - 1, dy - 1, 2)


def _points(region: db.Region, step: int = 20) -> list[tuple[int, int]]:
    """Sample points inside `region` (on a 5 nm grid), one per x column (the middle y)."""
    pts = []
    for poly in region.each():
        b = poly.bbox()
        x = b.left + 1 + (5 - (b.left + 1) % 5) % 5
        while x <= b.right - 1:
            col = region & db.Region(db.Box(x, b.bottom, x + 1, b.top))
            for p in col.each():
                cb = p.bbox()
                y = (cb.bottom + cb.top) // 2
                y -= y % 5
                if poly.bbox().contains(db.Point(x, y)):
                    pts.append((x, y))
            x += step
    return sorted(set(pts))


def _pads() -> list[tuple[int, int]]:
    """Half-sizes (x, y) of the pad shapes tried: a square and two min-area bars."""
    r = R()
    sq = pad_half()
    w = (r["m_width"] + 1) // 2
    w += w % 5 and (5 - w % 5)
    long_ = int(r["m_area"] * 1e6 / (2 * w) / 2) + 1
    long_ += (5 - long_ % 5) % 5
    return [(sq, sq), (long_, w), (w, long_)]


def candidates(cell: db.Cell, pin: str, keepout: db.Box) -> list[Access]:
    """Legal access points of `pin`, best level first; `keepout` = box the pads must lie in."""
    r = R()
    hv = r["via"] // 2
    sp = r["m_space"]
    layers = {ld: _region(cell, ld) for ld in (M1, V1, M2, V2, M3)}
    net = _net(layers, _label_point(cell, pin))
    other = {ld: (layers[ld] - net[ld]) for ld in (M1, M2, M3)}
    v1_block = layers[V1].sized(r["v_space"] + hv)
    v2_block = layers[V2].sized(r["v_space"] + hv)
    out: list[Access] = []

    def box(x, y, h):
        return db.Box(x - h[0], y - h[1], x + h[0], y + h[1])

    def inside(h):
        return db.Region(keepout.enlarged(-h[0], -h[1])) if keepout.width() > 2 * h[0] else db.Region()

    vbox = (hv, hv)
    # level 3: Via3 straight on the net's Metal3
    for x, y in _points((_shrink(net[M3], hv + r["enc_side"], hv + r["enc"]) | _shrink(net[M3], hv + r["enc"], hv + r["enc_side"])) & inside(vbox)):
        out.append(Access(pin, x, y, 3, {}))
    on_m2 = _shrink(net[M2], hv + r["enc_side"], hv + r["enc"]) | _shrink(net[M2], hv + r["enc"], hv + r["enc_side"])
    on_m1 = _shrink(net[M1], hv + r["v1_enc"], hv + r["v1_enc1"]) | _shrink(net[M1], hv + r["v1_enc1"], hv + r["v1_enc"])
    # Metal1 too narrow for a Via1 (0.16 um arms): a small Metal1 pad that overlaps the pin
    m1_pads = []
    for h1 in ((hv + r["v1_enc"], hv + r["v1_enc1"]), (hv + r["v1_enc1"], hv + r["v1_enc"])):
        ok = inside(h1) - other[M1].sized(r["m1_space"] + h1[0], r["m1_space"] + h1[1], 2)
        ok &= net[M1]            # centred on the pin: the pad straddles it, no notch
        m1_pads.append((h1, ok - on_m1))
        on_m1 = on_m1 | ok
    for h3 in _pads():
        free3 = inside(h3) - layers[M3].sized(sp + h3[0], sp + h3[1], 2) - v2_block
        # level 2: Via2 on the net's Metal2, or on a Metal2 pad that overlaps it
        for x, y in _points(free3 & on_m2):
            out.append(Access(pin, x, y, 2, {M3: [box(x, y, h3)], V2: [box(x, y, vbox)]}))
        for h2 in _pads():
            free2 = inside(h2) - other[M2].sized(sp + h2[0], sp + h2[1], 2)
            touch = net[M2].sized(h2[0] - 100, h2[1] - 100, 2) if not net[M2].is_empty() else db.Region()
            for x, y in _points(free3 & free2 & touch):
                out.append(Access(pin, x, y, 2, {M3: [box(x, y, h3)], V2: [box(x, y, vbox)],
                                                  M2: [box(x, y, h2)]}))
            # level 1: Via1 on the pin's Metal1 under both pads
            free2 = free2 - net[M2].sized(sp + h2[0], sp + h2[1], 2)
            for x, y in _points(free3 & free2 & on_m1 - v1_block):
                out.append(Access(pin, x, y, 1, {M3: [box(x, y, h3)], V2: [box(x, y, vbox)],
                                                  M2: [box(x, y, h2)], V1: [box(x, y, vbox)]}))
        if out:
            break
    if not out:
        out = _bridges(pin, net, other, on_m1 - v1_block, inside, v2_block, keepout, layers)
    for a in out:
        for v in a.shapes.get(V1, []):
            c = v.center()
            for h1, reg in m1_pads:
                if not reg.interacting(db.Region(db.Box(c.x - 1, c.y - 1, c.x + 1, c.y + 1))).is_empty():
                    a.shapes.setdefault(M1, []).append(db.Box(c.x - h1[0], c.y - h1[1], c.x + h1[0], c.y + h1[1]))
                    break
    # a Metal1 pad must not leave a notch against the pin's own Metal1 (M1.b holds within a net)
    return [a for a in out if not _m1_notch(net[M1], a.shapes.get(M1, []))]


def _m1_notch(pin_m1: db.Region, pads: list) -> bool:
    if not pads:
        return False
    win = db.Region([p.enlarged(R()["m1_space"] * 2, R()["m1_space"] * 2) for p in pads])
    merged = ((pin_m1 & win) + db.Region(pads)).merged()
    return not merged.space_check(R()["m1_space"]).inside(win).is_empty()


def _bridges(pin, net, other, via1_ok, inside, v2_block, keepout, layers) -> list[Access]:
    """Level 1 with a vertical Metal2 bar from a Via1 on the pin up/down to a Via2 under a
    Metal3 pad placed where Metal3 is free (for pins whose Metal1 lies under Metal3)."""
    r = R()
    hv, sp, e = r["via"] // 2, r["m_space"], r["enc"]
    bw = (r["m_width"] + 1) // 2 + 5          # half bar width (>= via + Vn_c each side)
    out = []
    layers_m2 = layers[M2]
    for h3 in _pads():
        free3 = inside(h3) - layers[M3].sized(sp + h3[0], sp + h3[1], 2) - v2_block
        for x, y1 in _points(via1_ok):
            col = free3 & db.Region(db.Box(x, keepout.bottom, x + 1, keepout.top))
            for p in col.each():
                b = p.bbox()
                y2 = min(max(y1, b.bottom + 5), b.top - 5)
                y2 -= y2 % 5
                lo, hi = min(y1, y2) - hv - e, max(y1, y2) + hv + e
                if (hi - lo) * 2 * bw < r["m_area"] * 1e6:
                    hi = lo + int(r["m_area"] * 1e6 / (2 * bw)) + 10
                bar = db.Box(x - bw, lo, x + bw, hi)
                if not keepout.contains(bar.p1) or not keepout.contains(bar.p2):
                    continue
                if not layers_m2.interacting(db.Region(bar.enlarged(sp - 1, sp - 1))).is_empty():
                    continue
                v = (hv, hv)
                box = lambda xx, yy, h: db.Box(xx - h[0], yy - h[1], xx + h[0], yy + h[1])  # noqa: E731
                out.append(Access(pin, x, y2, 1, {M3: [box(x, y2, h3)], V2: [box(x, y2, v)],
                                                   M2: [bar], V1: [box(x, y1, v)]}))
        if out:
            break
    return out


def _gap(a: db.Box, b: db.Box) -> float:
    dx = max(a.left - b.right, b.left - a.right, 0)
    dy = max(a.bottom - b.top, b.bottom - a.top, 0)
    return (dx * dx + dy * dy) ** 0.5


def _apart(a: Access, b: Access) -> bool:
    """Added shapes of two pins keep the kit spacing from each other."""
    r = R()
    space = {M1: r["m1_space"], M2: r["m_space"], M3: r["m_space"], V1: r["v_space"], V2: r["v_space"]}
    for ld, boxes in a.shapes.items():
        for bb in b.shapes.get(ld, []):
            if any(_gap(x, bb) < space[ld] for x in boxes):
                return False
    return True


def choose(cands: dict[str, list[Access]], pitch: int, width: int = 0, height: int = 3780) -> dict[str, Access]:
    """One point per pin, pairwise >= pitch apart in x, preferring higher levels."""
    pins = sorted(cands, key=lambda p: len(cands[p]))
    for p in pins:
        if not cands[p]:
            raise BolideError(f"pin {p} has no legal access point")
    best: dict[str, Access] = {}

    def rec(i, chosen):
        if i == len(pins):
            best.update(chosen)
            return True
        opts = sorted(cands[pins[i]], key=lambda a: -a.level)
        # thin the options: one per 40 nm of x per level
        seen, thin = set(), []
        for a in opts:
            k = (a.level, a.x // 40)
            if k not in seen:
                seen.add(k)
                thin.append(a)
        for a in thin:
            if width and not (pitch // 2 <= a.x <= width - pitch // 2):
                continue
            if not (VIA_Y_MARGIN <= a.y <= height - VIA_Y_MARGIN):
                continue
            if all(abs(a.x - c.x) >= pitch and _apart(a, c) for c in chosen.values()):
                chosen[pins[i]] = a
                if rec(i + 1, chosen):
                    return True
                del chosen[pins[i]]
        return False

    if not rec(0, {}):
        raise BolideError(f"no set of access points {pitch} nm apart for pins {pins}")
    return best


def cell_access(cell: db.Cell, pins: list[str], width: int, height: int) -> dict[str, Access]:
    """Access points of `pins` of a cell whose prBoundary is (0,0)-(width,height)."""
    # pads keep half a spacing from the cell edge; stubs half a Metal4 pitch
    e = R()["m_space"] // 2 + 5
    keep = db.Box(e, e, width - e, height - e)
    cands = {p: candidates(cell, p, keep) for p in pins}
    return choose(cands, stub_pitch(), width, height)
