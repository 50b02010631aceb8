# Draws doc/altzin_core_layout.png from build/altzin_core.gds with KLayout.
import os
import sys

import klayout.lay as lay

COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = ("Activ", "GatPoly", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1", "TopMetal2")


def plot(gds, png, width=1000):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(COLOURS)
    for layer in view.each_layer():
        layer.visible = str(layer.name).split(".")[0] in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(png, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    plot(sys.argv[1] if len(sys.argv) > 1 else "build/altzin_core.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/altzin_core_layout.png")
