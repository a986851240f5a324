"""Thick-oxide MOS rows and guard rings"""

from dataclasses import dataclass

import numpy as np
import laygo2.object.template
from laygo2.object.physical import Pin

from bados.errors import BadosError
from bados.layout import tech, templates
from bados.layout.tech import RULES, MosClass
from bados.layout.templates import box, column_contacts, geometry_pins, tap_strip, virtual

R = RULES

# Rules of the g5v0d10v5 devices (periphery rules hvdifftap, hvpoly, hvi, hvnwell, hvntm; sky130A.tech)
HV_RULES = {
    "diff_space": 300,               # hvdifftap.15a
    "diff_tap_space": 370,           # hvdifftap.15b, n+ diffusion to p+ tap; kept for p+ to n+ too
    "hvi_enclosure": 185,            # hvdifftap.22 asks 180; Magic's own HVI is diffusion plus 185
    "hvi_width": 600,                # hvi.1
    "hvi_space": 700,                # hvi.2a, hvi.5 to an nwell outside hvi
    "hvntm_enclosure": 185,          # hvntm.3
    "hvntm_tap_space": 185,          # hvntm.5, hvntm.6a
    "hvntm_width": 700,              # hvntm.1
    "nwell_pdiff_enclosure": 330,    # hvdifftap.17
    "nwell_ntap_enclosure": 330,     # hvdifftap.19
    "nwell_ptap_space": 430,         # hvdifftap.20
    "nwell_space": 2000,             # hvnwell.8, to an nwell on another net
}

HV = HV_RULES
ISLAND_GAP = HV["diff_space"]
EDGE = tech.TAP_HEIGHT + HV["diff_tap_space"]       # from a ring's outer edge to the diffusion inside

# 3.3 V devices on the 5 V thick oxide; hvpoly.13 sets the shortest gate, licon.11 holds as for 1.8 V
THICK_CLASSES = {
    "nfet_g5v0d10v5": MosClass("nfet_g5v0d10v5", "n", "nsdm", "ptap", 500, 55),
    "pfet_g5v0d10v5": MosClass("pfet_g5v0d10v5", "p", "psdm", "ntap", 500, 55),
}

# Space between the outer tap edges of two rings; HVI of a p+ ring reaches 185 beyond its taps and
# HVI of an n+ ring covers its nwell, which reaches 330 beyond them
RING_SPACE = {
    ("ptap", "ptap"): 2 * HV["hvi_enclosure"] + HV["hvi_space"],
    ("ntap", "ptap"): HV["hvi_enclosure"] + HV["hvi_space"] + HV["nwell_ntap_enclosure"],
    ("ntap", "ntap"): HV["nwell_space"] + 2 * HV["nwell_ntap_enclosure"],
}


def mos_class(model):
    try:
        return THICK_CLASSES[model]
    except KeyError:
        raise BadosError(f"the layout generator has no thick-oxide template for model {model}") from None


def ring_space(first, second):
    """Least space between two hv rings of tap kinds `first` and `second`, in either order"""
    key = tuple(sorted((first, second)))
    if key not in RING_SPACE:
        raise BadosError(f"no hv ring of kinds {first} and {second}")
    return RING_SPACE[key]


