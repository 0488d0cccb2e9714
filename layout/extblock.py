# Adds EXTBlock (111/0) over every rppd body and its contact heads, which Magic leaves out
# of the GDS that it writes. Run as: klayout -zz -r layout/extblock.py -rd gds=FILE
import pya

layout = pya.Layout()
layout.read(gds)
polyres = layout.layer(128, 0)
gatpoly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    body = pya.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    heads = pya.Region(cell.shapes(gatpoly)).interacting(body.sized(5))
    cell.shapes(extblock).insert((body + heads).merged().sized(180))
    count += 1
layout.write(gds)
print("extblock: %d resistor cells in %s" % (count, gds))
