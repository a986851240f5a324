"""Lookup tables"""

import argparse
import json
import math
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from bados import kit as kits
from bados import lut, spice
from bados.cli import main as bados_main
from bados.errors import BadosError

CASES = Path(__file__).resolve().parent / "cases"
LUT_DIR = Path(__file__).resolve().parent.parent / "build" / "lut"
THIN = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"]
THICK = ["nfet_g5v0d10v5", "pfet_g5v0d10v5"]

# Synthetic table axes, two L bins with their edge at 0.5 um
WIDTHS = np.array([1.0, 2.0, 4.0])
LENGTHS = np.array([0.15, 0.3, 0.5, 1.0, 2.0])
LENGTH_BINS = np.array([0.15, 0.5, 2.0])
VSB = np.array([0.0, 0.3])
VDS = np.array([0.0, 0.45, 0.9])
VGS = np.round(np.arange(9) * 0.1, 9)


def synthetic_id(width, length, vsb, vds, vgs):
    return 1e-6 * np.exp(5 * vgs + 0.2 * vds - 0.5 * vsb) / length * width**0.1


def synthetic_vth(length):
    """A threshold with a kink at the bin edge, a power of L on either side"""
    return 0.5 * np.maximum(length / 0.5, 0.5 / length) ** 0.1


def write_synthetic(path, drop=None, zero_drain=False):
    """A table whose quantities are exponential in every voltage, so that their interpolation is exact."""
    width, length, vsb, vds, vgs = np.meshgrid(WIDTHS, LENGTHS, VSB, VDS, VGS, indexing="ij")
    current = synthetic_id(width, length, vsb, vds, vgs)
    gm = current * 10 * np.exp(-vgs)
    if zero_drain:
        current = np.where(vds == 0, 0.0, current)
        gm = np.where(vds == 0, 0.0, gm)
    ones = np.ones_like(current)
    contents = {
        "finger_width": WIDTHS,
        "length": LENGTHS,
        "length_bins": LENGTH_BINS,
        "vsb": VSB,
        "vds": VDS,
        "vgs": VGS,
        "id_w": current,
        "gm_w": gm,
        "gds_w": current * 0.05,
        "gmbs_w": current * (1 + 8 * np.exp(-(((vgs - 0.43) / 0.1) ** 2))),
        "cgg_w": 1e-15 * ones,
        "cgs_w": -(1 + vgs) * 1e-15,
        "cgd_w": (vgs - 0.3) * 1e-15,
        "cdd_w": 0.5e-15 * ones,
        "vth": synthetic_vth(length),
        "vdsat": 0.1 * ones,
        "temp": np.array(27.0),
        "supply": np.array(0.8),
        "device": np.array("nfet_01v8"),
        "corner": np.array("tt"),
        "process": np.array("tt"),
        "polarity": np.array("n"),
        "kit": np.array("sky130A"),
        "key": np.array("synthetic"),
        "format": np.array(lut.TABLE_FORMAT),
    }
    if drop:
        del contents[drop]
    np.savez_compressed(path, **contents)
    return path


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    path = write_synthetic(tmp_path_factory.mktemp("synthetic") / "nfet_01v8_tt.npz")
    return lut.LookupTable(path)


# Interpolation

def test_grid_point(table):
    print("grid point of id_w")
    value = table.lookup("id_w", L=0.5, VGS=0.3, VDS=0.45, VSB=0.3, finger_width=2.0)
    expected = 1e-6 * math.exp(1.5 + 0.09 - 0.15) / 0.5 * 2**0.1
    assert value == pytest.approx(expected, rel=1e-12)


def test_between_grid_points(table):
    print("id_w between grid points on L, VSB, VDS and VGS")
    value = table.lookup("id_w", L=0.7, VGS=0.35, VDS=0.6, VSB=0.1, finger_width=4.0)
    expected = 1e-6 * math.exp(1.75 + 0.12 - 0.05) / 0.7 * 4**0.1
    assert value == pytest.approx(expected, rel=1e-9)


def test_no_interpolation_across_a_bin_edge(table):
    print("vth has a kink at the 0.5 um bin edge; each side is exact")
    for length in (0.2, 0.4, 0.45, 0.55, 0.7, 1.5):
        value = table.lookup("vth", L=length, VGS=0.3, VDS=0.45, finger_width=1.0)
        print(f"  L = {length}: {value:.6f} V, expected {synthetic_vth(length):.6f} V")
        assert value == pytest.approx(synthetic_vth(length), rel=1e-9)


def test_linear_where_not_positive(table):
    print("negative and sign-changing quantities")
    assert table.lookup("cgs_w", L=0.5, VGS=0.35, VDS=0.45, finger_width=2.0) == pytest.approx(-1.35e-15, rel=1e-9)
    assert table.lookup("cgd_w", L=0.5, VGS=0.25, VDS=0.45, finger_width=2.0) == pytest.approx(-0.05e-15, rel=1e-9)
    # four positive nodes: a cubic of the logarithm, close to the straight line
    assert table.lookup("cgd_w", L=0.5, VGS=0.65, VDS=0.45, finger_width=2.0) == pytest.approx(0.35e-15, rel=1e-3)


def test_ratios(table):
    print("gm_id, ft, gm_gds")
    assert table.lookup("gm_id", L=1.0, VGS=0.35, VDS=0.9, finger_width=4.0) == pytest.approx(
        10 * math.exp(-0.35), rel=1e-9
    )
    gm = synthetic_id(4.0, 1.0, 0.0, 0.9, 0.3) * 10 * math.exp(-0.3)
    assert table.lookup("ft", L=1.0, VGS=0.3, VDS=0.9, finger_width=4.0) == pytest.approx(
        gm / (2 * math.pi * 1e-15), rel=1e-9
    )
    assert table.lookup("gm_gds", L=1.0, VGS=0.3, VDS=0.9, finger_width=4.0) == pytest.approx(
        200 * math.exp(-0.3), rel=1e-9
    )


def test_array_request(table):
    print("VGS and VSB as arrays")
    values = table.lookup("id_w", L=0.5, VGS=np.array([0.1, 0.2, 0.3]), VDS=0.0, finger_width=1.0)
    assert values.shape == (3,)
    assert values == pytest.approx(synthetic_id(1.0, 0.5, 0.0, 0.0, np.array([0.1, 0.2, 0.3])), rel=1e-12)
    vsb = np.linspace(0.0, 0.3, 7)
    values = table.lookup("id_w", L=1, VGS=np.full(7, 0.45), VDS=0.9, VSB=vsb, finger_width=2)
    assert values == pytest.approx(synthetic_id(2.0, 1.0, vsb, 0.9, 0.45), rel=1e-9)


