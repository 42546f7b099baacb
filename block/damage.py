# $(PYTHON_EXE) block/damage.py IN_GDS OUT_GDS TOP MODE VALUE [CELL]   (klayout.db: no KLayout start-up)
# Damaged copies of the merged block GDS for the gates' edge cases (tests/cases/block_cases.tsv):
#   li_space S : two li1 squares (0.5 um) S um apart in the empty die corner
#   li_width W : one li1 bar W um wide, 1 um long, in the empty die corner
#   cell_li_space S C : an li1 pair (0.3 um squares, li.6 area met) S um apart drawn inside the listed
#                       cell C where the cell has no li1/licon/mcon within 0.5 um and 1 um from its edges,
#                       so the checks must see into the cell as placed; in a cell with no such spot (a narrow
#                       one) the cell's own closest li1 gap above 0.17 is narrowed to S instead
#   label_swap A,B : the top-level texts A and B exchange their names
import sys

import klayout.db as pya

in_gds, out_gds, top, mode, value = sys.argv[1:6]
cell = sys.argv[6] if len(sys.argv) > 6 else None

ly = pya.Layout()
ly.read(in_gds)
t = ly.cell(top)
li1 = ly.layer(67, 20)
x0, y0 = 1.0, 1.0                                # die corner, outside the core and the pin rows
if mode == "li_space":
    s = float(value)
    t.shapes(li1).insert(pya.DBox(x0, y0, x0 + 0.5, y0 + 0.5))
    t.shapes(li1).insert(pya.DBox(x0 + 0.5 + s, y0, x0 + 1.0 + s, y0 + 0.5))
elif mode == "cell_li_space":
    s = float(value)
    c = ly.cell(cell)
    if c is None:
        raise RuntimeError("no cell %s in %s" % (cell, in_gds))
    d = ly.dbu
    a = 0.3                                      # square side (um): 0.09 um2 > li.6 0.0561
    w, h = int(round((2 * a + s) / d)), int(round(a / d))
    busy = pya.Region()
    for ln, dt in ((67, 20), (66, 44), (67, 44)):   # li1, licon, mcon
        busy += pya.Region(c.begin_shapes_rec(ly.layer(ln, dt)))
    free = pya.Region(c.bbox().enlarged(-int(1.0 / d), -int(1.0 / d))) - busy.sized(int(0.5 / d))
    # centres where the pair's bounding box (w x h) fits in the free area: the free area eroded by half the
    # box's length in x and y (the two-int call sized(dx, dy) this was written as ran under KLayout 0.30.8 as
    # this isotropic erosion, the placement the case has always had; klayout.db 0.30.12 rejects it)
    fits = free.sized(-(w // 2 + 1))
    pts = sorted((pt.x, pt.y) for poly in fits.each() for pt in poly.each_point_hull())
    if pts:
        g = int(round(0.005 / d))
        x, y = [(k // g) * g for k in (pts[0][0] - w // 2, pts[0][1] - h // 2)]   # lower-left, 5 nm grid
        c.shapes(li1).insert(pya.Box(x, y, x + h, y + h))
        c.shapes(li1).insert(pya.Box(x + w - h, y, x + w, y + h))
        print("cell_li_space %s at (%.3f, %.3f) um" % (cell, x * d, y * d))
    else:
        # a cell with no free spot (a narrow one): of the cell's own li1 shapes facing each other across a gap
        # wider than the rule (li.3 0.17) and along at least an li1 width (0.17), the closest pair; a bridge on
        # the lower/left one over their common span brings the gap to S
        rule, sv = int(round(0.17 / d)), int(round(s / d))
        li = pya.Region(c.begin_shapes_rec(li1)).merged()
        best = None
        for ep in li.space_check(int(round(2.0 / d)), False, pya.Region.Projection).each():
            e1, e2 = ep.first, ep.second
            vert = e1.p1.x == e1.p2.x and e2.p1.x == e2.p2.x
            horz = e1.p1.y == e1.p2.y and e2.p1.y == e2.p2.y
            if not (vert or horz):
                continue
            a, b = (e1.p1.x, e2.p1.x) if vert else (e1.p1.y, e2.p1.y)
            lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y)) if vert else max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
            hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y)) if vert else min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
            gap = abs(a - b)
            if gap <= rule or hi - lo < rule:
                continue
            if best is None or gap < best[0]:
                best = (gap, vert, min(a, b), max(a, b), lo, hi)
        if best is None:
            raise RuntimeError("no free li1 spot and no li1 gap to narrow in %s" % cell)
        gap, vert, a, b, lo, hi = best
        box = pya.Box(a, lo, b - sv, hi) if vert else pya.Box(lo, a, hi, b - sv)
        c.shapes(li1).insert(box)
        print("cell_li_space %s: li1 gap %.3f narrowed to %s by %s um" % (cell, gap * d, s, box.to_dtype(d)))
elif mode == "li_width":
    w = float(value)
    t.shapes(li1).insert(pya.DBox(x0, y0, x0 + w, y0 + 1.0))
elif mode == "label_swap":
    a, b = value.split(",")
    n = 0
    for li in ly.layer_indexes():
        for s in t.shapes(li).each():
            if s.is_text() and s.text.string in (a, b):
                tx = s.text
                tx.string = b if tx.string == a else a
                s.text = tx
                n += 1
    if n < 2:
        raise RuntimeError("labels %s not found" % value)
else:
    raise RuntimeError("unknown mode " + mode)
ly.write(out_gds)
