"""Helpers shared by the tests of the project's measurement scripts."""
import klayout.db as db


def figures(stdout):
    """The 'name = value' lines that a measurement script prints, as floats by name."""
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def write_gds(path, shapes, top="TOP"):
    """A one-cell GDS of boxes, each given as ((layer, datatype), (x1, y1, x2, y2)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path
