"""Routing"""

from dataclasses import dataclass, field

import numpy as np
from laygo2.object.physical import Pin

from bados.errors import BadosError
from bados.layout import tech
from bados.layout.tech import GRID, TRACK_PITCH, TRUNK_PITCH

RAIL_TAPS = 6      # met2 connections from each guard ring to its rail trunk


@dataclass
class Wire:
    net: str
    y: int
    vias: list          # via1 positions, x
    x0: int
    x1: int


@dataclass
class Routing:
    wires: list = field(default_factory=list)
    trunks: dict = field(default_factory=dict)      # net: x
    spans: dict = field(default_factory=dict)       # net: (y0, y1) of the trunk
    labels: dict = field(default_factory=dict)      # port: (x0, y0, x1, y1) of its pin shape


def collect_wires(groups):
    wires = []
    for group in groups:
        for track in group.tracks:
            wires.append(Wire(track.net, group.y + track.y, [group.x + x for x in track.vias],
                              group.x + track.x0, group.x + track.x1))
        # the guard ring reaches its rail trunk from its right side
        ring_x = group.x + group.width - (tech.TAP_MET1[0] + tech.TAP_MET1[1]) // 2
        lines = group.free_lines
        if not lines:
            raise BadosError(f"group {group.name} has no free line for its {group.rail} connection")
        step = max(1, len(lines) // RAIL_TAPS)
        for line in lines[::step][:RAIL_TAPS]:
            reach = tech.VIA1_PAD // 2
            wires.append(Wire(group.rail, group.y + line, [ring_x], ring_x - reach, ring_x + reach))
    return wires


def plan_routing(groups, ports):
    routing = Routing(wires=collect_wires(groups))
    counts = {}
    for wire in routing.wires:
        counts[wire.net] = counts.get(wire.net, 0) + 1
    for port in ports:
        if port not in counts:
            raise BadosError(f"port {port} connects to no device")
    trunk_nets = list(ports) + sorted(net for net, count in counts.items() if count > 1 and net not in ports)
    right = max(group.x + group.width for group in groups)
    first = tech.snap_up(right + tech.BUS_GAP, TRUNK_PITCH)
    reach = tech.RULES["via2"] // 2 + tech.RULES["met2_via2_enclosure_end"]
    for index, net in enumerate(trunk_nets):
        x = first + index * TRUNK_PITCH
        routing.trunks[net] = x
        ys = [wire.y for wire in routing.wires if wire.net == net]
        y0, y1 = min(ys), max(ys)
        if y1 == y0:
            y1 = y0 + TRACK_PITCH
        routing.spans[net] = (y0, y1)
        for wire in routing.wires:
            if wire.net == net:
                wire.x1 = max(wire.x1, x + reach)
    extension = tech.TRUNK_WIDTH // 2
    for port in ports:
        x = routing.trunks[port]
        y0, y1 = routing.spans[port]
        routing.labels[port] = (x - extension, y0, x + extension, y1)
    return routing


def draw_routing(design, grids, routing):
    met12, met23 = grids["met1_met2"], grids["met2_met3"]
    reach = tech.VIA1_PAD // 2
    for wire in routing.wires:
        line = wire.y // TRACK_PITCH
        if wire.y % TRACK_PITCH:
            raise BadosError(f"track of {wire.net} at {wire.y} nm is off the routing grid")
        start = (wire.x0 + reach) // GRID
        stop = max((wire.x1 - reach) // GRID, start + 1)
        design.route(grid=met12, mn=[[start, line], [stop, line]])
        for x in wire.vias:
            design.via(grid=met12, mn=[x // GRID, line])
        if wire.net in routing.trunks:
            design.via(grid=met23, mn=[routing.trunks[wire.net] // TRUNK_PITCH, line])
    for net, x in routing.trunks.items():
        y0, y1 = routing.spans[net]
        design.route(grid=met23, mn=[[x // TRUNK_PITCH, y0 // TRACK_PITCH], [x // TRUNK_PITCH, y1 // TRACK_PITCH]])
    for port, (x0, y0, x1, y1) in routing.labels.items():
        design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=["met3", "pin"], netname=port, name=port))
