"""Placement"""

import itertools
from dataclasses import dataclass, field

from bados.errors import BadosError
from bados.layout import tech, templates
from bados.layout.tech import RULES, TRACK_PITCH
from bados.layout.templates import Gate, Island

R = RULES
EDGE = tech.TAP_HEIGHT + R["diff_tap_space"]      # from a ring's outer edge to the diffusion inside
ROW_CHOICES = (1, 3, 5, 7, 9, 11, 13, 15)         # rows of a common-centroid group
SEARCH_LIMIT = 7                                  # centre units whose every order is tried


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

    @property
    def polarity(self):
        return tech.mos_class(self.model).polarity


def parts_from_sizes(sizes):
    parts = []
    for device in sizes.devices:
        for key in ("drain", "gate", "source", "body", "model"):
            value = getattr(device, key)
            if not isinstance(value, str) or not value:
                raise BadosError(f"device {device.name} has no {key}")
        if not isinstance(device.group, str):
            raise BadosError(f"device {device.name} has a group that is not a name")
        tech.mos_class(device.model)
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
            x += tech.ISLAND_GAP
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

    The unit is a pair of fingers around a drain, so neighbouring units share a source. A device
    with an odd finger count has one single finger, whose drain ends a diffusion island.
    """

    def __init__(self, parts, rail):
        self.parts = parts
        self.by_name = {part.name: part for part in parts}
        self.rail = rail
        self.source = parts[0].source
        self.length, self.width = parts[0].length, parts[0].width
        self.mos = tech.mos_class(parts[0].model)
        self.pitch = gate_pitch(self.mos, self.length)
        self.total = sum(part.fingers for part in parts)

    def distribute(self, rows):
        """Pair units of each device per row, mirror-symmetric about the middle row"""
        middle = rows // 2
        counts = {part.name: [0] * rows for part in self.parts}
        load = [0] * rows
        for part in sorted(self.parts, key=lambda part: (-part.fingers, part.name)):
            pairs = part.fingers // 2
            if pairs % 2:
                counts[part.name][middle] += 1
                load[middle] += 1
                pairs -= 1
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

    def centre(self, counts, row, middle):
        """Units with no mirror image in the row: odd pair units, and the single fingers of the middle row"""
        units = [("pair", name) for name, rows in counts.items() if rows[row] % 2]
        if row == middle:
            units += [("single", part.name) for part in self.parts if part.fingers % 2]
        return sorted(units, key=lambda unit: (unit[1], unit[0]))

    def islands(self, sequence, dummies):
        """Diffusion islands of a row of units, with (left, right) dummies at its ends"""
        rail, source = self.rail, self.source
        builder = IslandBuilder(self.length)
        dummy = Gate(rail, "", True)
        builder.start(rail)
        for _ in range(dummies[0]):
            builder.gate(dummy, rail)
        if source != rail:
            builder.cut()
            builder.start(source)

        previous = None
        for kind, name in sequence:
            part = self.by_name[name]
            gate = Gate(part.gate, name)
            if kind == "left":
                if previous != "right":
                    builder.cut()
                builder.start(part.drain)
                builder.gate(gate, source)
            else:
                if previous == "right":
                    builder.start(source)
                builder.gate(gate, part.drain)
                if kind == "right":
                    builder.cut()
                else:
                    builder.gate(gate, source)
            previous = kind
        if previous == "right":
            builder.start(source)

        if source != rail:
            builder.cut()
            builder.start(rail)
        for _ in range(dummies[1]):
            builder.gate(dummy, rail)
        return builder.finish()

    def oriented(self, centre):
        """Name the side of each single: drain right of the middle of the centre units, or left"""
        result = []
        for index, (kind, name) in enumerate(centre):
            if kind == "single":
                kind = "right" if index < (len(centre) - 1) / 2 else "left"
            result.append((kind, name))
        return result

    def middle_error(self, islands):
        """Largest and summed distance of the device centroids from the group centroid.

        All rows are centred on one line and the mirror rows cancel, so only the fingers of the
        middle row move a centroid.
        """
        positions, length = gate_positions(self.mos, islands)
        offsets = {part.name: 0.0 for part in self.parts}
        for gate, x in positions:
            if not gate.dummy:
                offsets[gate.device] += x - length / 2
        group = sum(offsets.values()) / self.total
        errors = [abs(offsets[part.name] / part.fingers - group) for part in self.parts]
        return max(errors), sum(errors)

    def middle_row(self, counts, middle, longest):
        """Order and end dummies of the middle row with the smallest centroid error"""
        half = self.half(counts, middle)
        centre = self.centre(counts, middle, middle)
        if len(centre) > SEARCH_LIMIT:
            orders = [centre]
        else:
            # besides every order, a centre pair may split into two single fingers at both ends
            orders = list(itertools.permutations(centre))
            for index, (kind, name) in enumerate(centre):
                if kind == "pair":
                    rest = centre[:index] + centre[index + 1:]
                    orders += [(("single", name),) + order + (("single", name),)
                               for order in itertools.permutations(rest)]
        best = None
        for order in orders:
            sequence = half + self.oriented(order) + half[::-1]
            bare = row_length(self.mos, self.islands(sequence, (1, 1)))
            extra = max(0, longest - bare) // self.pitch
            for left in range(extra + 1):
                dummies = (1 + left, 1 + extra - left)
                error = self.middle_error(self.islands(sequence, dummies))
                if best is None or error < best[0]:
                    best = (error, sequence, dummies)
        return best[1], best[2]

    def rows(self, count):
        """Rows of the group in `count` rows, bottom to top.

        Mirror rows hold the same units in reverse order, so their odd units cancel; the middle
        row carries the single fingers.
        """
        counts = self.distribute(count)
        middle = count // 2
        sequences = [None] * count
        for row in range(middle):
            half = self.half(counts, row)
            sequences[row] = half + self.centre(counts, row, middle) + half[::-1]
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
    return Island(part.length, columns, [Gate(part.gate, part.name) for _ in range(part.fingers)])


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
    if left.columns[-1] != right.columns[0] or left.length != right.length:
        return False
    if left.gates[-1].net == right.gates[0].net:
        return True
    return not (narrow_end(mos, left, False) or narrow_end(mos, right, True))


def unmatched_row(parts, rail):
    mos = tech.mos_class(parts[0].model)
    islands = []
    for part in parts:
        options = [device_island(part, False), device_island(part, True)]
        joinable = [option for option in options if islands and can_join(mos, islands[-1], option)]
        if joinable:
            option = joinable[0]
            islands[-1] = Island(option.length, islands[-1].columns + option.columns[1:],
                                 islands[-1].gates + option.gates)
            continue
        # the rail at the outer ends lets the end dummies share the diffusion
        if not islands:
            options.sort(key=lambda option: option.columns[0] != rail)
        else:
            options.sort(key=lambda option: option.columns[-1] != rail)
        islands.append(options[0])

    # end dummies, on the same diffusion where the end column is the rail and apart otherwise
    dummy = Gate(rail, "", True)
    first = islands[0]
    if first.columns[0] == rail:
        islands[0] = Island(first.length, [rail] + first.columns, [dummy] + first.gates)
    else:
        islands.insert(0, Island(first.length, [rail, rail], [dummy]))
    last = islands[-1]
    if last.columns[-1] == rail:
        islands[-1] = Island(last.length, last.columns + [rail], last.gates + [dummy])
    else:
        islands.append(Island(last.length, [rail, rail], [dummy]))
    return islands


# Groups
def plan_groups(parts):
    """Guard-ringed groups, top to bottom: PMOS first, the mirrors outermost.

    A named group whose devices share source, finger width and length is placed common-centroid.
    """
    keyed = {}
    for part in parts:
        keyed.setdefault((part.group, part.model), []).append(part)
    groups = []
    for (name, model), members in keyed.items():
        rails = {part.body for part in members}
        if len(rails) != 1:
            raise BadosError(f"group {name or model} mixes bodies {sorted(rails)}")
        rail = rails.pop()
        matched = (bool(name) and len(members) > 1 and len({part.source for part in members}) == 1
                   and len({(part.width, part.length) for part in members}) == 1)
        group = Group(name or f"{model}_misc", model, rail, matched, members)
        if matched:
            plan = MatchedPlan(members, rail)
            units = sum(part.fingers // 2 + part.fingers % 2 for part in members)
            group.options = {rows: plan.rows(rows) for rows in ROW_CHOICES if rows <= units}
            group.rows = group.options[1]
        else:
            for width in sorted({part.width for part in members}):
                group.rows.append(Row(width, unmatched_row([part for part in members if part.width == width], rail)))
        groups.append(group)

    def order(group):
        rank = 0 if group.matched else (1 if group.parts[0].group else 2)
        return (0, rank) if group.polarity == "p" else (1, -rank)

    return sorted(groups, key=order)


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


def stack_rows(group):
    """Rows, routing lines and tap rungs of a group, bottom to top, from the bottom of its ring.

    Source/drain tracks lie over the diffusion and, where more are needed, below it; gate
    tracks lie above the gate bars. A matched group repeats one row pitch, a whole number of
    lines, so every row has the same lines.
    """
    reach = tech.VIA1_PAD // 2
    needs = [row_nets(row, group.rail) for row in group.rows]
    most_sd = max(len(sd) for sd, _ in needs)
    most_gates = max(len(gates) for _, gates in needs)
    group.rungs = []
    rung = 0
    pattern = None
    for row, (sd, gates) in zip(group.rows, needs):
        extent = templates.row_extent(row.width)
        count_sd = most_sd if group.matched else len(sd)
        count_gates = most_gates if group.matched else len(gates)
        low = rung + tech.TAP_MET1[1] + R["met1_space"] + reach
        if pattern is not None:
            bottom = rung + pattern[0]
        else:
            bottom = rung + tech.TAP_HEIGHT + max(extent["below"], R["diff_tap_space"])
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

        # the nets with most columns take the lines over the diffusion
        columns = {net: sum(island.columns.count(net) for island in row.islands) for net in sd}
        ranked = sorted(sd, key=lambda net: -columns[net])
        row.sd_lines = dict(zip(ranked, sd_lines[:count_sd]))
        row.gate_lines = dict(zip(gates, gate_lines))
        row.y = bottom
        row.tie = bottom - rung
        if rung:
            group.rungs.append(rung)
        rung = top
    group.height = tech.snap_up(rung + tech.TAP_HEIGHT, TRACK_PITCH)


def build_group(group):
    """Place the rows inside the ring; collect the met1 extensions and the tracks of the group"""
    mos = tech.mos_class(group.model)
    rail = group.rail
    group.extensions, group.tracks = [], []
    stack_rows(group)
    lengths = [row_length(mos, row.islands) for row in group.rows]
    longest = max(lengths)
    group.width = longest + 2 * EDGE
    for row, length in zip(group.rows, lengths):
        row.x = EDGE + (tech.snap((longest - length) / 2) if group.matched else 0)
        row.geometry = templates.row_geometry(row.params(rail, group.model))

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
            pins.setdefault((column.net, line), []).append(x)
        # gate bars reach up to their line
        for run in row.geometry.runs:
            line = row.gate_lines[run.net]
            x = row.x + tech.snap((run.bar[0] + run.bar[2]) / 2)
            group.extensions.append((x - reach, row.y + run.bar[1], x + reach, max(line + reach, row.y + run.bar[3])))
            pins.setdefault((run.net, line), []).append(x)
        for (net, line), xs in pins.items():
            group.tracks.append(Track(net, line, sorted(xs), min(xs) - reach, max(xs) + reach))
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
            y = group.y + row.y + row.width / 2
            centres.setdefault("" if shape.gate.dummy else shape.gate.device, []).append((x, y))
    return centres