def test_per_width_names(table):
    print("every stored quantity by its per-width or per-device name")
    for quantity in lut.QUANTITIES:
        assert np.isfinite(table.lookup(quantity, L=0.5, VGS=0.3, VDS=0.45, finger_width=2.0))


@pytest.mark.parametrize("quantity", lut.BASES)
def test_bare_name_refused(table, quantity):
    print(f"{quantity} without _w")
    with pytest.raises(BadosError, match=f"use {quantity}_w"):
        table.lookup(quantity, L=0.5, VGS=0.3, VDS=0.45, finger_width=2.0)


# Inverse

def test_inverse_gm_id(table):
    print("VGS and id_w at gm/ID = 8")
    vgs = table.vgs_for("gm_id", 8.0, L=0.5, VDS=0.45, VSB=0.0, finger_width=2.0)
    assert vgs == pytest.approx(math.log(1.25), abs=1e-9)
    value = table.lookup("id_w", gm_id=8.0, L=0.5, VDS=0.45, VSB=0.0, finger_width=2.0)
    assert value == pytest.approx(synthetic_id(2.0, 0.5, 0.0, 0.45, math.log(1.25)), rel=1e-9)


def test_inverse_id(table):
    print("VGS for a current density")
    target = synthetic_id(2.0, 0.5, 0.3, 0.9, 0.42)
    assert table.vgs_for("id_w", target, L=0.5, VDS=0.9, VSB=0.3, finger_width=2.0) == pytest.approx(0.42, abs=1e-9)


def test_inverse_not_monotonic(table):
    print("a bump in gmbs/id crosses 5 twice")
    with pytest.raises(BadosError, match="not monotonic"):
        table.vgs_for("gmbs_id", 5.0, L=0.5, VDS=0.45, finger_width=2.0)


def test_inverse_two_crossings_between_nodes(table):
    print("gmbs/id peaks between the nodes at 0.4 and 0.5 V")
    fine = np.linspace(0.4, 0.5, 101)
    curve = table.lookup("gmbs_id", L=0.5, VGS=fine, VDS=0.45, finger_width=2.0)
    target = 0.5 * (curve.max() + max(curve[0], curve[-1]))
    print(f"  nodes {curve[0]:.3f} and {curve[-1]:.3f}, peak {curve.max():.3f}, target {target:.3f}")
    with pytest.raises(BadosError, match=r"not monotonic .* at VGS = 0\.4\d*, 0\.4\d* V"):
        table.vgs_for("gmbs_id", target, L=0.5, VDS=0.45, finger_width=2.0)


def test_inverse_out_of_reach(table):
    print("gm/ID of 20 and of 4 lie outside 10 exp(-VGS) over 0 to 0.8 V")
    for target in (20.0, 4.0):
        with pytest.raises(BadosError, match="not reached"):
            table.lookup("id_w", gm_id=target, L=0.5, VDS=0.45, finger_width=2.0)


# Width for a current

def test_width_for_current(table):
    print("width and fingers for 100 uA and 50 uA at gm/ID = 8, where VGS = ln 1.25")
    # id_w = 1e-6 1.25^5 e^0.09 / 0.5 2^0.1 = 7.1576e-6 A/um at L 0.5, VDS 0.45, finger width 2
    density = 1e-6 * 1.25**5 * math.exp(0.09) / 0.5 * 2**0.1
    assert density == pytest.approx(7.1576e-6, rel=1e-4)
    width = table.width_for(100e-6, 8.0, L=0.5, VDS=0.45, VSB=0.0, finger_width=2.0)
    print(f"  100 uA: {width:.4f} um, {table.fingers_for(100e-6, 8.0, 0.5, 0.45, 0.0, 2.0)} fingers")
    assert width == pytest.approx(100e-6 / density, rel=1e-9) and width == pytest.approx(13.971, abs=1e-3)
    assert table.fingers_for(100e-6, 8.0, L=0.5, VDS=0.45, VSB=0.0, finger_width=2.0) == 7
    assert table.fingers_for(50e-6, 8.0, L=0.5, VDS=0.45, VSB=0.0, finger_width=2.0) == 3
    assert table.fingers_for(1e-9, 8.0, L=0.5, VDS=0.45, VSB=0.0, finger_width=2.0) == 1


def test_width_for_between_nodes(table):
    print("width at L 0.7, VDS 0.6, VSB 0.1, finger width 4, gm/ID 6")
    vgs = math.log(10 / 6)
    expected = 30e-6 / synthetic_id(4.0, 0.7, 0.1, 0.6, vgs)
    width = table.width_for(30e-6, 6.0, L=0.7, VDS=0.6, VSB=0.1, finger_width=4.0)
    print(f"  {width:.4f} um, expected {expected:.4f} um")
    assert width == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "args, message",
    [
        ({"current": 0.0}, "positive"),
        ({"current": -1e-6}, "positive"),
        ({"current": "1e-6"}, "current must be a number"),
        ({"gm_id": 20.0}, "not reached"),
        ({"gm_id": 4.0}, "not reached"),
        ({"L": 0.149}, "outside the swept range"),
        ({"L": 2.001}, "outside the swept range"),
        ({"VDS": 0.901}, "outside the swept range"),
        ({"VSB": 0.301}, "outside the swept range"),
        ({"finger_width": 3.0}, "not a swept finger width"),
        ({"finger_width": None}, "give finger_width"),
    ],
)
def test_width_for_refused(table, args, message):
    print(f"width_for with {args}")
    request = {"current": 10e-6, "gm_id": 8.0, "L": 0.5, "VDS": 0.45, "VSB": 0.0, "finger_width": 2.0}
    request.update(args)
    for method in (table.width_for, table.fingers_for):
        with pytest.raises(BadosError, match=message):
            method(**request)


# Requests refused

@pytest.mark.parametrize(
    "request_args",
    [
        {"L": 0.149},
        {"L": 2.001},
        {"VGS": -0.001},
        {"VGS": 0.801},
        {"VDS": -0.001},
        {"VDS": 0.901},
        {"VSB": -0.001},
        {"VSB": 0.301},
        {"finger_width": 0.999},
        {"finger_width": 4.001},
    ],
)
def test_outside_swept_range(table, request_args):
    print(f"just outside: {request_args}")
    args = {"L": 0.5, "VGS": 0.3, "VDS": 0.45, "VSB": 0.0, "finger_width": 2.0}
    args.update(request_args)
    with pytest.raises(BadosError, match="outside the swept range"):
        table.lookup("id_w", **args)


def test_range_edges_are_inside(table):
    print("the last grid point of each axis")
    value = table.lookup("id_w", L=2.0, VGS=0.8, VDS=0.9, VSB=0.3, finger_width=4.0)
    assert value == pytest.approx(synthetic_id(4.0, 2.0, 0.3, 0.9, 0.8), rel=1e-12)


