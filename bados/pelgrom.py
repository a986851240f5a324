"""Pelgrom mismatch coefficients"""

import hashlib
import json
import math
import numbers
import os
import re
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

# Entries whose key was made by another format are fitted again
FIT_FORMAT = 2
SOURCES = tuple(Path(__file__).resolve().parent / name for name in ("pelgrom.py", "spice.py"))

# Fitted grid: the sizer's candidates (W 1 to 500 um, L 0.5 to 10 um), which
# hold the pump mirrors (80 um wide at L 6 and 240 um wide at L 5) and the OTA pair.
# Thick-oxide devices also get a column at their least width.
GRID_WIDTHS = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0, 256.0, 512.0)
GRID_LENGTHS = (0.5, 0.7, 1.0, 1.4, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0)

# Wide devices are drawn as one instance of nf fingers, as the blocks draw them
MAX_FINGER_WIDTH = 8.0

# An ngspice run holds up to DECK_SIZES sizes and draws their samples in
# rounds of about ROUND_INSTANCES instances. Each run pays about 7 s to load
# the kit, and parsing a netlist of many more instances than a round grows
# faster than their count.
DECK_SIZES = 55
ROUND_INSTANCES = 2000

# A size whose VT spreads less than this has no mismatch to fit
VT_STEP = 1e-6

# Relative slack at the grid edges, for values that went through text
EDGE_TOLERANCE = 1e-9


def fit_bias(device, corner):
    """Strong-ish inversion at two thirds of the device's own supply, drain at half of it."""
    supply = corner.supply(device)
    bias = {"vgs": round(2 * supply / 3, 3), "vds": round(supply / 2, 3), "vsb": 0.0}
    if not 0 < bias["vds"] < bias["vgs"] < supply:
        raise BadosError(
            f"corner {corner.name}: the fit bias of {device.name} (VGS {bias['vgs']:g} V, VDS {bias['vds']:g} V) "
            f"does not lie within its {device.supply} supply of {supply:g} V"
        )
    return bias


def default_grid(device):
    if device.supply == "vddh":
        return (device.min_width,) + GRID_WIDTHS, GRID_LENGTHS
    return GRID_WIDTHS, GRID_LENGTHS


def mismatch_section(corner):
    return f"{corner.process}_mm"


def finger_count(width):
    return max(1, math.ceil(width / MAX_FINGER_WIDTH - 1e-9))


# Kit check


def logical_lines(text):
    """SPICE lines with their + continuations joined and comment lines left out."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def mismatch_parameters(text, model):
    """Parameters of a model's subcircuit that draw a mismatch term, or None when text lacks the subcircuit.

    A mismatch term is an AGAUSS draw switched by MC_MM_SWITCH, which the
    kit's _mm sections set to 1.
    """
    match = re.search(
        rf"^\.subckt\s+{re.escape(model)}\s(.*?)^\.ends",
        text,
        flags=re.MULTILINE | re.DOTALL | re.IGNORECASE,
    )
    if match is None:
        return None
    names = []
    for line in logical_lines(match.group(1)):
        for name, expression in re.findall(r"(\w+)\s*=\s*\{([^{}]*)\}", line):
            if re.search(r"\bmc_mm_switch\b", expression, re.IGNORECASE) and re.search(
                r"\bagauss\s*\(", expression, re.IGNORECASE
            ):
                names.append(name.lower())
    return names


def kit_mismatch(kit, device, section):
    """The drawn parameters of a device in the kit's section; a device that draws none fails."""
    for path in kit.model_files(section):
        names = mismatch_parameters(Path(path).read_text(errors="replace"), device.model)
        if names is None:
            continue
        if not names:
            raise BadosError(
                f"the kit's {section} section gives {device.name} no mismatch: its subcircuit in {path} "
                f"draws no AGAUSS term under MC_MM_SWITCH, so there is nothing to fit"
            )
        return names
    raise BadosError(f"model library {kit.library}, section {section}, has no subcircuit {device.model}")


# Decks


def instance_name(size_index, sample):
    return f"x{size_index}_{sample}"


def current_source(size_index, sample):
    return f"vi{size_index}_{sample}"


