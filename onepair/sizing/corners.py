"""Corners of the sizing and the reference current's factor at each, from the bias table of each kit."""

import csv
import os

from ..kits import Kit

DATA = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "blocks", "data")
FIELDS = ("corner", "process", "vdd", "temp", "res", "iref_ua", "factor")


class CornerError(Exception):
    pass


def read(kit_name, path=None):
    """Every corner of the bias table: name, process, vdd, temp, res and the reference's factor against tt."""
    path = path or os.path.join(DATA, f"bias_corners_{Kit(kit_name).short_name}.csv")
    try:
        with open(path, newline="") as stream:
            lines = [line for line in stream if not line.startswith("#")]
    except OSError as error:
        raise CornerError(f"corner table {path} cannot be read: {error.strerror}") from None
    rows = list(csv.DictReader(lines))
    if not rows or tuple(rows[0]) != FIELDS:
        raise CornerError(f"corner table {path} has no rows with the columns {', '.join(FIELDS)}")
    corners = []
    for row in rows:
        try:
            corners.append({"name": row["corner"], "process": row["process"], "vdd": float(row["vdd"]),
                            "temp": float(row["temp"]), "res": row["res"], "factor": float(row["factor"])})
        except (TypeError, ValueError):
            raise CornerError(f"corner table {path}: the row of {row.get('corner')} is not read as numbers") from None
    if "tt" not in [corner["name"] for corner in corners]:
        raise CornerError(f"corner table {path} has no tt row")
    return corners
