"""Reading a built layout for the project's own checks: a GDS that is missing or cannot be read fails."""

from pathlib import Path

import klayout.db as db

from layout import tech


class GdsError(ValueError):
    """A GDS that is missing, cannot be read, has another database unit or has not one top cell."""


def read(path, one_top=True, dbu_um=None):
    """(layout, top cell) of a GDS; the top cell is None where one_top is false and the file may hold several."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"no GDS {path}; make gds writes it")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise GdsError(f"GDS {path} cannot be read: {problem}") from None
    if dbu_um is not None and abs(layout.dbu - dbu_um) > 1e-9:
        raise GdsError(f"GDS {path} has a database unit of {layout.dbu} um, not {dbu_um} um")
    if not one_top:
        return layout, None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"GDS {path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def shapes(layout, top, name, merged=True):
    """The shapes of a layer in the top cell and below, flattened; an empty region when the layer is absent."""
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merged_semantics = merged
    return found
