# Row template check (template v2, tcl/row.tcl) on a row cell's GDS:
#   - Metal1 rails 0.48 um wide over the whole width: VSS covering y -0.24..0.24 and VDD
#     5.04 -/+ 0.24 from x 0 to W, and no Metal1 below -0.24 or above 5.28 (height 5.04)
#   - width W (the VSS rail's extent from x = 0) a whole number of 0.48 um sites
#   - NWell edge at y = 2.52: every NWell starts there and covers the cell's top half
#   - every signal pin (a pin shape on Metal1 pin 8/2 with its label, not a rail or VPW)
#     is a vertical centred on the 0.48 um pin grid (x = 0.24 + k * 0.48)
# Prints one line per problem; exit 1 if any.
#   klayout -zz -r flow/templatecheck.py -rd gds=X.gds -rd top=CELL
import pya, sys
H, SITE, RAIL, NW = 5.04, 0.48, 0.48, 2.52
ly = pya.Layout()
ly.read(gds)
tc = ly.cell(top)
if tc is None:
    print("templatecheck: no cell %s" % top); sys.exit(2)
dbu = ly.dbu
def um(v): return int(round(v / dbu))
def R(l, d):
    li = ly.find_layer(l, d)
    return pya.Region(tc.begin_shapes_rec(li)).merged() if li is not None else pya.Region()
bad = []
m1 = R(8, 0)
if m1.is_empty():
    print("templatecheck: %s has no Metal1" % top); sys.exit(1)
# width: the Metal1 along the VSS rail's centre line, from x = 0
line = m1 & pya.Region(pya.Box(m1.bbox().left, -1, m1.bbox().right, 1))
lb = line.bbox()
W = (lb.right - lb.left) * dbu
if lb.left != 0:
    bad.append("VSS rail does not start at x = 0 (%.3f)" % (lb.left * dbu))
if abs(W / SITE - round(W / SITE)) > 1e-6 or W <= 0:
    bad.append("width %.3f is not a whole number of %.2f um sites" % (W, SITE))
Wd = lb.right
for name, yc in (("VSS", 0.0), ("VDD", H)):
    need = pya.Region(pya.Box(0, um(yc - RAIL / 2), Wd, um(yc + RAIL / 2)))
    miss = need - m1
    if not miss.is_empty():
        b = miss.bbox()
        bad.append("%s rail narrower than %.2f um (not covered: %.3f..%.3f um in y)" % (name, RAIL, b.bottom * dbu, b.top * dbu))
bb = m1.bbox()
if bb.bottom != um(-RAIL / 2) or bb.top != um(H + RAIL / 2):
    bad.append("height: Metal1 spans %.3f..%.3f, not the rails' %.2f..%.2f (5.04 um between rail centres)" % (bb.bottom * dbu, bb.top * dbu, -RAIL / 2, H + RAIL / 2))
nw = R(31, 0)
if nw.is_empty():
    bad.append("no NWell")
else:
    for p in nw.each():
        if p.bbox().bottom != um(NW):
            bad.append("NWell edge at y %.3f, not %.2f" % (p.bbox().bottom * dbu, NW))
    miss = pya.Region(pya.Box(0, um(NW), Wd, um(H))) - nw
    if not miss.is_empty():
        b = miss.bbox()
        bad.append("NWell does not cover the top half from y %.2f (gap near %.3f, %.3f)" % (NW, b.center().x * dbu, b.center().y * dbu))
# pins: Metal1 pin shapes (8/2) and the top cell's labels (8/25)
pins = {}
lt = ly.find_layer(8, 25)
if lt is not None:
    # the cell's own labels (the generated devices inside carry terminal labels of their own)
    for s in tc.shapes(lt).each():
        if s.is_text():
            pins.setdefault(s.text.string, []).append(pya.Point(s.text.x, s.text.y))
pp = R(8, 2)
for name, pts in sorted(pins.items()):
    if name in ("VDD", "VSS", "VPW"):
        continue
    shapes = [p for p in pp.each() if any(p.inside(q) or p.bbox().contains(q) for q in pts)]
    if not shapes:
        bad.append("pin %s: no Metal1 pin shape under its label" % name); continue
    for p in shapes:
        b = p.bbox()
        xc = (b.left + b.right) / 2.0 * dbu
        k = (xc - SITE / 2) / SITE
        if abs(k - round(k)) > 0.01 / SITE:
            bad.append("pin %s at x %.3f is off the %.2f um grid (x = 0.24 + k * 0.48)" % (name, xc, SITE))
for b in bad:
    print("templatecheck: %s %s" % (top, b))
print("templatecheck: %s %s" % (top, "template ok (W %.2f um, %d sites)" % (W, round(W / SITE)) if not bad else "%d problems" % len(bad)))
sys.exit(1 if bad else 0)