def test_finger_width_between_swept_widths(table):
    print("finger width 1.5 um lies between two swept widths")
    with pytest.raises(BadosError, match="not a swept finger width.*1, 2, 4"):
        table.lookup("id_w", L=0.5, VGS=0.3, VDS=0.45, finger_width=1.5)


@pytest.mark.parametrize(
    "name, args",
    [
        ("L", {"L": "0.5"}),
        ("L", {"L": None}),
        ("VGS", {"VGS": "0.3"}),
        ("VDS", {"VDS": True}),
        ("VSB", {"VSB": None}),
        ("VSB", {"VSB": [0.0, 0.1]}),
        ("finger_width", {"finger_width": "2"}),
        ("gm_id", {"VGS": None, "gm_id": "8"}),
        ("VGS", {"VGS": np.array(["0.3"])}),
        ("VDS", {"VDS": np.array([True])}),
    ],
)
def test_numbers_only(table, name, args):
    print(f"lookup with {args}")
    request = {"L": 0.5, "VGS": 0.3, "VDS": 0.45, "VSB": 0.0, "finger_width": 2.0}
    request.update(args)
    with pytest.raises(BadosError, match=f"^{name} must be a number"):
        table.lookup("id_w", **request)


@pytest.mark.parametrize(
    "name, args",
    [
        ("value", {"value": "8"}),
        ("value", {"value": None}),
        ("L", {"L": False}),
        ("VDS", {"VDS": "0.45"}),
        ("VSB", {"VSB": None}),
        ("finger_width", {"finger_width": "2"}),
    ],
)
def test_numbers_only_in_vgs_for(table, name, args):
    print(f"vgs_for with {args}")
    request = {"value": 8.0, "L": 0.5, "VDS": 0.45, "VSB": 0.0, "finger_width": 2.0}
    request.update(args)
    with pytest.raises(BadosError, match=f"^{name} must be a number"):
        table.vgs_for("gm_id", **request)


@pytest.mark.parametrize("name, args", [("L", {"L": "0.5"}), ("VDS", {"VDS": None}), ("VSB", {"VSB": True})])
def test_numbers_only_in_curve(table, name, args):
    print(f"curve with {args}")
    request = {"L": 0.5, "VDS": 0.45, "VSB": 0.0, "finger_width": 2.0}
    request.update(args)
    with pytest.raises(BadosError, match=f"^{name} must be a number"):
        table.curve("gm_id", **request)


def test_quantity_not_a_name(table):
    print("quantity given as a number")
    with pytest.raises(BadosError, match="quantity must be a name"):
        table.lookup(3, L=0.5, VGS=0.3, VDS=0.45, finger_width=2.0)


def test_request_errors(table):
    print("missing finger width, unknown quantity, both VGS and gm_id")
    with pytest.raises(BadosError, match="finger_width"):
        table.lookup("id_w", L=0.5, VGS=0.3, VDS=0.45)
    with pytest.raises(BadosError, match="unknown quantity"):
        table.lookup("gm_foo", L=0.5, VGS=0.3, VDS=0.45, finger_width=2.0)
    with pytest.raises(BadosError, match="exactly one"):
        table.lookup("id_w", L=0.5, VGS=0.3, gm_id=8, VDS=0.45, finger_width=2.0)


def test_undefined_ratio_names_its_range(tmp_path):
    print("gm_id where the current is zero, at VDS = 0")
    table = lut.LookupTable(write_synthetic(tmp_path / "nfet_01v8_tt.npz", zero_drain=True))
    message = r"gm_id is undefined at VDS = 0, where id_w is zero; defined for VDS above 0 up to 0.9 V"
    with pytest.raises(BadosError, match=message):
        table.lookup("gm_id", L=0.5, VGS=0.3, VDS=0.0, finger_width=2.0)
    with pytest.raises(BadosError, match=message):
        table.vgs_for("gm_id", 8.0, L=0.5, VDS=0.0, finger_width=2.0)
    print("  and defined just above VDS = 0")
    assert table.lookup("gm_id", L=0.5, VGS=0.3, VDS=0.05, finger_width=2.0) > 0


# Table files

def test_missing_table(tmp_path):
    print("missing table")
    with pytest.raises(BadosError, match="missing; run bados lut"):
        lut.LookupTable(tmp_path / "nfet_01v8_tt.npz")


def test_truncated_table(tmp_path):
    print("a table cut to half its size, and a garbled one")
    path = write_synthetic(tmp_path / "whole.npz")
    data = path.read_bytes()
    cut = tmp_path / "cut.npz"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(BadosError, match=f"{cut}.*truncated.*run bados lut"):
        lut.LookupTable(cut)
    garbled = tmp_path / "garbled.npz"
    garbled.write_text("not a table\n")
    with pytest.raises(BadosError, match=f"{garbled}.*truncated.*run bados lut"):
        lut.LookupTable(garbled)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["cut.npz", "garbled.npz", "whole.npz"]


def test_table_without_quantity(tmp_path):
    print("table that lacks gds_w, and one of the first format")
    path = write_synthetic(tmp_path / "partial.npz", drop="gds_w")
    with pytest.raises(BadosError, match="lacks gds_w; run bados lut"):
        lut.LookupTable(path)
    path = write_synthetic(tmp_path / "old.npz")
    contents = dict(np.load(path))
    contents["format"] = np.array("1")
    np.savez_compressed(path, **contents)
    with pytest.raises(BadosError, match=f"format 1, expected {lut.TABLE_FORMAT}"):
        lut.LookupTable(path)


# Bad names, refused before anything is written

def test_unknown_kit(tmp_path):
    print("kit nokit")
    out = tmp_path / "out"
    with pytest.raises(BadosError, match="unknown kit 'nokit'"):
        lut.build_tables(["nfet_01v8"], ["tt"], out, jobs=1, kit_name="nokit")
    with pytest.raises(BadosError, match="unknown kit 'nokit'"):
        lut.load_table("nfet_01v8", "tt", tmp_path, kit_name="nokit")
    assert not out.exists()


def test_unknown_device(tmp_path):
    print("device nfet_bogus")
    out = tmp_path / "out"
    with pytest.raises(BadosError, match="unknown device 'nfet_bogus'"):
        lut.build_tables(["nfet_01v8", "nfet_bogus"], ["tt"], out, jobs=1)
    with pytest.raises(BadosError, match="unknown device 'nfet_bogus'"):
        lut.load_table("nfet_bogus", "tt", tmp_path)
    assert not out.exists()


def test_unknown_corner(tmp_path):
    print("corner hot")
    out = tmp_path / "out"
    with pytest.raises(BadosError, match="unknown corner 'hot'"):
        lut.build_tables(["nfet_01v8"], ["tt", "hot"], out, jobs=1)
    with pytest.raises(BadosError, match="unknown corner 'hot'"):
        lut.load_table("nfet_01v8", "hot", tmp_path)
    assert not out.exists()