def samples_netlist(kit, device, corner, sizes, per_size, bias):
    sign = device.sign
    section = mismatch_section(corner)
    lines = [
        f"* bados pelgrom samples of {device.name} at {section}",
        f'.lib "{kit.library}" {section}',
        f".temp {corner.temp}",
        ".options itl1=100 klu",
        f"vg g 0 {sign * bias['vgs']:g}",
        f"vd d 0 {sign * bias['vds']:g}",
        "vs s 0 0",
        f"vb b 0 {-sign * bias['vsb'] + 0.0:g}",
    ]

    # Each instance takes its drain current through a source of its own,
    # because the raw file holds that current in full precision.
    for size_index, (width, length) in enumerate(sizes):
        fingers = finger_count(width)
        for sample in range(per_size):
            drain = f"n{size_index}_{sample}"
            lines.append(f"{current_source(size_index, sample)} {drain} d 0")
            geometry = f"w={width:g} l={length:g} nf={fingers}"
            lines.append(f"{instance_name(size_index, sample)} {drain} g s b {device.model} {geometry}")
    lines += [".end", ""]
    return "\n".join(lines)


def draw_file(draw):
    return f"draw{draw + 1}.raw"


def driver_deck(device, corner, seeds):
    """Control deck that draws the samples netlist once per seed.

    Every instance draws its own mismatch when the netlist is parsed, and
    mc_source parses it again with the generator at the seed just set. The
    netlist carries no seed option, which would reset the generator at
    every parse.
    """
    lines = [
        f"* bados pelgrom draws of {device.name} at {mismatch_section(corner)}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "set width=2000",
    ]
    for draw, seed in enumerate(seeds):
        lines += [
            f"setseed {seed}",
            "source samples.spice" if draw == 0 else "mc_source",
            "op",
            f"echo pelgrom-show {draw + 1}",
            "show m : " + " ".join(SHOW_PARAMETERS),
            f"echo pelgrom-end {draw + 1}",
            f"write {draw_file(draw)}",
            f"echo {spice.PROGRESS_MARK} draw {draw + 1}/{len(seeds)} (seed {seed}) done",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def deck_plan(widths, lengths):
    """Sizes in W-major order, cut into even runs of up to DECK_SIZES sizes."""
    sizes = [(width, length) for width in widths for length in lengths]
    count = math.ceil(len(sizes) / DECK_SIZES)
    per_deck = math.ceil(len(sizes) / count)
    return [sizes[start:start + per_deck] for start in range(0, len(sizes), per_deck)]


def draw_plan(size_count, samples):
    """Draws of one deck and the instances of each size in a draw; the samples are the first of them."""
    draws = max(1, math.ceil(size_count * samples / ROUND_INSTANCES))
    return draws, math.ceil(samples / draws)


def draw_seed(seed, device, index):
    """Seed of one draw: draws of other devices in the catalogue never share one."""
    catalogue = list(kits.DEVICES)
    return seed + index * len(catalogue) + catalogue.index(device.name)


# Results

SHOW_NAME = re.compile(r"^m\.(x\d+_\d+)\.")
SHOW_HEADER = re.compile(r"^BSIM\w*:$")
SHOW_PARAMETERS = ("vth", "gm", "delvto")


def read_show(lines, draw, label):
    """{instance: {parameter: value}} of SHOW_PARAMETERS from the show table of one draw."""
    try:
        first = lines.index(f"pelgrom-show {draw + 1}")
        last = lines.index(f"pelgrom-end {draw + 1}", first)
    except ValueError:
        raise BadosError(f"{label}: the output lacks the show table of draw {draw + 1}") from None

    values, names = {}, None
    for line in lines[first + 1:last]:
        fields = line.split()
        if not fields or SHOW_HEADER.match(fields[0]) or fields[0] == "model":
            continue
        if fields[0] == "device":
            matches = [SHOW_NAME.match(field) for field in fields[1:]]
            if not all(matches):
                raise BadosError(f"{label}: draw {draw + 1}: unparsed device row {line.strip()!r}")
            names = [match.group(1) for match in matches]
            continue
        if fields[0] in SHOW_PARAMETERS and names is not None and len(fields) == len(names) + 1:
            try:
                numbers_read = [float(field) for field in fields[1:]]
            except ValueError:
                numbers_read = None
            if numbers_read is not None and all(math.isfinite(value) for value in numbers_read):
                for name, value in zip(names, numbers_read):
                    values.setdefault(name, {})[fields[0]] = value
                continue
        raise BadosError(f"{label}: draw {draw + 1}: unparsed line {line.strip()[:120]!r}")
    return values


def analyse(lines, run_dir, device, sizes, samples, draws, label):
    """Statistics of each size from the show tables and raw files of every draw."""
    per_size = math.ceil(samples / draws)
    collected = [{"vth": [], "gm": [], "delvto": [], "id": []} for _ in sizes]
    for draw in range(draws):
        shown = read_show(lines, draw, label)
        expected = {instance_name(i, k) for i in range(len(sizes)) for k in range(per_size)}
        if set(shown) != expected or any(set(entry) != set(SHOW_PARAMETERS) for entry in shown.values()):
            raise BadosError(
                f"{label}: draw {draw + 1}: show printed {len(shown)} instances, not the {len(expected)} of the netlist, "
                "or lacks a value"
            )
        path = Path(run_dir) / draw_file(draw)
        raw = spice.read_raw(path, points=1)
        for i in range(len(sizes)):
            for k in range(per_size):
                if draw * per_size + k >= samples:
                    break
                name = instance_name(i, k)
                for parameter in SHOW_PARAMETERS:
                    collected[i][parameter].append(shown[name][parameter])
                collected[i]["id"].append(spice.vector(raw, current_source(i, k), path)[0])

    rows, coarse = [], []
    for (width, length), values in zip(sizes, collected):
        vth, current, gm = (np.abs(np.array(values[key])) for key in ("vth", "id", "gm"))
        vth, refined = refined_vth(vth, np.array(values["delvto"]))
        if not refined:
            coarse.append(f"{width:g} x {length:g}")
        check_spread(vth, f"{label}: W {width:g} x L {length:g} um")
        if not np.all(current > 0) or not np.all(np.isfinite(current)):
            raise BadosError(f"{label}: W {width:g} x L {length:g} um: a sample carries no drain current")
        rows.append(size_statistics(vth, current, gm) | {"vt_refined": refined})
    if coarse:
        spice.say(
            label, f"VT leaves the straight line in delvto at W x L {', '.join(coarse)} um; their VT has six printed digits"
        )
    return rows


def print_step(value):
    """Last-digit step of a value that show printed with six significant digits."""
    return 10.0 ** (math.floor(math.log10(abs(value))) - 5) if value else 0.0


def refined_vth(vth, shift):
    """VT of each sample to full precision, and whether it could be refined.

    show prints VT in steps of 1 uV, or 10 uV above 1 V, which would swamp
    the beta spread of large devices. VT moves almost one for one with the
    drawn delvto, which show prints to six digits of its few mV, so where the
    printed VT lies on a straight line in delvto to within its last digit, VT
    is taken from that line; elsewhere the printed VT stands.
    """
    terms = np.vstack([np.ones_like(shift), shift]).T
    coefficients = np.linalg.lstsq(terms, vth, rcond=None)[0]
    line = terms @ coefficients
    tolerance = max(print_step(value) for value in vth)
    if float(np.max(np.abs(vth - line))) <= tolerance:
        return line, True
    return vth, False


def check_spread(vth, where):
    """A size whose samples share one VT has no mismatch to fit."""
    sigma = float(np.std(vth, ddof=1))
    if not sigma >= VT_STEP:
        raise BadosError(
            f"{where}: the {len(vth)} samples show no VT spread (sigma {1e6 * sigma:.3g} uV, below "
            f"{1e6 * VT_STEP:g} uV); the kit gives this device no mismatch to fit"
        )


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


def sampling_error_pct(samples):
    """Relative standard error of a sigma taken from this many samples."""
    return 100.0 / math.sqrt(2 * (samples - 1))


def run_mismatch_deck(kit, device, corner, sizes, samples, seeds, bias, run_dir, number, count):
    label = f"pelgrom_{device.name}"
    start = time.monotonic()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)

    # Remove the draws of an earlier run, so that none is read in place of a missing one
    for old in run_dir.glob("draw*.raw"):
        old.unlink()
    per_size = math.ceil(samples / len(seeds))
    (run_dir / "samples.spice").write_text(samples_netlist(kit, device, corner, sizes, per_size, bias))
    lines = spice.run_deck(driver_deck(device, corner, seeds), run_dir, f"{label} deck {number}/{count}")
    rows = analyse(lines, run_dir, device, sizes, samples, len(seeds), f"{label} deck {number}/{count}")
    elapsed = time.monotonic() - start

    widths = sorted({width for width, _ in sizes})
    lengths = sorted({length for _, length in sizes})
    spice.say(
        label,
        f"deck {number}/{count} (seeds {seeds[0]}..{seeds[-1]}): W {widths[0]:g}..{widths[-1]:g} um, "
        f"L {lengths[0]:g}..{lengths[-1]:g} um, {len(sizes)} sizes x {samples} samples "
        f"in {len(seeds)} draws of {len(sizes) * per_size} instances, {elapsed:.1f} s",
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
    if values[0] < least * (1 - EDGE_TOLERANCE):
        raise BadosError(f"the fitted {name}s start at {values[0]:g} um, below the device's least {name} of {least:g} um")
    return values


def significant(value):
    return float(f"{value:.6g}")


def device_entry(kit, device, corner, plan, rows, samples, seed, key, drawn, seeds, bias, seconds):
    """The JSON entry of one device: the single slopes, the flat size lists and the grid."""
    name = f"pelgrom_{device.name}"
    widths = sorted({width for sizes in plan for width, _ in sizes})
    lengths = sorted({length for sizes in plan for _, length in sizes})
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
    spice.say(name, f"the kit draws {', '.join(drawn)} of {device.model}")
    error = sampling_error_pct(samples)
    spice.say(name, f"each grid sigma carries {error:.1f} % sampling error (1 sigma, {samples} samples)")
    spice.say(name, f"{len(plan)} decks took {seconds:.1f} s of ngspice time")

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
        "corner": corner.name,
        "temp": corner.temp,
        "kit_mismatch": list(drawn),
        "key": key,
        "grid": {
            "widths_um": list(widths),
            "lengths_um": list(lengths),
            "fingers": [finger_count(width) for width in widths],
            "max_finger_width_um": MAX_FINGER_WIDTH,
            "sigma_vt_mv": [[significant(value) for value in row] for row in sigma_vt],
            "sigma_beta_pct": [[significant(value) for value in row] for row in sigma_beta],
            "sigma_id_pct": [[significant(value) for value in row] for row in sigma_id],
            "draw_seeds": [list(deck) for deck in seeds],
            "vt_from_delvto_sizes": sum(1 for row in rows if row["vt_refined"]),
            "sampling_error_pct": round(sampling_error_pct(samples), 3),
        },
    }


