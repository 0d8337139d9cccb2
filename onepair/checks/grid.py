"""Manufacturing grid: every vertex of every shape in the flattened cell on a multiple of the kit's grid."""

import klayout.db as db

from . import CheckError, load


def _names(kit):
    names = {}
    for name, layer in kit.layers.items():
        names.setdefault(tuple(layer), name)
    for metal, (pin, label) in kit.pin_layers.items():
        names.setdefault(tuple(pin), f"{metal} pin")
        names.setdefault(tuple(label), f"{metal} label")
    return names


def _points(shape):
    """Vertices of one shape as the mask sees them. Texts have none, and a path counts by its outline."""
    if shape.is_box():
        box = shape.box
        return [db.Point(x, y) for x in (box.left, box.right) for y in (box.bottom, box.top)]
    if shape.is_polygon() or shape.is_simple_polygon():
        polygon = shape.polygon
    elif shape.is_path():
        polygon = shape.path.polygon()
    elif shape.is_text():
        return []
    else:
        raise CheckError(f"a shape of an unexpected kind ({shape})")
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points += list(polygon.each_point_hole(hole))
    return points


def run(path, kit, top=None, out=print):
    """Check that every vertex lies on the kit's grid; True when all do."""
    layout, cell = load(path, top)
    dbu = layout.dbu
    step = kit.grid * 0.001 / dbu
    if step < 1 or abs(step - round(step)) > 1e-9:
        raise CheckError(f"{path}: the {kit.grid} nm grid is not a whole number of database units of {dbu * 1000:g} nm")
    step = round(step)
    names = _names(kit)

    # The first vertex off the grid is the least by layer, then y, then x, so
    # the report does not hang on the order of shapes in the file.
    first = None
    checked = off = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            for point in _points(shape):
                checked += 1
                if point.x % step == 0 and point.y % step == 0:
                    continue
                off += 1
                key = (info.layer, info.datatype, point.y, point.x)
                if first is None or key < first:
                    first = key

    if not checked:
        raise CheckError(f"{path}: no shapes to check")
    if first is None:
        out(f"{path}: {checked} vertices on the {kit.grid} nm grid, pass")
        return True
    layer, datatype, y, x = first
    name = names.get((layer, datatype), "layer")
    out(f"FAIL {name} {layer}/{datatype}: vertex at ({x * dbu:.3f}, {y * dbu:.3f}) um is off the {kit.grid} nm grid")
    out(f"{path}: {off} of {checked} vertices off the grid, fail")
    return False
