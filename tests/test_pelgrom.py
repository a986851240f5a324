"""Pelgrom fit"""

import argparse
import json
import math
import struct
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from bados import kit as kits
from bados import pelgrom, spice
from bados.errors import BadosError

CASES = Path(__file__).resolve().parent / "cases"
GRID_CASE = CASES / "pelgrom_grid.json"
SHOW_CASE = CASES / "pelgrom_show.txt"
MODELS_CASE = CASES / "pelgrom_models.spice"
THICK = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")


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


def test_fit_bias():
    print("every device sits within its own supply at tt")
    corner = kits.corner("tt")
    for name, device in kits.DEVICES.items():
        bias = pelgrom.fit_bias(device, corner)
        supply = corner.supply(device)
        print(f"{name}: VGS {bias['vgs']} V, VDS {bias['vds']} V on {device.supply} = {supply} V")
        assert 0 < bias["vds"] < bias["vgs"] < supply
    assert pelgrom.fit_bias(kits.device("nfet_01v8"), corner) == {"vgs": 1.2, "vds": 0.9, "vsb": 0.0}
    for name in THICK:
        assert pelgrom.fit_bias(kits.device(name), corner) == {"vgs": 2.2, "vds": 1.65, "vsb": 0.0}

    print("a supply of zero or below fails for the devices on it only")
    for supply in (0.0, -3.3):
        broken = kits.Corner("broken", "tt", 27.0, {"vdd": 1.8, "vddh": supply})
        assert pelgrom.fit_bias(kits.device("nfet_01v8"), broken)["vgs"] == 1.2
        with pytest.raises(BadosError, match="pfet_g5v0d10v5.*within its vddh supply"):
            pelgrom.fit_bias(kits.device("pfet_g5v0d10v5"), broken)


def test_default_grids():
    print("default grids start at each device's own least size and reach the block sizes")
    for name, device in kits.DEVICES.items():
        widths, lengths = pelgrom.default_grid(device)
        print(f"{name}: W {widths[0]:g}..{widths[-1]:g} um, L {lengths[0]:g}..{lengths[-1]:g} um, {len(widths) * len(lengths)} sizes")
        assert pelgrom.check_axis("width", widths, device.min_width) == widths
        assert pelgrom.check_axis("length", lengths, device.min_length) == lengths
        assert widths[-1] >= 512 and lengths[-1] >= 10
    for name in THICK:
        widths, lengths = pelgrom.default_grid(kits.device(name))
        assert widths[:2] == (kits.device(name).min_width, 1.0) and lengths[0] == kits.device(name).min_length == 0.5
    for name in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"):
        assert pelgrom.default_grid(kits.device(name)) == (pelgrom.GRID_WIDTHS, pelgrom.GRID_LENGTHS)

    print("the lvt device is held to its own least width of 0.42 um")
    lvt = kits.device("nfet_01v8_lvt")
    assert pelgrom.check_axis("width", [0.42, 1.0], lvt.min_width) == (0.42, 1.0)
    with pytest.raises(BadosError, match="least width of 0.42"):
        pelgrom.check_axis("width", [0.41, 1.0], lvt.min_width)


def axis(count):
    return tuple(float(value) for value in range(1, count + 1))


def test_deck_and_draw_plans():
    print("decks of up to 55 sizes, cut evenly")
    cases = (((10, 10), [50, 50]), ((11, 10), [55, 55]), ((5, 11), [55]), ((7, 8), [28, 28]), ((3, 37), [37, 37, 37]))
    for (widths, lengths), expected in cases:
        plan = pelgrom.deck_plan(axis(widths), axis(lengths))
        print(f"{widths} x {lengths} sizes: decks of {[len(sizes) for sizes in plan]}")
        assert [len(sizes) for sizes in plan] == expected
        assert [size for sizes in plan for size in sizes] == [(w, l) for w in axis(widths) for l in axis(lengths)]

    print("draws of about 2000 instances, the samples first of them")
    cases = (((10, 200), (1, 200)), ((10, 201), (2, 101)), ((50, 200), (5, 40)), ((55, 200), (6, 34)), ((1, 2), (1, 2)))
    for (sizes, samples), expected in cases:
        draws, per_size = pelgrom.draw_plan(sizes, samples)
        print(f"{sizes} sizes x {samples} samples: {draws} draws of {per_size} a size")
        assert (draws, per_size) == expected
        assert draws * per_size >= samples and (draws - 1) * per_size < samples
        assert sizes * per_size <= pelgrom.ROUND_INSTANCES or draws == 1