def test_bad_job_count(tmp_path):
    print("no workers")
    out = tmp_path / "out"
    with pytest.raises(BadosError, match="--jobs"):
        lut.build_tables(["nfet_01v8"], ["tt"], out, jobs=0)
    assert not out.exists()


# Kit, corners and sweep

def test_kit_paths(tmp_path, monkeypatch):
    print("PDK_ROOT unset, and a PDK_ROOT without the library")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BadosError, match="PDK_ROOT"):
        kits.Kit()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BadosError, match="is missing"):
        kits.Kit()


def test_corner_file():
    print("corners of the limits file, and two broken ones")
    corners = kits.load_corners()
    assert corners["tt"].process == "tt" and corners["tt"].temp == 27
    assert corners["ss_hot"].supply(kits.device("pfet_g5v0d10v5")) == pytest.approx(2.97)
    with pytest.raises(BadosError, match="lacks"):
        kits.load_corners(CASES / "lut_limits_no_fields.toml")
    with pytest.raises(BadosError, match="not valid TOML"):
        kits.load_corners(CASES / "lut_limits_garbled.toml")


def test_length_bins():
    print("L bins of the kit's models, and a sweep that lacks an edge")
    kit = kits.Kit()
    thin = kit.length_bins(kits.device("nfet_01v8"), "tt")
    assert thin == (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 20.2)
    assert kit.length_bins(kits.device("pfet_01v8"), "ss") == thin
    assert kit.length_bins(kits.device("nfet_g5v0d10v5"), "tt")[:3] == (0.5, 0.6, 0.8)
    for device in kits.DEVICES.values():
        sweep = lut.make_sweep(device, kits.corner("tt"), kit=kit)
        print(f"  {device.name}: {len(sweep.lengths)} lengths, bins {sweep.length_bins}")
        assert set(sweep.length_bins) <= set(sweep.lengths)
    short = kits.Device("nfet_01v8", "n", 0.15, 0.36, "vdd", (0.15, 0.5, 1.0))
    with pytest.raises(BadosError, match="lack the model bin edges 0.18, 0.25 um"):
        lut.make_sweep(short, kits.corner("tt"), kit=kit)
    long = kits.Device("nfet_01v8", "n", 0.15, 0.36, "vdd", (0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.2, 25.0))
    with pytest.raises(BadosError, match="reach past the model bins"):
        lut.make_sweep(long, kits.corner("tt"), kit=kit)


def test_sweep_axes():
    print("sweep axes of the catalogue")
    device = kits.device("nfet_01v8")
    sweep = lut.make_sweep(device, kits.corner("tt"))
    assert sweep.vgs[0] == 0 and sweep.vgs[-1] == pytest.approx(1.8) and len(sweep.vgs) == 37
    assert list(sweep.vds[:10]) == pytest.approx([0, 0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.3])
    assert sweep.vds[-1] == pytest.approx(1.8) and len(sweep.vds) == 25
    assert sweep.lengths[0] == 0.15 and sweep.lengths[-1] == 10.0 and len(sweep.lengths) == 26
    assert sweep.vsb == (0.0, 0.3, 0.6, 0.9, 1.2)
    print("  the sizer's lengths and biases lie inside")
    for length in (0.15, 0.5, 1, 5, 6, 8):
        assert sweep.lengths[0] <= length <= sweep.lengths[-1]
    assert set(device.finger_widths) >= {1.0, 2.0, 4.0, 8.0}
    hot = lut.make_sweep(device, kits.corner("ss_hot"))
    assert hot.vgs[-1] == pytest.approx(1.65) and hot.vds[-1] == pytest.approx(1.7)
    cold = lut.make_sweep(device, kits.corner("ff_cold"))
    assert cold.vgs[-1] == pytest.approx(2.0)


@pytest.mark.parametrize("name", THICK)
def test_thick_sweep_axes(name):
    print(f"{name}: lengths, bin edges and voltages at every corner")
    kit = kits.Kit()
    device = kits.device(name)
    for corner in kits.load_corners().values():
        sweep = lut.make_sweep(device, corner, kit=kit)
        edges = kit.length_bins(device, corner.process)
        inside = [edge for edge in edges if sweep.lengths[0] <= edge <= sweep.lengths[-1]]
        vddh = corner.supplies["vddh"]
        print(f"  {corner.name}: VDDH {vddh:g} V, VGS to {sweep.vgs[-1]:g} V, VDS to {sweep.vds[-1]:g} V, "
              f"{len(sweep.lengths)} lengths, bins {inside}, points {np.prod(sweep.shape)}")
        assert inside == [0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0]
        assert set(inside) <= set(sweep.lengths) and sweep.length_bins == tuple(inside) + (10.0,)
        assert sweep.lengths[0] == device.min_length == 0.5
        assert vddh <= sweep.vgs[-1] < vddh + sweep.vgs_step and vddh <= sweep.vds[-1] < vddh + sweep.vds_step
        assert sweep.vsb == (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5)
        assert sweep.finger_widths == (1.0, 2.0, 4.0, 8.0)
        if corner.name == "ff_cold":
            assert sweep.vgs[-1] == pytest.approx(3.65) and sweep.vds[-1] == pytest.approx(3.75)


def test_lvt_sweep_axes():
    print("nfet_01v8_lvt: thin lengths and four more above the 2 um bin edge, to 1.8 V at tt")
    sweep = lut.make_sweep(kits.device("nfet_01v8_lvt"), kits.corner("tt"))
    assert set(sweep.lengths) == set(kits.THIN_LENGTHS) | {2.1, 2.2, 2.35, 2.75}
    assert sweep.vgs[-1] == pytest.approx(1.8) and sweep.vds[-1] == pytest.approx(1.8)
    assert sweep.vsb == (0.0, 0.3, 0.6, 0.9, 1.2)


