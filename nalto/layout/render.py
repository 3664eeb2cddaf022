"""Render a cell GDS to PNG with KLayout, in the kit's layer colours."""
import sys
from pathlib import Path

from nalto.paths import PNG_DIR, kit_path


def render(gds: Path, out: Path = None, width_px: int = 900) -> Path:
    import klayout.lay as lay
    gds = Path(gds)
    out = Path(out or PNG_DIR / (gds.stem + ".png"))
    out.parent.mkdir(parents=True, exist_ok=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    lyp = kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp")
    if lyp.exists():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height_px = int(width_px * bbox.height() / max(bbox.width(), 1e-9))
    tmp = out.with_name(out.name + ".tmp.png")
    view.save_image(str(tmp), width_px, max(height_px, 200))
    tmp.replace(out)
    return out


if __name__ == "__main__":
    for arg in sys.argv[1:]:
        print(render(Path(arg)))
