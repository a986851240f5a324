#!/usr/bin/env python
# Calibration hold path sizing study
import json
import math
import sys
from pathlib import Path

import numpy as np

from bados.lut import load_table
from bados.pelgrom import read_grid

LUT = "/work/main/build/lut"
CORNERS = {"tt": 3.3, "ss_hot": 2.97, "ff_cold": 3.63, "sf": 3.3, "fs": 3.3}
LEVELS = (0.6, 0.9, 1.2)

# MIM model of the kit: C = ca x (w + dw) x (l + dw), sides in um
MIM_CA_FF = 2.0
MIM_DW = 0.15
MIM_SIDE_MAX = 30.0

# design choices, overridden by a JSON file given on the command line
CHOICES = {
    "hold_pf": 5.0,
    "hold_plates": 4,
    "decap_pf": 0.5,
    "vcdl_load_pf": 0.3,
    "parasitic_ff": 50.0,
    "c_o_pf": 0.6,
    # T-switch, all nfet_g5v0d10v5
    "switch_length": 0.5,
    "switch_width": 8.0,
    "switch_fingers": 2,
    "inner_width": 8.0,
    "inner_fingers": 2,
    # body of the inner switch: "vss", or "mid" for an isolated p-well tied to the middle node
    "inner_body": "vss",
    "tie_width": 2.0,
    "tie_fingers": 1,
    "diffusion_extent": 0.29,
    # hold buffer, PMOS-input five-transistor
    "ugbw_target_mhz": 38.0,
    "side_current_ua": 20.0,
    "pair_length": 1.0,
    "pair_gm_id": 12.0,
    "mirror_length": 2.0,
    "mirror_gm_id": 8.0,
    "tail_length": 1.0,
    "tail_gm_id": 8.0,
    "reference_ua": 10.0,
    # level shifter
    "shifter_pull_down": [4.0, 0.5],
    "shifter_pull_up": [1.0, 1.0],
    "driver_nfet": [2.0, 0.5],
    "driver_pfet": [4.0, 0.5],
    # loop figures from the architecture
    "ota_ugbw_mhz": 15.0,
    "droop_budget_mv": 0.3,
    "droop_time_us": 100.0,
}


def say(text):
    print(text, flush=True)


def fingers(width, finger_width):
    return max(1, int(math.ceil(width / finger_width - 1e-9)))


def mim_plate(total_pf, count):
    """Square plate side on the 5 nm grid for count plates making total_pf"""
    side = math.sqrt(total_pf * 1e3 / count / MIM_CA_FF) - MIM_DW
    side = round(side * 200) / 200
    if side > MIM_SIDE_MAX:
        raise ValueError(f"{count} plates of {side:.2f} um exceed the {MIM_SIDE_MAX} um side")
    return side, count * MIM_CA_FF * (side + MIM_DW) ** 2 / 1e3


def switch_resistance(table, corner, vddh, hold, length, width, finger_width, body_at_source):
    vsb = 0.0 if body_at_source else hold
    gds = table.lookup("gds_w", length, VGS=vddh - hold, VDS=0.05, VSB=vsb, finger_width=finger_width)
    return 1.0 / (gds * width)


