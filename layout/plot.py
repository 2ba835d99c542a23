"""Render the drawn core to a PNG with the PDK's layer colours."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

# MIM, poly resistor body, diffusion, poly and the metals that the straps use
SHOWN = {(89, 44), (66, 20), (65, 20), (66, 13), (68, 20), (69, 20), (70, 20), (71, 20), (64, 18), (64, 20)}


def main(gds, png, width=900, shown=SHOWN):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py CORE.gds CORE.png")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
