"""`bolide chain`: a master-slave shift register of one latch cell in abutting rows.

Stage i = master latch M<i> + slave latch S<i>. Each row starts with a clkspl_1 whose A
is the chain clock CK; its CLK (= CK) and CLKF (= !CK) drive only that row's latches, so a
row's clock load is bounded (ROW_STAGES stages = 2 x ROW_STAGES latches) and every row sees
the same splitter delay. Our latches are transparent while CLK=0, CLKF=1 (docs/cells.md):
  master: CLK=ck, CLKF=ckf  -> transparent while CK=0
  slave:  CLK=ckf, CLKF=ck  -> transparent while CK=1
so Q takes D at each rising edge of CK. The kit reference sg13g2_dlhq_1 is transparent
while GATE=1: master GATE=ckf, slave GATE=ck (same timing). Data runs left to right in
every row; the last slave of a row feeds the next row's first master through a column on
the right. Ports: D CK -> Q, supplies VDD VSS (the chain's own supply).
"""
from __future__ import annotations

from pathlib import Path

from bolide.errors import BolideError
from bolide.structures.rows import Inst, Structure

LATCHES = {"hpst_latch_1": "hpst", "ferst_latch_1": "ferst", "dice_latch_1": "dice",
           "tmr_latch_1": "tmr", "sg13g2_dlhq_1": "dlhq"}
ROW_STAGES = 8
MAX_STAGES = 4096


def structure_name(cell: str) -> str:
    return f"chain_{LATCHES[cell]}"


def _latch(name, cell, d, q, ck, ckf, master):
    if cell == "sg13g2_dlhq_1":
        return Inst(name, cell, {"D": d, "Q": q, "GATE": ckf if master else ck})
    if master:
        return Inst(name, cell, {"D": d, "Q": q, "CLK": ck, "CLKF": ckf})
    return Inst(name, cell, {"D": d, "Q": q, "CLK": ckf, "CLKF": ck})


def describe(cell: str, stages: int, row_stages: int = ROW_STAGES) -> Structure:
    if cell not in LATCHES:
        raise BolideError(f"unknown latch {cell!r}; choose one of {', '.join(LATCHES)}")
    if not 1 <= stages <= MAX_STAGES:
        raise BolideError(f"--stages must be 1..{MAX_STAGES}, not {stages}")
    if row_stages < 1:
        raise BolideError("stages per row must be >= 1")
    rows = []
    data = ["D"] + [f"d{i}" for i in range(1, stages)] + ["Q"]
    for r0 in range(0, stages, row_stages):
        r = r0 // row_stages
        ck, ckf = f"ck{r}", f"ckf{r}"
        row = [Inst(f"SPL{r}", "clkspl_1", {"A": "CK", "CLK": ck, "CLKF": ckf})]
        for i in range(r0, min(stages, r0 + row_stages)):
            row.append(_latch(f"M{i}", cell, data[i], f"m{i}", ck, ckf, True))
            row.append(_latch(f"S{i}", cell, f"m{i}", data[i + 1], ck, ckf, False))
        rows.append(row)
    sides = {"D": "L", "CK": "L", "Q": "R"}
    sides.update({d: "R" for d in data[1:-1]})
    return Structure(structure_name(cell), rows, ["D", "CK", "Q"], ["D", "CK"], ["Q"], sides)
