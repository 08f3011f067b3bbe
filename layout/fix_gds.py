# ------------------------------------------------------------------------------
# fix_gds.py    Layer fixes for Magic's IHP SG13G2 GDS
# ------------------------------------------------------------------------------
import sys

import klayout.db as db

GATPOLY  = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d asks for 0.18 um of EXTBlock round the whole resistor poly
EXTBLOCK_MARGIN_UM = 0.18


def add_extblock(layout):
    gatpoly  = layout.layer(*GATPOLY)
    polyres  = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    margin   = int(round(EXTBLOCK_MARGIN_UM / layout.dbu))
    count    = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        poly = (db.Region(cell.shapes(gatpoly)) + bodies).merged()
        for resistor in poly.interacting(bodies).each():
            cell.shapes(extblock).insert(resistor.bbox().enlarged(margin, margin))
            count += 1
    return count


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: fix_gds.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(sys.argv[1])
    count = add_extblock(layout)
    layout.write(sys.argv[2])
    print(f"fix_gds: EXTBlock over {count} rppd bodies, counted once per cell")


if __name__ == "__main__":
    main()