def test_draw_seeds():
    print("draw seeds differ over every device of the catalogue and 50 draws")
    seeds = [pelgrom.draw_seed(1, kits.device(name), index) for name in kits.DEVICES for index in range(50)]
    assert len(set(seeds)) == len(seeds)
    assert pelgrom.draw_seed(1, kits.device("nfet_01v8"), 0) == 1
    assert pelgrom.draw_seed(1, kits.device("pfet_01v8"), 0) == 2
    assert pelgrom.draw_seed(1, kits.device("nfet_01v8"), 1) == 1 + len(kits.DEVICES)


def test_driver_deck():
    print("the netlist carries no seed option, and every draw after the first parses it again")
    kit, device, corner = kits.Kit(), kits.device("pfet_g5v0d10v5"), kits.corner("tt")
    netlist = pelgrom.samples_netlist(kit, device, corner, [(16.0, 1.0)], 2, pelgrom.fit_bias(device, corner))
    assert netlist.startswith("* bados pelgrom samples of pfet_g5v0d10v5 at tt_mm\n")
    assert "seed" not in netlist and "vg g 0 -2.2" in netlist and "vd d 0 -1.65" in netlist
    assert "x0_1 n0_1 g s b sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2" in netlist
    deck = pelgrom.driver_deck(device, corner, [5, 10, 15]).splitlines()
    assert [line for line in deck if line.startswith("setseed")] == ["setseed 5", "setseed 10", "setseed 15"]
    assert deck.count("source samples.spice") == 1 and deck.count("mc_source") == 2
    assert deck.index("source samples.spice") == deck.index("setseed 5") + 1


def show_lines():
    return SHOW_CASE.read_text().splitlines()


def test_read_show():
    print("the show table of the case: two blocks of three instances")
    values = pelgrom.read_show(show_lines(), 0, "case")
    assert set(values) == {f"x{i}_{k}" for i in range(2) for k in range(3)}
    assert values["x0_0"] == {"vth": 0.854879, "gm": 0.000148667, "delvto": 0.0147263}
    assert values["x1_2"]["delvto"] == pytest.approx(0.00287178)

    print("a missing table or marker fails")
    with pytest.raises(BadosError, match="lacks the show table of draw 2"):
        pelgrom.read_show(show_lines(), 1, "case")
    with pytest.raises(BadosError, match="lacks the show table of draw 1"):
        pelgrom.read_show(show_lines()[:-1], 0, "case")

    print("unparsed rows and values fail")
    text = SHOW_CASE.read_text()
    cases = (
        ("0.818295", "<<NAN, error = 1>>", "unparsed line"),
        ("0.00149943", "abc", "unparsed line"),
        ("0.0147263", "nan", "unparsed line"),
        ("0.813906\n", "\n", "unparsed line"),
        ("m.x0_1.msky130_fd_pr_", "m.bogus", "unparsed device row"),
        ("\npelgrom-end 1", "\nWarning: a line of its own\npelgrom-end 1", "unparsed line"),
        (" BSIM4v5:", " HICUM0:", "unparsed line"),
    )
    for old, new, message in cases:
        assert old in text
        with pytest.raises(BadosError, match=message):
            pelgrom.read_show(text.replace(old, new, 1).splitlines(), 0, "case")


