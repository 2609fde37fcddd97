"""Boxes, labelled pins and cut arrays in nm, on the layers of tech.py."""

import klayout.db as db

from layout import tech


def box(cell, layer_name, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*tech.layer(layer_name))
    cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def pin(cell, metal, rect, net):
    """A port: pin shape and label on the metal's pin layer, over drawn metal."""
    layout = cell.layout()
    index = layout.layer(*tech.layer(f"{metal}.pin"))
    cell.shapes(index).insert(rect)
    cell.shapes(index).insert(db.Text(net, db.Trans(rect.center().x, rect.center().y)))


def cut_count(span, size, space):
    """How many cuts of one size fit in a span at the given space (at least one)."""
    if span < size:
        raise tech.RuleError(f"a span of {span} nm cannot hold a {size} nm cut")
    return 1 + (span - size) // (size + space)


def cuts(cell, layer_name, rect, size, space, space_large=None, large_after=None):
    """Fills rect with a centred array of square cuts; space_large applies when both rows and columns exceed large_after."""
    nx = cut_count(rect.width(), size, space)
    ny = cut_count(rect.height(), size, space)
    if space_large is not None and nx > large_after and ny > large_after:
        space = space_large
        nx = cut_count(rect.width(), size, space)
        ny = cut_count(rect.height(), size, space)
    pitch = size + space
    x0 = rect.left + (rect.width() - (nx * pitch - space)) // 2
    y0 = rect.bottom + (rect.height() - (ny * pitch - space)) // 2
    x0 -= x0 % tech.GRID_NM
    y0 -= y0 % tech.GRID_NM
    for i in range(nx):
        for j in range(ny):
            box(cell, layer_name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx, ny
