import argparse
import pathlib
import struct
import zlib

import gdstk
import numpy

# drawing order and colour of each layer, bottom first
STYLE = [
    ((64, 20), (0.55, 0.75, 0.95), 0.25),
    ((65, 20), (0.20, 0.70, 0.20), 0.55),
    ((65, 44), (0.45, 0.55, 0.20), 0.55),
    ((66, 20), (0.85, 0.15, 0.15), 0.65),
    ((66, 13), (0.95, 0.55, 0.10), 0.65),
    ((67, 20), (0.55, 0.35, 0.70), 0.30),
    ((68, 20), (0.15, 0.35, 0.85), 0.35),
    ((69, 20), (0.85, 0.45, 0.85), 0.35),
    ((70, 20), (0.20, 0.75, 0.75), 0.35),
    ((89, 44), (0.95, 0.85, 0.20), 0.45),
    ((71, 20), (0.60, 0.60, 0.60), 0.30),
]

# the core's cells in a row, the replica beside the driver
ORDER = ["ravdrive_driver", "ravdrive_replica", "ravdrive_fbamp", "ravdrive_lpf"]
GAP = 5.0


def load(folder):
    placed = []
    x = 0.0
    for name in ORDER:
        cell = gdstk.read_gds(pathlib.Path(folder) / f"{name}.gds").top_level()[0]
        (left, bottom), (right, top) = cell.bounding_box()
        placed.append((cell, x - left, -bottom))
        x += right - left + GAP
    return placed


def paint(placed, scale):
    boxes = []
    for cell, dx, dy in placed:
        for polygon in cell.get_polygons():
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append(((polygon.layer, polygon.datatype), x0 + dx, y0 + dy, x1 + dx, y1 + dy))
    width = max(box[3] for box in boxes)
    height = max(box[4] for box in boxes)
    columns, rows = int(width * scale) + 1, int(height * scale) + 1
    image = numpy.ones((rows, columns, 3))
    for layer, colour, alpha in STYLE:
        mask = numpy.zeros((rows, columns), dtype=bool)
        for key, x0, y0, x1, y1 in boxes:
            if key == layer:
                mask[rows - int(y1 * scale) - 1:rows - int(y0 * scale), int(x0 * scale):int(x1 * scale) + 1] = True
        image[mask] = (1 - alpha) * image[mask] + alpha * numpy.array(colour)
    return (image * 255).astype(numpy.uint8)


def write_png(path, image):
    rows, columns, _ = image.shape
    raw = b"".join(b"\x00" + image[row].tobytes() for row in range(rows))

    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)

    header = struct.pack(">IIBBBBB", columns, rows, 8, 2, 0, 0, 0)
    png = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b"")
    pathlib.Path(path).write_bytes(png)


def main():
    parser = argparse.ArgumentParser(description="plot the core's cells side by side")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--scale", type=float, default=6.0, help="pixels per um")
    arguments = parser.parse_args()
    write_png(arguments.out, paint(load(arguments.gds), arguments.scale))


if __name__ == "__main__":
    main()
