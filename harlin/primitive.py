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
