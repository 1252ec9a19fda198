"""Device geometry on klayout.db: contacts, vias, MOS transistors, ties, rails.

Plain functions that add shapes to a cell; the PCell library (pcells.py) and the
row-cell generator (cellgen.py) both draw through them, so a rule value is used
in one place.  Coordinates are um (floats) at the interface, dbu inside.
"""
from __future__ import annotations

import klayout.db as db

from .tech import layer, nm, rule


def L(ly: db.Layout, name: str) -> int:
    l, d = layer(name)
    return ly.layer(l, d)


def box(x1, y1, x2, y2) -> db.Box:
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def cbox(cx, cy, w, h) -> db.Box:
    return box(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)


def cont_count(length: float, enclosure: float) -> int:
    """How many Cont fit along `length` with `enclosure` at both ends (Cnt_a, Cnt_b)."""
    a, b = rule("Cnt_a"), rule("Cnt_b")
    n = int((length - 2 * enclosure + b + 1e-9) // (a + b))
    return max(n, 0)


def cont_column(cell: db.Cell, cx: float, y1: float, y2: float, enclosure: float) -> list[float]:
    """A column of Cont centred at x=cx within y1..y2 (Activ or poly span), returns centres."""
    a, b = rule("Cnt_a"), rule("Cnt_b")
    n = cont_count(y2 - y1, enclosure)
    if n == 0:
        return []
    span = n * a + (n - 1) * b
    y = (y1 + y2) / 2 - span / 2 + a / 2
    ys = []
    for i in range(n):
        cell.shapes(L(cell.layout(), "Cont")).insert(cbox(cx, y + i * (a + b), a, a))
        ys.append(y + i * (a + b))
    return ys


def cont_row(cell: db.Cell, y: float, x1: float, x2: float, pitch: float, x_first: float) -> None:
    """Cont on a fixed pitch along a strip (tie strips), inside x1..x2."""
    a = rule("Cnt_a")
    x = x_first
    while x + a / 2 <= x2 + 1e-9:
        if x - a / 2 >= x1 - 1e-9:
            cell.shapes(L(cell.layout(), "Cont")).insert(cbox(x, y, a, a))
        x += pitch


def poly_contact(cell: db.Cell, cx: float, cy: float) -> db.Box:
    """GatPoly pad with one Cont (Cnt_d enclosure) and its Metal1 landing; returns the poly pad."""
    ly = cell.layout()
    a, enc = rule("Cnt_a"), rule("Cnt_d")
    pad = cbox(cx, cy, a + 2 * enc, a + 2 * enc)
    cell.shapes(L(ly, "GatPoly")).insert(pad)
    cell.shapes(L(ly, "Cont")).insert(cbox(cx, cy, a, a))
    return pad


def via1(cell: db.Cell, cx: float, cy: float) -> tuple[db.Box, db.Box]:
    """Via1 with Metal1/Metal2 landing pads (V1_c1 / Vn_c1 end-of-line enclosure all round)."""
    ly = cell.layout()
    v = rule("V1_a")
    m1 = cbox(cx, cy, v + 2 * rule("V1_c1"), v + 2 * rule("V1_c1"))
    m2 = cbox(cx, cy, v + 2 * rule("Vn_c1"), v + 2 * rule("Vn_c1"))
    cell.shapes(L(ly, "Via1")).insert(cbox(cx, cy, v, v))
    cell.shapes(L(ly, "Metal1")).insert(m1)
    cell.shapes(L(ly, "Metal2")).insert(m2)
    return m1, m2


def _snap_up(x_um: float, grid: float = 0.005) -> float:
    """Round up to the 5 nm grid (so a derived size never falls below its rule)."""
    import math
    return round(math.ceil(x_um / grid - 1e-6) * grid, 3)


def mos(cell: db.Cell, kind: str, w: float, l: float, nf: int = 1, x0: float = 0.0, y0: float = 0.0,
        well: bool = True, hv: bool = False) -> dict:
    """A stand-alone multi-finger sg13_lv MOS (hv=True: sg13_hv, ThickGateOx over it and the
    thick-oxide enclosures TGO.a/c, pSD.i1, NW.c1; l must then be >= Gat.a3/Gat.a4): Activ w high, nf gates of length l sharing
    diffusion, a Cont column and Metal1 strap on every diffusion, and one poly contact above
    each gate.  PMOS gets pSD and (well=True) an NWell; returns the drawn x positions."""
    ly = cell.layout()
    a, cf, cc = rule("Cnt_a"), rule("Cnt_f"), rule("Cnt_c")
    sd = max(a / 2 + cf, a / 2 + cc)           # diffusion centre to gate edge / Activ end
    pitch = l + 2 * sd                         # gate to gate through a contacted diffusion
    xs_d = [x0 + i * pitch for i in range(nf + 1)]
    xs_g = [x + sd + l / 2 for x in xs_d[:-1]]
    act = box(xs_d[0] - a / 2 - cc, y0, xs_d[-1] + a / 2 + cc, y0 + w)
    cell.shapes(L(ly, "Activ")).insert(act)
    ext = rule("Gat_c")
    # diffusion straps first: Cont column, Metal1 with M1_c1 end enclosure, grown upwards
    # (away from the source side) to the Metal1 minimum area M1_d
    m1_min_len = _snap_up(rule("M1_d") / a)
    straps = []
    for xd in xs_d:
        ys = cont_column(cell, xd, y0, y0 + w, cc)
        if not ys:
            raise ValueError(f"mos: w={w} um holds no contact (needs {a + 2 * cc:.2f} um)")
        lo, hi = ys[0] - a / 2 - rule("M1_c1"), ys[-1] + a / 2 + rule("M1_c1")
        hi = max(hi, lo + m1_min_len)
        b = box(xd - a / 2, lo, xd + a / 2, hi)
        cell.shapes(L(ly, "Metal1")).insert(b)
        straps.append(b)
    # gate contacts above the Activ: poly pad Cnt_e from the Activ, and a Metal1 landing
    # (M1_d area) kept M1_b above the diffusion straps, which it overhangs diagonally
    land = a + 2 * rule("Cnt_d")                       # square landing = poly pad size
    land_w = max(land, _snap_up(rule("M1_d") / land))
    strap_top = max(b.top for b in straps) * 0.001
    yc = max(y0 + w + rule("Cnt_e") + a / 2, strap_top + rule("M1_b") + land / 2)
    yc = _snap_up(yc)
    for xg in xs_g:
        cell.shapes(L(ly, "GatPoly")).insert(box(xg - l / 2, y0 - ext, xg + l / 2, yc))
        poly_contact(cell, xg, yc)
        cell.shapes(L(ly, "Metal1")).insert(cbox(xg, yc, land_w, land))
    if hv:
        t = max(rule("TGO_a"), rule("TGO_c"))   # over Activ and over the gate on Activ
        cell.shapes(L(ly, "ThickGateOx")).insert(act.enlarged(nm(t), nm(t)))
    if kind == "pmos":
        # enclosure of P+ Activ and of the PFET gate (thick oxide: pSD.i1)
        e = max(rule("pSD_c"), rule("pSD_i1") if hv else rule("pSD_i"))
        psd = act.enlarged(nm(e), nm(e))
        cell.shapes(L(ly, "pSD")).insert(psd)
        if well:
            nw = rule("NW_c1") if hv else rule("NW_c")
            cell.shapes(L(ly, "NWell")).insert(act.enlarged(nm(nw), nm(nw)))
    return {"diff_x": xs_d, "gate_x": xs_g, "activ": act, "poly_contact_y": yc,
            "straps": straps, "gate_land": (land_w, land)}


def tie(cell: db.Cell, kind: str, x1: float, x2: float, yc: float, half: float = 0.15,
        psd_half: float = 0.18, cont_pitch: float = 0.48, cont_x0: float | None = None,
        nwell: tuple | None = None) -> db.Box:
    """Substrate tie (kind='sub': p+ Activ under pSD) or well tie (kind='well': n+ Activ in
    NWell) as a horizontal strip centred on yc, with Cont on `cont_pitch`."""
    ly = cell.layout()
    act = box(x1, yc - half, x2, yc + half)
    cell.shapes(L(ly, "Activ")).insert(act)
    a = rule("Cnt_a")
    x_first = cont_x0 if cont_x0 is not None else x1 + cont_pitch / 2
    cont_row(cell, yc, x1 + rule("Cnt_c") - 1e-9, x2 - rule("Cnt_c") + 1e-9, cont_pitch, x_first)
    if kind == "sub":
        px = rule("pSD_c1") if cont_x0 is None else 0.07
        cell.shapes(L(ly, "pSD")).insert(box(x1 - px, yc - psd_half, x2 + px, yc + psd_half))
    elif nwell is not None:
        cell.shapes(L(ly, "NWell")).insert(box(*nwell))
    return act


def rail(cell: db.Cell, x1: float, x2: float, yc: float, width: float) -> db.Box:
    b = box(x1, yc - width / 2, x2, yc + width / 2)
    cell.shapes(L(cell.layout(), "Metal1")).insert(b)
    return b
