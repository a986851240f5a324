"""Pelgrom fit"""

import argparse
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from bados import kit as kits
from bados import pelgrom, spice
from bados.errors import BadosError

CASES = Path(__file__).resolve().parent / "cases"
GRID_CASE = CASES / "pelgrom_grid.json"


def test_fit_through_origin():
    print("slope and residual of a hand-checked fit")
    slope, residual = pelgrom.fit_through_origin([1.0, 0.5], [2.0, 1.0])
    assert slope == pytest.approx(2.0) and residual == pytest.approx(0.0, abs=1e-12)
    # points (1, 3) and (0.5, 1), weighted 1/9 and 1 by their relative error:
    # slope (3/9 + 0.5) / (1/9 + 0.25) = 30/13, errors 3 - 30/13 and 1 - 15/13
    slope, residual = pelgrom.fit_through_origin([1.0, 0.5], [3.0, 1.0])
    assert slope == pytest.approx(30 / 13)
    assert residual == pytest.approx(math.sqrt(((3 - 30 / 13) ** 2 + (1 - 15 / 13) ** 2) / 2))
    slope, _ = pelgrom.fit_through_origin([0.5, 1.0], [1.0, 3.0])
    assert slope == pytest.approx(30 / 13)


def test_size_statistics():
    print("beta spread of a pure threshold spread is zero")
    rng = np.random.default_rng(3)
    vth = 0.5 + 0.002 * rng.standard_normal(200)
    gm_id = 5.0
    current = 1e-5 * (1 - gm_id * (vth - vth.mean()))
    gm = np.full_like(vth, gm_id * current.mean())
    stats = pelgrom.size_statistics(vth, current, gm)
    assert stats["sigma_vt_mv"] == pytest.approx(math.sqrt(2) * 1e3 * np.std(vth, ddof=1))
    assert stats["sigma_beta_pct"] == pytest.approx(0.0, abs=1e-9)
    assert stats["sigma_id_pct"] == pytest.approx(100 * gm_id * np.std(vth, ddof=1), rel=1e-6)

    print("a beta spread of 1 % on top of it is found")
    beta = 0.01 * rng.standard_normal(200)
    stats = pelgrom.size_statistics(vth, current * (1 + beta), gm)
    assert stats["sigma_beta_pct"] == pytest.approx(math.sqrt(2) * 100 * np.std(beta, ddof=1), rel=0.05)


def synthetic(errors, slope=5.0):
    """A 2 x 2 grid of slope / sqrt(W L), each point scaled by 1 + its error."""
    widths, lengths = (1.0, 4.0), (1.0, 4.0)
    sigma = np.array([[slope / math.sqrt(w * l) for l in lengths] for w in widths])
    return widths, lengths, sigma * (1 + np.array(errors))


def expected_slope(errors, slope=5.0):
    # with weights 1 / sigma^2 the slope is A sum(1 / (1 + e)) / sum(1 / (1 + e)^2)
    factors = 1 + np.array(errors).ravel()
    return slope * np.sum(1 / factors) / np.sum(1 / factors**2)


def test_slope_fit_synthetic():
    print("a grid on 5 / sqrt(W L) gives A = 5 and no deviation")
    slope, residual, largest = pelgrom.slope_fit(*synthetic([[0, 0], [0, 0]]))
    assert slope == pytest.approx(5.0) and residual == pytest.approx(0.0, abs=1e-12)
    assert abs(largest["largest_pct"]) < 1e-6

    print("one point off by -10 %, first and last in the grid")
    for errors, where in (([[-0.1, 0], [0, 0]], (1.0, 1.0)), ([[0, 0], [0, -0.1]], (4.0, 4.0))):
        slope, _, largest = pelgrom.slope_fit(*synthetic(errors))
        assert slope == pytest.approx(expected_slope(errors))
        # others sit at 1 / 1.03 - 1 = +3.0 %, the low point at 0.9 x 1.03 - 1 = -7.3 %
        assert (largest["width_um"], largest["length_um"]) == where
        assert largest["largest_pct"] == pytest.approx(100 * (0.9 * 5.0 / expected_slope(errors) - 1), abs=1e-3)
        assert largest["largest_pct"] < -7

    print("two points off by +10 % and +20 %, in both orders")
    for errors, where in (([[0.1, 0], [0, 0.2]], (4.0, 4.0)), ([[0.2, 0], [0, 0.1]], (1.0, 1.0))):
        slope, _, largest = pelgrom.slope_fit(*synthetic(errors))
        assert slope == pytest.approx(expected_slope(errors))
        assert (largest["width_um"], largest["length_um"]) == where
        assert largest["largest_pct"] == pytest.approx(100 * (1.2 * 5.0 / expected_slope(errors) - 1), abs=1e-3)


