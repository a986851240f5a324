"""Charge pump layout"""

import itertools
import math
from dataclasses import dataclass, field

import numpy as np
import laygo2.object.database
from laygo2.object.physical import Rect

from bados.errors import BadosError
from bados.layout import families, mirror, placement, route, tech, templates
from bados.layout.families import Families
from bados.layout.route import CORE_GAP, SIDE_GAP
from bados.layout.tech import GROUP_GAP, RULES, TRUNK_PITCH

OUTPUTS = ("outp", "outm")


@dataclass
class Floorplan:
    """Groups by place: common-centroid groups above and below, the core on the axis, and the
    side groups left of it, whose twins mirror them right of it"""
    top: list = field(default_factory=list)
    core: list = field(default_factory=list)
    left: list = field(default_factory=list)
    bottom: list = field(default_factory=list)


@dataclass
class CellLayout:
    name: str
    design: object
    groups: list
    routing: object
    width: int
    height: int
    axis: int = 0
    names: list = field(default_factory=list)   # (net, x, y) of a text on each internal net
    families: Families = field(default_factory=Families)


def split_places(groups):
    plan = Floorplan()
    for group in groups:
        if group.matched:
            (plan.top if group.polarity == "p" else plan.bottom).append(group)
        elif group.place == "side":
            if group.side == "left":
                plan.left.append(group)
        else:
            plan.core.append(group)
    return plan


def stack_height(groups):
    return sum(group.height + group.headroom for group in groups) + GROUP_GAP * max(0, len(groups) - 1)


def buses(groups, ports, symmetry):
    """Width of the core bus on one side, width of the side bus, half the width of local trunks"""
    rails = {group.rail for group in groups}
    plan = route.plan_trunks(route.collect_wires(groups), ports, rails, symmetry)
    return len(plan.left) * TRUNK_PITCH, len(plan.side) * TRUNK_PITCH, route.local_half(plan)


def core_half(plan, local=0):
    """Half the width of the core column, or of the local trunks over it"""
    return max([group.width / 2 for group in plan.core] + [local])


def region_half(plan, core_bus, side_bus, local=0):
    """Half the width of the core, its bus on one side, and the side bus and groups"""
    half = core_half(plan, local) + (CORE_GAP + core_bus if core_bus else 0)
    if not plan.left:
        return half
    return half + 2 * SIDE_GAP + side_bus + max(group.width for group in plan.left)


def choose_rows(groups, ports, symmetry):
    """Row options of the groups that give the smallest, squarest cell; returns its cost and plan.

    Every full-width group takes its lowest option no wider than a common width, every side
    group its lowest no wider than a side width, and every core group its lowest no wider than
    a core width; each such set of widths that the options have is tried.
    """
    sizes = placement.option_sizes(groups)

    def lowest(group, limit):
        keys = list(group.options)
        fitting = [key for key in keys if sizes[id(group), key][0] <= limit] or \
            [min(keys, key=lambda key: (sizes[id(group), key][0], key))]
        return min(fitting, key=lambda key: (sizes[id(group), key][1], sizes[id(group), key][0], key))

    def apply(group, key):
        group.rows = group.options[key]
        placement.build_group(group)

    plan = split_places(groups)
    mark_bands(plan)
    core_bus, side_bus, local_half = buses(groups, ports, symmetry)

    def widths(members):
        return sorted({sizes[id(group), key][0] for group in members for key in group.options}) or [0]

    best = None
    for full in widths(plan.top + plan.bottom):
        for side in widths(plan.left):
            for core in widths(plan.core):
                choice = {id(group): lowest(group, full) for group in plan.top + plan.bottom}
                choice.update({id(group): lowest(group, side) for group in plan.left})
                choice.update({id(group): lowest(group, core) for group in plan.core})
                for group in plan.top + plan.bottom + plan.left + plan.core:
                    group.width, group.height = sizes[id(group), choice[id(group)]]
                width = max([2 * region_half(plan, core_bus, side_bus, local_half)] +
                            [group.width for group in plan.top + plan.bottom])
                region = max(stack_height(plan.core), stack_height(plan.left))
                height = stack_height(plan.top + plan.bottom) + region + 2 * GROUP_GAP
                # area, with a mild preference for a square outline
                cost = width * height * (1 + 0.25 * abs(math.log(width / height)))
                if best is None or cost < best[0]:
                    best = (cost, choice)
    for group in plan.top + plan.bottom + plan.left + plan.core:
        apply(group, best[1][id(group)])
    for group in plan.left:
        key = best[1][id(group)]
        group.twin.rows = group.twin.options[key]
        placement.build_group(group.twin)
    return best[0], plan


def choose_variants(groups, ports, symmetry):
    """The groups of the placement choice, side or axis for each, that gives the cheapest cell"""
    names = sorted({group.variant[0] for group in groups if group.variant})
    best = None
    for places in itertools.product(("side", "core"), repeat=len(names)):
        choice = dict(zip(names, places))
        active = [group for group in groups if not group.variant or group.variant[1] == choice[group.variant[0]]]
        cost, _ = choose_rows(active, ports, symmetry)
        if best is None or cost < best[0]:
            best = (cost, active)
    _, plan = choose_rows(best[1], ports, symmetry)
    return best[1], plan


