#!/usr/bin/env python3
"""Writes the layout plot docs/transconductor_layout.png from the drawn GDS (make layout-plot).

    python3 layout/plot.py build/layout/transconductor.gds docs/transconductor_layout.png

The MIMs' plates are left out so that the devices and wiring under them show; the MIM layer
is kept as an outline."""

import os
import struct
import sys
import zlib

import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0)}
WIDTH = 1000


def note_png(path, text):
    # a tEXt chunk after IHDR, so that the image says which script drew it
    data = open(path, "rb").read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end_of_header = 8 + 4 + 4 + 13 + 4
    open(path, "wb").write(data[:end_of_header] + chunk + data[end_of_header:])


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"plot: {gds} not found (make layout)", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout",
                              "tech", "sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    layer = view.begin_layers()
    while not layer.at_end():
        current = layer.current()
        current.visible = (current.source_layer, current.source_datatype) in SHOWN
        if (current.source_layer, current.source_datatype) == (36, 0):
            current.dither_pattern = 1
        view.set_layer_properties(layer, current)
        layer.next()

    view.zoom_fit()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))
    note_png(png, f"drawn by layout/plot.py from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
