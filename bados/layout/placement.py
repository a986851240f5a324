"""Placement"""

from dataclasses import dataclass, field, replace

import numpy as np
from laygo2.object.physical import Rect

from bados.errors import BadosError
from bados.layout import tech, templates, thick
from bados.layout.mirror import Mirror
from bados.layout.tech import RULES, TRACK_PITCH
from bados.layout.templates import Gate, Island

R = RULES
EDGE = tech.TAP_HEIGHT + R["diff_tap_space"]      # from a ring's outer edge to the diffusion inside
ROW_CHOICES = (1, 3, 5, 7, 9, 11, 13, 15)         # rows of a common-centroid group
AXIS_CLEARANCE = (tech.VIA1_PAD + R["met2_space"]) // 2   # of a track that shares its line with its image
WRAP_CHOICES = (1, 2, 3)                          # rows of a group on the axis
SIDE_CHOICES = (1, 2, 3, 4, 5, 6, 7, 8, 10, 12)    # rows of a group beside the core
BLOCK_ORDER = {"": 0, "outer": 1, "inner": 2}     # of devices in a mirrored row, outside in


# Thin and thick oxide
def mos_class(model):
    if model in thick.THICK_CLASSES:
        return thick.THICK_CLASSES[model]
    return tech.mos_class(model)


def is_thick(mos):
    return mos.model in thick.THICK_CLASSES


def island_gap(mos):
    return thick.ISLAND_GAP if is_thick(mos) else tech.ISLAND_GAP


def ring_edge(mos):
    """From a ring's outer edge to the diffusion inside"""
    return thick.EDGE if is_thick(mos) else EDGE


def row_geometry(params):
    if is_thick(mos_class(params["model"])):
        return thick.row_geometry(params)
    return templates.row_geometry(params)


def row_tie(mos, width, narrowest):
    """Least height from a tap rung up to the diffusion above it, and the row's extent"""
    if is_thick(mos):
        extent = thick.row_extent(width, narrowest)
        return extent["tie"], extent
    extent = templates.row_extent(width, narrowest)
    return tech.TAP_HEIGHT + max(extent["below"], R["diff_tap_space"]), extent


@dataclass
class Part:
    """A device as the layout sees it, sizes in nm"""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: int
    length: int
    fingers: int
    group: str


@dataclass
class Row:
    width: int
    islands: list
    x: int = 0              # left end of the diffusion, group coordinates
    y: int = 0              # bottom of the diffusion
    tie: int = 0            # from the diffusion bottom down to the tap rung below
    sd_lines: dict = field(default_factory=dict)
    gate_lines: dict = field(default_factory=dict)
    paired: set = field(default_factory=set)
    split: set = field(default_factory=set)     # controls with a track in each half
    geometry: object = None

    def params(self, rail, model):
        return {"model": model, "width": self.width, "islands": self.islands, "rail": rail, "tie": self.tie}


@dataclass
class Track:
    net: str
    y: int
    vias: list              # x of each via1
    x0: int
    x1: int
    paired: bool = False    # shares its line with the track of its mirror image


@dataclass
class Group:
    name: str
    model: str
    rail: str
    matched: bool
    parts: list
    rows: list = field(default_factory=list)
    options: dict = field(default_factory=dict)      # rows of a matched group by row count
    width: int = 0
    height: int = 0
    x: int = 0
    y: int = 0
    rungs: list = field(default_factory=list)        # tap rungs between the rows
    extensions: list = field(default_factory=list)   # met1 (x0, y0, x1, y1), group coordinates
    tracks: list = field(default_factory=list)
    free_lines: list = field(default_factory=list)   # lines that no track of the group takes
    rank: int = 0                                    # place in the stack, mirrors outermost
    place: str = "core"                              # "core" on the axis, or "side" beside the core
    side: str = ""                                   # "left" or "right" of a side group
    twin: object = None                              # the mirror image of a left side group
    mirror: object = None                            # the cell's mirror, for a group on the axis
    band: str = ""                                   # "top" or "bottom" above or below the outputs
    variant: tuple = ()                              # (group, "side" or "core") of a placement choice
    headroom: int = 0                                # room above the ring for lines across the cell

    @property
    def polarity(self):
        return mos_class(self.model).polarity


def parts_from_sizes(sizes):
    parts = []
    for device in sizes.devices:
        for key in ("drain", "gate", "source", "body", "model"):
            value = getattr(device, key)
            if not isinstance(value, str) or not value:
                raise BadosError(f"device {device.name} has no {key}")
        if not isinstance(device.group, str):
            raise BadosError(f"device {device.name} has a group that is not a name")
        mos_class(device.model)
        parts.append(Part(device.name, device.model, device.drain, device.gate, device.source, device.body,
                          tech.nm(device.finger_width), tech.nm(device.length), device.fingers, device.group))
    return parts


