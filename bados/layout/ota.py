"""Calibration OTA layout"""

import math

import numpy as np
import laygo2.object.database
from laygo2.object.physical import Rect

from bados.errors import BadosError
from bados.layout import mim, placement, route, tech, templates, thick
from bados.layout.chargepump import CellLayout, net_names
from bados.layout.mirror import Mirror
from bados.layout.placement import Row
from bados.layout.tech import TRACK_PITCH, TRUNK_PITCH
from bados.layout.templates import Gate, Island

PAIR = "pair"
PAIR_ROWS = (2, 4, 6, 8, 10, 12, 14, 16)
CAP_GAP = 4000                # from the last trunk to the MIM plates
STRAP = 1000                  # met4 strap from a plate to its trunk
TAB = 1600                    # met3 tab left of a bottom plate, which holds its via3
VIA3 = mim.MIM_RULES["via3"]


# Input pair
def pair_sequences(units, rows):
    """Units of the two devices, "a" and "b", in each row: ABBA in one row and BAAB in the next.

    Each row holds as many units of either device and a row and the next one are each other's
    swap, so both devices share one centroid in x and in y.
    """
    couples = rows // 2
    counts = [units // 2 // couples + (1 if index < units // 2 % couples else 0) for index in range(couples)]
    sequences = []
    for count in counts:
        first = ["a" if unit % 4 in (0, 3) else "b" for unit in range(2 * count)]
        sequences += [first, ["b" if name == "a" else "a" for name in first]]
    return sequences


def pair_rows(plan, rows):
    """Rows of the input pair with end dummies, and a dummy row below and above, or None where
    its finger counts leave no ABBA array"""
    if len(plan.parts) != 2:
        return None
    first, second = sorted(plan.parts, key=lambda part: part.name)
    if first.fingers != second.fingers or first.fingers % 4 or rows > first.fingers // 2:
        return None
    names = {"a": first.name, "b": second.name}
    sequences = [[("pair", names[key]) for key in sequence] for sequence in pair_sequences(first.fingers // 2, rows)]
    longest = max(len(sequence) for sequence in sequences)
    result = []
    for sequence in sequences:
        extra = longest - len(sequence)
        result.append(Row(plan.width, plan.islands(sequence, (1 + extra, 1 + extra))))
    gates = max(sum(len(island.gates) for island in row.islands) for row in result)
    dummy = Gate(plan.rail, "", True)
    edge = Island(plan.length, [plan.rail] * (gates + 1), [dummy] * gates)
    return [Row(plan.width, [edge])] + result + [Row(plan.width, [edge])]


def pair_options(group):
    plan = placement.MatchedPlan(group.parts, group.rail)
    options = {}
    for rows in PAIR_ROWS:
        found = pair_rows(plan, rows)
        if found:
            options[rows] = found
    # finger counts that leave no ABBA array keep the palindromic rows of the other groups
    return options or group.options


def choose_rows(groups, beside):
    """Row counts of the groups that give the cheapest cell; `beside` is the width right of the
    groups that the bus and the capacitors take.

    Each width limit that an option has is tried, and every group takes its fewest rows within it.
    """
    sizes = placement.option_sizes(groups)

    def pick(group, limit):
        fitting = [key for key in group.options if sizes[id(group), key][0] <= limit]
        return min(fitting) if fitting else min(group.options, key=lambda key: (sizes[id(group), key][0], key))

    gaps = (len(groups) - 1) * thick.ring_space("ntap", "ntap")
    best = None
    for limit in sorted({width for width, _ in sizes.values()}):
        choice = {id(group): pick(group, limit) for group in groups}
        width = max(sizes[id(group), choice[id(group)]][0] for group in groups) + beside
        height = sum(sizes[id(group), choice[id(group)]][1] for group in groups) + gaps
        # area, with a mild preference for a square outline
        cost = width * height * (1 + 0.25 * abs(math.log(width / height)))
        if best is None or cost < best[0]:
            best = (cost, choice)
    for group in groups:
        group.rows = group.options[best[1][id(group)]]
        placement.build_group(group)


def beside_width(sizes, parts):
    """Width right of the groups: a trunk for each net at most, and the capacitors"""
    nets = {getattr(part, key) for part in parts for key in ("drain", "gate", "source", "body")}
    plates = [tech.nm(cap.width) + 2 * mim.MARGIN + TAB for cap in sizes.capacitors]
    return route.CORE_GAP + len(nets) * TRUNK_PITCH + (CAP_GAP + max(plates) if plates else 0)


def ring_kind(group):
    return placement.mos_class(group.model).tap


# Floorplan
def stack(groups):
    """Groups one above the other, centred, PMOS at the top; each gap clears both rings' wells
    and markers and is a whole number of routing lines"""
    widest = max(group.width for group in groups)
    y = 0
    previous = None
    for group in reversed(groups):
        if previous is not None:
            y += tech.snap_up(thick.ring_space(ring_kind(previous), ring_kind(group)), TRACK_PITCH)
        group.x = tech.snap((widest - group.width) / 2)
        group.y = y
        y += group.height
        previous = group
    return y


def order(groups):
    """PMOS above NMOS, with the unmatched groups at the top and bottom ends and the pair
    first of the matched PMOS groups"""
    pmos = [group for group in groups if group.polarity == "p"]
    nmos = [group for group in groups if group.polarity == "n"]
    pmos.sort(key=lambda group: (group.matched, group.name != PAIR))
    nmos.sort(key=lambda group: (not group.matched, group.name))
    return pmos + nmos


# MIM capacitors
def rect(design, layer, x0, y0, x1, y1, name):
    design.append(Rect(xy=np.array([[int(x0), int(y0)], [int(x1), int(y1)]]), layer=[layer, "drawing"], name=name))


def via3(design, x, y, name):
    half = VIA3 // 2
    rect(design, "via3", x - half, y - half, x + half, y + half, name)


def place_capacitors(design, library, grid, sizes, routing, x, middle):
    """MIM plates in a column right of the bus; a met4 strap joins each top plate to its trunk,
    and a met3 tab, via3 and met4 strap join each bottom plate to its trunk.

    The straps cross the bus on met4, over the met3 trunks, so no trunk is cut.
    """
    caps = sorted(sizes.capacitors, key=lambda cap: cap.name)
    plates = []
    for cap in caps:
        for copy in range(cap.count):
            plates.append((cap, copy, tech.nm(cap.width), tech.nm(cap.length)))
    space = mim.M["plate_space"] + 2 * mim.MARGIN + TRACK_PITCH
    height = sum(length for _, _, _, length in plates) + space * (len(plates) - 1)
    y = tech.snap_up(middle - height / 2, TRACK_PITCH)
    trunks = {trunk.net: trunk for trunk in routing.trunks}
    placed = []
    for cap, copy, width, length in plates:
        for net in (cap.top, cap.bottom):
            if net not in trunks:
                raise BadosError(f"capacitor {cap.name} sits on net {net}, which has no trunk")
        name = f"{cap.name.lower()}_{copy}"
        params = {"width": width, "length": length}
        design.place(library[mim.MODEL].generate(name=name, params=params), grid, [x // tech.GRID, y // tech.GRID])
        met4 = next(shape for shape in mim.plate_shapes(params) if shape[0] == "met4")

        # top plate: strap on a line in the upper part of the plate
        line = (y + length - STRAP) // TRACK_PITCH * TRACK_PITCH
        trunk = trunks[cap.top]
        rect(design, "met4", trunk.x - STRAP // 2, line - STRAP // 2, x + met4[1] + STRAP, line + STRAP // 2,
             name + "_top")
        via3(design, trunk.x, line, name + "_topvia")
        trunk.y0, trunk.y1 = min(trunk.y0, line), max(trunk.y1, line)

        # bottom plate: a tab beside its lower part with a via3 up to the strap
        line = tech.snap_up(y + STRAP, TRACK_PITCH)
        trunk = trunks[cap.bottom]
        left = x - mim.MARGIN - TAB
        rect(design, "met3", left, line - STRAP // 2, x - mim.MARGIN, line + STRAP // 2, name + "_tab")
        via3(design, left + STRAP // 2, line, name + "_tabvia")
        via3(design, trunk.x, line, name + "_bottomvia")
        rect(design, "met4", trunk.x - STRAP // 2, line - STRAP // 2, left + STRAP, line + STRAP // 2,
             name + "_bottom")
        trunk.y0, trunk.y1 = min(trunk.y0, line), max(trunk.y1, line)
        placed.append((cap.name, x, y, width, length))
        y += length + space
    return placed


def build(sizes):
    parts = placement.parts_from_sizes(sizes)
    symmetry = Mirror()
    groups = placement.plan_groups(parts, symmetry)

    # rows of each group
    for group in groups:
        if group.name == PAIR and group.matched:
            group.options = pair_options(group)
    choose_rows(groups, beside_width(sizes, parts))
    groups = order(groups)
    height = stack(groups)

    library = templates.load_templates()
    thick.add_templates(library)
    mim.add_templates(library)
    grids = tech.load_grids(library)
    grid = grids["placement"]
    design = laygo2.object.database.Design(name=sizes.name, libname="bados")

    # guard rings and finger rows
    placement.draw_groups(design, library, grid, groups)

    # tracks and the bus right of the groups
    routing = route.plan_routing(groups, sizes.ports, 0, 0, symmetry)
    half = tech.TRUNK_WIDTH // 2
    bus = max(trunk.x for trunk in routing.trunks) + half
    capacitors = []
    if sizes.capacitors:
        x = tech.snap_up(bus + CAP_GAP + mim.MARGIN + TAB, TRUNK_PITCH)
        capacitors = place_capacitors(design, library, grid, sizes, routing, x, height / 2)
    for port in sizes.ports:
        trunk = next(trunk for trunk in routing.trunks if trunk.net == port)
        routing.labels[port] = (trunk.x - half, trunk.y0, trunk.x + half, trunk.y1)
    route.draw_routing(design, grids, routing)

    right = max([group.x + group.width for group in groups] + [bus] +
                [x + side + mim.MARGIN for _, x, _, side, _ in capacitors])
    top = max([height] + [y + side + mim.MARGIN for _, _, y, _, side in capacitors])
    low = min([0] + [y - mim.MARGIN for _, _, y, _, _ in capacitors])
    if low < 0:
        raise BadosError(f"the capacitors reach {-low} nm below the cell's origin")
    return CellLayout(sizes.name, design, groups, routing, right, top, 0, net_names(routing, sizes.ports))
