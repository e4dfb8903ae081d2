"""Add EXTBlock (111/0) over every rppd in a GDS, which Magic writes without it."""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    for cell in resistors:
        if psd is None or cell.shapes(psd).is_empty():
            raise SystemExit(f"{cell.name} has no pSD to cover")
        cell.shapes(extblock).insert(cell.bbox_per_layer(psd))
    layout.write(path)
    return len(resistors)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py GDS")
    print(f"EXTBlock over {add_extblock(sys.argv[1])} rppd cells")
