"""Render the drawn integrator1 to a PNG with the kit's layer colours.

Run with the Python that carries the klayout module, after `make layout`:
    $PYTHON_EXE layout/picture.py build/layout/integrator1.gds doc/integrator1_layout.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 900  # pixels on the longer side
HIDDEN = {"189/4", "189/0", "63/0", "14/0"}  # boundaries and implant markers only clutter the view


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if node.source.split("@")[0] in HIDDEN:
            node.visible = False
        layer.next()
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    width, height = (SIZE, round(SIZE * box.height() / box.width())) if box.width() >= box.height() else (round(SIZE * box.width() / box.height()), SIZE)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3 or not os.path.isfile(sys.argv[1]):
        sys.exit("usage: picture.py LAYOUT.gds OUT.png (run make layout first)")
    render(*sys.argv[1:])