# Keys


def source_digest():
    digest = hashlib.sha256()
    for path in SOURCES:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def fit_key(kit, device, corner, widths, lengths, samples, seed):
    section = mismatch_section(corner)
    inputs = {
        "format": FIT_FORMAT,
        "sources": source_digest(),
        "device": {"name": device.name, "model": device.model, "polarity": device.polarity},
        "kit": kit.name,
        "library": str(kit.library),
        "section": section,
        "models": kit.model_digest(section),
        "corner": corner.name,
        "temp": corner.temp,
        "supply": corner.supply(device),
        "widths": list(widths),
        "lengths": list(lengths),
        "samples": samples,
        "seed": seed,
    }
    return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()


def previous_entries(path):
    """Entries of an earlier run; a garbled or truncated file counts as none."""
    if not path.is_file():
        return {}
    try:
        entries = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError):
        print(f"pelgrom: {path} is not valid JSON; every device is fitted again and the file replaced", flush=True)
        return {}
    if not isinstance(entries, dict):
        print(f"pelgrom: {path} holds no device table; every device is fitted again and the file replaced", flush=True)
        return {}
    return entries


def stale_reason(entries, path, device_name, key):
    """Why the stored entry of a device cannot stand for this fit, or None when it is up to date."""
    entry = entries.get(device_name)
    if entry is None:
        return "no entry"
    if not isinstance(entry, dict):
        return "entry is not a table"
    if entry.get("key") != key:
        return "inputs changed" if "key" in entry else "entry has no key"
    try:
        check_coefficients(entry, path, device_name)
        entry_grid(entry, path, device_name)
    except BadosError as error:
        return str(error)
    return None


