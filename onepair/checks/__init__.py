"""Our own layout checks, which signoff does not make."""

import os

import klayout.db as db


class CheckError(Exception):
    """The check could not run: a missing or unreadable input, or a missing top cell."""


def load(path, top=None):
    """Read a GDS and return (layout, top cell), flattened into a copy of the top cell."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"{path}: cannot read GDS ({str(error).splitlines()[0]})") from None
    if top is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"{path}: expected one top cell, found {names}")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise CheckError(f"{path}: no cell named {top}")
    cell.flatten(-1, True)
    return layout, cell
