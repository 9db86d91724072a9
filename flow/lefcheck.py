# SAPIX LEF-vs-layout check: every PORT RECT of every PIN in the LEF must lie inside the
# layout's drawn shapes on that layer, on a polygon that carries the pin's label.
#   klayout -zz -r flow/lefcheck.py -rd lef=X.lef -rd gds=X.gds -rd top=CELL
# The macro box (ORIGIN, SIZE) is checked against the layout too (below).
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
    if nrect == 0 and re.search(r"\bSITE\s+\S+", macro) and not re.search(r"\bPORT\b", body):
        # a row cell's well pin (VNW): no Metal shape; the layout must name the NWell so
        # (a text on NWell's text layer 31/25 inside the NWell)
        nw = ly.find_layer(31, 0)
        nwr = pya.Region(tc.begin_shapes_rec(nw)) if nw is not None else pya.Region()
        ok = False
        lt = ly.find_layer(31, 25)
        if lt is not None:
            it = tc.begin_shapes_rec(lt)
            while not it.at_end():
                sh = it.shape()
                if sh.is_text() and sh.text.string == pin:
                    t = sh.text.transformed(it.trans())
                    if nwr.interacting(pya.Region(pya.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))).count():
                        ok = True
                it.next()
        if not ok:
            print("lefcheck: %s pin %s has no PORT and no NWell named %s" % (top, pin, pin)); problems += 1
    elif nrect == 0:
        print("lefcheck: %s pin %s has no RECT" % (top, pin)); problems += 1
if npins == 0:
    print("lefcheck: %s has no PIN" % top); problems += 1

# the macro box (ORIGIN, SIZE) against the layout. Row cells (a SITE): exactly the template
# boundary, i.e. from the left to the right end of the Metal1 rails and from the VSS rail's
# centre line to the VDD rail's (5.04 um). Link blocks: the extent of the drawn conductor and
# device layers (Activ, GatPoly, Cont, Metal1-5, vias, NWell), within 0.24 um (half a site)
# on every side: Magic's macro box counts a few layers beyond them.
sz = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", macro)
if not sz:
    print("lefcheck: %s has no SIZE" % top); problems += 1
else:
    W, H = float(sz.group(1)), float(sz.group(2))
    lbox = pya.DBox(-ox, -oy, -ox + W, -oy + H)
    if re.search(r"\bSITE\s+\S+", macro):
        m1 = regions["Metal1"]
        bb = m1.bbox().to_dtype(ly.dbu)
        # left and right: the ends of the bottom rail (the body pin VPW's pads at the edges
        # reach 0.15 beyond them)
        rail = (m1 & pya.Region(pya.DBox(bb.left, bb.bottom, bb.right, bb.bottom + 0.01).to_itype(ly.dbu))).bbox().to_dtype(ly.dbu)
        bb = pya.DBox(rail.left, bb.bottom, rail.right, bb.top)
        # a rail: the band of Metal1 covering the cell's whole width at its bottom (top) edge;
        # its centre line is the boundary
        def covered(y):
            line = pya.Region(pya.DBox(bb.left, y, bb.right, y + ly.dbu).to_itype(ly.dbu))
            return (line - m1).is_empty()
        def band(y0, step):
            y = y0
            while covered(y + (step if step < 0 else 0)) and abs(y - y0) < 2.0:
                y += step
            return y
        if not covered(bb.bottom) or not covered(bb.top - ly.dbu):
            print("lefcheck: %s: no full-width Metal1 rails at the bottom and top" % top); problems += 1
        else:
            lo = (bb.bottom + band(bb.bottom, 0.005)) / 2.0
            hi = (bb.top + band(bb.top, -0.005)) / 2.0
            want = pya.DBox(bb.left, lo, bb.right, hi)
            if max(abs(lbox.left - want.left), abs(lbox.right - want.right), abs(lbox.bottom - want.bottom), abs(lbox.top - want.top)) > 0.006:
                print("lefcheck: %s macro box %s is not the template boundary %s (rails)" % (top, lbox, want)); problems += 1
    else:
        ext = pya.Region()
        for (l, d) in ((1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (31, 0)):
            li = ly.find_layer(l, d)
            if li is not None:
                ext += pya.Region(tc.begin_shapes_rec(li))
        eb = ext.bbox().to_dtype(ly.dbu)
        full = pya.Region()
        for li in ly.layer_indexes():
            full += pya.Region(tc.begin_shapes_rec(li))
        fb = full.bbox().to_dtype(ly.dbu)
        tol = 0.24
        if eb.left < lbox.left - 0.001 or eb.bottom < lbox.bottom - 0.001 or eb.right > lbox.right + 0.001 or eb.top > lbox.top + 0.001:
            print("lefcheck: %s macro box %s does not hold the drawn extent %s" % (top, lbox, eb)); problems += 1
        elif max(abs(lbox.left - fb.left), abs(lbox.right - fb.right), abs(lbox.bottom - fb.bottom), abs(lbox.top - fb.top)) > tol:
            print("lefcheck: %s macro box %s differs from the layout's extent %s by more than %.2f um" % (top, lbox, fb, tol)); problems += 1

print("lefcheck: %s %d pins, %d problems" % (top, npins, problems))
sys.exit(1 if problems else 0)
