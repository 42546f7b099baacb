# klayout -b -r block/damage.py -rd in_gds=.. -rd out_gds=.. -rd top=.. -rd mode=.. -rd value=..
# Damaged copies of the merged block GDS for the gates' edge cases (tests/cases/block_cases.tsv):
#   mode=li_space value=S : two li1 squares (0.5 um) S um apart in the empty die corner
#   mode=li_width value=W : one li1 bar W um wide, 1 um long, in the empty die corner
#   mode=cell_li_space value=S : the same li1 pair drawn inside the level shifter cell (lsup_1), so the
#                              checks must see into the cell as placed twice in the block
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
    c = ly.cell("lsup_1")
    b = c.dbbox()
    cx, cy = b.left + 0.2, b.top - 0.9            # near the top-left corner of the cell
    c.shapes(li1).insert(pya.DBox(cx, cy, cx + 0.2, cy + 0.2))
    c.shapes(li1).insert(pya.DBox(cx + 0.2 + s, cy, cx + 0.4 + s, cy + 0.2))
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
