"""LEF view of a generated row cell, in the shape of the kit's sg13g2_stdcell.lef."""
from __future__ import annotations

import klayout.db as db

from ..tech import DBU


def _rects(polys) -> list[db.Box]:
    r = db.Region()
    for p in polys:
        r.insert(p)
    return sorted((p.bbox() for p in r.merged().decompose_trapezoids_to_region().each()),
                  key=lambda b: (b.left, b.bottom, b.right, b.top))


def _f(v: int) -> str:
    return f"{v * DBU:.3f}".rstrip("0").rstrip(".") if v else "0"


METALS = ("Metal1", "Metal2", "Metal3")


def write_lef(name: str, info: dict, inputs, outputs) -> str:
    """Each pin's PORT holds all of its net's metal (a supply: its rail and the Metal1
    joined to it, as the kit's LEF writes VDD/VSS); OBS holds every other net's metal and
    the cell's own Via1/Via2 cuts (a router via beside one must keep the cut spacing)."""
    w, h = info["width"], info["height"]
    gate_area = info["gate_area"]
    metal = info["metal"]
    out = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
           f"  SIZE {w:.2f} BY {h:.2f} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    pins = list(inputs) + list(outputs) + ["VDD", "VSS"]
    for pin in pins:
        out.append(f"  PIN {pin}")
        if pin in ("VDD", "VSS"):
            out += ["    DIRECTION INOUT ;", f"    USE {'POWER' if pin == 'VDD' else 'GROUND'} ;", "    SHAPE ABUTMENT ;"]
        else:
            out += [f"    DIRECTION {'INPUT' if pin in inputs else 'OUTPUT'} ;", "    USE SIGNAL ;"]
            if pin in inputs and pin in gate_area:
                out += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area[pin]:.4f} LAYER Metal1 ;"]
        out.append("    PORT")
        for layer in METALS:
            rects = _rects(metal.get(pin, {}).get(layer, []))
            if rects:
                out.append(f"      LAYER {layer} ;")
                out += [f"        RECT {_f(b.left)} {_f(b.bottom)} {_f(b.right)} {_f(b.top)} ;" for b in rects]
        out += ["    END", f"  END {pin}"]
    out.append("  OBS")
    obs = [(layer, [p for net, m in metal.items() if net not in pins for p in m.get(layer, [])])
           for layer in METALS]
    obs += [(cut, list(info["cuts"][cut].each())) for cut in ("Via1", "Via2")]
    for layer, polys in obs:
        rects = _rects(polys)
        if rects:
            out.append(f"    LAYER {layer} ;")
            out += [f"      RECT {_f(b.left)} {_f(b.bottom)} {_f(b.right)} {_f(b.top)} ;" for b in rects]
    out += ["  END", f"END {name}", ""]
    return "\n".join(out)


def lef_library(macros: list[str]) -> str:
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
            "END UNITS", ""]
    return "\n".join(head) + "\n".join(macros) + "END LIBRARY\n"
