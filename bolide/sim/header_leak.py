"""Off current and on resistance of the standby header (sg13_hv_pmos, schematics/header_hv.cdl)
beside a thin-oxide sg13_lv_pmos switch of the same W at minimum L, by ngspice `op`.

Off: gate = source = supply, drain (structure side) at 0 V: the whole supply across the switch,
the worst case when a structure is cut off.  On: gate at 0 V, 50 mV across the switch.
"""
from __future__ import annotations

import re
from pathlib import Path

from bolide.corners import get_corner
from bolide.errors import BolideError
from bolide.sim.spice import ROOT, run_ngspice
from bolide.workdirs import run_dir

HDR_CDL = ROOT / "schematics" / "header_hv.cdl"


def _hv_size() -> tuple[str, str, str]:
    """w, l, ng of the header's device, read from the hand CDL."""
    m = re.search(r"sg13_hv_pmos\s+w=(\S+)\s+l=(\S+)\s+ng=(\d+)", HDR_CDL.read_text())
    if not m:
        raise BolideError(f"no sg13_hv_pmos line in {HDR_CDL}")
    return m.group(1), m.group(2), m.group(3)


def measure(corner: str = "ss", temp: float | None = None, workdir: Path | None = None) -> dict:
    c = get_corner(corner)
    t = c.temp if temp is None else temp
    w, l, ng = _hv_size()
    wd = Path(workdir or run_dir("sim", f"header_{c.name}_{t:g}"))
    wd.mkdir(parents=True, exist_ok=True)
    v = c.vdd
    deck = f"""* header off/on, {c.name} {t} C
.lib cornerMOSlv.lib {c.mos_lib}
.lib cornerMOShv.lib {c.mos_lib}
.temp {t}
VS s 0 {v}
* off: gate = source, drain at 0 V (through 0 V sources that read the current)
VGH gh 0 {v}
VDH dh 0 0
XHV dh gh s s sg13_hv_pmos w={w} l={l} ng={ng}
VDL dl 0 0
XLV dl gh s s sg13_lv_pmos w={w} l=0.13u ng={ng}
* on: gate at 0 V, drain 50 mV below the source
VGO go 0 0
VDHO dho 0 {v - 0.05}
XHVO dho go s s sg13_hv_pmos w={w} l={l} ng={ng}
VDLO dlo 0 {v - 0.05}
XLVO dlo go s s sg13_lv_pmos w={w} l=0.13u ng={ng}
.control
op
print i(VDH)
print i(VDL)
print i(VDHO)
print i(VDLO)
.endc
.end
"""
    (wd / "header.spice").write_text(deck)
    p = run_ngspice(wd / "header.spice", wd)
    vals = {}
    for k in ("vdh", "vdl", "vdho", "vdlo"):
        m = re.search(rf"^i\({k}\)\s*=\s*([-+\deE.]+)", p.stdout, re.I | re.M)
        if not m:
            raise BolideError(f"ngspice gave no current for {k} (see {wd})")
        vals[k] = abs(float(m.group(1)))
    return {"corner": c.name, "temp": t, "vdd": v, "w": w, "l": l,
            "ioff_hv": vals["vdh"], "ioff_lv": vals["vdl"],
            "ron_hv": 0.05 / vals["vdho"], "ron_lv": 0.05 / vals["vdlo"]}
