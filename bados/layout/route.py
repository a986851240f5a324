"""Routing"""

from dataclasses import dataclass, field

import numpy as np
from laygo2.object.physical import Pin

from bados.errors import BadosError
from bados.layout import tech
from bados.layout.mirror import Mirror
from bados.layout.tech import GRID, TRACK_PITCH, TRUNK_PITCH

RAIL_TAPS = 6                  # met2 connections from each side of a guard ring to its rail trunk
SIDE_GAP = 2 * TRUNK_PITCH     # from a side group to its bus
CORE_GAP = 2 * TRUNK_PITCH     # from the core column to its bus


@dataclass
class Wire:
    net: str
    y: int
    vias: list          # via1 positions, x
    x0: int
    x1: int
    side: str = ""      # "left" or "right" for a wire of a side group
    trunks: list = field(default_factory=list)
    symmetric: bool = False     # spans as far either side of the axis
    ring: bool = False          # joins a guard ring to its rail
    band: str = ""              # "top" or "bottom" for a group above or below the outputs


@dataclass
class Trunk:
    net: str
    x: int
    y0: int = 0
    y1: int = 0


@dataclass
class Routing:
    wires: list = field(default_factory=list)
    trunks: list = field(default_factory=list)
    labels: dict = field(default_factory=dict)      # port: (x0, y0, x1, y1) of its pin shape


