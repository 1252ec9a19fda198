"""TMR latch: three static latches (input TG, forward inverter Li -> LiB, clocked
feedback inverter) and the majority voter of maj3_1 on L1, L2, L3 (QN), then Q = !QN.
Latch 1 is mirrored so that it shares D with latch 2."""
from ..cellgen import CellPlan
from ..sizing import N, P, TG
from ..tech import Row


def _latch_p(i):
    return ["D", ("CLK", TG), f"L{i}", ("CLKF", P), f"fp{i}", None, f"fp{i}", (f"L{i}B", P), "VDD",
            (f"L{i}", P), f"L{i}B"]


def _latch_n(i):
    return ["D", ("CLKF", TG), f"L{i}", None, f"L{i}", ("CLK", N), f"fn{i}", (f"L{i}B", N), "VSS",
            (f"L{i}", N), f"L{i}B"]


def _rev(row):
    return row[::-1]


VOTER_P = ["vp1", ("L1", P), "VDD", ("L2", P), "vp1", ("L3", P), "QN", ("L2", P), "vp2", ("L1", P), "VDD",
           ("QN", P), "Q"]
VOTER_N = ["vn1", ("L1", N), "VSS", ("L2", N), "vn1", ("L3", N), "QN", ("L2", N), "vn2", ("L1", N), "VSS",
           ("QN", N), "Q"]

PLAN = CellPlan(
    "tmr_latch_1", ["D", "CLK", "CLKF"], ["Q"],
    p=_rev(_latch_p(1)) + _latch_p(2)[1:] + [None] + _latch_p(3) + [None] + VOTER_P,
    n=_rev(_latch_n(1)) + _latch_n(2)[1:] + [None] + _latch_n(3) + [None] + VOTER_N,
    labels=["L1", "L2", "L3", "L1B", "L2B", "L3B"], pitch=Row.WIDE_SLOT,
    trunks={"CLK": [9], "CLKF": [1]}, metal3=True,
)
