import argparse
import struct
import sys
import zlib
from pathlib import Path

import gdstk
import numpy

from layout.kit import LAYERS, DRAWING
from layout.rules import InputError, load

WIDTH = 1200  # px
ALPHA = 0.55
INK = (40, 40, 40)
PAPER = (255, 255, 255)

# drawing order and colour
SHOWN = [
    ("NWell", (225, 205, 150)), ("Activ", (60, 170, 60)), ("GatPoly", (210, 50, 40)),
    ("PolyRes", (240, 140, 40)), ("Metal1", (50, 90, 220)), ("Metal2", (150, 70, 200)),
    ("Metal3", (20, 170, 190)), ("Metal4", (200, 170, 20)), ("Metal5", (230, 90, 150)),
    ("MIM", (120, 120, 120)), ("TopMetal1", (90, 60, 30)), ("TopMetal2", (30, 110, 80)),
]


# RASTER
def fill(mask, polygon, scale, left, top):
    points = (polygon.points - (left, top)) * (scale, -scale)
    xs, ys = points[:, 0], points[:, 1]
    if len(points) == 4 and len(set(xs.round(6))) == 2 and len(set(ys.round(6))) == 2:
        # Rectangles mark every pixel they touch, so that sub-pixel lines stay visible.
        column0, column1 = int(numpy.floor(xs.min())), int(numpy.ceil(xs.max()))
        row0, row1 = int(numpy.floor(ys.min())), int(numpy.ceil(ys.max()))
        mask[max(row0, 0):max(row1, row0 + 1), max(column0, 0):max(column1, column0 + 1)] = True
        return
    following = numpy.roll(points, -1, axis=0)
    for row in range(max(int(ys.min()), 0), min(int(numpy.ceil(ys.max())) + 1, mask.shape[0])):
        centre = row + 0.5
        crossing = (ys <= centre) != (following[:, 1] <= centre)
        if not crossing.any():
            continue
        start, end = points[crossing], following[crossing]
        cuts = numpy.sort(start[:, 0] + (centre - start[:, 1]) * (end[:, 0] - start[:, 0])
                          / (end[:, 1] - start[:, 1]))
        for low, high in zip(cuts[0::2], cuts[1::2]):
            mask[row, max(int(numpy.ceil(low - 0.5)), 0):max(int(numpy.ceil(high - 0.5)), 0)] = True


def write_png(path, image):
    height, width, _ = image.shape
    raw = b"".join(b"\x00" + row.tobytes() for row in image)

    def chunk(tag, data):
        return struct.pack(">I", len(data)) + tag + data + struct.pack(">I", zlib.crc32(tag + data))

    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header)
                     + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


# SCENE
def shelves(sizes, limit, gap):
    # Cells left to right, a new shelf whenever the next one would pass the limit.
    rows, row, width = [], [], 0.0
    for index, (cell_width, _) in enumerate(sizes):
        if row and width + gap + cell_width > limit:
            rows.append(row)
            row, width = [], 0.0
        width += (gap if row else 0.0) + cell_width
        row.append(index)
    return rows + [row]


def scene(cells):
    boxes = [cell.bounding_box() for cell in cells]
    drawn = [(right - left, upper - bottom) for (left, bottom), (right, upper) in boxes]
    widest = max(width for width, _ in drawn)
    span = max(widest, sum(width for width, _ in drawn) / 3)
    margin, text = 0.03 * span, 0.018 * span
    captions = [f"{cell.name}  {width:.1f} x {height:.1f} um" for cell, (width, height) in zip(cells, drawn)]
    caption_widths = [max(polygon.bounding_box()[1][0] for polygon in gdstk.text(caption, text, (0, 0)))
                      for caption in captions]
    sizes = [(max(width, caption), height) for (width, height), caption in zip(drawn, caption_widths)]
    layers = {name: [] for name, _ in SHOWN}
    ink = []
    top = 0.0
    for row in shelves(sizes, span, margin):
        x = margin
        height = max(sizes[index][1] for index in row)
        for index in row:
            cell = cells[index]
            (left, bottom), (right, upper) = boxes[index]
            ink += gdstk.text(captions[index], text, (x, top - margin - text))
            shift = (x - left, top - 1.6 * margin - text - upper)
            for name, _ in SHOWN:
                for polygon in cell.get_polygons(layer=LAYERS[name], datatype=DRAWING):
                    layers[name].append(polygon.translate(*shift))
            x += sizes[index][0] + margin
        top -= 1.6 * margin + text + height

    # legend
    x, row = margin, top - 0.8 * margin - text
    for name, _ in SHOWN:
        label = gdstk.text(name, 0.8 * text, (0, 0))
        length = 1.4 * text + max(polygon.bounding_box()[1][0] for polygon in label)
        if x + length > span + margin:
            x, row = margin, row - 1.8 * text
        layers[name].append(gdstk.rectangle((x, row), (x + text, row + text)))
        ink += [polygon.translate(x + 1.4 * text, row + 0.1 * text) for polygon in label]
        x += length + 1.5 * text
    bottom = row - margin
    return layers, ink, (0.0, bottom, span + 2 * margin, 0.0)


def render(cells):
    layers, ink, (left, bottom, right, top) = scene(cells)
    scale = WIDTH / (right - left)
    height = int(numpy.ceil((top - bottom) * scale))
    image = numpy.empty((height, WIDTH, 3), dtype=numpy.float32)
    image[:] = PAPER
    colours = dict(SHOWN)
    for name, shapes in list(layers.items()) + [("ink", ink)]:
        mask = numpy.zeros((height, WIDTH), dtype=bool)
        for polygon in shapes:
            fill(mask, polygon, scale, left, top)
        colour, alpha = (INK, 1.0) if name == "ink" else (colours[name], ALPHA)
        image[mask] = image[mask] * (1 - alpha) + numpy.array(colour) * alpha
    return image.round().astype(numpy.uint8)


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m layout.plot",
        description="Draw GDS cells side by side on shelves, with their names and a layer legend, "
                    "into a PNG about 1200 px wide.")
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    parser.add_argument("-o", "--out", default="doc/layout.png",
                        help="PNG file (default doc/layout.png)")
    arguments = parser.parse_args()

    cells = []
    for path in arguments.gds:
        try:
            cell = load(path)
        except InputError as error:
            print(f"plot: {path}: {error}", file=sys.stderr)
            return 2
        if cell.bounding_box() is None:
            print(f"plot: {path}: cell {cell.name} is empty", file=sys.stderr)
            return 2
        cells.append(cell)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_png(out, render(cells))
    print(f"plot: wrote {out} ({out.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
