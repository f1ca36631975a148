"""Picture of a layout, drawn by KLayout in batch."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from putra.kit import kit as find_kit
from putra.primitives import BUILD, ROOT

WIDTH = 600


def picture(gds, png, kit="ihp-sg13g2", width=WIDTH):
    """Write png of the GDS's top cell with the kit's layer colours, every hierarchy level shown."""
    properties = find_kit(kit).klayout_path / "tech" / "sg13g2.lyp"
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} does not exist; build the layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m putra.layout.picture", description="Draw a GDS to a PNG.")
    parser.add_argument("gds", nargs="?", default=str(BUILD / "gds" / "fc_ota.gds"))
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc" / "fc_ota.png"))
    arguments = parser.parse_args(argv)
    print(f"drawing {arguments.gds} to {arguments.png}", flush=True)
    picture(arguments.gds, arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
