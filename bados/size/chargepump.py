"""Charge pump sizing"""

import math
from dataclasses import dataclass

from bados.errors import BadosError
from bados.lut import load_table
from bados.pelgrom import read_coefficients
from bados.sizes import Device, Sizes


@dataclass
class Mirror:
    """One matched mirror device choice and its operating point"""

    model: str
    fingers: int
    finger_width: float
    length: float
    vgs: float
    vds: float
    vdsat: float
    gm_id: float
    gds: float
    sigma: float

    @property
    def area(self):
        return self.fingers * self.finger_width * self.length


def read_pelgrom(path, model):
    """Pair coefficients A_VT in V um and A_beta as a fraction um"""
    entry = read_coefficients(path, model)
    try:
        a_vt, a_beta = float(entry["a_vt_mv_um"]) * 1e-3, float(entry["a_beta_pct_um"]) * 1e-2
    except (TypeError, ValueError):
        raise BadosError(f"mismatch coefficients {path}: {model} has no numeric A_VT or A_beta") from None
    if not (math.isfinite(a_vt) and a_vt > 0 and math.isfinite(a_beta)):
        raise BadosError(f"mismatch coefficients {path}: {model} has A_VT {a_vt} and A_beta {a_beta}")
    # a fit through the origin can leave a small negative A_beta where the kit varies VT only
    return a_vt, max(a_beta, 0.0)


def current_sigma(gm_id, area, a_vt, a_beta):
    """Relative current sigma of one device; the coefficients are pair values, hence sqrt 2"""
    return math.hypot(gm_id * a_vt, a_beta) / math.sqrt(2.0 * area)


def mirror_point(table, fingers, finger_width, length, current, margin, pelgrom):
    """Bias of a mirror device carrying current, with VDS set VDSAT + margin"""
    id_w = current / (fingers * finger_width)
    vds = 0.4
    for _ in range(3):
        vgs = table.vgs_for("id_w", id_w, length, vds, 0.0, finger_width)
        vdsat = table.lookup("vdsat", length, VGS=vgs, VDS=vds, finger_width=finger_width)
        vds = vdsat + margin
    vgs = table.vgs_for("id_w", id_w, length, vds, 0.0, finger_width)
    gm_id = table.lookup("gm_id", length, VGS=vgs, VDS=vds, finger_width=finger_width)
    gds = table.lookup("gds_w", length, VGS=vgs, VDS=vds, finger_width=finger_width) * fingers * finger_width
    sigma = current_sigma(gm_id, fingers * finger_width * length, *pelgrom)
    return Mirror(table.device, fingers, finger_width, length, vgs, vds, vdsat, gm_id, gds, sigma)


def try_mirror(*args):
    """A mirror choice, or None where the device cannot carry the current within the supply"""
    try:
        return mirror_point(*args)
    except BadosError:
        return None


def choose_mirrors(ntable, ptable, spec, pelgrom_n, pelgrom_p):
    """Smallest matched gate area that meets the mismatch target: offset first"""
    pump, mirror = spec["pump"], spec["mirror"]
    current = pump["current_ua"] * 1e-6
    ratio = reference_ratio(spec)
    target = pump["mismatch_3sigma_pct"] / 100.0 / 3.0
    width = mirror["finger_width"]

    nmos_options, pmos_options = [], []
    nfingers = mirror["max_nmos_fingers"]
    for length in ntable.axes["length"]:
        if length < mirror["min_length"]:
            continue
        point = try_mirror(ntable, nfingers, width, length, current, mirror["vds_margin"], pelgrom_n)
        if point and point.vdsat <= mirror["max_vdsat"]:
            nmos_options.append(point)
    for pfingers in range(ratio, mirror["max_pmos_fingers"] + 1, ratio):
        for length in ptable.axes["length"]:
            if length < mirror["min_length"]:
                continue
            point = try_mirror(ptable, pfingers, width, length, current, mirror["vds_margin"], pelgrom_p)
            if point and point.vdsat <= mirror["max_vdsat"]:
                pmos_options.append(point)
    if not nmos_options or not pmos_options:
        raise BadosError("no mirror length keeps VDSAT under the limit; lower the pump current or raise max_vdsat")

    best = None
    for nmos in nmos_options:
        for pmos in pmos_options:
            # the output and reference devices of each side are alike; PMOS copy and
            # NMOS reference carry the full current, so four devices add their variance
            sigma = math.sqrt(2.0 * nmos.sigma**2 + 2.0 * pmos.sigma**2)
            area = 3 * nmos.area + 3 * pmos.area
            if sigma <= target and (best is None or area < best[0]):
                best = (area, nmos, pmos, sigma)
    if best is None:
        smallest = min(
            math.sqrt(2.0 * n.sigma**2 + 2.0 * p.sigma**2) for n in nmos_options for p in pmos_options
        )
        raise BadosError(
            f"no mirror size meets {pump['mismatch_3sigma_pct']} % at 3 sigma; the best reaches "
            f"{300.0 * smallest:.3f} %"
        )
    return best[1], best[2], best[3]


