"""SKY130 technology for laygo2"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bados.errors import BadosError

# The laygo2 database unit is 1 nm; every value below is in nm.
UNIT = 1e-9
GRID = 5

# GDS numbers of the layers the project draws (sky130A.lyp, sky130A.tech)
LAYERS = {
    "nwell": {"drawing": (64, 20)},
    "diff": {"drawing": (65, 20)},
    "tap": {"drawing": (65, 44)},
    "poly": {"drawing": (66, 20)},
    "licon1": {"drawing": (66, 44)},
    "li1": {"drawing": (67, 20), "pin": (67, 16), "label": (67, 5)},
    "mcon": {"drawing": (67, 44)},
    "met1": {"drawing": (68, 20), "pin": (68, 16), "label": (68, 5)},
    "via": {"drawing": (68, 44)},
    "met2": {"drawing": (69, 20), "pin": (69, 16), "label": (69, 5)},
    "via2": {"drawing": (69, 44)},
    "met3": {"drawing": (70, 20), "pin": (70, 16), "label": (70, 5)},
    "nsdm": {"drawing": (93, 44)},
    "psdm": {"drawing": (94, 20)},
    "npc": {"drawing": (95, 20)},
    # thick-oxide devices and the MIM capacitor
    "hvi": {"drawing": (75, 20)},
    "hvntm": {"drawing": (125, 20)},
    "via3": {"drawing": (70, 44)},
    "met4": {"drawing": (71, 20), "pin": (71, 16), "label": (71, 5)},
    "capm": {"drawing": (89, 44)},
}

# Design rules (periphery rules, sky130A.tech drc section, sky130A_mr.drc)
RULES = {
    "diff_space": 270,            # difftap.3
    "diff_tap_space": 270,        # difftap.3
    "mos_width_min": 420,         # diff/tap.2
    "poly_width": 150,            # poly.1a
    "poly_space": 210,            # poly.2
    "poly_endcap": 130,           # poly.8
    "poly_tap_space": 55,         # poly.5
    "licon": 170,                 # licon.1
    "licon_space": 170,           # licon.2
    "licon_diff_enclosure": 60,   # licon.5a, licon.5c
    "licon_tap_enclosure": 120,   # licon.7
    "licon_gate_space": 55,       # licon.11
    "licon_poly_enclosure": 50,   # licon.8
    "licon_poly_enclosure_end": 80,  # licon.8a
    "poly_licon_diff_space": 235,    # licon.14, and licon.9 with psdm.5a towards p+ diffusion
    "npc_licon_enclosure": 100,   # licon.15
    "li_width": 170,              # li.1
    "li_space": 170,              # li.3
    "li_licon_enclosure_end": 80,  # li.5
    "mcon": 170,                  # ct.1
    "mcon_space": 190,            # ct.2
    "met1_mcon_enclosure": 30,    # m1.4
    "met1_mcon_enclosure_end": 60,  # m1.5
    "met1_width": 140,            # m1.1
    "met1_space": 140,            # m1.2
    "via": 150,                   # via.1a
    "via_space": 170,             # via.2
    "met1_via_enclosure": 55,     # via.4a
    "met1_via_enclosure_end": 85,  # via.5a
    "met2_via_enclosure": 55,     # m2.4
    "met2_via_enclosure_end": 85,  # m2.5
    "met2_width": 140,            # m2.1
    "met2_space": 140,            # m2.2
    "via2": 200,                  # via2.1a
    "via2_space": 200,            # via2.2
    "met2_via2_enclosure": 40,    # via2.4
    "met2_via2_enclosure_end": 85,  # via2.5
    "met3_via2_enclosure": 65,    # m3.4
    "met3_width": 300,            # m3.1
    "met3_space": 300,            # m3.2
    "met3_area": 240000,          # m3.6, nm2
    "implant_enclosure": 125,     # nsd.5a, psd.5a
    "implant_space": 380,         # nsdm.1, psdm.1
    "nwell_pdiff_enclosure": 180,  # difftap.8
    "nwell_ntap_enclosure": 180,  # difftap.10
    "nwell_ndiff_space": 340,     # difftap.9
    "nwell_ptap_space": 130,      # difftap.11
    "nwell_space": 1270,          # nwell.2a
}

# Derived dimensions of the project's own structures
LICON_PITCH = RULES["licon"] + RULES["licon_space"]          # 340
MCON_PITCH = RULES["mcon"] + RULES["mcon_space"]             # 360
STRIP_WIDTH = RULES["via"] + 2 * RULES["met1_via_enclosure"]  # met1 over a contact column, 260
VIA1_PAD = RULES["via"] + 2 * RULES["met1_via_enclosure_end"]  # 320
# Contacts sit at twice their minimum pitch or more, which keeps the GDS small and fast to check
COLUMN_LICON_PITCH = 2 * LICON_PITCH
COLUMN_MCON_PITCH = 2 * MCON_PITCH
BAR_LICON_PITCH = 2 * LICON_PITCH
BAR_MCON_PITCH = 2 * MCON_PITCH
TAP_LICON_PITCH = 3 * LICON_PITCH
TAP_MCON_PITCH = 3 * MCON_PITCH
TRACK_WIDTH = 300             # met2 track, holds via1 and via2
TRACK_PITCH = 460             # met2 routing grid
TRUNK_WIDTH = 400             # met3 trunk
TRUNK_PITCH = 700             # met3 routing grid
TAP_HEIGHT = RULES["licon"] + 2 * RULES["licon_tap_enclosure"]  # 410
TAP_LI = (RULES["licon_tap_enclosure"], RULES["licon_tap_enclosure"] + RULES["licon"])  # li1 across a tap strip
TAP_MET1 = (TAP_LI[0] - (STRIP_WIDTH - RULES["licon"]) // 2, TAP_LI[1] + (STRIP_WIDTH - RULES["licon"]) // 2)
BAR_MIN = RULES["licon"] + 2 * RULES["licon_poly_enclosure_end"]  # 330, shortest gate bar with a contact
GROUP_GAP = 2 * TRACK_PITCH   # between guard rings; implants, nwell and taps stay apart
ISLAND_GAP = 280              # between diffusion islands of a row
BUS_GAP = 1400                # from the guard rings to the first trunk


@dataclass(frozen=True)
class MosClass:
    """One transistor flavour: polarity, oxide and the rules that go with it"""
    model: str
    polarity: str             # "n" or "p"
    implant: str              # implant over the channel diffusion
    tap: str                  # body tap and guard ring: "ptap" in the substrate, "ntap" in an nwell
    length_min: int           # poly.1a
    gate_licon_space: int     # licon.11


# Thin-oxide 1.8 V devices. The row template takes every oxide-dependent value from here, so
# g5v0d10v5 devices come in as further entries with their own rules and the hvi marker.
MOS_CLASSES = {
    "nfet_01v8": MosClass("nfet_01v8", "n", "nsdm", "ptap", 150, 55),
    "pfet_01v8": MosClass("pfet_01v8", "p", "psdm", "ntap", 150, 55),
}


def mos_class(model):
    try:
        return MOS_CLASSES[model]
    except KeyError:
        raise BadosError(f"the layout generator has no template for model {model}") from None


def nm(value_um):
    """Convert microns to database units on the 5 nm grid"""
    value = round(value_um * 1000)
    if value % GRID:
        raise BadosError(f"{value_um} um is off the {GRID} nm manufacturing grid")
    return value


def snap(value):
    """Round down to the manufacturing grid"""
    return int(np.floor(value / GRID)) * GRID


def snap_up(value, pitch=GRID):
    return int(np.ceil(value / pitch)) * pitch


def write_layermap(path):
    """Write the layer map in the form that laygo2's GDS export reads"""
    lines = ["# layer purpose stream datatype, written by bados layout"]
    for name, purposes in LAYERS.items():
        for purpose, (layer, datatype) in purposes.items():
            lines.append(f"{name} {purpose} {layer} {datatype}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def load_grids(templates):
    """Placement and routing grids; `templates` supplies the via templates"""
    from laygo2.object.database import GridLibrary
    from laygo2.object.grid import (CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid,
                                    RoutingGrid)

    def axis(name, pitch):
        return OneDimGrid(name=name, scope=[0, pitch], elements=[0])

    def routing(name, vertical, horizontal, via):
        (vlayer, vpitch, vwidth, vext), (hlayer, hpitch, hwidth, hext) = vertical, horizontal
        return RoutingGrid(
            name=name, vgrid=axis(name + "_v", vpitch), hgrid=axis(name + "_h", hpitch),
            vwidth=CircularMapping([vwidth]), hwidth=CircularMapping([hwidth]),
            vextension=CircularMapping([vext]), hextension=CircularMapping([hext]),
            vlayer=CircularMapping([[vlayer, "drawing"]], dtype=object),
            hlayer=CircularMapping([[hlayer, "drawing"]], dtype=object),
            pin_vlayer=CircularMapping([[vlayer, "pin"]], dtype=object),
            pin_hlayer=CircularMapping([[hlayer, "pin"]], dtype=object),
            viamap=CircularMappingArray(elements=[[templates[via]]], dtype=object),
            primary_grid="horizontal")

    library = GridLibrary(name="bados_sky130_grids")
    library.append(PlacementGrid(name="placement", vgrid=axis("placement_x", GRID), hgrid=axis("placement_y", GRID)))
    reach = VIA1_PAD // 2
    library.append(routing("li1_met1", ("li1", GRID, RULES["li_width"], RULES["li_licon_enclosure_end"]),
                           ("met1", GRID, STRIP_WIDTH, RULES["met1_mcon_enclosure_end"]), "mcon"))
    library.append(routing("met1_met2", ("met1", GRID, STRIP_WIDTH, reach),
                           ("met2", TRACK_PITCH, TRACK_WIDTH, reach), "via1"))
    library.append(routing("met2_met3", ("met3", TRUNK_PITCH, TRUNK_WIDTH, 2 * TRACK_WIDTH // 3),
                           ("met2", TRACK_PITCH, TRACK_WIDTH, reach), "via2"))
    return library
