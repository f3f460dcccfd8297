import sys

import klayout.db as db

STANDARD_CELL = (81, 4)
BOUNDARY = (235, 4)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def describe(shapes, dbu):
    if shapes.is_empty():
        return "nothing"
    return ", ".join(str(polygon.to_dtype(dbu)) for polygon in shapes.each())


# An empty list is a layout whose areaid.standardc covers exactly its placement boundary, one rectangle.
def problems(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return [f"{path}: cannot be read: {error}"]
    tops = layout.top_cells()
    if len(tops) != 1:
        return [f"{path}: holds {len(tops)} top cells, not one"]
    top = tops[0]
    marking = region(layout, top, STANDARD_CELL)
    boundary = region(layout, top, BOUNDARY)
    found = []
    if boundary.is_empty():
        found.append(f"{path}: {top.name} has no placement boundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    elif boundary.count() != 1 or not boundary.is_box():
        found.append(f"{path}: the placement boundary of {top.name} is not one rectangle")
    if boundary.is_empty() or not (marking ^ boundary).is_empty():
        found.append(f"{path}: areaid.standardc ({STANDARD_CELL[0]}/{STANDARD_CELL[1]}) of {top.name} is "
                     f"{describe(marking, layout.dbu)}, where the placement boundary is {describe(boundary, layout.dbu)}")
    return found


def main(paths):
    if not paths:
        print("usage: marking.py GDS ...", file=sys.stderr)
        return 2
    found = [problem for path in paths for problem in problems(path)]
    for problem in found:
        print(problem)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
