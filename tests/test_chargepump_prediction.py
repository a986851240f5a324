"""Charge pump predictions"""

import math
import os
import re
import subprocess
from argparse import Namespace
from pathlib import Path

import pytest

from bados import xschem
from bados.sizes import read_sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes" / "chargepump.toml"
INSTANCES = 30
SEED = 11


def test_pump_current_hand_calculation():
    sizes = read_sizes(SIZES)
    fingers = {device.name: device.fingers for device in sizes.devices}
    print("I_CP = 20 uA x MPCOPY/MPREF x MNOUTP/MNREF")
    assert (fingers["MPCOPY"], fingers["MPREF"], fingers["MNOUTP"], fingers["MNREF"]) == (40, 4, 10, 10)
    hand = 20.0 * 40 / 4 * 10 / 10
    assert hand == 200.0
    assert sizes.prediction["i_cp_ua"] == pytest.approx(hand, rel=0.01)


def test_mismatch_sigma_hand_calculation():
    sizes = read_sizes(SIZES)
    prediction = sizes.prediction
    print("sigma = sqrt(2 sigma_n^2 + 2 sigma_p^2), sigma_x = gm/ID x A_VT / sqrt(2 W L)")
    nmos, pmos = sizes.device("MNOUTP"), sizes.device("MPOUTP")
    sigma_n = prediction["nmos_mirror_gm_id"] * 4.746e-3 / math.sqrt(2 * nmos.area)
    sigma_p = prediction["pmos_mirror_gm_id"] * 8.28e-3 / math.sqrt(2 * pmos.area)
    hand = 100 * math.sqrt(2 * sigma_n**2 + 2 * sigma_p**2)
    # the kit's mismatch constants stand in for the fit here, so allow the fit its own spread
    assert prediction["mismatch_sigma_pct"] == pytest.approx(hand, rel=0.25)


def netlist(tmp_path):
    arguments = Namespace(block="chargepump", sizes=str(SIZES), sch_dir=str(tmp_path), netlist_dir=str(tmp_path))
    xschem.run(arguments)
    return tmp_path / "chargepump.spice"


def mismatch_deck(cell_netlist, run_dir):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [
        "* Charge pump mismatch over instances",
        f".lib {library} tt_mm",
        f".include {cell_netlist}",
        f".option seed={SEED}",
        "vdd vdd 0 1.8",
        "vss vss 0 0",
        "vselup selup 0 1",
        "vseldn seldn 0 0",
        "bup up 0 v = 1.8*v(selup)",
        "bupb upb 0 v = 1.8*(1-v(selup))",
        "bdn dn 0 v = 1.8*v(seldn)",
        "bdnb dnb 0 v = 1.8*(1-v(seldn))",
        "vmid mid 0 0.9",
    ]
    for k in range(INSTANCES):
        lines += [
            f"iref{k} ibias{k} 0 20u",
            f"vp{k} outp{k} mid 0",
            f"vm{k} outm{k} mid 0",
            f"x{k} vdd vss ibias{k} up upb dn dnb outp{k} outm{k} chargepump",
        ]
    currents = " ".join(f"i(vp{k})" for k in range(INSTANCES))
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        f"print {currents}",
        "alter vselup dc=0",
        "alter vseldn dc=1",
        "op",
        f"print {currents}",
        ".endc",
        ".end",
    ]
    deck = run_dir / "mismatch.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def test_mismatch_sigma_against_instances(tmp_path):
    print(f"{INSTANCES} pump instances with their own mismatch in one tt_mm deck")
    deck = mismatch_deck(netlist(tmp_path), tmp_path)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    values = [float(value) for value in re.findall(r"^i\(vp\d+\) = (\S+)", result.stdout, re.M)]
    assert len(values) == 2 * INSTANCES, result.stdout[-2000:]
    sources, sinks = values[:INSTANCES], [-value for value in values[INSTANCES:]]
    errors = [(a - b) / ((a + b) / 2) for a, b in zip(sources, sinks)]
    mean = sum(errors) / INSTANCES
    sigma = 100 * math.sqrt(sum((error - mean) ** 2 for error in errors) / (INSTANCES - 1))
    predicted = read_sizes(SIZES).prediction["mismatch_sigma_pct"]
    print(f"simulated sigma {sigma:.4f} %, predicted {predicted:.4f} %")
    # 30 samples give sigma within about 13 %; a factor of 2 either way must fail
    assert 0.6 < sigma / predicted < 1.6
    assert sum(sources) / INSTANCES == pytest.approx(200e-6, rel=0.02)


# Operating point, capacitances and drivers, each against a second simulation of the netlist
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
NODE_DEVICES = {
    # steering node: devices and the terminal on it
    "pxp": (("MPCASP", "d"), ("MPSWP", "s"), ("MPDMP", "s")),
    "nxp": (("MNCASP", "d"), ("MNSWP", "s"), ("MNDMP", "s")),
}


