"""Calibration amplifier sizing"""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bados import lut
from bados.errors import BadosError
from bados.pelgrom import read_grid
from bados.size import calamp, size_block
from bados.sizes import read_sizes, write_sizes

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "calamp.toml"
LUT_DIR = ROOT / "build" / "lut"
THICK = ["nfet_g5v0d10v5", "pfet_g5v0d10v5"]
CORNERS = ["tt", "ss_hot", "ff_cold", "sf", "fs"]


@pytest.fixture(scope="module")
def all_cells():
    print("thick-oxide tables of every corner, then bados size calamp")
    lut.build_tables(THICK, CORNERS, LUT_DIR, 2)
    if not (LUT_DIR / "pelgrom.json").is_file():
        pytest.fail("build/lut/pelgrom.json is missing; run make pelgrom")
    cells = size_block("calamp", SPEC, LUT_DIR, LUT_DIR / "pelgrom.json")
    assert [cell.name for cell in cells] == ["ota", "tswitch", "holdbuffer", "levelshift", "calamp"]
    return {cell.name: cell for cell in cells}


@pytest.fixture(scope="module")
def sized(all_cells):
    return all_cells["ota"], all_cells["calamp"]


def spec_with(tmp_path, section, key, value):
    lines = SPEC.read_text().splitlines()
    start = lines.index(f"[{section}]")
    for index in range(start, len(lines)):
        if lines[index].startswith(f"{key} = "):
            lines[index] = f"{key} = {value}"
            break
    else:
        raise AssertionError(f"no {key} under [{section}]")
    path = tmp_path / "calamp.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def check(path):
    calamp.check_spec(tomllib.loads(Path(path).read_text()), path)


# specification
def test_spec_reads():
    check(SPEC)


def test_offset_shares_just_past_the_total(tmp_path):
    # 3 x sqrt(0.38^2 + 0.30^2 + s^2) = 2.0 at s = 0.4583
    check(spec_with(tmp_path, "offset", "source_sigma_mv", 0.458))
    with pytest.raises(BadosError, match="offset shares"):
        check(spec_with(tmp_path, "offset", "source_sigma_mv", 0.459))


def test_wrong_pair_device_fails(tmp_path):
    with pytest.raises(BadosError, match="PMOS input"):
        check(spec_with(tmp_path, "pair", "device", '"nfet_g5v0d10v5"'))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(BadosError, match="no corner"):
        check(spec_with(tmp_path, "supply", "headroom_corner", '"nocorner"'))


def test_garbled_and_missing_keys_fail(tmp_path):
    with pytest.raises(BadosError, match="must be"):
        check(spec_with(tmp_path, "hold", "plates", '"four"'))
    text = SPEC.read_text().replace("window_us = 100.0\n", "")
    path = tmp_path / "missing.toml"
    path.write_text(text)
    with pytest.raises(BadosError, match="window_us"):
        check(path)


def test_lambda_of_one_fails(tmp_path):
    with pytest.raises(BadosError, match="under 1"):
        check(spec_with(tmp_path, "loop", "lambda_max", 1.0))


# helpers against hand calculations
def test_mim_plate_by_calculation():
    # 2 fF/um2 over (24.85 + 0.15)^2 um2 is 1.25 pF
    assert calamp.mim_side(1.25) == pytest.approx(24.85)
    assert calamp.mim_pf(24.85, 4) == pytest.approx(5.0)
    assert calamp.mim_pf(calamp.mim_side(0.6)) == pytest.approx(0.6, abs=0.001)


def test_pair_sigma_past_the_grid():
    grid = read_grid(LUT_DIR / "pelgrom.json", "pfet_g5v0d10v5")
    widest = grid.widths[-1]
    inside = calamp.pair_sigma_mv(grid, widest, 2.5)
    assert calamp.pair_sigma_mv(grid, 4 * widest, 2.5) == pytest.approx(inside / 2)


def test_loop_margin_single_pole():
    # A / (1 + s/p) crosses at p sqrt(A^2 - 1), 90 degrees of phase left
    frequencies = np.logspace(0, 9, 4001)
    s = 2j * math.pi * frequencies
    pole = 2 * math.pi * 100.0
    ugbw, pm = calamp.loop_margin(1000.0 / (1 + s / pole), frequencies)
    assert ugbw == pytest.approx(100.0 * math.sqrt(1000.0**2 - 1), rel=1e-3)
    assert pm == pytest.approx(180.0 - math.degrees(math.atan(math.sqrt(1000.0**2 - 1))), abs=0.05)


def test_loop_margin_second_pole_at_crossing():
    # second pole where the first-pole gain is sqrt(2): |T| = 1 there, 45 degrees left
    frequencies = np.logspace(0, 9, 4001)
    s = 2j * math.pi * frequencies
    first, gain = 2 * math.pi * 10.0, 1e4
    second = first * math.sqrt(gain**2 / 2 - 1)
    loop = gain / (1 + s / first) / (1 + s / second)
    _, pm = calamp.loop_margin(loop, frequencies)
    expected = 180 - math.degrees(math.atan(second / first)) - 45
    assert pm == pytest.approx(expected, abs=0.1)


def test_loop_that_never_crosses_fails():
    frequencies = np.logspace(0, 3, 11)
    with pytest.raises(BadosError, match="never crosses"):
        calamp.loop_margin(np.full(11, 10.0 + 0j), frequencies)


