# klayout -b -r block/merge.py -rd lyt=PLATFORM.lyt -rd lefs="a.lef b.lef" -rd gds="x.gds y.gds"
#          -rd in_def=routed.def -rd top=relay_counter -rd out=merged.gds -rd report=merge.rpt
# Streams the routed DEF out to GDS the way ORFS util/def2stream.py does (the platform's KLayout
# LEF/DEF layer map, cells emptied and replaced by the cells' own GDS), with the LEF files given by
# absolute path. The DEF pins come out on the .pin datatype (16); a text label is added on the
# .label datatype (5) for any top-level pin whose net has no label yet, so Magic names the block ports.
import pya

tech = pya.Technology()
tech.load(lyt)                                   # noqa: F821 (set by -rd)
opts = tech.load_layout_options
cfg = opts.lefdef_config
cfg.lef_files = lefs.split()                     # noqa: F821
cfg.read_lef_with_def = True

ly = pya.Layout()
ly.read(in_def, opts)                           # noqa: F821
top_idx = ly.cell(top).cell_index()              # noqa: F821
for c in ly.each_cell():
    if c.cell_index() != top_idx and not c.name.startswith("VIA_"):
        c.clear()
for g in gds.split():                            # noqa: F821
    ly.read(g)

out_ly = pya.Layout()
out_ly.dbu = ly.dbu
t = out_ly.create_cell(top)
t.copy_tree(ly.cell(top))

errors = []
for c in out_ly.each_cell():
    if c.is_empty():
        errors.append("empty cell " + c.name)
    if c.name != top and c.parent_cells() == 0:
        errors.append("orphan cell " + c.name)

# labels for the top-level pins: the platform's LEF/DEF options already write one text per DEF pin on
# the .label datatype (5); a pin shape (.pin, datatype 16) whose net has no label yet gets one
have = set()
for li in out_ly.layer_indexes():
    if out_ly.get_info(li).datatype == 5:
        for s in t.shapes(li).each():
            if s.is_text():
                have.add(s.text.string)
added = 0
for li in out_ly.layer_indexes():
    info = out_ly.get_info(li)
    if info.datatype != 16:
        continue
    lab = out_ly.layer(info.layer, 5)
    for s in t.shapes(li).each():
        v = s.property(1)
        if v is None or str(v) in have:
            continue
        b = s.bbox()
        t.shapes(lab).insert(pya.Text(str(v), pya.Trans(b.center().x, b.center().y)))
        have.add(str(v))
        added += 1
labels = len(have)

out_ly.write(out)                                # noqa: F821
with open(report, "w") as f:                     # noqa: F821
    f.write("cells %d\n" % out_ly.cells())
    f.write("top_labels %d\n" % labels)
    f.write("labels_added %d\n" % added)
    for e in errors:
        f.write("error %s\n" % e)
    f.write("RESULT %s\n" % ("PASS" if not errors and labels > 0 else "FAIL " + "; ".join(errors or ["no pin labels"])))
