"""Mirror symmetry"""

from dataclasses import dataclass, field

from bados.layout.families import Families

TERMINALS = ("drain", "gate", "source", "body")
ORDERS = (TERMINALS, ("source", "gate", "drain", "body"))


@dataclass
class Mirror:
    """The reflection of a differential cell that swaps its two outputs.

    Devices and nets on the side of the first output lie left of the axis, their images right,
    and the devices and nets that are their own image on the axis.
    """
    pair: tuple = ()
    nets: dict = field(default_factory=dict)        # net: image
    devices: dict = field(default_factory=dict)     # device: image
    net_sides: dict = field(default_factory=dict)   # net: "left", "right" or "centre"
    device_sides: dict = field(default_factory=dict)
    distances: dict = field(default_factory=dict)   # net: hops from the nearer output
    families: Families = field(default_factory=Families)

    def net_side(self, net):
        return self.net_sides.get(net, "centre")

    def device_side(self, name):
        return self.device_sides.get(name, "centre")

    def partner(self, name):
        return self.devices.get(name, name)

    def image(self, net):
        return self.nets.get(net, net)


def shape(part):
    return (part.model, part.width, part.length, part.fingers, part.group)


def match(part, other, nets, order):
    """Net pairs that map `part` onto `other` with its terminals in `order`, or None"""
    pairs = []
    for mine, theirs in zip(TERMINALS, order):
        first, second = getattr(part, mine), getattr(other, theirs)
        if nets.get(first, second) != second or nets.get(second, first) != first:
            return None
        pairs.append((first, second))
    return pairs


def find_mirror(parts, pair):
    """Pair devices by propagation from the output pair; an ambiguous device waits for more nets"""
    nets = {pair[0]: pair[1], pair[1]: pair[0]}
    for part in parts:
        nets[part.body] = part.body
    devices = {}
    progress = True
    while progress:
        progress = False
        for part in sorted(parts, key=lambda part: part.name):
            if part.name in devices or not any(getattr(part, key) in nets for key in TERMINALS):
                continue
            found = []
            for other in parts:
                if shape(other) != shape(part) or (other.name in devices and other is not part):
                    continue
                for order in ORDERS:
                    pairs = match(part, other, nets, order)
                    if pairs is not None:
                        found.append((other, pairs))
                        break
            if len(found) != 1:
                continue
            other, pairs = found[0]
            devices[part.name], devices[other.name] = other.name, part.name
            for first, second in pairs:
                nets[first], nets[second] = second, first
            progress = True
    return nets, devices


def hops(parts, start, rails):
    """Nets reached from `start` through devices, by number of devices passed"""
    neighbours = {}
    for part in parts:
        terminals = {getattr(part, key) for key in TERMINALS} - rails
        for net in terminals:
            neighbours.setdefault(net, set()).update(terminals - {net})
    distance = {start: 0}
    frontier = [start]
    while frontier:
        following = []
        for net in frontier:
            for other in sorted(neighbours.get(net, ())):
                if other not in distance:
                    distance[other] = distance[net] + 1
                    following.append(other)
        frontier = following
    return distance


def analyse(parts, pair):
    """Mirror of the cell about the output pair; with no such pair every device is on the axis"""
    nets_of_parts = {getattr(part, key) for part in parts for key in TERMINALS}
    if not pair or not set(pair) <= nets_of_parts:
        return Mirror()
    nets, devices = find_mirror(parts, pair)
    rails = {part.body for part in parts}
    far = 10 ** 6
    left, right = hops(parts, pair[0], rails), hops(parts, pair[1], rails)
    mirror = Mirror(pair=tuple(pair), nets=nets, devices=devices)

    def side(first, second, name, image):
        if first < second:
            return "left"
        if first > second:
            return "right"
        return "left" if name < image else "right"

    # nets
    for net in sorted(nets_of_parts):
        image = nets.get(net, net)
        distance = (left.get(net, far), right.get(net, far))
        mirror.distances[net] = min(distance)
        if net in rails or image == net:
            mirror.net_sides[net] = "centre"
        else:
            mirror.net_sides[net] = side(*distance, net, image)

    # devices, by their drain, else their source, else their gate; the image takes the other side
    opposite = {"left": "right", "right": "left"}
    for part in sorted(parts, key=lambda part: part.name):
        image = devices.get(part.name, part.name)
        if image in mirror.device_sides:
            mirror.device_sides[part.name] = opposite.get(mirror.device_sides[image], "centre")
            continue
        sides = [mirror.net_side(getattr(part, key)) for key in ("drain", "source", "gate")]
        sides = [side for side in sides if side != "centre"]
        mirror.device_sides[part.name] = sides[0] if image != part.name and sides else "centre"
    return mirror
