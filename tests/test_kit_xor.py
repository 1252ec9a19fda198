"""XOR of Activ, GatPoly and Metal1 finds no cell of ours equal to a kit cell; and the
check itself does find a kit cell equal to itself (so an empty answer means something)."""
import klayout.db as db
import pytest

from bolide import cells
from bolide.checks.kit_xor import KIT_GDS, equal_kit_cells
from bolide.cli import write_cell
from bolide.tech import kit_file
from bolide.workdirs import run_dir

BUILD = run_dir("test_xor")   # build/run/<worker>/test_xor


@pytest.mark.parametrize("name", cells.NAMES)
def test_no_cell_equals_a_kit_cell(name):
    out = BUILD / name
    write_cell(name, out)
    assert equal_kit_cells(str(out / f"{name}.gds"), name) == []


def test_xor_catches_a_copied_kit_cell(tmp_path):
    kit = db.Layout()
    kit.read(str(kit_file(KIT_GDS)))
    gds = tmp_path / "copy.gds"
    kit.write(str(gds))
    assert "sg13g2_inv_1" in equal_kit_cells(str(gds), "sg13g2_inv_1")
