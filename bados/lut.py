"""Device lookup tables"""

import hashlib
import json
import math
import os
import shutil
import time
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from bados import kit as kits
from bados import spice
from bados.errors import BadosError

TABLE_FORMAT = "3"

# A table is swept again whenever the code that writes its deck or reads its output changes
SOURCES = tuple(Path(__file__).resolve().parent / name for name in ("lut.py", "spice.py", "kit.py"))

BASES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd")
PER_WIDTH = tuple(f"{base}_w" for base in BASES)
PER_DEVICE = ("vth", "vdsat")
QUANTITIES = PER_WIDTH + PER_DEVICE
MODEL_PARAMS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "capbd", "vth", "vdsat")
AXES = ("finger_width", "length", "vsb", "vds", "vgs")
AXIS_NAMES = {"finger_width": "finger_width", "length": "L", "vsb": "VSB", "vds": "VDS", "vgs": "VGS"}
AXIS_UNITS = {"finger_width": "um", "length": "um", "vsb": "V", "vds": "V", "vgs": "V"}
META = ("device", "corner", "process", "polarity", "kit", "key", "format")

# Nodes of one interpolation along an axis: a cubic through four
STENCIL = 4

# Points per VGS step at which vgs_for looks for a crossing, and per
# round of its refinement
SUBDIVISIONS = 4
REFINE = 16

# Stored values keep 14 bits of mantissa, a relative error under 3.1e-5 and
# far below the interpolation error. Each quantity is stored as the
# differences of its float32 bit patterns along VGS, split into four byte
# planes, which zlib packs about 2.5 times tighter than the plain floats.
KEPT_BITS = 14

RERUN = "run bados lut to sweep it again"

REDUCED_SWEEP = {
    "finger_widths": (1.0, 2.0),
    "lengths": (0.15, 0.18, 0.25, 0.5, 1.0),
    "vsb": (0.0, 0.3),
    "vgs_step": 0.1,
    "vds_step": 0.3,
    "vds_fine_step": 0.05,
    "vds_fine_top": 0.1,
}


@dataclass(frozen=True)
class Sweep:
    finger_widths: tuple
    lengths: tuple
    length_bins: tuple
    vsb: tuple
    vgs_step: float
    vgs_top: float
    vds_fine_step: float
    vds_fine_top: float
    vds_step: float
    vds_top: float

    @property
    def vgs(self):
        return grid(0.0, self.vgs_top, self.vgs_step)

    @property
    def vds_ranges(self):
        """Start, stop and step of the fine and of the coarse VDS sweep"""
        return (
            (0.0, self.vds_fine_top, self.vds_fine_step),
            (round(self.vds_fine_top + self.vds_step, 9), self.vds_top, self.vds_step),
        )

    @property
    def vds(self):
        return np.concatenate([grid(*part) for part in self.vds_ranges])

    @property
    def shape(self):
        return (len(self.finger_widths), len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))


def grid(start, stop, step):
    return np.round(start + np.arange(round((stop - start) / step) + 1) * step, 9)


def top_of_range(supply, step, start=0.0):
    """The first grid point at or above the supply."""
    return round(start + math.ceil((supply - start) / step - 1e-9) * step, 9)


def make_sweep(device, corner, reduced=False, kit=None):
    kit = kits.Kit() if kit is None else kit
    supply = corner.supply(device)
    settings = {
        "finger_widths": device.finger_widths,
        "lengths": device.lengths,
        "vsb": device.vsb,
        "vgs_step": device.vgs_step,
        "vds_step": device.vds_step,
        "vds_fine_step": device.vds_fine_step,
        "vds_fine_top": device.vds_fine_top,
    }
    if reduced:
        settings.update(REDUCED_SWEEP)
    lengths = tuple(float(value) for value in settings["lengths"])
    fine_step, fine_top = settings["vds_fine_step"], settings["vds_fine_top"]
    if abs(fine_top / fine_step - round(fine_top / fine_step)) > 1e-6 or fine_top + settings["vds_step"] > supply:
        raise BadosError(f"{device.name}: fine VDS sweep to {fine_top:g} V in {fine_step:g} V steps does not fit")

    # every bin edge inside the swept range must be a node, so that no interpolation crosses one
    edges = kit.length_bins(device, corner.process)
    if lengths[0] < edges[0] or lengths[-1] > edges[-1]:
        raise BadosError(
            f"{device.name}: lengths {lengths[0]:g} to {lengths[-1]:g} um reach past the model bins "
            f"{edges[0]:g} to {edges[-1]:g} um"
        )
    inside = [edge for edge in edges if lengths[0] < edge < lengths[-1]]
    missing = [edge for edge in inside if not any(abs(edge - length) < 1e-9 for length in lengths)]
    if missing:
        raise BadosError(
            f"{device.name}: the swept lengths lack the model bin edges {', '.join(f'{edge:g}' for edge in missing)} um"
        )

    return Sweep(
        finger_widths=tuple(float(value) for value in settings["finger_widths"]),
        lengths=lengths,
        length_bins=(lengths[0],) + tuple(inside) + (lengths[-1],),
        vsb=tuple(float(value) for value in settings["vsb"]),
        vgs_step=settings["vgs_step"],
        vgs_top=top_of_range(supply, settings["vgs_step"]),
        vds_fine_step=fine_step,
        vds_fine_top=fine_top,
        vds_step=settings["vds_step"],
        vds_top=top_of_range(supply, settings["vds_step"], fine_top),
    )


