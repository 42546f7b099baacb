# klayout -b -r block/damage.py -rd in_gds=.. -rd out_gds=.. -rd top=.. -rd mode=.. -rd value=..
# Damaged copies of the merged block GDS for the gates' edge cases (tests/cases/block_cases.tsv):
#   mode=li_space value=S : two li1 squares (0.5 um) S um apart in the empty die corner
#   mode=li_width value=W : one li1 bar W um wide, 1 um long, in the empty die corner
#   mode=cell_li_space value=S cell=C : an li1 pair (0.3 um squares, li.6 area met) S um apart drawn inside
#                              the listed cell C where the cell has no li1/licon/mcon within 0.5 um and
#                              1 um from its edges, so the checks must see into the cell as placed
#   mode=label_swap value=A,B : the top-level texts A and B exchange their names
import pya

ly = pya.Layout()
ly.read(in_gds)                                  # noqa: F821
t = ly.cell(top)                                 # noqa: F821
li1 = ly.layer(67, 20)
v = value                                        # noqa: F821
x0, y0 = 1.0, 1.0                                # die corner, outside the core and the pin rows
if mode == "li_space":                           # noqa: F821
    s = float(v)
    t.shapes(li1).insert(pya.DBox(x0, y0, x0 + 0.5, y0 + 0.5))
    t.shapes(li1).insert(pya.DBox(x0 + 0.5 + s, y0, x0 + 1.0 + s, y0 + 0.5))
elif mode == "cell_li_space":                    # noqa: F821
    s = float(v)
    c = ly.cell(cell)                            # noqa: F821 (set by -rd)
    if c is None:
        raise RuntimeError("no cell %s in %s" % (cell, in_gds))  # noqa: F821
    d = ly.dbu
    a = 0.3                                      # square side (um): 0.09 um2 > li.6 0.0561
    w, h = int(round((2 * a + s) / d)), int(round(a / d))
    busy = pya.Region()
    for ln, dt in ((67, 20), (66, 44), (67, 44)):   # li1, licon, mcon
        busy += pya.Region(c.begin_shapes_rec(ly.layer(ln, dt)))
    free = pya.Region(c.bbox().enlarged(-int(1.0 / d), -int(1.0 / d))) - busy.sized(int(0.5 / d))
    # centres where the pair's bounding box (w x h) fits in the free area: the free area eroded by half
    # the box in x and y (exact for a Manhattan region)
    fits = free.sized(-(w // 2 + 1), -(h // 2 + 1))
    pts = sorted((pt.x, pt.y) for poly in fits.each() for pt in poly.each_point_hull())
    if not pts:
        raise RuntimeError("no free li1 spot in %s" % cell)  # noqa: F821
    g = int(round(0.005 / d))
    x, y = [(k // g) * g for k in (pts[0][0] - w // 2, pts[0][1] - h // 2)]   # lower-left, 5 nm grid
    c.shapes(li1).insert(pya.Box(x, y, x + h, y + h))
    c.shapes(li1).insert(pya.Box(x + w - h, y, x + w, y + h))
    print("cell_li_space %s at (%.3f, %.3f) um" % (cell, x * d, y * d))  # noqa: F821
elif mode == "li_width":                         # noqa: F821
    w = float(v)
    t.shapes(li1).insert(pya.DBox(x0, y0, x0 + w, y0 + 1.0))
elif mode == "label_swap":                       # noqa: F821
    a, b = v.split(",")
    n = 0
    for li in ly.layer_indexes():
        for s in t.shapes(li).each():
            if s.is_text() and s.text.string in (a, b):
                tx = s.text
                tx.string = b if tx.string == a else a
                s.text = tx
                n += 1
    if n < 2:
        raise RuntimeError("labels %s not found" % v)
else:
    raise RuntimeError("unknown mode " + mode)   # noqa: F821
ly.write(out_gds)                                # noqa: F821
