# Well and substrate nets of a placed block of row cells, for its CDL (flow/pnr/v2cdl.tcl).
# In the merged layout the row cells' tap rings abut and overlap (the ring edge segments are
# shared by neighbours, the rail tap rows by flipped rows), so the kit LVS extracts them as
# tap devices of the block, not of the cells: one ntap1 (VDD to the NWell) per NWell region,
# one ptap1 (VSS to the substrate) for all rail tap rows (parallel taps are combined). The
# NWell of a row pair is one region (the cells' NWells overlap); the substrate is one net.
# This writes, from the DEF placement and the row template (tcl/row.tcl, template v2):
#   inst NAME MASTER NWNET      every row-cell instance (fillers and taps too) and its NWell net
#   dev LINE                    the block-level tap devices (A, P of the union of the rings)
#   sub NET                     the substrate net (the cells' VPW)
#   klayout -zz -r flow/pnr/wells.py -rd def=X.def -rd lef=sapix_row.lef -rd out=X.wells
#        [-rd sub=NET]  substrate net name (default SUB; VSS when other taps of the block tie
#                       the substrate to VSS, as the link blocks' guard rings do)
import pya, re, sys
H = 5.04
# template v2 shapes in cell coordinates (W = cell width), um
def nwell(W):  return [(-0.37, 2.52, W + 0.37, H + 0.40)]
def ntap(W):   return [(-0.13, 2.78, W + 0.13, H + 0.15)], [(0.13, 3.04, W - 0.13, H - 0.30)]
def ptap(W):   return [(-0.15, -0.15, W + 0.15, 0.30)]
sizes = {}
for m in re.finditer(r"MACRO\s+(\S+)(.*?)END\s+\1\b", open(lef).read(), re.S):
    s = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", m.group(2))
    if s and re.search(r"\bSITE\s+sapix_site\b", m.group(2)):
        sizes[m.group(1)] = float(s.group(1))
txt = open(globals()["def"]).read()
u = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", txt)
unit = float(u.group(1)) if u else 1000.0
comp = re.search(r"\nCOMPONENTS\s+\d+\s*;(.*?)\nEND\s+COMPONENTS", txt, re.S).group(1)
dbu = 0.001
def box(r, x0, y0, W, orient):
    x1, y1, x2, y2 = r
    if orient in ("FS", "S"):          # mirrored about the row's centre line
        y1, y2 = H - y2, H - y1
    if orient in ("FN", "S"):          # mirrored in x (the shapes are symmetric, kept exact)
        x1, x2 = W - x2, W - x1
    return pya.Box(int(round((x0 + x1) / dbu)), int(round((y0 + y1) / dbu)),
                   int(round((x0 + x2) / dbu)), int(round((y0 + y2) / dbu)))
insts = []
for c in re.split(r";", comp):
    m = re.search(r"-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", c, re.S)
    if not m or m.group(2) not in sizes:
        continue
    insts.append((m.group(1), m.group(2), int(m.group(3)) / unit, int(m.group(4)) / unit, m.group(5)))
nw = pya.Region()
for name, master, x, y, o in insts:
    for r in nwell(sizes[master]):
        nw.insert(box(r, x, y, sizes[master], o))
nw.merge()
regions = list(nw.each())
outfile = globals()["out"]
ring = {}
ptaps = pya.Region()
lines = []
for name, master, x, y, o in insts:
    W = sizes[master]
    b = box(nwell(W)[0], x, y, W, o)
    k = [i for i, p in enumerate(regions) if p.bbox().contains(b.center())]
    if not k:
        print("wells: %s outside every NWell region" % name); sys.exit(2)
    k = k[0]
    outer, hole = ntap(W)
    rr = pya.Region(box(outer[0], x, y, W, o)) - pya.Region(box(hole[0], x, y, W, o))
    ring.setdefault(k, pya.Region())
    ring[k] += rr
    for r in ptap(W):
        ptaps.insert(box(r, x, y, W, o))
    lines.append("inst %s %s nw%d" % (name, master, k))
sub = globals().get("sub", "SUB")
lines.append("sub %s" % sub)
def ap(reg):
    reg = reg.merged()
    return reg.area() * dbu * dbu, reg.perimeter() * dbu
for k in sorted(ring):
    a, p = ap(ring[k])
    lines.append("dev RNT%d VDD nw%d ntap1 A=%.6fe-12 P=%.6fe-6" % (k, k, a, p))
# a substrate tied to VSS by other taps of the block (the link blocks' plain ptap guard
# rings): the ptap1s are shorted and the kit LVS drops them; so does this netlist
if not ptaps.is_empty() and sub != "VSS":
    a, p = ap(ptaps)
    lines.append("dev RPT0 VSS %s ptap1 A=%.6fe-12 P=%.6fe-6" % (sub, a, p))
open(outfile, "w").write("\n".join(lines) + "\n")
print("wells: %d row-cell instances, %d NWell regions, substrate %s" % (len(insts), len(regions), sub))
