# Add the texts listed by sx::text (tcl/layout.tcl) to a cell's GDS: layers Magic's GDS writer
# has no label layer for (the kit LVS's TEXT 63/0 tap texts "well" and "sub!", NWell text 31/25).
#   klayout -zz -r flow/gdstext.py -rd gds=X.gds -rd top=CELL -rd texts=X.texts
import pya
ly = pya.Layout()
ly.read(gds)
tc = ly.cell(top)
n = 0
for line in open(texts):
    f = line.split()
    if len(f) != 5:
        continue
    l, d, t, x, y = int(f[0]), int(f[1]), f[2], float(f[3]), float(f[4])
    li = ly.layer(l, d)
    tc.shapes(li).insert(pya.Text(t, pya.Trans(int(round(x / ly.dbu)), int(round(y / ly.dbu)))))
    n += 1
ly.write(gds)
print("gdstext: %s %d texts" % (top, n))
