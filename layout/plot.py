"""PNG of a drawn cell with the kit's layer colours.

$PYTHON_EXE layout/plot.py build/gds/CELL.gds doc/CELL_layout.png
"""

import os
import struct
import sys
import zlib

import klayout.lay as lay

SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/13", "67/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44"}


def main(gds, png, longest=1600):
    cell = os.path.splitext(os.path.basename(gds))[0]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    for layer in view.each_layer():
        source = layer.source.split("@")[0]
        layer.visible = source in SHOWN
    view.max_hier()
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    box = layout.cell(cell).dbbox()
    scale = longest / max(box.width(), box.height())
    width, height = int(scale * box.width()), int(scale * box.height())
    view.resize(width, height)
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(png, width, height)
    note(png, "Comment", f"Drawn by layout/{cell}.py into {gds}, plotted by make layout-plot (layout/plot.py)")


def note(png, key, text):
    """Add a tEXt chunk after the header, so the picture says where it came from."""
    data = open(png, "rb").read()
    body = key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 25  # signature, then the 13-byte IHDR chunk
    open(png, "wb").write(data[:end] + chunk + data[end:])


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
