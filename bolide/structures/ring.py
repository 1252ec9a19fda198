"""`bolide ring`: a ring oscillator with enable, K tspc_div2_1 in series, a kit output buffer.

One row of kit cells (instantiated by reference): sg13g2_nand2_1 (A = EN, B = the ring
node RING, Y = r1) then N-1 sg13g2_inv_1 (r1 -> r2 ... -> RING), so the ring has N
inverting stages (N odd) and stops with RING = 1 while EN = 0. RING clocks the first
tspc_div2_1; each divider's Q clocks the next; the last Q drives sg13g2_buf_8 whose X is
the pad-side output OUT. The ring node and every divider output are labelled (RING, DIV1..DIVK)
so that extraction keeps their names for the measurements.
Rows hold at most ROW_CELLS cells; longer rings continue in the next (flipped) row.
"""
from __future__ import annotations

from bolide.errors import BolideError
from bolide.structures.rows import Inst, Structure

NAME = "ring_div"
OUT_BUFFER = "sg13g2_buf_8"
ROW_CELLS = 48
MAX_STAGES = 1001
MAX_DIVIDE = 16


def describe(stages: int, divide: int, row_cells: int = ROW_CELLS) -> Structure:
    if stages < 3 or stages % 2 == 0 or stages > MAX_STAGES:
        raise BolideError(f"--stages must be odd, 3..{MAX_STAGES}, not {stages}")
    if not 0 <= divide <= MAX_DIVIDE:
        raise BolideError(f"--divide must be 0..{MAX_DIVIDE}, not {divide}")
    cells = [Inst("RO0", "sg13g2_nand2_1", {"A": "EN", "B": "RING", "Y": "r1"})]
    for i in range(1, stages):
        out = "RING" if i == stages - 1 else f"r{i + 1}"
        cells.append(Inst(f"RO{i}", "sg13g2_inv_1", {"A": f"r{i}", "Y": out}))
    clk = "RING"
    for k in range(1, divide + 1):
        q = f"DIV{k}"
        cells.append(Inst(f"DV{k}", "tspc_div2_1", {"CLK": clk, "Q": q}))
        clk = q
    cells.append(Inst("OBUF", OUT_BUFFER, {"A": clk, "X": "OUT"}))
    rows = [cells[i:i + row_cells] for i in range(0, len(cells), row_cells)]
    labels = ["RING"] + [f"DIV{k}" for k in range(1, divide + 1)]
    sides = {"EN": "L", "OUT": "R"}
    return Structure(NAME, rows, ["EN", "OUT"], ["EN"], ["OUT"], sides, labels)
