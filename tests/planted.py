import klayout.db as db

from becket_coil import kit

LABELS = [kit.GDS_LAYERS["met1_label"], kit.GDS_LAYERS["met1_pin"]]


def apply_changes(source, target, changes):
    """Flatten the GDS and apply each planted change: a box added to or cut out of every listed layer,
    or a met1 label moved."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    for change in changes:
        if change["action"] == "move_label":
            for number, datatype in LABELS:
                shapes = top.shapes(layout.layer(number, datatype))
                for shape in list(shapes.each()):
                    if shape.is_text() and shape.text_string == change["text"]:
                        text = shape.text
                        text.trans = db.Trans(db.DPoint(*change["to_um"]).to_itype(layout.dbu).to_v())
                        shape.text = text
            continue
        box = db.DBox(*change["box_um"]).to_itype(layout.dbu)
        for number, datatype in change["layers"]:
            index = layout.layer(number, datatype)
            region = db.Region(top.begin_shapes_rec(index))
            if change["action"] == "add":
                region = region + db.Region(box)
            elif change["action"] == "remove":
                region = region - db.Region(box)
            else:
                raise ValueError(f"unknown action {change['action']!r}")
            top.shapes(index).clear()
            top.shapes(index).insert(region.merged())
    layout.write(str(target))
