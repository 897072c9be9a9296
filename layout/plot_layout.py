#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py  PNG of the drawn core from its GDS
# ---------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

WIDTH = 1100
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(target, WIDTH, height)
    size = os.path.getsize(target)
    print(f"plot_layout: {target}, {WIDTH} x {height} px, {size // 1024} kB")
    return 0 if size < 200 * 1024 else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
