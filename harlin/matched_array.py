# ----------------------------------------------------------------------------
# matched_array.py    interleaved unit rows and the cascode mirror
# ----------------------------------------------------------------------------

import json
import numbers
import re
from dataclasses import dataclass, field

import klayout.db as kdb

from harlin.guard_ring import CLEARANCE, guard_ring
from harlin.primitive import Primitive, create_cell, existing
from harlin.tech import BBOX_GRID, DEVICES, RULES, check_size, layer, to_dbu
from harlin.unit_mos import (CONT, CONT_ACTIV, CONT_GATE, CONT_SPACE, ENDCAP, M1_CONT_END,
                             M1_VIA_END, POLY_CONT, VIA, VIA_SPACE)

# ----------------------------------------------------------------------------
# Geometry in database units (nm)
# ----------------------------------------------------------------------------

VIA_END     = M1_VIA_END
M1_END      = M1_CONT_END

RISER       = VIA + 2 * to_dbu(RULES["V1_c"])   # Metal1 column and riser width
TRACK       = to_dbu(RULES["Mn_a"])             # signal track, Metal2
TRACK_SPACE = to_dbu(RULES["Mn_b"])
RAIL        = 2 * VIA + VIA_SPACE + 20          # bulk rail, two stacked cuts
RAIL_SPACE  = to_dbu(RULES["Mn_e"])             # beside a line wider than 0.39 um
PAIR        = VIA + VIA_SPACE                   # cut centre to cut centre along a track
PAD         = 2 * VIA + VIA_SPACE + 2 * VIA_END # Metal1 and Metal3 pad along a track
PAD_M1      = VIA + 2 * to_dbu(RULES["V1_c"])
PAD_M3      = VIA + 2 * to_dbu(RULES["Vn_c"])
JUMPER      = TRACK                             # Metal3 column between bands
JUMPER_STEP = PAD // 2 + TRACK_SPACE + JUMPER // 2
ACTIV_GAP   = 340                               # pads of facing columns pass a riser at 0.185 um
BAND_GAP    = 200                               # track band to Activ or gate head
HEAD_GAP    = 220                               # Activ to gate head poly
HEAD        = CONT + 2 * POLY_CONT
EDGE        = 150                               # metal to cell edge, half a space
WELL        = to_dbu(RULES["NW_c1"])            # Activ to cell edge
BAR_LEFT    = 200                               # bulk bar, Metal1
BAR         = RISER
BAR_GAP     = 400                               # last Activ to the right bulk bar
TRACK_END   = BAR_GAP + BAR + 60                # last Activ to the end of the tracks
BESIDE_GAP  = 340                               # last unit of a row to the units beside it
TAP         = CONT + 2 * CONT_ACTIV             # tap column Activ width
TAP_INSET   = 300                               # tap Activ to the array's edge, TGO.a
IMPLANT     = to_dbu(RULES["pSD_c1"])           # pSD around a tap, or its hole
TIE_REACH   = 19000                             # LU.a and LU.b reach, less a margin

# A rail holds its two cuts stacked across it. A signal track is one cut
# high, so its two cuts stand side by side along it on a pad.
CUTS = (10, 10 + VIA + VIA_SPACE)

LETTER = re.compile(r"[A-Z]\Z")
DUMMY = "d"
KINDS = {"sg13_hv_nmos": "ptap", "sg13_hv_pmos": "ntap"}
MAX_UNITS = 400


class ArrayError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    device: str
    l: float
    fingers: int = 1


@dataclass(frozen=True)
class Member:
    """A device of series stages of parallel units, placed by its letter.

    stages, if given, holds the stage (1 to series) of each of the member's
    units in reading order of the patterns. By default the first `parallel`
    units are stage 1, the next stage 2, and so on. flips, if given, holds 1
    for each unit in that order that is drawn mirrored, drain column left.
    """
    name: str
    letter: str
    w: float
    series: int
    parallel: int
    drain: str
    gate: str
    source: str
    stages: str = ""
    flips: str = ""

    def stage_net(self, stage):
        return f"{self.name}_{stage}"

    def nets_of(self, stage):
        """Source and drain net of a stage, counted from 1 at the source."""
        low = self.source if stage == 1 else self.stage_net(stage - 1)
        high = self.drain if stage == self.series else self.stage_net(stage)
        return low, high


@dataclass(frozen=True)
class Array:
    unit: Unit
    members: tuple
    patterns: tuple


@dataclass
class Placed:
    """One drawn unit: its member (None for a dummy), stage and gate box."""
    member: str
    stage: int
    row: int
    column: int
    source: str
    drain: str
    gate: str
    flip: bool = False
    gates: list = field(default_factory=list)