def table_name(device_name, corner_name):
    return f"{device_name}_{corner_name}"


def table_path(directory, device_name, corner_name):
    return Path(directory) / f"{table_name(device_name, corner_name)}.npz"


def source_digest():
    digest = hashlib.sha256()
    for path in SOURCES:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def table_key(kit, device, corner, sweep):
    inputs = {
        "format": TABLE_FORMAT,
        "sources": source_digest(),
        "device": {"name": device.name, "model": device.model, "polarity": device.polarity},
        "process": corner.process,
        "temp": corner.temp,
        "supply": corner.supply(device),
        "sweep": asdict(sweep),
        "library": str(kit.library),
        "models": kit.model_digest(corner.process),
    }
    return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()


def instance_name(width_index, length_index):
    return f"x{width_index}_{length_index}"


def parameter_vector(instance, device, parameter):
    return f"@m.{instance}.m{device.model}[{parameter}]"


def raw_name(vsb_index, part):
    return f"vsb{vsb_index}_{part}.raw"


def sweep_deck(kit, device, corner, sweep):
    sign = device.sign
    lines = [
        f"* bados lut sweep of {device.name} at {corner.name}",
        f'.lib "{kit.library}" {corner.process}',
        f".temp {corner.temp}",
        "* DC iteration limits are the run's guard",
        ".options itl1=100 itl2=50",
        "vg g 0 0",
        "vd d 0 0",
        "vs s 0 0",
        "vb b 0 0",
    ]

    # one instance per finger width and length, all on the same four nodes
    for width_index, width in enumerate(sweep.finger_widths):
        for length_index, length in enumerate(sweep.lengths):
            name = instance_name(width_index, length_index)
            lines.append(f"{name} d g s b {device.model} w={width:g} l={length:g} nf=1")

    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"echo {spice.PROGRESS_MARK} models loaded",
        "save v(d)",
    ]
    for width_index in range(len(sweep.finger_widths)):
        for length_index in range(len(sweep.lengths)):
            name = instance_name(width_index, length_index)
            lines.append("save " + " ".join(parameter_vector(name, device, p) for p in MODEL_PARAMS))

    # a fine and a coarse nested DC sweep per body bias
    for index, vsb in enumerate(sweep.vsb):
        lines.append(f"alter vb dc={-sign * vsb + 0.0:.9g}")
        for part, (start, stop, step) in enumerate(sweep.vds_ranges):
            lines += [
                f"dc vg 0 {sign * sweep.vgs_top:.9g} {sign * sweep.vgs_step:.9g} "
                f"vd {sign * start + 0.0:.9g} {sign * stop:.9g} {sign * step:.9g}",
                f"write {raw_name(index, part)}",
            ]
        lines.append(f"echo {spice.PROGRESS_MARK} VSB {vsb:g} V of {sweep.vsb[-1]:g} V swept")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def convert(raw, width):
    """Stored quantities of one instance from its model parameters.

    Capacitances include the overlap terms, which the model reports apart
    from its intrinsic cgg, cgs, cgd and cdd. cgs and cgd are stored as
    positive capacitances, and cdd includes the drain junction.
    """
    cgso, cgdo = raw["cgso"], raw["cgdo"]
    values = {
        "id": np.abs(raw["id"]),
        "gm": raw["gm"],
        "gds": raw["gds"],
        "gmbs": raw["gmbs"],
        "cgg": raw["cgg"] + cgso + cgdo,
        "cgs": cgso - raw["cgs"],
        "cgd": cgdo - raw["cgd"],
        "cdd": raw["cdd"] + cgdo + raw["capbd"],
    }
    values = {f"{name}_w": value / width for name, value in values.items()}
    values["vth"] = np.abs(raw["vth"])
    values["vdsat"] = np.abs(raw["vdsat"])
    return values


def read_part(path, device, sweep, vds):
    """Model parameters of every instance over one nested DC sweep: {instance: {parameter: (VDS, VGS)}}"""
    nds, ngs = len(vds), len(sweep.vgs)
    raw = spice.read_raw(path, points=nds * ngs)

    # check that the sweep ran over the axes that the table states
    vgs = spice.vector(raw, "v-sweep", path).reshape(nds, ngs)
    drain = spice.vector(raw, "d", path).reshape(nds, ngs)
    if not (
        np.allclose(vgs, device.sign * sweep.vgs[np.newaxis, :], atol=1e-6)
        and np.allclose(drain, device.sign * vds[:, np.newaxis], atol=1e-6)
    ):
        raise BadosError(f"{path}: swept voltages differ from the table axes")

    parts = {}
    for width_index in range(len(sweep.finger_widths)):
        for length_index in range(len(sweep.lengths)):
            name = instance_name(width_index, length_index)
            parts[name] = {
                p: spice.vector(raw, parameter_vector(name, device, p).lower(), path).reshape(nds, ngs)
                for p in MODEL_PARAMS
            }
    return parts


