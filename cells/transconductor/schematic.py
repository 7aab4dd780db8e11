# ----------------------------------------------------------------------------
# schematic.py    writes the transconductor schematic for xschem
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

PORTS = [
    ("VDD",   "iopin"),
    ("VSS",   "iopin"),
    ("INP",   "ipin"),
    ("INN",   "ipin"),
    ("OUT",   "opin"),
    ("IBIAS", "ipin"),
]

MODEL = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
BULK  = {"n": "VSS", "p": "VDD"}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Widths and lengths are those of one unit in um. A device is built of
# "series" stages from source to drain, each of "parallel" units.

#  name    type drain    gate     source   width  length  series  parallel
DEVICES = [
    # input quad
    ("M1",   "n", "D1",    "INP",   "S1",    4,     10,     5,      1),
    ("M2",   "n", "D2",    "INN",   "S2",    4,     10,     5,      1),
    ("M3",   "n", "VDD",   "INN",   "S1",    4,     10,     5,      1),
    ("M4",   "n", "VDD",   "INP",   "S2",    4,     10,     5,      1),

    # bias sinks
    ("M17",  "n", "IBIAS", "IBIAS", "VSS",   8,     10,     2,      1),
    ("M15",  "n", "S1",    "IBIAS", "VSS",   8,     10,     2,      1),
    ("M16",  "n", "S2",    "IBIAS", "VSS",   8,     10,     2,      1),

    # PMOS mirrors of I1
    ("M5",   "p", "P5",    "D1",    "VDD",   10,    10,     1,      4),
    ("MC5",  "p", "D1",    "VBPC",  "P5",    10,    1,      1,      1),
    ("M7",   "p", "P7",    "D1",    "VDD",   10,    10,     1,      4),
    ("MC7",  "p", "D10",   "VBPC",  "P7",    10,    1,      1,      1),
    ("M9",   "p", "P9",    "D1",    "VDD",   10,    10,     1,      4),
    ("MC9",  "p", "OUT",   "VBPC",  "P9",    10,    1,      1,      1),

    # PMOS mirrors of I2
    ("M6",   "p", "P6",    "D2",    "VDD",   10,    10,     1,      4),
    ("MC6",  "p", "D2",    "VBPC",  "P6",    10,    1,      1,      1),
    ("M8",   "p", "P8",    "D2",    "VDD",   10,    10,     1,      4),
    ("MC8",  "p", "D13",   "VBPC",  "P8",    10,    1,      1,      1),

    # NMOS copies
    ("M10",  "n", "D10",   "D10",   "VSS",   8,     10,     2,      1),
    ("M11",  "n", "S1",    "D10",   "VSS",   8,     10,     2,      1),
    ("M13",  "n", "D13",   "D13",   "VSS",   8,     10,     2,      1),
    ("M14",  "n", "S2",    "D13",   "VSS",   8,     10,     2,      1),
    ("M12",  "n", "N12",   "D13",   "VSS",   8,     10,     2,      1),
    ("MC12", "n", "OUT",   "VBNC",  "N12",   10,    4,      1,      1),

    # cascode bias
    # MB2 and MB4 work in triode under MB3 and MB5, which are sized as the
    # mirror cascodes, so that VBPC follows their Vsg over corners and
    # temperature. MB6 and MB7 run at the current densities of MC12 and M13,
    # which holds the drain of M12 at Vgs13.
    ("MB1",  "n", "VBPC",  "IBIAS", "VSS",   8,     10,     2,      1),
    ("MB2",  "p", "PB2",   "VBPC",  "VDD",   4,     10,     1,      1),
    ("MB3",  "p", "VBPC",  "VBPC",  "PB2",   10,    1,      1,      1),
    ("MB4",  "p", "PB4",   "VBPC",  "VDD",   4,     10,     1,      1),
    ("MB5",  "p", "VBNC",  "VBPC",  "PB4",   10,    1,      1,      1),
    ("MB6",  "n", "VBNC",  "VBNC",  "VBM",   10,    4,      1,      1),
    ("MB7",  "n", "VBM",   "VBM",   "VSS",   8,     10,     2,      1),
]


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def units():
    """Yield (instance, model, drain, gate, source, bulk, width, length)."""
    for name, kind, drain, gate, source, width, length, series, parallel in DEVICES:
        nodes = [source] + [f"{name}_{stage}" for stage in range(1, series)] + [drain]
        count = series * parallel
        letters = [chr(ord("A") + index) for index in range(count)] if count > 1 else [""]
        index = 0
        for stage in range(series):
            for _ in range(parallel):
                yield (name + letters[index], MODEL[kind], nodes[stage + 1], gate,
                       nodes[stage], BULK[kind], width, length)
                index += 1


def budget():
    instances = list(units())
    area = sum((width + 3) * (length + 3) for *_, width, length in instances)
    return len(instances), area


# ----------------------------------------------------------------------------
# xschem text
# ----------------------------------------------------------------------------

PIN_OFFSETS = {
    "n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}

COLUMNS = 8
PITCH_X = 260
PITCH_Y = 160


def label(x, y, net, number, left):
    flip = 0 if left else 1
    return (f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
            f"{{name=l{number} sig_type=std_logic lab={net}}}")


def schematic_text():
    lines = [
        "v {xschem version=3.4.7 file_version=1.2",
        "* ----------------------------------------------------------------------------",
        "* transconductor.sch    generated by cells/transconductor/schematic.py",
        "* ----------------------------------------------------------------------------",
        "}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        "T {Generated by cells/transconductor/schematic.py. Sizes are first estimates"
        " and the sizing script will replace them.} 0 -260 0 0 0.4 0.4 {}",
    ]

    for number, (port, symbol) in enumerate(PORTS, start=1):
        lines.append(f"C {{{symbol}.sym}} {number * 160} -160 0 0 {{name=p{number} lab={port}}}")

    labels = 0
    for count, (instance, model, drain, gate, source, bulk, width, length) in enumerate(units()):
        kind = "n" if model.endswith("nmos") else "p"
        x = (count % COLUMNS) * PITCH_X
        y = (count // COLUMNS) * PITCH_Y
        lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={instance}\n"
            f"l={length}u\nw={width}u\nng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}")
        for pin, net in (("D", drain), ("G", gate), ("S", source), ("B", bulk)):
            dx, dy = PIN_OFFSETS[kind][pin]
            labels += 1
            lines.append(label(x + dx, y + dy, net, labels, left=(pin == "G")))

    return "\n".join(lines) + "\n"


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else Path(__file__).with_name("transconductor.sch")
    instances, area = budget()
    if instances > 80 or area > 16000:
        sys.exit(f"layout budget exceeded: {instances} instances, {area} um2")
    target.write_text(schematic_text())
    print(f"{target}: {instances} instances, {area} um2 of unit area")


if __name__ == "__main__":
    main(sys.argv)
