# ==============================================================================
# pictures.py  PNG views of the built cells
# ==============================================================================

import os
import sys

import klayout.lay as lay


def picture(gds, layers, png, width=1600, height=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(build, layers):
    names = open(os.path.join(build, "cells.txt")).read().split()
    if not names:
        print(f"pictures: no cells in {build}/cells.txt", file=sys.stderr)
        sys.exit(2)
    folder = os.path.join(build, "pictures")
    os.makedirs(folder, exist_ok=True)
    for name in names:
        picture(os.path.join(build, "gds", f"{name}.gds"), layers, os.path.join(folder, f"{name}.png"))
    print(f"pictures: {len(names)} views in {folder}")


if "root" in globals():
    main(globals().get("out") or os.path.join(root, "build"),
         os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
