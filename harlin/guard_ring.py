# ----------------------------------------------------------------------------
# guard_ring.py    closed p+ substrate ring or n+ well ring
# ----------------------------------------------------------------------------

import klayout.db as kdb

from harlin.primitive import Primitive, create_cell, existing
from harlin.tech import RULES, check_size, layer, to_dbu

# ----------------------------------------------------------------------------
# Geometry in database units (nm)
# ----------------------------------------------------------------------------

CONT        = to_dbu(RULES["Cnt_a"])
CONT_SPACE  = to_dbu(RULES["Cnt_b"])
CONT_ACTIV  = to_dbu(RULES["Cnt_c"])
RING_ACTIV  = CONT + 2 * CONT_ACTIV          # Activ and Metal1 width of the ring
CLEARANCE   = 300                            # inner area to ring Activ, covers TGO.b
PSD_ENCLOSE = to_dbu(RULES["pSD_c1"])
NWELL_ENCLOSE = to_dbu(RULES["NW_e"])

KINDS = ("ptap", "ntap")

MIN_INNER = 0.5
MAX_INNER = 2000.0

# Outset of the bbox beyond the inner area on every side, in um.
OUTSET = {
    "ptap": (CLEARANCE + RING_ACTIV + PSD_ENCLOSE) / 1000,
    "ntap": (CLEARANCE + RING_ACTIV + NWELL_ENCLOSE) / 1000,
}

# Clear space in um between the bbox of an ntap ring and that of a ptap ring
# (NW.f), and between two ntap rings on different nets (NW.b1).
SPACE_NTAP_TO_PTAP = RULES["NW_f"]
SPACE_NTAP_TO_NTAP = RULES["NW_b1"]


# ----------------------------------------------------------------------------
# Parameter checks
# ----------------------------------------------------------------------------

def _row(start, stop):
    count = max(1, (stop - start + CONT_SPACE) // (CONT + CONT_SPACE))
    span = count * CONT + (count - 1) * CONT_SPACE
    first = start + (stop - start - span) // 2 // 5 * 5
    return [first + index * (CONT + CONT_SPACE) for index in range(count)]


def _dbox(box):
    return kdb.DBox(box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

def guard_ring(layout, kind, width, height, name=None):
    if not isinstance(layout, kdb.Layout):
        raise ValueError(f"layout must be a klayout.db.Layout, got {type(layout).__name__}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"layout dbu must be 0.001 um, got {layout.dbu}")
    if not isinstance(kind, str) or kind not in KINDS:
        raise ValueError(f"kind must be 'ptap' or 'ntap', got {kind!r}")
    inner_width = check_size("width", width, MIN_INNER, MAX_INNER)
    inner_height = check_size("height", height, MIN_INNER, MAX_INNER)
    if name is not None and (not isinstance(name, str) or not name.strip()):
        raise ValueError(f"name must be a non-empty string or None, got {name!r}")
    if name is None:
        name = f"ring_{kind}_{width:g}x{height:g}".replace(".", "p")

    inner = kdb.Box(-CLEARANCE, -CLEARANCE, inner_width + CLEARANCE, inner_height + CLEARANCE)
    outer = inner.enlarged(RING_ACTIV, RING_ACTIV)
    if kind == "ptap":
        extent = outer.enlarged(PSD_ENCLOSE, PSD_ENCLOSE)
    else:
        extent = outer.enlarged(NWELL_ENCLOSE, NWELL_ENCLOSE)
    bbox = _dbox(extent)

    sides = [
        kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        kdb.Box(outer.left, inner.top, outer.right, outer.top),
        kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    pins = {"ring": [("Metal1", _dbox(side)) for side in sides]}

    parameters = dict(primitive="guard_ring", kind=kind, width=inner_width / 1000,
                      height=inner_height / 1000)
    drawn = existing(layout, name, pins, bbox, parameters)
    if drawn is not None:
        return drawn
    cell = create_cell(layout, name, parameters)

    ring = kdb.Region(outer) - kdb.Region(inner)

    # implant or well
    if kind == "ptap":
        psd = kdb.Region(outer.enlarged(PSD_ENCLOSE, PSD_ENCLOSE))
        psd -= kdb.Region(inner.enlarged(-PSD_ENCLOSE, -PSD_ENCLOSE))
        cell.shapes(layer(layout, "pSD")).insert(psd)
    else:
        cell.shapes(layer(layout, "NWell")).insert(extent)

    # tie and metal
    cell.shapes(layer(layout, "Activ")).insert(ring)
    cell.shapes(layer(layout, "Metal1")).insert(ring)

    # contacts all round
    contacts = cell.shapes(layer(layout, "Cont"))
    for x in _row(outer.left + CONT_ACTIV, outer.right - CONT_ACTIV):
        for y in (outer.bottom + CONT_ACTIV, inner.top + CONT_ACTIV):
            contacts.insert(kdb.Box(x, y, x + CONT, y + CONT))
    low = inner.bottom - CONT_ACTIV + CONT_SPACE
    high = inner.top + CONT_ACTIV - CONT_SPACE
    for y in _row(low, high):
        for x in (outer.left + CONT_ACTIV, inner.right + CONT_ACTIV):
            contacts.insert(kdb.Box(x, y, x + CONT, y + CONT))

    return Primitive(cell=cell, pins=pins, bbox=bbox)