def test_table_key(tmp_path, monkeypatch):
    print("the key follows sweep, corner, models and the sweep's source")
    kit = kits.Kit()
    device, corner = kits.device("nfet_01v8"), kits.corner("tt")
    sweep = lut.make_sweep(device, corner)
    full = lut.table_key(kit, device, corner, sweep)
    assert full == lut.table_key(kit, device, corner, lut.make_sweep(device, corner))
    assert lut.table_key(kit, device, corner, lut.make_sweep(device, corner, reduced=True)) != full

    print("  process, temperature and supply")
    slow = kits.corner("ss_hot")
    assert lut.table_key(kit, device, slow, lut.make_sweep(device, slow)) != full
    for changed in (
        kits.Corner("tt", "tt", 28.0, dict(corner.supplies)),
        kits.Corner("tt", "tt", corner.temp, dict(corner.supplies, vdd=1.79)),
        kits.Corner("tt", "sf", corner.temp, dict(corner.supplies)),
    ):
        assert lut.table_key(kit, device, changed, sweep) != full

    print("  the model files")
    monkeypatch.setattr(kit, "model_digest", lambda section: "other models")
    assert lut.table_key(kit, device, corner, sweep) != full
    monkeypatch.undo()

    print("  the source of lut.py, spice.py and kit.py")
    changed = []
    for source in lut.SOURCES:
        copy = tmp_path / source.name
        copy.write_bytes(source.read_bytes() + b"\n")
        changed.append(copy)
    for index in range(len(lut.SOURCES)):
        sources = list(lut.SOURCES)
        sources[index] = changed[index]
        monkeypatch.setattr(lut, "SOURCES", tuple(sources))
        assert lut.table_key(kit, device, corner, sweep) != full
    monkeypatch.setattr(lut, "SOURCES", tuple(lut.SOURCES))


def test_shortened_values():
    print("stored values keep their sign and lie within 2^-15 of the swept ones")
    values = np.random.default_rng(1).normal(size=10000).astype(np.float32) * np.float32(1e-6)
    values[:3] = (0.0, 1.0, -0.6)
    shortened = lut.shorten(values)
    assert shortened.dtype == np.float32 and shortened[0] == 0.0 and shortened[1] == 1.0
    assert np.all(np.sign(shortened) == np.sign(values))
    exact, kept = values[1:].astype(float), shortened[1:].astype(float)
    assert np.max(np.abs(kept / exact - 1)) <= 2.0 ** -(lut.KEPT_BITS + 1)


def test_packed_values():
    print("packed byte planes give back the shortened values, signs, zeros and extremes included")
    rng = np.random.default_rng(2)
    values = (rng.normal(size=(2, 3, 4, 5, 37)) * 1e-6).astype(np.float32)
    values[0, 0, 0, 0, :4] = (0.0, -0.0, 3.0e38, -1.0e-38)
    values[1, 2, 3] = np.linspace(-1e-15, 1e-15, 37)
    planes = lut.pack(values)
    assert planes.dtype == np.uint8 and planes.shape == (4,) + values.shape
    assert np.array_equal(lut.unpack(planes).view(np.uint32), lut.shorten(values).view(np.uint32))


@pytest.mark.parametrize("kind", ["cut planes", "int16"])
def test_garbled_packed_quantity(tmp_path, kind):
    print(f"a table whose id_w is {kind}")
    path = write_synthetic(tmp_path / "table.npz")
    contents = dict(np.load(path))
    planes = lut.pack(contents["id_w"])
    contents["id_w"] = planes[:3] if kind == "cut planes" else planes.astype(np.int16)
    np.savez_compressed(path, **contents)
    with pytest.raises(BadosError, match="id_w has shape .* axes give .*run bados lut"):
        lut.LookupTable(path)


def test_stored_key_of_broken_files(tmp_path):
    print("no key from a cut or a missing table")
    cut = tmp_path / "cut.npz"
    cut.write_bytes(write_synthetic(tmp_path / "whole.npz").read_bytes()[:100])
    assert lut.stored_key(cut) is None
    assert lut.stored_key(tmp_path / "none.npz") is None


