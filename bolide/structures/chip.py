"""The padded test die: sg13g2_io pad ring, kit bond pads, kit seal ring, one supply pad per
structure.

Geometry (um, die lower-left at 0,0):
  seal ring   the kit's `sealring` PCell (run through the kit's scripts/sealring.py) on the die edge
  bond pads   the kit's `bondpad` PCell, 70 x 70 square, outside each pad cell (pad side, y < 0)
  pad ring    sg13g2_io cells by reference from libs.ref/sg13g2_io/gds, pad side outwards, corners,
              fillers so that the IO supply rings (iovdd, iovss, vdd, vss) close all round
  core        one column per structure above its own supply pad (bottom side); inputs on top,
              outputs left and right; structure supplies and the common VSS are IOPadAnalog pads
Why IOPadAnalog for structure supplies: the "vdd" of every sg13g2_IOPadVdd *is* the pad ring's
core-supply ring (kit CDL: the pad net is the vdd pin, and the ring closes through every IO cell),
so two IOPadVdd in one closed ring are one net. An IOPadAnalog brings its pad straight to the core
(Metal2/Metal3 port on the core edge) with ESD clamps to iovdd/iovss only, so each structure's
supply stays its own net. One IOPadVdd/IOPadVss pair powers the IO cells' core side.

Wiring layers: structure supply Metal3 (pad -> structure, header on the way with --header hv);
common VSS Metal5 trunk; signals Metal4 horizontal buses and Metal3 vertical taps. No Metal1 or
Metal2 joins two structures.
"""
from __future__ import annotations

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bolide.devices import L, box
from bolide.errors import BolideError
from bolide.kit import get_kit
from bolide.structures.abutment import _import_cell, _read, build_row_array, pr_boundary
from bolide.structures.metal import label, stack, via_array

IO = "sg13g2_"
PAD_W, PAD_H, CORNER = 80.0, 180.0, 180.0
BOND = 70.0                 # bond pad edge (square)
RING_GAP = 140.5            # die edge -> pad cells' outer edge: seal ring (36.4) + Pad.dR (25) + bond pad + neck
NECK = 10.5                 # metal between bond pad and pad cell: >= Pad.fR exit length (7 um), and the
                            # pad opening >= Pad.d1R (11.2 um) from the pad cells' Activ (1 um outside them)