def read_sweep(run_dir, device, sweep):
    tables = {name: np.empty(sweep.shape, dtype=np.float32) for name in QUANTITIES}
    for vsb_index in range(len(sweep.vsb)):
        parts = [
            read_part(Path(run_dir) / raw_name(vsb_index, part), device, sweep, grid(*vds_range))
            for part, vds_range in enumerate(sweep.vds_ranges)
        ]
        for width_index, width in enumerate(sweep.finger_widths):
            for length_index in range(len(sweep.lengths)):
                name = instance_name(width_index, length_index)
                params = {p: np.concatenate([part[name][p] for part in parts]) for p in MODEL_PARAMS}
                for quantity, value in convert(params, width).items():
                    tables[quantity][width_index, length_index, vsb_index] = value
    for quantity, value in tables.items():
        if not np.all(np.isfinite(value)):
            raise BadosError(f"{run_dir}: {quantity} has non-finite values")
    return tables


def shorten(values):
    """float32 values rounded to KEPT_BITS bits of mantissa"""
    bits = np.ascontiguousarray(values, dtype=np.float32).view(np.uint32)
    drop = 23 - KEPT_BITS
    half = np.uint32(1 << (drop - 1))
    mask = np.uint32((0xFFFFFFFF >> drop) << drop)
    return ((bits + half) & mask).view(np.float32)


def pack(values):
    """Byte planes of the VGS differences of shortened values: shape (4,) + values.shape, uint8"""
    bits = shorten(values).view("<u4")
    steps = np.diff(bits, axis=-1, prepend=np.zeros_like(bits[..., :1]))
    return np.ascontiguousarray(np.moveaxis(steps[..., np.newaxis].view(np.uint8), -1, 0))


def unpack(planes):
    """float32 values of pack's byte planes"""
    steps = np.ascontiguousarray(np.moveaxis(planes, 0, -1)).view("<u4")[..., 0]
    return np.cumsum(steps, axis=-1, dtype=np.uint32).view("<u4").view(np.float32)


def write_table(path, kit, device, corner, sweep, key, tables):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    contents = {
        "finger_width": np.array(sweep.finger_widths),
        "length": np.array(sweep.lengths),
        "length_bins": np.array(sweep.length_bins),
        "vsb": np.array(sweep.vsb),
        "vds": sweep.vds,
        "vgs": sweep.vgs,
        "temp": np.array(float(corner.temp)),
        "supply": np.array(float(corner.supply(device))),
        "device": np.array(device.name),
        "corner": np.array(corner.name),
        "process": np.array(corner.process),
        "polarity": np.array(device.polarity),
        "kit": np.array(kit.name),
        "key": np.array(key),
        "format": np.array(TABLE_FORMAT),
    }
    contents.update({name: pack(value) for name, value in tables.items()})

    # write beside the target and rename, so that a stopped run leaves no partial table
    partial = path.with_name(f".{path.name}.partial")
    with partial.open("wb") as stream:
        np.savez_compressed(stream, **contents)
    os.replace(partial, path)


def build_table(kit, device, corner, sweep, key, out_dir):
    name = table_name(device.name, corner.name)
    label = f"lut {device.name} {corner.name}"
    start = time.monotonic()
    run_dir = Path(out_dir) / "run" / name
    spice.say(
        label,
        f"sweeping table {name}: {len(sweep.finger_widths) * len(sweep.lengths)} instances over "
        f"{sweep.shape[2:]} (VSB, VDS, VGS) points (0.0 s)",
    )
    spice.run_deck(sweep_deck(kit, device, corner, sweep), run_dir, label, start=start)
    tables = read_sweep(run_dir, device, sweep)
    spice.say(label, f"output read ({time.monotonic() - start:.1f} s)")
    path = table_path(out_dir, device.name, corner.name)
    write_table(path, kit, device, corner, sweep, key, tables)

    # Drop the raw output of a good sweep, about 70 MB a table; a failed one keeps it
    shutil.rmtree(run_dir)
    elapsed = time.monotonic() - start
    spice.say(label, f"wrote {path} ({path.stat().st_size / 1e6:.1f} MB) in {elapsed:.1f} s")
    return elapsed


def stored_key(path):
    if not Path(path).is_file():
        return None
    try:
        return LookupTable(path).key
    except BadosError:
        return None


def unique(names):
    return list(dict.fromkeys(names))