def main(choices):
    c = choices
    sizes, report = {}, {}

    # hold capacitor and decap plates
    side, total = mim_plate(c["hold_pf"], c["hold_plates"])
    sizes["hold_cap"] = {"side_um": side, "plates": c["hold_plates"], "pf": round(total, 4)}
    say(f"hold capacitor: {c['hold_plates']} plates of {side:.2f} um square, {total:.4f} pF")
    side, total = mim_plate(c["decap_pf"], 1)
    sizes["decap"] = {"side_um": side, "plates": 1, "pf": round(total, 4)}
    say(f"decap: 1 plate of {side:.2f} um square, {total:.4f} pF")

    # switch geometry and the hold-side diffusion
    finger_width = c["switch_width"] / c["switch_fingers"]
    inner_finger_width = c["inner_width"] / c["inner_fingers"]
    sizes["switch"] = {"kind": "nfet", "W": c["switch_width"], "L": c["switch_length"], "nf": c["switch_fingers"]}
    sizes["inner"] = {"kind": "nfet", "W": c["inner_width"], "L": c["switch_length"], "nf": c["inner_fingers"],
                      "body": c["inner_body"]}
    sizes["tie"] = {"kind": "nfet", "W": c["tie_width"], "L": c["switch_length"], "nf": c["tie_fingers"]}
    drain_area = math.floor((c["inner_fingers"] + 1) / 2) * inner_finger_width * c["diffusion_extent"]
    drain_perimeter = 2 * math.floor((c["inner_fingers"] + 1) / 2) * (inner_finger_width + c["diffusion_extent"])
    report["hold_diffusion"] = {"area_um2": drain_area, "perimeter_um": drain_perimeter}
    say(f"hold-side diffusion of the inner switch: {drain_area:.2f} um2, {drain_perimeter:.2f} um perimeter")

    # on-resistance of the two series switches and the zero it puts in the OTA loop
    report["switch"] = {}
    for corner, vddh in CORNERS.items():
        n = load_table("nfet_g5v0d10v5", corner, LUT)
        for hold in LEVELS:
            outer = switch_resistance(n, corner, vddh, hold, c["switch_length"], c["switch_width"], finger_width, False)
            inner = switch_resistance(n, corner, vddh, hold, c["switch_length"], c["inner_width"], inner_finger_width,
                                      c["inner_body"] == "mid")
            zero = 1 / (2 * math.pi * (outer + inner) * c["hold_pf"] * 1e-12) / 1e6
            report["switch"][f"{corner}@{hold}"] = {"outer_ohm": outer, "inner_ohm": inner, "zero_mhz": zero}
        mine = {key: value for key, value in report["switch"].items() if key.startswith(corner + "@")}
        series = [value["outer_ohm"] + value["inner_ohm"] for value in mine.values()]
        say(f"  {corner}: series on-resistance {min(series):.0f} to {max(series):.0f} ohm, "
            f"OTA-loop zero at {min(value['zero_mhz'] for value in mine.values()):.1f} MHz or more")

    # buffer at tt: pair, mirror, tail from gm/ID
    p = load_table("pfet_g5v0d10v5", "tt", LUT)
    n = load_table("nfet_g5v0d10v5", "tt", LUT)
    current = c["side_current_ua"] * 1e-6
    vsg = p.vgs_for("gm_id", c["pair_gm_id"], c["pair_length"], VDS=1.0, finger_width=8)
    pair_width = 8 * fingers(current / p.lookup("id_w", c["pair_length"], VGS=vsg, VDS=1.0, finger_width=8), 8)
    vgs = n.vgs_for("gm_id", c["mirror_gm_id"], c["mirror_length"], VDS=0.9, finger_width=4)
    mirror_width = 4 * fingers(current / n.lookup("id_w", c["mirror_length"], VGS=vgs, VDS=0.9, finger_width=4), 4)
    vsg = p.vgs_for("gm_id", c["tail_gm_id"], c["tail_length"], VDS=0.5, finger_width=8)
    tail_width = 8 * fingers(2 * current / p.lookup("id_w", c["tail_length"], VGS=vsg, VDS=0.5, finger_width=8), 8)
    reference_width = tail_width * c["reference_ua"] / (2 * c["side_current_ua"])
    sizes["pair"] = {"kind": "pfet", "W": pair_width, "L": c["pair_length"], "nf": int(pair_width / 8)}
    sizes["mirror"] = {"kind": "nfet", "W": mirror_width, "L": c["mirror_length"], "nf": int(mirror_width / 4)}
    sizes["tail"] = {"kind": "pfet", "W": tail_width, "L": c["tail_length"], "nf": int(tail_width / 8)}
    sizes["tail_reference"] = {"kind": "pfet", "W": reference_width, "L": c["tail_length"], "nf": max(1, int(reference_width / 8))}
    sizes["currents"] = {"reference_ua": c["reference_ua"], "side_ua": c["side_current_ua"]}
    say(f"buffer: pair {pair_width:g}/{c['pair_length']:g}, mirror {mirror_width:g}/{c['mirror_length']:g}, "
        f"tail {tail_width:g}/{c['tail_length']:g}, reference {reference_width:g}/{c['tail_length']:g}, "
        f"{2 * c['side_current_ua']:g} uA + {c['reference_ua']:g} uA")

    # buffer over the corners at a fixed current
    load = (c["decap_pf"] + c["vcdl_load_pf"]) * 1e-12 + c["parasitic_ff"] * 1e-15
    report["buffer"] = {}
    for corner, vddh in CORNERS.items():
        p = load_table("pfet_g5v0d10v5", corner, LUT)
        n = load_table("nfet_g5v0d10v5", corner, LUT)
        vsg = p.vgs_for("id_w", current / pair_width, c["pair_length"], VDS=1.0, finger_width=8)
        gm = p.lookup("gm_w", c["pair_length"], VGS=vsg, VDS=1.0, finger_width=8) * pair_width
        gds_p = p.lookup("gds_w", c["pair_length"], VGS=vsg, VDS=1.0, finger_width=8) * pair_width
        vgs = n.vgs_for("id_w", current / mirror_width, c["mirror_length"], VDS=0.9, finger_width=4)
        gm_n = n.lookup("gm_w", c["mirror_length"], VGS=vgs, VDS=0.9, finger_width=4) * mirror_width
        gds_n = n.lookup("gds_w", c["mirror_length"], VGS=vgs, VDS=0.9, finger_width=4) * mirror_width
        cgg_n = n.lookup("cgg_w", c["mirror_length"], VGS=vgs, VDS=0.9, finger_width=4) * mirror_width
        cdd_n = n.lookup("cdd_w", c["mirror_length"], VGS=vgs, VDS=0.9, finger_width=4) * mirror_width
        cgd_p = p.lookup("cgd_w", c["pair_length"], VGS=vsg, VDS=1.0, finger_width=8) * pair_width
        tail_vsg = p.vgs_for("id_w", 2 * current / tail_width, c["tail_length"], VDS=0.5, finger_width=8)
        tail_vdsat = p.lookup("vdsat", c["tail_length"], VGS=tail_vsg, VDS=0.5, finger_width=8)
        mirror_vdsat = n.lookup("vdsat", c["mirror_length"], VGS=vgs, VDS=0.6, finger_width=4)
        ugbw = gm / (2 * math.pi * load) / 1e6
        mirror_pole = gm_n / (2 * math.pi * (2 * cgg_n + cdd_n + cgd_p)) / 1e6
        phase = 90 - math.degrees(math.atan(ugbw / mirror_pole)) + math.degrees(math.atan(ugbw / (2 * mirror_pole)))
        headroom = vddh - max(LEVELS) - vsg
        gain = 20 * math.log10(gm / (gds_p + gds_n))
        report["buffer"][corner] = {"gm_us": gm * 1e6, "gm_id": gm / current, "ugbw_mhz": ugbw, "mirror_pole_mhz": mirror_pole,
                                    "pm_estimate_deg": phase, "gain_db": gain, "vsg": vsg, "tail_headroom_v": headroom,
                                    "tail_vdsat": tail_vdsat, "mirror_vgs": vgs, "mirror_vdsat": mirror_vdsat}
        say(f"  {corner}: gm {gm * 1e6:.0f} uS (gm/ID {gm / current:.1f}), UGBW {ugbw:.1f} MHz, mirror pole {mirror_pole:.0f} MHz, "
            f"PM estimate {phase:.1f} deg, gain {gain:.1f} dB, tail VSD at 1.2 V {headroom:.2f} V against vdsat {tail_vdsat:.2f} V, "
            f"mirror VGS {vgs:.2f} V")

    # offset, which sets the junction bias of the inner switch while open
    grid_p = read_grid(f"{LUT}/pelgrom.json", "pfet_g5v0d10v5")
    grid_n = read_grid(f"{LUT}/pelgrom.json", "nfet_g5v0d10v5")
    tt = report["buffer"]["tt"]
    n = load_table("nfet_g5v0d10v5", "tt", LUT)
    gm_n = n.lookup("gm_w", c["mirror_length"], VGS=tt["mirror_vgs"], VDS=0.9, finger_width=4) * mirror_width
    pair_sigma = grid_p.sigma_vt_mv(pair_width, c["pair_length"])
    mirror_sigma = grid_n.sigma_vt_mv(mirror_width, c["mirror_length"]) * gm_n / (tt["gm_us"] * 1e-6)
    sigma = math.hypot(pair_sigma, mirror_sigma)
    report["offset"] = {"pair_mv": pair_sigma, "mirror_mv": mirror_sigma, "sigma_mv": sigma}
    say(f"buffer offset sigma {sigma:.2f} mV (pair {pair_sigma:.2f}, mirror {mirror_sigma:.2f}), 3 sigma {3 * sigma:.1f} mV")

    # leakage allowed by the droop budget
    allowed = c["droop_budget_mv"] * 1e-3 * c["hold_pf"] * 1e-12 / (c["droop_time_us"] * 1e-6)
    report["leakage_allowed_pa"] = allowed * 1e12
    say(f"droop budget {c['droop_budget_mv']} mV over {c['droop_time_us']:g} us on {c['hold_pf']:g} pF allows {allowed * 1e12:.1f} pA")
    return {"choices": choices, "sizes": sizes, "report": report}


if __name__ == "__main__":
    choices = dict(CHOICES)
    if len(sys.argv) > 1:
        choices.update(json.loads(Path(sys.argv[1]).read_text()))
    design = main(choices)
    if len(sys.argv) > 2:
        Path(sys.argv[2]).write_text(json.dumps(design, indent=1))
        say(f"wrote {sys.argv[2]}")