def device_vector(name, model, parameter):
    return f"@m.xdut.x{name.lower()}.msky130_fd_pr__{model}[{parameter}]"


def operating_deck(cell_netlist, section, temp, vdd, level, vectors):
    lines = [
        f"* Charge pump operating point at {section}",
        f".lib {LIBRARY} {section}",
        f".temp {temp}",
        f".include {cell_netlist}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "iref ibias 0 20u",
        "vup up 0 0",
        f"vupb upb 0 {vdd}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        f"vp outp 0 {level}",
        f"vm outm 0 {level}",
        "xdut vdd vss ibias up upb dn dnb outp outm chargepump",
        ".control",
        "set num_threads=1",
        "op",
    ]
    lines += [f"print {vector}" for vector in vectors]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_op(tmp_path, name, deck):
    path = tmp_path / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {key: float(value) for key, value in re.findall(r"^(\S+) = (\S+)$", result.stdout, re.M)}
    assert values, result.stdout[-2000:]
    return values


def node_capacitance(values, sizes, node):
    """Sum of the overlap, intrinsic and junction capacitances that the op reports on one node"""
    total = 0.0
    for name, terminal in NODE_DEVICES[node]:
        model = sizes.device(name).model
        read = lambda parameter: values[device_vector(name, model, parameter)]
        if terminal == "s":
            total += read("cgso") - read("cgs") + read("capbs")
        else:
            total += read("cgdo") - read("cgd") + read("capbd")
    return total


@pytest.fixture(scope="module")
def pump_netlist(tmp_path_factory):
    return netlist(tmp_path_factory.mktemp("netlist"))


def test_operating_point_and_capacitances(pump_netlist, tmp_path):
    sizes = read_sizes(SIZES)
    prediction = sizes.prediction
    vectors = ["v(xdut.nap)", "v(xdut.pap)", "v(xdut.vbnc)", "v(xdut.vbpc)"]
    for node, members in NODE_DEVICES.items():
        for name, _ in members:
            model = sizes.device(name).model
            vectors += [device_vector(name, model, p) for p in ("cgso", "cgdo", "cgs", "cgd", "capbs", "capbd")]
    decap = sizes.device("MNCDP")
    vectors.append(device_vector("MNCDP", decap.model, "cgg"))
    vectors += [device_vector("MNBINP", "nfet_01v8", "gm"), device_vector("MNTAILP", "nfet_01v8", "id")]

    print("tt, outputs at 0.9 V, every current in its dump node")
    values = run_op(tmp_path, "tt", operating_deck(pump_netlist, "tt", 27, 1.8, 0.9, vectors))
    figures = (
        ("NMOS mirror drain (V)", values["v(xdut.nap)"], prediction["nmos_mirror_vds"], 0.04),
        ("PMOS mirror source-drain (V)", 1.8 - values["v(xdut.pap)"], prediction["pmos_mirror_vsd"], 0.04),
        ("vbnc (V)", values["v(xdut.vbnc)"], prediction["vbnc"], 0.04),
        ("vbpc (V)", values["v(xdut.vbpc)"], prediction["vbpc"], 0.04),
    )
    for label, simulated, predicted, tolerance in figures:
        print(f"  {label}: simulated {simulated:.4f}, predicted {predicted:.4f}")
        assert abs(simulated - predicted) <= tolerance

    # capacitances: a factor of 2 either way must fail
    steering = max(node_capacitance(values, sizes, node) for node in NODE_DEVICES)
    dump = abs(values[device_vector("MNCDP", decap.model, "cgg")])
    gm = values[device_vector("MNBINP", "nfet_01v8", "gm")]
    tail = values[device_vector("MNTAILP", "nfet_01v8", "id")]
    ratios = (
        ("steering node (fF)", 1e15 * steering, prediction["steering_node_ff"], 0.35),
        ("dump capacitance (pF)", 1e12 * dump, prediction["dump_decap_pf"], 0.2),
        ("buffer input gm (uS)", 1e6 * gm, prediction["buffer_gm_us"], 0.3),
        ("buffer tail (uA)", 1e6 * tail, prediction["buffer_tail_ua"], 0.05),
    )
    for label, simulated, predicted, tolerance in ratios:
        print(f"  {label}: simulated {simulated:.4g}, predicted {predicted:.4g}")
        assert simulated == pytest.approx(predicted, rel=tolerance)


def test_hot_corner_headroom(pump_netlist, tmp_path):
    prediction = read_sizes(SIZES).prediction
    vectors = ["v(xdut.nap)", "v(xdut.pap)"]
    print("ss at 125 C on 1.62 V: NMOS mirror at the bottom of the hold range, PMOS at the top")
    bottom = run_op(tmp_path, "bottom", operating_deck(pump_netlist, "ss", 125, 1.62, 0.61, vectors))
    top = run_op(tmp_path, "top", operating_deck(pump_netlist, "ss", 125, 1.62, 1.01, vectors))
    nmos, pmos = bottom["v(xdut.nap)"], 1.62 - top["v(xdut.pap)"]
    print(f"  NMOS mirror drain {nmos:.4f} V, predicted {prediction['nmos_mirror_vds_hot']:.4f} V")
    print(f"  PMOS mirror source-drain {pmos:.4f} V, predicted {prediction['pmos_mirror_vsd_hot']:.4f} V")
    assert abs(nmos - prediction["nmos_mirror_vds_hot"]) <= 0.04
    assert abs(pmos - prediction["pmos_mirror_vsd_hot"]) <= 0.04


