"""Draw a block's picture in doc/ from its built GDS (make layout writes it).

Usage: $PYTHON_EXE scripts/layout_png.py build/layout/hko_core.gds doc/hko_core.png
"""

import sys
from pathlib import Path

from klayout import lay

# layer/datatype, colour, stipple (0 solid, 1 hollow, 5 dotted)
LAYERS = [
    ((64, 20), 0x3c8c3c, 5, "nwell"),
    ((64, 18), 0x806040, 1, "deep nwell"),
    ((65, 20), 0x60c060, 0, "diff"),
    ((66, 20), 0xd04040, 0, "poly"),
    ((67, 20), 0x7070e0, 0, "li1"),
    ((68, 20), 0x4080ff, 0, "met1"),
    ((69, 20), 0xe0a020, 0, "met2"),
    ((70, 20), 0x30c0c0, 0, "met3"),
    ((89, 44), 0xa050d0, 1, "capm"),
    ((71, 20), 0xc050c0, 0, "met4"),
    ((72, 20), 0xe06080, 5, "met5"),
]
WIDTH = 1100
LIMIT = 300_000


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    width = WIDTH
    while True:
        view.save_image(str(png), width, height)
        if Path(png).stat().st_size < LIMIT or width < 400:
            break
        width, height = int(width * 0.8), int(height * 0.8)
    size = Path(png).stat().st_size
    if size >= LIMIT:
        print(f"layout_png: {png} is {size} bytes, over {LIMIT}", file=sys.stderr)
        return 1
    print(f"layout_png: {png}, {width} x {height} pixels, {size} bytes")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(Path(sys.argv[1]), Path(sys.argv[2])))
