"""Which signal pins of the bolide cells can take a Via1 from the block router.

A pin is reachable on Metal2/Metal3 directly if its PORT has metal there; a Metal1-only pin
needs a Via1 on it: the Via1's Metal1 enclosure (0.29 x 0.21 either way, tech LEF) must not
come within Metal1 spacing of another net's Metal1, and its Metal2 landing (0.29 x 0.20 either
way) not within Metal2 spacing of another net's Metal2. This is a geometric reading of the
block LEF (bolide/block/pinlef.py), used to name the pins the router reports as DRT-0073.
It is an approximation of the router's own search (on main's cells it flags celem2clk_1/CLKF,
which DRT reaches, and passes celem2_1/A, which DRT does not): DRT-0073 is the verdict.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from bolide.tech import DBU

M1_SPACE, M2_SPACE = 180, 210          # tech LEF SPACINGTABLE, first entry (nm)
ENC1 = ((145, 105), (105, 145))         # Via1_XX / Via1_YY Metal1 half-sizes (nm)
ENC2 = ((145, 100), (100, 145))         # their Metal2 half-sizes (nm)
STEP = 5


def _rects(text: str) -> dict[str, db.Region]:
    out: dict[str, db.Region] = {}
    lay = None
    for line in text.splitlines():
        m = re.match(r"\s+LAYER (\S+)", line)
        if m:
            lay = m.group(1)
            continue
        m = re.match(r"\s+RECT (\S+) (\S+) (\S+) (\S+)", line)
        if m and lay:
            out.setdefault(lay, db.Region()).insert(db.Box(*[int(round(float(v) / DBU)) for v in m.groups()]))
    return {k: v.merged() for k, v in out.items()}


def check_lef(lef: Path) -> dict[tuple[str, str], str]:
    """{(cell, pin): 'metal2'|'metal3'|'via1 at x,y'|'' (no access)} for every signal pin."""
    text = lef.read_text()
    result = {}
    for mm in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", text, re.S | re.M):
        cell, body = mm.groups()
        pins = {p: _rects(t) for t, p in re.findall(r"(  PIN (\S+)\n.*?  END \2\n)", body, re.S)}
        obs = _rects(body[body.index("  OBS"):]) if "  OBS" in body else {}
        for pin, shapes in pins.items():
            if pin in ("VDD", "VSS"):
                continue
            if "Metal2" in shapes or "Metal3" in shapes:
                result[(cell, pin)] = "metal2" if "Metal2" in shapes else "metal3"
                continue
            other = {L: obs.get(L, db.Region()).dup() for L in ("Metal1", "Metal2")}
            for p2, s2 in pins.items():
                if p2 != pin:
                    for L in other:
                        other[L] += s2.get(L, db.Region())
            block1 = other["Metal1"].sized(M1_SPACE - 1)
            block2 = other["Metal2"].sized(M2_SPACE - 1)
            own = shapes["Metal1"]
            found = ""
            for poly in own.each():
                bb = poly.bbox()
                for x in range(bb.left, bb.right + 1, STEP):
                    for y in range(bb.bottom, bb.top + 1, STEP):
                        if not own.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count():
                            continue
                        for (a1, b1) in ENC1:
                            e1 = db.Region(db.Box(x - a1, y - b1, x + a1, y + b1))
                            if not (e1 & block1).is_empty():
                                continue
                            for (a2, b2) in ENC2:
                                e2 = db.Region(db.Box(x - a2, y - b2, x + a2, y + b2))
                                if (e2 & block2).is_empty():
                                    found = f"via1 at {x * DBU:.3f},{y * DBU:.3f}"
                                    break
                            if found:
                                break
                        if found:
                            break
                    if found:
                        break
                if found:
                    break
            result[(cell, pin)] = found
    return result


if __name__ == "__main__":
    import sys
    for (c, p), how in check_lef(Path(sys.argv[1])).items():
        print(f"{c:15s} {p:8s} {how or 'NO ACCESS'}")