@dataclass
class ArrayPrimitive(Primitive):
    units: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _count(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ArrayError(f"{name} must be an integer, got {value!r}")
    if value < low or value > high:
        raise ArrayError(f"{name} = {value} is outside {low} to {high}")
    return int(value)


def _net(name, value):
    if not isinstance(value, str) or not value or any(c.isspace() for c in value):
        raise ArrayError(f"{name} must be a net name without spaces, got {value!r}")
    return value


def _check_unit(unit):
    if not isinstance(unit, Unit):
        raise ArrayError(f"unit must be a Unit, got {unit!r}")
    if unit.device not in DEVICES:
        raise ArrayError(f"unit device must be one of {sorted(DEVICES)}, got {unit.device!r}")
    limits = DEVICES[unit.device]
    try:
        length = check_size("l", unit.l, limits["min_l"], limits["max_l"])
    except ValueError as error:
        raise ArrayError(f"unit {error}") from None
    fingers = _count("unit fingers", unit.fingers, 1, 20)
    return length, fingers


def _check_array(array, shared_drains=()):
    """Members by letter and the placed units of each row, or a clear error."""
    if not isinstance(array, Array):
        raise ArrayError(f"expected an Array, got {array!r}")
    length, fingers = _check_unit(array.unit)
    limits = DEVICES[array.unit.device]
    if not array.members:
        raise ArrayError("an array needs at least one member")

    members = {}
    names = set()
    for member in array.members:
        if not isinstance(member, Member):
            raise ArrayError(f"expected a Member, got {member!r}")
        if not isinstance(member.letter, str) or not LETTER.match(member.letter):
            raise ArrayError(f"{member.name}: letter must be one capital letter, got {member.letter!r}")
        if member.letter in members:
            raise ArrayError(f"letter {member.letter} is given to both {members[member.letter].name} "
                             f"and {member.name}")
        if not isinstance(member.name, str) or not member.name or member.name in names:
            raise ArrayError(f"member name {member.name!r} is empty or given twice")
        try:
            check_size(f"{member.name} w", member.w, limits["min_w"], limits["max_w"])
        except ValueError as error:
            raise ArrayError(str(error)) from None
        _count(f"{member.name} series", member.series, 1, 50)
        _count(f"{member.name} parallel", member.parallel, 1, 50)
        for pin in ("drain", "gate", "source"):
            _net(f"{member.name} {pin}", getattr(member, pin))
        names.add(member.name)
        members[member.letter] = member

    # stage nets belong to their member alone
    outer = {net for member in members.values() for net in (member.drain, member.gate, member.source)}
    for member in members.values():
        for stage in range(1, member.series):
            net = member.stage_net(stage)
            if net in outer:
                raise ArrayError(f"stage net {net} of {member.name} is also a terminal net")

    # drains shared only where the schematic shares them
    shared = set(shared_drains)
    owners = {}
    for member in members.values():
        other = owners.get(member.drain)
        if other is not None and member.drain not in shared:
            raise ArrayError(f"{other} and {member.name} share the drain net {member.drain}, "
                             f"which the schematic gives no two drains")
        owners[member.drain] = member.name

    # patterns
    patterns = array.patterns
    if isinstance(patterns, str) or not patterns:
        raise ArrayError("patterns must be a list of row strings")
    widths = set()
    for row, pattern in enumerate(patterns):
        if not isinstance(pattern, str) or len(pattern) < 3:
            raise ArrayError(f"row {row + 1}: pattern {pattern!r} is too short")
        unknown = sorted({letter for letter in pattern if letter != DUMMY and letter not in members})
        if unknown:
            raise ArrayError(f"row {row + 1}: unknown letter {', '.join(unknown)} in {pattern!r}")
        if pattern[0] != DUMMY or pattern[-1] != DUMMY:
            raise ArrayError(f"row {row + 1}: {pattern!r} needs a dummy unit d at both ends")
        widths.add(len(pattern))
    if len(widths) != 1:
        raise ArrayError(f"rows of unequal width: {', '.join(str(len(p)) for p in patterns)} units")
    if sum(len(p) for p in patterns) > MAX_UNITS:
        raise ArrayError(f"more than {MAX_UNITS} units in one array")

    # unit counts against the pattern
    occurrences = {letter: [] for letter in members}
    for row, pattern in enumerate(patterns):
        for column, letter in enumerate(pattern):
            if letter != DUMMY:
                occurrences[letter].append((row, column))
    for letter, member in members.items():
        found = len(occurrences[letter])
        wanted = member.series * member.parallel
        if found != wanted:
            raise ArrayError(f"{member.name} ({letter}) has {found} units in the pattern, "
                             f"expected {member.series} x {member.parallel} = {wanted}")

    # odd shares stand in pairs of rows, the second reversed
    for letter, member in members.items():
        if member.series * member.parallel == 1:
            continue
        odd = [row for row, pattern in enumerate(patterns) if pattern.count(letter) % 2]
        unpaired = [row for row in odd
                    if row ^ 1 >= len(patterns) or patterns[row] != patterns[row ^ 1][::-1]]
        if unpaired:
            raise ArrayError(f"{member.name} ({letter}) has an odd share of row {unpaired[0] + 1} "
                             f"without its reversed partner row; rows with odd shares come in pairs "
                             f"({len(odd)} such rows of {len(patterns)})")

    placed = {}
    for letter, member in members.items():
        stages = _stages(member)
        flips = _flips(member)
        for (row, column), stage, flip in zip(occurrences[letter], stages, flips):
            source, drain = member.nets_of(stage)
            placed[row, column] = Placed(member.name, stage, row, column, source, drain, member.gate, flip)
    return members, placed, length, fingers


def _stages(member):
    count = member.series * member.parallel
    if not member.stages:
        return [index // member.parallel + 1 for index in range(count)]
    if not isinstance(member.stages, str) or len(member.stages) != count \
            or not all(c.isdigit() for c in member.stages):
        raise ArrayError(f"{member.name}: stages {member.stages!r} must be {count} digits")
    stages = [int(c) for c in member.stages]
    for stage in range(1, member.series + 1):
        if stages.count(stage) != member.parallel:
            raise ArrayError(f"{member.name}: stage {stage} has {stages.count(stage)} units "
                             f"in {member.stages!r}, expected {member.parallel}")
    if any(stage < 1 or stage > member.series for stage in stages):
        raise ArrayError(f"{member.name}: stages {member.stages!r} name a stage outside 1 to {member.series}")
    return stages


def _flips(member):
    count = member.series * member.parallel
    if not member.flips:
        return [False] * count
    if not isinstance(member.flips, str) or len(member.flips) != count or set(member.flips) - {"0", "1"}:
        raise ArrayError(f"{member.name}: flips {member.flips!r} must be {count} digits 0 or 1")
    return [c == "1" for c in member.flips]


# ----------------------------------------------------------------------------
# Pattern from unit counts
# ----------------------------------------------------------------------------

def interleave(counts, rows=1):
    """Symmetric row patterns from (letter, units) pairs, dummies at the ends.

    Each row takes an equal share of every member. Half of a member's share
    goes left of the centre in turn with the others and the other half is
    mirrored to the right, so each member's units have their centroid on the
    row's centre line. An odd share puts one unit of each such member in a
    middle run, which leaves its centroid off the centre line, so such rows
    come in pairs with the second reversed and an odd number of rows fails.
    A member of one unit, such as a cascode, has no centroid to keep and may
    stand alone.
    """
    rows = _count("rows", rows, 1, 50)
    counts = list(counts)
    if not counts:
        raise ArrayError("interleave needs at least one member")
    letters = [letter for letter, _ in counts]
    if len(set(letters)) != len(letters) or any(not LETTER.match(str(letter)) for letter in letters):
        raise ArrayError(f"letters must be distinct capital letters, got {letters}")
    shares = {}
    for letter, units in counts:
        units = _count(f"units of {letter}", units, 1, MAX_UNITS)
        if units % rows:
            raise ArrayError(f"{units} units of {letter} do not split into {rows} rows")
        shares[letter] = units // rows

    halves = {letter: share // 2 for letter, share in shares.items()}
    left = []
    while any(halves.values()):
        for letter in letters:
            if halves[letter]:
                left.append(letter)
                halves[letter] -= 1
    middle = [letter for letter in letters if shares[letter] % 2]
    paired = [letter for letter in middle if shares[letter] * rows > 1]
    if paired and rows % 2:
        raise ArrayError(f"{', '.join(paired)} would have an odd share of each of {rows} rows; "
                         f"rows with odd shares come in pairs, the second reversed")
    row = DUMMY + "".join(left + middle + left[::-1]) + DUMMY
    return tuple(row if number % 2 == 0 else row[::-1] for number in range(rows))


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

@dataclass
class _Row:
    array: int
    index: int
    gate_up: bool = False
    beside: list = field(default_factory=list)
    zone: tuple = (0, 0)
    sd_band: int = 0
    gate_band: int = 0


def _unit_width(length, fingers):
    return 2 * CONT_ACTIV + CONT + fingers * (2 * CONT_GATE + length + CONT)


def _order(members, bulk):
    nets = []
    for member in members.values():
        for stage in range(1, member.series + 1):
            for net in member.nets_of(stage):
                if net not in nets:
                    nets.append(net)
        if member.gate not in nets:
            nets.append(member.gate)
    if bulk not in nets:
        nets.append(bulk)
    return nets


def _column_nets(unit, fingers):
    """Net of each contact column from the left."""
    first, second = (unit.drain, unit.source) if unit.flip else (unit.source, unit.drain)
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def _lanes(nets, single, order):
    """Tracks of one band from its nets and their column ordinals.

    A stage net of a member with one unit per stage joins two risers, so it
    is drawn as a segment between them, and segments that do not come within
    two columns of each other share a lane.
    """
    lanes = [[(net, None)] for net in order if net in nets and net not in single]
    segments = sorted((min(nets[net]), max(nets[net]), net) for net in nets if net in single)
    packed = []
    for low, high, net in segments:
        for lane in packed:
            if lane[-1][1][1] + 2 <= low:
                lane.append((net, (low, high)))
                break
        else:
            packed.append([(net, (low, high))])
    return lanes + packed


def _lane_height(lane, bulk):
    return RAIL if lane[0][0] == bulk and lane[0][1] is None else TRACK


def _lane_offsets(lanes, bulk):
    """Bottom of each lane above the band's bottom, and the band's height."""
    offsets, height = [], 0
    for number, lane in enumerate(lanes):
        if number:
            rails = _lane_height(lanes[number - 1], bulk) == RAIL or _lane_height(lane, bulk) == RAIL
            height += RAIL_SPACE if rails else TRACK_SPACE
        offsets.append(height)
        height += _lane_height(lane, bulk)
    return offsets, height


def _band_height(lanes, bulk):
    return _lane_offsets(lanes, bulk)[1]


def _compose(layout, name, arrays, bulk, ring, kind_name, shared_drains=(), beside=None):
    if not isinstance(layout, kdb.Layout) or abs(layout.dbu - 0.001) > 1e-12:
        raise ArrayError("layout must be a klayout.db.Layout with a dbu of 0.001 um")
    _net("bulk", bulk)
    checked = [_check_array(array, shared_drains) for array in arrays]
    devices = {array.unit.device for array in arrays}
    if len(devices) != 1:
        raise ArrayError(f"arrays of one well hold one device type, got {sorted(devices)}")
    device = devices.pop()
    names = [member.name for members, *_ in checked for member in members.values()]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise ArrayError(f"member {', '.join(twice)} appears in two arrays")

    order = []
    for members, *_ in checked:
        for net in _order(members, bulk):
            if net not in order:
                order.append(net)
    single = {member.stage_net(stage) for members, *_ in checked for member in members.values()
              if member.parallel == 1 for stage in range(1, member.series)}

    # rows from the bottom, arrays stacked in the order given from the top,
    # and the rows of an array beside the others right of the lowest rows
    stacked = [number for number in range(len(arrays)) if number != beside]
    rows = []
    for number in reversed(stacked):
        for index in reversed(range(len(arrays[number].patterns))):
            rows.append(_Row(number, index))
    if beside is not None:
        extra = list(reversed(range(len(arrays[beside].patterns))))
        if len(extra) > len(rows):
            raise ArrayError(f"{len(extra)} rows cannot stand beside {len(rows)} rows")
        for row, index in zip(rows, extra):
            row.beside.append((beside, index))

    def units_of(number, index):
        members, placed, length, fingers = checked[number]
        units = []
        for column, letter in enumerate(arrays[number].patterns[index]):
            unit = placed.get((index, column))
            if unit is None:
                unit = Placed(None, 0, index, column, bulk, bulk, bulk)
            units.append(unit)
        return units

    segments_of_row = [[(row.array, units_of(row.array, row.index))] +
                       [(number, units_of(number, index)) for number, index in row.beside] for row in rows]

    def fingers_of(number):
        return checked[number][3]

    def agree(lower, upper, gate):
        for (number, below), (other, above) in zip(lower, upper):
            if number != other or len(below) != len(above):
                return False
            for a, b in zip(below, above):
                if gate and a.gate != b.gate:
                    return False
                if not gate and _column_nets(a, fingers_of(number)) != _column_nets(b, fingers_of(number)):
                    return False
        return True

    # End dummies reach the bulk sideways, the first through the bar, the
    # last through the ring and those between a row and the units beside it
    # through a tie column kept there, so that no band holds the bulk net
    # for dummies alone.
    linked = set()
    if ring:
        for position, segments in enumerate(segments_of_row):
            for index, (number, units) in enumerate(segments):
                for column in (0, len(units) - 1):
                    if units[column].member is None:
                        linked.add((position, index, column))

    # column ordinals of every net, row by row
    ordinals = []
    for position, segments in enumerate(segments_of_row):
        sd, gates, count = {}, {}, 0
        for index, (number, units) in enumerate(segments):
            for column, unit in enumerate(units):
                columns = _column_nets(unit, fingers_of(number))
                for offset, net in enumerate(columns):
                    if (position, index, column) not in linked:
                        sd.setdefault(net, []).append(count + offset)
                if unit.member is not None:
                    gates.setdefault(unit.gate, []).append(count + len(columns) // 2)
                count += len(columns)
        ordinals.append((sd, gates))

    # bands: neighbour rows of an array face each other with the same kind
    # of band and share it where every column carries the same nets on that
    # side, because their risers meet in the shared band; each array starts
    # with the orientation that gives the lower cell
    def plan(starts):
        stack, bands, sides = [], [], []
        up = None
        for position, row in enumerate(rows):
            previous = rows[position - 1] if position else None
            if previous is None or previous.array != row.array:
                if previous is not None:
                    stack.append(("gap", 2 * EDGE))
                up = starts[row.array]
                bands.append({})
                stack.append(("band", len(bands) - 1))
            else:
                was = up
                up = not up
                if not agree(segments_of_row[position - 1], segments_of_row[position], gate=was):
                    stack.append(("gap", 2 * EDGE))
                    bands.append({})
                    stack.append(("band", len(bands) - 1))
            below = len(bands) - 1
            stack.append(("row", position))
            bands.append({})
            stack.append(("band", len(bands) - 1))
            above = len(bands) - 1
            gate_band, sd_band = (above, below) if up else (below, above)
            sides.append((up, gate_band, sd_band))
            sd, gates = ordinals[position]
            for net, found in sd.items():
                bands[sd_band].setdefault(net, []).extend(found)
            for net, found in gates.items():
                bands[gate_band].setdefault(net, []).extend(found)
        count = {}
        for band in bands:
            for net in band:
                count[net] = count.get(net, 0) + 1
        local = {net for net in single if count.get(net) == 1}
        lanes = [_lanes(band, local, order) for band in bands]
        height = 2 * EDGE + sum(item for kind, item in stack if kind == "gap")
        height += sum(_band_height(lane, bulk) for lane in lanes)
        for row in rows:
            height += 2 * BAND_GAP + zone_height(row)
        return height, stack, bands, lanes, sides

    widths = {}
    for number, (members, placed, length, fingers) in enumerate(checked):
        widths[number] = max(to_dbu(member.w) for member in members.values())

    def zone_height(row):
        return max(widths[number] for number in [row.array] + [n for n, _ in row.beside]) + HEAD_GAP + HEAD

    choices = []
    for mask in range(2 ** len(stacked)):
        starts = {number: bool(mask >> bit & 1) for bit, number in enumerate(stacked)}
        choices.append(plan(starts))
    height, stack, bands, lanes, sides = min(choices, key=lambda choice: choice[0])
    for row, (up, gate_band, sd_band) in zip(rows, sides):
        row.gate_up, row.gate_band, row.sd_band = up, gate_band, sd_band

    # heights
    track_y, tracks = {}, {}
    y = EDGE
    for kind, item in stack:
        if kind == "gap":
            y += item
        elif kind == "band":
            track_y[item] = y
            offsets, band = _lane_offsets(lanes[item], bulk)
            for lane, offset in zip(lanes[item], offsets):
                for net, span in lane:
                    tracks[item, net] = y + offset
            y += band
        else:
            row = rows[item]
            row.zone = (y + BAND_GAP, y + BAND_GAP + zone_height(row))
            y = row.zone[1] + BAND_GAP
    segmented = {(index, net) for index, band in enumerate(lanes) for lane in band for net, span in lane if span}

    def band_top(index):
        return track_y[index] + _band_height(lanes[index], bulk)

    # columns, with tie columns wherever a unit would lie out of reach of a tie
    grid = to_dbu(BBOX_GRID)
    height = -(-height // grid) * grid
    first_activ = max(WELL, BAR_LEFT + BAR + 180 - (CONT_ACTIV + CONT // 2 - RISER // 2))
    array_y, rows_of = {}, {}
    for row in rows:
        for number in [row.array] + [n for n, _ in row.beside]:
            low, high = array_y.get(number, (height, 0))
            array_y[number] = (min(low, min(track_y[row.sd_band], track_y[row.gate_band]) - EDGE),
                               max(high, max(band_top(row.sd_band), band_top(row.gate_band)) + EDGE))
            rows_of.setdefault(number, []).append(row)

    jumped = []
    for net in order:
        if net == bulk:
            continue
        if sum(1 for band in bands if net in band) > 1:
            jumped.append(net)

    def cell_width(units_end):
        return -(-max(units_end + TRACK_END + EDGE, units_end + WELL) // grid) * grid

    # The ring's top and bottom sides reach a row only where it lies near
    # them. Every other unit must find a tie along its row, and the right
    # side of the ring lies beyond the right bulk bar.
    sizes, needs = {}, {}
    for number, (members, placed, length, fingers) in enumerate(checked):
        sizes[number] = (len(arrays[number].patterns[0]), _unit_width(length, fingers))
        far = 0
        for row in rows_of[number]:
            low, high = row.zone
            middle = height / 2
            nearest = middle if low <= middle <= high else (high if high < middle else low)
            far = max(far, min(nearest, height - nearest) + CLEARANCE)
        needs[number] = not ring or far > TIE_REACH

    ties = {number: 0 for number in sizes}
    last = {number: False for number in sizes}
    host = rows[0].array
    if beside is not None and ring:
        needs[host] = last[host] = True
    while True:
        lefts, taps, ends = {}, {}, {}
        for number in stacked + ([beside] if beside is not None else []):
            count, unit_width = sizes[number]
            start = first_activ if number != beside else max(ends[n] for n in stacked) + BESIDE_GAP
            boundaries = _tie_boundaries(count, ties[number], ends=not ring) if needs[number] else []
            if needs[number] and last[number]:
                boundaries = sorted(set(boundaries) | {count})
            lefts[number], taps[number] = _place_columns(start, count, unit_width, boundaries)
            ends[number] = max([lefts[number][-1] + unit_width] + [x + TAP for x in taps[number]])
        units_end = max(ends.values())
        width = cell_width(units_end)
        sides_x = (-CLEARANCE, width + CLEARANCE) if ring else (None, None)
        short = {}
        for number, (count, unit_width) in sizes.items():
            if needs[number]:
                reach = _row_reach(lefts[number], unit_width, taps[number], *sides_x)
                if reach > TIE_REACH:
                    short[number] = reach
        if not short:
            break
        # a column after the last unit shifts no unit, so it comes first
        for number, reach in short.items():
            count = sizes[number][0]
            if not last[number]:
                last[number] = True
                continue
            ties[number] += 2 if count % 2 else 1
            if ties[number] > count + 1:
                raise ArrayError(f"a unit {sizes[number][1] / 1000:g} um wide lies {reach / 1000:.2f} um "
                                 f"from a tie with a tie column beside every unit")

    # Jumpers stand on Metal3 over the middle of the lowest array, so that
    # the units on either side reach them along equal lengths of track.
    middle = (first_activ + ends[host]) // 2
    first = middle - (len(jumped) - 1) * JUMPER_STEP // 2 - JUMPER // 2
    jumper_x = {net: (first + index * JUMPER_STEP) // 5 * 5 for index, net in enumerate(jumped)}
    track_right = units_end + TRACK_END

    # riser places of the segmented nets
    spans = {}
    for row, segments in zip(rows, segments_of_row):
        for number, units in segments:
            length, fingers = checked[number][2], checked[number][3]
            for column, unit in enumerate(units):
                left = lefts[number][column]
                for offset, net in enumerate(_column_nets(unit, fingers)):
                    if (row.sd_band, net) in segmented:
                        x = left + CONT_ACTIV + CONT // 2 + offset * (2 * CONT_GATE + length + CONT)
                        low, high = spans.get((row.sd_band, net), (x, x))
                        spans[row.sd_band, net] = (min(low, x), max(high, x))

    def track_box(index, net):
        bottom = tracks[index, net]
        top = bottom + (RAIL if net == bulk and (index, net) not in segmented else TRACK)
        if (index, net) in segmented:
            low, high = spans[index, net]
            return kdb.Box(low - PAD // 2, bottom, high + PAD // 2, top)
        return kdb.Box(EDGE, bottom, track_right, top)

    # pins
    pins = {}
    for (index, net) in sorted(tracks, key=lambda key: tracks[key]):
        pins.setdefault(net, []).append(("Metal2", _dbox(track_box(index, net))))

    ring_cell = None
    if ring:
        ring_cell = guard_ring(layout, KINDS[device], width / 1000, height / 1000)
        for metal, box in ring_cell.pins["ring"]:
            pins.setdefault(bulk, []).append((metal, box))
        bbox = ring_cell.bbox
    else:
        bbox = kdb.DBox(0, 0, width / 1000, height / 1000)

    description = json.dumps({
        "arrays": [[vars(array.unit), [vars(m) for m in array.members], list(array.patterns)]
                   for array in arrays],
        "bulk": bulk, "ring": ring, "shared": sorted(shared_drains), "beside": beside,
    }, sort_keys=True)
    parameters = dict(primitive=kind_name, description=description)
    if name is None:
        first = [member.name for member in arrays[0].members]
        name = f"{kind_name}_{'_'.join(first)}"
    drawn = existing(layout, name, pins, bbox, parameters)
    if drawn is not None:
        raise ArrayError(f"cell {name} is already drawn; give each array its own name")
    cell = create_cell(layout, name, parameters)

    def draw(layer_name, box):
        cell.shapes(layer(layout, layer_name)).insert(box)

    # wells and implants
    outline = kdb.Box(0, 0, width, height)
    draw("ThickGateOx", outline)
    if device == "sg13_hv_pmos":
        draw("NWell", outline)
        implant = kdb.Region(outline)
        for number, positions in taps.items():
            low, high = array_y[number]
            for left in positions:
                implant -= kdb.Region(kdb.Box(left - IMPLANT, low, left + TAP + IMPLANT, high))
        cell.shapes(layer(layout, "pSD")).insert(implant)

    # tracks
    for index, net in tracks:
        draw("Metal2", track_box(index, net))

    # units
    placed_units, landings = [], {}
    for position, (row, segments) in enumerate(zip(rows, segments_of_row)):
        for index, (number, units) in enumerate(segments):
            members, placed, length, fingers = checked[number]
            for column, unit in enumerate(units):
                member = None if unit.member is None else next(
                    m for m in members.values() if m.name == unit.member)
                w = widths[number] if member is None else to_dbu(member.w)
                unit.gates = _draw_unit(draw, lefts[number][column], row, w, length, fingers, unit,
                                        tracks, bulk, segmented, landings, (position, index, column) in linked)
                placed_units.append(unit)
    _draw_landings(draw, landings)

    # dummy links to the bar, a tie column or the ring
    for position, (row, segments) in enumerate(zip(rows, segments_of_row)):
        for index, (number, units) in enumerate(segments):
            length, fingers = checked[number][2], checked[number][3]
            unit_width = _unit_width(length, fingers)
            for column in (0, len(units) - 1):
                if (position, index, column) not in linked:
                    continue
                left = lefts[number][column]
                span = (row.zone[0], row.zone[0] + RISER) if row.gate_up else (row.zone[1] - RISER, row.zone[1])
                if column == 0 and index == 0:
                    box = kdb.Box(BAR_LEFT, span[0], left + CONT_ACTIV + CONT, span[1])
                elif column == 0:
                    tap = max(x for x in taps[host] if x < left)
                    box = kdb.Box(tap + TAP // 2, span[0], left + CONT_ACTIV + CONT, span[1])
                elif index == len(segments) - 1:
                    box = kdb.Box(left + unit_width - CONT_ACTIV - CONT, span[0], width + CLEARANCE + 100, span[1])
                else:
                    tap = min(x for x in taps[host] if x > left)
                    box = kdb.Box(left + unit_width - CONT_ACTIV - CONT, span[0], tap + TAP // 2, span[1])
                draw("Metal1", box)

    # tie columns
    for number, positions in taps.items():
        low, high = array_y[number]
        bulk_in_array = [bottom for (index, net), bottom in tracks.items()
                         if net == bulk and low <= bottom <= high]
        for left in positions:
            _draw_tie(cell, layout, draw, device, left, low, high, bulk_in_array)

    # bulk bar and the ring link
    bulk_tracks = [bottom for (index, net), bottom in tracks.items() if net == bulk]
    if bulk_tracks or ring:
        low = min(bulk_tracks + [EDGE]) - (VIA_END - CUTS[0])
        high = max(bulk_tracks + [height - EDGE - RAIL]) + CUTS[1] + VIA + VIA_END
        draw("Metal1", kdb.Box(BAR_LEFT, low, BAR_LEFT + BAR, high))
        for bottom in bulk_tracks:
            _via_stack(draw, "Via1", BAR_LEFT + BAR // 2, bottom)
        if ring:
            draw("Metal1", kdb.Box(-CLEARANCE - 100, low, BAR_LEFT + BAR, high))

            # a second bar at the right end feeds the rails from both ends,
            # so that the drop along a rail is least at the middle of the row
            right = units_end + BAR_GAP
            draw("Metal1", kdb.Box(right, low, width + CLEARANCE + 100, high))
            for bottom in bulk_tracks:
                _via_stack(draw, "Via1", right + BAR // 2, bottom)

    # jumpers between bands
    for net, x in jumper_x.items():
        rows_of_net = sorted(bottom for (index, other), bottom in tracks.items() if other == net)
        centre = x + JUMPER // 2
        draw("Metal3", kdb.Box(x, rows_of_net[0], x + JUMPER, rows_of_net[-1] + PAD_M3))
        for bottom in rows_of_net:
            _pad_vias(draw, "Via2", "Metal3", centre, bottom, PAD_M3)

    if ring_cell is not None:
        cell.insert(kdb.CellInstArray(ring_cell.cell.cell_index(), kdb.Trans()))

    track_table = {}
    for index, net in sorted(tracks, key=lambda key: tracks[key]):
        track_table.setdefault(net, []).append(_dbox(track_box(index, net)))
    return ArrayPrimitive(cell=cell, pins=pins, bbox=bbox, units=placed_units, tracks=track_table)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def _dbox(box):
    return kdb.DBox(box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)


def _spread(start, stop):
    """Contacts of one size centred in [start, stop], at least one."""
    count = max(1, (stop - start + CONT_SPACE) // (CONT + CONT_SPACE))
    span = count * CONT + (count - 1) * CONT_SPACE
    first = start + (stop - start - span) // 2 // 5 * 5
    return [first + index * (CONT + CONT_SPACE) for index in range(count)]


def _tie_boundaries(count, ties, ends):
    """Symmetric column boundaries of a number of tie columns between the
    units, and at both ends of the row where no ring is drawn."""
    half = [int(j * count / (ties + 1) + 0.5) for j in range(1, ties // 2 + 1)]
    boundaries = set(half) | {count - b for b in half}
    if ties % 2:
        boundaries.add(count // 2)
    if ends:
        boundaries |= {0, count}
    return sorted(boundaries)


def _place_columns(start, count, unit_width, boundaries):
    """Left edges of the units and of the tie columns of one row."""
    lefts, taps = [], []
    x = start
    for column in range(count + 1):
        if column in boundaries:
            taps.append(x)
            x += TAP + ACTIV_GAP
        if column < count:
            lefts.append(x)
            x += unit_width + ACTIV_GAP
    return lefts, taps


def _row_reach(lefts, unit_width, taps, ring_left=None, ring_right=None):
    """Largest distance along the row from any point of a unit's Activ to
    the nearest tie column or inner edge of a ring side."""
    edges = [(left, left + TAP) for left in taps]
    edges += [(side, side) for side in (ring_left, ring_right) if side is not None]
    worst = 0
    for start in lefts:
        stop = start + unit_width
        before = max((high for low, high in edges if high <= start), default=None)
        after = min((low for low, high in edges if low >= stop), default=None)
        if before is None and after is None:
            return float("inf")
        if before is None:
            distance = after - start
        elif after is None:
            distance = stop - before
        else:
            middle = (before + after) / 2
            distance = (middle - before if start <= middle <= stop
                        else stop - before if stop < middle else after - start)
        worst = max(worst, distance)
    return worst


def _draw_tie(cell, layout, draw, device, left, low, high, bulk_tracks):
    """A tap column across the array, joined to every bulk track it crosses."""
    bottom, top = low + TAP_INSET, high - TAP_INSET
    draw("Activ", kdb.Box(left, bottom, left + TAP, top))
    if device == "sg13_hv_nmos":
        draw("pSD", kdb.Box(left - IMPLANT, bottom - IMPLANT, left + TAP + IMPLANT, top + IMPLANT))
    contacts = _spread(bottom + CONT_ACTIV, top - CONT_ACTIV)
    for y in contacts:
        draw("Cont", kdb.Box(left + CONT_ACTIV, y, left + CONT_ACTIV + CONT, y + CONT))
    centre = left + TAP // 2
    metal_low = min([contacts[0] - M1_END] + [track + CUTS[0] - VIA_END for track in bulk_tracks])
    metal_high = max([contacts[-1] + CONT + M1_END] + [track + CUTS[1] + VIA + VIA_END for track in bulk_tracks])
    draw("Metal1", kdb.Box(centre - RISER // 2, metal_low, centre - RISER // 2 + RISER, metal_high))
    for track in bulk_tracks:
        _via_stack(draw, "Via1", centre, track)


def _via_stack(draw, name, centre, track_bottom):
    for offset in CUTS:
        draw(name, kdb.Box(centre - VIA // 2, track_bottom + offset,
                           centre - VIA // 2 + VIA, track_bottom + offset + VIA))


def _pad_vias(draw, name, metal, centre, track_bottom, pad_height):
    """Two cuts side by side on a signal track, on a pad of the other metal."""
    cut_bottom = track_bottom + (TRACK - VIA) // 2
    for offset in (-PAIR // 2, PAIR - PAIR // 2):
        draw(name, kdb.Box(centre + offset - VIA // 2, cut_bottom, centre + offset - VIA // 2 + VIA,
                           cut_bottom + VIA))
    pad_bottom = cut_bottom - (pad_height - VIA) // 2
    draw(metal, kdb.Box(centre - PAD // 2, pad_bottom, centre + PAD // 2, pad_bottom + pad_height))


def _riser(draw, centre, start, track_bottom, rail, landings, net):
    """Metal1 from start to the track, with the two cuts of a rail on it.
    A signal track's cuts and pad are drawn later from its landings."""
    if rail:
        if track_bottom < start:
            low, high = track_bottom + CUTS[0] - VIA_END, start
        else:
            low, high = start, track_bottom + CUTS[1] + VIA + VIA_END
        _via_stack(draw, "Via1", centre, track_bottom)
    else:
        pad_bottom = track_bottom + (TRACK - PAD_M1) // 2
        if track_bottom < start:
            low, high = pad_bottom, start
        else:
            low, high = start, pad_bottom + PAD_M1
        landings.setdefault((track_bottom, net), set()).add(centre)
    draw("Metal1", kdb.Box(centre - RISER // 2, low, centre - RISER // 2 + RISER, high))


def _draw_landings(draw, landings):
    """Cuts and pads of the risers on every signal track. Risers of one net
    closer than a cut pair and its space share one pad and take one cut
    each, as two facing columns of neighbouring units do."""
    for (track_bottom, net), places in landings.items():
        places = sorted(places)
        groups = [[places[0]]]
        for x in places[1:]:
            if x - groups[-1][-1] < PAD + VIA_SPACE - 2 * VIA_END:
                groups[-1].append(x)
            else:
                groups.append([x])
        cut_bottom = track_bottom + (TRACK - VIA) // 2
        pad_bottom = track_bottom + (TRACK - PAD_M1) // 2
        for group in groups:
            if len(group) == 1:
                _pad_vias(draw, "Via1", "Metal1", group[0], track_bottom, PAD_M1)
                continue
            for x in group:
                draw("Via1", kdb.Box(x - VIA // 2, cut_bottom, x - VIA // 2 + VIA, cut_bottom + VIA))
            draw("Metal1", kdb.Box(group[0] - VIA // 2 - VIA_END, pad_bottom,
                                   group[-1] - VIA // 2 + VIA + VIA_END, pad_bottom + PAD_M1))


def _draw_unit(draw, left, row, w, length, fingers, unit, tracks, bulk, segmented, landings, linked=False):
    """One unit with its risers, returning the gate boxes in um. A linked
    dummy has no riser, because it reaches the bulk sideways."""
    zone_low, zone_high = row.zone
    if row.gate_up:
        activ = (zone_low, zone_low + w)
        head = (activ[1] + HEAD_GAP, activ[1] + HEAD_GAP + HEAD)
    else:
        activ = (zone_high - w, zone_high)
        head = (activ[0] - HEAD_GAP - HEAD, activ[0] - HEAD_GAP)

    def rail(band, net):
        return net == bulk and (band, net) not in segmented

    columns = [left + CONT_ACTIV + index * (2 * CONT_GATE + length + CONT) for index in range(fingers + 1)]
    gates = [(column + CONT + CONT_GATE, column + CONT + CONT_GATE + length) for column in columns[:-1]]
    right = columns[-1] + CONT + CONT_ACTIV
    draw("Activ", kdb.Box(left, activ[0], right, activ[1]))

    # gates and head
    gate_boxes = []
    for gate_left, gate_right in gates:
        if row.gate_up:
            draw("GatPoly", kdb.Box(gate_left, activ[0] - ENDCAP, gate_right, head[1]))
        else:
            draw("GatPoly", kdb.Box(gate_left, head[0], gate_right, activ[1] + ENDCAP))
        gate_boxes.append(_dbox(kdb.Box(gate_left, activ[0], gate_right, activ[1])))
    draw("GatPoly", kdb.Box(gates[0][0], head[0], gates[-1][1], head[1]))
    xs = _spread(gates[0][0] + POLY_CONT, gates[-1][1] - POLY_CONT)
    y = head[0] + POLY_CONT
    for x in xs:
        draw("Cont", kdb.Box(x, y, x + CONT, y + CONT))
    metal_low, metal_high = y, y + CONT
    rows_y = _spread(activ[0] + CONT_ACTIV, activ[1] - CONT_ACTIV)
    if unit.member is None:
        # a dummy's gate joins its columns across the head gap, so that no
        # gate band carries the bulk net
        draw("Metal1", kdb.Box(columns[0], metal_low, columns[-1] + CONT, metal_high))
        near = rows_y[-1] + CONT if row.gate_up else rows_y[0]
        for column in columns:
            draw("Metal1", kdb.Box(column, min(near, metal_low), column + CONT, max(near, metal_high)))
    else:
        draw("Metal1", kdb.Box(xs[0] - M1_END, metal_low, xs[-1] + CONT + M1_END, metal_high))
        centre = (gates[0][0] + gates[-1][1]) // 2 // 5 * 5
        gate_track = tracks[row.gate_band, unit.gate]
        _riser(draw, centre, metal_low if row.gate_up else metal_high, gate_track, rail(row.gate_band, unit.gate),
               landings, unit.gate)

    # source and drain columns
    for column, net in zip(columns, _column_nets(unit, fingers)):
        for y in rows_y:
            draw("Cont", kdb.Box(column, y, column + CONT, y + CONT))
        if linked:
            draw("Metal1", kdb.Box(column, rows_y[0] - M1_END, column + CONT, rows_y[-1] + CONT + M1_END))
            continue
        track = tracks[row.sd_band, net]
        far = rows_y[-1] + CONT + M1_END if row.gate_up else rows_y[0] - M1_END
        _riser(draw, column + CONT // 2, far, track, rail(row.sd_band, net), landings, net)
    return gate_boxes


# ----------------------------------------------------------------------------
# Public cells
# ----------------------------------------------------------------------------

def matched_array(layout, array, bulk, name=None, ring=True, shared_drains=()):
    """One array of interleaved units, in its own ring unless ring is False."""
    return _compose(layout, name, [array], bulk, ring, "matched_array", shared_drains)


def _first_seen(array):
    """Member names in the order of their first unit in the first row."""
    letter_of = {member.letter: member.name for member in array.members}
    names = []
    for letter in array.patterns[0] if array.patterns else "":
        name = letter_of.get(letter)
        if name is not None and name not in names:
            names.append(name)
    return names


def cascode_mirror(layout, mirror, cascode, bulk, name=None, shared_drains=(), beside=True):
    """Mirror rows with each leg's cascode beside the lowest mirror row, or in
    a row below it, in one well and ring.

    Every cascode's source must be the drain of a mirror member, and the
    cascodes must stand in the order in which their legs first appear in the
    mirror's first row.
    """
    if cascode is None:
        return _compose(layout, name, [mirror], bulk, True, "cascode_mirror", shared_drains)
    if not isinstance(mirror, Array) or not isinstance(cascode, Array):
        raise ArrayError("mirror and cascode must be Arrays")
    legs = {member.drain: member for member in mirror.members}
    for member in cascode.members:
        if member.source not in legs:
            raise ArrayError(f"cascode {member.name} has its source on {member.source}, "
                             f"which is no drain of a mirror member")
    leg_order = _first_seen(mirror)
    found = _first_seen(cascode)
    wanted = [member.name for name in leg_order for member in cascode.members
              if legs[member.source].name == name]
    if found != wanted:
        raise ArrayError(f"cascodes stand as {', '.join(found)}, expected the order of their legs "
                         f"{', '.join(wanted)}")
    return _compose(layout, name, [mirror, cascode], bulk, True, "cascode_mirror", shared_drains,
                    beside=1 if beside else None)
