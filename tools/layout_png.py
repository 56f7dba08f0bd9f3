"""Draws a built GDS as a small PNG for the docs, with the kit's layer colours.

Usage: $PYTHON_EXE tools/layout_png.py build/layout/gm_core.gds doc/gm_core_layout.png
(python3 with the klayout package from requirements.txt serves as well)
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 900, 980  # pixels; gm_core is 110 x 119 um


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for path in (gds, colours):
        if not path.is_file():
            print(f"layout_png: no {path}", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"layout_png: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