# Row lengths, as the row template draws them
def gate_pitch(mos, length):
    return length + 2 * mos.gate_licon_space + R["licon"]


def gate_positions(mos, islands):
    """Centre of every gate along a row from the left end of its diffusion, and the row length"""
    positions = []
    x = 0
    for index, island in enumerate(islands):
        if index:
            x += island_gap(mos)
        x += R["licon_diff_enclosure"] + R["licon"]
        for gate in island.gates:
            x += mos.gate_licon_space
            positions.append((gate, x + island.length / 2))
            x += island.length + mos.gate_licon_space + R["licon"]
        x += R["licon_diff_enclosure"]
    return positions, x


def row_length(mos, islands):
    return gate_positions(mos, islands)[1]


# Common-centroid rows
class IslandBuilder:
    """Collects columns and gates into islands, breaking the diffusion where asked"""

    def __init__(self, length):
        self.length = length
        self.islands = []
        self.columns = []
        self.gates = []

    def start(self, net):
        self.columns = [net]
        self.gates = []

    def gate(self, gate, net):
        self.gates.append(gate)
        self.columns.append(net)

    def cut(self):
        if self.gates:
            self.islands.append(Island(self.length, self.columns, self.gates))
        self.columns, self.gates = [], []

    def finish(self):
        self.cut()
        return self.islands


def spread_order(counts):
    """Interleave names so that each is spread evenly along the sequence"""
    total = {name: count for name, count in counts.items() if count}
    left = dict(total)
    order = []
    while any(left.values()):
        name = max(left, key=lambda key: (left[key] / total[key], total[key], key))
        order.append(name)
        left[name] -= 1
    return order


