"""Parasitic extraction of a drawn cell into a SPICE netlist for run_vectors.

Magic 8.3 is the default extractor: it is installed on the machine, takes well under a
second per cell and needs no extra venv (klayout-pex needs Python 3.12 in its own venv).
Magic writes X lines of the kit devices (w/l in um, ad/as/pd/ps), node-to-node and
node-to-VSS capacitors (cthresh 0: every one, including zero values), names nets after
the GDS labels (internal labels such as N1 survive) and picks its own port order.

Magic quirk handled here: a text label (8/25) that lies on a *polygon* pin shape (8/2)
is often read as a plain label, not a port, so the pin vanishes from the .subckt line.
extract_magic therefore takes the cell's pin list (the .SUBCKT line of the CDL next to
the GDS, or `ports=`) and turns each such label into a port (findlabel; port make)
before extraction. The geometry is not touched; a pin with no label at all is an error.
Extraction output belongs in build/ (never committed).
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from bolide.errors import BolideError



def _kit() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def magic_rcfile() -> Path:
    return _kit() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def _cdl_ports(cdl: Path, cell: str) -> list[str]:
    from bolide.sim.spice import subckt_ports
    return subckt_ports(cdl.read_text(), cell)[1]


def magic_script(gds: Path, cell: str, out: Path, ports: list[str]) -> str:
    """Tcl for Magic: read, make the named pins ports when Magic did not, extract."""
    plist = " ".join(ports)
    return f"""\