def build_tables(device_names, corner_names, out_dir, jobs=None, kit_name=None, reduced=False, force=False,
                 times=None):
    """Sweep every table that is missing, unreadable or out of date; return {name: seconds or None}.

    times names a JSON file that receives the worker count, the wall time
    and the seconds of every table.
    """
    kit = kits.Kit(kit_name)
    devices = [kits.device(name) for name in unique(device_names)]
    corners = [kits.corner(name) for name in unique(corner_names)]
    for corner in corners:
        kit.check_section(corner.process)
    spice.ngspice_program()
    jobs = os.cpu_count() if jobs is None else jobs
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise BadosError(f"--jobs must be a whole number of at least 1, not {jobs!r}")

    start = time.monotonic()
    pending = []
    results = {}
    for device in devices:
        for corner in corners:
            name = table_name(device.name, corner.name)
            sweep = make_sweep(device, corner, reduced, kit)
            key = table_key(kit, device, corner, sweep)
            path = table_path(out_dir, device.name, corner.name)
            if not force and stored_key(path) == key:
                spice.say(f"lut {device.name} {corner.name}", f"{path} is up to date")
                results[name] = None
                continue
            pending.append((name, device, corner, sweep, key))

    spice.say("lut", f"{len(pending)} table(s) to sweep with {min(jobs, max(len(pending), 1))} worker(s)")
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {
            name: pool.submit(build_table, kit, device, corner, sweep, key, out_dir)
            for name, device, corner, sweep, key in pending
        }
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except BadosError as error:
                failures.append(f"{name}: {error}")

    elapsed = time.monotonic() - start
    for name, seconds in results.items():
        state = "up to date" if seconds is None else f"swept in {seconds:.1f} s"
        path = Path(out_dir) / f"{name}.npz"
        size = f", {path.stat().st_size / 1e6:.1f} MB" if path.is_file() else ""
        spice.say("lut", f"{name:24s} {state}{size}")
    spice.say("lut", f"whole sweep took {elapsed:.1f} s wall time")
    if failures:
        raise BadosError("table sweep failed:\n" + "\n".join(failures))
    if times is not None:
        times = Path(times)
        times.parent.mkdir(parents=True, exist_ok=True)
        times.write_text(json.dumps({"jobs": jobs, "wall": elapsed, "tables": results}, indent=1) + "\n")
    return results


def read_times(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        tables = {str(name): None if seconds is None else float(seconds) for name, seconds in data["tables"].items()}
        return int(data["jobs"]), float(data["wall"]), tables
    except FileNotFoundError:
        raise BadosError(f"sweep times {path} are missing") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise BadosError(f"sweep times {path} are garbled ({error!r})") from None


def compare_times(first, second):
    """Print the table and wall times of two sweeps side by side; return the lines."""
    runs = [read_times(path) for path in (first, second)]
    heads = [f"{jobs} worker{'s' if jobs != 1 else ''}" for jobs, _, _ in runs]
    names = unique(list(runs[0][2]) + list(runs[1][2]))

    def shown(seconds):
        return "-" if seconds is None else f"{seconds:.1f} s"

    lines = [f"{'table':24s} {heads[0]:>12s} {heads[1]:>12s}"]
    for name in names:
        lines.append(f"{name:24s} {shown(runs[0][2].get(name)):>12s} {shown(runs[1][2].get(name)):>12s}")
    totals = [sum(seconds for seconds in tables.values() if seconds is not None) for _, _, tables in runs]
    lines.append(f"{'sum of table times':24s} {shown(totals[0]):>12s} {shown(totals[1]):>12s}")
    lines.append(f"{'wall time':24s} {shown(runs[0][1]):>12s} {shown(runs[1][1]):>12s}")
    if runs[0][1] > 0:
        lines.append(f"wall time of {heads[1]} over {heads[0]}: {runs[1][1] / runs[0][1]:.2f}")
    for line in lines:
        spice.say("lut times", line)
    return lines


# Requests

def number(name, value, single=False):
    """value as a float array; a number or a numeric numpy array only"""
    numeric = isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, (bool, np.bool_))
    if not numeric and not (isinstance(value, np.ndarray) and value.dtype.kind in "iuf"):
        shown = repr(value) if len(repr(value)) < 40 else repr(value)[:37] + "..."
        raise BadosError(f"{name} must be a number or a numeric numpy array, not {type(value).__name__} {shown}")
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise BadosError(f"{name} must be finite, not {value}")
    if single and array.size != 1:
        raise BadosError(f"{name} must be a single number, not an array of shape {array.shape}")
    return float(array.reshape(-1)[0]) if single else array


