"""GDS reading shared by the layout rule scripts."""
import klayout.db as db


class LayoutError(Exception):
    pass


def load(path, top_name):
    """The layout in path and its top cell, named or the only one."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"{path}: no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def region(layout, top, layer):
    """Every shape of layer (number, datatype) under top, merged; empty when the layer is absent."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()
