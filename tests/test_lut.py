"""Lookup tables"""

import argparse
import math

import numpy as np
import pytest

from bados import kit as kits
from bados import lut, spice
from bados.errors import BadosError

# Synthetic table axes
WIDTHS = np.array([1.0, 2.0, 4.0])
LENGTHS = np.array([0.15, 0.5, 1.0, 2.0])
VSB = np.array([0.0, 0.3])
VDS = np.array([0.0, 0.45, 0.9])
VGS = np.round(np.arange(9) * 0.1, 9)


def synthetic_id(width, length, vsb, vds, vgs):
    return 1e-6 * np.exp(5 * vgs + 0.2 * vds - 0.5 * vsb) / length * width**0.1


def write_synthetic(path, drop=None):
    """A table whose id is exponential in every voltage, so that its interpolation is exact."""
    width, length, vsb, vds, vgs = np.meshgrid(WIDTHS, LENGTHS, VSB, VDS, VGS, indexing="ij")
    current = synthetic_id(width, length, vsb, vds, vgs)
    ones = np.ones_like(current)
    contents = {
        "finger_width": WIDTHS,
        "length": LENGTHS,
        "vsb": VSB,
        "vds": VDS,
        "vgs": VGS,
        "id": current,
        "gm": current * 10 * np.exp(-vgs),
        "gds": current * 0.05,
        "gmbs": current * (1 + 8 * np.exp(-(((vgs - 0.4) / 0.1) ** 2))),
        "cgg": 1e-15 * ones,
        "cgs": -(1 + vgs) * 1e-15,
        "cgd": (vgs - 0.3) * 1e-15,
        "cdd": 0.5e-15 * ones,
        "vth": 0.5 * ones,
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


def test_grid_point(table):
    print("grid point of id")
    value = table.lookup("id", L=0.5, VGS=0.3, VDS=0.45, VSB=0.3, finger_width=2.0)
    expected = 1e-6 * math.exp(1.5 + 0.09 - 0.15) / 0.5 * 2**0.1
    assert value == pytest.approx(expected, rel=1e-12)


def test_between_grid_points(table):
    print("id between grid points on every axis")
    value = table.lookup("id_w", L=0.7, VGS=0.35, VDS=0.6, VSB=0.1, finger_width=1.5)
    expected = 1e-6 * math.exp(1.75 + 0.12 - 0.05) / 0.7 * 1.5**0.1
    assert value == pytest.approx(expected, rel=1e-9)


def test_linear_where_not_positive(table):
    print("negative and sign-changing quantities")
    assert table.lookup("cgs", L=0.5, VGS=0.35, VDS=0.45, finger_width=2.0) == pytest.approx(-1.35e-15, rel=1e-9)
    assert table.lookup("cgd", L=0.5, VGS=0.25, VDS=0.45, finger_width=2.0) == pytest.approx(-0.05e-15, rel=1e-9)
    # both neighbours positive: geometric mean of 0.2 and 0.3 fF
    assert table.lookup("cgd", L=0.5, VGS=0.55, VDS=0.45, finger_width=2.0) == pytest.approx(
        math.sqrt(0.06) * 1e-15, rel=1e-9
    )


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
    print("VGS as an array")
    values = table.lookup("id", L=0.5, VGS=np.array([0.1, 0.2, 0.3]), VDS=0.0, finger_width=1.0)
    assert values.shape == (3,)
    assert values == pytest.approx(synthetic_id(1.0, 0.5, 0.0, 0.0, np.array([0.1, 0.2, 0.3])), rel=1e-12)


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


def test_inverse_out_of_reach(table):
    print("gm/ID of 20 and of 4 lie outside 10 exp(-VGS) over 0 to 0.8 V")
    for target in (20.0, 4.0):
        with pytest.raises(BadosError, match="not reached"):
            table.lookup("id_w", gm_id=target, L=0.5, VDS=0.45, finger_width=2.0)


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
        table.lookup("id", **args)


def test_range_edges_are_inside(table):
    print("the last grid point of each axis")
    value = table.lookup("id", L=2.0, VGS=0.8, VDS=0.9, VSB=0.3, finger_width=4.0)
    assert value == pytest.approx(synthetic_id(4.0, 2.0, 0.3, 0.9, 0.8), rel=1e-12)


def test_request_errors(table):
    print("missing finger width, unknown quantity, both VGS and gm_id")
    with pytest.raises(BadosError, match="finger_width"):
        table.lookup("id", L=0.5, VGS=0.3, VDS=0.45)
    with pytest.raises(BadosError, match="unknown quantity"):
        table.lookup("gm_foo", L=0.5, VGS=0.3, VDS=0.45, finger_width=2.0)
    with pytest.raises(BadosError, match="exactly one"):
        table.lookup("id", L=0.5, VGS=0.3, gm_id=8, VDS=0.45, finger_width=2.0)


def test_missing_table(tmp_path):
    print("missing table")
    with pytest.raises(BadosError, match="missing"):
        lut.LookupTable(tmp_path / "nfet_01v8_tt.npz")


def test_truncated_table(tmp_path):
    print("truncated and garbled tables")
    path = write_synthetic(tmp_path / "whole.npz")
    data = path.read_bytes()
    cut = tmp_path / "cut.npz"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(BadosError, match="unreadable or truncated"):
        lut.LookupTable(cut)
    garbled = tmp_path / "garbled.npz"
    garbled.write_text("not a table\n")
    with pytest.raises(BadosError, match="unreadable or truncated"):
        lut.LookupTable(garbled)


def test_table_without_quantity(tmp_path):
    print("table that lacks gds")
    path = write_synthetic(tmp_path / "partial.npz", drop="gds")
    with pytest.raises(BadosError, match="lacks gds"):
        lut.LookupTable(path)


def test_unknown_device_and_kit(tmp_path):
    print("unknown device, corner and kit write nothing")
    out = tmp_path / "out"
    with pytest.raises(BadosError, match="unknown device"):
        lut.build_tables(["nfet_bogus"], ["tt"], out, jobs=1)
    with pytest.raises(BadosError, match="unknown kit"):
        lut.build_tables(["nfet_01v8"], ["tt"], out, jobs=1, kit_name="nokit")
    with pytest.raises(BadosError, match="unknown corner"):
        lut.build_tables(["nfet_01v8"], ["hot"], out, jobs=1)
    with pytest.raises(BadosError, match="unknown device"):
        lut.load_table("nfet_bogus", "tt", tmp_path)
    with pytest.raises(BadosError, match="unknown kit"):
        lut.load_table("nfet_01v8", "tt", tmp_path, kit_name="nokit")
    assert not out.exists()


def test_kit_paths(tmp_path, monkeypatch):
    print("PDK_ROOT unset, and a PDK_ROOT without the library")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BadosError, match="PDK_ROOT"):
        kits.Kit()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BadosError, match="is missing"):
        kits.Kit()


