#!/usr/bin/env python3
"""Layout picture: a PNG of a GDS through KLayout's view, kit colours.

    $PYTHON_EXE layout/plot.py build/gds/rx_slicer.gds --out build/plots/rx_slicer_layout.png
"""

import argparse
import os
import pathlib
import sys

# shown, bottom to top; fill and wiring layers only
SHOWN = ["NWell.drawing", "Activ.drawing", "pSD.drawing", "GatPoly.drawing", "Cont.drawing",
         "Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing",
         "Metal4.drawing", "Metal5.drawing", "MIM.drawing", "TopMetal1.drawing"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--pixels", type=int, default=900)
    args = parser.parse_args(argv)
    try:
        import klayout.lay as lay
    except ImportError:
        sys.exit("plot: this Python has no klayout module; run it with $PYTHON_EXE")
    if not args.gds.is_file():
        sys.exit(f"plot: no layout at {args.gds}")
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        sys.exit(f"plot: no layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    shown = set(SHOWN)
    for layer in view.each_layer():
        layer.visible = layer.name in shown
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(args.pixels * box.height() / box.width())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.pixels, height)
    print(f"plot: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
