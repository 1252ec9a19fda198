"""The OpenROAD block (flow/block) that uses every bolide cell.

Fast: the block's Verilog instantiates every cell of bolide.cells.NAMES; the Verilog->CDL
converter keeps each cell's pin order from its own CDL (kit CDL, hand CDL).
Slow: ORFS places and routes it (build/block), the merged GDS passes the kit DRC
(--no_density) with zero errors and the kit LVS (deep) against the converted netlist; a
netlist with two nets swapped on one latch must not match.
"""
from __future__ import annotations

import fcntl
import os
import re
import shutil
from pathlib import Path

import pytest

from bolide import cells
from bolide.block import cdl as cdlconv
from bolide.errors import BolideError
from bolide.kit import get_kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def _instances(text):
    return cdlconv.parse_verilog(text)["instances"]


def test_block_verilog_uses_every_cell():
    v = (ROOT / "flow" / "block" / "bolide_block.v").read_text()
    used = {c for c, _, _ in _instances(v)}
    assert set(cells.NAMES) <= used, sorted(set(cells.NAMES) - used)
    assert any(c.startswith("sg13g2_") for c in used)


def test_cdl_converter_pin_order(tmp_path):
    out = cdlconv.to_cdl(CASES / "block_small.v",
                         [ROOT / "schematics" / "hpst_latch_1.cdl", get_kit().stdcell_cdl],
                         tmp_path / "small.cdl")
    text = out.read_text()
    # pin orders as the hand CDL and the kit CDL write them
    assert re.search(r"^Xu_l n1 ck ckf q VDD VSS hpst_latch_1$", text, re.M), text
    assert re.search(r"^Xu_f n1 nc_1 clk d rst VDD VSS sg13g2_dfrbp_1$", text, re.M), text
    assert "sg13g2_fill_1" not in text.split(".SUBCKT small")[1]     # no devices, dropped
    assert re.search(r"^\.SUBCKT small clk d rst ck ckf q VDD VSS$", text, re.M), text


def test_cdl_converter_unknown_cell(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module t (a); input a; nosuch_cell u (.A(a)); endmodule\n")
    with pytest.raises(BolideError, match="nosuch_cell"):
        cdlconv.to_cdl(bad, [get_kit().stdcell_cdl], tmp_path / "bad.cdl")


def test_block_lef_keeps_every_shape(tmp_path):
    """The block LEF moves metal between PORT and OBS but loses or adds none (GDS = reference)."""
    import klayout.db as db
    from bolide.block import flow, pinlef
    flow.ensure_cells()                      # cached by source hash
    cells_dir = flow.CELLS
    lef = pinlef.write_block_lef(cells_dir, tmp_path / "b.lef").read_text()
    for name in ("hpst_latch_1", "dmp23_1"):
        macro = re.search(rf"^MACRO {name}\n(.*?)^END {name}", lef, re.S | re.M).group(1)
        ly = db.Layout()
        ly.read(str(cells_dir / f"{name}.gds"))
        for lname, (l, d) in (("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Via1", (19, 0))):
            gds = db.Region(ly.cell(name).begin_shapes_rec(ly.find_layer(l, d))).merged()
            got = db.Region()
            for block in re.findall(rf"LAYER {lname} ;\n((?:\s+RECT .*\n)+)", macro):
                for r in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+)", block):
                    got.insert(db.Box(*[int(round(float(v) * 1000)) for v in r]))
            assert (got.merged() ^ gds).is_empty(), (name, lname)
    # the HPST clock pin is reachable on its Metal3 trunk
    clk = re.search(r"PIN CLK\n(.*?)END CLK", lef.split("MACRO hpst_latch_1")[1], re.S).group(1)
    assert "LAYER Metal3" in clk and "LAYER Metal2" in clk


@pytest.fixture(scope="module")
def routed():
    if not shutil.which("openroad"):
        pytest.fail("openroad not on PATH", pytrace=False)
    from bolide.block import flow
    # one flow per test run: xdist workers that each hold this module fixture share
    # build/block, and a second flow started beside the first deletes its work directory
    run_id = os.environ.get("PYTEST_XDIST_TESTRUNUID", str(os.getpid()))
    flow.OUT.mkdir(parents=True, exist_ok=True)
    with open(flow.OUT / "flow.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        done = flow.OUT / "flow.done"
        if not (done.is_file() and done.read_text() == run_id):
            done.unlink(missing_ok=True)
            flow.run_flow(int(os.environ.get("NUM_CORES", 2)))
            done.write_text(run_id)
    return flow


@pytest.mark.slow
def test_block_routed_drc_lvs(routed):
    final_v = (routed.results() / "6_final.v").read_text()
    used = {c for c, _, _ in _instances(final_v)}
    assert set(cells.NAMES) <= used, sorted(set(cells.NAMES) - used)
    r = routed.check(int(os.environ.get("NUM_CORES", 2)))
    assert r["drc"].clean, r["drc"].errors
    assert r["lvs"].match, r["lvs"].reason


@pytest.mark.slow
def test_block_lvs_catches_swapped_nets(routed, tmp_path):
    from bolide.checks.lvs import run_lvs
    text = routed.write_cdl(tmp_path / "good.cdl").read_text()  # own copy: the other test writes OUT's
    # exchange CLK and CLKF on the HPST master latch (X<inst> D CLK CLKF Q VDD VSS)
    m = re.search(r"^(Xu_hpst_m) (\S+) (\S+) (\S+) (.*hpst_latch_1)$", text, re.M)
    assert m, "HPST master latch not in the converted netlist"
    bad = text.replace(m.group(0), f"{m.group(1)} {m.group(2)} {m.group(4)} {m.group(3)} {m.group(5)}")
    (tmp_path / "bad.cdl").write_text(bad)
    lvs = run_lvs(routed.results() / "6_final.gds", tmp_path / "bad.cdl", routed.DESIGN,
                  tmp_path / "lvs", deep=True)
    assert not lvs.match
