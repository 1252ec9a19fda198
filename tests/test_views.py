"""The committed LEF (lib/lef) equals the LEF regenerated from source, byte for byte
(LEF coordinates are on the 5 nm grid, so reruns give identical text).

"Regenerated" means drawn by the generator within this run: a cache entry made since
the run started (BOLIDE_RUN_T0, tests/conftest.py) was drawn from the current sources
by another test of this run and is used as it is; an entry from an earlier run is not
trusted and the cell is drawn again. On CI's fresh checkout every cell is drawn once."""
import os
from pathlib import Path

import pytest

from bolide import cells
from bolide.checks.lefcheck import problems
from bolide.cli import cache_entry, write_cell

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name", cells.NAMES)
def test_committed_lef_equals_regenerated(name, tmp_path):
    entry = cache_entry(name)
    t0 = float(os.environ.get("BOLIDE_RUN_T0", "inf"))
    earlier = entry.exists() and entry.stat().st_mtime < t0
    write_cell(name, tmp_path, cache=not earlier)      # drawn from source within this run
    committed = ROOT / "lib" / "lef" / f"{name}.lef"
    assert committed.exists(), f"{committed} is not committed"
    assert (tmp_path / f"{name}.lef").read_text() == committed.read_text(), \
        f"{name}: regenerated LEF differs from lib/lef (run: bolide build --lib lib/lef)"


@pytest.mark.parametrize("name", cells.NAMES)
def test_lef_pins_on_labelled_metal1(name, tmp_path):
    write_cell(name, tmp_path)
    assert problems((tmp_path / f"{name}.lef").read_text(), str(tmp_path / f"{name}.gds"), name) == []


def test_lef_pin_moved_off_its_shape_is_caught(tmp_path):
    """Damage: the first RECT of input pin A of celem2_1 moved 1 um to the right."""
    name = "celem2_1"
    write_cell(name, tmp_path)
    text = (tmp_path / f"{name}.lef").read_text()
    i = text.index("RECT ", text.index("PIN A"))
    j = text.index(";", i)
    x1, y1, x2, y2 = (float(v) for v in text[i + 5:j].split())
    damaged = text[:i] + f"RECT {x1 + 1:.3f} {y1:.3f} {x2 + 1:.3f} {y2:.3f} " + text[j:]
    assert problems(text, str(tmp_path / f"{name}.gds"), name) == []
    assert any("pin A" in p for p in problems(damaged, str(tmp_path / f"{name}.gds"), name))


def test_lef_obs_lost_or_added_is_caught(tmp_path):
    """Damage: one OBS rectangle of hpst_latch_1 dropped, or one added where the GDS has no
    metal: PORTs plus OBS no longer equal the GDS's metal and cuts."""
    name = "hpst_latch_1"
    write_cell(name, tmp_path)
    text = (tmp_path / f"{name}.lef").read_text()
    gds = str(tmp_path / f"{name}.gds")
    assert problems(text, gds, name) == []
    obs = text.index("  OBS")
    i = text.index("      RECT ", text.index("LAYER Metal2 ;", obs))
    j = text.index("\n", i) + 1
    dropped = text[:i] + text[j:]
    added = text[:j] + "      RECT 0.100 1.800 0.300 2.000 ;\n" + text[j:]
    assert any("Metal2: PORTs and OBS differ" in p for p in problems(dropped, gds, name))
    assert any("Metal2: PORTs and OBS differ" in p for p in problems(added, gds, name))
