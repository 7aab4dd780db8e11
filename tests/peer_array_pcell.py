# ----------------------------------------------------------------------------
# peer_array_pcell.py    SG13_dev PCell units placed and wired from JSON
# ----------------------------------------------------------------------------

# Run with klayout -zz -rd spec=UNITS.json -rd out=PEER.gds -rd root=REPO
# and KLAYOUT_PATH on the kit's klayout folder. UNITS.json holds a list
# "units" of {model, w, l, ng, drain, gate, source, bulk}.

import json
import math
import sys

import pya

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
RINGS  = {"sg13_hv_nmos": "ptap", "sg13_hv_pmos": "ntap"}
FIELDS = ("model", "w", "l", "ng", "drain", "gate", "source", "bulk")

# ----------------------------------------------------------------------------
# Wiring geometry in um
# ----------------------------------------------------------------------------

UNIT_GAP    = 1.0              # between PCell outlines
RISER       = 0.30             # Metal1 riser width
CONT        = 0.16
CONT_SPACE  = 0.18
POLY_CONT   = 0.07
PAD_TOP     = -0.70            # gate pad below the Activ
TRACK       = 0.80             # Metal2 track height
TRACK_PITCH = 1.40
TRACK_TOP   = -2.00
TRACK_END   = 0.50             # Metal2 beyond the outer risers
VIA         = 0.19
VIA_SPACE   = 0.22
RING_MARGIN = 1.00             # drawn shapes to the ring's inner area


def fail(message):
    print(f"peer_array_pcell: {message}", file=sys.stderr)
    sys.exit(2)


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------

def positive(unit, key, index):
    value = unit.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        fail(f"unit {index}: {key} must be a positive number, got {value!r}")
    return float(value)


