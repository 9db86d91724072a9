# Abutment array for the kit DRC: every row cell beside every other, in rows alternately
# flipped about the x axis (sharing rails), with every second instance mirrored in x.
#   klayout -zz -r flow/abut.py -rd cells="A.gds B.gds ..." -rd out=ARRAY.gds
# Row k (cell Ck): Ck C1 Ck C2 ... Ck Cn, so each cell sits beside every cell on both sides.
import pya, os, re
H = 5.04
paths = cells.split()
ly = pya.Layout()
names = []
for p in paths:
    ly.read(p)
    names.append(os.path.splitext(os.path.basename(p))[0])
size = {}
for p, n in zip(paths, names):
    lef = p[:-4] + ".lef"
    m = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", open(lef).read())
    size[n] = float(m.group(1))
top = ly.create_cell("sapix_abut")
dbu = ly.dbu
y = 0.0
for k, a in enumerate(names):
    seq = []
    for b in names:
        seq += [a, b]
    x = 0.0
    flip = (k % 2 == 1)
    for i, n in enumerate(seq):
        w = size[n]
        mirror = (i % 2 == 1)
        # orientation: N / FN in even rows, FS / S in odd rows (flipped rows share the rail)
        if not flip and not mirror:
            t = pya.DCplxTrans(1, 0, False, x, y)
        elif not flip and mirror:
            t = pya.DCplxTrans(1, 180, True, x + w, y)        # FN: mirror about y
        elif flip and not mirror:
            t = pya.DCplxTrans(1, 0, True, x, y + H)          # FS: mirror about x
        else:
            t = pya.DCplxTrans(1, 180, False, x + w, y + H)   # S: rotate 180
        top.insert(pya.DCellInstArray(ly.cell(n).cell_index(), t))
        x += w
    y += H
ly.write(out)
print("abutment array: %d rows, %d instances -> %s" % (len(names), 2 * len(names) ** 2, out))