def test_progress_lines_are_whole(capsys):
    print("four threads say 300 lines each")

    def talk(worker):
        for step in range(300):
            spice.say(f"lut worker{worker}", f"step {step} of 300 ({0.1 * step:.1f} s)")

    threads = [threading.Thread(target=talk, args=(worker,)) for worker in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    lines = capsys.readouterr().out.splitlines()[1:]
    assert len(lines) == 1200
    pattern = r"^\[lut worker\d\] step \d+ of 300 \(\d+\.\d s\)$"
    assert all(re.match(pattern, line) for line in lines)


# ngspice runs

def test_raw_reader(tmp_path):
    print("truncated and missing raw files")
    header = "Title: t\nPlotname: op\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nBinary:\n"
    path = tmp_path / "good.raw"
    path.write_bytes(header.encode() + np.array([1.0, 2.0]).tobytes())
    assert spice.read_raw(path, points=1)["v(b)"][0] == 2.0
    cut = tmp_path / "cut.raw"
    cut.write_bytes(header.encode() + np.array([1.0]).tobytes())
    with pytest.raises(BadosError, match="truncated"):
        spice.read_raw(cut)
    with pytest.raises(BadosError, match="points"):
        spice.read_raw(path, points=2)
    with pytest.raises(BadosError, match="missing"):
        spice.read_raw(tmp_path / "none.raw")


def test_ngspice_error_and_guard(tmp_path):
    print("an ngspice error line, and the output line limit")
    broken = "* broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BadosError, match="error"):
        spice.run_deck(broken, tmp_path / "broken", "broken")
    chatty = "* chatty\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\nprint v(a)\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(BadosError, match="more than"):
        spice.run_deck(chatty, tmp_path / "chatty", "chatty", max_lines=3)


def test_warning_lines_shown(tmp_path, capsys):
    print("five warning lines: three shown, two counted")
    lines = "".join(f"echo warning: test line {k}\n" for k in range(5))
    deck = f"* warnings\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{lines}.endc\n.end\n"
    spice.run_deck(deck, tmp_path / "warnings", "warnings")
    output = capsys.readouterr().out
    assert output.count("ngspice warning: warning: test line") == 3
    assert "2 more ngspice warning line(s)" in output


def test_missing_ngspice(tmp_path, monkeypatch):
    print("ngspice not on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BadosError, match="ngspice is not on PATH"):
        spice.ngspice_program()


# Reduced tables swept here

@pytest.fixture(scope="module")
def reduced(tmp_path_factory):
    out = tmp_path_factory.mktemp("lut")
    print("reduced nfet_01v8 and pfet_01v8 tables at tt")
    lut.build_tables(["nfet_01v8", "pfet_01v8"], ["tt"], out, jobs=2, reduced=True)
    return out


def test_reduced_tables(reduced):
    for name in ("nfet_01v8", "pfet_01v8"):
        print(f"{name}: axes and a strong-inversion current")
        table = lut.load_table(name, "tt", reduced)
        assert list(table.axes["length"]) == [0.15, 0.18, 0.25, 0.5, 1.0]
        assert list(table.axes["vds"][:3]) == pytest.approx([0.0, 0.05, 0.1])
        assert table.lookup("id_w", 0.5, VGS=1.2, VDS=0.9, finger_width=2.0) > 1e-6


def test_up_to_date_tables_are_kept(reduced, capsys):
    print("second run skips both tables")
    before = {path.name: path.stat().st_mtime_ns for path in reduced.glob("*.npz")}
    results = lut.build_tables(["nfet_01v8", "pfet_01v8"], ["tt"], reduced, jobs=2, reduced=True)
    assert results == {"nfet_01v8_tt": None, "pfet_01v8_tt": None}
    assert before == {path.name: path.stat().st_mtime_ns for path in reduced.glob("*.npz")}
    assert "up to date" in capsys.readouterr().out


def test_truncated_table_is_swept_again(reduced, capsys):
    path = lut.table_path(reduced, "nfet_01v8", "tt")
    print(f"cut {path.name} to half its size")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(BadosError, match=f"{path}.*truncated.*run bados lut"):
        lut.load_table("nfet_01v8", "tt", reduced)

    print("bados lut sweeps it again and keeps the other table")
    status = bados_main(["lut", "--reduced", "--jobs", "2", "--out", str(reduced)])
    output = capsys.readouterr().out
    assert status == 0
    assert "[lut pfet_01v8 tt]" in output and "is up to date" in output
    swept = [line for line in output.splitlines() if line.startswith("[lut nfet_01v8 tt]")]
    print("\n".join(swept))
    assert any("wrote" in line for line in swept)
    assert all(re.search(r"\(\d+\.\d s\)$| in \d+\.\d s$", line) for line in swept)
    assert lut.load_table("nfet_01v8", "tt", reduced).lookup("id_w", 0.5, VGS=1.2, VDS=0.9, finger_width=2.0) > 1e-6


def test_command_line(reduced, tmp_path, capsys):
    print("bados lut options reach the sweep")
    parser = argparse.ArgumentParser()
    lut.add_parser(parser.add_subparsers())
    args = parser.parse_args(["lut", "--reduced", "--jobs", "2", "--out", str(reduced)])
    assert args.func(args) is None
    args = parser.parse_args(["lut", "--kit", "nokit", "--out", str(tmp_path / "none")])
    with pytest.raises(BadosError, match="unknown kit"):
        args.func(args)
    assert bados_main(["lut", "--corners", "hot", "--out", str(tmp_path / "none")]) == 2
    assert "unknown corner 'hot'" in capsys.readouterr().err
    assert not (tmp_path / "none").exists()


# Sweep times

def write_times(path, jobs, wall, tables):
    path.write_text(json.dumps({"jobs": jobs, "wall": wall, "tables": tables}))
    return path


def test_compare_times(tmp_path, capsys):
    print("a 3-worker and a 1-worker sweep side by side")
    first = write_times(tmp_path / "jobs.json", 3, 20.0, {"nfet_01v8_tt": 15.0, "pfet_01v8_tt": 16.0})
    second = write_times(tmp_path / "single.json", 1, 30.0, {"nfet_01v8_tt": 14.0, "pfet_01v8_tt": None})
    lines = lut.compare_times(first, second)
    print("\n".join(lines))
    assert re.match(r"table +3 workers +1 worker$", lines[0])
    assert re.match(r"nfet_01v8_tt +15\.0 s +14\.0 s$", lines[1])
    assert re.match(r"pfet_01v8_tt +16\.0 s +-$", lines[2])
    assert re.match(r"sum of table times +31\.0 s +14\.0 s$", lines[3])
    assert re.match(r"wall time +20\.0 s +30\.0 s$", lines[4])
    assert lines[5] == "wall time of 1 worker over 3 workers: 1.50"
    assert "[lut times] wall time" in capsys.readouterr().out


def test_broken_times(tmp_path):
    print("missing, garbled and incomplete times files")
    good = write_times(tmp_path / "good.json", 1, 1.0, {})
    with pytest.raises(BadosError, match="missing"):
        lut.compare_times(tmp_path / "none.json", good)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    with pytest.raises(BadosError, match="garbled"):
        lut.compare_times(good, garbled)
    incomplete = tmp_path / "incomplete.json"
    incomplete.write_text(json.dumps({"jobs": 1, "tables": {}}))
    with pytest.raises(BadosError, match="garbled"):
        lut.compare_times(incomplete, good)


def test_times_options(reduced, tmp_path, capsys):
    print("--times writes the sweep's times, --against prints them beside an earlier file's")
    first = tmp_path / "first.json"
    assert bados_main(["lut", "--reduced", "--jobs", "2", "--out", str(reduced), "--times", str(first)]) == 0
    data = json.loads(first.read_text())
    assert data["jobs"] == 2 and data["wall"] >= 0
    assert data["tables"] == {"nfet_01v8_tt": None, "pfet_01v8_tt": None}
    second = tmp_path / "second.json"
    arguments = ["lut", "--reduced", "--jobs", "1", "--out", str(reduced), "--times", str(second), "--against"]
    assert bados_main(arguments + [str(first)]) == 0
    output = capsys.readouterr().out
    assert re.search(r"\[lut times\] table +2 workers +1 worker", output)
    assert "[lut times] wall time of 1 worker over 2 workers" in output

    print("  --against without --times, and with a missing file: nothing swept or written")
    none = tmp_path / "none"
    assert bados_main(["lut", "--out", str(none), "--against", str(first)]) == 2
    assert "--against needs --times" in capsys.readouterr().err
    assert bados_main(["lut", "--out", str(none), "--times", str(tmp_path / "t.json"), "--against",
                       str(tmp_path / "missing.json")]) == 2
    assert "missing" in capsys.readouterr().err
    assert not none.exists() and not (tmp_path / "t.json").exists()


# Full tables against a direct operating point

# Every length and VGS lies halfway between two swept points: (finger width, L, VGS, VDS, VSB).
# The gm/ID curves of pfet_01v8 (near gm/ID 15 to 18) and nfet_g5v0d10v5 (above about
# 16.5) are flat or rise again in moderate inversion, where no VGS is unique, so their
# points keep away from there.
BIASES = {
    "nfet_01v8": [
        (1.0, 0.1625, 0.675, 0.9, 0.0),
        (8.0, 0.1975, 0.825, 1.2, 0.0),
        (2.0, 0.33, 0.575, 0.6, 0.0),
        (4.0, 0.65, 0.725, 0.3, 0.3),
        (8.0, 1.4, 1.025, 0.9, 0.0),
        (1.0, 3.5, 0.625, 0.9, 0.0),
        (8.0, 7.0, 0.775, 0.5, 0.6),
        (2.0, 4.5, 1.275, 1.5, 0.0),
    ],
    "pfet_01v8": [
        (4.0, 0.1625, 1.125, 0.9, 0.0),
        (8.0, 0.2175, 0.975, 1.2, 0.0),
        (2.0, 0.385, 1.025, 0.6, 0.0),
        (1.0, 2.5, 1.025, 0.9, 0.0),
        (8.0, 0.775, 0.825, 0.3, 0.3),
        (1.0, 1.4, 1.175, 0.9, 0.0),
        (4.0, 3.5, 0.725, 0.9, 0.0),
        (8.0, 7.0, 0.925, 0.5, 0.6),
        (2.0, 4.5, 1.425, 1.5, 0.0),
    ],
    "nfet_01v8_lvt": [
        (1.0, 0.1625, 0.575, 0.9, 0.0),
        (2.0, 0.295, 0.625, 0.6, 0.3),
        (4.0, 0.55, 0.525, 0.9, 0.0),
        (8.0, 1.4, 0.775, 0.5, 0.6),
        (2.0, 2.15, 0.675, 0.9, 0.0),
        (4.0, 2.55, 0.725, 1.2, 0.0),
        (1.0, 7.0, 0.625, 0.9, 0.3),
    ],
    "nfet_g5v0d10v5": [
        (2.0, 0.525, 1.025, 1.65, 0.0),
        (8.0, 0.65, 1.225, 2.1, 0.5),
        (8.0, 0.75, 0.925, 0.6, 0.0),
        (4.0, 0.85, 0.975, 1.2, 0.0),
        (2.0, 1.4, 0.875, 1.65, 0.0),
        (1.0, 1.4, 1.525, 3.0, 0.25),
        (2.0, 2.25, 1.125, 0.9, 0.0),
        (8.0, 3.5, 2.025, 2.4, 1.0),
        (4.0, 7.0, 1.075, 1.65, 0.0),
    ],
    "pfet_g5v0d10v5": [
        (2.0, 0.525, 1.225, 1.65, 0.0),
        (8.0, 0.65, 1.425, 2.1, 0.5),
        (4.0, 0.85, 1.125, 1.2, 1.0),
        (1.0, 1.4, 1.625, 3.0, 0.25),
        (2.0, 2.25, 1.325, 0.9, 0.0),
        (8.0, 3.5, 2.225, 2.4, 1.0),
        (4.0, 7.0, 1.175, 1.65, 1.0),
    ],
}
MAX_VGS_ERROR = 2e-3
MAX_CURRENT_ERROR = 0.02


def direct_deck(kit, name, biases, parameters=("id", "gm")):
    """One instance of the kit's model per bias, each on its own nodes, for one operating point"""
    device = kits.device(name)
    sign = device.sign
    lines = [f"* direct operating points of {name}", f'.lib "{kit.library}" tt', ".temp 27"]
    for index, (width, length, vgs, vds, vsb) in enumerate(biases):
        lines += [
            f"vg{index} g{index} 0 {sign * vgs:.6g}",
            f"vd{index} d{index} 0 {sign * vds:.6g}",
            f"vb{index} b{index} 0 {-sign * vsb + 0.0:.6g}",
            f"x{index} d{index} g{index} 0 b{index} {device.model} w={width:g} l={length:g} nf=1",
        ]
    lines += [".control", "op"]
    for index in range(len(biases)):
        for parameter in parameters:
            lines.append(f"echo point {index} {parameter} $&@m.x{index}.m{device.model}[{parameter}]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def direct_points(kit, name, run_dir, biases, parameters=("id", "gm")):
    output = spice.run_deck(direct_deck(kit, name, biases, parameters), run_dir, f"direct {name}")
    values = {}
    for line in output:
        fields = line.split()
        if len(fields) == 4 and fields[0] == "point":
            values[(int(fields[1]), fields[2])] = float(fields[3])
    expected = {(index, parameter) for index in range(len(biases)) for parameter in parameters}
    if set(values) != expected:
        raise BadosError(f"direct run of {name} printed {len(values)} of {len(expected)} values")
    return values


@pytest.fixture(scope="module")
def five_tables(tables):
    """The tt tables of all five devices in build/lut, the lvt and thick ones swept here when missing or out of date"""
    print("nfet_01v8_lvt, nfet_g5v0d10v5 and pfet_g5v0d10v5 tables at tt in build/lut")
    lut.build_tables(THIN[2:] + THICK, ["tt"], LUT_DIR, min(3, os.cpu_count() or 1))
    return tables


# Swept points of every device (finger width, L, VGS, VDS, VSB), the thick pfet's last
# one at the bias of the amplifier's input pair
NODE_POINTS = {
    "nfet_01v8": [(2.0, 0.5, 0.7, 0.9, 0.3), (8.0, 0.15, 1.2, 1.8, 0.0), (1.0, 4.0, 0.45, 0.1, 1.2)],
    "pfet_01v8": [(2.0, 0.5, 0.8, 0.9, 0.3), (4.0, 1.0, 1.8, 0.3, 0.0), (8.0, 8.0, 0.5, 1.5, 1.2)],
    "nfet_01v8_lvt": [(2.0, 0.5, 0.55, 0.9, 0.3), (4.0, 2.1, 0.8, 0.6, 0.0), (1.0, 0.15, 1.8, 1.8, 1.2)],
    "nfet_g5v0d10v5": [(2.0, 1.0, 1.2, 1.65, 0.5), (8.0, 0.5, 3.3, 3.3, 0.0), (1.0, 10.0, 0.8, 0.2, 1.5)],
    "pfet_g5v0d10v5": [(4.0, 0.5, 3.3, 0.1, 0.0), (8.0, 4.0, 0.9, 3.0, 1.5), (2.0, 1.0, 1.3, 1.65, 1.0)],
}
NODE_PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgso", "cgdo")
MAX_NODE_ERROR = 0.01


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """Operating points of every device at its swept points and its biases, three runs at a time

    {name: ({(index, parameter): value} at NODE_POINTS, the same at BIASES)}
    """
    folder = tmp_path_factory.mktemp("direct")
    kit = kits.Kit()

    def run(name):
        nodes, biases = NODE_POINTS[name], BIASES[name]
        values = direct_points(kit, name, folder / name, nodes + biases, NODE_PARAMETERS)
        split = [{}, {}]
        for (index, parameter), value in values.items():
            part = 0 if index < len(nodes) else 1
            split[part][(index - part * len(nodes), parameter)] = value
        return tuple(split)

    print("direct operating points of the five devices")
    with ThreadPoolExecutor(max_workers=min(3, os.cpu_count() or 1)) as pool:
        return dict(zip(THIN + THICK, pool.map(run, THIN + THICK)))


@pytest.mark.parametrize("name", THIN + THICK)
def test_table_point_against_operating_point(five_tables, direct, name):
    table = lut.load_table(name, "tt", five_tables)
    points = NODE_POINTS[name]
    print(f"{name}: {len(points)} swept points against a direct operating point")
    for point in points:
        for axis, value in zip(("finger_width", "length", "vgs", "vds", "vsb"), point):
            assert np.min(np.abs(table.axes[axis] - value)) < 1e-9, f"{axis} {value} is not a swept point"

    worst = {}
    for index, (width, length, vgs, vds, vsb) in enumerate(points):
        value = {parameter: direct[name][0][(index, parameter)] for parameter in NODE_PARAMETERS}
        expected = {
            "id_w": abs(value["id"]) / width,
            "gm_w": value["gm"] / width,
            "gds_w": value["gds"] / width,
            "gmbs_w": value["gmbs"] / width,
            "cgg_w": (value["cgg"] + value["cgso"] + value["cgdo"]) / width,
        }
        errors = {}
        for quantity, direct_value in expected.items():
            looked_up = table.lookup(quantity, length, VGS=vgs, VDS=vds, VSB=vsb, finger_width=width)
            errors[quantity] = looked_up / direct_value - 1
            worst[quantity] = max(worst.get(quantity, 0.0), abs(errors[quantity]))
        shown = ", ".join(f"{quantity} {100 * error:+.4f} %" for quantity, error in errors.items())
        bias = f"W {width:g} L {length:g} VGS {vgs:g} VDS {vds:g} VSB {vsb:g}"
        print(f"  {bias}: id_w {expected['id_w']:.4g} A/um; {shown}")
    print("  worst: " + ", ".join(f"{quantity} {100 * error:.4f} %" for quantity, error in worst.items()))
    assert max(worst.values()) <= MAX_NODE_ERROR


@pytest.mark.parametrize("name", THIN + THICK)
def test_swept_ranges_of_every_device(five_tables, name):
    table = lut.load_table(name, "tt", five_tables)
    device = kits.device(name)
    top = {"vgs": table.axes["vgs"][-1], "vds": table.axes["vds"][-1], "vsb": table.axes["vsb"][-1]}
    size = table.path.stat().st_size / 1e6
    print(f"{name}: L {table.axes['length'][0]:g} to {table.axes['length'][-1]:g} um, VGS to {top['vgs']:g} V, "
          f"VDS to {top['vds']:g} V, VSB to {top['vsb']:g} V, supply {table.supply:g} V, {size:.1f} MB")
    assert table.axes["length"][0] == device.min_length and table.axes["length"][-1] == 10.0
    assert list(table.axes["finger_width"]) == [1.0, 2.0, 4.0, 8.0]
    assert top["vgs"] >= table.supply and top["vds"] >= table.supply
    assert top["vsb"] == (1.5 if name in THICK else 1.2)
    assert size <= 10.0

    print("  a point inside, and one just outside each range")
    inside = {"L": 1.0, "VGS": 1.0, "VDS": 1.0, "VSB": 0.3, "finger_width": 2.0}
    assert table.lookup("id_w", **inside) > 0
    outside = [
        ("L", device.min_length - 0.001), ("L", 10.001), ("VGS", -0.001), ("VGS", top["vgs"] + 0.001),
        ("VDS", -0.001), ("VDS", top["vds"] + 0.001), ("VSB", -0.001), ("VSB", top["vsb"] + 0.001),
        ("finger_width", 0.999), ("finger_width", 8.001),
    ]
    for axis, value in outside:
        with pytest.raises(BadosError, match=f"{axis} = {value:g} is outside the swept range"):
            table.lookup("id_w", **dict(inside, **{axis: value}))


@pytest.mark.parametrize("name", THIN + THICK)
def test_interpolation_against_operating_point(five_tables, direct, name):
    table = lut.load_table(name, "tt", five_tables)
    print(f"{name}: every bias between two swept lengths and two swept VGS")
    for width, length, vgs, vds, vsb in BIASES[name]:
        for axis, value in (("length", length), ("vgs", vgs)):
            nodes = table.axes[axis]
            k = np.searchsorted(nodes, value)
            assert 0 < k < len(nodes) and value == pytest.approx((nodes[k - 1] + nodes[k]) / 2, abs=1e-9)

    # five fingers carry five times the current of the one simulated
    values = direct[name][1]
    worst_current, worst_vgs, worst_width = 0.0, 0.0, 0.0
    for index, (width, length, vgs, vds, vsb) in enumerate(BIASES[name]):
        current = abs(values[(index, "id")]) / width
        gm_id = values[(index, "gm")] / abs(values[(index, "id")])
        looked_up = table.lookup("id_w", length, VGS=vgs, VDS=vds, VSB=vsb, finger_width=width)
        found = table.vgs_for("gm_id", gm_id, length, vds, vsb, width)
        total = table.width_for(5 * current * width, gm_id, length, vds, vsb, width)
        assert table.fingers_for(5 * current * width, gm_id, length, vds, vsb, width) == 5
        current_error = looked_up / current - 1
        vgs_error = found - vgs
        width_error = total / (5 * width) - 1
        print(
            f"  W {width:g} L {length:g} VGS {vgs:g} VDS {vds:g} VSB {vsb:g}: id_w {current:.4g} A/um, "
            f"table {100 * current_error:+.2f} %; gm/ID {gm_id:.2f}, table VGS {1e3 * vgs_error:+.2f} mV, "
            f"width of 5 fingers {100 * width_error:+.2f} %"
        )
        worst_current = max(worst_current, abs(current_error))
        worst_vgs = max(worst_vgs, abs(vgs_error))
        worst_width = max(worst_width, abs(width_error))
    print(f"  worst: id_w {100 * worst_current:.2f} %, VGS at gm/ID {1e3 * worst_vgs:.2f} mV, "
          f"width {100 * worst_width:.2f} %")
    assert worst_current <= MAX_CURRENT_ERROR
    assert worst_vgs <= MAX_VGS_ERROR
    assert worst_width <= MAX_CURRENT_ERROR


def test_thick_nfet_gm_id_hump_reported(five_tables):
    table = lut.load_table("nfet_g5v0d10v5", "tt", five_tables)
    vgs, gm_id = table.curve("gm_id", L=2.0, VDS=0.45, VSB=0.0, finger_width=1.0)
    low = int(np.argmin(np.where((vgs > 0.2) & (vgs < 0.6), gm_id, np.inf)))
    high = int(np.argmax(np.where((vgs > 0.6) & (vgs < 1.0), gm_id, -np.inf)))
    print(f"nfet_g5v0d10v5 at L 2: gm/ID falls to {gm_id[low]:.2f} at VGS {vgs[low]:g} V and rises to "
          f"{gm_id[high]:.2f} at {vgs[high]:g} V")
    assert gm_id[high] > gm_id[low] + 0.5
    target = 0.5 * (gm_id[low] + gm_id[high])
    with pytest.raises(BadosError, match=f"not monotonic in VGS at L = 2, VDS = 0.45, VSB = 0; it equals {target:g}"):
        table.vgs_for("gm_id", target, L=2.0, VDS=0.45, VSB=0.0, finger_width=1.0)
    print("  below the hump the VGS is unique")
    assert 0.8 < table.vgs_for("gm_id", 14.0, L=2.0, VDS=0.45, VSB=0.0, finger_width=1.0) < 1.0
