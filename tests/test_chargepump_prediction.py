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
