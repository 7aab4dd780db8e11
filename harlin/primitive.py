# ----------------------------------------------------------------------------
# primitive.py    cell, pins and bounding box of a primitive
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb


@dataclass
class Primitive:
    cell: kdb.Cell
    pins: dict[str, list[tuple[str, kdb.DBox]]]
    bbox: kdb.DBox


def existing(layout, name, pins, bbox):
    """The primitive already drawn under name, or None.

    A cell of that name with another outline raises, because reusing it
    would place the wrong device.
    """
    if not layout.has_cell(name):
        return None
    cell = layout.cell(name)
    if cell.dbbox() != bbox:
        raise ValueError(f"name {name!r} is already used by a different cell")
    return Primitive(cell=cell, pins=pins, bbox=bbox)
