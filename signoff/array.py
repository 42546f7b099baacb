"""KLayout (klayout.db) assembly of DRC test layouts from the cells' OWN GDS, the way a DEF stream-out
sees them (cell-flow.md "Abutment": a Magic-written parent patches implants across cell gaps).

  array.py tapctx CELL_GDS CELL HD_GDS OUT_GDS   cell between kit tap cells (one per hd row, both sides)
  array.py array  CELL_GDS CELL HD_GDS OUT_GDS   two stacked double rows: the cell R0 MY R0 R0 (row 1),
                                                 MX R180 MX MX (row 2), so every pair of its edges abuts;
                                                 hd inv_1/dfxtp_1
                                                 neighbours left and right in every hd row, kit tap cells
  array.py damage CELL_GDS CELL GEOM GAP OUT_GDS  copy of the cell whose VDDL met1 track is widened
                                                 towards the QB_bot track until the met1 gap is GAP um
The top cell is named <CELL>_<mode> (damage: <CELL>_dmgNNN with NNN the gap in nm).
  array.py batch OUT_GDS TOP LAYOUT...          one GDS for ONE kit-deck run over several layouts (a deck run
                                                 is mostly start-up). LAYOUT...: `name gds top stem suffix`
                                                 per layout (signoff/drc_magic.tcl DRC_RUNS takes the same),
                                                 or @FILE with those words (any line breaks). Each
                                                 layout's cells are copied renamed <name>__<cell> (its own
                                                 hierarchy: the deck's deep mode sees it as it sees it alone)
                                                 and placed once in cell TOP, in a row BATCH_GAP um apart (far
                                                 past the deck's largest distance, 6.3); OUT_GDS.map gets
                                                 `name stem suffix x1 x2` per layout, x1..x2 its slot (the
                                                 slots tile the x axis) for drc_report.py klayout-batch.
"""
import math
import re
import sys

import klayout.db as db

HD_ROW = 2.72
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
INV = "sky130_fd_sc_hd__inv_1"
DFF = "sky130_fd_sc_hd__dfxtp_1"
STDC = (81, 4)      # areaid.standardc: the cell's placement box
MET1 = (68, 20)


def load(cell_gds, cell, hd_gds, hd_cells):
    """One layout holding the cell (from its GDS) and the named hd cells (from the kit GDS)."""
    ly = db.Layout()
    ly.read(cell_gds)
    hd = db.Layout()
    hd.read(hd_gds)
    ly.dbu = hd.dbu
    for n in hd_cells:
        src = hd.cell(n)
        dst = ly.create_cell(n)
        dst.copy_tree(src)
    return ly


def width(ly, name):
    c = ly.cell(name)
    box = db.Region(c.begin_shapes_rec(ly.layer(*STDC))).bbox()
    return box.width() * ly.dbu, box.height() * ly.dbu


def place(ly, top, name, x, y, orient):
    """Places cell `name` so that its placement box (0,0,w,h) lands on x..x+w, y..y+h in `orient`
    (R0, MX, MY, R180), as a DEF placement does."""
    w, h = width(ly, name)
    # DEF orientation semantics: flip inside the placement box
    t = {"R0": db.DCplxTrans(1, 0, False, x, y),
         "MX": db.DCplxTrans(1, 0, True, x, y + h),
         "MY": db.DCplxTrans(1, 180, True, x + w, y),
         "R180": db.DCplxTrans(1, 180, False, x + w, y + h)}[orient]
    top.insert(db.DCellInstArray(ly.cell(name).cell_index(), t))
    return w


def hd_row(ly, top, names, x, y, orient):
    for n in names:
        x += place(ly, top, n, x, y, orient)
    return x


def tapctx(cell_gds, cell, hd_gds, out):
    ly = load(cell_gds, cell, hd_gds, [TAP])
    top = ly.create_cell(f"{cell}_tapctx")
    wt, _ = width(ly, TAP)
    w, _ = width(ly, cell)
    for x in (-wt, w):
        place(ly, top, TAP, x, 0, "R0")
        place(ly, top, TAP, x, HD_ROW, "MX")
    place(ly, top, cell, 0, 0, "R0")
    ly.write(out, _opts(ly, top))


def array(cell_gds, cell, hd_gds, out):
    ly = load(cell_gds, cell, hd_gds, [TAP, INV, DFF])
    top = ly.create_cell(f"{cell}_array")
    w, h = width(ly, cell)
    # left block (same width in both hd rows), two own cells abutting, right block
    left = {0: [TAP, DFF, INV], 1: [TAP, INV, DFF]}
    right = {0: [INV, DFF, TAP], 1: [DFF, INV, TAP]}
    # own copies side by side: R0|MY (right edge to right edge), MY|R0 (left to left), R0|R0 (right to
    # left); the second double row mirrored (MX, R180)
    rows = (("R0", "MY", "R0", "R0"), ("MX", "R180", "MX", "MX"))
    for dr, orients in enumerate(rows):
        y0 = dr * h
        xe = 0.0
        for r in (0, 1):
            orient = "R0" if r == 0 else "MX"
            xe = hd_row(ly, top, left[(r + dr) % 2], 0.0, y0 + r * HD_ROW, orient)
        x = xe
        for o in orients:
            x += place(ly, top, cell, x, y0, o)
        for r in (0, 1):
            orient = "R0" if r == 0 else "MX"
            hd_row(ly, top, right[(r + dr) % 2], x, y0 + r * HD_ROW, orient)
    ly.write(out, _opts(ly, top))