def check_integer(name, value, least, most=None):
    if isinstance(value, bool) or not isinstance(value, int) or value < least or (most is not None and value > most):
        limit = f"between {least} and {most}" if most is not None else f"at least {least}"
        raise BadosError(f"--{name} must be a whole number {limit}, not {value!r}")
    return value


def fit_devices(
    device_names,
    out,
    samples=DEFAULT_SAMPLES,
    seed=DEFAULT_SEED,
    jobs=None,
    kit_name=None,
    corner_name="tt",
    widths=None,
    lengths=None,
    force=False,
):
    """Fit every device whose entry in out is missing, unreadable or out of date; return the new entries."""
    kit = kits.Kit(kit_name)
    devices = [kits.device(name) for name in lut.unique(device_names)]
    corner = kits.corner(corner_name)
    section = mismatch_section(corner)
    kit.check_section(section)
    spice.ngspice_program()
    check_integer("samples", samples, 2, MAX_SAMPLES)
    check_integer("seed", seed, 0)
    jobs = check_integer("jobs", os.cpu_count() if jobs is None else jobs, 1)

    # Grid, bias and key of each device
    out = Path(out)
    start = time.monotonic()
    plans, biases, keys = {}, {}, {}
    for device in devices:
        default_widths, default_lengths = default_grid(device)
        device_widths = check_axis("width", default_widths if widths is None else widths, device.min_width)
        device_lengths = check_axis("length", default_lengths if lengths is None else lengths, device.min_length)
        plans[device.name] = deck_plan(device_widths, device_lengths)
        biases[device.name] = fit_bias(device, corner)
        keys[device.name] = fit_key(kit, device, corner, device_widths, device_lengths, samples, seed)

    # Leave alone the devices whose stored key matches
    entries = previous_entries(out)
    pending = []
    for device in devices:
        reason = "forced" if force else stale_reason(entries, out, device.name, keys[device.name])
        if reason is None:
            spice.say(f"pelgrom_{device.name}", f"{out} entry is up to date")
        else:
            spice.say(f"pelgrom_{device.name}", f"to fit: {reason}")
            pending.append(device)
    drawn = {device.name: kit_mismatch(kit, device, section) for device in pending}

    # Number each device's draws across its decks
    seeds = {}
    for device in pending:
        index, seeds[device.name] = 0, []
        for sizes in plans[device.name]:
            draws, _ = draw_plan(len(sizes), samples)
            seeds[device.name].append([draw_seed(seed, device, index + draw) for draw in range(draws)])
            index += draws
    decks = [(device, number) for device in pending for number in range(len(plans[device.name]))]
    decks.sort(key=lambda deck: -len(plans[deck[0].name][deck[1]]))
    print(
        f"pelgrom: {len(pending)} of {len(devices)} device(s) to fit, {samples} samples a size, "
        f"{len(decks)} decks on {min(jobs, max(len(decks), 1))} worker(s)",
        flush=True,
    )

    # Run every deck of every device in one pool, the largest first
    outcomes, failures = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for device, number in decks:
            plan = plans[device.name]
            run_dir = out.parent / "run" / f"pelgrom_{device.name}" / f"deck{number + 1:02d}"
            draws = seeds[device.name][number]
            arguments = (kit, device, corner, plan[number], samples, draws, biases[device.name], run_dir, number + 1, len(plan))
            futures[(device.name, number)] = pool.submit(run_mismatch_deck, *arguments)
        for (name, number), future in futures.items():
            try:
                outcomes[(name, number)] = future.result()
            except BadosError as error:
                failures.setdefault(name, []).append(f"{name} deck {number + 1}: {error}")

    # Gather the rows of each device that ran whole, in deck order
    results = {}
    for device in pending:
        if device.name in failures:
            continue
        plan = plans[device.name]
        rows = [row for number in range(len(plan)) for row in outcomes[(device.name, number)][0]]
        seconds = sum(outcomes[(device.name, number)][1] for number in range(len(plan)))
        try:
            results[device.name] = device_entry(
                kit, device, corner, plan, rows, samples, seed, keys[device.name], drawn[device.name],
                seeds[device.name], biases[device.name], seconds,
            )
        except BadosError as error:
            failures[device.name] = [f"{device.name}: {error}"]

    # Write beside the target and rename, so that a stopped run leaves the old file
    if results:
        entries.update(results)
        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_name(f".{out.name}.partial")
        partial.write_text(json.dumps(entries, indent=2) + "\n")
        os.replace(partial, out)

    for device in devices:
        entry = entries.get(device.name)
        if device.name in failures or not isinstance(entry, dict):
            continue
        state = "fitted" if device.name in results else "up to date"
        worst = entry["slope_deviation"]["vt"]
        where = f"W {worst['width_um']:g} x L {worst['length_um']:g} um"
        print(
            f"pelgrom: {device.name:16s} A_VT {entry['a_vt_mv_um']:7.3f} mV um (residual {entry['residual']:.3f} mV)   "
            f"A_beta {entry['a_beta_pct_um']:8.4f} %um (residual {entry['residual_beta']:.4f} %)   "
            f"single slope off by up to {worst['largest_pct']:+.1f} % ({where}), "
            f"{state}",
            flush=True,
        )
    if failures:
        raise BadosError("mismatch fit failed:\n" + "\n".join(line for lines in failures.values() for line in lines))
    written = f"wrote {out}" if results else f"left {out} as it was"
    print(f"pelgrom: {written} in {time.monotonic() - start:.1f} s wall time", flush=True)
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


