"""Add the nSD and EXTBlock layers that Magic leaves out of rhigh cells in its GDS."""
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    fixed = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            sys.exit(f"{path}: rhigh cell {cell.name} has no pSD to copy")
        cell.shapes(layout.layer(*NSD)).insert(region)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(region)
        fixed += 1
    if fixed == 0:
        sys.exit(f"{path}: no rhigh cell found")
    layout.write(path)
    print(f"{path}: nSD and EXTBlock added to {fixed} rhigh cells")


if __name__ == "__main__":
    main(sys.argv[1])