gds read {{{gds}}}
load {cell}
select top cell
set next 1000
foreach n {{{plist}}} {{
  if {{[catch {{port $n index}} idx] || $idx eq ""}} {{
    select clear
    if {{[catch {{findlabel $n}}]}} {{ puts "BOLIDE_NOLABEL $n"; continue }}
    select area label
    if {{[catch {{port make $next}} err]}} {{ puts "BOLIDE_NOPORT $n $err"; continue }}
    incr next
    puts "BOLIDE_MADEPORT $n"
  }}
}}
select clear
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {{{out}}}
quit -noprompt
"""


def extract_magic(gds: str | Path, cell: str, out_dir: str | Path,
                  ports: list[str] | None = None) -> Path:
    """Extract `cell` from `gds` with Magic; return out_dir/CELL_pex.spice.

    `ports`: the cell's pins (default: the .SUBCKT line of CELL.cdl next to the GDS).
    Raises BolideError (one line) when Magic fails or a pin is missing from the result.
    """
    gds = Path(gds).resolve()
    out_dir = Path(out_dir).resolve()
    if not gds.exists():
        raise BolideError(f"extract_magic: no GDS {gds}")
    if shutil.which("magic") is None:
        raise BolideError("extract_magic: magic is not on PATH")
    rc = magic_rcfile()
    if not rc.exists():
        raise BolideError(f"extract_magic: no Magic rcfile {rc}")
    if ports is None:
        cdl = gds.with_suffix(".cdl")
        try:
            ports = _cdl_ports(cdl, cell) if cdl.exists() else []
        except ValueError as e:
            raise BolideError(f"extract_magic: {e}") from None
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell}_pex.spice"
    if out.exists():
        out.unlink()
    script = out_dir / f"{cell}_magic.tcl"
    script.write_text(magic_script(gds, cell, out, ports))
    proc = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
        cwd=out_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (out_dir / f"{cell}_magic.log").write_text(log)
    if proc.returncode != 0 or not out.exists():
        last = [ln for ln in log.splitlines() if ln.strip()][-1:] or ["no output"]
        raise BolideError(f"extract_magic: {cell}: magic rc={proc.returncode}, no netlist "
                          f"({last[0]}); log {out_dir / (cell + '_magic.log')}")
    bad = [ln.split(None, 1)[1] for ln in log.splitlines()
           if ln.startswith(("BOLIDE_NOLABEL", "BOLIDE_NOPORT"))]
    if bad:
        raise BolideError(f"extract_magic: {cell}: pins without a usable label: {'; '.join(bad)}")
    if ports:
        from bolide.sim.spice import subckt_ports
        try:
            got = subckt_ports(out.read_text(), cell)[1]
        except ValueError as e:
            raise BolideError(f"extract_magic: {cell}: {e}") from None
        missing = [p for p in ports if p.lower() not in {g.lower() for g in got}]
        if missing:
            raise BolideError(f"extract_magic: {cell}: pins {missing} are not ports of the "
                              f"extracted netlist ({' '.join(got)})")
    return out


def repaired_ports(out_dir: str | Path, cell: str) -> list[str]:
    """Pins that Magic read as plain labels and extract_magic made ports (from the log)."""
    log = Path(out_dir) / f"{cell}_magic.log"
    if not log.exists():
        return []
    return [ln.split()[1] for ln in log.read_text().splitlines()
            if ln.startswith("BOLIDE_MADEPORT")]


def parasitic_caps(netlist: str | Path) -> int:
    """Number of C lines in a netlist."""
    return sum(1 for ln in Path(netlist).read_text().splitlines() if ln[:1] in "cC")


# ----------------------------------------------------------------- klayout-pex (cross-check)
KPEX_PYTHON = Path("/root/.pyenv/versions/3.12.1/bin/python")   # kpex needs Python >= 3.12


def kpex_venv() -> Path:
    return Path(__file__).resolve().parents[1] / "build" / "kpex-venv"


def kpex_exe(install: bool = False) -> Path:
    """The kpex of build/kpex-venv; with install=True create the venv and
    `pip install klayout-pex` there first (about 20 s)."""
    exe = kpex_venv() / "bin" / "kpex"
    if exe.exists():
        return exe
    if not install:
        raise BolideError(f"klayout-pex not installed: {exe} missing "
                          "(run `bolide extract --engine kpex --install-kpex CELL`)")
    py = Path(os.environ.get("KPEX_PYTHON", KPEX_PYTHON))
    if not py.exists():
        raise BolideError(f"klayout-pex needs Python 3.12: {py} not found (set $KPEX_PYTHON)")
    print(f"creating {kpex_venv()} and installing klayout-pex ...", flush=True)
    for cmd in ([str(py), "-m", "venv", str(kpex_venv())],
                [str(kpex_venv() / "bin" / "pip"), "install", "-q", "klayout-pex"]):
        p = subprocess.run(cmd, capture_output=True, text=True)
        if p.returncode != 0:
            raise BolideError(f"klayout-pex install failed: {' '.join(cmd[:3])}: "
                              f"{(p.stderr.strip().splitlines() or ['?'])[-1]}")
    return exe


def extract_kpex(gds: str | Path, cell: str, out_dir: str | Path, cdl: str | Path,
                 install: bool = False) -> Path:
    """Extract `cell` with klayout-pex (2.5D engine, coupling caps); return
    out_dir/CELL_kpex_pex.spice. kpex runs its own LVS against `cdl` (the hand CDL, or the
    kit CDL for a kit cell) and keeps that schematic's port order. Node names such as
    `\\$4` are renamed `kn4` so that ngspice control code can address them."""
    gds, out_dir, cdl = Path(gds).resolve(), Path(out_dir).resolve(), Path(cdl).resolve()
    for p, what in ((gds, "GDS"), (cdl, "schematic")):
        if not p.exists():
            raise BolideError(f"extract_kpex: no {what} {p}")
    exe = kpex_exe(install)
    out_dir.mkdir(parents=True, exist_ok=True)
    raw = out_dir / f"{cell}_kpex_raw.spice"
    out = out_dir / f"{cell}_kpex_pex.spice"
    for f in (raw, out):
        if f.exists():
            f.unlink()
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", str(_kit().parent))
    cmd = [str(exe), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(cdl),
           "--cell", cell, "--2.5D", "--mode", "CC", "--threads", "2",
           "--out-dir", str(out_dir / "kpex_run"), "-o", str(raw)]
    proc = subprocess.run(cmd, cwd=out_dir, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    (out_dir / f"{cell}_kpex.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not raw.exists():
        raise BolideError(f"extract_kpex: {cell}: kpex rc={proc.returncode}, no netlist; "
                          f"log {out_dir / (cell + '_kpex.log')}")
    out.write_text(raw.read_text().replace("\\$", "kn"))
    return out


def extract(engine: str, gds: str | Path, cell: str, out_dir: str | Path,
            cdl: str | Path | None = None, ports: list[str] | None = None) -> Path:
    """Dispatch to extract_magic (default) or extract_kpex."""
    if engine == "magic":
        if ports is None and cdl is not None:
            ports = _cdl_ports(Path(cdl), cell)
        return extract_magic(gds, cell, out_dir, ports=ports)
    if engine == "kpex":
        if cdl is None:
            cdl = Path(gds).with_suffix(".cdl")
        return extract_kpex(gds, cell, out_dir, cdl)
    raise BolideError(f"unknown extraction engine {engine!r}; known: magic, kpex")
