"""Thick-oxide standby header: one multi-finger sg13_hv_pmos between a pad supply and a
structure's supply.

  source = VPAD  (pad-side supply, Metal3 bus under the device; NWell tied to it)
  drain  = VDDS  (structure-side supply, Metal3 bus above the device)
  gate   = SLEEP (Metal1 bar; SLEEP high cuts the structure off)
  VSS    = substrate tie strip
The thick-oxide numbers (Gat.a4, TGO.*, pSD.i1, NW.c1) come from the kit json through
devices.mos(hv=True); the hand CDL is schematics/header_hv.cdl.
"""
from __future__ import annotations

import klayout.db as db

from bolide import devices as dv
from bolide.devices import L, box
from bolide.structures.metal import label, stack, via_array
from bolide.tech import rule

NAME = "header_hv"
W_FINGER = 2.5      # um per finger
NF = 16             # fingers: total W = 40 um, L = Gat.a4
BUS = 1.0           # height of the VPAD / VDDS buses (um)


def build(ly: db.Layout | None = None, name: str = NAME) -> tuple[db.Layout, db.Cell, dict]:
    ly = ly or db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(name)
    l = rule("Gat_a4")
    m = dv.mos(cell, "pmos", W_FINGER, l, NF, x0=0.0, y0=0.0, well=False, hv=True)
    act = m["activ"]
    ax1, ax2, ay2 = act.left * 1e-3, act.right * 1e-3, act.top * 1e-3
    xs = m["diff_x"]
    yc = m["poly_contact_y"]
    land_w, land = m["gate_land"]
    m1, m2 = L(ly, "Metal1"), L(ly, "Metal2")
    a = rule("Cnt_a")

    # source bus (VPAD): Metal1..Metal3 under the device, source straps (even) run down to it
    gap = rule("M1_e") + 0.08                      # wide-metal space to the drain straps' ends
    sb_top = min(s.bottom for s in m["straps"]) * 1e-3 - gap
    sb = (ax1 - 1.2, sb_top - BUS, ax2 + 1.2, sb_top)
    for i, s in enumerate(m["straps"]):
        if i % 2 == 0:
            cell.shapes(m1).insert(box(xs[i] - a / 2, sb_top - 0.01, xs[i] + a / 2, s.top * 1e-3))
    stack(cell, *sb, "Metal1", "Metal3")

    # gate bar (SLEEP) across the gate landings
    cell.shapes(m1).insert(box(m["gate_x"][0] - land_w / 2, yc - land / 2,
                               m["gate_x"][-1] + land_w / 2, yc + land / 2))

    # drain straps (odd) up on Metal2 to the VDDS bus above the gate bar
    db_bot = yc + land / 2 + 0.5
    dbus = (ax1 - 1.2, db_bot, ax2 + 1.2, db_bot + BUS)
    v = rule("V1_a")
    for i, s in enumerate(m["straps"]):
        if i % 2 == 1:
            y1, y2 = s.bottom * 1e-3, s.top * 1e-3
            w1 = v + 2 * rule("V1_c") + 0.01                 # Metal1 wide enough to enclose Via1
            cell.shapes(m1).insert(box(xs[i] - w1 / 2, y1, xs[i] + w1 / 2, y2))
            cell.shapes(m2).insert(box(xs[i] - 0.145, y1, xs[i] + 0.145, db_bot + 0.01))
            via_array(cell, "Via1", xs[i] - w1 / 2, y1, xs[i] + w1 / 2, y2, ex=0.005)
    stack(cell, *dbus, "Metal2", "Metal3")

    # NWell ties (n+ Activ, outside ThickGateOx by TGO.b, pSD.d1 from the pSD), both ends;
    # their Metal1 runs down into the VPAD bus
    t_out = max(rule("TGO_a"), rule("TGO_c")) + rule("TGO_b")
    psd_out = max(rule("pSD_c"), rule("pSD_i1")) + rule("pSD_d1")
    off = max(t_out, psd_out) + 0.05
    tw = 0.30
    ties = []
    for x in (ax1 - off - tw, ax2 + off):
        cell.shapes(L(ly, "Activ")).insert(box(x, 0.0, x + tw, ay2))
        dv.cont_column(cell, x + tw / 2, 0.0, ay2, rule("Cnt_c"))
        cell.shapes(m1).insert(box(x + tw / 2 - a / 2 - 0.0, sb_top - 0.01, x + tw / 2 + a / 2, ay2 - 0.02))
        ties.append(box(x, 0.0, x + tw, ay2))
    nw = db.Region(act.enlarged(dv.nm(rule("NW_c1")), dv.nm(rule("NW_c1"))))
    for t in ties:
        nw.insert(t.enlarged(dv.nm(rule("NW_e")), dv.nm(rule("NW_e"))))
    cell.shapes(L(ly, "NWell")).insert(db.Box(nw.bbox()))

    # substrate tie (VSS) under the VPAD bus, NW.f from the NWell
    nwb = nw.bbox()
    ty = nwb.bottom * 1e-3 - rule("NW_f") - 0.15 - 0.10
    ty = min(ty, sb[1] - 0.4 - 0.15)
    dv.tie(cell, "sub", sb[0], sb[2], ty)
    cell.shapes(m1).insert(box(sb[0], ty - 0.15, sb[2], ty + 0.15))

    label(cell, "Metal3", "VPAD", (sb[0] + sb[2]) / 2, (sb[1] + sb[3]) / 2)
    label(cell, "Metal3", "VDDS", (dbus[0] + dbus[2]) / 2, (dbus[1] + dbus[3]) / 2)
    label(cell, "Metal1", "SLEEP", m["gate_x"][0], yc)
    label(cell, "Metal1", "VSS", (sb[0] + sb[2]) / 2, ty)
    info = {"w_total": W_FINGER * NF, "l": l, "nf": NF,
            "vpad_bus": sb, "vdds_bus": dbus, "gate": (m["gate_x"][0], yc), "vss_y": ty,
            "bbox": cell.dbbox()}
    return ly, cell, info


def write(out_dir) -> "Path":
    from pathlib import Path
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    ly, cell, _ = build()
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(out / f"{NAME}.gds"), opt)
    return out / f"{NAME}.gds"