def reference_ratio(spec):
    ratio = spec["pump"]["current_ua"] / spec["pump"]["reference_ua"]
    if abs(ratio - round(ratio)) > 1e-9 or round(ratio) < 1:
        raise BadosError("the pump current must be a whole multiple of the reference current")
    return int(round(ratio))


def round_up(value, multiple):
    return int(math.ceil(value / multiple - 1e-9)) * multiple


def size_cascode(table, gm_id, finger_width, vsb, vds, current, multiple, lengths, mirror, drift, swing):
    """Shortest cascode that holds the current within drift over the hold range"""
    for length in lengths:
        id_w = table.lookup("id_w", length, VDS=vds, VSB=vsb, finger_width=finger_width, gm_id=gm_id)
        fingers = round_up(current / id_w / finger_width, multiple)
        id_w = current / (fingers * finger_width)
        vgs = table.vgs_for("id_w", id_w, length, vds, vsb, finger_width)
        width = fingers * finger_width
        gm = table.lookup("gm_w", length, VGS=vgs, VDS=vds, VSB=vsb, finger_width=finger_width) * width
        gmbs = table.lookup("gmbs_w", length, VGS=vgs, VDS=vds, VSB=vsb, finger_width=finger_width) * width
        gds = table.lookup("gds_w", length, VGS=vgs, VDS=vds, VSB=vsb, finger_width=finger_width) * width
        vdsat = table.lookup("vdsat", length, VGS=vgs, VDS=vds, VSB=vsb, finger_width=finger_width)
        output_resistance = (1.0 + (gm + gmbs) / mirror.gds) / gds + 1.0 / mirror.gds
        change = 100.0 * 2.0 * swing / (output_resistance * current)
        if change <= drift:
            return {"length": length, "fingers": fingers, "vgs": vgs, "vdsat": vdsat,
                    "rout": output_resistance, "drift_pct": change}
    raise BadosError(f"no cascode length up to {lengths[-1]} um holds the pump current within {drift} %")


def size_switch(table, finger_width, length, vgs, vsb, drop, current, multiple):
    id_w = table.lookup("id_w", length, VGS=vgs, VDS=drop, VSB=vsb, finger_width=finger_width)
    return round_up(current / id_w / finger_width, multiple)