def test_missing_vector_fails():
    print("a raw file without an instance's vector fails")
    device = kits.device("nfet_01v8")
    raw = {pelgrom.lut.parameter_vector("x0_0", device, parameter).lower(): np.ones(1) for parameter in pelgrom.MISMATCH_PARAMS}
    with pytest.raises(BadosError, match="mismatch.raw has no vector"):
        pelgrom.analyse(raw, device, [(1.0, 1.0)], 2, "mismatch.raw")


def test_deck_seeds():
    print("deck seeds differ over every device of the catalogue and 50 decks")
    seeds = [pelgrom.deck_seed(1, kits.device(name), index) for name in kits.DEVICES for index in range(50)]
    assert len(set(seeds)) == len(seeds)
    assert pelgrom.deck_seed(1, kits.device("nfet_01v8"), 0) == 1
    assert pelgrom.deck_seed(1, kits.device("pfet_01v8"), 0) == 2


def test_read_grid_interpolation():
    print("log-log interpolation on the 2 x 2 case grid")
    grid = pelgrom.read_grid(GRID_CASE, "nfet_01v8")
    # W 2 and L 1 sit half way on both log axes: the geometric mean of 8, 2, 4, 1
    assert grid.sigma_vt_mv(2.0, 1.0) == pytest.approx(2 * math.sqrt(2))
    assert grid.sigma_beta_pct(2.0, 1.0) == pytest.approx(0.02 * math.sqrt(2) * 5)
    # on the W = 1 edge half way in L: sqrt(8 x 2)
    assert grid.sigma_vt_mv(1.0, 1.0) == pytest.approx(4.0)
    assert grid.sigma_vt_mv(1.0, 0.5) == pytest.approx(8.0)
    assert grid.sigma_vt_mv(4.0, 2.0) == pytest.approx(1.0)
    assert isinstance(grid.sigma_vt_mv(3, 1), float)
    assert grid.covers(1.0, 0.5) and grid.covers(4.0, 2.0)

    print("just past each edge fails and names the range")
    for width, length in ((0.999, 1.0), (4.004, 1.0), (2.0, 0.4995), (2.0, 2.002)):
        assert not grid.covers(width, length)
        with pytest.raises(BadosError, match="W from 1 to 4 um, L from 0.5 to 2 um"):
            grid.sigma_vt_mv(width, length)
        with pytest.raises(BadosError, match="outside the mismatch grid"):
            grid.sigma_beta_pct(width, length)

    print("sizes that are not positive numbers fail")
    for width, length in (("2", 1.0), (2.0, None), (True, 1.0), (float("nan"), 1.0), (2.0, 0.0)):
        with pytest.raises(BadosError, match="positive number"):
            grid.sigma_vt_mv(width, length)


