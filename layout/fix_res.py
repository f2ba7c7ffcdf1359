# Adds what Magic's GDS lacks on IHP poly resistors: EXTBlock (111/0) on rppd and rhigh, nSD (7/0) on rhigh, over
# the resistor's poly and its heads.  klayout -zz -r layout/fix_res.py -rd gds=IN.gds (rewritten in place)
import pya
ly = pya.Layout()
ly.read(gds)
poly, ext, nsd = ly.layer(5, 0), ly.layer(111, 0), ly.layer(7, 0)
for cell in ly.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rhigh", "rppd"):
        continue
    body = pya.Region(cell.shapes(poly)).bbox().enlarged(pya.Vector(200, 180))
    cell.shapes(ext).insert(body)
    if kind == "rhigh":
        cell.shapes(nsd).insert(body)
ly.write(gds)
