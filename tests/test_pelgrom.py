"""Pelgrom fit"""

import argparse
import json
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bados import kit as kits
from bados import pelgrom, spice
from bados.errors import BadosError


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


def test_input_errors(tmp_path):
    print("nokit, unknown device, too few samples write nothing")
    out = tmp_path / "pelgrom.json"
    with pytest.raises(BadosError, match="unknown kit"):
        pelgrom.fit_devices(["nfet_01v8"], out, kit_name="nokit")
    with pytest.raises(BadosError, match="unknown device"):
        pelgrom.fit_devices(["nfet_bogus"], out)
    with pytest.raises(BadosError, match="samples"):
        pelgrom.fit_devices(["nfet_01v8"], out, samples=1)
    assert not out.exists()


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


def direct_pair_sigma(run_dir, pairs=60, width=4.0, length=4.0, seed=7):
    """Sigma of the VT difference of pairs of nfet_01v8, all drawn in one deck."""
    kit = kits.Kit()
    lines = ["* direct pair mismatch", f'.lib "{kit.library}" tt_mm', f".option seed={seed}", ".temp 27"]
    lines += ["vg g 0 1.2", "vd d 0 0.9", "vs s 0 0", "vb b 0 0"]
    for pair in range(pairs):
        for side in "ab":
            lines.append(f"x{side}{pair} d g s b sky130_fd_pr__nfet_01v8 w={width} l={length} nf=1")
    lines += [".control", "op"]
    for pair in range(pairs):
        for side in "ab":
            lines.append(f"echo vth {side} {pair} $&@m.x{side}{pair}.msky130_fd_pr__nfet_01v8[vth]")
    lines += [".endc", ".end", ""]
    output = spice.run_deck("\n".join(lines), run_dir, "pairs")
    vth = {}
    for line in output:
        fields = line.split()
        if len(fields) == 4 and fields[0] == "vth":
            vth[(fields[1], int(fields[2]))] = float(fields[3])
    assert len(vth) == 2 * pairs
    difference = np.array([vth[("a", pair)] - vth[("b", pair)] for pair in range(pairs)])
    return float(np.std(difference, ddof=1))


def test_fit_against_direct_pairs(tmp_path, capsys):
    out = tmp_path / "lut" / "pelgrom.json"
    out.parent.mkdir()
    out.write_text(json.dumps({"pfet_01v8": {"a_vt_mv_um": 8.0}}))
    print("fit of nfet_01v8 through the command, beside 60 pairs of 4 x 4 um in their own deck")
    parser = argparse.ArgumentParser()
    pelgrom.add_parser(parser.add_subparsers())
    args = parser.parse_args(["pelgrom", "--devices", "nfet_01v8", "--jobs", "1", "--out", str(out)])
    with ThreadPoolExecutor(max_workers=1) as pool:
        direct = pool.submit(direct_pair_sigma, tmp_path / "pairs")
        args.func(args)
        sigma = 1e3 * direct.result()

    entries = json.loads(out.read_text())
    assert entries["pfet_01v8"] == {"a_vt_mv_um": 8.0}
    entry = entries["nfet_01v8"]
    for field in ("a_vt_mv_um", "a_beta_pct_um", "areas_um2", "sigma_vt_mv", "residual", "samples", "seed", "bias"):
        assert field in entry
    assert entry["areas_um2"] == [4.0, 16.0, 64.0, 256.0]
    assert entry["samples"] == pelgrom.DEFAULT_SAMPLES and entry["seed"] == pelgrom.DEFAULT_SEED
    # the kit varies VT alone, so the beta coefficient is far below the VT one
    assert abs(entry["a_beta_pct_um"]) < 0.1 * entry["a_vt_mv_um"]
    assert "A_VT" in capsys.readouterr().out

    predicted = entry["a_vt_mv_um"] / math.sqrt(4.0 * 4.0)
    print(f"direct pairs {sigma:.3f} mV, fit {predicted:.3f} mV")
    assert sigma == pytest.approx(predicted, rel=0.2)
