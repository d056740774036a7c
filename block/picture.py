"""Draw the routed block: klayout -b -r block/picture.py [-rd gds=..] [-rd out=..]"""

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
LAYER_PROPERTIES = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")
TOP = "ibd_block"
WIDTH = 1200  # pixels
MARGIN = 1.5  # um around the die, room for the pin labels

# KIT LAYERS
# The implants cover every device and the cell outlines crowd the rows, so both are hidden.
HIDDEN = {7, 14, 189}  # nSD, pSD, prBoundary
HOLLOW = {31}  # NWell


def render(gds_path, out_path):
    view = pya.LayoutView()
    view.load_layout(gds_path, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("grid-visible", "false")

    # The kit draws Metal2 in a light grey that disappears on white, so the background is black.
    view.set_config("background-color", "#000000")

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_layer in HIDDEN:
            node.visible = False
        elif node.source_layer in HOLLOW:
            node.dither_pattern = 1
        layers.next()

    box = view.cellview(0).cell.dbbox().enlarged(MARGIN, MARGIN)
    height = round(WIDTH * box.height() / box.width())
    os.makedirs(os.path.dirname(out_path), exist_ok=True)
    view.save_image_with_options(out_path, WIDTH, height, 0, 1, 0, box, False)
    return height


def main():
    gds_path = os.path.abspath(globals().get("gds", os.path.join(ROOT, "build", "block", f"{TOP}.gds")))
    out_path = os.path.abspath(globals().get("out", os.path.join(ROOT, "doc", f"{TOP}.png")))
    for path in (gds_path, LAYER_PROPERTIES):
        if not os.path.isfile(path):
            print(f"picture: missing {path}", file=sys.stderr)
            return 1
    try:
        height = render(gds_path, out_path)
    except RuntimeError as error:
        print(f"picture: {gds_path}: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1
    print(f"picture: wrote {out_path} ({WIDTH} x {height} pixels)")
    return 0


sys.exit(main())
