"""PNG of a GDS with the kit's layer colours: plot.py GDS PNG."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1200


def main(source, target):
    if not Path(source).is_file():
        sys.exit(f"plot: {source} is missing")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(source, True)
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.zoom_box(box)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image_with_options(target, WIDTH, height, 0, 0, 0, box, False)
    if not Path(target).is_file():
        sys.exit(f"plot: {target} was not written")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(*sys.argv[1:])
