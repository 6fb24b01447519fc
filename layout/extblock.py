"""Add the EXTBlock layer (111/0) over each rppd, which Magic leaves out of its GDS.

usage: python3 layout/extblock.py build/layout/BLOCK.gds
"""

import sys

import klayout.db as db

IMPLANT = (14, 0)
BLOCK = (111, 0)


def main():
    if len(sys.argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        sys.exit(2)
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    implant = layout.layer(*IMPLANT)
    block = layout.layer(*BLOCK)

    # cover each resistor cell once, so a second pass changes nothing
    covered = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd") or not cell.shapes(block).is_empty():
            continue
        region = db.Region(cell.shapes(implant)).merged()
        if region.is_empty():
            sys.exit(f"extblock: {path}: resistor cell {cell.name} has no implant shape")
        cell.shapes(block).insert(region)
        covered += 1
    layout.write(path)
    print(f"extblock: {path}: {covered} resistor cells covered", flush=True)


if __name__ == "__main__":
    main()
