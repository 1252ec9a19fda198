"""Models of the 8 cells and the 4 TSPC dividers: Verilog vs vectors, ngspice on the hand CDL vs the same vectors.

Vectors: tests/cases/vectors/<cell>.vec (format in bolide/sim/vectors.py).
Netlists: schematics/<cell>.cdl (hand-written). Models: verilog/<cell>.v.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bolide.sim.spice import find_subckts, run_vectors
from bolide.sim.vectors import vectors_for
from bolide.sim.verilog import run_vectors_iverilog

ROOT = Path(__file__).resolve().parents[1]
CELLS = [
    "celem2_1", "celem2clk_1", "maj3_1", "clkspl_1",
    "hpst_latch_1", "ferst_latch_1", "dice_latch_1", "tmr_latch_1",
]
# TSPC divider cells (circuits only, no layout yet): listed here, not in bolide/cells.
DIVIDERS = ["tspc_dff_1", "tspc_div2_1", "tspc_div2r_1", "dmp23_1"]
CELLS = CELLS + DIVIDERS
LATCHES = ["hpst_latch_1", "ferst_latch_1", "dice_latch_1", "tmr_latch_1"]


def cdl(cell: str) -> Path:
    return ROOT / "schematics" / f"{cell}.cdl"


def vmodel(cell: str) -> Path:
    return ROOT / "verilog" / f"{cell}.v"


# ------------------------------------------------------------------ netlist style
DEV = re.compile(
    r"^(M\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_nmos|sg13_lv_pmos) "
    r"w=(\d+\.\d\d)n l=(\d+\.\d\d)n ng=1$")


@pytest.mark.parametrize("cell", CELLS)
def test_cdl_style(cell):
    text = cdl(cell).read_text()
    subs = find_subckts(text)
    assert list(subs) == [cell], "one flat .SUBCKT per cell"
    vs = vectors_for(cell)
    assert subs[cell] == vs.inputs + vs.outputs + ["VDD", "VSS"], "pin order: in, out, VDD VSS"
    body = [ln for ln in text.splitlines()
            if ln.strip() and not ln.startswith("*") and not ln.upper().startswith((".SUBCKT", ".ENDS"))]
    assert body, "no devices"
    for ln in body:
        m = DEV.match(ln)
        assert m, f"not a kit-style M device line: {ln!r}"
        name, d, g, s, b, model, w, l = m.groups()
        assert b == ("VSS" if model == "sg13_lv_nmos" else "VDD"), ln
        assert float(w) >= 420.0, ln
    assert text.rstrip().endswith(".ENDS")


# ------------------------------------------------------------------ Verilog
@pytest.mark.parametrize("cell", CELLS)
def test_iverilog_vectors(cell, tmp_path):
    res = run_vectors_iverilog(cell, vmodel(cell), workdir=tmp_path)
    assert res.passed, res.table() + "\n" + res.log


@pytest.mark.parametrize("cell", CELLS)
def test_yosys_check(cell):
    proc = subprocess.run(
        ["yosys", "-q", "-p", f"read_verilog {vmodel(cell)}; proc; check -assert"],
        capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr


# ------------------------------------------------------------------ ngspice
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", CELLS)
def test_ngspice_vectors_cdl(cell, corner, tmp_path):
    res = run_vectors(cell, cdl(cell), corner, workdir=tmp_path)
    assert res.passed, res.table() + f"\n{res.error}\n" + res.log[-2000:]


def _swap_nets(text: str, a: str, b: str) -> str:
    tmp = "__BOLIDE_SWAP__"
    text = re.sub(rf"\b{a}\b", tmp, text)
    text = re.sub(rf"\b{b}\b", a, text)
    return text.replace(tmp, b)


def test_hpst_clk_clkf_swapped_fails(tmp_path):
    """Damaged copy: CLK and CLKF exchanged on HPST must FAIL the vectors at tt."""
    damaged = tmp_path / "hpst_latch_1_swapped.cdl"
    damaged.write_text(_swap_nets(cdl("hpst_latch_1").read_text(), "CLK", "CLKF"))
    assert damaged.read_text() != cdl("hpst_latch_1").read_text()
    res = run_vectors("hpst_latch_1", damaged, "tt", workdir=tmp_path / "sim")
    assert not res.error, res.error
    assert len(res.steps) == len(vectors_for("hpst_latch_1"))
    assert not res.passed, "CLK/CLKF swap was not caught:\n" + res.table()


def test_harness_catches_wrong_expectation(tmp_path):
    """The Verilog and ngspice runners must fail when an expected Q is wrong."""
    vs = vectors_for("tmr_latch_1")
    bad = vs.steps[5]  # latched, Q holds 1
    assert bad.outputs["Q"] == "1"
    bad.outputs["Q"] = "0"
    assert not run_vectors_iverilog("tmr_latch_1", vmodel("tmr_latch_1"), vectors=vs,
                                    workdir=tmp_path).passed
    res = run_vectors("tmr_latch_1", cdl("tmr_latch_1"), "tt", vectors=vs,
                      workdir=tmp_path / "sim")
    assert not res.passed and [s.index for s in res.steps if not s.ok] == [5]


# ------------------------------------------------------------------ clock splitter
def test_clkspl_skew_tt():
    from bolide.sim.clkspl import measure_skew

    rep = measure_skew("tt")
    assert rep.worst_skew_ratio <= 0.10, rep.text()


def _extracted_style(text: str, cell: str) -> str:
    """An extractor-style copy of a hand CDL: other port order, X device lines with
    micron units, '+' continuations and a parasitic capacitor (as Magic/kpex write)."""
    ports = find_subckts(text)[cell]
    out = [f".subckt {cell} " + " ".join(reversed(ports[:3])), "+ " + " ".join(ports[3:][::-1])]
    for ln in text.splitlines():
        m = DEV.match(ln)
        if m:
            name, d, g, s, b, model, w, l = m.groups()
            out.append(f"X{name} {d} {g} {s} {b} {model}")
            out.append(f"+ w={float(w)/1000:g}u l={float(l)/1000:g}u ng=1 ad=0 as=0")
    out += ["C1 Q VSS 0.2f", ".ends"]
    return "\n".join(out) + "\n"


def test_runner_reads_extracted_style_netlist(tmp_path):
    net = tmp_path / "hpst_latch_1_ext.spice"
    net.write_text(_extracted_style(cdl("hpst_latch_1").read_text(), "hpst_latch_1"))
    assert find_subckts(net.read_text())["hpst_latch_1"][0] != "D"
    res = run_vectors("hpst_latch_1", net, "tt", workdir=tmp_path / "sim")
    assert res.passed, res.table() + res.log[-2000:]
