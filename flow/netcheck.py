# Connectivity check for cells with no devices (fill, tap), where the kit LVS has nothing to
# compare (it purges device-less circuits): every pin label must exist, and no two pins may
# share a net through Activ, Cont, Metal1..Metal3 and their vias.
#   klayout -zz -r flow/netcheck.py -rd gds=X.gds -rd top=CELL -rd pins="VDD VSS"
import pya, sys
ly = pya.Layout()
ly.read(gds)
tc = ly.cell(top)
if tc is None:
    print("netcheck: no cell %s" % top); sys.exit(2)
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, tc, []))
def L(l, d):
    li = ly.find_layer(l, d)
    return li if li is not None else ly.layer(l, d)
stack = [("activ", (1, 0), []), ("cont", (6, 0), []), ("m1", (8, 0), [(8, 25), (8, 2)]),
         ("v1", (19, 0), []), ("m2", (10, 0), [(10, 25), (10, 2)]), ("v2", (29, 0), []),
         ("m3", (30, 0), [(30, 25), (30, 2)])]
layers = []
for name, ld, texts in stack:
    ml = l2n.make_layer(L(*ld), name)
    l2n.connect(ml)
    for t in texts:
        tl = l2n.make_text_layer(L(*t), name + "_t%d" % t[1])
        l2n.connect(ml, tl)
    if layers:
        l2n.connect(layers[-1], ml)
    layers.append(ml)
l2n.extract_netlist()
nets = {}
for c in l2n.netlist().each_circuit():
    for n in c.each_net():
        for nm in n.expanded_name().split(","):
            nets.setdefault(nm, set()).add(id(n))
bad = 0
want = pins.split()
for p in want:
    if p not in nets:
        print("netcheck: %s pin %s has no labelled shape" % (top, p)); bad += 1
for i, a in enumerate(want):
    for b in want[i + 1:]:
        if a in nets and b in nets and nets[a] & nets[b]:
            print("netcheck: %s pins %s and %s are shorted" % (top, a, b)); bad += 1
print("netcheck: %s %s" % (top, "clean" if not bad else "%d problems" % bad))
sys.exit(1 if bad else 0)
