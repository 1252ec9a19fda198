"""Place cells in abutting rows and route their nets above them; write GDS, CDL, Verilog.

A structure is a list of rows (cells left to right) and a net list (net -> instance pins).
Rows are 3.78 um high and flipped alternately (row 1 mirrored about its bottom edge), so
neighbouring rows share a rail; short rows are filled with kit fill cells to the width of
the longest, and the Metal1 rails are joined at both row ends by Metal2 straps (VSS and
VDD), which carry the structure's own supply labels.

Routing never enters the cells' own metal (Metal1-3): every logic pin has an access point
(bolide.structures.access: Via3 on the net, with Metal2/3 pads where needed), a Metal4 stub
runs vertically through it, and each net of a row takes one Metal5 track between its
stubs. Nets that leave a row go along their track to a Metal4 column beside the rows
(left or right), which joins the rows; structure ports are labelled on their column.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bolide.errors import BolideError
from bolide.kit import get_kit
from bolide.structures import access as acc
from bolide.structures.abutment import pr_boundary

ROOT = Path(__file__).resolve().parents[2]
CELL_DIR = ROOT / "build" / "cells"

M1, V1, M2, V2, M3 = acc.M1, acc.V1, acc.M2, acc.V2, acc.M3
V3, M4, V4, M5 = (49, 0), (50, 0), (66, 0), (67, 0)
M2_TEXT, M4_TEXT, M5_TEXT = (10, 25), (50, 25), (67, 25)
M2_PIN, M4_PIN = (10, 2), (50, 2)
ROW_H = 3780
# Metal5 track centres in a row (unflipped row coordinates), on the 0.42 um Metal pitch
TRACKS = [630, 1050, 1470, 1890, 2310, 2730, 3150]
W = 200            # Metal4/Metal5 wire width (Mn_a)
HW = W // 2
VIA = 190
COL_PITCH = 420    # columns beside the rows (Metal4 width + space, rounded up)
FILLS = (("sg13g2_fill_8", 3840), ("sg13g2_fill_4", 1920), ("sg13g2_fill_2", 960), ("sg13g2_fill_1", 480))


@dataclass
class Inst:
    name: str
    cell: str
    pins: dict[str, str]          # cell pin -> net (logic pins only)


@dataclass
class Structure:
    name: str
    rows: list[list[Inst]]
    ports: list[str]              # logic ports in CDL order (supplies VDD VSS are appended)
    inputs: list[str]
    outputs: list[str]
    sides: dict[str, str] = field(default_factory=dict)   # net -> 'L' / 'R' for columns
    labels: list[str] = field(default_factory=list)       # internal nets also labelled (probes)

    def instances(self):
        for row in self.rows:
            yield from row


def is_kit(cell: str) -> bool:
    return cell.startswith("sg13g2_")


# ----------------------------------------------------------------- sources
@functools.lru_cache(None)
def _kit_layout() -> db.Layout:
    lay = db.Layout()
    lay.read(str(get_kit().stdcell_gds))
    return lay


def cell_gds(cell: str, cell_dir: Path) -> Path:
    p = Path(cell_dir) / f"{cell}.gds"
    if not p.exists():
        raise BolideError(f"{p} missing: run `bolide build --out {cell_dir}` first")
    return p


def _source_layout(cell: str, cell_dir: Path) -> db.Layout:
    if is_kit(cell):
        return _kit_layout()
    lay = db.Layout()
    lay.read(str(cell_gds(cell, cell_dir)))
    return lay


_ACCESS: dict = {}


def access_points(cell: str, pins: tuple[str, ...], cell_dir: Path) -> dict[str, acc.Access]:
    key = (cell, pins, str(cell_dir))
    if key not in _ACCESS:
        lay = _source_layout(cell, cell_dir)
        c = lay.cell(cell)
        if c is None:
            raise BolideError(f"cell {cell} not found")
        bb = pr_boundary(c)
        if bb.left != 0 or bb.bottom != 0:
            raise BolideError(f"cell {cell}: prBoundary does not start at the origin")
        try:
            _ACCESS[key] = acc.cell_access(c, list(pins), bb.width(), bb.height())
        except BolideError as e:
            raise BolideError(f"{cell}: {e}") from None
    return _ACCESS[key]


# ----------------------------------------------------------------- geometry helpers
class Shapes:
    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout, self.cell = layout, cell

    def box(self, ld, b: db.Box):
        self.cell.shapes(self.layout.layer(*ld)).insert(b)

    def text(self, ld, s: str, x: int, y: int):
        self.cell.shapes(self.layout.layer(*ld)).insert(db.Text(s, db.Trans(x, y)))

    def via(self, ld, x: int, y: int):
        h = VIA // 2
        self.box(ld, db.Box(x - h, y - h, x + h, y + h))


def _intervals_to_tracks(items: list[tuple[str, int, int]], ntracks: int, gap: int) -> dict[str, int]:
    """Interval colouring: net -> track index; nets in one track keep `gap` apart."""
    ends = [None] * ntracks
    out = {}
    for net, lo, hi in sorted(items, key=lambda t: (t[1], t[2])):
        for t in range(ntracks):
            if ends[t] is None or lo - ends[t] >= gap:
                ends[t] = hi
                out[net] = t
                break
        else:
            raise BolideError(f"more than {ntracks} nets overlap in one row near x={lo / 1000:.2f} um")
    return out


# ----------------------------------------------------------------- build
def build(st: Structure, out_dir: Path, cell_dir: Path = CELL_DIR) -> dict:
    """Write OUT/NAME.gds (+ .cdl, .v) for structure `st`; return a summary dict."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    lay = db.Layout()
    lay.dbu = 0.001
    top = lay.create_cell(st.name)
    sh = Shapes(lay, top)

    # cells: ours from build/cells, kit cells from the kit GDS (by reference, own names)
    cells: dict[str, db.Cell] = {}

    def get_cell(name: str) -> db.Cell:
        if name not in cells:
            src = _source_layout(name, cell_dir)
            sc = src.cell(name)
            if sc is None:
                raise BolideError(f"cell {name} not in its GDS")
            tc = lay.create_cell(name)
            tc.copy_tree(sc)
            cells[name] = tc
        return cells[name]

    widths = {}
    for inst in st.instances():
        c = get_cell(inst.cell)
        bb = pr_boundary(c)
        if bb.height() != ROW_H:
            raise BolideError(f"{inst.cell} is not {ROW_H / 1000} um high")
        widths[inst.cell] = bb.width()
    row_w = [sum(widths[i.cell] for i in row) for row in st.rows]
    width = max(row_w)

    # nets: pin positions (top coordinates) per row
    pin_pts: dict[str, list[tuple[int, int, int]]] = {}   # net -> [(row, x, y)]
    for r, row in enumerate(st.rows):
        flip = r % 2 == 1
        y0 = r * ROW_H
        x = 0
        for inst in row:
            c = cells[inst.cell]
            if flip:
                t = db.Trans(db.Trans.M0, x, y0 + ROW_H)
            else:
                t = db.Trans(x, y0)
            top.insert(db.CellInstArray(c.cell_index(), t))
            pts = access_points(inst.cell, tuple(sorted(inst.pins)), cell_dir)
            for pin, net in inst.pins.items():
                a = pts[pin]
                for ld, boxes in a.shapes.items():
                    for b in boxes:
                        sh.box(ld, b.transformed(t))
                p = t * db.Point(a.x, a.y)
                sh.via(V3, p.x, p.y)
                pin_pts.setdefault(net, []).append((r, p.x, p.y))
            x += widths[inst.cell]
        # fill the row to the common width with kit fill cells
        rest = width - x
        for fname, fw in FILLS:
            while rest >= fw:
                c = get_cell(fname)
                t = db.Trans(db.Trans.M0, x, y0 + ROW_H) if flip else db.Trans(x, y0)
                top.insert(db.CellInstArray(c.cell_index(), t))
                x += fw
                rest -= fw
        if rest:
            raise BolideError(f"row {r} width is not a whole number of sites")

    def track_y(r: int, t: int) -> int:
        ty = TRACKS[t]
        return r * ROW_H + (ROW_H - ty if r % 2 else ty)

    # which nets leave their rows (columns), and on which side
    nets_rows = {n: sorted({p[0] for p in pts}) for n, pts in pin_pts.items()}
    ports = set(st.ports)
    col_nets = [n for n in pin_pts if len(nets_rows[n]) > 1 or n in ports]
    side = {n: st.sides.get(n, "L") for n in col_nets}
    # column x: interval colouring over the rows each column spans, per side
    col_x: dict[str, int] = {}
    for s in "LR":
        items = [(n, nets_rows[n][0] * ROW_H, (nets_rows[n][-1] + 1) * ROW_H) for n in col_nets if side[n] == s]
        tr = _intervals_to_tracks(items, 64, 1)
        for n, k in tr.items():
            col_x[n] = -(600 + k * COL_PITCH) if s == "L" else width + 600 + k * COL_PITCH

    # per row: stubs (Metal4), tracks (Metal5), vias
    track_of: dict[tuple[str, int], int] = {}
    for r in range(len(st.rows)):
        items = []
        for n, pts in pin_pts.items():
            xs = [p[1] for p in pts if p[0] == r]
            if not xs:
                continue
            if n in col_x:
                xs.append(col_x[n])
            lo, hi = min(xs) - HW - 60, max(xs) + HW + 60
            if hi - lo < 760:                        # Mn_d minimum area of a 0.2 um wire
                hi = lo + 760
            items.append((n, lo, hi))
        tr = _intervals_to_tracks(items, len(TRACKS), 210)
        for n, lo, hi in items:
            t = tr[n]
            track_of[(n, r)] = t
            ty = track_y(r, t)
            sh.box(M5, db.Box(lo, ty - HW, hi, ty + HW))
            if n in st.labels and r == nets_rows[n][0]:
                sh.text(M5_TEXT, n, (lo + hi) // 10 * 5, ty)     # probe name for extraction
            for rr, px, py in pin_pts[n]:
                if rr != r:
                    continue
                # stub through the access point and the track; ends stay inside the row
                ylo, yhi = min(py, ty) - VIA // 2 - 50, max(py, ty) + VIA // 2 + 50
                if yhi - ylo < 760:
                    mid = (ylo + yhi) // 10 * 5
                    ylo, yhi = mid - 380, mid + 380
                    rb, rt = r * ROW_H + 110, (r + 1) * ROW_H - 110
                    if ylo < rb:
                        ylo, yhi = rb, rb + 760
                    if yhi > rt:
                        ylo, yhi = rt - 760, rt
                sh.box(M4, db.Box(px - HW, ylo, px + HW, yhi))
                sh.via(V4, px, ty)
            if n in col_x:
                sh.via(V4, col_x[n], ty)

    # columns
    for n, cx in col_x.items():
        ys = [track_y(r, track_of[(n, r)]) for r in nets_rows[n]]
        lo, hi = min(ys) - VIA // 2 - 50, max(ys) + VIA // 2 + 50
        if hi - lo < 760:
            hi = lo + 760
        sh.box(M4, db.Box(cx - HW, lo, cx + HW, hi))
        if n in ports:
            sh.box(M4_PIN, db.Box(cx - HW, lo, cx + HW, hi))
            sh.text(M4_TEXT, n, cx, (lo + hi) // 2)

    # rails joined at both row ends by Metal2 straps
    nrows = len(st.rows)
    ncols = {s: sum(1 for n in col_x if side[n] == s) for s in "LR"}
    left_edge = -(600 + max(ncols["L"], 1) * COL_PITCH) - 400
    right_edge = width + 600 + max(ncols["R"], 1) * COL_PITCH + 400
    rail_h = 220
    for k in range(nrows + 1):
        y = k * ROW_H
        sh.box(M1, db.Box(left_edge - 1500, y - rail_h, 0, y + rail_h))
        sh.box(M1, db.Box(width, y - rail_h, right_edge + 1500, y + rail_h))
    for net, dx in (("VSS", 0), ("VDD", 700)):
        for x0 in (left_edge - 300 - dx, right_edge + 300 + dx):
            rails = [k * ROW_H for k in range(nrows + 1) if (k % 2 == 0) == (net == "VSS")]
            lo, hi = min(rails) - rail_h, max(rails) + rail_h
            strap = db.Box(x0 - 200, lo, x0 + 200, hi)
            sh.box(M2, strap)
            sh.box(M2_PIN, strap)
            for y in rails:
                sh.via(V1, x0, y)
            sh.text(M2_TEXT, net, x0, rails[0])

    gds = out_dir / f"{st.name}.gds"
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    lay.write(str(gds), opts)
    from bolide.structures import netlists
    cdl = netlists.write_cdl(st, out_dir / f"{st.name}.cdl")
    v = netlists.write_verilog(st, out_dir / f"{st.name}.v")
    bb = top.bbox()
    return dict(gds=gds, cdl=cdl, v=v, width_um=bb.width() / 1000, height_um=bb.height() / 1000,
                rows=nrows, instances=sum(len(r) for r in st.rows))
