"""Calibration amplifier sizing"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bados import kit as kits
from bados import spice
from bados.errors import BadosError
from bados.files import check_schema
from bados.lut import load_table
from bados.pelgrom import read_grid
from bados.sizes import Capacitor, Device, Instance, Sizes

NMOS = "nfet_g5v0d10v5"
PMOS = "pfet_g5v0d10v5"
THIN_NMOS = "nfet_01v8"
THIN_PMOS = "pfet_01v8"
MIM = "cap_mim_m3_1"

# cap_mim_m3_1 of the kit, per um2 of (w + 0.15) x (l + 0.15)
MIM_FF_PER_UM2 = 2.0
MIM_GROW = 0.15
MIM_GRID = 0.01

OTA_PORTS = ["vddh", "vss", "ibias", "vcm", "inp", "inm", "outp", "outm"]

SPEC_SCHEMA = {
    "cell": {"name": "text", "ports": "texts"},
    "supply": {"vddh": "positive", "vdd": "positive", "corner": "text", "headroom_corner": "text"},
    "loop": {"gain_mv_per_ps": "positive", "period_ns": "positive", "k_vcdl_min_ps_per_v": "positive",
             "k_vcdl_max_ps_per_v": "positive", "lambda": "positive", "lambda_max": "positive"},
    "ota": {"input_cm": "positive", "output_cm": "positive", "dc_gain_db": "positive",
            "gain_margin_db": "nonnegative", "phase_margin_deg": "positive"},
    "offset": {"total_3sigma_mv": "positive", "pair_sigma_mv": "positive", "sink_sigma_mv": "positive",
               "source_sigma_mv": "positive"},
    "pair": {"device": "text", "finger_width": "positive", "lengths": "positives", "drain_max_ff": "positive"},
    "fold": {"sink_device": "text", "source_device": "text", "finger_width": "positive",
             "fold_voltage": "positive", "source_drop": "positive", "sink_gm_id": "positive",
             "source_gm_id": "positive", "lengths": "positives"},
    "cascode": {"finger_width": "positive", "ncascode_gm_id": "positive", "pcascode_gm_id": "positive",
                "lengths": "positives", "bias_finger_width": "positive", "bias_length": "positive"},
    "tail": {"finger_width": "positive", "gm_id": "positive", "length": "positive", "aux_length": "positive"},
    "cmfb": {"sense_gm_id": "positive", "sense_length": "positive", "diode_gm_id": "positive",
             "diode_length": "positive", "aux_ratio": "count", "phase_margin_deg": "positive",
             "crossover_ratio": "positive", "c_o_step_pf": "positive"},
    "bias": {"current_ua": "positive", "finger_width": "positive", "length": "positive",
             "master_fingers": "count", "replica_divisor": "count"},
    "hold": {"capacitor_pf": "positive", "plates": "count", "droop_target_mv": "positive",
             "window_us": "positive", "levels": "positives"},
    "switch": {"device": "text", "length": "positive", "outer_finger_width": "positive", "outer_fingers": "count",
               "inner_finger_width": "positive", "inner_fingers": "count", "tie_finger_width": "positive",
               "tie_fingers": "count", "reset_finger_width": "positive", "reset_error_mv": "positive"},
    "buffer": {"tail_ua": "positive", "pair_finger_width": "positive", "pair_fingers": "count",
               "pair_length": "positive", "mirror_finger_width": "positive", "mirror_fingers": "count",
               "mirror_length": "positive", "decap_pf": "positive", "load_min_pf": "positive",
               "load_max_pf": "positive", "phase_margin_deg": "positive"},
    "logic": {"thick_length": "positive", "pull_down_width": "positive", "pull_up_width": "positive",
              "pull_up_length": "positive", "nfet_width": "positive", "pfet_width": "positive",
              "thin_length": "positive", "thin_nfet_width": "positive", "thin_pfet_width": "positive"},
}


def check_spec(spec, path):
    check_schema(spec, path, "specification", SPEC_SCHEMA)
    where = f"specification {path}"
    if spec["cell"]["name"] != "calamp":
        raise BadosError(f"{where} describes {spec['cell']['name']!r}, not calamp")
    if spec["pair"]["device"] != PMOS:
        raise BadosError(f"{where}: [pair] device must be {PMOS}, the amplifier's PMOS input")
    if spec["fold"]["sink_device"] != NMOS or spec["fold"]["source_device"] != PMOS:
        raise BadosError(f"{where}: [fold] sinks are {NMOS} and sources {PMOS}")
    if spec["switch"]["device"] != NMOS:
        raise BadosError(f"{where}: [switch] device must be {NMOS}")
    offset = spec["offset"]
    shares = math.sqrt(offset["pair_sigma_mv"] ** 2 + offset["sink_sigma_mv"] ** 2 + offset["source_sigma_mv"] ** 2)
    if 3 * shares > offset["total_3sigma_mv"]:
        raise BadosError(f"{where}: the offset shares add to {3 * shares:.3f} mV at 3 sigma, "
                         f"over total_3sigma_mv = {offset['total_3sigma_mv']:g}")
    for section, key in (("loop", "lambda"), ("loop", "lambda_max")):
        if spec[section][key] >= 1.0:
            raise BadosError(f"{where}: [{section}] {key} must be under 1")
    if spec["loop"]["k_vcdl_max_ps_per_v"] < spec["loop"]["k_vcdl_min_ps_per_v"]:
        raise BadosError(f"{where}: [loop] k_vcdl_max_ps_per_v is under k_vcdl_min_ps_per_v")
    if spec["buffer"]["load_max_pf"] < spec["buffer"]["load_min_pf"]:
        raise BadosError(f"{where}: [buffer] load_max_pf is under load_min_pf")
    if spec["bias"]["master_fingers"] % spec["bias"]["replica_divisor"]:
        raise BadosError(f"{where}: [bias] master_fingers must be a multiple of replica_divisor")
    corners = kits.load_corners()
    for key in ("corner", "headroom_corner"):
        if spec["supply"][key] not in corners:
            raise BadosError(f"{where}: [supply] {key} {spec['supply'][key]!r} is no corner of the limits file")


@dataclass
class Point:
    """Operating point of one device at a current"""

    vgs: float
    gm: float
    gds: float
    gmbs: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float
    vdsat: float
    current: float

    @property
    def gm_id(self):
        return self.gm / self.current


def operating_point(table, length, current, width, vds, vsb=0.0, finger_width=8.0):
    density = current / width
    vgs = table.vgs_for("id_w", density, length, vds, vsb, finger_width)
    values = {name: table.lookup(f"{name}_w", length, VGS=vgs, VDS=vds, VSB=vsb, finger_width=finger_width) * width
              for name in ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd")}
    vdsat = table.lookup("vdsat", length, VGS=vgs, VDS=vds, VSB=vsb, finger_width=finger_width)
    return Point(vgs=vgs, vdsat=vdsat, current=current, **values)


def fingers_for(width, finger_width, step=1):
    count = max(step, int(math.ceil(width / finger_width / step - 1e-9)) * step)
    return count


def pair_sigma_mv(grid, width, length):
    """Pair sigma of delta VT; past the grid's widest column, that column scaled as 1/sqrt(W)"""
    widest = grid.widths[-1]
    if width > widest:
        return grid.sigma_vt_mv(widest, length) * math.sqrt(widest / width)
    return grid.sigma_vt_mv(width, length)


