import os
import sys

import klayout.lay as lay

HIDDEN = {"125/44", "93/44", "94/20", "95/20", "65/44", "67/44", "68/44", "69/44", "70/44"}


def main(gds, png, height=560):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # implants, vias and cuts only darken a picture this small
    for layer in view.each_layer():
        source = layer.source.split("@")[0]
        if source in HIDDEN or not any(layer.source.startswith(f"{n}/") for n in (64, 65, 66, 67, 68, 69, 70, 71, 89)):
            layer.visible = False

    box = view.active_cellview().cell.dbbox()
    view.zoom_fit()
    view.save_image(png, round(height * box.width() / box.height()), height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
