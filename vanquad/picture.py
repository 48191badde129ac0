"""Layout pictures"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from vanquad import kit

HIDDEN = {"HeatTrans.drawing", "TEXT.drawing", "Metal1.pin", "Metal2.pin", "GatPoly.pin", "Metal1.text", "Metal2.text"}


def render(gds, png, width=900, height=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.pdk_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    view.max_hier()

    # Hide markers that clutter the picture
    for layer in view.each_layer():
        if layer.source_name in HIDDEN or layer.name.split(" ")[0] in HIDDEN:
            layer.visible = False
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vanquad.picture")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="doc/pictures")
    args = parser.parse_args(argv)
    for gds in args.gds:
        png = Path(args.out) / (Path(gds).stem + ".png")
        render(gds, png)
        print(f"picture: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
