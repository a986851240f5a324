"""Charge pump sizing"""

import math
from dataclasses import dataclass

import numpy as np

from bados import kit as kits
from bados.errors import BadosError
from bados.files import check_schema
from bados.lut import load_table
from bados.pelgrom import read_grid
from bados.sizes import Device, Sizes


MAX_WIDTH = 1000.0

# Every key of the specification and the kind of its value
SPEC_SCHEMA = {
    "cell": {"name": "text", "ports": "texts"},
    "supply": {"vdd": "positive", "corner": "text", "headroom_corner": "text", "headroom_vdd": "positive"},
    "pump": {"current_ua": "positive", "reference_ua": "positive", "hold_swing": "positive",
             "mismatch_3sigma_pct": "positive", "drift_pct": "positive", "pulse_error_pct": "positive"},
    "mirror": {"nmos": "text", "pmos": "text", "finger_width": "positive", "max_nmos_fingers": "count",
               "max_pmos_fingers": "count", "min_length": "positive", "max_vdsat": "positive",
               "vds_margin": "positive"},
    "cascode": {"nmos_finger_width": "positive", "pmos_finger_width": "positive", "nmos_gm_id": "positive",
                "pmos_gm_id": "positive", "lengths": "positives"},
    "steering": {"nmos_finger_width": "positive", "pmos_finger_width": "positive", "length": "positive",
                 "drop": "positive"},
    "driver": {"finger_width": "positive", "length": "positive", "pmos_ratio": "count", "edge_ps": "positive",
               "turn_on_ratio": "count", "wire_ff": "nonnegative"},
    "buffer": {"tail_ua": "positive", "pair_finger_width": "positive", "pair_fingers": "count",
               "pair_length": "positive", "load_fingers": "count", "load_length": "positive"},
    "decap": {"finger_width": "positive", "length": "positive", "bias_pf": "positive"},
    "bias": {"current_ua": "positive", "finger_width": "positive", "max_sink_fingers": "count"},
    "startup": {"finger_width": "positive", "length": "positive", "pull_up_length": "positive"},
}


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


def current_sigma(gm_id, sigma_vt, sigma_beta):
    """Relative current sigma of one device from the pair sigmas in V and as a fraction, hence sqrt 2"""
    return math.hypot(gm_id * sigma_vt, sigma_beta) / math.sqrt(2.0)


def device_sigma(grid, gm_id, width, length):
    """Relative current sigma of one device of total width and length, read off the mismatch grid"""
    # a fit through the origin can leave a small negative beta term where the kit varies VT only
    sigma_beta = max(grid.sigma_beta_pct(width, length), 0.0) * 1e-2
    return current_sigma(gm_id, grid.sigma_vt_mv(width, length) * 1e-3, sigma_beta)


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
    sigma = device_sigma(pelgrom, gm_id, fingers * finger_width, length)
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

    nmos_options, pmos_options, outside = [], [], []

    def consider(options, table, grid, fingers, length):
        if length < mirror["min_length"]:
            return
        if not grid.covers(fingers * width, length):
            outside.append(f"{table.device} {fingers * width:g} x {length:g} um")
            return
        point = try_mirror(table, fingers, width, length, current, mirror["vds_margin"], grid)
        if point and point.vdsat <= mirror["max_vdsat"]:
            options.append(point)

    for length in ntable.axes["length"]:
        consider(nmos_options, ntable, pelgrom_n, mirror["max_nmos_fingers"], float(length))
    for pfingers in range(ratio, mirror["max_pmos_fingers"] + 1, ratio):
        for length in ptable.axes["length"]:
            consider(pmos_options, ptable, pelgrom_p, pfingers, float(length))

    # a size outside the fitted mismatch grid has no mismatch figure, so it is left out and said
    ranges = "; ".join(grid.range_text() for grid in (pelgrom_n, pelgrom_p))
    if outside:
        print(f"size: {len(outside)} mirror candidate(s) outside the mismatch grid left out, "
              f"such as {outside[0]} ({ranges})", flush=True)
    if not nmos_options or not pmos_options:
        raise BadosError("no mirror length keeps VDSAT under the limit within the mismatch grid "
                         f"({ranges}); lower the pump current or raise max_vdsat")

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
        raise BadosError("[pump] current_ua must be a whole multiple of [pump] reference_ua, "
                         f"not {ratio:g} times it")
    return int(round(ratio))