def test_read_grid_errors(tmp_path):
    path = tmp_path / "pelgrom.json"
    print("missing, garbled and truncated files name the file")
    with pytest.raises(BadosError, match=f"{path}.*missing"):
        pelgrom.read_grid(path, "nfet_01v8")
    path.write_text("{not json")
    with pytest.raises(BadosError, match=f"{path}.*not valid JSON"):
        pelgrom.read_grid(path, "nfet_01v8")
    text = GRID_CASE.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(BadosError, match=f"{path}.*not valid JSON"):
        pelgrom.read_grid(path, "nfet_01v8")

    print("unknown device and an entry without a grid")
    with pytest.raises(BadosError, match=f"{GRID_CASE}.*no entry for nfet_bogus"):
        pelgrom.read_grid(GRID_CASE, "nfet_bogus")
    with pytest.raises(BadosError, match=f"{GRID_CASE}.*pfet_01v8 has no grid"):
        pelgrom.read_grid(GRID_CASE, "pfet_01v8")

    print("garbled grid values")
    entries = json.loads(text)
    cases = (
        ("widths_um", [1.0], "widths_um is not an increasing list"),
        ("widths_um", [4.0, 1.0], "widths_um is not an increasing list"),
        ("lengths_um", [0.5, "2"], "lengths_um is not an increasing list"),
        ("sigma_vt_mv", [[8.0, 2.0]], "sigma_vt_mv is not a 2 x 2 table"),
        ("sigma_beta_pct", [[0.4, 0.1], [0.2]], "sigma_beta_pct is not a 2 x 2 table"),
        ("sigma_vt_mv", [[8.0, 2.0], [4.0, None]], "sigma_vt_mv holds a value that is not a positive number"),
        ("sigma_vt_mv", [[8.0, 2.0], [4.0, 0.0]], "sigma_vt_mv holds a value that is not a positive number"),
    )
    for key, value, message in cases:
        broken = json.loads(text)
        broken["nfet_01v8"]["grid"][key] = value
        path.write_text(json.dumps(broken))
        with pytest.raises(BadosError, match=f"{path}.*{message}"):
            pelgrom.read_grid(path, "nfet_01v8")

    print("the case file still reads through read_coefficients")
    assert pelgrom.read_coefficients(GRID_CASE, "nfet_01v8")["a_vt_mv_um"] == entries["nfet_01v8"]["a_vt_mv_um"]


def test_read_coefficients_errors(tmp_path):
    print("missing, garbled and incomplete coefficient files")
    path = tmp_path / "pelgrom.json"
    with pytest.raises(BadosError, match="missing"):
        pelgrom.read_coefficients(path, "nfet_01v8")
    path.write_text("{not json")
    with pytest.raises(BadosError, match="not valid JSON"):
        pelgrom.read_coefficients(path, "nfet_01v8")
    path.write_text(json.dumps({"pfet_01v8": {"a_vt_mv_um": 8.0}}))
    with pytest.raises(BadosError, match="no entry for nfet_01v8"):
        pelgrom.read_coefficients(path, "nfet_01v8")
    with pytest.raises(BadosError, match="lacks a_beta_pct_um"):
        pelgrom.read_coefficients(path, "pfet_01v8")


def test_input_errors(tmp_path):
    print("nokit, unknown device, samples, jobs and grids past their limits write nothing")
    out = tmp_path / "pelgrom.json"
    cases = (
        ({"kit_name": "nokit"}, "unknown kit"),
        ({"device_names": ["nfet_bogus"]}, "unknown device"),
        ({"samples": 1}, "samples"),
        ({"samples": pelgrom.MAX_SAMPLES + 1}, "samples"),
        ({"jobs": 0}, "jobs"),
        ({"widths": [4.0]}, "two or more widths"),
        ({"widths": [4.0, 2.0]}, "increasing"),
        ({"widths": [4.0, 4.0]}, "increasing"),
        ({"lengths": [1.0, float("inf")]}, "increasing"),
        ({"lengths": ["a", 1.0]}, "must be numbers"),
        ({"widths": [0.35, 1.0]}, "least width of 0.36"),
        ({"lengths": [0.14, 1.0]}, "least length of 0.15"),
    )
    for change, message in cases:
        arguments = {"device_names": ["nfet_01v8"], "out": out} | change
        with pytest.raises(BadosError, match=message):
            pelgrom.fit_devices(**arguments)
    assert not out.exists()


def direct_pair_sigma(run_dir, device_name, width, length, pairs=200, seed=11):
    """Sigma of the VT difference of pairs of one size in mV, drawn in one deck of its own."""
    kit = kits.Kit()
    device = kits.device(device_name)
    fingers = pelgrom.finger_count(width)
    sign = device.sign
    lines = ["* direct pair mismatch", f'.lib "{kit.library}" tt_mm', f".option seed={seed}", ".temp 27"]
    lines += [f"vg g 0 {sign * 1.2:g}", f"vd d 0 {sign * 0.9:g}", "vs s 0 0", "vb b 0 0"]
    for pair in range(pairs):
        for side in "ab":
            lines.append(f"x{side}{pair} d g s b {device.model} w={width:g} l={length:g} nf={fingers}")
    lines += [".control", "op"]
    for pair in range(pairs):
        for side in "ab":
            lines.append(f"echo vth {side} {pair} $&@m.x{side}{pair}.m{device.model}[vth]")
    lines += [".endc", ".end", ""]
    output = spice.run_deck("\n".join(lines), run_dir, f"pairs {device_name} {width:g} x {length:g}")
    vth = {}
    for line in output:
        fields = line.split()
        if len(fields) == 4 and fields[0] == "vth":
            vth[(fields[1], int(fields[2]))] = float(fields[3])
    assert len(vth) == 2 * pairs
    difference = np.array([vth[("a", pair)] - vth[("b", pair)] for pair in range(pairs)])
    return 1e3 * float(np.std(difference, ddof=1))