def lagrange(coordinates, x, first, last):
    """Nodes first..last around each x, up to STENCIL of them, and their Lagrange weights."""
    count = last - first + 1
    size = min(STENCIL, count)
    index = np.full((len(x), STENCIL), first)
    weights = np.zeros((len(x), STENCIL))
    if count == 1:
        weights[:, 0] = 1.0
        return index, weights
    nodes = coordinates[first:last + 1]
    interval = np.minimum(np.maximum(np.searchsorted(nodes, x, side="right") - 1, 0), count - 2)
    start = first + np.minimum(np.maximum(interval - (size - 1) // 2, 0), count - size)
    chosen = start[:, None] + np.arange(size)
    index[:, :size] = chosen

    # weight j is the product over m != j of (x - x_m) / (x_j - x_m); one point in plain floats
    if len(x) == 1:
        value, points = float(x[0]), coordinates[chosen[0]].tolist()
        for j, node in enumerate(points):
            weight = 1.0
            for m, other in enumerate(points):
                if m != j:
                    weight *= (value - other) / (node - other)
            weights[0, j] = weight
        return index, weights
    points = coordinates[chosen]
    others = ~np.eye(size, dtype=bool)
    distances = np.where(others, x[:, None, None] - points[:, None, :], 1.0)
    spans = np.where(others, points[:, :, None] - points[:, None, :], 1.0)
    weights[:, :size] = np.prod(distances / spans, axis=2)
    return index, weights


def combine(values, weights):
    """Weighted sum over the last axis, of logarithms where every used value is positive."""
    used = weights != 0
    positive = np.all((values > 0) | ~used, axis=-1)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        if positive.all():
            return np.exp(np.sum(weights * np.log(np.where(used, values, 1.0)), axis=-1))
        logarithms = np.log(np.where(values > 0, values, 1.0))
        geometric = np.exp(np.sum(weights * logarithms, axis=-1))
        linear = np.sum(weights * np.where(used, values, 0.0), axis=-1)
    return np.where(positive, geometric, linear)


def trim(index, weights):
    """A stencil without the nodes that no point uses"""
    used = np.any(weights != 0, axis=0)
    return index[:, used], weights[:, used]


class LookupTable:
    """Interpolated device data of one table.

    Per-width quantities (id_w, gm_w, gds_w, gmbs_w, cgg_w, cgs_w, cgd_w,
    cdd_w) are per um of total width, vth and vdsat are per device, ratios
    such as gm_id or gm_gds divide two per-width quantities, and ft is
    gm/(2 pi cgg). PMOS tables hold the magnitudes of VGS, VDS, VSB, the
    current, vth and vdsat.

    Along L, VSB, VDS and VGS a value is a cubic through the four nearest
    nodes, of its logarithm where all four are positive, L on a log scale
    and within one of the kit's L bins, because the model parameters jump
    at a bin edge. Finger widths are never interpolated, for the models are
    binned in W as well.
    """

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise BadosError(f"lookup table {self.path} is missing; run bados lut")
        try:
            with np.load(self.path, allow_pickle=False) as archive:
                contents = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
            raise BadosError(f"lookup table {self.path} is unreadable or truncated ({error}); {RERUN}") from None

        required = AXES + QUANTITIES + META + ("length_bins", "temp", "supply")
        missing = [name for name in required if name not in contents]
        if missing:
            raise BadosError(f"lookup table {self.path} lacks {', '.join(missing)}; {RERUN}")
        if str(contents["format"]) != TABLE_FORMAT:
            raise BadosError(
                f"lookup table {self.path} has format {contents['format']}, expected {TABLE_FORMAT}; {RERUN}"
            )

        self.axes = {}
        for axis in AXES:
            values = np.asarray(contents[axis], dtype=float)
            if values.ndim != 1 or len(values) == 0 or np.any(np.diff(values) <= 0) or not np.all(np.isfinite(values)):
                raise BadosError(f"lookup table {self.path}: axis {axis} is not an increasing list; {RERUN}")
            self.axes[axis] = values
        shape = tuple(len(self.axes[axis]) for axis in AXES)

        # a quantity is stored packed, or as plain floats
        self.data = {}
        for quantity in QUANTITIES:
            stored = contents[quantity]
            if stored.dtype == np.uint8 and stored.shape == (4,) + shape:
                stored = unpack(stored)
            elif stored.dtype.kind != "f" or stored.shape != shape:
                raise BadosError(
                    f"lookup table {self.path}: {quantity} has shape {stored.shape} of {stored.dtype}, axes give "
                    f"{shape}; {RERUN}"
                )
            self.data[quantity] = np.asarray(stored, dtype=float)
        self.segments = self._segments(np.asarray(contents["length_bins"], dtype=float))
        self.ranges = {}
        for axis, nodes in self.axes.items():
            tolerance = 1e-9 * max(1.0, float(np.max(np.abs(nodes))))
            self.ranges[axis] = (nodes[0] - tolerance, nodes[-1] + tolerance)

        for name in META:
            setattr(self, name, str(contents[name]))
        self.temp = float(contents["temp"])
        self.supply = float(contents["supply"])
        self.name = table_name(self.device, self.corner)

    def _segments(self, edges):
        """First and last length node of every L bin"""
        lengths = self.axes["length"]
        nodes = []
        for edge in edges:
            matches = np.flatnonzero(np.abs(lengths - edge) <= 1e-9 * max(1.0, edge))
            if len(matches) != 1:
                raise BadosError(f"lookup table {self.path}: L bin edge {edge:g} um is not a swept length; {RERUN}")
            nodes.append(int(matches[0]))
        if len(nodes) < 2 or nodes[0] != 0 or nodes[-1] != len(lengths) - 1 or np.any(np.diff(nodes) <= 0):
            raise BadosError(f"lookup table {self.path}: L bins do not cover the swept lengths; {RERUN}")
        return list(zip(nodes[:-1], nodes[1:]))

    # quantities

    def _parse(self, quantity):
        """Numerator, denominator (None for a stored quantity) and factor of quantity"""
        if not isinstance(quantity, str):
            raise BadosError(f"quantity must be a name such as id_w or gm_id, not {quantity!r}")
        if quantity in QUANTITIES:
            return quantity, None, 1.0
        if quantity == "ft":
            return "gm_w", "cgg_w", 1.0 / (2.0 * math.pi)
        if quantity in BASES:
            raise BadosError(
                f"{self.name}: {quantity!r} is not stored, because a table holds the device per um of width; "
                f"use {quantity}_w and multiply by the total width"
            )
        numerator, _, denominator = quantity.partition("_")
        if numerator in BASES and denominator in BASES:
            return f"{numerator}_w", f"{denominator}_w", 1.0
        raise BadosError(
            f"unknown quantity {quantity!r}; use one of {', '.join(QUANTITIES)}, ft, "
            f"or a ratio of two of {', '.join(BASES)} such as gm_id"
        )

    # requests

    def _points(self, L, VGS, VDS, VSB, finger_width):
        given = {"finger_width": finger_width, "length": L, "vsb": VSB, "vds": VDS, "vgs": VGS}
        arrays = [number(AXIS_NAMES[axis], given[axis]) for axis in AXES]
        try:
            arrays = np.broadcast_arrays(*arrays)
        except ValueError:
            shapes = ", ".join(f"{AXIS_NAMES[axis]} {array.shape}" for axis, array in zip(AXES, arrays))
            raise BadosError(f"{self.name}: request arrays of shapes {shapes} do not broadcast") from None
        points = {axis: array.ravel() for axis, array in zip(AXES, arrays)}
        for axis in AXES:
            nodes, values = self.axes[axis], points[axis]
            low, high = self.ranges[axis]
            outside = (values < low) | (values > high)
            if outside.any():
                raise BadosError(
                    f"{self.name}: {AXIS_NAMES[axis]} = {values[outside][0]:g} is outside the swept range "
                    f"{nodes[0]:g} to {nodes[-1]:g} {AXIS_UNITS[axis]}"
                )
            points[axis] = np.minimum(np.maximum(values, nodes[0]), nodes[-1])
        return arrays[0].shape, points

    def _finger_width(self, finger_width):
        if finger_width is None:
            if len(self.axes["finger_width"]) != 1:
                widths = ", ".join(f"{value:g}" for value in self.axes["finger_width"])
                raise BadosError(f"{self.name}: give finger_width, one of {widths} um")
            return self.axes["finger_width"][0]
        return finger_width

    def _width_index(self, widths):
        nodes = self.axes["finger_width"]
        index = np.argmin(np.abs(widths[:, None] - nodes[None, :]), axis=1)
        off = np.abs(nodes[index] - widths) > 1e-6 * nodes[index]
        if np.any(off):
            shown = ", ".join(f"{value:g}" for value in nodes)
            raise BadosError(
                f"{self.name}: finger_width = {widths[off][0]:g} is not a swept finger width; "
                f"the kit's models are binned in W, so use one of {shown} um"
            )
        return index

    def _stencil(self, axis, values):
        nodes = self.axes[axis]
        if axis != "length":
            return trim(*lagrange(nodes, values, 0, len(nodes) - 1))
        coordinates, x = np.log(nodes), np.log(values)
        index = np.zeros((len(x), STENCIL), dtype=int)
        weights = np.zeros((len(x), STENCIL))
        ends = np.array([coordinates[last] for _, last in self.segments])
        segment = np.minimum(np.searchsorted(ends, x, side="left"), len(ends) - 1)
        for part in np.unique(segment):
            first, last = self.segments[part]
            inside = segment == part
            index[inside], weights[inside] = lagrange(coordinates, x[inside], first, last)
        return trim(index, weights)

    def _stencils(self, points):
        """Finger width index and the L, VSB and VDS stencils of every point"""
        width = self._width_index(points["finger_width"])
        return width, [self._stencil(axis, points[axis]) for axis in ("length", "vsb", "vds")]

    def _rows(self, stored, stencils, vgs_index):
        """stored interpolated over L, VSB and VDS at the VGS nodes vgs_index, one row per point"""
        width, ((lengths, length_weights), (vsb, vsb_weights), (vds, vds_weights)) = stencils
        values = self.data[stored][
            width[:, None, None, None, None],
            lengths[:, :, None, None, None],
            vsb[:, None, :, None, None],
            vds[:, None, None, :, None],
            vgs_index[:, None, None, None, :],
        ]
        values = combine(np.moveaxis(values, 1, -1), length_weights[:, None, None, None, :])
        values = combine(np.moveaxis(values, 1, -1), vsb_weights[:, None, None, :])
        return combine(np.moveaxis(values, 1, -1), vds_weights[:, None, :])

    def _value(self, parsed, points):
        numerator, denominator, factor = parsed
        stencils = self._stencils(points)
        vgs_index, vgs_weights = self._stencil("vgs", points["vgs"])
        top = combine(self._rows(numerator, stencils, vgs_index), vgs_weights)
        if denominator is None:
            return top
        bottom = combine(self._rows(denominator, stencils, vgs_index), vgs_weights)
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(bottom != 0, factor * top / np.where(bottom != 0, bottom, 1.0), np.nan)

    def _undefined(self, quantity, parsed, point, given=AXES):
        """Message for a quantity that is undefined at point, naming where it is defined"""
        where = ", ".join(f"{AXIS_NAMES[axis]} = {point[axis]:g}" for axis in given)
        denominator = parsed[1]
        if denominator is None:
            return f"{self.name}: {quantity} is undefined at {where}"
        for axis in ("vds", "vgs", "vsb", "length"):
            if axis not in given:
                continue
            nodes = self.axes[axis]
            trial = {name: np.full(len(nodes), point[name]) for name in AXES}
            trial[axis] = nodes
            finite = np.flatnonzero(np.isfinite(self._value(parsed, trial)))
            if len(finite) == 0 or len(finite) == len(nodes):
                continue

            # the denominator is zero at single nodes, so the ratio is defined right next to them
            low, high = finite[0], finite[-1]
            start = f"above {nodes[low - 1]:g}" if low > 0 else f"from {nodes[low]:g}"
            end = f"below {nodes[high + 1]:g}" if high < len(nodes) - 1 else f"up to {nodes[high]:g}"
            others = ", ".join(f"{AXIS_NAMES[name]} = {point[name]:g}" for name in given if name != axis)
            return (
                f"{self.name}: {quantity} is undefined at {AXIS_NAMES[axis]} = {point[axis]:g}, where "
                f"{denominator} is zero; defined for {AXIS_NAMES[axis]} {start} {end} {AXIS_UNITS[axis]} "
                f"(at {others})"
            )
        return f"{self.name}: {quantity} is undefined at {where}, where {denominator} is zero over the swept range"

    def _finish(self, quantity, parsed, values, shape, points):
        bad = np.flatnonzero(~np.isfinite(values))
        if len(bad):
            point = {axis: points[axis][bad[0]] for axis in AXES}
            raise BadosError(self._undefined(quantity, parsed, point))
        values = values.reshape(shape)
        return float(values) if values.ndim == 0 else values

    def lookup(self, quantity, L, VGS=None, VDS=None, VSB=0.0, finger_width=None, gm_id=None):
        """Interpolated quantity at L, VDS, VSB and either VGS or a gm/ID value."""
        parsed = self._parse(quantity)
        if (VGS is None) == (gm_id is None):
            raise BadosError(f"{self.name}: give exactly one of VGS and gm_id")
        if VDS is None:
            raise BadosError(f"{self.name}: give VDS")
        finger_width = self._finger_width(finger_width)
        if gm_id is not None:
            given = [number(name, value) for name, value in
                     (("gm_id", gm_id), ("L", L), ("VDS", VDS), ("VSB", VSB), ("finger_width", finger_width))]
            try:
                arrays = np.broadcast_arrays(*given)
            except ValueError:
                raise BadosError(f"{self.name}: gm_id, L, VDS, VSB and finger_width do not broadcast") from None
            VGS = np.array(
                [
                    self.vgs_for("gm_id", target, length, vds, vsb, width)
                    for target, length, vds, vsb, width in zip(*(array.ravel() for array in arrays))
                ]
            ).reshape(arrays[0].shape)
        shape, points = self._points(L, VGS, VDS, VSB, finger_width)
        return self._finish(quantity, parsed, self._value(parsed, points), shape, points)

    def _curves(self, parsed, L, VDS, VSB, finger_width):
        """Numerator and denominator rows over every VGS node, and the request point"""
        vgs = self.axes["vgs"]
        _, points = self._points(L, vgs[0], VDS, VSB, finger_width)
        if len(points["vgs"]) != 1:
            raise BadosError(f"{self.name}: L, VDS, VSB and finger_width must be single numbers here")
        everywhere = np.arange(len(vgs))[np.newaxis, :]
        numerator, denominator, _ = parsed
        stencils = self._stencils(points)
        rows = [self._rows(numerator, stencils, everywhere)[0]]
        if denominator is not None:
            rows.append(self._rows(denominator, stencils, everywhere)[0])
        return rows, {axis: float(points[axis][0]) for axis in AXES}

    def _along_vgs(self, parsed, rows, vgs):
        """A quantity between VGS nodes from its rows, as lookup gives it"""
        index, weights = self._stencil("vgs", np.atleast_1d(np.asarray(vgs, dtype=float)))
        values = [combine(row[index], weights) for row in rows]
        if len(values) == 1:
            return values[0]
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(values[1] != 0, parsed[2] * values[0] / np.where(values[1] != 0, values[1], 1.0), np.nan)

    def curve(self, quantity, L, VDS, VSB=0.0, finger_width=None):
        """quantity over every swept VGS at one L, VDS, VSB and finger width."""
        parsed = self._parse(quantity)
        rows, _ = self._curves(parsed, L, VDS, VSB, self._finger_width(finger_width))
        return self.axes["vgs"].copy(), self._along_vgs(parsed, rows, self.axes["vgs"])

    def vgs_for(self, quantity, value, L, VDS, VSB=0.0, finger_width=None):
        """The VGS at which quantity equals value; the crossing must be unique."""
        parsed = self._parse(quantity)
        value = number("value", value, single=True)
        L, VDS, VSB = (number(name, given, single=True) for name, given in (("L", L), ("VDS", VDS), ("VSB", VSB)))
        finger_width = self._finger_width(finger_width)
        rows, point = self._curves(parsed, L, VDS, VSB, finger_width)
        where = f"L = {L:g}, VDS = {VDS:g}, VSB = {VSB:g}"

        # search the interpolated curve between the nodes too, where a cubic can cross twice
        nodes = self.axes["vgs"]
        steps = np.arange(SUBDIVISIONS) / SUBDIVISIONS
        vgs = np.append((nodes[:-1, None] + np.diff(nodes)[:, None] * steps).ravel(), nodes[-1])
        curve = self._along_vgs(parsed, rows, vgs)
        finite = np.isfinite(curve)
        if not finite.any():
            given = tuple(axis for axis in AXES if axis != "vgs")
            raise BadosError(self._undefined(quantity, parsed, dict(point, vgs=nodes[0]), given))

        crossings = []
        for k in range(len(vgs) - 1):
            low, high = curve[k], curve[k + 1]
            if not (finite[k] and finite[k + 1]) or (low - value) * (high - value) > 0:
                continue
            crossing = self._crossing(parsed, rows, value, vgs[k], vgs[k + 1])
            if not crossings or abs(crossing - crossings[-1]) > 1e-9:
                crossings.append(crossing)
        if not crossings:
            raise BadosError(
                f"{self.name}: {quantity} = {value:g} is not reached for VGS {nodes[0]:g} to {nodes[-1]:g} V "
                f"at {where} (range {np.nanmin(curve[finite]):.4g} to {np.nanmax(curve[finite]):.4g})"
            )
        if len(crossings) > 1:
            found = ", ".join(f"{crossing:.4g}" for crossing in crossings)
            raise BadosError(
                f"{self.name}: {quantity} is not monotonic in VGS at {where}; it equals {value:g} at VGS = {found} V"
            )
        return float(crossings[0])

    def width_for(self, current, gm_id, L, VDS, VSB=0.0, finger_width=None):
        """Total width in um that carries current (A, a magnitude) at gm_id, L, VDS and VSB."""
        current = number("current", current, single=True)
        if current <= 0:
            raise BadosError(f"{self.name}: current must be a positive magnitude in A, not {current:g}")
        finger_width = self._finger_width(finger_width)
        vgs = self.vgs_for("gm_id", gm_id, L, VDS, VSB, finger_width)
        density = self.lookup("id_w", L, VGS=vgs, VDS=VDS, VSB=VSB, finger_width=finger_width)
        if not density > 0:
            raise BadosError(f"{self.name}: no current at gm_id = {gm_id:g}, L = {L:g}, VDS = {VDS:g}, VSB = {VSB:g}")
        return current / density

    def fingers_for(self, current, gm_id, L, VDS, VSB=0.0, finger_width=None):
        """Whole number of fingers, at least one, nearest to the width that width_for gives."""
        finger_width = float(self._finger_width(finger_width))
        width = self.width_for(current, gm_id, L, VDS, VSB, finger_width)
        return max(1, int(math.floor(width / finger_width + 0.5)))

    def _crossing(self, parsed, rows, value, low, high):
        """VGS between low and high, which bracket value, where the interpolated curve equals value"""
        ends = self._along_vgs(parsed, rows, np.array([low, high])) - value
        for _ in range(3):
            vgs = np.linspace(low, high, REFINE + 1)
            offset = self._along_vgs(parsed, rows, vgs) - value
            brackets = np.flatnonzero(offset[:-1] * offset[1:] <= 0)
            if len(brackets) == 0:
                break
            k = brackets[0]
            low, high, ends = vgs[k], vgs[k + 1], offset[k:k + 2]
        if ends[0] == ends[1]:
            return float(low)
        return float(low + (high - low) * ends[0] / (ends[0] - ends[1]))


def load_table(device_name, corner_name="tt", directory="build/lut", kit_name=None):
    """Open the table of one device and corner, checking kit, device and corner names."""
    kits.Kit(kit_name)
    kits.device(device_name)
    kits.corner(corner_name)
    table = LookupTable(table_path(directory, device_name, corner_name))
    if table.device != device_name or table.corner != corner_name:
        raise BadosError(f"{table.path} holds {table.device} at {table.corner}, not {device_name} at {corner_name}")
    return table


def add_parser(subparsers):
    parser = subparsers.add_parser("lut", help="sweep device lookup tables with ngspice")
    parser.add_argument("--devices", nargs="+", default=["nfet_01v8", "pfet_01v8"], help="kit device names")
    parser.add_argument("--corners", nargs="+", default=["tt"], help="corner names of the limits file")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the number of cores)")
    parser.add_argument("--out", default="build/lut", help="folder of the tables")
    parser.add_argument("--kit", default=None, help=f"process kit (default {kits.KIT_NAME})")
    parser.add_argument("--force", action="store_true", help="sweep even tables that are up to date")
    parser.add_argument("--reduced", action="store_true", help="small sweep for tests")
    parser.add_argument("--times", default=None, help="JSON file that receives the sweep's times")
    parser.add_argument(
        "--against", default=None, help="times file of an earlier sweep, printed beside this one's (needs --times)"
    )
    parser.set_defaults(func=run)
    return parser


def run(args):
    if args.against is not None and args.times is None:
        raise BadosError("--against needs --times, to compare this sweep's times with the earlier ones")
    if args.against is not None:
        read_times(args.against)
    build_tables(args.devices, args.corners, args.out, args.jobs, args.kit, args.reduced, args.force, args.times)
    if args.against is not None:
        compare_times(args.against, args.times)