def check_spec(spec, path):
    """Kinds of every value, then the devices, corners and ranges that the sizer relies on"""
    check_schema(spec, path, "specification", SPEC_SCHEMA)
    where = f"specification {path}"
    for key, polarity in (("nmos", "n"), ("pmos", "p")):
        name = spec["mirror"][key]
        if name not in kits.DEVICES or kits.DEVICES[name].polarity != polarity:
            names = ", ".join(sorted(n for n, d in kits.DEVICES.items() if d.polarity == polarity))
            raise BadosError(f"{where}: [mirror] {key} = {name!r} must be one of {names}")
    corners = kits.load_corners()
    for key in ("corner", "headroom_corner"):
        if spec["supply"][key] not in corners:
            raise BadosError(f"{where}: [supply] {key} = {spec['supply'][key]!r} must be one of "
                             + ", ".join(corners))
    for key in ("vdd", "headroom_vdd"):
        if spec["pump"]["hold_swing"] >= spec["supply"][key] / 2:
            raise BadosError(f"{where}: [pump] hold_swing = {spec['pump']['hold_swing']:g} must be under half "
                             f"of [supply] {key}")
    try:
        reference_ratio(spec)
    except BadosError as error:
        raise BadosError(f"{where}: {error}") from None


def round_up(value, multiple):
    return int(math.ceil(value / multiple - 1e-9)) * multiple


def whole_fingers(value, what):
    fingers = value
    if abs(fingers - round(fingers)) > 1e-9 or round(fingers) < 1:
        raise BadosError(f"{what} must be a whole number of mirror fingers")
    return int(round(fingers))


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
        cdd = table.lookup("cdd_w", length, VGS=vgs, VDS=vds, VSB=vsb, finger_width=finger_width) * width
        output_resistance = (1.0 + (gm + gmbs) / mirror.gds) / gds + 1.0 / mirror.gds
        change = 100.0 * 2.0 * swing / (output_resistance * current)
        if change <= drift:
            return {"length": length, "fingers": fingers, "finger_width": finger_width, "vgs": vgs,
                    "vdsat": vdsat, "rout": output_resistance, "drift_pct": change, "cdd": cdd}
    raise BadosError(f"no cascode length up to {lengths[-1]} um holds the pump current within {drift} %")


def cascode_vgs(table, cascode, current, node):
    """Gate-source voltage of a cascode whose source sits at node"""
    id_w = current / (cascode["fingers"] * cascode["finger_width"])
    return table.vgs_for("id_w", id_w, cascode["length"], 0.3, node, cascode["finger_width"])


def diode_vgs(table, finger_width, length, current):
    """Gate-source voltage of a one-finger diode carrying current"""
    vgs = 0.8
    for _ in range(4):
        vgs = table.vgs_for("id_w", current / finger_width, length, vgs, 0.0, finger_width)
    return vgs


def mirror_node(table, cascode, current, gate):
    """Source voltage of a cascode whose gate sits at gate: the mirror drain"""
    width = cascode["fingers"] * cascode["finger_width"]
    low, high = 0.0, 0.6
    for points in (61, 31):
        grid = np.linspace(low, high, points)
        vgs = np.clip(gate - grid, 0.0, float(table.axes["vgs"][-1]))
        flow = table.lookup("id_w", cascode["length"], VGS=vgs, VDS=0.3, VSB=grid,
                            finger_width=cascode["finger_width"]) * width
        # the cascode carries more than the current while its source is low
        node = crossing(grid, current - flow)
        if node is None:
            return 0.0 if flow[0] <= current else high
        step = grid[1] - grid[0]
        low, high = max(node - step, 0.0), min(node + step, 0.6)
    return float(node)


def headroom(corner, mirror_table, cascode_table, mirror, cascode, current, node, edge, drop):
    """Margins above VDSAT of mirror and cascode at one end of the hold range"""
    per_width = current / (mirror.fingers * mirror.finger_width)
    vgs = mirror_table.vgs_for("id_w", per_width, mirror.length, max(node, 0.05), 0.0, mirror.finger_width)
    mirror_vdsat = mirror_table.lookup("vdsat", mirror.length, VGS=vgs, VDS=max(node, 0.05),
                                       finger_width=mirror.finger_width)
    cascode_vdsat = cascode_table.lookup(
        "vdsat", cascode["length"], VGS=cascode_vgs(cascode_table, cascode, current, node),
        VDS=0.3, VSB=node, finger_width=cascode["finger_width"])
    return {"node": node, "mirror_margin": node - mirror_vdsat,
            "cascode_margin": edge - drop - node - cascode_vdsat}


