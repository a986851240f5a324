"""Control families"""

from dataclasses import dataclass, field

from bados.layout import tech

BLOCKS = ("outer", "inner")


@dataclass
class Families:
    """Control inputs and switch gates, split into the families that switch together.

    A driver is a device gated by a control input whose drain, a gate net, is the gate of a
    switch. Drivers of PMOS switches form the outer block of each half of their row and drivers
    of NMOS switches the inner block, so each block holds one family. On each half a net's
    wires go out to the bus from an outer block and in to a trunk beside the axis from an inner one.
    """
    members: list = field(default_factory=list)     # sets of nets, one a family
    controls: set = field(default_factory=set)
    gates: set = field(default_factory=set)
    blocks: dict = field(default_factory=dict)      # driver: "outer" or "inner"
    routes: dict = field(default_factory=dict)      # (net, "left" or "right"): "bus" or "local"

    def family(self, net):
        """Index of the family that holds `net`, or None"""
        return next((index for index, nets in enumerate(self.members) if net in nets), None)

    def linked(self):
        """Control inputs with a bus trunk on one half and a trunk beside the axis on the other"""
        return sorted(net for net in self.controls
                      if {self.routes.get((net, half)) for half in ("left", "right")} == {"bus", "local"})


def components(nets, edges):
    parent = {net: net for net in nets}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for first, second in edges:
        parent[root(first)] = root(second)
    groups = {}
    for net in sorted(nets):
        groups.setdefault(root(net), set()).add(net)
    return sorted(groups.values(), key=lambda group: sorted(group))


def analyse(parts, ports, mirror):
    """Families of a mirrored cell; empty where the cell has no drivers or no mirror"""
    if not mirror.pair:
        return Families()
    rails = {part.body for part in parts}

    # inputs that reach only gates
    uses = {}
    for part in parts:
        for key in ("drain", "gate", "source", "body"):
            uses.setdefault(getattr(part, key), set()).add(key)
    controls = {port for port in ports if port not in rails and uses.get(port) == {"gate"}}

    # drivers, their gate nets and the switches those drive
    gated = {part.gate for part in parts}
    drivers = [part for part in parts if part.gate in controls and part.drain in gated and part.drain not in rails]
    gates = {part.drain for part in drivers}
    switches = [part for part in parts if part.gate in gates]
    if not drivers or not switches:
        return Families()

    # join each driver's input and output, and the gates of switches that share a source
    edges = [(part.gate, part.drain) for part in drivers]
    by_source = {}
    for part in switches:
        by_source.setdefault(part.source, []).append(part.gate)
    for nets in by_source.values():
        edges += [(nets[0], net) for net in nets[1:]]
    members = components(gates | {part.gate for part in drivers}, edges)

    # outer and inner blocks, and the trunk each half of a net reaches
    polarity = {part.gate: tech.mos_class(part.model).polarity for part in switches}
    blocks, routes = {}, {}
    for part in drivers:
        block = BLOCKS[0] if polarity[part.drain] == "p" else BLOCKS[1]
        half = mirror.device_side(part.name)
        if half == "centre":
            return Families()
        blocks[part.name] = block
        route = "bus" if block == "outer" else "local"
        for net in (part.gate, part.drain):
            if routes.setdefault((net, half), route) != route:
                return Families()
    for part in switches:
        half = mirror.device_side(part.name)
        if routes.get((part.gate, half)) is None:
            return Families()
    return Families(members, controls & {part.gate for part in drivers}, gates, blocks, routes)
