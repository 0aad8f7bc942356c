# Add EXTBlock to rppd resistors in a Magic GDS
#
# Magic writes rppd without EXTBlock (111/0), and without it neither the kit's
# decks nor a GDS read back into Magic see a resistor. Cover each rppd cell's
# pSD area with EXTBlock, which holds the body and both contact heads.

import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(14, 0)
    extblock = layout.layer(111, 0)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.shapes(psd)).merged()
        if region.is_empty():
            sys.exit(f"extblock: {cell.name} has no pSD")
        cell.shapes(extblock).insert(region)
        count += 1
    layout.write(path)
    print(f"extblock: {count} rppd cells in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
