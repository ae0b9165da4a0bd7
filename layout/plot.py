# Charge pump layout plot
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/cp.gds"
PNG = "doc/plots/cp_layout.png"
WIDTH = 900

# Show these layers only, in the kit's colours
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    print(f"plot: reading {GDS}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    # Keep the grid's scale bar and hide its dots
    view.set_config("grid-visible", "true")
    view.set_config("grid-show-ruler", "true")
    view.set_config("grid-color", "#ffffff")
    view.set_config("grid-ruler-color", "#000000")
    view.set_config("text-visible", "false")
    view.load_layout(GDS)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    # Hide everything but wells, devices and metals
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        properties.next()
    view.max_hier()
    view.zoom_fit()

    # Size the image to the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, WIDTH, height)
    print(f"plot: {box.width():.1f} x {box.height():.1f} um, wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
