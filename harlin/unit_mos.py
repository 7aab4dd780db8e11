# ----------------------------------------------------------------------------
# unit_mos.py    hv NMOS and PMOS unit transistor
# ----------------------------------------------------------------------------

import numbers

import klayout.db as kdb

from harlin.primitive import Primitive, create_cell, existing
from harlin.tech import BBOX_GRID, DEVICES, MAX_FINGERS, RULES, check_size, layer, to_dbu

# ----------------------------------------------------------------------------
# Geometry in database units (nm)
# ----------------------------------------------------------------------------

CONT          = to_dbu(RULES["Cnt_a"])
CONT_SPACE    = to_dbu(RULES["Cnt_b"])
CONT_ACTIV    = to_dbu(RULES["Cnt_c"])
CONT_GATE     = to_dbu(RULES["Cnt_f"])
POLY_CONT     = to_dbu(RULES["Cnt_d"])
ENDCAP        = to_dbu(RULES["Gat_c"])
POLY_ACTIV    = to_dbu(RULES["Gat_d"])
VIA           = to_dbu(RULES["V1_a"])
VIA_SPACE     = to_dbu(RULES["V1_b"])
M1_VIA_END    = to_dbu(RULES["V1_c1"])
M1_CONT_END   = to_dbu(RULES["M1_c1"])
M1_SPACE      = to_dbu(RULES["M1_e"])
M1_AREA       = round(RULES["M1_d"] * 1e6)   # nm2

SD_COLUMN     = CONT                        # Metal1 width of a source column
DRAIN_COLUMN  = VIA + 2 * to_dbu(RULES["V1_c"])
SERIES_GAP    = 250                         # series gate gap, Act.c and Gat.b1
BAR           = 300                         # Metal1/Metal2 bus height
STRAP         = CONT + 2 * POLY_CONT        # poly gate strap height
STRAP_GAP     = 220                         # Activ top to gate strap
PIN_WIDTH     = 400
PIN_CLEAR     = 600
PIN_ROW       = 600
PAD_HEIGHT    = 450
EDGE_METAL    = 120                         # metal to cell edge, half of Mn.e
EDGE_POLY     = 90                          # dummy poly to cell edge, half of Gat.b
DUMMY_MAX     = 1000                        # longest dummy stripe

# A dummy stripe is as long as the gate up to DUMMY_MAX. It only sets the poly
# edge beside the outer gates, and a longer stripe would add area for nothing.

# Bottom margin from the cell edge to Activ, shared by every unit so that
# abutted units of equal W line up.
BOTTOM = max(BAR + M1_SPACE + EDGE_METAL, to_dbu(RULES["NW_c1"]))

# Clear space in um that a user keeps between the bbox of a pmos unit and that
# of an nmos unit outside the well (NW.d1).
SPACE_TO_NMOS = RULES["NW_d1"]

# Clear space in um above the top edge before another unit. The pins end on
# the top edge, so units are abutted side by side only, and a smaller gap
# would break the ThickGateOx space rule (TGO.e).
SPACE_ABOVE = RULES["TGO_e"]


# ----------------------------------------------------------------------------
# Parameter checks
# ----------------------------------------------------------------------------

