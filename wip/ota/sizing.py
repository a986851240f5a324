#!/usr/bin/env python
# Calibration OTA sizing study
import json
import math
import sys
from pathlib import Path

import numpy as np

from bados.lut import load_table
from bados.pelgrom import read_grid

LUT = "/work/main/build/lut"
HERE = Path(__file__).resolve().parent
CORNERS = {"tt": 3.3, "ss_hot": 2.97, "ff_cold": 3.63, "sf": 3.3, "fs": 3.3}

# design choices, overridden by a JSON file given on the command line
CHOICES = {
    "vddh": 3.3,
    "output_cm": 0.9,
    "input_cm": 0.9,
    "hold_pf": 5.0,
    "buffer_load_ff": 50.0,
    # loop
    "gain_mv_per_ps": 4.0,
    "period_ns": 4.0,
    "k_vcdl_min": 20.0,
    "k_vcdl_max": 430.0,
    "lambda_target": 0.03,
    "lambda_max": 0.3,
    # offset budget, sigma in mV of each share
    "offset_3sigma_mv": 2.0,
    "pair_sigma_mv": 0.42,
    "sink_sigma_mv": 0.40,
    "source_sigma_mv": 0.25,
    "pair_lengths": [1.2, 1.6, 2.0, 2.5, 3.0],
    "pair_drain_max_ff": 250.0,
    "mirror_lengths": [2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0],
    # folded branch current over pair current
    "branch_ratio": 1.0,
    "fold_voltage": 0.45,
    "source_drop": 0.6,
    "sink_gm_id": 7.0,
    "source_gm_id": 5.0,
    "ncascode_gm_id": 14.0,
    "pcascode_gm_id": 10.0,
    "cascode_lengths": [0.5, 0.6, 0.8, 1.0, 1.2, 1.6, 2.0],
    "gain_target_db": 66.0,
    "gain_margin_db": 10.0,
    # tails: main share of the whole tail, the rest is the CMFB's auxiliary tail
    "main_tail_share": 0.5,
    "tail_gm_id": 8.0,
    "tail_length": 2.0,
    "aux_length": 1.0,
    # CMFB
    "sense_gm_id": 5.0,
    "sense_length": 1.0,
    "cmfb_diode_gm_id": 8.0,
    "cmfb_diode_length": 1.0,
    "cmfb_mirror_ratio": 1,
    "aux_ratio": 2,
    "cmfb_pm_deg": 65.0,
    # bias diodes
    "reference_fraction": 0.25,
    "cascode_bias_length": 4.0,
    # calibration T-switch
    "switch_length": 0.5,
    "switch_nfet_width": 8.0,
    "switch_pfet_width": 16.0,
}


def say(text):
    print(text, flush=True)


def fingers(width, finger_width):
    return max(1, int(math.floor(width / finger_width + 0.5)))


def sigma_pair(grid, width, length):
    """Pair sigma of delta VT in mV; past the grid's widest column, Pelgrom scaling of that column."""
    if width > grid.widths[-1]:
        return grid.sigma_vt_mv(grid.widths[-1], length) * math.sqrt(grid.widths[-1] / width)
    return grid.sigma_vt_mv(width, length)


def point(table, length, current, width, vds, vsb=0.0, finger_width=8.0):
    """VGS, gm, gds, gmbs and capacitances of a device carrying current at a width"""
    vgs_axis, density = table.curve("id_w", length, VDS=vds, VSB=vsb, finger_width=finger_width)
    good = np.isfinite(density) & (density > 0)
    vgs = float(np.interp(math.log(current / width), np.log(density[good]), vgs_axis[good]))
    values = {"vgs": vgs}
    for name in ("id_w", "gm_w", "gds_w", "gmbs_w", "cgg_w", "cgs_w", "cgd_w", "cdd_w", "vdsat"):
        value = table.lookup(name, length, VGS=vgs, VDS=vds, VSB=vsb, finger_width=finger_width)
        values[name.replace("_w", "")] = value * width if name.endswith("_w") else value
    values["id"] = current
    values["gm_id"] = values["gm"] / current
    return values


def device(kind, length, width, finger_width, **extra):
    count = fingers(width, finger_width)
    return dict(kind=kind, L=length, W=count * finger_width, nf=count, **extra)