def crossing(grid, values):
    """First point where values, sampled on grid, cross zero from below, linearly interpolated"""
    above = np.flatnonzero(values >= 0)
    if len(above) == 0 or above[0] == 0:
        return None
    k = above[0]
    return grid[k - 1] + (grid[k] - grid[k - 1]) * -values[k - 1] / (values[k] - values[k - 1])


def biased_diode(table, finger_width, length, feed):
    """Gate-source voltage and current of a diode fed by feed(corner, vgs), which falls as vgs rises"""
    low, high = 0.05, float(table.axes["vgs"][-1])
    for points in (241, 41):
        grid = np.linspace(low, high, points)
        diode = table.lookup("id_w", length, VGS=grid, VDS=grid, finger_width=finger_width) * finger_width
        vgs = crossing(grid, diode - feed(table.corner, grid))
        if vgs is None:
            raise BadosError(f"no {table.device} diode of {finger_width} x {length} um settles on its feed")
        step = grid[1] - grid[0]
        low, high = max(vgs - step, grid[0]), min(vgs + step, grid[-1])
    return float(vgs), float(feed(table.corner, vgs))


def choose_diode(tables, mirror, cascode, current, feed, finger_width, lengths, edges, drop):
    """Diode length that keeps mirror and cascode furthest above VDSAT at the worst corner.

    edges gives, per corner, the distance from the rail to the nearer end of the hold range, and
    feed(corner, vgs) the current that the diode draws at that gate-source voltage.
    """
    candidates = sorted({round(round(lengths[0] * (lengths[-1] / lengths[0]) ** (step / 120) / 0.05) * 0.05, 3)
                         for step in range(121)})
    best = None
    for length in candidates:
        if length < lengths[0] or length > lengths[-1]:
            continue
        margins = {}
        try:
            for corner, table in tables.items():
                gate, _ = biased_diode(table, finger_width, length, feed)
                node = mirror_node(table, cascode, current, gate)
                margins[corner] = headroom(corner, table, table, mirror, cascode, current, node, edges[corner], drop)
        except BadosError:
            continue
        worst = min(min(m["mirror_margin"], m["cascode_margin"]) for m in margins.values())
        if best is None or worst > best[0]:
            best = (worst, round(length, 3), margins)
    if best is None:
        raise BadosError(f"no {mirror.model} cascode bias diode of {finger_width} um fits the swept lengths")
    return best[1], best[2]


def size_switch(table, finger_width, length, vgs, vsb, drop, current):
    """Fingers that pass current with at most drop across the switch"""
    id_w = table.lookup("id_w", length, VGS=vgs, VDS=drop, VSB=vsb, finger_width=finger_width)
    return round_up(current / id_w / finger_width, 1)


def switch_capacitance(table, finger_width, length, fingers, vgs, vsb, drop):
    """Capacitance that one switch adds to its source node while on: gate-source and junction"""
    width = finger_width * fingers
    cgs = table.lookup("cgs_w", length, VGS=vgs, VDS=drop, VSB=vsb, finger_width=finger_width)
    cdd = table.lookup("cdd_w", length, VGS=0.0, VDS=drop, VSB=vsb, finger_width=finger_width)
    return width * (cgs + cdd)


def size_driver(ntable, ptable, load, vdd, edge, finger_width, length, ratio, turn_on, pull_down_turns_on):
    """Inverter that swings load over the supply within the edge time, its turning-on side stronger.

    The side that turns the switch on is turn_on times stronger, so each pair makes before it
    breaks and its steering node never floats while both gates cross.
    Returns the NMOS and PMOS fingers and the falling and rising edge times, the inverter's own
    drain capacitance counted in the edges.
    """
    pull_down = ntable.lookup("id_w", length, VGS=vdd, VDS=vdd / 2, finger_width=finger_width) * finger_width
    pull_up = ptable.lookup("id_w", length, VGS=vdd, VDS=vdd / 2, finger_width=finger_width) * finger_width
    nfingers = max(1, math.ceil(load * vdd / (edge * pull_down) - 1e-9))
    pfingers = nfingers * ratio
    if pull_down_turns_on:
        nfingers *= turn_on
    else:
        pfingers *= turn_on
    own = finger_width * (
        nfingers * ntable.lookup("cdd_w", length, VGS=vdd / 2, VDS=vdd / 2, finger_width=finger_width)
        + pfingers * ptable.lookup("cdd_w", length, VGS=vdd / 2, VDS=vdd / 2, finger_width=finger_width))
    total = load + own
    return nfingers, pfingers, total * vdd / (nfingers * pull_down), total * vdd / (pfingers * pull_up)


