"""Small PNG views of the drawn cells for the documents."""

import argparse
import os
import pathlib
import sys

import klayout.db as kdb
import klayout.lay as klay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 640


def render(gds, png):
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(120, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), WIDTH, height)
    print(f"layout_png: {gds.name} ({box.width():.1f} x {box.height():.1f} um) to {png}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    for cell in args.cells:
        gds = ROOT / "build/layout" / f"{cell}.gds"
        if not gds.is_file():
            print(f"layout_png: {gds} is missing; run make layouts", file=sys.stderr)
            return 1
        render(gds, ROOT / "doc" / f"layout_{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
