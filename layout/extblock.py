"""Adds EXTBlock (111/0) over the rppd resistors that Magic writes without it."""
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd_")]
    for cell in resistors:
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            sys.exit(f"{path}: resistor cell {cell.name} has no pSD to cover")
        cell.shapes(extblock).insert(region)
    layout.write(path)
    print(f"{path}: EXTBlock added to {len(resistors)} resistor cells")


if __name__ == "__main__":
    main(sys.argv[1])
