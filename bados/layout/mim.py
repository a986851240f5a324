"""MIM capacitor"""

import numpy as np
import laygo2.object.template
from laygo2.object.physical import Pin

from bados.errors import BadosError
from bados.layout.templates import box, spread, virtual

MODEL = "cap_mim_m3_1"

# Rules of capm and via3 (periphery rules capm, via3, m4; sky130A_mr.drc, sky130A.tech)
MIM_RULES = {
    "capm_width": 1000,              # capm.1
    "capm_space": 840,               # capm.2a
    "plate_space": 1200,             # capm.2b, bottom plate to bottom plate or other met3
    "met3_capm_enclosure": 140,      # capm.3
    "capm_via3_enclosure": 140,      # capm.4
    "capm_via3_space": 140,          # capm.5
    "capm_met3_space": 1340,         # Magic's capm.11 to met3 of another net
    "via2_capm_space": 100,          # capm.8
    "via3": 200,                     # via3.1
    "via3_space": 200,               # via3.2
    "met4_via3_enclosure": 65,       # m4.3
}

M = MIM_RULES
# Plate sides that the kit's device generator accepts, nm
SIDE_MIN = 2000
SIDE_MAX = 30000
MARGIN = 200                         # met3 beyond capm, as the kit's generator draws it
VIA3_PITCH = M["via3"] + M["via3_space"]


def plate_shapes(params):
    """capm of width x length, origin at its lower left, on a met3 bottom plate with a via3 field to met4.

    Magic extracts the capm rectangle as the device: its x side as w and its y side as l.
    """
    width, length = params["width"], params["length"]
    margin = params.get("margin", MARGIN)
    for name, side in (("width", width), ("length", length)):
        if not SIDE_MIN <= side <= SIDE_MAX:
            raise BadosError(f"MIM {name} {side} nm is outside {SIDE_MIN} to {SIDE_MAX} nm")
        if side % 5:
            raise BadosError(f"MIM {name} {side} nm is off the 5 nm grid")
    if margin < M["met3_capm_enclosure"] or margin % 5:
        raise BadosError(f"met3 margin {margin} nm is under the {M['met3_capm_enclosure']} nm of capm.3 or off grid")
    shapes = []
    box(shapes, "capm", 0, 0, width, length)
    box(shapes, "met3", -margin, -margin, width + margin, length + margin)

    # top plate contacts over the whole capm, at the least pitch
    enclosure, cut = M["capm_via3_enclosure"], M["via3"]
    xs = spread(enclosure, width - enclosure, cut, VIA3_PITCH)
    ys = spread(enclosure, length - enclosure, cut, VIA3_PITCH)
    for x in xs:
        for y in ys:
            box(shapes, "via3", x, y, x + cut, y + cut)
    top = M["met4_via3_enclosure"]
    box(shapes, "met4", xs[0] - top, ys[0] - top, xs[-1] + cut + top, ys[-1] + cut + top)
    return shapes


def plate_pins(params):
    """The met4 top plate and the left met3 margin of the bottom plate"""
    width, length = params["width"], params["length"]
    margin = params.get("margin", MARGIN)
    shapes = plate_shapes(params)
    met4 = next(shape for shape in shapes if shape[0] == "met4")
    return {
        "top": Pin(xy=np.array([[met4[1], met4[2]], [met4[3], met4[4]]]), layer=["met4", "pin"], netname="top"),
        "bottom": Pin(xy=np.array([[-margin, -margin], [0, length + margin]]), layer=["met3", "pin"],
                      netname="bottom"),
    }


def make_generator():
    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        return virtual(name, MODEL, plate_shapes(params), [params["width"], params["length"]], plate_pins(params),
                       transform, params)

    def bbox(params):
        margin = params.get("margin", MARGIN)
        return np.array([[-margin, -margin], [params["width"] + margin, params["length"] + margin]])

    return bbox, plate_pins, generate


def add_templates(library):
    """Add the MIM capacitor template to a template library"""
    bbox, pins, generate = make_generator()
    library.append(laygo2.object.template.UserDefinedTemplate(
        name=MODEL, bbox_func=bbox, pins_func=pins, generate_func=generate))
    return library