def write_raw(path, currents):
    """A binary raw file of one operating point holding the given branch currents."""
    names = list(currents)
    header = [
        "Title: test", "Date: test", "Plotname: Operating Point", "Flags: real",
        f"No. Variables: {len(names)}", "No. Points: 1", "Variables:",
    ]
    header += [f"\t{index}\ti({name})\tcurrent" for index, name in enumerate(names)]
    payload = struct.pack(f"<{len(names)}d", *currents.values())
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + payload)


CASE_SIZES = [(1.0, 0.5), (16.0, 1.0)]


def case_currents(value=1e-4):
    return {pelgrom.current_source(i, k): -value * (1 + 0.01 * k) for i in range(2) for k in range(3)}


def test_analyse(tmp_path):
    device = kits.device("nfet_g5v0d10v5")
    print("statistics of the case from its show table and a raw file")
    write_raw(tmp_path / "draw1.raw", case_currents())
    rows = pelgrom.analyse(show_lines(), tmp_path, device, CASE_SIZES, 3, 1, "case")
    vth = np.array([0.854879, 0.847746, 0.825493])
    assert rows[0]["sigma_vt_mv"] == pytest.approx(math.sqrt(2) * 1e3 * np.std(vth, ddof=1), abs=1e-3)
    assert rows[0]["vt_refined"] and rows[1]["vt_refined"]
    assert rows[1]["sigma_id_pct"] == pytest.approx(100 * np.std([1.0, 1.01, 1.02], ddof=1) / 1.01)

    print("more samples than the table holds, a missing raw file, a missing vector and no current fail")
    with pytest.raises(BadosError, match="show printed 6 instances, not the 8"):
        pelgrom.analyse(show_lines(), tmp_path, device, CASE_SIZES, 4, 1, "case")
    currents = case_currents()
    del currents["vi1_2"]
    write_raw(tmp_path / "draw1.raw", currents)
    with pytest.raises(BadosError, match="has no vector vi1_2"):
        pelgrom.analyse(show_lines(), tmp_path, device, CASE_SIZES, 3, 1, "case")
    write_raw(tmp_path / "draw1.raw", case_currents(0.0))
    with pytest.raises(BadosError, match="carries no drain current"):
        pelgrom.analyse(show_lines(), tmp_path, device, CASE_SIZES, 3, 1, "case")
    (tmp_path / "draw1.raw").unlink()
    with pytest.raises(BadosError, match="draw1.raw is missing"):
        pelgrom.analyse(show_lines(), tmp_path, device, CASE_SIZES, 3, 1, "case")


def centred_error(values, true):
    return float(np.max(np.abs((values - np.mean(values)) - (true - np.mean(true)))))


def test_refined_vth():
    print("VT printed in 10 uV steps above 1 V is refined from delvto")
    rng = np.random.default_rng(5)
    shift = 1e-3 * rng.standard_normal(200)
    true = 1.02 + 0.9975 * shift
    printed = np.round(true, 5)
    shown = np.array([float(f"{value:.6g}") for value in shift])
    line, refined = pelgrom.refined_vth(printed, shown)
    printed_error, refined_error = centred_error(printed, true), centred_error(line, true)
    print(f"largest error about the mean: printed {1e6 * printed_error:.2f} uV, refined {1e6 * refined_error:.2f} uV")
    assert refined and refined_error < 1e-6 < printed_error
    assert np.std(line) == pytest.approx(np.std(true), rel=1e-3)

    print("a VT that moves against delvto is refined too")
    line, refined = pelgrom.refined_vth(np.round(1.02 - shift, 5), shown)
    assert refined and centred_error(line, 1.02 - shift) < 1e-6

    print("a sample two steps off the line keeps the printed VT, first or last")
    for index in (0, -1):
        broken = printed.copy()
        broken[index] += 2e-5
        line, refined = pelgrom.refined_vth(broken, shown)
        assert not refined and np.array_equal(line, broken)

    print("last-digit steps of six printed digits")
    assert pelgrom.print_step(1.05717) == pytest.approx(1e-5)
    assert pelgrom.print_step(0.999999) == pytest.approx(1e-6)
    assert pelgrom.print_step(-0.0147528) == pytest.approx(1e-7)
    assert pelgrom.print_step(0.0) == 0.0


