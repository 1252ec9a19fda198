"""DICE latch (Calin, Nicolaidis, Velazco 1996): four interlocked nodes X1..X4, all
written through transmission gates (X1, X3 from D; X2, X4 from DN), Q = !X2.
Every P column pairs with an N device of the same gate net, so only the four
transmission gates have split gates, all CLK over CLKF."""
from ..cellgen import CellPlan
from ..sizing import N, P, TG
from ..tech import Row

PLAN = CellPlan(
    "dice_latch_1", ["D", "CLK", "CLKF"], ["Q"],
    p=["Q", ("X2", P), "VDD", ("D", P), "DN", ("CLK", TG), "X2", ("X1", P), "VDD", ("X2", P), "X3",
       ("CLK", TG), "D", ("CLK", TG), "X1", ("X4", P), "VDD", ("X3", P), "X4", ("CLK", TG), "DN"],
    n=["Q", ("X2", N), "VSS", ("D", N), "DN", ("CLKF", TG), "X4", ("X1", N), "VSS", ("X2", N), "X1",
       ("CLKF", TG), "D", ("CLKF", TG), "X3", ("X4", N), "VSS", ("X3", N), "X2", ("CLKF", TG), "DN"],
    labels=["X1", "X2", "X3", "X4"], pitch=Row.WIDE_SLOT,
    trunks={"CLK": [9], "CLKF": [1]}, metal3=True, margin=1,
    m2_access=False,   # the block router reached D without it; with a forced Metal2 branch
                       # the cell router finds no way for D at any margin
)
