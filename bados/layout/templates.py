"""Layout templates"""

from dataclasses import dataclass, field

import numpy as np
import laygo2.object.database
import laygo2.object.template
from laygo2.object.physical import Pin, Rect, VirtualInstance

from bados.errors import BadosError
from bados.layout import tech
from bados.layout.tech import RULES

R = RULES


@dataclass
class Gate:
    net: str
    device: str = ""
    dummy: bool = False


@dataclass
class Island:
    """One continuous diffusion: columns[i] and columns[i + 1] sit either side of gates[i].

    An island with a width of its own is narrower than its row and sits on the row's bottom edge.
    """
    length: int
    columns: list
    gates: list
    width: int = 0

    def __post_init__(self):
        if len(self.columns) != len(self.gates) + 1 or not self.gates:
            raise BadosError("an island needs one more diffusion column than gates")


@dataclass
class Column:
    net: str
    x: int                  # centre of the contact column
    strip: tuple            # met1 strip over the contacts, (y0, y1)


@dataclass
class GateShape:
    gate: Gate
    x0: int
    x1: int
    width: int = 0


@dataclass
class Run:
    """Neighbouring gates of one net that share a gate bar"""
    net: str
    x0: int
    x1: int
    bar: tuple = ()         # met1 bar (x0, y0, x1, y1)


@dataclass
class RowGeometry:
    shapes: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    runs: list = field(default_factory=list)
    length: int = 0
    width: int = 0


def box(shapes, layer, x0, y0, x1, y1):
    shapes.append((layer, int(x0), int(y0), int(x1), int(y1)))


