"""HPST latch (Huang, DATE 2014, Fig. 7 as read in docs/hpst_netlist.md).

Placement.  The clocks have one Metal2 trunk each, CLK above the PMOS row and CLKF
above the NMOS row, so every gate contact of CLK must be reachable from above and
every one of CLKF from below.  TG1-TG3 (P gate CLK over N gate CLKF) share a column;
the devices clocked the other way round (TG4, TG5, CE3's MPCG/MNCG) get a column of
their own with the other row left empty.  C-elements and inverters have one poly
line through both rows.
"""
from ..cellgen import CellPlan
from ..sizing import N, P, TG
from ..tech import Row

PLAN = CellPlan(
    "hpst_latch_1", ["D", "CLK", "CLKF"], ["Q"],
    #   INV1         TG4                   TG1           TG3          MPCG / MNCG
    p=["VDD", ("N3", P), "FB1", ("CLKF", TG), "N1", None, "N1", ("CLK", TG), "D", ("CLK", TG), "Q",
       ("CLKF", P), "ce3p2", None, "ce3p2", ("N4", P), "ce3p1", ("N3", P), "VDD", ("N1", P), "ce1p", ("N2", P), "N3",
       None,
       "D", ("CLK", TG), "N2", ("CLKF", TG), "FB2", None, "FB2", ("N4", P), "VDD", ("N2", P), "ce2p", ("N1", P), "N4"],
    n=["VSS", ("N3", N), "FB1", None, "FB1", ("CLK", TG), "N1", ("CLKF", TG), "D", ("CLKF", TG), "Q",
       None, "Q", ("CLK", N), "ce3n2", ("N4", N), "ce3n1", ("N3", N), "VSS", ("N1", N), "ce1n", ("N2", N), "N3",
       None,
       "D", ("CLKF", TG), "N2", None, "N2", ("CLK", TG), "FB2", ("N4", N), "VSS", ("N2", N), "ce2n", ("N1", N), "N4"],
    labels=["N1", "N2", "N3", "N4"], pitch=Row.WIDE_SLOT,
    trunks={"CLK": [9], "CLKF": [1]}, metal3=True,
    m2_outputs=True,   # Q, boxed in by the inputs' Metal2, gets its own way up for structures
)
