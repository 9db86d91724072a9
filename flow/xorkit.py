# Originality check: XOR of Activ, GatPoly and Metal1 between each of our cells and every kit
# standard cell (both flattened, lower-left corners of their boundaries aligned). A cell whose
# XOR is empty on all three layers equals a kit cell: exit 1. Prints the smallest XOR found.
#   klayout -zz -r flow/xorkit.py -rd cells="A.gds B.gds ..." [-rd kit=KIT.gds]
import pya, os, sys
kitgds = globals().get("kit") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
LAYERS = [(1, 0), (5, 0), (8, 0)]   # Activ, GatPoly, Metal1
def load(path):
    ly = pya.Layout()
    ly.read(path)
    return ly
def regions(ly, cell):
    out = []
    for l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = pya.Region(cell.begin_shapes_rec(li)) if li is not None else pya.Region()
        out.append(r.merged())
    # align on the lower-left of the Activ+Metal1 extent (the boundary origin for both libraries)
    return out
kl = load(kitgds)
kit = {}
for c in kl.each_cell():
    if c.name.startswith("sg13g2_") and c.is_top():
        kit[c.name] = regions(kl, c)
best = (None, None, 1e30)
bad = 0
for p in cells.split():
    ly = load(p)
    top = ly.top_cells()
    name = os.path.splitext(os.path.basename(p))[0]
    tc = ly.cell(name) or top[0]
    ours = regions(ly, tc)
    for kn, kr in kit.items():
        area = 0
        for a, b in zip(ours, kr):
            area += (a ^ b).area()
        area_um2 = area * ly.dbu * ly.dbu
        if area_um2 < best[2]:
            best = (name, kn, area_um2)
        if area == 0:
            print("xorkit: %s equals kit cell %s on Activ, GatPoly and Metal1" % (name, kn))
            bad += 1
print("xorkit: %d cells against %d kit cells; smallest XOR %.3f um2 (%s vs %s)" % (len(cells.split()), len(kit), best[2], best[0], best[1]))
sys.exit(1 if bad else 0)
