"""Charge pump layout"""

import itertools
import math
from dataclasses import dataclass

import numpy as np
import laygo2.object.database
from laygo2.object.physical import Rect

from bados.layout import placement, route, tech, templates
from bados.layout.tech import GROUP_GAP, RULES


@dataclass
class CellLayout:
    name: str
    design: object
    groups: list
    routing: object
    width: int
    height: int


def arrange(groups):
    """Stack the groups, first on top, right edges aligned beside the trunk bus"""
    right = max(group.width for group in groups)
    y = 0
    for group in reversed(groups):
        group.x = right - group.width
        group.y = y
        y += group.height + GROUP_GAP


def nwell_bridges(groups):
    """nwell between neighbouring PMOS groups, which would otherwise sit closer than nwell.2a"""
    enclosure = RULES["nwell_ntap_enclosure"]
    bridges = []
    for upper, lower in zip(groups, groups[1:]):
        if upper.polarity == "p" and lower.polarity == "p":
            x0 = max(upper.x, lower.x) - enclosure
            x1 = min(upper.x + upper.width, lower.x + lower.width) + enclosure
            bridges.append((x0, lower.y + lower.height, x1, upper.y))
    return bridges


def choose_rows(groups, bus):
    """Row counts of the common-centroid groups that give the smallest, squarest cell"""
    sizes = {}
    for index, group in enumerate(groups):
        for rows, option in (group.options or {0: group.rows}).items():
            group.rows = option
            placement.build_group(group)
            sizes[index, rows] = (group.width, group.height)
    choices = [sorted(group.options) if group.options else [0] for group in groups]
    best = None
    for combination in itertools.product(*choices):
        dims = [sizes[index, rows] for index, rows in enumerate(combination)]
        width = max(w for w, _ in dims) + bus
        height = sum(h for _, h in dims) + GROUP_GAP * (len(dims) - 1)
        # area, with a mild preference for a square outline
        cost = width * height * (1 + 0.25 * abs(math.log(width / height)))
        if best is None or cost < best[0]:
            best = (cost, combination)
    for group, rows in zip(groups, best[1]):
        if group.options:
            group.rows = group.options[rows]
        placement.build_group(group)


def build(sizes):
    parts = placement.parts_from_sizes(sizes)
    groups = placement.plan_groups(parts)
    nets = {net for part in parts for net in (part.drain, part.gate, part.source, part.body)}
    choose_rows(groups, tech.BUS_GAP + len(nets) * tech.TRUNK_PITCH)
    arrange(groups)

    library = templates.load_templates()
    grids = tech.load_grids(library)
    grid = grids["placement"]
    design = laygo2.object.database.Design(name=sizes.name, libname="bados")

    # guard rings and finger rows
    for index, group in enumerate(groups):
        ring = library[tech.mos_class(group.model).tap + "_ring"].generate(
            name=f"ring{index}", params={"width": group.width, "height": group.height, "rungs": group.rungs})
        design.place(ring, grid, [group.x // tech.GRID, group.y // tech.GRID])
        for row_index, row in enumerate(group.rows):
            inst = library[group.model + "_row"].generate(name=f"row{index}_{row_index}",
                                                         params=row.params(group.rail, group.model))
            design.place(inst, grid, [(group.x + row.x) // tech.GRID, (group.y + row.y) // tech.GRID])
        for count, (x0, y0, x1, y1) in enumerate(group.extensions):
            design.append(Rect(xy=np.array([[group.x + x0, group.y + y0], [group.x + x1, group.y + y1]]),
                               layer=["met1", "drawing"], name=f"ext{index}_{count}"))
    for count, (x0, y0, x1, y1) in enumerate(nwell_bridges(groups)):
        design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=["nwell", "drawing"], name=f"nwell{count}"))

    # tracks, trunks and port labels
    routing = route.plan_routing(groups, sizes.ports)
    route.draw_routing(design, grids, routing)

    width = max([group.x + group.width for group in groups]
                + [x + tech.TRUNK_WIDTH // 2 for x in routing.trunks.values()])
    height = max(group.y + group.height for group in groups)
    return CellLayout(sizes.name, design, groups, routing, width, height)
