"""Grouped bar charts as PNG, drawn with klayout.db shapes and rendered by klayout.lay
(no plotting package in the project's dependencies).

panels: list of (title, unit, {group: {series: value}}); one colour per series.
"""
from __future__ import annotations

import math
from pathlib import Path

COLOURS = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728"]
TEXT = "#000000"
BAR_W, GAP, PANEL_H, PANEL_GAP = 1.0, 0.8, 10.0, 9.0


def write_png(path: Path, panels: list, series: list[str], px: tuple[int, int] = (1400, 1000)) -> Path:
    import klayout.db as db
    import klayout.lay as lay

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("PLOT")
    tg = db.TextGenerator.default_generator()
    text_l = ly.layer(100, 0)
    axis_l = ly.layer(101, 0)
    ser_l = [ly.layer(1 + i, 0) for i in range(len(series))]
    um = lambda x: int(round(x / ly.dbu))

    def text(s, x, y, h=0.6, layer=text_l, rot=False):
        r = tg.text(s, ly.dbu, h)
        if rot:
            r = r.transformed(db.Trans(db.Trans.R90))
        top.shapes(layer).insert(r.moved(um(x), um(y)))

    y0 = 0.0
    for title, unit, groups in reversed(panels):
        vmax = max((v for g in groups.values() for v in g.values()
                    if v is not None and not math.isnan(v)), default=1.0) or 1.0
        x = 0.0
        for gname, vals in groups.items():
            x0 = x
            for i, s in enumerate(series):
                v = vals.get(s)
                if v is not None and not math.isnan(v) and v > 0:
                    h = PANEL_H * v / vmax
                    top.shapes(ser_l[i]).insert(db.Box(um(x), um(y0), um(x + BAR_W), um(y0 + h)))
                    text(f"{v:.3g}", x + 0.65, y0 + h + 0.1, 0.45, rot=True)
                else:
                    text("n/a", x + 0.65, y0 + 0.1, 0.45, rot=True)
                x += BAR_W
            text(gname, x0, y0 - 0.9, 0.5)
            x += GAP * 3
        top.shapes(axis_l).insert(db.Box(um(-0.3), um(y0 - 0.05), um(x), um(y0)))
        top.shapes(axis_l).insert(db.Box(um(-0.3), um(y0), um(-0.25), um(y0 + PANEL_H)))
        text(f"{title} [{unit}], max {vmax:.3g}", 0, y0 + PANEL_H + 1.2, 0.8)
        y0 += PANEL_H + PANEL_GAP
    lx = 0.0
    for i, s in enumerate(series):               # legend
        top.shapes(ser_l[i]).insert(db.Box(um(lx), um(y0), um(lx + 0.8), um(y0 + 0.8)))
        text(s, lx + 1.1, y0 + 0.1, 0.7)
        lx += 2 + 0.6 * len(s)

    path.parent.mkdir(parents=True, exist_ok=True)
    gds = path.with_suffix(".plot.gds")
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(gds), opt)
    v = lay.LayoutView()
    v.load_layout(str(gds), True)
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("grid-show-ruler", "false")
    v.set_config("text-visible", "false")
    it = v.begin_layers()
    while not it.at_end():
        lp = it.current()
        ln = lp.source_layer
        colour = TEXT if ln >= 100 else COLOURS[(ln - 1) % len(COLOURS)]
        c = int(colour[1:], 16)
        lp.fill_color = c
        lp.frame_color = c
        lp.dither_pattern = 0
        v.set_layer_properties(it, lp)
        it.next()
    v.max_hier()
    v.zoom_fit()
    v.save_image(str(path), *px)
    gds.unlink()
    return path