def run_command(arguments):
    parser = argparse.ArgumentParser()
    pelgrom.add_parser(parser.add_subparsers())
    args = parser.parse_args(["pelgrom"] + arguments)
    args.func(args)


# Each size is fitted on the two widths and two lengths around it, and one
# pair deck of its own (seed 11) is run beside it, three ngspice runs at once.
CHECKS = (
    ("nfet_01v8", 1.4, 0.7, ["1", "2"], ["0.5", "1"]),
    ("nfet_01v8", 80.0, 6.0, ["64", "128"], ["4", "8"]),
    ("pfet_01v8", 320.0, 6.0, ["256", "512"], ["4", "8"]),
)


def test_grid_against_direct_pairs(tmp_path, capsys):
    print("grid fits through the command and direct pair decks, 200 samples each")
    outs = [tmp_path / f"fit{k}" / "pelgrom.json" for k in range(len(CHECKS))]
    outs[0].parent.mkdir()
    outs[0].write_text(json.dumps({"nfet_01v8_lvt": {"a_vt_mv_um": 8.0}}))
    with ThreadPoolExecutor(max_workers=3) as pool:
        direct = [
            pool.submit(direct_pair_sigma, tmp_path / f"pairs{k}", device, width, length)
            for k, (device, width, length, _, _) in enumerate(CHECKS)
        ]
        fits = [
            pool.submit(
                run_command,
                ["--devices", device, "--jobs", "1", "--out", str(out), "--widths", *widths, "--lengths", *lengths],
            )
            for out, (device, _, _, widths, lengths) in zip(outs, CHECKS)
        ]
        for future in fits:
            future.result()
        sigmas = [future.result() for future in direct]
    printed = capsys.readouterr().out
    print(printed)
    assert "A_VT" in printed and "single slope off by up to" in printed

    print("stored entries keep the old keys and gain the grid")
    entries = json.loads(outs[0].read_text())
    assert entries["nfet_01v8_lvt"] == {"a_vt_mv_um": 8.0}
    entry = entries["nfet_01v8"]
    for field in ("a_vt_mv_um", "a_beta_pct_um", "areas_um2", "sigma_vt_mv", "residual", "samples", "seed", "bias"):
        assert field in entry
    assert entry["areas_um2"] == [0.5, 1.0, 1.0, 2.0]
    assert entry["samples"] == pelgrom.DEFAULT_SAMPLES and entry["seed"] == pelgrom.DEFAULT_SEED
    assert entry["grid"]["deck_seeds"] == [1] and entry["grid"]["sampling_error_pct"] == pytest.approx(5.01, abs=0.01)
    assert set(entry["slope_deviation"]) == {"vt", "beta"}
    assert json.loads(outs[1].read_text())["nfet_01v8"]["grid"]["fingers"] == [8, 16]
    pfet = json.loads(outs[2].read_text())["pfet_01v8"]["grid"]
    assert pfet["fingers"] == [32, 64] and pfet["deck_seeds"] == [2]

    print("per-size sigma of the grid against the direct pairs")
    errors = []
    for out, sigma, (device, width, length, _, _) in zip(outs, sigmas, CHECKS):
        grid = pelgrom.read_grid(out, device)
        predicted = grid.sigma_vt_mv(width, length)
        error = predicted / sigma - 1
        errors.append(error)
        print(
            f"{device} W {width:g} x L {length:g} um nf {pelgrom.finger_count(width)}: "
            f"direct {sigma:.4f} mV, grid {predicted:.4f} mV, error {100 * error:+.1f} %"
        )
    assert all(abs(error) < 0.2 for error in errors)
