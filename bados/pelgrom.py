"""Pelgrom mismatch coefficients"""

import json
import math
import numbers
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bados import kit as kits
from bados import lut
from bados import spice
from bados.errors import BadosError

DEFAULT_SAMPLES = 200
DEFAULT_SEED = 1
MAX_SAMPLES = 1000
MISMATCH_PARAMS = ("vth", "id", "gm")

# Fitted grid: the sizer's candidates (W 1 to 500 um, L 0.5 to 10 um), which
# hold the pump mirrors (80 um wide at L 6 and 240 um wide at L 5) and the OTA pair
GRID_WIDTHS = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0, 256.0, 512.0)
GRID_LENGTHS = (0.5, 0.7, 1.0, 1.4, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0)

# Wide devices are drawn as one instance of nf fingers, as the blocks draw them
MAX_FINGER_WIDTH = 8.0

# Instances per ngspice run; a run holds whole sizes
DECK_INSTANCES = 1000

# Relative slack at the grid edges, for values that went through text
EDGE_TOLERANCE = 1e-9


def fit_bias(device, corner):
    """Strong-ish inversion at two thirds of the supply, drain at half of it."""
    supply = corner.supply(device)
    return {"vgs": round(2 * supply / 3, 3), "vds": round(supply / 2, 3), "vsb": 0.0}


def mismatch_section(corner):
    return f"{corner.process}_mm"


def instance_name(size_index, sample):
    return f"x{size_index}_{sample}"


def finger_count(width):
    return max(1, math.ceil(width / MAX_FINGER_WIDTH - 1e-9))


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
        fingers = finger_count(width)
        for sample in range(samples):
            name = instance_name(size_index, sample)
            lines.append(f"{name} d g s b {device.model} w={width:g} l={length:g} nf={fingers}")

    lines += [".control", "set num_threads=1", "set filetype=binary"]
    for size_index in range(len(sizes)):
        for sample in range(samples):
            name = instance_name(size_index, sample)
            lines.append("save " + " ".join(lut.parameter_vector(name, device, p) for p in MISMATCH_PARAMS))
    lines += ["op", "write mismatch.raw", ".endc", ".end", ""]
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


def slope_fit(widths, lengths, sigma):
    """Single slope A of sigma = A / sqrt(W L) over a grid, its rms residual and its largest deviation.

    sigma is indexed [width, length]. The deviation of a point is sigma / (A /
    sqrt(W L)) - 1, and the largest is the one of greatest magnitude.
    """
    sigma = np.asarray(sigma, dtype=float)
    width_grid, length_grid = np.meshgrid(np.asarray(widths, dtype=float), np.asarray(lengths, dtype=float), indexing="ij")
    x = 1.0 / np.sqrt(width_grid * length_grid)
    slope, residual = fit_through_origin(x.ravel(), sigma.ravel())
    if not slope > 0:
        raise BadosError(f"the single-slope fit gives A = {slope}, not a positive slope")
    deviation = sigma / (slope * x) - 1.0
    i, j = np.unravel_index(int(np.argmax(np.abs(deviation))), deviation.shape)
    largest = {
        "largest_pct": round(100.0 * float(deviation[i, j]), 3),
        "width_um": float(widths[i]),
        "length_um": float(lengths[j]),
    }
    return slope, residual, largest


def analyse(raw, device, sizes, samples, path):
    rows = []
    for size_index in range(len(sizes)):
        values = {}
        for parameter in MISMATCH_PARAMS:
            names = [lut.parameter_vector(instance_name(size_index, k), device, parameter).lower() for k in range(samples)]
            values[parameter] = np.array([spice.vector(raw, name, path)[0] for name in names])
        rows.append(size_statistics(np.abs(values["vth"]), np.abs(values["id"]), values["gm"]))
    return rows


def deck_seed(seed, device, index):
    """Seed of one deck: decks of other devices in the catalogue never share one, so their draws differ."""
    catalogue = list(kits.DEVICES)
    return seed + index * len(catalogue) + catalogue.index(device.name)


def sampling_error_pct(samples):
    """Relative standard error of a sigma taken from this many samples."""
    return 100.0 / math.sqrt(2 * (samples - 1))


