"""Render a GDS to PNG with KLayout's LayoutView (run by `klayout -zz -r`, see `make pictures`).

  klayout -zz -r bolide/structures/render_png.py -rd gds=IN.gds -rd png=OUT.png [-rd lyp=KIT.lyp] [-rd width=1600]
Layers are coloured with the kit's .lyp when given; the whole top cell is shown.
"""
import pya  # noqa: F401  (KLayout's own module; this file runs inside klayout)

gds = globals().get("gds")
png = globals().get("png")
lyp = globals().get("lyp", "")
width = int(globals().get("width", "1600"))
if not gds or not png:
    raise SystemExit("render_png: give -rd gds=... -rd png=...")

view = pya.LayoutView()
view.load_layout(gds, True)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image(png, width, min(height, 4000))
print(f"render_png: {png} ({width} x {min(height, 4000)})")
