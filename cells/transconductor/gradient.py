#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gradient.py    gradient offset of the block and the group cells
# ----------------------------------------------------------------------------

import argparse
import importlib.util
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from harlin import gradient, netlist, ngspice, params  # noqa: E402

HERE = Path(__file__).resolve().parent


def _module(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


offset_check = _module(HERE / "offset_check.py", "offset_check")
layouts = _module(ROOT / "cells" / "primitives" / "layouts.py", "layouts")

NETLIST    = ROOT / "build" / "netlist" / "transconductor.spice"
BLOCK      = ROOT / "build" / "gds" / "transconductor.gds"
PRIMITIVES = ROOT / "build" / "primitives"
FOLDER     = ROOT / "build" / "gradient"

# typical and the two extreme corners of the sign-off
CONDITIONS = [("tt", 27.0), ("ss", -40.0), ("ff", 85.0)]

# The four group cells as layouts.py draws them, with the input quad and the
# cascode bias devices of the block.
CELL_GROUPS = [(group.name, group.mirror + group.cascode) for group in layouts.GROUPS]
BLOCK_GROUPS = ([("input_quad", ("M1", "M2", "M3", "M4"))] + CELL_GROUPS
                + [("cascode_bias", ("MB2", "MB3", "MB4", "MB5", "MB6", "MB7"))])


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def check_groups(drawn, groups):
    """Every device of the layout in exactly one group."""
    owner = {}
    for name, devices in groups:
        for device in devices:
            if device in owner:
                raise gradient.GradientError(f"{device} is in groups {owner[device]} and {name}")
            owner[device] = name
    loose = sorted({unit.device for unit in drawn.units.values()} - set(owner))
    if loose:
        raise gradient.GradientError(f"{drawn.name}: device {loose[0]} is in no group")


def sensitivities(corner, temp, folder, reuse):
    run = Path(folder) / f"{corner}_{temp:g}"
    if not reuse:
        offset_check.sensitivity(NETLIST, corner, temp, run)
    return gradient.read_sensitivities(run / "sensitivity_units.csv")


def report(conditions, folder, reuse, block_gds=BLOCK, primitives=PRIMITIVES):
    block = gradient.drawn_units(block_gds, NETLIST)
    check_groups(block, BLOCK_GROUPS)
    cells = [(gradient.drawn_units(primitives / f"{name}.gds", primitives / f"{name}.spice"), name, devices)
             for name, devices in CELL_GROUPS]

    lines = []
    for corner, temp in conditions:
        read_corner, read_temp, values = sensitivities(corner, temp, folder, reuse)
        if (read_corner, read_temp) != (corner, temp):
            raise gradient.GradientError(f"sensitivities of {corner} {temp:g} C were written "
                                         f"for {read_corner} {read_temp:g} C")
        lines += ["", f"{corner} {temp:g} C, at 1 mV/mm", "", f"first block layout ({shown(block_gds)})"]
        lines += gradient.group_lines([gradient.group_sum(block, devices, values, name)
                                       for name, devices in BLOCK_GROUPS])
        lines += gradient.block_lines(gradient.block_sum(block, values))
        lines += ["", f"group cells ({shown(primitives)})"]
        lines += gradient.group_lines([gradient.group_sum(drawn, devices, values, name)
                                       for drawn, name, devices in cells])
    return lines


def command_line():
    parser = argparse.ArgumentParser(description="gradient offset of the block and its group cells")
    parser.add_argument("--at", nargs="+", default=[f"{corner}:{temp:g}" for corner, temp in CONDITIONS],
                        help="conditions as corner:temp")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--block", type=Path, default=BLOCK, help="GDS of the block")
    parser.add_argument("--primitives", type=Path, default=PRIMITIVES, help="folder of the group cells")
    parser.add_argument("--reuse", action="store_true",
                        help="read the sensitivity files of an earlier run instead of simulating")
    return parser


def conditions_of(texts):
    conditions = []
    for text in texts:
        corner, colon, temp = text.partition(":")
        try:
            conditions.append((corner, float(temp)))
        except ValueError:
            raise gradient.GradientError(f"condition {text!r} is not corner:temp") from None
        if not colon or not corner:
            raise gradient.GradientError(f"condition {text!r} is not corner:temp")
    return conditions


def main(arguments=None):
    options = command_line().parse_args(arguments)
    lines = report(conditions_of(options.at), options.folder, options.reuse, options.block,
                   options.primitives)
    options.folder.mkdir(parents=True, exist_ok=True)
    (options.folder / "report.txt").write_text("\n".join(lines).lstrip("\n") + "\n")
    print("\n".join(lines).lstrip("\n"))


if __name__ == "__main__":
    try:
        main()
    except (gradient.GradientError, netlist.NetlistError, offset_check.OffsetError,
            ngspice.SimulationError, params.ParamError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"gradient: {error}")