class MatchedPlan:
    """Common-centroid placement of devices that share their source.

    The unit is a pair of fingers around a drain, so neighbouring units share a source. Mirror
    rows hold the same units in reverse order, so only the middle row can move a centroid. It
    is a palindrome of units, with single fingers on islands of their own about its centre.
    """

    def __init__(self, parts, rail):
        self.parts = parts
        self.by_name = {part.name: part for part in parts}
        self.rail = rail
        self.source = parts[0].source
        self.length, self.width = parts[0].length, parts[0].width
        self.mos = mos_class(parts[0].model)
        self.pitch = gate_pitch(self.mos, self.length)

    def distribute(self, rows):
        """Pair units of each device per row, mirror-symmetric about the middle row"""
        middle = rows // 2
        counts = {part.name: [0] * rows for part in self.parts}
        load = [0] * rows
        for part in sorted(self.parts, key=lambda part: (-part.fingers, part.name)):
            pairs = part.fingers // 2
            # an odd device keeps a pair unit in the middle row, where its single finger stands
            if pairs % 2 or (part.fingers % 2 and pairs):
                step = 1 if pairs % 2 else 2
                counts[part.name][middle] += step
                load[middle] += step
                pairs -= step
            while pairs:
                # two units go either to a pair of mirror rows or both to the middle row
                choices = [(load[row], row) for row in range(middle)] + [(load[middle] + 1, middle)]
                _, row = min(choices)
                for target in {row, rows - 1 - row}:
                    step = 2 if row == middle else 1
                    counts[part.name][target] += step
                    load[target] += step
                pairs -= 2
        return counts

    def half(self, counts, row):
        """Pair units of the left half of a row; the right half mirrors them"""
        return [("pair", name) for name in spread_order({name: rows[row] // 2 for name, rows in counts.items()})]

    def centre(self, counts, row):
        """Odd pair units of an outer row; its mirror row holds them in reverse order"""
        return [("pair", name) for name, rows in counts.items() if rows[row] % 2]

    def islands(self, sequence, dummies):
        """Diffusion islands of a row of units, with (left, right) dummies at its ends.

        A "pair" unit is two fingers around a drain. A single finger stands on an island of its
        own, source left of its gate ("sd") or drain left ("ds"); a "dummy" island is tied to
        the rail.
        """
        rail, source = self.rail, self.source
        builder = IslandBuilder(self.length)
        dummy = Gate(rail, "", True)
        builder.start(rail)
        for _ in range(dummies[0]):
            builder.gate(dummy, rail)
        open_source = source == rail
        if not open_source:
            builder.cut()

        for kind, name in sequence:
            if kind == "pair":
                part = self.by_name[name]
                gate = Gate(part.gate, name)
                if not open_source:
                    builder.start(source)
                builder.gate(gate, part.drain)
                builder.gate(gate, source)
                open_source = True
                continue
            builder.cut()
            if kind == "dummy":
                builder.start(rail)
                builder.gate(dummy, rail)
            else:
                part = self.by_name[name]
                gate = Gate(part.gate, name)
                first, second = (source, part.drain) if kind == "sd" else (part.drain, source)
                builder.start(first)
                builder.gate(gate, second)
            builder.cut()
            open_source = False

        if source != rail or not open_source:
            builder.cut()
            builder.start(rail)
        for _ in range(dummies[1]):
            builder.gate(dummy, rail)
        return builder.finish()

    def centre_units(self, counts, middle):
        """Pair units of the left half of the middle row, and the units left of its centre, at
        it and right of it.

        Single fingers stand on islands of one width at levels 1, 2, ... either side of the
        centre, so that a finger at level i lies i island pitches from it. One device with an
        odd finger count stands at the centre, a one-finger device first. Another odd device
        gives a pair unit to its single finger and stands at -(i + j), +i and +j, and the next
        one at the mirror of those levels. An odd pair unit is split between the two sides of a
        level. One-finger devices but one cannot be centred; they go in twos either side of the
        lowest free levels, which keeps the centre of the group where it is. Every level is
        filled on both sides, with dummies where no finger is left.
        """
        ones = [part.name for part in self.parts if part.fingers == 1]
        odd = [part.name for part in self.parts if part.fingers % 2 and part.fingers > 1]
        # one-finger devices go in twos either side of the centre, so the odd one out takes it
        middle_device = ones[0] if len(ones) % 2 else (odd[0] if odd else None)
        stranded = [name for name in ones if name != middle_device]
        triplets = [name for name in odd if name != middle_device]
        # a triplet takes one pair unit out of the middle row
        units = {name: rows[middle] - (name in triplets) for name, rows in counts.items()}
        half = [("pair", name) for name in spread_order({name: count // 2 for name, count in units.items()})]
        odd_units = sorted(name for name, count in units.items() if count % 2)
        if not ones and not odd:
            centre = [("pair", odd_units.pop(0))] if odd_units else []
            return half, [("sd", name) for name in odd_units][::-1], centre, [("ds", name) for name in odd_units]
        centre = [("sd", middle_device)] if middle_device else []
        slots = {}                  # signed level: device, "" for a dummy

        def free(level):
            return level not in slots and -level not in slots

        # devices that cannot share the centre, nearest first
        level = 1
        for index in range(0, len(stranded), 2):
            slots[-level] = stranded[index]
            slots[level] = stranded[index + 1] if index + 1 < len(stranded) else ""
            level += 1

        for index in range(0, len(triplets), 2):
            first, second = next((i, j) for j in range(2, 64) for i in range(1, j)
                                 if free(i) and free(j) and free(i + j))
            for sign, name in ((1, triplets[index]), (-1, triplets[index + 1] if index + 1 < len(triplets) else "")):
                slots[-sign * (first + second)] = name
                slots[sign * first] = name
                slots[sign * second] = name
        for name in odd_units:
            level = next(level for level in range(1, 256) if free(level))
            slots[-level], slots[level] = name, name
        top = max([abs(level) for level in slots], default=0)
        left = [("sd", slots[-level]) if slots.get(-level) else ("dummy", "") for level in range(top, 0, -1)]
        right = [("ds", slots[level]) if slots.get(level) else ("dummy", "") for level in range(1, top + 1)]
        return half, left, centre, right

    def middle_row(self, counts, middle, longest):
        """Sequence of the middle row and its end dummies, as many at either end"""
        half, left, centre, right = self.centre_units(counts, middle)
        sequence = half + left + centre + right + half[::-1]
        bare = row_length(self.mos, self.islands(sequence, (1, 1)))
        extra = max(0, longest - bare) // self.pitch // 2
        return sequence, (1 + extra, 1 + extra)

    def rows(self, count):
        """Rows of the group in `count` rows, bottom to top"""
        counts = self.distribute(count)
        middle = count // 2
        sequences = [None] * count
        for row in range(middle):
            half = self.half(counts, row)
            sequences[row] = half + self.centre(counts, row) + half[::-1]
            sequences[count - 1 - row] = sequences[row][::-1]
        outer = [row_length(self.mos, self.islands(sequences[row], (1, 1))) for row in range(middle)]
        sequences[middle], middle_dummies = self.middle_row(counts, middle, max(outer, default=0))
        longest = max(outer + [row_length(self.mos, self.islands(sequences[middle], middle_dummies))])

        # pad the mirror rows to the longest row, each with its extra dummies on the other side
        result = [None] * count
        result[middle] = Row(self.width, self.islands(sequences[middle], middle_dummies))
        for row in range(middle):
            extra = (longest - outer[row]) // self.pitch
            dummies = (1 + extra // 2, 1 + extra - extra // 2)
            result[row] = Row(self.width, self.islands(sequences[row], dummies))
            result[count - 1 - row] = Row(self.width, self.islands(sequences[count - 1 - row], dummies[::-1]))
        return result


# Rows of unmatched devices
def device_island(part, flip):
    columns = [part.source if (index % 2 == 0) != flip else part.drain for index in range(part.fingers + 1)]
    return Island(part.length, columns, [Gate(part.gate, part.name) for _ in range(part.fingers)], part.width)


def narrow_end(mos, island, at_start):
    """True where the end gate of an island needs a gate bar wider than its run of gates"""
    sequence = island.gates if at_start else island.gates[::-1]
    run = 1
    for gate in sequence[1:]:
        if gate.net != sequence[0].net or gate.dummy:
            break
        run += 1
    span = run * gate_pitch(mos, island.length) - (gate_pitch(mos, island.length) - island.length)
    return span < tech.BAR_MIN


def can_join(mos, left, right):
    """Two islands may share their end column where the net agrees and the gate bars keep apart"""
    if left.columns[-1] != right.columns[0] or (left.length, left.width) != (right.length, right.width):
        return False
    if left.gates[-1].net == right.gates[0].net:
        return True
    return not (narrow_end(mos, left, False) or narrow_end(mos, right, True))


def joined(left, right):
    return Island(left.length, left.columns + right.columns[1:], left.gates + right.gates, left.width)


def chain(mos, parts, rail):
    """Islands of devices in order, each sharing its end column with the last where it can"""
    islands = []
    for part in parts:
        options = [device_island(part, False), device_island(part, True)]
        joinable = [option for option in options if islands and can_join(mos, islands[-1], option)]
        if joinable:
            islands[-1] = joined(islands[-1], joinable[0])
            continue
        # the rail at the outer ends lets the end dummies share the diffusion
        if not islands:
            options.sort(key=lambda option: option.columns[0] != rail)
        else:
            options.sort(key=lambda option: option.columns[-1] != rail)
        islands.append(options[0])
    return islands


def reflected(island, mirror):
    """The island seen in the mirror: columns reversed, each net and device by its image"""
    gates = [Gate(mirror.image(gate.net), mirror.partner(gate.device) if gate.device else "", gate.dummy)
             for gate in reversed(island.gates)]
    return Island(island.length, [mirror.image(net) for net in reversed(island.columns)], gates, island.width)


def add_end_dummies(islands, rail):
    """End dummies, on the same diffusion where the end column is the rail and apart otherwise"""
    dummy = Gate(rail, "", True)
    first = islands[0]
    if first.columns[0] == rail:
        islands[0] = Island(first.length, [rail] + first.columns, [dummy] + first.gates, first.width)
    else:
        islands.insert(0, Island(first.length, [rail, rail], [dummy], first.width))
    last = islands[-1]
    if last.columns[-1] == rail:
        islands[-1] = Island(last.length, last.columns + [rail], last.gates + [dummy], last.width)
    else:
        islands.append(Island(last.length, [rail, rail], [dummy], last.width))
    return islands


def mirrored_row(left, centre, rail, mirror):
    """A row symmetric about its middle: `left` outer to inner, the images of `left` on the right.

    The halves share a column with the middle devices only where both sides can, so that the
    row stays a mirror image in its geometry.
    """
    model = (left + centre)[0].model
    mos = mos_class(model)
    outer = chain(mos, left, rail)
    middle = chain(mos, centre, rail)
    inner = [reflected(island, mirror) for island in reversed(outer)]
    if outer and middle and can_join(mos, outer[-1], middle[0]) and can_join(mos, middle[-1], inner[0]):
        middle[0] = joined(outer.pop(), middle[0])
        middle[-1] = joined(middle[-1], inner.pop(0))
    elif outer and not middle and can_join(mos, outer[-1], inner[0]):
        inner[0] = joined(outer.pop(), inner[0])
    return add_end_dummies(outer + middle + inner, rail)


def split_rows(parts, count):
    """Fingers of `parts`, in order, cut into `count` runs of near-equal length"""
    total = sum(part.fingers for part in parts)
    runs = [[] for _ in range(count)]
    done = 0
    for part in parts:
        left = part.fingers
        while left:
            row = min(count - 1, done * count // total)
            room = (row + 1) * total // count - done if row < count - 1 else left
            take = max(1, min(left, room))
            runs[row].append(replace(part, fingers=take))
            done += take
            left -= take
    return runs


def nearest_first(parts, mirror):
    """Devices nearest an output first"""
    def distance(part):
        return min(mirror.distances.get(getattr(part, key), 0) for key in ("drain", "source", "gate"))
    return sorted(parts, key=lambda part: (distance(part), part.name))


def unmatched_rows(members, rail, mirror, count):
    """The devices in `count` rows, each symmetric about the axis.

    The devices nearest an output lie outermost, next to the bus, so that the tracks of the
    outputs are short. Drivers stand inside the other devices, those of the outer block first.
    """
    blocks = mirror.families.blocks
    left = nearest_first([part for part in members if mirror.device_side(part.name) == "left"], mirror)
    left.sort(key=lambda part: BLOCK_ORDER[blocks.get(part.name, "")])
    centre = [part for part in members if mirror.device_side(part.name) == "centre"]
    count = max(1, min(count, sum(part.fingers for part in left + centre)))
    outer = split_rows(left, count) if left else [[]] * count
    middle = split_rows(centre, count) if centre else [[]] * count
    return [Row(max(part.width for part in outer[index] + middle[index]),
                mirrored_row(outer[index], middle[index], rail, mirror))
            for index in range(count) if outer[index] or middle[index]]


def side_rows(members, rail, mirror, count):
    """The devices of one side of the axis in `count` rows, those nearest an output next to the bus"""
    mos = mos_class(members[0].model)
    ordered = nearest_first(members, mirror)[::-1]
    count = max(1, min(count, sum(part.fingers for part in members)))
    return [Row(max(part.width for part in run), add_end_dummies(chain(mos, run, rail), rail))
            for run in split_rows(ordered, count) if run]


def reflected_rows(rows, mirror):
    return [Row(row.width, [reflected(island, mirror) for island in reversed(row.islands)]) for row in rows]


# Groups
def is_decap(part):
    """A MOS capacitor: drain, source and body on one rail, the gate on the decoupled node"""
    return part.drain == part.source == part.body != part.gate


def halves(members, mirror):
    """Devices of a group split across the axis: each device on its own side, the others halved"""
    left, right = [], []
    for part in members:
        side = mirror.device_side(part.name)
        if side == "left":
            left.append(part)
        elif side == "right":
            right.append(part)
        else:
            left.append(replace(part, fingers=part.fingers - part.fingers // 2))
            if part.fingers // 2:
                right.append(replace(part, fingers=part.fingers // 2))
    return left, right


def twin_rows(rows, left, right, mirror, rail):
    """Rows of the right half, the mirror image of the left's; a finger too many becomes a dummy"""
    rows = reflected_rows(rows, mirror)
    surplus = {part.name: part.fingers for part in left if mirror.device_side(part.name) == "centre"}
    for part in right:
        if part.name in surplus:
            surplus[part.name] -= part.fingers
    for row in rows:
        for island in row.islands:
            for index, gate in enumerate(island.gates):
                if surplus.get(gate.device, 0) > 0:
                    surplus[gate.device] -= 1
                    island.gates[index] = Gate(rail, "", True)
    return rows


def plan_groups(parts, mirror=None):
    """Guard-ringed groups, top to bottom: PMOS first, the mirrors outermost.

    A named group whose devices share source, finger width and length is placed common-centroid.
    The other devices are placed in rows that mirror each about the cell's axis. Decoupling
    capacitors outside a named group form a group of their own, offered to the floorplan both
    whole, on the axis, and as two halves either side of the core.
    """
    mirror = mirror or Mirror()
    keyed = {}
    for part in parts:
        name = part.group or f"{part.model}_{'decap' if is_decap(part) else 'misc'}"
        keyed.setdefault((name, part.model), []).append(part)
    groups = []
    for (name, model), members in keyed.items():
        rails = {part.body for part in members}
        if len(rails) != 1:
            raise BadosError(f"group {name} mixes bodies {sorted(rails)}")
        rail = rails.pop()
        named = bool(members[0].group)
        matched = (named and len(members) > 1 and len({part.source for part in members}) == 1
                   and len({(part.width, part.length) for part in members}) == 1)
        rank = 0 if matched else (2 if named else (1 if name.endswith("_decap") else 3))
        if not named and name.endswith("_decap") and mirror.pair:
            # split either side of the core, or whole on the axis, as the floorplan finds best
            left, right = halves(members, mirror)
            group = Group(name + "_left", model, rail, False, left, rank=rank, place="side", side="left",
                          variant=(name, "side"))
            twin = Group(name + "_right", model, rail, False, right, rank=rank, place="side", side="right",
                         variant=(name, "side"))
            for count in SIDE_CHOICES:
                rows = side_rows(left, rail, mirror, count)
                if all(rows != other for other in group.options.values()):
                    group.options[count] = rows
                    twin.options[count] = twin_rows(rows, left, right, mirror, rail)
            group.twin = twin
            whole = Group(name, model, rail, False, members, rank=rank, mirror=mirror, variant=(name, "core"))
            for count in SIDE_CHOICES:
                rows = unmatched_rows(members, rail, mirror, count)
                if all(rows != other for other in whole.options.values()):
                    whole.options[count] = rows
            groups += [group, twin, whole]
            continue
        group = Group(name, model, rail, matched, members, rank=rank)
        if not matched and mirror.pair:
            group.mirror = mirror
        if matched:
            plan = MatchedPlan(members, rail)
            units = sum(part.fingers // 2 + part.fingers % 2 for part in members)
            group.options = {rows: plan.rows(rows) for rows in ROW_CHOICES if rows <= units}
        else:
            # a group that holds an output keeps one row, where its lines can keep apart, and so
            # does a group of drivers, whose blocks must stand side by side
            holds_output = any(net in mirror.pair for part in members
                               for net in (part.drain, part.gate, part.source))
            holds_drivers = any(part.name in mirror.families.blocks for part in members)
            for count in WRAP_CHOICES[:1] if holds_output or holds_drivers else WRAP_CHOICES:
                rows = unmatched_rows(members, rail, mirror, count)
                if all(rows != other for other in group.options.values()):
                    group.options[count] = rows
        groups.append(group)
    for group in groups:
        group.rows = group.options[min(group.options)]

    def order(group):
        key = (group.rank, groups.index(group))
        return (0, key) if group.polarity == "p" else (1, tuple(-value for value in key))

    groups = sorted(groups, key=order)

    # the links of the control inputs cross the cell above the first group of drivers
    links = len(mirror.families.linked())
    drivers = [group for group in groups if any(part.name in mirror.families.blocks for part in group.parts)]
    if links and drivers:
        drivers[0].headroom = (links - 1) * TRACK_PITCH
    return groups


def lines_between(low, high):
    """Routing-grid lines with low <= y <= high"""
    first = -(-low // TRACK_PITCH)
    last = high // TRACK_PITCH
    return [k * TRACK_PITCH for k in range(first, last + 1)]


def row_nets(row, rail):
    """Nets that need a source/drain track and a gate track in the row"""
    sd, gates = [], []
    for island in row.islands:
        for net in island.columns:
            if net != rail and net not in sd:
                sd.append(net)
        for gate in island.gates:
            if not gate.dummy and gate.net not in gates:
                gates.append(gate.net)
    return sd, gates


def line_items(row, group):
    """Nets of the row's source/drain lines and gate lines, as tuples that each take one line.

    In a row that mirrors about the axis, a left net and its image share a line where each
    lies wholly on its own side, so that the lines next to either are the images of each other.
    A control input and its image share a line where they reach both halves, one outside the
    other in each, as the blocks of drivers stand; row.split then holds both.
    """
    sd, gates = row_nets(row, group.rail)
    mirror = group.mirror
    row.split = set()
    if mirror is None:
        return [(net,) for net in sd], [(net,) for net in gates]
    # the places along the row do not depend on the tap below, which a thick row keeps at its least
    mos = mos_class(group.model)
    tie = row_tie(mos, row.width, min(island.width or row.width for island in row.islands))[0] if is_thick(mos) else 0
    geometry = row_geometry(dict(row.params(group.rail, group.model), tie=tie))
    centre = geometry.length / 2
    spots = {}
    for column in geometry.columns:
        spots.setdefault(("sd", column.net), []).append(column.x)
    for run in geometry.runs:
        spots.setdefault(("gate", run.net), []).append((run.bar[0] + run.bar[2]) / 2)

    families = mirror.families

    def nested(first, second):
        """True where the two controls keep apart in each half, the one that reaches the bus outside"""
        for half, outward in (("left", -1), ("right", 1)):
            xs = {net: [outward * (x - centre) for x in spots["gate", net] if (x > centre) == (outward > 0)]
                  for net in (first, second)}
            present = [net for net in xs if xs[net]]
            if any(x < AXIS_CLEARANCE for net in present for x in xs[net]):
                return False
            routes = {net: families.routes.get((net, half)) for net in present}
            if None in routes.values():
                return False
            if len(present) < 2:
                continue
            if sorted(routes.values()) != ["bus", "local"]:
                return False
            outer = next(net for net in present if routes[net] == "bus")
            inner = first if outer == second else second
            if min(xs[outer]) - max(xs[inner]) < 2 * AXIS_CLEARANCE:
                return False
        return True

    def items(kind, nets):
        result, done = [], set()
        for net in nets:
            if net in done:
                continue
            image = mirror.image(net)
            if (kind == "gate" and net in families.controls and image in families.controls and image != net
                    and image in nets and nested(net, image)):
                result.append(tuple(sorted((net, image), key=lambda name: mirror.net_side(name) != "left")))
                done |= {net, image}
                row.split |= {net, image}
                continue
            left, right = (net, mirror.image(net)) if mirror.net_side(net) == "left" else (mirror.image(net), net)
            if (mirror.net_side(left) == "left" and right in nets and left in nets
                    and max(spots[kind, left]) < centre - AXIS_CLEARANCE
                    and min(spots[kind, right]) > centre + AXIS_CLEARANCE):
                result.append((left, right))
                done |= {left, right}
            else:
                result.append((net,))
                done.add(net)
        return result

    def rank(item):
        """Order of lines away from the gate bars: a family's nets, other nets, pairs, nets of
        the axis, outputs"""
        if any(families.family(net) is not None for net in item):
            return 0
        if any(net in mirror.pair for net in item):
            return 4
        if len(item) == 1 and mirror.net_side(item[0]) == "centre":
            return 3
        return 2 if len(item) == 2 else 1

    return items("sd", sd), sorted(items("gate", gates), key=rank)


def line_class(item, mirror):
    """Where a source/drain line goes in a row that holds a family's nets: the family's nets
    first, then the other nets and the nets of the axis last, so that a family never lies
    beside a net that both families share"""
    if any(mirror.families.family(net) is not None for net in item):
        return 0
    return 2 if len(item) == 1 and mirror.net_side(item[0]) == "centre" else 1


def stack_rows(group):
    """Rows, routing lines and tap rungs of a group, bottom to top, from the bottom of its ring.

    Source/drain tracks lie over the diffusion and, where more are needed, below it; gate
    tracks lie above the gate bars. A matched group repeats one row pitch, a whole number of
    lines, so every row has the same lines.
    """
    reach = tech.VIA1_PAD // 2
    needs = [line_items(row, group) for row in group.rows]
    most_sd = max(len(sd) for sd, _ in needs)
    most_gates = max(len(gates) for _, gates in needs)
    group.rungs = []
    rung = 0
    pattern = None
    for row, (sd, gates) in zip(group.rows, needs):
        tie, extent = row_tie(mos_class(group.model), row.width,
                              min(island.width or row.width for island in row.islands))
        count_sd = most_sd if group.matched else len(sd)
        count_gates = most_gates if group.matched else len(gates)
        low = rung + tech.TAP_MET1[1] + R["met1_space"] + reach
        if pattern is not None:
            bottom = rung + pattern[0]
        else:
            bottom = rung + tie
            while len(lines_between(low, bottom + extent["bar_met1_bottom"] - R["met1_space"] - reach)) < count_sd:
                bottom += TRACK_PITCH
        sd_lines = lines_between(low, bottom + extent["bar_met1_bottom"] - R["met1_space"] - reach)[::-1]
        gate_low = bottom + extent["bar_met1_bottom"] + reach
        gate_lines = lines_between(gate_low, gate_low + TRACK_PITCH * (count_gates + 1))[:count_gates]
        top = bottom + extent["bar_contact_top"] + R["poly_licon_diff_space"]
        if gate_lines:
            top = max(top, gate_lines[-1] + reach + R["met1_space"] - tech.TAP_MET1[0])
        if group.matched:
            if pattern is None:
                pattern = (bottom - rung, tech.snap_up(top - rung, TRACK_PITCH))
            top = rung + pattern[1]

        # the nets with most columns take the lines over the diffusion; an output pair takes the
        # lowest, which has one other line beside it
        columns = {item: sum(island.columns.count(item[0]) for island in row.islands) for item in sd}
        outputs = set(group.mirror.pair) if group.mirror else set()
        classes = {item: 0 for item in sd}
        if group.mirror and any(line_class(item, group.mirror) == 0 for item in sd):
            classes = {item: line_class(item, group.mirror) for item in sd}
        ranked = sorted(sd, key=lambda item: (bool(outputs & set(item)), classes[item], -columns[item]))
        row.sd_lines = {net: line for item, line in zip(ranked, sd_lines[:count_sd]) for net in item}
        row.gate_lines = {net: line for item, line in zip(gates, gate_lines) for net in item}
        row.paired = {net for item in sd + gates if len(item) == 2 for net in item}
        row.y = bottom
        row.tie = bottom - rung
        if rung:
            group.rungs.append(rung)
        rung = top
    group.height = tech.snap_up(rung + tech.TAP_HEIGHT, TRACK_PITCH)


def option_sizes(groups):
    """Width and height of every group in each of its row options, by (id(group), option)"""
    sizes = {}
    for group in groups:
        for key, rows in group.options.items():
            group.rows = rows
            build_group(group)
            sizes[id(group), key] = (group.width, group.height)
    return sizes


def draw_groups(design, library, grid, groups):
    """Place the guard ring, the finger rows and the met1 extensions of every built group"""
    for index, group in enumerate(groups):
        mos = mos_class(group.model)
        suffix = "_hv_ring" if is_thick(mos) else "_ring"
        ring = library[mos.tap + suffix].generate(
            name=f"ring{index}", params={"width": group.width, "height": group.height, "rungs": group.rungs})
        design.place(ring, grid, [group.x // tech.GRID, group.y // tech.GRID])
        for row_index, row in enumerate(group.rows):
            inst = library[group.model + "_row"].generate(name=f"row{index}_{row_index}",
                                                         params=row.params(group.rail, group.model))
            design.place(inst, grid, [(group.x + row.x) // tech.GRID, (group.y + row.y) // tech.GRID])
        for count, (x0, y0, x1, y1) in enumerate(group.extensions):
            design.append(Rect(xy=np.array([[group.x + x0, group.y + y0], [group.x + x1, group.y + y1]]),
                               layer=["met1", "drawing"], name=f"ext{index}_{count}"))


def build_group(group):
    """Place the rows inside the ring; collect the met1 extensions and the tracks of the group"""
    mos = mos_class(group.model)
    rail = group.rail
    group.extensions, group.tracks = [], []
    stack_rows(group)
    lengths = [row_length(mos, row.islands) for row in group.rows]
    longest = max(lengths)
    group.width = longest + 2 * ring_edge(mos)
    for row, length in zip(group.rows, lengths):
        row.x = ring_edge(mos) + tech.snap((longest - length) / 2)
        row.geometry = row_geometry(row.params(rail, group.model))

    half_strip = tech.STRIP_WIDTH // 2
    reach = tech.VIA1_PAD // 2
    used = set()
    for row in group.rows:
        pins = {}
        # source and drain strips reach down or up to their line
        for column in row.geometry.columns:
            if column.net == rail:
                continue
            line = row.sd_lines[column.net]
            x = row.x + column.x
            low = min(row.y + column.strip[0], line - reach)
            high = max(row.y + column.strip[1], line + reach)
            group.extensions.append((x - half_strip, low, x + half_strip, high))
            pins.setdefault((column.net, line, None), []).append(x)
        # gate bars reach up to their line
        for run in row.geometry.runs:
            line = row.gate_lines[run.net]
            x = row.x + tech.snap((run.bar[0] + run.bar[2]) / 2)
            group.extensions.append((x - reach, row.y + run.bar[1], x + reach, max(line + reach, row.y + run.bar[3])))
            # a split control takes one track in each half of the row
            half = (row.x + row.geometry.length / 2 < x) if run.net in row.split else None
            pins.setdefault((run.net, line, half), []).append(x)
        for (net, line, *_), xs in pins.items():
            group.tracks.append(Track(net, line, sorted(xs), min(xs) - reach, max(xs) + reach, net in row.paired))
            used.add(line)
    margin = reach + tech.TAP_MET1[0]
    group.free_lines = [line for line in lines_between(margin, group.height - margin) if line not in used]
    return group


def gate_centres(group):
    """Centre of every gate finger in chip coordinates, by device; dummies under ""."""
    centres = {}
    for row in group.rows:
        for shape in row.geometry.gates:
            x = group.x + row.x + (shape.x0 + shape.x1) / 2
            y = group.y + row.y + (shape.width or row.width) / 2
            centres.setdefault("" if shape.gate.dummy else shape.gate.device, []).append((x, y))
    return centres
