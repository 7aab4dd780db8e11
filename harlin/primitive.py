# ----------------------------------------------------------------------------
# primitive.py    cell, pins and bounding box of a primitive
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

# Cell property holding the parameters a primitive was drawn with. GDS
# written with default options drops cell properties, so a primitive read
# back from a file is not reused.
PARAMETERS = "harlin_parameters"


@dataclass
class Primitive:
    cell: kdb.Cell
    pins: dict[str, list[tuple[str, kdb.DBox]]]
    bbox: kdb.DBox


def create_cell(layout, name, parameters):
    """A new cell for a primitive, carrying its parameters."""
    cell = layout.create_cell(name)
    cell.set_property(PARAMETERS, dict(parameters))
    return cell


def existing(layout, name, pins, bbox, parameters):
    """The primitive already drawn under name, or None.

    A cell of that name drawn with other parameters or another outline, or
    not drawn as a primitive at all, raises, because reusing it would place
    the wrong device.
    """
    if not layout.has_cell(name):
        return None
    cell = layout.cell(name)
    stored = cell.property(PARAMETERS)
    if not isinstance(stored, dict):
        raise ValueError(f"name {name!r} is already used by a cell that carries no primitive parameters")
    wanted = dict(parameters)
    if stored != wanted:
        keys = sorted(set(stored) | set(wanted))
        differences = ", ".join(f"{key} {stored.get(key)!r} against {wanted.get(key)!r}"
                                for key in keys if stored.get(key) != wanted.get(key))
        raise ValueError(f"name {name!r} is already used by a cell with other parameters ({differences})")
    if cell.dbbox() != bbox:
        raise ValueError(f"name {name!r} is already used by a different cell")
    return Primitive(cell=cell, pins=pins, bbox=bbox)
