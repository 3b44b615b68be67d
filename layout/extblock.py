# ==============================================================================
# extblock.py                        EXTBlock on the rppd cells of a Magic GDS
# ==============================================================================
# Magic writes rppd without EXTBlock (111/0), so KLayout does not see the
# resistors. The kit's own cell draws EXTBlock on the pSD of the heads, and
# here it takes the whole pSD of each rppd cell, which meets the same
# enclosure of the poly.

import sys

import klayout.db as db

PSD      = (14, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if psd is None or cell.shapes(psd).is_empty():
            sys.exit(f"extblock: rppd cell {cell.name} has no pSD")
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)))
        count += 1
    if count == 0:
        sys.exit(f"extblock: no rppd cell in {source}")
    layout.write(target)
    print(f"extblock: EXTBlock added to {count} rppd cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
    main(sys.argv[1], sys.argv[2])