def read_units(path):
    try:
        with open(path) as handle:
            description = json.load(handle)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if not isinstance(description, dict) or not isinstance(description.get("units"), list) \
            or not description["units"]:
        fail(f"{path} holds no list of units")

    units = []
    for index, unit in enumerate(description["units"]):
        if not isinstance(unit, dict):
            fail(f"unit {index} is not an object")
        missing = [key for key in FIELDS if key not in unit]
        if missing:
            fail(f"unit {index} lacks {', '.join(missing)}")
        if unit["model"] not in PCELLS:
            fail(f"unit {index}: unknown model {unit['model']!r}")
        fingers = unit["ng"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            fail(f"unit {index}: ng must be a whole number of fingers, got {fingers!r}")
        for key in ("drain", "gate", "source", "bulk"):
            net = unit[key]
            if not isinstance(net, str) or not net or any(character.isspace() for character in net):
                fail(f"unit {index}: {key} must be a net name, got {net!r}")
        units.append(dict(unit, w=positive(unit, "w", index), l=positive(unit, "l", index),
                          name=str(unit.get("name", index))))

    # one well or substrate, so one device type and one bulk net
    models = {unit["model"] for unit in units}
    bulks = {unit["bulk"] for unit in units}
    if len(models) != 1 or len(bulks) != 1:
        fail(f"units must share one model and one bulk net, got {sorted(models)} and {sorted(bulks)}")

    flat = description.get("flatten", True)
    if not isinstance(flat, bool):
        fail(f"flatten must be true or false, got {flat!r}")
    return units, flat


# ----------------------------------------------------------------------------
# PCell geometry
# ----------------------------------------------------------------------------

def boxes(cell, number, datatype):
    shapes = cell.shapes(layout.layer(number, datatype))
    return sorted((shape.dbbox() for shape in shapes.each() if not shape.is_text()),
                  key=lambda box: box.center().x)


def pcell_of(unit, cache):
    key = (unit["model"], unit["w"], unit["l"], unit["ng"])
    if key in cache:
        return cache[key]

    # w is the finger width, the PCell takes the total
    parameters = {
        "w": f"{round(unit['w'] * unit['ng'], 4):g}u",
        "l": f"{round(unit['l'], 4):g}u",
        "ng": str(unit["ng"]),
    }
    cell = layout.create_cell(PCELLS[unit["model"]], "SG13_dev", parameters)
    if cell is None or cell.bbox().empty():
        fail(f"PCell {PCELLS[unit['model']]} could not be drawn with {parameters}")

    activ = max(boxes(cell, 1, 0), key=lambda box: box.area())
    columns = boxes(cell, 8, 0)
    gates = [box for box in boxes(cell, 5, 0) if box.bottom < activ.bottom and box.top > activ.top]
    if len(columns) != unit["ng"] + 1 or len(gates) != unit["ng"]:
        fail(f"PCell {PCELLS[unit['model']]} {parameters} has {len(columns)} Metal1 columns "
             f"and {len(gates)} gates")
    cache[key] = (cell, activ, columns, gates)
    return cache[key]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def cuts(shapes, x, y):
    """Two Via1 cuts stacked across a track centred on y."""
    for bottom in (y - VIA - VIA_SPACE / 2, y + VIA_SPACE / 2):
        shapes.insert(pya.DBox(x - VIA / 2, bottom, x + VIA / 2, bottom + VIA))


def draw(units, top_name, root):
    sys.path.insert(0, root)
    try:
        from harlin.guard_ring import guard_ring
    except ImportError as error:
        fail(f"harlin not found under {root}: {error}")

    top = layout.create_cell(top_name)
    poly = top.shapes(layout.layer(5, 0))
    contacts = top.shapes(layout.layer(6, 0))
    metal1 = top.shapes(layout.layer(8, 0))
    via1 = top.shapes(layout.layer(19, 0))
    metal2 = top.shapes(layout.layer(10, 0))
    pins = top.shapes(layout.layer(10, 2))
    texts = top.shapes(layout.layer(10, 25))

    # bulk track first, then nets as they appear
    bulk = units[0]["bulk"]
    order = [bulk]
    for unit in units:
        for key in ("drain", "gate", "source"):
            if unit[key] not in order:
                order.append(unit[key])
    track_y = {net: TRACK_TOP - TRACK / 2 - index * TRACK_PITCH for index, net in enumerate(order)}
    risers = {net: [] for net in order}

    cache = {}
    x = 0.0
    for unit in units:
        cell, activ, columns, gates = pcell_of(unit, cache)
        outline = cell.dbbox()
        shift = x - outline.left
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(shift, 0.0)))
        x += outline.width() + UNIT_GAP

        # source and drain columns alternate from the left
        for index, column in enumerate(columns):
            net = unit["source"] if index % 2 == 0 else unit["drain"]
            risers[net].append((shift + column.center().x, activ.bottom + RISER))

        # gate pad with two stacked contacts
        pad_bottom = PAD_TOP - 2 * CONT - CONT_SPACE - 2 * POLY_CONT
        for gate in gates:
            centre = shift + gate.center().x
            poly.insert(pya.DBox(centre - RISER / 2, pad_bottom, centre + RISER / 2, gate.bottom))
            for bottom in (pad_bottom + POLY_CONT, pad_bottom + POLY_CONT + CONT + CONT_SPACE):
                contacts.insert(pya.DBox(centre - CONT / 2, bottom, centre + CONT / 2, bottom + CONT))
            risers[unit["gate"]].append((centre, PAD_TOP))

    # risers down to their tracks
    for net, ends in risers.items():
        y = track_y[net]
        for centre, high in ends:
            metal1.insert(pya.DBox(centre - RISER / 2, y - TRACK / 2, centre + RISER / 2, high))
            cuts(via1, centre, y)

    # ring around the row and its tracks
    extent = top.dbbox()
    inner = extent.enlarged(RING_MARGIN, RING_MARGIN)
    ring = guard_ring(layout, RINGS[units[0]["model"]], round(inner.width(), 2),
                      round(inner.height(), 2), name="ring")
    top.insert(pya.DCellInstArray(ring.cell.cell_index(), pya.DTrans(inner.left, inner.bottom)))
    sides = [box for layer_name, box in ring.pins["ring"]
             if layer_name == "Metal1" and box.height() > box.width()]
    side = min(sides, key=lambda box: box.left)
    ring_x = inner.left + side.center().x

    # tracks, the bulk track out onto the ring's left side
    for net in order:
        y = track_y[net]
        xs = [centre for centre, _ in risers[net]]
        left = min(xs) - TRACK_END
        if net == bulk:
            left = ring_x - RISER / 2 - TRACK_END / 5
            cuts(via1, ring_x, y)
        right = max(xs) + TRACK_END
        metal2.insert(pya.DBox(left, y - TRACK / 2, right, y + TRACK / 2))
        label = min(xs)
        texts.insert(pya.DText(net, pya.DTrans(label, y)))
        pins.insert(pya.DBox(label - TRACK / 2, y - TRACK / 2, label + TRACK / 2, y + TRACK / 2))
    return top


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

try:
    spec_path = spec                         # noqa: F821 (set by -rd)
    out_path = out                           # noqa: F821
    root_path = root                         # noqa: F821
    top_name = globals().get("top", "PEER")
except NameError as error:
    fail(f"missing -rd variable ({error})")

units, flat = read_units(spec_path)
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    fail("PCell library SG13_dev is not available")

cell = draw(units, top_name, root_path)

# The deck merges parallel units and drops shorted dummies only inside one
# circuit, so the units are flattened into the top cell like the own array's.
if flat:
    cell.flatten(-1, True)
layout.write(out_path)
print(f"peer_array_pcell: wrote {out_path} with {len(units)} units")
