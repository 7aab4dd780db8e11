# ----------------------------------------------------------------------------
# madeup_layout.py    made-up transistor layouts for the gradient tests
# ----------------------------------------------------------------------------
# Each transistor has a 1 x 1 um gate centred exactly on its given point, so
# hand values follow from the points alone. Its source, gate and drain rise
# on Metal1 to a Metal2 wire of their own, which runs left to a Metal3 track
# of the net. Transistors at y <= 0 rise downward and the others upward, so
# two transistors of one half must not share a column.

from dataclasses import dataclass

import klayout.db as kdb

from harlin import tech

BULK = {"sg13_hv_nmos": "VSS", "sg13_hv_pmos": "VDD"}


@dataclass(frozen=True)
class Transistor:
    unit: str
    model: str
    x: float
    y: float
    drain: str
    gate: str
    source: str
    thick: bool = True


def nmos(unit, x, y, drain, gate, source, thick=True):
    return Transistor(unit, "sg13_hv_nmos", x, y, drain, gate, source, thick)


def pmos(unit, x, y, drain, gate, source):
    return Transistor(unit, "sg13_hv_pmos", x, y, drain, gate, source)


def _box(cell, layout, name, x1, y1, x2, y2):
    cell.shapes(tech.layer(layout, name)).insert(kdb.DBox(x1, y1, x2, y2))


def _square(cell, layout, name, x, y, half):
    _box(cell, layout, name, x - half, y - half, x + half, y + half)


def draw(path, name, transistors, ports=(), extra=()):
    """Writes the GDS of the transistors with Metal3 labels on the ports.

    extra holds (layer, x1, y1, x2, y2) boxes drawn as they are.
    """
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(name)

    for half in (True, False):
        spans = sorted((t.x - 2.0, t.x + 2.0) for t in transistors if (t.y <= 0) == half)
        for first, second in zip(spans, spans[1:]):
            if second[0] < first[1]:
                raise ValueError(f"transistors of one half share a column near x = {second[0] + 2.0}")

    nets = sorted({net for t in transistors for net in (t.drain, t.gate, t.source)})
    left = min(t.x for t in transistors) - 6.0
    track = {net: left - 1.0 * index for index, net in enumerate(nets)}
    low = min(t.y for t in transistors) - 4.0
    high = max(t.y for t in transistors) + 4.0
    wires = []

    for number, t in enumerate(transistors):
        x, y = t.x, t.y
        _box(top, layout, "Activ", x - 1.5, y - 0.5, x + 1.5, y + 0.5)
        _box(top, layout, "GatPoly", x - 0.5, y - 0.9, x + 0.5, y + 1.6)
        if t.thick:
            _box(top, layout, "ThickGateOx", x - 2.0, y - 1.3, x + 2.0, y + 2.0)
        if t.model == "sg13_hv_pmos":
            _box(top, layout, "pSD", x - 2.0, y - 1.0, x + 2.0, y + 1.0)
            _box(top, layout, "NWell", x - 2.5, y - 1.5, x + 2.5, y + 2.2)

        for slot, (column, row, net) in enumerate(((x - 1.0, y, t.source), (x, y + 1.3, t.gate),
                                                   (x + 1.0, y, t.drain))):
            level = (low - 0.6 * (3 * number + slot) if y <= 0 else high + 0.6 * (3 * number + slot))
            _square(top, layout, "Cont", column, row, 0.08)
            _square(top, layout, "Metal1", column, row, 0.2)
            _box(top, layout, "Metal1", column - 0.15, min(row, level) - 0.15,
                 column + 0.15, max(row, level) + 0.15)
            _square(top, layout, "Via1", column, level, 0.095)
            _box(top, layout, "Metal2", track[net] - 0.15, level - 0.15, column + 0.15, level + 0.15)
            _square(top, layout, "Via2", track[net], level, 0.095)
            wires.append(level)

    for net, x in track.items():
        _box(top, layout, "Metal3", x - 0.15, min(wires) - 0.3, x + 0.15, max(wires) + 0.3)
        if net in ports:
            top.shapes(tech.layer(layout, "Metal3.text")).insert(
                kdb.Text(net, kdb.Trans(round(x / layout.dbu), round(min(wires) / layout.dbu))))

    for layer, x1, y1, x2, y2 in extra:
        _box(top, layout, layer, x1, y1, x2, y2)
    layout.write(str(path))
    return path


def netlist(path, name, transistors, ports):
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [f"{t.unit} {t.drain} {t.gate} {t.source} {BULK[t.model]} {t.model} "
              f"w=1u l=1u ng=1 m=1" for t in transistors]
    lines += [".ends", ""]
    path.write_text("\n".join(lines))
    return path


def sensitivities(path, values, corner="tt", temp=27):
    lines = [f"# written by tests/madeup_layout.py, corner {corner}, {temp:g} C",
             "device,unit,model,w_um,l_um,sensitivity,sigma_mv,variance_mv2,share_percent"]
    for unit, value in values.items():
        lines.append(f"{unit[1:-1]},{unit},sg13_hv_nmos,1,1,{value},1,1,1")
    path.write_text("\n".join(lines) + "\n")
    return path
