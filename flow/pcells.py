# SAPIX: make device cells from the IHP SG13G2 kit PCell library (SG13_dev).
#
# Usage (KLayout batch):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r flow/pcells.py -rd spec=SPECFILE -rd out=OUT.gds [-rd prefix=sapix_dev_]
#
# Writes OUT.gds (one top-level cell per device, flattened, named PREFIX+NAME) and
# OUT.info (next to it, OUT.gds -> OUT.info) with bbox and terminal rectangles.
#
# Spec format: one device per line, '#' starts a comment, blank lines ignored:
#   NAME  PCELL  [key=value ...]
# e.g.
#   q1  npn13G2  Nx=1
#   r1  rppd     w=0.5u l=5u
# NAME: [A-Za-z0-9_]+ ; the cell is PREFIX+NAME (default prefix "sapix_dev_"), so no cell
#   is named like a device.
# PCELL: a PCell of library SG13_dev (npn13G2, rppd, ...). key=value pairs are PCell
#   parameters, passed as strings (converted to int/float only if the PCell declares that
#   type, e.g. npn13G2 Nx). Unknown keys are an error.
# Extra (non-PCell) keys:
#   tap=1   (npn13G2/npn13G2L/npn13G2V only, default 0): the PCell draws a p+ Activ ring
#           round the transistor but no contacts/metal on it.  tap=1 adds a row of Cont and
#           a Metal1 bar on the BOTTOM side of that ring only (terminal "S" = substrate), so
#           the ring is tied to a net while C/B stay reachable on Metal1 over the other sides.
#
# Info format (units um, cell's own coordinates, origin = PCell origin):
#   cell <cellname> <pcell> <key=value ...as given>
#   bbox <x1> <y1> <x2> <y2>
#   term <name> <layer> <x1> <y1> <x2> <y2>     (one line per conductor rectangle)
#   end
# Terminal rectangles are the DRAWN metal (Metal1 8/0, Metal2 10/0) shapes that carry the
# PCell's pin shapes (layer/2); names come from the PCell's TEXT (63/0) label inside the pin.
# Unlabelled pins: rppd (b=0, one segment) -> PLUS = lower end, MINUS = upper end (as in the
# kit PCell source, rppd_code.py); otherwise T1, T2... ordered by y then x.
# A Metal1 shape with no pin of its own that lies under a Metal2 pin (npn13G2 emitter pad)
# is reported under that pin's name on Metal1 as well.
# Only the terminal names/layers are reported; no labels are added to the cells.

import re
import sys
import pya

spec_path = globals().get("spec")
out_path = globals().get("out")
prefix = globals().get("prefix", "sapix_dev_")
if not spec_path or not out_path:
    sys.stderr.write("usage: klayout -zz -r pcells.py -rd spec=SPEC -rd out=OUT.gds\n")
    sys.exit(2)
info_path = re.sub(r"\.gds$", "", out_path) + ".info"

LIB = "SG13_dev"
NPN = ("npn13G2", "npn13G2L", "npn13G2V")

ly = pya.Layout()
ly.technology_name = "sg13g2"
dbu = ly.dbu
lib = pya.Library.library_by_name(LIB, "sg13g2")
if lib is None:
    sys.stderr.write("library %s not found (is KLAYOUT_PATH set to the kit's klayout dir?)\n" % LIB)
    sys.exit(2)

L = {}
for nm, (l, d) in {"Activ": (1, 0), "Cont": (6, 0), "M1": (8, 0), "M1pin": (8, 2),
                   "M2": (10, 0), "M2pin": (10, 2), "TEXT": (63, 0)}.items():
    L[nm] = ly.layer(l, d)


def um(v):
    return "%.3f" % (v * dbu)


