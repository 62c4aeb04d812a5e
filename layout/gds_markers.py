"""Add the EXTBlock marker that Magic's GDS leaves off rppd.

Each rppd cell that Magic wrote (named rppd_*) gets EXTBlock over its body
(PolyRes, as the kit's PCell draws it) and its GatPoly heads, grown by 0.18 um,
the kit's least enclosure. Magic's pSD also covers the generator's guard ring,
whose contacts must stay outside EXTBlock, so pSD is not copied. rhigh would
need nSD identical to its pSD as well. The core has none, so an rhigh cell is
refused rather than marked untested.
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_NM = 180


def mark(source, target):
    layout = db.Layout()
    layout.read(source)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise SystemExit(f"{source}: database unit {layout.dbu} um, expected 0.001")
    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind == "rhigh":
            raise SystemExit(f"{cell.name}: rhigh is not marked by this step")
        if kind != "rppd":
            continue
        body = db.Region(cell.shapes(polyres))
        heads = db.Region(cell.shapes(poly))
        if body.is_empty() or heads.is_empty():
            raise SystemExit(f"{cell.name}: no PolyRes body or no poly heads to mark")
        cell.shapes(extblock).insert((body + heads).merged().sized(ENCLOSURE_NM))
        count += 1
    layout.write(target)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: gds_markers.py SOURCE.gds TARGET.gds")
    print(f"rppd cells marked: {mark(sys.argv[1], sys.argv[2])}")
