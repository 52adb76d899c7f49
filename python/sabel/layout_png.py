"""Small PNG of a drawn block: $PYTHON_EXE -m sabel.layout_png CELL.gds OUT.png."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900
HEIGHT = 700


def render(gds, png):
    if not os.environ.get("PDK_ROOT"):
        raise FileNotFoundError("PDK_ROOT is not set")
    layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / \
        "sg13g2.lyp"
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds}: layout not found")
    if not layers.is_file():
        raise FileNotFoundError(f"{layers}: layer properties not found")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main(argv):
    if len(argv) != 2:
        print("usage: sabel.layout_png CELL.gds OUT.png", file=sys.stderr)
        return 1
    try:
        render(*argv)
    except (OSError, RuntimeError) as error:
        print(f"sabel.layout_png: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
