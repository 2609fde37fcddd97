"""Cells for the layout tests, and the shapes drawn on a layer."""

import klayout.db as db

from layout import tech

# the layouts are kept, because a cell dies with its layout
LAYOUTS = []


def new_cell(name="T"):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    LAYOUTS.append(layout)
    return layout.create_cell(name)


def shapes(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer(name))))