def collect_wires(groups):
    wires = []
    reach = tech.VIA1_PAD // 2
    edge = (tech.TAP_MET1[0] + tech.TAP_MET1[1]) // 2
    for group in groups:
        side = group.side if group.place == "side" else ""
        for track in group.tracks:
            wires.append(Wire(track.net, group.y + track.y, [group.x + x for x in track.vias],
                              group.x + track.x0, group.x + track.x1, side,
                              symmetric=group.mirror is not None and not track.paired, band=group.band))
        # both sides of the guard ring reach a rail trunk
        lines = group.free_lines
        if not lines:
            raise BadosError(f"group {group.name} has no free line for its {group.rail} connection")
        step = max(1, len(lines) // RAIL_TAPS)
        for line in lines[::step][:RAIL_TAPS]:
            for x in (group.x + edge, group.x + group.width - edge):
                wires.append(Wire(group.rail, group.y + line, [x], x - reach, x + reach, side, ring=True,
                                  band=group.band))
    return wires


def trunk_nets(wires, ports):
    """Nets of the core bus and of the left side bus.

    The core bus holds the ports, the nets with more than one wire outside the side groups and
    the nets that a side group shares with the rest. The side bus holds every net of a side group.
    """
    counts, sides = {}, set()
    for wire in wires:
        if wire.side:
            if wire.side == "left":
                sides.add(wire.net)
            continue
        counts[wire.net] = counts.get(wire.net, 0) + 1
    for port in ports:
        if port not in counts and port not in sides:
            raise BadosError(f"port {port} connects to no device")
    core = list(ports) + sorted(net for net, count in counts.items()
                                if net not in ports and (count > 1 or net in sides))
    return core, sorted(sides)


def local_nets(wires, nets, mirror):
    """Nets whose wires all lie above the outputs, or all below, by band.

    Their trunks stay short and lie over the core, where no output runs beside them.
    """
    if not mirror.pair:
        return {}
    bands = {}
    for wire in wires:
        bands.setdefault(wire.net, set()).add("side" if wire.side or wire.ring else wire.band)
    return {net: min(bands[net]) for net in nets if net in bands and bands[net] in ({"top"}, {"bottom"})}


def local_order(nets, mirror):
    """Offsets from the axis, in trunk pitches, of local trunks: the nets of the axis in the
    middle, each net of the left side left of them and its image as far right"""
    centre = sorted(net for net in nets if mirror.net_side(net) == "centre")
    offsets = {}
    for index, net in enumerate(centre):
        offsets[net] = (index + 1) // 2 * (1 if index % 2 else -1)
    reach = max([abs(offset) for offset in offsets.values()], default=-1)
    left = sorted((net for net in nets if mirror.net_side(net) == "left"),
                  key=lambda net: (mirror.distances.get(net, 0), net))
    for index, net in enumerate(left):
        offsets[net] = -(reach + 1 + index)
        offsets[mirror.image(net)] = reach + 1 + index
    missing = sorted(set(nets) - set(offsets))
    if missing:
        raise BadosError(f"nets {missing} lie on one side of the axis without their image")
    return offsets


def family_halves(net, mirror, route):
    """Halves of the cell where the wires of a family's net reach a trunk of this route"""
    return [half for half in ("left", "right") if mirror.families.routes.get((net, half)) == route]


def family_order(nets, mirror):
    """Offsets from the axis, in trunk pitches, of the family trunks beside it.

    The control inputs lie nearest the axis, so that the gate nets of the two families, on
    either side of it, keep the controls between them.
    """
    families = mirror.families
    left = [net for net in nets if family_halves(net, mirror, "local") == ["left"]]
    ordered = sorted(left, key=lambda net: (net not in families.controls, mirror.distances.get(net, 0), net))
    offsets = {}
    for index, net in enumerate(ordered):
        image = mirror.image(net)
        if image == net or family_halves(image, mirror, "local") != ["right"] or image not in nets:
            raise BadosError(f"net {net} has a trunk beside the axis without its image")
        offsets[net], offsets[image] = -(index + 1), index + 1
    return offsets


@dataclass
class TrunkPlan:
    bands: dict         # band: {net: offset from the axis in trunk pitches}
    beside: dict        # family net: offset from the axis in trunk pitches
    left: list          # core bus left of the core, from the core outwards
    right: list         # their images right of it
    side: list          # side bus


def plan_trunks(wires, ports, rails, mirror):
    """Trunks of the core nets by place: local trunks by band, family trunks beside the axis,
    the core bus and the side bus"""
    core, side = trunk_nets(wires, ports)
    routed = {net for net, _ in mirror.families.routes}
    local = local_nets(wires, [net for net in core if net not in routed], mirror)
    bands = {band: local_order([net for net, place in local.items() if place == band], mirror)
             for band in ("top", "bottom")}
    beside = family_order([net for net in core if net in routed], mirror)
    bus = [net for net in core if net not in local and (net not in routed or family_halves(net, mirror, "bus"))]
    left, right = bus_order(bus, ports, rails, mirror)
    return TrunkPlan(bands, beside, left, right, side)


def local_half(plan):
    """Half the width that the trunks over the core take about the axis, with a pitch to spare"""
    offsets = [abs(offset) for band in plan.bands.values() for offset in band.values()]
    offsets += [abs(offset) for offset in plan.beside.values()]
    return (max(offsets) + 1) * TRUNK_PITCH + tech.TRUNK_WIDTH // 2 if offsets else 0


def bus_order(nets, ports, rails, mirror):
    """Trunks of the core bus left of the core, from the core outwards, and their images right of it.

    Each output lies nearest the core, so that its tracks are short, between the rails; the
    rails and the nets of the axis have a trunk in both halves. The nets of one side follow,
    nearest the outputs first. Without a mirror every trunk lies right of the core.
    """
    pair = mirror.pair
    if not pair or len(rails) != 2:
        return [], list(nets)
    families = mirror.families

    def side(net):
        """A family's net lies on the half of its bus wires"""
        bus = family_halves(net, mirror, "bus")
        return bus[0] if len(bus) == 1 else mirror.net_side(net)

    inner, outer = sorted(rails)
    centre = [net for net in nets if mirror.net_side(net) == "centre" and net not in rails]
    centre = [net for net in ports if net in centre] + sorted(net for net in centre if net not in ports)
    left = [net for net in nets if side(net) == "left" and net not in pair]
    left.sort(key=lambda net: (mirror.distances.get(net, 0), net))

    # a family's nets come next, to keep its gate nets short, with the controls inside the gate
    # nets, so that their links cross no gate net's trunk; the other nets part them from the
    # nets of the axis, which both families share
    controls = [net for net in left if net in families.controls]
    gates = [net for net in left if net in families.gates]
    others = [net for net in left if net not in controls + gates]
    if controls or gates:
        order = [inner, pair[0], outer] + controls + gates + others + centre
    else:
        order = [inner, pair[0], outer] + centre + others
    image = [mirror.image(net) for net in order]
    missing = sorted(set(nets) - set(order) - set(image))
    if missing or any(net not in nets for net in image):
        raise BadosError(f"nets {missing or image} lie on one side of the axis without their image")
    return order, image


def place_trunks(routing, groups, ports, axis, mirror, core_half):
    """Core buses either side of the core; a side bus between each side column and the core"""
    rails = {group.rail for group in groups}
    plan = plan_trunks(routing.wires, ports, rails, mirror)
    side = plan.side
    for offsets in list(plan.bands.values()) + [plan.beside]:
        routing.trunks += [Trunk(net, axis + offset * TRUNK_PITCH) for net, offset in offsets.items()]
    left, right = plan.left, plan.right
    if left:
        inner = int(axis - core_half - CORE_GAP) // TRUNK_PITCH * TRUNK_PITCH
        for index, (net, image) in enumerate(zip(left, right)):
            x = inner - index * TRUNK_PITCH
            routing.trunks += [Trunk(net, x), Trunk(image, 2 * axis - x)]
    else:
        first = -(-(max(group.x + group.width for group in groups) + CORE_GAP) // TRUNK_PITCH) * TRUNK_PITCH
        routing.trunks += [Trunk(net, first + index * TRUNK_PITCH) for index, net in enumerate(right)]
    sides = [group for group in groups if group.place == "side" and group.side == "left"]
    if not sides:
        return []
    inner = max(group.x + group.width for group in sides) + SIDE_GAP
    inner = -(-inner // TRUNK_PITCH) * TRUNK_PITCH
    pairs = []
    for index, net in enumerate(side):
        x = inner + index * TRUNK_PITCH
        trunk, image = Trunk(net, x), Trunk(mirror.image(net), 2 * axis - x)
        routing.trunks += [trunk, image]
        pairs.append((trunk, image))
    return pairs


def half_of(x, axis):
    return "left" if x < axis else "right"


def plan_routing(groups, ports, axis, core_half, mirror=None, gaps=(), crossings=()):
    """Trunks, the wires that reach them, and links from each side trunk to the core bus.

    `core_half` is half the width that the core column and its local trunks take. The links
    of the control inputs take the `crossings` lines.
    """
    mirror = mirror or Mirror()
    routing = Routing(wires=collect_wires(groups))
    pairs = place_trunks(routing, groups, ports, axis, mirror, core_half)
    buses = {"left": [trunk for trunk, _ in pairs], "right": [image for _, image in pairs]}
    core = [trunk for trunk in routing.trunks if not any(trunk in bus for bus in buses.values())]
    reach = tech.RULES["via2"] // 2 + tech.RULES["met2_via2_enclosure_end"]
    routed = {net for net, _ in mirror.families.routes}

    # a ring or a side group reaches the nearest trunk of its net, a family's net the trunks on
    # its own half, any other wire every core trunk
    for wire in routing.wires:
        own = [trunk for trunk in buses.get(wire.side, core) if trunk.net == wire.net]
        if not own:
            continue
        middle = (min(wire.vias) + max(wire.vias)) / 2
        if wire.side or wire.ring:
            own = [min(own, key=lambda trunk: (abs(trunk.x - middle), trunk.x))]
        elif wire.net in routed:
            if wire.symmetric:
                raise BadosError(f"track of {wire.net} at {wire.y} nm spans both halves of the cell")
            own = [trunk for trunk in own if half_of(trunk.x, axis) == half_of(middle, axis)]
            if not own:
                raise BadosError(f"track of {wire.net} at {wire.y} nm has no trunk on its half")
        wire.trunks = own
        wire.x0 = min([wire.x0] + [trunk.x - reach for trunk in own])
        wire.x1 = max([wire.x1] + [trunk.x + reach for trunk in own])

    # a track alone on its line in a mirrored row spans alike either side of the axis, so that
    # it lies beside the tracks of a net and its image for the same length
    for wire in routing.wires:
        if wire.symmetric:
            wire.x0, wire.x1 = min(wire.x0, 2 * axis - wire.x1), max(wire.x1, 2 * axis - wire.x0)

    # links across the cell join the trunks of each control input on either half; each spans
    # alike either side of the axis, so that it lies beside the links of the others as its image does
    lines = sorted(crossings)
    for net in link_order(mirror):
        own = [trunk for trunk in core if trunk.net == net]
        if len({half_of(trunk.x, axis) for trunk in own}) < 2:
            continue
        if not lines:
            raise BadosError(f"no crossing line is left for the link of {net}")
        x0 = min(min(trunk.x for trunk in own), 2 * axis - max(trunk.x for trunk in own)) - reach
        routing.wires.append(Wire(net, lines.pop(0), [], x0, 2 * axis - x0, trunks=own))

    # links on gap lines join each side trunk to the nearest core trunk of its net, or to its image
    free = sorted(gaps)
    for trunk, image in pairs:
        targets = sorted((other for other in core if other.net == trunk.net), key=lambda other: abs(other.x - trunk.x))
        if targets:
            mirrored = [other for other in core if other.net == image.net and other.x == 2 * axis - targets[0].x]
            links = [(trunk, targets[0]), (image, (mirrored or targets)[0])]
        else:
            links = [(trunk, image)]
        ys = [wire.y for wire in routing.wires for start, end in links if start in wire.trunks or end in wire.trunks]
        if not free:
            raise BadosError(f"no gap line is left for the link of {trunk.net}")
        middle = (min(ys) + max(ys)) / 2 if ys else 0
        line = min(free, key=lambda y: (abs(y - middle), y))
        free.remove(line)
        for start, end in links:
            x0, x1 = sorted((start.x, end.x))
            routing.wires.append(Wire(start.net, line, [], x0 - reach, x1 + reach, trunks=[start, end]))

    for trunk in routing.trunks:
        ys = [wire.y for wire in routing.wires if trunk in wire.trunks]
        if not ys:
            raise BadosError(f"the trunk of {trunk.net} at {trunk.x} nm reaches no wire")
        trunk.y0, trunk.y1 = min(ys), max(ys)

    # core rail trunks run the length of the outputs, whose shields they are
    rails = {group.rail for group in groups}
    outputs = [trunk for trunk in core if trunk.net in mirror.pair]
    if outputs:
        low, high = min(trunk.y0 for trunk in outputs), max(trunk.y1 for trunk in outputs)
        for trunk in core:
            if trunk.net in rails:
                trunk.y0, trunk.y1 = min(trunk.y0, low), max(trunk.y1, high)

    # the controls beside the axis reach down as far as the gate nets there, which they part
    beside = [trunk for trunk in core
              if mirror.families.routes.get((trunk.net, half_of(trunk.x, axis))) == "local"]
    controls = [trunk for trunk in beside if trunk.net in mirror.families.controls]
    if controls:
        low = min(trunk.y0 for trunk in beside)
        for trunk in controls:
            trunk.y0 = low
    for trunk in routing.trunks:
        if trunk.y1 == trunk.y0:
            trunk.y1 = trunk.y0 + TRACK_PITCH

    # a trunk and its mirror image run alike
    if mirror.pair:
        spots = {(trunk.net, trunk.x): trunk for trunk in routing.trunks}
        for trunk in routing.trunks:
            image = spots.get((mirror.image(trunk.net), 2 * axis - trunk.x))
            if image is not None:
                trunk.y0 = image.y0 = min(trunk.y0, image.y0)
                trunk.y1 = image.y1 = max(trunk.y1, image.y1)

    extension = tech.TRUNK_WIDTH // 2
    for port in ports:
        trunk = next(trunk for trunk in core if trunk.net == port)
        routing.labels[port] = (trunk.x - extension, trunk.y0, trunk.x + extension, trunk.y1)
    return routing


def link_order(mirror):
    """Control inputs in the order of their links, one family after the other"""
    families = mirror.families
    linked = families.linked()
    order = []
    for index, members in enumerate(families.members):
        nets = sorted(net for net in linked if net in members)
        order += nets[::-1] if index % 2 else nets
    return order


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
        for trunk in wire.trunks:
            design.via(grid=met23, mn=[trunk.x // TRUNK_PITCH, line])
    for trunk in routing.trunks:
        column = trunk.x // TRUNK_PITCH
        design.route(grid=met23, mn=[[column, trunk.y0 // TRACK_PITCH], [column, trunk.y1 // TRACK_PITCH]])
    for port, (x0, y0, x1, y1) in routing.labels.items():
        design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=["met3", "pin"], netname=port, name=port))
