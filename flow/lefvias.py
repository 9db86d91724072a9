# Add the cell's Via1/Via2 cuts to its LEF as obstructions (Magic's LEF writer leaves cut
# layers out, and the router then placed its own Via1 too close to a cell's, V1.b).
#   klayout -zz -r flow/lefvias.py -rd gds=X.gds -rd top=CELL -rd lef=X.lef
import pya, re
ly = pya.Layout()
ly.read(gds)
tc = ly.cell(top)
lines = []
for name, (l, d) in (("Via1", (19, 0)), ("Via2", (29, 0))):
    li = ly.find_layer(l, d)
    if li is None:
        continue
    reg = pya.Region(tc.begin_shapes_rec(li)).merged()
    rects = [p.bbox() for p in reg.each()]
    if not rects:
        continue
    lines.append("      LAYER %s ;" % name)
    for b in sorted(rects, key=lambda b: (b.left, b.bottom)):
        lines.append("        RECT %.3f %.3f %.3f %.3f ;" % (b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu))
txt = open(lef).read()
if lines:
    add = "\n".join(lines)
    if re.search(r"\n  OBS\n", txt):
        txt = re.sub(r"(\n  OBS\n)", r"\1" + add.replace("\\", "\\\\") + "\n", txt, count=1)
    else:
        txt = re.sub(r"(\nEND %s\n)" % re.escape(top), "\n  OBS\n" + add + "\n  END" + r"\1", txt, count=1)
    open(lef, "w").write(txt)
print("lefvias: %s %d cut obstructions" % (top, sum(1 for l in lines if "RECT" in l)))