def _check_count(name, value, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < 1 or value > high:
        raise ValueError(f"{name} = {value} is outside 1 to {high}")
    return int(value)


def _check_layout(layout):
    if not isinstance(layout, kdb.Layout):
        raise ValueError(f"layout must be a klayout.db.Layout, got {type(layout).__name__}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"layout dbu must be 0.001 um, got {layout.dbu}")


# ----------------------------------------------------------------------------
# Small helpers
# ----------------------------------------------------------------------------

def _floor_grid(value):
    return value // 5 * 5


def _ceil_grid(value, grid=5):
    return -(-value // grid) * grid


def _row(start, stop, size, space):
    """Cuts of one size centred in [start, stop], at least one."""
    count = max(1, (stop - start + space) // (size + space))
    span = count * size + (count - 1) * space
    first = start + _floor_grid((stop - start - span) // 2)
    return [first + index * (size + space) for index in range(count)]


def _box(x1, y1, x2, y2):
    return kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def _dbox(box):
    return kdb.DBox(box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)


# ----------------------------------------------------------------------------
# Unit
# ----------------------------------------------------------------------------

def unit_mos(layout, device, w, l, ng=1, series=1, dummies=True, name=None):
    _check_layout(layout)
    if not isinstance(device, str) or device not in DEVICES:
        raise ValueError(f"device must be one of {sorted(DEVICES)}, got {device!r}")
    limits = DEVICES[device]
    width = check_size("w", w, limits["min_w"], limits["max_w"])
    length = check_size("l", l, limits["min_l"], limits["max_l"])
    fingers = _check_count("ng", ng, MAX_FINGERS)
    stack = _check_count("series", series, MAX_FINGERS)
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies must be True or False, got {dummies!r}")
    if name is not None and (not isinstance(name, str) or not name.strip()):
        raise ValueError(f"name must be a non-empty string or None, got {name!r}")
    pmos = device == "sg13_hv_pmos"

    # columns and gates along x, Activ left at 0
    columns = [CONT_ACTIV]
    gates = []
    for _ in range(fingers):
        x = columns[-1] + CONT + CONT_GATE
        for index in range(stack):
            gates.append((x, x + length))
            x += length + (SERIES_GAP if index < stack - 1 else 0)
        columns.append(x + CONT_GATE)
    activ_right = columns[-1] + CONT + CONT_ACTIV
    sources = columns[0::2]
    drains = columns[1::2]
    dummy = min(length, DUMMY_MAX)

    # margins
    side = to_dbu(RULES["NW_c1"]) if pmos else to_dbu(RULES["TGO_a"])
    left = max(side, POLY_ACTIV + dummy + EDGE_POLY if dummies else 0, PIN_WIDTH // 2 - CONT // 2 + EDGE_METAL)
    left = _ceil_grid(left)

    # pin positions, x relative to Activ left
    source_pin = CONT // 2 + CONT_ACTIV - PIN_WIDTH // 2
    drain_low = source_pin + PIN_WIDTH + PIN_CLEAR
    middle = activ_right // 2
    drain_column = min(drains, key=lambda x: abs(x + CONT // 2 - middle))
    drain_pin = max(drain_low, drain_column + CONT // 2 - PIN_WIDTH // 2)
    gate_pin = max(drain_pin + PIN_WIDTH + PIN_CLEAR, activ_right - PIN_WIDTH)

    right_extent = max(
        activ_right + side,
        activ_right + POLY_ACTIV + dummy + EDGE_POLY if dummies else 0,
        gate_pin + PIN_WIDTH + EDGE_METAL,
    )

    # y levels relative to Activ bottom
    strap_bottom = width + STRAP_GAP
    strap_top = strap_bottom + STRAP
    pin_bottom = strap_top + M1_SPACE
    top_extent = pin_bottom + PIN_ROW

    cell_width = _ceil_grid(left + right_extent, to_dbu(BBOX_GRID))
    cell_height = _ceil_grid(BOTTOM + top_extent, to_dbu(BBOX_GRID))
    x0, y0 = left, BOTTOM
    top = cell_height - y0

    def box(x1, y1, x2, y2):
        return _box(x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    if name is None:
        kind = "pmos" if pmos else "nmos"
        name = f"hv{kind}_w{w:g}_l{l:g}_ng{fingers}_s{stack}" + ("" if dummies else "_nodummy")
        name = name.replace(".", "p")

    pins = {
        "S": [("Metal2", _dbox(box(source_pin, pin_bottom, source_pin + PIN_WIDTH, top)))],
        "D": [("Metal2", _dbox(box(drain_pin, strap_bottom, drain_pin + PIN_WIDTH, top)))],
        "G": [("Metal2", _dbox(box(gate_pin, strap_bottom, gate_pin + PIN_WIDTH, top)))],
    }
    bbox = kdb.DBox(0, 0, cell_width * 0.001, cell_height * 0.001)

    parameters = dict(primitive="unit_mos", device=device, w=width / 1000, l=length / 1000,
                      ng=fingers, series=stack, dummies=dummies)
    drawn = existing(layout, name, pins, bbox, parameters)
    if drawn is not None:
        return drawn
    cell = create_cell(layout, name, parameters)

    def draw(layer_name, shape):
        cell.shapes(layer(layout, layer_name)).insert(shape)

    # wells and implants
    outline = _box(0, 0, cell_width, cell_height)
    draw("ThickGateOx", outline)
    if pmos:
        draw("NWell", outline)
        draw("pSD", outline)

    # diffusion and gates
    draw("Activ", box(0, 0, activ_right, width))
    for gate_left, gate_right in gates:
        draw("GatPoly", box(gate_left, -ENDCAP, gate_right, strap_bottom))
    draw("GatPoly", box(gates[0][0], strap_bottom, gates[-1][1], strap_top))
    if dummies:
        draw("GatPoly", box(-POLY_ACTIV - dummy, -ENDCAP, -POLY_ACTIV, width + ENDCAP))
        draw("GatPoly", box(activ_right + POLY_ACTIV, -ENDCAP,
                            activ_right + POLY_ACTIV + dummy, width + ENDCAP))

    # source and drain contacts
    cont_rows = _row(CONT_ACTIV, width - CONT_ACTIV, CONT, CONT_SPACE)
    for column in columns:
        for y in cont_rows:
            draw("Cont", box(column, y, column + CONT, y + CONT))

    # source columns and bus
    bar_bottom = -M1_SPACE - BAR
    many_sources = len(sources) > 1
    for column in sources:
        draw("Metal1", box(column, bar_bottom if many_sources else 0, column + SD_COLUMN, width))
    if many_sources:
        draw("Metal1", box(sources[0], bar_bottom, sources[-1] + SD_COLUMN, -M1_SPACE))

    # source riser to the pin row
    first = sources[0]
    draw("Metal1", box(first, width, first + SD_COLUMN, pin_bottom))
    draw("Metal1", box(source_pin, pin_bottom, source_pin + PIN_WIDTH, pin_bottom + PAD_HEIGHT))
    via_x = source_pin + (PIN_WIDTH - VIA) // 2
    via_y = pin_bottom + _floor_grid((PAD_HEIGHT - VIA) // 2)
    draw("Via1", box(via_x, via_y, via_x + VIA, via_y + VIA))
    draw("Metal2", box(source_pin, pin_bottom, source_pin + PIN_WIDTH, top))

    # drain columns, straps and bus
    many_drains = len(drains) > 1
    drain_metal = max(DRAIN_COLUMN, _ceil_grid(-(-M1_AREA // width), 10))
    via_rows = _row(M1_VIA_END, width - M1_VIA_END, VIA, VIA_SPACE)
    for column in drains:
        centre = column + CONT // 2
        metal_left = centre - DRAIN_COLUMN // 2
        draw("Metal1", box(centre - drain_metal // 2, 0, centre + drain_metal // 2, width))
        for y in via_rows:
            draw("Via1", box(centre - VIA // 2, y, centre - VIA // 2 + VIA, y + VIA))
        strap_end = strap_top if column == drain_column else width
        draw("Metal2", box(metal_left, bar_bottom if many_drains else 0,
                           metal_left + DRAIN_COLUMN, strap_end))
    if many_drains:
        draw("Metal2", box(drains[0] + CONT // 2 - DRAIN_COLUMN // 2, bar_bottom,
                           drains[-1] + CONT // 2 + DRAIN_COLUMN // 2, -M1_SPACE))

    # drain link and pin
    link_left = min(drain_column + CONT // 2 - DRAIN_COLUMN // 2, drain_pin)
    link_right = max(drain_column + CONT // 2 + DRAIN_COLUMN // 2, drain_pin + PIN_WIDTH)
    draw("Metal2", box(link_left, strap_bottom, link_right, strap_top))
    draw("Metal2", box(drain_pin, strap_bottom, drain_pin + PIN_WIDTH, top))

    # gate strap contacts and bar
    bar_left = first + SD_COLUMN + M1_SPACE
    cont_left = max(gates[0][0] + POLY_CONT, bar_left + M1_CONT_END)
    cont_right = gates[-1][1] - POLY_CONT
    strap_cont_y = strap_bottom + POLY_CONT
    for x in _row(cont_left, cont_right, CONT, CONT_SPACE):
        draw("Cont", box(x, strap_cont_y, x + CONT, strap_cont_y + CONT))
    bar_right = max(cont_right + M1_CONT_END, gate_pin + PIN_WIDTH)
    draw("Metal1", box(bar_left, strap_bottom, bar_right, strap_top))

    # gate pin
    via_x = gate_pin + (PIN_WIDTH - VIA) // 2
    via_y = strap_bottom + _floor_grid((STRAP - VIA) // 2)
    draw("Via1", box(via_x, via_y, via_x + VIA, via_y + VIA))
    draw("Metal2", box(gate_pin, strap_bottom, gate_pin + PIN_WIDTH, top))

    return Primitive(cell=cell, pins=pins, bbox=bbox)