def mark_bands(plan):
    """Groups above the first group that holds an output and below the last, by band"""
    column = plan.top + plan.core + plan.bottom
    holding = [index for index, group in enumerate(column)
               if any(track.net in OUTPUTS for track in group.tracks)]
    for index, group in enumerate(column):
        group.band = ""
        if holding and index < holding[0]:
            group.band = "top"
        elif holding and index > holding[-1]:
            group.band = "bottom"


def arrange(plan, core_bus, side_bus, local=0):
    """Place every group; returns the axis, which sits on the trunk grid.

    The core bus lies either side of the core, and the side groups stand clear of it with
    their own bus between.
    """
    half = max([region_half(plan, core_bus, side_bus, local)] + [group.width / 2 for group in plan.top + plan.bottom])
    axis = math.ceil(half / TRUNK_PITCH + 1) * TRUNK_PITCH

    # the stack, bottom up
    y = 0
    for group in reversed(plan.bottom):
        group.x, group.y = tech.snap(axis - group.width / 2), y
        y += group.height + group.headroom + GROUP_GAP
    region = max(stack_height(plan.core), stack_height(plan.left))
    low, high = y, y + region

    # PMOS at the top of the region, NMOS at its bottom
    for column in (plan.core, plan.left):
        top = [group for group in column if group.polarity == "p"]
        below = high
        for group in top:
            group.y = below - group.headroom - group.height
            below = group.y - GROUP_GAP
        above = low
        for group in reversed([group for group in column if group.polarity == "n"]):
            group.y = above
            above += group.height + group.headroom + GROUP_GAP
    for group in plan.core:
        group.x = tech.snap(axis - group.width / 2)
    edge = axis - core_half(plan, local) - CORE_GAP - core_bus - 2 * SIDE_GAP - side_bus
    for group in plan.left:
        group.x = tech.snap(edge - group.width)
        twin = group.twin
        twin.y = group.y
        twin.x = 2 * axis - group.x - twin.width

    y = high + GROUP_GAP
    for group in reversed(plan.top):
        group.x, group.y = tech.snap(axis - group.width / 2), y
        y += group.height + group.headroom + GROUP_GAP
    return axis


def nwell_bridges(groups):
    """nwell between PMOS groups one above the other, which would otherwise sit closer than nwell.2a"""
    enclosure = RULES["nwell_ntap_enclosure"]
    bridges = []
    pmos = [group for group in groups if group.polarity == "p"]
    for upper in pmos:
        for lower in pmos:
            gap = upper.y - (lower.y + lower.height)
            x0 = max(upper.x, lower.x) - enclosure
            x1 = min(upper.x + upper.width, lower.x + lower.width) + enclosure
            if 0 < gap <= GROUP_GAP and x1 > x0:
                bridges.append((x0, lower.y + lower.height, x1, upper.y))
    return bridges


def build(sizes):
    parts = placement.parts_from_sizes(sizes)
    symmetry = mirror.analyse(parts, OUTPUTS)
    symmetry.families = families.analyse(parts, sizes.ports, symmetry)
    groups, plan = choose_variants(placement.plan_groups(parts, symmetry), sizes.ports, symmetry)

    core_bus, side_bus, local_half = buses(groups, sizes.ports, symmetry)
    axis = arrange(plan, core_bus, side_bus, local_half)

    library = templates.load_templates()
    grids = tech.load_grids(library)
    grid = grids["placement"]
    design = laygo2.object.database.Design(name=sizes.name, libname="bados")

    # guard rings and finger rows
    placement.draw_groups(design, library, grid, groups)
    for count, (x0, y0, x1, y1) in enumerate(nwell_bridges(groups)):
        design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=["nwell", "drawing"], name=f"nwell{count}"))

    # tracks, trunks, links and port labels
    lines, crossings = gaps(plan)
    routing = route.plan_routing(groups, sizes.ports, axis, core_half(plan, local_half), symmetry, lines, crossings)
    route.draw_routing(design, grids, routing)

    half = tech.TRUNK_WIDTH // 2
    left = min([group.x for group in groups] + [trunk.x - half for trunk in routing.trunks])
    if left < 0:
        raise BadosError(f"the layout reaches {-left} nm left of the cell's origin")
    width = max([group.x + group.width for group in groups] + [trunk.x + half for trunk in routing.trunks])
    height = max(group.y + group.height for group in groups)
    return CellLayout(sizes.name, design, groups, routing, width, height, axis, net_names(routing, sizes.ports),
                      symmetry.families)


def net_names(routing, ports):
    """A text on the first via of each internal net, so that extraction keeps the schematic's names"""
    names = {}
    for wire in sorted(routing.wires, key=lambda wire: (wire.y, wire.x0)):
        if wire.net not in ports and wire.vias and wire.net not in names:
            names[wire.net] = (wire.net, wire.vias[0], wire.y)
    return sorted(names.values())


def gaps(plan):
    """Routing lines in the gaps of the core column, which links may cross from side to side,
    and those of the room above a group, which the links of the control inputs take"""
    column = sorted(plan.top + plan.core + plan.bottom, key=lambda group: group.y)
    lines, crossings = [], []
    for lower, upper in zip(column, column[1:]):
        found = placement.lines_between(lower.y + lower.height + tech.TRACK_PITCH, upper.y - tech.TRACK_PITCH)
        (crossings if lower.headroom else lines).extend(found)
    return lines, crossings
