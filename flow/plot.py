import os
import sys
from pathlib import Path

import klayout.lay as lay

# local interconnect and the five metals
SHOWN = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main(gds, png, width=600):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py FLOW/results/sky130hd/talc_calctl/base/6_final.gds doc/talc_calctl.png")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