def test_check_spread():
    print("a size whose VT spreads less than 1 uV fails, one just above passes")
    pattern = np.array([1.0, -1.0] * 100)
    unit = pattern / np.std(pattern, ddof=1)
    pelgrom.check_spread(0.5 + 1.01e-6 * unit, "case")
    for sigma in (0.99e-6, 0.0):
        with pytest.raises(BadosError, match="no VT spread.*no mismatch to fit"):
            pelgrom.check_spread(0.5 + sigma * unit, "case")


class CaseKit:
    library = MODELS_CASE

    def model_files(self, section):
        return [MODELS_CASE]


def test_mismatch_parameters():
    print("mismatch terms of the made-up subcircuits")
    text = MODELS_CASE.read_text()
    assert pelgrom.mismatch_parameters(text, "sky130_fd_pr__nfet_g5v0d10v5") == ["delvto", "mulu0"]
    assert pelgrom.mismatch_parameters(text, "sky130_fd_pr__pfet_g5v0d10v5") == []
    assert pelgrom.mismatch_parameters(text, "sky130_fd_pr__nfet_01v8_lvt") == []
    assert pelgrom.mismatch_parameters(text, "sky130_fd_pr__nfet_01v8") is None

    print("a device that draws no mismatch, or has no subcircuit, fails and is named")
    with pytest.raises(BadosError, match="gives pfet_g5v0d10v5 no mismatch"):
        pelgrom.kit_mismatch(CaseKit(), kits.device("pfet_g5v0d10v5"), "tt_mm")
    with pytest.raises(BadosError, match="gives nfet_01v8_lvt no mismatch"):
        pelgrom.kit_mismatch(CaseKit(), kits.device("nfet_01v8_lvt"), "tt_mm")
    with pytest.raises(BadosError, match="has no subcircuit sky130_fd_pr__nfet_01v8"):
        pelgrom.kit_mismatch(CaseKit(), kits.device("nfet_01v8"), "tt_mm")


def test_kit_mismatch():
    print("the kit's tt_mm section draws VT mismatch for every device")
    kit = kits.Kit()
    drawn = {name: pelgrom.kit_mismatch(kit, device, "tt_mm") for name, device in kits.DEVICES.items()}
    for name, parameters in drawn.items():
        print(f"{name}: {', '.join(parameters)}")
    assert drawn["nfet_01v8"] == ["swx_vth"]
    assert all(drawn[name] == ["delvto"] for name in ("pfet_01v8", "nfet_01v8_lvt") + THICK)


