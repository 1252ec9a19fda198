"""PNG of a GDS, rendered by KLayout with the kit's layer properties (sg13g2.lyp)."""
from __future__ import annotations

from pathlib import Path

from bolide.errors import BolideError
from bolide.tech import LYP, kit_file


def render(gds: str | Path, png: str | Path, width: int = 1600, height: int = 1500) -> Path:
    try:
        import klayout.lay as lay
    except ImportError:
        raise BolideError("klayout.lay is not available in this Python (needed for the PNG)") from None
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise BolideError(f"layout file not found: {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(kit_file(LYP)))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png