def test_corner_file(tmp_path):
    print("corners of the limits file, and a garbled one")
    corners = kits.load_corners()
    assert corners["tt"].process == "tt" and corners["tt"].temp == 27
    assert corners["ss_hot"].supply(kits.device("pfet_g5v0d10v5")) == pytest.approx(2.97)
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]]\nname = 'tt'\n")
    with pytest.raises(BadosError, match="lacks"):
        kits.load_corners(garbled)
    garbled.write_text("[[corner\n")
    with pytest.raises(BadosError, match="not valid TOML"):
        kits.load_corners(garbled)


def test_sweep_axes():
    print("sweep axes of the catalogue")
    sweep = lut.make_sweep(kits.device("nfet_01v8"), kits.corner("tt"))
    assert sweep.vgs[0] == 0 and sweep.vgs[-1] == pytest.approx(1.8) and len(sweep.vgs) == 73
    assert sweep.vds[-1] == pytest.approx(1.8) and len(sweep.vds) == 19
    assert sweep.lengths[0] == 0.15 and sweep.lengths[-1] == 10.0
    sweep = lut.make_sweep(kits.device("nfet_01v8"), kits.corner("ff_cold"))
    assert sweep.vgs[-1] == pytest.approx(2.0)


def test_table_key(tmp_path, monkeypatch):
    print("the key follows the sweep, the code version and the model section")
    kit = kits.Kit()
    device, corner = kits.device("nfet_01v8"), kits.corner("tt")
    full = lut.table_key(kit, device, corner, lut.make_sweep(device, corner))
    reduced = lut.table_key(kit, device, corner, lut.make_sweep(device, corner, reduced=True))
    assert full != reduced
    assert full == lut.table_key(kit, device, corner, lut.make_sweep(device, corner))
    slow = kits.corner("ss_hot")
    assert lut.table_key(kit, device, slow, lut.make_sweep(device, slow)) != full
    monkeypatch.setattr(lut, "SWEEP_VERSION", lut.SWEEP_VERSION + "-next")
    assert lut.table_key(kit, device, corner, lut.make_sweep(device, corner)) != full
    cut = tmp_path / "cut.npz"
    cut.write_bytes(write_synthetic(tmp_path / "whole.npz").read_bytes()[:100])
    assert lut.stored_key(cut) is None
    assert lut.stored_key(tmp_path / "none.npz") is None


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


