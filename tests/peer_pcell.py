# ----------------------------------------------------------------------------
# peer_pcell.py    SG13_dev MOS PCell peer drawn in klayout batch mode
# ----------------------------------------------------------------------------

# The -rd value w is the finger width in um, and the PCell takes the total.

import sys

import pya

EXTENSION = 1.0            # um, wiring clear of the PCell


def fail(message):
    print(f"peer_pcell: {message}", file=sys.stderr)
    sys.exit(2)


try:
    device = device                          # noqa: F821 (set by -rd)
    finger_width = float(w)                  # noqa: F821
    gate_length = float(l)                   # noqa: F821
    fingers = int(ng)                        # noqa: F821
    top_name = top                           # noqa: F821
    out_path = out                           # noqa: F821
except NameError as error:
    fail(f"missing -rd variable ({error})")

if device not in ("nmosHV", "pmosHV"):
    fail(f"unknown device {device!r}")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    fail("PCell library SG13_dev is not available")

parameters = {
    "w": f"{round(finger_width * fingers, 4):g}u",
    "l": f"{round(gate_length, 4):g}u",
    "ng": str(fingers),
}
pcell = layout.create_cell(device, "SG13_dev", parameters)
if pcell is None or pcell.bbox().empty():
    fail(f"PCell {device} could not be drawn with {parameters}")

# The PCell is flattened into the top cell so that the joins below and its
# fingers sit in one circuit, where the deck can merge them.
top_cell = layout.create_cell(top_name)
top_cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
top_cell.flatten(-1, True)

# ----------------------------------------------------------------------------
# Join sources, drains and gates of a multi-finger PCell
# ----------------------------------------------------------------------------

# The kit deck merges parallel fingers only when their nets are shared, as
# they are inside the own unit, so the peer is wired the same way.

def boxes(number, datatype):
    shapes = top_cell.shapes(layout.layer(number, datatype))
    found = [shape.dbbox() for shape in shapes.each()]
    return sorted(found, key=lambda box: box.center().x)


if fingers > 1:
    activ = boxes(1, 0)
    low = min(box.bottom for box in activ)
    high = max(box.top for box in activ)
    columns = boxes(8, 0)
    gates = [box for box in boxes(5, 0) if box.bottom < low and box.top > high]
    if len(columns) != fingers + 1 or len(gates) != fingers:
        fail(f"PCell has {len(columns)} Metal1 columns and {len(gates)} gates for ng={fingers}")

    metal1 = top_cell.shapes(layout.layer(8, 0))
    poly = top_cell.shapes(layout.layer(5, 0))

    sources = columns[0::2]
    drains = columns[1::2]
    for box in sources:
        metal1.insert(pya.DBox(box.left, low - EXTENSION, box.right, box.bottom))
    metal1.insert(pya.DBox(sources[0].left, low - EXTENSION, sources[-1].right, low - EXTENSION + 0.3))
    for box in drains:
        metal1.insert(pya.DBox(box.left, box.top, box.right, high + EXTENSION))
    metal1.insert(pya.DBox(drains[0].left, high + EXTENSION - 0.3, drains[-1].right, high + EXTENSION))

    poly_low = low - EXTENSION - 0.6
    for box in gates:
        poly.insert(pya.DBox(box.left, poly_low, box.right, box.bottom))
    poly.insert(pya.DBox(gates[0].left, poly_low, gates[-1].right, poly_low + 0.3))

layout.write(out_path)
print(f"peer_pcell: wrote {out_path} with {device} {parameters}")
