"""Throw-away placeholder Liberty for bringing the block flow up before lib/liberty/ exists.

Written under build/ only, never committed, never used for timing sign-off: pins,
directions, areas and the functions of the purely combinational cells (so that
OpenSTA/OpenROAD accept the cells); no timing arcs. Read from the cells' own LEF.
"""
from __future__ import annotations

import re
from pathlib import Path

from bolide.errors import BolideError

# functions of the cells that have one; others (latches, dividers, C-elements) carry none
_FUNCTIONS = {
    ("maj3_1", "X"): "(A&B)|(B&C)|(A&C)",
    ("clkspl_1", "CLK"): "A",
    ("clkspl_1", "CLKF"): "!A",
}
_CLOCK_PINS = {("tspc_dff_1", "CLK"), ("tspc_div2_1", "CLK"), ("tspc_div2r_1", "CLK"),
               ("dmp23_1", "CLK")}
CORNERS = {  # library name suffix -> (voltage, temperature, process)
    "tt_1p20V_25C": (1.2, 25.0, 1.0),
    "ss_1p08V_125C": (1.08, 125.0, 1.0),
    "ff_1p32V_m40C": (1.32, -40.0, 1.0),
}


def lef_macros(lef: Path) -> dict[str, dict]:
    """{macro: {'size': (w, h), 'pins': [(name, direction, use)]}} from a LEF file."""
    if not lef.is_file():
        raise BolideError(f"LEF not found: {lef} (run `bolide build --out build/cells` first)")
    text = lef.read_text()
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", text, re.S | re.M):
        body = m.group(2)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        pins = re.findall(r"PIN (\S+)\s+DIRECTION (\S+) ;\s+USE (\S+) ;", body)
        out[m.group(1)] = {"size": (float(size.group(1)), float(size.group(2))), "pins": pins}
    return out


def write_liberty(lef: Path, out: Path, corner: str) -> Path:
    volt, temp, proc = CORNERS[corner]
    name = f"bolide_{corner}"
    lines = [f"library ({name}) {{", '  delay_model : table_lookup ;', '  time_unit : "1ns" ;',
             '  voltage_unit : "1V" ;', '  current_unit : "1mA" ;', '  pulling_resistance_unit : "1kohm" ;',
             '  leakage_power_unit : "1nW" ;', '  capacitive_load_unit (1,pf) ;',
             f'  nom_process : {proc} ;', f'  nom_voltage : {volt} ;', f'  nom_temperature : {temp} ;',
             f'  operating_conditions ({corner}) {{ process : {proc} ; voltage : {volt} ; temperature : {temp} ; }}',
             f'  default_operating_conditions : {corner} ;',
             '  voltage_map (VDD, %s) ;' % volt, '  voltage_map (VSS, 0.0) ;',
             '  default_max_transition : 1.0 ;', '  default_fanout_load : 1 ;',
             '  default_input_pin_cap : 0.002 ;', '  default_output_pin_cap : 0.0 ;',
             '  default_inout_pin_cap : 0.002 ;', '  default_leakage_power_density : 0.0 ;',
             '  default_cell_leakage_power : 0.0 ;']
    for cell, info in lef_macros(lef).items():
        w, h = info["size"]
        lines += [f"  cell ({cell}) {{", f"    area : {w * h:.4f} ;"]
        for pin, direction, use in info["pins"]:
            if use in ("POWER", "GROUND"):
                kind = "primary_power" if use == "POWER" else "primary_ground"
                lines.append(f"    pg_pin ({pin}) {{ voltage_name : {pin} ; pg_type : {kind} ; }}")
                continue
            d = direction.lower()
            lines.append(f"    pin ({pin}) {{")
            lines.append(f"      direction : {d} ;")
            if d == "input":
                lines.append("      capacitance : 0.002 ;")
                if (cell, pin) in _CLOCK_PINS:
                    lines.append("      clock : true ;")
            else:
                lines.append("      max_capacitance : 0.1 ;")
                if (cell, pin) in _FUNCTIONS:
                    lines.append(f'      function : "{_FUNCTIONS[(cell, pin)]}" ;')
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def write_all(lef: Path, out_dir: Path) -> list[Path]:
    return [write_liberty(lef, out_dir / f"bolide_{c}.lib", c) for c in CORNERS]


if __name__ == "__main__":
    import sys
    for p in write_all(Path(sys.argv[1]), Path(sys.argv[2])):
        print(p)