def parse_spec(path):
    devs = []
    for n, raw in enumerate(open(path), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        f = line.split()
        if len(f) < 2 or not re.match(r"^[A-Za-z0-9_]+$", f[0]):
            raise SystemExit("%s:%d: bad line: %s" % (path, n, raw.rstrip()))
        kv = {}
        for t in f[2:]:
            if "=" not in t:
                raise SystemExit("%s:%d: expected key=value, got %s" % (path, n, t))
            k, v = t.split("=", 1)
            kv[k] = v
        devs.append((f[0], f[1], kv))
    return devs


def pcell_params(pcname, kv):
    decl = lib.layout().pcell_declaration(pcname)
    if decl is None:
        raise SystemExit("no PCell %s in %s" % (pcname, LIB))
    decls = {p.name: p for p in decl.get_parameters()}
    out = {}
    for k, v in kv.items():
        if k not in decls:
            raise SystemExit("PCell %s has no parameter %s (has: %s)" % (pcname, k, " ".join(decls)))
        t = decls[k].type
        if t == pya.PCellParameterDeclaration.TypeInt:
            out[k] = int(v)
        elif t == pya.PCellParameterDeclaration.TypeDouble:
            out[k] = float(v)
        else:
            out[k] = v
    return out


def add_ring_tap(cell):
    """Cont row + Metal1 bar on the bottom side of the PCell's Activ ring. Returns the bar box."""
    act = pya.Region(cell.begin_shapes_rec(L["Activ"])).merged()
    ring = None
    for p in act.each():
        if p.holes() > 0 and (ring is None or p.bbox().area() > ring.bbox().area()):
            ring = p
    if ring is None:
        raise SystemExit("%s: no Activ ring found for tap=1" % cell.name)
    ob = ring.bbox()
    hy = min(pt.y for pt in ring.each_point_hole(0))  # inner edge of the bottom side
    strip = pya.Box(ob.left, ob.bottom, ob.right, hy)
    cs = int(round(0.16 / dbu))
    sp = int(round(0.18 / dbu))
    enc = int(round(0.07 / dbu))  # Activ enclosure of Cont
    yc = (ob.bottom + hy) // 2
    x1 = ob.left + enc
    x2 = ob.right - enc
    n = (x2 - x1 + sp) // (cs + sp)
    used = n * cs + (n - 1) * sp
    x = x1 + (x2 - x1 - used) // 2
    x -= x % 5  # 5 nm grid
    for i in range(n):
        cell.shapes(L["Cont"]).insert(pya.Box(x, yc - cs // 2, x + cs, yc + cs // 2))
        x += cs + sp
    cell.shapes(L["M1"]).insert(strip)
    return strip


def terminals(cell, pcname, kv):
    texts = []
    it = cell.begin_shapes_rec(L["TEXT"])
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            texts.append((t.string, pya.Point(t.x, t.y)))
        it.next()
    res = []
    for mlay, play, lname in (("M1", "M1pin", "Metal1"), ("M2", "M2pin", "Metal2")):
        metal = pya.Region(cell.begin_shapes_rec(L[mlay])).merged()
        pins = [p.bbox() for p in pya.Region(cell.begin_shapes_rec(L[play])).merged().each()]
        for pb in pins:
            name = None
            for s, pt in texts:
                if pb.contains(pt) and re.match(r"^[A-Za-z][A-Za-z0-9]*$", s) and s != pcname:
                    name = s
            for mp in metal.interacting(pya.Region(pb)).each():
                res.append([name, lname, mp, pb])
    # unnamed pins
    un = [r for r in res if r[0] is None]
    if un:
        un.sort(key=lambda r: (r[2].bbox().bottom, r[2].bbox().left))
        nseg = int(kv.get("NumberOfSegments", "1"))
        if pcname == "rppd" and len(un) == 2 and int(kv.get("b", "0")) == 0 and nseg == 1:
            un[0][0], un[1][0] = "PLUS", "MINUS"
        else:
            for i, r in enumerate(un):
                r[0] = "T%d" % (i + 1)
    # Metal1 shapes without own pin under a Metal2 pin (npn emitter pad)
    m1 = pya.Region(cell.begin_shapes_rec(L["M1"])).merged()
    m1pins = pya.Region(cell.begin_shapes_rec(L["M1pin"]))
    for r in list(res):
        if r[1] != "Metal2":
            continue
        for mp in m1.not_interacting(m1pins).interacting(pya.Region(r[2])).each():
            res.append([r[0], "Metal1", mp, None])
    return res


devs = parse_spec(spec_path)
names = set()
info = []
for name, pcname, kv in devs:
    cname = prefix + name
    if cname in names:
        raise SystemExit("duplicate name %s" % name)
    names.add(cname)
    kv = dict(kv)
    tap = kv.pop("tap", "0") == "1"
    params = pcell_params(pcname, kv)
    pc = ly.create_cell(pcname, LIB, params)
    if pc is None:
        raise SystemExit("could not create %s %s" % (pcname, kv))
    cell = ly.create_cell(cname)
    cell.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
    cell.flatten(True)
    extra = []
    if tap:
        if pcname not in NPN:
            raise SystemExit("tap=1 only for %s" % " ".join(NPN))
        extra.append(["S", "Metal1", pya.Polygon(add_ring_tap(cell)), None])
    terms = terminals(cell, pcname, kv) + extra
    bb = cell.bbox()
    info.append("cell %s %s %s" % (cname, pcname, " ".join("%s=%s" % x for x in sorted(kv.items()))
                                   + (" tap=1" if tap else "")))
    info.append("bbox %s %s %s %s" % (um(bb.left), um(bb.bottom), um(bb.right), um(bb.top)))
    for tname, lname, poly, _ in terms:
        b = poly.bbox()
        note = "" if poly.is_box() else "  # not a rectangle: bbox given"
        info.append("term %s %s %s %s %s %s%s" % (tname, lname, um(b.left), um(b.bottom),
                                                 um(b.right), um(b.top), note))
    info.append("end")

ly.cleanup()  # drop the now unused PCell variant / library proxy cells
for c in ly.each_cell():
    if c.name not in names:
        raise SystemExit("unexpected leftover cell %s" % c.name)
ly.write(out_path)
with open(info_path, "w") as f:
    f.write("# units um; cell coordinates; see header of flow/pcells.py\n")
    f.write("\n".join(info) + "\n")
print("wrote %s (%d cells) and %s" % (out_path, len(names), info_path))