def test_missing_ngspice(tmp_path, monkeypatch):
    print("ngspice not on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BadosError, match="ngspice is not on PATH"):
        spice.ngspice_program()


# Tables swept by ngspice

POINT = {"finger_width": 2.0, "L": 0.5, "VGS": 1.2, "VDS": 0.9, "VSB": 0.3}


def direct_operating_point(run_dir):
    """Both devices at POINT in their own deck, as a second simulation."""
    kit = kits.Kit()
    lines = ["* direct operating point", f'.lib "{kit.library}" tt', ".temp 27"]
    for name, sign in (("nfet_01v8", 1), ("pfet_01v8", -1)):
        tag = name[0]
        lines += [
            f"vg{tag} g{tag} 0 {sign * POINT['VGS']}",
            f"vd{tag} d{tag} 0 {sign * POINT['VDS']}",
            f"vb{tag} b{tag} 0 {-sign * POINT['VSB']}",
            f"x{tag} d{tag} g{tag} 0 b{tag} sky130_fd_pr__{name} w={POINT['finger_width']} l={POINT['L']} nf=1",
        ]
    lines += [".control", "op"]
    for name in ("nfet_01v8", "pfet_01v8"):
        device = f"@m.x{name[0]}.msky130_fd_pr__{name}"
        for parameter in ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo"):
            lines.append(f"echo {name} {parameter} $&{device}[{parameter}]")
    lines += [".endc", ".end", ""]
    output = spice.run_deck("\n".join(lines), run_dir, "direct")
    values = {}
    for line in output:
        fields = line.split()
        if len(fields) == 3 and fields[0] in ("nfet_01v8", "pfet_01v8"):
            values[(fields[0], fields[1])] = float(fields[2])
    return values


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    out = tmp_path_factory.mktemp("lut")
    lut.build_tables(["nfet_01v8", "pfet_01v8"], ["tt"], out, jobs=2, reduced=True)
    return out, direct_operating_point(out / "direct")


def test_table_against_operating_point(swept):
    out, direct = swept
    width = POINT["finger_width"]
    for name in ("nfet_01v8", "pfet_01v8"):
        print(f"{name} table point against a direct operating point")
        table = lut.load_table(name, "tt", out)
        args = {key: value for key, value in POINT.items()}
        expected = {
            "id": abs(direct[(name, "id")]) / width,
            "gm": direct[(name, "gm")] / width,
            "gds": direct[(name, "gds")] / width,
            "vth": abs(direct[(name, "vth")]),
            "cgg": (direct[(name, "cgg")] + direct[(name, "cgso")] + direct[(name, "cgdo")]) / width,
        }
        for quantity, value in expected.items():
            got = table.lookup(quantity, **args)
            print(f"  {quantity}: table {got:.5g}, direct {value:.5g}")
            assert got == pytest.approx(value, rel=0.01)
        assert table.lookup("id", **args) > 1e-6


def test_up_to_date_tables_are_kept(swept, capsys):
    out, _ = swept
    print("second run skips both tables")
    before = {path.name: path.stat().st_mtime_ns for path in out.glob("*.npz")}
    results = lut.build_tables(["nfet_01v8", "pfet_01v8"], ["tt"], out, jobs=2, reduced=True)
    assert results == {"nfet_01v8_tt": None, "pfet_01v8_tt": None}
    assert before == {path.name: path.stat().st_mtime_ns for path in out.glob("*.npz")}
    assert "up to date" in capsys.readouterr().out


def test_command_line(swept, tmp_path):
    out, _ = swept
    print("bados lut options reach the sweep")
    parser = argparse.ArgumentParser()
    lut.add_parser(parser.add_subparsers())
    args = parser.parse_args(["lut", "--reduced", "--jobs", "2", "--out", str(out)])
    assert args.func(args) is None
    args = parser.parse_args(["lut", "--kit", "nokit", "--out", str(tmp_path / "none")])
    with pytest.raises(BadosError, match="unknown kit"):
        args.func(args)
    assert not (tmp_path / "none").exists()