# the sized amplifier
def test_offset_first(sized):
    _, amplifier = sized
    prediction = amplifier.prediction
    spec = tomllib.loads(SPEC.read_text())
    print(f"predicted OTA offset {prediction['offset_3sigma_mv']:.3f} mV at 3 sigma")
    assert prediction["offset_3sigma_mv"] <= spec["offset"]["total_3sigma_mv"]
    for group in ("pair", "sink", "source"):
        assert prediction[f"offset_{group}_sigma_mv"] <= spec["offset"][f"{group}_sigma_mv"]
    assert prediction["lambda_min_slope"] >= spec["loop"]["lambda"]
    assert prediction["dc_gain_db"] >= spec["ota"]["dc_gain_db"] + spec["ota"]["gain_margin_db"]


def test_bias_tree_sets_every_current(sized):
    ota, _ = sized
    spec = tomllib.loads(SPEC.read_text())
    unit = spec["bias"]["current_ua"] / spec["bias"]["master_fingers"]
    d = {device.name: device for device in ota.devices}
    pair = _pair_current(sized)

    def ratio(a, b):
        return d[a].width / d[b].width

    # main tail from the tail reference, sink and source from their replicas
    tail = d["MNBT"].fingers * unit * ratio("MPT", "MPTR")
    sink = d["MPBN"].fingers * unit * ratio("MN1", "MNR")
    source = d["MNBP"].fingers * unit * ratio("MS1", "MSR")
    assert tail == pytest.approx(pair)
    assert sink == pytest.approx(2 * pair)
    assert source == pytest.approx(pair)

    # at balance the auxiliary tail carries the rest of twice the pair current
    sense_tail = d["MNBT"].fingers * unit * ratio("MPTA", "MPTR")
    aux = sense_tail * ratio("MXM", "MX") * ratio("MPA", "MPD")
    assert tail + aux == pytest.approx(2 * pair)


def test_matched_groups_share_their_device(sized):
    ota, _ = sized
    for group in ("pair", "sink", "source", "ncascode", "pcascode", "tail", "cmfbp", "cmfbn", "biasn", "biasp"):
        members = [device for device in ota.devices if device.group == group]
        assert members, group
        assert len({(device.model, device.finger_width, device.length) for device in members}) == 1, group
    assert ota.device("MP1").gate == "inp" and ota.device("MP2").gate == "inm"
    assert ota.device("MP1").drain == "fm" and ota.device("MP2").drain == "fp"


def test_droop_by_calculation(sized):
    _, amplifier = sized
    prediction = amplifier.prediction
    # droop = I t / C over the 100 us window on 5 pF
    expected = prediction["hold_leakage_pa"] * 1e-12 * 100e-6 / (prediction["hold_pf"] * 1e-12) * 1e3
    assert prediction["droop_mv"] == pytest.approx(expected)
    assert prediction["droop_mv"] <= 0.3


def test_buffer_margin_either_side_of_its_target(sized, tmp_path):
    _, amplifier = sized
    prediction = amplifier.prediction
    least = min(prediction["buffer_pm_least_load_deg"], prediction["buffer_pm_largest_load_deg"])
    print(f"the sized buffer keeps {least:.2f} degrees; targets 0.05 degrees either side")
    size_block("calamp", spec_with(tmp_path, "buffer", "phase_margin_deg", round(least - 0.05, 3)),
               LUT_DIR, LUT_DIR / "pelgrom.json")
    with pytest.raises(BadosError, match="hold buffer keeps"):
        size_block("calamp", spec_with(tmp_path, "buffer", "phase_margin_deg", round(least + 0.05, 3)),
                   LUT_DIR, LUT_DIR / "pelgrom.json")


def test_subcells_fit_their_instances(all_cells):
    cells = all_cells
    calamp = cells["calamp"]
    placed = {}
    for instance in calamp.instances:
        assert set(instance.pins) == set(cells[instance.cell].ports), instance.name
        placed[instance.cell] = placed.get(instance.cell, 0) + 1
    assert placed == {"ota": 1, "tswitch": 2, "holdbuffer": 2, "levelshift": 2}

    # only the inner switch touches a hold node, on its shared middle drain
    for side in ("p", "m"):
        touching = [instance.name for instance in calamp.instances if f"hold{side}" in instance.pins.values()]
        assert sorted(touching) == [f"XBUF{side.upper()}", f"XTS{side.upper()}"]
    switch = cells["tswitch"]
    assert [device.name for device in switch.devices if "hold" in (device.drain, device.source)] == ["MS2"]
    assert switch.device("MS2").drain == "hold" and switch.device("MS2").fingers == 2


def test_sizes_round_trip(sized, tmp_path):
    ota, amplifier = sized
    for sizes in (ota, amplifier):
        write_sizes(tmp_path / f"{sizes.name}.toml", sizes, ["test"])
        again = read_sizes(tmp_path / f"{sizes.name}.toml")
        assert [device.name for device in again.devices] == [device.name for device in sizes.devices]
    assert again.instances[0].cell == "ota"
    assert set(again.instances[0].pins) == set(ota.ports)


def _pair_current(sized):
    _, amplifier = sized
    return amplifier.prediction["pair_current_ua"]