def markers(shapes, kind, x0, y0, x1, y1):
    """HVI over taps or diffusion of this extent, and the nwell of an n+ tap.

    An nwell that holds thick-oxide devices lies wholly inside HVI (hvnwell.9), so the two coincide.
    """
    if kind == "ntap":
        enclosure = HV["nwell_ntap_enclosure"]
        box(shapes, "nwell", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
    else:
        enclosure = HV["hvi_enclosure"]
    box(shapes, "hvi", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)


# Rows
def row_extent(width, narrowest=None):
    """Heights from the bottom of the diffusion that a ring or a stack of rows needs"""
    licon = R["licon"]
    li_y0 = min(column_contacts(own)[1][0] for own in {width, narrowest or width})
    pad_licon_y1 = min(li_y0 - R["li_space"] - R["li_licon_enclosure_end"], -R["poly_licon_diff_space"])
    pad_licon_y0 = pad_licon_y1 - licon
    bar_licon_y0 = width + R["poly_endcap"] + R["poly_space"] + R["licon_poly_enclosure"]
    below = max(-pad_licon_y0 + R["poly_licon_diff_space"], HV["diff_tap_space"])
    return {
        "tie": tech.TAP_HEIGHT + below,                            # least from the diffusion down to the tap
        "bar_met1_bottom": bar_licon_y0 - (tech.STRIP_WIDTH - licon) // 2,
        "bar_contact_top": bar_licon_y0 + licon,
        "top": bar_licon_y0 + licon + R["poly_licon_diff_space"],  # up to the tap above the gate bars
    }


def row_geometry(params):
    """Shapes and connection points of a row of thick-oxide fingers, origin at the lower left of its diffusion.

    The parameters are those of the thin-oxide row: model, width, islands, rail, and tie, the
    distance from the bottom of the diffusion down to the tap strip that the rail columns and
    the dummy gates reach.
    """
    mos = mos_class(params["model"])
    width = params["width"]
    widths = [island.width or width for island in params["islands"]]
    if widths and R["mos_width_min"] <= min(widths):
        least = row_extent(width, min(widths))["tie"]
        if params["tie"] < least:
            raise BadosError(f"tap {params['tie']} nm below the diffusion is nearer than the {least} nm that the rules allow")
    geometry = templates.row_geometry(params, mos, ISLAND_GAP)

    # thick oxide and the NMOS tip implant over the whole row
    hvi = HV["hvi_enclosure"]
    box(geometry.shapes, "hvi", -hvi, -hvi, geometry.length + hvi, width + hvi)
    if mos.polarity == "n":
        tip = HV["hvntm_enclosure"]
        box(geometry.shapes, "hvntm", -tip, -tip, geometry.length + tip, width + tip)
    return geometry


# Taps and guard rings
def ring_shapes(params):
    """Guard ring with rungs between the rows: p+ taps for NMOS groups, n+ taps in an nwell for PMOS"""
    kind, width, height, rungs = params["kind"], params["width"], params["height"], params["rungs"]
    side = tech.TAP_HEIGHT
    if width <= 2 * side or height <= 2 * side:
        raise BadosError(f"a {kind} ring of {width} x {height} nm has no room inside")
    shapes = []
    tap_strip(shapes, kind, 0, 0, side, height)
    tap_strip(shapes, kind, width - side, 0, width, height)
    # rung contacts keep clear of the contacts in the sides
    inner = tech.TAP_LI[1] + R["licon_space"]
    for y in [0, height - side] + list(rungs):
        tap_strip(shapes, kind, 0, y, width, y + side, skip=inner)
    markers(shapes, kind, 0, 0, width, height)
    return shapes


def tap_shapes(kind, length):
    shapes = []
    tap_strip(shapes, kind, 0, 0, length, tech.TAP_HEIGHT)
    markers(shapes, kind, 0, 0, length, tech.TAP_HEIGHT)
    return shapes


# Templates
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


def make_ring_generator(kind):
    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        params = dict(params, kind=kind)
        return virtual(name, kind + "_hv_ring", ring_shapes(params), [params["width"], params["height"]], {},
                       transform, params)

    def bbox(params):
        return np.array([[0, 0], [params["width"], params["height"]]])

    return bbox, (lambda params: {}), generate


def make_tap_generator(kind):
    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        return virtual(name, kind + "_hv", tap_shapes(kind, params["length"]), [params["length"], tech.TAP_HEIGHT],
                       {}, transform, params)

    def bbox(params):
        return np.array([[0, 0], [params["length"], tech.TAP_HEIGHT]])

    return bbox, (lambda params: {}), generate


def template_makers():
    makers = {}
    for model in THICK_CLASSES:
        makers[model + "_row"] = make_row_generator(model)
    for kind in ("ptap", "ntap"):
        makers[kind + "_hv"] = make_tap_generator(kind)
        makers[kind + "_hv_ring"] = make_ring_generator(kind)
    return makers


def add_templates(library):
    """Add the thick-oxide rows, hv taps and hv rings to a template library"""
    for name, (bbox, pins, generate) in template_makers().items():
        library.append(laygo2.object.template.UserDefinedTemplate(
            name=name, bbox_func=bbox, pins_func=pins, generate_func=generate))
    return library


# A row in its own guard ring
@dataclass
class RingedRow:
    model: str
    rail: str
    ring: dict              # ring parameters
    row: dict               # row parameters
    row_x: int              # lower left of the diffusion, from the ring's lower left
    row_y: int
    geometry: object

    @property
    def width(self):
        return self.ring["width"]

    @property
    def height(self):
        return self.ring["height"]

    def pins(self, x=0, y=0):
        """met1 pins of the ring's bottom strip and of the row, each as (net, x0, y0, x1, y1), ring at (x, y)"""
        found = [(self.rail, x + tech.TAP_HEIGHT, y + tech.TAP_MET1[0], x + self.width - tech.TAP_HEIGHT,
                  y + tech.TAP_MET1[1])]
        for pin in geometry_pins(self.geometry).values():
            (x0, y0), (x1, y1) = pin.xy
            found.append((pin.netname, x + self.row_x + x0, y + self.row_y + y0, x + self.row_x + x1,
                          y + self.row_y + y1))
        return found


def ringed_row(model, islands, rail, width):
    """Plan one row of `model` with its islands inside a guard ring of its rail"""
    mos = mos_class(model)
    narrowest = min(island.width or width for island in islands)
    extent = row_extent(width, narrowest)
    row_y = extent["tie"]
    row = {"model": model, "width": width, "islands": islands, "rail": rail, "tie": row_y}
    geometry = row_geometry(row)
    height = row_y + extent["top"] + tech.TAP_HEIGHT
    ring = {"width": geometry.length + 2 * EDGE, "height": height, "rungs": []}
    return RingedRow(mos.model, rail, dict(ring, kind=mos.tap), row, EDGE, row_y, geometry)


def place_ringed_row(design, library, plan, name, x=0, y=0, pins=True):
    """Place a RingedRow's ring and row with its ring's lower left at (x, y); pins go on met1"""
    grid = library_grid(library)
    ring = library[plan.ring["kind"] + "_hv_ring"].generate(name=name + "_ring", params=plan.ring)
    design.place(ring, grid, [x // tech.GRID, y // tech.GRID])
    row = library[plan.model + "_row"].generate(name=name + "_row", params=plan.row)
    design.place(row, grid, [(x + plan.row_x) // tech.GRID, (y + plan.row_y) // tech.GRID])
    if not pins:
        return
    done = set()
    for net, x0, y0, x1, y1 in plan.pins(x, y):
        if net in done:
            continue
        done.add(net)
        design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=["met1", "pin"], netname=net,
                          name=f"{name}_{net}"))


def library_grid(library):
    return tech.load_grids(library)["placement"]
