# ----------------------------------------------------------------------------
# schematic.py    writes the transconductor schematic for xschem
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from harlin import params  # noqa: E402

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
# Topology
# ----------------------------------------------------------------------------

#  name    type drain    gate     source
TOPOLOGY = [
    # input quad
    ("M1",   "n", "D1",    "INP",   "S1"),
    ("M2",   "n", "D2",    "INN",   "S2"),
    ("M3",   "n", "VDD",   "INN",   "S1"),
    ("M4",   "n", "VDD",   "INP",   "S2"),

    # bias sinks
    ("M17",  "n", "IBIAS", "IBIAS", "VSS"),
    ("M15",  "n", "S1",    "IBIAS", "VSS"),
    ("M16",  "n", "S2",    "IBIAS", "VSS"),

    # PMOS mirrors of I1
    ("M5",   "p", "P5",    "D1",    "VDD"),
    ("MC5",  "p", "D1",    "VBPC",  "P5"),
    ("M7",   "p", "P7",    "D1",    "VDD"),
    ("MC7",  "p", "D10",   "VBPC",  "P7"),
    ("M9",   "p", "P9",    "D1",    "VDD"),
    ("MC9",  "p", "OUT",   "VBPC",  "P9"),

    # PMOS mirrors of I2
    ("M6",   "p", "P6",    "D2",    "VDD"),
    ("MC6",  "p", "D2",    "VBPC",  "P6"),
    ("M8",   "p", "P8",    "D2",    "VDD"),
    ("MC8",  "p", "D13",   "VBPC",  "P8"),

    # NMOS copies
    ("M10",  "n", "D10",   "D10",   "VSS"),
    ("M11",  "n", "S1",    "D10",   "VSS"),
    ("M13",  "n", "D13",   "D13",   "VSS"),
    ("M14",  "n", "S2",    "D13",   "VSS"),
    ("M12",  "n", "N12",   "D13",   "VSS"),
    ("MC12", "n", "OUT",   "VBNC",  "N12"),

    # cascode bias
    # MB2 and MB4 work in triode under MB3 and MB5, which are sized as the
    # mirror cascodes, so that VBPC follows their Vsg over corners and
    # temperature. MB6 and MB7 run at the current densities of MC12 and M13,
    # which holds the drain of M12 at Vgs13.
    ("MB1",  "n", "VBPC",  "IBIAS", "VSS"),
    ("MB2",  "p", "PB2",   "VBPC",  "VDD"),
    ("MB3",  "p", "VBPC",  "VBPC",  "PB2"),
    ("MB4",  "p", "PB4",   "VBPC",  "VDD"),
    ("MB5",  "p", "VBNC",  "VBPC",  "PB4"),
    ("MB6",  "n", "VBNC",  "VBNC",  "VBM"),
    ("MB7",  "n", "VBM",   "VBM",   "VSS"),
]


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# sizes.spice gives every device its unit and its series and parallel counts
# (harlin.params.device_sizes reads them).

SIZES = Path(__file__).with_name("sizes.spice")


def devices(sizes=SIZES):
    """Topology rows with width, length, series and parallel appended."""
    values = params.read(sizes)
    names = [name for name, *_ in TOPOLOGY]
    strangers = sorted({match.group(1) for match in map(params.SIZE_NAME.match, values) if match}
                       - {name.lower() for name in names})
    if strangers:
        raise params.ParamError(f"{sizes}: sizes of devices the schematic does not have: "
                                f"{', '.join(strangers)}")
    found = params.device_sizes(values, where=str(sizes), required=names)
    return [row + found[row[0].lower()] for row in TOPOLOGY]


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def suffixes(count):
    """Unit letters A to Z, then AA, AB and on, none for a lone unit."""
    if count == 1:
        return [""]
    result = []
    for index in range(count):
        letters = ""
        index += 1
        while index:
            index, rest = divmod(index - 1, 26)
            letters = chr(ord("A") + rest) + letters
        result.append(letters)
    return result


def units(sizes=SIZES):
    """Yield (instance, model, drain, gate, source, bulk, width, length)."""
    for name, kind, drain, gate, source, width, length, series, parallel in devices(sizes):
        nodes = [source] + [f"{name}_{stage}" for stage in range(1, series)] + [drain]
        letters = suffixes(series * parallel)
        index = 0
        for stage in range(series):
            for _ in range(parallel):
                yield (name + letters[index], MODEL[kind], nodes[stage + 1], gate,
                       nodes[stage], BULK[kind], width, length)
                index += 1


def budget(sizes=SIZES):
    instances = list(units(sizes))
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


def schematic_text(sizes=SIZES):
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
        "T {Generated by cells/transconductor/schematic.py. Sizes come from sizes.spice,"
        " written by sizing.py.} 0 -260 0 0 0.4 0.4 {}",
    ]

    for number, (port, symbol) in enumerate(PORTS, start=1):
        lines.append(f"C {{{symbol}.sym}} {number * 160} -160 0 0 {{name=p{number} lab={port}}}")

    labels = 0
    for count, (instance, model, drain, gate, source, bulk, width, length) in enumerate(units(sizes)):
        kind = "n" if model.endswith("nmos") else "p"
        x = (count % COLUMNS) * PITCH_X
        y = (count // COLUMNS) * PITCH_Y
        lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={instance}\n"
            f"l={length:g}u\nw={width:g}u\nng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}")
        for pin, net in (("D", drain), ("G", gate), ("S", source), ("B", bulk)):
            dx, dy = PIN_OFFSETS[kind][pin]
            labels += 1
            lines.append(label(x + dx, y + dy, net, labels, left=(pin == "G")))

    return "\n".join(lines) + "\n"


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else Path(__file__).with_name("transconductor.sch")
    try:
        text = schematic_text()
        instances, area = budget()
    except params.ParamError as error:
        sys.exit(f"schematic.py: {error}")
    target.write_text(text)
    print(f"{target}: {instances} instances, {area:g} um2 of unit area")


if __name__ == "__main__":
    main(sys.argv)