def deck_plan(widths, lengths, samples):
    """Sizes in W-major order, cut into runs of whole sizes of about DECK_INSTANCES instances."""
    sizes = [(width, length) for width in widths for length in lengths]
    per_deck = max(1, DECK_INSTANCES // samples)
    return [sizes[start:start + per_deck] for start in range(0, len(sizes), per_deck)]


def run_mismatch_deck(kit, device, corner, sizes, samples, seed, bias, run_dir, number, count):
    label = f"pelgrom_{device.name}"
    start = time.monotonic()
    deck = mismatch_deck(kit, device, corner, sizes, samples, seed, bias)
    spice.run_deck(deck, run_dir, f"{label} deck {number}/{count}")
    path = Path(run_dir) / "mismatch.raw"
    rows = analyse(spice.read_raw(path, points=1), device, sizes, samples, path)
    elapsed = time.monotonic() - start

    widths = sorted({width for width, _ in sizes})
    lengths = sorted({length for _, length in sizes})
    spice.say(
        label,
        f"deck {number}/{count} (seed {seed}): W {widths[0]:g}..{widths[-1]:g} um, L {lengths[0]:g}..{lengths[-1]:g} um, "
        f"{len(sizes)} sizes x {samples} samples in {elapsed:.1f} s",
    )
    return rows, elapsed


def check_axis(name, values, least):
    try:
        values = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise BadosError(f"the fitted {name}s must be numbers, not {values!r}") from None
    if len(values) < 2:
        raise BadosError(f"the fit needs two or more {name}s, not {len(values)}")
    if not all(math.isfinite(value) for value in values) or any(b <= a for a, b in zip(values, values[1:])):
        raise BadosError(f"the fitted {name}s must be finite and increasing, not {list(values)}")
    if values[0] < least:
        raise BadosError(f"the fitted {name}s start at {values[0]:g} um, below the device's least {name} of {least:g} um")
    return values


def significant(value):
    return float(f"{value:.6g}")


def device_entry(kit, device, corner, widths, lengths, rows, samples, seed, seeds, bias, seconds):
    """The JSON entry of one device: the single slopes, the flat size lists and the grid."""
    name = f"pelgrom_{device.name}"
    shape = (len(widths), len(lengths))
    sigma_vt = np.array([row["sigma_vt_mv"] for row in rows]).reshape(shape)
    sigma_beta = np.array([row["sigma_beta_pct"] for row in rows]).reshape(shape)
    sigma_id = np.array([row["sigma_id_pct"] for row in rows]).reshape(shape)
    a_vt, residual_vt, worst_vt = slope_fit(widths, lengths, sigma_vt)
    a_beta, residual_beta, worst_beta = slope_fit(widths, lengths, sigma_beta)

    # Print the grid as one row per width
    spice.say(name, "pair sigma dVT in mV, rows W in um, columns L = " + " ".join(f"{length:g}" for length in lengths))
    for i, width in enumerate(widths):
        spice.say(name, f"W {width:5g} nf {finger_count(width):2d}: " + " ".join(f"{value:7.3f}" for value in sigma_vt[i]))
    spice.say(
        name,
        f"A_VT = {a_vt:.3f} mV um: rms residual {residual_vt:.3f} mV, largest deviation "
        f"{worst_vt['largest_pct']:+.1f} % at W {worst_vt['width_um']:g} x L {worst_vt['length_um']:g} um",
    )
    spice.say(
        name,
        f"A_beta = {a_beta:.4f} %um: rms residual {residual_beta:.4f} %, largest deviation "
        f"{worst_beta['largest_pct']:+.1f} % at W {worst_beta['width_um']:g} x L {worst_beta['length_um']:g} um",
    )
    spice.say(name, f"each grid sigma carries {sampling_error_pct(samples):.1f} % sampling error (1 sigma, {samples} samples)")
    spice.say(name, f"{len(seeds)} decks took {seconds:.1f} s of ngspice time")

    sizes = [(width, length) for width in widths for length in lengths]
    return {
        "a_vt_mv_um": round(a_vt, 4),
        "a_beta_pct_um": round(a_beta, 5),
        "areas_um2": [significant(width * length) for width, length in sizes],
        "widths_um": [width for width, _ in sizes],
        "lengths_um": [length for _, length in sizes],
        "sigma_vt_mv": [significant(value) for value in sigma_vt.ravel()],
        "sigma_beta_pct": [significant(value) for value in sigma_beta.ravel()],
        "sigma_id_pct": [significant(value) for value in sigma_id.ravel()],
        "residual": round(residual_vt, 4),
        "residual_beta": round(residual_beta, 5),
        "slope_deviation": {"vt": worst_vt, "beta": worst_beta},
        "samples": samples,
        "seed": seed,
        "bias": bias,
        "kit": kit.name,
        "section": mismatch_section(corner),
        "temp": corner.temp,
        "grid": {
            "widths_um": list(widths),
            "lengths_um": list(lengths),
            "fingers": [finger_count(width) for width in widths],
            "max_finger_width_um": MAX_FINGER_WIDTH,
            "sigma_vt_mv": [[significant(value) for value in row] for row in sigma_vt],
            "sigma_beta_pct": [[significant(value) for value in row] for row in sigma_beta],
            "sigma_id_pct": [[significant(value) for value in row] for row in sigma_id],
            "deck_seeds": list(seeds),
            "sampling_error_pct": round(sampling_error_pct(samples), 3),
        },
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


def fit_devices(
    device_names,
    out,
    samples=DEFAULT_SAMPLES,
    seed=DEFAULT_SEED,
    jobs=None,
    kit_name=None,
    corner_name="tt",
    widths=GRID_WIDTHS,
    lengths=GRID_LENGTHS,
):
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
    least_width = max(device.min_width for device in devices)
    least_length = max(device.min_length for device in devices)
    widths = check_axis("width", widths, least_width)
    lengths = check_axis("length", lengths, least_length)

    out = Path(out)
    start = time.monotonic()
    run_root = out.parent / "run"
    plan = deck_plan(widths, lengths, samples)
    print(
        f"pelgrom: {len(devices)} device(s), {len(widths)} widths x {len(lengths)} lengths x {samples} samples "
        f"in {len(plan)} decks each, {jobs} job(s)",
        flush=True,
    )

    # Run every deck of every device in one pool
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for device in devices:
            bias = fit_bias(device, corner)
            for index, sizes in enumerate(plan):
                run_dir = run_root / f"pelgrom_{device.name}" / f"deck{index + 1:02d}"
                arguments = (kit, device, corner, sizes, samples, deck_seed(seed, device, index), bias, run_dir)
                futures[(device.name, index)] = pool.submit(run_mismatch_deck, *arguments, index + 1, len(plan))
        outcomes, failures = {}, []
        for (name, index), future in futures.items():
            try:
                outcomes[(name, index)] = future.result()
            except BadosError as error:
                failures.append(f"{name} deck {index + 1}: {error}")
    if failures:
        raise BadosError("mismatch fit failed:\n" + "\n".join(failures))

    # Gather each device's rows in deck order
    results = {}
    for device in devices:
        rows = [row for index in range(len(plan)) for row in outcomes[(device.name, index)][0]]
        seconds = sum(outcomes[(device.name, index)][1] for index in range(len(plan)))
        seeds = [deck_seed(seed, device, index) for index in range(len(plan))]
        results[device.name] = device_entry(
            kit, device, corner, widths, lengths, rows, samples, seed, seeds, fit_bias(device, corner), seconds
        )

    # write beside the target and rename, so that a stopped run leaves the old file
    entries = previous_entries(out)
    entries.update(results)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f".{out.name}.partial")
    partial.write_text(json.dumps(entries, indent=2) + "\n")
    os.replace(partial, out)

    for name, entry in results.items():
        worst = entry["slope_deviation"]["vt"]
        print(
            f"pelgrom: {name:16s} A_VT {entry['a_vt_mv_um']:7.3f} mV um   A_beta {entry['a_beta_pct_um']:8.4f} %um   "
            f"single slope off by up to {worst['largest_pct']:+.1f} % (W {worst['width_um']:g} x L {worst['length_um']:g} um)",
            flush=True,
        )
    print(f"pelgrom: wrote {out} in {time.monotonic() - start:.1f} s wall time", flush=True)
    return results


def read_entry(path, device_name):
    """The entry of one device from a pelgrom.json file, as stored."""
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
    if not isinstance(entry, dict):
        raise BadosError(f"mismatch coefficients {path}: entry {device_name} is not a table")
    return entry


def read_coefficients(path, device_name):
    """The fitted entry of one device from a pelgrom.json file."""
    entry = read_entry(path, device_name)
    for field in ("a_vt_mv_um", "a_beta_pct_um", "sigma_vt_mv", "areas_um2"):
        if field not in entry:
            raise BadosError(f"mismatch coefficients {path}: entry {device_name} lacks {field}")
    return entry


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class MismatchGrid:
    """Fitted mismatch of one device over W x L.

    Both sigmas are those of the difference of a pair of like devices, the
    same pair values that A_VT and A_beta give as A / sqrt(W L): sigma of
    delta VT in mV and sigma of delta beta / beta in %. W is the whole gate
    width in um (all fingers), L the length in um. Between grid points the
    log of sigma is interpolated linearly in log W and log L, which keeps
    A / sqrt(W L) exact.
    """

    device: str
    path: str
    widths: tuple
    lengths: tuple
    vt: np.ndarray
    beta: np.ndarray

    def range_text(self):
        return (
            f"W from {self.widths[0]:g} to {self.widths[-1]:g} um, "
            f"L from {self.lengths[0]:g} to {self.lengths[-1]:g} um"
        )

    def check_size(self, width, length):
        for name, value in (("W", width), ("L", length)):
            if not is_number(value) or value <= 0:
                raise BadosError(f"mismatch grid of {self.device}: {name} must be a positive number of um, not {value!r}")

    def covers(self, width, length):
        self.check_size(width, length)
        return all(
            axis[0] * (1 - EDGE_TOLERANCE) <= value <= axis[-1] * (1 + EDGE_TOLERANCE)
            for axis, value in ((self.widths, width), (self.lengths, length))
        )

    def sigma_vt_mv(self, width, length):
        return self.interpolate(self.vt, width, length)

    def sigma_beta_pct(self, width, length):
        return self.interpolate(self.beta, width, length)

    def interpolate(self, table, width, length):
        if not self.covers(width, length):
            raise BadosError(
                f"W {width:g} x L {length:g} um lies outside the mismatch grid of {self.device} in {self.path}, "
                f"which covers {self.range_text()}"
            )
        i, u = axis_position(self.widths, width)
        j, v = axis_position(self.lengths, length)
        logs = np.log(table[i:i + 2, j:j + 2])
        value = (1 - u) * (1 - v) * logs[0, 0] + (1 - u) * v * logs[0, 1] + u * (1 - v) * logs[1, 0] + u * v * logs[1, 1]
        return float(np.exp(value))


def axis_position(axis, value):
    """Cell index and log fraction of a value on an increasing axis."""
    logs = np.log(np.asarray(axis, dtype=float))
    target = math.log(min(max(value, axis[0]), axis[-1]))
    index = int(np.searchsorted(logs, target, side="right")) - 1
    index = min(max(index, 0), len(axis) - 2)
    return index, (target - logs[index]) / (logs[index + 1] - logs[index])


def read_grid(path, device_name):
    """The W x L mismatch grid of one device from a pelgrom.json file."""
    entry = read_entry(path, device_name)
    where = f"mismatch coefficients {path}: {device_name}"
    grid = entry.get("grid")
    if not isinstance(grid, dict):
        raise BadosError(f"{where} has no grid; run bados pelgrom")

    axes = {}
    for key in ("widths_um", "lengths_um"):
        values = grid.get(key)
        if (
            not isinstance(values, list)
            or len(values) < 2
            or not all(is_number(value) and value > 0 for value in values)
            or any(b <= a for a, b in zip(values, values[1:]))
        ):
            raise BadosError(f"{where}: grid {key} is not an increasing list of two or more positive numbers")
        axes[key] = tuple(float(value) for value in values)

    tables = {}
    shape = (len(axes["widths_um"]), len(axes["lengths_um"]))
    for key in ("sigma_vt_mv", "sigma_beta_pct"):
        rows = grid.get(key)
        if (
            not isinstance(rows, list)
            or len(rows) != shape[0]
            or not all(isinstance(row, list) and len(row) == shape[1] for row in rows)
        ):
            raise BadosError(f"{where}: grid {key} is not a {shape[0]} x {shape[1]} table (widths x lengths)")
        if not all(is_number(value) and value > 0 for row in rows for value in row):
            raise BadosError(f"{where}: grid {key} holds a value that is not a positive number")
        tables[key] = np.array(rows, dtype=float)

    return MismatchGrid(
        device_name, str(path), axes["widths_um"], axes["lengths_um"], tables["sigma_vt_mv"], tables["sigma_beta_pct"]
    )


def add_parser(subparsers):
    parser = subparsers.add_parser("pelgrom", help="fit Pelgrom coefficients to the kit's mismatch models")
    parser.add_argument("--devices", nargs="+", default=["nfet_01v8", "pfet_01v8"], help="kit device names")
    parser.add_argument("--out", default="build/lut/pelgrom.json", help="output JSON file")
    parser.add_argument("--samples", type=int, default=DEFAULT_SAMPLES, help="instances per size")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED, help="ngspice random seed that the deck seeds start from")
    parser.add_argument("--widths", type=float, nargs="+", default=list(GRID_WIDTHS), help="fitted whole widths in um")
    parser.add_argument("--lengths", type=float, nargs="+", default=list(GRID_LENGTHS), help="fitted lengths in um")
    parser.add_argument("--corner", default="tt", help="corner whose process and temperature are used")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the number of cores)")
    parser.add_argument("--kit", default=None, help=f"process kit (default {kits.KIT_NAME})")
    parser.set_defaults(func=run)
    return parser


def run(args):
    fit_devices(
        args.devices, args.out, args.samples, args.seed, args.jobs, args.kit, args.corner, args.widths, args.lengths
    )
