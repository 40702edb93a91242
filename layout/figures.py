# ----------------------------------------------------------------------------
# figures.py   Layout pictures for the datasheet
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

CELLS = ["lo_quad", "if_amplifier", "transconductor", "lo_input", "output_buffer", "bias_generator", "birlo", "birlo_iq"]
WIDTH = 640
STYLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Implants, markers and cuts hide the devices at this scale.
HIDDEN = {(93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (235, 4), (66, 44), (67, 44), (68, 44), (69, 44)}


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(STYLE))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype in (5, 16):
            layer.visible = False
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = round(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(str(png), WIDTH, height)


def main(argv):
    source = Path(argv[1] if len(argv) > 1 else "build/gds")
    target = Path(argv[2] if len(argv) > 2 else "doc/figures")
    target.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        gds = source / f"{cell}.gds"
        if not gds.exists():
            print(f"figures: no {gds}", file=sys.stderr)
            return 1
        picture(gds, target / f"{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
