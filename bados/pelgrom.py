"""Pelgrom mismatch coefficients"""

import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bados import kit as kits
from bados import lut
from bados import spice
from bados.errors import BadosError

DEFAULT_SAMPLES = 100
DEFAULT_SEED = 1
MAX_SAMPLES = 1000
MIN_SIZES = 3
MISMATCH_PARAMS = ("vth", "id", "gm")


def fit_bias(device, corner):
    """Strong-ish inversion at two thirds of the supply, drain at half of it."""
    supply = corner.supply(device)
    return {"vgs": round(2 * supply / 3, 3), "vds": round(supply / 2, 3), "vsb": 0.0}


def mismatch_section(corner):
    return f"{corner.process}_mm"


def instance_name(size_index, sample):
    return f"x{size_index}_{sample}"


def mismatch_deck(kit, device, corner, sizes, samples, seed, bias):
    sign = device.sign
    section = mismatch_section(corner)
    lines = [
        f"* bados pelgrom samples of {device.name} at {section}",
        f'.lib "{kit.library}" {section}',
        f".option seed={seed}",
        f".temp {corner.temp}",
        ".options itl1=100",
        f"vg g 0 {sign * bias['vgs']:g}",
        f"vd d 0 {sign * bias['vds']:g}",
        "vs s 0 0",
        f"vb b 0 {-sign * bias['vsb'] + 0.0:g}",
    ]

    # Every instance draws its own mismatch, while reset or mc_source inside
    # one run repeat the same draw, so all samples are instances of one deck.
    for size_index, (width, length) in enumerate(sizes):
        for sample in range(samples):
            name = instance_name(size_index, sample)
            lines.append(f"{name} d g s b {device.model} w={width:g} l={length:g} nf=1")

    lines += [".control", "set num_threads=1", "set filetype=binary", f"echo {spice.PROGRESS_MARK} models loaded"]
    for size_index in range(len(sizes)):
        for sample in range(samples):
            name = instance_name(size_index, sample)
            lines.append("save " + " ".join(lut.parameter_vector(name, device, p) for p in MISMATCH_PARAMS))
    lines += [
        "op",
        "write mismatch.raw",
        f"echo {spice.PROGRESS_MARK} {len(sizes) * samples} samples solved",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def size_statistics(vth, current, gm):
    """Pair sigmas of VT and beta and the single-device current sigma of one size.

    Delta beta / beta of each device is its relative current deviation with
    the threshold part removed, delta id / id + (gm / id) x delta vth, all
    deviations taken from the mean of the size and gm / id from the mean
    device. Pair sigmas are sqrt(2) times the single-device ones, because
    every instance draws independently.
    """
    ratio = np.mean(gm) / np.mean(current)
    relative = (current - np.mean(current)) / np.mean(current)
    beta = relative + ratio * (vth - np.mean(vth))
    return {
        "sigma_vt_mv": math.sqrt(2) * 1e3 * float(np.std(vth, ddof=1)),
        "sigma_beta_pct": math.sqrt(2) * 100 * float(np.std(beta, ddof=1)),
        "sigma_id_pct": 100 * float(np.std(relative, ddof=1)),
    }


def fit_through_origin(x, sigma):
    """Slope of sigma against x through the origin and its rms residual.

    Each size counts by its relative error, so that the large devices that
    matching needs weigh as much as the small ones, whose sigma is larger.
    """
    x, sigma = np.asarray(x, dtype=float), np.asarray(sigma, dtype=float)
    weight = 1.0 / np.maximum(np.abs(sigma), 1e-12) ** 2
    slope = float(np.sum(weight * x * sigma) / np.sum(weight * x * x))
    residual = float(np.sqrt(np.mean((sigma - slope * x) ** 2)))
    return slope, residual


def analyse(raw, device, sizes, samples, path):
    rows = []
    for size_index in range(len(sizes)):
        values = {}
        for parameter in MISMATCH_PARAMS:
            names = [lut.parameter_vector(instance_name(size_index, k), device, parameter).lower() for k in range(samples)]
            values[parameter] = np.array([spice.vector(raw, name, path)[0] for name in names])
        rows.append(size_statistics(np.abs(values["vth"]), np.abs(values["id"]), values["gm"]))
    return rows


def fit_device(kit, device, corner, samples, seed, run_root):
    name = f"pelgrom_{device.name}"
    start = time.monotonic()
    sizes = device.mismatch_sizes
    if len(sizes) < MIN_SIZES:
        raise BadosError(f"{device.name}: the fit needs {MIN_SIZES} or more sizes, the catalogue gives {len(sizes)}")
    bias = fit_bias(device, corner)
    run_dir = Path(run_root) / name
    spice.say(name, f"{samples} samples at each of {len(sizes)} sizes, seed {seed}")
    spice.run_deck(mismatch_deck(kit, device, corner, sizes, samples, seed, bias), run_dir, name)
    path = run_dir / "mismatch.raw"
    rows = analyse(spice.read_raw(path, points=1), device, sizes, samples, path)

    areas = [width * length for width, length in sizes]
    x = [1 / math.sqrt(area) for area in areas]
    sigma_vt = [row["sigma_vt_mv"] for row in rows]
    sigma_beta = [row["sigma_beta_pct"] for row in rows]
    a_vt, residual_vt = fit_through_origin(x, sigma_vt)
    a_beta, residual_beta = fit_through_origin(x, sigma_beta)
    elapsed = time.monotonic() - start

    for (width, length), row in zip(sizes, rows):
        spice.say(
            name,
            f"W x L = {width:g} x {length:g} um: sigma dVT {row['sigma_vt_mv']:.3f} mV, "
            f"sigma dbeta/beta {row['sigma_beta_pct']:.4f} %, sigma id/id {row['sigma_id_pct']:.3f} %",
        )
    spice.say(name, f"A_VT = {a_vt:.3f} mV um (fit residual {residual_vt:.3f} mV rms)")
    spice.say(name, f"A_beta = {a_beta:.4f} %um (fit residual {residual_beta:.4f} % rms)")
    spice.say(name, f"done in {elapsed:.1f} s")

    return {
        "a_vt_mv_um": round(a_vt, 4),
        "a_beta_pct_um": round(a_beta, 5),
        "areas_um2": areas,
        "widths_um": [width for width, _ in sizes],
        "lengths_um": [length for _, length in sizes],
        "sigma_vt_mv": [round(value, 4) for value in sigma_vt],
        "sigma_beta_pct": [round(value, 5) for value in sigma_beta],
        "sigma_id_pct": [round(row["sigma_id_pct"], 4) for row in rows],
        "residual": round(residual_vt, 4),
        "residual_beta": round(residual_beta, 5),
        "samples": samples,
        "seed": seed,
        "bias": bias,
        "kit": kit.name,
        "section": mismatch_section(corner),
        "temp": corner.temp,
    }


def previous_entries(path):
    """Entries of an earlier run, kept for devices that this run leaves alone."""
    if not path.is_file():
        return {}
    try:
        entries = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError):
        print(f"pelgrom: {path} is not valid JSON; it is replaced", flush=True)
        return {}
    if not isinstance(entries, dict):
        print(f"pelgrom: {path} does not hold a device table; it is replaced", flush=True)
        return {}
    return entries