def diode_length(table, finger_width, vgs, current, lengths):
    """Length of a one-finger diode that carries current at vgs"""
    low, high = math.log(lengths[0]), math.log(lengths[-1])

    def excess(log_length):
        length = math.exp(log_length)
        return table.lookup("id_w", length, VGS=vgs, VDS=vgs, finger_width=finger_width) * finger_width - current

    if excess(low) < 0 or excess(high) > 0:
        raise BadosError(f"no {table.device} diode of {finger_width} um carries {current * 1e6:.1f} uA at {vgs:.3f} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return round(round(math.exp(0.5 * (low + high)) / 0.05) * 0.05, 3)


def inverter_fingers(ntable, ptable, spec, vdd):
    """PMOS fingers that bring the self-biased inverter nearest to vdd/2"""
    vcm = spec["vcm"]
    width, length = vcm["finger_width"], vcm["length"]
    best = None
    for fingers in range(1, vcm["max_pmos_fingers"] + 1):
        low, high = 0.3, vdd - 0.3
        for _ in range(50):
            middle = 0.5 * (low + high)
            sink = ntable.lookup("id_w", length, VGS=middle, VDS=middle, finger_width=width) * vcm["nmos_fingers"]
            source = ptable.lookup("id_w", length, VGS=vdd - middle, VDS=vdd - middle, finger_width=width) * fingers
            if sink > source:
                high = middle
            else:
                low = middle
        if best is None or abs(middle - vdd / 2) < abs(best[1] - vdd / 2):
            best = (fingers, middle)
    return best


def size(spec, lut_dir, pelgrom_path):
    supply, pump, mirror = spec["supply"], spec["pump"], spec["mirror"]
    switch, cascode, bias, clamp = spec["switch"], spec["cascode"], spec["bias"], spec["clamp"]
    vdd, corner = supply["vdd"], supply["corner"]
    nmodel, pmodel = mirror["nmos"], mirror["pmos"]
    ntable = load_table(nmodel, corner, lut_dir)
    ptable = load_table(pmodel, corner, lut_dir)
    pelgrom_n, pelgrom_p = read_pelgrom(pelgrom_path, nmodel), read_pelgrom(pelgrom_path, pmodel)
    current, reference = pump["current_ua"] * 1e-6, pump["reference_ua"] * 1e-6
    bias_current = bias["current_ua"] * 1e-6
    ratio = reference_ratio(spec)

    # mirrors first, from the mismatch target
    nmirror, pmirror, _ = choose_mirrors(ntable, ptable, spec, pelgrom_n, pelgrom_p)
    n_out, p_out = nmirror.fingers, pmirror.fingers
    p_ref = p_out // ratio
    n_bias = n_out * bias_current / current
    p_bias = p_out * bias_current / current
    if abs(n_bias - round(n_bias)) > 1e-9 or abs(p_bias - round(p_bias)) > 1e-9 or min(n_bias, p_bias) < 1:
        raise BadosError("the bias current must be a whole number of mirror fingers")
    n_bias, p_bias = int(round(n_bias)), int(round(p_bias))

    # switches, each dropping at most the given voltage at the pump current
    nswitch = size_switch(ntable, switch["nmos_finger_width"], switch["length"], vdd - nmirror.vds,
                          nmirror.vds, switch["drop"], current, 1)
    pswitch = size_switch(ptable, switch["pmos_finger_width"], switch["length"], vdd - pmirror.vds,
                          pmirror.vds, switch["drop"], current, ratio)
    n_node = nmirror.vds + switch["drop"]
    p_node = pmirror.vds + switch["drop"]

    # cascodes from the output resistance that the hold range needs
    swing, drift = pump["hold_swing"], pump["drift_pct"]
    ncascode = size_cascode(ntable, cascode["nmos_gm_id"], cascode["nmos_finger_width"], n_node,
                            vdd / 2 - n_node, current, 1, cascode["lengths"], nmirror, drift, swing)
    pcascode = size_cascode(ptable, cascode["pmos_gm_id"], cascode["pmos_finger_width"], p_node,
                            vdd / 2 - p_node, current, ratio, cascode["lengths"], pmirror, drift, swing)

    # cascode gate biases from one-finger diodes
    vbnc = n_node + ncascode["vgs"]
    vsg_bpc = p_node + pcascode["vgs"]
    lengths = ntable.axes["length"]
    ncb_length = diode_length(ntable, bias["finger_width"], vbnc, bias_current, lengths)
    pcb_length = diode_length(ptable, bias["finger_width"], vsg_bpc, bias_current, ptable.axes["length"])

    # vcm from a self-biased inverter
    inverter_pmos, vcm = inverter_fingers(ntable, ptable, spec, vdd)

    N, P = nmodel, pmodel
    mw, nsw, psw = mirror["finger_width"], switch["nmos_finger_width"], switch["pmos_finger_width"]
    ncw, pcw = cascode["nmos_finger_width"], cascode["pmos_finger_width"]
    nl, pl, cl = nmirror.length, pmirror.length, clamp["length"]
    ncl, pcl = ncascode["length"], pcascode["length"]
    nc, pc = ncascode["fingers"], pcascode["fingers"]
    vcm_spec = spec["vcm"]
    devices = [
        # PMOS mirror group, gates on the ibias pin
        Device("MPREF", P, "par", "ibias", "vdd", "vdd", mw, pl, p_ref, "pmirror", "reference diode on the ibias pin"),
        Device("MPCOPY", P, "pac", "ibias", "vdd", "vdd", mw, pl, p_out, "pmirror", "copy that feeds the NMOS reference"),
        Device("MPOUTP", P, "pap", "ibias", "vdd", "vdd", mw, pl, p_out, "pmirror", "UP source into outp"),
        Device("MPOUTM", P, "pam", "ibias", "vdd", "vdd", mw, pl, p_out, "pmirror", "DN source into outm"),
        Device("MPBIAS", P, "vbnc", "ibias", "vdd", "vdd", mw, pl, p_bias, "pmirror", "current of the NMOS cascode bias"),
        Device("MPSWR", P, "pxr", "vss", "par", "vdd", psw, switch["length"], pswitch // ratio, "pswitch",
               "reference replica of the UP and DN switches, always on"),
        Device("MPSWC", P, "pxc", "vss", "pac", "vdd", psw, switch["length"], pswitch, "pswitch",
               "copy replica of the switches, always on"),
        Device("MPSWP", P, "pxp", "upb", "pap", "vdd", psw, switch["length"], pswitch, "pswitch", "UP switch of the outp source"),
        Device("MPSWM", P, "pxm", "dnb", "pam", "vdd", psw, switch["length"], pswitch, "pswitch", "DN switch of the outm source"),
        Device("MPCASR", P, "ibias", "vbpc", "pxr", "vdd", pcw, pcl, pc // ratio, "pcascode", "reference cascode"),
        Device("MPCASC", P, "vbn", "vbpc", "pxc", "vdd", pcw, pcl, pc, "pcascode", "copy cascode"),
        Device("MPCASP", P, "outp", "vbpc", "pxp", "vdd", pcw, pcl, pc, "pcascode", "outp source cascode"),
        Device("MPCASM", P, "outm", "vbpc", "pxm", "vdd", pcw, pcl, pc, "pcascode", "outm source cascode"),
        # NMOS mirror group, fed by MPCOPY
        Device("MNREF", N, "nar", "vbn", "vss", "vss", mw, nl, n_out, "nmirror", "reference diode fed by MPCOPY"),
        Device("MNOUTP", N, "nap", "vbn", "vss", "vss", mw, nl, n_out, "nmirror", "DN sink from outp"),
        Device("MNOUTM", N, "nam", "vbn", "vss", "vss", mw, nl, n_out, "nmirror", "UP sink from outm"),
        Device("MNBIAS", N, "vbpc", "vbn", "vss", "vss", mw, nl, n_bias, "nmirror", "current of the PMOS cascode bias"),
        Device("MNSWR", N, "nxr", "vdd", "nar", "vss", nsw, switch["length"], nswitch, "nswitch",
               "reference replica of the UP and DN switches, always on"),
        Device("MNSWP", N, "nxp", "dn", "nap", "vss", nsw, switch["length"], nswitch, "nswitch", "DN switch of the outp sink"),
        Device("MNSWM", N, "nxm", "up", "nam", "vss", nsw, switch["length"], nswitch, "nswitch", "UP switch of the outm sink"),
        Device("MNCASR", N, "vbn", "vbnc", "nxr", "vss", ncw, ncl, nc, "ncascode", "reference cascode"),
        Device("MNCASP", N, "outp", "vbnc", "nxp", "vss", ncw, ncl, nc, "ncascode", "outp sink cascode"),
        Device("MNCASM", N, "outm", "vbnc", "nxm", "vss", ncw, ncl, nc, "ncascode", "outm sink cascode"),
        # clamps that tie the cascode sources to vcm while their switch is open
        Device("MPCLP", P, "nxp", "dn", "vcm", "vdd", clamp["finger_width"], cl, 1, "", "clamp of the outp sink"),
        Device("MPCLM", P, "nxm", "up", "vcm", "vdd", clamp["finger_width"], cl, 1, "", "clamp of the outm sink"),
        Device("MNCLP", N, "pxp", "upb", "vcm", "vss", clamp["finger_width"], cl, 1, "", "clamp of the outp source"),
        Device("MNCLM", N, "pxm", "dnb", "vcm", "vss", clamp["finger_width"], cl, 1, "", "clamp of the outm source"),
        # bias
        Device("MNCB", N, "vbnc", "vbnc", "vss", "vss", bias["finger_width"], ncb_length, 1, "", "NMOS cascode bias diode"),
        Device("MPCB", P, "vbpc", "vbpc", "vdd", "vdd", bias["finger_width"], pcb_length, 1, "", "PMOS cascode bias diode"),
        Device("MNVCM", N, "vcm", "vcm", "vss", "vss", vcm_spec["finger_width"], vcm_spec["length"],
               vcm_spec["nmos_fingers"], "", "self-biased inverter for vcm"),
        Device("MPVCM", P, "vcm", "vcm", "vdd", "vdd", vcm_spec["finger_width"], vcm_spec["length"],
               inverter_pmos, "", "self-biased inverter for vcm"),
    ]

    by_name = {device.name: device for device in devices}
    pump_current = reference * by_name["MPCOPY"].fingers / by_name["MPREF"].fingers
    pump_current *= by_name["MNOUTP"].fingers / by_name["MNREF"].fingers
    sigma = math.sqrt(2.0 * nmirror.sigma**2 + 2.0 * pmirror.sigma**2)
    prediction = {
        "i_cp_ua": pump_current * 1e6,
        "mismatch_sigma_pct": 100.0 * sigma,
        "mismatch_3sigma_pct": 300.0 * sigma,
        "nmos_mirror_sigma_pct": 100.0 * nmirror.sigma,
        "pmos_mirror_sigma_pct": 100.0 * pmirror.sigma,
        "nmos_mirror_gm_id": nmirror.gm_id,
        "pmos_mirror_gm_id": pmirror.gm_id,
        "nmos_mirror_vds": nmirror.vds,
        "pmos_mirror_vsd": pmirror.vds,
        "nmos_cascode_drift_pct": ncascode["drift_pct"],
        "pmos_cascode_drift_pct": pcascode["drift_pct"],
        "vbnc": vbnc,
        "vbpc": vdd - vsg_bpc,
        "vcm": vcm,
        "matched_area_um2": 3 * nmirror.area + 3 * pmirror.area,
    }
    return Sizes(spec["cell"]["name"], list(spec["cell"]["ports"]), devices, prediction)
