"""Render a GDS to a PNG with the kit's layer colours.

python3 layout/picture.py build/layout/ro_pair.gds doc/ro_pair_layout.png
"""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1200


def render(source, target):
    view = lay.LayoutView()
    view.load_layout(source, True)
    properties = os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES)
    if not os.path.exists(properties):
        raise SystemExit(f"no layer properties at {properties}")
    view.load_layer_props(properties)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(target, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: picture.py SOURCE.gds TARGET.png")
    render(sys.argv[1], sys.argv[2])
