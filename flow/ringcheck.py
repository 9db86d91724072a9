# Guard-ring check for row cells: every NMOS active area must lie inside a hole of one
# closed ptap ring (p+ Activ outside NWell), and every PMOS active area inside a hole of a
# closed ntap ring (n+ Activ inside NWell). A gap in a ring removes the hole.
#   klayout -zz -r flow/ringcheck.py -rd gds=X.gds -rd top=CELL
import pya, sys
ly = pya.Layout()
ly.read(gds)
tc = ly.cell(top)
if tc is None:
    print("ringcheck: no cell %s" % top); sys.exit(2)
def R(l, d):
    li = ly.find_layer(l, d)
    return pya.Region(tc.begin_shapes_rec(li)) if li is not None else pya.Region()
activ, psd, nwell, poly = R(1, 0), R(14, 0), R(31, 0), R(5, 0)
ptap = (activ & psd) - nwell
ntap = (activ & nwell) - psd
# device active: the diffusion of transistors (Activ crossed by GatPoly)
gates = activ & poly
nact = (activ - psd - nwell).interacting(gates)
pact = (activ & psd & nwell).interacting(gates)
def holes(ring):
    return ring.merged().holes()
bad = 0
for name, dev, ring in (("NMOS", nact, ptap), ("PMOS", pact, ntap)):
    if dev.is_empty():
        continue
    if ring.is_empty():
        print("ringcheck: %s has %s but no ring" % (top, name)); bad += 1; continue
    outside = dev - holes(ring)
    if not outside.is_empty():
        b = outside.bbox()
        print("ringcheck: %s %s active not enclosed by a closed ring near (%.2f, %.2f)" % (top, name, b.center().x * ly.dbu, b.center().y * ly.dbu))
        bad += 1
if ptap.is_empty() or ntap.is_empty():
    print("ringcheck: %s lacks a %s ring" % (top, "ptap" if ptap.is_empty() else "ntap")); bad += 1
print("ringcheck: %s %s" % (top, "closed rings" if not bad else "%d problems" % bad))
sys.exit(1 if bad else 0)