def fit_devices(device_names, out, samples=DEFAULT_SAMPLES, seed=DEFAULT_SEED, jobs=None, kit_name=None, corner_name="tt"):
    kit = kits.Kit(kit_name)
    devices = [kits.device(name) for name in lut.unique(device_names)]
    corner = kits.corner(corner_name)
    kit.check_section(mismatch_section(corner))
    spice.ngspice_program()
    if not 2 <= samples <= MAX_SAMPLES:
        raise BadosError(f"--samples must lie between 2 and {MAX_SAMPLES}, not {samples}")
    jobs = os.cpu_count() if jobs is None else jobs
    if jobs < 1:
        raise BadosError(f"--jobs must be at least 1, not {jobs}")

    out = Path(out)
    start = time.monotonic()
    run_root = out.parent / "run"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {device.name: pool.submit(fit_device, kit, device, corner, samples, seed, run_root) for device in devices}
        results, failures = {}, []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except BadosError as error:
                failures.append(f"{name}: {error}")
    if failures:
        raise BadosError("mismatch fit failed:\n" + "\n".join(failures))

    # write beside the target and rename, so that a stopped run leaves the old file
    entries = previous_entries(out)
    entries.update(results)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f".{out.name}.partial")
    partial.write_text(json.dumps(entries, indent=2) + "\n")
    os.replace(partial, out)

    for name, entry in results.items():
        print(f"pelgrom: {name:16s} A_VT {entry['a_vt_mv_um']:7.3f} mV um   A_beta {entry['a_beta_pct_um']:8.4f} %um", flush=True)
    print(f"pelgrom: wrote {out} in {time.monotonic() - start:.1f} s wall time", flush=True)
    return results


def read_coefficients(path, device_name):
    """The fitted entry of one device from a pelgrom.json file."""
    path = Path(path)
    if not path.is_file():
        raise BadosError(f"mismatch coefficients {path} are missing; run bados pelgrom")
    try:
        entries = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise BadosError(f"mismatch coefficients {path} are not valid JSON: {error}") from None
    if not isinstance(entries, dict) or device_name not in entries:
        raise BadosError(f"mismatch coefficients {path} have no entry for {device_name}")
    entry = entries[device_name]
    for field in ("a_vt_mv_um", "a_beta_pct_um", "sigma_vt_mv", "areas_um2"):
        if not isinstance(entry, dict) or field not in entry:
            raise BadosError(f"mismatch coefficients {path}: entry {device_name} lacks {field}")
    return entry


def add_parser(subparsers):
    parser = subparsers.add_parser("pelgrom", help="fit Pelgrom coefficients to the kit's mismatch models")
    parser.add_argument("--devices", nargs="+", default=["nfet_01v8", "pfet_01v8"], help="kit device names")
    parser.add_argument("--out", default="build/lut/pelgrom.json", help="output JSON file")
    parser.add_argument("--samples", type=int, default=DEFAULT_SAMPLES, help="instances per size")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED, help="ngspice random seed")
    parser.add_argument("--corner", default="tt", help="corner whose process and temperature are used")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the number of cores)")
    parser.add_argument("--kit", default=None, help=f"process kit (default {kits.KIT_NAME})")
    parser.set_defaults(func=run)
    return parser


def run(args):
    fit_devices(args.devices, args.out, args.samples, args.seed, args.jobs, args.kit, args.corner)
