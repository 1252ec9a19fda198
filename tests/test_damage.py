"""Damaged copies of real bolide cells, made here at test time, must be caught.

Each test checks the intact cell and its damaged copy with the same kit deck in the same
run: the intact one passes, the damaged one fails for the named reason. Cells come from
`write_cell` (the build cache); damaged GDS go to build/run/<worker>/tests/damage and are never kept.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from bolide.checks import damage
from bolide.checks.drc import run_drc_batch
from bolide.checks.lvs import run_lvs
from bolide.cli import write_cell
from bolide.extract import extract_magic
from bolide.sim.spice import run_vectors
from bolide.workdirs import run_dir

WORK = run_dir("tests", "damage")   # build/run/<worker>/tests/damage


def _cell(name: str, tag: str) -> Path:
    d = WORK / name / tag / "cell"
    write_cell(name, d)
    return d / f"{name}.gds"


def _damaged(gds: Path, name: str, fault, *args) -> Path:
    ly = db.Layout()
    ly.read(str(gds))
    fault(ly, ly.cell(name), *args)
    out = gds.parent.parent / f"{name}_damaged.gds"
    ly.write(str(out))
    return out


@pytest.mark.slow
def test_metal1_space_cut_is_reported_as_m1b():
    """Intact and damaged copies of two cells in one kit DRC run (run_drc_batch, as the
    per-cell DRC of tests/test_cells.py): each damaged copy, and only it, gets M1.b."""
    entries = []
    for name in ("celem2clk_1", "hpst_latch_1"):
        gds = _cell(name, "m1b")
        entries += [(f"{name} intact", gds, name), (f"{name} damaged", _damaged(gds, name, damage.cut_m1_space), name)]
    per, res = run_drc_batch(entries, WORK / "m1b_batch")
    for label, errors in per.items():
        if label.endswith("intact"):
            assert errors == {}, (label, errors, res.report)
        else:
            assert "M1.b" in errors, (label, errors, res.report)


@pytest.mark.slow
@pytest.mark.parametrize("name", ["celem2_1", "dice_latch_1"])
def test_only_gate_contact_removed_fails_lvs(name):
    gds = _cell(name, "cont")
    cdl = gds.with_suffix(".cdl")
    assert run_lvs(gds, cdl, name, gds.parent.parent / "lvs_intact").match
    bad = run_lvs(_damaged(gds, name, damage.remove_single_gate_contact), cdl, name,
                  gds.parent.parent / "lvs_damaged")
    assert not bad.match


@pytest.mark.slow
@pytest.mark.parametrize("name,a,b", [("hpst_latch_1", "D", "CLK"), ("celem2clk_1", "A", "CLK")])
def test_swapped_inputs_fail_lvs_and_extracted_vectors(name, a, b):
    gds = _cell(name, "swap")
    cdl = gds.with_suffix(".cdl")
    bad_gds = _damaged(gds, name, damage.swap_labels, a, b)
    assert run_lvs(gds, cdl, name, gds.parent.parent / "lvs_intact").match
    assert not run_lvs(bad_gds, cdl, name, gds.parent.parent / "lvs_damaged").match
    # the same damage after extraction: the cell no longer does what its vectors say
    ok_net = extract_magic(gds, name, gds.parent.parent / "pex_intact", ports=None)
    ports = [p for p in open(cdl).read().split("\n") if p.upper().startswith(".SUBCKT")][0].split()[2:]
    bad_net = extract_magic(bad_gds, name, gds.parent.parent / "pex_damaged", ports=ports)
    assert run_vectors(name, ok_net, "tt", workdir=gds.parent.parent / "sim_intact").passed
    assert not run_vectors(name, bad_net, "tt", workdir=gds.parent.parent / "sim_damaged").passed


def test_damage_helpers_refuse_when_nothing_to_damage():
    ly = db.Layout()
    c = ly.create_cell("empty")
    with pytest.raises(ValueError):
        damage.swap_labels(ly, c, "D", "CLK")
    with pytest.raises(ValueError):
        damage.remove_single_gate_contact(ly, c)
    with pytest.raises(ValueError):
        damage.cut_m1_space(ly, c)
