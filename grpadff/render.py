"""PNG of a cell with the kit's layer colours (for reports and for looking)."""
import sys

import klayout.lay as lay

from grpadff import kit
from grpadff.template import BUILD


def render(gds, out, width=400, height=1200):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(kit.kit_file("libs.tech/klayout/tech/sg13g2.lyp")))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), width, height)


if __name__ == "__main__":
    (BUILD / "png").mkdir(parents=True, exist_ok=True)
    for name in sys.argv[1:]:
        render(BUILD / "gds" / f"{name}.gds", BUILD / "png" / f"{name}.png")
        print(f"[png] build/png/{name}.png")
