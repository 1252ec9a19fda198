"""The BOLIDE PCell library (bolide/pcells.py).

Fast tests check the drawn devices against the parameters asked for (gate count and
size from the GatPoly/Activ overlap).  Slow tests hold the variants to the kit's own
decks: one DRC run over a grid of every variant with its tie, and LVS of two variants
against hand-written CDL in tests/cases/.
"""
from __future__ import annotations

import itertools
from pathlib import Path

import klayout.db as db
import pytest

from bolide.errors import BolideError
from bolide.pcells import CELLS, LIB_NAME, library, place
from bolide.workdirs import run_dir

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = run_dir("tests", "pcells")   # build/run/<worker>/tests/pcells

W = (0.30, 0.42, 1.0, 2.0)
LS = (0.13, 0.5)
NF = (1, 2, 4)
KINDS = ("nmos", "pmos")
GRID = list(itertools.product(KINDS, LS, W, NF))
GAP_DBU = 2000        # 2 um between variants; every device carries its own tie (LU.a / LU.b)

ACTIV, GATPOLY, PSD, NWELL, M1, M1_TEXT = (1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (8, 25)


def _run_dir(name: str) -> Path:
    d = BUILD / name
    d.mkdir(parents=True, exist_ok=True)
    return d


def _region(cell: db.Cell, ld) -> db.Region:
    li = cell.layout().find_layer(*ld)
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))


def _write(ly: db.Layout, top: db.Cell, path: Path) -> Path:
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    opt.clear_cells()
    opt.add_cell(top.cell_index())
    ly.write(str(path), opt)
    return path


def _new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


# ------------------------------------------------------------------ fast
def test_library_registered():
    lib = library()
    assert db.Library.library_by_name(LIB_NAME) is not None
    names = set(lib.layout().pcell_names())
    assert set(CELLS) <= names


@pytest.mark.parametrize("kind,l,w,nf", GRID)
def test_mos_gates_match_parameters(kind, l, w, nf):
    ly = _new_layout()
    c = place(ly, kind, w=w, l=l, nf=nf)
    # the transistor gates are GatPoly over the device Activ (ties have no poly)
    gates = (_region(c, GATPOLY) & _region(c, ACTIV)).merged()
    boxes = sorted((p.bbox() for p in gates.each()), key=lambda b: b.left)
    assert len(boxes) == nf
    for b in boxes:
        assert b.width() == round(l * 1000)
        assert b.height() == round(w * 1000)
    nwell = _region(c, NWELL)
    psd = _region(c, PSD)
    if kind == "pmos":
        # every Activ (device and n+ well tie) sits in the NWell; the device gates under pSD
        assert (_region(c, ACTIV) - nwell).is_empty()
        assert (gates - psd).is_empty()
    else:
        assert nwell.is_empty()
        assert (gates & psd).is_empty()
        assert not psd.is_empty()          # the substrate tie


def test_place_rejects_bad_input():
    ly = _new_layout()
    with pytest.raises(BolideError):
        place(ly, "nosuchcell")
    with pytest.raises(BolideError):
        place(ly, "nmos", w=1.0, l=0.10, nf=1)      # below the minimum L
    with pytest.raises(BolideError):
        place(ly, "nmos", w=0.2, l=0.13, nf=1)      # holds no contact
    with pytest.raises(BolideError):
        place(ly, "pmos", w=1.0, l=0.13, nf=0)
    with pytest.raises(BolideError):
        place(ly, "rail", length=1.0, colour="red")


# ------------------------------------------------------------------ kit DRC on the grid
def _grid_layout() -> tuple[db.Layout, db.Cell]:
    ly = _new_layout()
    top = ly.create_cell("pcell_grid")
    y = 0
    for kind, l in itertools.product(KINDS, LS):
        cells = [place(ly, kind, w=w, l=l, nf=nf) for w in W for nf in NF]
        x, h = 0, max(c.bbox().height() for c in cells)
        for c in cells:
            b = c.bbox()
            top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Point(x - b.left, y - b.bottom))))
            x += b.width() + GAP_DBU
        y += h + GAP_DBU
    # the other cells, in a last row; a subtie is within LU distance of the bare contact
    others = [("subtie", dict(length=0.3)), ("contact", dict(rows=1, cols=1)),
              ("contact", dict(rows=3, cols=5, on="poly")), ("contact", dict(rows=6, cols=6)),
              ("subtie", dict(length=3.0)), ("via1", dict(rows=1, cols=1)), ("via1", dict(rows=4, cols=4)),
              ("welltie", dict(length=0.3)), ("welltie", dict(length=3.0)), ("rail", dict(length=5.0)),
              ("rail", dict(length=2.0, width=0.16))]
    x = 0
    for name, p in others:
        c = place(ly, name, **p)
        b = c.bbox()
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Point(x - b.left, y - b.bottom))))
        x += b.width() + GAP_DBU
    return ly, top


@pytest.mark.slow
def test_pcell_grid_drc_clean():
    from bolide.checks.drc import run_drc

    d = _run_dir("grid_drc")
    ly, top = _grid_layout()
    gds = _write(ly, top, d / "pcell_grid.gds")
    # the written file holds every variant (nothing silently dropped)
    chk = db.Layout()
    chk.read(str(gds))
    gates = (_region(chk.top_cell(), GATPOLY) & _region(chk.top_cell(), ACTIV)).merged()
    assert gates.count() == sum(nf for *_, nf in GRID)
    res = run_drc(gds, top.name, d / "drc", run_mode="flat")
    assert res.total == 0, f"kit DRC: {res.errors} (report {res.report})"


# ------------------------------------------------------------------ kit LVS of two variants
LVS_CASES = [
    # (cdl case file = top cell name, kind, w, l, nf)
    ("pcell_nmos_w1_l013_nf2", "nmos", 1.0, 0.13, 2),
    ("pcell_pmos_w042_l05_nf4", "pmos", 0.42, 0.5, 4),
]


def _single_device_gds(name: str, kind: str, w: float, l: float, nf: int, d: Path) -> Path:
    """The variant, flattened into a top cell named like its CDL subcircuit, labels G D S B."""
    ly = _new_layout()
    top = ly.create_cell(name)
    c = place(ly, kind, w=w, l=l, nf=nf, labels=True)
    top.insert(db.CellInstArray(c.cell_index(), db.Trans()))
    top.flatten(True)
    texts = {t.text.string for t in (s for s in top.shapes(ly.find_layer(*M1_TEXT)).each())}
    assert texts == {"G", "D", "S", "B"}
    return _write(ly, top, d / f"{name}.gds")


@pytest.mark.slow
@pytest.mark.parametrize("name,kind,w,l,nf", LVS_CASES)
def test_pcell_lvs_matches_hand_cdl(name, kind, w, l, nf):
    from bolide.checks.lvs import run_lvs

    d = _run_dir(f"lvs_{name}")
    gds = _single_device_gds(name, kind, w, l, nf, d)
    res = run_lvs(gds, CASES / f"{name}.cdl", name, d / "lvs")
    assert res.match, f"LVS: {res.reason} (log {res.log})"


@pytest.mark.slow
def test_pcell_lvs_catches_wrong_width():
    """Same layout as the nf=2 NMOS, schematic with the per-finger width as total: must fail."""
    from bolide.checks.lvs import run_lvs

    name = "pcell_nmos_w1_l013_nf2"
    d = _run_dir("lvs_wrong_width")
    gds = _single_device_gds(name, "nmos", 1.0, 0.13, 2, d)
    res = run_lvs(gds, CASES / "pcell_nmos_w1_l013_nf2_wrongw.cdl", name, d / "lvs")
    assert not res.match
