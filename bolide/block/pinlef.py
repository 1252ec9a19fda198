"""Block-router LEF of the bolide cells: each signal pin declared with all of its metal.

`bolide build` declares a pin as the largest labelled Metal1 piece of its net and every
other metal as OBS. On many cells that piece is only a via landing under the net's own
Metal2/Metal3 (a clock trunk, say), so the block router finds no access point (DRT-0073).
Here the cell GDS is traced through Metal1-Via1-Metal2-Via2-Metal3 from that labelled
piece: all metal connected to it is the same net and becomes part of the pin's PORT (on
each layer); what is left stays OBS, and the cell's Via1/Via2 cuts are OBS as well. The
geometry is the GDS's own, nothing is drawn.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from bolide.errors import BolideError
from bolide.tech import DBU, layer

METALS = ("Metal1", "Metal2", "Metal3")
VIAS = ("Via1", "Via2")  # Via1 joins Metal1-Metal2, Via2 Metal2-Metal3


def _rects(region: db.Region) -> list[db.Box]:
    return sorted((p.bbox() for p in region.merged().decompose_trapezoids_to_region().each()),
                  key=lambda b: (b.left, b.bottom, b.right, b.top))


def _f(v: int) -> str:
    return f"{v * DBU:.3f}".rstrip("0").rstrip(".") if v else "0"


def _lef_rects(text: str) -> db.Region:
    r = db.Region()
    for m in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+)", text):
        r.insert(db.Box(*[int(round(float(v) / DBU)) for v in m]))
    return r.merged()


def trace(metal: dict[str, db.Region], via: dict[str, db.Region], seed: db.Region) -> dict[str, db.Region]:
    """All metal connected to ``seed`` (on Metal1) through the vias; per layer."""
    net = {m: db.Region() for m in METALS}
    net["Metal1"] = metal["Metal1"].interacting(seed)
    while True:
        size = sum(r.count() for r in net.values())
        for i, v in enumerate(VIAS):
            lo, hi = METALS[i], METALS[i + 1]
            net[hi] = (net[hi] + metal[hi].interacting(via[v].interacting(net[lo]))).merged()
            net[lo] = (net[lo] + metal[lo].interacting(via[v].interacting(net[hi]))).merged()
        if sum(r.count() for r in net.values()) == size:
            return net


def macro_lef(macro: str, gds: Path) -> str:
    """Rewrite one MACRO block: signal PORTs on every connected metal, OBS = the rest."""
    name = re.match(r"MACRO (\S+)", macro).group(1)
    if not gds.is_file():
        raise BolideError(f"cell GDS not found: {gds}")
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    if cell is None:
        raise BolideError(f"{gds} has no cell {name}")

    def reg(lname):
        li = ly.find_layer(*layer(lname))
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()

    metal = {m: reg(m) for m in METALS}
    via = {v: reg(v) for v in VIAS}
    used = {m: db.Region() for m in METALS}
    out = []
    head, _, rest = macro.partition("  PIN ")
    out.append(head.rstrip("\n"))
    pins = re.findall(r"(  PIN (\S+)\n.*?  END \2\n)", "  PIN " + rest, re.S)
    for text, pin in pins:
        if "USE SIGNAL" not in text:
            used["Metal1"] += _lef_rects(text)
            out.append(text.rstrip("\n"))
            continue
        net = trace(metal, via, _lef_rects(text))
        port = ["    PORT"]
        for m in METALS:
            used[m] += net[m]
            rects = _rects(net[m])
            if rects:
                port.append(f"      LAYER {m} ;")
                port += [f"        RECT {_f(b.left)} {_f(b.bottom)} {_f(b.right)} {_f(b.top)} ;" for b in rects]
        port.append("    END")
        text = re.sub(r"    PORT\n.*?    END\n", "\n".join(port) + "\n", text, flags=re.S)
        out.append(text.rstrip("\n"))
    out.append("  OBS")
    # the cell's own cuts too: a router via dropped beside (or half over) one breaks V1.a / V1.b
    obs = [(m, metal[m] - used[m]) for m in METALS] + [(v, via[v]) for v in VIAS]
    for m, region in obs:
        rects = _rects(region)
        if rects:
            out.append(f"    LAYER {m} ;")
            out += [f"      RECT {_f(b.left)} {_f(b.bottom)} {_f(b.right)} {_f(b.top)} ;" for b in rects]
    out += ["  END", f"END {name}"]
    return "\n".join(out) + "\n"


def write_block_lef(cells_dir: Path, out: Path) -> Path:
    src = cells_dir / "bolide.lef"
    if not src.is_file():
        raise BolideError(f"LEF not found: {src} (run `bolide build --out {cells_dir}` first)")
    text = src.read_text()
    macros = re.findall(r"^(MACRO (\S+)\n.*?^END \2\n)", text, re.S | re.M)
    head = text[:text.index("MACRO ")]
    body = "".join(macro_lef(m, cells_dir / f"{name}.gds") + "\n" for m, name in macros)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(head + body + "END LIBRARY\n")
    return out


if __name__ == "__main__":
    import sys
    print(write_block_lef(Path(sys.argv[1]), Path(sys.argv[2])))
