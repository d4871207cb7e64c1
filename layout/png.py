#!/usr/bin/env python3
# ==============================================================================
# png.py
# Picture of a layout in the kit's layer colours
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH_PX      = 800
MAX_HEIGHT_PX = 1200
MAX_BYTES     = 200_000
MARGIN        = 0.02
BACKGROUND    = 0xFFFFFF


class PictureError(Exception):
    pass


def layer_properties():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not os.environ.get("PDK_ROOT") or not kit.is_file():
        raise PictureError(f"no layer properties at {kit} (is PDK_ROOT set?)")
    return kit


def draw(gds, png):
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"no such file: {gds}")
    properties = layer_properties()

    view = lay.LayoutView()
    try:
        view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PictureError(f"cannot read {gds}: {error}") from None
    layout = view.cellview(0).layout()
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise PictureError(f"{gds} has {len(tops)} top cells, one is needed")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{gds} draws nothing")

    # kit colours on a white ground
    view.load_layer_props(str(properties))
    view.set_config("background-color", f"#{BACKGROUND:06x}")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # the cell and a thin margin
    frame = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    height = max(1, min(MAX_HEIGHT_PX, round(WIDTH_PX * frame.height() / frame.width())))
    view.save_image_with_options(str(png), WIDTH_PX, height, 0, 1, 0, frame, False)
    size = Path(png).stat().st_size
    if size > MAX_BYTES:
        raise PictureError(f"{png} is {size} bytes, above {MAX_BYTES}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: png.py GDS PNG", file=sys.stderr)
        sys.exit(2)
    try:
        draw(sys.argv[1], sys.argv[2])
    except PictureError as error:
        print(f"png.py: {error}", file=sys.stderr)
        sys.exit(1)