def _opts(ly, top):
    o = db.SaveLayoutOptions()
    o.format = "GDS2"
    o.select_cell(top.cell_index())
    return o


BATCH_GAP = 50.0


def batch(out, top_name, spec):
    words = open(spec[0][1:]).read().split() if len(spec) == 1 and spec[0].startswith("@") else spec
    assert len(words) % 5 == 0, f"layouts are given as name gds top stem suffix: {words}"
    parts = [words[i:i + 5] for i in range(0, len(words), 5)]
    ly = db.Layout()
    top = ly.create_cell(top_name)
    x = 0
    rows = []
    for name, gds, src_top, stem, suffix in parts:
        assert "__" not in name, f"layout name {name} holds the separator __"
        assert name not in [r[0] for r in rows], f"layout name {name} given twice"
        src = db.Layout()
        src.read(gds)
        if not rows:
            ly.dbu = src.dbu
        assert src.dbu == ly.dbu, f"{gds}: dbu {src.dbu} != {ly.dbu}"
        sc = src.cell(src_top)
        assert sc is not None, f"{gds}: no cell {src_top}"
        for c in src.each_cell():
            c.name = f"{name}__{c.name}"
        dst = ly.create_cell(sc.name)
        dst.copy_tree(sc)
        bb = dst.bbox()
        assert not bb.empty(), f"{gds}: cell {src_top} is empty"
        # shifted by a whole um (on every grid), the layout's left edge at x or right of it
        dx = int(round(math.ceil((x - bb.left) * ly.dbu) / ly.dbu))
        top.insert(db.CellInstArray(dst.cell_index(), db.Trans(dx, 0)))
        rows.append([name, stem, suffix, (bb.left + dx) * ly.dbu, (bb.right + dx) * ly.dbu])
        x = int(bb.right + dx + BATCH_GAP / ly.dbu)
    # slots: each layout's box widened to the middle of the gaps, the first and last open
    with open(out + ".map", "w") as f:
        for i, (name, stem, suffix, x1, x2) in enumerate(rows):
            lo = "-inf" if i == 0 else f"{(rows[i - 1][4] + x1) / 2:.3f}"
            hi = "inf" if i == len(rows) - 1 else f"{(x2 + rows[i + 1][3]) / 2:.3f}"
            f.write(f"{name} {stem} {suffix} {lo} {hi}\n")
    ly.write(out, _opts(ly, top))


GEOM_KEYS = ("xc", "y_VL", "track_w", "y_QBb")


def geom(path, cell):
    """Reads the named coordinates the cell's proc wrote (dict set ::geom CELL KEY VALUE lines)."""
    g = {}
    for line in open(path):
        m = re.match(r"dict set ::geom (\S+) (\S+) (\S+)$", line.strip())
        if m and m.group(1) == cell:
            g[m.group(2)] = float(m.group(3))
    return g


def damage(cell_gds, cell, geom_path, gap, out):
    """Widens the VDDL met1 track down towards the QB_bot track: met1 spacing = gap (um)."""
    ly = db.Layout()
    ly.read(cell_gds)
    g = geom(geom_path, cell)
    # the contract every cell proc keeps: these geom keys locate the VDDL met1 track and its neighbour
    missing = [k for k in GEOM_KEYS if k not in g]
    if missing:
        sys.exit(f"{geom_path}: cell {cell} wrote no geom key(s) {' '.join(missing)} "
                 f"(every cell proc writes {' '.join(GEOM_KEYS)} for the DRC damage)")
    c = ly.cell(cell)
    m1 = ly.layer(*MET1)
    tw = g["track_w"]
    qb_top = g["y_QBb"] + tw / 2
    vl = db.Region(c.shapes(m1)) & db.Region(db.DBox(g["xc"] - 0.05, g["y_VL"] - 0.01,
                                                     g["xc"] + 0.05, g["y_VL"] + 0.01).to_itype(ly.dbu))
    assert not vl.is_empty(), "no VDDL met1 track at the recorded position"
    # the VDDL track polygon(s) crossing the centre line
    track = db.Region(c.shapes(m1)).interacting(vl).bbox()
    x1, x2 = track.left * ly.dbu, track.right * ly.dbu
    c.shapes(m1).insert(db.DBox(x1, qb_top + gap, x2, g["y_VL"]).to_itype(ly.dbu))
    name = f"{cell}_dmg{round(gap * 1000):03d}"
    c.name = name
    o = db.SaveLayoutOptions()
    o.format = "GDS2"
    ly.write(out, o)


if __name__ == "__main__":
    mode = sys.argv[1]
    if mode == "tapctx":
        tapctx(*sys.argv[2:6])
    elif mode == "array":
        array(*sys.argv[2:6])
    elif mode == "damage":
        damage(sys.argv[2], sys.argv[3], sys.argv[4], float(sys.argv[5]), sys.argv[6])
    elif mode == "batch":
        batch(sys.argv[2], sys.argv[3], sys.argv[4:])
    else:
        sys.exit(__doc__)