def size(choices):
    c = dict(CHOICES)
    c.update(choices)
    n = load_table("nfet_g5v0d10v5", "tt", LUT)
    p = load_table("pfet_g5v0d10v5", "tt", LUT)
    ngrid = read_grid(LUT + "/pelgrom.json", "nfet_g5v0d10v5")
    pgrid = read_grid(LUT + "/pelgrom.json", "pfet_g5v0d10v5")
    sizes, notes = {}, {}

    # gm from the loop, with C_o found further down
    c_out = 0.3e-12
    for _ in range(4):
        load = c["hold_pf"] * 1e-12 + c_out
        loop = c["gain_mv_per_ps"] * 1e-3 * c["k_vcdl_min"] * c["period_ns"] * 1e-9
        gm = c["lambda_target"] * load / loop
        say(f"loop: C_hold + C_o = {load * 1e12:.2f} pF, gm = {gm * 1e6:.0f} uS for lambda {c['lambda_target']}")

        # input pair, area for its offset share
        tail_node = c["input_cm"] + 1.0
        pair_vds = tail_node - c["fold_voltage"]
        candidates = []
        for length in c["pair_lengths"]:
            width = 8.0
            while sigma_pair(pgrid, width, length) > c["pair_sigma_mv"]:
                width += 8.0
            vgs_axis, gm_density = p.curve("gm_w", length, VDS=pair_vds, finger_width=8)
            good = np.isfinite(gm_density)
            vgs = float(np.interp(gm / width, gm_density[good], vgs_axis[good]))
            current = p.lookup("id_w", length, VGS=vgs, VDS=pair_vds, finger_width=8) * width
            drain = p.lookup("cdd_w", length, VGS=vgs, VDS=pair_vds, finger_width=8) * width
            candidates.append((length, width, current, drain))
            say(f"  pair L {length:4} W {width:5.0f} sigma {sigma_pair(pgrid, width, length):.3f} mV "
                f"ID {current * 1e6:5.1f} uA gm/ID {gm / current:5.1f} drain {drain * 1e15:4.0f} fF")
        allowed = [entry for entry in candidates if entry[3] * 1e15 <= c["pair_drain_max_ff"]]
        length, width, i_in, _ = min(allowed, key=lambda entry: entry[2])
        pair = point(p, length, i_in, width, pair_vds)
        tail_node = c["input_cm"] + pair["vgs"]
        say(f"pair: L {length} W {width:.0f} ID {i_in * 1e6:.1f} uA gm/ID {pair['gm_id']:.1f}, tail node {tail_node:.2f} V")
        sizes["pair"] = device("pfet", length, width, 8.0, current=i_in)

        # folded branch and sink currents
        i_branch = c["branch_ratio"] * i_in
        i_sink = i_in + i_branch

        # sinks: gm/ID from headroom, length for the offset share
        def mirror(table, grid, current, gm_id, vds, share, name):
            for length in c["mirror_lengths"]:
                vgs = table.vgs_for("gm_id", gm_id, length, VDS=vds, finger_width=8)
                width = fingers(current / table.lookup("id_w", length, VGS=vgs, VDS=vds, finger_width=8), 8) * 8.0
                here = point(table, length, current, width, vds)
                referred = grid.sigma_vt_mv(min(width, grid.widths[-1]), length) * here["gm"] / gm
                say(f"  {name} L {length:4} W {width:4.0f} area {width * length:5.0f} um2: "
                    f"sigma VT {grid.sigma_vt_mv(min(width, grid.widths[-1]), length):.3f} mV, "
                    f"gm/gm_in {here['gm'] / gm:.2f}, at the input {referred:.3f} mV")
                if referred <= share:
                    return length, width, here, referred
            raise SystemExit(f"{name}: no length meets {share} mV")

        length, width, sink, sink_sigma = mirror(n, ngrid, i_sink, c["sink_gm_id"], c["fold_voltage"],
                                                 c["sink_sigma_mv"], "sink")
        sizes["sink"] = device("nfet", length, width, 8.0, current=i_sink)
        say(f"sink: L {length} W {width:.0f} ID {i_sink * 1e6:.1f} uA vdsat {sink['vdsat']:.3f} V, {sink_sigma:.3f} mV")

        length, width, source, source_sigma = mirror(p, pgrid, i_branch, c["source_gm_id"], c["source_drop"],
                                                     c["source_sigma_mv"], "source")
        sizes["source"] = device("pfet", length, width, 8.0, current=i_branch)
        say(f"source: L {length} W {width:.0f} ID {i_branch * 1e6:.1f} uA vdsat {source['vdsat']:.3f} V, {source_sigma:.3f} mV")

        # cascodes: shortest length for the gain target plus margin
        ncas_vds = c["output_cm"] - c["fold_voltage"]
        pcas_vds = c["vddh"] - c["source_drop"] - c["output_cm"]
        target = 10 ** ((c["gain_target_db"] + c["gain_margin_db"]) / 20)
        below = sink["gds"] + pair["gds"]
        above = source["gds"]
        for length in c["cascode_lengths"]:
            vn = n.vgs_for("gm_id", c["ncascode_gm_id"], length, VDS=ncas_vds, VSB=c["fold_voltage"], finger_width=4)
            wn = fingers(i_branch / n.lookup("id_w", length, VGS=vn, VDS=ncas_vds, VSB=c["fold_voltage"], finger_width=4), 4) * 4.0
            ncas = point(n, length, i_branch, wn, ncas_vds, c["fold_voltage"], 4.0)
            vp = p.vgs_for("gm_id", c["pcascode_gm_id"], length, VDS=pcas_vds, VSB=c["source_drop"], finger_width=4)
            wp = fingers(i_branch / p.lookup("id_w", length, VGS=vp, VDS=pcas_vds, VSB=c["source_drop"], finger_width=4), 4) * 4.0
            pcas = point(p, length, i_branch, wp, pcas_vds, c["source_drop"], 4.0)
            r_down = (ncas["gm"] + ncas["gmbs"]) / ncas["gds"] / below
            r_up = (pcas["gm"] + pcas["gmbs"]) / pcas["gds"] / above
            rout = 1 / (1 / r_down + 1 / r_up)
            gain = gm * rout
            say(f"  cascodes L {length}: NMOS W {wn:.0f}, PMOS W {wp:.0f}, Rout {rout / 1e6:.1f} MOhm, gain {20 * math.log10(gain):.1f} dB")
            if gain >= target:
                break
        sizes["ncascode"] = device("nfet", length, wn, 4.0, current=i_branch)
        sizes["pcascode"] = device("pfet", length, wp, 4.0, current=i_branch)
        notes["gain_db"] = 20 * math.log10(gain)
        notes["rout_mohm"] = rout / 1e6

        # tails: main fixed, auxiliary driven by the CMFB
        i_tail = 2 * i_in
        i_main = c["main_tail_share"] * i_tail
        i_aux = i_tail - i_main
        tail_vds = c["vddh"] - tail_node
        # the tail family and the CMFB mirrors share 2 um fingers, so that every ratio is a finger count
        vt = p.vgs_for("gm_id", c["tail_gm_id"], c["tail_length"], VDS=tail_vds, finger_width=2)
        wt = fingers(i_main / p.lookup("id_w", c["tail_length"], VGS=vt, VDS=tail_vds, finger_width=2), 8) * 8.0
        tail = point(p, c["tail_length"], i_main, wt, tail_vds, 0.0, 2.0)
        sizes["tail"] = device("pfet", c["tail_length"], wt, 2.0, current=i_main)
        va = p.vgs_for("gm_id", c["tail_gm_id"], c["aux_length"], VDS=tail_vds, finger_width=2)
        step = 2.0 * c["aux_ratio"]
        wa = fingers(i_aux / p.lookup("id_w", c["aux_length"], VGS=va, VDS=tail_vds, finger_width=2), step) * step
        aux = point(p, c["aux_length"], i_aux, wa, tail_vds, 0.0, 2.0)
        sizes["aux"] = device("pfet", c["aux_length"], wa, 2.0, current=i_aux)
        say(f"tails: main {i_main * 1e6:.1f} uA W {wt:.0f} L {c['tail_length']} vdsat {tail['vdsat']:.2f} V, "
            f"aux {i_aux * 1e6:.1f} uA W {wa:.0f} L {c['aux_length']}, headroom {tail_vds:.2f} V")

        # CMFB: two sense pairs, X diode, NMOS mirror, PMOS diode, auxiliary tail
        i_pmos_diode = i_aux / c["aux_ratio"]
        i_x = i_pmos_diode / c["cmfb_mirror_ratio"]
        i_sense_tail = i_x
        sense_source = c["output_cm"] + 1.3
        sense_vds = sense_source - 1.0
        vs = p.vgs_for("gm_id", c["sense_gm_id"], c["sense_length"], VDS=sense_vds, finger_width=2)
        ws = fingers(i_sense_tail / 2 / p.lookup("id_w", c["sense_length"], VGS=vs, VDS=sense_vds, finger_width=2), 2) * 2.0
        sense = point(p, c["sense_length"], i_sense_tail / 2, ws, sense_vds, 0.0, 2.0)
        sizes["sense"] = device("pfet", c["sense_length"], ws, 2.0, current=i_sense_tail / 2)
        sense_source = c["output_cm"] + sense["vgs"]
        st_vds = c["vddh"] - sense_source
        wst = fingers(wt * i_sense_tail / i_main, 2) * 2.0
        sizes["sense_tail"] = device("pfet", c["tail_length"], wst, 2.0, current=i_main * wst / wt)
        vx = n.vgs_for("gm_id", c["cmfb_diode_gm_id"], c["cmfb_diode_length"], VDS=1.0, finger_width=2)
        wx = fingers(i_x / n.lookup("id_w", c["cmfb_diode_length"], VGS=vx, VDS=1.0, finger_width=2), 2) * 2.0
        xdiode = point(n, c["cmfb_diode_length"], i_x, wx, 1.0, 0.0, 2.0)
        xdiode = point(n, c["cmfb_diode_length"], i_x, wx, xdiode["vgs"], 0.0, 2.0)
        sizes["x_diode"] = device("nfet", c["cmfb_diode_length"], wx, 2.0, current=i_x)
        sizes["x_mirror"] = device("nfet", c["cmfb_diode_length"], wx * c["cmfb_mirror_ratio"], 2.0,
                                   current=i_pmos_diode)
        wpd = wa / c["aux_ratio"]
        pdiode = point(p, c["aux_length"], i_pmos_diode, wpd, 1.2, 0.0, 2.0)
        sizes["p_diode"] = device("pfet", c["aux_length"], wpd, 2.0, current=i_pmos_diode)
        say(f"CMFB: sense W {ws:.0f} L {c['sense_length']} at {i_sense_tail / 2 * 1e6:.1f} uA "
            f"(gm/ID {sense['gm_id']:.1f}, |VGS| {sense['vgs']:.2f} V), sense tails W {wst:.0f}, "
            f"X diode W {wx:.0f} at {i_x * 1e6:.1f} uA, PMOS diode W {wpd:.0f}, aux ratio {c['aux_ratio']}")

        # CMFB loop: gm per side, poles, C_o for the open-state crossover
        gm_cm = sense["gm"] * c["cmfb_mirror_ratio"] * c["aux_ratio"] / 2
        c_tail = 2 * (pair["cgg"] - pair["cgd"]) + tail["cdd"] + aux["cdd"]
        poles = {
            "tail node": 2 * pair["gm"] / c_tail,
            "X diode": xdiode["gm"] / (xdiode["cgg"] * (1 + c["cmfb_mirror_ratio"]) + 2 * sense["cdd"]),
            "PMOS diode": pdiode["gm"] / (pdiode["cgg"] * (1 + c["aux_ratio"])),
        }
        c_fold = pair["cdd"] + sink["cdd"]
        ncas = point(n, sizes["ncascode"]["L"], i_branch, sizes["ncascode"]["W"], ncas_vds, c["fold_voltage"], 4.0)
        c_fold += ncas["cgs"]
        poles["fold node"] = (ncas["gm"] + ncas["gmbs"]) / c_fold
        pcas = point(p, sizes["pcascode"]["L"], i_branch, sizes["pcascode"]["W"], pcas_vds, c["source_drop"], 4.0)
        c_parasitic = ncas["cdd"] + pcas["cdd"] + 2 * sense["cgg"] / 2 + c["buffer_load_ff"] * 0 * 1e-15
        second = 1 / sum(1 / value for value in poles.values())
        ratio = c.get("cmfb_crossover_ratio") or math.tan(math.radians(90 - c["cmfb_pm_deg"]))
        c_needed = gm_cm / (ratio * second)
        c_o = max(0.05e-12, math.ceil((c_needed - c_parasitic) / 0.05e-12) * 0.05e-12)
        for name, value in poles.items():
            say(f"  CMFB pole {name}: {value / 2 / math.pi / 1e6:.0f} MHz")
        say(f"CMFB: gm per side {gm_cm * 1e6:.1f} uS, second pole {second / 2 / math.pi / 1e6:.0f} MHz, "
            f"output parasitics {c_parasitic * 1e15:.0f} fF, C_o {c_o * 1e12:.2f} pF for crossover at "
            f"{ratio:.2f} of the second pole")
        if abs(c_o - c_out) < 1e-15:
            break
        c_out = c_o

    # bias: wide-swing replicas, cascode diodes
    fraction = c["reference_fraction"]
    def reference(base, current, **extra):
        count = max(1, round(sizes[base]["nf"] * fraction))
        width = sizes[base]["W"] / sizes[base]["nf"] * count
        entry = dict(sizes[base], W=width, nf=count)
        if current is not None:
            entry["current"] = current * count / sizes[base]["nf"]
        return entry

    sizes["sink_reference"] = reference("sink", i_sink)
    sizes["ncascode_reference"] = reference("ncascode", None)
    sizes["source_reference"] = reference("source", i_branch)
    sizes["pcascode_reference"] = reference("pcascode", None)
    sizes["tail_reference"] = reference("tail", i_main)
    for name in ("ncascode_reference", "pcascode_reference"):
        sizes[name].pop("current", None)
    # cascode gate diodes: one narrow long finger, current set for the gate voltage
    ncas = point(n, sizes["ncascode"]["L"], i_branch, sizes["ncascode"]["W"], ncas_vds, c["fold_voltage"], 4.0)
    vbnc = c["fold_voltage"] + ncas["vgs"]
    current = n.lookup("id_w", c["cascode_bias_length"], VGS=vbnc, VDS=vbnc, finger_width=1) * 1.0
    sizes["ncascode_bias"] = device("nfet", c["cascode_bias_length"], 1.0, 1.0, current=current)
    pcas = point(p, sizes["pcascode"]["L"], i_branch, sizes["pcascode"]["W"], pcas_vds, c["source_drop"], 4.0)
    vbpc = c["source_drop"] + pcas["vgs"]
    current = p.lookup("id_w", c["cascode_bias_length"], VGS=vbpc, VDS=vbpc, finger_width=1) * 1.0
    sizes["pcascode_bias"] = device("pfet", c["cascode_bias_length"], 1.0, 1.0, current=current)
    say(f"bias: NMOS cascode gate {vbnc:.2f} V at {sizes['ncascode_bias']['current'] * 1e6:.1f} uA, "
        f"PMOS cascode gate VDDH - {vbpc:.2f} V at {sizes['pcascode_bias']['current'] * 1e6:.1f} uA")

    # T-switch per side, on resistance of the two series gates
    switch_n = n.lookup("gds_w", c["switch_length"], VGS=c["vddh"] - c["output_cm"], VDS=0.05, VSB=c["output_cm"],
                        finger_width=4) * c["switch_nfet_width"]
    sizes["switch_n"] = device("nfet", c["switch_length"], c["switch_nfet_width"], 4.0)
    sizes["switch_p"] = device("pfet", c["switch_length"], c["switch_pfet_width"], 4.0)

    # offset, gain, poles and loop figures at tt
    offset = math.sqrt(sigma_pair(pgrid, sizes["pair"]["W"], sizes["pair"]["L"]) ** 2 + sink_sigma ** 2 + source_sigma ** 2)
    notes.update(
        gm_us=gm * 1e6,
        c_o_pf=c_o * 1e12,
        output_parasitic_ff=c_parasitic * 1e15,
        pair_sigma_mv=sigma_pair(pgrid, sizes["pair"]["W"], sizes["pair"]["L"]),
        sink_sigma_mv=sink_sigma,
        source_sigma_mv=source_sigma,
        offset_sigma_mv=offset,
        offset_3sigma_mv=3 * offset,
        pair_cgg_pf=pair["cgg"] * 1e12,
        fold_pole_mhz=poles["fold node"] / 2 / math.pi / 1e6,
        cmfb_second_pole_mhz=second / 2 / math.pi / 1e6,
        cmfb_gm_us=gm_cm * 1e6,
        cmfb_crossover_open_mhz=gm_cm / (c_o + c_parasitic) / 2 / math.pi / 1e6,
        cmfb_crossover_closed_mhz=gm_cm / (c_o + c_parasitic + c["hold_pf"] * 1e-12) / 2 / math.pi / 1e6,
        ugbw_closed_mhz=gm / (c_o + c_parasitic + c["hold_pf"] * 1e-12) / 2 / math.pi / 1e6,
        tail_ua=i_tail * 1e6,
        branch_ua=i_branch * 1e6,
        sense_tail_ua=i_sense_tail * 1e6,
        supply_ua=(i_tail + 2 * i_branch + 2 * i_sense_tail + i_pmos_diode
                   + (i_sink + i_branch + i_main) * fraction + sizes["ncascode_bias"]["current"]
                   + sizes["pcascode_bias"]["current"]) * 1e6,
        vbnc=vbnc,
        vbpc=vbpc,
        switch_on_ohm=2 / switch_n,
    )
    notes["pm_estimate_deg"] = 90 - math.degrees(math.atan(notes["ugbw_closed_mhz"] / notes["fold_pole_mhz"]))
    notes["cmfb_pm_open_estimate_deg"] = 90 - math.degrees(math.atan(notes["cmfb_crossover_open_mhz"] / notes["cmfb_second_pole_mhz"]))
    say(f"offset sigma: pair {notes['pair_sigma_mv']:.3f}, sinks {sink_sigma:.3f}, sources {source_sigma:.3f} mV, "
        f"whole {offset:.3f} mV, 3 sigma {3 * offset:.2f} mV")
    say(f"gain {notes['gain_db']:.1f} dB, UGBW closed {notes['ugbw_closed_mhz']:.1f} MHz, fold pole "
        f"{notes['fold_pole_mhz']:.0f} MHz, PM estimate {notes['pm_estimate_deg']:.0f} deg")
    say(f"pair gate capacitance {notes['pair_cgg_pf']:.2f} pF per input; supply current {notes['supply_ua']:.0f} uA")

    # lambda per corner at the same currents
    lambdas = {}
    for corner, vddh in CORNERS.items():
        table = load_table("pfet_g5v0d10v5", corner, LUT)
        here = point(table, sizes["pair"]["L"], i_in, sizes["pair"]["W"], pair_vds)
        low = here["gm"] * loop / (c["hold_pf"] * 1e-12 + c_o + c_parasitic)
        high = low * c["k_vcdl_max"] / c["k_vcdl_min"]
        lambdas[corner] = {"gm_us": here["gm"] * 1e6, "lambda_min": low, "lambda_max": high}
        say(f"  {corner}: gm {here['gm'] * 1e6:.0f} uS, lambda {low:.4f} at {c['k_vcdl_min']:.0f} ps/V, "
            f"{high:.3f} at {c['k_vcdl_max']:.0f} ps/V")
    notes["lambda"] = lambdas
    notes["k_vcdl_max_for_lambda_max"] = c["lambda_max"] / lambdas["ff_cold"]["lambda_min"] * c["k_vcdl_min"]
    say(f"lambda stays under {c['lambda_max']} at every corner up to {notes['k_vcdl_max_for_lambda_max']:.0f} ps/V")

    return {"choices": c, "sizes": sizes, "predictions": notes,
            "currents": {"in": i_in, "branch": i_branch, "sink": i_sink, "main": i_main, "aux": i_aux,
                         "x": i_x, "pmos_diode": i_pmos_diode, "sense_tail": i_sense_tail}}


if __name__ == "__main__":
    choices = json.loads(Path(sys.argv[1]).read_text()) if len(sys.argv) > 1 else {}
    result = size(choices)
    out = HERE / (sys.argv[2] if len(sys.argv) > 2 else "sizes.json")
    out.write_text(json.dumps(result, indent=1))
    say(f"wrote {out}")
