"""Summarise a KLayout report database: rule name, count, first marker boxes.
Usage: python3 lyrdb.py REPORT.lyrdb [max_markers_per_rule]"""
import sys, xml.etree.ElementTree as ET
root = ET.parse(sys.argv[1]).getroot()
nmax = int(sys.argv[2]) if len(sys.argv) > 2 else 3
counts, shapes = {}, {}
for it in root.iter('item'):
    cat = it.findtext('category').strip("'")
    counts[cat] = counts.get(cat, 0) + 1
    v = it.find('values')
    if v is not None and len(shapes.setdefault(cat, [])) < nmax:
        shapes[cat].append(' '.join((x.text or '')[:120] for x in v))
total = sum(counts.values())
for c in sorted(counts):
    print(f"{c} {counts[c]}")
    for s in shapes.get(c, []):
        print("   ", s)
print(f"TOTAL {total}")
