# ============================================================================
# plot_layout.py       picture of a drawn cell for the documents
# ============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
HIDDEN = ("areaid", "boundary", "prBoundary", "text", "pin", "label")


def main(gds="build/layout/pwcdc_frontend.gds", png="doc/pwcdc_frontend_layout.png", width="1400"):
    width = int(width)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if Path(LAYERS).exists():
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Keep the drawing and metal layers, drop markers that hide the devices
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if any(word in props.name for word in HIDDEN):
            props.visible = False
            view.set_layer_properties(layer, props)
        layer.next()

    cell_view = view.cellview(0)
    box = cell_view.cell.dbbox().enlarged(2, 2)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"{png}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:])