def test_driver_edges_against_transient(pump_netlist, tmp_path):
    prediction = read_sizes(SIZES).prediction
    lines = [
        "* Switch drivers on one UP edge",
        f".lib {LIBRARY} tt",
        f".include {pump_netlist}",
        "vdd vdd 0 1.8",
        "vss vss 0 0",
        "iref ibias 0 20u",
        "vup up 0 pwl(0 0 100p 0 140p 1.8)",
        "vupb upb 0 pwl(0 1.8 100p 1.8 140p 0)",
        "vdn dn 0 0",
        "vdnb dnb 0 1.8",
        "vp outp 0 0.9",
        "vm outm 0 0.9",
        "xdut vdd vss ibias up upb dn dnb outp outm chargepump",
        ".control",
        "set num_threads=1",
        "tran 0.5p 400p 0 0.5p",
        # gsp falls, for a PMOS switch; hsm rises, for an NMOS switch
        "meas tran fall_time trig v(xdut.gsp) val=1.62 fall=1 targ v(xdut.gsp) val=0.18 fall=1",
        "meas tran rise_time trig v(xdut.hsm) val=0.18 rise=1 targ v(xdut.hsm) val=1.62 rise=1",
        ".endc",
        ".end",
    ]
    path = tmp_path / "edges.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {key: float(value) for key, value in re.findall(r"^(\w+_time)\s+=\s+(\S+)", result.stdout, re.M)}
    assert set(values) == {"fall_time", "rise_time"}, result.stdout[-2000:]
    # 10 to 90 % of a ramp is 0.8 of its whole swing
    for label, simulated, predicted in (
        ("PMOS switch gate, falling", values["fall_time"] / 0.8, prediction["pmos_switch_on_edge_ps"] * 1e-12),
        ("NMOS switch gate, rising", values["rise_time"] / 0.8, prediction["nmos_switch_on_edge_ps"] * 1e-12),
    ):
        print(f"  {label}: simulated {simulated * 1e12:.1f} ps, predicted {predicted * 1e12:.1f} ps")
        assert 0.5 < simulated / predicted < 2.0


def test_bias_starts_from_a_supply_ramp(pump_netlist, tmp_path):
    print("supply ramped from 0 V in 100 ns; the bias must reach its operating point within 10 us")
    for section, temp, vdd in (("tt", 27, 1.8), ("ss", 125, 1.62), ("ff", -40, 1.98)):
        lines = [
            f"* Charge pump start-up at {section}",
            f".lib {LIBRARY} {section}",
            f".temp {temp}",
            f".include {pump_netlist}",
            f"vdd vdd 0 pwl(0 0 100n {vdd})",
            "vss vss 0 0",
            # a transistor sink, which carries nothing at 0 V
            "bref ibias 0 i = 20u*tanh(max(v(ibias), 0)/0.05)",
            "vup up 0 0", "bupb upb 0 v = v(vdd)", "vdn dn 0 0", "bdnb dnb 0 v = v(vdd)",
            "bp outp 0 v = v(vdd)/2", "bm outm 0 v = v(vdd)/2",
            "xdut vdd vss ibias up upb dn dnb outp outm chargepump",
            ".control",
            "set num_threads=1",
            "tran 10n 10u 0 50n uic",
            "meas tran vbn_end find v(xdut.vbn) at=10u",
            "meas tran vbpc_end find v(xdut.vbpc) at=10u",
            ".endc",
            ".end",
        ]
        path = tmp_path / f"start_{section}.sp"
        path.write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        ramp = {key: float(value) for key, value in re.findall(r"^(\w+)_end\s+=\s+(\S+)", result.stdout, re.M)}
        assert set(ramp) == {"vbn", "vbpc"}, result.stdout[-2000:]
        vectors = ["v(xdut.vbn)", "v(xdut.vbpc)"]
        steady = run_op(tmp_path, f"steady_{section}", operating_deck(pump_netlist, section, temp, vdd, vdd / 2, vectors))
        print(f"  {section}: vbn {ramp['vbn']:.4f} V after the ramp, {steady['v(xdut.vbn)']:.4f} V at the operating"
              f" point; vbpc {ramp['vbpc']:.4f} V, {steady['v(xdut.vbpc)']:.4f} V")
        assert abs(ramp["vbn"] - steady["v(xdut.vbn)"]) < 0.01
        assert abs(ramp["vbpc"] - steady["v(xdut.vbpc)"]) < 0.01
