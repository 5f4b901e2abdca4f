"""Layout pictures of the drawn cells."""
import argparse
import os
import struct
import zlib

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def write_indexed(pixels, png):
    """Write the picture as an 8-bit palette PNG, about a third of the RGB file for a layout."""
    width, height = pixels.width(), pixels.height()
    palette = {}
    rows = bytearray()
    for y in range(height):
        rows.append(0)
        for x in range(width):
            index = palette.setdefault(pixels.pixel(x, y) & 0xFFFFFF, len(palette))
            if index > 255:
                raise SystemExit(f"plot: {png} needs more than 256 colours, so no palette fits")
            rows.append(index)

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))

    header = struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)
    colours = b"".join(struct.pack(">I", colour)[1:] for colour in palette)
    with open(png, "wb") as out:
        out.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"PLTE", colours)
                  + chunk(b"IDAT", zlib.compress(bytes(rows), 9)) + chunk(b"IEND", b""))
    return len(palette)


def main():
    parser = argparse.ArgumentParser(prog="plot.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000, help="picture width in pixels")
    parser.add_argument("--indexed", action="store_true", help="write an 8-bit palette PNG")
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        raise SystemExit(f"plot: no layout {args.gds}")

    # Draw every level with the kit's colours
    view = pya.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    width = args.width
    height = max(200, int(width * box.height() / box.width()))
    if args.indexed:
        colours = write_indexed(view.get_pixels_with_options(width, height, 0, 0, 0, box), args.png)
        print(f"plot: wrote {args.png} ({width} x {height}, {colours} colours)")
    else:
        view.save_image_with_options(args.png, width, height, 0, 0, 0, box, False)
        print(f"plot: wrote {args.png} ({width} x {height})")


if __name__ == "__main__":
    main()