def test_stale_reason(tmp_path, capsys):
    print("a stored entry stands only with its own key and a readable grid")
    entries = json.loads(GRID_CASE.read_text())
    entry = entries["nfet_01v8"]
    assert pelgrom.stale_reason(entries, GRID_CASE, "nfet_01v8", "k1") == "entry has no key"
    assert pelgrom.stale_reason(entries, GRID_CASE, "nfet_01v8_lvt", "k1") == "no entry"
    entry["key"] = "k1"
    assert pelgrom.stale_reason(entries, GRID_CASE, "nfet_01v8", "k1") is None
    assert pelgrom.stale_reason(entries, GRID_CASE, "nfet_01v8", "k2") == "inputs changed"
    entry["grid"]["sigma_vt_mv"] = [[8.0, 2.0], [4.0]]
    assert "sigma_vt_mv is not a 2 x 2 table" in pelgrom.stale_reason(entries, GRID_CASE, "nfet_01v8", "k1")
    entries["pfet_01v8"]["key"] = "k1"
    assert "has no grid" in pelgrom.stale_reason(entries, GRID_CASE, "pfet_01v8", "k1")
    del entries["pfet_01v8"]["a_beta_pct_um"]
    assert "lacks a_beta_pct_um" in pelgrom.stale_reason(entries, GRID_CASE, "pfet_01v8", "k1")
    entries["nfet_01v8_lvt"] = [1.0]
    assert pelgrom.stale_reason(entries, GRID_CASE, "nfet_01v8_lvt", "k1") == "entry is not a table"

    print("missing, garbled, truncated and non-table files count as no entries")
    path = tmp_path / "pelgrom.json"
    assert pelgrom.previous_entries(path) == {}
    text = GRID_CASE.read_text()
    for content in (b"{not json", text[: len(text) // 2].encode(), b"[1, 2]", b"\xff\xfe"):
        path.write_bytes(content)
        assert pelgrom.previous_entries(path) == {}
    printed = capsys.readouterr().out
    assert printed.count("every device is fitted again") == 4
    path.write_text(text)
    assert pelgrom.previous_entries(path) == json.loads(text)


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
    print("nokit, unknown device, samples, seed, jobs and grids past their limits write nothing")
    out = tmp_path / "pelgrom.json"
    cases = (
        ({"kit_name": "nokit"}, "unknown kit 'nokit'"),
        ({"device_names": ["nfet_bogus"]}, "unknown device 'nfet_bogus'"),
        ({"device_names": ["nfet_01v8", "nfet_bogus"]}, "unknown device 'nfet_bogus'"),
        ({"samples": 1}, "samples"),
        ({"samples": pelgrom.MAX_SAMPLES + 1}, "samples"),
        ({"samples": 2.5}, "samples"),
        ({"seed": -1}, "seed"),
        ({"jobs": 0}, "jobs"),
        ({"jobs": True}, "jobs"),
        ({"widths": [4.0]}, "two or more widths"),
        ({"widths": [4.0, 2.0]}, "increasing"),
        ({"widths": [4.0, 4.0]}, "increasing"),
        ({"lengths": [1.0, float("inf")]}, "increasing"),
        ({"lengths": ["a", 1.0]}, "must be numbers"),
        ({"widths": [0.35, 1.0]}, "least width of 0.36"),
        ({"lengths": [0.14, 1.0]}, "least length of 0.15"),
        ({"device_names": ["nfet_01v8_lvt"], "widths": [0.41, 1.0]}, "least width of 0.42"),
        ({"device_names": ["nfet_g5v0d10v5"], "lengths": [0.49, 1.0]}, "least length of 0.5"),
        ({"device_names": ["nfet_01v8", "pfet_g5v0d10v5"], "widths": [0.41, 1.0]}, "least width of 0.42"),
    )
    for change, message in cases:
        arguments = {"device_names": ["nfet_01v8"], "out": out} | change
        with pytest.raises(BadosError, match=message):
            pelgrom.fit_devices(**arguments)
    assert not out.exists() and not (tmp_path / "run").exists()

    print("an existing file stays as it was")
    out.write_text(GRID_CASE.read_text())
    for change, message in cases[:2]:
        with pytest.raises(BadosError, match=message):
            pelgrom.fit_devices(**({"device_names": ["nfet_01v8"], "out": out} | change))
    assert out.read_text() == GRID_CASE.read_text()


def test_no_mismatch_writes_nothing(tmp_path, monkeypatch):
    print("a kit whose section draws no mismatch for a device fails before any run and writes nothing")
    monkeypatch.setattr(kits.Kit, "model_files", lambda kit, section: [MODELS_CASE])
    out = tmp_path / "pelgrom.json"
    with pytest.raises(BadosError, match="gives pfet_g5v0d10v5 no mismatch"):
        pelgrom.fit_devices(["nfet_g5v0d10v5", "pfet_g5v0d10v5"], out, jobs=1)
    assert not out.exists() and not (tmp_path / "run").exists()


def synthetic_deck(kit, device, corner, sizes, samples, seeds, bias, run_dir, number, count):
    """Rows on A / sqrt(W L) in place of an ngspice run; the lvt device's run fails."""
    if device.name == "nfet_01v8_lvt":
        raise BadosError("ngspice reported errors")
    rows = []
    for width, length in sizes:
        scale = 1 / math.sqrt(width * length)
        rows.append({"sigma_vt_mv": 5 * scale, "sigma_beta_pct": 0.2 * scale, "sigma_id_pct": 2 * scale, "vt_refined": True})
    return rows, 1.0


def test_failed_device_is_not_written(tmp_path, monkeypatch):
    print("a device whose run fails is named and left out, the others are written")
    monkeypatch.setattr(pelgrom, "run_mismatch_deck", synthetic_deck)
    out = tmp_path / "pelgrom.json"
    with pytest.raises(BadosError, match="nfet_01v8_lvt deck 1: ngspice reported errors"):
        pelgrom.fit_devices(["nfet_01v8", "nfet_01v8_lvt"], out, jobs=1, widths=[1.0, 4.0], lengths=[1.0, 4.0])
    entries = json.loads(out.read_text())
    assert set(entries) == {"nfet_01v8"}
    assert entries["nfet_01v8"]["a_vt_mv_um"] == pytest.approx(5.0) and entries["nfet_01v8"]["residual"] == 0.0
    assert entries["nfet_01v8"]["grid"]["vt_from_delvto_sizes"] == 4


def run_command(arguments):
    parser = argparse.ArgumentParser()
    pelgrom.add_parser(parser.add_subparsers())
    args = parser.parse_args(["pelgrom"] + arguments)
    args.func(args)


def test_command_defaults():
    print("the command fits every device of the catalogue on its default grid")
    parser = argparse.ArgumentParser()
    pelgrom.add_parser(parser.add_subparsers())
    args = parser.parse_args(["pelgrom"])
    assert args.devices == list(kits.DEVICES) and len(args.devices) == 5
    assert args.widths is None and args.lengths is None and args.samples == 200 and not args.force


# A tiny grid, so that each device fits in one short ngspice run
SKIP_DEVICES = ["nfet_01v8_lvt", "pfet_g5v0d10v5"]
SKIP_GRID = {"widths": [1.0, 2.0], "lengths": [0.5, 1.0], "samples": 20, "jobs": 2}


def test_up_to_date(tmp_path, capsys):
    out = tmp_path / "pelgrom.json"

    def fit():
        fitted = pelgrom.fit_devices(SKIP_DEVICES, out, **SKIP_GRID)
        printed = capsys.readouterr().out
        print(printed)
        return set(fitted), printed

    print("the first call fits both devices and stores their keys")
    fitted, printed = fit()
    assert fitted == set(SKIP_DEVICES) and printed.count("to fit: no entry") == 2
    entries = json.loads(out.read_text())
    kit, corner = kits.Kit(), kits.corner("tt")
    for name in SKIP_DEVICES:
        key = pelgrom.fit_key(kit, kits.device(name), corner, (1.0, 2.0), (0.5, 1.0), 20, 1)
        assert entries[name]["key"] == key and entries[name]["kit_mismatch"] == ["delvto"]
        assert entries[name]["grid"]["draw_seeds"] == [[pelgrom.draw_seed(1, kits.device(name), 0)]]

    print("a second call fits nothing and leaves the file as it was")
    text = out.read_text()
    fitted, printed = fit()
    assert fitted == set() and printed.count("entry is up to date") == 2 and "left" in printed
    assert out.read_text() == text

    print("a changed key refits that device only")
    entries["pfet_g5v0d10v5"]["key"] = "0" * 64
    out.write_text(json.dumps(entries))
    fitted, printed = fit()
    assert fitted == {"pfet_g5v0d10v5"} and "to fit: inputs changed" in printed
    again = json.loads(out.read_text())
    assert again["nfet_01v8_lvt"] == entries["nfet_01v8_lvt"]
    assert again["pfet_g5v0d10v5"]["key"] != "0" * 64

    print("a truncated file is refitted, never trusted")
    text = out.read_text()
    out.write_text(text[: len(text) // 2])
    fitted, printed = fit()
    assert fitted == set(SKIP_DEVICES) and "not valid JSON" in printed
    assert json.loads(out.read_text()).keys() == set(SKIP_DEVICES)


def direct_pair_sigma(run_dir, device_name, width, length, pairs=200, seed=11):
    """Sigma of the VT difference of pairs of one size in mV, drawn in one deck of its own."""
    kit = kits.Kit()
    device = kits.device(device_name)
    bias = pelgrom.fit_bias(device, kits.corner("tt"))
    fingers = pelgrom.finger_count(width)
    sign = device.sign
    lines = ["* direct pair mismatch", f'.lib "{kit.library}" tt_mm', f".option seed={seed}", ".temp 27"]
    lines += [f"vg g 0 {sign * bias['vgs']:g}", f"vd d 0 {sign * bias['vds']:g}", "vs s 0 0", "vb b 0 0"]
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


# Each size is fitted on the two widths and two lengths around it, and one
# pair deck of its own (seed 11) is run beside it, three ngspice runs at once.
CHECKS = (
    ("nfet_01v8", 1.4, 0.7, ["1", "2"], ["0.5", "1"]),
    ("nfet_01v8", 80.0, 6.0, ["64", "128"], ["4", "8"]),
    ("pfet_01v8", 320.0, 6.0, ["256", "512"], ["4", "8"]),
    ("pfet_g5v0d10v5", 320.0, 2.0, ["256", "512"], ["1.4", "3"]),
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
    assert "A_VT" in printed and "residual" in printed and "single slope off by up to" in printed

    print("stored entries keep the old keys and gain the grid")
    entries = json.loads(outs[0].read_text())
    assert entries["nfet_01v8_lvt"] == {"a_vt_mv_um": 8.0}
    entry = entries["nfet_01v8"]
    for field in ("a_vt_mv_um", "a_beta_pct_um", "areas_um2", "sigma_vt_mv", "residual", "samples", "seed", "bias", "key"):
        assert field in entry
    assert entry["areas_um2"] == [0.5, 1.0, 1.0, 2.0]
    assert entry["samples"] == pelgrom.DEFAULT_SAMPLES and entry["seed"] == pelgrom.DEFAULT_SEED
    assert entry["grid"]["draw_seeds"] == [[1]] and entry["grid"]["sampling_error_pct"] == pytest.approx(5.01, abs=0.01)
    assert set(entry["slope_deviation"]) == {"vt", "beta"}
    assert json.loads(outs[1].read_text())["nfet_01v8"]["grid"]["fingers"] == [8, 16]
    pfet = json.loads(outs[2].read_text())["pfet_01v8"]["grid"]
    assert pfet["fingers"] == [32, 64] and pfet["draw_seeds"] == [[2]]
    thick = json.loads(outs[3].read_text())["pfet_g5v0d10v5"]
    assert thick["bias"] == {"vgs": 2.2, "vds": 1.65, "vsb": 0.0} and thick["kit_mismatch"] == ["delvto"]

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

    print("the thick device's A_VT against its direct pairs")
    device, width, length, _, _ = CHECKS[3]
    slope = pelgrom.read_coefficients(outs[3], device)["a_vt_mv_um"]
    error = slope / math.sqrt(width * length) / sigmas[3] - 1
    print(f"{device}: A_VT {slope:.3f} mV um gives {slope / math.sqrt(width * length):.4f} mV, error {100 * error:+.1f} %")
    assert abs(error) < 0.2
