"""Paths into the IHP SG13G2 kit, resolved from $PDK_ROOT and checked.

Nothing here copies kit files; callers read them in place (run-time copies go
to build/).
"""
from __future__ import annotations

import functools
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from bolide.errors import BolideError

KIT_NAME = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"
# The kit's run_drc.py / run_lvs.py need only klayout.db and the standard library: they run
# with the project's own interpreter (its venv has klayout from PyPI), never with the
# machine's $PYTHON_EXE, which on a fresh machine may lack klayout.
DECK_PYTHON_ENV = "BOLIDE_DECK_PYTHON"
STDCELL_LIB = "sg13g2_stdcell"


def _need(path: Path, what: str, is_dir: bool = False) -> Path:
    ok = path.is_dir() if is_dir else path.is_file()
    if not ok:
        kind = "directory" if is_dir else "file"
        raise BolideError(f"kit {what} {kind} not found: {path}")
    return path


@dataclass(frozen=True)
class Kit:
    """The kit rooted at ``pdk_root/ihp-sg13g2``; every accessor checks existence."""

    pdk_root: Path
    python_exe_path: Path

    def _p(self, *parts: str) -> Path:
        """Unchecked path inside the kit (so a missing file is named, not its parent dir)."""
        return self.pdk_root.joinpath(KIT_NAME, *parts)

    @property
    def root(self) -> Path:
        return _need(self.pdk_root / KIT_NAME, "root", is_dir=True)

    # --- standard cells -------------------------------------------------
    @property
    def stdcell_dir(self) -> Path:
        return _need(self._p("libs.ref", STDCELL_LIB), "stdcell", is_dir=True)

    @property
    def stdcell_gds_dir(self) -> Path:
        return _need(self._p("libs.ref", STDCELL_LIB, "gds"), "stdcell GDS", is_dir=True)

    @property
    def stdcell_lef_dir(self) -> Path:
        return _need(self._p("libs.ref", STDCELL_LIB, "lef"), "stdcell LEF", is_dir=True)

    @property
    def stdcell_cdl_dir(self) -> Path:
        return _need(self._p("libs.ref", STDCELL_LIB, "cdl"), "stdcell CDL", is_dir=True)

    @property
    def stdcell_lib_dir(self) -> Path:
        return _need(self._p("libs.ref", STDCELL_LIB, "lib"), "stdcell Liberty", is_dir=True)

    @property
    def stdcell_gds(self) -> Path:
        return _need(self._p("libs.ref", STDCELL_LIB, "gds") / f"{STDCELL_LIB}.gds", "stdcell GDS")

    @property
    def stdcell_lef(self) -> Path:
        return _need(self._p("libs.ref", STDCELL_LIB, "lef") / f"{STDCELL_LIB}.lef", "stdcell LEF")

    @property
    def tech_lef(self) -> Path:
        return _need(self._p("libs.ref", STDCELL_LIB, "lef") / "sg13g2_tech.lef", "tech LEF")

    @property
    def stdcell_cdl(self) -> Path:
        return _need(self._p("libs.ref", STDCELL_LIB, "cdl") / f"{STDCELL_LIB}.cdl", "stdcell CDL")

    def stdcell_liberty(self, corner: str = "typ_1p20V_25C") -> Path:
        return _need(self._p("libs.ref", STDCELL_LIB, "lib") / f"{STDCELL_LIB}_{corner}.lib", "stdcell Liberty")

    # --- klayout decks ---------------------------------------------------
    @property
    def klayout_dir(self) -> Path:
        return _need(self._p("libs.tech", "klayout"), "klayout", is_dir=True)

    @property
    def run_drc(self) -> Path:
        return _need(self._p("libs.tech", "klayout", "tech", "drc") / "run_drc.py", "DRC runner")

    @property
    def run_lvs(self) -> Path:
        return _need(self._p("libs.tech", "klayout", "tech", "lvs") / "run_lvs.py", "LVS runner")

    # --- ngspice -----------------------------------------------------------
    @property
    def ngspice_dir(self) -> Path:
        return _need(self._p("libs.tech", "ngspice"), "ngspice", is_dir=True)

    @property
    def spiceinit(self) -> Path:
        return _need(self._p("libs.tech", "ngspice", ".spiceinit"), "ngspice .spiceinit")

    # --- interpreter for the decks -----------------------------------------
    @property
    def python_exe(self) -> Path:
        """The Python that runs the kit decks, checked to import klayout.db."""
        return _deck_python(self.python_exe_path)


@functools.lru_cache(maxsize=None)
def _deck_python(p: Path) -> Path:
    fix = f"run `make install` or set ${DECK_PYTHON_ENV} to a Python that has klayout"
    if not (p.is_file() and os.access(p, os.X_OK)):
        raise BolideError(f"python for the kit decks not found or not executable: {p} ({fix})")
    r = subprocess.run([str(p), "-c", "import klayout.db"], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        raise BolideError(f"python for the kit decks cannot import klayout.db: {p} ({fix})")
    return p


def get_kit(pdk_root: str | os.PathLike | None = None,
            python_exe: str | os.PathLike | None = None) -> Kit:
    """Resolve the kit from arguments, else $PDK_ROOT, else the default; the deck Python from
    the argument, else $BOLIDE_DECK_PYTHON, else this interpreter. Checks the root."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)
    py = Path(python_exe or os.environ.get(DECK_PYTHON_ENV) or sys.executable)
    kit = Kit(pdk_root=root, python_exe_path=py)
    kit.root  # raises BolideError naming the path if absent
    return kit