def capacitor_fingers(table, finger_width, length, capacitance, vgs):
    """Fingers of a MOS capacitor that hold capacitance with its gate at vgs from the rail"""
    per_finger = table.lookup("cgg_w", length, VGS=vgs, VDS=0.0, finger_width=finger_width) * finger_width
    fingers = max(1, math.ceil(capacitance / per_finger - 1e-9))
    return fingers, fingers * per_finger


def size(spec, lut_dir, pelgrom_path):
    supply, pump, mirror = spec["supply"], spec["pump"], spec["mirror"]
    steering, cascode, bias = spec["steering"], spec["cascode"], spec["bias"]
    driver, buffer, decap, startup = spec["driver"], spec["buffer"], spec["decap"], spec["startup"]
    vdd, corner, hot = supply["vdd"], supply["corner"], supply["headroom_corner"]
    vdd_hot = supply["headroom_vdd"]
    nmodel, pmodel = mirror["nmos"], mirror["pmos"]
    ntable = load_table(nmodel, corner, lut_dir)
    ptable = load_table(pmodel, corner, lut_dir)
    nhot = load_table(nmodel, hot, lut_dir)
    phot = load_table(pmodel, hot, lut_dir)
    pelgrom_n, pelgrom_p = read_grid(pelgrom_path, nmodel), read_grid(pelgrom_path, pmodel)
    current, reference = pump["current_ua"] * 1e-6, pump["reference_ua"] * 1e-6
    bias_current = bias["current_ua"] * 1e-6
    ratio = reference_ratio(spec)
    swing, drift = pump["hold_swing"], pump["drift_pct"]

    # mirrors first, from the mismatch target
    nmirror, pmirror, _ = choose_mirrors(ntable, ptable, spec, pelgrom_n, pelgrom_p)
    n_out, p_out = nmirror.fingers, pmirror.fingers
    p_ref = p_out // ratio
    n_bias = whole_fingers(n_out * bias_current / current, "the cascode bias current")
    p_bias = whole_fingers(p_out * bias_current / current, "the cascode bias current")
    n_tail = whole_fingers(n_out * buffer["tail_ua"] * 1e-6 / current, "the buffer tail current")

    # cascodes from the output resistance that the hold range needs
    ncascode = size_cascode(ntable, cascode["nmos_gm_id"], cascode["nmos_finger_width"], nmirror.vds,
                            vdd / 2 - nmirror.vds, current, 1, cascode["lengths"], nmirror, drift, swing)
    pcascode = size_cascode(ptable, cascode["pmos_gm_id"], cascode["pmos_finger_width"], pmirror.vds,
                            vdd / 2 - pmirror.vds, current, ratio, cascode["lengths"], pmirror, drift, swing)

    # steering pairs, sized at the end of the hold range nearer their rail at the hot corner
    drop, sl = steering["drop"], steering["length"]
    bottom_hot, top_hot = vdd_hot / 2 - swing, vdd_hot / 2 + swing
    nswitch = size_switch(nhot, steering["nmos_finger_width"], sl, vdd_hot - bottom_hot + drop,
                          bottom_hot - drop, drop, current)
    pswitch = size_switch(phot, steering["pmos_finger_width"], sl, top_hot + drop,
                          vdd_hot - top_hot - drop, drop, current)

    # cascode bias diodes for the best headroom over the nominal and hot corners
    edges_n = {corner: vdd / 2 - swing, hot: bottom_hot}
    edges_p = {corner: vdd / 2 - swing, hot: vdd_hot - top_hot}
    supplies = {corner: vdd, hot: vdd_hot}
    nmirror_tables = {corner: ntable, hot: nhot}

    ncb_length, n_margins = choose_diode({corner: ntable, hot: nhot}, nmirror, ncascode, current,
                                         lambda name, vgs: bias_current, bias["finger_width"],
                                         cascode_lengths(ntable), edges_n, drop)
    vbnc = diode_vgs(ntable, bias["finger_width"], ncb_length, bias_current)

    # MNBIAS, NMOS mirror fingers whose drain is vbpc, sits under its VDSAT where vbpc is low,
    # so its finger count is chosen with the diode for the best margin at the worst corner
    best = None
    for fingers in range(n_bias, n_bias * bias["max_sink_fingers"] + 1, n_bias):
        def feed(name, vsg, fingers=fingers):
            return mirror_current(nmirror_tables[name], nmirror, current, fingers, supplies[name] - vsg)

        length, margins = choose_diode({corner: ptable, hot: phot}, pmirror, pcascode, current, feed,
                                       bias["finger_width"], cascode_lengths(ptable), edges_p, drop)
        worst = min(min(m["mirror_margin"], m["cascode_margin"]) for m in margins.values())
        if best is None or worst > best[0] + 1e-3:
            best = (worst, fingers, length, margins, feed)
    _, n_bias, pcb_length, p_margins, pmos_bias_feed = best
    vsg_bpc, pmos_bias_current = biased_diode(ptable, bias["finger_width"], pcb_length, pmos_bias_feed)

    # steering-node capacitance at mid-range: cascode drain and both switches
    middle = vdd / 2
    c_node_n = ncascode["cdd"] + 2 * switch_capacitance(
        ntable, steering["nmos_finger_width"], sl, nswitch, vdd - middle, middle, drop)
    c_node_p = pcascode["cdd"] + 2 * switch_capacitance(
        ptable, steering["pmos_finger_width"], sl, pswitch, middle, vdd - middle, drop)
    c_node = max(c_node_n, c_node_p)

    # dump decoupling: a pulse that lands on one side moves the dump node by I t / C, and the
    # steering node carries c_node times that step into the output when it switches over.
    # NMOS capacitors to vss only, because a PMOS gate at mid-supply is barely inverted.
    c_dump = c_node / (pump["pulse_error_pct"] / 100.0)
    cw, cl = decap["finger_width"], decap["length"]
    dump_fingers, dump_c = capacitor_fingers(ntable, cw, cl, c_dump, vdd / 2 - swing)
    bias_c = decap["bias_pf"] * 1e-12
    vbnc_fingers, _ = capacitor_fingers(ntable, cw, cl, bias_c, vbnc)
    vbpc_fingers, _ = capacitor_fingers(ptable, cw, cl, bias_c, vsg_bpc)

    # drivers of the switch gates
    dw, dl, dratio = driver["finger_width"], driver["length"], driver["pmos_ratio"]
    edge = driver["edge_ps"] * 1e-12
    pgate = ptable.lookup("cgg_w", sl, VGS=vdd / 2, VDS=0.0, finger_width=steering["pmos_finger_width"])
    ngate = ntable.lookup("cgg_w", sl, VGS=vdd / 2, VDS=0.0, finger_width=steering["nmos_finger_width"])
    wire = driver["wire_ff"] * 1e-15
    pload = pgate * steering["pmos_finger_width"] * pswitch + wire
    nload = ngate * steering["nmos_finger_width"] * nswitch + wire
    turn_on = driver["turn_on_ratio"]
    pdrv = size_driver(ntable, ptable, pload, vdd, edge, dw, dl, dratio, turn_on, True)
    ndrv = size_driver(ntable, ptable, nload, vdd, edge, dw, dl, dratio, turn_on, False)

    # dump buffer: tail from the NMOS mirror, so its transconductance follows the pump bias
    tail, buffer_node, buffer_gm = buffer_point(ntable, buffer, nmirror, n_tail, middle)

    N, P = nmodel, pmodel
    mw = mirror["finger_width"]
    nl, pl = nmirror.length, pmirror.length
    ncw, pcw = cascode["nmos_finger_width"], cascode["pmos_finger_width"]
    ncl, pcl = ncascode["length"], pcascode["length"]
    nc, pc = ncascode["fingers"], pcascode["fingers"]
    nsw, psw = steering["nmos_finger_width"], steering["pmos_finger_width"]
    bw, bpl, bll = buffer["pair_finger_width"], buffer["pair_length"], buffer["load_length"]
    devices = [
        # PMOS mirror group, gates on the ibias pin
        Device("MPREF", P, "par", "ibias", "vdd", "vdd", mw, pl, p_ref, "pmirror", "reference diode on the ibias pin"),
        Device("MPCOPY", P, "pac", "ibias", "vdd", "vdd", mw, pl, p_out, "pmirror", "copy that feeds the NMOS reference"),
        Device("MPOUTP", P, "pap", "ibias", "vdd", "vdd", mw, pl, p_out, "pmirror", "source of outp, steered by UP"),
        Device("MPOUTM", P, "pam", "ibias", "vdd", "vdd", mw, pl, p_out, "pmirror", "source of outm, steered by DN"),
        Device("MPBIAS", P, "vbnc", "ibias", "vdd", "vdd", mw, pl, p_bias, "pmirror", "current of the NMOS cascode bias"),
        # PMOS cascodes, always on
        Device("MPCASR", P, "ibias", "vbpc", "par", "vdd", pcw, pcl, pc // ratio, "pcascode", "reference cascode"),
        Device("MPCASC", P, "vbn", "vbpc", "pac", "vdd", pcw, pcl, pc, "pcascode", "copy cascode"),
        Device("MPCASP", P, "pxp", "vbpc", "pap", "vdd", pcw, pcl, pc, "pcascode", "outp source cascode"),
        Device("MPCASM", P, "pxm", "vbpc", "pam", "vdd", pcw, pcl, pc, "pcascode", "outm source cascode"),
        # PMOS steering pairs: into the output or into its dump node
        Device("MPSWP", P, "outp", "gsp", "pxp", "vdd", psw, sl, pswitch, "psteer", "outp source into outp during UP"),
        Device("MPDMP", P, "dmp", "gdp", "pxp", "vdd", psw, sl, pswitch, "psteer", "outp source into dmp while UP is low"),
        Device("MPSWM", P, "outm", "gsm", "pxm", "vdd", psw, sl, pswitch, "psteer", "outm source into outm during DN"),
        Device("MPDMM", P, "dmm", "gdm", "pxm", "vdd", psw, sl, pswitch, "psteer", "outm source into dmm while DN is low"),
        # NMOS mirror group, fed by MPCOPY
        Device("MNREF", N, "nar", "vbn", "vss", "vss", mw, nl, n_out, "nmirror", "reference fed by MPCOPY"),
        Device("MNOUTP", N, "nap", "vbn", "vss", "vss", mw, nl, n_out, "nmirror", "sink of outp, steered by DN"),
        Device("MNOUTM", N, "nam", "vbn", "vss", "vss", mw, nl, n_out, "nmirror", "sink of outm, steered by UP"),
        Device("MNBIAS", N, "vbpc", "vbn", "vss", "vss", mw, nl, n_bias, "", "current of the PMOS cascode bias"),
        Device("MNTAILP", N, "btp", "vbn", "vss", "vss", mw, nl, n_tail, "", "tail of the outp dump buffer"),
        Device("MNTAILM", N, "btm", "vbn", "vss", "vss", mw, nl, n_tail, "", "tail of the outm dump buffer"),
        # NMOS cascodes, always on
        Device("MNCASR", N, "vbn", "vbnc", "nar", "vss", ncw, ncl, nc, "ncascode", "reference cascode"),
        Device("MNCASP", N, "nxp", "vbnc", "nap", "vss", ncw, ncl, nc, "ncascode", "outp sink cascode"),
        Device("MNCASM", N, "nxm", "vbnc", "nam", "vss", ncw, ncl, nc, "ncascode", "outm sink cascode"),
        # NMOS steering pairs
        Device("MNSWP", N, "outp", "hsp", "nxp", "vss", nsw, sl, nswitch, "nsteer", "outp sink from outp during DN"),
        Device("MNDMP", N, "dmp", "hdp", "nxp", "vss", nsw, sl, nswitch, "nsteer", "outp sink from dmp while DN is low"),
        Device("MNSWM", N, "outm", "hsm", "nxm", "vss", nsw, sl, nswitch, "nsteer", "outm sink from outm during UP"),
        Device("MNDMM", N, "dmm", "hdm", "nxm", "vss", nsw, sl, nswitch, "nsteer", "outm sink from dmm while UP is low"),
    ]

    # switch drivers: each gate is the inverse of the control that turns its switch on
    drives = (
        ("SP", "up", "gsp", pdrv), ("DP", "upb", "gdp", pdrv), ("SM", "dn", "gsm", pdrv), ("DM", "dnb", "gdm", pdrv),
        ("HSP", "dnb", "hsp", ndrv), ("HDP", "dn", "hdp", ndrv), ("HSM", "upb", "hsm", ndrv), ("HDM", "up", "hdm", ndrv),
    )
    for suffix, control, gate, (nf, pf, _, _) in drives:
        devices.append(Device(f"MNDRV{suffix}", N, gate, control, "vss", "vss", dw, dl, nf, "", f"driver of {gate}"))
        devices.append(Device(f"MPDRV{suffix}", P, gate, control, "vdd", "vdd", dw, dl, pf, "", f"driver of {gate}"))

    # dump buffers: five-transistor amplifiers in unity gain, one per output
    for side in ("p", "m"):
        out, dump, inner, tail_node = f"out{side}", f"dm{side}", f"bx{side}", f"bt{side}"
        tag = side.upper()
        devices += [
            Device(f"MNBIN{tag}", N, inner, out, tail_node, "vss", bw, bpl, buffer["pair_fingers"], "",
                   f"input of the {out} dump buffer"),
            Device(f"MNBFB{tag}", N, dump, dump, tail_node, "vss", bw, bpl, buffer["pair_fingers"], "",
                   f"feedback input of the {out} dump buffer"),
            Device(f"MPBLD{tag}", P, inner, inner, "vdd", "vdd", bw, bll, buffer["load_fingers"], "",
                   f"load diode of the {out} dump buffer"),
            Device(f"MPBLO{tag}", P, dump, inner, "vdd", "vdd", bw, bll, buffer["load_fingers"], "",
                   f"load of the {out} dump buffer"),
            Device(f"MNCD{tag}", N, "vss", dump, "vss", "vss", cw, cl, dump_fingers, "", f"decoupling of {dump}"),
        ]

    # cascode bias diodes and their decoupling
    devices += [
        Device("MNCB", N, "vbnc", "vbnc", "vss", "vss", bias["finger_width"], ncb_length, 1, "", "NMOS cascode bias diode"),
        Device("MPCB", P, "vbpc", "vbpc", "vdd", "vdd", bias["finger_width"], pcb_length, 1, "", "PMOS cascode bias diode"),
        Device("MNCBC", N, "vss", "vbnc", "vss", "vss", cw, cl, vbnc_fingers, "", "decoupling of vbnc"),
        Device("MPCBC", P, "vdd", "vbpc", "vdd", "vdd", cw, cl, vbpc_fingers, "", "decoupling of vbpc"),
    ]

    # start-up: the PMOS cascode bias comes from the NMOS mirror, which the PMOS cascodes feed,
    # so with vbn at zero nothing flows; the detector then pulls vbpc down until vbn rises
    devices += [
        Device("MPSUP", P, "sup", "vss", "vdd", "vdd", startup["finger_width"], startup["pull_up_length"], 1, "",
               "weak pull-up of the start-up node"),
        Device("MNSUD", N, "sup", "vbn", "vss", "vss", startup["finger_width"], startup["length"], 1, "",
               "start-up detector, holds sup low while vbn is up"),
        Device("MNSUK", N, "vbpc", "sup", "vss", "vss", startup["finger_width"], startup["length"], 1, "",
               "start-up kick of the PMOS cascode bias"),
    ]

    # the kit's models are binned up to about 1 mm of total width, so no device may be wider
    for device in devices:
        if device.width > MAX_WIDTH:
            raise BadosError(f"{device.name} would be {device.width:g} um wide, over the {MAX_WIDTH:g} um "
                             "that the kit's model bins reach; use longer or fewer fingers")

    by_name = {device.name: device for device in devices}
    pump_current = reference * by_name["MPCOPY"].fingers / by_name["MPREF"].fingers
    pump_current *= by_name["MNOUTP"].fingers / by_name["MNREF"].fingers
    sigma = math.sqrt(2.0 * nmirror.sigma**2 + 2.0 * pmirror.sigma**2)
    worst_n = min(min(m["mirror_margin"], m["cascode_margin"]) for m in n_margins.values())
    worst_p = min(min(m["mirror_margin"], m["cascode_margin"]) for m in p_margins.values())
    prediction = {
        "i_cp_ua": pump_current * 1e6,
        "mismatch_sigma_pct": 100.0 * sigma,
        "mismatch_3sigma_pct": 300.0 * sigma,
        "nmos_mirror_sigma_pct": 100.0 * nmirror.sigma,
        "pmos_mirror_sigma_pct": 100.0 * pmirror.sigma,
        "nmos_mirror_gm_id": nmirror.gm_id,
        "pmos_mirror_gm_id": pmirror.gm_id,
        "nmos_cascode_drift_pct": ncascode["drift_pct"],
        "pmos_cascode_drift_pct": pcascode["drift_pct"],
        "vbnc": vbnc,
        "vbpc": vdd - vsg_bpc,
        "nmos_mirror_vds": n_margins[corner]["node"],
        "pmos_mirror_vsd": p_margins[corner]["node"],
        "nmos_mirror_vds_hot": n_margins[hot]["node"],
        "pmos_mirror_vsd_hot": p_margins[hot]["node"],
        "nmos_headroom_margin_hot": min(n_margins[hot]["mirror_margin"], n_margins[hot]["cascode_margin"]),
        "pmos_headroom_margin_hot": min(p_margins[hot]["mirror_margin"], p_margins[hot]["cascode_margin"]),
        "worst_headroom_margin": min(worst_n, worst_p),
        "steering_node_ff": 1e15 * c_node,
        "dump_decap_pf": 1e12 * dump_c,
        "dump_step_error_pct": 100.0 * c_node / dump_c,
        "pmos_switch_on_edge_ps": 1e12 * pdrv[2],
        "pmos_switch_off_edge_ps": 1e12 * pdrv[3],
        "nmos_switch_on_edge_ps": 1e12 * ndrv[3],
        "nmos_switch_off_edge_ps": 1e12 * ndrv[2],
        "pmos_bias_current_ua": pmos_bias_current * 1e6,
        "buffer_tail_ua": tail * 1e6,
        "buffer_tail_node": buffer_node,
        "buffer_gm_us": buffer_gm * 1e6,
        "dump_recovery_ns": 1e9 * dump_c / buffer_gm,
        "matched_area_um2": 3 * nmirror.area + 3 * pmirror.area,
    }
    return Sizes(spec["cell"]["name"], list(spec["cell"]["ports"]), devices, prediction)


MIRROR_GATES = {}


def mirror_current(table, mirror, current, fingers, vds):
    """Current of a mirror device of some fingers at its own drain voltage, the gate set at the
    output devices' bias"""
    key = (id(table), mirror.model, mirror.length, mirror.fingers, current)
    if key not in MIRROR_GATES:
        per_width = current / (mirror.fingers * mirror.finger_width)
        MIRROR_GATES[key] = table.vgs_for("id_w", per_width, mirror.length, mirror.vds, 0.0, mirror.finger_width)
    vgs = MIRROR_GATES[key]
    vds = np.clip(vds, 0.0, float(table.axes["vds"][-1]))
    return table.lookup("id_w", mirror.length, VGS=vgs, VDS=vds, finger_width=mirror.finger_width) \
        * mirror.finger_width * fingers


def cascode_lengths(table):
    """Lengths over which a bias diode is searched: the swept range"""
    lengths = table.axes["length"]
    return (float(lengths[0]), float(lengths[-1]))


def buffer_point(table, buffer, mirror, tail_fingers, level):
    """Tail current, tail node and input gm of a dump buffer following level.

    The tail is a mirror finger whose drain sits one input VGS below the level, which at
    mid-supply is under its VDSAT, so its current is read at that drain voltage.
    """
    width = buffer["pair_finger_width"] * buffer["pair_fingers"]
    length, finger_width = buffer["pair_length"], buffer["pair_finger_width"]
    node = 0.3
    for _ in range(8):
        tail = table.lookup("id_w", mirror.length, VGS=mirror.vgs, VDS=node,
                            finger_width=mirror.finger_width) * mirror.finger_width * tail_fingers
        vgs = table.vgs_for("id_w", tail / 2 / width, length, level - node, node, finger_width)
        node = level - vgs
    gm = table.lookup("gm_w", length, VGS=vgs, VDS=level - node, VSB=node, finger_width=finger_width) * width
    return tail, node, gm