def check_coefficients(entry, path, device_name):
    for field in ("a_vt_mv_um", "a_beta_pct_um", "sigma_vt_mv", "areas_um2"):
        if field not in entry:
            raise BadosError(f"mismatch coefficients {path}: entry {device_name} lacks {field}")
    return entry


def read_coefficients(path, device_name):
    """The fitted entry of one device from a pelgrom.json file."""
    return check_coefficients(read_entry(path, device_name), path, device_name)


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


def entry_grid(entry, path, device_name):
    """The W x L mismatch grid of one stored entry."""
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


def read_grid(path, device_name):
    """The W x L mismatch grid of one device from a pelgrom.json file."""
    return entry_grid(read_entry(path, device_name), path, device_name)


def add_parser(subparsers):
    parser = subparsers.add_parser("pelgrom", help="fit Pelgrom coefficients to the kit's mismatch models")
    parser.add_argument("--devices", nargs="+", default=list(kits.DEVICES), help="kit device names (default: all)")
    parser.add_argument("--out", default="build/lut/pelgrom.json", help="output JSON file")
    parser.add_argument("--samples", type=int, default=DEFAULT_SAMPLES, help="instances per size")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED, help="ngspice random seed that the draw seeds start from")
    parser.add_argument(
        "--widths", type=float, nargs="+", default=None,
        help="fitted whole widths in um (default: 1 to 512 um, thick-oxide devices from their least width)",
    )
    parser.add_argument(
        "--lengths", type=float, nargs="+", default=None, help="fitted lengths in um (default: 0.5 to 10 um)"
    )
    parser.add_argument("--corner", default="tt", help="corner whose process and temperature are used")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the number of cores)")
    parser.add_argument("--kit", default=None, help=f"process kit (default {kits.KIT_NAME})")
    parser.add_argument("--force", action="store_true", help="fit even the devices that are up to date")
    parser.set_defaults(func=run)
    return parser


def run(args):
    fit_devices(
        args.devices, args.out, args.samples, args.seed, args.jobs, args.kit, args.corner, args.widths, args.lengths,
        args.force,
    )