def spread(start, stop, size, pitch):
    """Lower edges of as many cuts of `size` at `pitch` as fit in [start, stop], centred"""
    count = int((stop - start + pitch - size) // pitch)
    if count < 1:
        return []
    span = count * pitch - (pitch - size)
    first = tech.snap(start + (stop - start - span) / 2)
    return [first + k * pitch for k in range(count)]


def contact_column(width):
    """Lower edges of the licons of a source/drain column over a diffusion of this width"""
    lows = spread(R["licon_diff_enclosure"], width - R["licon_diff_enclosure"], R["licon"], tech.COLUMN_LICON_PITCH)
    if not lows:
        raise BadosError(f"finger width {width} nm holds no contact")
    return lows


def row_geometry(params, mos=None, island_gap=tech.ISLAND_GAP):
    """Shapes and connection points of a row of MOS fingers, origin at the lower left of its diffusion.

    The thick-oxide rows pass their own device class and island gap.
    """
    mos = mos or tech.mos_class(params["model"])
    width = params["width"]
    rail = params["rail"]
    tie = params["tie"]
    islands = params["islands"]
    if width < R["mos_width_min"]:
        raise BadosError(f"finger width {width} nm is under the {R['mos_width_min']} nm minimum")
    geometry = RowGeometry(width=width)
    shapes = geometry.shapes
    licon, enclosure = R["licon"], R["licon_diff_enclosure"]
    tap_li_bottom = -tie + tech.TAP_LI[0]
    tap_met1_bottom = -tie + tech.TAP_MET1[0]

    # contact columns across each finger width
    columns = {}
    for island in islands:
        own = island.width or width
        if not R["mos_width_min"] <= own <= width:
            raise BadosError(f"finger width {own} nm is under the {R['mos_width_min']} nm minimum or over its row's")
        columns[own] = column_contacts(own)
    li_y0 = min(contacts[1][0] for contacts in columns.values())

    # gate bar above the diffusion, clear of the dummy gate ends
    bar_y0 = width + R["poly_endcap"] + R["poly_space"]
    bar_licon_y0 = bar_y0 + R["licon_poly_enclosure"]
    bar_licon_y1 = bar_licon_y0 + licon
    bar_y1 = bar_licon_y1 + R["licon_poly_enclosure"]
    bar_met1 = (bar_licon_y0 - (tech.STRIP_WIDTH - licon) // 2, bar_licon_y1 + (tech.STRIP_WIDTH - licon) // 2)

    # dummy gate contact below the diffusion, clear of the column li1
    pad_licon_y1 = min(li_y0 - R["li_space"] - R["li_licon_enclosure_end"], -R["poly_licon_diff_space"])
    pad_licon_y0 = pad_licon_y1 - licon
    pad_y0 = pad_licon_y0 - R["licon_poly_enclosure_end"]
    pad_y1 = pad_licon_y1 + R["licon_poly_enclosure_end"]

    x = 0
    for island_index, island in enumerate(islands):
        if island_index:
            x += island_gap
        length = island.length
        own = island.width or width
        licon_lows, (li_y0, li_y1), mcon_lows, (strip_y0, strip_y1) = columns[own]
        if length < mos.length_min:
            raise BadosError(f"gate length {length} nm is under the {mos.length_min} nm minimum of {mos.model}")
        left = x
        column_x = x + enclosure
        for index, net in enumerate(island.columns):
            if index:
                gate = island.gates[index - 1]
                gate_x0 = column_x + licon + mos.gate_licon_space
                geometry.gates.append(GateShape(gate, gate_x0, gate_x0 + length, own))
                column_x = gate_x0 + length + mos.gate_licon_space
            strip = (strip_y0, strip_y1)
            if net == rail:
                strip = (tap_met1_bottom, strip_y1)
            geometry.columns.append(Column(net, column_x + licon // 2, strip))
            for low in licon_lows:
                box(shapes, "licon1", column_x, low, column_x + licon, low + licon)
            box(shapes, "li1", column_x, li_y0, column_x + licon, li_y1)
            for low in mcon_lows:
                box(shapes, "mcon", column_x, low, column_x + licon, low + licon)
        right = column_x + licon + enclosure
        box(shapes, "diff", left, 0, right, own)
        x = right
    geometry.length = x
    box(shapes, mos.implant, -R["implant_enclosure"], -R["implant_enclosure"],
        x + R["implant_enclosure"], width + R["implant_enclosure"])

    # met1 strips over the contact columns
    for column in geometry.columns:
        box(shapes, "met1", column.x - tech.STRIP_WIDTH // 2, column.strip[0],
            column.x + tech.STRIP_WIDTH // 2, column.strip[1])

    # gates: dummies tie down to the tap below, the others join a bar
    run = None
    pad_licons = []
    for shape in geometry.gates:
        centre = tech.snap((shape.x0 + shape.x1) / 2)
        if shape.gate.dummy:
            run = None
            half = max((shape.x1 - shape.x0) // 2, licon // 2 + R["licon_poly_enclosure"])
            box(shapes, "poly", shape.x0, pad_y1, shape.x1, width + R["poly_endcap"])
            box(shapes, "poly", min(shape.x0, centre - half), pad_y0, max(shape.x1, centre + half), pad_y1)
            licon_x0 = centre - licon // 2
            box(shapes, "licon1", licon_x0, pad_licon_y0, licon_x0 + licon, pad_licon_y1)
            pad_licons.append(licon_x0)
            box(shapes, "li1", licon_x0, tap_li_bottom, licon_x0 + licon,
                pad_licon_y1 + R["li_licon_enclosure_end"])
            continue
        box(shapes, "poly", shape.x0, -R["poly_endcap"], shape.x1, bar_y0)
        if run is not None and run.net == shape.gate.net:
            run.x1 = shape.x1
        else:
            run = Run(shape.gate.net, shape.x0, shape.x1)
            geometry.runs.append(run)

    if pad_licons:
        npc = R["npc_licon_enclosure"]
        box(shapes, "npc", min(pad_licons) - npc, pad_licon_y0 - npc, max(pad_licons) + licon + npc, pad_licon_y1 + npc)

    # gate bars with contacts, li1 and met1
    licon_span = [None, None]
    previous_x1 = None
    for run in geometry.runs:
        centre = tech.snap((run.x0 + run.x1) / 2)
        x0 = min(run.x0, centre - tech.BAR_MIN // 2)
        x1 = max(run.x1, centre + tech.BAR_MIN // 2)
        if previous_x1 is not None and x0 - previous_x1 < R["poly_space"]:
            raise BadosError(f"gate bars of {run.net} and its neighbour are too close; the placement must part them")
        previous_x1 = x1
        box(shapes, "poly", x0, bar_y0, x1, bar_y1)
        lows = spread(x0 + R["licon_poly_enclosure_end"], x1 - R["licon_poly_enclosure_end"],
                      licon, tech.BAR_LICON_PITCH)
        for low in lows:
            box(shapes, "licon1", low, bar_licon_y0, low + licon, bar_licon_y1)
        li_x0 = lows[0] - R["li_licon_enclosure_end"]
        li_x1 = lows[-1] + licon + R["li_licon_enclosure_end"]
        box(shapes, "li1", li_x0, bar_licon_y0, li_x1, bar_licon_y1)
        mcons = spread(li_x0, li_x1, R["mcon"], tech.BAR_MCON_PITCH)
        for low in mcons:
            box(shapes, "mcon", low, bar_licon_y0, low + R["mcon"], bar_licon_y1)
        met1_x0 = min(mcons[0] - R["met1_mcon_enclosure_end"], centre - tech.VIA1_PAD // 2)
        met1_x1 = max(mcons[-1] + R["mcon"] + R["met1_mcon_enclosure_end"], centre + tech.VIA1_PAD // 2)
        run.bar = (met1_x0, bar_met1[0], met1_x1, bar_met1[1])
        box(shapes, "met1", *run.bar)
        licon_span[0] = lows[0] if licon_span[0] is None else min(licon_span[0], lows[0])
        licon_span[1] = lows[-1] + licon if licon_span[1] is None else max(licon_span[1], lows[-1] + licon)
    if geometry.runs:
        npc = R["npc_licon_enclosure"]
        box(shapes, "npc", licon_span[0] - npc, bar_licon_y0 - npc, licon_span[1] + npc, bar_licon_y1 + npc)
    return geometry


def column_contacts(width):
    """licon lows, li1 span, mcon lows and met1 strip span of a contact column over a diffusion"""
    licon_lows = contact_column(width)
    li_y0 = licon_lows[0] - R["li_licon_enclosure_end"]
    li_y1 = licon_lows[-1] + R["licon"] + R["li_licon_enclosure_end"]
    mcon_lows = spread(li_y0, li_y1, R["mcon"], tech.COLUMN_MCON_PITCH)
    strip = (mcon_lows[0] - R["met1_mcon_enclosure_end"], mcon_lows[-1] + R["mcon"] + R["met1_mcon_enclosure_end"])
    return licon_lows, (li_y0, li_y1), mcon_lows, strip


def row_extent(width, narrowest=None):
    """Heights that the stacking of rows needs, from the bottom of the diffusion"""
    li_y0 = min(column_contacts(own)[1][0] for own in {width, narrowest or width})
    pad_licon_y1 = min(li_y0 - R["li_space"] - R["li_licon_enclosure_end"], -R["poly_licon_diff_space"])
    pad_licon_y0 = pad_licon_y1 - R["licon"]
    bar_licon_y0 = width + R["poly_endcap"] + R["poly_space"] + R["licon_poly_enclosure"]
    return {
        "below": -pad_licon_y0 + R["poly_licon_diff_space"],    # dummy gate contact to the tap below
        "bar_met1_bottom": bar_licon_y0 - (tech.STRIP_WIDTH - R["licon"]) // 2,
        "bar_contact_top": bar_licon_y0 + R["licon"],
    }


def tap_strip(shapes, kind, x0, y0, x1, y1, skip=0):
    """A contacted tap rectangle; `kind` is "ptap" or "ntap", contacts run along the longer side.

    `skip` keeps the contacts that far from both ends, clear of the contacts of a crossing strip.
    """
    implant = "psdm" if kind == "ptap" else "nsdm"
    enclosure = R["implant_enclosure"]
    box(shapes, "tap", x0, y0, x1, y1)
    box(shapes, implant, x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
    licon, mcon = R["licon"], R["mcon"]
    li_end, met1_end = tech.TAP_LI[0], tech.TAP_MET1[0]
    licon_end = max(skip, li_end + R["li_licon_enclosure_end"])
    mcon_end = max(skip + R["mcon_space"] - R["licon_space"], met1_end + R["met1_mcon_enclosure_end"])
    if x1 - x0 >= y1 - y0:
        cy0, cy1 = y0 + tech.TAP_LI[0], y0 + tech.TAP_LI[1]
        for low in spread(x0 + licon_end, x1 - licon_end, licon, tech.TAP_LICON_PITCH):
            box(shapes, "licon1", low, cy0, low + licon, cy1)
        box(shapes, "li1", x0 + li_end, cy0, x1 - li_end, cy1)
        for low in spread(x0 + mcon_end, x1 - mcon_end, mcon, tech.TAP_MCON_PITCH):
            box(shapes, "mcon", low, cy0, low + mcon, cy1)
        box(shapes, "met1", x0 + met1_end, y0 + tech.TAP_MET1[0], x1 - met1_end, y0 + tech.TAP_MET1[1])
    else:
        cx0, cx1 = x0 + tech.TAP_LI[0], x0 + tech.TAP_LI[1]
        for low in spread(y0 + licon_end, y1 - licon_end, licon, tech.TAP_LICON_PITCH):
            box(shapes, "licon1", cx0, low, cx1, low + licon)
        box(shapes, "li1", cx0, y0 + li_end, cx1, y1 - li_end)
        for low in spread(y0 + mcon_end, y1 - mcon_end, mcon, tech.TAP_MCON_PITCH):
            box(shapes, "mcon", cx0, low, cx1, low + mcon)
        box(shapes, "met1", x0 + tech.TAP_MET1[0], y0 + met1_end, x0 + tech.TAP_MET1[1], y1 - met1_end)


def ring_shapes(params):
    """Guard ring with rungs between the rows: p+ taps for NMOS groups, n+ taps in an nwell for PMOS"""
    kind, width, height, rungs = params["kind"], params["width"], params["height"], params["rungs"]
    shapes = []
    side = tech.TAP_HEIGHT
    tap_strip(shapes, kind, 0, 0, side, height)
    tap_strip(shapes, kind, width - side, 0, width, height)
    # rung contacts keep clear of the contacts in the sides
    inner = tech.TAP_LI[1] + R["licon_space"]
    for y in [0, height - side] + list(rungs):
        tap_strip(shapes, kind, 0, y, width, y + side, skip=inner)
    if kind == "ntap":
        enclosure = R["nwell_ntap_enclosure"]
        box(shapes, "nwell", -enclosure, -enclosure, width + enclosure, height + enclosure)
    return shapes


def rects(shapes):
    elements = {}
    for index, (layer, x0, y0, x1, y1) in enumerate(shapes):
        elements[f"r{index}"] = Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"], name=f"r{index}")
    return elements


def virtual(name, cellname, shapes, size, pins, transform="R0", params=None):
    return VirtualInstance(name=name, xy=np.array([0, 0]), libname="bados", cellname=cellname,
                           native_elements=rects(shapes), shape=None, pitch=np.array([0, 0]),
                           transform=transform, unit_size=np.array(size), pins=pins, params=params)


# MOS rows
def geometry_pins(geometry):
    """met1 strips over the columns and met1 bars over the gates, each with its net"""
    pins = {}
    half = tech.STRIP_WIDTH // 2
    for index, column in enumerate(geometry.columns):
        pins[f"sd{index}"] = Pin(xy=np.array([[column.x - half, column.strip[0]], [column.x + half, column.strip[1]]]),
                                 layer=["met1", "pin"], netname=column.net)
    for index, run in enumerate(geometry.runs):
        pins[f"g{index}"] = Pin(xy=np.array([[run.bar[0], run.bar[1]], [run.bar[2], run.bar[3]]]),
                                layer=["met1", "pin"], netname=run.net)
    return pins


def make_row_generator(model):
    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        params = dict(params, model=model)
        geometry = row_geometry(params)
        return virtual(name, model + "_row", geometry.shapes, [geometry.length, geometry.width],
                       geometry_pins(geometry), transform, params)

    def bbox(params):
        geometry = row_geometry(dict(params, model=model))
        return np.array([[0, 0], [geometry.length, geometry.width]])

    def pins(params):
        return geometry_pins(row_geometry(dict(params, model=model)))

    return bbox, pins, generate


# Guard rings
def make_ring_generator(kind):
    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        params = dict(params, kind=kind)
        return virtual(name, kind + "_ring", ring_shapes(params), [params["width"], params["height"]], {},
                       transform, params)

    def bbox(params):
        return np.array([[0, 0], [params["width"], params["height"]]])

    return bbox, (lambda params: {}), generate


def make_tap_generator(kind):
    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        shapes = []
        tap_strip(shapes, kind, 0, 0, params["length"], tech.TAP_HEIGHT)
        if kind == "ntap":
            enclosure = R["nwell_ntap_enclosure"]
            box(shapes, "nwell", -enclosure, -enclosure, params["length"] + enclosure, tech.TAP_HEIGHT + enclosure)
        return virtual(name, kind, shapes, [params["length"], tech.TAP_HEIGHT], {}, transform, params)

    def bbox(params):
        return np.array([[0, 0], [params["length"], tech.TAP_HEIGHT]])

    return bbox, (lambda params: {}), generate


# Vias, centred on the origin
def via_shapes(kind):
    shapes = []
    if kind == "mcon":
        half = R["mcon"] // 2
        box(shapes, "mcon", -half, -half, half, half)
        box(shapes, "li1", -half - R["li_licon_enclosure_end"], -half, half + R["li_licon_enclosure_end"], half)
        box(shapes, "met1", -half - R["met1_mcon_enclosure_end"], -half - R["met1_mcon_enclosure"],
            half + R["met1_mcon_enclosure_end"], half + R["met1_mcon_enclosure"])
    elif kind == "via1":
        half = R["via"] // 2
        box(shapes, "via", -half, -half, half, half)
        box(shapes, "met1", -tech.STRIP_WIDTH // 2, -tech.VIA1_PAD // 2, tech.STRIP_WIDTH // 2, tech.VIA1_PAD // 2)
        box(shapes, "met2", -tech.VIA1_PAD // 2, -tech.TRACK_WIDTH // 2, tech.VIA1_PAD // 2, tech.TRACK_WIDTH // 2)
    elif kind == "via2":
        half = R["via2"] // 2
        box(shapes, "via2", -half, -half, half, half)
        m2 = half + R["met2_via2_enclosure_end"]
        box(shapes, "met2", -m2, -tech.TRACK_WIDTH // 2, m2, tech.TRACK_WIDTH // 2)
        m3 = half + R["met3_via2_enclosure"]
        box(shapes, "met3", -tech.TRUNK_WIDTH // 2, -m3, tech.TRUNK_WIDTH // 2, m3)
    else:
        raise BadosError(f"no via template {kind}")
    return shapes


def make_via_generator(kind):
    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        return virtual(name, kind, via_shapes(kind), [0, 0], None, transform, params)

    return (lambda params: np.array([[0, 0], [0, 0]])), (lambda params: None), generate


def load_templates():
    """Template library of the project's SKY130 technology"""
    library = laygo2.object.database.TemplateLibrary(name="bados_sky130_templates")
    makers = {}
    for model in tech.MOS_CLASSES:
        makers[model + "_row"] = make_row_generator(model)
    for kind in ("ptap", "ntap"):
        makers[kind] = make_tap_generator(kind)
        makers[kind + "_ring"] = make_ring_generator(kind)
    for kind in ("mcon", "via1", "via2"):
        makers[kind] = make_via_generator(kind)
    for name, (bbox, pins, generate) in makers.items():
        library.append(laygo2.object.template.UserDefinedTemplate(
            name=name, bbox_func=bbox, pins_func=pins, generate_func=generate))
    return library
