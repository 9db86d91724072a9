# SAPIX LEF-vs-layout check: every PORT RECT of every PIN in the LEF must lie inside the
# layout's drawn shapes on that layer, on a polygon that carries the pin's label.
#   klayout -zz -r flow/lefcheck.py -rd lef=X.lef -rd gds=X.gds -rd top=CELL
# Prints one line per problem and exits 1 if there is any.
import pya, re, sys
LAYERS = {"Metal1": (8, 0, 25), "Metal2": (10, 0, 25), "Metal3": (30, 0, 25), "Metal4": (50, 0, 25)}
ly = pya.Layout()
ly.read(gds)
tc = ly.cell(top)
if tc is None:
    print("lefcheck: no cell %s in %s" % (top, gds)); sys.exit(2)
txt = open(lef).read()
m = re.search(r"MACRO\s+%s\b(.*?)END\s+%s\b" % (re.escape(top), re.escape(top)), txt, re.S)
if not m:
    print("lefcheck: no MACRO %s in %s" % (top, lef)); sys.exit(2)
macro = m.group(1)
org = re.search(r"ORIGIN\s+(\S+)\s+(\S+)", macro)
ox, oy = (float(org.group(1)), float(org.group(2))) if org else (0.0, 0.0)
# connectivity: Metal1..Metal4 through Via1..Via3, net names from the text layers
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, tc, []))
conn = {}
prev = None
for name, via in (("Metal1", None), ("Metal2", (19, 0)), ("Metal3", (29, 0)), ("Metal4", (49, 0))):
    l, d, td = LAYERS[name]
    li = ly.find_layer(l, d)
    ml = l2n.make_layer(li if li is not None else ly.layer(l, d), name)
    conn[name] = ml
    for lt in (td, 2):
        lti = ly.find_layer(l, lt)
        if lti is not None:
            tl = l2n.make_text_layer(lti, name + "_t%d" % lt)
            l2n.connect(ml, tl)
    l2n.connect(ml)
    if via and prev is not None:
        vi = ly.find_layer(*via)
        if vi is not None:
            vl = l2n.make_layer(vi, "via_" + name)
            l2n.connect(vl)
            l2n.connect(prev, vl)
            l2n.connect(vl, ml)
    prev = ml
l2n.extract_netlist()
def net_of(layer, box):
    c = box.center()
    n = l2n.probe_net(conn[layer], pya.DPoint(c.x, c.y))
    return n.expanded_name() if n is not None else None

problems = 0
npins = 0
regions = {}
labels = {}
for name, (l, d, td) in LAYERS.items():
    li = ly.find_layer(l, d)
    regions[name] = pya.Region(tc.begin_shapes_rec(li)).merged() if li is not None else pya.Region()
    labs = []
    for lt in (td, d, 2):
        lti = ly.find_layer(l, lt)
        if lti is None:
            continue
        it = tc.begin_shapes_rec(lti)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                labs.append((t.string, pya.Point(t.x, t.y)))
            it.next()
    labels[name] = labs
for pm in re.finditer(r"PIN\s+(\S+)(.*?)END\s+\1\b", macro, re.S):
    pin, body = pm.group(1), pm.group(2)
    npins += 1
    layer = None
    nrect = 0
    for line in body.splitlines():
        lm = re.match(r"\s*LAYER\s+(\S+)", line)
        if lm:
            layer = lm.group(1)
        rm = re.match(r"\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", line)
        if rm and layer:
            nrect += 1
            x1, y1, x2, y2 = (float(v) for v in rm.groups())
            # Magic writes RECTs in the cell's own frame (ORIGIN shifts them on placement)
            box = pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(ly.dbu))
            if layer not in regions:
                print("lefcheck: %s pin %s on unknown layer %s" % (top, pin, layer)); problems += 1; continue
            outside = box - regions[layer]
            if not outside.is_empty():
                print("lefcheck: %s pin %s RECT %s %s %s %s on %s is not on a drawn shape" % (top, pin, x1, y1, x2, y2, layer))
                problems += 1
                continue
            nn = net_of(layer, pya.DBox(x1, y1, x2, y2))
            if nn is None or pin not in nn.split(","):
                print("lefcheck: %s pin %s RECT %s %s %s %s on %s is on net %s, not %s" % (top, pin, x1, y1, x2, y2, layer, nn, pin))
                problems += 1
    if nrect == 0:
        print("lefcheck: %s pin %s has no RECT" % (top, pin)); problems += 1
if npins == 0:
    print("lefcheck: %s has no PIN" % top); problems += 1
print("lefcheck: %s %d pins, %d problems" % (top, npins, problems))
sys.exit(1 if problems else 0)