NECK_METALS = ["Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]   # the bond pad's metals
FILLERS = [(50.0, "Filler10000"), (20.0, "Filler4000"), (10.0, "Filler2000"),
           (5.0, "Filler1000"), (2.0, "Filler400"), (1.0, "Filler200")]

# local pad-cell pins (um, pad side at y = 0, core edge at y = 180), from the kit LEF
ANALOG_PIN = (26.105, 50.875)     # IOPadAnalog 'pad' core-side port, Metal2/Metal3
P2C_X = (39.725, 40.225)          # IOPadIn 'p2c' Metal3 strip
C2P_X = (38.145, 41.855)          # IOPadOut4mA 'c2p' Metal3 strip
PIN_Y = 179.71                    # the Metal3 port strip starts here


@dataclass
class Structure:
    name: str          # short name: the supply pad is VDD_<NAME>
    cells: list        # placeholder row (bolide cells; sg13g2_* are kit cells by reference)
    inputs: list       # input pad names it takes
    output: str        # output pad name


STRUCTURES = [
    Structure("HPST", ["hpst_latch_1", "hpst_latch_1", "clkspl_1"], ["CLK", "D"], "Q_HPST"),
    Structure("FERST", ["ferst_latch_1", "ferst_latch_1", "clkspl_1"], ["CLK", "D"], "Q_FERST"),
    Structure("DICE", ["dice_latch_1", "dice_latch_1", "clkspl_1"], ["CLK", "D"], "Q_DICE"),
    Structure("TMR", ["tmr_latch_1", "clkspl_1"], ["CLK", "D"], "Q_TMR"),
    Structure("DLHQ", ["sg13g2_dlhq_1", "sg13g2_dlhq_1", "clkspl_1"], ["CLK", "D"], "Q_DLHQ"),
    Structure("RING", ["tspc_div2_1", "tspc_div2_1", "tspc_div2_1"], ["EN"], "RING_OUT"),
    Structure("DIV", ["tspc_div2r_1", "dmp23_1"], ["CLK", "RESET_B", "MC"], "DIV_OUT"),
]
INPUTS = ["CLK", "D", "RESET_B", "EN", "MC", "SLEEP"]
PURPOSE = {
    "CLK": "clock of the chains and dividers", "D": "chain data in", "RESET_B": "divider reset (low)",
    "EN": "ring oscillator enable", "MC": "dmp23_1 modulus control",
    "SLEEP": "gate of the sg13_hv_pmos headers (high = structures off); unused without --header hv",
    "VSS_CORE": "common ground of all structures", "IOVDD": "IO supply (3.3 V)", "IOVSS": "IO ground",
    "VDD_IO": "core-side supply of the IO cells (sg13g2_IOPadVdd, ring vdd)",
    "VSS_IO": "core-side ground of the IO cells (sg13g2_IOPadVss, ring vss)",
}


def pad_plan() -> dict[str, list[tuple[str, str]]]:
    """Side -> [(pad name, IO cell)] in placement order (bottom/top left to right, left/right
    bottom to top)."""
    bottom = [(f"VDD_{s.name}", "IOPadAnalog") for s in STRUCTURES]
    top = [(n, "IOPadIn") for n in INPUTS]
    left = [("VSS_CORE", "IOPadAnalog")] + [(s.output, "IOPadOut4mA") for s in STRUCTURES[:5]]
    # IOPadIOVdd's Cont come 0.085 um from its +x edge: next to another pad (0.09 um) that is
    # below Cnt.b (0.18), so it goes last, beside the corner
    right = [("IOVSS", "IOPadIOVss"), ("VDD_IO", "IOPadVdd"), ("VSS_IO", "IOPadVss")] + [
        (s.output, "IOPadOut4mA") for s in STRUCTURES[5:]] + [("IOVDD", "IOPadIOVdd")]
    return {"bottom": bottom, "top": top, "left": left, "right": right}


def _run_kit_script(script: str, out: Path, **rd) -> Path:
    """Run one of the kit's KLayout scripts (tech/scripts) in batch mode; -> its output GDS."""
    kit = get_kit()
    kpath = kit.klayout_dir
    cmd = ["klayout", "-n", "sg13g2", "-zz", "-r", str(kpath / "tech" / "scripts" / script)]
    for k, v in rd.items():
        cmd += ["-rd", f"{k}={v}"]
    cmd += ["-rd", f"output={out}"]
    env = dict(os.environ, KLAYOUT_PATH=str(kpath))
    try:
        p = subprocess.run(cmd, env=env, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise BolideError("klayout binary not found on PATH (needed for the kit's seal-ring/bondpad PCells)") from None
    if not out.is_file():
        raise BolideError(f"kit script {script} wrote no {out.name}: {(p.stderr or p.stdout).strip()[-200:]}")
    return out


@dataclass
class Die:
    layout: db.Layout
    top: db.Cell
    width: float
    height: float
    pads: list = field(default_factory=list)        # (name, side, kind, bond-pad centre)
    probes: dict = field(default_factory=dict)      # structure -> point on its VDD (Metal3)
    header: str | None = None
    core: db.Cell | None = None                     # everything inside the pad ring (LVS top)
    instances: list = field(default_factory=list)   # (structure, cell name) in placement order
    header_info: dict | None = None


def _trans(side: str, pos: float, w: float, h: float, cw: float = PAD_W) -> db.DCplxTrans:
    """Transformation of a pad cell `cw` wide (local pad side y=0) at slot start `pos` on `side`."""
    g = RING_GAP
    if side == "bottom":
        return db.DCplxTrans(1, 0, False, pos, g)
    if side == "top":
        return db.DCplxTrans(1, 180, False, pos + cw, h - g)
    if side == "left":
        return db.DCplxTrans(1, 270, False, g, pos + cw)
    return db.DCplxTrans(1, 90, False, w - g, pos)


def _fill(length: float) -> list[tuple[float, str]]:
    out = []
    for size, name in FILLERS:
        while length >= size - 1e-6:
            out.append((size, name))
            length -= size
    if length > 1e-6:
        raise BolideError(f"pad side cannot be filled exactly (rest {length:.3f} um)")
    return out


def build_die(out_dir: Path, cell_dir: Path, header: str | None = None, name: str = "bolide_die") -> Die:
    """Assemble the die; cell GDS are read from `cell_dir` (bolide build output)."""
    kit = get_kit()
    plan = pad_plan()
    nx = max(len(plan["bottom"]), len(plan["top"]))
    ny = max(len(plan["left"]), len(plan["right"]))
    w = 2 * RING_GAP + 2 * CORNER + nx * PAD_W
    h = 2 * RING_GAP + 2 * CORNER + ny * PAD_W
    out_dir.mkdir(parents=True, exist_ok=True)

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    io_gds = kit.root / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"
    io = _read(io_gds)

    def io_cell(n):
        return _import_cell(ly, io, IO + n, io_gds)

    # --- seal ring and bond pad from the kit PCells -----------------------------------
    seal_gds = _run_kit_script("sealring.py", out_dir / "sealring.gds", width=h, height=w)
    bond_gds = _run_kit_script("bondpad.py", out_dir / "bondpad_70x70.gds", diameter=BOND, shape="square")
    seal_ly, bond_ly = _read(seal_gds), _read(bond_gds)
    seal = ly.create_cell("bolide_sealring")
    seal.copy_tree(seal_ly.top_cells()[0])
    top.insert(db.CellInstArray(seal.cell_index(), db.Trans()))
    bond = ly.create_cell("bolide_bondpad_70x70")
    bond.copy_tree(bond_ly.top_cells()[0])

    die = Die(ly, top, w, h, header=header)

    # --- pad ring -----------------------------------------------------------------------
    corners = {"bottom": (0, RING_GAP, RING_GAP), "right": (90, w - RING_GAP, RING_GAP),
               "top": (180, w - RING_GAP, h - RING_GAP), "left": (270, RING_GAP, h - RING_GAP)}
    cc = io_cell("Corner")
    for rot, x, y in corners.values():
        top.insert(db.DCellInstArray(cc.cell_index(), db.DCplxTrans(1, rot, False, x, y)))
    pad_at: dict[str, tuple[str, float]] = {}
    for side, pads in plan.items():
        n = nx if side in ("bottom", "top") else ny
        start = RING_GAP + CORNER
        pos = start
        for pname, kind in pads:
            t = _trans(side, pos, w, h)
            top.insert(db.DCellInstArray(io_cell(kind).cell_index(), t))
            bc = t * db.DPoint(PAD_W / 2, -NECK - BOND / 2)
            top.insert(db.DCellInstArray(bond.cell_index(), db.DCplxTrans(1, 0, False, bc.x, bc.y)))
            # neck: the pad port's width (x 5..75) from the bond pad to the cell's port stub
            nb = t * db.DBox(5.0, -NECK, PAD_W - 5.0, 0.0)
            for m in NECK_METALS:
                top.shapes(L(ly, m)).insert(box(nb.left, nb.bottom, nb.right, nb.top))
            die.pads.append((pname, side, IO + kind, bc, t))
            pad_at[pname] = (side, pos)
            pos += PAD_W
        rest = start + n * PAD_W - pos
        for size, fname in _fill(rest):
            top.insert(db.DCellInstArray(io_cell(fname).cell_index(), _trans(side, pos, w, h, size)))
            pos += size
        # label each bond pad's net on TopMetal2 (LVS names, separate-supply check probes)
    for pname, side, kind, bc, t in die.pads:
        label(top, "TopMetal2", pname, bc.x, bc.y)

    die.core = ly.create_cell(name + "_core")
    top.insert(db.CellInstArray(die.core.cell_index(), db.Trans()))
    _core(die, cell_dir, kit, pad_at, header)
    return die


def _core(die: Die, cell_dir: Path, kit, pad_at, header):
    """Structures, their supplies, common VSS and signal wiring."""
    ly, top, w, h = die.layout, die.core, die.width, die.height
    core_lo = RING_GAP + CORNER             # core edge (pad cells' core side) on every side
    core_hi_x, core_hi_y = w - core_lo, h - core_lo
    stdcell = _read(kit.stdcell_gds)
    srcs: dict[str, db.Layout] = {}

    def cell(n):
        if n.startswith("sg13g2_"):
            return _import_cell(ly, stdcell, n, kit.stdcell_gds)
        if n not in srcs:
            srcs[n] = _read(cell_dir / f"{n}.gds")
        return _import_cell(ly, srcs[n], n, cell_dir / f"{n}.gds")

    # common VSS: VSS_CORE pad (left, first slot) -> Metal3 stub -> Metal5 trunk across the core
    side, pos = pad_at["VSS_CORE"]
    vy1, vy2 = pos + PAD_W - ANALOG_PIN[1], pos + PAD_W - ANALOG_PIN[0]     # left: y = pos + 80 - x
    trunk = (core_lo - 0.29, vy1, core_hi_x - 10.0, vy2)
    stack(top, core_lo - 0.29, vy1, core_lo + 20.0, vy2, "Metal3", "Metal5")
    top.shapes(L(ly, "Metal5")).insert(box(*trunk))
    label(top, "Metal5", "VSS_CORE", core_lo + 10.0, (vy1 + vy2) / 2)

    row_y = trunk[3] + 40.0                 # structure rows start above the trunk and headers
    input_bus = {n: core_hi_y - 6.0 - 3.0 * i for i, n in enumerate(INPUTS)}
    # input pads (top): Metal3 from the p2c strip down to the pad's own Metal4 bus
    for n in INPUTS:
        _, pos = pad_at[n]
        x1, x2 = pos + PAD_W - P2C_X[1], pos + PAD_W - P2C_X[0]
        y = input_bus[n]
        top.shapes(L(ly, "Metal3")).insert(box(x1 - 0.1, y - 0.4, x2 + 0.1, h - RING_GAP - PIN_Y))
        top.shapes(L(ly, "Metal4")).insert(box(core_lo + 5.0, y - 0.4, core_hi_x - 5.0, y + 0.4))
        via_array(top, "Via3", x1 - 0.1, y - 0.4, x2 + 0.1, y + 0.4)
        label(top, "Metal3", n, (x1 + x2) / 2, h - RING_GAP - PIN_Y - 1.0)

    for k, s in enumerate(STRUCTURES):
        side, pos = pad_at[f"VDD_{s.name}"]
        # supply wire: Metal3 from the IOPadAnalog core port straight up (bottom side: x = pos + x)
        sx1, sx2 = pos + ANALOG_PIN[0], pos + ANALOG_PIN[1]
        y0 = RING_GAP + PIN_Y
        # the row: cells abutted, VSS rail at row_y, VDD rail at row_y + 3.78
        cells = [(cell(n), False) for n in s.cells]
        x_row = pos + 6.0
        x_end = build_row_array(top, cells, y0=round(row_y / ly.dbu), x0=round(x_row / ly.dbu)) * ly.dbu
        rh = pr_boundary(cells[0][0]).height() * ly.dbu
        if x_end > pos + PAD_W - 6.0:
            raise BolideError(f"structure {s.name} row ({x_end - x_row:.1f} um) does not fit its pad column")
        # rail ends: VSS on the left, VDD on the right, each to a 3 um Metal1-Metal3 landing
        vss_l = (x_row - 4.0, row_y - 1.5, x_row - 1.0, row_y + 1.5)
        top.shapes(L(ly, "Metal1")).insert(box(vss_l[2] - 0.01, row_y - 0.22, x_row + 0.01, row_y + 0.22))
        stack(top, *vss_l, "Metal1", "Metal5")
        # VSS drop: Metal5 from the trunk up to the landing
        top.shapes(L(ly, "Metal5")).insert(box(vss_l[0], trunk[3] - 0.01, vss_l[2], vss_l[1] + 0.01))
        vdd_l = (x_end + 1.0, row_y + rh - 1.5, x_end + 4.0, row_y + rh + 1.5)
        top.shapes(L(ly, "Metal1")).insert(box(x_end - 0.01, row_y + rh - 0.22, vdd_l[0] + 0.01, row_y + rh + 0.22))
        stack(top, *vdd_l, "Metal1", "Metal3")
        if header == "hv":     # without a header the landing is on VDD_<NAME> itself
            label(top, "Metal3", f"VDDS_{s.name}", (vdd_l[0] + vdd_l[2]) / 2, (vdd_l[1] + vdd_l[3]) / 2)
        die.instances += [(s.name, n) for n in s.cells]
        die.probes[s.name] = db.DPoint((vdd_l[0] + vdd_l[2]) / 2, (vdd_l[1] + vdd_l[3]) / 2)
        # supply path: pad port -> (header) -> Metal3 up the column's right side to the landing
        lane = (x_end + 1.0, vdd_l[2])
        if header == "hv":
            _header(die, s, sx1, sx2, y0, lane, vdd_l, trunk, pos, input_bus["SLEEP"])
        else:
            top.shapes(L(ly, "Metal3")).insert(box(sx1, y0, sx2, y0 + 8.0))
            top.shapes(L(ly, "Metal3")).insert(box(min(sx1, lane[0]), y0 + 2.0, max(sx2, lane[1]), y0 + 8.0))
            top.shapes(L(ly, "Metal3")).insert(box(lane[0], y0 + 2.0, lane[1], vdd_l[3]))
            label(top, "Metal3", f"VDD_{s.name}", (sx1 + sx2) / 2, y0 + 4.0)
        # signals: placeholder terminals above the row (Metal3 taps up to the buses). The
        # placeholder row has no ports of its own yet: the taps end on a Metal2/Metal3 landing.
        yt = row_y + rh + 4.0
        for j, n in enumerate(s.inputs):
            xt = pos + 10.0 + 3.0 * INPUTS.index(n)
            _tap(top, xt, yt, input_bus[n])
            label(top, "Metal3", f"{n}", xt, yt + 0.5)
        # output: Metal3 tap up to its own Metal4 bus towards the output pad (left/right)
        oside, opos = pad_at[s.output]
        if oside == "left":
            oy = opos + PAD_W - (C2P_X[0] + C2P_X[1]) / 2
            ox_pad = core_lo
        else:
            oy = opos + (C2P_X[0] + C2P_X[1]) / 2
            ox_pad = core_hi_x
        xt = pos + 30.0
        _tap(top, xt, yt, oy, bus_to=ox_pad)
        label(top, "Metal3", s.output, xt, yt + 0.5)
    return True


def _tap(top: db.Cell, x: float, y_from: float, y_bus: float, bus_to: float | None = None) -> None:
    """A Metal3 tap from a 1 um landing at (x, y_from) to a Metal4 bus at y_bus (Via3 there).
    bus_to: also draw that bus (an output's own bus) from x to the pad edge bus_to, with a
    Metal3 stub onto the pad's port strip."""
    ly = top.layout()
    top.shapes(L(ly, "Metal2")).insert(box(x - 0.5, y_from - 0.5, x + 0.5, y_from + 0.5))
    stack(top, x - 0.5, y_from - 0.5, x + 0.5, y_from + 0.5, "Metal2", "Metal3")
    lo, hi = sorted((y_from, y_bus))
    top.shapes(L(ly, "Metal3")).insert(box(x - 0.25, lo - 0.4, x + 0.25, hi + 0.4))
    top.shapes(L(ly, "Metal4")).insert(box(x - 0.4, y_bus - 0.4, x + 0.4, y_bus + 0.4))
    via_array(top, "Via3", x - 0.25, y_bus - 0.4, x + 0.25, y_bus + 0.4, ex=0.03)
    if bus_to is not None:
        # the output's own Metal4 bus to the core edge, and a Metal3 stub onto the pad's
        # c2p port strip (which starts PIN_Y from the pad side, 0.29 um outside the core edge)
        left = bus_to < x
        top.shapes(L(ly, "Metal4")).insert(box(bus_to, y_bus - 1.5, x, y_bus + 1.5))
        x1, x2 = (bus_to - 0.29, bus_to + 4.0) if left else (bus_to - 4.0, bus_to + 0.29)
        top.shapes(L(ly, "Metal3")).insert(box(x1, y_bus - 1.5, x2, y_bus + 1.5))
        v1, v2 = (bus_to + 0.5, x2) if left else (x1, bus_to - 0.5)
        via_array(top, "Via3", v1, y_bus - 1.5, v2, y_bus + 1.5)


def _header(die, s, sx1, sx2, y0, lane, vdd_l, trunk, pos, sleep_y):
    """Put header_hv between the supply port (VPAD) and the structure's lane (VDDS); its gate
    goes up on Metal5 to the SLEEP bus (Metal4)."""
    from bolide.structures import header as hd
    ly, top = die.layout, die.core
    if ly.cell(hd.NAME) is None:
        _, hc, die.header_info = hd.build(ly)
    hc, info = ly.cell(hd.NAME), die.header_info
    bb = info["bbox"]
    hx = pos + 8.0 - bb.left
    hy = trunk[3] + 3.0 - bb.bottom
    if bb.right + hx > sx1 - 1.0:
        raise BolideError("header_hv is wider than the room left of the supply port")
    top.insert(db.DCellInstArray(hc.cell_index(), db.DCplxTrans(1, 0, False, hx, hy)))
    vp = [v + (hx if i % 2 == 0 else hy) for i, v in enumerate(info["vpad_bus"])]
    vd = [v + (hx if i % 2 == 0 else hy) for i, v in enumerate(info["vdds_bus"])]
    m3 = L(ly, "Metal3")
    # VPAD: pad port straight up on Metal3 (the Metal5 VSS trunk passes over), onto the source bus
    top.shapes(m3).insert(box(sx1, y0, sx2, vp[3]))
    top.shapes(m3).insert(box(vp[0], vp[1], sx2, vp[3]))
    label(top, "Metal3", f"VDD_{s.name}", (sx1 + sx2) / 2, y0 + 4.0)
    # VDDS: the drain bus runs right to the lane, the lane up to the row's VDD landing
    top.shapes(m3).insert(box(vd[0], vd[1], lane[1], vd[3]))
    top.shapes(m3).insert(box(lane[0], vd[1], lane[1], vdd_l[3]))
    # SLEEP: from the gate bar's left end up 0.6 um (clear of the NWell tie's Metal1), left past
    # the drain bus on Metal1, a Metal1-Metal5 stack there, Metal5 up to the SLEEP bus
    gx, gy = info["gate"][0] + hx, info["gate"][1] + hy
    x1, x2 = vd[0] - 1.4, vd[0] - 0.6
    y1, y2 = gy + 0.45, gy + 0.75
    m1 = L(ly, "Metal1")
    top.shapes(m1).insert(box(gx - 0.15, gy - 0.15, gx + 0.15, y2))
    top.shapes(m1).insert(box(x1, y1, gx + 0.15, y2))
    stack(top, x1, y1, x2, y2, "Metal1", "Metal5")
    top.shapes(L(ly, "Metal5")).insert(box(x1, y1, x2, sleep_y + 0.4))
    via_array(top, "Via4", x1, sleep_y - 0.4, x2, sleep_y + 0.4)
    # the header's substrate tie joins the common VSS: landing under its left end, Metal5 down
    ty = info["vss_y"] + hy
    lx = info["vpad_bus"][0] + hx
    top.shapes(L(ly, "Metal1")).insert(box(lx, ty - 1.0, lx + 1.0, ty + 0.15))
    stack(top, lx, ty - 1.0, lx + 1.0, ty - 0.05, "Metal1", "Metal5")
    top.shapes(L(ly, "Metal5")).insert(box(lx, trunk[3] - 0.01, lx + 1.0, ty - 0.05))


# ---- netlist of the core (generated from the structure description, not from layout) ------
def _subckt(text: str, name: str) -> str | None:
    import re
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\b.*?^\.ENDS\b[^\n]*\n?", text, re.S | re.M | re.I)
    return m.group(0) if m else None


def core_cdl(die: Die, schematics: Path, out: Path) -> Path:
    """CDL of the core cell: our hand CDL per cell, the kit's stdcell CDL for sg13g2_* cells,
    header_hv when present, and a top subcircuit of instances. Supplies: VDD of each row is
    VDD_<NAME> (VDDS_<NAME> behind a header), VSS is VSS_CORE; the placeholder rows' signal
    pins are not wired yet, so each gets its own net."""
    kit = get_kit()
    kit_text = kit.stdcell_cdl.read_text()
    defs, pins = {}, {}
    names = sorted({n for _, n in die.instances} | ({"header_hv"} if die.header == "hv" else set()))
    for n in names:
        src = kit_text if n.startswith("sg13g2_") else (schematics / f"{n}.cdl").read_text()
        body = _subckt(src, n)
        if body is None:
            raise BolideError(f"no .SUBCKT {n} in its CDL")
        defs[n] = body
        pins[n] = body.split("\n", 1)[0].split()[2:]
    ports = [f"VDD_{s.name}" for s in STRUCTURES] + ["VSS_CORE"] + INPUTS + [s.output for s in STRUCTURES]
    lines = [f"* core of {die.top.name}: generated by bolide chip from the structure list",
             *defs.values(), f".SUBCKT {die.core.name} {' '.join(ports)}"]
    for k, (sname, n) in enumerate(die.instances):
        vdd = f"VDDS_{sname}" if die.header == "hv" else f"VDD_{sname}"
        net = {"VDD": vdd, "VSS": "VSS_CORE"}
        lines.append(f"X{k} " + " ".join(net.get(p, f"nc_{k}_{p}") for p in pins[n]) + f" {n}")
    if die.header == "hv":
        for s in STRUCTURES:
            lines.append(f"XH_{s.name} VDD_{s.name} VDDS_{s.name} SLEEP VSS_CORE header_hv")
    lines.append(".ENDS")
    out.write_text("\n".join(lines) + "\n")
    return out


def pads_md(die: Die) -> str:
    """reports/pads.md: one row per bond pad."""
    kinds = {"IOPadAnalog": "analog (pad straight to core)", "IOPadIn": "input",
             "IOPadOut4mA": "output 4 mA", "IOPadVdd": "core supply of the IO cells",
             "IOPadVss": "core ground of the IO cells", "IOPadIOVdd": "IO supply", "IOPadIOVss": "IO ground"}
    out = {s.output: s.name for s in STRUCTURES}
    rows = ["# Pads of the bolide test die", "",
            f"Generated by `bolide chip{' --header hv' if die.header else ''}`. Die {die.width:.0f} x {die.height:.0f} um; "
            "sg13g2_io cells, kit bond pads 70 x 70 um, kit seal ring. Sides: pad order left to right "
            "(bottom, top) or bottom to top (left, right).", "",
            "| pad | side | kind | net | purpose |", "|---|---|---|---|---|"]
    for name, side, cell, bc, _ in die.pads:
        k = cell[len(IO):]
        if name.startswith("VDD_") and name[4:] in {s.name for s in STRUCTURES}:
            hdr = " through its sg13_hv_pmos header (gate SLEEP)" if die.header else ""
            purpose = f"own supply of structure {name[4:]}{hdr}; its IDDQ is read here alone"
        elif name in out:
            purpose = f"output of structure {out[name]}"
        else:
            purpose = PURPOSE.get(name, "")
        rows.append(f"| {name} | {side} | {cell} ({kinds.get(k, k)}) | {name} | {purpose} |")
    return "\n".join(rows) + "\n"


def short_supplies_on_metal2(gds: Path, top: str, a_probe, b_probe, out: Path) -> Path:
    """Damaged copy: a Metal2 bar joins two structures' VDD landings (their Metal1-Metal3 stacks),
    1 um above the rows, as a shared Metal2 rail would."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    (xa, ya), (xb, yb) = a_probe, b_probe
    y = max(ya, yb) + 1.0
    c.shapes(L(ly, "Metal2")).insert(box(min(xa, xb) - 0.5, y, max(xa, xb) + 0.5, y + 0.4))
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(out), opt)
    return out