def mim_side(capacitance_pf):
    """Side in um of a square cap_mim_m3_1 plate of this capacitance, on the drawing grid"""
    side = math.sqrt(capacitance_pf * 1e3 / MIM_FF_PER_UM2) - MIM_GROW
    return round(round(side / MIM_GRID) * MIM_GRID, 2)


def mim_pf(side, count=1):
    return count * MIM_FF_PER_UM2 * (side + MIM_GROW) ** 2 * 1e-3


def db(value):
    return 20 * math.log10(abs(value))


def loop_margin(loop, frequencies):
    """Unity-gain frequency and phase margin of a loop gain sampled on a frequency grid"""
    magnitude = np.abs(loop)
    phase = np.unwrap(np.angle(loop))
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise BadosError("the predicted loop gain never crosses unity within its frequency grid")
    k = below[0]
    fraction = (math.log(magnitude[k - 1])) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_f = math.log(frequencies[k - 1]) + fraction * (math.log(frequencies[k]) - math.log(frequencies[k - 1]))
    crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return math.exp(log_f), 180.0 + math.degrees(crossing)


FREQUENCIES = np.logspace(2, 10, 1601)


class Sizer:
    def __init__(self, spec, lut_dir, pelgrom_path):
        self.spec = spec
        self.lut_dir = lut_dir
        self.corner = spec["supply"]["corner"]
        self.n = load_table(NMOS, self.corner, lut_dir)
        self.p = load_table(PMOS, self.corner, lut_dir)
        self.ngrid = read_grid(pelgrom_path, NMOS)
        self.pgrid = read_grid(pelgrom_path, PMOS)
        self.corners = kits.load_corners()
        self.vddh = spec["supply"]["vddh"]
        self.prediction = {}
        bias = spec["bias"]
        self.unit = bias["current_ua"] * 1e-6 / bias["master_fingers"]

    def say(self, text):
        print(f"size: {text}", flush=True)

    # OTA
    def loop_factor(self):
        loop = self.spec["loop"]
        return loop["gain_mv_per_ps"] * 1e-3 * loop["k_vcdl_min_ps_per_v"] * loop["period_ns"] * 1e-9

    def choose_pair(self, gm):
        spec, p = self.spec, self.p
        share = spec["offset"]["pair_sigma_mv"]
        finger = spec["pair"]["finger_width"]
        pair_vds = spec["ota"]["input_cm"] + 1.0 - spec["fold"]["fold_voltage"]
        candidates = []
        for length in spec["pair"]["lengths"]:
            count = 1
            while pair_sigma_mv(self.pgrid, count * finger, length) > share:
                count += 1
            width = count * finger
            vgs_axis, gm_density = p.curve("gm_w", length, pair_vds, 0.0, finger)
            good = np.isfinite(gm_density)
            vgs = float(np.interp(gm / width, gm_density[good], vgs_axis[good]))
            current = p.lookup("id_w", length, VGS=vgs, VDS=pair_vds, finger_width=finger) * width
            drain = p.lookup("cdd_w", length, VGS=vgs, VDS=pair_vds, finger_width=finger) * width
            candidates.append((length, count, current, drain))
        allowed = [entry for entry in candidates if entry[3] * 1e15 <= spec["pair"]["drain_max_ff"]]
        if not allowed:
            raise BadosError(f"no pair length keeps its drain within {spec['pair']['drain_max_ff']:g} fF")
        length, count, current, _ = min(allowed, key=lambda entry: entry[2])
        # the pair current is a whole number of bias units times the replica divisor,
        # rounded up so that gm stays at least what lambda needs
        step = self.unit * self.spec["bias"]["replica_divisor"]
        current = math.ceil(current / step - 1e-9) * step
        return length, count, current, pair_vds

    def choose_mirror(self, table, grid, current, gm_id, vds, share, gm_in, finger, step, name):
        for length in self.spec["fold"]["lengths"]:
            vgs = table.vgs_for("gm_id", gm_id, length, vds, 0.0, finger)
            density = table.lookup("id_w", length, VGS=vgs, VDS=vds, finger_width=finger)
            count = fingers_for(current / density, finger, step)
            point = operating_point(table, length, current, count * finger, vds, 0.0, finger)
            sigma = grid.sigma_vt_mv(min(count * finger, grid.widths[-1]), length) * point.gm / gm_in
            if sigma <= share:
                self.say(f"{name}: {count} x {finger:g} um at L {length:g}, {sigma:.3f} mV at the input")
                return length, count, point, sigma
        raise BadosError(f"no {name} length within {self.spec['fold']['lengths']} meets {share:g} mV at the input")

    def size_ota(self):
        spec = self.spec
        n, p = self.n, self.p
        fold, cascode, tail_spec, cmfb = spec["fold"], spec["cascode"], spec["tail"], spec["cmfb"]
        hold = spec["hold"]["capacitor_pf"] * 1e-12
        divisor = spec["bias"]["replica_divisor"]
        output_cm = spec["ota"]["output_cm"]
        c_o = 0.3e-12
        parasitic = 0.0

        for _ in range(6):
            gm_needed = spec["loop"]["lambda"] * (hold + c_o + parasitic) / self.loop_factor()
            pair_length, pair_count, i_in, pair_vds = self.choose_pair(gm_needed)
            pair_finger = spec["pair"]["finger_width"]
            pair = operating_point(p, pair_length, i_in, pair_count * pair_finger, pair_vds, 0.0, pair_finger)
            gm = pair.gm
            tail_node = spec["ota"]["input_cm"] + pair.vgs
            i_branch = i_in
            i_sink = i_in + i_branch
            finger = fold["finger_width"]

            sink_length, sink_count, sink, sink_sigma = self.choose_mirror(
                n, self.ngrid, i_sink, fold["sink_gm_id"], fold["fold_voltage"], spec["offset"]["sink_sigma_mv"],
                gm, finger, divisor, "sinks")
            source_length, source_count, source, source_sigma = self.choose_mirror(
                p, self.pgrid, i_branch, fold["source_gm_id"], fold["source_drop"], spec["offset"]["source_sigma_mv"],
                gm, finger, divisor, "sources")

            # cascodes: the shortest length that reaches the gain target with margin
            ncas_vds = output_cm - fold["fold_voltage"]
            pcas_vds = self.vddh - fold["source_drop"] - output_cm
            target = 10 ** ((spec["ota"]["dc_gain_db"] + spec["ota"]["gain_margin_db"]) / 20)
            cfinger = cascode["finger_width"]
            for cas_length in cascode["lengths"]:
                ncount = max(1, round(n.width_for(i_branch, cascode["ncascode_gm_id"], cas_length, ncas_vds,
                                                  fold["fold_voltage"], cfinger) / cfinger))
                pcount = max(1, round(p.width_for(i_branch, cascode["pcascode_gm_id"], cas_length, pcas_vds,
                                                  fold["source_drop"], cfinger) / cfinger))
                ncas = operating_point(n, cas_length, i_branch, ncount * cfinger, ncas_vds, fold["fold_voltage"], cfinger)
                pcas = operating_point(p, cas_length, i_branch, pcount * cfinger, pcas_vds, fold["source_drop"], cfinger)
                r_down = (ncas.gm + ncas.gmbs) / ncas.gds / (sink.gds + pair.gds)
                r_up = (pcas.gm + pcas.gmbs) / pcas.gds / source.gds
                rout = 1 / (1 / r_down + 1 / r_up)
                if gm * rout >= target:
                    break
            else:
                raise BadosError(f"no cascode length within {cascode['lengths']} reaches "
                                 f"{spec['ota']['dc_gain_db'] + spec['ota']['gain_margin_db']:g} dB")

            # tails: the main tail carries half the pair current, the CMFB's auxiliary tail the rest
            tfinger = tail_spec["finger_width"]
            i_main = i_in
            i_aux = 2 * i_in - i_main
            tail_vds = self.vddh - tail_node
            main_count = fingers_for(p.width_for(i_main, tail_spec["gm_id"], tail_spec["length"], tail_vds, 0.0, tfinger),
                                     tfinger, 2 * divisor)
            main = operating_point(p, tail_spec["length"], i_main, main_count * tfinger, tail_vds, 0.0, tfinger)
            ratio = cmfb["aux_ratio"]
            aux_count = fingers_for(p.width_for(i_aux, tail_spec["gm_id"], tail_spec["aux_length"], tail_vds, 0.0, tfinger),
                                    tfinger, ratio)
            aux = operating_point(p, tail_spec["aux_length"], i_aux, aux_count * tfinger, tail_vds, 0.0, tfinger)

            # CMFB: sense pairs at half the sense tail each, X diode, its mirror, PMOS diode
            i_x = i_aux / ratio
            i_sense = i_x / 2
            sense_source = output_cm + 1.3
            sense_count = fingers_for(p.width_for(i_sense, cmfb["sense_gm_id"], cmfb["sense_length"],
                                                  sense_source - 1.0, 0.0, tfinger), tfinger)
            sense = operating_point(p, cmfb["sense_length"], i_sense, sense_count * tfinger, sense_source - 1.0, 0.0,
                                    tfinger)
            x_count = fingers_for(n.width_for(i_x, cmfb["diode_gm_id"], cmfb["diode_length"], 1.0, 0.0, tfinger), tfinger)
            xdiode = operating_point(n, cmfb["diode_length"], i_x, x_count * tfinger, 1.0, 0.0, tfinger)
            xdiode = operating_point(n, cmfb["diode_length"], i_x, x_count * tfinger, xdiode.vgs, 0.0, tfinger)
            pd_count = aux_count // ratio
            pdiode = operating_point(p, tail_spec["aux_length"], i_x, pd_count * tfinger, 1.2, 0.0, tfinger)

            # CMFB loop: gm per side and the poles past the output
            gm_cm = sense.gm * ratio / 2
            c_tail = 2 * (pair.cgg - pair.cgd) + main.cdd + aux.cdd
            fold_cap = pair.cdd + sink.cdd + ncas.cgs
            poles = {
                "tail node": 2 * pair.gm / c_tail,
                "X diode": xdiode.gm / (2 * xdiode.cgg + 2 * sense.cdd),
                "PMOS diode": pdiode.gm / (pdiode.cgg * (1 + ratio)),
                "fold node": (ncas.gm + ncas.gmbs) / fold_cap,
            }
            second = 1 / sum(1 / value for value in (poles["tail node"], poles["X diode"], poles["PMOS diode"]))
            parasitic = ncas.cdd + pcas.cdd + sense.cgg
            c_needed = gm_cm / (cmfb["crossover_ratio"] * second)
            step = cmfb["c_o_step_pf"] * 1e-12
            new_c_o = max(step, math.ceil((c_needed - parasitic) / step - 1e-9) * step)
            if abs(new_c_o - c_o) < 1e-16:
                break
            c_o = new_c_o
        else:
            raise BadosError("C_o and gm did not settle in six passes")

        side = mim_side(c_o * 1e12)
        c_o = mim_pf(side) * 1e-12
        self.say(f"pair: {pair_count} x {pair_finger:g} um at L {pair_length:g}, {i_in * 1e6:.2f} uA per side, "
                 f"gm {gm * 1e6:.0f} uS (lambda asks {gm_needed * 1e6:.0f} uS)")
        self.say(f"C_o {c_o * 1e12:.3f} pF ({side:g} um plate), CMFB second pole {second / 2 / math.pi / 1e6:.1f} MHz")

        self.ota = dict(
            pair=(pair_length, pair_count, pair), i_in=i_in, i_branch=i_branch, i_sink=i_sink, gm=gm,
            sink=(sink_length, sink_count, sink, sink_sigma), source=(source_length, source_count, source, source_sigma),
            cascode=(cas_length, ncount, pcount, ncas, pcas), rout=rout, main=(main_count, main),
            aux=(aux_count, aux), sense=(sense_count, sense), x=(x_count, xdiode), pd=(pd_count, pdiode),
            gm_cm=gm_cm, poles=poles, second=second, parasitic=parasitic, c_o=c_o, c_o_side=side,
            tail_node=tail_node, pair_vds=pair_vds, ncas_vds=ncas_vds, pcas_vds=pcas_vds,
        )

    def cascode_diode(self, table, gate_voltage, vsb=0.0):
        """Fingers and current in bias units of a diode that sits at the cascode gate voltage"""
        cascode = self.spec["cascode"]
        density = table.lookup("id_w", cascode["bias_length"], VGS=gate_voltage, VDS=gate_voltage, VSB=vsb,
                               finger_width=cascode["bias_finger_width"])
        current = density * cascode["bias_finger_width"]
        units = max(1, round(current / self.unit))
        return units, current

    def ota_sizes(self):
        spec, o = self.spec, self.ota
        fold, cascode, tail_spec, cmfb, bias = spec["fold"], spec["cascode"], spec["tail"], spec["cmfb"], spec["bias"]
        divisor = bias["replica_divisor"]
        pair_length, pair_count, _ = o["pair"]
        sink_length, sink_count, _, _ = o["sink"]
        source_length, source_count, _, _ = o["source"]
        cas_length, ncount, pcount, ncas, pcas = o["cascode"]
        main_count, _ = o["main"]
        aux_count, _ = o["aux"]
        sense_count, _ = o["sense"]
        x_count, _ = o["x"]
        pd_count, _ = o["pd"]
        pf, ff, cf, tf, bf = (spec["pair"]["finger_width"], fold["finger_width"], cascode["finger_width"],
                              tail_spec["finger_width"], bias["finger_width"])

        # cascode gate diodes: one long finger each, at the current that sets the gate voltage
        vbnc = fold["fold_voltage"] + ncas.vgs
        vbpc = fold["source_drop"] + pcas.vgs
        nc_units, _ = self.cascode_diode(self.n, vbnc)
        pc_units, _ = self.cascode_diode(self.p, vbpc)
        # references in bias units: main tail, source and sink replicas
        tail_units = round(o["i_in"] / divisor / self.unit)
        source_units = round(o["i_branch"] / divisor / self.unit)
        sink_units = round(o["i_sink"] / divisor / self.unit)
        master = bias["master_fingers"]
        self.bias_units = dict(tail=tail_units, source=source_units, sink=sink_units, ncascode=nc_units,
                               pcascode=pc_units, master=master)

        def mos(name, model, d, g, s, b, finger, length, count, group, role):
            return Device(name, model, d, g, s, b, float(finger), float(length), int(count), group, role)

        bl = bias["length"]
        # the sink replica's cascode runs at the density of the branch cascodes
        replica_cascode = max(1, round(ncount * o["i_sink"] / divisor / o["i_branch"]))
        devices = [
            mos("MP1", PMOS, "fm", "inp", "tail", "tail", pf, pair_length, pair_count, "pair", "input, inp"),
            mos("MP2", PMOS, "fp", "inm", "tail", "tail", pf, pair_length, pair_count, "pair", "input, inm"),
            mos("MN1", NMOS, "fp", "vbn", "vss", "vss", ff, sink_length, sink_count, "sink", "sink of the outp branch"),
            mos("MN2", NMOS, "fm", "vbn", "vss", "vss", ff, sink_length, sink_count, "sink", "sink of the outm branch"),
            mos("MNR", NMOS, "xr", "vbn", "vss", "vss", ff, sink_length, sink_count // divisor, "sink",
                "wide-swing sink replica"),
            mos("MC1", NMOS, "outp", "vbnc", "fp", "vss", cf, cas_length, ncount, "ncascode", "NMOS cascode, outp"),
            mos("MC2", NMOS, "outm", "vbnc", "fm", "vss", cf, cas_length, ncount, "ncascode", "NMOS cascode, outm"),
            mos("MCR", NMOS, "vbn", "vbnc", "xr", "vss", cf, cas_length, replica_cascode, "ncascode",
                "cascode of the sink replica"),
            mos("MS1", PMOS, "sp", "vbp", "vddh", "vddh", ff, source_length, source_count, "source", "source of outp"),
            mos("MS2", PMOS, "sm", "vbp", "vddh", "vddh", ff, source_length, source_count, "source", "source of outm"),
            mos("MSR", PMOS, "yr", "vbp", "vddh", "vddh", ff, source_length, source_count // divisor, "source",
                "wide-swing source replica"),
            mos("MQ1", PMOS, "outp", "vbpc", "sp", "vddh", cf, cas_length, pcount, "pcascode", "PMOS cascode, outp"),
            mos("MQ2", PMOS, "outm", "vbpc", "sm", "vddh", cf, cas_length, pcount, "pcascode", "PMOS cascode, outm"),
            mos("MQR", PMOS, "vbp", "vbpc", "yr", "vddh", cf, cas_length, max(1, round(pcount / divisor)), "pcascode",
                "cascode of the source replica"),
            mos("MPT", PMOS, "tail", "vbt", "vddh", "vddh", tf, tail_spec["length"], main_count, "tail", "main tail"),
            mos("MPTR", PMOS, "vbt", "vbt", "vddh", "vddh", tf, tail_spec["length"], main_count // divisor, "tail",
                "tail reference diode"),
            mos("MPTA", PMOS, "ta", "vbt", "vddh", "vddh", tf, tail_spec["length"], main_count // cmfb["aux_ratio"],
                "tail", "tail of the outp sense pair"),
            mos("MPTB", PMOS, "tb", "vbt", "vddh", "vddh", tf, tail_spec["length"], main_count // cmfb["aux_ratio"],
                "tail", "tail of the outm sense pair"),
            mos("MPA", PMOS, "tail", "vcmp", "vddh", "vddh", tf, tail_spec["aux_length"], aux_count, "cmfbp",
                "auxiliary tail, set by the CMFB"),
            mos("MPD", PMOS, "vcmp", "vcmp", "vddh", "vddh", tf, tail_spec["aux_length"], pd_count, "cmfbp",
                "CMFB PMOS diode"),
            mos("MDA1", PMOS, "x", "outp", "ta", "ta", tf, cmfb["sense_length"], sense_count, "sensea", "senses outp"),
            mos("MDA2", PMOS, "y", "vcm", "ta", "ta", tf, cmfb["sense_length"], sense_count, "sensea", "vcm side of outp"),
            mos("MDB1", PMOS, "x", "outm", "tb", "tb", tf, cmfb["sense_length"], sense_count, "senseb", "senses outm"),
            mos("MDB2", PMOS, "y", "vcm", "tb", "tb", tf, cmfb["sense_length"], sense_count, "senseb", "vcm side of outm"),
            mos("MX", NMOS, "x", "x", "vss", "vss", tf, cmfb["diode_length"], x_count, "cmfbn", "X diode"),
            mos("MY", NMOS, "y", "y", "vss", "vss", tf, cmfb["diode_length"], x_count, "cmfbn", "Y diode"),
            mos("MXM", NMOS, "vcmp", "x", "vss", "vss", tf, cmfb["diode_length"], x_count, "cmfbn", "X mirror"),
            mos("MNB", NMOS, "ibias", "ibias", "vss", "vss", bf, bl, master, "biasn", "bias diode on ibias"),
            mos("MNBT", NMOS, "vbt", "ibias", "vss", "vss", bf, bl, tail_units, "biasn", "feeds the tail reference"),
            mos("MNBP", NMOS, "vbp", "ibias", "vss", "vss", bf, bl, source_units, "biasn", "feeds the source replica"),
            mos("MNBC", NMOS, "vbpc", "ibias", "vss", "vss", bf, bl, pc_units, "biasn", "feeds the PMOS cascode diode"),
            mos("MNBM", NMOS, "pb", "ibias", "vss", "vss", bf, bl, master, "biasn", "feeds the PMOS bias diode"),
            mos("MPB", PMOS, "pb", "pb", "vddh", "vddh", bf, bl, master, "biasp", "PMOS bias diode"),
            mos("MPBN", PMOS, "vbn", "pb", "vddh", "vddh", bf, bl, sink_units, "biasp", "feeds the sink replica"),
            mos("MPBC", PMOS, "vbnc", "pb", "vddh", "vddh", bf, bl, nc_units, "biasp", "feeds the NMOS cascode diode"),
            mos("MBN", NMOS, "vbnc", "vbnc", "vss", "vss", cascode["bias_finger_width"], cascode["bias_length"], 1,
                "cascbias", "NMOS cascode gate diode"),
            mos("MBP", PMOS, "vbpc", "vbpc", "vddh", "vddh", cascode["bias_finger_width"], cascode["bias_length"], 1,
                "cascbias", "PMOS cascode gate diode"),
        ]
        side = o["c_o_side"]
        capacitors = [
            Capacitor("CO1", MIM, "outp", "vss", side, side, 1, "co", "C_o of outp"),
            Capacitor("CO2", MIM, "outm", "vss", side, side, 1, "co", "C_o of outm"),
        ]
        self.vbnc, self.vbpc = vbnc, vbpc
        return Sizes("ota", list(OTA_PORTS), devices, {}, capacitors)

    # hold path, buffers, switches, level shifters and bias of calamp
    def switch_conductance(self, table, width, finger, level, vddh):
        length = self.spec["switch"]["length"]
        return table.lookup("gds_w", length, VGS=vddh - level, VDS=0.05, VSB=level, finger_width=finger) * width

    def calamp_sizes(self):
        """calamp and the cells that it places besides the OTA: T-switch, hold buffer, level shifter"""
        spec, o = self.spec, self.ota
        switch, buffer, logic, bias, hold = spec["switch"], spec["buffer"], spec["logic"], spec["bias"], spec["hold"]
        output_cm = spec["ota"]["output_cm"]
        sl = switch["length"]

        # reset switches and the hold short carry the OTA's output current within the error at the slow corner
        slow = self.corners[spec["supply"]["headroom_corner"]]
        nslow = load_table(NMOS, slow.name, self.lut_dir)
        rf = switch["reset_finger_width"]
        conductance = self.switch_conductance(nslow, rf, rf, output_cm, slow.supplies["vddh"])
        needed = o["i_in"] / (switch["reset_error_mv"] * 1e-3)
        reset_count = fingers_for(needed / conductance * rf, rf)
        self.say(f"reset switches and hold short: {reset_count} x {rf:g} um at L {sl:g}")

        # buffer tail from the PMOS bias diode, in whole fingers of the bias device
        bf, bl = bias["finger_width"], bias["length"]
        tail_count = round(buffer["tail_ua"] / bias["current_ua"] * bias["master_fingers"])
        master = bias["master_fingers"]

        def mos(name, model, d, g, s, b, finger, length, count, group, role):
            return Device(name, model, d, g, s, b, float(finger), float(length), int(count), group, role)

        # T-switch: in is the OTA output, out the buffer output that the middle node is tied to
        tswitch = Sizes("tswitch", ["vss", "cal", "calb", "in", "hold", "out"], [
            mos("MS1", NMOS, "in", "cal", "mid", "vss", switch["outer_finger_width"], sl, switch["outer_fingers"],
                "tswitch", "outer switch"),
            mos("MS2", NMOS, "hold", "cal", "mid", "vss", switch["inner_finger_width"], sl, switch["inner_fingers"],
                "tswitch", "inner switch, hold node on its middle drain"),
            mos("MS3", NMOS, "mid", "calb", "out", "vss", switch["tie_finger_width"], sl, switch["tie_fingers"],
                "tswitch", "ties the middle node to the buffer output"),
        ])

        # hold buffer: PMOS pair in its own well on the tail node, in is the + input
        decap_side = mim_side(buffer["decap_pf"])
        holdbuffer = Sizes("holdbuffer", ["vddh", "vss", "pbias", "in", "out"], [
            mos("MBA", PMOS, "bd", "in", "bt", "bt", buffer["pair_finger_width"], buffer["pair_length"],
                buffer["pair_fingers"], "pair", "input, + side"),
            mos("MBB", PMOS, "out", "out", "bt", "bt", buffer["pair_finger_width"], buffer["pair_length"],
                buffer["pair_fingers"], "pair", "input, fed back"),
            mos("MBN", NMOS, "bd", "bd", "vss", "vss", buffer["mirror_finger_width"], buffer["mirror_length"],
                buffer["mirror_fingers"], "mirror", "mirror diode"),
            mos("MBO", NMOS, "out", "bd", "vss", "vss", buffer["mirror_finger_width"], buffer["mirror_length"],
                buffer["mirror_fingers"], "mirror", "mirror output"),
            mos("MBT", PMOS, "bt", "pbias", "vddh", "vddh", bf, bl, tail_count, "", "tail"),
        ], {}, [Capacitor("CD", MIM, "out", "vss", decap_side, decap_side, 1, "", "output decoupling")])

        # level shifter of a VDD input to VDDH: out follows in, outb is its complement
        tl, tn, tp = logic["thin_length"], logic["thin_nfet_width"], logic["thin_pfet_width"]
        hl, hn, hp = logic["thick_length"], logic["nfet_width"], logic["pfet_width"]
        levelshift = Sizes("levelshift", ["vdd", "vddh", "vss", "in", "out", "outb"], [
            mos("MNI", THIN_NMOS, "inb", "in", "vss", "vss", tn, tl, 1, "", "inverts the input at VDD"),
            mos("MPI", THIN_PMOS, "inb", "in", "vdd", "vdd", tp, tl, 1, "", "inverts the input at VDD"),
            mos("MNL", NMOS, "outb", "in", "vss", "vss", logic["pull_down_width"], hl, 1, "", "pull-down"),
            mos("MNM", NMOS, "out", "inb", "vss", "vss", logic["pull_down_width"], hl, 1, "", "pull-down"),
            mos("MPL", PMOS, "outb", "out", "vddh", "vddh", logic["pull_up_width"], logic["pull_up_length"], 1, "",
                "cross-coupled load"),
            mos("MPM", PMOS, "out", "outb", "vddh", "vddh", logic["pull_up_width"], logic["pull_up_length"], 1, "",
                "cross-coupled load"),
        ])

        devices = [
            mos("MNB0", NMOS, "ibias", "ibias", "vss", "vss", bf, bl, master, "bias", "bias diode on ibias"),
            mos("MNC0", NMOS, "pbias", "ibias", "vss", "vss", bf, bl, master, "bias", "feeds the PMOS bias diode"),
            mos("MPB0", PMOS, "pbias", "pbias", "vddh", "vddh", bf, bl, master, "bias", "PMOS bias diode"),
            mos("MPC0", PMOS, "otabias", "pbias", "vddh", "vddh", bf, bl, master, "bias", "bias current of the OTA"),
            mos("MRP", NMOS, "otap", "rst", "vcm", "vss", rf, sl, reset_count, "reset",
                "ties otap to vcm during cal_rst"),
            mos("MRM", NMOS, "otam", "rst", "vcm", "vss", rf, sl, reset_count, "reset",
                "ties otam to vcm during cal_rst"),
            mos("MSH", NMOS, "otap", "hlds", "otam", "vss", rf, sl, reset_count, "reset",
                "shorts the OTA outputs while cal_en is low"),
        ]

        def inverter(name, source, out):
            return [mos(f"MN{name}", NMOS, out, source, "vss", "vss", hn, hl, 1, "logic", f"inverter to {out}"),
                    mos(f"MP{name}", PMOS, out, source, "vddh", "vddh", hp, hl, 1, "logic", f"inverter to {out}")]

        devices += [
            mos("MNO1", NMOS, "calx", "enh", "vss", "vss", hn, hl, 1, "logic", "NOR of cal_en and cal_rst"),
            mos("MNO2", NMOS, "calx", "rsh", "vss", "vss", hn, hl, 1, "logic", "NOR of cal_en and cal_rst"),
            mos("MPO1", PMOS, "norm", "enh", "vddh", "vddh", 2 * hp, hl, 1, "logic", "NOR of cal_en and cal_rst"),
            mos("MPO2", PMOS, "calx", "rsh", "norm", "vddh", 2 * hp, hl, 1, "logic", "NOR of cal_en and cal_rst"),
        ]
        # the tie gate follows the switch gate through one more inverter, so the
        # switches open before the tie closes
        devices += inverter("CAL", "calx", "cal") + inverter("CLB", "cal", "calb")
        devices += inverter("HL1", "enhb", "hldx") + inverter("HL2", "hldx", "hlds")
        devices += inverter("RT1", "rsh", "rstx") + inverter("RT2", "rstx", "rst")

        hold_side = self.hold_plate()
        capacitors = [Capacitor(f"CH{side.upper()}", MIM, f"hold{side}", "vss", hold_side, hold_side, hold["plates"],
                                "hold", f"hold capacitor of ctrl{side}") for side in ("p", "m")]
        pins = dict(vddh="vddh", vss="vss", ibias="otabias", vcm="vcm", inp="inp", inm="inm", outp="otap", outm="otam")
        instances = [Instance("XOTA", "ota", pins, "calibration OTA")]
        for side in ("p", "m"):
            instances += [
                Instance(f"XTS{side.upper()}", "tswitch",
                         dict(vss="vss", cal="cal", calb="calb", hold=f"hold{side}", out=f"ctrl{side}",
                              **{"in": f"ota{side}"}), f"T-switch of ctrl{side}"),
                Instance(f"XBUF{side.upper()}", "holdbuffer",
                         dict(vddh="vddh", vss="vss", pbias="pbias", out=f"ctrl{side}", **{"in": f"hold{side}"}),
                         f"hold buffer of ctrl{side}"),
            ]
        for name, pin, out in (("XLSEN", "cal_en", "en"), ("XLSRS", "cal_rst", "rs")):
            instances.append(Instance(name, "levelshift",
                                      dict(vdd="vdd", vddh="vddh", vss="vss", out=f"{out}h", outb=f"{out}hb",
                                           **{"in": pin}), f"{pin} to VDDH"))
        self.reset_count = reset_count
        self.buffer_tail_count = tail_count
        calamp = Sizes("calamp", list(spec["cell"]["ports"]), devices, {}, capacitors, instances)
        return [tswitch, holdbuffer, levelshift, calamp]

    def hold_plate(self):
        hold = self.spec["hold"]
        return mim_side(hold["capacitor_pf"] / hold["plates"])

    # predictions
    def ota_loops(self, corner_name):
        """Differential and CMFB loop gains of the OTA at a corner, from its tables at the sized currents"""
        spec, o = self.spec, self.ota
        vddh = self.corners[corner_name].supplies["vddh"]
        n = load_table(NMOS, corner_name, self.lut_dir)
        p = load_table(PMOS, corner_name, self.lut_dir)
        fold, cascode = spec["fold"], spec["cascode"]
        pair_length, pair_count, _ = o["pair"]
        sink_length, sink_count, _, _ = o["sink"]
        source_length, source_count, _, _ = o["source"]
        cas_length, ncount, pcount, _, _ = o["cascode"]
        pf, ff, cf = spec["pair"]["finger_width"], fold["finger_width"], cascode["finger_width"]
        pair_vds = spec["ota"]["input_cm"] + 1.0 - fold["fold_voltage"]
        pcas_vds = vddh - fold["source_drop"] - spec["ota"]["output_cm"]
        pair = operating_point(p, pair_length, o["i_in"], pair_count * pf, pair_vds, 0.0, pf)
        sink = operating_point(n, sink_length, o["i_sink"], sink_count * ff, fold["fold_voltage"], 0.0, ff)
        source = operating_point(p, source_length, o["i_branch"], source_count * ff, fold["source_drop"], 0.0, ff)
        ncas = operating_point(n, cas_length, o["i_branch"], ncount * cf, o["ncas_vds"], fold["fold_voltage"], cf)
        pcas = operating_point(p, cas_length, o["i_branch"], pcount * cf, pcas_vds, fold["source_drop"], cf)
        r_down = (ncas.gm + ncas.gmbs) / ncas.gds / (sink.gds + pair.gds)
        r_up = (pcas.gm + pcas.gmbs) / pcas.gds / source.gds
        rout = 1 / (1 / r_down + 1 / r_up)

        # load: C_o and drains, then the closed T-switch into the hold capacitor
        switch = spec["switch"]
        level = spec["ota"]["output_cm"]
        r_switch = (1 / self.switch_conductance(n, switch["outer_finger_width"] * switch["outer_fingers"],
                                                switch["outer_finger_width"], level, vddh)
                    + 1 / self.switch_conductance(n, switch["inner_finger_width"] * switch["inner_fingers"],
                                                  switch["inner_finger_width"], level, vddh))
        s = 2j * math.pi * FREQUENCIES
        c_out = o["c_o"] + o["parasitic"]
        hold = spec["hold"]["capacitor_pf"] * 1e-12
        fold_pole = (ncas.gm + ncas.gmbs) / (pair.cdd + sink.cdd + ncas.cgs)
        open_load = 1 / rout + s * c_out
        closed_load = open_load + 1 / (r_switch + 1 / (s * hold))
        differential = pair.gm / closed_load / (1 + s / fold_pole)
        ugbw, pm = loop_margin(differential, FREQUENCIES)

        # CMFB: sense gm per side and its poles, the same in both states
        poles = o["poles"]
        cmfb_poles = (1 + s / poles["tail node"]) * (1 + s / poles["X diode"]) * (1 + s / poles["PMOS diode"])
        cmfb = {}
        for state, load in (("closed", closed_load), ("open", open_load)):
            cmfb[state] = loop_margin(o["gm_cm"] / load / cmfb_poles / (1 + s / fold_pole), FREQUENCIES)
        return dict(gain_db=db(pair.gm * rout), pm=pm, ugbw=ugbw, cmfb=cmfb, gm=pair.gm, r_switch=r_switch)

    def buffer_margin(self, load_pf):
        spec = self.spec
        buffer = spec["buffer"]
        n, p = self.n, self.p
        current = buffer["tail_ua"] * 1e-6 / 2
        level = spec["ota"]["output_cm"]
        pw = buffer["pair_finger_width"] * buffer["pair_fingers"]
        mw = buffer["mirror_finger_width"] * buffer["mirror_fingers"]
        mirror = operating_point(n, buffer["mirror_length"], current, mw, 1.0, 0.0, buffer["mirror_finger_width"])
        mirror = operating_point(n, buffer["mirror_length"], current, mw, mirror.vgs, 0.0, buffer["mirror_finger_width"])
        pair_vds = 1.0
        for _ in range(3):
            pair = operating_point(p, buffer["pair_length"], current, pw, pair_vds, 0.0, buffer["pair_finger_width"])
            pair_vds = max(level + pair.vgs - mirror.vgs, 0.1)
        out = operating_point(n, buffer["mirror_length"], current, mw, level, 0.0, buffer["mirror_finger_width"])
        s = 2j * math.pi * FREQUENCIES
        c_load = (buffer["decap_pf"] + load_pf) * 1e-12 + pair.cdd + out.cdd + pair.cgs / 2
        c_mirror = 2 * mirror.cgg + pair.cdd
        pole = mirror.gm / c_mirror
        loop = pair.gm / (pair.gds + out.gds + s * c_load) * (1 + 1 / (1 + s / pole)) / 2
        return loop_margin(loop, FREQUENCIES) + (db(pair.gm / (pair.gds + out.gds)),)

    def leakage_deck(self, corner):
        """Hold-node junction of the inner switch at each held level, at one corner"""
        spec = self.spec
        switch = spec["switch"]
        width = switch["inner_finger_width"] * switch["inner_fingers"]
        count = switch["inner_fingers"]
        kit = kits.Kit()
        lines = [
            f"* bados size calamp: hold-node leakage at {corner.name}",
            f'.lib "{kit.library}" {corner.process}',
            f".temp {corner.temp}",
            ".options gmin=1e-15 abstol=1e-15",
            "vhold hold 0 0.9",
            "vmid mid 0 0.9",
            # geometry as the kit's xschem symbol writes it, the drain on the shared middle diffusions
            f"xs2 hold 0 mid 0 {kits.MODEL_PREFIX}{NMOS} w={width:g} l={switch['length']:g} nf={count} "
            f"ad={int((count + 1) / 2) * width / count * 0.29:.6g} pd={2 * int((count + 1) / 2) * (width / count + 0.29):.6g} "
            f"as={int((count + 2) / 2) * width / count * 0.29:.6g} ps={2 * int((count + 2) / 2) * (width / count + 0.29):.6g}",
            ".control",
            "set num_threads=1",
        ]
        for level in spec["hold"]["levels"]:
            lines += [f"alter vhold dc={level:g}", f"alter vmid dc={level:g}", "op",
                      f"print -i(vhold)"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def droop_mv(self, run_dir):
        spec = self.spec
        corner = self.corners[spec["supply"]["headroom_corner"]]
        lines = spice.run_deck(self.leakage_deck(corner), run_dir, "calamp leakage")
        currents = []
        for line in lines:
            words = line.replace("=", " ").split()
            if len(words) == 2 and words[0].lower() in ("-i(vhold)", "-vhold#branch"):
                currents.append(float(words[1]))
        if len(currents) != len(spec["hold"]["levels"]):
            raise BadosError(f"calamp leakage run printed {len(currents)} currents for "
                             f"{len(spec['hold']['levels'])} levels (log {Path(run_dir) / 'ngspice.log'})")
        hold = mim_pf(self.hold_plate(), spec["hold"]["plates"]) * 1e-12
        worst = max(abs(value) for value in currents)
        return worst * spec["hold"]["window_us"] * 1e-6 / hold * 1e3, worst

    def predictions(self, run_dir):
        spec, o = self.spec, self.ota
        prediction = {}
        tt = self.ota_loops(self.corner)
        prediction["dc_gain_db"] = tt["gain_db"]
        prediction["pm_deg"] = tt["pm"]
        prediction["ugbw_mhz"] = tt["ugbw"] / 1e6
        prediction["cmfb_pm_closed_deg"] = tt["cmfb"]["closed"][1]
        prediction["cmfb_pm_open_deg"] = tt["cmfb"]["open"][1]
        prediction["cmfb_crossover_open_mhz"] = tt["cmfb"]["open"][0] / 1e6
        prediction["cmfb_second_pole_mhz"] = o["second"] / 2 / math.pi / 1e6
        worst = {}
        for name in self.corners:
            here = self.ota_loops(name)
            for key, value in (("dc_gain_db", here["gain_db"]), ("pm_deg", here["pm"]),
                               ("cmfb_pm_closed_deg", here["cmfb"]["closed"][1]),
                               ("cmfb_pm_open_deg", here["cmfb"]["open"][1])):
                worst[key] = min(worst.get(key, value), value)
        for key, value in worst.items():
            prediction[f"least_{key}"] = value

        pair_length, pair_count, pair = o["pair"]
        pair_sigma = pair_sigma_mv(self.pgrid, pair_count * spec["pair"]["finger_width"], pair_length)
        sink_sigma, source_sigma = o["sink"][3], o["source"][3]
        whole = math.sqrt(pair_sigma ** 2 + sink_sigma ** 2 + source_sigma ** 2)
        prediction.update(offset_pair_sigma_mv=pair_sigma, offset_sink_sigma_mv=sink_sigma,
                          offset_source_sigma_mv=source_sigma, offset_sigma_mv=whole, offset_3sigma_mv=3 * whole)
        if 3 * whole > spec["offset"]["total_3sigma_mv"]:
            raise BadosError(f"the sized OTA offset is {3 * whole:.3f} mV at 3 sigma, over "
                             f"{spec['offset']['total_3sigma_mv']:g} mV")

        buffer = spec["buffer"]
        for name, load in (("least", buffer["load_min_pf"]), ("largest", buffer["load_max_pf"])):
            ugbw, pm, gain = self.buffer_margin(load)
            prediction[f"buffer_pm_{name}_load_deg"] = pm
            prediction[f"buffer_ugbw_{name}_load_mhz"] = ugbw / 1e6
        prediction["buffer_dc_gain_db"] = gain
        least = min(prediction["buffer_pm_least_load_deg"], prediction["buffer_pm_largest_load_deg"])
        if least < buffer["phase_margin_deg"]:
            raise BadosError(f"the hold buffer keeps {least:.1f} degrees of margin between "
                             f"{buffer['load_min_pf']:g} and {buffer['load_max_pf']:g} pF of load, "
                             f"under {buffer['phase_margin_deg']:g}")

        droop, leakage = self.droop_mv(run_dir)
        prediction["droop_mv"] = droop
        prediction["hold_leakage_pa"] = leakage * 1e12
        if droop > spec["hold"]["droop_target_mv"]:
            raise BadosError(f"the hold node leaks {leakage * 1e12:.1f} pA, {droop:.3f} mV over the window, "
                             f"over the {spec['hold']['droop_target_mv']:g} mV target")

        hold = mim_pf(self.hold_plate(), spec["hold"]["plates"]) * 1e-12
        lam = o["gm"] * self.loop_factor() / (hold + o["c_o"] + o["parasitic"])
        loop = spec["loop"]
        prediction.update(
            gm_us=o["gm"] * 1e6, pair_current_ua=o["i_in"] * 1e6, c_o_pf=o["c_o"] * 1e12, hold_pf=hold * 1e12,
            lambda_min_slope=lam, lambda_max_slope=lam * loop["k_vcdl_max_ps_per_v"] / loop["k_vcdl_min_ps_per_v"],
            pair_gate_pf=pair.cgg * 1e12, switch_ohm=tt["r_switch"],
            ota_supply_ua=(4 * o["i_in"] + 2 * o["i_in"] / 2 + o["i_in"] / 2) * 1e6
            + sum(self.bias_units[key] for key in ("tail", "source", "sink", "ncascode", "pcascode")) * self.unit * 1e6
            + 2 * spec["bias"]["current_ua"],
        )
        return prediction


def size(spec, lut_dir, pelgrom_path):
    """Sizes of the OTA, the other subcells and calamp, with calamp's predictions"""
    sizer = Sizer(spec, lut_dir, pelgrom_path)
    sizer.size_ota()
    ota = sizer.ota_sizes()
    cells = sizer.calamp_sizes()
    cells[-1].prediction = sizer.predictions(Path(lut_dir) / "run" / "calamp_leakage")
    return [ota] + cells
